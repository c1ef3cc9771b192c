// Sequential toggles in simulation

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::machine::NetlistMachine;
use crate::char::confirm::{SETTLED, THRESHOLD};
use crate::char::nldm::{FIRST_WINDOW, LEAD};
use crate::char::step::point_limit;
use crate::char::{count_transient, Conditions, Fixture, Seeding};
use crate::sim::measure::{Recorder, Watch};
use crate::sim::session::{Limits, Session};
use crate::switch::Level;

const EXTENSIONS: usize = 2;

/// One net's level in simulation against the machine's.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct NetReading {
    pub net: String,
    pub expected: String,
    pub start: f64,
    pub end: f64,
    /// 50% crossings over the run.
    pub crossings: usize,
}

/// One input's single edge from one state of the machine.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StateToggle {
    /// The state's stored values and its input vector.
    pub state: String,
    pub vector: String,
    pub input: String,
    pub rising: bool,
    /// Outputs and storage nets, each with the levels the machine gives before and after.
    pub outputs: Vec<NetReading>,
    pub storage: Vec<NetReading>,
    pub window: f64,
    pub points: usize,
}

/// Every single-input edge from every state of a sequential cell's machine at one corner.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SequentialConfirmation {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub slew: f64,
    pub load: f64,
    pub states: usize,
    pub toggles: Vec<StateToggle>,
    pub transients: usize,
}

/// Starting value of every net for a state of the machine: its rail where the machine gives one,
/// and mid-supply for a net it leaves at Z or X. The deck holds every net there while the
/// operating point is found and lets go at the start of the run.
pub fn stored_seeds(levels: &[Level], vdd: f64) -> Vec<f64> {
    levels
        .iter()
        .map(|level| match level {
            Level::Zero => 0.0,
            Level::One => vdd,
            _ => 0.5 * vdd,
        })
        .collect()
}

/// Node of a merged net inside the cell's instance.
fn node(name: &str) -> String {
    format!("x1.{}", name.to_lowercase())
}

/// Runs every input's single edge from every state of the machine, one loaded circuit per state,
/// at the fastest slew and lightest load of the cell's grid.
pub fn confirm(session: &mut Session, fixture: &Fixture, found: &NetlistMachine, conditions: &Conditions, grid: (f64, f64), progress: &mut dyn FnMut(&str)) -> Result<SequentialConfirmation> {
    let circuit = &fixture.source.circuit;
    let machine = &found.machine;
    let cell = fixture.cell.clone();
    let storage_names: Vec<String> = found.storage.iter().map(|net| circuit.nets[*net].clone()).collect();
    let saves: Vec<String> = storage_names.iter().map(|name| format!("v({})", node(name))).collect();
    let mut toggles = Vec::new();
    let mut transients = 0;

    for (index, state) in machine.states.iter().enumerate() {
        let levels = &found.levels[index];
        let seeds = stored_seeds(levels, conditions.vdd);
        let deck = fixture.seeded_deck(conditions, state.vector, &seeds, &format!("{} {}", fixture.vector_name(state.vector), state.label), &saves, Seeding::Initial)?;
        session.load(&deck).with_context(|| format!("{cell} state {} at {}", state.label, fixture.vector_name(state.vector)))?;
        for (k, input) in fixture.inputs.iter().enumerate() {
            let rising = state.vector >> k & 1 == 0;
            let next = &found.levels[state.next[k]];
            let expect = |net: usize| (levels[net], next[net]);
            let mut window = FIRST_WINDOW;
            let mut attempt = 0;
            let (outputs, storage, points) = loop {
                let (outputs, storage, points) = run(session, fixture, conditions, state.vector, k, grid, window, &storage_names)
                    .with_context(|| format!("{cell}: {input} {} from {} at {}", if rising { "rising" } else { "falling" }, state.label, fixture.vector_name(state.vector)))?;
                transients += 1;
                let unsettled = outputs.iter().chain(&storage).any(|(_, _, end, _)| (end.abs() > SETTLED * conditions.vdd) && ((end - conditions.vdd).abs() > SETTLED * conditions.vdd));
                if !unsettled || attempt == EXTENSIONS {
                    break (outputs, storage, points);
                }
                attempt += 1;
                window *= 3.0;
            };
            let reading = |(name, net, end, start_crossings): (String, usize, f64, (f64, usize))| {
                let (before, after) = expect(net);
                NetReading { net: name, expected: format!("{}{}", before.symbol(), after.symbol()), start: start_crossings.0, end, crossings: start_crossings.1 }
            };
            let outputs: Vec<NetReading> = outputs.into_iter().map(|(name, net, end, rest)| reading((name, net, end, rest))).collect();
            let storage: Vec<NetReading> = storage.into_iter().map(|(name, net, end, rest)| reading((name, net, end, rest))).collect();
            progress(&format!("{cell}: {input} {} from {} at {}", if rising { "rises" } else { "falls" }, state.label, fixture.vector_name(state.vector)));
            toggles.push(StateToggle { state: state.label.clone(), vector: fixture.vector_name(state.vector), input: input.clone(), rising, outputs, storage, window, points });
        }
        session.unload()?;
    }

    Ok(SequentialConfirmation {
        cell,
        corner: fixture.corner.clone(),
        vdd: conditions.vdd,
        slew: grid.0,
        load: grid.1,
        states: machine.states.len(),
        toggles,
        transients,
    })
}

/// Readings of one net: name, merged net, value at the end, and value at the start with the
/// count of 50% crossings.
type Reading = (String, usize, f64, (f64, usize));

/// One transient from a loaded state: input `toggled` makes one edge and every other input holds.
#[allow(clippy::too_many_arguments)]
fn run(session: &mut Session, fixture: &Fixture, conditions: &Conditions, vector: u64, toggled: usize, grid: (f64, f64), window: f64, storage: &[String]) -> Result<(Vec<Reading>, Vec<Reading>, usize)> {
    let vdd = conditions.vdd;
    let circuit = &fixture.source.circuit;
    let ramp = conditions.ramp(grid.0);
    let stop = LEAD + ramp + window;
    let step = (ramp / 20.0).clamp(0.05e-12, 1e-12);

    // set the load and the stimulus
    for output in &fixture.outputs {
        session.command(&format!("alter cload_{} = {:e}", output.to_lowercase(), grid.1))?;
    }
    for (k, name) in fixture.inputs.iter().enumerate() {
        let high = vector >> k & 1 == 1;
        let (from, to) = match (k == toggled, high) {
            (true, false) => (0.0, vdd),
            (true, true) => (vdd, 0.0),
            (false, level) => {
                let value = if level { vdd } else { 0.0 };
                (value, value)
            }
        };
        session.command(&format!("alter @v_{}[pulse] = [ {from} {to} {LEAD:e} {ramp:e} {ramp:e} 1 4 ]", name.to_lowercase()))?;
    }

    // watch every output and storage net
    let names: Vec<(String, String, usize)> = circuit
        .outputs
        .iter()
        .map(|(name, net)| (name.clone(), name.to_lowercase(), *net))
        .chain(storage.iter().map(|name| {
            let net = circuit.nets.iter().position(|known| known == name).expect("a storage net of the circuit");
            (name.clone(), node(name), net)
        }))
        .collect();
    let watches: Vec<Watch> = names
        .iter()
        .map(|(_, vector, _)| Watch { vector: vector.clone(), levels: vec![THRESHOLD * vdd], samples: vec![LEAD, stop - 0.5 * step], ..Default::default() })
        .collect();
    let mut recorder = Recorder::new(watches);
    let points = session.run(&format!("tran {step:e} {stop:e} 0 {step:e}"), &mut recorder, Limits { max_points: point_limit(stop, step) })?;
    count_transient(points);
    recorder.finish()?;
    if recorder.last_time < stop * (1.0 - 1e-9) {
        bail!("transient ended at {:e} s before its stop time {stop:e} s", recorder.last_time);
    }

    let mut readings = Vec::new();
    for ((name, _, net), result) in names.iter().zip(&recorder.results) {
        let sample = |index: usize| result.samples[index].ok_or_else(|| anyhow!("no sample of {name} at point {index}"));
        readings.push((name.clone(), *net, sample(1)?, (sample(0)?, result.crossings[0].len())));
    }
    let storage_readings = readings.split_off(circuit.outputs.len());
    Ok((readings, storage_readings, points))
}

/// How a sequential cell's runs came out against its machine.
#[derive(Debug, Clone, PartialEq)]
pub struct Judgement {
    pub cell: String,
    pub toggles: usize,
    /// Toggles that move an output, and toggles that move none.
    pub arcs: usize,
    pub non_arcs: usize,
    pub failures: Vec<String>,
}

impl Judgement {
    pub fn passed(&self) -> bool {
        self.failures.is_empty() && self.toggles > 0
    }

    pub fn summary(&self) -> String {
        if self.passed() {
            format!("{}: {} edges from every state agree with the machine ({} move an output, {} move none)", self.cell, self.toggles, self.arcs, self.non_arcs)
        } else {
            let mut text = format!("{}: FAIL, {} of {} edges disagree with the machine", self.cell, self.failures.len(), self.toggles);
            for failure in &self.failures {
                text.push_str(&format!("\n  {failure}"));
            }
            text
        }
    }
}

/// Judges every run: each output and storage net must start within 10% of the rail the state
/// gives it and end within 10% of the rail of the state that the edge leads to. An output that the
/// machine holds must never cross 50%, and one that it moves must.
pub fn judge(confirmation: &SequentialConfirmation) -> Judgement {
    let vdd = confirmation.vdd;
    let near = |value: f64, level: char| match level {
        '0' => value.abs() <= SETTLED * vdd,
        '1' => (value - vdd).abs() <= SETTLED * vdd,
        _ => true,
    };
    let mut judgement = Judgement { cell: confirmation.cell.clone(), toggles: confirmation.toggles.len(), arcs: 0, non_arcs: 0, failures: Vec::new() };
    for toggle in &confirmation.toggles {
        let mut problems = Vec::new();
        let mut moves = false;
        for (reading, is_output) in toggle.outputs.iter().map(|reading| (reading, true)).chain(toggle.storage.iter().map(|reading| (reading, false))) {
            let mut levels = reading.expected.chars();
            let (before, after) = (levels.next().unwrap_or('?'), levels.next().unwrap_or('?'));
            if !near(reading.start, before) {
                problems.push(format!("{} starts at {:.3} V, not {before}", reading.net, reading.start));
            }
            if !near(reading.end, after) {
                problems.push(format!("{} ends at {:.3} V, not {after}", reading.net, reading.end));
            }
            if is_output {
                let moved = before != after;
                moves |= moved;
                if !moved && reading.crossings > 0 {
                    problems.push(format!("{} crosses 50% {} times where the machine holds it", reading.net, reading.crossings));
                }
            }
        }
        if moves {
            judgement.arcs += 1;
        } else {
            judgement.non_arcs += 1;
        }
        if !problems.is_empty() {
            judgement.failures.push(format!(
                "{} {} from {} at {}: {}",
                toggle.input,
                if toggle.rising { "rising" } else { "falling" },
                toggle.state,
                toggle.vector,
                problems.join(", ")
            ));
        }
    }
    judgement
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 0.7;

    fn reading(net: &str, expected: &str, start: f64, end: f64, crossings: usize) -> NetReading {
        NetReading { net: net.into(), expected: expected.into(), start, end, crossings }
    }

    fn confirmation(outputs: Vec<NetReading>, storage: Vec<NetReading>) -> SequentialConfirmation {
        let toggle = StateToggle { state: "n1=1".into(), vector: "CLK=0,D=0".into(), input: "CLK".into(), rising: true, outputs, storage, window: 100e-12, points: 100 };
        SequentialConfirmation { cell: "DFFx1".into(), corner: "tt".into(), vdd: VDD, slew: 5e-12, load: 0.72e-15, states: 1, toggles: vec![toggle], transients: 1 }
    }

    #[test]
    fn an_edge_that_moves_the_output_as_the_machine_says_passes() {
        let judgement = judge(&confirmation(vec![reading("QN", "01", 0.0, 0.7, 1)], vec![reading("n1", "10", 0.7, 0.0, 1)]));
        assert!(judgement.passed(), "{}", judgement.summary());
        assert_eq!((judgement.arcs, judgement.non_arcs), (1, 0));
        let judgement = judge(&confirmation(vec![reading("QN", "11", 0.7, 0.69, 0)], vec![]));
        assert!(judgement.passed());
        assert_eq!((judgement.arcs, judgement.non_arcs), (0, 1));
    }

    #[test]
    fn settling_limits_are_ten_percent() {
        // 0.069 V is within 10% of ground, 0.071 V is not, at the start and at the end
        for (start, end, passes) in [(0.069, 0.7, true), (0.071, 0.7, false), (0.0, 0.631, true), (0.0, 0.629, false)] {
            let judgement = judge(&confirmation(vec![reading("QN", "01", start, end, 1)], vec![]));
            assert_eq!(judgement.passed(), passes, "start {start} end {end}: {}", judgement.summary());
        }
        let judgement = judge(&confirmation(vec![reading("QN", "01", 0.0, 0.7, 1)], vec![reading("n1", "10", 0.7, 0.071, 1)]));
        assert!(judgement.summary().contains("n1 ends at 0.071 V, not 0"), "{}", judgement.summary());
    }

    #[test]
    fn a_held_output_that_crosses_half_supply_fails() {
        let judgement = judge(&confirmation(vec![reading("QN", "11", 0.7, 0.7, 2)], vec![]));
        assert!(!judgement.passed());
        assert!(judgement.summary().contains("QN crosses 50% 2 times where the machine holds it"), "{}", judgement.summary());
        assert!(judgement.summary().contains("CLK rising from n1=1 at CLK=0,D=0"), "{}", judgement.summary());
    }

    #[test]
    fn an_output_the_machine_moves_that_stays_fails() {
        let judgement = judge(&confirmation(vec![reading("QN", "01", 0.0, 0.0, 0)], vec![]));
        assert!(judgement.summary().contains("QN ends at 0.000 V, not 1"), "{}", judgement.summary());
    }

    #[test]
    fn unknown_levels_are_not_judged_and_no_toggle_is_no_pass() {
        let judgement = judge(&confirmation(vec![reading("QN", "XX", 0.35, 0.35, 0)], vec![]));
        assert!(judgement.passed());
        let mut empty = confirmation(vec![], vec![]);
        empty.toggles.clear();
        assert!(!judge(&empty).passed(), "a run with no edge proves nothing");
    }

    #[test]
    fn stored_seeds_put_unknown_nets_at_mid_supply() {
        assert_eq!(stored_seeds(&[Level::Zero, Level::One, Level::Z, Level::X], VDD), [0.0, 0.7, 0.35, 0.35]);
    }
}
