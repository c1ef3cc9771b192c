// Timed path: OpenSTA against a transistor-level run

use crate::char::Conditions;
use crate::discover::Discovery;
use crate::kit::Kit;
use crate::pending::Row;
use crate::sim::deck;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// The path delay of OpenSTA may stand this share from ngspice's, on either edge.
pub const BOUND: f64 = 0.10;
/// Input slew and end load of the chain, both points of the kit's grid.
pub const SLEW_PS: f64 = 20.0;
pub const LOAD_FF: f64 = 2.88;
/// End load of the full adder's paths, and the INVx1 inputs on its heavily loaded output.
pub const ADDER_LOAD_FF: f64 = 1.0;
pub const FANOUT: usize = 16;
const WINDOW: f64 = 1e-9;
const LEAD: f64 = 5e-12;
const STEP: f64 = 1e-12;

const DECK: &str = include_str!("../../decks/path.sp");
const SCRIPT: &str = "sta/path.tcl";

/// One cell of the chain: the pin the previous stage drives, the pin that drives the next, and the
/// side pins tied to a rail.
pub struct Stage {
    pub instance: &'static str,
    pub cell: &'static str,
    pub input: &'static str,
    pub output: &'static str,
    pub ties: &'static [(&'static str, bool)],
}

/// The chain, input `in` to output `out`; stage k drives net `n<k+1>`.
pub const CHAIN: [Stage; 6] = [
    Stage { instance: "u1", cell: "BUFx8", input: "A", output: "Y", ties: &[] },
    Stage { instance: "u2", cell: "NAND2xp5", input: "A", output: "Y", ties: &[("B", true)] },
    Stage { instance: "u3", cell: "AOI211xp5", input: "A1", output: "Y", ties: &[("A2", true), ("B", false), ("C", false)] },
    Stage { instance: "u4", cell: "XNOR2xp5", input: "A", output: "Y", ties: &[("B", true)] },
    Stage { instance: "u5", cell: "MAJx2", input: "A", output: "Y", ties: &[("B", true), ("C", false)] },
    Stage { instance: "u6", cell: "INVx1", input: "A", output: "Y", ties: &[] },
];

/// What a cell pin is wired to.
#[derive(Debug, Clone, PartialEq)]
pub enum Wire {
    Net(String),
    Tie(bool),
}

/// One cell instance, by the cell's base name, with every signal pin wired.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: Vec<(String, Wire)>,
}

impl Instance {
    fn new(name: &str, cell: &str, pins: &[(&str, Wire)]) -> Instance {
        Instance { name: name.to_string(), cell: cell.to_string(), pins: pins.iter().map(|(pin, wire)| (pin.to_string(), wire.clone())).collect() }
    }

    fn wire(&self, pin: &str) -> Option<&Wire> {
        self.pins.iter().find(|(name, _)| name == pin).map(|(_, wire)| wire)
    }
}

fn net(name: &str) -> Wire {
    Wire::Net(name.to_string())
}

/// A timed circuit: one input port driven by the slew, one output port on the end load, instances
/// listed so that each is driven only by the input or by instances above it, and the output pins
/// along the timed path, the last of them driving the output port.
#[derive(Debug, Clone, PartialEq)]
pub struct Circuit {
    pub module: String,
    pub input: String,
    pub output: String,
    pub load: f64,
    pub instances: Vec<Instance>,
    pub timed: Vec<(String, String)>,
}

impl Circuit {
    /// The net on `pin` of `instance`.
    pub fn net_of(&self, instance: &str, pin: &str) -> Result<String> {
        let found = self.instances.iter().find(|found| found.name == instance).ok_or_else(|| anyhow!("{} has no instance {instance}", self.module))?;
        match found.wire(pin) {
            Some(Wire::Net(name)) => Ok(name.clone()),
            _ => bail!("{instance}/{pin} of {} is on no net", self.module),
        }
    }

    /// Every net in the order first named, the ports included.
    fn nets(&self) -> Vec<String> {
        let mut names = vec![self.input.clone(), self.output.clone()];
        for instance in &self.instances {
            for (_, wire) in &instance.pins {
                if let Wire::Net(name) = wire {
                    if !names.contains(name) {
                        names.push(name.clone());
                    }
                }
            }
        }
        names
    }

    /// The circuit as a structural Verilog netlist of cells with `suffix` (`_ASAP7_75t_R`).
    pub fn verilog(&self, suffix: &str) -> String {
        let mut text = format!("// ibra timed path, written by ibra check path\nmodule {} ({}, {});\n", self.module, self.input, self.output);
        let _ = writeln!(text, "  input {};\n  output {};", self.input, self.output);
        let wires: Vec<String> = self.nets().into_iter().skip(2).collect();
        if !wires.is_empty() {
            let _ = writeln!(text, "  wire {};", wires.join(", "));
        }
        for instance in &self.instances {
            let pins: Vec<String> = instance
                .pins
                .iter()
                .map(|(pin, wire)| match wire {
                    Wire::Net(name) => format!(".{pin}({name})"),
                    Wire::Tie(high) => format!(".{pin}(1'b{})", *high as u8),
                })
                .collect();
            let _ = writeln!(text, "  {}{suffix} {} ({});", instance.cell, instance.name, pins.join(", "));
        }
        text.push_str("endmodule\n");
        text
    }
}

fn chain_net(stage: usize) -> String {
    match stage {
        0 => "in".to_string(),
        k if k == CHAIN.len() => "out".to_string(),
        k => format!("n{k}"),
    }
}

/// The chain as a circuit.
pub fn chain() -> Circuit {
    let mut instances = Vec::new();
    for (k, stage) in CHAIN.iter().enumerate() {
        let mut pins = vec![(stage.input, Wire::Net(chain_net(k)))];
        pins.extend(stage.ties.iter().map(|(pin, high)| (*pin, Wire::Tie(*high))));
        pins.push((stage.output, Wire::Net(chain_net(k + 1))));
        instances.push(Instance::new(stage.instance, stage.cell, &pins));
    }
    let timed = CHAIN.iter().map(|stage| (stage.instance.to_string(), stage.output.to_string())).collect();
    Circuit { module: "chain".to_string(), input: "in".to_string(), output: "out".to_string(), load: LOAD_FF, instances, timed }
}

/// A path through FAx1 from CI to SN at A=1 B=0, where CI flips CON as well as SN.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Case {
    /// SN drives 16 INVx1 inputs and CON one, as in a ripple-carry adder.
    LightCon,
    /// CON drives 16 INVx1 inputs and SN one.
    HeavyCon,
}

pub const CASES: [Case; 2] = [Case::LightCon, Case::HeavyCon];

impl Case {
    pub fn name(self) -> &'static str {
        match self {
            Case::LightCon => "light_con",
            Case::HeavyCon => "heavy_con",
        }
    }

    pub fn title(self) -> &'static str {
        match self {
            Case::LightCon => "light CON",
            Case::HeavyCon => "heavy CON",
        }
    }

    /// INVx1 inputs on SN and on CON.
    pub fn fanout(self) -> (usize, usize) {
        match self {
            Case::LightCon => (FANOUT, 1),
            Case::HeavyCon => (1, FANOUT),
        }
    }

    /// The case as a circuit: `u1` is the adder, `s1` to `sK` the inverters on SN (`s1` drives the
    /// output port) and `c1` to `cK` those on CON, each other inverter's output left open.
    pub fn circuit(self) -> Circuit {
        let (on_sn, on_con) = self.fanout();
        let mut instances = vec![Instance::new("u1", "FAx1", &[("A", Wire::Tie(true)), ("B", Wire::Tie(false)), ("CI", net("ci")), ("CON", net("con")), ("SN", net("sn"))])];
        for k in 1..=on_sn {
            let output = if k == 1 { "out".to_string() } else { format!("sy{k}") };
            instances.push(Instance::new(&format!("s{k}"), "INVx1", &[("A", net("sn")), ("Y", Wire::Net(output))]));
        }
        for k in 1..=on_con {
            instances.push(Instance::new(&format!("c{k}"), "INVx1", &[("A", net("con")), ("Y", Wire::Net(format!("cy{k}")))]));
        }
        let timed = vec![("u1".to_string(), "SN".to_string()), ("s1".to_string(), "Y".to_string())];
        Circuit { module: self.name().to_string(), input: "ci".to_string(), output: "out".to_string(), load: ADDER_LOAD_FF, instances, timed }
    }
}

/// Arrival times at each timed pin, in seconds, for the input rising and falling.
#[derive(Debug, Clone, PartialEq)]
pub struct Arrivals {
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

impl Arrivals {
    /// The arrival at the path's end, rising input first.
    pub fn end(&self) -> (f64, f64) {
        (*self.rise.last().unwrap_or(&f64::NAN), *self.fall.last().unwrap_or(&f64::NAN))
    }

    /// Whether these arrivals at the path's end stand within the bound of ngspice's on both edges.
    pub fn ends_agree(&self, spice: &Arrivals) -> bool {
        let (ours, theirs) = (self.end(), spice.end());
        agrees(ours.0, theirs.0) && agrees(ours.1, theirs.1)
    }
}

/// Reads the arrival time at each of `pins` (`u1/SN`) from two `report_checks -format full` paths,
/// the input rising first. A report without both paths or without a pin fails.
pub fn read_sta(report: &str, pins: &[String]) -> Result<Arrivals> {
    let mut paths: Vec<BTreeMap<String, f64>> = Vec::new();
    let mut inside = false;
    for line in report.lines() {
        if line.trim_start().starts_with("Startpoint:") {
            paths.push(BTreeMap::new());
            inside = true;
            continue;
        }
        if line.contains("data arrival time") {
            inside = false;
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(edge) = words.iter().position(|word| *word == "^" || *word == "v") else { continue };
        if !inside || edge == 0 || edge + 1 >= words.len() {
            continue;
        }
        let (Some(path), Ok(time)) = (paths.last_mut(), words[edge - 1].parse::<f64>()) else { continue };
        path.insert(words[edge + 1].to_string(), time * 1e-12);
    }
    if paths.len() != 2 {
        bail!("OpenSTA reported {} paths, not the rising and the falling one", paths.len());
    }
    let mut edges = Vec::new();
    for path in &paths {
        let mut times = Vec::new();
        for pin in pins {
            times.push(*path.get(pin).ok_or_else(|| anyhow!("OpenSTA's path has no pin {pin}"))?);
        }
        edges.push(times);
    }
    Ok(Arrivals { rise: edges[0].clone(), fall: edges[1].clone() })
}

/// The total capacitance on a net as OpenSTA's `report_net` gives it, lowest and highest, in fF.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Load {
    pub low: f64,
    pub high: f64,
}

impl std::fmt::Display for Load {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        if (self.high - self.low).abs() < 0.005 {
            write!(formatter, "{:.2}", self.high)
        } else {
            write!(formatter, "{:.2} to {:.2}", self.low, self.high)
        }
    }
}

/// Reads the total capacitance of every net that `report_net` printed; a garbled figure fails.
pub fn read_loads(report: &str) -> Result<BTreeMap<String, Load>> {
    let mut loads = BTreeMap::new();
    let mut current: Option<String> = None;
    for line in report.lines() {
        if let Some(name) = line.strip_prefix("Net ") {
            current = Some(name.trim().to_string());
            continue;
        }
        let Some(figure) = line.trim().strip_prefix("Total capacitance:") else { continue };
        let name = current.take().ok_or_else(|| anyhow!("OpenSTA gave a total capacitance outside a net: {}", line.trim()))?;
        let figure = figure.trim();
        let (low, high) = figure.split_once('-').unwrap_or((figure, figure));
        let parse = |text: &str| text.trim().parse::<f64>().ok().filter(|value| value.is_finite() && *value >= 0.0);
        match (parse(low), parse(high)) {
            (Some(low), Some(high)) if low <= high => loads.insert(name, Load { low, high }),
            _ => bail!("net {name}: total capacitance `{figure}` is not a number or a range"),
        };
    }
    Ok(loads)
}

/// Whether OpenSTA's path delay stands within the bound of ngspice's.
pub fn agrees(sta: f64, spice: f64) -> bool {
    spice > 0.0 && sta.is_finite() && (sta - spice).abs() <= BOUND * spice
}

/// Reads `name = value` results of ngspice's `.meas` statements.
pub fn read_measures(log: &str) -> Result<BTreeMap<String, f64>> {
    let mut values = BTreeMap::new();
    for line in log.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim().to_lowercase();
        if name.contains(' ') || name.is_empty() {
            continue;
        }
        if let Some(value) = rest.split_whitespace().next().and_then(|word| word.parse::<f64>().ok()) {
            values.insert(name, value);
        }
    }
    Ok(values)
}

/// The figures of one run of the chain.
#[derive(Debug, Clone, PartialEq)]
pub struct PathResult {
    pub library: Arrivals,
    pub kit: Arrivals,
    pub spice: Arrivals,
}

impl PathResult {
    pub fn passed(&self) -> bool {
        self.library.ends_agree(&self.spice)
    }
}

/// Where the FAx1 model of a flavour came from.
#[derive(Debug, Clone, PartialEq)]
pub enum Source {
    /// The written library holds it, so its paths are an accuracy gate.
    Library,
    /// It was left out of the library and written to `file`, and the pending list names it by `row`.
    Withheld { file: PathBuf, row: String },
}

/// One path through FAx1 in one flavour.
#[derive(Debug, Clone, PartialEq)]
pub struct CaseResult {
    pub case: Case,
    pub flavour: String,
    pub source: Source,
    pub sta: Arrivals,
    pub spice: Arrivals,
    pub sn_load: Load,
    pub con_load: Load,
}

impl CaseResult {
    pub fn agrees(&self) -> bool {
        self.sta.ends_agree(&self.spice)
    }

    /// Whether a miss fails the check.
    pub fn gated(&self) -> bool {
        self.source == Source::Library
    }
}

/// Everything one corner's check measured.
#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub corner: String,
    pub chain: Option<PathResult>,
    pub cases: Vec<CaseResult>,
    pub spice_runs: usize,
    pub spice_seconds: f64,
}

impl Outcome {
    /// Paths that fail the check: the chain's miss, and each miss of a model in the library.
    pub fn failed(&self) -> usize {
        self.chain.iter().filter(|chain| !chain.passed()).count() + self.cases.iter().filter(|case| case.gated() && !case.agrees()).count()
    }

    pub fn passed(&self) -> bool {
        self.failed() == 0
    }
}

/// What to check: the written library, its corner, the work folder, the folder of withheld models
/// and the pending list that may name them.
pub struct Options<'a> {
    pub library: &'a Path,
    pub corner: &'a str,
    pub work: &'a Path,
    pub withheld: &'a Path,
    pub pending: Option<&'a Path>,
}

/// The FAx1 model of one flavour: the library's when it holds one, else a withheld one that a row of
/// `rows` names by `key`. A model found nowhere, or withheld and named by no row, fails.
pub fn model_source(cell: &str, in_library: bool, withheld: Option<&Path>, rows: Option<&[Row]>, key: &str) -> Result<Source> {
    if in_library {
        return Ok(Source::Library);
    }
    let Some(file) = withheld else {
        bail!("{cell} is neither in the library nor withheld, so its paths cannot be timed");
    };
    let Some(rows) = rows else {
        bail!("{cell} is withheld ({}) and no pending list was given to name it", file.display());
    };
    match rows.iter().find(|row| crate::pending::covers(row, key)) {
        Some(row) => Ok(Source::Withheld { file: file.to_path_buf(), row: row.key.clone() }),
        None => bail!("{cell} is withheld ({}) but the pending list has no row {key}", file.display()),
    }
}

/// The cells of a Liberty file and its nominal voltage and temperature; a garbled file is bad input.
#[derive(Debug, Clone, PartialEq)]
pub struct Contents {
    pub cells: BTreeSet<String>,
    pub nominal: (f64, f64),
}

pub fn read_contents(path: &Path) -> Result<Contents> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| crate::input_error(format!("reading {file}: {error}")))?;
    let group = crate::liberty::syntax::parse(&text, &file)?;
    let nominal = |name: &str| -> Result<f64> {
        let attribute = group.attribute(name).ok_or_else(|| crate::input_error(format!("{file} gives no {name}")))?;
        attribute.value.parse::<f64>().map_err(|_| crate::input_error(format!("{file}: {name} `{}` is not a number", attribute.value)))
    };
    let cells = group.subgroups("cell").filter_map(|cell| cell.args.first().cloned()).collect();
    Ok(Contents { cells, nominal: (nominal("nom_voltage")?, nominal("nom_temperature")?) })
}

/// The flavours whose adder paths run, each with its FAx1 model. A flavour runs when the library
/// holds its FAx1 or INVx1 or the withheld folder holds its FAx1, and it then needs both.
fn plan(kit: &Kit, library: &Contents, options: &Options, rows: Option<&[Row]>) -> Result<Vec<(String, Source)>> {
    let cells = &library.cells;
    let corner = options.corner.to_lowercase();
    let mut flavours = Vec::new();
    for flavour in kit.flavours.keys() {
        let adder = kit.full_name("FAx1", flavour)?;
        let inverter = kit.full_name("INVx1", flavour)?;
        let file = options.withheld.join(format!("{adder}.lib"));
        let withheld = file.is_file().then_some(file.as_path());
        if !cells.contains(&adder) && !cells.contains(&inverter) && withheld.is_none() {
            continue;
        }
        if !cells.contains(&inverter) {
            bail!("{} holds no {inverter}, which the paths through {adder} need", options.library.display());
        }
        let key = format!("{}:liberty:{adder}/{corner}/present", kit.name);
        let source = model_source(&adder, cells.contains(&adder), withheld, rows, &key)?;
        if let Source::Withheld { file, .. } = &source {
            let held = read_contents(file)?;
            if !held.cells.contains(&adder) {
                return Err(crate::input_error(format!("withheld model {} holds no cell {adder}", file.display())));
            }
            // A withheld folder of another corner would time the wrong model without a word.
            if held.nominal != library.nominal {
                return Err(crate::input_error(format!(
                    "withheld model {} is at {} V and {} C, the library at {} V and {} C",
                    file.display(),
                    held.nominal.0,
                    held.nominal.1,
                    library.nominal.0,
                    library.nominal.1
                )));
            }
        }
        flavours.push((flavour.clone(), source));
    }
    if flavours.is_empty() {
        bail!("{} holds FAx1 and INVx1 in no flavour and {} withholds no FAx1, so no path through FAx1 can run", options.library.display(), options.withheld.display());
    }
    Ok(flavours)
}

/// Runs `sta` on `circuit` in `work` with `libraries`, and reads the path and the loads on `nets`.
fn time(circuit: &Circuit, suffix: &str, libraries: &[PathBuf], nets: &[&str], work: &Path, tag: &str) -> Result<(Arrivals, BTreeMap<String, Load>)> {
    let netlist = work.join(format!("{}.v", circuit.module));
    std::fs::write(&netlist, circuit.verilog(suffix))?;
    let list: Vec<String> = libraries.iter().map(|path| path.display().to_string()).collect();
    let output = std::process::Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(crate::kit::project_root().join(SCRIPT))
        .env("PATH_LIBERTY", list.join(" "))
        .env("PATH_NETLIST", &netlist)
        .env("PATH_MODULE", &circuit.module)
        .env("PATH_INPUT", &circuit.input)
        .env("PATH_OUTPUT", &circuit.output)
        .env("PATH_SLEW", SLEW_PS.to_string())
        .env("PATH_LOAD", circuit.load.to_string())
        .env("PATH_NETS", nets.join(" "))
        .current_dir(work)
        .output()
        .context("running sta")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log = work.join(format!("sta_{tag}.log"));
    std::fs::write(&log, &text)?;
    if !output.status.success() || text.lines().any(|line| line.starts_with("Error")) {
        bail!("OpenSTA failed on the {tag} Liberty (log {})", log.display());
    }
    let pins: Vec<String> = circuit.timed.iter().map(|(instance, pin)| format!("{instance}/{pin}")).collect();
    let arrivals = read_sta(&text, &pins).with_context(|| format!("OpenSTA's report on the {tag} Liberty (log {})", log.display()))?;
    let loads = read_loads(&text).with_context(|| format!("OpenSTA's net report (log {})", log.display()))?;
    for name in nets {
        if !loads.contains_key(*name) {
            bail!("OpenSTA reported no load on net {name} (log {})", log.display());
        }
    }
    Ok((arrivals, loads))
}

/// Arrivals at the timed pins of `circuit` in ngspice on the kit's netlists of `flavour` at `corner`,
/// from the input's 50% point, and the seconds ngspice took.
pub fn simulate(kit: &Kit, circuit: &Circuit, flavour: &str, corner: &str, work: &Path) -> Result<(Arrivals, f64)> {
    let suffix = kit.full_name("", flavour)?;
    let target = kit.corner(corner, flavour)?;
    let shipped = crate::liberty::header::read_shipped(&target.liberty)?;
    let conditions = Conditions::from_header(&shipped.header)?;
    std::fs::create_dir_all(work)?;

    // discover each cell once
    let mut cells: BTreeMap<String, Discovery> = BTreeMap::new();
    let mut netlists = String::new();
    for instance in &circuit.instances {
        let cell = format!("{}{suffix}", instance.cell);
        if let std::collections::btree_map::Entry::Vacant(entry) = cells.entry(cell) {
            let discovery = crate::discover::discover(kit, entry.key(), None)?;
            netlists.push_str(&crate::spice::flatten::write_for_ngspice(&discovery.netlist, entry.key())?);
            entry.insert(discovery);
        }
    }

    // seed every net from the switch level with the input low
    let mut levels: BTreeMap<String, bool> = BTreeMap::from([(circuit.input.clone(), false)]);
    let mut nodeset = Vec::new();
    let mut instances = String::new();
    for instance in &circuit.instances {
        let cell = format!("{}{suffix}", instance.cell);
        let discovery = &cells[&cell];
        let mut vector = 0u64;
        for (bit, input) in discovery.table.inputs.iter().enumerate() {
            let high = match instance.wire(input) {
                Some(Wire::Tie(high)) => *high,
                Some(Wire::Net(name)) => *levels.get(name).ok_or_else(|| anyhow!("{}/{input} is on net {name}, which nothing above it drives", instance.name))?,
                None => bail!("{cell} input {input} of {} is neither driven nor tied", instance.name),
            };
            vector |= (high as u64) << bit;
        }
        let settled = crate::switch::eval::evaluate(&discovery.circuit, vector)?;
        let seeds = crate::char::seeds(&discovery.circuit, &settled, conditions.vdd)?;
        for (index, name) in discovery.flat.nets.iter().enumerate() {
            if !discovery.flat.port_nets.contains(&index) && !name.contains('/') && name != "0" {
                nodeset.push(format!("v(x{}.{name})={}", instance.name, seeds[discovery.merge_map[index]]));
            }
        }
        for (pin, wire) in &instance.pins {
            let (Ok(column), Wire::Net(name)) = (discovery.table.output_index(pin), wire) else { continue };
            let value = discovery.table.rows[vector as usize][column];
            if !value.is_clean() {
                bail!("{cell} output {pin} of {} is {} in the path's starting state", instance.name, value.symbol());
            }
            let high = value == crate::switch::Level::One;
            levels.insert(name.clone(), high);
            nodeset.push(format!("v({name})={}", if high { conditions.vdd } else { 0.0 }));
        }
        let nodes: Vec<String> = discovery
            .flat
            .ports
            .iter()
            .map(|port| {
                if kit.is_ground(port) {
                    Ok("0".to_string())
                } else if kit.is_power(port) {
                    Ok("vdd".to_string())
                } else {
                    match instance.wire(port) {
                        Some(Wire::Net(name)) => Ok(name.clone()),
                        Some(Wire::Tie(true)) => Ok("vdd".to_string()),
                        Some(Wire::Tie(false)) => Ok("0".to_string()),
                        None => Err(anyhow!("{cell} pin {port} of {} is neither driven, tied nor loaded", instance.name)),
                    }
                }
            })
            .collect::<Result<_>>()?;
        let _ = writeln!(instances, "x{} {} {cell}", instance.name, nodes.join(" "));
    }

    // measure every timed net from the input's 50% point
    let ramp = conditions.ramp(SLEW_PS * 1e-12);
    let stop = LEAD + 2.0 * ramp + 2.0 * WINDOW;
    let half = 0.5 * conditions.vdd;
    let input = &circuit.input;
    let mut measures = vec![format!(".meas tran start_rise when v({input})={half} rise=1"), format!(".meas tran start_fall when v({input})={half} fall=1")];
    let mut nets = Vec::new();
    for (instance, pin) in &circuit.timed {
        let name = circuit.net_of(instance, pin)?;
        measures.push(format!(".meas tran {name}_rise when v({name})={half} cross=1"));
        measures.push(format!(".meas tran {name}_fall when v({name})={half} cross=2"));
        nets.push(name);
    }
    let mut cell_names: Vec<&str> = Vec::new();
    for instance in &circuit.instances {
        if !cell_names.contains(&instance.cell.as_str()) {
            cell_names.push(&instance.cell);
        }
    }
    let deck_text = deck::fill(
        DECK,
        &[
            ("cells", format!("{} ({})", circuit.module, cell_names.join(" "))),
            ("flavour", flavour.to_string()),
            ("corner", corner.to_uppercase()),
            ("models", target.models.display().to_string()),
            ("netlists", netlists),
            ("dc_iterations", crate::char::DC_ITERATIONS.to_string()),
            ("step_iterations", crate::char::STEP_ITERATIONS.to_string()),
            ("temperature", conditions.temperature.to_string()),
            ("vdd", conditions.vdd.to_string()),
            ("input", input.clone()),
            ("pulse", crate::char::toggled_pulse(conditions.vdd, LEAD, ramp, WINDOW)),
            ("instances", instances),
            ("output", circuit.output.clone()),
            ("load", format!("{:e}", circuit.load * 1e-15)),
            ("step", format!("{STEP:e}")),
            ("stop", format!("{stop:e}")),
            ("measures", measures.join("\n")),
            ("nodeset", format!(".nodeset {}", nodeset.join(" "))),
        ],
    )?;
    crate::lint::DeckLint::for_kit(kit)?.check(&deck_text)?;
    let name = format!("{}.sp", circuit.module);
    std::fs::write(work.join(&name), &deck_text)?;
    std::fs::write(work.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", kit.osdi()?.display()))?;
    let started = std::time::Instant::now();
    let output = std::process::Command::new("ngspice").args(["-b", &name]).current_dir(work).output().context("running ngspice -b")?;
    let seconds = started.elapsed().as_secs_f64();
    let log_path = work.join(format!("{}.log", circuit.module));
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(&log_path, &log)?;
    let lower = log.to_lowercase();
    if !output.status.success() || ["gmin stepping", "source stepping", "transient op", "timestep too small", "error"].iter().any(|word| lower.contains(word)) {
        bail!("ngspice failed on {} (log {})", circuit.module, log_path.display());
    }
    let values = read_measures(&log)?;
    let value = |name: &str| values.get(name).copied().ok_or_else(|| anyhow!("ngspice measured no {name} (log {})", log_path.display()));
    let (rise_start, fall_start) = (value("start_rise")?, value("start_fall")?);
    let mut arrivals = Arrivals { rise: Vec::new(), fall: Vec::new() };
    for name in &nets {
        arrivals.rise.push(value(&format!("{name}_rise"))? - rise_start);
        arrivals.fall.push(value(&format!("{name}_fall"))? - fall_start);
    }
    Ok((arrivals, seconds))
}

/// Times the chain (at TT only, in flavour R) and both adder paths in every flavour of the library
/// with OpenSTA, and runs each in ngspice with the kit's netlists.
pub fn run(kit: &Kit, options: &Options) -> Result<Outcome> {
    let corner = options.corner.to_uppercase();
    let flavour = "R";
    kit.corner(&corner, flavour).map_err(|error| crate::input_error(format!("{error:#}")))?;

    // read every input before the work folder is made, so that bad input leaves nothing
    let library = &std::fs::canonicalize(options.library).map_err(|error| crate::input_error(format!("library {}: {error}", options.library.display())))?;
    let contents = read_contents(library)?;
    let rows = match options.pending {
        Some(path) => Some(crate::pending::read(path).map_err(|error| crate::input_error(format!("{error:#}")))?),
        None => None,
    };
    let target = kit.corner(&corner, flavour)?;
    let conditions = Conditions::from_header(&crate::liberty::header::read_shipped(&target.liberty)?.header)?;
    let (voltage, temperature) = contents.nominal;
    if (voltage - conditions.vdd).abs() > 1e-9 || (temperature - conditions.temperature).abs() > 1e-9 {
        return Err(crate::input_error(format!(
            "{} is at {voltage} V and {temperature} C, not at {corner}'s {} V and {} C",
            options.library.display(),
            conditions.vdd,
            conditions.temperature
        )));
    }
    if corner == "TT" {
        for stage in &CHAIN {
            let cell = kit.full_name(stage.cell, flavour)?;
            if !contents.cells.contains(&cell) {
                bail!("{} holds no {cell}, which the chain needs", options.library.display());
            }
        }
    }
    let flavours = plan(kit, &contents, options, rows.as_deref())?;
    std::fs::create_dir_all(options.work)?;
    let work = &std::fs::canonicalize(options.work)?;
    let mut spice_runs = 0;
    let mut spice_seconds = 0.0;

    // the chain, on the written library and the kit's
    let chain_result = if corner == "TT" {
        let folder = work.join("chain");
        std::fs::create_dir_all(&folder)?;
        let circuit = chain();
        let suffix = kit.full_name("", flavour)?;
        let (ours, _) = time(&circuit, &suffix, &[library.to_path_buf()], &[], &folder, "written")?;
        let (theirs, _) = time(&circuit, &suffix, &target.liberty, &[], &folder, "kit")?;
        let (spice, seconds) = simulate(kit, &circuit, flavour, &corner, &folder)?;
        spice_runs += 1;
        spice_seconds += seconds;
        eprintln!("check path {corner}: chain in {flavour}, ngspice {seconds:.1} s");
        Some(PathResult { library: ours, kit: theirs, spice })
    } else {
        None
    };

    // both adder paths in every flavour
    let mut cases = Vec::new();
    for (flavour, source) in &flavours {
        let suffix = kit.full_name("", flavour)?;
        let mut libraries = vec![library.to_path_buf()];
        if let Source::Withheld { file, .. } = source {
            libraries.push(std::fs::canonicalize(file)?);
        }
        for case in CASES {
            let folder = work.join(format!("{}_{}", case.name(), flavour.to_lowercase()));
            std::fs::create_dir_all(&folder)?;
            let circuit = case.circuit();
            let tag = if *source == Source::Library { "written" } else { "withheld" };
            let (sta, loads) = time(&circuit, &suffix, &libraries, &["sn", "con"], &folder, tag)?;
            let (spice, seconds) = simulate(kit, &circuit, flavour, &corner, &folder)?;
            spice_runs += 1;
            spice_seconds += seconds;
            eprintln!("check path {corner}: {} in {flavour}, ngspice {seconds:.1} s", case.title());
            cases.push(CaseResult { case, flavour: flavour.clone(), source: source.clone(), sta, spice, sn_load: loads["sn"], con_load: loads["con"] });
        }
    }
    Ok(Outcome { corner, chain: chain_result, cases, spice_runs, spice_seconds })
}

fn error(sta: f64, spice: f64) -> String {
    format!("{:+.1}%", 100.0 * (sta - spice) / spice)
}

/// The report of one corner: the chain per stage at TT, and every adder path with its loads.
pub fn report(outcome: &Outcome, run: &str) -> String {
    let corner = &outcome.corner;
    let mut text = format!("# Timed paths at {corner}\n\n");
    let _ = writeln!(
        text,
        "OpenSTA times each path on the written library, and ngspice runs the same structural netlist with the kit's transistor netlists, every net seeded from the switch level. Each path is driven by a {SLEW_PS} ps slew, with side pins tied to a rail so that every stage switches. The path delay of OpenSTA must lie within {:.0}% of ngspice's on both edges. Times are arrival times in ps from the input's 50% point.\n",
        100.0 * BOUND
    );
    let _ = writeln!(text, "Made by {run}.\n");
    if let Some(result) = &outcome.chain {
        let _ = writeln!(
            text,
            "## Chain\n\nThe chain {} in flavour R ends in {LOAD_FF} fF. The kit's own library is timed beside the written one as a figure.\n",
            CHAIN.iter().map(|stage| stage.cell).collect::<Vec<_>>().join(", ")
        );
        for (edge, ours, kit, spice) in [("rising", &result.library.rise, &result.kit.rise, &result.spice.rise), ("falling", &result.library.fall, &result.kit.fall, &result.spice.fall)] {
            let _ = writeln!(text, "### Input {edge}\n");
            text.push_str("| stage | ngspice | written library | error | kit library | error |\n|---|---:|---:|---:|---:|---:|\n");
            for (k, stage) in CHAIN.iter().enumerate() {
                let _ = writeln!(
                    text,
                    "| {} {}/{} | {:.2} | {:.2} | {} | {:.2} | {} |",
                    stage.cell,
                    stage.instance,
                    stage.output,
                    spice[k] * 1e12,
                    ours[k] * 1e12,
                    error(ours[k], spice[k]),
                    kit[k] * 1e12,
                    error(kit[k], spice[k])
                );
            }
            text.push('\n');
        }
        let _ = writeln!(text, "The chain's path delay is {} the bound on both edges.\n", if result.passed() { "within" } else { "NOT within" });
    }
    let _ = writeln!(
        text,
        "## Full adder CI to SN\n\nFAx1 is timed from CI to SN at A=1 and B=0, where CI flips CON as well as SN. SN is driven from CON inside the cell, so its delay follows the load on CON, which OpenSTA cannot see when it times SN. With light CON, SN drives {FANOUT} INVx1 inputs and CON one, as in a ripple-carry adder. With heavy CON the fanouts are swapped. The path goes on through one INVx1 on SN into {ADDER_LOAD_FF} fF, and every other inverter output is left open. Loads are the total pin capacitance on each net as OpenSTA reports it, in fF. A FAx1 model that was left out of the library is timed from its withheld file, and its figures are the measured error of a left-out cell, which fails nothing.\n"
    );
    text.push_str("| path | flavour | FAx1 model | SN load | CON load | input | ngspice SN | OpenSTA SN | error | ngspice end | OpenSTA end | error | result |\n");
    text.push_str("|---|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---|\n");
    for case in &outcome.cases {
        let model = if case.gated() { "library" } else { "withheld" };
        for (edge, sta, spice) in [("rising", &case.sta.rise, &case.spice.rise), ("falling", &case.sta.fall, &case.spice.fall)] {
            let within = agrees(sta[1], spice[1]);
            let verdict = match (case.gated(), within) {
                (true, true) => "pass",
                (true, false) => "FAIL",
                (false, true) => "within, left out",
                (false, false) => "outside, left out",
            };
            let _ = writeln!(
                text,
                "| {} | {} | {model} | {} | {} | {edge} | {:.2} | {:.2} | {} | {:.2} | {:.2} | {} | {verdict} |",
                case.case.title(),
                case.flavour,
                case.sn_load,
                case.con_load,
                spice[0] * 1e12,
                sta[0] * 1e12,
                error(sta[0], spice[0]),
                spice[1] * 1e12,
                sta[1] * 1e12,
                error(sta[1], spice[1]),
            );
        }
    }
    let mut withheld: Vec<String> = Vec::new();
    for case in &outcome.cases {
        if let Source::Withheld { file, row } = &case.source {
            let line = format!("- {} from `{}`, pending as `{row}`", case.flavour, file.display());
            if !withheld.contains(&line) {
                withheld.push(line);
            }
        }
    }
    if !withheld.is_empty() {
        let _ = writeln!(text, "\nThe withheld models, by flavour:\n\n{}", withheld.join("\n"));
    }
    let _ = writeln!(text, "\nngspice ran {} decks in {:.1} s, one thread each.\n", outcome.spice_runs, outcome.spice_seconds);
    let _ = writeln!(text, "Result: {}.", if outcome.passed() { "pass" } else { "FAIL" });
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_is_ten_percent_either_way() {
        assert!(agrees(109.9e-12, 100e-12) && !agrees(110.1e-12, 100e-12));
        assert!(agrees(90.1e-12, 100e-12) && !agrees(89.9e-12, 100e-12));
        // the two figures swapped: ngspice is the reference
        assert!(agrees(100e-12, 109.9e-12) && !agrees(100e-12, 111.2e-12));
        assert!(!agrees(f64::NAN, 100e-12) && !agrees(100e-12, 0.0));
    }

    fn report_text(pins: &[(&str, &str)], rise: &[f64], fall: &[f64]) -> String {
        let mut text = String::new();
        for (edge, times) in [("^", rise), ("v", fall)] {
            text.push_str("Startpoint: in (input port)\n      Cap      Slew     Delay      Time   Description\n");
            let _ = writeln!(text, "                       0.0000    0.0000 {edge} input external delay");
            for ((pin, cell), time) in pins.iter().zip(times) {
                let _ = writeln!(text, "   0.4780    8.8000   10.0000 {time:9.4} {edge} {pin} ({cell}_ASAP7_75t_R)");
            }
            text.push_str("                                154.5330   data arrival time\n");
        }
        text
    }

    fn chain_pins() -> Vec<(&'static str, &'static str)> {
        vec![("u1/Y", "BUFx8"), ("u2/Y", "NAND2xp5"), ("u3/Y", "AOI211xp5"), ("u4/Y", "XNOR2xp5"), ("u5/Y", "MAJx2"), ("u6/Y", "INVx1")]
    }

    fn timed_pins(circuit: &Circuit) -> Vec<String> {
        circuit.timed.iter().map(|(instance, pin)| format!("{instance}/{pin}")).collect()
    }

    #[test]
    fn reads_both_paths_of_opensta() {
        println!("reading the chain's two paths");
        let rise: Vec<f64> = (1..=6).map(|k| 20.0 * k as f64).collect();
        let fall: Vec<f64> = (1..=6).map(|k| 21.0 * k as f64).collect();
        let arrivals = read_sta(&report_text(&chain_pins(), &rise, &fall), &timed_pins(&chain())).unwrap();
        assert!((arrivals.rise[5] - 120e-12).abs() < 1e-18 && (arrivals.fall[0] - 21e-12).abs() < 1e-18);
        assert_eq!(arrivals.end(), (arrivals.rise[5], arrivals.fall[5]));
    }

    #[test]
    fn a_missing_or_short_report_fails() {
        println!("reading reports that lack a path or a pin");
        let pins = timed_pins(&chain());
        assert!(read_sta("", &pins).is_err(), "no report");
        let rise: Vec<f64> = (1..=6).map(|k| 20.0 * k as f64).collect();
        let text = report_text(&chain_pins(), &rise, &rise);
        let one_path = &text[..text.rfind("Startpoint").unwrap()];
        assert!(read_sta(one_path, &pins).is_err(), "one path");
        assert!(read_sta(&text.replace("u6/Y", "u7/Y"), &pins).is_err(), "a stage missing");
        let adder = report_text(&[("u1/SN", "FAx1")], &[100.0], &[110.0]);
        assert!(read_sta(&adder, &timed_pins(&Case::LightCon.circuit())).is_err(), "the end missing");
    }

    #[test]
    fn reads_the_adder_path() {
        println!("reading a path through FAx1 CI to SN");
        let text = report_text(&[("u1/SN", "FAx1"), ("s1/Y", "INVx1")], &[237.0, 251.5], &[249.0, 262.25]);
        let arrivals = read_sta(&text, &timed_pins(&Case::LightCon.circuit())).unwrap();
        assert!((arrivals.rise[0] - 237e-12).abs() < 1e-18 && (arrivals.fall[1] - 262.25e-12).abs() < 1e-18);
    }

    const NETS: &str = "Net sn\n Pin capacitance: 9.8403-9.8416\n Wire capacitance: 0.0000\n Total capacitance: 9.8403-9.8416\n Number of drivers: 1\n\nLoad pins\n s1/A input (INVx1_ASAP7_75t_R) 0.6150-0.6151\n\nNet con\n Pin capacitance: 0.6150\n Wire capacitance: 0.0000\n Total capacitance: 0.6150\n";

    #[test]
    fn reads_net_loads() {
        println!("reading OpenSTA's net report");
        let loads = read_loads(NETS).unwrap();
        assert_eq!(loads["sn"], Load { low: 9.8403, high: 9.8416 });
        assert_eq!(loads["con"], Load { low: 0.615, high: 0.615 });
        assert_eq!(loads["sn"].to_string(), "9.84");
        assert_eq!(Load { low: 0.45, high: 0.62 }.to_string(), "0.45 to 0.62");
    }

    #[test]
    fn a_garbled_net_report_fails() {
        println!("reading garbled net reports");
        assert!(read_loads(&NETS.replace("Total capacitance: 0.6150", "Total capacitance: x")).is_err(), "not a number");
        assert!(read_loads(&NETS.replace("9.8403-9.8416\n Number", "9.8416-9.8403\n Number")).is_err(), "a range upside down");
        assert!(read_loads(" Total capacitance: 1.0\n").is_err(), "no net named");
        assert!(read_loads("").unwrap().is_empty());
    }

    #[test]
    fn chain_netlist_ties_every_side_pin() {
        let text = chain().verilog("_ASAP7_75t_R");
        println!("{text}");
        assert!(text.contains("AOI211xp5_ASAP7_75t_R u3 (.A1(n2), .A2(1'b1), .B(1'b0), .C(1'b0), .Y(n3));"), "{text}");
        assert!(text.contains("MAJx2_ASAP7_75t_R u5 (.A(n4), .B(1'b1), .C(1'b0), .Y(n5));"), "{text}");
        assert!(text.contains("INVx1_ASAP7_75t_R u6 (.A(n5), .Y(out));"), "{text}");
        assert!(text.contains("wire n1, n2, n3, n4, n5;") && !text.contains("FAx1") && !text.contains("side"), "{text}");
    }

    #[test]
    fn adder_netlists_swap_the_fanouts() {
        for (case, on_sn, on_con) in [(Case::LightCon, FANOUT, 1), (Case::HeavyCon, 1, FANOUT)] {
            let text = case.circuit().verilog("_ASAP7_75t_L");
            println!("{} netlist, {} lines", case.name(), text.lines().count());
            assert!(text.contains("FAx1_ASAP7_75t_L u1 (.A(1'b1), .B(1'b0), .CI(ci), .CON(con), .SN(sn));"), "{text}");
            assert!(text.contains("INVx1_ASAP7_75t_L s1 (.A(sn), .Y(out));"), "{text}");
            assert_eq!(text.matches(".A(sn)").count(), on_sn, "{text}");
            assert_eq!(text.matches(".A(con)").count(), on_con, "{text}");
            assert!(text.contains(&format!("module {} (ci, out);", case.name())), "{text}");
        }
    }

    fn rows(text: &str) -> Vec<Row> {
        crate::pending::parse(text, Path::new("pending")).unwrap()
    }

    #[test]
    fn the_model_comes_from_the_library_or_a_named_withheld_file() {
        println!("choosing the FAx1 model");
        let cell = "FAx1_ASAP7_75t_L";
        let key = "asap7:liberty:FAx1_ASAP7_75t_L/ss/present";
        let file = Path::new("withheld/FAx1_ASAP7_75t_L.lib");
        let listed = rows("asap7-release:liberty:FAx1_ASAP7_75t_L/ss/present   SN follows CON's load\n");
        assert_eq!(model_source(cell, true, Some(file), None, key).unwrap(), Source::Library);
        assert_eq!(model_source(cell, true, None, None, key).unwrap(), Source::Library);
        let withheld = model_source(cell, false, Some(file), Some(&listed), key).unwrap();
        assert_eq!(withheld, Source::Withheld { file: file.to_path_buf(), row: "asap7-release:liberty:FAx1_ASAP7_75t_L/ss/present".to_string() });
    }

    #[test]
    fn a_model_found_nowhere_or_named_by_no_row_fails() {
        println!("refusing a FAx1 model that cannot be timed or is not pending");
        let cell = "FAx1_ASAP7_75t_L";
        let key = "asap7:liberty:FAx1_ASAP7_75t_L/ss/present";
        let file = Path::new("withheld/FAx1_ASAP7_75t_L.lib");
        let other_corner = rows("asap7:liberty:FAx1_ASAP7_75t_L/tt/present   r\nasap7:liberty:FAx1_ASAP7_75t_R/ss/present   r\n");
        assert!(model_source(cell, false, None, Some(&other_corner), key).is_err(), "neither in the library nor withheld");
        assert!(model_source(cell, false, Some(file), None, key).is_err(), "no pending list");
        assert!(model_source(cell, false, Some(file), Some(&other_corner), key).is_err(), "rows for another corner and flavour");
        assert!(model_source(cell, false, Some(file), Some(&[]), key).is_err(), "an empty pending list");
    }

    fn arrivals(sn: f64, end: f64) -> Arrivals {
        Arrivals { rise: vec![sn, end], fall: vec![sn, end] }
    }

    fn case(source: Source, sta_end: f64, spice_end: f64) -> CaseResult {
        let load = Load { low: 0.6, high: 0.6 };
        CaseResult { case: Case::LightCon, flavour: "L".to_string(), source, sta: arrivals(sta_end - 10e-12, sta_end), spice: arrivals(spice_end - 10e-12, spice_end), sn_load: load, con_load: load }
    }

    fn outcome(cases: Vec<CaseResult>) -> Outcome {
        Outcome { corner: "SS".to_string(), chain: None, cases, spice_runs: 2, spice_seconds: 1.0 }
    }

    #[test]
    fn a_library_model_just_past_the_bound_fails() {
        for (sta, within) in [(109.9e-12, true), (110.1e-12, false), (90.1e-12, true), (89.9e-12, false)] {
            let result = outcome(vec![case(Source::Library, sta, 100e-12)]);
            println!("library model at {:.1} ps against 100 ps: {}", sta * 1e12, result.passed());
            assert_eq!(result.passed(), within);
        }
    }

    #[test]
    fn each_edge_is_held_to_the_bound() {
        let mut rising_off = case(Source::Library, 100e-12, 100e-12);
        rising_off.sta.rise[1] = 111e-12;
        let mut falling_off = case(Source::Library, 100e-12, 100e-12);
        falling_off.sta.fall[1] = 89e-12;
        for (name, result) in [("rising", rising_off), ("falling", falling_off)] {
            println!("only the {name} edge off");
            assert!(!result.agrees() && !outcome(vec![result]).passed());
        }
    }

    #[test]
    fn a_withheld_model_reports_its_miss_and_fails_nothing() {
        let withheld = Source::Withheld { file: PathBuf::from("withheld/FAx1_ASAP7_75t_L.lib"), row: "asap7:liberty:FAx1_ASAP7_75t_L/ss/present".to_string() };
        let missed = case(withheld.clone(), 183e-12, 100e-12);
        println!("withheld model at +83%: agrees {}, gated {}", missed.agrees(), missed.gated());
        assert!(!missed.agrees() && !missed.gated());
        assert!(outcome(vec![missed.clone()]).passed());
        // a gated miss beside it still fails, in either order
        let gated = case(Source::Library, 40e-12, 100e-12);
        assert!(!outcome(vec![missed.clone(), gated.clone()]).passed());
        assert!(!outcome(vec![gated, missed.clone()]).passed());
        let text = report(&outcome(vec![missed]), "a test");
        assert!(text.contains("- L from `withheld/FAx1_ASAP7_75t_L.lib`, pending as `asap7:liberty:FAx1_ASAP7_75t_L/ss/present`") && text.contains("| withheld |") && text.contains("outside, left out") && text.contains("Result: pass."), "{text}");
    }

    #[test]
    fn a_chain_miss_fails_the_corner() {
        let good = Arrivals { rise: vec![100e-12; 6], fall: vec![100e-12; 6] };
        let slow = Arrivals { rise: vec![100e-12, 100e-12, 100e-12, 100e-12, 100e-12, 111e-12], fall: vec![100e-12; 6] };
        let mut result = outcome(vec![case(Source::Library, 100e-12, 100e-12)]);
        result.chain = Some(PathResult { library: good.clone(), kit: good.clone(), spice: good.clone() });
        assert!(result.passed());
        result.chain = Some(PathResult { library: slow, kit: good.clone(), spice: good });
        println!("chain end 11% slow: {}", result.passed());
        assert!(!result.passed());
        let text = report(&result, "a test");
        assert!(text.contains("| INVx1 u6/Y | 100.00 | 111.00 | +11.0% |") && text.contains("is NOT within the bound") && text.contains("Result: FAIL."), "{text}");
        assert!(text.contains("The chain BUFx8, NAND2xp5, AOI211xp5, XNOR2xp5, MAJx2, INVx1 in flavour R"), "{text}");
    }

    #[test]
    fn reads_measures() {
        let values = read_measures("start_rise          =  1.750000e-11\nn1_rise = 4.1e-11 targ= 1\nno number = x\n").unwrap();
        assert_eq!(values.len(), 2);
        assert!((values["n1_rise"] - 4.1e-11).abs() < 1e-20);
    }
}
