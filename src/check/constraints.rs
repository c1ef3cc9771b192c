// Setup, hold and pulse width against fresh searches

use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use super::stored::{write_sequence, StoredState};
use crate::char::Conditions;
use crate::kit::Kit;
use crate::liberty::header::Header;
use crate::liberty::syntax::{parse, parse_numbers, Group};
use crate::lint::DeckLint;
use crate::seq::machine::Machine;
use crate::sim::deck;
use crate::switch::Level;

/// A library value may stand this share of the fresh value from it, or `FLOOR`, whichever is larger.
pub const SHARE: f64 = 0.05;
pub const FLOOR: f64 = 2e-12;
/// A trial passes while its delay is at most this multiple of the nominal run's.
pub const PUSHOUT: f64 = 1.10;
/// A latch's hold trial passes while the output moves at most this share of VDD further toward the
/// other rail than in the nominal run.
pub const EXCURSION: f64 = 0.10;
/// Outputs and storage nets must end this share of VDD from their rail.
pub const SETTLED: f64 = 0.10;
/// The nominal run places the second edge this far past both ramps.
pub const NOMINAL_SPACING: f64 = 300e-12;
/// The search stops once its bracket is this narrow, and fails after this many trials.
pub const RESOLUTION: f64 = 0.2e-12;
pub const TRIAL_LIMIT: usize = 40;

/// Lead-in edges from power-up: their spacing, their ramp, and the settling after the last one.
const LEAD_SPACING: f64 = 100e-12;
const LEAD_RAMP: f64 = 10e-12;
const LEAD_SETTLE: f64 = 200e-12;
/// Time simulated after the later timed edge has ended.
const WINDOW: f64 = 500e-12;
/// ngspice -b stops with "timestep too small" at the stop time itself on some stop times
/// (DFFHQNx1_R with 0.5 ps steps at 1612.75 ps, and at 1340.5 ps once the stop was rounded to whole
/// steps), and runs through when the stop moves by a fraction of a step. Such a run goes again with
/// the stop 0.3 steps later, at most this many times.
const STOP_RETRIES: usize = 3;

const DECK: &str = include_str!("../../decks/constraint.sp");

// Library side

/// What a constraint table constrains.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Setup,
    Hold,
    Pulse,
}

/// A table's indices and values, all in seconds. A 1-D table holds one row.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub index_1: Vec<f64>,
    pub index_2: Option<Vec<f64>>,
    pub values: Vec<Vec<f64>>,
}

fn check_index(index: &[f64], name: &str) -> Result<()> {
    if index.len() < 2 {
        bail!("{name} holds {} values, and interpolation needs at least 2", index.len());
    }
    if index.iter().any(|value| !value.is_finite()) || index.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{name} {index:?} does not rise strictly");
    }
    Ok(())
}

/// Position of `x` on `index`: the interval's first entry and the share of the way along it.
fn locate(index: &[f64], x: f64, name: &str) -> Result<(usize, f64)> {
    let (first, last) = (index[0], index[index.len() - 1]);
    if !x.is_finite() || x < first || x > last {
        bail!("{x:e} lies outside {name}, which spans {first:e} to {last:e}");
    }
    let k = index.windows(2).position(|pair| x <= pair[1]).expect("x lies inside the index");
    Ok((k, (x - index[k]) / (index[k + 1] - index[k])))
}

fn midpoint(index: &[f64], k: usize) -> f64 {
    0.5 * (index[k] + index[k + 1])
}

impl Grid {
    pub fn new(index_1: Vec<f64>, index_2: Option<Vec<f64>>, values: Vec<Vec<f64>>) -> Result<Grid> {
        check_index(&index_1, "index_1")?;
        let width = match &index_2 {
            Some(index) => {
                check_index(index, "index_2")?;
                if values.len() != index_1.len() {
                    bail!("{} rows of values for {} entries of index_1", values.len(), index_1.len());
                }
                index.len()
            }
            None => {
                if values.len() != 1 {
                    bail!("{} rows of values in a table with index_1 only", values.len());
                }
                index_1.len()
            }
        };
        if let Some((row, found)) = values.iter().enumerate().find(|(_, row)| row.len() != width) {
            bail!("row {} holds {} values, not {width}", row + 1, found.len());
        }
        if values.iter().flatten().any(|value| !value.is_finite()) {
            bail!("a value is not a finite number");
        }
        Ok(Grid { index_1, index_2, values })
    }

    /// The bilinear (or, for a 1-D table, linear) value at `x` on index_1 and `y` on index_2.
    pub fn value(&self, x: f64, y: Option<f64>) -> Result<f64> {
        let (i, s) = locate(&self.index_1, x, "index_1")?;
        match (&self.index_2, y) {
            (None, None) => Ok(self.values[0][i] * (1.0 - s) + self.values[0][i + 1] * s),
            (Some(index_2), Some(y)) => {
                let (j, t) = locate(index_2, y, "index_2")?;
                let v = &self.values;
                Ok(v[i][j] * (1.0 - s) * (1.0 - t) + v[i + 1][j] * s * (1.0 - t) + v[i][j + 1] * (1.0 - s) * t + v[i + 1][j + 1] * s * t)
            }
            (Some(_), None) => bail!("a 2-D table needs a point on index_2"),
            (None, Some(_)) => bail!("a 1-D table has no index_2"),
        }
    }

    /// The points that the grid never measured and the check runs: halfway between entries 2 and 3
    /// (from 0) on every axis, and halfway along the last interval on every axis.
    pub fn points(&self) -> Result<Vec<(f64, Option<f64>)>> {
        let axes: Vec<&Vec<f64>> = std::iter::once(&self.index_1).chain(self.index_2.as_ref()).collect();
        if let Some(short) = axes.iter().find(|index| index.len() < 4) {
            bail!("an index of {} entries has no interval between entries 2 and 3", short.len());
        }
        let at = |pick: &dyn Fn(&[f64]) -> f64| (pick(&self.index_1), self.index_2.as_ref().map(|index| pick(index)));
        let mut points = vec![at(&|index| midpoint(index, 2)), at(&|index| midpoint(index, index.len() - 2))];
        points.dedup();
        Ok(points)
    }
}

/// One `rise_constraint` or `fall_constraint` of a written library.
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintTable {
    /// The pin whose group holds the timing group, and its `related_pin`.
    pub pin: String,
    pub related: String,
    pub timing_type: String,
    pub kind: Kind,
    pub when: Option<String>,
    /// `rise_constraint`: the constrained pin rises, or for a pulse width, the high pulse.
    pub rising: bool,
    pub grid: Grid,
    pub line: usize,
}

impl ConstraintTable {
    pub fn name(&self) -> String {
        let group = if self.rising { "rise_constraint" } else { "fall_constraint" };
        match &self.when {
            Some(when) => format!("{} {} {group} when {when}", self.pin, self.timing_type),
            None => format!("{} {} {group}", self.pin, self.timing_type),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct ConstrainedCell {
    pub name: String,
    /// Whether the cell holds an `ff`, `latch` or `statetable` group.
    pub storing: bool,
    pub tables: Vec<ConstraintTable>,
}

#[derive(Debug, Clone)]
pub struct ConstraintLibrary {
    pub header: Header,
    pub conditions: Conditions,
    pub cells: Vec<ConstrainedCell>,
}

fn kind_of(timing_type: &str) -> Option<Kind> {
    match timing_type {
        "setup_rising" | "setup_falling" => Some(Kind::Setup),
        "hold_rising" | "hold_falling" => Some(Kind::Hold),
        "min_pulse_width" => Some(Kind::Pulse),
        _ => None,
    }
}

fn unquoted(text: &str) -> String {
    text.trim().trim_matches('"').trim().to_string()
}

fn read_table(group: &Group, file: &str, scale: f64, two_axes: bool) -> Result<Grid> {
    let index = |name: &str| -> Result<Option<Vec<f64>>> {
        match group.complex_attribute(name) {
            None => Ok(None),
            Some(attribute) => match attribute.args.as_slice() {
                [list] => Ok(Some(parse_numbers(list, file, attribute.line)?.iter().map(|value| value * scale).collect())),
                _ => bail!("{file}:{}: {name} needs one quoted list", attribute.line),
            },
        }
    };
    let index_1 = index("index_1")?.ok_or_else(|| anyhow!("{file}:{}: {} has no index_1", group.line, group.name))?;
    let index_2 = index("index_2")?;
    match (two_axes, &index_2) {
        (true, None) => bail!("{file}:{}: {} has no index_2", group.line, group.name),
        (false, Some(_)) => bail!("{file}:{}: {} of a pulse width has an index_2", group.line, group.name),
        _ => {}
    }
    let values = group.complex_attribute("values").ok_or_else(|| anyhow!("{file}:{}: {} has no values", group.line, group.name))?;
    let rows = values.args.iter().map(|row| parse_numbers(row, file, values.line).map(|row| row.iter().map(|value| value * scale).collect())).collect::<Result<Vec<Vec<f64>>>>()?;
    Grid::new(index_1, index_2, rows).with_context(|| format!("{file}:{}: {}", group.line, group.name))
}

/// Reads every setup, hold and pulse width table of a written library, with its header.
pub fn read_text(text: &str, file: &str) -> Result<ConstraintLibrary> {
    let library = parse(text, file)?;
    let header = Header::from_library(&library, file)?;
    let conditions = Conditions::from_header(&header)?;
    let scale = conditions.time_unit;

    let mut cells = Vec::new();
    for cell in library.subgroups("cell") {
        let name = cell.single_arg(file)?.to_string();
        let storing = ["ff", "latch", "statetable"].iter().any(|group| cell.subgroups(group).next().is_some());
        let mut tables = Vec::new();
        for pin in cell.subgroups("pin") {
            let pin_name = pin.single_arg(file)?.to_string();
            for timing in pin.subgroups("timing") {
                let timing_type = timing.attribute("timing_type").map(|attribute| unquoted(&attribute.value)).unwrap_or_default();
                let constraint_groups: Vec<&Group> = timing.groups.iter().filter(|group| group.name == "rise_constraint" || group.name == "fall_constraint").collect();
                let Some(kind) = kind_of(&timing_type) else {
                    if !constraint_groups.is_empty() {
                        bail!("{file}:{}: cell {name} pin {pin_name}: timing_type `{timing_type}` holds constraint tables that no trial of this check defines", timing.line);
                    }
                    continue;
                };
                let related = timing.attribute("related_pin").map(|attribute| unquoted(&attribute.value)).filter(|value| !value.is_empty());
                let related = related.ok_or_else(|| anyhow!("{file}:{}: cell {name} pin {pin_name}: {timing_type} group has no related_pin", timing.line))?;
                if related.split_whitespace().count() != 1 {
                    bail!("{file}:{}: cell {name} pin {pin_name}: related_pin `{related}` names more than one pin", timing.line);
                }
                if constraint_groups.is_empty() {
                    bail!("{file}:{}: cell {name} pin {pin_name}: {timing_type} group holds no rise_constraint or fall_constraint", timing.line);
                }
                let when = timing.attribute("when").map(|attribute| unquoted(&attribute.value));
                for group in constraint_groups {
                    let rising = group.name == "rise_constraint";
                    if tables.iter().any(|table: &ConstraintTable| table.pin == pin_name && table.timing_type == timing_type && table.rising == rising && table.when == when && table.related == related) {
                        bail!("{file}:{}: cell {name} pin {pin_name}: a second {timing_type} {}", group.line, group.name);
                    }
                    let grid = read_table(group, file, scale, kind != Kind::Pulse)?;
                    tables.push(ConstraintTable { pin: pin_name.clone(), related: related.clone(), timing_type: timing_type.clone(), kind, when: when.clone(), rising, grid, line: group.line });
                }
            }
        }
        cells.push(ConstrainedCell { name, storing, tables });
    }
    if cells.iter().all(|cell| cell.tables.is_empty()) {
        bail!("{file}: holds no setup, hold or pulse width table");
    }
    Ok(ConstraintLibrary { header, conditions, cells })
}

pub fn read_library(path: &Path) -> Result<ConstraintLibrary> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {file}"))?;
    read_text(&text, &file)
}

/// Whether a library value stands within 5% of the fresh value or 2 ps, whichever is larger.
pub fn agrees(library: f64, fresh: f64) -> bool {
    (library - fresh).abs() <= bound(fresh)
}

pub fn bound(fresh: f64) -> f64 {
    (SHARE * fresh.abs()).max(FLOOR)
}

// Search

/// The smallest passing offset inside a bracket whose ends were both tried.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bracket {
    pub passing: f64,
    pub failing: f64,
    pub trials: usize,
}

/// Bisects between `lower`, which must fail, and `upper`, which passed already, until the bracket
/// is at most `resolution` wide. With a `hint`, the first two cuts go one tolerance above and below
/// it, so a library value that is right closes the bracket to a few picoseconds in two trials.
/// `lower` is tried last, and only when no cut failed.
pub fn bisect(lower: f64, upper: f64, hint: Option<f64>, resolution: f64, limit: usize, mut trial: impl FnMut(f64) -> Result<bool>) -> Result<Bracket> {
    if !(lower.is_finite() && upper.is_finite() && lower < upper && resolution > 0.0) {
        bail!("no bracket from {:.3} to {:.3} ps", lower * 1e12, upper * 1e12);
    }
    let mut cuts: Vec<f64> = match hint {
        Some(hint) if hint.is_finite() => vec![hint - bound(hint), hint + bound(hint)],
        _ => Vec::new(),
    };
    let (mut failing, mut passing) = (lower, upper);
    let mut failing_tried = false;
    let mut trials = 0;
    while passing - failing > resolution {
        if trials == limit {
            bail!("the bracket from {:.3} to {:.3} ps is still open after {limit} trials", failing * 1e12, passing * 1e12);
        }
        let offset = loop {
            match cuts.pop() {
                Some(cut) if cut > failing && cut < passing => break cut,
                Some(_) => continue,
                None => break 0.5 * (failing + passing),
            }
        };
        trials += 1;
        if trial(offset)? {
            passing = offset;
        } else {
            failing = offset;
            failing_tried = true;
        }
    }
    if !failing_tried {
        if trials == limit {
            bail!("no trial left to try the lower end {:.3} ps after {limit} trials", lower * 1e12);
        }
        trials += 1;
        if trial(lower)? {
            bail!("no bracket: the trial passes even at the lower end {:.3} ps", lower * 1e12);
        }
    }
    Ok(Bracket { passing, failing, trials })
}

// Cell side

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Form {
    Flop { rising: bool },
    Latch { open_high: bool },
}

impl Form {
    /// The clock edge that a setup or hold table is taken against: a flip-flop's active edge, a
    /// latch's closing edge.
    fn edge_rising(self) -> bool {
        match self {
            Form::Flop { rising } => rising,
            Form::Latch { open_high } => !open_high,
        }
    }
}

/// The cell as its trials run it: the kit's extracted netlist, its machine and the nets that hold
/// the stored value.
struct TrialCell {
    name: String,
    netlist: String,
    ports: String,
    inputs: Vec<String>,
    outputs: Vec<String>,
    machine: Machine,
    levels: Vec<Vec<Level>>,
    /// Net index, ngspice node and whether it holds IQ (else IQN).
    held: Vec<(usize, String, bool)>,
    clock: usize,
    data: usize,
    form: Form,
}

impl TrialCell {
    fn new(kit: &Kit, cell: &str, corner: &str, models: &Path) -> Result<TrialCell> {
        let read = crate::discover::read(kit, cell, None)?;
        let found = crate::seq::discover(&read.circuit)?;
        let fixture = crate::char::Fixture::new(&read, corner, models.to_path_buf())?;
        let inputs = fixture.inputs.clone();
        let outputs = fixture.outputs.clone();

        // find the clock and its edge or open level
        let words: Vec<&str> = found.inferred.clock.split_whitespace().collect();
        let [clock_name, level] = words[..] else { bail!("{cell}: the clock reads `{}`", found.inferred.clock) };
        let form = match (&found.inferred.model.storage, level) {
            (crate::liberty::sequential::Storage::Ff { .. }, "rising" | "falling") => Form::Flop { rising: level == "rising" },
            (crate::liberty::sequential::Storage::Latch { .. }, "high" | "low") => Form::Latch { open_high: level == "high" },
            (storage, _) => bail!("{cell}: a {} clocked `{}` has no setup, hold or pulse trial here", storage.group_name(), found.inferred.clock),
        };
        if found.inferred.model.clock_gating.is_some() {
            bail!("{cell}: a clock gate has no setup, hold or pulse trial here");
        }
        let clock = inputs.iter().position(|input| input == clock_name).ok_or_else(|| anyhow!("{cell}: clock {clock_name} is not an input"))?;
        if inputs.len() != 2 {
            bail!("{cell}: the trials drive one clock and one data pin, and the cell has inputs {}", inputs.join(" "));
        }
        let data = 1 - clock;

        // find the nets that hold the stored value
        let mut held = Vec::new();
        for (net, positive) in &found.inferred.held {
            let index = read.circuit.nets.iter().position(|name| name == net).ok_or_else(|| anyhow!("{cell}: held net {net} is not in the circuit"))?;
            held.push((index, format!("x1.{}", net.to_lowercase()), *positive));
        }
        if held.is_empty() {
            bail!("{cell}: no storage net holds the stored value in every state");
        }

        Ok(TrialCell {
            name: cell.to_string(),
            netlist: fixture.netlist.clone(),
            ports: fixture.port_nodes(false).join(" "),
            inputs,
            outputs,
            machine: found.machine.machine,
            levels: found.machine.levels,
            held,
            clock,
            data,
            form,
        })
    }

    fn bit(&self, vector: u64, input: usize) -> bool {
        vector >> input & 1 == 1
    }

    fn holds(&self, state: usize, stored: bool) -> bool {
        self.held.iter().all(|(net, _, positive)| self.levels[state][*net] == Level::from_bool(stored == *positive))
    }

    /// Clean levels of every output, the same in every state of `states`.
    fn outputs_of(&self, states: &[usize], what: &str) -> Result<Vec<bool>> {
        let mut found: Option<Vec<bool>> = None;
        for state in states {
            let levels: Vec<bool> = self.machine.states[*state]
                .outputs
                .iter()
                .map(|level| match level {
                    Level::Zero => Ok(false),
                    Level::One => Ok(true),
                    other => Err(anyhow!("{}: the machine gives an output {} {what}", self.name, other.symbol())),
                })
                .collect::<Result<_>>()?;
            match &found {
                Some(known) if *known != levels => bail!("{}: the states {what} differ at the outputs", self.name),
                _ => found = Some(levels),
            }
        }
        found.ok_or_else(|| anyhow!("{}: no state {what}", self.name))
    }

    /// What the machine says of a trial: the lead-in from power-up, and the outputs before and after.
    fn expect(&self, plan: &Plan) -> Result<Expected> {
        let machine = &self.machine;
        let start_name = format!("{} storing IQ={}", machine.vector_text(plan.start), plan.stored as u8);
        let starting: Vec<usize> = (0..machine.states.len()).filter(|state| machine.states[*state].vector == plan.start && self.holds(*state, plan.stored)).collect();
        let outputs_start = self.outputs_of(&starting, &format!("at {start_name}"))?;
        let target = StoredState { vector: plan.start, outputs: outputs_start.clone() };
        let sequence = write_sequence(machine, &target).ok_or_else(|| anyhow!("{}: no lead-in writes {start_name} from every power-up state", self.name))?;

        // walk every power-up state through the lead-in and the two edges in their nominal order
        let mut states: Vec<usize> = (0..machine.states.len()).filter(|state| machine.states[*state].vector == 0).collect();
        for input in &sequence {
            states = states.iter().map(|state| machine.states[*state].next[*input]).collect();
        }
        if let Some(state) = states.iter().find(|state| !self.holds(**state, plan.stored)) {
            bail!("{}: the lead-in ends in {} {}, not {start_name}", self.name, machine.vector_text(machine.states[*state].vector), machine.states[*state].label);
        }
        let mut vector = plan.start;
        for edge in &plan.edges {
            if self.bit(vector, edge.input) == edge.rising {
                bail!("{}: {} {} at {}", self.name, self.inputs[edge.input], if edge.rising { "can't rise" } else { "can't fall" }, machine.vector_text(vector));
            }
            states = states.iter().map(|state| machine.states[*state].next[edge.input]).collect();
            vector ^= 1 << edge.input;
        }
        states.sort_unstable();
        states.dedup();
        if let Some(state) = states.iter().find(|state| !self.holds(**state, plan.intended)) {
            bail!("{}: the nominal trial {} ends in {}, not storing IQ={}", self.name, plan.label, machine.states[*state].label, plan.intended as u8);
        }
        let outputs_end = self.outputs_of(&states, &format!("after the nominal trial {}", plan.label))?;
        Ok(Expected { sequence, outputs_start, outputs_end })
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
struct Edge {
    input: usize,
    rising: bool,
    ramp: f64,
}

/// The edge whose 50% point a delay is measured from, or the hold rule of a latch.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Rule {
    Delay { cause: usize },
    Excursion,
}

/// One trial's definition: the start state, the two edges whose 50% points are `offset` apart, the
/// stored value the cell must end with, and the bracket.
#[derive(Debug, Clone, PartialEq)]
struct Plan {
    label: String,
    start: u64,
    stored: bool,
    intended: bool,
    edges: [Edge; 2],
    rule: Rule,
    lower: f64,
    nominal: f64,
}

#[derive(Debug, Clone, PartialEq)]
struct Expected {
    sequence: Vec<usize>,
    outputs_start: Vec<bool>,
    outputs_end: Vec<bool>,
}

/// The trials of one table at one point: one for a setup or hold table, one for each data value that
/// its `when` admits for a pulse width. Slews are in seconds.
fn plans(cell: &TrialCell, conditions: &Conditions, kind: Kind, rising: bool, when: Option<&str>, constrained_slew: f64, clock_slew: f64) -> Result<Vec<Plan>> {
    let (clock, data) = (cell.clock, cell.data);
    let clock_ramp = conditions.ramp(clock_slew);
    let vector = |clock_level: bool, data_level: bool| (clock_level as u64) << clock | (data_level as u64) << data;
    let edge_rising = cell.form.edge_rising();
    let latch = matches!(cell.form, Form::Latch { .. });
    let data_name = &cell.inputs[data];
    let slews = format!("at {:.3} and {:.3} ps", constrained_slew * 1e12, clock_slew * 1e12);
    match kind {
        Kind::Setup | Kind::Hold => {
            if when.is_some() {
                bail!("a when on a setup or hold table has no trial here");
            }
            let data_ramp = conditions.ramp(constrained_slew);
            let nominal = data_ramp + clock_ramp + NOMINAL_SPACING;
            let data_edge = Edge { input: data, rising, ramp: data_ramp };
            let clock_edge = Edge { input: clock, rising: edge_rising, ramp: clock_ramp };
            let direction = if rising { "rising" } else { "falling" };
            let plan = if kind == Kind::Setup {
                Plan {
                    label: format!("setup of {data_name} {direction} {slews}"),
                    start: vector(!edge_rising, !rising),
                    stored: !rising,
                    intended: rising,
                    edges: [data_edge, clock_edge],
                    rule: Rule::Delay { cause: if latch { 0 } else { 1 } },
                    lower: -nominal,
                    nominal,
                }
            } else {
                let held = !rising;
                Plan {
                    label: format!("hold of {data_name} {direction} {slews}"),
                    start: vector(!edge_rising, held),
                    stored: if latch { held } else { !held },
                    intended: held,
                    edges: [clock_edge, data_edge],
                    rule: if latch { Rule::Excursion } else { Rule::Delay { cause: 0 } },
                    lower: -nominal,
                    nominal,
                }
            };
            Ok(vec![plan])
        }
        Kind::Pulse => {
            if let Form::Latch { open_high } = cell.form {
                if rising != open_high {
                    bail!("a latch open while {} {} has no {} pulse to check", cell.inputs[clock], if open_high { "high" } else { "low" }, if rising { "high" } else { "low" });
                }
            }
            let condition = when.map(crate::expr::parse).transpose()?;
            let mut found = Vec::new();
            for new in [false, true] {
                if let Some(condition) = &condition {
                    if !condition.eval(&[(data_name.clone(), new)]).with_context(|| format!("when {}", when.unwrap_or_default()))? {
                        continue;
                    }
                }
                let first = Edge { input: clock, rising, ramp: clock_ramp };
                let second = Edge { input: clock, rising: !rising, ramp: clock_ramp };
                let cause = match cell.form {
                    Form::Flop { rising: active } => if active == rising { 0 } else { 1 },
                    Form::Latch { .. } => 0,
                };
                found.push(Plan {
                    label: format!("{} pulse with {data_name}={} at {:.3} ps", if rising { "high" } else { "low" }, new as u8, clock_slew * 1e12),
                    start: vector(!rising, new),
                    stored: !new,
                    intended: new,
                    edges: [first, second],
                    rule: Rule::Delay { cause },
                    lower: 0.0,
                    nominal: 2.0 * clock_ramp + NOMINAL_SPACING,
                });
            }
            if found.is_empty() {
                bail!("when {} admits no data value", when.unwrap_or_default());
            }
            Ok(found)
        }
    }
}

// Trials in ngspice

/// What does not change between the trials of one library.
pub struct Bench {
    pub conditions: Conditions,
    pub corner: String,
    pub models: PathBuf,
    pub osdi: PathBuf,
    /// Every output's load, in farads.
    pub load: f64,
    lint: Mutex<DeckLint>,
}

impl Bench {
    pub fn new(kit: &Kit, conditions: Conditions, corner: &str, models: PathBuf, load: f64) -> Result<Bench> {
        Ok(Bench { conditions, corner: corner.to_string(), models, osdi: kit.osdi()?, load, lint: Mutex::new(DeckLint::for_kit(kit)?) })
    }

    /// 50% point of an edge that starts at `start`.
    fn crossing(&self, edge: &Edge, start: f64) -> f64 {
        let share = if edge.rising { self.conditions.thresholds.input_rise } else { 1.0 - self.conditions.thresholds.input_fall };
        start + share * edge.ramp
    }

    fn share(&self, edge: &Edge) -> f64 {
        self.crossing(edge, 0.0)
    }
}

/// One edge of a source: its start, its ramp and its direction.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Ramp {
    start: f64,
    ramp: f64,
    rising: bool,
}

/// PWL points of a source that starts at `initial` and makes `ramps`, each a straight ramp added to
/// the others, so two edges of one pin that overlap give the clipped pulse that a driver gives.
fn pwl(initial: bool, ramps: &[Ramp], vdd: f64) -> Vec<(f64, f64)> {
    let mut times: Vec<f64> = vec![0.0];
    for ramp in ramps {
        times.push(ramp.start);
        times.push(ramp.start + ramp.ramp);
    }
    times.sort_by(f64::total_cmp);
    times.dedup_by(|later, earlier| (*later - *earlier).abs() < 1e-18);
    let value = |time: f64| {
        let mut level = if initial { vdd } else { 0.0 };
        for ramp in ramps {
            let share = ((time - ramp.start) / ramp.ramp).clamp(0.0, 1.0);
            level += if ramp.rising { share * vdd } else { -share * vdd };
        }
        level
    };
    times.into_iter().map(|time| (time, value(time))).collect()
}

/// Where a trial's edges fall, in seconds from the start of the run.
#[derive(Debug, Clone, PartialEq)]
struct Timing {
    lead: Vec<(usize, f64)>,
    /// Start of each timed edge, its 50% point, and the start of the earlier one.
    starts: [f64; 2],
    crossings: [f64; 2],
    begin: f64,
    stop: f64,
    step: f64,
}

fn timing(bench: &Bench, plan: &Plan, expected: &Expected, offset: f64) -> Timing {
    let lead: Vec<(usize, f64)> = expected.sequence.iter().enumerate().map(|(k, input)| (*input, LEAD_SPACING * (k + 1) as f64)).collect();
    let begin = LEAD_SPACING * (expected.sequence.len() + 1) as f64 + LEAD_SETTLE;
    let [first, second] = plan.edges;
    let first_cross = begin + bench.share(&first).max(bench.share(&second) - offset);
    let second_cross = first_cross + offset;
    let starts = [first_cross - bench.share(&first), second_cross - bench.share(&second)];
    let fastest = first.ramp.min(second.ramp).min(if lead.is_empty() { f64::INFINITY } else { LEAD_RAMP });
    let step = (fastest / 20.0).clamp(0.05e-12, 1e-12);

    let stop = (starts[0] + first.ramp).max(starts[1] + second.ramp) + WINDOW;
    Timing { lead, starts, crossings: [first_cross, second_cross], begin, stop, step }
}

/// One trial's readings of the outputs and held nets.
#[derive(Debug, Clone, PartialEq)]
struct Reading {
    captured: bool,
    problems: Vec<String>,
    /// Delay of every output that the trial moves, from the cause's 50% point.
    delays: Vec<(String, Option<f64>)>,
    /// The largest move of any output toward its other rail after the timed edges begin.
    excursion: f64,
    seconds: f64,
}

/// Columns of `wrdata` with one shared time scale and a name line.
fn read_data(text: &str, vectors: &[String], file: &str) -> Result<(Vec<f64>, Vec<Vec<f64>>)> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let names: Vec<String> = lines.next().ok_or_else(|| anyhow!("{file} is empty"))?.split_whitespace().map(str::to_lowercase).collect();
    let wanted: Vec<String> = std::iter::once("time".to_string()).chain(vectors.iter().map(|vector| vector.to_lowercase())).collect();
    if names != wanted {
        bail!("{file} names the columns {names:?}, not {wanted:?}");
    }
    let mut time = Vec::new();
    let mut columns = vec![Vec::new(); vectors.len()];
    for (number, line) in lines.enumerate() {
        let values: Vec<f64> = line.split_whitespace().map(|word| word.parse::<f64>()).collect::<Result<_, _>>().map_err(|_| anyhow!("{file}:{}: `{}` is not a row of numbers", number + 2, line.trim()))?;
        if values.len() != wanted.len() || values.iter().any(|value| !value.is_finite()) {
            bail!("{file}:{}: `{}` does not hold {} numbers", number + 2, line.trim(), wanted.len());
        }
        time.push(values[0]);
        for (column, value) in columns.iter_mut().zip(&values[1..]) {
            column.push(*value);
        }
    }
    if time.len() < 2 {
        bail!("{file} holds {} time points", time.len());
    }
    Ok((time, columns))
}

/// Lines of ngspice's output that fail a trial: an error, a step too small, a line it ignored.
fn refused_line(log: &str) -> Option<&str> {
    log.lines().find(|line| {
        let lower = line.to_lowercase();
        lower.contains("error") || lower.contains("timestep too small") || lower.contains("singular") || (lower.contains("ignored") && !lower.contains("unrecognized parameter")) || lower.contains("unknown")
    })
}

/// Runs one trial with `ngspice -b` in `folder`.
fn run_trial(bench: &Bench, cell: &TrialCell, plan: &Plan, expected: &Expected, offset: f64, folder: &Path, name: &str) -> Result<Reading> {
    let vdd = bench.conditions.vdd;
    let at = timing(bench, plan, expected, offset);

    // write the sources: lead-in toggles from all inputs low, then the two timed edges
    let mut sources = Vec::new();
    let mut levels = vec![false; cell.inputs.len()];
    let mut ramps: Vec<Vec<Ramp>> = vec![Vec::new(); cell.inputs.len()];
    for (input, start) in &at.lead {
        levels[*input] = !levels[*input];
        ramps[*input].push(Ramp { start: *start, ramp: LEAD_RAMP, rising: levels[*input] });
    }
    for (k, input) in cell.inputs.iter().enumerate() {
        if levels[k] != cell.bit(plan.start, k) {
            bail!("the lead-in leaves {input} at {}, not at the start state's level", levels[k] as u8);
        }
    }
    for (edge, start) in plan.edges.iter().zip(at.starts) {
        ramps[edge.input].push(Ramp { start, ramp: edge.ramp, rising: edge.rising });
    }
    for (k, input) in cell.inputs.iter().enumerate() {
        let points: Vec<String> = pwl(false, &ramps[k], vdd).iter().map(|(time, value)| format!("{time:.6e} {value:.6}")).collect();
        sources.push(format!("v_{0} {0} 0 pwl({1})", input.to_lowercase(), points.join(" ")));
    }

    // fill the deck and run it; a run that ngspice stops at its own stop time runs again a little longer
    let vectors: Vec<String> = cell.outputs.iter().map(|output| format!("v({})", output.to_lowercase())).chain(cell.held.iter().map(|(_, node, _)| format!("v({node})"))).collect();
    let loads: Vec<String> = cell.outputs.iter().map(|output| format!("cload_{0} {0} 0 {1:e}", output.to_lowercase(), bench.load)).collect();
    let data = format!("{name}.data");
    let mut seconds = 0.0;
    for attempt in 0..=STOP_RETRIES {
        let stop = at.stop + 0.3 * attempt as f64 * at.step;
        let text = deck::fill(
            DECK,
            &[
                ("cell", cell.name.clone()),
                ("corner", bench.corner.clone()),
                ("trial", format!("{} at {:.3} ps", plan.label, offset * 1e12)),
                ("models", bench.models.display().to_string()),
                ("netlist", cell.netlist.clone()),
                ("dc_iterations", crate::char::DC_ITERATIONS.to_string()),
                ("step_iterations", crate::char::STEP_ITERATIONS.to_string()),
                ("temperature", bench.conditions.temperature.to_string()),
                ("vdd", vdd.to_string()),
                ("sources", sources.join("\n")),
                ("ports", cell.ports.clone()),
                ("loads", loads.join("\n")),
                ("step", format!("{:.6e}", at.step)),
                ("stop", format!("{stop:.6e}")),
                ("data", data.clone()),
                ("vectors", vectors.join(" ")),
            ],
        )?;
        bench.lint.lock().map_err(|_| anyhow!("the deck lint was poisoned"))?.check(&text).with_context(|| format!("deck {name}"))?;

        let started = Instant::now();
        std::fs::write(folder.join(format!("{name}.sp")), &text)?;
        let _ = std::fs::remove_file(folder.join(&data));
        let output = std::process::Command::new("ngspice").args(["-b", &format!("{name}.sp")]).current_dir(folder).output().context("running ngspice -b")?;
        seconds += started.elapsed().as_secs_f64();
        let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        let log_path = folder.join(format!("{name}.log"));
        std::fs::write(&log_path, &log)?;
        if attempt < STOP_RETRIES && stopped_at(&log).is_some_and(|time| (time - stop).abs() <= 1e-6 * stop) {
            std::fs::rename(&log_path, folder.join(format!("{name}.stopped{attempt}.log")))?;
            continue;
        }
        if !output.status.success() {
            bail!("ngspice -b exited with {} (log {})", output.status, log_path.display());
        }
        if let Some(line) = refused_line(&log) {
            bail!("ngspice: {} (log {})", line.trim(), log_path.display());
        }
        let data_path = folder.join(&data);
        let data_text = std::fs::read_to_string(&data_path).with_context(|| format!("ngspice wrote no {} (log {})", data_path.display(), log_path.display()))?;
        let (time, columns) = read_data(&data_text, &vectors, &data_path.display().to_string())?;
        if time[time.len() - 1] < stop * (1.0 - 1e-6) {
            bail!("the run ended at {:e} s, before its stop at {stop:e} s (log {})", time[time.len() - 1], log_path.display());
        }
        return Ok(judge(bench, cell, plan, expected, &at, &time, &columns, seconds));
    }
    unreachable!("the last attempt returns or fails")
}

/// The time of a "timestep too small" stop in ngspice's output.
fn stopped_at(log: &str) -> Option<f64> {
    let line = log.lines().find(|line| line.to_lowercase().contains("timestep too small"))?;
    let after = line.split("time = ").nth(1)?;
    after.split(',').next()?.trim().parse().ok()
}

/// Reads a trial's end levels, delays and excursion against what the machine expects.
#[allow(clippy::too_many_arguments)]
fn judge(bench: &Bench, cell: &TrialCell, plan: &Plan, expected: &Expected, at: &Timing, time: &[f64], columns: &[Vec<f64>], seconds: f64) -> Reading {
    let vdd = bench.conditions.vdd;
    let thresholds = &bench.conditions.thresholds;
    let rail = |high: bool| if high { vdd } else { 0.0 };
    let mut problems = Vec::new();

    // read the end levels of the outputs and held nets
    let outputs = &columns[..cell.outputs.len()];
    for ((name, column), high) in cell.outputs.iter().zip(outputs).zip(&expected.outputs_end) {
        let end = column[column.len() - 1];
        if (end - rail(*high)).abs() > SETTLED * vdd {
            problems.push(format!("{name} ends at {end:.3} V, not {}", *high as u8));
        }
    }
    for ((_, node, positive), column) in cell.held.iter().zip(&columns[cell.outputs.len()..]) {
        let high = plan.intended == *positive;
        let end = column[column.len() - 1];
        if (end - rail(high)).abs() > SETTLED * vdd {
            problems.push(format!("{node} ends at {end:.3} V, not {}", high as u8));
        }
    }

    // time the last crossing of each output that the trial moves from the cause's 50% point
    let mut delays = Vec::new();
    if let Rule::Delay { cause } = plan.rule {
        for ((name, column), (before, after)) in cell.outputs.iter().zip(outputs).zip(expected.outputs_start.iter().zip(&expected.outputs_end)) {
            if before == after {
                continue;
            }
            let level = vdd * if *after { thresholds.output_rise } else { thresholds.output_fall };
            let crossed = (1..time.len()).rev().filter(|k| time[*k - 1] >= at.begin).find(|k| (column[*k - 1] - level) * (column[*k] - level) <= 0.0 && column[*k - 1] != column[*k]);
            let delay = crossed.map(|k| {
                let share = (level - column[k - 1]) / (column[k] - column[k - 1]);
                time[k - 1] + share * (time[k] - time[k - 1]) - at.crossings[cause]
            });
            delays.push((name.clone(), delay));
        }
    }

    // find the largest move of an output toward its other rail once the timed edges begin
    let mut excursion: f64 = 0.0;
    for (column, high) in outputs.iter().zip(&expected.outputs_end) {
        for (t, value) in time.iter().zip(column) {
            if *t >= at.begin {
                excursion = excursion.max(if *high { vdd - value } else { *value });
            }
        }
    }

    Reading { captured: problems.is_empty(), problems, delays, excursion, seconds }
}

/// One trial as the report and the progress lines give it.
#[derive(Debug, Clone, PartialEq)]
pub struct TrialRecord {
    pub offset: f64,
    pub passed: bool,
    pub detail: String,
    pub seconds: f64,
}

impl TrialRecord {
    pub fn line(&self) -> String {
        format!("{:>10.3} ps  {}  {} ({:.2} s)", self.offset * 1e12, if self.passed { "pass" } else { "fail" }, self.detail, self.seconds)
    }
}

/// One finished search: the smallest passing offset and every trial run for it.
#[derive(Debug, Clone, PartialEq)]
pub struct Search {
    pub label: String,
    pub value: f64,
    pub failing: f64,
    pub trials: Vec<TrialRecord>,
}

impl Search {
    pub fn seconds(&self) -> f64 {
        self.trials.iter().map(|trial| trial.seconds).sum()
    }
}

/// Whether a reading passes against the nominal run's, with the reason in words.
fn verdict(bench: &Bench, plan: &Plan, reading: &Reading, nominal: &Reading) -> (bool, String) {
    if !reading.captured {
        return (false, reading.problems.join(", "));
    }
    match plan.rule {
        Rule::Delay { .. } => {
            let mut passed = !reading.delays.is_empty();
            let mut parts = Vec::new();
            for ((name, delay), (_, reference)) in reading.delays.iter().zip(&nominal.delays) {
                match (delay, reference) {
                    (Some(delay), Some(reference)) => {
                        let limit = PUSHOUT * reference;
                        passed &= *delay <= limit;
                        parts.push(format!("{name} delay {:.3} ps, limit {:.3} ps", delay * 1e12, limit * 1e12));
                    }
                    _ => {
                        passed = false;
                        parts.push(format!("{name} has no crossing"));
                    }
                }
            }
            (passed, parts.join(", "))
        }
        Rule::Excursion => {
            let limit = nominal.excursion + EXCURSION * bench.conditions.vdd;
            (reading.excursion <= limit, format!("excursion {:.4} V, limit {limit:.4} V", reading.excursion))
        }
    }
}

/// Runs one plan's nominal trial and its search, each trial a deck, a log and a data file in `folder`.
fn search(bench: &Bench, cell: &TrialCell, plan: &Plan, hint: Option<f64>, folder: &Path, progress: &(dyn Fn(&str) + Sync)) -> Result<Search> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", bench.osdi.display()))?;
    let expected = cell.expect(plan)?;
    let mut trials = Vec::new();

    // run the nominal trial, whose delay or excursion every other trial is held to
    let nominal = run_trial(bench, cell, plan, &expected, plan.nominal, folder, "trial_0")?;
    if !nominal.captured {
        bail!("the nominal run at {:.3} ps did not capture: {}", plan.nominal * 1e12, nominal.problems.join(", "));
    }
    if matches!(plan.rule, Rule::Delay { .. }) && (nominal.delays.is_empty() || nominal.delays.iter().any(|(_, delay)| delay.is_none_or(|delay| delay <= 0.0))) {
        bail!("the nominal run at {:.3} ps gives no positive delay ({:?})", plan.nominal * 1e12, nominal.delays);
    }
    let (_, detail) = verdict(bench, plan, &nominal, &nominal);
    trials.push(TrialRecord { offset: plan.nominal, passed: true, detail: format!("nominal, {detail}"), seconds: nominal.seconds });
    progress(&format!("{}: {}: {}", cell.name, plan.label, trials[0].line()));

    // bisect down from the nominal offset
    let bracket = bisect(plan.lower, plan.nominal, hint, RESOLUTION, TRIAL_LIMIT - 1, |offset| {
        let name = format!("trial_{}", trials.len());
        let reading = run_trial(bench, cell, plan, &expected, offset, folder, &name).with_context(|| format!("{name} at {:.3} ps", offset * 1e12))?;
        let (passed, detail) = verdict(bench, plan, &reading, &nominal);
        let record = TrialRecord { offset, passed, detail, seconds: reading.seconds };
        progress(&format!("{}: {}: {}", cell.name, plan.label, record.line()));
        trials.push(record);
        Ok(passed)
    });
    let bracket = bracket.map_err(|error| anyhow!("{error:#} ({} trials run)", trials.len()))?;
    Ok(Search { label: plan.label.clone(), value: bracket.passing, failing: bracket.failing, trials })
}

// The check

/// One point of one table: the library's value against the fresh search.
#[derive(Debug, Clone, PartialEq)]
pub struct PointResult {
    pub cell: String,
    pub table: String,
    /// Constrained pin and clock slews, in seconds (a pulse width has one).
    pub point: (f64, Option<f64>),
    pub library: f64,
    /// The fresh value, the larger over the data values of a pulse width.
    pub fresh: Option<f64>,
    pub searches: Vec<Search>,
    pub failure: Option<String>,
}

impl PointResult {
    pub fn passed(&self) -> bool {
        self.failure.is_none() && self.fresh.is_some_and(|fresh| agrees(self.library, fresh))
    }

    /// Error over its bound; above 1 fails.
    pub fn ratio(&self) -> Option<f64> {
        self.fresh.map(|fresh| (self.library - fresh).abs() / bound(fresh))
    }

    pub fn trials(&self) -> usize {
        self.searches.iter().map(|search| search.trials.len()).sum()
    }

    pub fn seconds(&self) -> f64 {
        self.searches.iter().map(Search::seconds).sum()
    }

    pub fn point_text(&self) -> String {
        match self.point {
            (x, Some(y)) => format!("{:.1}, {:.1}", x * 1e12, y * 1e12),
            (x, None) => format!("{:.1}", x * 1e12),
        }
    }

    pub fn line(&self) -> String {
        let head = format!("{} {} at ({}) ps: library {:.3} ps", self.cell, self.table, self.point_text(), self.library * 1e12);
        match (&self.failure, self.fresh) {
            (Some(failure), _) => format!("{head}, FAIL, the search did not finish: {failure}"),
            (None, Some(fresh)) => format!(
                "{head}, fresh {:.3} ps, error {:+.3} ps of {:.3} allowed, {} ({} trials, {:.1} s of ngspice)",
                fresh * 1e12,
                (self.library - fresh) * 1e12,
                bound(fresh) * 1e12,
                if self.passed() { "pass" } else { "FAIL" },
                self.trials(),
                self.seconds()
            ),
            (None, None) => format!("{head}, FAIL, no fresh value"),
        }
    }
}

/// Every point of a library's constraint tables at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub library: String,
    pub corner: String,
    pub points: Vec<PointResult>,
    /// Cells that store a bit and hold no constraint table.
    pub bare: Vec<String>,
    pub wall: f64,
}

impl Outcome {
    pub fn failed(&self) -> usize {
        self.points.iter().filter(|point| !point.passed()).count() + self.bare.len()
    }

    pub fn passed(&self) -> bool {
        !self.points.is_empty() && self.failed() == 0
    }

    /// The point whose error stands closest to its bound, or past it, or a point that did not finish.
    pub fn worst(&self) -> Option<&PointResult> {
        self.points.iter().filter(|point| point.failure.is_some()).chain(self.points.iter().filter(|point| point.failure.is_none()).max_by(|a, b| a.ratio().unwrap_or(f64::INFINITY).total_cmp(&b.ratio().unwrap_or(f64::INFINITY)))).next()
    }
}

/// The parts of a search that a caller chooses: table kind, edge, `when` and the point's slews.
#[derive(Debug, Clone, PartialEq)]
pub struct Request {
    pub kind: Kind,
    pub rising: bool,
    pub when: Option<String>,
    pub constrained_slew: f64,
    pub clock_slew: f64,
}

/// One search of the check, with the point it serves.
struct Job {
    cell: usize,
    point: usize,
    plan: Plan,
    hint: Option<f64>,
    folder: PathBuf,
}

fn table_tag(table: &ConstraintTable) -> String {
    let group = if table.rising { "rise" } else { "fall" };
    let when: String = table.when.as_deref().unwrap_or("").chars().filter(|c| c.is_ascii_alphanumeric()).collect();
    format!("{}_{}_{group}{}{when}", table.pin, table.timing_type, if when.is_empty() { "" } else { "_" })
}

/// Checks every constraint table of a library at `corner`, `jobs` searches at a time.
pub fn check_library(kit: &Kit, path: &Path, corner: &str, work: &Path, jobs: usize, progress: &(dyn Fn(&str) + Sync)) -> Result<Outcome> {
    let started = Instant::now();
    let library = read_library(path)?;
    let conditions = &library.conditions;
    std::fs::create_dir_all(work).with_context(|| format!("creating {}", work.display()))?;
    let work = work.canonicalize()?;

    // build each cell's trials, at the corner's supply, temperature and first load
    let mut cells: Vec<(TrialCell, Bench, &ConstrainedCell)> = Vec::new();
    let mut bare = Vec::new();
    for cell in &library.cells {
        if cell.tables.is_empty() {
            if cell.storing {
                bare.push(cell.name.clone());
            }
            continue;
        }
        let flavour = kit.target(&cell.name)?.flavour;
        let target = kit.corner(corner, &flavour)?;
        let files: Vec<PathBuf> = target.liberty.iter().chain(&target.sequential).cloned().collect();
        let shipped = crate::liberty::header::read_shipped(&files)?;
        if shipped.header.nom_voltage != conditions.vdd || shipped.header.nom_temperature != conditions.temperature {
            bail!(
                "{} states {} V and {} C, but corner {corner} of flavour {flavour} is {} V and {} C",
                path.display(),
                conditions.vdd,
                conditions.temperature,
                shipped.header.nom_voltage,
                shipped.header.nom_temperature
            );
        }
        let grid = shipped.cell(&cell.name).ok_or_else(|| anyhow!("{} is not in the shipped Liberty of corner {corner}; its delay grid is unknown", cell.name))?;
        let load = grid.index_2.first().ok_or_else(|| anyhow!("{} has no load index in the shipped Liberty", cell.name))? * shipped.header.capacitance_unit_farads()?;
        let trial_cell = TrialCell::new(kit, &cell.name, &target.name, &target.models).with_context(|| format!("check constraints of {}", cell.name))?;
        let bench = Bench::new(kit, conditions.clone(), &target.name, target.models.clone(), load)?;
        cells.push((trial_cell, bench, cell));
    }

    // place each table's points and plan their searches
    let mut points: Vec<PointResult> = Vec::new();
    let mut jobs_list: Vec<Job> = Vec::new();
    for (index, (trial_cell, _, cell)) in cells.iter().enumerate() {
        for table in &cell.tables {
            let head = |text: String| format!("{} {}: {text}", cell.name, table.name());
            let clock = &trial_cell.inputs[trial_cell.clock];
            let (expected_pin, expected_edge) = match table.kind {
                Kind::Pulse => (clock.clone(), None),
                _ => (trial_cell.inputs[trial_cell.data].clone(), Some(trial_cell.form.edge_rising())),
            };
            if table.related != *clock || table.pin != expected_pin {
                bail!(head(format!("the trials take {expected_pin} against clock {clock}, not {} against {}", table.pin, table.related)));
            }
            if let Some(edge) = expected_edge {
                if !table.timing_type.ends_with(if edge { "_rising" } else { "_falling" }) {
                    bail!(head(format!("the cell's setup and hold are taken against the {} edge of {clock}", if edge { "rising" } else { "falling" })));
                }
            }
            for (x, y) in table.grid.points().map_err(|error| anyhow!(head(format!("{error:#}"))))? {
                let library_value = table.grid.value(x, y).map_err(|error| anyhow!(head(format!("{error:#}"))))?;
                let (constrained, clock_slew) = match (table.kind, y) {
                    (Kind::Pulse, None) => (x, x),
                    (_, Some(y)) => (x, y),
                    _ => bail!(head("a table of the wrong shape".to_string())),
                };
                let point = points.len();
                points.push(PointResult { cell: cell.name.clone(), table: table.name(), point: (x, y), library: library_value, fresh: None, searches: Vec::new(), failure: None });
                match plans(trial_cell, conditions, table.kind, table.rising, table.when.as_deref(), constrained, clock_slew) {
                    Ok(list) => {
                        for (k, plan) in list.into_iter().enumerate() {
                            let folder = work.join(&cell.name).join(format!("{}_{point}_{k}", table_tag(table)));
                            jobs_list.push(Job { cell: index, point, plan, hint: Some(library_value), folder });
                        }
                    }
                    Err(error) => points[point].failure = Some(format!("{error:#}")),
                }
            }
        }
    }

    // run the searches, `jobs` at a time
    let next = AtomicUsize::new(0);
    let found: Mutex<Vec<(usize, Result<Search>)>> = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1).min(jobs_list.len().max(1)) {
            scope.spawn(|| loop {
                let k = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs_list.get(k) else { break };
                let (trial_cell, bench, _) = &cells[job.cell];
                let result = search(bench, trial_cell, &job.plan, job.hint, &job.folder, progress).with_context(|| job.plan.label.clone());
                if let Ok(mut list) = found.lock() {
                    list.push((k, result));
                }
            });
        }
    });
    let mut found = found.into_inner().map_err(|_| anyhow!("a search thread failed"))?;
    if found.len() != jobs_list.len() {
        bail!("{} of {} searches came back", found.len(), jobs_list.len());
    }
    found.sort_by_key(|(k, _)| *k);
    for (k, result) in found {
        let point = &mut points[jobs_list[k].point];
        match result {
            Ok(search) => {
                point.fresh = Some(point.fresh.map_or(search.value, |known| known.max(search.value)));
                point.searches.push(search);
            }
            Err(error) => {
                let text = format!("{error:#}");
                point.failure = Some(match &point.failure {
                    Some(known) => format!("{known}; {text}"),
                    None => text,
                });
            }
        }
    }
    for point in points.iter_mut().filter(|point| point.failure.is_some()) {
        point.fresh = None;
    }
    Ok(Outcome { library: path.display().to_string(), corner: corner.to_string(), points, bare, wall: started.elapsed().as_secs_f64() })
}

/// One search of a cell at one point, outside any library: the searches of a pulse width give
/// one each data value.
pub fn search_cell(kit: &Kit, cell: &str, corner: &str, request: &Request, hint: Option<f64>, work: &Path, progress: &(dyn Fn(&str) + Sync)) -> Result<Vec<Search>> {
    let target = kit.corner(corner, &kit.target(cell)?.flavour)?;
    let files: Vec<PathBuf> = target.liberty.iter().chain(&target.sequential).cloned().collect();
    let shipped = crate::liberty::header::read_shipped(&files)?;
    let conditions = Conditions::from_header(&shipped.header)?;
    let grid = shipped.cell(cell).ok_or_else(|| anyhow!("{cell} is not in the shipped Liberty of corner {corner}"))?;
    let load = grid.index_2.first().ok_or_else(|| anyhow!("{cell} has no load index"))? * shipped.header.capacitance_unit_farads()?;
    let trial_cell = TrialCell::new(kit, cell, &target.name, &target.models)?;
    let bench = Bench::new(kit, conditions.clone(), &target.name, target.models.clone(), load)?;
    std::fs::create_dir_all(work)?;
    let work = work.canonicalize()?;
    let mut found = Vec::new();
    for (k, plan) in plans(&trial_cell, &conditions, request.kind, request.rising, request.when.as_deref(), request.constrained_slew, request.clock_slew)?.iter().enumerate() {
        found.push(search(&bench, &trial_cell, plan, hint, &work.join(format!("{cell}_{k}")), progress).with_context(|| plan.label.clone())?);
    }
    Ok(found)
}

/// The Markdown report of one run.
pub fn report(outcome: &Outcome, run: &str) -> String {
    let mut text = String::from("# Setup, hold and pulse width check\n\n");
    let verdict = if outcome.passed() { "passes".to_string() } else { format!("fails at {} of {} points", outcome.failed(), outcome.points.len()) };
    let _ = writeln!(
        text,
        "The library `{}` was checked at corner {} against fresh ngspice searches at points that its grid never measured, and it {verdict}. A point passes when the library stands within 5% of the fresh value or 2 ps, whichever is larger. A point gives the constrained pin's slew and the clock's, or the clock's alone for a pulse width.\n",
        outcome.library, outcome.corner
    );
    let _ = writeln!(text, "| cell | table | point (ps) | library (ps) | fresh (ps) | error (ps) | allowed (ps) | verdict | trials | ngspice (s) |");
    let _ = writeln!(text, "|---|---|---|---:|---:|---:|---:|---|---:|---:|");
    for point in &outcome.points {
        let (fresh, error, allowed) = match point.fresh {
            Some(fresh) => (format!("{:.3}", fresh * 1e12), format!("{:+.3}", (point.library - fresh) * 1e12), format!("{:.3}", bound(fresh) * 1e12)),
            None => ("none".to_string(), "none".to_string(), "none".to_string()),
        };
        let verdict = if point.passed() { "pass" } else if point.failure.is_some() { "FAIL (no result)" } else { "FAIL" };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.3} | {fresh} | {error} | {allowed} | {verdict} | {} | {:.1} |",
            point.cell,
            point.table,
            point.point_text(),
            point.library * 1e12,
            point.trials(),
            point.seconds()
        );
    }
    let trials: usize = outcome.points.iter().map(PointResult::trials).sum();
    let seconds: f64 = outcome.points.iter().map(PointResult::seconds).sum();
    let _ = writeln!(text, "\n{} points, {} failed. The searches ran {trials} trials in {seconds:.1} s of ngspice, and the check took {:.1} s of wall time.", outcome.points.len(), outcome.failed(), outcome.wall);
    if let Some(worst) = outcome.worst() {
        let standing = match (worst.fresh, &worst.failure) {
            (Some(fresh), None) => format!(", where the library stands {:+.3} ps from the fresh value with {:.3} ps allowed", (worst.library - fresh) * 1e12, bound(fresh) * 1e12),
            _ => ", whose search did not finish".to_string(),
        };
        let _ = writeln!(text, "\nThe worst point is {} {} at ({}) ps{standing}.", worst.cell, worst.table, worst.point_text());
    }

    // list the searches that did not finish, the pulses by data value and the bare cells
    let failures: Vec<&PointResult> = outcome.points.iter().filter(|point| point.failure.is_some()).collect();
    if !failures.is_empty() {
        text.push_str("\n## Searches that did not finish\n\n");
        for point in failures {
            let _ = writeln!(text, "- {} {} at ({}) ps: {}", point.cell, point.table, point.point_text(), point.failure.as_deref().unwrap_or_default());
        }
    }
    let pulses: Vec<&PointResult> = outcome.points.iter().filter(|point| point.searches.len() > 1).collect();
    if !pulses.is_empty() {
        text.push_str("\n## Pulse widths by data value\n\nA pulse width is the larger of its searches.\n\n| cell | search | fresh (ps) | trials |\n|---|---|---:|---:|\n");
        for point in pulses {
            for search in &point.searches {
                let _ = writeln!(text, "| {} | {} | {:.3} | {} |", point.cell, search.label, search.value * 1e12, search.trials.len());
            }
        }
    }
    if !outcome.bare.is_empty() {
        let _ = writeln!(text, "\nThese cells store a bit and hold no constraint table, which fails the check: {}.", outcome.bare.join(", "));
    }
    let _ = writeln!(text, "\nMade by {run}.");
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn grid_2d() -> Grid {
        // every corner differs, and the rows grow unevenly
        let index_1 = vec![5.0, 10.0, 20.0, 40.0, 80.0];
        let index_2 = vec![5.0, 10.0, 20.0, 40.0, 80.0];
        let values = vec![
            vec![1.0, 2.0, 4.0, 7.0, 11.0],
            vec![3.0, 5.0, 8.0, 12.0, 17.0],
            vec![6.0, 9.0, 13.0, 18.0, 24.0],
            vec![10.0, 14.0, 19.0, 25.0, 32.0],
            vec![15.0, 20.0, 26.0, 33.0, 41.0],
        ];
        Grid::new(index_1, Some(index_2), values).unwrap()
    }

    #[test]
    fn interpolates_off_the_grid_in_both_axes() {
        let grid = grid_2d();
        // between 20 and 40 on both axes, a quarter and three quarters along: by hand
        // rows 13 + 0.75 * (18 - 13) = 16.75 and 19 + 0.75 * (25 - 19) = 23.5, then 16.75 + 0.25 * 6.75
        let value = grid.value(25.0, Some(35.0)).unwrap();
        println!("(25, 35): {value}");
        assert!((value - 18.4375).abs() < 1e-12, "{value}");
        // the same point with the axes swapped gives another value, so the axes are not mixed up:
        // columns 13 + 0.75 * (19 - 13) = 17.5 and 18 + 0.75 * (25 - 18) = 23.25, then 17.5 + 0.25 * 5.75
        let swapped = grid.value(35.0, Some(25.0)).unwrap();
        println!("(35, 25): {swapped}");
        assert!((swapped - 18.9375).abs() < 1e-12, "{swapped}");
        // on the last interval, halfway on both: (25 + 32 + 33 + 41) / 4
        let last = grid.value(60.0, Some(60.0)).unwrap();
        println!("(60, 60): {last}");
        assert!((last - 32.75).abs() < 1e-12, "{last}");
        // grid points and the far corner come back exactly
        assert_eq!(grid.value(5.0, Some(80.0)).unwrap(), 11.0);
        assert_eq!(grid.value(80.0, Some(5.0)).unwrap(), 15.0);
        assert_eq!(grid.value(80.0, Some(80.0)).unwrap(), 41.0);
    }

    #[test]
    fn interpolates_a_pulse_table() {
        let grid = Grid::new(vec![5.0, 10.0, 20.0, 40.0, 80.0], None, vec![vec![12.0, 14.0, 19.0, 27.0, 44.0]]).unwrap();
        let middle = grid.value(30.0, None).unwrap();
        let last = grid.value(70.0, None).unwrap();
        println!("30: {middle}, 70: {last}");
        assert!((middle - 23.0).abs() < 1e-12);
        assert!((last - 39.75).abs() < 1e-12);
        assert_eq!(grid.points().unwrap(), [(30.0, None), (60.0, None)]);
    }

    #[test]
    fn points_sit_between_entries_two_and_three_and_on_the_last_interval() {
        let grid = grid_2d();
        assert_eq!(grid.points().unwrap(), [(30.0, Some(30.0)), (60.0, Some(60.0))]);
        let short = Grid::new(vec![5.0, 10.0, 20.0], Some(vec![5.0, 10.0, 20.0, 40.0]), vec![vec![1.0, 2.0, 3.0, 4.0]; 3]).unwrap();
        assert!(short.points().is_err(), "three entries have no interval between entries 2 and 3");
    }

    #[test]
    fn points_outside_the_grid_fail() {
        let grid = grid_2d();
        for (x, y) in [(4.99, 30.0), (80.01, 30.0), (30.0, 4.99), (30.0, 80.01), (f64::NAN, 30.0)] {
            let error = grid.value(x, Some(y)).unwrap_err().to_string();
            println!("({x}, {y}): {error}");
            assert!(error.contains("outside"), "{error}");
        }
        assert!(grid.value(30.0, None).is_err(), "a 2-D table without a point on index_2");
        let pulse = Grid::new(vec![5.0, 10.0], None, vec![vec![1.0, 2.0]]).unwrap();
        assert!(pulse.value(11.0, None).is_err());
        assert!(pulse.value(6.0, Some(6.0)).is_err());
    }

    #[test]
    fn ragged_and_short_tables_fail() {
        let index = vec![5.0, 10.0, 20.0];
        let good = vec![vec![1.0, 2.0, 3.0]; 3];
        assert!(Grid::new(index.clone(), Some(index.clone()), good.clone()).is_ok());
        let mut ragged = good.clone();
        ragged[1].pop();
        let error = Grid::new(index.clone(), Some(index.clone()), ragged).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("row 2 holds 2 values"), "{error}");
        assert!(Grid::new(index.clone(), Some(index.clone()), good[..2].to_vec()).is_err(), "a row short");
        assert!(Grid::new(vec![], Some(index.clone()), vec![]).is_err(), "an empty index");
        assert!(Grid::new(vec![5.0, 5.0, 20.0], Some(index.clone()), good.clone()).is_err(), "an index that does not rise");
        assert!(Grid::new(index.clone(), None, good).is_err(), "three rows in a 1-D table");
        assert!(Grid::new(index, None, vec![vec![1.0, f64::NAN, 3.0]]).is_err());
    }

    #[test]
    fn the_bound_is_five_percent_or_two_picoseconds() {
        // 5% of 100 ps is 5 ps, with the library above and below
        assert!(agrees(104.99 * PS, 100.0 * PS) && !agrees(105.01 * PS, 100.0 * PS));
        assert!(agrees(95.01 * PS, 100.0 * PS) && !agrees(94.99 * PS, 100.0 * PS));
        // 2 ps is larger than 5% of 20 ps
        assert!(agrees(21.99 * PS, 20.0 * PS) && !agrees(22.01 * PS, 20.0 * PS));
        assert!(agrees(18.01 * PS, 20.0 * PS) && !agrees(17.99 * PS, 20.0 * PS));
        // a negative fresh value takes its magnitude
        assert!(agrees(-104.99 * PS, -100.0 * PS) && !agrees(-105.01 * PS, -100.0 * PS));
        assert!(agrees(-PS, 0.99 * PS) && !agrees(-1.02 * PS, 0.99 * PS));
    }

    fn threshold(at: f64) -> impl FnMut(f64) -> Result<bool> {
        move |offset| Ok(offset >= at)
    }

    #[test]
    fn bisection_closes_on_the_smallest_passing_offset() {
        for at in [-250.0 * PS, -3.3 * PS, 0.0, 17.7 * PS, 299.0 * PS] {
            let mut tried = Vec::new();
            let found = bisect(-300.0 * PS, 300.0 * PS, None, RESOLUTION, TRIAL_LIMIT, |offset| {
                tried.push(offset);
                Ok(offset >= at)
            })
            .unwrap();
            println!("threshold {:.3} ps: {:.4} ps in {} trials", at / PS, found.passing / PS, found.trials);
            assert!(found.failing < at && at <= found.passing && found.passing - found.failing <= RESOLUTION);
            assert_eq!(found.trials, tried.len());
            assert_eq!(tried[0], 0.0, "plain bisection starts halfway");
        }
    }

    #[test]
    fn a_hint_closes_the_bracket_sooner_and_a_wrong_one_still_finds_it() {
        let plain = bisect(-300.0 * PS, 300.0 * PS, None, RESOLUTION, TRIAL_LIMIT, threshold(17.7 * PS)).unwrap();
        let hinted = bisect(-300.0 * PS, 300.0 * PS, Some(17.0 * PS), RESOLUTION, TRIAL_LIMIT, threshold(17.7 * PS)).unwrap();
        let wrong = bisect(-300.0 * PS, 300.0 * PS, Some(34.0 * PS), RESOLUTION, TRIAL_LIMIT, threshold(17.7 * PS)).unwrap();
        println!("plain {} trials, hinted {}, hinted twice too high {}", plain.trials, hinted.trials, wrong.trials);
        assert!(hinted.trials < plain.trials);
        for found in [plain, hinted, wrong] {
            assert!(found.failing < 17.7 * PS && 17.7 * PS <= found.passing && found.passing - found.failing <= RESOLUTION);
        }
    }

    #[test]
    fn a_search_that_passes_at_its_lower_end_fails() {
        let mut tried = Vec::new();
        let error = bisect(-300.0 * PS, 300.0 * PS, None, RESOLUTION, TRIAL_LIMIT, |offset| {
            tried.push(offset);
            Ok(true)
        })
        .unwrap_err()
        .to_string();
        println!("{error}");
        assert!(error.contains("no bracket"), "{error}");
        assert_eq!(*tried.last().unwrap(), -300.0 * PS, "the lower end is tried last");
        // a lower end that fails closes the bracket at its first cut above it
        let found = bisect(-300.0 * PS, 300.0 * PS, None, RESOLUTION, TRIAL_LIMIT, threshold(-299.95 * PS)).unwrap();
        assert_eq!(found.failing, -300.0 * PS);
    }

    #[test]
    fn a_search_stops_at_its_trial_limit() {
        // 12 halvings of 600 ps leave 0.146 ps, so 12 trials close it and 11 do not
        let found = bisect(-300.0 * PS, 300.0 * PS, None, RESOLUTION, 12, threshold(1.0 * PS));
        println!("{found:?}");
        assert!(found.is_ok());
        let error = bisect(-300.0 * PS, 300.0 * PS, None, RESOLUTION, 11, threshold(1.0 * PS)).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("still open after 11 trials"), "{error}");
        assert!(bisect(300.0 * PS, -300.0 * PS, None, RESOLUTION, 40, threshold(0.0)).is_err(), "an upside-down bracket");
        let failing = bisect(-300.0 * PS, 300.0 * PS, None, RESOLUTION, 40, |_| Err(anyhow!("timestep too small")));
        assert_eq!(failing.unwrap_err().to_string(), "timestep too small");
    }

    #[test]
    fn overlapping_edges_of_one_pin_clip() {
        // a rise over 10 ps at 0 and a fall over 10 ps from 4 ps peak at 0.4 of the supply
        let points = pwl(false, &[Ramp { start: 0.0, ramp: 10.0 * PS, rising: true }, Ramp { start: 4.0 * PS, ramp: 10.0 * PS, rising: false }], 1.0);
        println!("{points:?}");
        let expect = [(0.0, 0.0), (4.0 * PS, 0.4), (10.0 * PS, 0.4), (14.0 * PS, 0.0)];
        assert_eq!(points.len(), expect.len());
        for ((time, value), (want_time, want_value)) in points.iter().zip(expect) {
            assert!((time - want_time).abs() < 1e-20 && (value - want_value).abs() < 1e-12, "{points:?}");
        }
        // a zero-width pulse stays flat, with no point twice
        let flat = pwl(false, &[Ramp { start: 5.0 * PS, ramp: 10.0 * PS, rising: true }, Ramp { start: 5.0 * PS, ramp: 10.0 * PS, rising: false }], 0.7);
        assert_eq!(flat.len(), 3);
        assert!(flat.iter().all(|(_, value)| value.abs() < 1e-12));
    }

    #[test]
    fn reads_data_and_refuses_garbled_rows() {
        let vectors = vec!["v(qn)".to_string(), "v(x1.n_10_1)".to_string()];
        let (time, columns) = read_data(" time v(qn) v(x1.n_10_1)\n 0.0e+00 7.0e-01 0.0\n 1.0e-12 6.9e-01 1.0e-03\n", &vectors, "t.data").unwrap();
        assert_eq!(time, [0.0, 1e-12]);
        assert_eq!(columns[0], [0.7, 0.69]);
        assert!(read_data(" time v(qn)\n 0 0\n 1 1\n", &vectors, "t.data").is_err(), "a column missing");
        assert!(read_data(" time v(qn) v(x1.n_10_1)\n 0 0 0\n 1 x 1\n", &vectors, "t.data").is_err());
        assert!(read_data(" time v(qn) v(x1.n_10_1)\n 0 0 0\n 1 1\n", &vectors, "t.data").is_err());
        assert!(read_data(" time v(qn) v(x1.n_10_1)\n 0 0 0\n", &vectors, "t.data").is_err(), "one time point");
        assert!(read_data("", &vectors, "t.data").is_err());
    }

    fn conditions() -> Conditions {
        let thresholds = crate::sim::measure::Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.1,
            slew_upper_rise: 0.9,
            slew_lower_fall: 0.1,
            slew_upper_fall: 0.9,
        };
        Conditions { vdd: 0.7, temperature: 25.0, thresholds, slew_derate: 1.0, time_unit: PS, capacitance_unit: 1e-15, power_unit: 1e-12 }
    }

    #[test]
    fn every_trial_starts_and_ends_where_the_machine_says() {
        let kit = Kit::named("asap7").unwrap();
        let models = kit.corner("TT", "R").unwrap().models;
        for cell in ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"] {
            let trial_cell = TrialCell::new(&kit, cell, "TT", &models).unwrap();
            let latch = matches!(trial_cell.form, Form::Latch { .. });
            for kind in [Kind::Setup, Kind::Hold, Kind::Pulse] {
                for rising in [true, false] {
                    let found = plans(&trial_cell, &conditions(), kind, rising, None, 30.0 * PS, 40.0 * PS);
                    let open_high = trial_cell.form == Form::Latch { open_high: true };
                    if kind == Kind::Pulse && latch && rising != open_high {
                        println!("{cell}: {}", found.as_ref().unwrap_err());
                        assert!(found.is_err(), "{cell}: a latch has no pulse at its closed level");
                        continue;
                    }
                    let found = found.unwrap();
                    assert_eq!(found.len(), if kind == Kind::Pulse { 2 } else { 1 });
                    for plan in &found {
                        let expected = trial_cell.expect(plan).unwrap();
                        println!("{cell}: {} starts after {} lead-in edges, outputs {:?} to {:?}", plan.label, expected.sequence.len(), expected.outputs_start, expected.outputs_end);
                        let moves = expected.outputs_start != expected.outputs_end;
                        assert_eq!(moves, plan.rule != Rule::Excursion, "{cell}: {}", plan.label);
                        assert!(plan.lower < plan.nominal);
                    }
                }
            }
        }
    }

    #[test]
    fn a_pulse_when_picks_its_data_values() {
        let kit = Kit::named("asap7").unwrap();
        let trial_cell = TrialCell::new(&kit, "DFFHQNx1_ASAP7_75t_R", "TT", &kit.corner("TT", "R").unwrap().models).unwrap();
        let labels = |when: &str| plans(&trial_cell, &conditions(), Kind::Pulse, true, Some(when), 30.0 * PS, 30.0 * PS).map(|found| found.iter().map(|plan| plan.label.clone()).collect::<Vec<_>>());
        assert_eq!(labels("D").unwrap(), ["high pulse with D=1 at 30.000 ps"]);
        assert_eq!(labels("!D").unwrap(), ["high pulse with D=0 at 30.000 ps"]);
        for bad in ["(D * !D)", "CLK", "D +"] {
            let error = format!("{:#}", labels(bad).unwrap_err());
            println!("when {bad}: {error}");
        }
        assert!(plans(&trial_cell, &conditions(), Kind::Setup, true, Some("D"), 30.0 * PS, 30.0 * PS).is_err(), "a when on a setup table");
    }

    #[test]
    fn edges_keep_their_offset_between_fifty_percent_points() {
        let kit = Kit::named("asap7").unwrap();
        let bench = Bench { conditions: conditions(), corner: "TT".into(), models: PathBuf::new(), osdi: PathBuf::new(), load: 0.72e-15, lint: Mutex::new(DeckLint::for_kit(&kit).unwrap()) };
        let plan = Plan {
            label: "setup".into(),
            start: 0,
            stored: false,
            intended: true,
            edges: [Edge { input: 1, rising: true, ramp: 10.0 * PS }, Edge { input: 0, rising: false, ramp: 40.0 * PS }],
            rule: Rule::Delay { cause: 1 },
            lower: -350.0 * PS,
            nominal: 350.0 * PS,
        };
        let expected = Expected { sequence: vec![0, 0], outputs_start: vec![false], outputs_end: vec![true] };
        for offset in [-30.0 * PS, 0.0, 12.5 * PS, 350.0 * PS] {
            let at = timing(&bench, &plan, &expected, offset);
            println!("{:.1} ps: {at:?}", offset / PS);
            assert!((at.crossings[1] - at.crossings[0] - offset).abs() < 1e-18);
            assert!((at.crossings[0] - at.starts[0] - 5.0 * PS).abs() < 1e-18 && (at.crossings[1] - at.starts[1] - 20.0 * PS).abs() < 1e-18);
            assert!((at.starts[0].min(at.starts[1]) - at.begin).abs() < 1e-18, "the earlier edge starts when the lead-in has settled");
            assert_eq!(at.lead, [(0, 100.0 * PS), (0, 200.0 * PS)]);
            assert!((at.step - 0.5 * PS).abs() < 1e-18, "a twentieth of the fastest ramp");
        }
    }

    #[test]
    fn reads_the_time_of_a_stop() {
        let log = "doAnalyses: TRAN:  Timestep too small; time = 1.3405e-09, timestep = 6.25e-25: trouble with node \"x1.n_m0_g\"\n";
        assert_eq!(stopped_at(log), Some(1.3405e-9));
        assert_eq!(stopped_at("No. of Data Rows : 3272\n"), None);
        assert_eq!(stopped_at("Timestep too small; time = soon\n"), None);
    }

    #[test]
    fn ngspice_lines_that_fail_a_trial() {
        assert!(refused_line("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 200\n").is_none());
        for bad in ["Error: no such vector v(x1.n9)", "doAnalyses: TRAN:  Timestep too small; time = 1e-10", "warning: singular matrix", "unknown parameter (wx)", "line 12 ignored"] {
            assert_eq!(refused_line(bad), Some(bad));
        }
    }

    const HEAD: &str = "library (t) {\n  delay_model : table_lookup;\n  time_unit : \"1ps\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1,ff);\n  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n  slew_lower_threshold_pct_rise : 10;\n  slew_lower_threshold_pct_fall : 10;\n  slew_upper_threshold_pct_rise : 90;\n  slew_upper_threshold_pct_fall : 90;\n  slew_derate_from_library : 1;\n  nom_process : 1;\n  nom_temperature : 25;\n  nom_voltage : 0.7;\n  default_max_transition : 320;\n  operating_conditions (c) {\n    process : 1;\n    temperature : 25;\n    voltage : 0.7;\n  }\n  default_operating_conditions : c;\n";

    fn library(timing: &str) -> String {
        format!("{HEAD}  cell (DFFx1) {{\n    ff (IQ,IQN) {{ clocked_on : \"CLK\"; next_state : \"D\"; }}\n    pin (CLK) {{ direction : input; clock : true; }}\n    pin (D) {{\n      direction : input;\n{timing}    }}\n  }}\n}}\n")
    }

    const SETUP: &str = "      timing () {\n        related_pin : \"CLK\";\n        timing_type : setup_rising;\n        rise_constraint (c) {\n          index_1 (\"5, 10\");\n          index_2 (\"5, 10, 20\");\n          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n      }\n";

    #[test]
    fn reads_a_constraint_table_in_seconds() {
        let found = read_text(&library(SETUP), "t.lib").unwrap();
        let table = &found.cells[0].tables[0];
        println!("{}: {:?}", table.name(), table.grid);
        assert_eq!(table.name(), "D setup_rising rise_constraint");
        assert_eq!((table.kind, table.rising, table.related.as_str()), (Kind::Setup, true, "CLK"));
        assert!((table.grid.values[1][2] - 6.0 * PS).abs() < 1e-24);
        assert!((table.grid.index_2.as_ref().unwrap()[2] - 20.0 * PS).abs() < 1e-24);
        assert!(found.cells[0].storing);
    }

    #[test]
    fn garbled_constraint_groups_fail() {
        for (bad, says) in [
            (SETUP.replace("        related_pin : \"CLK\";\n", ""), "no related_pin"),
            (SETUP.replace("\"4, 5, 6\"", "\"4, x, 6\""), "not a number"),
            (SETUP.replace("\"4, 5, 6\"", "\"4, 5\""), "row 2 holds 2 values"),
            (SETUP.replace("          index_2 (\"5, 10, 20\");\n", ""), "no index_2"),
            (SETUP.replace("          index_1 (\"5, 10\");\n", ""), "no index_1"),
            (SETUP.replace("          values (\"1, 2, 3\", \"4, 5, 6\");\n", ""), "no values"),
            (SETUP.replace("setup_rising", "recovery_rising"), "no trial"),
            (SETUP.replace("rise_constraint (c) {\n          index_1 (\"5, 10\");\n          index_2 (\"5, 10, 20\");\n          values (\"1, 2, 3\", \"4, 5, 6\");\n        }\n", ""), "no rise_constraint or fall_constraint"),
            (format!("{SETUP}{SETUP}"), "a second setup_rising"),
        ] {
            let error = format!("{:#}", read_text(&library(&bad), "t.lib").unwrap_err());
            println!("{says}: {error}");
            assert!(error.contains(says), "{error}");
        }
        let pulse = "      timing () {\n        related_pin : \"CLK\";\n        timing_type : min_pulse_width;\n        rise_constraint (c) {\n          index_1 (\"5, 10\");\n          index_2 (\"5, 10\");\n          values (\"1, 2\", \"3, 4\");\n        }\n      }\n";
        let error = format!("{:#}", read_text(&library(pulse), "t.lib").unwrap_err());
        assert!(error.contains("has an index_2"), "{error}");
    }

    #[test]
    fn a_library_without_constraints_fails() {
        let error = format!("{:#}", read_text(&library(""), "t.lib").unwrap_err());
        println!("{error}");
        assert!(error.contains("holds no setup, hold or pulse width table"), "{error}");
        assert!(read_text("library (t) {\n", "t.lib").is_err());
        assert!(read_text(&library(SETUP).replace("  time_unit : \"1ps\";\n", ""), "t.lib").is_err(), "no time unit");
    }

    #[test]
    fn the_worst_point_is_the_one_nearest_its_bound_in_either_order() {
        let point = |library: f64, fresh: f64| PointResult { cell: "c".into(), table: format!("{library}"), point: (30.0 * PS, Some(30.0 * PS)), library: library * PS, fresh: Some(fresh * PS), searches: Vec::new(), failure: None };
        let near = point(21.5, 20.0);
        let far = point(101.0, 100.0);
        for points in [vec![near.clone(), far.clone()], vec![far.clone(), near.clone()]] {
            let outcome = Outcome { library: "l".into(), corner: "TT".into(), points, bare: Vec::new(), wall: 0.0 };
            assert_eq!(outcome.worst().unwrap().table, near.table);
            assert!(outcome.passed());
        }
        let mut broken = far.clone();
        broken.failure = Some("no bracket".into());
        broken.fresh = None;
        let outcome = Outcome { library: "l".into(), corner: "TT".into(), points: vec![near.clone(), broken.clone()], bare: Vec::new(), wall: 0.0 };
        assert_eq!(outcome.worst().unwrap().table, broken.table, "a search that did not finish is worse than any error");
        assert_eq!(outcome.failed(), 1);
        let empty = Outcome { library: "l".into(), corner: "TT".into(), points: Vec::new(), bare: Vec::new(), wall: 0.0 };
        assert!(!empty.passed(), "no point is no pass");
        let bare = Outcome { library: "l".into(), corner: "TT".into(), points: vec![near], bare: vec!["DHLx1".into()], wall: 0.0 };
        assert!(!bare.passed());
    }
}
