// Netlist lint

pub mod models;

use anyhow::{anyhow, Context, Result};
use std::collections::{BTreeSet, HashMap, VecDeque};
use std::fmt;
use std::path::{Path, PathBuf};

use crate::kit::Kit;
use crate::nets::{join, root};
use crate::spice::flatten::{expand, Expanded, Expansion, FlatElement};
use crate::spice::netlist::{Location, Netlist};
use crate::spice::parse::{parse_str, parse_value};
use models::ModelIndex;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    SourceLoop,
    UndrivenGate,
    ElementLetter,
    TieToRail,
}

impl Kind {
    pub fn label(self) -> &'static str {
        match self {
            Kind::SourceLoop => "source loop",
            Kind::UndrivenGate => "undriven gate",
            Kind::ElementLetter => "element letter",
            Kind::TieToRail => "tie to rail",
        }
    }
}

/// A finding fails lint; a note is printed and passes.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Severity {
    Finding,
    Note,
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Finding {
    /// The cell, or `top level` for a deck's own cards.
    pub unit: String,
    pub severity: Severity,
    pub kind: Kind,
    pub message: String,
}

impl fmt::Display for Finding {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let severity = match self.severity {
            Severity::Finding => "finding",
            Severity::Note => "note",
        };
        write!(f, "{}: {}: {}: {}", self.unit, severity, self.kind.label(), self.message)
    }
}

/// A kit's netlist holds M devices on OSDI models, which ibra rewrites as N; a deck goes to ngspice as it is.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Scope {
    Netlist,
    Deck,
}

/// What lint knows of a kit: its rails, its transistor models and the model files' declarations.
#[derive(Debug, Clone)]
pub struct Rules {
    pub rails: Vec<String>,
    pub n_models: Vec<String>,
    pub p_models: Vec<String>,
    pub osdi_kinds: Vec<String>,
    pub models: ModelIndex,
}

impl Rules {
    /// The kit's rules, with its own model files or the ones given in their place.
    pub fn for_kit(kit: &Kit, models: Option<&[PathBuf]>) -> Result<Rules> {
        let files = match models {
            Some(files) => files.to_vec(),
            None => kit.lint_models()?,
        };
        Ok(Rules {
            rails: kit.rails(),
            n_models: kit.n_models.clone(),
            p_models: kit.p_models.clone(),
            osdi_kinds: kit.osdi_kinds.clone(),
            models: ModelIndex::read(&files)?,
        })
    }

    fn is_rail(&self, port: &str) -> bool {
        self.rails.iter().any(|rail| rail.eq_ignore_ascii_case(port))
    }

    fn is_transistor_model(&self, model: &str) -> bool {
        self.n_models.iter().chain(&self.p_models).any(|name| name.eq_ignore_ascii_case(model))
    }

    /// The element letter that places a device on a model of this type, where lint knows one.
    fn letter_for(&self, kind: &str) -> Option<char> {
        if self.osdi_kinds.iter().any(|osdi| osdi.eq_ignore_ascii_case(kind)) {
            return Some('N');
        }
        match kind {
            "d" => Some('D'),
            "nmos" | "pmos" => Some('M'),
            "npn" | "pnp" => Some('Q'),
            "r" | "res" => Some('R'),
            "c" => Some('C'),
            _ => None,
        }
    }
}

/// Device names resolved against the netlist itself first, then the model files.
struct Names<'a> {
    own: ModelIndex,
    library: &'a ModelIndex,
}

impl<'a> Names<'a> {
    fn new(netlist: &Netlist, library: &'a ModelIndex) -> Names<'a> {
        let mut own = ModelIndex::default();
        own.add_netlist(netlist);
        Names { own, library }
    }

    fn model(&self, name: &str) -> Option<&str> {
        self.own.model(name).or_else(|| self.library.model(name))
    }

    fn subckt(&self, name: &str) -> Option<&models::SubcktBody> {
        self.own.subckt(name).or_else(|| self.library.subckt(name))
    }
}

/// The subcircuits of a netlist that no other of its subcircuits places, in file order.
pub fn top_cells(netlist: &Netlist) -> Vec<&str> {
    let placed: BTreeSet<String> = netlist
        .subckts
        .iter()
        .flat_map(|subckt| &subckt.elements)
        .filter(|element| element.letter == 'X')
        .filter_map(|element| element.reference.as_ref().map(|name| name.to_ascii_lowercase()))
        .collect();
    netlist.subckts.iter().map(|subckt| subckt.name.as_str()).filter(|name| !placed.contains(&name.to_ascii_lowercase())).collect()
}

/// The cells of a file that lint reads: every top cell, and every subcircuit named as a kit cell,
/// since a library's spare-cell macro places other cells of the same file.
pub fn cells_of<'a>(netlist: &'a Netlist, kit: &Kit) -> Vec<&'a str> {
    let top: BTreeSet<&str> = top_cells(netlist).into_iter().collect();
    netlist.subckts.iter().map(|subckt| subckt.name.as_str()).filter(|name| top.contains(name) || kit.owns(name)).collect()
}

/// Lints the given cells, and with `deck` the file's top-level cards.
pub fn lint_netlist(netlist: &Netlist, cells: &[&str], deck: bool, rules: &Rules, scope: Scope) -> Result<Vec<Finding>> {
    let mut findings = Vec::new();
    for cell in cells {
        findings.extend(lint_cell(netlist, cell, rules, scope)?);
    }
    if deck {
        findings.extend(lint_deck(netlist, rules)?);
    }
    Ok(findings)
}

/// Lints one subcircuit as a cell, whose ports are driven from outside.
pub fn lint_cell(netlist: &Netlist, cell: &str, rules: &Rules, scope: Scope) -> Result<Vec<Finding>> {
    let expanded = expand(netlist, Some(cell), Expansion::Lint)?;
    let names = Names::new(netlist, &rules.models);
    let mut findings = Vec::new();
    findings.extend(source_loops(&expanded));
    findings.extend(undriven_gates(&expanded, rules, &names, true));
    findings.extend(element_letters(&expanded, rules, &names, scope));
    findings.extend(ties_to_rails(&expanded, rules, &names));
    Ok(findings)
}

/// Lints a deck's top level as ngspice will read it, and each subcircuit placed there for tie outputs.
pub fn lint_deck(netlist: &Netlist, rules: &Rules) -> Result<Vec<Finding>> {
    let expanded = expand(netlist, None, Expansion::Lint)?;
    let names = Names::new(netlist, &rules.models);
    let mut findings = Vec::new();
    findings.extend(source_loops(&expanded));
    findings.extend(undriven_gates(&expanded, rules, &names, false));
    findings.extend(element_letters(&expanded, rules, &names, Scope::Deck));
    let mut placed = BTreeSet::new();
    for element in netlist.top.iter().filter(|element| element.letter == 'X') {
        let Some(target) = element.reference.as_deref().and_then(|name| netlist.subckt(name)) else { continue };
        if placed.insert(target.name.to_ascii_lowercase()) {
            let cell = expand(netlist, Some(&target.name), Expansion::Lint)?;
            findings.extend(ties_to_rails(&cell, rules, &names));
        }
    }
    Ok(findings)
}

type Include = (PathBuf, Option<String>);

/// The files that a netlist's `.include` and `.lib FILE SECTION` cards read, from `folder`.
fn includes(netlist: &Netlist, folder: &Path) -> Vec<(Include, Location)> {
    let mut found = Vec::new();
    for (card, location) in &netlist.controls {
        let words: Vec<&str> = card.split_whitespace().collect();
        let file = |word: &str| folder.join(word.trim_matches(|c| c == '"' || c == '\''));
        match (words.first().map(|word| word.to_ascii_lowercase()).as_deref(), words.len()) {
            (Some(".include" | ".inc"), 2) => found.push(((file(words[1]), None), location.clone())),
            (Some(".lib"), 3) => found.push(((file(words[1]), Some(words[2].to_string())), location.clone())),
            _ => {}
        }
    }
    found
}

impl Rules {
    /// Adds what the netlist's own `.include` and `.lib` cards read, from the netlist's folder.
    pub fn add_includes(&mut self, netlist: &Netlist, folder: &Path) -> Result<()> {
        for ((file, section), location) in includes(netlist, folder) {
            self.models.add_file(&file, section.as_deref()).with_context(|| location.to_string())?;
        }
        Ok(())
    }
}

/// Lints every deck before ngspice reads it. Model files named by `.include` or `.lib` are read once
/// and kept, since every deck of a cell includes the same corner file.
pub struct DeckLint {
    rules: Rules,
    folder: PathBuf,
    included: HashMap<Include, ModelIndex>,
}

impl DeckLint {
    /// Relative include paths are taken from `folder`, as ngspice takes them from its working folder.
    pub fn new(rules: Rules, folder: &Path) -> DeckLint {
        DeckLint { rules, folder: folder.to_path_buf(), included: HashMap::new() }
    }

    pub fn for_kit(kit: &Kit) -> Result<DeckLint> {
        Ok(DeckLint::new(Rules::for_kit(kit, None)?, &std::env::current_dir()?))
    }

    /// Every finding of the deck; an unreadable deck or include is an error.
    pub fn findings(&mut self, text: &str) -> Result<Vec<Finding>> {
        let netlist = parse_str(text, Path::new("deck")).map_err(|error| anyhow!("{error}"))?;
        let mut rules = self.rules.clone();
        for (key, location) in includes(&netlist, &self.folder) {
            if !self.included.contains_key(&key) {
                let mut index = ModelIndex::default();
                index.add_file(&key.0, key.1.as_deref()).with_context(|| location.to_string())?;
                self.included.insert(key.clone(), index);
            }
            rules.models.merge(&self.included[&key]);
        }
        lint_deck(&netlist, &rules)
    }

    /// Fails on any finding, naming each.
    pub fn check(&mut self, text: &str) -> Result<()> {
        let findings: Vec<Finding> = self.findings(text)?.into_iter().filter(|finding| finding.severity == Severity::Finding).collect();
        if findings.is_empty() {
            return Ok(());
        }
        let lines: Vec<String> = findings.iter().map(Finding::to_string).collect();
        Err(anyhow!("deck lint: {}", lines.join("; ")))
    }
}

// Device roles

/// Gate terminals: of M and N transistors, of X instances of the kit's transistor models, and of
/// any library subcircuit whose port reaches only transistor gates inside.
fn gate_nodes(element: &FlatElement, rules: &Rules, names: &Names) -> Vec<usize> {
    match element.letter {
        'M' => vec![element.nodes[1]],
        'N' if element.nodes.len() >= 4 => vec![element.nodes[1]],
        'X' => {
            let reference = element.reference.as_deref().unwrap_or_default();
            match names.subckt(reference) {
                Some(body) if !body.gates.is_empty() => body.gates.iter().filter_map(|&port| element.nodes.get(port).copied()).collect(),
                _ if element.nodes.len() == 4 && rules.is_transistor_model(reference) => vec![element.nodes[1]],
                _ => Vec::new(),
            }
        }
        _ => Vec::new(),
    }
}

fn is_resistor(element: &FlatElement, names: &Names) -> bool {
    match element.letter {
        'R' => true,
        'X' => element.reference.as_deref().and_then(|name| names.subckt(name)).is_some_and(|body| body.is_resistor()),
        _ => false,
    }
}

/// A V card whose value is nothing, `0` or `dc 0`: ngspice's way of writing a wire.
pub fn is_zero_volt(element: &FlatElement) -> bool {
    if element.letter != 'V' {
        return false;
    }
    let values: Vec<&str> = element.value.iter().map(String::as_str).filter(|value| !value.eq_ignore_ascii_case("dc")).collect();
    match values.as_slice() {
        [] => true,
        [value] => parse_value(value) == Ok(0.0),
        _ => false,
    }
}

/// Terminals that a device joins for DC: a transistor's channel, a resistor or inductor, and every
/// non-gate terminal of a library device built from transistors or resistors.
fn joined_nodes(element: &FlatElement, rules: &Rules, names: &Names) -> Vec<usize> {
    match element.letter {
        'M' | 'Q' => vec![element.nodes[0], element.nodes[2]],
        'N' if element.nodes.len() >= 4 => vec![element.nodes[0], element.nodes[2]],
        'R' | 'L' if element.nodes.len() >= 2 => element.nodes[..2].to_vec(),
        'X' => {
            let reference = element.reference.as_deref().unwrap_or_default();
            match names.subckt(reference) {
                Some(body) if body.can_drive() || body.is_resistor() => body.channels.iter().filter_map(|&port| element.nodes.get(port).copied()).collect(),
                _ if element.nodes.len() == 4 && rules.is_transistor_model(reference) => vec![element.nodes[0], element.nodes[2]],
                _ => Vec::new(),
            }
        }
        _ => Vec::new(),
    }
}

/// Terminals a device holds at a voltage of its own: sources, and every terminal of a library
/// device that holds a source or that nothing declares (lint reports that on its own). An X
/// instance of a `.model` holds none, so that the gate of a misplaced transistor is still judged.
fn source_nodes(element: &FlatElement, names: &Names) -> Vec<usize> {
    match element.letter {
        'V' | 'I' | 'E' => element.nodes.clone(),
        'X' => {
            let reference = element.reference.as_deref().unwrap_or_default();
            match names.subckt(reference) {
                Some(body) if !body.has_source() => Vec::new(),
                None if names.model(reference).is_some() => Vec::new(),
                _ => element.nodes.clone(),
            }
        }
        _ => Vec::new(),
    }
}

/// A readable name for a group of nets: a cell-level name before a hierarchical one, then the first in order.
fn group_name(expanded: &Expanded, nets: &[usize]) -> String {
    let names = nets.iter().map(|&net| expanded.nets[net].as_str());
    match names.clone().filter(|name| !name.contains('/')).min() {
        Some(name) => name.to_string(),
        None => names.min().unwrap_or("?").to_string(),
    }
}

// Loops of voltage sources and inductors

/// Every voltage source and inductor that lies on a loop of them, one finding a block of the graph
/// of such branches. A block of two or more branches holds a loop through each of them, and two loops
/// that meet at one net only are two blocks, so the findings do not depend on the order of the cards.
fn source_loops(expanded: &Expanded) -> Vec<Finding> {
    let branches: Vec<&FlatElement> = expanded.elements.iter().filter(|element| matches!(element.letter, 'V' | 'E' | 'L') && element.nodes.len() >= 2).collect();
    let count = expanded.nets.len();
    let mut adjacent: Vec<Vec<(usize, usize)>> = vec![Vec::new(); count];
    let mut blocks: Vec<Vec<usize>> = Vec::new();
    for (index, branch) in branches.iter().enumerate() {
        let (a, b) = (branch.nodes[0], branch.nodes[1]);
        // a branch from a net to itself is a loop alone, listed twice to pass the size test below
        if a == b {
            blocks.push(vec![index, index]);
            continue;
        }
        adjacent[a].push((b, index));
        adjacent[b].push((a, index));
    }

    // split the branches into blocks with one depth-first walk
    let unseen = usize::MAX;
    let mut order = vec![unseen; count];
    let mut low = vec![0; count];
    let mut walked: Vec<usize> = Vec::new();
    let mut clock = 0;
    for start in 0..count {
        if order[start] != unseen || adjacent[start].is_empty() {
            continue;
        }
        order[start] = clock;
        low[start] = clock;
        clock += 1;
        let mut stack: Vec<(usize, usize, usize)> = vec![(start, usize::MAX, 0)];
        while let Some(top) = stack.last_mut() {
            let (net, via, next) = *top;
            if next < adjacent[net].len() {
                top.2 += 1;
                let (other, branch) = adjacent[net][next];
                if branch == via {
                    continue;
                }
                if order[other] == unseen {
                    walked.push(branch);
                    order[other] = clock;
                    low[other] = clock;
                    clock += 1;
                    stack.push((other, branch, 0));
                } else if order[other] < order[net] {
                    walked.push(branch);
                    low[net] = low[net].min(order[other]);
                }
            } else {
                stack.pop();
                if let Some(&(parent, _, _)) = stack.last() {
                    low[parent] = low[parent].min(low[net]);
                    if low[net] >= order[parent] {
                        let mut block = Vec::new();
                        while let Some(branch) = walked.pop() {
                            block.push(branch);
                            if branch == via {
                                break;
                            }
                        }
                        blocks.push(block);
                    }
                }
            }
        }
    }

    // one finding for each block that closes a loop
    let mut findings: Vec<Finding> = blocks
        .into_iter()
        .filter(|block| block.len() >= 2)
        .map(|block| {
            let mut elements: Vec<String> = block.iter().map(|&index| branches[index].name.clone()).collect();
            elements.sort();
            elements.dedup();
            let nets: BTreeSet<&str> = block.iter().flat_map(|&index| branches[index].nodes[..2].iter().map(|&net| expanded.nets[net].as_str())).collect();
            Finding {
                unit: expanded.name.clone(),
                severity: Severity::Finding,
                kind: Kind::SourceLoop,
                message: format!(
                    "{} close a loop of voltage sources and inductors through {} (a singular matrix in ngspice)",
                    elements.join(", "),
                    nets.into_iter().collect::<Vec<_>>().join(", ")
                ),
            }
        })
        .collect();
    findings.sort();
    findings
}

// Gates that nothing drives

/// Gates whose net no port or source reaches through resistors, inductors and device channels.
/// A channel alone is no driver: a keeper's drain on the same net as its source holds nothing.
fn undriven_gates(expanded: &Expanded, rules: &Rules, names: &Names, ports_driven: bool) -> Vec<Finding> {
    let count = expanded.nets.len();
    let mut parent: Vec<usize> = (0..count).collect();
    for element in &expanded.elements {
        let nodes = joined_nodes(element, rules, names);
        for pair in nodes.windows(2) {
            join(&mut parent, pair[0], pair[1]);
        }
    }

    let mut driven = vec![false; count];
    if ports_driven {
        for &net in &expanded.port_nets {
            driven[root(&mut parent, net)] = true;
        }
    }
    if let Some(ground) = expanded.nets.iter().position(|name| name == "0") {
        driven[root(&mut parent, ground)] = true;
    }
    for element in &expanded.elements {
        for net in source_nodes(element, names) {
            driven[root(&mut parent, net)] = true;
        }
    }

    let mut gates: Vec<(usize, Vec<String>)> = Vec::new();
    for element in &expanded.elements {
        for gate in gate_nodes(element, rules, names) {
            let group = root(&mut parent, gate);
            if driven[group] {
                continue;
            }
            match gates.iter_mut().find(|(key, _)| *key == group) {
                Some((_, devices)) if devices.last() != Some(&element.name) => devices.push(element.name.clone()),
                Some(_) => {}
                None => gates.push((group, vec![element.name.clone()])),
            }
        }
    }
    gates
        .into_iter()
        .map(|(group, devices)| {
            let members: Vec<usize> = (0..count).filter(|&net| root(&mut parent, net) == group).collect();
            Finding {
                unit: expanded.name.clone(),
                severity: Severity::Finding,
                kind: Kind::UndrivenGate,
                message: format!(
                    "net {} holds the gates of {} and no port or source reaches it through resistors or device channels",
                    group_name(expanded, &members),
                    devices.join(", ")
                ),
            }
        })
        .collect()
}

// Element letters against model kinds

fn element_letters(expanded: &Expanded, rules: &Rules, names: &Names, scope: Scope) -> Vec<Finding> {
    let finding = |message: String| Finding { unit: expanded.name.clone(), severity: Severity::Finding, kind: Kind::ElementLetter, message };
    let mut findings = Vec::new();
    let mut osdi_as_m: Vec<(String, String)> = Vec::new();
    for element in &expanded.elements {
        let Some(reference) = element.reference.as_deref() else { continue };
        let model = names.model(reference);
        let subckt = names.subckt(reference).is_some();
        let letter = element.letter;
        let renamed = |to: char| format!("{to}{}", leaf(&element.name).get(1..).unwrap_or_default());

        match (letter, model, subckt) {
            ('X', _, true) => {}
            ('X', Some(kind), false) => {
                let advice = match rules.letter_for(kind) {
                    Some(to) => format!("; place it as {}", renamed(to)),
                    None => String::new(),
                };
                findings.push(finding(format!("{} is an X instance of {reference}, which is a .model of type {kind}, not a subcircuit{advice}", element.name)));
            }
            (_, None, true) => findings.push(finding(format!("{} ({letter}) names {reference}, which is a subcircuit; place it as X{}", element.name, leaf(&element.name)))),
            (_, None, false) => findings.push(finding(format!("{} names {reference}, which neither the netlist nor its model files declare", element.name))),
            (_, Some(kind), _) => match rules.letter_for(kind) {
                Some('N') if letter == 'M' && scope == Scope::Netlist => osdi_as_m.push((element.name.clone(), kind.to_string())),
                Some('N') if letter == 'M' => findings.push(finding(format!("{} is an M device on {reference} of OSDI type {kind}, which ngspice reads only as N{}", element.name, leaf(&element.name)))),
                Some(to) if to != letter => findings.push(finding(format!("{} ({letter}) names {reference} of type {kind}, which is placed with the letter {to}", element.name))),
                _ => {}
            },
        }
    }

    // one note a cell for the kit's M devices on OSDI models
    if let Some((first, kind)) = osdi_as_m.first() {
        let last = &osdi_as_m[osdi_as_m.len() - 1].0;
        findings.push(Finding {
            unit: expanded.name.clone(),
            severity: Severity::Note,
            kind: Kind::ElementLetter,
            message: format!("{} M devices ({first} to {last}) are on OSDI models of type {kind}; ibra writes them as N devices in its decks", osdi_as_m.len()),
        });
    }
    findings
}

fn leaf(name: &str) -> &str {
    name.rsplit('/').next().unwrap_or(name)
}

// Tie outputs wired straight to a rail

/// Every non-supply port that reaches a rail through resistors and zero-volt sources alone. A straight
/// wire makes the port the rail itself, held by the rail's own source. Inputs and outputs are judged
/// alike, so a cell with no transistors (every port of which is an output) needs no rule of its own.
fn ties_to_rails(expanded: &Expanded, rules: &Rules, names: &Names) -> Vec<Finding> {
    let mut rail_nets: HashMap<usize, &str> = HashMap::new();
    for (port, &net) in expanded.ports.iter().zip(&expanded.port_nets) {
        if rules.is_rail(port) {
            rail_nets.entry(net).or_insert(port);
        }
    }
    if rail_nets.is_empty() {
        return Vec::new();
    }

    let mut wires: Vec<Vec<(usize, usize)>> = vec![Vec::new(); expanded.nets.len()];
    for (index, element) in expanded.elements.iter().enumerate() {
        if (is_resistor(element, names) || is_zero_volt(element)) && element.nodes.len() >= 2 {
            let (a, b) = (element.nodes[0], element.nodes[1]);
            wires[a].push((b, index));
            wires[b].push((a, index));
        }
    }

    let mut findings = Vec::new();
    for (port, &start) in expanded.ports.iter().zip(&expanded.port_nets) {
        if rules.is_rail(port) {
            continue;
        }

        // walk the wires breadth first, so the chain named is a shortest one
        let mut came_from: HashMap<usize, (usize, usize)> = HashMap::new();
        let mut queue = VecDeque::from([start]);
        let mut reached = None;
        while let Some(net) = queue.pop_front() {
            if rail_nets.contains_key(&net) {
                reached = Some(net);
                break;
            }
            for &(other, element) in &wires[net] {
                if other != start && !came_from.contains_key(&other) {
                    came_from.insert(other, (net, element));
                    queue.push_back(other);
                }
            }
        }
        let Some(rail) = reached else { continue };
        let mut chain = Vec::new();
        let mut net = rail;
        while net != start {
            let (previous, element) = came_from[&net];
            chain.push(expanded.elements[element].name.clone());
            net = previous;
        }
        chain.reverse();
        let through = if chain.is_empty() { "directly".to_string() } else { format!("through {}", chain.join(", ")) };
        findings.push(Finding {
            unit: expanded.name.clone(),
            severity: Severity::Finding,
            kind: Kind::TieToRail,
            message: format!("{port} is wired straight to {} {through}", rail_nets[&rail]),
        });
    }
    findings
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> Netlist {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lint").join(name);
        crate::spice::parse::parse_file(&path).unwrap_or_else(|error| panic!("{error}"))
    }

    fn inline(text: &str) -> Netlist {
        parse_str(text, Path::new("inline.sp")).unwrap_or_else(|error| panic!("{error}"))
    }

    fn rules(kit: &str) -> Rules {
        Rules::for_kit(&Kit::named(kit).unwrap(), None).unwrap()
    }

    fn messages(findings: &[Finding], kind: Kind) -> Vec<String> {
        findings.iter().filter(|finding| finding.kind == kind && finding.severity == Severity::Finding).map(|finding| finding.message.clone()).collect()
    }

    fn deck(name: &str, kit: &str) -> Vec<Finding> {
        lint_deck(&case(name), &rules(kit)).unwrap()
    }

    fn cell(name: &str, kit: &str) -> Vec<Finding> {
        let netlist = case(name);
        let cells = top_cells(&netlist);
        lint_netlist(&netlist, &cells, false, &rules(kit), Scope::Netlist).unwrap()
    }

    #[test]
    fn loop_of_three_sources_names_all_three() {
        let loops = messages(&deck("loop_three.sp", "asap7"), Kind::SourceLoop);
        println!("{loops:?}");
        assert_eq!(loops.len(), 1);
        assert!(loops[0].starts_with("V1, V2, V3 close a loop") && loops[0].contains("through 0, a, b"), "{}", loops[0]);
    }

    #[test]
    fn chain_of_three_sources_is_no_loop() {
        assert!(deck("chain_three.sp", "asap7").is_empty());
    }

    #[test]
    fn loop_through_an_inductor() {
        let loops = messages(&deck("loop_inductor.sp", "asap7"), Kind::SourceLoop);
        assert_eq!(loops.len(), 1);
        assert!(loops[0].starts_with("L1, V1 close a loop"), "{}", loops[0]);
    }

    #[test]
    fn two_loops_in_both_orders_of_the_cards() {
        let forward = messages(&deck("two_loops.sp", "asap7"), Kind::SourceLoop);
        let backward = messages(&deck("two_loops_reversed.sp", "asap7"), Kind::SourceLoop);
        println!("{forward:?}");
        assert_eq!(forward.len(), 2, "two loops that meet only at node 0 are two findings");
        assert!(forward[0].starts_with("L1, V3 ") && forward[1].starts_with("V1, V2 "), "{forward:?}");
        assert_eq!(forward, backward);
    }

    #[test]
    fn source_on_one_net_is_a_loop() {
        let findings = lint_deck(&inline("V1 a a 0.7\nR1 a 0 1k\n"), &rules("asap7")).unwrap();
        assert_eq!(messages(&findings, Kind::SourceLoop).len(), 1);
    }

    #[test]
    fn gate_reached_only_through_a_capacitor_is_undriven() {
        let floating = messages(&cell("floating_gate.sp", "asap7"), Kind::UndrivenGate);
        assert_eq!(floating, ["net g holds the gates of M0, M1 and no port or source reaches it through resistors or device channels"]);
        assert!(messages(&cell("driven_gate.sp", "asap7"), Kind::UndrivenGate).is_empty(), "a resistor to the port drives the gates");
    }

    #[test]
    fn channel_that_leads_back_to_its_own_net_drives_nothing() {
        let alone = messages(&cell("keeper_alone.sp", "asap7"), Kind::UndrivenGate);
        assert_eq!(alone.len(), 1);
        assert!(alone[0].starts_with("net kap holds the gates of M1 "), "{}", alone[0]);
        assert!(messages(&cell("keeper_joined.sp", "asap7"), Kind::UndrivenGate).is_empty());
    }

    #[test]
    fn gate_of_an_unlisted_library_transistor_is_found_from_its_body() {
        let undriven = messages(&cell("unlisted_fet.sp", "sky130"), Kind::UndrivenGate);
        assert_eq!(undriven.len(), 1);
        assert!(undriven[0].starts_with("net g holds the gates of X0, X1 "), "{}", undriven[0]);
    }

    #[test]
    fn global_supply_reaches_gates_inside_subcircuits() {
        let text = ".global vdd\n.subckt HALF y\nNM1 y vdd 0 0 nmos_rvt L=2e-08 nfin=2\n.ends\nvvdd vdd 0 0.7\nx1 y HALF\ncload y 0 1f\n";
        assert!(lint_deck(&inline(text), &rules("asap7")).unwrap().is_empty());
        let local = lint_deck(&inline(&text[".global vdd\n".len()..]), &rules("asap7")).unwrap();
        assert_eq!(messages(&local, Kind::UndrivenGate).len(), 1, "without .global the subcircuit's vdd is its own net");
    }

    #[test]
    fn deck_input_with_no_source_is_undriven() {
        let undriven = messages(&deck("undriven_input.sp", "asap7"), Kind::UndrivenGate);
        assert_eq!(undriven.len(), 1);
        assert!(undriven[0].starts_with("net a holds the gates of NM0, NM1"), "{}", undriven[0]);
        assert!(deck("deck_n.sp", "asap7").is_empty());
    }

    #[test]
    fn element_letters_by_model_kind() {
        let letters = messages(&cell("letters.sp", "asap7"), Kind::ElementLetter);
        for line in &letters {
            println!("{line}");
        }
        let expected = [
            "X0 is an X instance of dpw, which is a .model of type d, not a subcircuit; place it as D0",
            "Q1 (Q) names RPOLY, which is a subcircuit; place it as XQ1",
            "R2 (R) names RPOLY, which is a subcircuit; place it as XR2",
            "D3 (D) names npn1 of type npn, which is placed with the letter Q",
            "XM6 names nowhere, which neither the netlist nor its model files declare",
        ];
        assert_eq!(letters, expected, "X4 on a subcircuit and D5 on a diode model are right");
    }

    #[test]
    fn m_on_osdi_model_is_a_note_in_the_kit_and_a_finding_in_a_deck() {
        let netlist = case("floating_gate.sp");
        let findings = lint_cell(&netlist, "FLOATx1", &rules("asap7"), Scope::Netlist).unwrap();
        assert!(messages(&findings, Kind::ElementLetter).is_empty());
        let notes: Vec<&Finding> = findings.iter().filter(|finding| finding.severity == Severity::Note).collect();
        assert_eq!(notes.len(), 1);
        assert!(notes[0].message.starts_with("2 M devices (M0 to M1)"), "{}", notes[0]);

        let letters = messages(&deck("deck_m.sp", "asap7"), Kind::ElementLetter);
        assert_eq!(letters.len(), 2);
        assert!(letters[0].contains("reads only as NM0"), "{}", letters[0]);
    }

    #[test]
    fn tie_output_on_a_one_millivolt_source_is_no_wire() {
        assert!(cell("tie_1mv.sp", "sky130").is_empty());
        let ties = messages(&cell("tie_zero.sp", "sky130"), Kind::TieToRail);
        assert_eq!(ties, ["LO is wired straight to VGND through V1", "HI is wired straight to VPWR through V0, R0"]);
    }

    #[test]
    fn zero_volt_sources_as_ngspice_reads_them() {
        let source = |text: &str| {
            let netlist = inline(text);
            expand(&netlist, None, Expansion::Lint).unwrap().elements.remove(0)
        };
        for wire in ["V1 a b 0\n", "V1 a b dc 0\n", "V1 a b DC 0V\n", "V1 a b\n", "V1 a b 0.0\n"] {
            assert!(is_zero_volt(&source(wire)), "{wire}");
        }
        for not_wire in ["V1 a b 1m\n", "V1 a b dc 1e-3\n", "V1 a b pwl(0 0 1n 0)\n", "V1 a b -1u\n", "R1 a b 0\n"] {
            assert!(!is_zero_volt(&source(not_wire)), "{not_wire}");
        }
    }

    #[test]
    fn deck_lint_reads_includes_and_fails_on_findings() {
        let mut lint = DeckLint::for_kit(&Kit::named("asap7").unwrap()).unwrap();
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lint");
        let text = |name: &str| std::fs::read_to_string(folder.join(name)).unwrap();
        lint.check(&text("deck_n.sp")).expect("N devices on OSDI models are clean");
        let error = lint.check(&text("deck_m.sp")).expect_err("M devices on OSDI models fail");
        assert!(error.to_string().contains("M0 is an M device"), "{error}");

        // a missing include and a garbled card fail before any finding is judged
        let missing = lint.check("* deck\n.include /no/such/models.pm\nV1 a 0 1\nR1 a 0 1\n.end\n").expect_err("a missing include must fail");
        assert!(format!("{missing:#}").contains("/no/such/models.pm"), "{missing:#}");
        assert!(lint.check("* deck\nR1 a 0 0.0x1\n.end\n").is_err());
    }

    #[test]
    fn kit_cells_are_clean() {
        let kit = Kit::named("asap7").unwrap();
        let rules = rules("asap7");
        for cell in ["AOI211xp5_ASAP7_75t_SL", "TIEHIx1_ASAP7_75t_R", "FAx1_ASAP7_75t_L"] {
            let netlist = crate::spice::parse::parse_file(&kit.netlist_of(cell).unwrap()).unwrap();
            let findings = lint_cell(&netlist, cell, &rules, Scope::Netlist).unwrap();
            println!("{cell}: {findings:?}");
            assert!(findings.iter().all(|finding| finding.severity == Severity::Note), "{findings:?}");
        }
    }
}
