// Flattened cell views

use std::collections::{HashMap, HashSet};

use anyhow::{anyhow, bail, Context};

use super::netlist::{Element, Location, Netlist, Subckt};
use super::parse::parse_value;
use crate::nets::{join, root};

/// A transistor of the flattened cell. Nets are indices into `FlatCell::nets`.
#[derive(Debug, Clone, PartialEq)]
pub struct FlatFet {
    /// Hierarchical instance name (`M0` at cell level).
    pub name: String,
    /// Model name as written (`nmos_rvt`).
    pub model: String,
    pub drain: usize,
    pub gate: usize,
    pub source: usize,
    pub bulk: usize,
    /// Instance parameters as written, `W` included.
    pub params: Vec<(String, String)>,
}

/// A two-terminal passive element of the flattened cell.
#[derive(Debug, Clone, PartialEq)]
pub struct FlatPassive {
    pub name: String,
    /// `R` or `C`.
    pub letter: char,
    pub a: usize,
    pub b: usize,
    /// Value in ohm or farad.
    pub value: f64,
}

/// A cell with its `PM_*` children expanded into one level.
/// Net names are folded to lower case; a net inside a child instance is named `instance/net`.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct FlatCell {
    pub name: String,
    /// Ports in the order of the `.subckt` line, as written there.
    pub ports: Vec<String>,
    /// Index of each port's net, in port order.
    pub port_nets: Vec<usize>,
    pub nets: Vec<String>,
    pub fets: Vec<FlatFet>,
    pub passives: Vec<FlatPassive>,
}

/// An element left after expanding the netlist's own subcircuits. Nets are indices into `Expanded::nets`.
#[derive(Debug, Clone, PartialEq)]
pub struct FlatElement {
    /// Hierarchical instance name (`x1/R0`).
    pub name: String,
    pub letter: char,
    pub nodes: Vec<usize>,
    pub reference: Option<String>,
    pub value: Vec<String>,
    pub params: Vec<(String, String)>,
    pub location: Location,
}

/// A cell, or a deck's top level, expanded through every subcircuit that the netlist defines.
/// Net names follow `FlatCell`; node 0 and `gnd` are the net `0`.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Expanded {
    pub name: String,
    pub ports: Vec<String>,
    pub port_nets: Vec<usize>,
    pub nets: Vec<String>,
    pub elements: Vec<FlatElement>,
}

/// What expansion does with an instance that a switch-level cell may not hold.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Expansion {
    /// A missing subcircuit or passed parameters are errors.
    Cell,
    /// An instance of a subcircuit defined elsewhere (a model library) stays an X element,
    /// and parameters are not evaluated.
    Lint,
}

/// Expands a cell and every subcircuit it instantiates into one level.
pub fn flatten(netlist: &Netlist, cell: &str) -> anyhow::Result<FlatCell> {
    let expanded = expand(netlist, Some(cell), Expansion::Cell)?;
    let mut flat = FlatCell {
        name: expanded.name,
        ports: expanded.ports,
        port_nets: expanded.port_nets,
        nets: expanded.nets,
        ..FlatCell::default()
    };
    for element in expanded.elements {
        match element.letter {
            'M' | 'N' => {
                if element.nodes.len() != 4 {
                    bail!(
                        "{}: transistor '{}' has {} nodes, expected drain, gate, source and bulk",
                        element.location,
                        element.name,
                        element.nodes.len()
                    );
                }
                let model = element.reference.clone().ok_or_else(|| {
                    anyhow!("{}: transistor '{}' has no model", element.location, element.name)
                })?;
                flat.fets.push(FlatFet {
                    name: element.name,
                    model,
                    drain: element.nodes[0],
                    gate: element.nodes[1],
                    source: element.nodes[2],
                    bulk: element.nodes[3],
                    params: element.params,
                });
            }
            'R' | 'C' => {
                let value = passive_value(&element)?;
                flat.passives.push(FlatPassive {
                    name: element.name,
                    letter: element.letter,
                    a: element.nodes[0],
                    b: element.nodes[1],
                    value,
                });
            }
            other => bail!(
                "{}: element '{}' ({}) is not allowed inside cell '{}'",
                element.location,
                element.name,
                other,
                flat.name
            ),
        }
    }
    Ok(flat)
}

/// Expands the subcircuit `cell`, or the deck's top-level cards when `cell` is `None`.
pub fn expand(netlist: &Netlist, cell: Option<&str>, mode: Expansion) -> anyhow::Result<Expanded> {
    // nodes named on .global cards are one net at every level
    let globals = netlist
        .controls
        .iter()
        .filter(|(card, _)| card.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".global")))
        .flat_map(|(card, _)| card.split_whitespace().skip(1).map(str::to_ascii_lowercase))
        .collect();
    let mut builder = Builder {
        netlist,
        mode,
        globals,
        expanded: Expanded::default(),
        index: HashMap::new(),
        stack: Vec::new(),
    };
    let Some(cell) = cell else {
        builder.expanded.name = "top level".to_string();
        builder.expand(&netlist.top, "", &HashMap::new())?;
        return Ok(builder.expanded);
    };
    let subckt = netlist
        .subckt(cell)
        .ok_or_else(|| anyhow!("cell '{}' is not in the netlist", cell))?;
    builder.expanded.name = subckt.name.clone();
    builder.expanded.ports = subckt.ports.clone();
    builder.stack.push(subckt.name.to_ascii_lowercase());

    // Bind ports first so they hold the lowest net indices
    let mut binding = HashMap::new();
    for port in &subckt.ports {
        let lower = port.to_ascii_lowercase();
        let net = builder.net(&lower);
        builder.expanded.port_nets.push(net);
        binding.insert(lower, net);
    }

    builder.expand(&subckt.elements, "", &binding)?;
    Ok(builder.expanded)
}

struct Builder<'a> {
    netlist: &'a Netlist,
    mode: Expansion,
    globals: HashSet<String>,
    expanded: Expanded,
    index: HashMap<String, usize>,
    stack: Vec<String>,
}

impl Builder<'_> {
    fn net(&mut self, name: &str) -> usize {
        if let Some(&net) = self.index.get(name) {
            return net;
        }
        let net = self.expanded.nets.len();
        self.expanded.nets.push(name.to_string());
        self.index.insert(name.to_string(), net);
        net
    }

    fn node(&mut self, node: &str, prefix: &str, binding: &HashMap<String, usize>) -> usize {
        let lower = node.to_ascii_lowercase();
        if lower == "0" || lower == "gnd" {
            return self.net("0");
        }
        if self.globals.contains(&lower) {
            return self.net(&lower);
        }
        if let Some(&net) = binding.get(&lower) {
            return net;
        }
        self.net(&format!("{}{}", prefix, lower))
    }

    fn expand(
        &mut self,
        elements: &[Element],
        prefix: &str,
        binding: &HashMap<String, usize>,
    ) -> anyhow::Result<()> {
        for element in elements {
            if element.letter == 'X' && self.instance(element, prefix, binding)? {
                continue;
            }
            let nodes = element
                .nodes
                .iter()
                .map(|n| self.node(n, prefix, binding))
                .collect();
            self.expanded.elements.push(FlatElement {
                name: format!("{}{}", prefix, element.name),
                letter: element.letter,
                nodes,
                reference: element.reference.clone(),
                value: element.value.clone(),
                params: element.params.clone(),
                location: element.location.clone(),
            });
        }
        Ok(())
    }

    /// Expands an instance of one of the netlist's subcircuits; false leaves it as an element.
    fn instance(
        &mut self,
        element: &Element,
        prefix: &str,
        binding: &HashMap<String, usize>,
    ) -> anyhow::Result<bool> {
        let target = element.reference.as_deref().ok_or_else(|| {
            anyhow!(
                "{}: instance '{}' names no subcircuit",
                element.location,
                element.name
            )
        })?;
        let child = match (self.netlist.subckt(target), self.mode) {
            (Some(child), _) => child,
            (None, Expansion::Lint) => return Ok(false),
            (None, Expansion::Cell) => bail!(
                "{}: instance '{}' uses subcircuit '{}', which is not in the netlist",
                element.location,
                element.name,
                target
            ),
        };
        if child.ports.len() != element.nodes.len() {
            bail!(
                "{}: instance '{}' connects {} nodes but subcircuit '{}' has {} ports",
                element.location,
                element.name,
                element.nodes.len(),
                child.name,
                child.ports.len()
            );
        }
        if !element.params.is_empty() && self.mode == Expansion::Cell {
            bail!(
                "{}: instance '{}' passes parameters, which flattening does not evaluate",
                element.location,
                element.name
            );
        }
        let lower = child.name.to_ascii_lowercase();
        if self.stack.contains(&lower) {
            bail!(
                "{}: subcircuit '{}' instantiates itself",
                element.location,
                child.name
            );
        }

        // Map child ports onto the parent's nets
        let mut inner = HashMap::new();
        for (port, node) in child.ports.iter().zip(&element.nodes) {
            let net = self.node(node, prefix, binding);
            inner.insert(port.to_ascii_lowercase(), net);
        }

        let child_prefix = format!("{}{}/", prefix, element.name.to_ascii_lowercase());
        self.stack.push(lower);
        self.expand(&child.elements, &child_prefix, &inner)?;
        self.stack.pop();
        Ok(true)
    }
}

fn passive_value(element: &FlatElement) -> anyhow::Result<f64> {
    match element.value.as_slice() {
        [text] => parse_value(text)
            .with_context(|| format!("{}: value of '{}'", element.location, element.name)),
        _ => bail!(
            "{}: '{}' needs exactly one numeric value, found '{}'",
            element.location,
            element.name,
            element.value.join(" ")
        ),
    }
}

impl FlatCell {
    /// Merges nets joined by resistors and drops every capacitor. Returns the merged cell
    /// and the new index of each old net.
    pub fn merge_resistors(&self) -> (FlatCell, Vec<usize>) {
        let mut parent: Vec<usize> = (0..self.nets.len()).collect();
        for passive in self.passives.iter().filter(|p| p.letter == 'R') {
            join(&mut parent, passive.a, passive.b);
        }
        let roots: Vec<usize> = (0..self.nets.len()).map(|n| root(&mut parent, n)).collect();

        // Number groups by their first net
        let mut group_of_root = HashMap::new();
        let mut mapping = Vec::with_capacity(self.nets.len());
        let mut members: Vec<Vec<usize>> = Vec::new();
        for (net, &r) in roots.iter().enumerate() {
            let group = *group_of_root.entry(r).or_insert_with(|| {
                members.push(Vec::new());
                members.len() - 1
            });
            members[group].push(net);
            mapping.push(group);
        }

        let nets = members
            .iter()
            .enumerate()
            .map(|(group, nets)| self.representative(group, nets, &mapping))
            .collect();

        let fets = self
            .fets
            .iter()
            .map(|fet| FlatFet {
                drain: mapping[fet.drain],
                gate: mapping[fet.gate],
                source: mapping[fet.source],
                bulk: mapping[fet.bulk],
                ..fet.clone()
            })
            .collect();

        let merged = FlatCell {
            name: self.name.clone(),
            ports: self.ports.clone(),
            port_nets: self.port_nets.iter().map(|&n| mapping[n]).collect(),
            nets,
            fets,
            passives: Vec::new(),
        };
        (merged, mapping)
    }

    fn representative(&self, group: usize, nets: &[usize], mapping: &[usize]) -> String {
        // Prefer the first port in port order
        if let Some(&port) = self.port_nets.iter().find(|&&n| mapping[n] == group) {
            return self.nets[port].clone();
        }

        // Then a cell-level name, then any name, sorted
        let names = nets.iter().map(|&n| self.nets[n].as_str());
        let best = match names.clone().filter(|name| !name.contains('/')).min() {
            Some(name) => name,
            None => names.min().expect("every group holds at least one net"),
        };
        best.to_string()
    }
}

/// The cell and every subcircuit it uses, children before their parents.
pub fn used_subckts<'a>(netlist: &'a Netlist, cell: &str) -> anyhow::Result<Vec<&'a Subckt>> {
    let top = netlist
        .subckt(cell)
        .ok_or_else(|| anyhow!("cell '{}' is not in the netlist", cell))?;
    let mut order: Vec<&Subckt> = Vec::new();
    let mut seen = HashSet::new();
    let mut stack = Vec::new();
    collect(netlist, top, &mut order, &mut seen, &mut stack)?;
    Ok(order)
}

/// Writes a cell and the subcircuits it uses for ngspice with BSIM-CMG under OSDI:
/// every M card becomes an N card and loses its `W=` parameter.
pub fn write_for_ngspice(netlist: &Netlist, cell: &str) -> anyhow::Result<String> {
    let mut text = String::new();
    for subckt in used_subckts(netlist, cell)? {
        text.push_str(".subckt ");
        text.push_str(&subckt.name);
        for port in &subckt.ports {
            text.push(' ');
            text.push_str(port);
        }
        push_params(&mut text, &subckt.params, false);
        text.push('\n');
        for element in &subckt.elements {
            text.push_str(&card(element));
            text.push('\n');
        }
        text.push_str(".ends\n\n");
    }
    Ok(text)
}

fn collect<'a>(
    netlist: &'a Netlist,
    subckt: &'a Subckt,
    order: &mut Vec<&'a Subckt>,
    seen: &mut HashSet<String>,
    stack: &mut Vec<String>,
) -> anyhow::Result<()> {
    let lower = subckt.name.to_ascii_lowercase();
    if seen.contains(&lower) {
        return Ok(());
    }
    if stack.contains(&lower) {
        bail!(
            "{}: subcircuit '{}' instantiates itself",
            subckt.location,
            subckt.name
        );
    }
    stack.push(lower.clone());
    for element in subckt.elements.iter().filter(|e| e.letter == 'X') {
        let target = element.reference.as_deref().ok_or_else(|| {
            anyhow!(
                "{}: instance '{}' names no subcircuit",
                element.location,
                element.name
            )
        })?;
        let child = netlist.subckt(target).ok_or_else(|| {
            anyhow!(
                "{}: instance '{}' uses subcircuit '{}', which is not in the netlist",
                element.location,
                element.name,
                target
            )
        })?;
        collect(netlist, child, order, seen, stack)?;
    }
    stack.pop();
    seen.insert(lower);
    order.push(subckt);
    Ok(())
}

/// One element card with the OSDI rewrites applied to M cards.
fn card(element: &Element) -> String {
    let mut text = String::new();
    let osdi = element.letter == 'M';
    if osdi {
        text.push('N');
    }
    text.push_str(&element.name);
    for node in &element.nodes {
        text.push(' ');
        text.push_str(node);
    }
    if let Some(reference) = &element.reference {
        text.push(' ');
        text.push_str(reference);
    }
    for value in &element.value {
        text.push(' ');
        text.push_str(value);
    }
    push_params(&mut text, &element.params, osdi);
    text
}

fn push_params(text: &mut String, params: &[(String, String)], drop_width: bool) {
    for (key, value) in params {
        if drop_width && key.eq_ignore_ascii_case("w") {
            continue;
        }
        text.push(' ');
        text.push_str(key);
        text.push('=');
        text.push_str(value);
    }
}

/// Writes the FETs of a merged cell as a subcircuit for DC operating points.
pub fn write_merged_subckt(merged: &FlatCell, name: &str) -> (String, Vec<String>) {
    // Name port nets first so they keep their plain names
    let mut names: Vec<Option<String>> = vec![None; merged.nets.len()];
    let mut taken = HashSet::new();
    let order = merged.port_nets.iter().copied().chain(0..merged.nets.len());
    for net in order {
        if names[net].is_none() {
            names[net] = Some(unique(&legal(&merged.nets[net]), &mut taken));
        }
    }
    let names: Vec<String> = names
        .into_iter()
        .map(|n| n.expect("every net was named above"))
        .collect();

    let mut text = format!(".subckt {}", name);
    for &net in &merged.port_nets {
        text.push(' ');
        text.push_str(&names[net]);
    }
    text.push('\n');

    let mut fet_names = HashSet::new();
    for fet in &merged.fets {
        let instance = unique(&format!("N{}", legal(&fet.name)), &mut fet_names);
        text.push_str(&instance);
        for net in [fet.drain, fet.gate, fet.source, fet.bulk] {
            text.push(' ');
            text.push_str(&names[net]);
        }
        text.push(' ');
        text.push_str(&fet.model);
        push_params(&mut text, &fet.params, true);
        text.push('\n');
    }
    text.push_str(".ends\n");
    (text, names)
}

fn legal(name: &str) -> String {
    name.chars()
        .map(|c| {
            if c.is_ascii_alphanumeric() || c == '_' {
                c
            } else {
                '_'
            }
        })
        .collect()
}

/// Returns `base`, or `base_2`, `base_3`, ... if taken, comparing without case as ngspice does.
fn unique(base: &str, taken: &mut HashSet<String>) -> String {
    let mut candidate = base.to_string();
    let mut suffix = 2;
    while taken.contains(&candidate.to_ascii_lowercase()) {
        candidate = format!("{}_{}", base, suffix);
        suffix += 1;
    }
    taken.insert(candidate.to_ascii_lowercase());
    candidate
}

#[cfg(test)]
mod tests {
    use std::path::{Path, PathBuf};
    use std::sync::OnceLock;

    use super::*;
    use crate::spice::parse::{parse_file, parse_str};

    fn case(name: &str) -> Netlist {
        let path = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/spice")
            .join(name);
        parse_file(&path).unwrap_or_else(|e| panic!("{}", e))
    }

    fn inline(text: &str) -> Netlist {
        parse_str(text, Path::new("inline.sp")).unwrap_or_else(|e| panic!("{}", e))
    }

    fn kit_r() -> &'static Netlist {
        static NETLIST: OnceLock<Netlist> = OnceLock::new();
        NETLIST.get_or_init(|| {
            let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kits");
            let path: PathBuf = Path::new(&root).join("asap7/netlist/asap7sc7p5t_28_R.sp");
            parse_file(&path).unwrap_or_else(|e| panic!("{}", e))
        })
    }

    fn names(cell: &FlatCell, nets: &[usize]) -> Vec<String> {
        nets.iter().map(|&n| cell.nets[n].clone()).collect()
    }

    fn joined(nets: &[&str], ports: &[&str], resistors: &[(usize, usize)]) -> FlatCell {
        FlatCell {
            name: "JOINED".to_string(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            port_nets: ports
                .iter()
                .map(|p| {
                    let lower = p.to_ascii_lowercase();
                    nets.iter()
                        .position(|n| *n == lower)
                        .expect("port has a net")
                })
                .collect(),
            nets: nets.iter().map(|n| n.to_string()).collect(),
            fets: Vec::new(),
            passives: resistors
                .iter()
                .enumerate()
                .map(|(i, &(a, b))| FlatPassive {
                    name: format!("r{}", i),
                    letter: 'R',
                    a,
                    b,
                    value: 1.0,
                })
                .collect(),
        }
    }

    #[test]
    fn flattens_two_level_case() {
        let cell = flatten(&case("two_level.sp"), "invtest").expect("INVTEST flattens");
        assert_eq!(cell.name, "INVTEST");
        assert_eq!(cell.ports, ["VSS", "VDD", "A", "Y"]);
        assert_eq!(names(&cell, &cell.port_nets), ["vss", "vdd", "a", "y"]);
        assert_eq!(
            cell.nets,
            [
                "vss",
                "vdd",
                "a",
                "y",
                "n_m0_d",
                "n_m0_g",
                "n_m1_d",
                "n_m1_g",
                "n_a_1",
                "x_pm_invtest%a/8",
                "x_pm_invtest%y/7"
            ]
        );

        assert_eq!(cell.fets.len(), 2);
        let m0 = &cell.fets[0];
        assert_eq!((m0.name.as_str(), m0.model.as_str()), ("M0", "nmos_rvt"));
        assert_eq!(
            names(&cell, &[m0.drain, m0.gate, m0.source, m0.bulk]),
            ["n_m0_d", "n_m0_g", "vss", "vss"]
        );
        assert!(m0.params.iter().any(|(k, v)| k == "W" && v == "5.4e-08"));

        let resistors = cell.passives.iter().filter(|p| p.letter == 'R').count();
        let capacitors = cell.passives.iter().filter(|p| p.letter == 'C').count();
        assert_eq!((resistors, capacitors), (6, 4));

        let c1 = &cell.passives[0];
        assert_eq!(c1.name, "x_pm_invtest%a/c1");
        assert_eq!(names(&cell, &[c1.a, c1.b]), ["n_a_1", "vss"]);
        assert!((c1.value - 3.36818e-18).abs() < 1e-30);
        let r1 = cell
            .passives
            .iter()
            .find(|p| p.name == "x_pm_invtest%a/r1")
            .expect("r1 of A");
        assert_eq!(names(&cell, &[r1.a, r1.b]), ["a", "x_pm_invtest%a/8"]);
        assert!((r1.value - 2.73998).abs() < 1e-12);
    }

    #[test]
    fn names_nested_nets_by_instance_path() {
        let cell = flatten(&case("nested.sp"), "TOP").expect("TOP flattens");
        assert_eq!(
            cell.nets,
            ["in", "out", "vss", "xmid/inner", "xmid/xleaf/mid", "0"]
        );
        let passive_names: Vec<&str> = cell.passives.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(passive_names, ["xmid/xleaf/R1", "xmid/xleaf/C1", "xmid/R2"]);
        assert!((cell.passives[0].value - 1e3).abs() < 1e-9);

        let (merged, mapping) = cell.merge_resistors();
        assert_eq!(merged.nets, ["in", "out", "vss", "0"]);
        assert_eq!(mapping, [0, 1, 2, 1, 0, 3]);
    }

    #[test]
    fn merges_two_level_case() {
        let cell = flatten(&case("two_level.sp"), "INVTEST").expect("INVTEST flattens");
        let (merged, mapping) = cell.merge_resistors();
        assert_eq!(merged.nets, ["vss", "vdd", "a", "y", "n_a_1"]);
        assert_eq!(mapping, [0, 1, 2, 3, 3, 2, 3, 2, 4, 2, 3]);
        assert_eq!(merged.port_nets, [0, 1, 2, 3]);
        assert!(merged.passives.is_empty());
        for fet in &merged.fets {
            assert_eq!(merged.nets[fet.gate], "a");
            assert_eq!(merged.nets[fet.drain], "y");
        }
        assert_eq!(merged.nets[merged.fets[0].source], "vss");
        assert_eq!(merged.nets[merged.fets[1].source], "vdd");
    }

    #[test]
    fn merge_prefers_sorted_cell_level_name() {
        let forward = joined(&["x/1", "b", "a"], &[], &[(0, 1), (1, 2)]);
        assert_eq!(forward.merge_resistors().0.nets, ["a"]);
        let backward = joined(&["a", "b", "x/1"], &[], &[(2, 1), (1, 0)]);
        assert_eq!(backward.merge_resistors().0.nets, ["a"]);
    }

    #[test]
    fn merge_falls_back_to_sorted_hierarchical_name() {
        let forward = joined(&["x/2", "x/1"], &[], &[(0, 1)]);
        assert_eq!(forward.merge_resistors().0.nets, ["x/1"]);
        let backward = joined(&["x/1", "x/2"], &[], &[(1, 0)]);
        assert_eq!(backward.merge_resistors().0.nets, ["x/1"]);
    }

    #[test]
    fn merge_prefers_port_over_sorted_name() {
        let cell = joined(&["z", "a", "x/1"], &["Z"], &[(1, 2), (2, 0)]);
        let (merged, mapping) = cell.merge_resistors();
        assert_eq!(merged.nets, ["z"]);
        assert_eq!(mapping, [0, 0, 0]);
    }

    #[test]
    fn merge_keeps_first_port_of_two() {
        let ba = joined(&["b", "a"], &["B", "A"], &[(0, 1)]);
        let (merged, _) = ba.merge_resistors();
        assert_eq!(merged.nets, ["b"]);
        assert_eq!(merged.port_nets, [0, 0]);

        let ab = joined(&["b", "a"], &["A", "B"], &[(0, 1)]);
        assert_eq!(ab.merge_resistors().0.nets, ["a"]);
    }

    #[test]
    fn merge_ignores_capacitors() {
        let mut cell = joined(&["a", "b"], &["A", "B"], &[]);
        cell.passives.push(FlatPassive {
            name: "c1".to_string(),
            letter: 'C',
            a: 0,
            b: 1,
            value: 1e-15,
        });
        let (merged, mapping) = cell.merge_resistors();
        assert_eq!(merged.nets, ["a", "b"]);
        assert_eq!(mapping, [0, 1]);
        assert!(merged.passives.is_empty());
    }

    #[test]
    fn global_nodes_are_one_net_at_every_level() {
        let netlist = inline(".global vdd\n.subckt INNER a\nR1 a vdd 1\n.ends\nx1 in INNER\nx2 out INNER\nV1 vdd 0 1\n");
        let top = expand(&netlist, None, Expansion::Lint).unwrap();
        assert_eq!(top.nets, ["in", "vdd", "out", "0"]);
        let local = inline(".subckt INNER a\nR1 a vdd 1\n.ends\nx1 in INNER\nx2 out INNER\n");
        assert_eq!(expand(&local, None, Expansion::Lint).unwrap().nets, ["in", "x1/vdd", "out", "x2/vdd"]);
    }

    #[test]
    fn unknown_cell_fails() {
        let error = flatten(&case("two_level.sp"), "NOCELL").expect_err("unknown cell must fail");
        assert!(error.to_string().contains("NOCELL"), "{}", error);
    }

    #[test]
    fn unknown_child_fails() {
        let netlist = inline(".subckt TOP a b\nx1 a b MISSING\n.ends\n");
        let error = flatten(&netlist, "TOP").expect_err("unknown child must fail");
        assert!(error.to_string().contains("MISSING"), "{}", error);
        assert!(write_for_ngspice(&netlist, "TOP").is_err());
    }

    #[test]
    fn other_element_letter_fails() {
        let netlist = inline(".subckt TOP a b\nR1 a b 1\nVbias a b 0.7\n.ends\n");
        let error = flatten(&netlist, "TOP").expect_err("a source inside a cell must fail");
        let shown = error.to_string();
        assert!(
            shown.contains("Vbias") && shown.contains("inline.sp:3:1"),
            "{}",
            shown
        );
    }

    #[test]
    fn instance_port_count_must_match() {
        let text = ".subckt CHILD a b c\nR1 a b 1\nR2 b c 1\n.ends\n.subckt TOP p q r\nx1 p q r CHILD\n.ends\n.subckt SHORT p q\nx1 p q CHILD\n.ends\n";
        let netlist = inline(text);
        flatten(&netlist, "TOP").expect("three nodes on three ports");
        let error = flatten(&netlist, "SHORT").expect_err("two nodes on three ports must fail");
        assert!(error.to_string().contains("2 nodes"), "{}", error);
    }

    #[test]
    fn passive_needs_one_numeric_value() {
        let netlist = inline(".subckt TOP a b\nR1 a b 1k 2k\n.ends\n");
        assert!(flatten(&netlist, "TOP").is_err());
        let netlist = inline(".subckt TOP a b\nR1 a b {rval}\n.ends\n");
        assert!(flatten(&netlist, "TOP").is_err());
    }

    #[test]
    fn recursive_subckt_fails() {
        let netlist = inline(".subckt LOOP a\nx1 a LOOP\n.ends\n");
        assert!(flatten(&netlist, "LOOP").is_err());
        assert!(write_for_ngspice(&netlist, "LOOP").is_err());
    }

    #[test]
    fn writes_two_level_case_for_ngspice() {
        let netlist = case("two_level.sp");
        let text = write_for_ngspice(&netlist, "INVTEST").expect("INVTEST writes");
        let starts: Vec<&str> = text.lines().filter(|l| l.starts_with(".subckt")).collect();
        assert_eq!(
            starts,
            [
                ".subckt PM_INVTEST%A vss 9 4 6 1",
                ".subckt PM_INVTEST%Y vss 5 2 3",
                ".subckt INVTEST VSS VDD A Y"
            ]
        );
        assert!(
            text.contains("\nNM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2\n"),
            "{}",
            text
        );
        assert!(text.contains("\nr1 9 8 2.73998\n"), "{}", text);
        assert!(
            text.contains("\nx_PM_INVTEST%A vss A N_M0_g N_M1_g N_A_1 PM_INVTEST%A\n"),
            "{}",
            text
        );
        assert!(!text.contains('$'));

        let reread = parse_str(&text, Path::new("written.sp")).unwrap_or_else(|e| panic!("{}", e));
        let before = flatten(&netlist, "INVTEST").expect("original flattens");
        let after = flatten(&reread, "INVTEST").expect("written text flattens");
        assert_eq!(before.nets, after.nets);
        assert_eq!(before.passives, after.passives);
        assert_eq!(after.fets[0].name, "NM0");
        assert!(after
            .fets
            .iter()
            .all(|f| !f.params.iter().any(|(k, _)| k.eq_ignore_ascii_case("w"))));
    }

    #[test]
    fn writes_merged_subckt_with_legal_names() {
        let cell = flatten(&case("two_level.sp"), "INVTEST").expect("INVTEST flattens");
        let (merged, _) = cell.merge_resistors();
        let (text, _) = write_merged_subckt(&merged, "INVTEST_DC");
        assert_eq!(
            text,
            ".subckt INVTEST_DC vss vdd a y\n\
             NM0 y a vss vss nmos_rvt L=2e-08 nfin=2\n\
             NM1 y a vdd vdd pmos_rvt L=2e-08 nfin=3\n\
             .ends\n"
        );
        parse_str(&text, Path::new("merged.sp")).unwrap_or_else(|e| panic!("{}", e));
    }

    #[test]
    fn merged_subckt_names_are_unique() {
        let fet = |name: &str, d, g| FlatFet {
            name: name.to_string(),
            model: "nmos_rvt".to_string(),
            drain: d,
            gate: g,
            source: 1,
            bulk: 1,
            params: vec![
                ("W".to_string(), "2.7e-08".to_string()),
                ("nfin".to_string(), "1".to_string()),
            ],
        };
        let cell = FlatCell {
            name: "ODD".to_string(),
            ports: vec!["A_B".to_string(), "VSS".to_string()],
            port_nets: vec![2, 1],
            nets: vec![
                "x%1/a".to_string(),
                "vss".to_string(),
                "a_b".to_string(),
                "x_1/a".to_string(),
                "a/b".to_string(),
            ],
            fets: vec![fet("x/M0", 0, 2), fet("x_M0", 3, 4)],
            passives: Vec::new(),
        };
        let (text, _) = write_merged_subckt(&cell, "ODD");
        assert_eq!(
            text,
            ".subckt ODD a_b vss\n\
             Nx_M0 x_1_a a_b vss vss nmos_rvt nfin=1\n\
             Nx_M0_2 x_1_a_2 a_b_2 vss vss nmos_rvt nfin=1\n\
             .ends\n"
        );
        parse_str(&text, Path::new("odd.sp")).unwrap_or_else(|e| panic!("{}", e));
    }

    #[test]
    fn kit_aoi211xp5_flattens_and_merges() {
        let cell = flatten(kit_r(), "AOI211xp5_ASAP7_75t_R").expect("AOI211xp5 flattens");
        assert_eq!(cell.ports, ["VSS", "VDD", "A2", "A1", "B", "C", "Y"]);
        assert_eq!(cell.fets.len(), 8);
        let nmos = cell.fets.iter().filter(|f| f.model == "nmos_rvt").count();
        let pmos = cell.fets.iter().filter(|f| f.model == "pmos_rvt").count();
        assert_eq!((nmos, pmos), (4, 4));
        println!(
            "AOI211xp5: {} nets, {} passives before merging",
            cell.nets.len(),
            cell.passives.len()
        );

        let (merged, _) = cell.merge_resistors();
        println!(
            "AOI211xp5: {} nets after merging: {:?}",
            merged.nets.len(),
            merged.nets
        );
        for input in ["a1", "a2", "b", "c"] {
            let gates: Vec<&FlatFet> = merged
                .fets
                .iter()
                .filter(|f| merged.nets[f.gate] == input)
                .collect();
            let n = gates.iter().filter(|f| f.model.starts_with("nmos")).count();
            let p = gates.iter().filter(|f| f.model.starts_with("pmos")).count();
            assert_eq!((n, p), (1, 1), "gates on {}", input);
        }
        assert!(merged
            .fets
            .iter()
            .all(|f| ["a1", "a2", "b", "c"].contains(&merged.nets[f.gate].as_str())));
        assert_eq!(
            names(&merged, &merged.port_nets),
            ["vss", "vdd", "a2", "a1", "b", "c", "y"]
        );
    }

    #[test]
    fn kit_tiehix1_has_two_fets() {
        let cell = flatten(kit_r(), "TIEHIx1_ASAP7_75t_R").expect("TIEHIx1 flattens");
        assert_eq!(cell.fets.len(), 2);
        assert_eq!(cell.ports, ["VSS", "VDD", "H"]);
    }

    #[test]
    fn kit_invx1_writes_for_ngspice() {
        let text = write_for_ngspice(kit_r(), "INVx1_ASAP7_75t_R").expect("INVx1 writes");
        assert!(!text.contains("W="), "{}", text);
        assert!(
            !text
                .lines()
                .any(|l| l.starts_with('M') || l.starts_with('m')),
            "{}",
            text
        );
        assert!(text.lines().any(|l| l.starts_with("NM0 ")), "{}", text);
        let reread =
            parse_str(&text, Path::new("INVx1_ASAP7_75t_R.sp")).unwrap_or_else(|e| panic!("{}", e));
        assert_eq!(
            reread.subckts.last().map(|s| s.name.as_str()),
            Some("INVx1_ASAP7_75t_R")
        );
        let cell = flatten(&reread, "INVx1_ASAP7_75t_R").expect("written INVx1 flattens");
        assert_eq!(cell.fets.len(), 2);
    }

    #[test]
    fn kit_every_cell_flattens_and_round_trips() {
        let netlist = kit_r();
        let cells: Vec<&str> = netlist
            .subckts
            .iter()
            .map(|s| s.name.as_str())
            .filter(|n| !n.starts_with("PM_"))
            .collect();
        assert_eq!(cells.len(), 208);
        for name in cells {
            let cell = flatten(netlist, name).unwrap_or_else(|e| panic!("{}: {}", name, e));
            let (merged, _) = cell.merge_resistors();
            let text =
                write_for_ngspice(netlist, name).unwrap_or_else(|e| panic!("{}: {}", name, e));
            let reread = parse_str(&text, Path::new("written.sp"))
                .unwrap_or_else(|e| panic!("{}: {}", name, e));
            let again = flatten(&reread, name).unwrap_or_else(|e| panic!("{}: {}", name, e));
            assert_eq!(again.nets, cell.nets, "{}", name);
            assert_eq!(again.passives, cell.passives, "{}", name);
            let (dc, _) = write_merged_subckt(&merged, name);
            parse_str(&dc, Path::new("merged.sp")).unwrap_or_else(|e| panic!("{}: {}", name, e));
        }
    }
}
