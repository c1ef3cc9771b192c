// Leakage states against an independent operating point

use crate::expr;
use crate::kit::Kit;
use crate::liberty::header::unit_scale;
use crate::liberty::syntax::{parse, Group};
use crate::sim::deck;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The sources of one state must sum to within this, in ampere.
pub const BALANCE: f64 = 1e-12;
/// A stated value may stand this share, or `FLOOR_CURRENT` times VDD, from each state it admits.
pub const SHARE: f64 = 0.03;
pub const FLOOR_CURRENT: f64 = 1e-12;

const BENCH: &str = include_str!("../../decks/leakage_check.sp");
const RUN: &str = include_str!("../../decks/leakage_check_run.sp");
const FALLBACKS: [&str; 4] = ["gmin stepping", "source stepping", "transient op", "optran"];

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
        for pin in cell.subgroups("pin") {
            let direction = pin.attribute("direction").map(|attribute| attribute.value.trim_matches('"')).unwrap_or("");
            if direction == "input" {
                inputs.push(pin.single_arg(&file)?.to_string());
            }
        }
        let mut groups = Vec::new();
        for group in cell.subgroups("leakage_power") {
            let when = group.attribute("when").map(|attribute| attribute.value.trim_matches('"').to_string()).unwrap_or_default();
            groups.push((when, number(group, "value")? * watts));
        }
        if groups.is_empty() {
            bail!("{file}:{}: cell {name} has no leakage_power group", cell.line);
        }
        cells.push(StatedCell { name, inputs, groups });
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

/// Power delivered by sources given as (voltage, branch current), when their currents balance.
pub fn reading(sources: &[(f64, f64)]) -> std::result::Result<f64, String> {
    if sources.is_empty() || sources.iter().any(|(voltage, current)| !voltage.is_finite() || !current.is_finite()) {
        return Err("no readable source currents".to_string());
    }
    let sum: f64 = sources.iter().map(|(_, current)| current).sum();
    if sum.abs() > BALANCE {
        return Err(format!("sources sum to {:.3} pA", sum * 1e12));
    }
    // a branch current flows into the + node, so a source that delivers power reads negative
    Ok(-sources.iter().map(|(voltage, current)| voltage * current).sum::<f64>())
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
    let count = cell.inputs.len();
    let references = [("VSS", 0.0), ("VDD", vdd), ("mid-supply", 0.5 * vdd)];
    let mut steps: BTreeMap<(u64, usize), String> = BTreeMap::new();
    let mut lint = crate::lint::DeckLint::for_kit(kit)?;
    let mut sources_of: Vec<Vec<(String, f64)>> = Vec::new();
    for vector in 0..1u64 << count {
        let levels = crate::switch::eval::evaluate(&discovery.circuit, ibra_vector(&discovery.table.inputs, &cell.inputs, vector))?;
        let seeds = crate::char::seeds(&discovery.circuit, &levels, vdd)?;
        for (place, (place_name, reference)) in references.iter().enumerate() {
            let tag = format!("s{vector}p{place}");

            // sources on every rail and input, shifted down by the reference
            let mut bench = String::new();
            let mut sources = Vec::new();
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
                    sources.push((name, level - reference));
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

            let deck_text = deck::fill(
                BENCH,
                &[
                    ("cell", cell.name.clone()),
                    ("state", state_name(&cell.inputs, vector)),
                    ("place", place_name.to_string()),
                    ("models", corner.models.display().to_string()),
                    ("netlist", subckt.clone()),
                    ("dc_iterations", crate::char::DC_ITERATIONS.to_string()),
                    ("temperature", temperature.to_string()),
                    ("bench", bench),
                    ("nodeset", if nodeset.is_empty() { String::new() } else { format!(".nodeset {}", nodeset.join(" ")) }),
                ],
            )?;
            lint.check(&deck_text).with_context(|| format!("bench {tag}"))?;
            std::fs::write(folder.join(format!("{tag}.sp")), deck_text)?;
            let names: Vec<String> = sources.iter().map(|(name, _)| format!("{name}#branch")).collect();
            steps.insert((vector, place), format!("source {tag}.sp\nop\nprint {}\ndestroy all\nremcirc", names.join(" ")));
            sources_of.push(sources);
        }
    }

    // Run every state with node 0 at VSS in one ngspice run, then the states whose sources do not
    // balance with node 0 at VDD, then at mid-supply. The other placings start Newton further from
    // the answer (XNOR2xp5_R at A=B=1 falls back to gmin stepping at VDD), so only those that need
    // them are run.
    let mut own: BTreeMap<u64, f64> = BTreeMap::new();
    let mut unbalanced: BTreeMap<u64, Vec<String>> = BTreeMap::new();
    for (place, (place_name, _)) in references.iter().enumerate() {
        let open: Vec<u64> = (0..1u64 << count).filter(|vector| !own.contains_key(vector)).collect();
        if open.is_empty() {
            break;
        }
        let chosen: Vec<String> = open.iter().map(|vector| steps[&(*vector, place)].clone()).collect();
        let log = run_ngspice(&folder, &format!("leakage_{place}"), &deck::fill(RUN, &[("cell", cell.name.clone()), ("place", place_name.to_string()), ("steps", chosen.join("\n"))])?)?;
        let currents = read_currents(&log)?;
        for vector in open {
            let sources: Vec<(f64, f64)> = sources_of[vector as usize * references.len() + place]
                .iter()
                .map(|(name, voltage)| Ok((*voltage, *currents.get(&format!("{name}#branch")).ok_or_else(|| anyhow!("ngspice printed no {name}#branch"))?)))
                .collect::<Result<_>>()?;
            match reading(&sources) {
                Ok(power) => {
                    own.insert(vector, power);
                }
                Err(reason) => unbalanced.entry(vector).or_default().push(format!("node 0 at {place_name}: {reason}")),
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

/// Runs one control deck with `ngspice -b` in `folder` and returns its output; a failed run or any
/// convergence fallback fails.
pub fn run_ngspice(folder: &Path, name: &str, text: &str) -> Result<String> {
    std::fs::write(folder.join(format!("{name}.sp")), text)?;
    let output = std::process::Command::new("ngspice").args(["-b", &format!("{name}.sp")]).current_dir(folder).output().context("running ngspice -b")?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log_path = folder.join(format!("{name}.log"));
    std::fs::write(&log_path, &log)?;
    if !output.status.success() {
        bail!("ngspice -b exited with {} (log {})", output.status, log_path.display());
    }
    if let Some(found) = FALLBACKS.iter().find(|word| log.to_lowercase().contains(*word)) {
        bail!("an operating point fell back to {found} (log {})", log_path.display());
    }
    // a line ngspice could not read is ignored with a warning, which the check takes as a failure
    let refused = |line: &&str| {
        let lower = line.to_lowercase();
        lower.contains("error") || (lower.contains("ignored") && !lower.contains("unrecognized parameter"))
    };
    if let Some(line) = log.lines().find(refused) {
        bail!("ngspice: {} (log {})", line.trim(), log_path.display());
    }
    Ok(log)
}

/// The switch level's vector (its inputs sorted) for a vector over the library's input order.
fn ibra_vector(sorted: &[String], library: &[String], vector: u64) -> u64 {
    library.iter().enumerate().filter(|(k, _)| vector >> k & 1 == 1).filter_map(|(_, name)| sorted.iter().position(|input| input == name)).map(|k| 1u64 << k).sum()
}

fn state_name(inputs: &[String], vector: u64) -> String {
    if inputs.is_empty() {
        return "the one state".to_string();
    }
    inputs.iter().enumerate().map(|(k, input)| format!("{input}={}", vector >> k & 1)).collect::<Vec<_>>().join(" ")
}

/// `name = value` lines of ngspice's output.
fn read_currents(log: &str) -> Result<BTreeMap<String, f64>> {
    let mut currents = BTreeMap::new();
    for line in log.lines() {
        if let Some((name, value)) = line.split_once(" = ") {
            let name = name.trim().to_lowercase();
            if name.ends_with("#branch") {
                let value: f64 = value.trim().parse().map_err(|_| anyhow!("ngspice printed `{}`, which is no current", line.trim()))?;
                currents.insert(name, value);
            }
        }
    }
    if currents.is_empty() {
        bail!("ngspice printed no source current");
    }
    Ok(currents)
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

    #[test]
    fn sources_must_balance() {
        // 0.7 V supply delivering 100 pA, returned through ground and an input
        assert!((reading(&[(0.7, -100e-12), (0.0, 99.5e-12), (0.0, 0.5e-12)]).unwrap() - 70e-12).abs() < 1e-18);
        assert!(reading(&[(0.7, -100e-12), (0.0, 98.9e-12)]).is_err(), "1.1 pA short");
        assert!(reading(&[(0.7, -100e-12), (0.0, 99.1e-12)]).is_ok(), "0.9 pA short");
        assert!(reading(&[]).is_err());
        assert!(reading(&[(0.7, f64::NAN)]).is_err());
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
    fn reads_printed_currents() {
        let currents = read_currents("vvdd_s0p0#branch = -3.54e-11\nother = 2\nv_a#branch = 1e-13\n").unwrap();
        assert_eq!(currents.len(), 2);
        assert!(read_currents("vvdd#branch = garbage\n").is_err());
        assert!(read_currents("nothing here\n").is_err());
    }
}
