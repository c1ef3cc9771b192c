// Leakage of stored states against an independent operating point

use std::collections::{BTreeMap, VecDeque};
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use super::leakage::{agrees, attempts, dc_netlist, place_values, rdsmod_two, reading, run_ngspice, run_states, transistors, CellLeakage, StatedCell, BENCH, TOLERANCES};
use crate::expr;
use crate::kit::Kit;
use crate::seq::machine::Machine;
use crate::sim::deck;
use crate::switch::Level;

/// Time between the edges that write a stored state, the ramp of each, and the settling after the last.
const SPACING: f64 = 100e-12;
const RAMP: f64 = 10e-12;
const SETTLE: f64 = 200e-12;

/// One state that a `when` names: the inputs in the library's order and the outputs.
#[derive(Debug, Clone, PartialEq)]
pub struct StoredState {
    pub vector: u64,
    pub outputs: Vec<bool>,
}

impl StoredState {
    fn name(&self, inputs: &[String], outputs: &[String]) -> String {
        inputs
            .iter()
            .enumerate()
            .map(|(k, name)| format!("{name}={}", self.vector >> k & 1))
            .chain(outputs.iter().zip(&self.outputs).map(|(name, high)| format!("{name}={}", *high as u8)))
            .collect::<Vec<_>>()
            .join(" ")
    }
}

/// The shortest sequence of input toggles that brings the model into a state under `target`'s
/// vector with `target`'s outputs from whatever state it powered up in: a search over the sets of
/// states it may be in, from every state under the vector of all inputs low.
pub fn write_sequence(machine: &Machine, target: &StoredState) -> Option<Vec<usize>> {
    let clean: Vec<Level> = target.outputs.iter().map(|high| Level::from_bool(*high)).collect();
    let start: Vec<usize> = (0..machine.states.len()).filter(|state| machine.states[*state].vector == 0).collect();
    let reached = |set: &[usize]| set.iter().all(|state| machine.states[*state].vector == target.vector && machine.states[*state].outputs == clean);
    let mut parent: BTreeMap<Vec<usize>, Option<(Vec<usize>, usize)>> = BTreeMap::new();
    let mut queue = VecDeque::new();
    parent.insert(start.clone(), None);
    queue.push_back(start);
    while let Some(set) = queue.pop_front() {
        if reached(&set) {
            let mut path = Vec::new();
            let mut at = set;
            while let Some(Some((previous, input))) = parent.get(&at).cloned() {
                path.push(input);
                at = previous;
            }
            path.reverse();
            return Some(path);
        }
        for input in 0..machine.inputs.len() {
            let mut next: Vec<usize> = set.iter().map(|state| machine.states[*state].next[input]).collect();
            next.sort_unstable();
            next.dedup();
            if !parent.contains_key(&next) {
                parent.insert(next.clone(), Some((set.clone(), input)));
                queue.push_back(next);
            }
        }
    }
    None
}

/// Every state that the model can hold, over the library's inputs and outputs.
pub fn stored_states(machine: &Machine) -> Result<Vec<StoredState>> {
    let mut states = Vec::new();
    for state in &machine.states {
        let outputs = state
            .outputs
            .iter()
            .map(|level| match level {
                Level::Zero => Ok(false),
                Level::One => Ok(true),
                other => Err(anyhow!("the model gives an output {} under {}", other.symbol(), machine.vector_text(state.vector))),
            })
            .collect::<Result<Vec<bool>>>()?;
        let found = StoredState { vector: state.vector, outputs };
        if !states.contains(&found) {
            states.push(found);
        }
    }
    states.sort_by_key(|state| (state.vector, state.outputs.clone()));
    Ok(states)
}

/// The states of `states` that a `when` over inputs and outputs admits.
pub fn admitted_states(when: &str, inputs: &[String], outputs: &[String], states: &[StoredState]) -> Result<Vec<usize>> {
    let condition = expr::parse(when)?;
    let mut found = Vec::new();
    for (index, state) in states.iter().enumerate() {
        let assignment: Vec<(String, bool)> =
            inputs.iter().enumerate().map(|(k, name)| (name.clone(), state.vector >> k & 1 == 1)).chain(outputs.iter().cloned().zip(state.outputs.iter().copied())).collect();
        if condition.eval(&assignment)? {
            found.push(index);
        }
    }
    if found.is_empty() {
        bail!("when \"{when}\" admits no state that the cell can hold");
    }
    Ok(found)
}

/// Checks a sequential cell of a written library. Each state that its `ff` or `latch` group can
/// hold is written by a transient that drives the inputs through the shortest sequence leading
/// there from any power-up state. The node voltages at the transient's end seed the operating
/// point, whose outputs must be within 10% of the supply of the state's, and whose devices' currents
/// give the reading that each `when` is compared with.
pub fn check_stored(kit: &Kit, cell: &StatedCell, vdd: f64, temperature: f64, corner: &str, netlist: Option<&Path>, work: &Path) -> Result<CellLeakage> {
    let storage = cell.storage.as_ref().ok_or_else(|| anyhow!("{} has no storage group", cell.name))?;
    let target = kit.target(&cell.name)?;
    let source: PathBuf = netlist.map(Path::to_path_buf).unwrap_or_else(|| target.netlist.clone());
    let text = std::fs::read_to_string(&source).with_context(|| format!("reading {}", source.display()))?;
    let (subckt, check_name, _) = dc_netlist(&text, &cell.name)?;
    let corner = kit.corner(corner, &target.flavour)?;
    let machine = crate::seq::model::machine(storage, &cell.inputs, &cell.outputs)?;
    let states = stored_states(&machine)?;
    let names: Vec<String> = states.iter().map(|state| state.name(&cell.inputs, &cell.outputs)).collect();

    // the folder, the cards at rdsmod 2 and the netlist's ports in order
    let folder = work.join(&cell.name);
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", kit.osdi()?.display()))?;
    let models = std::fs::read_to_string(&corner.models).with_context(|| format!("reading {}", corner.models.display()))?;
    let cards = rdsmod_two(&models, &kit.osdi_kinds).with_context(|| corner.models.display().to_string())?;
    std::fs::write(folder.join("leakage_cards.pm"), format!("* {} at rdsmod 2\n{cards}", corner.models.display()))?;
    let cards_path = folder.join("leakage_cards.pm").canonicalize()?;
    let ports: Vec<String> = subckt.lines().next().map(|line| line.split_whitespace().skip(2).map(str::to_string).collect()).unwrap_or_default();
    let currents = kit.device_currents()?;
    let devices = transistors(kit, &subckt)?;
    let mut nodes: Vec<String> = devices.iter().flat_map(|device| device.nodes.iter().cloned()).collect();
    nodes.sort();
    nodes.dedup();

    // write each state with a transient and keep every node's voltage at its end
    let mut steps = Vec::new();
    for (index, state) in states.iter().enumerate() {
        let sequence = write_sequence(&machine, state).ok_or_else(|| anyhow!("no sequence writes state {} from every power-up state", names[index]))?;
        let stop = SPACING * (sequence.len() + 1) as f64 + SETTLE;
        let mut bench = String::new();
        for port in &ports {
            let node = port.to_lowercase();
            if kit.is_power(port) {
                bench.push_str(&format!("v{node} {node} 0 {vdd}\n"));
            } else if kit.is_ground(port) {
                bench.push_str(&format!("v{node} {node} 0 0\n"));
            } else if let Some(k) = cell.inputs.iter().position(|input| input == port) {
                let mut points = vec![(0.0, 0.0)];
                let mut level = 0.0;
                for (step, input) in sequence.iter().enumerate() {
                    if *input == k {
                        let at = SPACING * (step + 1) as f64;
                        points.push((at, level));
                        level = vdd - level;
                        points.push((at + RAMP, level));
                    }
                }
                let pwl: Vec<String> = points.iter().map(|(time, value)| format!("{time:e} {value}")).collect();
                bench.push_str(&format!("v{node} {node} 0 dc {level} pwl({})\n", pwl.join(" ")));
            }
        }
        bench.push_str(&format!("x1 {} {check_name}", ports.iter().map(|port| port.to_lowercase()).collect::<Vec<_>>().join(" ")));
        let name = format!("w{index}");
        let deck_text = deck::fill(
            BENCH,
            &[
                ("cell", cell.name.clone()),
                ("state", format!("{} written by a transient", names[index])),
                ("place", "VSS".to_string()),
                ("models", cards_path.display().to_string()),
                ("netlist", subckt.clone()),
                ("dc_iterations", crate::char::DC_ITERATIONS.to_string()),
                ("reltol", "1e-3".to_string()),
                ("vntol", "1e-6".to_string()),
                ("abstol", "1e-12".to_string()),
                ("temperature", temperature.to_string()),
                ("bench", bench),
                ("nodeset", String::new()),
            ],
        )?;
        std::fs::write(folder.join(format!("{name}.sp")), deck_text)?;
        let measures: Vec<String> = nodes.iter().enumerate().map(|(k, node)| format!("meas tran node{k} find v({node}) at={:e}", stop * 0.999)).collect();
        steps.push(format!("source {name}.sp\ntran 0.5p {stop:e} uic\necho state {name}\n{}\ndestroy all\nremcirc", measures.join("\n")));
    }
    let control = format!("* ibra check leakage {}: stored states written by transients\n.control\nset numdgt=12\n{}\n.endc\n.end\n", cell.name, steps.join("\n"));
    let log = run_ngspice(&folder, "write_states", &control)?;
    let written = read_measures(&log, states.len(), nodes.len())?;

    // one operating point a state and placing of node 0, seeded at the written voltages
    let references = [("VSS", 0.0), ("VDD", vdd), ("mid-supply", 0.5 * vdd)];
    let mut prints = vec![format!("print {}", nodes.iter().map(|node| format!("v({node})")).collect::<Vec<_>>().join(" "))];
    for device in &devices {
        prints.push(format!("print {}", currents.iter().map(|current| format!("@{}[{}]", device.instance, current.value)).collect::<Vec<_>>().join(" ")));
    }
    let prints = prints.join("\n");
    let mut op_steps: BTreeMap<String, String> = BTreeMap::new();
    let mut fixed_of: Vec<BTreeMap<String, f64>> = Vec::new();
    for (index, state) in states.iter().enumerate() {
        for (place, (place_name, reference)) in references.iter().enumerate() {
            let tag = format!("s{index}p{place}");
            let mut fixed = BTreeMap::new();
            let mut bench = String::new();
            for port in &ports {
                let node = port.to_lowercase();
                let level = if kit.is_power(port) {
                    Some(vdd)
                } else if kit.is_ground(port) {
                    Some(0.0)
                } else {
                    cell.inputs.iter().position(|input| input == port).map(|k| if state.vector >> k & 1 == 1 { vdd } else { 0.0 })
                };
                if let Some(level) = level {
                    bench.push_str(&format!("v{node}_{tag} {node} 0 {}\n", level - reference));
                    fixed.insert(node, level);
                }
            }
            bench.push_str(&format!("x1 {} {check_name}", ports.iter().map(|port| port.to_lowercase()).collect::<Vec<_>>().join(" ")));
            fixed_of.push(fixed.clone());
            let nodeset: Vec<String> = nodes.iter().zip(&written[index]).filter(|(node, _)| !fixed.contains_key(*node)).map(|(node, value)| format!("v({node})={}", value - reference)).collect();
            for (rung, (relative, voltage, absolute)) in TOLERANCES.iter().enumerate() {
                let name = format!("{tag}r{rung}");
                let deck_text = deck::fill(
                    BENCH,
                    &[
                        ("cell", cell.name.clone()),
                        ("state", names[index].clone()),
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
                std::fs::write(folder.join(format!("{name}.sp")), deck_text)?;
                op_steps.insert(name.clone(), format!("source {name}.sp\nop\necho state {name}\n{prints}\ndestroy all\nremcirc"));
            }
        }
    }

    // read each state at the attempts in order until it balances, and confirm its outputs
    let mut own: BTreeMap<usize, f64> = BTreeMap::new();
    let mut problems: BTreeMap<usize, Vec<String>> = BTreeMap::new();
    let mut elsewhere: Vec<String> = Vec::new();
    for (place, rung) in attempts() {
        let (place_name, reference) = references[place];
        let (relative, voltage, absolute) = TOLERANCES[rung];
        let open: Vec<usize> = (0..states.len()).filter(|index| !own.contains_key(index) && !problems.get(index).is_some_and(|list| list.iter().any(|text| text.starts_with("settled")))).collect();
        if open.is_empty() {
            break;
        }
        let tags: Vec<String> = open.iter().map(|index| format!("s{index}p{place}r{rung}")).collect();
        let attempt = format!("node 0 at {place_name}, reltol {relative:e}, vntol {voltage:e}, abstol {absolute:e}");
        let printed = run_states(&folder, &format!("stored_{place}_{rung}"), &format!("{}: {attempt}", cell.name), &tags, &op_steps)?;
        for (index, tag) in open.into_iter().zip(&tags) {
            let values = match &printed[tag] {
                Ok(values) => values,
                Err(fallback) => {
                    problems.entry(index).or_default().push(format!("{attempt}: no plain Newton solution ({fallback})"));
                    continue;
                }
            };
            let value = |key: &str| values.get(key).copied().ok_or_else(|| anyhow!("ngspice printed no {key} for state {tag}"));

            // the outputs must hold the state's levels
            let mut off = Vec::new();
            for (output, high) in cell.outputs.iter().zip(&states[index].outputs) {
                let level = value(&format!("v({})", output.to_lowercase()))? + reference;
                let rail = if *high { vdd } else { 0.0 };
                if (level - rail).abs() > 0.1 * vdd {
                    off.push(format!("{output} at {level:.3} V"));
                }
            }
            if !off.is_empty() {
                elsewhere.push(format!("{}: settled elsewhere, {}", names[index], off.join(", ")));
                problems.entry(index).or_default().push(format!("settled elsewhere ({attempt})"));
                continue;
            }
            let mut nets: BTreeMap<String, f64> = BTreeMap::new();
            for device in &devices {
                let own_values = currents.iter().map(|current| value(&format!("@{}[{}]", device.instance, current.value))).collect::<Result<Vec<f64>>>()?;
                let into = place_values(currents, &own_values, device.p_type, value(&format!("v({})", device.nodes[0]))?, value(&format!("v({})", device.nodes[2]))?).map_err(|reason| anyhow!("{}, state {tag}: {reason}", device.instance))?;
                for (node, current) in device.nodes.iter().zip(into) {
                    *nets.entry(node.clone()).or_default() += current;
                }
            }
            match reading(&nets, &fixed_of[index * references.len() + place]) {
                Ok(power) => {
                    own.insert(index, power);
                }
                Err(reason) => problems.entry(index).or_default().push(format!("{attempt}: {reason}")),
            }
        }
    }

    // compare every stated group with each state it admits
    let mut readings = Vec::new();
    let mut differences = elsewhere;
    for (index, name) in names.iter().enumerate() {
        match own.get(&index) {
            Some(power) => readings.push((name.clone(), *power)),
            None if problems.get(&index).is_some_and(|list| list.iter().any(|text| text.starts_with("settled"))) => {}
            None => differences.push(format!("{name}: no balanced reading ({})", problems.get(&index).map(|reasons| reasons.join("; ")).unwrap_or_default())),
        }
    }
    for (when, stated) in &cell.groups {
        if when.is_empty() {
            continue;
        }
        for index in admitted_states(when, &cell.inputs, &cell.outputs, &states)? {
            if let Some(power) = own.get(&index) {
                if !agrees(*stated, *power, vdd) {
                    differences.push(format!("when \"{when}\" states {:.3} pW, but {} reads {:.3} pW ({:+.1}%)", stated * 1e12, names[index], power * 1e12, 100.0 * (stated - power) / power));
                }
            }
        }
    }
    Ok(CellLeakage { cell: cell.name.clone(), states: states.len(), readings, differences })
}

/// The `nodeK = value` lines that each `state wI` section of the writing run printed, in node order.
fn read_measures(log: &str, states: usize, nodes: usize) -> Result<Vec<Vec<f64>>> {
    let mut written: Vec<Vec<Option<f64>>> = vec![vec![None; nodes]; states];
    let mut current: Option<usize> = None;
    for line in log.lines() {
        if let Some(tag) = line.trim().strip_prefix("state w") {
            current = Some(tag.trim().parse().map_err(|_| anyhow!("ngspice printed `{}`, which names no state", line.trim()))?);
            continue;
        }
        let (Some(state), Some((name, value))) = (current, line.split_once(" = ").or_else(|| line.split_once("=  "))) else { continue };
        let Some(node) = name.trim().strip_prefix("node") else { continue };
        let Ok(node) = node.parse::<usize>() else { continue };
        let value: f64 = value.split_whitespace().next().unwrap_or("").parse().map_err(|_| anyhow!("ngspice printed `{}`, which is no number", line.trim()))?;
        let slot = written.get_mut(state).and_then(|row| row.get_mut(node)).ok_or_else(|| anyhow!("ngspice printed node{node} of state w{state}, which the run has not"))?;
        *slot = Some(value);
    }
    written
        .into_iter()
        .enumerate()
        .map(|(state, row)| row.into_iter().enumerate().map(|(node, value)| value.ok_or_else(|| anyhow!("the writing run printed no node{node} for state w{state}"))).collect())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn flip_flop() -> Machine {
        let text = "cell (DFFx1) {\n pin (CLK) { direction : input; }\n pin (D) { direction : input; }\n pin (QN) { direction : output; function : \"IQN\"; }\n ff (IQ,IQN) { clocked_on : \"CLK\"; next_state : \"D\"; }\n}\n";
        let group = crate::liberty::syntax::parse(text, "cells.lib").unwrap();
        let cell = crate::liberty::sequential::read_cell(&group, "cells.lib").unwrap().unwrap();
        crate::seq::model::machine(&cell, &["CLK".to_string(), "D".to_string()], &["QN".to_string()]).unwrap()
    }

    #[test]
    fn a_state_is_written_from_every_power_up_state() {
        let machine = flip_flop();
        // QN high at CLK=0 D=0: clock the low D in and let the clock fall
        assert_eq!(write_sequence(&machine, &StoredState { vector: 0, outputs: vec![true] }).unwrap(), [0, 0]);
        // QN low there: raise D, clock it in, let the clock fall, lower D
        assert_eq!(write_sequence(&machine, &StoredState { vector: 0, outputs: vec![false] }).unwrap().len(), 4);
        assert_eq!(stored_states(&machine).unwrap().len(), 8);
    }

    #[test]
    fn a_when_admits_the_states_that_match_outputs_too() {
        let machine = flip_flop();
        let states = stored_states(&machine).unwrap();
        let (inputs, outputs) = (["CLK".to_string(), "D".to_string()], ["QN".to_string()]);
        let found = admitted_states("(!CLK * !D * QN)", &inputs, &outputs, &states).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(states[found[0]], StoredState { vector: 0, outputs: vec![true] });
        assert_eq!(admitted_states("(!CLK * !D)", &inputs, &outputs, &states).unwrap().len(), 2);
        assert!(admitted_states("(CLK * !CLK)", &inputs, &outputs, &states).is_err(), "a when that admits no state");
        assert!(admitted_states("(CLK * Q)", &inputs, &outputs, &states).is_err(), "a name the cell lacks");
    }

    #[test]
    fn measures_are_read_by_state_and_node() {
        let log = "state w0\nnode0               =  7.000000e-01\nnode1 = 1.0e-06\nstate w1\nnode0 = 0\nnode1 = 0.7\n";
        assert_eq!(read_measures(log, 2, 2).unwrap(), [vec![0.7, 1e-6], vec![0.0, 0.7]]);
        assert!(read_measures(log, 2, 3).is_err(), "a node not printed");
        assert!(read_measures("state w0\nnode0 = x\n", 1, 1).is_err(), "a garbled value");
        assert!(read_measures("state w5\nnode0 = 1\n", 1, 1).is_err(), "a state the run has not");
    }
}
