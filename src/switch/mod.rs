// Switch-level model

/// Channel type of a transistor, from its model's kind in the kit file.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, serde::Serialize)]
pub enum Polarity {
    N,
    P,
}

/// Logic level of a net: driven low, driven high, driven both ways (a fight) or not driven.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, serde::Serialize)]
pub enum Level {
    Zero,
    One,
    X,
    Z,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Switch {
    pub name: String,
    pub polarity: Polarity,
    pub gate: usize,
    pub source: usize,
    pub drain: usize,
}

/// The cell as the switch level sees it: parasitic R merged, C dropped, nets by index.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct SwitchCircuit {
    pub cell: String,
    pub nets: Vec<String>,
    pub power: usize,
    pub ground: usize,
    /// Input ports sorted by name, by net; bit k of an input vector is input k.
    pub inputs: Vec<(String, usize)>,
    /// Output ports sorted by name, by net.
    pub outputs: Vec<(String, usize)>,
    pub switches: Vec<Switch>,
}

pub mod ccc;
pub mod eval;
pub mod function;

pub use eval::evaluate;

use anyhow::{bail, Context, Result};

impl Level {
    pub fn is_clean(self) -> bool {
        matches!(self, Level::Zero | Level::One)
    }

    pub fn symbol(self) -> &'static str {
        match self {
            Level::Zero => "0",
            Level::One => "1",
            Level::X => "X",
            Level::Z => "Z",
        }
    }

    pub fn from_bool(value: bool) -> Level {
        if value {
            Level::One
        } else {
            Level::Zero
        }
    }
}

/// Builds the switch view of a cell. Ports are `(name, net)` in `.subckt` order and fets are
/// `(name, polarity, gate, source, drain)`. Rail names are matched without regard to case.
pub fn build(
    cell: &str,
    nets: Vec<String>,
    ports: &[(String, usize)],
    fets: &[(String, Polarity, usize, usize, usize)],
    power: &[&str],
    ground: &[&str],
) -> Result<SwitchCircuit> {
    // check net indices
    for (name, net) in ports {
        if *net >= nets.len() {
            bail!(
                "cell {cell}: port {name} names net {net}, but the cell has {} nets",
                nets.len()
            );
        }
    }
    for (name, _, gate, source, drain) in fets {
        for (terminal, net) in [("gate", gate), ("source", source), ("drain", drain)] {
            if *net >= nets.len() {
                bail!(
                    "cell {cell}: {terminal} of {name} names net {net}, but the cell has {} nets",
                    nets.len()
                );
            }
        }
    }

    // reject repeated port names
    for (k, (name, _)) in ports.iter().enumerate() {
        if ports[..k].iter().any(|(other, _)| other == name) {
            bail!("cell {cell}: port {name} appears twice on the .subckt line");
        }
    }

    // find the rails
    let is_power = |name: &str| power.iter().any(|rail| rail.eq_ignore_ascii_case(name));
    let is_ground = |name: &str| ground.iter().any(|rail| rail.eq_ignore_ascii_case(name));
    let power_net = rail_net(cell, ports, &is_power, "power", power)?;
    let ground_net = rail_net(cell, ports, &is_ground, "ground", ground)?;
    if power_net == ground_net {
        bail!(
            "cell {cell}: power and ground ports share net {}",
            nets[power_net]
        );
    }

    // sort signal ports by how the transistors use them
    let mut on_channel = vec![false; nets.len()];
    let mut on_gate = vec![false; nets.len()];
    for (_, _, gate, source, drain) in fets {
        on_gate[*gate] = true;
        on_channel[*source] = true;
        on_channel[*drain] = true;
    }
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for (name, net) in ports {
        if is_power(name) || is_ground(name) {
            continue;
        }
        if *net == power_net || *net == ground_net {
            bail!("cell {cell}: signal port {name} sits on a rail net");
        }
        if fets.is_empty() || on_channel[*net] {
            outputs.push((name.clone(), *net));
        } else if on_gate[*net] {
            inputs.push((name.clone(), *net));
        } else {
            bail!("cell {cell}: port {name} connects to no transistor");
        }
    }

    // list pins by name, as Liberty functions and when conditions read best that way
    inputs.sort_by(|a, b| a.0.cmp(&b.0));
    outputs.sort_by(|a, b| a.0.cmp(&b.0));

    let switches = fets
        .iter()
        .map(|(name, polarity, gate, source, drain)| Switch {
            name: name.clone(),
            polarity: *polarity,
            gate: *gate,
            source: *source,
            drain: *drain,
        })
        .collect();

    Ok(SwitchCircuit {
        cell: cell.to_string(),
        nets,
        power: power_net,
        ground: ground_net,
        inputs,
        outputs,
        switches,
    })
}

fn rail_net(
    cell: &str,
    ports: &[(String, usize)],
    is_rail: &dyn Fn(&str) -> bool,
    kind: &str,
    names: &[&str],
) -> Result<usize> {
    let mut found: Option<(&str, usize)> = None;
    for (name, net) in ports.iter().filter(|(name, _)| is_rail(name)) {
        match found {
            Some((first, first_net)) if first_net != *net => {
                bail!("cell {cell}: {kind} ports {first} and {name} are on different nets")
            }
            _ => found = Some((name, *net)),
        }
    }
    found
        .map(|(_, net)| net)
        .with_context(|| format!("cell {cell}: no {kind} port among {}", names.join(", ")))
}

/// Cells shared by the tests of the switch, function and arc code.
#[cfg(test)]
pub(crate) mod cells {
    use super::*;

    pub const N: Polarity = Polarity::N;
    pub const P: Polarity = Polarity::P;

    /// Builds a cell from port names and `(name, polarity, gate, source, drain)` by net name.
    pub fn cell(
        name: &str,
        ports: &[&str],
        fets: &[(&str, Polarity, &str, &str, &str)],
    ) -> SwitchCircuit {
        let mut nets: Vec<String> = Vec::new();
        let mut index = |net: &str| match nets.iter().position(|known| known == net) {
            Some(k) => k,
            None => {
                nets.push(net.to_string());
                nets.len() - 1
            }
        };
        let port_list: Vec<(String, usize)> = ports
            .iter()
            .map(|port| (port.to_string(), index(port)))
            .collect();
        let fet_list: Vec<(String, Polarity, usize, usize, usize)> = fets
            .iter()
            .map(|(fet, polarity, gate, source, drain)| {
                (
                    fet.to_string(),
                    *polarity,
                    index(gate),
                    index(source),
                    index(drain),
                )
            })
            .collect();
        build(name, nets, &port_list, &fet_list, &["VDD"], &["VSS"]).expect("test cell builds")
    }

    /// `cell` for names built at run time.
    pub fn owned_cell(
        name: &str,
        ports: &[String],
        fets: &[(String, Polarity, String, String, String)],
    ) -> SwitchCircuit {
        let ports: Vec<&str> = ports.iter().map(String::as_str).collect();
        let fets: Vec<(&str, Polarity, &str, &str, &str)> = fets
            .iter()
            .map(|(fet, polarity, gate, source, drain)| {
                (
                    fet.as_str(),
                    *polarity,
                    gate.as_str(),
                    source.as_str(),
                    drain.as_str(),
                )
            })
            .collect();
        cell(name, &ports, &fets)
    }

    /// AOI211xp5 in the transistor order of the kit netlist.
    pub fn aoi211() -> SwitchCircuit {
        cell(
            "AOI211xp5",
            &["A1", "A2", "B", "C", "VDD", "VSS", "Y"],
            &[
                ("MM20", N, "C", "VSS", "Y"),
                ("MM3", N, "B", "VSS", "Y"),
                ("MM4", N, "A2", "net32", "Y"),
                ("MM5", N, "A1", "VSS", "net32"),
                ("MM21", P, "A2", "VDD", "net17"),
                ("MM0", P, "A1", "VDD", "net17"),
                ("MM6", P, "B", "net17", "net34"),
                ("MM7", P, "C", "net34", "Y"),
            ],
        )
    }

    pub fn tiehi() -> SwitchCircuit {
        cell(
            "TIEHIx1",
            &["H", "VDD", "VSS"],
            &[
                ("MM1", P, "net7", "VDD", "H"),
                ("MM2", N, "H", "VSS", "net7"),
            ],
        )
    }

    pub fn xnor2() -> SwitchCircuit {
        cell(
            "XNOR2xp5",
            &["A", "B", "VDD", "VSS", "Y"],
            &[
                ("MM4", N, "A", "VSS", "net015"),
                ("MM5", N, "B", "VSS", "net015"),
                ("MM6", N, "net29", "net015", "Y"),
                ("MM2", N, "B", "net43", "net29"),
                ("MM3", N, "A", "VSS", "net43"),
                ("MM11", P, "A", "VDD", "net041"),
                ("MM10", P, "B", "net041", "Y"),
                ("MM9", P, "net29", "VDD", "Y"),
                ("MM0", P, "A", "VDD", "net29"),
                ("MM1", P, "B", "VDD", "net29"),
            ],
        )
    }

    pub fn buf() -> SwitchCircuit {
        cell(
            "BUFx8",
            &["A", "VDD", "VSS", "Y"],
            &[
                ("MM0", P, "A", "VDD", "AN"),
                ("MM1", P, "AN", "VDD", "Y"),
                ("MM2", N, "A", "VSS", "AN"),
                ("MM3", N, "AN", "VSS", "Y"),
            ],
        )
    }

    /// Pull-up on A against two pull-downs, so A=0 with B=1 fights.
    pub fn fight() -> SwitchCircuit {
        cell(
            "FIGHTx1",
            &["A", "B", "VDD", "VSS", "Y"],
            &[
                ("MP", P, "A", "VDD", "Y"),
                ("MNA", N, "A", "VSS", "Y"),
                ("MNB", N, "B", "VSS", "Y"),
            ],
        )
    }

    /// A NAND2 missing its B pull-up, so A=1 with B=0 leaves Y floating.
    pub fn floating() -> SwitchCircuit {
        cell(
            "FLOATx1",
            &["A", "B", "VDD", "VSS", "Y"],
            &[
                ("MP", P, "A", "VDD", "Y"),
                ("MNA", N, "A", "mid", "Y"),
                ("MNB", N, "B", "VSS", "mid"),
            ],
        )
    }

    /// QN = NAND(A, Q) and Q = !QN, which holds Q while A is high.
    pub fn latch() -> SwitchCircuit {
        cell(
            "HOLDx1",
            &["A", "VDD", "VSS", "Q"],
            &[
                ("MP1", P, "A", "VDD", "QN"),
                ("MP2", P, "Q", "VDD", "QN"),
                ("MN1", N, "A", "mid", "QN"),
                ("MN2", N, "Q", "VSS", "mid"),
                ("MP3", P, "QN", "VDD", "Q"),
                ("MN3", N, "QN", "VSS", "Q"),
            ],
        )
    }
}

#[cfg(test)]
mod tests {
    use super::cells::*;
    use super::*;

    fn ports(names: &[(&str, usize)]) -> Vec<(String, usize)> {
        names
            .iter()
            .map(|(name, net)| (name.to_string(), *net))
            .collect()
    }

    fn nets(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn aoi211_ports_are_sorted_by_use() {
        let circuit = aoi211();
        let inputs: Vec<&str> = circuit
            .inputs
            .iter()
            .map(|(name, _)| name.as_str())
            .collect();
        let outputs: Vec<&str> = circuit
            .outputs
            .iter()
            .map(|(name, _)| name.as_str())
            .collect();
        assert_eq!(inputs, ["A1", "A2", "B", "C"]);
        assert_eq!(outputs, ["Y"]);
        assert_eq!(circuit.nets[circuit.power], "VDD");
        assert_eq!(circuit.nets[circuit.ground], "VSS");
        assert_eq!(circuit.switches.len(), 8);
    }

    #[test]
    fn rails_match_without_case() {
        let circuit = build(
            "INVx1",
            nets(&["a", "vdd", "vss", "y"]),
            &ports(&[("a", 0), ("vdd", 1), ("vss", 2), ("y", 3)]),
            &[
                ("m0".into(), Polarity::P, 0, 1, 3),
                ("m1".into(), Polarity::N, 0, 2, 3),
            ],
            &["VDD"],
            &["VSS"],
        )
        .unwrap();
        assert_eq!((circuit.power, circuit.ground), (1, 2));
        assert_eq!(circuit.inputs, ports(&[("a", 0)]));
        assert_eq!(circuit.outputs, ports(&[("y", 3)]));
    }

    #[test]
    fn unconnected_port_is_named() {
        let error = build(
            "INVx1",
            nets(&["A", "B", "VDD", "VSS", "Y"]),
            &ports(&[("A", 0), ("B", 1), ("VDD", 2), ("VSS", 3), ("Y", 4)]),
            &[
                ("M0".into(), Polarity::P, 0, 2, 4),
                ("M1".into(), Polarity::N, 0, 3, 4),
            ],
            &["VDD"],
            &["VSS"],
        )
        .unwrap_err();
        assert!(
            error
                .to_string()
                .contains("port B connects to no transistor"),
            "{error}"
        );
    }

    #[test]
    fn cell_without_transistors_has_only_outputs() {
        let circuit = build(
            "WIREx1",
            nets(&["A", "VDD", "VSS", "Y"]),
            &ports(&[("A", 0), ("VDD", 1), ("VSS", 2), ("Y", 3)]),
            &[],
            &["VDD"],
            &["VSS"],
        )
        .unwrap();
        assert!(circuit.inputs.is_empty());
        assert_eq!(circuit.outputs, ports(&[("A", 0), ("Y", 3)]));
    }

    #[test]
    fn missing_rail_fails() {
        let error = build(
            "INVx1",
            nets(&["A", "VDD", "Y"]),
            &ports(&[("A", 0), ("VDD", 1), ("Y", 2)]),
            &[],
            &["VDD"],
            &["VSS"],
        )
        .unwrap_err();
        assert!(error.to_string().contains("no ground port"), "{error}");
    }

    #[test]
    fn net_out_of_range_fails() {
        let error = build(
            "INVx1",
            nets(&["A", "VDD", "VSS", "Y"]),
            &ports(&[("A", 0), ("VDD", 1), ("VSS", 2), ("Y", 3)]),
            &[("M0".into(), Polarity::N, 0, 2, 4)],
            &["VDD"],
            &["VSS"],
        )
        .unwrap_err();
        assert!(
            error.to_string().contains("drain of M0 names net 4"),
            "{error}"
        );
    }

    #[test]
    fn shared_rail_net_fails() {
        let error = build(
            "INVx1",
            nets(&["A", "VDD"]),
            &ports(&[("A", 0), ("VDD", 1), ("VSS", 1)]),
            &[],
            &["VDD"],
            &["VSS"],
        )
        .unwrap_err();
        assert!(error.to_string().contains("share net"), "{error}");
    }
}
