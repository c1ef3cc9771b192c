// Entry-wise comparison of two libraries

use super::header::unit_scale;
use super::syntax::{parse, parse_numbers, Group};
use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

const TABLES: [&str; 6] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"];

/// How far a candidate entry may stand from the reference: the larger of a share of the reference
/// and an absolute amount of time. Capacitance and leakage take the share alone.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tolerance {
    pub relative: f64,
    pub seconds: f64,
}

/// One entry of both libraries.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub item: String,
    pub reference: f64,
    pub candidate: f64,
    /// Allowed difference, in the library's unit.
    pub allowed: f64,
}

impl Entry {
    pub fn difference(&self) -> f64 {
        (self.candidate - self.reference).abs()
    }

    /// Difference as a share of the reference; a zero reference gives zero or infinity.
    pub fn relative(&self) -> f64 {
        if self.reference == 0.0 {
            if self.candidate == 0.0 { 0.0 } else { f64::INFINITY }
        } else {
            self.difference() / self.reference.abs()
        }
    }

    pub fn inside(&self) -> bool {
        self.difference() <= self.allowed
    }
}

/// Every compared entry of one cell, with the worst of them.
#[derive(Debug, Clone, PartialEq)]
pub struct CellComparison {
    pub cell: String,
    pub entries: usize,
    pub outside: Vec<Entry>,
    /// Largest difference as a share of its allowance, and largest relative difference.
    pub worst: Option<Entry>,
    pub worst_relative: Option<Entry>,
}

fn library_of(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse(&text, &path.display().to_string())
}

fn text<'a>(group: &'a Group, name: &str, file: &str) -> Result<&'a str> {
    group.attribute(name).map(|attribute| attribute.value.trim_matches('"')).ok_or_else(|| anyhow!("{file}:{}: {} has no {name}", group.line, group.name))
}

fn number(group: &Group, name: &str, file: &str) -> Result<f64> {
    let value = text(group, name, file)?;
    value.parse::<f64>().map_err(|_| anyhow!("{file}:{}: {name} `{value}` is not a number", group.line))
}

fn name_of(group: &Group) -> String {
    group.args.first().cloned().unwrap_or_default()
}

/// Rows of a table's `values`.
fn values(table: &Group, file: &str) -> Result<Vec<Vec<f64>>> {
    let attribute = table.complex_attribute("values").ok_or_else(|| anyhow!("{file}:{}: {} has no values", table.line, table.name))?;
    attribute.args.iter().map(|row| parse_numbers(row, file, attribute.line)).collect()
}

/// A timing group's key: related pin, sense, timing type where it is not combinational, and when
/// (or default). A timing check has no sense.
fn timing_key(timing: &Group, file: &str) -> Result<String> {
    let related = text(timing, "related_pin", file)?;
    let when = timing.attribute("when").map(|attribute| attribute.value.trim_matches('"').to_string()).unwrap_or_else(|| "default".to_string());
    let check = timing.subgroups("rise_constraint").next().is_some() || timing.subgroups("fall_constraint").next().is_some();
    let sense = if check { "check" } else { text(timing, "timing_sense", file)? };
    match timing.attribute("timing_type").map(|attribute| attribute.value.trim_matches('"')) {
        None | Some("combinational") => Ok(format!("{related} {sense} when {when}")),
        Some(kind) => Ok(format!("{related} {sense} {kind} when {when}")),
    }
}

/// Compares every timing table entry, pin capacitance and leakage of the cells both files hold.
/// The two files must hold the same cells, pins, timing groups and table shapes.
pub fn compare_files(reference: &Path, candidate: &Path, tolerance: Tolerance) -> Result<Vec<CellComparison>> {
    let (reference_file, candidate_file) = (reference.display().to_string(), candidate.display().to_string());
    let reference = library_of(reference)?;
    let candidate = library_of(candidate)?;
    let time_unit = unit_scale(text(&reference, "time_unit", &reference_file)?, "s")?;
    if unit_scale(text(&candidate, "time_unit", &candidate_file)?, "s")? != time_unit {
        bail!("{reference_file} and {candidate_file} have different time units");
    }
    let floor = tolerance.seconds / time_unit;

    // pair the cells
    let names = |library: &Group| -> Vec<String> { library.subgroups("cell").map(name_of).collect() };
    if names(&reference) != names(&candidate) {
        bail!("{reference_file} holds cells {:?}, {candidate_file} holds {:?}", names(&reference), names(&candidate));
    }
    let mut results = Vec::new();
    for (ours, theirs) in reference.subgroups("cell").zip(candidate.subgroups("cell")) {
        let cell = name_of(ours);
        let mut entries = Vec::new();
        let mut add = |item: String, reference_value: f64, candidate_value: f64, allowed: f64| {
            entries.push(Entry { item, reference: reference_value, candidate: candidate_value, allowed });
        };

        // leakage per state
        add("cell_leakage_power".into(), number(ours, "cell_leakage_power", &reference_file)?, number(theirs, "cell_leakage_power", &candidate_file)?, 0.0);
        let leakage = |group: &Group, file: &str| -> Result<Vec<(String, f64)>> {
            group.subgroups("leakage_power").map(|state| Ok((text(state, "when", file).unwrap_or("always").to_string(), number(state, "value", file)?))).collect()
        };
        let (reference_states, candidate_states) = (leakage(ours, &reference_file)?, leakage(theirs, &candidate_file)?);
        if reference_states.iter().map(|(when, _)| when).ne(candidate_states.iter().map(|(when, _)| when)) {
            bail!("{cell}: the leakage states differ");
        }
        for ((when, first), (_, second)) in reference_states.iter().zip(&candidate_states) {
            add(format!("leakage when {when}"), *first, *second, 0.0);
        }

        // pins, pin by pin
        let pins = |group: &Group| -> Vec<String> { group.subgroups("pin").map(name_of).collect() };
        if pins(ours) != pins(theirs) {
            bail!("{cell}: pins {:?} against {:?}", pins(ours), pins(theirs));
        }
        for (pin, other_pin) in ours.subgroups("pin").zip(theirs.subgroups("pin")) {
            let pin_name = name_of(pin);
            for name in ["rise_capacitance", "fall_capacitance"] {
                if pin.attribute(name).is_some() || other_pin.attribute(name).is_some() {
                    add(format!("{pin_name} {name}"), number(pin, name, &reference_file)?, number(other_pin, name, &candidate_file)?, 0.0);
                }
            }
            let timings: Vec<&Group> = pin.subgroups("timing").collect();
            let other_timings: Vec<&Group> = other_pin.subgroups("timing").collect();
            if timings.len() != other_timings.len() {
                bail!("{cell} pin {pin_name}: {} timing groups against {}", timings.len(), other_timings.len());
            }
            for (timing, other) in timings.into_iter().zip(other_timings) {
                let key = timing_key(timing, &reference_file)?;
                if key != timing_key(other, &candidate_file)? {
                    bail!("{cell} pin {pin_name}: timing {key} against {}", timing_key(other, &candidate_file)?);
                }
                for table_name in TABLES {
                    // an arc that moves its output one way only has that edge's tables in both
                    let (table, other_table) = match (timing.subgroups(table_name).next(), other.subgroups(table_name).next()) {
                        (Some(table), Some(other_table)) => (table, other_table),
                        (None, None) => continue,
                        _ => bail!("{cell} pin {pin_name} timing {key}: {table_name} missing"),
                    };
                    let (rows, other_rows) = (values(table, &reference_file)?, values(other_table, &candidate_file)?);
                    if rows.len() != other_rows.len() || rows.iter().zip(&other_rows).any(|(row, other_row)| row.len() != other_row.len()) {
                        bail!("{cell} pin {pin_name} timing {key}: {table_name} shapes differ");
                    }
                    for (i, (row, other_row)) in rows.iter().zip(&other_rows).enumerate() {
                        for (j, (first, second)) in row.iter().zip(other_row).enumerate() {
                            let allowed = (tolerance.relative * first.abs()).max(floor);
                            add(format!("{pin_name} {key} {table_name}[{i}][{j}]"), *first, *second, allowed);
                        }
                    }
                }
            }
        }

        // capacitance and leakage entries take the share alone
        for entry in entries.iter_mut().filter(|entry| entry.allowed == 0.0) {
            entry.allowed = tolerance.relative * entry.reference.abs();
        }
        results.push(summarise(cell, entries));
    }
    Ok(results)
}

/// Keeps the entries outside their allowance and the worst ones; a tie keeps the first.
pub fn summarise(cell: String, entries: Vec<Entry>) -> CellComparison {
    let mut worst: Option<Entry> = None;
    let mut worst_relative: Option<Entry> = None;
    let share = |entry: &Entry| if entry.allowed > 0.0 { entry.difference() / entry.allowed } else if entry.difference() == 0.0 { 0.0 } else { f64::INFINITY };
    for entry in &entries {
        if worst.as_ref().is_none_or(|current| share(entry) > share(current)) {
            worst = Some(entry.clone());
        }
        if worst_relative.as_ref().is_none_or(|current| entry.relative() > current.relative()) {
            worst_relative = Some(entry.clone());
        }
    }
    let outside = entries.iter().filter(|entry| !entry.inside()).cloned().collect();
    CellComparison { cell, entries: entries.len(), outside, worst, worst_relative }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TOLERANCE: Tolerance = Tolerance { relative: 0.005, seconds: 0.2e-12 };

    fn library(cell_rise: &str, capacitance: f64) -> String {
        format!(
            "library (test) {{\n  time_unit : \"1ps\";\n  cell (INVx1) {{\n    cell_leakage_power : 10;\n    leakage_power () {{\n      when : \"A\";\n      value : 12;\n    }}\n    pin (A) {{\n      rise_capacitance : {capacitance};\n      fall_capacitance : 0.5;\n    }}\n    pin (Y) {{\n      timing () {{\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n        cell_rise (t) {{ values (\"{cell_rise}\"); }}\n        cell_fall (t) {{ values (\"1, 2\"); }}\n        rise_transition (t) {{ values (\"1, 2\"); }}\n        fall_transition (t) {{ values (\"1, 2\"); }}\n      }}\n    }}\n  }}\n}}\n"
        )
    }

    fn compare_texts(reference: &str, candidate: &str) -> Result<Vec<CellComparison>> {
        static NEXT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let number = NEXT.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let folder = std::env::temp_dir().join(format!("ibra-compare-{}-{number}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let (first, second) = (folder.join("reference.lib"), folder.join("candidate.lib"));
        std::fs::write(&first, reference).unwrap();
        std::fs::write(&second, candidate).unwrap();
        let result = compare_files(&first, &second, TOLERANCE);
        std::fs::remove_dir_all(&folder).unwrap();
        result
    }

    #[test]
    fn equal_libraries_have_nothing_outside() {
        let text = library("10, 100", 0.5);
        let result = compare_texts(&text, &text).unwrap();
        assert_eq!(result[0].entries, 2 + 2 + 8);
        assert!(result[0].outside.is_empty());
    }

    #[test]
    fn limits_are_the_larger_of_share_and_time() {
        // 0.2 ps is the allowance at 10 ps, 0.5% (0.5 ps) at 100 ps
        let result = compare_texts(&library("10, 100", 0.5), &library("10.19, 100.49", 0.5)).unwrap();
        assert!(result[0].outside.is_empty(), "{:?}", result[0].outside);
        let result = compare_texts(&library("10, 100", 0.5), &library("10.21, 100.51", 0.5)).unwrap();
        let items: Vec<&str> = result[0].outside.iter().map(|entry| entry.item.as_str()).collect();
        assert_eq!(items, ["Y A negative_unate when default cell_rise[0][0]", "Y A negative_unate when default cell_rise[0][1]"]);
    }

    #[test]
    fn capacitance_takes_the_share_alone() {
        let result = compare_texts(&library("10, 100", 0.5), &library("10, 100", 0.5024)).unwrap();
        assert!(result[0].outside.is_empty());
        let result = compare_texts(&library("10, 100", 0.5), &library("10, 100", 0.5026)).unwrap();
        assert_eq!(result[0].outside[0].item, "A rise_capacitance");
    }

    #[test]
    fn worst_entry_in_both_orders() {
        let result = compare_texts(&library("10, 100", 0.5), &library("10.1, 100.3", 0.5)).unwrap();
        assert_eq!(result[0].worst.as_ref().unwrap().item, "Y A negative_unate when default cell_rise[0][1]");
        assert_eq!(result[0].worst_relative.as_ref().unwrap().item, "Y A negative_unate when default cell_rise[0][0]");
        let result = compare_texts(&library("10, 100", 0.5), &library("10.15, 100.1", 0.5)).unwrap();
        assert_eq!(result[0].worst.as_ref().unwrap().item, "Y A negative_unate when default cell_rise[0][0]");
    }

    #[test]
    fn different_shapes_or_garbled_files_fail() {
        assert!(compare_texts(&library("10, 100", 0.5), &library("10, 100, 200", 0.5)).is_err());
        assert!(compare_texts(&library("10, 100", 0.5), &library("10, 100", 0.5).replace("INVx1", "INVx2")).is_err());
        assert!(compare_texts(&library("10, 100", 0.5), &library("10, x", 0.5)).is_err());
        assert!(compare_texts(&library("10, 100", 0.5), "library (test) {").is_err());
        assert!(compare_files(Path::new("no/such.lib"), Path::new("no/other.lib"), TOLERANCE).is_err());
    }

    #[test]
    fn a_one_way_arc_compares_its_own_edge_and_fails_without_it() {
        let clear = |text: String| text.replace("timing_sense : negative_unate;\n", "timing_sense : positive_unate;\n        timing_type : clear;\n").replace("        cell_rise (t) { values (\"10, 100\"); }\n", "").replace("        rise_transition (t) { values (\"1, 2\"); }\n", "");
        let one_way = clear(library("10, 100", 0.5));
        let result = compare_texts(&one_way, &one_way).unwrap();
        assert_eq!(result[0].entries, 2 + 2 + 4);
        assert!(result[0].outside.is_empty());
        let shifted = one_way.replace("cell_fall (t) { values (\"1, 2\"); }", "cell_fall (t) { values (\"1, 3\"); }");
        let result = compare_texts(&one_way, &shifted).unwrap();
        assert_eq!(result[0].outside[0].item, "Y A positive_unate clear when default cell_fall[0][1]");
        // a table in one library and not the other, or another timing type, fails
        assert!(compare_texts(&one_way, &library("10, 100", 0.5).replace("negative_unate", "positive_unate")).is_err());
        assert!(compare_texts(&one_way, &one_way.replace("clear", "preset")).is_err());
    }
}
