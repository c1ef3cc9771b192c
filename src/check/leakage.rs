// Leakage states against an independent operating point

use crate::expr;
use crate::kit::{DeviceCurrent, Kit, Terminal};
use crate::liberty::header::unit_scale;
use crate::liberty::syntax::{parse, Group};
use crate::sim::deck;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The devices' own currents must sum to within this at every net that no source fixes, in ampere.
pub const BALANCE: f64 = 1e-12;
/// A stated value may stand this share, or `FLOOR_CURRENT` times VDD, from each state it admits.
pub const SHARE: f64 = 0.03;
pub const FLOOR_CURRENT: f64 = 1e-12;

pub(super) const BENCH: &str = include_str!("../../decks/leakage_check.sp");
const RUN: &str = include_str!("../../decks/leakage_check_run.sp");
const FALLBACKS: [&str; 4] = ["gmin stepping", "source stepping", "transient op", "optran"];
/// What ngspice prints when an operating point found no solution at all.
const NO_SOLUTION: [&str; 2] = ["dc solution failed", "no convergence"];
/// Newton's tolerances (reltol, vntol, abstol) of each placing of node 0, in the order run. At
/// ngspice's vntol of 1 uV Newton can stop with a wide output several pA off balance at every
/// placing and either abstol (NAND2xp5_SL at SS and A=B=1: Y at -14.9 pA), so reltol 1e-9 with vntol
/// 1 pV comes first. Reltol 1e-6 and ngspice's 1e-3 follow for a state that falls back there, and
/// each reltol takes abstol 0.01 pA before ngspice's 1 pA.
pub(super) const TOLERANCES: [(f64, f64, f64); 6] = [(1e-9, 1e-12, 1e-14), (1e-9, 1e-12, 1e-12), (1e-6, 1e-6, 1e-14), (1e-6, 1e-6, 1e-12), (1e-3, 1e-6, 1e-14), (1e-3, 1e-6, 1e-12)];

/// The attempts at a state in the order run: each reltol's rungs at node 0 at VSS, VDD and
/// mid-supply before the next reltol, as (placing, tolerance) indices.
pub(super) fn attempts() -> Vec<(usize, usize)> {
    let mut list = Vec::new();
    for relative in [1e-9, 1e-6, 1e-3] {
        for place in 0..3 {
            for (rung, _) in TOLERANCES.iter().enumerate().filter(|(_, (reltol, _, _))| *reltol == relative) {
                list.push((place, rung));
            }
        }
    }
    list
}

/// One cell's states checked, and what disagreed.
#[derive(Debug, Clone, PartialEq)]
pub struct CellLeakage {
    pub cell: String,
    pub states: usize,
    /// Every state's own reading, in watts, by input vector.
    pub readings: Vec<(String, f64)>,
    pub differences: Vec<String>,
}

/// A cell of the written library: its inputs in pin order and its `leakage_power` groups.
#[derive(Debug, Clone, PartialEq)]
pub struct StatedCell {
    pub name: String,
    pub inputs: Vec<String>,
    /// `when` (empty for a cell without inputs) and value in watts.
    pub groups: Vec<(String, f64)>,
    pub outputs: Vec<String>,
    /// The `ff` or `latch` model of a sequential cell, which writes its stored states.
    pub storage: Option<crate::liberty::sequential::SequentialCell>,
}

/// Reads the cells, nominal voltage and temperature of a written library.
pub fn read_library(path: &Path) -> Result<(Vec<StatedCell>, f64, f64)> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {file}"))?;
    let library = parse(&text, &file)?;
    let number = |group: &Group, name: &str| -> Result<f64> {
        let attribute = group.attribute(name).ok_or_else(|| anyhow!("{file}:{}: {} has no {name}", group.line, group.name))?;
        attribute.value.trim_matches('"').parse::<f64>().map_err(|_| anyhow!("{file}:{}: {name} `{}` is not a number", attribute.line, attribute.value))
    };
    let unit = library.attribute("leakage_power_unit").ok_or_else(|| anyhow!("{file}: no leakage_power_unit"))?;
    let watts = unit_scale(&unit.value, "w")?;
    let vdd = number(&library, "nom_voltage")?;
    let temperature = number(&library, "nom_temperature")?;

    // cells, their inputs and leakage groups
    let mut cells = Vec::new();
    for cell in library.subgroups("cell") {
        let name = cell.single_arg(&file)?.to_string();
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for pin in cell.subgroups("pin") {
            let direction = pin.attribute("direction").map(|attribute| attribute.value.trim_matches('"')).unwrap_or("");
            match direction {
                "input" => inputs.push(pin.single_arg(&file)?.to_string()),
                "output" => outputs.push(pin.single_arg(&file)?.to_string()),
                _ => {}
            }
        }
        let storage = crate::liberty::sequential::read_cell(cell, &file)?;
        let mut groups = Vec::new();
        for group in cell.subgroups("leakage_power") {
            let when = group.attribute("when").map(|attribute| attribute.value.trim_matches('"').to_string()).unwrap_or_default();
            groups.push((when, number(group, "value")? * watts));
        }
        if groups.is_empty() {
            bail!("{file}:{}: cell {name} has no leakage_power group", cell.line);
        }
        cells.push(StatedCell { name, inputs, groups, outputs, storage });
    }
    if cells.is_empty() {
        bail!("{file}: holds no cell");
    }
    Ok((cells, vdd, temperature))
}

/// Input vectors (bit k is input k) that a `when` admits; an empty `when` admits every vector.
pub fn admitted(when: &str, inputs: &[String]) -> Result<Vec<u64>> {
    let states = 1u64 << inputs.len();
    if when.is_empty() {
        return Ok((0..states).collect());
    }
    let condition = expr::parse(when)?;
    let mut vectors = Vec::new();
    for vector in 0..states {
        let assignment: Vec<(String, bool)> = inputs.iter().enumerate().map(|(k, name)| (name.clone(), vector >> k & 1 == 1)).collect();
        if condition.eval(&assignment)? {
            vectors.push(vector);
        }
    }
    if vectors.is_empty() {
        bail!("when \"{when}\" admits no state");
    }
    Ok(vectors)
}

/// A transistor of the check's DC netlist: its instance inside `x1`, its bench node at d, g, s and b,
/// and whether it is a p device.
#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub instance: String,
    pub nodes: [String; 4],
    pub p_type: bool,
}

/// The transistors of the DC netlist, each terminal named as the bench's instance `x1` places it.
pub fn transistors(kit: &Kit, subckt: &str) -> Result<Vec<Transistor>> {
    let mut lines = subckt.lines();
    let header: Vec<&str> = lines.next().unwrap_or("").split_whitespace().collect();
    if header.len() < 2 || !header[0].eq_ignore_ascii_case(".subckt") {
        bail!("the DC netlist does not open with a .subckt line");
    }
    let ports = &header[2..];
    let node = |net: &str| if ports.contains(&net) { net.to_lowercase() } else { format!("x1.{}", net.to_lowercase()) };
    let mut found = Vec::new();
    for line in lines.take_while(|line| !line.eq_ignore_ascii_case(".ends")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 6 || !words[0].starts_with('N') {
            bail!("the DC netlist holds `{line}`, which is no transistor");
        }
        let p_type = if kit.p_models.iter().any(|model| model.eq_ignore_ascii_case(words[5])) {
            true
        } else if kit.n_models.iter().any(|model| model.eq_ignore_ascii_case(words[5])) {
            false
        } else {
            bail!("transistor {} has model {}, which kit {} does not list", words[0], words[5], kit.name);
        };
        found.push(Transistor { instance: format!("n.x1.{}", words[0].to_lowercase()), nodes: [node(words[1]), node(words[2]), node(words[3]), node(words[4])], p_type });
    }
    if found.is_empty() {
        bail!("the DC netlist holds no transistor");
    }
    Ok(found)
}

/// Current into each terminal (d, g, s, b) from a transistor's printed values, one a kit current.
/// ids, the gate currents and iii are printed in the model's own frame, whose drain is the card's s
/// when the channel runs reversed, so the terminals `drain` and `source` follow V(d) - V(s).
pub fn place_values(currents: &[DeviceCurrent], values: &[f64], p_type: bool, drain: f64, source: f64) -> Result<[f64; 4], String> {
    if values.len() != currents.len() || values.iter().any(|value| !value.is_finite()) {
        return Err(format!("{} readable values for {} device currents", values.iter().filter(|value| value.is_finite()).count(), currents.len()));
    }
    let reversed = if p_type { drain > source } else { drain < source };
    let slot = |terminal: Terminal| match terminal {
        Terminal::D => 0,
        Terminal::G => 1,
        Terminal::S => 2,
        Terminal::B => 3,
        Terminal::Drain => if reversed { 2 } else { 0 },
        Terminal::Source => if reversed { 0 } else { 2 },
    };
    let mut into = [0.0; 4];
    for (current, value) in currents.iter().zip(values) {
        into[slot(current.into)] += value;
        into[slot(current.out)] -= value;
    }
    Ok(into)
}

/// Power delivered at the nets that sources fix (`fixed`, each with its level), from the current
/// that flows into the devices at every net. Each other net must balance within 1 pA.
pub fn reading(nets: &BTreeMap<String, f64>, fixed: &BTreeMap<String, f64>) -> std::result::Result<f64, String> {
    if fixed.is_empty() || fixed.keys().any(|net| !nets.contains_key(net)) || nets.values().any(|current| !current.is_finite()) {
        return Err("no readable device currents".to_string());
    }
    // Summed over the cell the devices' values balance by construction, so only a net that no
    // source fixes can show that Newton stopped short. The sources' branch currents are not read,
    // because their sum is the round-off of the models' 1 mOhm series resistors.
    for (net, current) in nets {
        if !fixed.contains_key(net) && current.abs() > BALANCE {
            return Err(format!("the devices' currents at net {net} sum to {:.3} pA", current * 1e12));
        }
    }
    Ok(fixed.iter().map(|(net, level)| level * nets[net]).sum())
}

/// Whether a stated value stands within 3% or 1 pA x VDD of a state's own reading.
pub fn agrees(stated: f64, own: f64, vdd: f64) -> bool {
    (stated - own).abs() <= (SHARE * own.abs()).max(FLOOR_CURRENT * vdd)
}

/// The cell as a flat subcircuit with every net joined by resistors merged, capacitors dropped, the
/// transistors written with the letter N and without `W=`. Returns its text, its name and, for each
/// merged net, the names of the cell's own nets in it.
pub fn dc_netlist(text: &str, cell: &str) -> Result<(String, String, BTreeMap<String, Vec<String>>)> {
    // join continuation lines and drop comments and annotations
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.split('$').next().unwrap_or("").trim_end();
        if line.trim_start().starts_with('*') || line.trim().is_empty() {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) => match lines.last_mut() {
                Some(last) => {
                    last.push(' ');
                    last.push_str(rest.trim());
                }
                None => bail!("a continuation line opens the file"),
            },
            None => lines.push(line.trim().to_string()),
        }
    }

    // collect subcircuits
    let mut subckts: BTreeMap<String, (Vec<String>, Vec<Vec<String>>)> = BTreeMap::new();
    let mut current: Option<String> = None;
    for line in lines {
        let words: Vec<String> = line.split_whitespace().map(String::from).collect();
        match words[0].to_lowercase().as_str() {
            ".subckt" => {
                if words.len() < 2 {
                    bail!("a .subckt line without a name");
                }
                subckts.insert(words[1].clone(), (words[2..].to_vec(), Vec::new()));
                current = Some(words[1].clone());
            }
            ".ends" => current = None,
            _ => {
                if let Some(name) = &current {
                    subckts.get_mut(name).expect("opened above").1.push(words);
                }
            }
        }
    }
    let (ports, body) = subckts.get(cell).ok_or_else(|| anyhow!("no subcircuit {cell}"))?;

    // flatten the parasitic children into the cell's nets
    let mut devices: Vec<Vec<String>> = Vec::new();
    let mut joins: Vec<(String, String)> = Vec::new();
    for words in body {
        let letter = words[0].chars().next().unwrap_or(' ').to_ascii_uppercase();
        match letter {
            'M' => {
                if words.len() < 6 {
                    bail!("device {} has {} fields", words[0], words.len());
                }
                devices.push(words.clone());
            }
            'R' if words.len() >= 3 => joins.push((words[1].clone(), words[2].clone())),
            'C' => {}
            'X' => {
                let child = words.last().ok_or_else(|| anyhow!("empty instance"))?;
                let (child_ports, child_body) = subckts.get(child).ok_or_else(|| anyhow!("instance {} places unknown {child}", words[0]))?;
                let nodes = &words[1..words.len() - 1];
                if nodes.len() != child_ports.len() {
                    bail!("instance {} has {} nodes for {} ports of {child}", words[0], nodes.len(), child_ports.len());
                }
                let map = |node: &str| -> String {
                    match child_ports.iter().position(|port| port == node) {
                        Some(k) => nodes[k].clone(),
                        None => format!("{}/{node}", words[0]),
                    }
                };
                for child_words in child_body {
                    match child_words[0].chars().next().unwrap_or(' ').to_ascii_uppercase() {
                        'R' if child_words.len() >= 3 => joins.push((map(&child_words[1]), map(&child_words[2]))),
                        'C' => {}
                        _ => bail!("{child} holds {}, which the check does not place", child_words[0]),
                    }
                }
            }
            _ => bail!("{cell} holds {}, which the check does not place", words[0]),
        }
    }

    // merge the nets joined by resistors
    let mut parent: BTreeMap<String, String> = BTreeMap::new();
    fn root(parent: &mut BTreeMap<String, String>, net: &str) -> String {
        let mut node = net.to_string();
        while let Some(next) = parent.get(&node).cloned() {
            if next == node {
                break;
            }
            node = next;
        }
        parent.insert(net.to_string(), node.clone());
        node
    }
    for net in ports.iter().cloned().chain(devices.iter().flat_map(|words| words[1..5].to_vec())) {
        parent.entry(net.clone()).or_insert(net);
    }
    for (first, second) in &joins {
        for net in [first, second] {
            parent.entry(net.clone()).or_insert(net.clone());
        }
        let (a, b) = (root(&mut parent, first), root(&mut parent, second));
        if a != b {
            // keep a port, else the shorter and then the smaller name, as the group's name
            let a_port = ports.contains(&a);
            let b_port = ports.contains(&b);
            if a_port && b_port {
                bail!("ports {a} and {b} of {cell} are joined by resistors");
            }
            let keep_a = a_port || (!b_port && (a.len(), &a) <= (b.len(), &b));
            if keep_a {
                parent.insert(b, a);
            } else {
                parent.insert(a, b);
            }
        }
    }
    let name = |parent: &mut BTreeMap<String, String>, net: &str| -> String {
        root(parent, net).chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect()
    };

    // write the subcircuit
    let check_name = format!("{cell}_dc");
    let mut text = format!(".subckt {check_name} {}\n", ports.join(" "));
    for words in &devices {
        let nodes: Vec<String> = words[1..5].iter().map(|net| name(&mut parent, net)).collect();
        let params: Vec<&String> = words[6..].iter().filter(|param| !param.to_lowercase().starts_with("w=")).collect();
        let params: Vec<&str> = params.iter().map(|param| param.as_str()).collect();
        text.push_str(&format!("N{} {} {} {}\n", words[0], nodes.join(" "), words[5], params.join(" ")));
    }
    text.push_str(".ends\n");
    let mut groups: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let nets: Vec<String> = parent.keys().cloned().collect();
    for net in nets {
        if !net.contains('/') {
            let group = name(&mut parent, &net);
            groups.entry(group).or_default().push(net);
        }
    }
    Ok((text, check_name, groups))
}

/// Checks every cell of a written library. `netlist` replaces the kit's netlist for the cells it holds.
/// Checks every cell of a written library at `corner`. `netlist` replaces the kit's netlist for the
/// cells it defines.
pub fn check_library(kit: &Kit, library: &Path, corner: &str, netlist: Option<&Path>, work: &Path) -> Result<Vec<CellLeakage>> {
    let (cells, vdd, temperature) = read_library(library)?;

    // read the replacement netlist once; a file that can't be read fails rather than falls back
    let defined: Vec<String> = match netlist {
        Some(path) => {
            let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
            text.lines().filter_map(|line| line.split_whitespace().collect::<Vec<_>>().get(..2).filter(|words| words[0].eq_ignore_ascii_case(".subckt")).map(|words| words[1].to_string())).collect()
        }
        None => Vec::new(),
    };
    if let Some(path) = netlist {
        if !cells.iter().any(|cell| defined.contains(&cell.name)) {
            bail!("{} defines none of the cells of {}", path.display(), library.display());
        }
    }

    // make the work folder only once the library and netlist have been read
    std::fs::create_dir_all(work).with_context(|| format!("creating {}", work.display()))?;

    // the library must state the corner's supply and temperature, which its models are run at
    let mut checked_flavours: Vec<String> = Vec::new();
    let mut results = Vec::new();
    for cell in &cells {
        let flavour = kit.target(&cell.name)?.flavour;
        if !checked_flavours.contains(&flavour) {
            let shipped = crate::liberty::header::read_shipped(&kit.corner(corner, &flavour)?.liberty)?;
            if shipped.header.nom_voltage != vdd || shipped.header.nom_temperature != temperature {
                bail!(
                    "{} states {vdd} V and {temperature} C, but corner {corner} of flavour {flavour} is {} V and {} C",
                    library.display(),
                    shipped.header.nom_voltage,
                    shipped.header.nom_temperature
                );
            }
            checked_flavours.push(flavour);
        }
        let source = match netlist {
            Some(path) if defined.contains(&cell.name) => Some(path),
            _ => None,
        };
        results.push(check_cell(kit, cell, vdd, temperature, corner, source, work).with_context(|| format!("check leakage of {}", cell.name))?);
    }
    Ok(results)
}

fn check_cell(kit: &Kit, cell: &StatedCell, vdd: f64, temperature: f64, corner: &str, netlist: Option<&Path>, work: &Path) -> Result<CellLeakage> {
    if cell.storage.is_some() {
        return super::stored::check_stored(kit, cell, vdd, temperature, corner, netlist, work);
    }
    let target = kit.target(&cell.name)?;
    let source: PathBuf = netlist.map(Path::to_path_buf).unwrap_or_else(|| target.netlist.clone());
    let text = std::fs::read_to_string(&source).with_context(|| format!("reading {}", source.display()))?;
    let (subckt, check_name, groups) = dc_netlist(&text, &cell.name)?;
    let corner = kit.corner(corner, &target.flavour)?;

    // seed every merged net from the switch level, which starts Newton near the answer
    let discovery = crate::discover::discover(kit, &cell.name, Some(&source))?;
    let mut stated_inputs = cell.inputs.clone();
    stated_inputs.sort();
    let mut netlist_inputs = discovery.table.inputs.clone();
    netlist_inputs.sort();
    if stated_inputs != netlist_inputs {
        bail!("the library's inputs {:?} are not the netlist's {:?}", cell.inputs, discovery.table.inputs);
    }
    let ports: Vec<String> = discovery.flat.ports.clone();

    // one circuit a state and a placing of node 0 (VSS, VDD, mid-supply)
    let folder = work.join(&cell.name);
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", kit.osdi()?.display()))?;

    // write the corner's cards at rdsmod 2, whose resistors leave no internal node to round off
    let models = std::fs::read_to_string(&corner.models).with_context(|| format!("reading {}", corner.models.display()))?;
    let cards = rdsmod_two(&models, &kit.osdi_kinds).with_context(|| corner.models.display().to_string())?;
    std::fs::write(folder.join("leakage_cards.pm"), format!("* {} at rdsmod 2\n{cards}", corner.models.display()))?;
    let cards_path = folder.join("leakage_cards.pm").canonicalize()?;
    let count = cell.inputs.len();
    let references = [("VSS", 0.0), ("VDD", vdd), ("mid-supply", 0.5 * vdd)];
    let mut steps: BTreeMap<String, String> = BTreeMap::new();
    let mut lint = crate::lint::DeckLint::for_kit(kit)?;
    let mut levels_of: Vec<BTreeMap<String, f64>> = Vec::new();
    let currents = kit.device_currents()?;
    let devices = transistors(kit, &subckt)?;
    let mut nodes: Vec<String> = devices.iter().flat_map(|device| device.nodes.iter().cloned()).collect();
    nodes.sort();
    nodes.dedup();
    let mut prints = vec![format!("print {}", nodes.iter().map(|node| format!("v({node})")).collect::<Vec<_>>().join(" "))];
    for device in &devices {
        prints.push(format!("print {}", currents.iter().map(|current| format!("@{}[{}]", device.instance, current.value)).collect::<Vec<_>>().join(" ")));
    }
    let prints = prints.join("\n");
    for vector in 0..1u64 << count {
        let levels = crate::switch::eval::evaluate(&discovery.circuit, ibra_vector(&discovery.table.inputs, &cell.inputs, vector))?;
        let seeds = crate::char::seeds(&discovery.circuit, &levels, vdd)?;
        for (place, (place_name, reference)) in references.iter().enumerate() {
            let tag = format!("s{vector}p{place}");
            levels_of.push(BTreeMap::new());

            // sources on every rail and input, shifted down by the reference
            let mut bench = String::new();
            let mut nodes = Vec::new();
            for port in &ports {
                let node = port.to_lowercase();
                let level = if kit.is_power(port) {
                    Some(vdd)
                } else if kit.is_ground(port) {
                    Some(0.0)
                } else {
                    cell.inputs.iter().position(|input| input == port).map(|k| if vector >> k & 1 == 1 { vdd } else { 0.0 })
                };
                if let Some(level) = level {
                    let name = format!("v{node}_{tag}");
                    bench.push_str(&format!("{name} {node} 0 {}\n", level - reference));
                    levels_of.last_mut().expect("pushed above").insert(node.clone(), level);
                }
                nodes.push(node);
            }
            bench.push_str(&format!("x1 {} {check_name}", nodes.join(" ")));

            // seed every net that no source holds
            let mut nodeset = Vec::new();
            for (group, members) in &groups {
                let port = ports.iter().position(|port| port == group);
                let seed = match port {
                    Some(k) => Some(seeds[discovery.merge_map[discovery.flat.port_nets[k]]]),
                    None => members.iter().find_map(|member| discovery.flat.nets.iter().position(|net| net.eq_ignore_ascii_case(member)).map(|index| seeds[discovery.merge_map[index]])),
                };
                let driven = port.is_some_and(|k| kit.is_power(&ports[k]) || kit.is_ground(&ports[k]) || cell.inputs.contains(&ports[k]));
                let node = if port.is_some() { group.to_lowercase() } else { format!("x1.{}", group.to_lowercase()) };
                if let (Some(seed), false) = (seed, driven) {
                    nodeset.push(format!("v({node})={}", seed - reference));
                }
            }

            for (rung, (relative, voltage, absolute)) in TOLERANCES.iter().enumerate() {
                let name = format!("{tag}r{rung}");
                let deck_text = deck::fill(
                    BENCH,
                    &[
                        ("cell", cell.name.clone()),
                        ("state", state_name(&cell.inputs, vector)),
                        ("place", place_name.to_string()),
                        ("models", cards_path.display().to_string()),
                        ("netlist", subckt.clone()),
                        ("dc_iterations", crate::char::DC_ITERATIONS.to_string()),
                        ("reltol", format!("{relative:e}")),
                        ("vntol", format!("{voltage:e}")),
                        ("abstol", format!("{absolute:e}")),
                        ("temperature", temperature.to_string()),
                        ("bench", bench.replace(&format!("_{tag} "), &format!("_{name} "))),
                        ("nodeset", if nodeset.is_empty() { String::new() } else { format!(".nodeset {}", nodeset.join(" ")) }),
                    ],
                )?;
                lint.check(&deck_text).with_context(|| format!("bench {name}"))?;
                std::fs::write(folder.join(format!("{name}.sp")), deck_text)?;
                steps.insert(name.clone(), format!("source {name}.sp\nop\necho state {name}\n{prints}\ndestroy all\nremcirc"));
            }
        }
    }

    // Run every state with node 0 at VSS in one ngspice run, then the states that do not balance
    // with node 0 at VDD, then at mid-supply, over the tolerances in the order of `attempts`. The
    // other placings start Newton further from the answer, so only the states that need them run.
    let mut own: BTreeMap<u64, f64> = BTreeMap::new();
    let mut unbalanced: BTreeMap<u64, Vec<String>> = BTreeMap::new();
    for (place, rung) in attempts() {
        let (place_name, _) = references[place];
        let (relative, voltage, absolute) = TOLERANCES[rung];
        let open: Vec<u64> = (0..1u64 << count).filter(|vector| !own.contains_key(vector)).collect();
        if open.is_empty() {
            break;
        }
        let names: Vec<String> = open.iter().map(|vector| format!("s{vector}p{place}r{rung}")).collect();
        let attempt = format!("node 0 at {place_name}, reltol {relative:e}, vntol {voltage:e}, abstol {absolute:e}");
        let printed = run_states(&folder, &format!("leakage_{place}_{rung}"), &format!("{}: {attempt}", cell.name), &names, &steps)?;
        for (vector, name) in open.into_iter().zip(&names) {
            let values = match &printed[name] {
                Ok(values) => values,
                Err(fallback) => {
                    unbalanced.entry(vector).or_default().push(format!("{attempt}: no plain Newton solution ({fallback})"));
                    continue;
                }
            };
            let value = |key: &str| values.get(key).copied().ok_or_else(|| anyhow!("ngspice printed no {key} for state {name}"));
            let mut nets: BTreeMap<String, f64> = BTreeMap::new();
            for device in &devices {
                let own_values = currents.iter().map(|current| value(&format!("@{}[{}]", device.instance, current.value))).collect::<Result<Vec<f64>>>()?;
                let into = place_values(currents, &own_values, device.p_type, value(&format!("v({})", device.nodes[0]))?, value(&format!("v({})", device.nodes[2]))?).map_err(|reason| anyhow!("{}, state {name}: {reason}", device.instance))?;
                for (node, current) in device.nodes.iter().zip(into) {
                    *nets.entry(node.clone()).or_default() += current;
                }
            }
            match reading(&nets, &levels_of[vector as usize * references.len() + place]) {
                Ok(power) => {
                    own.insert(vector, power);
                }
                Err(reason) => unbalanced.entry(vector).or_default().push(format!("{attempt}: {reason}")),
            }
        }
    }
    let mut readings = Vec::new();
    let mut differences = Vec::new();
    for vector in 0..1u64 << count {
        let state = state_name(&cell.inputs, vector);
        match own.get(&vector) {
            Some(power) => readings.push((state, *power)),
            None => differences.push(format!("{state}: no balanced reading ({})", unbalanced.get(&vector).map(|reasons| reasons.join("; ")).unwrap_or_default())),
        }
    }

    // compare every stated group with each state it admits
    for (when, stated) in &cell.groups {
        for vector in admitted(when, &cell.inputs)? {
            if let Some(power) = own.get(&vector) {
                if !agrees(*stated, *power, vdd) {
                    differences.push(format!(
                        "when \"{when}\" states {:.3} pW, but {} reads {:.3} pW ({:+.1}%)",
                        stated * 1e12,
                        state_name(&cell.inputs, vector),
                        power * 1e12,
                        100.0 * (stated - power) / power
                    ));
                }
            }
        }
    }
    Ok(CellLeakage { cell: cell.name.clone(), states: 1 << count, readings, differences })
}

/// Runs the named states one after another in one `ngspice -b` and returns what each printed, or the
/// fallback that its operating point took. ngspice writes a fallback's note to stderr, apart from the
/// printed values, so when the run shows one, or an operating point with no solution, every state
/// runs again alone to lay it on its own state.
/// The model file with each card of one of `kinds` at `rdsmod = 2`, written by the check's own few
/// lines rather than characterisation's. Every such card must state `rdsmod = 0`, `rshs = 0` and
/// `rshd = 0` exactly once, so that only the 1 mOhm clamp moves into the channel.
pub fn rdsmod_two(text: &str, kinds: &[String]) -> Result<String> {
    // split the file into cards at each `.model` line
    let mut cards: Vec<Vec<String>> = vec![Vec::new()];
    for line in text.lines() {
        if line.trim_start().to_lowercase().starts_with(".model") {
            cards.push(Vec::new());
        }
        cards.last_mut().expect("a card is open").push(line.to_string());
    }

    // rewrite each card of the kinds
    let mut rewritten = 0;
    for card in cards.iter_mut().skip(1) {
        let kind = card[0].split_whitespace().nth(2).unwrap_or("").to_lowercase();
        if !kinds.iter().any(|wanted| wanted.eq_ignore_ascii_case(&kind)) {
            continue;
        }
        let joined = card.iter().map(|line| line.trim_start().trim_start_matches('+')).collect::<Vec<_>>().join(" ").replace('=', " = ").to_lowercase();
        let words: Vec<&str> = joined.split_whitespace().collect();
        for field in ["rdsmod", "rshs", "rshd"] {
            let values: Vec<&str> = words.windows(3).filter(|window| window[0] == field && window[1] == "=").map(|window| window[2]).collect();
            if values.len() != 1 || values[0].parse::<f64>().ok() != Some(0.0) {
                bail!("model {} gives {field} as {values:?}, not one 0", card[0].trim());
            }
        }
        let line = card.iter_mut().find(|line| line.to_lowercase().contains("rdsmod")).expect("the card states rdsmod");
        let at = line.to_lowercase().find("rdsmod").expect("rdsmod on the line");
        let zero = at + line[at..].find('0').ok_or_else(|| anyhow!("no 0 after rdsmod in '{line}'"))?;
        line.replace_range(zero..zero + 1, "2");
        rewritten += 1;
    }
    if rewritten == 0 {
        bail!("no model card of kind {}", kinds.join(" or "));
    }
    Ok(cards.concat().join("\n") + "\n")
}

pub fn run_states(folder: &Path, name: &str, header: &str, states: &[String], steps: &BTreeMap<String, String>) -> Result<BTreeMap<String, std::result::Result<BTreeMap<String, f64>, String>>> {
    let control = |chosen: &[String]| deck::fill(RUN, &[("header", header.to_string()), ("steps", chosen.iter().map(|state| steps[state].clone()).collect::<Vec<_>>().join("\n"))]);
    let (log, fallback) = run_log(folder, name, &control(states)?)?;
    let mut printed = BTreeMap::new();
    if fallback.is_none() {
        refuse_ignored_lines(&log, &folder.join(format!("{name}.log")))?;
        let mut sections = read_sections(&log)?;
        for state in states {
            let values = sections.remove(state).ok_or_else(|| anyhow!("ngspice printed nothing for state {state} (log {})", folder.join(format!("{name}.log")).display()))?;
            printed.insert(state.clone(), Ok(values));
        }
        return Ok(printed);
    }
    for state in states {
        let alone = format!("{name}_{state}");
        let (log, fallback) = run_log(folder, &alone, &control(std::slice::from_ref(state))?)?;
        match fallback {
            Some(found) => {
                printed.insert(state.clone(), Err(format!("{found} (log {})", folder.join(format!("{alone}.log")).display())));
            }
            None => {
                refuse_ignored_lines(&log, &folder.join(format!("{alone}.log")))?;
                let values = read_sections(&log)?.remove(state).ok_or_else(|| anyhow!("ngspice printed nothing for state {state} (log {})", folder.join(format!("{alone}.log")).display()))?;
                printed.insert(state.clone(), Ok(values));
            }
        }
    }
    Ok(printed)
}

/// Runs one control deck with `ngspice -b` in `folder` and returns its output and the first
/// convergence fallback, or operating point with no solution, that it shows. A run that ends badly
/// for any other reason fails.
fn run_log(folder: &Path, name: &str, text: &str) -> Result<(String, Option<&'static str>)> {
    std::fs::write(folder.join(format!("{name}.sp")), text)?;
    let output = std::process::Command::new("ngspice").args(["-b", &format!("{name}.sp")]).current_dir(folder).output().context("running ngspice -b")?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log_path = folder.join(format!("{name}.log"));
    std::fs::write(&log_path, &log)?;
    let lower = log.to_lowercase();
    let unconverged = FALLBACKS.iter().chain(&NO_SOLUTION).find(|word| lower.contains(**word)).copied();
    if !output.status.success() && unconverged.is_none() {
        bail!("ngspice -b exited with {} (log {})", output.status, log_path.display());
    }
    Ok((log, unconverged))
}

/// Fails on an error, or on a line that ngspice could not read and ignored with a warning.
fn refuse_ignored_lines(log: &str, log_path: &Path) -> Result<()> {
    let refused = |line: &&str| {
        let lower = line.to_lowercase();
        lower.contains("error") || (lower.contains("ignored") && !lower.contains("unrecognized parameter"))
    };
    if let Some(line) = log.lines().find(refused) {
        bail!("ngspice: {} (log {})", line.trim(), log_path.display());
    }
    Ok(())
}

/// Runs one control deck with `ngspice -b` in `folder` and returns its output; a failed run, any
/// convergence fallback, an error or an ignored line fails.
pub fn run_ngspice(folder: &Path, name: &str, text: &str) -> Result<String> {
    let (log, fallback) = run_log(folder, name, text)?;
    if let Some(found) = fallback {
        bail!("an operating point did not converge on plain Newton ({found}, log {})", folder.join(format!("{name}.log")).display());
    }
    refuse_ignored_lines(&log, &folder.join(format!("{name}.log")))?;
    Ok(log)
}

/// The switch level's vector (its inputs sorted) for a vector over the library's input order.
fn ibra_vector(sorted: &[String], library: &[String], vector: u64) -> u64 {
    library.iter().enumerate().filter(|(k, _)| vector >> k & 1 == 1).filter_map(|(_, name)| sorted.iter().position(|input| input == name)).map(|k| 1u64 << k).sum()
}

pub(super) fn state_name(inputs: &[String], vector: u64) -> String {
    if inputs.is_empty() {
        return "the one state".to_string();
    }
    inputs.iter().enumerate().map(|(k, input)| format!("{input}={}", vector >> k & 1)).collect::<Vec<_>>().join(" ")
}

/// The `name = value` lines that ngspice printed after each `state TAG` line, by tag.
fn read_sections(log: &str) -> Result<BTreeMap<String, BTreeMap<String, f64>>> {
    let mut sections: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    let mut current: Option<String> = None;
    for line in log.lines() {
        if let Some(tag) = line.trim().strip_prefix("state ") {
            sections.insert(tag.trim().to_string(), BTreeMap::new());
            current = Some(tag.trim().to_string());
            continue;
        }
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim().to_lowercase();
        // ngspice's own notes (`Doing analysis at TEMP = ...`) are not vectors
        if name.contains(char::is_whitespace) {
            continue;
        }
        let Some(tag) = &current else { continue };
        let value: f64 = value.trim().parse().map_err(|_| anyhow!("ngspice printed `{}`, which is no number", line.trim()))?;
        sections.get_mut(tag).expect("opened above").insert(name, value);
    }
    if sections.values().all(BTreeMap::is_empty) {
        bail!("ngspice printed no operating-point value");
    }
    Ok(sections)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn when_admits_its_states() {
        let inputs = names(&["A1", "A2", "B", "C"]);
        assert_eq!(admitted("(A1 * A2 * !B * !C)", &inputs).unwrap(), [3]);
        // a when that lost A2 admits 1100 and 1000
        assert_eq!(admitted("(A1 * !B * !C)", &inputs).unwrap(), [1, 3]);
        assert_eq!(admitted("", &[]).unwrap(), [0]);
        assert!(admitted("(A1 * !A1)", &inputs).is_err(), "a when that admits nothing");
        assert!(admitted("(A1 * Q)", &inputs).is_err());
        assert!(admitted("(A1 *", &inputs).is_err());
    }

    #[test]
    fn a_when_over_two_states_fails_and_over_one_passes() {
        // AOI211xp5_R: 1100 reads 77.9 pW and 1000 reads 71.7 pW, 8.7% apart
        let vdd = 0.7;
        let stated = 77.9e-12;
        assert!(agrees(stated, 77.9e-12, vdd));
        assert!(!agrees(stated, 71.7e-12, vdd));
    }

    #[test]
    fn limits_are_three_percent_or_one_picoampere_times_vdd() {
        let vdd = 0.7;
        // 3% of a 100 pW reading is 3 pW, with the stated value above and below it
        assert!(agrees(102.99e-12, 100e-12, vdd) && !agrees(103.01e-12, 100e-12, vdd));
        assert!(agrees(97.01e-12, 100e-12, vdd) && !agrees(96.99e-12, 100e-12, vdd));
        // 1 pA x 0.7 V is 0.7 pW, larger than 3% of a 10 pW reading
        assert!(agrees(10.69e-12, 10e-12, vdd) && !agrees(10.71e-12, 10e-12, vdd));
        assert!(agrees(9.31e-12, 10e-12, vdd) && !agrees(9.29e-12, 10e-12, vdd));
    }

    fn kit_currents() -> Vec<DeviceCurrent> {
        Kit::named("asap7").unwrap().device_currents().unwrap().to_vec()
    }

    /// Values in pA in the kit's order: ids, igd, igcd, igs, igcs, iii, igidl, igisl.
    fn values(picoamperes: [f64; 8]) -> Vec<f64> {
        picoamperes.iter().map(|value| value * 1e-12).collect()
    }

    #[test]
    fn places_values_in_the_model_frame() {
        let currents = kit_currents();
        let into = |values: &[f64], p_type, drain, source| place_values(&currents, values, p_type, drain, source).unwrap().map(|current| (current * 1e16).round() / 1e4);
        // an off nmos_lvt as ngspice -b printed it, drain high and then source high
        assert_eq!(into(&values([398.2276, -0.8186, 0.0, 0.0, 0.0, 0.0, 16.2797, 0.0]), false, 0.7, 0.0), [415.3259, -0.8186, -398.2276, -16.2797]);
        assert_eq!(into(&values([398.2276, -0.8186, 0.0, 0.0, 0.0, 0.0, 0.0, 16.2797]), false, 0.0, 0.7), [-398.2276, -0.8186, 415.3259, -16.2797]);
        // a p device runs forward with d below s
        assert_eq!(into(&values([-547.948, 0.0551, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]), true, 0.0, 0.7), [-548.0031, 0.0551, 547.948, 0.0]);
        assert_eq!(into(&values([-547.948, 0.0551, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]), true, 0.7, 0.0), [547.948, 0.0551, -548.0031, 0.0]);
        assert!(place_values(&currents, &values([1.0; 8])[..7], false, 0.7, 0.0).is_err(), "a value short");
        assert!(place_values(&currents, &[f64::NAN; 8], false, 0.7, 0.0).is_err());
    }

    /// An inverter at A=0: the pmos holds Y at VDD against the off nmos, whose ids is `nmos_ids` pA.
    fn inverter(nmos_ids: f64, pmos_ids: f64) -> BTreeMap<String, f64> {
        let currents = kit_currents();
        let mut nets = BTreeMap::new();
        for (nodes, p_type, drain, source, picoamperes) in [
            (["y", "a", "vss", "vss"], false, 0.7, 0.0, [nmos_ids, -0.8, 0.0, 0.0, 0.0, 0.0, 16.0, 0.0]),
            (["y", "a", "vdd", "vdd"], true, 0.7, 0.7, [pmos_ids, 0.0, 0.0, 0.3, 0.0, 0.0, 0.0, 0.0]),
        ] {
            for (node, current) in nodes.iter().zip(place_values(&currents, &values(picoamperes), p_type, drain, source).unwrap()) {
                *nets.entry(node.to_string()).or_default() += current;
            }
        }
        nets
    }

    fn levels() -> BTreeMap<String, f64> {
        BTreeMap::from([("vdd".to_string(), 0.7), ("vss".to_string(), 0.0), ("a".to_string(), 0.0)])
    }

    #[test]
    fn power_comes_from_the_fixed_nets() {
        // Y balances when the pmos delivers what the nmos takes there (ids + igidl - igd = 416.8 pA)
        let power = reading(&inverter(400.0, -416.8), &levels()).unwrap();
        // by hand: VDD gives the pmos 416.8 pA less the 0.3 pA that leaves through its gate to A
        assert!((power * 1e12 - 0.7 * (416.8 - 0.3)).abs() < 1e-9, "{power:e}");
    }

    #[test]
    fn a_net_off_balance_by_just_over_a_picoampere_fails() {
        for (pmos_ids, passes) in [(-416.8 + 0.99, true), (-416.8 + 1.01, false), (-416.8 - 0.99, true), (-416.8 - 1.01, false)] {
            let result = reading(&inverter(400.0, pmos_ids), &levels());
            assert_eq!(result.is_ok(), passes, "pmos ids {pmos_ids} pA: {result:?}");
        }
        // the nmos's ids with its sign swapped leaves Y 800 pA off
        let error = reading(&inverter(-400.0, -416.8), &levels()).unwrap_err();
        assert!(error.contains("net y"), "{error}");
    }

    #[test]
    fn missing_or_garbled_currents_fail() {
        assert!(reading(&BTreeMap::new(), &levels()).is_err());
        let mut nets = inverter(400.0, -416.8);
        nets.remove("a");
        assert!(reading(&nets, &levels()).is_err(), "a fixed net with no device");
        let mut nets = inverter(400.0, -416.8);
        nets.insert("x1.n1".into(), f64::NAN);
        assert!(reading(&nets, &levels()).is_err());
    }

    #[test]
    fn writes_its_own_dc_netlist() {
        let text = "\
* two-level cell
.subckt PM_INVq%Y vss 3 7
r1 3 5 1.5
r2 5 7 2.0
c1 5 vss 0.01f
.ends
.subckt INVq VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.1
+ $Y=0.2
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
r9 A N_M0_g 10
x_PM vss Y N_M1_d PM_INVq%Y
c9 A VSS 0.1f
.ends
";
        let (subckt, name, groups) = dc_netlist(text, "INVq").unwrap();
        assert_eq!(name, "INVq_dc");
        assert!(subckt.contains("NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3\n"), "{subckt}");
        assert!(subckt.contains("NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3\n"), "{subckt}");
        assert!(!subckt.to_lowercase().contains("w=") && !subckt.contains("\nc") && !subckt.contains("\nr"), "{subckt}");
        assert_eq!(groups["Y"], names(&["N_M1_d", "Y"]));
        assert!(dc_netlist(text, "NOCELL").is_err());
        assert!(dc_netlist(".subckt BAD A Y\nQ1 A Y Y npn\n.ends\n", "BAD").is_err());
        assert!(dc_netlist(".subckt BAD A Y\nR1 A Y 5\n.ends\n", "BAD").is_err(), "two ports joined");
    }

    #[test]
    fn garbled_libraries_fail() {
        let folder = std::env::temp_dir().join(format!("ibra-leakage-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("bad.lib");
        let head = "library (x) {\n  leakage_power_unit : \"1pW\";\n  nom_voltage : 0.7;\n  nom_temperature : 25;\n";
        std::fs::write(&path, format!("{head}  cell (INVx1) {{\n    pin (A) {{ direction : input; }}\n  }}\n}}\n")).unwrap();
        let error = read_library(&path).unwrap_err().to_string();
        assert!(error.contains("no leakage_power group"), "{error}");
        std::fs::write(&path, format!("{head}}}\n")).unwrap();
        assert!(read_library(&path).is_err(), "no cell");
        std::fs::write(&path, format!("{head}  cell (INVx1) {{\n    leakage_power () {{ when : \"A\"; value : x; }}\n  }}\n}}\n")).unwrap();
        assert!(read_library(&path).is_err(), "a value that is no number");
        assert!(read_library(&folder.join("missing.lib")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn cards_move_only_the_clamp_to_rdsmod_2() {
        let kinds = ["bsimcmg_va".to_string()];
        let card = ".model nmos_lvt bsimcmg_va type = 1\n+geomod  = 1   rdsmod  = 0\n+rshs    = 0   rshd=0 nfin = 2\n.model other r\n+rdsmod = 0\n";
        let out = rdsmod_two(card, &kinds).unwrap();
        assert_eq!(out, ".model nmos_lvt bsimcmg_va type = 1\n+geomod  = 1   rdsmod  = 2\n+rshs    = 0   rshd=0 nfin = 2\n.model other r\n+rdsmod = 0\n");

        // a resistor just past zero, a field twice or missing, a garbled value, and no card of the kind
        for (bad, says) in [
            (card.replace("rshs    = 0", "rshs    = 1e-9"), "rshs"),
            (card.replace("nfin = 2", "rshd = 0"), "rshd"),
            (card.replace("rdsmod  = 0", ""), "rdsmod"),
            (card.replace("rshd=0", "rshd=zero"), "rshd"),
            (card.replace("bsimcmg_va", "bsim4"), "no model card"),
        ] {
            let error = format!("{:#}", rdsmod_two(&bad, &kinds).unwrap_err());
            assert!(error.contains(says), "{error}");
        }
    }

    #[test]
    fn the_checks_cards_match_characterisations() {
        // the two rewrites are written apart; on every corner of the kit they must give the same text
        let kit = Kit::named("asap7").unwrap();
        for corner in ["TT", "SS", "FF"] {
            let models = kit.corner(corner, "R").unwrap().models;
            let text = std::fs::read_to_string(&models).unwrap();
            let own = rdsmod_two(&text, &kit.osdi_kinds).unwrap();
            assert_eq!(own, crate::char::leakage::leakage_cards(&text, &kit.osdi_kinds).unwrap(), "{corner}");
            assert_eq!(own.lines().filter(|line| line.contains("rdsmod  = 2")).count(), 8, "{corner}");
        }
    }

    #[test]
    fn attempts_take_every_placing_at_one_reltol_before_the_next() {
        let list = attempts();
        assert_eq!(list.len(), 18);
        assert_eq!(list[..4], [(0, 0), (0, 1), (1, 0), (1, 1)]);
        assert_eq!(TOLERANCES[list[0].1], (1e-9, 1e-12, 1e-14));
        assert_eq!(list[6], (0, 2));
        assert_eq!(TOLERANCES[list[6].1], (1e-6, 1e-6, 1e-14));
        assert_eq!(list[12], (0, 4));
        assert_eq!(TOLERANCES[list[12].1], (1e-3, 1e-6, 1e-14));
        assert!(list.iter().all(|&(place, rung)| place < 3 && rung < TOLERANCES.len()));
    }

    #[test]
    fn reads_printed_values_by_state() {
        let log = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nstate s0p0\nv(y) = 7.0e-01\n@n.x1.nm0[ids] = 3.98e-10\nstate s1p0\nv(y) = 1.0e-06\n";
        let sections = read_sections(log).unwrap();
        assert_eq!(sections.len(), 2);
        assert_eq!(sections["s0p0"]["@n.x1.nm0[ids]"], 3.98e-10);
        assert_eq!(sections["s1p0"]["v(y)"], 1.0e-06);
        assert!(read_sections("state s0p0\nv(y) = garbage\n").is_err());
        assert!(read_sections("nothing here\n").is_err());
    }

    #[test]
    fn finds_the_transistors_of_the_dc_netlist() {
        let kit = Kit::named("asap7").unwrap();
        let found = transistors(&kit, ".subckt INVq_dc VSS VDD A Y\nNM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3\nNM1 Y A n1 VDD pmos_rvt\n.ends\n").unwrap();
        assert_eq!(found[0], Transistor { instance: "n.x1.nm0".into(), nodes: ["y", "a", "vss", "vss"].map(String::from), p_type: false });
        assert_eq!(found[1].nodes[2], "x1.n1");
        assert!(found[1].p_type);
        assert!(transistors(&kit, ".subckt X A\nNM0 A A A A pmos_nokit\n.ends\n").is_err());
        assert!(transistors(&kit, ".subckt X A\nR1 A A 1\n.ends\n").is_err());
        assert!(transistors(&kit, "NM0 A A A A nmos_rvt\n").is_err());
    }
}
