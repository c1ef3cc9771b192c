// State machines of sequential cells

use std::collections::HashMap;

use anyhow::{bail, Result};

use crate::switch::eval::Evaluator;
use crate::switch::{Level, SwitchCircuit};

/// Most states a machine may reach, so a cell that stores more than a few bits stops early.
pub const MAX_STATES: usize = 4096;

/// One settled state of a machine under one input vector.
#[derive(Debug, Clone, PartialEq)]
pub struct State {
    /// Bit k is input k.
    pub vector: u64,
    /// Output levels, in the machine's output order.
    pub outputs: Vec<Level>,
    /// The state reached when input k toggles, for every input.
    pub next: Vec<usize>,
    /// The stored values, as `n_9_1=1 n_10_1=0` or `IQ=1 IQN=0`.
    pub label: String,
}

/// A finite-state machine over single-input toggles: every settled state that the cell can
/// power up in or reach, with what each toggle leads to.
#[derive(Debug, Clone, PartialEq)]
pub struct Machine {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub states: Vec<State>,
}

impl Machine {
    /// Input assignment of a vector, as `CLK=1 D=0`.
    pub fn vector_text(&self, vector: u64) -> String {
        self.inputs.iter().enumerate().map(|(k, name)| format!("{name}={}", vector >> k & 1)).collect::<Vec<_>>().join(" ")
    }

    /// Output levels, as `QN=1`.
    pub fn output_text(&self, levels: &[Level]) -> String {
        self.outputs.iter().zip(levels).map(|(name, level)| format!("{name}={}", level.symbol())).collect::<Vec<_>>().join(" ")
    }

    /// Builds a machine from its first states and a step function, reaching every state that
    /// single-input toggles lead to, and returns it with the value behind each state. `read`
    /// gives a state's outputs and label.
    pub fn explore<S: Clone + Eq + std::hash::Hash>(
        inputs: Vec<String>,
        outputs: Vec<String>,
        first: Vec<(u64, S)>,
        step: &dyn Fn(u64, &S, u64) -> Result<S>,
        read: &dyn Fn(u64, &S) -> Result<(Vec<Level>, String)>,
    ) -> Result<(Machine, Vec<S>)> {
        let mut index: HashMap<(u64, S), usize> = HashMap::new();
        let mut found: Vec<(u64, S)> = Vec::new();
        for (vector, state) in first {
            if let std::collections::hash_map::Entry::Vacant(entry) = index.entry((vector, state.clone())) {
                entry.insert(found.len());
                found.push((vector, state));
            }
        }

        // follow every toggle of every state found
        let mut next: Vec<Vec<usize>> = Vec::new();
        let mut position = 0;
        while position < found.len() {
            let (vector, state) = found[position].clone();
            let mut targets = Vec::with_capacity(inputs.len());
            for k in 0..inputs.len() {
                let toggled = vector ^ 1 << k;
                let reached = step(vector, &state, toggled)?;
                let key = (toggled, reached);
                let target = match index.get(&key) {
                    Some(&target) => target,
                    None => {
                        if found.len() == MAX_STATES {
                            bail!("more than {MAX_STATES} states are reachable");
                        }
                        index.insert(key.clone(), found.len());
                        found.push(key);
                        found.len() - 1
                    }
                };
                targets.push(target);
            }
            next.push(targets);
            position += 1;
        }

        let mut states = Vec::with_capacity(found.len());
        for ((vector, state), targets) in found.iter().zip(next) {
            let (levels, label) = read(*vector, state)?;
            if levels.len() != outputs.len() {
                bail!("a state reads {} outputs of {}", levels.len(), outputs.len());
            }
            states.push(State { vector: *vector, outputs: levels, next: targets, label });
        }
        let values = found.into_iter().map(|(_, state)| state).collect();
        Ok((Machine { inputs, outputs, states }, values))
    }

    /// Class of every state after merging the states that no sequence of toggles tells apart at
    /// the outputs, numbered by first state.
    pub fn classes(&self) -> Vec<usize> {
        let signature: Vec<(u64, Vec<Level>)> = self.states.iter().map(|state| (state.vector, state.outputs.clone())).collect();
        let mut class = number(&signature);
        loop {
            let refined: Vec<(usize, Vec<usize>)> =
                self.states.iter().enumerate().map(|(k, state)| (class[k], state.next.iter().map(|target| class[*target]).collect())).collect();
            let next = number(&refined);
            let before = class.iter().max().map_or(0, |top| top + 1);
            let after = next.iter().max().map_or(0, |top| top + 1);
            class = next;
            if after == before {
                return class;
            }
        }
    }
}

/// Numbers distinct keys in order of first appearance.
fn number<K: Eq + std::hash::Hash + Clone>(keys: &[K]) -> Vec<usize> {
    let mut seen: HashMap<K, usize> = HashMap::new();
    keys.iter()
        .map(|key| {
            let count = seen.len();
            *seen.entry(key.clone()).or_insert(count)
        })
        .collect()
}

/// A cell's machine with the nets behind each state.
pub struct NetlistMachine {
    pub machine: Machine,
    /// Feedback nets that hold either level under one input vector.
    pub storage: Vec<usize>,
    /// Level of every net in each state.
    pub levels: Vec<Vec<Level>>,
}

/// Feedback nets of a cell that hold either level under some input vector; empty for a cell
/// that stores nothing.
pub fn storage_nets(circuit: &SwitchCircuit) -> Result<Vec<usize>> {
    let evaluator = Evaluator::new(circuit)?;
    storage_of(circuit, &evaluator)
}

fn storage_of(circuit: &SwitchCircuit, evaluator: &Evaluator) -> Result<Vec<usize>> {
    let feedback = evaluator.feedback_nets();
    let mut storage = Vec::new();
    for vector in 0..1u64 << circuit.inputs.len() {
        let stable = evaluator.stable_levels(vector)?;
        for net in &feedback {
            let clean: Vec<Level> = stable.iter().map(|levels| levels[*net]).filter(|level| level.is_clean()).collect();
            if clean.contains(&Level::Zero) && clean.contains(&Level::One) && !storage.contains(net) {
                storage.push(*net);
            }
        }
    }
    storage.sort_unstable();
    Ok(storage)
}

/// The machine of a cell from its transistors: every settled state under every input vector,
/// and every state that a single-input toggle leads to from one of them.
pub fn from_circuit(circuit: &SwitchCircuit) -> Result<NetlistMachine> {
    if circuit.inputs.len() > crate::switch::function::MAX_INPUTS {
        bail!("cell {} has {} inputs, more than the {} a machine can hold", circuit.cell, circuit.inputs.len(), crate::switch::function::MAX_INPUTS);
    }
    let evaluator = Evaluator::new(circuit)?;
    let storage = storage_of(circuit, &evaluator)?;
    if storage.is_empty() {
        bail!("cell {} stores nothing: no feedback net holds either level", circuit.cell);
    }

    let mut first = Vec::new();
    for vector in 0..1u64 << circuit.inputs.len() {
        for levels in evaluator.stable_levels(vector)? {
            first.push((vector, levels));
        }
    }
    let step = |_: u64, levels: &Vec<Level>, toggled: u64| evaluator.step(toggled, levels);
    let read = |_: u64, levels: &Vec<Level>| -> Result<(Vec<Level>, String)> {
        let outputs = circuit.outputs.iter().map(|(_, net)| levels[*net]).collect();
        let label = storage.iter().map(|net| format!("{}={}", circuit.nets[*net], levels[*net].symbol())).collect::<Vec<_>>().join(" ");
        Ok((outputs, label))
    };
    let inputs = circuit.inputs.iter().map(|(name, _)| name.clone()).collect();
    let outputs = circuit.outputs.iter().map(|(name, _)| name.clone()).collect();
    let (machine, levels) = Machine::explore(inputs, outputs, first, &step, &read)
        .map_err(|error| anyhow::anyhow!("cell {}: {error}", circuit.cell))?;
    Ok(NetlistMachine { machine, storage, levels })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A one-input machine whose every toggle moves a counter on, `period` values round.
    fn counter(period: u32) -> Result<(Machine, Vec<u32>)> {
        let step = |_: u64, value: &u32, _: u64| Ok((value + 1) % period);
        let read = |_: u64, value: &u32| Ok((vec![Level::from_bool(*value == 0)], format!("count={value}")));
        Machine::explore(vec!["A".into()], vec!["Y".into()], vec![(0, 0)], &step, &read)
    }

    #[test]
    fn exploration_stops_just_past_its_limit() {
        let (machine, values) = counter(MAX_STATES as u32).unwrap();
        assert_eq!(machine.states.len(), MAX_STATES);
        assert_eq!(values.len(), MAX_STATES);
        let error = counter(MAX_STATES as u32 + 2).unwrap_err().to_string();
        assert!(error.contains(&format!("more than {MAX_STATES} states")), "{error}");
    }

    #[test]
    fn states_that_no_sequence_tells_apart_merge() {
        // four states in a ring, where only count=0 shows: each is told apart by its distance to 0
        let (machine, _) = counter(4).unwrap();
        let classes = machine.classes();
        assert_eq!(classes, [0, 1, 2, 3]);

        // two copies of one state with the same future merge, in either order
        for order in [[0usize, 1], [1, 0]] {
            let state = |label: &str, next: usize| State { vector: 0, outputs: vec![Level::One], next: vec![next], label: label.into() };
            let mut states = vec![state("a", 2), state("b", 2), State { vector: 1, outputs: vec![Level::Zero], next: vec![order[0]], label: "c".into() }];
            states.swap(order[0], order[1]);
            let machine = Machine { inputs: vec!["A".into()], outputs: vec!["Y".into()], states };
            let classes = machine.classes();
            assert_eq!(classes[0], classes[1], "order {order:?}");
            assert_ne!(classes[0], classes[2]);
        }
    }

    #[test]
    fn a_state_of_the_wrong_width_fails() {
        let step = |_: u64, value: &u32, _: u64| Ok(*value);
        let read = |_: u64, _: &u32| Ok((vec![Level::One, Level::Zero], String::new()));
        let error = Machine::explore(vec!["A".into()], vec!["Y".into()], vec![(0, 0)], &step, &read).unwrap_err().to_string();
        assert!(error.contains("a state reads 2 outputs of 1"), "{error}");
    }
}
