// Liberty sequential models as state machines

use anyhow::{anyhow, bail, Result};

use super::machine::Machine;
use crate::expr::Expr;
use crate::liberty::sequential::{Asynchronous, BothAsserted, InputEntry, NextEntry, SequentialCell, StateEntry, Storage};
use crate::switch::Level;

/// Most passes a statetable may take to settle after one toggle.
const TABLE_PASSES: usize = 4;

/// The machine of a Liberty model, over the inputs and outputs in the order given (the
/// netlist's). Its first states are every clean state of the variables settled under every
/// vector, and an `ff` or `latch` starts with its two variables complementary.
pub fn machine(cell: &SequentialCell, inputs: &[String], outputs: &[String]) -> Result<Machine> {
    let mut sorted_inputs = inputs.to_vec();
    sorted_inputs.sort();
    if sorted_inputs != cell.inputs {
        bail!("the model's inputs {} are not {}", cell.inputs.join(" "), sorted_inputs.join(" "));
    }
    let functions: Vec<&Expr> = outputs
        .iter()
        .map(|name| {
            cell.outputs.iter().find(|output| output.name == *name).map(|output| &output.function).ok_or_else(|| anyhow!("the model has no output {name}"))
        })
        .collect::<Result<_>>()?;
    let variables = cell.storage.variables();
    let count = inputs.len();

    let first_values: Vec<Vec<Level>> = match &cell.storage {
        Storage::Ff { .. } | Storage::Latch { .. } => vec![vec![Level::Zero, Level::One], vec![Level::One, Level::Zero]],
        Storage::Statetable { states, .. } => (0..1u64 << states.len())
            .map(|value| (0..states.len()).map(|k| Level::from_bool(value >> k & 1 == 1)).collect())
            .collect(),
    };
    let mut first = Vec::new();
    for vector in 0..1u64 << count {
        for values in &first_values {
            first.push((vector, next_state(cell, inputs, vector, values, vector)?));
        }
    }

    let step = |vector: u64, values: &Vec<Level>, toggled: u64| next_state(cell, inputs, vector, values, toggled);
    let read = |vector: u64, values: &Vec<Level>| -> Result<(Vec<Level>, String)> {
        let lookup = lookup(inputs, vector, &variables, values);
        let levels = functions.iter().map(|function| function.eval_ternary(&lookup).map(level)).collect::<Result<Vec<_>>>()?;
        let label = variables.iter().zip(values).map(|(name, value)| format!("{name}={}", value.symbol())).collect::<Vec<_>>().join(" ");
        Ok((levels, label))
    };
    let (machine, _) = Machine::explore(inputs.to_vec(), outputs.to_vec(), first, &step, &read)?;
    Ok(machine)
}

fn level(value: Option<bool>) -> Level {
    value.map_or(Level::X, Level::from_bool)
}

fn known(level: Level) -> Option<bool> {
    match level {
        Level::Zero => Some(false),
        Level::One => Some(true),
        _ => None,
    }
}

/// Values of the inputs under `vector` and of the state variables.
fn lookup<'a>(inputs: &'a [String], vector: u64, variables: &'a [String], values: &'a [Level]) -> impl Fn(&str) -> Result<Option<bool>> + 'a {
    move |name: &str| {
        if let Some(k) = inputs.iter().position(|input| input == name) {
            return Ok(Some(vector >> k & 1 == 1));
        }
        match variables.iter().position(|variable| variable == name) {
            Some(k) => Ok(known(values[k])),
            None => bail!("{name} is neither an input nor a state variable"),
        }
    }
}

/// Levels that agree where both sides agree and X elsewhere.
fn merge(first: &[Level], second: &[Level]) -> Vec<Level> {
    first.iter().zip(second).map(|(a, b)| if a == b { *a } else { Level::X }).collect()
}

/// Every value a condition may take: both when it is unknown.
fn cases(value: Option<bool>) -> &'static [bool] {
    match value {
        Some(true) => &[true],
        Some(false) => &[false],
        None => &[false, true],
    }
}

/// The state after the inputs move from `before` to `after`, with at most one input changed.
fn next_state(cell: &SequentialCell, inputs: &[String], before: u64, values: &[Level], after: u64) -> Result<Vec<Level>> {
    let variables = cell.storage.variables();
    let eval = |expression: &Expr, vector: u64, values: &[Level]| expression.eval_ternary(&lookup(inputs, vector, &variables, values));
    match &cell.storage {
        Storage::Ff { clocked_on, next_state, asynchronous, .. } => {
            // load on the edge, from the inputs before it
            let mut outcome: Option<Vec<Level>> = None;
            for was in cases(eval(clocked_on, before, values)?) {
                for is in cases(eval(clocked_on, after, values)?) {
                    let loaded = if !was && *is {
                        let value = level(eval(next_state, before, values)?);
                        vec![value, invert(value)]
                    } else {
                        values.to_vec()
                    };
                    outcome = Some(outcome.map_or(loaded.clone(), |known| merge(&known, &loaded)));
                }
            }
            let loaded = outcome.expect("at least one case");
            force(asynchronous, &eval, after, loaded)
        }
        Storage::Latch { enable, data_in, asynchronous, .. } => {
            // follow the data while enabled
            let mut outcome: Option<Vec<Level>> = None;
            for open in cases(eval(enable, after, values)?) {
                let passed = if *open {
                    let value = level(eval(data_in, after, values)?);
                    vec![value, invert(value)]
                } else {
                    values.to_vec()
                };
                outcome = Some(outcome.map_or(passed.clone(), |known| merge(&known, &passed)));
            }
            force(asynchronous, &eval, after, outcome.expect("at least one case"))
        }
        Storage::Statetable { inputs: columns, rows, .. } => {
            let positions: Vec<usize> = columns
                .iter()
                .map(|name| inputs.iter().position(|input| input == name).ok_or_else(|| anyhow!("statetable input {name} is not an input of the cell")))
                .collect::<Result<_>>()?;

            // settle row by row, with edges seen on the first pass only
            let mut current = values.to_vec();
            let mut from = before;
            for _ in 0..TABLE_PASSES {
                let next = table_step(rows, &positions, from, after, &current);
                if next == current {
                    return Ok(next);
                }
                current = next;
                from = after;
            }

            // a table that keeps changing leaves X on the variables still moving
            let last = table_step(rows, &positions, after, after, &current);
            Ok(merge(&last, &current))
        }
    }
}

fn invert(level: Level) -> Level {
    match level {
        Level::Zero => Level::One,
        Level::One => Level::Zero,
        other => other,
    }
}

/// Clear and preset applied over the state, with both asserted taking `clear_preset_var1/2`.
fn force(asynchronous: &Asynchronous, eval: &dyn Fn(&Expr, u64, &[Level]) -> Result<Option<bool>>, vector: u64, values: Vec<Level>) -> Result<Vec<Level>> {
    let clear = match &asynchronous.clear {
        Some(expression) => eval(expression, vector, &values)?,
        None => Some(false),
    };
    let preset = match &asynchronous.preset {
        Some(expression) => eval(expression, vector, &values)?,
        None => Some(false),
    };
    let mut outcome: Option<Vec<Level>> = None;
    for clearing in cases(clear) {
        for presetting in cases(preset) {
            let forced = match (clearing, presetting) {
                (false, false) => values.clone(),
                (true, false) => vec![Level::Zero, Level::One],
                (false, true) => vec![Level::One, Level::Zero],
                (true, true) => {
                    let (first, second) = asynchronous.both.ok_or_else(|| anyhow!("clear and preset are asserted together with no clear_preset_var1 and clear_preset_var2"))?;
                    vec![both(first, values[0]), both(second, values[1])]
                }
            };
            outcome = Some(outcome.map_or(forced.clone(), |known| merge(&known, &forced)));
        }
    }
    Ok(outcome.expect("at least one case"))
}

fn both(value: BothAsserted, current: Level) -> Level {
    match value {
        BothAsserted::Low => Level::Zero,
        BothAsserted::High => Level::One,
        BothAsserted::Unchanged => current,
        BothAsserted::Toggled => invert(current),
        BothAsserted::Unknown => Level::X,
    }
}

/// One pass of a statetable: every row that matches gives its next state, and rows that
/// disagree, like a state that is X where a row reads it, give X. No row matching gives X.
fn table_step(rows: &[crate::liberty::sequential::TableRow], positions: &[usize], before: u64, after: u64, current: &[Level]) -> Vec<Level> {
    let mut outcome: Option<Vec<Level>> = None;
    let mut unknown = false;
    for row in rows {
        let inputs_match = row.inputs.iter().zip(positions).all(|(entry, k)| {
            let (was, is) = (before >> k & 1 == 1, after >> k & 1 == 1);
            match entry {
                InputEntry::Low => !is,
                InputEntry::High => is,
                InputEntry::Any => true,
                InputEntry::Rise => !was && is,
                InputEntry::Fall => was && !is,
            }
        });
        if !inputs_match {
            continue;
        }
        let mut maybe = false;
        let state_match = row.current.iter().zip(current).all(|(entry, value)| match (entry, value) {
            (StateEntry::Any, _) => true,
            (StateEntry::Low, Level::Zero) | (StateEntry::High, Level::One) => true,
            (StateEntry::Low, Level::One) | (StateEntry::High, Level::Zero) => false,
            _ => {
                maybe = true;
                true
            }
        });
        if !state_match {
            continue;
        }
        unknown |= maybe;
        let next: Vec<Level> = row
            .next
            .iter()
            .zip(current)
            .map(|(entry, value)| match entry {
                NextEntry::Low => Level::Zero,
                NextEntry::High => Level::One,
                NextEntry::Unchanged => *value,
                NextEntry::Unknown => Level::X,
            })
            .collect();
        outcome = Some(outcome.map_or(next.clone(), |known| merge(&known, &next)));
    }
    match outcome {
        Some(next) if !unknown => next,
        Some(next) => merge(&next, current).into_iter().map(|level| if level.is_clean() { level } else { Level::X }).collect(),
        None => vec![Level::X; current.len()],
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::sequential::read_cell;
    use crate::liberty::syntax::parse;
    use crate::seq::compare::{compare, Mismatch};

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    /// A cell of input pins, output pins given as `(name, attribute)`, and a storage group.
    fn cell(inputs: &[&str], outputs: &[(&str, &str)], storage: &str) -> SequentialCell {
        let mut text = String::from("cell (TEST) {\n");
        for input in inputs {
            text.push_str(&format!("  pin ({input}) {{ direction : input; }}\n"));
        }
        for (name, attribute) in outputs {
            text.push_str(&format!("  pin ({name}) {{ direction : output; {attribute}; }}\n"));
        }
        text.push_str(&format!("  {storage}\n}}\n"));
        read_cell(&parse(&text, "test.lib").unwrap(), "test.lib").unwrap().expect("a storage group")
    }

    fn machine_of(cell: &SequentialCell, outputs: &[&str]) -> Machine {
        let inputs = cell.inputs.clone();
        let built = machine(cell, &inputs, &names(outputs)).unwrap();
        println!("{} machine over {}: {} states", cell.storage.group_name(), inputs.join(" "), built.states.len());
        built
    }

    fn mismatch(sides: [&str; 2], states: [&str; 2], sequence: &[&str], outputs: [&str; 2]) -> Mismatch {
        Mismatch {
            sides: sides.map(String::from),
            states: states.map(String::from),
            sequence: names(sequence),
            outputs: outputs.map(String::from),
        }
    }

    #[test]
    fn inverted_next_state_read_at_iqn_equals_plain_ff() {
        let inverted = cell(&["CLK", "D"], &[("QN", r#"function : "IQN""#)], r#"ff (IQ,IQN) { clocked_on : "CLK"; next_state : "!D"; }"#);
        let plain = cell(&["CLK", "D"], &[("QN", r#"function : "IQ""#)], r#"ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; }"#);
        let (inverted, plain) = (machine_of(&inverted, &["QN"]), machine_of(&plain, &["QN"]));

        assert_eq!(compare(&inverted, &plain, ["inverted", "plain"]).unwrap(), None);
        assert_eq!(compare(&plain, &inverted, ["plain", "inverted"]).unwrap(), None);
    }

    #[test]
    fn latch_enable_polarity_is_told_apart() {
        let high = cell(&["CLK", "D"], &[("Q", r#"function : "IQ""#)], r#"latch (IQ,IQN) { enable : "CLK"; data_in : "D"; }"#);
        let low = cell(&["CLK", "D"], &[("Q", r#"function : "IQ""#)], r#"latch (IQ,IQN) { enable : "!CLK"; data_in : "D"; }"#);
        let (high, low) = (machine_of(&high, &["Q"]), machine_of(&low, &["Q"]));

        // A single vector tells them apart, because each latch can hold a 1 where the other
        // passes D=0.
        let found = compare(&high, &low, ["enable CLK", "enable !CLK"]).unwrap().expect("a mismatch");
        println!("{found}");
        assert_eq!(found, mismatch(["enable CLK", "enable !CLK"], ["IQ=1 IQN=0", "IQ=0 IQN=1"], &["CLK=0 D=0"], ["Q=1", "Q=0"]));

        let found = compare(&low, &high, ["enable !CLK", "enable CLK"]).unwrap().expect("a mismatch");
        println!("{found}");
        assert_eq!(found, mismatch(["enable !CLK", "enable CLK"], ["IQ=1 IQN=0", "IQ=0 IQN=1"], &["CLK=1 D=0"], ["Q=1", "Q=0"]));
    }

    #[test]
    fn statetable_clock_gate_equals_its_latch() {
        let inputs = ["CLK", "ENA", "SE"];
        let table = cell(
            &inputs,
            &[("GCLK", r#"state_function : "CLK & IQ""#)],
            r#"statetable ("CLK ENA SE", "IQ") { table : "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"; }"#,
        );
        let latch = cell(&inputs, &[("GCLK", r#"function : "CLK * IQ""#)], r#"latch (IQ,IQN) { enable : "!CLK"; data_in : "ENA + SE"; }"#);
        let (table, latch) = (machine_of(&table, &["GCLK"]), machine_of(&latch, &["GCLK"]));

        assert_eq!(compare(&table, &latch, ["statetable", "latch"]).unwrap(), None);
        assert_eq!(compare(&latch, &table, ["latch", "statetable"]).unwrap(), None);
    }

    #[test]
    fn clear_preset_vars_are_told_apart_with_both_asserted() {
        let inputs = ["CLK", "D", "RN", "SN"];
        let outputs = [("Q", r#"function : "IQ""#), ("QN", r#"function : "IQN""#)];
        let storage = |first: &str, second: &str| {
            format!(
                r#"ff (IQ,IQN) {{ clocked_on : "CLK"; next_state : "D"; clear : "!RN"; preset : "!SN"; clear_preset_var1 : {first}; clear_preset_var2 : {second}; }}"#
            )
        };
        let low = machine_of(&cell(&inputs, &outputs, &storage("L", "H")), &["Q", "QN"]);
        let high = machine_of(&cell(&inputs, &outputs, &storage("H", "L")), &["Q", "QN"]);

        // check both argument orders
        for (first, second, sides, states, levels) in [
            (&low, &high, ["var1 L", "var1 H"], ["IQ=0 IQN=1", "IQ=1 IQN=0"], ["Q=0 QN=1", "Q=1 QN=0"]),
            (&high, &low, ["var1 H", "var1 L"], ["IQ=1 IQN=0", "IQ=0 IQN=1"], ["Q=1 QN=0", "Q=0 QN=1"]),
        ] {
            let found = compare(first, second, sides).unwrap().expect("a mismatch");
            println!("{found}");
            let last = found.sequence.last().expect("a vector");
            assert!(last.ends_with("RN=0 SN=0"), "{found}");
            assert_eq!(found, mismatch(sides, states, &["CLK=0 D=0 RN=0 SN=0"], levels));
        }
    }

    #[test]
    fn restless_statetable_leaves_x_on_its_state() {
        let restless = cell(&["A"], &[("Y", r#"state_function : "IQ""#)], r#"statetable ("A", "IQ") { table : "L : - : N, H : L : H, H : H : L"; }"#);
        let inputs = names(&["A"]);

        // raise A from either level
        for start in [Level::Zero, Level::One] {
            let after = next_state(&restless, &inputs, 0, &[start], 1).unwrap();
            println!("IQ={} with A rising gives IQ={} after {TABLE_PASSES} passes", start.symbol(), after[0].symbol());
            assert_eq!(after, vec![Level::X]);
        }

        // build the machine and check every state under A=1
        let built = machine_of(&restless, &["Y"]);
        let raised: Vec<&crate::seq::machine::State> = built.states.iter().filter(|state| state.vector == 1).collect();
        assert!(!raised.is_empty());
        for state in raised {
            assert_eq!(state.label, "IQ=X");
            assert_eq!(state.outputs, vec![Level::X]);
        }
    }
}
