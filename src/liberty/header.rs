// Shipped Liberty header and grids

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Result};

use super::syntax::{
    open, parse_number, parse_numbers, read_group, ComplexAttribute, Event, Group, Reader,
    SimpleAttribute,
};

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TableTemplate {
    pub name: String,
    /// `variable_1`, `variable_2`, ... in order.
    pub variables: Vec<String>,
    /// `index_1`, `index_2`, ... in order; empty when the template gives none.
    pub indices: Vec<Vec<f64>>,
}

/// The library-level attributes that the writer carries over.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub time_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub operating_conditions: OperatingConditions,
    pub default_operating_conditions: String,
    pub voltage_map: Vec<(String, f64)>,
    pub default_max_transition: f64,
    pub templates: Vec<TableTemplate>,
}

/// Header fields that every file of one corner must share.
const SHARED_FIELDS: &[&str] = &[
    "time_unit",
    "capacitive_load_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
];

fn single<'a>(group: &'a Group, name: &str, file: &str) -> Result<&'a SimpleAttribute> {
    let mut found = group
        .simple
        .iter()
        .filter(|attribute| attribute.name == name);
    let first = found.next().ok_or_else(|| {
        anyhow!(
            "{}:{}: `{}` has no `{}` attribute",
            file,
            group.line,
            group.name,
            name
        )
    })?;
    if let Some(again) = found.next() {
        bail!(
            "{}:{}: `{}` is given again (first at line {})",
            file,
            again.line,
            name,
            first.line
        );
    }
    Ok(first)
}

fn text_of(group: &Group, name: &str, file: &str) -> Result<String> {
    Ok(single(group, name, file)?.value.clone())
}

fn number_of(group: &Group, name: &str, file: &str) -> Result<f64> {
    let attribute = single(group, name, file)?;
    parse_number(&attribute.value, file, attribute.line)
}

fn read_template(group: &Group, file: &str) -> Result<TableTemplate> {
    let name = group.single_arg(file)?.to_string();

    // collect variable_N and index_N in order
    let mut variables = Vec::new();
    while let Some(variable) = group.attribute(&format!("variable_{}", variables.len() + 1)) {
        variables.push(variable.value.clone());
    }
    let mut indices = Vec::new();
    while let Some(index) = group.complex_attribute(&format!("index_{}", indices.len() + 1)) {
        match index.args.as_slice() {
            [list] => indices.push(parse_numbers(list, file, index.line)?),
            _ => bail!(
                "{}:{}: `{}` needs one quoted list",
                file,
                index.line,
                index.name
            ),
        }
    }

    if variables.is_empty() {
        bail!(
            "{}:{}: template `{}` has no variable_1",
            file,
            group.line,
            name
        );
    }
    if !indices.is_empty() && indices.len() != variables.len() {
        bail!(
            "{}:{}: template `{}` has {} variables but {} indices",
            file,
            group.line,
            name,
            variables.len(),
            indices.len()
        );
    }
    Ok(TableTemplate {
        name,
        variables,
        indices,
    })
}

/// Reads a unit such as `1ps`, `1pW` or `10ns` as a multiple of its base unit.
pub fn unit_scale(text: &str, base: &str) -> Result<f64> {
    let trimmed = text.trim().trim_matches('"');
    let lower = trimmed.to_ascii_lowercase();
    let base_lower = base.to_ascii_lowercase();
    let Some(number_and_prefix) = lower.strip_suffix(&base_lower) else {
        bail!("unit '{text}' is not in {base}");
    };
    let split = number_and_prefix.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(number_and_prefix.len());
    let (number, prefix) = number_and_prefix.split_at(split);
    let number: f64 = if number.is_empty() { 1.0 } else { number.parse().map_err(|_| anyhow!("unit '{text}' has a bad number"))? };
    let scale = match prefix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "a" => 1e-18,
        _ => bail!("unit '{text}' has an unknown prefix '{prefix}'"),
    };
    Ok(number * scale)
}

impl Header {
    /// Reads the header attributes from a `library` group.
    pub fn from_library(library: &Group, file: &str) -> Result<Header> {
        if library.name != "library" {
            bail!(
                "{}:{}: expected `library`, found `{}`",
                file,
                library.line,
                library.name
            );
        }

        // read the capacitive load unit
        let mut load_units = library.complex_attributes("capacitive_load_unit");
        let load = load_units.next().ok_or_else(|| {
            anyhow!(
                "{}:{}: library has no `capacitive_load_unit`",
                file,
                library.line
            )
        })?;
        if let Some(again) = load_units.next() {
            bail!(
                "{}:{}: `capacitive_load_unit` is given again",
                file,
                again.line
            );
        }
        let capacitive_load_unit = match load.args.as_slice() {
            [scale, unit] => (parse_number(scale, file, load.line)?, unit.clone()),
            _ => bail!(
                "{}:{}: `capacitive_load_unit` needs a number and a unit",
                file,
                load.line
            ),
        };

        // read the voltage map
        let mut voltage_map = Vec::new();
        for entry in library.complex_attributes("voltage_map") {
            match entry.args.as_slice() {
                [name, voltage] => {
                    voltage_map.push((name.clone(), parse_number(voltage, file, entry.line)?))
                }
                _ => bail!(
                    "{}:{}: `voltage_map` needs a name and a voltage",
                    file,
                    entry.line
                ),
            }
        }

        // read the one operating_conditions group
        let conditions: Vec<&Group> = library.subgroups("operating_conditions").collect();
        let condition = match conditions.as_slice() {
            [one] => *one,
            [] => bail!(
                "{}:{}: library has no `operating_conditions` group",
                file,
                library.line
            ),
            [_, second, ..] => bail!(
                "{}:{}: library has more than one `operating_conditions` group",
                file,
                second.line
            ),
        };
        let operating_conditions = OperatingConditions {
            name: condition.single_arg(file)?.to_string(),
            process: number_of(condition, "process", file)?,
            temperature: number_of(condition, "temperature", file)?,
            voltage: number_of(condition, "voltage", file)?,
        };
        let default = single(library, "default_operating_conditions", file)?;
        if default.value != operating_conditions.name {
            bail!(
                "{}:{}: default_operating_conditions `{}` does not name the operating_conditions group `{}`",
                file,
                default.line,
                default.value,
                operating_conditions.name
            );
        }

        let templates = library
            .subgroups("lu_table_template")
            .map(|group| read_template(group, file))
            .collect::<Result<Vec<_>>>()?;

        Ok(Header {
            time_unit: text_of(library, "time_unit", file)?,
            capacitive_load_unit,
            voltage_unit: text_of(library, "voltage_unit", file)?,
            current_unit: text_of(library, "current_unit", file)?,
            pulling_resistance_unit: text_of(library, "pulling_resistance_unit", file)?,
            leakage_power_unit: text_of(library, "leakage_power_unit", file)?,
            input_threshold_pct_rise: number_of(library, "input_threshold_pct_rise", file)?,
            input_threshold_pct_fall: number_of(library, "input_threshold_pct_fall", file)?,
            output_threshold_pct_rise: number_of(library, "output_threshold_pct_rise", file)?,
            output_threshold_pct_fall: number_of(library, "output_threshold_pct_fall", file)?,
            slew_lower_threshold_pct_rise: number_of(
                library,
                "slew_lower_threshold_pct_rise",
                file,
            )?,
            slew_lower_threshold_pct_fall: number_of(
                library,
                "slew_lower_threshold_pct_fall",
                file,
            )?,
            slew_upper_threshold_pct_rise: number_of(
                library,
                "slew_upper_threshold_pct_rise",
                file,
            )?,
            slew_upper_threshold_pct_fall: number_of(
                library,
                "slew_upper_threshold_pct_fall",
                file,
            )?,
            slew_derate_from_library: number_of(library, "slew_derate_from_library", file)?,
            nom_process: number_of(library, "nom_process", file)?,
            nom_temperature: number_of(library, "nom_temperature", file)?,
            nom_voltage: number_of(library, "nom_voltage", file)?,
            operating_conditions,
            default_operating_conditions: default.value.clone(),
            voltage_map,
            default_max_transition: number_of(library, "default_max_transition", file)?,
            templates,
        })
    }

    /// Every field by its Liberty name, rendered for comparison and messages.
    pub fn fields(&self) -> Vec<(&'static str, String)> {
        vec![
            ("time_unit", self.time_unit.clone()),
            (
                "capacitive_load_unit",
                format!("{:?}", self.capacitive_load_unit),
            ),
            ("voltage_unit", self.voltage_unit.clone()),
            ("current_unit", self.current_unit.clone()),
            (
                "pulling_resistance_unit",
                self.pulling_resistance_unit.clone(),
            ),
            ("leakage_power_unit", self.leakage_power_unit.clone()),
            (
                "input_threshold_pct_rise",
                format!("{:?}", self.input_threshold_pct_rise),
            ),
            (
                "input_threshold_pct_fall",
                format!("{:?}", self.input_threshold_pct_fall),
            ),
            (
                "output_threshold_pct_rise",
                format!("{:?}", self.output_threshold_pct_rise),
            ),
            (
                "output_threshold_pct_fall",
                format!("{:?}", self.output_threshold_pct_fall),
            ),
            (
                "slew_lower_threshold_pct_rise",
                format!("{:?}", self.slew_lower_threshold_pct_rise),
            ),
            (
                "slew_lower_threshold_pct_fall",
                format!("{:?}", self.slew_lower_threshold_pct_fall),
            ),
            (
                "slew_upper_threshold_pct_rise",
                format!("{:?}", self.slew_upper_threshold_pct_rise),
            ),
            (
                "slew_upper_threshold_pct_fall",
                format!("{:?}", self.slew_upper_threshold_pct_fall),
            ),
            (
                "slew_derate_from_library",
                format!("{:?}", self.slew_derate_from_library),
            ),
            ("nom_process", format!("{:?}", self.nom_process)),
            ("nom_temperature", format!("{:?}", self.nom_temperature)),
            ("nom_voltage", format!("{:?}", self.nom_voltage)),
            (
                "operating_conditions",
                format!("{:?}", self.operating_conditions),
            ),
            (
                "default_operating_conditions",
                self.default_operating_conditions.clone(),
            ),
            ("voltage_map", format!("{:?}", self.voltage_map)),
            (
                "default_max_transition",
                format!("{:?}", self.default_max_transition),
            ),
            ("lu_table_template", format!("{:?}", self.templates)),
        ]
    }

    /// Fields that differ from `other`, each with both renderings.
    pub fn differences(&self, other: &Header) -> Vec<(&'static str, String, String)> {
        self.fields()
            .into_iter()
            .zip(other.fields())
            .filter(|((_, mine), (_, theirs))| mine != theirs)
            .map(|((name, mine), (_, theirs))| (name, mine, theirs))
            .collect()
    }

    pub fn template(&self, name: &str) -> Option<&TableTemplate> {
        self.templates.iter().find(|template| template.name == name)
    }

    pub fn time_unit_seconds(&self) -> Result<f64> {
        unit_scale(&self.time_unit, "s")
    }

    pub fn capacitance_unit_farads(&self) -> Result<f64> {
        let (number, unit) = &self.capacitive_load_unit;
        Ok(number * unit_scale(unit, "f")?)
    }

    pub fn leakage_power_unit_watts(&self) -> Result<f64> {
        unit_scale(&self.leakage_power_unit, "w")
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct ShippedPin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
}

/// A kit cell's pins and the grid of its delay and transition tables.
#[derive(Debug, Clone, PartialEq)]
pub struct ShippedCell {
    pub name: String,
    pub pins: Vec<ShippedPin>,
    /// Empty, like `index_2` and `template`, for a cell without timing (a tie cell).
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub template: String,
    /// The `ff`, `latch` or `statetable` model of a sequential cell.
    pub sequential: Option<super::sequential::SequentialCell>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ShippedLibrary {
    pub header: Header,
    pub cells: Vec<ShippedCell>,
}

impl ShippedLibrary {
    pub fn cell(&self, name: &str) -> Option<&ShippedCell> {
        self.cells.iter().find(|cell| cell.name == name)
    }
}

const DELAY_TABLES: &[&str] = &[
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];

/// Statements of a shipped cell that are never read: table values and power data.
fn unread(name: &str) -> bool {
    matches!(name, "values" | "internal_power" | "leakage_power")
}

fn identifiers(expression: &str) -> impl Iterator<Item = &str> {
    expression
        .split(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']'))
        .filter(|word| {
            word.chars()
                .next()
                .is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        })
}

fn table_grid(table: &Group, header: &Header, file: &str) -> Result<(String, Vec<f64>, Vec<f64>)> {
    let template_name = table.single_arg(file)?.to_string();
    let index = |number: usize| -> Result<Vec<f64>> {
        let name = format!("index_{number}");
        match table.complex_attribute(&name) {
            Some(attribute) => match attribute.args.as_slice() {
                [list] => parse_numbers(list, file, attribute.line),
                _ => bail!(
                    "{}:{}: `{}` needs one quoted list",
                    file,
                    attribute.line,
                    name
                ),
            },

            // Fall back on the template, as Liberty does for a table without its own index.
            None => {
                let template = header.template(&template_name).ok_or_else(|| {
                    anyhow!(
                        "{}:{}: `{}` uses unknown template `{}`",
                        file,
                        table.line,
                        table.name,
                        template_name
                    )
                })?;
                template.indices.get(number - 1).cloned().ok_or_else(|| {
                    anyhow!(
                        "{}:{}: `{}` has no {} and template `{}` gives none",
                        file,
                        table.line,
                        table.name,
                        name,
                        template_name
                    )
                })
            }
        }
    };
    let index_1 = index(1)?;
    let index_2 = index(2)?;
    Ok((template_name, index_1, index_2))
}

fn shipped_cell(cell: &Group, header: &Header, file: &str) -> Result<ShippedCell> {
    let name = cell.single_arg(file)?.to_string();
    if let Some(bus) = cell
        .groups
        .iter()
        .find(|group| group.name == "bus" || group.name == "bundle")
    {
        bail!(
            "{}:{}: cell {} has a `{}` group, which is not read",
            file,
            bus.line,
            name,
            bus.name
        );
    }

    // read pins
    let mut pins = Vec::new();
    for pin in cell.subgroups("pin") {
        let direction = single(pin, "direction", file)?.value.clone();
        let function = match pin
            .simple
            .iter()
            .filter(|attribute| attribute.name == "function")
            .count()
        {
            0 => None,
            _ => Some(single(pin, "function", file)?.value.clone()),
        };
        pins.push(ShippedPin {
            name: pin.single_arg(file)?.to_string(),
            direction,
            function,
        });
    }

    // check that every delay and transition table shares one grid
    let inputs: Vec<&str> = pins
        .iter()
        .filter(|pin| pin.direction == "input")
        .map(|pin| pin.name.as_str())
        .collect();
    let mut grid: Option<(String, Vec<f64>, Vec<f64>, usize)> = None;
    for pin in cell.subgroups("pin") {
        let mut tables = 0;
        for timing in pin.subgroups("timing") {
            for table in timing
                .groups
                .iter()
                .filter(|group| DELAY_TABLES.contains(&group.name.as_str()))
            {
                tables += 1;
                let (template, index_1, index_2) = table_grid(table, header, file)?;
                match &grid {
                    None => grid = Some((template, index_1, index_2, table.line)),
                    Some((_, first_1, first_2, first_line)) => {
                        if *first_1 != index_1 || *first_2 != index_2 {
                            bail!(
                                "{}:{}: cell {} `{}` table has a grid other than that of line {}",
                                file,
                                table.line,
                                name,
                                table.name,
                                first_line
                            );
                        }
                    }
                }
            }
        }

        // require a table for an output with related pins
        let output = pin
            .attribute("direction")
            .is_some_and(|direction| direction.value == "output" || direction.value == "inout");
        if tables > 0 || !output {
            continue;
        }
        let related = pin.subgroups("timing").find_map(|timing| {
            timing
                .attribute("related_pin")
                .map(|related| (timing.line, related.value.as_str()))
        });
        if let Some((line, related)) = related {
            bail!(
                "{}:{}: cell {} output {} has timing related to {} but no delay table",
                file,
                line,
                name,
                pin.args.join(","),
                related
            );
        }
        if let Some(function) = pin.attribute("function") {
            if identifiers(&function.value).any(|word| inputs.contains(&word)) {
                bail!(
                    "{}:{}: cell {} output {} has function \"{}\" but no delay table",
                    file,
                    pin.line,
                    name,
                    pin.args.join(","),
                    function.value
                );
            }
        }
    }

    let sequential = super::sequential::read_cell(cell, file)?;
    match grid {
        Some((template, index_1, index_2, _)) => Ok(ShippedCell {
            name,
            pins,
            index_1,
            index_2,
            template,
            sequential,
        }),
        None => Ok(ShippedCell {
            name,
            pins,
            index_1: Vec::new(),
            index_2: Vec::new(),
            template: String::new(),
            sequential,
        }),
    }
}

fn read_one(path: &Path) -> Result<(Header, Vec<ShippedCell>)> {
    let file = path.display().to_string();
    let mut reader = Reader::new(open(path)?, &file);
    let (name, args, line, start) = match reader.next_event()? {
        Some(Event::Group {
            name,
            args,
            line,
            start,
        }) if name == "library" => (name, args, line, start),
        Some(_) => bail!("{file}: does not begin with a `library` group"),
        None => bail!("{file}: is empty"),
    };
    let mut library = Group {
        name,
        args,
        line,
        span: start..start,
        simple: Vec::new(),
        complex: Vec::new(),
        groups: Vec::new(),
    };

    // read library statements, pruning cells
    let mut cells = Vec::new();
    loop {
        match reader.next_event()? {
            Some(Event::Close { end, .. }) => {
                library.span.end = end;
                break;
            }
            Some(Event::Simple { name, value, line }) => {
                library.simple.push(SimpleAttribute { name, value, line })
            }
            Some(Event::Complex { name, args, line }) => {
                library.complex.push(ComplexAttribute { name, args, line })
            }
            Some(Event::Group {
                name,
                args,
                line,
                start,
            }) => {
                let is_cell = name == "cell";
                let group = read_group(&mut reader, (name, args, line, start), &unread)?;
                if is_cell {
                    cells.push(group);
                } else {
                    library.groups.push(group);
                }
            }
            None => bail!("{file}:{line}: `library` group is never closed"),
        }
    }
    if let Some(event) = reader.next_event()? {
        bail!("{file}: text after the end of the library ({event:?})");
    }

    let header = Header::from_library(&library, &file)?;
    let cells = cells
        .iter()
        .map(|cell| shipped_cell(cell, &header, &file))
        .collect::<Result<Vec<_>>>()?;
    Ok((header, cells))
}

/// Reads the header of the first file and the cells of every file; the files must share
/// units, thresholds and nominal conditions.
pub fn read_shipped(paths: &[PathBuf]) -> Result<ShippedLibrary> {
    if paths.is_empty() {
        bail!("no shipped Liberty file given");
    }

    // read the files in parallel
    let results: Vec<Result<(Header, Vec<ShippedCell>)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = paths
            .iter()
            .map(|path| scope.spawn(move || read_one(path)))
            .collect();
        handles
            .into_iter()
            .zip(paths)
            .map(|(handle, path)| {
                handle
                    .join()
                    .map_err(|_| anyhow!("reading {} panicked", path.display()))
                    .and_then(|result| result)
            })
            .collect()
    });

    let mut header: Option<Header> = None;
    let mut cells: Vec<ShippedCell> = Vec::new();
    let mut origin: HashMap<String, usize> = HashMap::new();
    for (number, (path, result)) in paths.iter().zip(results).enumerate() {
        let (this_header, these_cells) = result?;
        match &header {
            None => header = Some(this_header),
            Some(first) => {
                let differences: Vec<String> = first
                    .differences(&this_header)
                    .into_iter()
                    .filter(|(name, _, _)| SHARED_FIELDS.contains(name))
                    .map(|(name, mine, theirs)| format!("{name} ({mine} against {theirs})"))
                    .collect();
                if !differences.is_empty() {
                    bail!(
                        "{} and {} disagree on {}",
                        paths[0].display(),
                        path.display(),
                        differences.join(", ")
                    );
                }
            }
        }
        for cell in these_cells {
            if let Some(&before) = origin.get(&cell.name) {
                bail!(
                    "cell {} is in both {} and {}",
                    cell.name,
                    paths[before].display(),
                    path.display()
                );
            }
            origin.insert(cell.name.clone(), number);
            cells.push(cell);
        }
    }
    let header = header.ok_or_else(|| anyhow!("no shipped Liberty file read"))?;
    Ok(ShippedLibrary { header, cells })
}

#[cfg(test)]
pub(crate) mod testing {
    use std::path::PathBuf;

    pub fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    /// A fresh directory for one test's files, removed when the test passes.
    pub struct Scratch(PathBuf);

    impl Scratch {
        pub fn new(tag: &str) -> Self {
            let directory =
                std::env::temp_dir().join(format!("ibra-liberty-{}-{}", std::process::id(), tag));
            if directory.exists() {
                std::fs::remove_dir_all(&directory).expect("clear scratch directory");
            }
            std::fs::create_dir_all(&directory).expect("create scratch directory");
            Scratch(directory)
        }

        pub fn join(&self, name: &str) -> PathBuf {
            self.0.join(name)
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            // Keep the files of a failed test for inspection.
            if !std::thread::panicking() {
                std::fs::remove_dir_all(&self.0).expect("remove scratch directory");
            }
        }
    }

    /// A copy of `small.lib` with every `from` replaced; `from` must occur.
    pub fn small_variant(tag: &str, from: &str, to: &str) -> (Scratch, PathBuf) {
        let text = std::fs::read_to_string(case("small.lib")).expect("read small.lib");
        assert!(text.contains(from), "small.lib has no `{from}`");
        let scratch = Scratch::new(tag);
        let path = scratch.join("variant.lib");
        std::fs::write(&path, text.replace(from, to)).expect("write variant");
        (scratch, path)
    }
}

#[cfg(test)]
mod tests {
    use super::testing::{case, small_variant};
    use super::*;
    use super::super::syntax::parse;
    use std::time::Instant;

    fn error_of<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("must fail"))
    }

    #[test]
    fn garbled_input_fails_with_its_line() {
        let message = error_of(read_shipped(&[case("garbled.lib")]));
        println!("garbled.lib: {message}");
        assert!(message.contains("garbled.lib:4:"), "{message}");

        for (text, line) in [
            ("library (x) {\n  a : \"b;\n}\n", 2),
            ("library (x) {\n  a : b;\n", 1),
            ("library (x) {\n  a : b;\n}\n}\n", 4),
            ("library (x) {\n  /* open\n  a : b;\n}\n", 2),
            ("library (x) {\n  a : ;\n}\n", 2),
            ("library (x) {\n  a (b, ) ;\n}\n", 2),
            ("library (x) {\n  a : b \\ c;\n}\n", 2),
        ] {
            let message = error_of(parse(text, "inline"));
            assert!(
                message.starts_with(&format!("inline:{line}:")),
                "{text:?}: {message}"
            );
        }
        assert!(parse("", "inline").is_err());
    }

    #[test]
    fn reads_small_library() {
        let library = read_shipped(&[case("small.lib")]).unwrap();
        let header = &library.header;
        assert_eq!(header.time_unit, "1ps");
        assert_eq!(header.capacitive_load_unit, (1.0, "ff".to_string()));
        assert_eq!(header.operating_conditions.name, "PVT_0P7V_25C");
        assert_eq!(header.voltage_map[0], ("VDD".to_string(), 0.7));
        assert_eq!(header.templates.len(), 1);
        assert_eq!(
            header.templates[0].indices,
            [vec![5.0, 20.0, 80.0], vec![1.0, 4.0]]
        );

        let nand = library.cell("NAND2xp5_small").unwrap();
        assert_eq!(
            (nand.index_1.as_slice(), nand.index_2.as_slice()),
            (&[5.0, 20.0, 80.0][..], &[1.0, 4.0][..])
        );
        assert_eq!(nand.template, "delay_template_3x2");
        assert_eq!(nand.pins.len(), 3);
        assert_eq!(nand.pins[2].function.as_deref(), Some("(!A) + (!B)"));
        assert_eq!(nand.pins[0].function, None);

        let tie = library.cell("TIEHIx1_small").unwrap();
        assert!(tie.index_1.is_empty() && tie.template.is_empty());
        assert!(library.cell("nokit").is_none());
    }

    #[test]
    fn missing_or_inconsistent_input_fails() {
        let missing = error_of(read_shipped(&[case("absent.lib")]));
        assert!(missing.contains("absent.lib"), "{missing}");
        assert!(read_shipped(&[]).is_err());

        let (_scratch, no_unit) = small_variant("no-unit", "  time_unit : \"1ps\";\n", "");
        assert!(error_of(read_shipped(&[no_unit])).contains("time_unit"));

        // move one grid point just off
        let (_scratch, off_grid) = small_variant(
            "off-grid",
            "        cell_fall (delay_template_3x2) {\n",
            "        cell_fall (delay_template_3x2) {\n          index_2 (\"1, 4.001\");\n",
        );
        let message = error_of(read_shipped(&[off_grid]));
        assert!(
            message.contains(":79:") && message.contains("line 69"),
            "{message}"
        );

        let (_scratch, untimed) = small_variant(
            "untimed",
            "function : \"1\";",
            "function : \"1\";\n      timing () {\n        related_pin : \"H\";\n      }",
        );
        let message = error_of(read_shipped(&[untimed]));
        assert!(
            message.contains("TIEHIx1_small") && message.contains("no delay table"),
            "{message}"
        );

        let (_scratch, follower) = small_variant(
            "follower",
            "    pin (H) {\n      direction : output;\n      function : \"1\";",
            "    pin (A) {\n      direction : input;\n    }\n    pin (H) {\n      direction : output;\n      function : \"!A\";",
        );
        let message = error_of(read_shipped(&[follower]));
        assert!(
            message.contains("function \"!A\"") && message.contains("no delay table"),
            "{message}"
        );
    }

    #[test]
    fn files_must_agree() {
        let (_scratch, other_unit) =
            small_variant("other-unit", "time_unit : \"1ps\"", "time_unit : \"1ns\"");
        let (_scratch, renamed) = small_variant("renamed", "_small", "_other");
        for paths in [
            [case("small.lib"), other_unit.clone()],
            [other_unit, case("small.lib")],
        ] {
            let message = error_of(read_shipped(&paths));
            assert!(message.contains("disagree on time_unit"), "{message}");
        }

        let both = read_shipped(&[case("small.lib"), renamed]).unwrap();
        assert_eq!(both.cells.len(), 4);
        let message = error_of(read_shipped(&[case("small.lib"), case("small.lib")]));
        assert!(message.contains("in both"), "{message}");
    }

    #[test]
    fn reads_shipped_rvt_tt() {
        let flow_home = std::env::var("FLOW_HOME")
            .expect("FLOW_HOME must point at the flow with the ASAP7 platform");
        let directory = PathBuf::from(flow_home).join("platforms/asap7/lib/NLDM");
        let mut paths = Vec::new();
        for group in ["AO", "OA", "SIMPLE", "INVBUF"] {
            let prefix = format!("asap7sc7p5t_{group}_RVT_TT_nldm_");
            let mut found: Vec<PathBuf> = std::fs::read_dir(&directory)
                .unwrap()
                .map(|entry| entry.unwrap().path())
                .filter(|path| {
                    let name = path.file_name().unwrap().to_string_lossy();
                    name.starts_with(&prefix) && name.ends_with(".lib.gz")
                })
                .collect();
            assert_eq!(found.len(), 1, "{prefix}*.lib.gz");
            paths.append(&mut found);
        }

        println!("reading {} shipped files", paths.len());
        let started = Instant::now();
        let library = read_shipped(&paths).unwrap();
        println!(
            "read {} cells in {:.2} s",
            library.cells.len(),
            started.elapsed().as_secs_f64()
        );

        let header = &library.header;
        let thresholds = [
            header.input_threshold_pct_rise,
            header.input_threshold_pct_fall,
            header.output_threshold_pct_rise,
            header.output_threshold_pct_fall,
            header.slew_lower_threshold_pct_rise,
            header.slew_lower_threshold_pct_fall,
            header.slew_upper_threshold_pct_rise,
            header.slew_upper_threshold_pct_fall,
        ];
        assert_eq!(thresholds, [50.0, 50.0, 50.0, 50.0, 10.0, 10.0, 90.0, 90.0]);
        assert_eq!(header.time_unit, "1ps");
        assert_eq!(header.capacitive_load_unit, (1.0, "ff".to_string()));
        assert_eq!((header.nom_voltage, header.nom_temperature), (0.7, 25.0));

        let cell = library.cell("AOI211xp5_ASAP7_75t_R").unwrap();
        assert_eq!(cell.index_1, [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]);
        assert_eq!(
            (cell.index_2.len(), cell.index_2[0], cell.index_2[6]),
            (7, 0.36, 23.04)
        );
        let output = cell.pins.iter().find(|pin| pin.name == "Y").unwrap();
        assert_eq!(
            output.function.as_deref(),
            Some("(!A1 * !B * !C) + (!A2 * !B * !C)")
        );
        assert!(library
            .cell("TIELOx1_ASAP7_75t_R")
            .unwrap()
            .index_1
            .is_empty());

        // write under the kit header
        let written = crate::liberty::write::write_cell_library(
            header,
            &crate::liberty::write::samples::tie(),
        )
        .unwrap();
        assert!(written.contains("lu_table_template (delay_template_7x7) {"));
        assert!(written.contains("index_2 (\"0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08\");"));
        assert!(!written.contains("normalized_driver_waveform") && !written.contains("GND"));
    }

    #[test]
    fn reads_units() {
        assert_eq!(unit_scale("1ps", "s").unwrap(), 1e-12);
        assert_eq!(unit_scale("\"1pW\"", "w").unwrap(), 1e-12);
        assert_eq!(unit_scale("ff", "f").unwrap(), 1e-15);
        assert_eq!(unit_scale("10ns", "s").unwrap(), 10.0 * 1e-9);
    }

    #[test]
    fn garbled_units_fail() {
        assert!(unit_scale("1pV", "s").is_err());
        assert!(unit_scale("xps", "s").is_err());
        assert!(unit_scale("1qs", "s").is_err());
    }
}
