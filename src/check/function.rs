// Inferred function against the shipped Liberty

use crate::expr::{self, Expr};
use crate::liberty::header::ShippedCell;
use crate::switch::function::TruthTable;
use crate::switch::Level;
use anyhow::{anyhow, Result};
use std::fmt;

/// One way a cell's inferred function differs from the shipped one.
#[derive(Debug, Clone, PartialEq)]
pub enum Difference {
    /// A pin that the netlist has and the shipped cell lacks, or the other way round.
    Pin { name: String, direction: String, netlist: bool },
    /// A shipped output pin without a function.
    NoFunction { output: String },
    /// A vector where the netlist gives X, Z or the other level.
    Row { output: String, vector: String, netlist: Level, shipped: bool },
}

impl fmt::Display for Difference {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Difference::Pin { name, direction, netlist: true } => write!(formatter, "{direction} {name} is in the netlist but not in the shipped cell"),
            Difference::Pin { name, direction, netlist: false } => write!(formatter, "{direction} {name} is in the shipped cell but not in the netlist"),
            Difference::NoFunction { output } => write!(formatter, "output {output} has no function in the shipped cell"),
            Difference::Row { output, vector, netlist, shipped } => {
                write!(formatter, "{output} at {vector}: netlist {}, shipped {}", netlist.symbol(), *shipped as u8)
            }
        }
    }
}

/// Compares the truth table with the shipped cell's pins and functions, vector by vector. An X or Z
/// row is a difference. A shipped function that can't be parsed is an error, not a difference.
pub fn compare(table: &TruthTable, shipped: &ShippedCell) -> Result<Vec<Difference>> {
    table.check()?;
    let mut differences = Vec::new();

    // match the pins by name and direction
    let shipped_pins = |direction: &str| -> Vec<&str> { shipped.pins.iter().filter(|pin| pin.direction == direction).map(|pin| pin.name.as_str()).collect() };
    for (direction, ours) in [("input", &table.inputs), ("output", &table.outputs)] {
        let theirs = shipped_pins(direction);
        for name in ours.iter().filter(|name| !theirs.contains(&name.as_str())) {
            differences.push(Difference::Pin { name: name.clone(), direction: direction.to_string(), netlist: true });
        }
        for name in theirs.iter().filter(|name| !ours.iter().any(|own| own == *name)) {
            differences.push(Difference::Pin { name: name.to_string(), direction: direction.to_string(), netlist: false });
        }
    }
    if !differences.is_empty() {
        return Ok(differences);
    }

    // evaluate every output at every vector
    for (column, output) in table.outputs.iter().enumerate() {
        let pin = shipped.pins.iter().find(|pin| pin.name == *output).ok_or_else(|| anyhow!("{}: no shipped pin {output}", shipped.name))?;
        let Some(text) = &pin.function else {
            differences.push(Difference::NoFunction { output: output.clone() });
            continue;
        };
        let function: Expr = expr::parse(text).map_err(|error| anyhow!("{} pin {output}: shipped function \"{text}\" does not parse: {error}", shipped.name))?;
        for (vector, row) in table.rows.iter().enumerate() {
            let assignment: Vec<(String, bool)> = table.inputs.iter().enumerate().map(|(k, name)| (name.clone(), vector >> k & 1 == 1)).collect();
            let expected = function.eval(&assignment).map_err(|error| anyhow!("{} pin {output}: shipped function \"{text}\": {error}", shipped.name))?;
            let level = row[column];
            if level != Level::from_bool(expected) {
                differences.push(Difference::Row { output: output.clone(), vector: vector_text(&assignment), netlist: level, shipped: expected });
            }
        }
    }
    Ok(differences)
}

/// `A1=1 A2=0`, or `no inputs`.
pub fn vector_text(assignment: &[(String, bool)]) -> String {
    if assignment.is_empty() {
        return "no inputs".to_string();
    }
    assignment.iter().map(|(name, value)| format!("{name}={}", *value as u8)).collect::<Vec<_>>().join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::header::ShippedPin;

    fn table(function: impl Fn(u64) -> Level) -> TruthTable {
        TruthTable { inputs: vec!["A".into(), "B".into()], outputs: vec!["Y".into()], rows: (0..4).map(|vector| vec![function(vector)]).collect() }
    }

    fn cell(function: Option<&str>) -> ShippedCell {
        let pin = |name: &str, direction: &str, function: Option<&str>| ShippedPin { name: name.into(), direction: direction.into(), function: function.map(String::from) };
        ShippedCell { name: "NAND2xp5_ASAP7_75t_R".into(), pins: vec![pin("A", "input", None), pin("B", "input", None), pin("Y", "output", function)], index_1: vec![], index_2: vec![], template: String::new(), sequential: None }
    }

    fn nand(vector: u64) -> Level {
        Level::from_bool(vector != 3)
    }

    fn nor(vector: u64) -> Level {
        Level::from_bool(vector == 0)
    }

    #[test]
    fn equal_functions_pass() {
        assert!(compare(&table(nand), &cell(Some("!(A * B)"))).unwrap().is_empty());
        assert!(compare(&table(nand), &cell(Some("(!A) + (!B)"))).unwrap().is_empty());
    }

    #[test]
    fn unequal_functions_fail_in_both_orders() {
        // NAND2 and NOR2 differ where exactly one input is high
        let differences = compare(&table(nand), &cell(Some("!(A + B)"))).unwrap();
        let vectors: Vec<String> = differences.iter().map(ToString::to_string).collect();
        assert_eq!(vectors, ["Y at A=1 B=0: netlist 1, shipped 0", "Y at A=0 B=1: netlist 1, shipped 0"]);
        let differences = compare(&table(nor), &cell(Some("!(A * B)"))).unwrap();
        let vectors: Vec<String> = differences.iter().map(ToString::to_string).collect();
        assert_eq!(vectors, ["Y at A=1 B=0: netlist 0, shipped 1", "Y at A=0 B=1: netlist 0, shipped 1"]);
    }

    #[test]
    fn x_and_z_rows_are_differences() {
        let fighting = |vector: u64| if vector == 1 { Level::X } else if vector == 2 { Level::Z } else { nand(vector) };
        let differences = compare(&table(fighting), &cell(Some("!(A * B)"))).unwrap();
        let vectors: Vec<String> = differences.iter().map(ToString::to_string).collect();
        assert_eq!(vectors, ["Y at A=1 B=0: netlist X, shipped 1", "Y at A=0 B=1: netlist Z, shipped 1"]);
    }

    #[test]
    fn pins_must_match() {
        let mut shipped = cell(Some("!(A * B)"));
        shipped.pins[1].name = "C".into();
        let differences = compare(&table(nand), &shipped).unwrap();
        assert_eq!(differences.len(), 2, "{differences:?}");
        assert!(differences.contains(&Difference::Pin { name: "B".into(), direction: "input".into(), netlist: true }));
        assert!(differences.contains(&Difference::Pin { name: "C".into(), direction: "input".into(), netlist: false }));
        assert_eq!(compare(&table(nand), &cell(None)).unwrap(), [Difference::NoFunction { output: "Y".into() }]);
    }

    #[test]
    fn garbled_shipped_function_fails() {
        let error = compare(&table(nand), &cell(Some("!(A * "))).unwrap_err().to_string();
        assert!(error.contains("does not parse"), "{error}");
        assert!(compare(&table(nand), &cell(Some("!(A * Q)"))).is_err(), "a variable the cell lacks");
        let mut short = table(nand);
        short.rows.pop();
        assert!(compare(&short, &cell(Some("!(A * B)"))).is_err());
    }
}
