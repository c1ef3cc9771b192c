// Liberty writer

use std::collections::{BTreeMap, HashSet};
use std::fmt::Write;

use anyhow::{anyhow, bail, Context, Result};

use super::header::Header;
use super::{CellModel, Constraint, ConstraintType, InputPin, LeakageState, OutputPin, Table, Timing, TimingType};

const SIGNIFICANT_DIGITS: usize = 6;
const DELAY_VARIABLES: [&str; 2] = ["input_net_transition", "total_output_net_capacitance"];
const CONSTRAINT_VARIABLES: [&str; 2] = ["constrained_pin_transition", "related_pin_transition"];

/// Prints a number with six significant digits in plain decimal notation, trailing zeros
/// dropped, so that a rebuild gives the same bytes.
pub fn number(value: f64) -> Result<String> {
    if !value.is_finite() {
        bail!("cannot write {value} into Liberty");
    }
    if value == 0.0 {
        return Ok("0".into());
    }

    // round through scientific notation, then place the decimal point
    let scientific = format!("{:.*e}", SIGNIFICANT_DIGITS - 1, value.abs());
    let (mantissa, exponent) = scientific
        .split_once('e')
        .ok_or_else(|| anyhow!("unexpected float format {scientific}"))?;
    let exponent: i64 = exponent.parse()?;
    let digits: String = mantissa.chars().filter(|c| *c != '.').collect();
    let mut text = if exponent < 0 {
        format!("0.{}{}", "0".repeat((-exponent - 1) as usize), digits)
    } else if (exponent as usize) + 1 >= digits.len() {
        format!(
            "{}{}",
            digits,
            "0".repeat(exponent as usize + 1 - digits.len())
        )
    } else {
        let (whole, fraction) = digits.split_at(exponent as usize + 1);
        format!("{whole}.{fraction}")
    };
    if text.contains('.') {
        text.truncate(text.trim_end_matches('0').trim_end_matches('.').len());
    }
    if value < 0.0 {
        text.insert(0, '-');
    }
    Ok(text)
}

fn number_list(values: &[f64]) -> Result<String> {
    Ok(values
        .iter()
        .map(|value| number(*value))
        .collect::<Result<Vec<_>>>()?
        .join(", "))
}

fn check_name(kind: &str, name: &str) -> Result<()> {
    let plain = name
        .chars()
        .next()
        .is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !plain {
        bail!("{kind} name `{name}` is not a plain Liberty identifier");
    }
    Ok(())
}

/// A name as Liberty takes it: a plain identifier bare, any other name quoted. The kit's FF corner
/// names its operating conditions `FF_0.77_0`; written bare, the dots would end the token in some
/// readers, so such a name is quoted in the group and in `default_operating_conditions` alike.
fn liberty_name(kind: &str, name: &str) -> Result<String> {
    if check_name(kind, name).is_ok() {
        return Ok(name.to_string());
    }
    check_quoted(&format!("{kind} name"), name)?;
    Ok(format!("\"{name}\""))
}

fn check_quoted(what: &str, text: &str) -> Result<()> {
    if text.trim().is_empty() || text.contains(['"', '\\', '\n']) {
        bail!("{what} `{text}` cannot be written as a quoted Liberty string");
    }
    Ok(())
}

struct DelayTemplate {
    name: String,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
}

/// Delay templates by table shape (index_1 and index_2 lengths).
type Templates = BTreeMap<(usize, usize), DelayTemplate>;

/// The delay templates of a header by table shape, each named after its shape.
fn delay_templates(header: &Header) -> Templates {
    let mut templates = BTreeMap::new();
    for template in &header.templates {
        if template.variables != DELAY_VARIABLES || template.indices.len() != 2 {
            continue;
        }
        let shape = (template.indices[0].len(), template.indices[1].len());
        templates.entry(shape).or_insert_with(|| DelayTemplate {
            name: format!("delay_template_{}x{}", shape.0, shape.1),
            index_1: template.indices[0].clone(),
            index_2: template.indices[1].clone(),
        });
    }
    templates
}

/// The slew indices of the delay templates, each once, for the constraint templates.
fn constraint_slews(header: &Header) -> Vec<Vec<f64>> {
    let mut slews: Vec<Vec<f64>> = Vec::new();
    for template in delay_templates(header).values() {
        if !slews.contains(&template.index_1) && !slews.iter().any(|known| known.len() == template.index_1.len()) {
            slews.push(template.index_1.clone());
        }
    }
    slews
}

/// Name of the setup and hold template over `count` slews of each pin, as the kit names it.
fn constraint_template(count: usize) -> String {
    format!("constraint_template_{count}x{count}")
}

/// Name of the pulse width template over `count` slews, as the kit names it.
fn pulse_template(count: usize) -> String {
    format!("mpw_constraint_template_{count}x{count}")
}

/// The largest slew of the delay grids. The kit's files disagree on `default_max_transition`
/// (SIMPLE gives 4000 ps, INVBUF and AO give 320 ps), so the characterised range is written instead.
fn max_transition(header: &Header) -> Result<f64> {
    delay_templates(header)
        .values()
        .filter_map(|template| template.index_1.last().copied())
        .fold(None, |largest: Option<f64>, slew| Some(largest.map_or(slew, |value| value.max(slew))))
        .ok_or_else(|| anyhow!("header has no delay template to take the largest slew from"))
}

fn voltage(header: &Header, name: &str) -> Result<f64> {
    header
        .voltage_map
        .iter()
        .find(|(supply, _)| supply == name)
        .map(|(_, volts)| *volts)
        .ok_or_else(|| anyhow!("header has no voltage_map entry for {name}"))
}

/// The library text around already written cell groups; merge shares it.
pub(crate) fn library_text(name: &str, header: &Header, cells: &[String]) -> Result<String> {
    check_name("library", name)?;
    for (what, text) in [
        ("time_unit", &header.time_unit),
        ("voltage_unit", &header.voltage_unit),
        ("current_unit", &header.current_unit),
        ("pulling_resistance_unit", &header.pulling_resistance_unit),
        ("leakage_power_unit", &header.leakage_power_unit),
    ] {
        check_quoted(what, text)?;
    }
    check_name("capacitive load unit", &header.capacitive_load_unit.1)?;
    let conditions_name = liberty_name("operating conditions", &header.operating_conditions.name)?;
    if header.default_operating_conditions != header.operating_conditions.name {
        bail!(
            "default_operating_conditions `{}` does not name `{}`",
            header.default_operating_conditions,
            header.operating_conditions.name
        );
    }

    let mut out = String::new();
    writeln!(out, "library ({name}) {{")?;
    writeln!(out, "  delay_model : table_lookup;")?;

    // write units
    writeln!(out, "  time_unit : \"{}\";", header.time_unit)?;
    writeln!(out, "  voltage_unit : \"{}\";", header.voltage_unit)?;
    writeln!(out, "  current_unit : \"{}\";", header.current_unit)?;
    writeln!(
        out,
        "  pulling_resistance_unit : \"{}\";",
        header.pulling_resistance_unit
    )?;
    writeln!(
        out,
        "  leakage_power_unit : \"{}\";",
        header.leakage_power_unit
    )?;
    writeln!(
        out,
        "  capacitive_load_unit ({},{});",
        number(header.capacitive_load_unit.0)?,
        header.capacitive_load_unit.1
    )?;

    // write thresholds and nominal conditions
    for (attribute, value) in [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        (
            "output_threshold_pct_rise",
            header.output_threshold_pct_rise,
        ),
        (
            "output_threshold_pct_fall",
            header.output_threshold_pct_fall,
        ),
        (
            "slew_lower_threshold_pct_rise",
            header.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_lower_threshold_pct_fall",
            header.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_rise",
            header.slew_upper_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_fall",
            header.slew_upper_threshold_pct_fall,
        ),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("nom_process", header.nom_process),
        ("nom_temperature", header.nom_temperature),
        ("nom_voltage", header.nom_voltage),
        ("default_max_transition", max_transition(header)?),
    ] {
        writeln!(out, "  {attribute} : {};", number(value)?)?;
    }

    // write supplies and operating conditions
    writeln!(
        out,
        "  voltage_map (VDD, {});",
        number(voltage(header, "VDD")?)?
    )?;
    writeln!(
        out,
        "  voltage_map (VSS, {});",
        number(voltage(header, "VSS")?)?
    )?;
    let conditions = &header.operating_conditions;
    writeln!(out, "  operating_conditions ({conditions_name}) {{")?;
    writeln!(out, "    process : {};", number(conditions.process)?)?;
    writeln!(
        out,
        "    temperature : {};",
        number(conditions.temperature)?
    )?;
    writeln!(out, "    voltage : {};", number(conditions.voltage)?)?;
    writeln!(out, "  }}")?;
    writeln!(out, "  default_operating_conditions : {conditions_name};")?;

    // write delay templates
    for template in delay_templates(header).values() {
        writeln!(out, "  lu_table_template ({}) {{", template.name)?;
        writeln!(out, "    variable_1 : {};", DELAY_VARIABLES[0])?;
        writeln!(out, "    variable_2 : {};", DELAY_VARIABLES[1])?;
        writeln!(
            out,
            "    index_1 (\"{}\");",
            number_list(&template.index_1)?
        )?;
        writeln!(
            out,
            "    index_2 (\"{}\");",
            number_list(&template.index_2)?
        )?;
        writeln!(out, "  }}")?;
    }

    // write constraint templates over each delay grid's slews
    for slews in constraint_slews(header) {
        writeln!(out, "  lu_table_template ({}) {{", constraint_template(slews.len()))?;
        writeln!(out, "    variable_1 : {};", CONSTRAINT_VARIABLES[0])?;
        writeln!(out, "    variable_2 : {};", CONSTRAINT_VARIABLES[1])?;
        writeln!(out, "    index_1 (\"{}\");", number_list(&slews)?)?;
        writeln!(out, "    index_2 (\"{}\");", number_list(&slews)?)?;
        writeln!(out, "  }}")?;
        writeln!(out, "  lu_table_template ({}) {{", pulse_template(slews.len()))?;
        writeln!(out, "    variable_1 : {};", CONSTRAINT_VARIABLES[0])?;
        writeln!(out, "    index_1 (\"{}\");", number_list(&slews)?)?;
        writeln!(out, "  }}")?;
    }

    for cell in cells {
        out.push_str(cell);
    }
    writeln!(out, "}}")?;
    Ok(out)
}

fn check_increasing(what: &str, index: &[f64]) -> Result<()> {
    if index.is_empty() {
        bail!("{what} is empty");
    }
    if let Some(pair) = index.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!("{what} does not increase ({} then {})", pair[0], pair[1]);
    }
    Ok(())
}

fn write_table(
    out: &mut String,
    kind: &str,
    table: &Table,
    templates: &Templates,
    context: &str,
) -> Result<()> {
    let what = format!("{context} {kind}");
    check_increasing(&format!("{what} index_1"), &table.index_1)?;
    check_increasing(&format!("{what} index_2"), &table.index_2)?;
    if table.values.len() != table.index_1.len() {
        bail!(
            "{what} has {} rows for {} index_1 points",
            table.values.len(),
            table.index_1.len()
        );
    }
    if let Some(row) = table
        .values
        .iter()
        .find(|row| row.len() != table.index_2.len())
    {
        bail!(
            "{what} has a row of {} values for {} index_2 points",
            row.len(),
            table.index_2.len()
        );
    }
    let shape = (table.index_1.len(), table.index_2.len());
    let template = templates.get(&shape).ok_or_else(|| {
        anyhow!(
            "{what} is {}x{} but the header has no delay template of that shape",
            shape.0,
            shape.1
        )
    })?;

    writeln!(out, "        {kind} ({}) {{", template.name)?;
    writeln!(
        out,
        "          index_1 (\"{}\");",
        number_list(&table.index_1)?
    )?;
    writeln!(
        out,
        "          index_2 (\"{}\");",
        number_list(&table.index_2)?
    )?;
    writeln!(out, "          values ( \\")?;
    for (row_number, row) in table.values.iter().enumerate() {
        let separator = if row_number + 1 < table.values.len() {
            ","
        } else {
            ""
        };
        writeln!(out, "            \"{}\"{separator} \\", number_list(row)?)?;
    }
    writeln!(out, "          );")?;
    writeln!(out, "        }}")?;
    Ok(())
}

fn write_leakage(out: &mut String, state: &LeakageState, cell: &str) -> Result<()> {
    if !state.when.is_empty() {
        check_quoted(&format!("cell {cell} leakage when"), &state.when)?;
    }
    writeln!(out, "    leakage_power () {{")?;
    writeln!(out, "      value : {};", number(state.value)?)?;
    if !state.when.is_empty() {
        writeln!(out, "      when : \"{}\";", state.when)?;
    }
    writeln!(out, "      related_pg_pin : VDD;")?;
    writeln!(out, "    }}")?;
    Ok(())
}

/// Appends the `pin` group of an input as the library holds it.
pub fn write_input(out: &mut String, pin: &InputPin) -> Result<()> {
    writeln!(out, "    pin ({}) {{", pin.name)?;
    writeln!(out, "      direction : input;")?;
    if pin.clock {
        writeln!(out, "      clock : true;")?;
    }
    if let Some(part) = pin.clock_gate {
        writeln!(out, "      {} : true;", part.liberty_name())?;
    }
    writeln!(out, "      related_power_pin : VDD;")?;
    writeln!(out, "      related_ground_pin : VSS;")?;
    writeln!(out, "      capacitance : {};", number(pin.capacitance())?)?;
    writeln!(
        out,
        "      rise_capacitance : {};",
        number(pin.rise_capacitance)?
    )?;
    writeln!(
        out,
        "      fall_capacitance : {};",
        number(pin.fall_capacitance)?
    )?;
    let mut seen = HashSet::new();
    for constraint in &pin.constraints {
        let context = format!("{} of {} to {}", constraint.kind.liberty_name(), pin.name, constraint.related_pin);
        if !seen.insert(constraint.kind) {
            bail!("{context} is given twice");
        }
        write_constraint(out, constraint, &context)?;
    }
    writeln!(out, "    }}")?;
    Ok(())
}

fn write_constraint(out: &mut String, constraint: &Constraint, context: &str) -> Result<()> {
    if constraint.rise.is_none() && constraint.fall.is_none() {
        bail!("{context} has neither rise_constraint nor fall_constraint");
    }
    writeln!(out, "      timing () {{")?;
    writeln!(out, "        related_pin : \"{}\";", constraint.related_pin)?;
    writeln!(out, "        timing_type : {};", constraint.kind.liberty_name())?;
    for (kind, table) in [("rise_constraint", &constraint.rise), ("fall_constraint", &constraint.fall)] {
        let Some(table) = table else { continue };
        let what = format!("{context} {kind}");
        check_increasing(&format!("{what} index_1"), &table.index_1)?;
        let pulse = constraint.kind == ConstraintType::MinPulseWidth;
        if pulse != table.index_2.is_empty() {
            bail!("{what}: a pulse width table has one index, a setup or hold table two");
        }
        if !pulse {
            check_increasing(&format!("{what} index_2"), &table.index_2)?;
        }
        let columns = if pulse { 1 } else { table.index_2.len() };
        let rows = if pulse { 1 } else { table.index_1.len() };
        if table.values.len() != rows || table.values.iter().any(|row| row.len() != if pulse { table.index_1.len() } else { columns }) {
            bail!("{what} has {} rows that do not fit its indices", table.values.len());
        }
        let template = if pulse { pulse_template(table.index_1.len()) } else { constraint_template(table.index_1.len()) };
        if !pulse && table.index_2.len() != table.index_1.len() {
            bail!("{what} is {}x{}, and the constraint templates are square", table.index_1.len(), table.index_2.len());
        }
        writeln!(out, "        {kind} ({template}) {{")?;
        writeln!(out, "          index_1 (\"{}\");", number_list(&table.index_1)?)?;
        if !pulse {
            writeln!(out, "          index_2 (\"{}\");", number_list(&table.index_2)?)?;
        }
        writeln!(out, "          values ( \\")?;
        for (row_number, row) in table.values.iter().enumerate() {
            let separator = if row_number + 1 < table.values.len() { "," } else { "" };
            writeln!(out, "            \"{}\"{separator} \\", number_list(row)?)?;
        }
        writeln!(out, "          );")?;
        writeln!(out, "        }}")?;
    }
    writeln!(out, "      }}")?;
    Ok(())
}

fn write_timing(
    out: &mut String,
    timing: &Timing,
    templates: &Templates,
    context: &str,
) -> Result<()> {
    writeln!(out, "      timing () {{")?;
    writeln!(out, "        related_pin : \"{}\";", timing.related_pin)?;
    writeln!(
        out,
        "        timing_sense : {};",
        timing.sense.liberty_name()
    )?;
    writeln!(out, "        timing_type : {};", timing.timing_type.liberty_name())?;
    if let Some(when) = &timing.when {
        check_quoted(&format!("{context} when"), when)?;
        writeln!(out, "        when : \"{when}\";")?;
    }
    let kind = timing.timing_type.liberty_name();
    match (timing.timing_type.edges(), &timing.rise, &timing.fall) {
        ((true, _), None, _) => bail!("{context}: a {kind} arc needs cell_rise"),
        ((false, _), Some(_), _) => bail!("{context}: a {kind} arc has no cell_rise"),
        ((_, true), _, None) => bail!("{context}: a {kind} arc needs cell_fall"),
        ((_, false), _, Some(_)) => bail!("{context}: a {kind} arc has no cell_fall"),
        _ => {}
    }
    if let Some(rise) = &timing.rise {
        write_table(out, "cell_rise", &rise.delay, templates, context)?;
        write_table(out, "rise_transition", &rise.transition, templates, context)?;
    }
    if let Some(fall) = &timing.fall {
        write_table(out, "cell_fall", &fall.delay, templates, context)?;
        write_table(out, "fall_transition", &fall.transition, templates, context)?;
    }
    writeln!(out, "      }}")?;
    Ok(())
}

fn write_output(
    out: &mut String,
    pin: &OutputPin,
    cell: &CellModel,
    templates: &Templates,
) -> Result<()> {
    check_quoted(
        &format!("cell {} pin {} function", cell.name, pin.name),
        &pin.function,
    )?;
    let constant = matches!(pin.function.trim(), "0" | "1");
    if constant && !pin.timing.is_empty() {
        bail!(
            "cell {} pin {} is tied to {} but has timing",
            cell.name,
            pin.name,
            pin.function
        );
    }
    if !constant && pin.timing.is_empty() {
        bail!(
            "cell {} pin {} has function \"{}\" but no timing",
            cell.name,
            pin.name,
            pin.function
        );
    }

    writeln!(out, "    pin ({}) {{", pin.name)?;
    writeln!(out, "      direction : output;")?;
    let attribute = if pin.state_function { "state_function" } else { "function" };
    writeln!(out, "      {attribute} : \"{}\";", pin.function.trim())?;
    if pin.state_function && cell.inputs.iter().any(|input| input.clock_gate.is_some()) {
        writeln!(out, "      clock_gate_out_pin : true;")?;
    }
    writeln!(out, "      related_power_pin : VDD;")?;
    writeln!(out, "      related_ground_pin : VSS;")?;
    if let Some(max_capacitance) = pin.max_capacitance {
        writeln!(out, "      max_capacitance : {};", number(max_capacitance)?)?;
    }

    // order arcs by related pin, the unconditional arc first
    let mut arcs: Vec<&Timing> = pin.timing.iter().collect();
    arcs.sort_by(|a, b| (&a.related_pin, &a.when, a.timing_type.liberty_name()).cmp(&(&b.related_pin, &b.when, b.timing_type.liberty_name())));
    let mut seen = HashSet::new();
    for timing in arcs {
        let context = format!(
            "cell {} arc {} to {}",
            cell.name, timing.related_pin, pin.name
        );
        if !cell
            .inputs
            .iter()
            .any(|input| input.name == timing.related_pin)
        {
            bail!(
                "{context}: {} is not an input of the cell",
                timing.related_pin
            );
        }
        let clock = cell.inputs.iter().any(|input| input.name == timing.related_pin && input.clock);
        match timing.timing_type {
            TimingType::RisingEdge | TimingType::FallingEdge if !clock => bail!("{context}: a {} arc needs a clock, and {} is none", timing.timing_type.liberty_name(), timing.related_pin),
            TimingType::Clear | TimingType::Preset if clock => bail!("{context}: a {} arc comes from an asynchronous pin, and {} is the clock", timing.timing_type.liberty_name(), timing.related_pin),
            _ => {}
        }
        if !seen.insert((&timing.related_pin, timing.timing_type, &timing.when)) {
            bail!("{context} is given twice as {} with when {:?}", timing.timing_type.liberty_name(), timing.when);
        }
        write_timing(out, timing, templates, &context)?;
    }
    writeln!(out, "    }}")?;
    Ok(())
}

fn cell_text(cell: &CellModel, header: &Header) -> Result<String> {
    check_name("cell", &cell.name)?;
    let mut names = HashSet::new();
    for name in cell
        .inputs
        .iter()
        .map(|pin| &pin.name)
        .chain(cell.outputs.iter().map(|pin| &pin.name))
    {
        check_name(&format!("cell {} pin", cell.name), name)?;
        if matches!(name.as_str(), "VDD" | "VSS") || !names.insert(name) {
            bail!("cell {} has pin {} twice or as a supply", cell.name, name);
        }
    }
    if cell.outputs.is_empty() {
        bail!("cell {} has no output", cell.name);
    }
    let templates = delay_templates(header);

    let mut out = String::new();
    writeln!(out, "  cell ({}) {{", cell.name)?;
    writeln!(out, "    area : {};", number(cell.area)?)?;
    if let Some(leakage) = cell.cell_leakage_power() {
        writeln!(out, "    cell_leakage_power : {};", number(leakage)?)?;
    }

    // write supply pins
    writeln!(out, "    pg_pin (VDD) {{")?;
    writeln!(out, "      voltage_name : VDD;")?;
    writeln!(out, "      pg_type : primary_power;")?;
    writeln!(out, "    }}")?;
    writeln!(out, "    pg_pin (VSS) {{")?;
    writeln!(out, "      voltage_name : VSS;")?;
    writeln!(out, "      pg_type : primary_ground;")?;
    writeln!(out, "    }}")?;

    // write leakage states by condition
    let mut states: Vec<&LeakageState> = cell.leakage.iter().collect();
    states.sort_by(|a, b| a.when.cmp(&b.when));
    if let Some(pair) = states.windows(2).find(|pair| pair[0].when == pair[1].when) {
        bail!(
            "cell {} has leakage for state {} twice",
            cell.name,
            pair[0].when
        );
    }
    if states.len() > 1 && states.iter().any(|state| state.when.is_empty()) {
        bail!("cell {} has a leakage state with no when beside others", cell.name);
    }
    for state in states {
        write_leakage(&mut out, state, &cell.name)?;
    }

    // write pins by name, inputs first
    let mut inputs: Vec<&InputPin> = cell.inputs.iter().collect();
    inputs.sort_by(|a, b| a.name.cmp(&b.name));
    for pin in inputs {
        let counts: Vec<usize> = constraint_slews(header).iter().map(Vec::len).collect();
        if let Some(constraint) = pin.constraints.iter().find(|constraint| constraint.rise.iter().chain(&constraint.fall).any(|table| !counts.contains(&table.index_1.len()))) {
            bail!("cell {} {} of {}: the header has no constraint template of its size", cell.name, constraint.kind.liberty_name(), pin.name);
        }
        if let Some(constraint) = pin.constraints.iter().find(|constraint| !cell.inputs.iter().any(|input| input.name == constraint.related_pin && input.clock)) {
            bail!("cell {} {} of {}: {} is not the cell's clock", cell.name, constraint.kind.liberty_name(), pin.name, constraint.related_pin);
        }
        write_input(&mut out, pin).with_context(|| format!("cell {}", cell.name))?;
    }
    let mut outputs: Vec<&OutputPin> = cell.outputs.iter().collect();
    outputs.sort_by(|a, b| a.name.cmp(&b.name));
    for pin in outputs {
        write_output(&mut out, pin, cell, &templates)?;
    }
    if let Some(storage) = &cell.storage {
        out.push_str(storage);
    }
    writeln!(out, "  }}")?;
    Ok(out)
}

/// A complete library holding `cells` in the given order under the header's units and conditions.
pub fn write_library(name: &str, header: &Header, cells: &[CellModel]) -> Result<String> {
    let mut names = HashSet::new();
    let mut texts = Vec::new();
    for cell in cells {
        if !names.insert(&cell.name) {
            bail!("cell {} is given twice", cell.name);
        }
        texts.push(cell_text(cell, header)?);
    }
    library_text(name, header, &texts)
}

/// A complete library holding one cell, named after the cell.
pub fn write_cell_library(header: &Header, cell: &CellModel) -> Result<String> {
    write_library(&cell.name, header, std::slice::from_ref(cell))
}

#[cfg(test)]
pub(crate) mod samples {
    use super::super::header::testing::case;
    use super::super::header::{read_shipped, Header};
    use super::super::{CellModel, EdgeTables, InputPin, LeakageState, OutputPin, Table, Timing, TimingSense, TimingType};

    pub fn small_header() -> Header {
        read_shipped(&[case("small.lib")])
            .expect("read small.lib")
            .header
    }

    /// A 3x2 table whose entries, corners included, all differ.
    pub fn table(offset: f64) -> Table {
        Table {
            index_1: vec![5.0, 20.0, 80.0],
            index_2: vec![0.5, 2.25],
            values: vec![
                vec![offset + 10.125, offset + 12.5],
                vec![offset + 20.0, offset + 25.75],
                vec![offset + 40.0625, offset + 51.0],
            ],
        }
    }

    fn timing(related_pin: &str, when: Option<&str>, offset: f64) -> Timing {
        Timing {
            related_pin: related_pin.into(),
            sense: TimingSense::NegativeUnate,
            timing_type: TimingType::Combinational,
            when: when.map(str::to_string),
            rise: Some(EdgeTables { delay: table(offset), transition: table(offset + 1.0) }),
            fall: Some(EdgeTables { delay: table(offset + 2.0), transition: table(offset + 3.0) }),
        }
    }

    pub fn nand() -> CellModel {
        CellModel {
            name: "NAND2xp5_ASAP7_75t_R".into(),
            area: 0.08748,
            inputs: vec![
                InputPin {
                    name: "B".into(),
                    rise_capacitance: 0.6125,
                    fall_capacitance: 0.5875,
                    clock: false,
                    clock_gate: None,
                    constraints: Vec::new(),
                },
                InputPin {
                    name: "A".into(),
                    rise_capacitance: 0.5,
                    fall_capacitance: 0.4,
                    clock: false,
                    clock_gate: None,
                    constraints: Vec::new(),
                },
            ],
            outputs: vec![OutputPin {
                name: "Y".into(),
                function: "(!A) + (!B)".into(),
                state_function: false,
                max_capacitance: Some(23.04),
                timing: vec![timing("B", None, 0.5), timing("A", Some("B"), 0.0)],
            }],
            leakage: vec![
                LeakageState {
                    when: "(A * B)".into(),
                    value: 30.0,
                },
                LeakageState {
                    when: "(!A * !B)".into(),
                    value: 10.0,
                },
            ],
            storage: None,
        }
    }

    pub fn tie() -> CellModel {
        CellModel {
            name: "TIEHIx1_ASAP7_75t_R".into(),
            area: 0.04374,
            inputs: Vec::new(),
            outputs: vec![OutputPin {
                name: "H".into(),
                function: "1".into(),
                state_function: false,
                max_capacitance: None,
                timing: Vec::new(),
            }],
            leakage: vec![LeakageState { when: String::new(), value: 0.9 }],
            storage: None,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::super::header::testing::Scratch;
    use super::samples::{nand, small_header, tie};
    use super::*;
    use std::process::Command;

    fn run(program: &str, arguments: &[&str]) -> String {
        let output = Command::new(program)
            .args(arguments)
            .output()
            .unwrap_or_else(|error| panic!("cannot run {program}: {error}"));
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        assert!(output.status.success(), "{program} failed:\n{text}");
        text
    }

    #[test]
    fn max_transition_is_the_largest_grid_slew() {
        use super::super::header::TableTemplate;
        let template = |name: &str, slews: Vec<f64>, loads: Vec<f64>| TableTemplate {
            name: name.into(),
            variables: DELAY_VARIABLES.iter().map(|variable| variable.to_string()).collect(),
            indices: vec![slews, loads],
        };
        let narrow = template("narrow", vec![5.0, 80.0], vec![0.5, 2.0]);
        let wide = template("wide", vec![5.0, 20.0, 320.0], vec![0.5, 2.0]);
        let mut header = small_header();
        for order in [vec![narrow.clone(), wide.clone()], vec![wide, narrow]] {
            header.templates = order;
            assert_eq!(max_transition(&header).unwrap(), 320.0);
        }
        header.templates.clear();
        assert!(max_transition(&header).is_err());
    }

    #[test]
    fn numbers_are_plain_and_rounded() {
        for (value, text) in [
            (0.0, "0"),
            (-0.0, "0"),
            (0.7, "0.7"),
            (320.0, "320"),
            (23.04, "23.04"),
            (0.1 + 0.2, "0.3"),
            (-1.5, "-1.5"),
            (2.5e-5, "0.000025"),
            (1.0e-9, "0.000000001"),
            (1234567.0, "1234570"),
            (123456.75, "123457"),
            (0.333333333, "0.333333"),
            (9.999996, "10"),
        ] {
            assert_eq!(number(value).unwrap(), text, "{value}");
        }
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            assert!(number(bad).is_err());
        }
    }

    #[test]
    fn library_has_our_content_only() {
        let text = write_library("ibra_test", &small_header(), &[nand(), tie()]).unwrap();
        for kit_only in [
            "normalized_driver_waveform",
            "driver_waveform",
            "input_voltage",
            "output_voltage",
            "GND",
        ] {
            assert!(!text.contains(kit_only), "{kit_only}");
        }
        assert!(text.starts_with("library (ibra_test) {\n  delay_model : table_lookup;\n"));
        assert!(text.contains("lu_table_template (delay_template_3x2) {"));
        assert!(text.contains("cell_leakage_power : 20;"));
        assert!(text.contains("capacitance : 0.45;"));
        assert_eq!(text.matches("cell_leakage_power").count(), 2, "one per cell, the tie cell's from its single state");
        assert_eq!(text.matches("timing ()").count(), 2);

        // check that pins and arcs are in name order
        let a = text.find("pin (A)").unwrap();
        assert!(a < text.find("pin (B)").unwrap());
        assert!(
            text.find("related_pin : \"A\"").unwrap() < text.find("related_pin : \"B\"").unwrap()
        );
        assert!(text.contains(
            "\"10.125, 12.5\", \\\n            \"20, 25.75\", \\\n            \"40.0625, 51\" \\\n"
        ));
    }

    #[test]
    fn rebuild_is_byte_identical() {
        let header = small_header();
        let first = write_library("ibra_test", &header, &[nand(), tie()]).unwrap();
        let mut shuffled = nand();
        shuffled.inputs.reverse();
        shuffled.outputs[0].timing.reverse();
        shuffled.leakage.reverse();
        let second = write_library("ibra_test", &header, &[shuffled, tie()]).unwrap();
        assert_eq!(first, second);
    }

    #[test]
    fn bad_models_fail() {
        let header = small_header();
        let write = |cell: CellModel| write_cell_library(&header, &cell);

        let mut ragged = nand();
        ragged.outputs[0].timing[0].fall.as_mut().unwrap().delay.values[1].pop();
        let mut flat_index = nand();
        flat_index.outputs[0].timing[0].rise.as_mut().unwrap().transition.index_2 = vec![2.25, 2.25];
        let mut not_a_number = nand();
        not_a_number.outputs[0].timing[1].fall.as_mut().unwrap().transition.values[0][0] = f64::NAN;
        let mut stranger = nand();
        stranger.outputs[0].timing[0].related_pin = "C".into();
        let mut timed_tie = tie();
        timed_tie.outputs[0].timing = nand().outputs[0].timing.clone();
        let mut untimed = nand();
        untimed.outputs[0].timing.clear();
        let mut wide = nand();
        for timing in &mut wide.outputs[0].timing {
            let (rise, fall) = (timing.rise.as_mut().unwrap(), timing.fall.as_mut().unwrap());
            for table in [&mut rise.delay, &mut rise.transition, &mut fall.delay, &mut fall.transition] {
                table.index_2.push(9.0);
                for row in &mut table.values {
                    row.push(99.0);
                }
            }
        }
        let mut no_leakage_value = nand();
        no_leakage_value.leakage[0].value = f64::INFINITY;
        let mut edge_without_clock = nand();
        edge_without_clock.outputs[0].timing[0].timing_type = TimingType::RisingEdge;
        let mut clear_with_rise = nand();
        clear_with_rise.outputs[0].timing[0].timing_type = TimingType::Clear;
        let mut preset_without_rise = nand();
        preset_without_rise.outputs[0].timing[0].timing_type = TimingType::Preset;
        preset_without_rise.outputs[0].timing[0].rise = None;
        let mut clear_from_clock = nand();
        clear_from_clock.inputs[0].clock = true;
        clear_from_clock.outputs[0].timing[0].timing_type = TimingType::Clear;
        clear_from_clock.outputs[0].timing[0].rise = None;
        let mut fall_only_without_fall = nand();
        fall_only_without_fall.outputs[0].timing[0].timing_type = TimingType::CombinationalFall;
        fall_only_without_fall.outputs[0].timing[0].rise = None;
        fall_only_without_fall.outputs[0].timing[0].fall = None;
        for (what, cell) in [
            ("ragged", ragged),
            ("flat index", flat_index),
            ("NaN", not_a_number),
            ("stranger", stranger),
            ("timed tie", timed_tie),
            ("untimed", untimed),
            ("no template", wide),
            ("infinite leakage", no_leakage_value),
            ("edge without clock", edge_without_clock),
            ("clear with a rise table", clear_with_rise),
            ("preset without its rise table", preset_without_rise),
            ("clear from the clock", clear_from_clock),
            ("combinational_fall without its fall table", fall_only_without_fall),
        ] {
            let result = write(cell);
            assert!(result.is_err(), "{what}");
            println!("{what}: {:#}", result.unwrap_err());
        }

        let mut no_vdd = small_header();
        no_vdd.voltage_map.retain(|(name, _)| name != "VDD");
        assert!(write_cell_library(&no_vdd, &tie()).is_err());
        assert!(write_library("ibra_test", &header, &[tie(), tie()]).is_err());
    }

    #[test]
    fn a_clocked_cell_writes_its_clock_edge_and_storage() {
        let mut latch = nand();
        latch.name = "DHLx1_ASAP7_75t_R".into();
        latch.inputs[0].clock = true;
        latch.outputs[0].function = "IQ".into();
        latch.outputs[0].timing[0].timing_type = TimingType::RisingEdge;
        latch.outputs[0].timing[0].sense = super::super::TimingSense::NonUnate;
        latch.storage = Some("    latch (IQ,IQN) {\n      data_in : \"A\";\n      enable : \"B\";\n    }\n".into());
        let text = write_cell_library(&small_header(), &latch).unwrap();
        let clock = text.find("pin (B) {").unwrap();
        assert!(text[clock..].starts_with("pin (B) {\n      direction : input;\n      clock : true;\n"), "{text}");
        assert!(!text[text.find("pin (A) {").unwrap()..clock].contains("clock : true"), "{text}");
        assert!(text.contains("        timing_sense : non_unate;\n        timing_type : rising_edge;\n"), "{text}");
        assert!(text.contains("        timing_type : combinational;\n"), "{text}");
        assert!(text.contains("    latch (IQ,IQN) {\n      data_in : \"A\";\n      enable : \"B\";\n    }\n  }\n"), "the group closes the cell:\n{text}");
    }

    #[test]
    fn constraints_are_written_on_their_pins_and_read_by_opensta() {
        use super::super::{Constraint, ConstraintType};
        let index = vec![5.0, 20.0, 80.0];
        let square = |offset: f64| Table { index_1: index.clone(), index_2: index.clone(), values: vec![vec![offset + 1.5, offset + 2.25, offset + 2.5], vec![offset + 3.0, offset + 4.125, offset + 4.5], vec![offset + 6.0, offset + 7.25, offset + 8.0]] };
        let pulse = |offset: f64| Table { index_1: index.clone(), index_2: Vec::new(), values: vec![vec![offset + 20.5, offset + 30.25, offset + 61.0]] };
        let mut flop = nand();
        flop.name = "DFFHQNx1_ASAP7_75t_R".into();
        flop.inputs[0].clock = true;
        flop.outputs[0].function = "IQN".into();
        flop.outputs[0].timing.truncate(1);
        flop.outputs[0].timing[0].timing_type = TimingType::RisingEdge;
        flop.outputs[0].timing[0].sense = super::super::TimingSense::NonUnate;
        flop.storage = Some("    ff (IQ,IQN) {\n      clocked_on : \"B\";\n      next_state : \"A\";\n    }\n".into());
        flop.inputs[1].constraints = vec![
            Constraint { related_pin: "B".into(), kind: ConstraintType::SetupRising, rise: Some(square(0.0)), fall: Some(square(10.0)) },
            Constraint { related_pin: "B".into(), kind: ConstraintType::HoldRising, rise: Some(square(-5.0)), fall: Some(square(-8.0)) },
        ];
        flop.inputs[0].constraints = vec![Constraint { related_pin: "B".into(), kind: ConstraintType::MinPulseWidth, rise: Some(pulse(0.0)), fall: Some(pulse(4.0)) }];
        let text = write_cell_library(&small_header(), &flop).unwrap();
        assert!(text.contains("  lu_table_template (constraint_template_3x3) {\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"), "{text}");
        assert!(text.contains("  lu_table_template (mpw_constraint_template_3x3) {\n    variable_1 : constrained_pin_transition;\n    index_1"), "{text}");
        assert!(text.contains("        timing_type : setup_rising;\n        rise_constraint (constraint_template_3x3) {"), "{text}");
        assert!(text.contains("        timing_type : min_pulse_width;\n        rise_constraint (mpw_constraint_template_3x3) {\n          index_1 (\"5, 20, 80\");\n          values ( \\\n            \"20.5, 30.25, 61\" \\\n"), "{text}");
        let directory = Scratch::new("constraints");
        let library = directory.join("flop.lib");
        std::fs::write(&library, &text).unwrap();
        let script = directory.join("read.tcl");
        std::fs::write(&script, format!("read_liberty {}\nexit\n", library.display())).unwrap();
        let output = run("sta", &["-no_init", "-no_splash", "-exit", script.to_str().unwrap()]);
        assert!(!output.contains("Warning") && !output.contains("Error"), "{output}");

        // a pulse table with two indices, a check against a pin that is no clock, or one given twice fails
        let mut two_index_pulse = flop.clone();
        two_index_pulse.inputs[0].constraints[0].rise = Some(square(0.0));
        let mut against_data = flop.clone();
        against_data.inputs[1].constraints[0].related_pin = "A".into();
        let mut twice = flop.clone();
        let again = twice.inputs[1].constraints[0].clone();
        twice.inputs[1].constraints.push(again);
        let mut empty = flop.clone();
        empty.inputs[1].constraints[0].rise = None;
        empty.inputs[1].constraints[0].fall = None;
        let mut no_template = flop.clone();
        no_template.inputs[1].constraints[0].rise = Some(Table { index_1: vec![5.0, 20.0], index_2: vec![5.0, 20.0], values: vec![vec![1.0, 2.0], vec![3.0, 4.0]] });
        for (what, cell) in [("pulse with two indices", two_index_pulse), ("check against a data pin", against_data), ("check given twice", twice), ("check with no table", empty), ("check with no template of its shape", no_template)] {
            assert!(write_cell_library(&small_header(), &cell).is_err(), "{what}");
        }
    }

    #[test]
    fn a_clock_gate_writes_its_pins_parts_and_state_function() {
        let mut gate = nand();
        gate.name = "ICGx1_ASAP7_75t_R".into();
        gate.inputs[0].clock = true;
        gate.inputs[0].clock_gate = Some(super::super::ClockGatePin::Clock);
        gate.inputs[1].clock_gate = Some(super::super::ClockGatePin::Enable);
        gate.outputs[0].function = "(B * IQ)".into();
        gate.outputs[0].state_function = true;
        // B reaches Y as a combinational arc; under !A it only falls
        gate.outputs[0].timing[0].sense = super::super::TimingSense::PositiveUnate;
        gate.outputs[0].timing[1] = gate.outputs[0].timing[0].clone();
        gate.outputs[0].timing[1].when = Some("!A".into());
        gate.outputs[0].timing[1].timing_type = TimingType::CombinationalFall;
        gate.outputs[0].timing[1].rise = None;
        gate.storage = Some("    clock_gating_integrated_cell : latch_posedge;\n    statetable (\"B A\", \"IQ\") {\n      table : \"L L : - : L, L H : - : H, H - : - : N\";\n    }\n    pin (IQ) {\n      direction : internal;\n      internal_node : \"IQ\";\n    }\n".into());
        let text = write_cell_library(&small_header(), &gate).unwrap();
        assert!(text.contains("pin (B) {\n      direction : input;\n      clock : true;\n      clock_gate_clock_pin : true;\n"), "{text}");
        assert!(text.contains("pin (A) {\n      direction : input;\n      clock_gate_enable_pin : true;\n"), "{text}");
        assert!(text.contains("      state_function : \"(B * IQ)\";\n      clock_gate_out_pin : true;\n"), "{text}");
        let fall_only = text.find("timing_type : combinational_fall;").unwrap();
        let end = fall_only + text[fall_only..].find("      }\n").unwrap();
        assert!(!text[fall_only..end].contains("cell_rise") && text[fall_only..end].contains("cell_fall"), "{text}");
        // OpenSTA reads it without a warning
        let directory = Scratch::new("clock-gate");
        let library = directory.join("gate.lib");
        std::fs::write(&library, &text).unwrap();
        let script = directory.join("read.tcl");
        std::fs::write(&script, format!("read_liberty {}\nexit\n", library.display())).unwrap();
        let output = run("sta", &["-no_init", "-no_splash", "-exit", script.to_str().unwrap()]);
        assert!(!output.contains("Warning") && !output.contains("Error"), "{output}");
    }

    /// The small header under the operating-conditions name of the kit's FF corner.
    fn dotted_conditions() -> Header {
        let mut header = small_header();
        header.operating_conditions.name = "FF_0.77_0".into();
        header.default_operating_conditions = "FF_0.77_0".into();
        header
    }

    #[test]
    fn a_dotted_conditions_name_is_quoted_and_reads_back() {
        let directory = Scratch::new("dotted");
        let text = write_library("ibra_test", &dotted_conditions(), &[tie()]).unwrap();
        assert!(text.contains("  operating_conditions (\"FF_0.77_0\") {\n"), "{text}");
        assert!(text.contains("  default_operating_conditions : \"FF_0.77_0\";\n"), "{text}");
        let library = directory.join("dotted.lib");
        std::fs::write(&library, &text).unwrap();
        let again = super::super::header::read_shipped(&[library]).unwrap().header;
        assert_eq!(again.operating_conditions.name, "FF_0.77_0");
        assert_eq!(again.default_operating_conditions, "FF_0.77_0");

        // a plain name stays bare, and a name that no quoting can hold fails
        assert!(write_library("ibra_test", &small_header(), &[tie()]).unwrap().contains("operating_conditions (PVT_0P7V_25C) {"));
        let mut broken = dotted_conditions();
        broken.operating_conditions.name = "FF\"0.77".into();
        broken.default_operating_conditions = broken.operating_conditions.name.clone();
        assert!(write_library("ibra_test", &broken, &[tie()]).is_err());
    }

    #[test]
    fn opensta_reads_without_warning() {
        let directory = Scratch::new("opensta");
        let library = directory.join("two_cells.lib");
        std::fs::write(
            &library,
            write_library("ibra_test", &dotted_conditions(), &[nand(), tie()]).unwrap(),
        )
        .unwrap();
        let script = directory.join("read.tcl");
        std::fs::write(
            &script,
            format!(
                "read_liberty {}\nputs \"cells [llength [get_lib_cells ibra_test/*]]\"\nexit\n",
                library.display()
            ),
        )
        .unwrap();

        println!("reading {} in OpenSTA", library.display());
        let output = run(
            "sta",
            &["-no_init", "-no_splash", "-exit", script.to_str().unwrap()],
        );
        println!("{output}");
        assert!(
            !output.contains("Warning") && !output.contains("Error"),
            "{output}"
        );
        assert!(output.contains("cells 2"), "{output}");
    }

    #[test]
    fn yosys_reads_without_warning() {
        let directory = Scratch::new("yosys");
        let library = directory.join("two_cells.lib");
        std::fs::write(
            &library,
            write_library("ibra_test", &dotted_conditions(), &[nand(), tie()]).unwrap(),
        )
        .unwrap();

        println!("reading {} in Yosys", library.display());
        let command = format!("read_liberty -lib {}", library.display());
        let output = run("yosys", &["-p", &command]);
        assert!(
            !output.contains("Warning") && !output.contains("ERROR"),
            "{output}"
        );
        assert!(output.contains("Imported 2 cell types"), "{output}");
    }
}
