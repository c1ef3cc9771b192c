// Leakage by DC operating point

use super::{Conditions, Fixture};
use crate::kit::{DeviceCurrent, Kit, Terminal};
use crate::sim::cache::{cached, ngspice_version};
use crate::sim::deck;
use crate::sim::session::Session;
use crate::switch::{Level, Polarity, SwitchCircuit};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// The devices' own currents must sum to zero within this at every net that no source fixes, in ampere.
pub const KCL_LIMIT: f64 = 1e-12;

/// Power of one state and the worst current balance at the nets that no source fixes.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StatePower {
    /// Power delivered by all sources, in watt.
    pub power: f64,
    /// Sum of the devices' currents at the worst net that no source fixes, in ampere, and that net.
    pub residual: f64,
    pub net: String,
}

/// A transistor of the leakage deck: its instance as ngspice names it, the deck node of each
/// terminal (d, g, s, b) and its channel type.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub instance: String,
    pub nodes: [String; 4],
    pub polarity: Polarity,
}

/// The transistors of the fixture's R-merged subcircuit, with their nodes as instance `x1` places them.
pub fn devices(kit: &Kit, fixture: &Fixture) -> Result<Vec<Device>> {
    let mut lines = fixture.merged_netlist.lines();
    let header: Vec<&str> = lines.next().unwrap_or("").split_whitespace().collect();
    if header.first().is_none_or(|word| !word.eq_ignore_ascii_case(".subckt")) || header.len() < 2 {
        bail!("{}: the merged subcircuit does not open with a .subckt line", fixture.cell);
    }
    let ports = &header[2..];
    let port_nodes = fixture.port_nodes(true);
    if ports.len() != port_nodes.len() {
        bail!("{}: the merged subcircuit has {} ports and its instance {}", fixture.cell, ports.len(), port_nodes.len());
    }
    let node = |net: &str| match ports.iter().position(|port| port.eq_ignore_ascii_case(net)) {
        Some(k) => port_nodes[k].to_lowercase(),
        None => format!("x1.{}", net.to_lowercase()),
    };
    let mut devices = Vec::new();
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            Some(word) if word.eq_ignore_ascii_case(".ends") => break,
            Some(word) if word.starts_with(['N', 'n']) && words.len() >= 6 => {
                let polarity = kit.polarity(words[5]).ok_or_else(|| anyhow!("{}: device {} has model {}, which the kit does not list", fixture.cell, words[0], words[5]))?;
                devices.push(Device { instance: format!("n.x1.{}", words[0].to_lowercase()), nodes: [node(words[1]), node(words[2]), node(words[3]), node(words[4])], polarity });
            }
            _ => bail!("{}: the merged subcircuit holds `{line}`, which is no device card", fixture.cell),
        }
    }
    if devices.is_empty() {
        bail!("{}: the merged subcircuit holds no device", fixture.cell);
    }
    Ok(devices)
}

/// Current into each terminal (d, g, s, b) of one device from its operating-point values, one a
/// kit current in the kit's order. The values of ids, the gate currents and iii follow the model's
/// own frame, so their drain is the card's s while the channel runs reversed.
pub fn terminal_currents(currents: &[DeviceCurrent], values: &[f64], polarity: Polarity, drain_voltage: f64, source_voltage: f64) -> Result<[f64; 4]> {
    if values.len() != currents.len() {
        bail!("{} values for {} device currents", values.len(), currents.len());
    }
    let forward = match polarity {
        Polarity::N => drain_voltage >= source_voltage,
        Polarity::P => drain_voltage <= source_voltage,
    };
    let index = |terminal: Terminal| match (terminal, forward) {
        (Terminal::D, _) | (Terminal::Drain, true) | (Terminal::Source, false) => 0,
        (Terminal::G, _) => 1,
        (Terminal::S, _) | (Terminal::Source, true) | (Terminal::Drain, false) => 2,
        (Terminal::B, _) => 3,
    };
    let mut into = [0.0; 4];
    for (current, &value) in currents.iter().zip(values) {
        if !value.is_finite() {
            bail!("operating-point value {} is not a number", current.value);
        }
        into[index(current.into)] += value;
        into[index(current.out)] -= value;
    }
    Ok(into)
}

/// Power delivered at the nets that sources fix, from the current that flows into the devices at
/// each net (`fixed` gives each such net's level). Every other net must balance within the limit.
///
/// Summed over the whole cell the devices' values balance by construction, so a whole-cell sum would
/// check nothing. The guard therefore sits at each net that no source fixes, where the sum is
/// Newton's residual with the round-off of the models' internal nodes. The sources' own branch
/// currents are not used, because each is the small difference of terms near G*V across the models'
/// 1 mOhm series resistors and carries a round-off that grows with the device count (BUFx8_L at A=1
/// sums to -4.98 pA).
pub fn state_power(nets: &BTreeMap<String, f64>, fixed: &BTreeMap<String, f64>) -> std::result::Result<StatePower, String> {
    if nets.is_empty() || fixed.is_empty() {
        return Err("no device currents to sum".to_string());
    }
    if let Some((name, _)) = nets.iter().find(|(_, current)| !current.is_finite()) {
        return Err(format!("the current at net {name} is not a number"));
    }
    if let Some(name) = fixed.keys().find(|name| !nets.contains_key(*name)) {
        return Err(format!("no device reaches net {name}, which a source fixes"));
    }

    // sum the power at the fixed nets
    let power = fixed.iter().map(|(name, level)| level * nets[name]).sum();

    // find the worst residual elsewhere
    let mut worst = StatePower { power, residual: 0.0, net: String::new() };
    for (name, current) in nets.iter().filter(|(name, _)| !fixed.contains_key(*name)) {
        if current.abs() > worst.residual.abs() || worst.net.is_empty() {
            worst.residual = *current;
            worst.net = name.clone();
        }
    }
    if worst.residual.abs() > KCL_LIMIT {
        return Err(format!("the devices' currents at net {} sum to {:.3} pA, over the {:.0} pA limit", worst.net, worst.residual * 1e12, KCL_LIMIT * 1e12));
    }
    Ok(worst)
}

/// Newton's relative tolerance (`reltol`), voltage tolerance (`vntol`) and current tolerance
/// (`abstol`) of one operating point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tolerance {
    pub relative: f64,
    pub voltage: f64,
    pub current: f64,
}

impl std::fmt::Display for Tolerance {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(formatter, "reltol {:e}, vntol {:e}, abstol {:e}", self.relative, self.voltage, self.current)
    }
}

/// Newton's (reltol, vntol) rungs in the order tried.
///
/// At ngspice's vntol of 1 uV Newton can stop with a wide output a few pA off balance at every
/// placing, because a step of 1 uV still passes there (BUFx8_L at SS and A=0: Y at -1.81 pA,
/// NAND4xp75_SL at TT and A=B=C=D=1: Y at -2.34 pA). Reltol 1e-9 with vntol 1 pV balances both within
/// 0.001 pA. On the leakage cards it balanced every state of the 169 listed cells in R at TT, L at SS
/// and FF and SL at TT, SS and FF with node 0 at VSS, in about the time that reltol 1e-6 took.
/// Reltol 1e-6 and ngspice's 1e-3 are left for a state whose Newton falls back at the rung before.
pub const NEWTON_RUNGS: [(f64, f64); 3] = [(1e-9, 1e-12), (1e-6, 1e-6), (1e-3, 1e-6)];

/// Every run of a state in the order tried: (placing of node 0, its level, tolerances). Each rung
/// of `NEWTON_RUNGS` runs at every placing before the next, with an abstol of 0.01 pA and then
/// ngspice's 1 pA. On the kit's cards 1 pA left a state of tens of pA up to 1.5% off (AOI211xp5_R at
/// A1=A2=B=C=1 read 11.08 pW at 1 pA and 10.92 pW at 0.01 pA), and on the leakage cards both read
/// 10.93 pW.
pub fn attempts(vdd: f64) -> Vec<(&'static str, f64, Tolerance)> {
    let mut list = Vec::new();
    for (relative, voltage) in NEWTON_RUNGS {
        for (place, reference) in [("VSS", 0.0), ("VDD", vdd), ("mid-supply", 0.5 * vdd)] {
            for current in [1e-14, 1e-12] {
                list.push((place, reference, Tolerance { relative, voltage, current }));
            }
        }
    }
    list
}

/// Operating point of one input state on the R-merged extraction, read from the devices' own currents.
///
/// The state runs with node 0 at VSS and, when a net that no source fixes does not balance, again with
/// node 0 at VDD and then at mid-supply, over the tolerances of `attempts`. The circuit is the same,
/// and the reading kept is the first that balances within the limit. On the leakage cards the
/// placing moves Newton's path rather than its round-off, and a state that stops short at one
/// placing can balance at another (OA331x2_SL at TT and A1=A2=A3=0 B1=B2=1 B3=0 C1=1, at reltol
/// 1e-6: x1.noxref_12 at -1.95 pA with node 0 at VSS, within 0.001 pA at VDD).
///
/// With a cache on the fixture the kept reading is looked up first, under the decks of every attempt.
pub fn measure_state(session: &mut Session, fixture: &Fixture, kit: &Kit, conditions: &Conditions, vector: u64) -> Result<StatePower> {
    let state = fixture.vector_name(vector);
    let currents = kit.device_currents()?;
    let cards = fixture_cards(fixture, kit)?;

    // key the state
    let lookup = match fixture.cache {
        Some(cache) => {
            let mut parts = Vec::new();
            for (_, reference, tolerance) in attempts(conditions.vdd) {
                parts.push(state_deck(fixture, &cards, conditions, vector, reference, tolerance)?);
            }
            let at_ground = parts[0].clone();
            let version = ngspice_version(session)?;
            // Hash the measuring code and the kit's currents as well, so that an edit to either never serves an older result.
            parts.extend([format!("{conditions:?}"), format!("{currents:?}"), include_str!("leakage.rs").to_string(), include_str!("../sim/session.rs").to_string()]);
            Some((cache, cache.key("leakage state", &at_ground, None, &version, &parts)?))
        }
        None => None,
    };

    // run with node 0 at VSS, then at VDD, then at mid-supply
    let mut run = || {
        let mut unbalanced = Vec::new();
        for (place, reference, tolerance) in attempts(conditions.vdd) {
            let deck = state_deck(fixture, &cards, conditions, vector, reference, tolerance)?;
            match read_state(session, fixture, kit, conditions, vector, &deck) {
                Ok(Ok(reading)) => return Ok(reading),
                // a run that falls back or does not balance is left for the next attempt, and named if none balances
                Ok(Err(reason)) => unbalanced.push(format!("node 0 at {place}, {tolerance}: {reason}")),
                Err(error) => return Err(error.context(format!("{} leakage state {state}, node 0 at {place}, {tolerance}", fixture.cell))),
            }
        }
        bail!("{} leakage state {state}: {}", fixture.cell, unbalanced.join("; "))
    };
    match lookup {
        Some((cache, key)) => cached(cache, &key, run),
        None => run(),
    }
}

/// Leakage of one stored state: the operating point starts from `seeds` on every merged net (see
/// `leaking_seeds` for a net that they leave between the rails), and each net of `expected` must
/// end within 10% of the supply of its level, or the state settled elsewhere and the run is an
/// error naming it. The attempts of `measure_state` follow a run that does not converge or balance.
#[allow(clippy::too_many_arguments)]
pub fn measure_stored(session: &mut Session, fixture: &Fixture, kit: &Kit, conditions: &Conditions, vector: u64, seeds: &[f64], state: &str, expected: &[(usize, bool)]) -> Result<StatePower> {
    let cards = fixture_cards(fixture, kit)?;
    let mut unbalanced = Vec::new();
    for (place, reference, tolerance) in attempts(conditions.vdd) {
        match run_stored(session, fixture, &cards, kit, conditions, vector, seeds, state, expected, reference, tolerance)? {
            Ok(reading) => return Ok(reading),
            Err(reason) => unbalanced.push(format!("node 0 at {place}, {tolerance}: {reason}")),
        }
    }
    bail!("{} leakage state {state} at {}: {}", fixture.cell, fixture.vector_name(vector), unbalanced.join("; "))
}

/// One attempt of `measure_stored`. The outer error is a failed run or a state that settled
/// elsewhere, the inner one a reading that does not converge or balance.
#[allow(clippy::too_many_arguments)]
pub fn run_stored(
    session: &mut Session,
    fixture: &Fixture,
    cards: &str,
    kit: &Kit,
    conditions: &Conditions,
    vector: u64,
    seeds: &[f64],
    state: &str,
    expected: &[(usize, bool)],
    reference: f64,
    tolerance: Tolerance,
) -> Result<std::result::Result<StatePower, String>> {
    let seeds = leaking_seeds(&fixture.source.circuit, seeds, conditions.vdd)?;
    let deck = seeded_state_deck(fixture, cards, conditions, vector, &seeds, state, reference, tolerance)?;
    let watched: Vec<String> = expected.iter().map(|(net, _)| format!("x1.{}", fixture.merged_names[*net])).collect();
    let (reading, values) = match read_watched(session, fixture, kit, conditions, vector, &deck, &watched)? {
        Ok(found) => found,
        Err(reason) => return Ok(Err(reason)),
    };

    // the stored nets must hold the state's levels
    let named: Vec<(&str, bool)> = expected.iter().map(|(net, high)| (fixture.merged_names[*net].as_str(), *high)).collect();
    let elsewhere = off_their_rails(&named, &values, reference, conditions.vdd);
    if !elsewhere.is_empty() {
        bail!("{} leakage state {state} at {} settled elsewhere: {}", fixture.cell, fixture.vector_name(vector), elsewhere.join(", "));
    }
    Ok(Ok(reading))
}

/// `seeds` with every net that they place between the rails moved to the rail of the channels that
/// reach it, where only one channel type does. Rail seeds and a net that both types reach keep theirs.
///
/// The machine leaves a floating net of a stored state at mid-supply, and an off stack's inner node
/// started there can send Newton to gmin stepping at every tolerance and placing of node 0.
/// DHLx1_SL at TT, CLK=0 D=0 holding Q at 0 fell back from n_10_1 at mid-supply, between the off
/// NM2 and NM3, and gmin stepping then settled at Q=1. Started at VSS it converges on the first
/// attempt. Over the seven cells of `cells/seq.txt` in R, L and SL at TT, SS and FF, 84 of the 828
/// stored states fell back at every attempt from mid-supply and none from the leaking rail, while
/// the opposite rail left 28. The 744 states that converged either way read the same.
pub fn leaking_seeds(circuit: &SwitchCircuit, seeds: &[f64], vdd: f64) -> Result<Vec<f64>> {
    if let Some(seed) = seeds.iter().find(|seed| !seed.is_finite()) {
        bail!("{}: seed {seed} is not a voltage", circuit.cell);
    }

    // read a seed between the rails as a floating net
    let between = |seed: f64| seed > 0.0 && seed < vdd;
    let levels: Vec<Level> = seeds
        .iter()
        .map(|&seed| match seed {
            seed if between(seed) => Level::Z,
            seed if seed >= vdd => Level::One,
            _ => Level::Zero,
        })
        .collect();

    // take the rail of its channels where only one type reaches it
    let rails = super::seeds(circuit, &levels, vdd)?;
    Ok(seeds.iter().zip(rails).map(|(&seed, rail)| if between(seed) && !between(rail) { rail } else { seed }).collect())
}

/// Each net of `expected` whose voltage, measured with node 0 at `reference`, lies more than 10% of
/// the supply from the rail of its level.
pub fn off_their_rails(expected: &[(&str, bool)], values: &[f64], reference: f64, vdd: f64) -> Vec<String> {
    let mut off = Vec::new();
    for ((net, high), value) in expected.iter().zip(values) {
        let level = value + reference;
        let rail = if *high { vdd } else { 0.0 };
        if (level - rail).abs() > 0.1 * vdd {
            off.push(format!("{net} at {level:.3} V, not {}", *high as u8));
        }
    }
    if values.len() != expected.len() {
        off.push(format!("{} voltages read for {} nets", values.len(), expected.len()));
    }
    off
}

/// One operating point with every source shifted down by `reference` (node 0 at VSS for 0, at VDD
/// for VDD, between them for mid-supply). The outer error is a failed run, the inner one a reading
/// whose devices' currents do not balance at some net or whose Newton did not converge.
pub fn run_state(session: &mut Session, fixture: &Fixture, kit: &Kit, conditions: &Conditions, vector: u64, reference: f64, tolerance: Tolerance) -> Result<std::result::Result<StatePower, String>> {
    let deck = state_deck(fixture, &fixture_cards(fixture, kit)?, conditions, vector, reference, tolerance)?;
    read_state(session, fixture, kit, conditions, vector, &deck)
}

/// Runs one leakage deck of input state `vector` and reads it as `run_state` does.
pub fn read_state(session: &mut Session, fixture: &Fixture, kit: &Kit, conditions: &Conditions, vector: u64, deck: &str) -> Result<std::result::Result<StatePower, String>> {
    Ok(read_watched(session, fixture, kit, conditions, vector, deck, &[])?.map(|(reading, _)| reading))
}

/// `read_state`, with the voltage of each node of `watched` at the operating point.
fn read_watched(session: &mut Session, fixture: &Fixture, kit: &Kit, conditions: &Conditions, vector: u64, deck: &str, watched: &[String]) -> Result<std::result::Result<(StatePower, Vec<f64>), String>> {
    let currents = kit.device_currents()?;
    let devices = devices(kit, fixture)?;

    // name every node voltage and device value to read
    let mut nodes: Vec<String> = devices.iter().flat_map(|device| device.nodes.iter().cloned()).collect();
    nodes.sort();
    nodes.dedup();
    let mut names: Vec<String> = nodes.iter().map(|node| format!("v({node})")).collect();
    for device in &devices {
        names.extend(currents.iter().map(|current| format!("@{}[{}]", device.instance, current.value)));
    }
    names.extend(watched.iter().map(|node| format!("v({node})")));

    // run the operating point; a Newton that does not converge is an outcome of this attempt, any other failure an error
    session.load(deck)?;
    let values = session.operating_point(&names);
    session.unload()?;
    let values = match values {
        Ok(values) => values,
        Err(error) if unconverged(&format!("{error:#}")) => return Ok(Err(format!("{error:#}"))),
        Err(error) => return Err(error),
    };

    // place each device's values on its nets
    let voltage: BTreeMap<&str, f64> = nodes.iter().map(String::as_str).zip(values.iter().copied()).collect();
    let mut nets: BTreeMap<String, f64> = BTreeMap::new();
    for (k, device) in devices.iter().enumerate() {
        let start = nodes.len() + k * currents.len();
        let own = &values[start..start + currents.len()];
        let into = terminal_currents(currents, own, device.polarity, voltage[device.nodes[0].as_str()], voltage[device.nodes[2].as_str()]).with_context(|| format!("device {}", device.instance))?;
        for (node, current) in device.nodes.iter().zip(into) {
            *nets.entry(node.clone()).or_default() += current;
        }
    }

    // the sources fix the rails and inputs at their levels
    let mut fixed = BTreeMap::from([("vdd".to_string(), conditions.vdd), ("vss".to_string(), 0.0)]);
    for (k, input) in fixture.inputs.iter().enumerate() {
        fixed.insert(input.to_lowercase(), if vector >> k & 1 == 1 { conditions.vdd } else { 0.0 });
    }
    let watched_values = values[values.len() - watched.len()..].to_vec();
    Ok(state_power(&nets, &fixed).map(|reading| (reading, watched_values)))
}

/// Whether an operating point's error says that Newton left for a fallback, found no solution or met
/// a matrix with no pivot, which the next attempt may mend, rather than that the deck or a reading is bad.
pub fn unconverged(error: &str) -> bool {
    let lower = error.to_lowercase();
    ["fell back to", "no convergence", "singular matrix"].iter().any(|message| lower.contains(message))
}

/// The leakage cards of the fixture's model file.
pub fn fixture_cards(fixture: &Fixture, kit: &Kit) -> Result<String> {
    let text = std::fs::read_to_string(&fixture.models).with_context(|| format!("reading {}", fixture.models.display()))?;
    leakage_cards(&text, &kit.osdi_kinds).with_context(|| fixture.models.display().to_string())
}

/// The leakage deck of one input state on `cards` with every source shifted down by `reference`.
pub fn state_deck(fixture: &Fixture, cards: &str, conditions: &Conditions, vector: u64, reference: f64, tolerance: Tolerance) -> Result<String> {
    let levels = crate::switch::eval::evaluate(&fixture.source.circuit, vector)?;
    let seeds = super::seeds(&fixture.source.circuit, &levels, conditions.vdd)?;
    seeded_state_deck(fixture, cards, conditions, vector, &seeds, &fixture.vector_name(vector), reference, tolerance)
}

/// `state_deck` with every merged net's nodeset from `seeds`, and `state` naming it in the title.
#[allow(clippy::too_many_arguments)]
pub fn seeded_state_deck(fixture: &Fixture, cards: &str, conditions: &Conditions, vector: u64, seeds: &[f64], state: &str, reference: f64, tolerance: Tolerance) -> Result<String> {
    let discovery = fixture.source;
    if seeds.len() != fixture.merged_names.len() {
        bail!("{}: {} seeds for {} merged nets", fixture.cell, seeds.len(), fixture.merged_names.len());
    }
    let level = |high: bool| if high { conditions.vdd - reference } else { -reference };

    // fill the leakage template
    let mut sources = Vec::new();
    for (k, input) in fixture.inputs.iter().enumerate() {
        sources.push(format!("v_{0} {0} 0 {1}", input.to_lowercase(), level(vector >> k & 1 == 1)));
    }
    let mut nodeset = Vec::new();
    for (index, (net, seed)) in fixture.merged_names.iter().zip(seeds).enumerate() {
        let value = seed - reference;
        match discovery.merged.port_nets.iter().position(|&port| port == index) {
            Some(port) => {
                let name = &discovery.merged.ports[port];
                if fixture.outputs.iter().any(|output| output.eq_ignore_ascii_case(name)) {
                    nodeset.push(format!("v({})={value}", name.to_lowercase()));
                }
            }
            None => nodeset.push(format!("v(x1.{net})={value}")),
        }
    }
    deck::fill(
        deck::LEAKAGE,
        &[
            ("cell", fixture.cell.clone()),
            ("corner", fixture.corner.clone()),
            ("state", state.to_string()),
            ("models", fixture.models.display().to_string()),
            ("netlist", fixture.merged_netlist.clone()),
            ("dc_iterations", super::DC_ITERATIONS.to_string()),
            ("reltol", format!("{:e}", tolerance.relative)),
            ("vntol", format!("{:e}", tolerance.voltage)),
            ("abstol", format!("{:e}", tolerance.current)),
            ("temperature", conditions.temperature.to_string()),
            ("vdd", level(true).to_string()),
            ("vss", level(false).to_string()),
            ("sources", sources.join("\n")),
            ("ports", fixture.port_nodes(true).join(" ")),
            ("name", fixture.merged_name.clone()),
            ("nodeset", if nodeset.is_empty() { String::new() } else { format!(".nodeset {}", nodeset.join(" ")) }),
            ("cards", cards.to_string()),
        ],
    )
}

/// Model parameters that `leakage_cards` reads, each of which a rewritten card must state once.
const RESISTOR_FIELDS: [&str; 4] = ["rdsmod", "rgeomod", "rshs", "rshd"];

/// The model cards of a leakage bench: the text of a model file with every card of one of `kinds`
/// (BSIM-CMG) moved to rdsmod 2, and every other line as it stands.
///
/// The kit's cards leave rshs and rshd at 0 under rgeomod 0, so BSIM-CMG clamps each drain and
/// source resistor at 1 mOhm and places it outside the channel, behind an internal node that stamps
/// about 1000 S. The round-off of those stamps grows with the net's distance from node 0 and with
/// its device count, and leaves some net of a wide cell several pA off balance at every tolerance
/// and every placing (BUFx16f_R at A=1: Y at 11.5 pA over 32 devices with node 0 at VSS, x1.n_4_1
/// at -2.72 pA over 40 with node 0 at VDD). At rdsmod 2 the same 2 mOhm join the channel's own
/// resistance and the internal nodes are gone. A card that sets any other resistor is refused,
/// because moving a real resistor into the channel would change the device.
pub fn leakage_cards(text: &str, kinds: &[String]) -> Result<String> {
    struct Card {
        name: String,
        fields: BTreeMap<String, Vec<(usize, usize, usize)>>,
    }

    // close a card: check its resistor fields and mark its rdsmod for rewriting
    let lines: Vec<&str> = text.lines().collect();
    let close = |card: Card| -> Result<(usize, usize, usize)> {
        for field in RESISTOR_FIELDS {
            let places = card.fields.get(field).map(Vec::as_slice).unwrap_or_default();
            let &[(line, start, end)] = places else {
                bail!("model {} states {field} {} times, not once", card.name, places.len());
            };
            let value = &lines[line][start..end];
            let number: f64 = value.parse().map_err(|_| anyhow!("model {}: {field} `{value}` is not a number", card.name))?;
            if number != 0.0 {
                bail!("model {} sets {field} = {value}, so its drain and source resistors are not the model's 1 mOhm clamp alone", card.name);
            }
        }
        Ok(card.fields["rdsmod"][0])
    };

    // find each card of the kinds and its fields
    let mut edits = Vec::new();
    let mut open: Option<Card> = None;
    for (number, line) in lines.iter().enumerate() {
        let words = card_words(line);
        let first = words.first().map(|&(start, end)| &line[start..end]).unwrap_or("");
        let trimmed = line.trim_start();
        let fields_from = if first.eq_ignore_ascii_case(".model") {
            if let Some(card) = open.take() {
                edits.push(close(card)?);
            }
            let [(_, _), (name_start, name_end), (kind_start, kind_end), ..] = words[..] else {
                bail!("line {}: `{}` names no model and kind", number + 1, line.trim());
            };
            if kinds.iter().any(|kind| kind.eq_ignore_ascii_case(&line[kind_start..kind_end])) {
                open = Some(Card { name: line[name_start..name_end].to_string(), fields: BTreeMap::new() });
            }
            3
        } else if trimmed.starts_with('+') && open.is_some() {
            0
        } else if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        } else {
            if let Some(card) = open.take() {
                edits.push(close(card)?);
            }
            continue;
        };
        let Some(card) = open.as_mut() else { continue };
        let mut index = fields_from;
        while index + 2 < words.len() {
            let (name, equals, value) = (words[index], words[index + 1], words[index + 2]);
            if &line[equals.0..equals.1] == "=" {
                card.fields.entry(line[name.0..name.1].to_lowercase()).or_default().push((number, value.0, value.1));
                index += 3;
            } else {
                index += 1;
            }
        }
    }
    if let Some(card) = open.take() {
        edits.push(close(card)?);
    }
    if edits.is_empty() {
        bail!("holds no model card of kind {}", kinds.join(" or "));
    }

    // write rdsmod 2 in place of each card's 0
    let mut out = String::with_capacity(text.len());
    for (number, line) in lines.iter().enumerate() {
        match edits.iter().find(|edit| edit.0 == number) {
            Some(&(_, start, end)) => out.push_str(&format!("{}2{}", &line[..start], &line[end..])),
            None => out.push_str(line),
        }
        out.push('\n');
    }
    Ok(out)
}

/// Byte ranges of the words of a model card line, with `=` a word of its own and a leading `+`,
/// parentheses and commas dropped.
fn card_words(line: &str) -> Vec<(usize, usize)> {
    let mut words = Vec::new();
    let mut start = None;
    for (index, character) in line.char_indices() {
        let separator = character.is_whitespace() || matches!(character, '(' | ')' | ',') || (character == '+' && start.is_none() && words.is_empty());
        if separator || character == '=' {
            if let Some(begin) = start.take() {
                words.push((begin, index));
            }
            if character == '=' {
                words.push((index, index + 1));
            }
        } else if start.is_none() {
            start = Some(index);
        }
    }
    if let Some(begin) = start {
        words.push((begin, line.len()));
    }
    words
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_currents() -> Vec<DeviceCurrent> {
        crate::kit::Kit::named("asap7").unwrap().device_currents().unwrap().to_vec()
    }

    /// Values in the kit's order (ids, igd, igcd, igs, igcs, iii, igidl, igisl), in pA.
    fn picoamperes(values: [f64; 8]) -> Vec<f64> {
        values.iter().map(|value| value * 1e-12).collect()
    }

    fn close(found: [f64; 4], expected: [f64; 4]) -> bool {
        found.iter().zip(expected).all(|(found, expected)| (found * 1e12 - expected).abs() < 1e-6)
    }

    fn osdi() -> Vec<String> {
        vec!["bsimcmg_va".to_string()]
    }

    const CARDS: &str = "* two cards\n.model nmos_rvt bsimcmg_va type = 1\n+rgeomod = 0     rdsmod  = 0    geomod = 1\n* a note inside the card\n+rshs    = 0     rshd    = 0\n.model pmos_rvt bsimcmg_va (type=-1 rdsmod=0 rgeomod=0 rshs=0.0 rshd=0)\n.model dj d is=1e-15 rdsmod=0\n.end\n";

    #[test]
    fn moves_only_the_clamp_of_each_card() {
        let moved = leakage_cards(CARDS, &osdi()).unwrap();
        println!("{moved}");
        assert_eq!(moved, CARDS.replace("rdsmod  = 0 ", "rdsmod  = 2 ").replace("(type=-1 rdsmod=0", "(type=-1 rdsmod=2"), "only rdsmod of the two BSIM-CMG cards changes");
        assert!(moved.contains("dj d is=1e-15 rdsmod=0"), "a card of another kind stands as it was");
    }

    #[test]
    fn a_resistor_past_the_clamp_fails() {
        let cases = [
            ("rshs    = 0     rshd", "rshs    = 1e-9  rshd", "rshs = 1e-9"),
            ("rshd    = 0\n", "rshd    = 0.001\n", "rshd = 0.001"),
            ("rgeomod = 0", "rgeomod = 1", "rgeomod = 1"),
            ("rdsmod  = 0 ", "rdsmod  = 1 ", "rdsmod = 1"),
        ];
        for (from, to, named) in cases {
            let error = leakage_cards(&CARDS.replacen(from, to, 1), &osdi()).unwrap_err().to_string();
            println!("{to}: {error}");
            assert!(error.contains("nmos_rvt") && error.contains(named), "{error}");
        }
    }

    #[test]
    fn garbled_or_missing_fields_fail() {
        let cases = [
            (CARDS.replacen("rdsmod  = 0 ", "", 1), "states rdsmod 0 times"),
            (CARDS.replacen("+rshs    = 0", "+rshs    = 0 rshs = 0", 1), "states rshs 2 times"),
            (CARDS.replacen("rdsmod  = 0 ", "rdsmod  = zero ", 1), "`zero` is not a number"),
            (CARDS.replacen("rdsmod  = 0 ", "rdsmod  =", 1).replacen("geomod = 1", "", 1), "states rdsmod 0 times"),
            (".model\n".to_string(), "names no model and kind"),
            ("* no cards here\n.end\n".to_string(), "holds no model card of kind bsimcmg_va"),
        ];
        for (text, says) in cases {
            let error = leakage_cards(&text, &osdi()).unwrap_err().to_string();
            println!("{says}: {error}");
            assert!(error.contains(says), "{error}");
        }
        assert!(leakage_cards(CARDS, &["psp103va".to_string()]).is_err(), "no card of the kit's kinds");
    }

    #[test]
    fn every_corner_of_the_kit_moves_eight_cards() {
        let kit = crate::kit::Kit::named("asap7").unwrap();
        for corner in ["TT", "SS", "FF"] {
            let models = kit.corner(corner, "R").unwrap().models;
            let text = std::fs::read_to_string(&models).unwrap();
            let moved = leakage_cards(&text, &kit.osdi_kinds).unwrap();
            let changed: Vec<(&str, &str)> = text.lines().zip(moved.lines()).filter(|(before, after)| before != after).collect();
            println!("{corner}: {} lines changed", changed.len());
            assert_eq!(text.lines().count(), moved.lines().count());
            assert_eq!(changed.len(), 8, "{corner}: one line a card");
            assert!(changed.iter().all(|(before, after)| before.replace("rdsmod  = 0", "rdsmod  = 2") == *after), "{corner}: {changed:?}");
        }
    }

    #[test]
    fn places_values_by_the_channel_direction() {
        let currents = kit_currents();
        assert_eq!(currents.iter().map(|current| current.value.as_str()).collect::<Vec<_>>(), ["ids", "igd", "igcd", "igs", "igcs", "iii", "igidl", "igisl"]);

        // an off nmos_lvt with d at 0.7 V: d takes ids + igidl - igd, the gate gives up igd
        let forward = picoamperes([398.2276, -0.8186, 0.0, 0.0, 0.0, 0.0, 16.2797, 0.0]);
        let into = terminal_currents(&currents, &forward, Polarity::N, 0.7, 0.0).unwrap();
        assert!(close(into, [415.3259, -0.8186, -398.2276, -16.2797]), "{into:?}");

        // the same device with s at 0.7 V reports ids and igd alike, and GIDL as igisl
        let reversed = picoamperes([398.2276, -0.8186, 0.0, 0.0, 0.0, 0.0, 0.0, 16.2797]);
        let into = terminal_currents(&currents, &reversed, Polarity::N, 0.0, 0.7).unwrap();
        assert!(close(into, [-398.2276, -0.8186, 415.3259, -16.2797]), "{into:?}");

        // a p device runs forward with its d below its s, and reports a negative ids
        let pmos = picoamperes([-547.948, 0.0551, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]);
        let into = terminal_currents(&currents, &pmos, Polarity::P, 0.0, 0.7).unwrap();
        assert!(close(into, [-548.0031, 0.0551, 547.948, 0.0]), "{into:?}");
        let into = terminal_currents(&currents, &pmos, Polarity::P, 0.7, 0.0).unwrap();
        assert!(close(into, [547.948, 0.0551, -548.0031, 0.0]), "{into:?}");
    }

    #[test]
    fn garbled_values_fail() {
        let currents = kit_currents();
        assert!(terminal_currents(&currents, &[1e-12; 7], Polarity::N, 0.7, 0.0).is_err(), "one value short");
        let mut values = vec![0.0; 8];
        values[3] = f64::NAN;
        assert!(terminal_currents(&currents, &values, Polarity::N, 0.7, 0.0).is_err());
    }

    /// An inverter at A=1: the nmos (on) holds Y near VSS against the off pmos's leakage.
    fn inverter(nmos_ids: f64, pmos: Polarity) -> BTreeMap<String, f64> {
        let currents = kit_currents();
        let mut nets = BTreeMap::new();
        let devices = [
            (["y", "a", "vss", "vss"], Polarity::N, 1e-6, 0.0, picoamperes([nmos_ids, 0.2, 0.0, 0.3, 0.0, 0.0, 0.0, 0.0])),
            (["y", "a", "vdd", "vdd"], pmos, 1e-6, 0.7, picoamperes([-100.0, -0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])),
        ];
        for (nodes, polarity, drain, source, values) in devices {
            let into = terminal_currents(&currents, &values, polarity, drain, source).unwrap();
            for (node, current) in nodes.iter().zip(into) {
                *nets.entry(node.to_string()).or_default() += current;
            }
        }
        nets
    }

    fn levels() -> BTreeMap<String, f64> {
        BTreeMap::from([("vdd".to_string(), 0.7), ("vss".to_string(), 0.0), ("a".to_string(), 0.7)])
    }

    #[test]
    fn sums_power_at_the_fixed_nets() {
        // Y balances when the nmos carries the pmos's 100 pA less the two gate currents at Y
        let state = state_power(&inverter(100.1, Polarity::P), &levels()).unwrap();
        // by hand: VDD gives 100 pA to the pmos's source, and A gives 0.2 + 0.3 - 0.1 pA to the gates
        assert!((state.power * 1e12 - 0.7 * (100.0 + 0.4)).abs() < 1e-9, "{state:?}");
        assert!(state.residual.abs() < 1e-15 && state.net == "y", "{state:?}");
    }

    #[test]
    fn names_the_worst_net_in_either_order() {
        let levels = BTreeMap::from([("vdd".to_string(), 0.7), ("vss".to_string(), 0.0)]);
        for (first, second, worst) in [(0.2e-12, -0.6e-12, "x1.n2"), (-0.6e-12, 0.2e-12, "x1.n1")] {
            let nets = BTreeMap::from([("vdd".to_string(), 1e-10), ("vss".to_string(), -1e-10), ("x1.n1".to_string(), first), ("x1.n2".to_string(), second)]);
            let state = state_power(&nets, &levels).unwrap();
            assert_eq!(state.net, worst, "{state:?}");
            assert_eq!(state.residual, -0.6e-12);
        }
    }

    #[test]
    fn tells_a_newton_failure_from_a_bad_run() {
        assert!(unconverged("op: ngspice fell back to gmin stepping: stderr Note: Starting dynamic gmin stepping"));
        assert!(unconverged("op: Error: no convergence in DC operating point"));
        assert!(unconverged("op: Warning: singular matrix:  check node x1.n_4_1"));
        assert!(!unconverged("operating point has no vector @n.x1.nm0[ids]"));
        assert!(!unconverged("circuit load: Error: unknown subckt"));
        assert!(!unconverged(""));
    }

    #[test]
    fn residual_just_past_the_limit_fails() {
        for (ids, passes) in [(100.1 + 0.99, true), (100.1 + 1.01, false), (100.1 - 0.99, true), (100.1 - 1.01, false)] {
            let result = state_power(&inverter(ids, Polarity::P), &levels());
            assert_eq!(result.is_ok(), passes, "nmos ids {ids} pA: {result:?}");
        }
    }

    #[test]
    fn a_swapped_sign_fails() {
        assert!(state_power(&inverter(100.1, Polarity::P), &levels()).is_ok());
        // the pmos taken as an n device puts its ids on the wrong end
        let error = state_power(&inverter(100.1, Polarity::N), &levels()).unwrap_err();
        assert!(error.contains("net y"), "{error}");
        // the nmos's ids read with the wrong sign
        assert!(state_power(&inverter(-100.1, Polarity::P), &levels()).is_err());
    }

    #[test]
    fn missing_or_garbled_nets_fail() {
        assert!(state_power(&BTreeMap::new(), &levels()).is_err());
        let mut nets = inverter(100.1, Polarity::P);
        nets.insert("x1.n1".into(), f64::NAN);
        assert!(state_power(&nets, &levels()).is_err());
        let mut nets = inverter(100.1, Polarity::P);
        nets.remove("a");
        assert!(state_power(&nets, &levels()).unwrap_err().contains("net a"));
    }

    #[test]
    fn floating_nets_start_at_the_rail_their_channels_reach() {
        // AOI211xp5's net32 reaches only n channels, net17 and net34 only p, and Y both
        let circuit = crate::switch::cells::aoi211();
        let index = |name: &str| circuit.nets.iter().position(|net| net == name).unwrap();
        let mut seeds = vec![0.0; circuit.nets.len()];
        for (name, seed) in [("VDD", 0.7), ("A1", 0.7), ("net32", 0.35), ("net17", 0.35), ("net34", 0.3), ("Y", 0.3)] {
            seeds[index(name)] = seed;
        }
        let moved = leaking_seeds(&circuit, &seeds, 0.7).unwrap();
        for (name, seed) in [("VDD", 0.7), ("VSS", 0.0), ("A1", 0.7), ("A2", 0.0), ("net32", 0.0), ("net17", 0.7), ("net34", 0.7), ("Y", 0.3)] {
            println!("  {name}: {} V to {} V", seeds[index(name)], moved[index(name)]);
            assert_eq!(moved[index(name)], seed, "{name}");
        }
    }

    #[test]
    fn seeds_just_inside_a_rail_move_and_rails_stay() {
        let circuit = crate::switch::cells::aoi211();
        let net32 = circuit.nets.iter().position(|net| net == "net32").unwrap();
        let net17 = circuit.nets.iter().position(|net| net == "net17").unwrap();
        for (seed, n_side, p_side) in [(0.0, 0.0, 0.0), (1e-9, 0.0, 0.7), (0.7 - 1e-9, 0.0, 0.7), (0.7, 0.7, 0.7)] {
            let mut seeds = vec![0.0; circuit.nets.len()];
            seeds[net32] = seed;
            seeds[net17] = seed;
            let moved = leaking_seeds(&circuit, &seeds, 0.7).unwrap();
            println!("  {seed} V: net32 to {}, net17 to {}", moved[net32], moved[net17]);
            assert_eq!((moved[net32], moved[net17]), (n_side, p_side), "seed {seed}");
        }
    }

    #[test]
    fn missing_or_garbled_seeds_fail() {
        let circuit = crate::switch::cells::aoi211();
        for count in [circuit.nets.len() - 1, circuit.nets.len() + 1, 0] {
            let error = leaking_seeds(&circuit, &vec![0.35; count], 0.7).unwrap_err().to_string();
            println!("  {count} seeds: {error}");
            assert!(error.contains(&format!("{count} levels for {} nets", circuit.nets.len())), "{error}");
        }
        for garbled in [f64::NAN, f64::INFINITY] {
            let mut seeds = vec![0.35; circuit.nets.len()];
            seeds[3] = garbled;
            let error = leaking_seeds(&circuit, &seeds, 0.7).unwrap_err().to_string();
            println!("  {garbled}: {error}");
            assert!(error.contains("is not a voltage"), "{error}");
        }
    }

    #[test]
    fn stored_nets_are_judged_within_ten_percent_of_their_rail() {
        let expected = [("q", true), ("qn", false)];
        assert!(off_their_rails(&expected, &[0.631, 0.069], 0.0, 0.7).is_empty());
        assert_eq!(off_their_rails(&expected, &[0.629, 0.071], 0.0, 0.7), ["q at 0.629 V, not 1", "qn at 0.071 V, not 0"]);
        // node 0 at VDD shifts every reading down by the supply
        assert!(off_their_rails(&expected, &[0.0, -0.7], 0.7, 0.7).is_empty());
        assert_eq!(off_their_rails(&expected, &[0.0], 0.0, 0.7).len(), 2, "a voltage missing");
    }
}
