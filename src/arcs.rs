// Arcs, senses and when conditions

use anyhow::{bail, Result};
use serde::Serialize;
use serde_json::{json, Value};

use crate::liberty::TimingSense;
use crate::switch::function::{function_expr, TruthTable};
use crate::switch::Level;

/// A single-input toggle that flips an output between clean levels.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Arc {
    pub input: String,
    pub output: String,
    /// Every other input, in port order.
    pub side: Vec<(String, bool)>,
    pub sense: TimingSense,
}

/// A single-input toggle that leaves an output where it was, or passes through X or Z.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct NonArc {
    pub input: String,
    pub output: String,
    pub side: Vec<(String, bool)>,
}

/// The arc without `when` of an input and output that have at least one conditional arc.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct DefaultArc {
    pub input: String,
    pub output: String,
    pub sense: TimingSense,
}

/// Liberty `when` string of an assignment, in the order given: `A` or `!A` alone, and
/// `(A1 * !A2 * !C)` for more than one input.
pub fn when(assignment: &[(String, bool)]) -> Result<String> {
    if assignment.is_empty() {
        bail!("a when condition needs at least one input");
    }
    for (k, (name, _)) in assignment.iter().enumerate() {
        if name.is_empty() {
            bail!("a when condition names an input without a name");
        }
        if assignment[..k].iter().any(|(other, _)| other == name) {
            bail!("a when condition names input {name} twice");
        }
    }
    let literals: Vec<String> = assignment
        .iter()
        .map(|(name, value)| {
            if *value {
                name.clone()
            } else {
                format!("!{name}")
            }
        })
        .collect();
    if literals.len() == 1 {
        Ok(literals[0].clone())
    } else {
        Ok(format!("({})", literals.join(" * ")))
    }
}

/// Sense of a default arc: the common sense of its conditional arcs, or non-unate when they
/// differ. `None` when there is no arc.
pub fn combined_sense(senses: &[TimingSense]) -> Option<TimingSense> {
    let first = *senses.first()?;
    if senses.iter().all(|sense| *sense == first) {
        Some(first)
    } else {
        Some(TimingSense::NonUnate)
    }
}

/// Input `input` at `value` and the others from `side`, as a vector.
fn join(input: usize, value: bool, side: u64) -> u64 {
    side | (value as u64) << input
}

/// Every side vector of one input, ordered as the kit lists conditions: per input in port
/// order, high before low.
fn side_vectors(count: usize, input: usize) -> Vec<u64> {
    let mut sides: Vec<u64> = (0..1u64 << count)
        .filter(|vector| vector >> input & 1 == 0)
        .collect();
    sides.sort_by_key(|vector| kit_order(*vector, count));
    sides
}

fn kit_order(vector: u64, count: usize) -> Vec<bool> {
    (0..count).map(|k| vector >> k & 1 == 0).collect()
}

fn assignment(table: &TruthTable, vector: u64, skip: Option<usize>) -> Vec<(String, bool)> {
    (0..table.inputs.len())
        .filter(|k| Some(*k) != skip)
        .map(|k| (table.inputs[k].clone(), vector >> k & 1 == 1))
        .collect()
}

/// Sorts every single-input toggle of every output into arcs and non-arcs, and derives the
/// default arcs.
pub fn find_arcs(table: &TruthTable) -> Result<(Vec<Arc>, Vec<NonArc>, Vec<DefaultArc>)> {
    table.check()?;
    let count = table.inputs.len();
    let mut arcs = Vec::new();
    let mut non_arcs = Vec::new();
    let mut defaults = Vec::new();

    for (out, output) in table.outputs.iter().enumerate() {
        for (index, input) in table.inputs.iter().enumerate() {
            let mut senses = Vec::new();

            // try the toggle under each side state
            for side in side_vectors(count, index) {
                let low = table.rows[join(index, false, side) as usize][out];
                let high = table.rows[join(index, true, side) as usize][out];
                let side_values = assignment(table, side, Some(index));
                if low.is_clean() && high.is_clean() && low != high {
                    let sense = if high == Level::One {
                        TimingSense::PositiveUnate
                    } else {
                        TimingSense::NegativeUnate
                    };
                    senses.push(sense);
                    arcs.push(Arc {
                        input: input.clone(),
                        output: output.clone(),
                        side: side_values,
                        sense,
                    });
                } else {
                    non_arcs.push(NonArc {
                        input: input.clone(),
                        output: output.clone(),
                        side: side_values,
                    });
                }
            }

            if let Some(sense) = combined_sense(&senses) {
                defaults.push(DefaultArc {
                    input: input.clone(),
                    output: output.clone(),
                    sense,
                });
            }
        }
    }
    Ok((arcs, non_arcs, defaults))
}

/// Every input vector with its `when`, in the kit's order. A cell without inputs has none.
pub fn leakage_states(table: &TruthTable) -> Result<Vec<(u64, String)>> {
    table.check()?;
    if table.inputs.is_empty() {
        return Ok(Vec::new());
    }
    let count = table.inputs.len();
    let mut vectors: Vec<u64> = (0..1u64 << count).collect();
    vectors.sort_by_key(|vector| kit_order(*vector, count));
    vectors
        .into_iter()
        .map(|vector| Ok((vector, when(&assignment(table, vector, None))?)))
        .collect()
}

fn side_when(side: &[(String, bool)]) -> Result<Option<String>> {
    if side.is_empty() {
        Ok(None)
    } else {
        when(side).map(Some)
    }
}

/// Checks the table, and that every arc, non-arc and default arc names pins the table has.
fn check_pins(table: &TruthTable, arcs: &[Arc], non_arcs: &[NonArc], defaults: &[DefaultArc]) -> Result<()> {
    table.check()?;
    let pairs = arcs
        .iter()
        .map(|arc| (&arc.input, &arc.output))
        .chain(non_arcs.iter().map(|arc| (&arc.input, &arc.output)))
        .chain(defaults.iter().map(|arc| (&arc.input, &arc.output)));
    for (input, output) in pairs {
        if !table.outputs.contains(output) {
            bail!("an arc from {input} names output {output}, which the table lacks");
        }
        if !table.inputs.contains(input) {
            bail!("an arc to {output} names input {input}, which the table lacks");
        }
    }
    Ok(())
}

/// Rows of one output that are X or Z, as (vector, when, level).
fn unclean_rows(table: &TruthTable, output: &str) -> Result<Vec<(u64, Option<String>, Level)>> {
    let column = table.column(output)?;
    let mut rows = Vec::new();
    for (vector, level) in column.into_iter().enumerate() {
        if !level.is_clean() {
            let condition = side_when(&assignment(table, vector as u64, None))?;
            rows.push((vector as u64, condition, level));
        }
    }
    Ok(rows)
}

/// Readable summary of what the transistors imply, one block per output.
pub fn discover_text(
    cell: &str,
    table: &TruthTable,
    arcs: &[Arc],
    defaults: &[DefaultArc],
) -> Result<String> {
    check_pins(table, arcs, &[], defaults)?;
    let mut text = format!("cell {cell}\ninputs {}\n", table.inputs.join(" "));

    for output in &table.outputs {
        text.push_str(&format!("pin {output}\n"));

        // write the function or the rows that spoil it
        match function_expr(table, output)? {
            Some(function) => text.push_str(&format!("  function : \"{function}\"\n")),
            None => {
                text.push_str("  function : none\n");
                for (vector, condition, level) in unclean_rows(table, output)? {
                    let condition = condition
                        .map(|value| format!("  when \"{value}\""))
                        .unwrap_or_default();
                    text.push_str(&format!(
                        "  vector {vector}{condition}  level {}\n",
                        level.symbol()
                    ));
                }
            }
        }

        // list the conditional arcs, then the default arcs
        for arc in arcs.iter().filter(|arc| &arc.output == output) {
            let condition = side_when(&arc.side)?
                .map(|value| format!("  when \"{value}\""))
                .unwrap_or_default();
            text.push_str(&format!(
                "  related_pin {}  timing_sense {}{condition}\n",
                arc.input,
                arc.sense.liberty_name()
            ));
        }
        for arc in defaults.iter().filter(|arc| &arc.output == output) {
            text.push_str(&format!(
                "  related_pin {}  timing_sense {}  default\n",
                arc.input,
                arc.sense.liberty_name()
            ));
        }
    }
    Ok(text)
}

/// The content of `discover_text` with the non-arcs added, for other tools.
pub fn discover_json(
    cell: &str,
    table: &TruthTable,
    arcs: &[Arc],
    non_arcs: &[NonArc],
    defaults: &[DefaultArc],
) -> Result<Value> {
    check_pins(table, arcs, non_arcs, defaults)?;

    let mut outputs = Vec::new();
    for output in &table.outputs {
        let function = function_expr(table, output)?.map(|function| function.to_string());
        let mut unclean = Vec::new();
        for (vector, condition, level) in unclean_rows(table, output)? {
            unclean.push(json!({ "vector": vector, "when": condition, "level": level.symbol() }));
        }
        let mut arc_list = Vec::new();
        for arc in arcs.iter().filter(|arc| &arc.output == output) {
            arc_list.push(json!({
                "related_pin": arc.input,
                "timing_sense": arc.sense.liberty_name(),
                "when": side_when(&arc.side)?,
            }));
        }
        let mut non_arc_list = Vec::new();
        for arc in non_arcs.iter().filter(|arc| &arc.output == output) {
            non_arc_list.push(json!({ "related_pin": arc.input, "when": side_when(&arc.side)? }));
        }
        let default_list: Vec<Value> = defaults
            .iter()
            .filter(|arc| &arc.output == output)
            .map(
                |arc| json!({ "related_pin": arc.input, "timing_sense": arc.sense.liberty_name() }),
            )
            .collect();
        outputs.push(json!({
            "name": output,
            "function": function,
            "unclean_rows": unclean,
            "arcs": arc_list,
            "non_arcs": non_arc_list,
            "default_arcs": default_list,
        }));
    }
    Ok(json!({ "cell": cell, "inputs": table.inputs, "outputs": outputs }))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::switch::cells::*;
    use crate::switch::function::truth_table;
    use TimingSense::{NegativeUnate, NonUnate, PositiveUnate};

    fn pairs(list: &[(&str, bool)]) -> Vec<(String, bool)> {
        list.iter()
            .map(|(name, value)| (name.to_string(), *value))
            .collect()
    }

    fn whens(arcs: &[Arc], input: &str) -> Vec<String> {
        arcs.iter()
            .filter(|arc| arc.input == input)
            .map(|arc| when(&arc.side).unwrap())
            .collect()
    }

    #[test]
    fn aoi211_arcs_match_the_kit() {
        let table = truth_table(&aoi211()).unwrap();
        let (arcs, non_arcs, defaults) = find_arcs(&table).unwrap();
        assert_eq!(arcs.len(), 8);
        assert!(arcs
            .iter()
            .all(|arc| arc.sense == NegativeUnate && arc.output == "Y"));
        assert_eq!(whens(&arcs, "A1"), ["(A2 * !B * !C)"]);
        assert_eq!(whens(&arcs, "A2"), ["(A1 * !B * !C)"]);
        assert_eq!(
            whens(&arcs, "B"),
            ["(A1 * !A2 * !C)", "(!A1 * A2 * !C)", "(!A1 * !A2 * !C)"]
        );
        assert_eq!(
            whens(&arcs, "C"),
            ["(A1 * !A2 * !B)", "(!A1 * A2 * !B)", "(!A1 * !A2 * !B)"]
        );
        assert_eq!(non_arcs.len(), 4 * 8 - 8);
        let inputs: Vec<&str> = defaults.iter().map(|arc| arc.input.as_str()).collect();
        assert_eq!(inputs, ["A1", "A2", "B", "C"]);
        assert!(defaults.iter().all(|arc| arc.sense == NegativeUnate));
    }

    #[test]
    fn tie_cell_has_no_arcs() {
        let table = truth_table(&tiehi()).unwrap();
        let (arcs, non_arcs, defaults) = find_arcs(&table).unwrap();
        assert!(arcs.is_empty() && non_arcs.is_empty() && defaults.is_empty());
        assert!(leakage_states(&table).unwrap().is_empty());
    }

    #[test]
    fn xnor2_default_arcs_are_non_unate() {
        let table = truth_table(&xnor2()).unwrap();
        let (arcs, non_arcs, defaults) = find_arcs(&table).unwrap();
        assert_eq!(arcs.len(), 4);
        assert!(non_arcs.is_empty());
        let a: Vec<(String, TimingSense)> = arcs
            .iter()
            .filter(|arc| arc.input == "A")
            .map(|arc| (when(&arc.side).unwrap(), arc.sense))
            .collect();
        assert_eq!(
            a,
            [
                ("B".to_string(), PositiveUnate),
                ("!B".to_string(), NegativeUnate)
            ]
        );
        assert_eq!(defaults.len(), 2);
        assert!(defaults.iter().all(|arc| arc.sense == NonUnate));
    }

    #[test]
    fn buffer_is_positive_unate() {
        let table = truth_table(&buf()).unwrap();
        let (arcs, non_arcs, defaults) = find_arcs(&table).unwrap();
        assert_eq!(
            arcs,
            [Arc {
                input: "A".into(),
                output: "Y".into(),
                side: vec![],
                sense: PositiveUnate
            }]
        );
        assert!(non_arcs.is_empty());
        assert_eq!(
            defaults,
            [DefaultArc {
                input: "A".into(),
                output: "Y".into(),
                sense: PositiveUnate
            }]
        );
    }

    #[test]
    fn unclean_toggles_are_non_arcs() {
        let table = truth_table(&fight()).unwrap();
        let (arcs, non_arcs, _) = find_arcs(&table).unwrap();
        assert_eq!(arcs.len(), 1);
        assert_eq!(
            (arcs[0].input.as_str(), when(&arcs[0].side).unwrap()),
            ("A", "!B".to_string())
        );
        assert_eq!(non_arcs.len(), 3);
    }

    #[test]
    fn non_arcs_are_kept_per_output() {
        let table = TruthTable {
            inputs: vec!["A".into(), "B".into()],
            outputs: vec!["Y1".into(), "Y2".into()],
            rows: (0..4u64)
                .map(|v| vec![Level::from_bool(v & 1 == 1), Level::from_bool(v == 3)])
                .collect(),
        };
        let (arcs, non_arcs, _) = find_arcs(&table).unwrap();
        let flips = |output: &str, side: bool| {
            arcs.iter().any(|arc| {
                arc.input == "A" && arc.output == output && arc.side == pairs(&[("B", side)])
            })
        };
        assert!(flips("Y1", false) && flips("Y1", true) && flips("Y2", true));
        assert!(non_arcs.contains(&NonArc {
            input: "A".into(),
            output: "Y2".into(),
            side: pairs(&[("B", false)])
        }));
        assert!(!non_arcs
            .iter()
            .any(|arc| arc.input == "A" && arc.output == "Y1"));
    }

    #[test]
    fn when_format() {
        assert_eq!(when(&pairs(&[("B", true)])).unwrap(), "B");
        assert_eq!(when(&pairs(&[("B", false)])).unwrap(), "!B");
        assert_eq!(
            when(&pairs(&[("A1", true), ("A2", false), ("C", false)])).unwrap(),
            "(A1 * !A2 * !C)"
        );
        assert_eq!(
            when(&pairs(&[("C", false), ("A1", true)])).unwrap(),
            "(!C * A1)"
        );
        let error = when(&[]).unwrap_err().to_string();
        assert!(error.contains("at least one input"), "{error}");
        assert!(when(&pairs(&[("A", true), ("A", false)])).is_err());
        assert!(when(&pairs(&[("", true)])).is_err());
    }

    #[test]
    fn default_sense_in_both_orders() {
        assert_eq!(
            combined_sense(&[PositiveUnate, NegativeUnate]),
            Some(NonUnate)
        );
        assert_eq!(
            combined_sense(&[NegativeUnate, PositiveUnate]),
            Some(NonUnate)
        );
        assert_eq!(
            combined_sense(&[NegativeUnate, NegativeUnate]),
            Some(NegativeUnate)
        );
        assert_eq!(combined_sense(&[PositiveUnate]), Some(PositiveUnate));
        assert_eq!(combined_sense(&[]), None);
    }

    #[test]
    fn leakage_states_cover_every_vector() {
        let table = truth_table(&xnor2()).unwrap();
        let states = leakage_states(&table).unwrap();
        let expected = [
            (3, "(A * B)"),
            (1, "(A * !B)"),
            (2, "(!A * B)"),
            (0, "(!A * !B)"),
        ];
        assert_eq!(
            states,
            expected.map(|(vector, text)| (vector, text.to_string()))
        );
    }

    #[test]
    fn garbled_table_fails() {
        let mut table = truth_table(&xnor2()).unwrap();
        table.rows.truncate(3);
        assert!(find_arcs(&table).is_err());
        assert!(leakage_states(&table).is_err());
    }

    #[test]
    fn discover_lists_function_and_arcs() {
        let table = truth_table(&aoi211()).unwrap();
        let (arcs, non_arcs, defaults) = find_arcs(&table).unwrap();
        let text = discover_text("AOI211xp5", &table, &arcs, &defaults).unwrap();
        assert!(
            text.contains("  function : \"(!A1 * !B * !C) + (!A2 * !B * !C)\"\n"),
            "{text}"
        );
        assert!(
            text.contains(
                "  related_pin B  timing_sense negative_unate  when \"(!A1 * A2 * !C)\"\n"
            ),
            "{text}"
        );
        assert!(
            text.contains("  related_pin C  timing_sense negative_unate  default\n"),
            "{text}"
        );
        let value = discover_json("AOI211xp5", &table, &arcs, &non_arcs, &defaults).unwrap();
        assert_eq!(
            value["outputs"][0]["function"],
            "(!A1 * !B * !C) + (!A2 * !B * !C)"
        );
        assert_eq!(value["outputs"][0]["arcs"].as_array().unwrap().len(), 8);
        assert_eq!(
            value["outputs"][0]["non_arcs"].as_array().unwrap().len(),
            24
        );
        assert_eq!(
            value["outputs"][0]["default_arcs"][3]["timing_sense"],
            "negative_unate"
        );
    }

    #[test]
    fn discover_shows_unclean_rows() {
        let table = truth_table(&floating()).unwrap();
        let (arcs, non_arcs, defaults) = find_arcs(&table).unwrap();
        let text = discover_text("FLOATx1", &table, &arcs, &defaults).unwrap();
        assert!(
            text.contains("  function : none\n  vector 1  when \"(A * !B)\"  level Z\n"),
            "{text}"
        );
        let value = discover_json("FLOATx1", &table, &arcs, &non_arcs, &defaults).unwrap();
        assert!(value["outputs"][0]["function"].is_null());
        assert_eq!(value["outputs"][0]["unclean_rows"][0]["level"], "Z");
    }

    #[test]
    fn discover_rejects_foreign_arcs() {
        let table = truth_table(&buf()).unwrap();
        let stray = DefaultArc {
            input: "A".into(),
            output: "Q".into(),
            sense: PositiveUnate,
        };
        assert!(discover_text("BUFx8", &table, &[], &[stray]).is_err());
    }
}
