// Netlist arcs against simulated ones

use super::function::vector_text;
use crate::arcs::{Arc, NonArc};
use crate::char::confirm::{Behaviour, Confirmation, Response, THRESHOLD};
use crate::switch::function::TruthTable;
use crate::switch::Level;
use anyhow::{bail, Result};

/// The largest move of a non-arc's output, and the toggle that made it.
#[derive(Debug, Clone, PartialEq)]
pub struct Excursion {
    pub volts: f64,
    pub toggle: String,
}

/// One cell's arcs and non-arcs as the netlist predicts them and as simulation shows them.
#[derive(Debug, Clone, PartialEq)]
pub struct CellArcs {
    pub cell: String,
    pub vdd: f64,
    pub arcs_found: usize,
    pub arcs_confirmed: usize,
    pub non_arcs_found: usize,
    pub non_arcs_confirmed: usize,
    /// Outputs of a cell without inputs, and those that held their level.
    pub held_found: usize,
    pub held_confirmed: usize,
    pub worst_dip: Option<Excursion>,
    pub worst_overshoot: Option<Excursion>,
    pub transients: usize,
    pub differences: Vec<String>,
}

impl CellArcs {
    pub fn passed(&self) -> bool {
        self.differences.is_empty()
    }

    /// The cell's lines of `ibra check arcs`: its counts and worst dip, or each difference.
    pub fn summary(&self) -> String {
        if !self.passed() {
            let mut text = format!("{}: FAIL, {} differences", self.cell, self.differences.len());
            for difference in &self.differences {
                text.push_str(&format!("\n  {difference}"));
            }
            return text;
        }
        let dip = self.worst_dip.as_ref().map(|worst| format!(", worst dip {:.1} mV", 1e3 * worst.volts)).unwrap_or_default();
        format!(
            "{}: {}/{} arcs, {}/{} non-arcs{} confirmed{dip}",
            self.cell,
            self.arcs_confirmed,
            self.arcs_found,
            self.non_arcs_confirmed + self.held_confirmed,
            self.non_arcs_found + self.held_found,
            if self.held_found > 0 { " and held outputs" } else { "" }
        )
    }
}

fn describe(behaviour: &Behaviour) -> String {
    match behaviour {
        Behaviour::Arc { sense } => format!("arc {}", sense.liberty_name()),
        Behaviour::NonArc => "non-arc".to_string(),
        Behaviour::Unclear { reason } => format!("neither ({reason})"),
    }
}

fn starting_level(response: &Response, vdd: f64) -> Level {
    Level::from_bool(response.start >= THRESHOLD * vdd)
}

/// Keeps the larger excursion; the first one found wins a tie.
fn keep_worst(worst: &mut Option<Excursion>, volts: f64, toggle: &str) {
    if worst.as_ref().is_none_or(|current| volts > current.volts) {
        *worst = Some(Excursion { volts, toggle: toggle.to_string() });
    }
}

/// Judges every toggle of the netlist's prediction against the run that confirms it, per input,
/// output and side vector. A toggle or output missing from either side is an error.
pub fn compare(table: &TruthTable, arcs: &[Arc], non_arcs: &[NonArc], confirmation: &Confirmation) -> Result<CellArcs> {
    table.check()?;
    let vdd = confirmation.vdd;
    let mut result = CellArcs {
        cell: confirmation.cell.clone(),
        vdd,
        arcs_found: arcs.len(),
        arcs_confirmed: 0,
        non_arcs_found: non_arcs.len(),
        non_arcs_confirmed: 0,
        held_found: 0,
        held_confirmed: 0,
        worst_dip: None,
        worst_overshoot: None,
        transients: confirmation.transients,
        differences: Vec::new(),
    };

    // every toggle run once, every output answered
    let count = table.inputs.len();
    let expected_toggles = if count == 0 { 0 } else { count << (count - 1) };
    if confirmation.toggles.len() != expected_toggles {
        bail!("{}: {} toggles simulated, the netlist has {expected_toggles}", confirmation.cell, confirmation.toggles.len());
    }
    for toggle in &confirmation.toggles {
        let mut outputs: Vec<&str> = toggle.responses.iter().map(|response| response.output.as_str()).collect();
        outputs.sort_unstable();
        let mut wanted: Vec<&str> = table.outputs.iter().map(String::as_str).collect();
        wanted.sort_unstable();
        if outputs != wanted {
            bail!("{}: the run of {} answers outputs {outputs:?}, the netlist has {wanted:?}", confirmation.cell, toggle.input);
        }
    }
    let find = |input: &str, output: &str, side: &[(String, bool)]| -> Result<&Response> {
        let mut sorted_side = side.to_vec();
        sorted_side.sort();
        let toggle = confirmation.toggles.iter().find(|toggle| {
            let mut other = toggle.side.clone();
            other.sort();
            toggle.input == input && other == sorted_side
        });
        match toggle.and_then(|toggle| toggle.responses.iter().find(|response| response.output == output)) {
            Some(response) => Ok(response),
            None => bail!("{}: no run of {input} -> {output} with {}", confirmation.cell, vector_text(side)),
        }
    };
    let start_vector = |side: &[(String, bool)]| -> Result<usize> {
        let mut vector = 0;
        for (name, value) in side {
            match table.inputs.iter().position(|input| input == name) {
                Some(k) => vector |= (*value as usize) << k,
                None => bail!("{}: side input {name} is not an input of the cell", confirmation.cell),
            }
        }
        Ok(vector)
    };

    // predicted arcs
    for arc in arcs {
        let response = find(&arc.input, &arc.output, &arc.side)?;
        let expected_start = table.rows[start_vector(&arc.side)?][table.output_index(&arc.output)?];
        let name = format!("{} -> {} with {}", arc.input, arc.output, vector_text(&arc.side));
        match &response.behaviour {
            Behaviour::Arc { sense } if *sense == arc.sense && starting_level(response, vdd) == expected_start => result.arcs_confirmed += 1,
            other => result.differences.push(format!("{name}: netlist arc {}, simulation {}", arc.sense.liberty_name(), describe(other))),
        }
    }

    // predicted non-arcs, and the largest excursions among them
    for non_arc in non_arcs {
        let response = find(&non_arc.input, &non_arc.output, &non_arc.side)?;
        let expected_start = table.rows[start_vector(&non_arc.side)?][table.output_index(&non_arc.output)?];
        let name = format!("{} -> {} with {}", non_arc.input, non_arc.output, vector_text(&non_arc.side));
        keep_worst(&mut result.worst_dip, response.dip, &name);
        keep_worst(&mut result.worst_overshoot, response.overshoot, &name);
        if !expected_start.is_clean() {
            result.differences.push(format!("{name}: netlist level {} at the start", expected_start.symbol()));
            continue;
        }
        match &response.behaviour {
            Behaviour::NonArc if starting_level(response, vdd) == expected_start => result.non_arcs_confirmed += 1,
            Behaviour::NonArc => result.differences.push(format!("{name}: holds at {:.4} V, the netlist gives {}", response.start, expected_start.symbol())),
            other => result.differences.push(format!("{name}: netlist non-arc, simulation {}", describe(other))),
        }
    }

    // outputs of a cell without inputs
    if count == 0 {
        result.held_found = table.outputs.len();
        for (column, output) in table.outputs.iter().enumerate() {
            let Some(response) = confirmation.held.iter().find(|response| response.output == *output) else {
                bail!("{}: no held run of output {output}", confirmation.cell);
            };
            let expected = table.rows[0][column];
            keep_worst(&mut result.worst_dip, response.dip, output);
            keep_worst(&mut result.worst_overshoot, response.overshoot, output);
            match &response.behaviour {
                Behaviour::NonArc if starting_level(response, vdd) == expected => result.held_confirmed += 1,
                other => result.differences.push(format!("{output}: netlist constant {}, simulation {} at {:.4} V", expected.symbol(), describe(other), response.start)),
            }
        }
    } else if !confirmation.held.is_empty() {
        bail!("{}: held runs recorded for a cell with inputs", confirmation.cell);
    }
    Ok(result)
}

/// The report of every cell: arcs and non-arcs found and confirmed, and the largest non-arc moves.
pub fn report(results: &[CellArcs], corner: &str, run: &str) -> String {
    let passed = results.iter().filter(|result| result.passed()).count();
    let mut text = format!("# Arcs of ASAP7 at {}\n\n", corner.to_uppercase());
    text.push_str(&format!(
        "Every single-input toggle of each cell was simulated in ngspice at the fastest slew and lightest \
         load of the cell's grid, with every output loaded. An arc is confirmed when its output crosses \
         50% the predicted way on both edges and settles within 10% of the rail. A non-arc is confirmed \
         when no output crosses 50% and every output ends within 10% of its own rail. The dip is the \
         largest move of a non-arc's output toward the other rail, and the overshoot the largest move \
         past its own rail, both in mV. {passed} of {} cells passed.\n\n",
        results.len()
    ));
    text.push_str(&format!("Made by {run}.\n\n"));
    text.push_str("| cell | arcs found | arcs confirmed | non-arcs found | non-arcs confirmed | worst dip | worst overshoot | transients | result |\n");
    text.push_str("|---|---:|---:|---:|---:|---|---|---:|---|\n");
    let excursion = |excursion: &Option<Excursion>, vdd: f64| match excursion {
        Some(excursion) => format!("{:.1} ({:.1}%) {}", 1e3 * excursion.volts, 100.0 * excursion.volts / vdd, excursion.toggle),
        None => "none".to_string(),
    };
    for result in results {
        let (found, confirmed) = if result.held_found > 0 { (result.held_found, result.held_confirmed) } else { (result.non_arcs_found, result.non_arcs_confirmed) };
        let held = if result.held_found > 0 { " held" } else { "" };
        text.push_str(&format!(
            "| {} | {} | {} | {found}{held} | {confirmed} | {} | {} | {} | {} |\n",
            result.cell,
            result.arcs_found,
            result.arcs_confirmed,
            excursion(&result.worst_dip, result.vdd),
            excursion(&result.worst_overshoot, result.vdd),
            result.transients,
            if result.passed() { "pass" } else { "FAIL" }
        ));
    }
    let failures: Vec<&CellArcs> = results.iter().filter(|result| !result.passed()).collect();
    if !failures.is_empty() {
        text.push_str("\n## Differences\n\n");
        for result in failures {
            for difference in &result.differences {
                text.push_str(&format!("- {}: {difference}\n", result.cell));
            }
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::find_arcs;
    use crate::char::confirm::Toggle;
    use crate::liberty::TimingSense;

    const VDD: f64 = 0.7;

    /// AND2 and its prediction: A and B each flip Y only when the other is high.
    fn and2() -> TruthTable {
        TruthTable { inputs: vec!["A".into(), "B".into()], outputs: vec!["Y".into()], rows: (0..4).map(|vector| vec![Level::from_bool(vector == 3)]).collect() }
    }

    fn response(behaviour: Behaviour, start: f64, dip: f64, overshoot: f64) -> Response {
        Response { output: "Y".into(), behaviour, start, after_rise: start, after_fall: start, dip, overshoot }
    }

    fn toggle(input: &str, other: &str, level: bool, response: Response) -> Toggle {
        Toggle { input: input.into(), side: vec![(other.into(), level)], responses: vec![response], window: 100e-12, points: 1000 }
    }

    /// A run that agrees with AND2, with the non-arcs' dips given.
    fn simulated(dip_a: f64, dip_b: f64) -> Confirmation {
        let arc = Behaviour::Arc { sense: TimingSense::PositiveUnate };
        Confirmation {
            cell: "AND2x2".into(),
            corner: "tt".into(),
            vdd: VDD,
            slew: Some(5e-12),
            load: Some(0.72e-15),
            toggles: vec![
                toggle("A", "B", false, response(Behaviour::NonArc, 0.0, dip_a, 0.002)),
                toggle("B", "A", false, response(Behaviour::NonArc, 0.0, dip_b, 0.001)),
                toggle("A", "B", true, response(arc.clone(), 0.0, 0.0, 0.0)),
                toggle("B", "A", true, response(arc, 0.0, 0.0, 0.0)),
            ],
            held: vec![],
            transients: 4,
        }
    }

    fn judge(confirmation: &Confirmation) -> Result<CellArcs> {
        let table = and2();
        let (arcs, non_arcs, _) = find_arcs(&table).unwrap();
        compare(&table, &arcs, &non_arcs, confirmation)
    }

    #[test]
    fn agreeing_run_passes() {
        let result = judge(&simulated(0.01, 0.02)).unwrap();
        assert!(result.passed(), "{:?}", result.differences);
        assert_eq!((result.arcs_found, result.arcs_confirmed, result.non_arcs_found, result.non_arcs_confirmed), (2, 2, 2, 2));
    }

    #[test]
    fn worst_dip_in_both_orders() {
        let result = judge(&simulated(0.01, 0.02)).unwrap();
        assert_eq!(result.worst_dip, Some(Excursion { volts: 0.02, toggle: "B -> Y with A=0".into() }));
        let result = judge(&simulated(0.02, 0.01)).unwrap();
        assert_eq!(result.worst_dip, Some(Excursion { volts: 0.02, toggle: "A -> Y with B=0".into() }));
        assert_eq!(result.worst_overshoot.unwrap().volts, 0.002);
    }

    #[test]
    fn a_swapped_sense_fails() {
        let mut run = simulated(0.01, 0.02);
        run.toggles[2].responses[0].behaviour = Behaviour::Arc { sense: TimingSense::NegativeUnate };
        let result = judge(&run).unwrap();
        assert_eq!(result.differences, ["A -> Y with B=1: netlist arc positive_unate, simulation arc negative_unate"]);
    }

    #[test]
    fn a_lost_arc_and_a_dip_past_half_fail() {
        let mut run = simulated(0.01, 0.02);
        run.toggles[3].responses[0].behaviour = Behaviour::NonArc;
        run.toggles[0].responses[0].behaviour = Behaviour::Unclear { reason: "from 0.0000 V it crossed 50% 2 times".into() };
        let result = judge(&run).unwrap();
        assert_eq!(result.differences.len(), 2, "{:?}", result.differences);
        assert!(result.differences[0].starts_with("B -> Y with A=1: netlist arc positive_unate, simulation non-arc"));
        assert!(result.differences[1].starts_with("A -> Y with B=0: netlist non-arc, simulation neither"));
    }

    #[test]
    fn a_lost_arc_of_a_second_output_fails() {
        // Y1 = A ^ B flips on every toggle, Y2 = A * B only with the other input high
        let table = TruthTable {
            inputs: vec!["A".into(), "B".into()],
            outputs: vec!["Y1".into(), "Y2".into()],
            rows: (0..4u64).map(|vector| vec![Level::from_bool(vector == 1 || vector == 2), Level::from_bool(vector == 3)]).collect(),
        };
        let (arcs, non_arcs, _) = find_arcs(&table).unwrap();
        let mut run = simulated(0.01, 0.02);
        for toggle in &mut run.toggles {
            let other_high = toggle.side[0].1;
            let first = response(Behaviour::Arc { sense: if other_high { TimingSense::NegativeUnate } else { TimingSense::PositiveUnate } }, if other_high { 0.7 } else { 0.0 }, 0.0, 0.0);
            toggle.responses = vec![Response { output: "Y1".into(), ..first }, Response { output: "Y2".into(), ..toggle.responses[0].clone() }];
        }
        assert!(compare(&table, &arcs, &non_arcs, &run).unwrap().passed());

        // simulation loses Y2's arc for A while Y1 still flips
        run.toggles[2].responses[1].behaviour = Behaviour::NonArc;
        let result = compare(&table, &arcs, &non_arcs, &run).unwrap();
        assert_eq!(result.differences, ["A -> Y2 with B=1: netlist arc positive_unate, simulation non-arc"]);
        assert_eq!(result.arcs_confirmed, result.arcs_found - 1);
    }

    #[test]
    fn a_non_arc_at_the_wrong_rail_fails() {
        let mut run = simulated(0.01, 0.02);
        run.toggles[1].responses[0].start = 0.7;
        let result = judge(&run).unwrap();
        assert_eq!(result.differences, ["B -> Y with A=0: holds at 0.7000 V, the netlist gives 0"]);
    }

    #[test]
    fn missing_or_extra_runs_fail() {
        let mut run = simulated(0.01, 0.02);
        run.toggles.pop();
        assert!(judge(&run).is_err());
        let mut run = simulated(0.01, 0.02);
        run.toggles[3].side[0].1 = false;
        assert!(judge(&run).is_err(), "a toggle run twice and another never");
        let mut run = simulated(0.01, 0.02);
        run.toggles[0].responses[0].output = "Q".into();
        assert!(judge(&run).is_err());
    }

    #[test]
    fn summary_adds_held_outputs_to_non_arcs() {
        let result = judge(&simulated(0.01, 0.02)).unwrap();
        assert_eq!(result.summary(), "AND2x2: 2/2 arcs, 2/2 non-arcs confirmed, worst dip 20.0 mV");

        // give unequal counts in both orders, so that a subtracted or swapped count shows
        let counts = |non_arcs: usize, held: usize| CellArcs {
            arcs_found: 7,
            arcs_confirmed: 6,
            non_arcs_found: non_arcs + 2,
            non_arcs_confirmed: non_arcs,
            held_found: held + 1,
            held_confirmed: held,
            ..result.clone()
        };
        assert_eq!(counts(3, 1).summary(), "AND2x2: 6/7 arcs, 4/7 non-arcs and held outputs confirmed, worst dip 20.0 mV");
        assert_eq!(counts(1, 3).summary(), "AND2x2: 6/7 arcs, 4/7 non-arcs and held outputs confirmed, worst dip 20.0 mV");
        let quiet = CellArcs { worst_dip: None, ..counts(0, 0) };
        assert_eq!(quiet.summary(), "AND2x2: 6/7 arcs, 0/3 non-arcs and held outputs confirmed");
    }

    #[test]
    fn summary_lists_each_difference() {
        let mut run = simulated(0.01, 0.02);
        run.toggles[2].responses[0].behaviour = Behaviour::Arc { sense: TimingSense::NegativeUnate };
        run.toggles[1].responses[0].start = 0.7;
        let result = judge(&run).unwrap();
        assert_eq!(
            result.summary(),
            "AND2x2: FAIL, 2 differences\n  A -> Y with B=1: netlist arc positive_unate, simulation arc negative_unate\n  B -> Y with A=0: holds at 0.7000 V, the netlist gives 0"
        );
    }

    #[test]
    fn report_lists_every_cell() {
        let mut failed = judge(&simulated(0.01, 0.02)).unwrap();
        failed.cell = "AND2x4".into();
        failed.differences.push("A -> Y with B=1: netlist arc positive_unate, simulation non-arc".into());
        let text = report(&[judge(&simulated(0.01, 0.02)).unwrap(), failed], "tt", "make arcs-report at commit 0000000");
        assert!(text.contains("| AND2x2 | 2 | 2 | 2 | 2 | 20.0 (2.9%) B -> Y with A=0 | 2.0 (0.3%) A -> Y with B=0 | 4 | pass |"), "{text}");
        assert!(text.contains("| FAIL |") && text.contains("- AND2x4: A -> Y with B=1"), "{text}");
        assert!(text.contains("1 of 2 cells passed"));
    }
}
