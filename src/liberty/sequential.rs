// Sequential groups: ff, latch and statetable

use anyhow::Result;

use super::syntax::Group;
use crate::expr::{self, Expr};
use crate::input_error;

/// Level of both state variables while clear and preset are asserted together.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum BothAsserted {
    Low,
    High,
    Unchanged,
    Toggled,
    Unknown,
}

impl BothAsserted {
    pub fn symbol(self) -> &'static str {
        match self {
            BothAsserted::Low => "L",
            BothAsserted::High => "H",
            BothAsserted::Unchanged => "N",
            BothAsserted::Toggled => "T",
            BothAsserted::Unknown => "X",
        }
    }

    fn parse(text: &str) -> Option<BothAsserted> {
        Some(match text {
            "L" => BothAsserted::Low,
            "H" => BothAsserted::High,
            "N" => BothAsserted::Unchanged,
            "T" => BothAsserted::Toggled,
            "X" => BothAsserted::Unknown,
            _ => return None,
        })
    }
}

/// Asynchronous clear and preset of an `ff` or `latch` group.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Asynchronous {
    pub clear: Option<Expr>,
    pub preset: Option<Expr>,
    /// `clear_preset_var1` and `clear_preset_var2`, given when both clear and preset are.
    pub both: Option<(BothAsserted, BothAsserted)>,
}

/// An input column entry of a statetable row.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum InputEntry {
    Low,
    High,
    Any,
    Rise,
    Fall,
}

/// A current-state entry of a statetable row.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum StateEntry {
    Low,
    High,
    Any,
}

/// A next-state entry of a statetable row.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum NextEntry {
    Low,
    High,
    Unchanged,
    Unknown,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TableRow {
    pub inputs: Vec<InputEntry>,
    pub current: Vec<StateEntry>,
    pub next: Vec<NextEntry>,
}

/// The storage of a cell as Liberty describes it.
#[derive(Debug, Clone, PartialEq)]
pub enum Storage {
    Ff {
        state: [String; 2],
        clocked_on: Expr,
        next_state: Expr,
        asynchronous: Asynchronous,
    },
    Latch {
        state: [String; 2],
        enable: Expr,
        data_in: Expr,
        asynchronous: Asynchronous,
    },
    Statetable {
        inputs: Vec<String>,
        states: Vec<String>,
        rows: Vec<TableRow>,
    },
}

impl Storage {
    /// Names of the state variables.
    pub fn variables(&self) -> Vec<String> {
        match self {
            Storage::Ff { state, .. } | Storage::Latch { state, .. } => state.to_vec(),
            Storage::Statetable { states, .. } => states.clone(),
        }
    }

    pub fn group_name(&self) -> &'static str {
        match self {
            Storage::Ff { .. } => "ff",
            Storage::Latch { .. } => "latch",
            Storage::Statetable { .. } => "statetable",
        }
    }
}

/// An output pin of a sequential cell with its `function`, or its `state_function` when
/// `state_function` is set.
#[derive(Debug, Clone, PartialEq)]
pub struct SequentialOutput {
    pub name: String,
    pub function: Expr,
    pub state_function: bool,
}

/// A cell's sequential model: its storage group and the outputs that read it.
#[derive(Debug, Clone, PartialEq)]
pub struct SequentialCell {
    pub inputs: Vec<String>,
    pub outputs: Vec<SequentialOutput>,
    pub storage: Storage,
    /// `clock_gating_integrated_cell`, for a clock gate.
    pub clock_gating: Option<String>,
}

const STORAGE_GROUPS: &[&str] = &["ff", "latch", "statetable"];

/// Reads the sequential model of a `cell` group, or `None` for a cell without an `ff`,
/// `latch` or `statetable` group. Every garbled part is bad input naming its line.
pub fn read_cell(cell: &Group, file: &str) -> Result<Option<SequentialCell>> {
    let groups: Vec<&Group> = cell.groups.iter().filter(|group| STORAGE_GROUPS.contains(&group.name.as_str())).collect();
    let storage_group = match groups.as_slice() {
        [] => return Ok(None),
        [one] => *one,
        [_, second, ..] => {
            return Err(input_error(format!(
                "{file}:{}: cell has a second storage group `{}`; cells of more than one storage group are not read",
                second.line, second.name
            )))
        }
    };
    let fail = |line: usize, message: String| input_error(format!("{file}:{line}: {message}"));

    // sort the pins
    let mut inputs = Vec::new();
    let mut output_pins = Vec::new();
    let mut internal = Vec::new();
    for pin in cell.subgroups("pin") {
        let name = pin.single_arg(file)?.to_string();
        let direction = pin.attribute("direction").ok_or_else(|| fail(pin.line, format!("pin {name} has no direction")))?;
        match direction.value.as_str() {
            "input" => inputs.push(name),
            "output" | "inout" => output_pins.push((name, pin)),
            "internal" => internal.push(name),
            other => return Err(fail(direction.line, format!("pin {name} has direction {other}"))),
        }
    }
    inputs.sort();
    output_pins.sort_by(|a, b| a.0.cmp(&b.0));

    // read the storage group
    let expression = |group: &Group, attribute: &str| -> Result<Option<Expr>> {
        match group.attribute(attribute) {
            None => Ok(None),
            Some(found) => expr::parse(&found.value)
                .map(Some)
                .map_err(|error| fail(found.line, format!("`{attribute}` \"{}\" does not parse: {error}", found.value))),
        }
    };
    let required = |group: &Group, attribute: &str| -> Result<Expr> {
        expression(group, attribute)?.ok_or_else(|| fail(group.line, format!("`{}` group has no `{attribute}`", group.name)))
    };
    let pair = |group: &Group| -> Result<[String; 2]> {
        match group.args.as_slice() {
            [first, second] if !first.is_empty() && !second.is_empty() && first != second => Ok([first.clone(), second.clone()]),
            _ => Err(fail(group.line, format!("`{}` group needs two state variable names", group.name))),
        }
    };
    let asynchronous = |group: &Group| -> Result<Asynchronous> {
        let clear = expression(group, "clear")?;
        let preset = expression(group, "preset")?;
        let var = |name: &str| -> Result<Option<BothAsserted>> {
            match group.attribute(name) {
                None => Ok(None),
                Some(found) => BothAsserted::parse(&found.value)
                    .map(Some)
                    .ok_or_else(|| fail(found.line, format!("`{name}` is {}, not one of L, H, N, T and X", found.value))),
            }
        };
        let both = match (&clear, &preset, var("clear_preset_var1")?, var("clear_preset_var2")?) {
            (Some(_), Some(_), Some(first), Some(second)) => Some((first, second)),
            (Some(_), Some(_), _, _) => {
                return Err(fail(group.line, format!("`{}` group has clear and preset but not both clear_preset_var1 and clear_preset_var2", group.name)))
            }
            (_, _, None, None) => None,
            _ => return Err(fail(group.line, format!("`{}` group has clear_preset_var without both clear and preset", group.name))),
        };
        Ok(Asynchronous { clear, preset, both })
    };
    let storage = match storage_group.name.as_str() {
        "ff" => Storage::Ff {
            state: pair(storage_group)?,
            clocked_on: required(storage_group, "clocked_on")?,
            next_state: required(storage_group, "next_state")?,
            asynchronous: asynchronous(storage_group)?,
        },
        "latch" => Storage::Latch {
            state: pair(storage_group)?,
            enable: required(storage_group, "enable")?,
            data_in: required(storage_group, "data_in")?,
            asynchronous: asynchronous(storage_group)?,
        },
        _ => read_statetable(storage_group, file)?,
    };

    // check every name the storage group reads
    let variables = storage.variables();
    let known_input = |name: &str| inputs.iter().any(|input| input == name);
    let known_state = |name: &str| variables.iter().any(|variable| variable == name);
    let check_names = |expression: &Expr, line: usize, what: &str, states: bool| -> Result<()> {
        for name in expression.variables() {
            if !(known_input(&name) || states && known_state(&name)) {
                let kind = if states { "an input pin or a state variable" } else { "an input pin" };
                return Err(fail(line, format!("{what} names {name}, which is not {kind} of the cell")));
            }
        }
        Ok(())
    };
    let line_of = |name: &str| storage_group.attribute(name).map_or(storage_group.line, |found| found.line);
    match &storage {
        Storage::Ff { clocked_on, next_state, asynchronous, .. } => {
            check_names(clocked_on, line_of("clocked_on"), "`clocked_on`", false)?;
            check_names(next_state, line_of("next_state"), "`next_state`", true)?;
            check_asynchronous(asynchronous, &|expression, name| check_names(expression, line_of(name), &format!("`{name}`"), false))?;
        }
        Storage::Latch { enable, data_in, asynchronous, .. } => {
            check_names(enable, line_of("enable"), "`enable`", false)?;
            check_names(data_in, line_of("data_in"), "`data_in`", true)?;
            check_asynchronous(asynchronous, &|expression, name| check_names(expression, line_of(name), &format!("`{name}`"), false))?;
        }
        Storage::Statetable { inputs: table_inputs, .. } => {
            for name in table_inputs {
                if !known_input(name) && !internal.contains(name) {
                    return Err(fail(storage_group.line, format!("statetable input {name} is not an input pin of the cell")));
                }
            }
        }
    }

    // read each output's function of the inputs and the state
    let mut outputs = Vec::new();
    for (name, pin) in output_pins {
        let (attribute, state_function) = match (pin.attribute("function"), pin.attribute("state_function")) {
            (Some(function), None) => (function, false),
            (None, Some(function)) => (function, true),
            (Some(_), Some(second)) => return Err(fail(second.line, format!("pin {name} has both function and state_function"))),
            (None, None) => return Err(fail(pin.line, format!("output {name} of a sequential cell has no function"))),
        };
        let function = expr::parse(&attribute.value)
            .map_err(|error| fail(attribute.line, format!("function \"{}\" of pin {name} does not parse: {error}", attribute.value)))?;
        for variable in function.variables() {
            let internal_pin = internal.contains(&variable) && variables.contains(&variable);
            if !(known_input(&variable) || known_state(&variable) || internal_pin) {
                return Err(fail(
                    attribute.line,
                    format!("function \"{}\" of pin {name} names {variable}, which is neither an input pin nor a state variable of the cell", attribute.value),
                ));
            }
        }
        outputs.push(SequentialOutput { name, function, state_function });
    }

    let clock_gating = cell.attribute("clock_gating_integrated_cell").map(|found| found.value.clone());
    Ok(Some(SequentialCell { inputs, outputs, storage, clock_gating }))
}

fn check_asynchronous(asynchronous: &Asynchronous, check: &dyn Fn(&Expr, &str) -> Result<()>) -> Result<()> {
    if let Some(clear) = &asynchronous.clear {
        check(clear, "clear")?;
    }
    if let Some(preset) = &asynchronous.preset {
        check(preset, "preset")?;
    }
    Ok(())
}

fn read_statetable(group: &Group, file: &str) -> Result<Storage> {
    let fail = |line: usize, message: String| input_error(format!("{file}:{line}: {message}"));
    let words = |text: &str| -> Vec<String> { text.split_whitespace().map(String::from).collect() };
    let (inputs, states) = match group.args.as_slice() {
        [inputs, states] => (words(inputs), words(states)),
        _ => return Err(fail(group.line, "`statetable` group needs its input names and its state names".to_string())),
    };
    if inputs.is_empty() || states.is_empty() {
        return Err(fail(group.line, "`statetable` group names no inputs or no states".to_string()));
    }
    let table = group.attribute("table").ok_or_else(|| fail(group.line, "`statetable` group has no `table`".to_string()))?;

    // read each row: inputs, current states and next states, split by colons
    let mut rows = Vec::new();
    for (number, text) in table.value.split(',').enumerate() {
        let row_fail = |message: String| fail(table.line, format!("statetable row {} \"{}\": {message}", number + 1, text.trim()));
        let parts: Vec<&str> = text.split(':').collect();
        let [input_text, current_text, next_text] = parts.as_slice() else {
            return Err(row_fail("needs inputs, current states and next states between two colons".to_string()));
        };
        let (input_words, current_words, next_words) = (words(input_text), words(current_text), words(next_text));
        if input_words.len() != inputs.len() || current_words.len() != states.len() || next_words.len() != states.len() {
            return Err(row_fail(format!("needs {} input and {} state entries", inputs.len(), states.len())));
        }
        let mut row = TableRow { inputs: Vec::new(), current: Vec::new(), next: Vec::new() };
        for word in &input_words {
            row.inputs.push(match word.as_str() {
                "L" => InputEntry::Low,
                "H" => InputEntry::High,
                "-" => InputEntry::Any,
                "R" => InputEntry::Rise,
                "F" => InputEntry::Fall,
                other => return Err(row_fail(format!("input entry {other} is not one of L, H, -, R and F"))),
            });
        }
        for word in &current_words {
            row.current.push(match word.as_str() {
                "L" => StateEntry::Low,
                "H" => StateEntry::High,
                "-" => StateEntry::Any,
                other => return Err(row_fail(format!("current state entry {other} is not one of L, H and -"))),
            });
        }
        for word in &next_words {
            row.next.push(match word.as_str() {
                "L" => NextEntry::Low,
                "H" => NextEntry::High,
                "N" => NextEntry::Unchanged,
                "X" | "-" => NextEntry::Unknown,
                other => return Err(row_fail(format!("next state entry {other} is not one of L, H, N, X and -"))),
            });
        }
        rows.push(row);
    }
    Ok(Storage::Statetable { inputs, states, rows })
}

impl SequentialCell {
    /// The storage group in Liberty, each line indented by `indent`.
    pub fn storage_text(&self, indent: &str) -> String {
        let mut text = String::new();
        let mut line = |content: String| {
            text.push_str(indent);
            text.push_str(&content);
            text.push('\n');
        };
        // list the attributes by name, as the kit does
        let attributes = |asynchronous: &Asynchronous, own: [(&str, &Expr); 2]| -> Vec<String> {
            let mut lines = Vec::new();
            if let Some(clear) = &asynchronous.clear {
                lines.push(format!("  clear : \"{clear}\";"));
            }
            if let Some((first, second)) = asynchronous.both {
                lines.push(format!("  clear_preset_var1 : {};", first.symbol()));
                lines.push(format!("  clear_preset_var2 : {};", second.symbol()));
            }
            for (name, expression) in own {
                lines.push(format!("  {name} : \"{expression}\";"));
            }
            if let Some(preset) = &asynchronous.preset {
                lines.push(format!("  preset : \"{preset}\";"));
            }
            lines
        };
        match &self.storage {
            Storage::Ff { state, clocked_on, next_state, asynchronous } => {
                line(format!("ff ({},{}) {{", state[0], state[1]));
                for content in attributes(asynchronous, [("clocked_on", clocked_on), ("next_state", next_state)]) {
                    line(content);
                }
                line("}".to_string());
            }
            Storage::Latch { state, enable, data_in, asynchronous } => {
                line(format!("latch ({},{}) {{", state[0], state[1]));
                for content in attributes(asynchronous, [("data_in", data_in), ("enable", enable)]) {
                    line(content);
                }
                line("}".to_string());
            }
            Storage::Statetable { inputs, states, rows } => {
                line(format!("statetable (\"{}\", \"{}\") {{", inputs.join(" "), states.join(" ")));
                let row_text: Vec<String> = rows.iter().map(row_text).collect();
                line(format!("  table : \"{} \";", row_text.join(", \\\n")));
                line("}".to_string());
            }
        }
        text
    }
}

fn row_text(row: &TableRow) -> String {
    let inputs: Vec<&str> = row
        .inputs
        .iter()
        .map(|entry| match entry {
            InputEntry::Low => "L",
            InputEntry::High => "H",
            InputEntry::Any => "-",
            InputEntry::Rise => "R",
            InputEntry::Fall => "F",
        })
        .collect();
    let current: Vec<&str> = row
        .current
        .iter()
        .map(|entry| match entry {
            StateEntry::Low => "L",
            StateEntry::High => "H",
            StateEntry::Any => "-",
        })
        .collect();
    let next: Vec<&str> = row
        .next
        .iter()
        .map(|entry| match entry {
            NextEntry::Low => "L",
            NextEntry::High => "H",
            NextEntry::Unchanged => "N",
            NextEntry::Unknown => "X",
        })
        .collect();
    format!("{} : {} : {}", inputs.join(" "), current.join(" "), next.join(" "))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::syntax::parse;
    use crate::InputError;

    const FILE: &str = "cells.lib";

    /// A cell of input pins, output Q with `function`, and a storage group.
    fn cell_text(inputs: &[&str], function: &str, storage: &str) -> String {
        let mut text = String::from("cell (TEST) {\n");
        for input in inputs {
            text.push_str(&format!("  pin ({input}) {{\n    direction : input;\n  }}\n"));
        }
        text.push_str(&format!("  pin (Q) {{\n    direction : output;\n    function : \"{function}\";\n  }}\n"));
        text.push_str(storage);
        text.push_str("}\n");
        text
    }

    fn read(text: &str) -> Result<Option<SequentialCell>> {
        read_cell(&parse(text, FILE)?, FILE)
    }

    /// Line of the first occurrence of `needle`, counted from 1.
    fn line_of(text: &str, needle: &str) -> usize {
        let position = text.find(needle).unwrap_or_else(|| panic!("{needle} is not in the text"));
        text[..position].matches('\n').count() + 1
    }

    /// Checks that reading fails as bad input at the line of `at`, naming every word.
    fn fails_at(text: &str, at: &str, words: &[&str]) {
        let error = read(text).expect_err("garbled cell reads");
        let message = error.to_string();
        println!("{message}");
        assert!(error.downcast_ref::<InputError>().is_some(), "not bad input: {message}");
        assert!(message.starts_with(&format!("{FILE}:{}: ", line_of(text, at))), "{message}");
        for word in words {
            assert!(message.contains(word), "{word} is missing: {message}");
        }
    }

    #[test]
    fn garbled_storage_groups_name_their_line() {
        let clocked = ["CLK", "D"];

        // drop a required attribute
        let text = cell_text(&clocked, "IQ", "  ff (IQ,IQN) {\n    clocked_on : \"CLK\";\n  }\n");
        fails_at(&text, "ff (IQ,IQN)", &["`ff`", "next_state"]);
        let text = cell_text(&clocked, "IQ", "  latch (IQ,IQN) {\n    data_in : \"D\";\n  }\n");
        fails_at(&text, "latch (IQ,IQN)", &["`latch`", "enable"]);

        // read an unknown state variable
        let text = cell_text(&clocked, "IQX", "  ff (IQ,IQN) {\n    clocked_on : \"CLK\";\n    next_state : \"D\";\n  }\n");
        fails_at(&text, "function : \"IQX\"", &["IQX", "pin Q"]);

        // give clear and preset without both clear_preset_var1 and clear_preset_var2
        let asynchronous = ["CLK", "D", "RN", "SN"];
        for vars in ["", "    clear_preset_var1 : L;\n"] {
            let storage = format!(
                "  ff (IQ,IQN) {{\n    clear : \"!RN\";\n{vars}    clocked_on : \"CLK\";\n    next_state : \"D\";\n    preset : \"!SN\";\n  }}\n"
            );
            fails_at(&cell_text(&asynchronous, "IQ", &storage), "ff (IQ,IQN)", &["clear_preset_var1", "clear_preset_var2"]);
        }

        // garble a statetable row
        let gate = ["CLK", "ENA", "SE"];
        let table = |rows: &str| format!("  statetable (\"CLK ENA SE\", \"IQ\") {{\n    table : \"{rows}\";\n  }}\n");
        let text = cell_text(&gate, "CLK & IQ", &table("L L L : - : L, L H : - : H, H - - : - : N"));
        fails_at(&text, "table :", &["row 2", "\"L H : - : H\"", "3 input"]);
        let text = cell_text(&gate, "CLK & IQ", &table("L L Z : - : H, H - - : - : N"));
        fails_at(&text, "table :", &["row 1", "input entry Z"]);
    }

    #[test]
    fn storage_text_lists_attributes_by_name_and_reads_back() {
        let inputs = ["CLK", "D", "RN", "SN"];
        let storage = "  ff (IQ,IQN) {\n    next_state : \"D\";\n    clocked_on : \"CLK\";\n    preset : \"!SN\";\n    clear : \"!RN\";\n    clear_preset_var2 : H;\n    clear_preset_var1 : L;\n  }\n";
        let cell = read(&cell_text(&inputs, "IQ", storage)).unwrap().expect("a storage group");

        // write the group and list its attribute names
        let written = cell.storage_text("  ");
        println!("{written}");
        let lines: Vec<&str> = written.lines().collect();
        assert_eq!(lines.first(), Some(&"  ff (IQ,IQN) {"));
        assert_eq!(lines.last(), Some(&"  }"));
        let attributes: Vec<&str> = lines[1..lines.len() - 1].iter().map(|line| line.trim().split(" : ").next().unwrap_or_default()).collect();
        assert_eq!(attributes, ["clear", "clear_preset_var1", "clear_preset_var2", "clocked_on", "next_state", "preset"]);

        // read the written group back in a cell
        let again = read(&cell_text(&inputs, "IQ", &written)).unwrap().expect("a storage group");
        assert_eq!(again, cell);
    }
}
