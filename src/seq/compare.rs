// Equivalence of two state machines

use std::collections::{HashMap, VecDeque};
use std::fmt;

use anyhow::{bail, Result};

use super::machine::{Machine, State};

/// A state of one machine that no state of the other matches, with the sequence that tells it
/// from the other's closest state.
#[derive(Debug, Clone, PartialEq)]
pub struct Mismatch {
    /// Names of the machine whose state is unmatched, then of the other.
    pub sides: [String; 2],
    /// Label of the unmatched state, and of the other machine's state it is told from.
    pub states: [String; 2],
    /// Input vectors in order: the starting vector, then one toggle each.
    pub sequence: Vec<String>,
    /// Outputs of both at the end of the sequence.
    pub outputs: [String; 2],
}

impl fmt::Display for Mismatch {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(
            formatter,
            "from {} with the {} at {} and the {} at {}, {} gives {} against {}",
            self.sequence[0],
            self.sides[0],
            self.states[0],
            self.sides[1],
            self.states[1],
            self.sequence.join(" -> "),
            self.outputs[0],
            self.outputs[1]
        )
    }
}

/// Compares two machines over the same inputs and outputs. They agree when every state of
/// each has a state of the other, under the same vector, that no sequence of toggles tells apart
/// at the outputs. Otherwise the shortest telling sequence over the unmatched states is returned.
pub fn compare(first: &Machine, second: &Machine, names: [&str; 2]) -> Result<Option<Mismatch>> {
    if first.inputs != second.inputs || first.outputs != second.outputs {
        bail!(
            "machines over {} to {} and {} to {} can't be compared",
            first.inputs.join(" "),
            first.outputs.join(" "),
            second.inputs.join(" "),
            second.outputs.join(" ")
        );
    }

    // classify the states of both together
    let offset = first.states.len();
    let mut states: Vec<State> = first.states.clone();
    states.extend(second.states.iter().map(|state| State { next: state.next.iter().map(|target| target + offset).collect(), ..state.clone() }));
    let union = Machine { inputs: first.inputs.clone(), outputs: first.outputs.clone(), states };
    let class = union.classes();

    // find the unmatched states of each side, keeping the shortest telling sequence
    let mut best: Option<Mismatch> = None;
    for (side, own, other) in [(0, 0..offset, offset..union.states.len()), (1, offset..union.states.len(), 0..offset)] {
        for state in own {
            let vector = union.states[state].vector;
            let partners: Vec<usize> = other.clone().filter(|candidate| union.states[*candidate].vector == vector).collect();
            if partners.iter().any(|partner| class[*partner] == class[state]) {
                continue;
            }
            let Some(mismatch) = closest(&union, state, &partners, [names[side], names[1 - side]]) else {
                continue;
            };
            if best.as_ref().is_none_or(|known| mismatch.sequence.len() < known.sequence.len()) {
                best = Some(mismatch);
            }
        }
        if best.is_some() {
            break;
        }
    }
    Ok(best)
}

/// The telling sequence against the partner that lasts longest, or the state alone when the
/// other machine has no state under its vector.
fn closest(union: &Machine, state: usize, partners: &[usize], sides: [&str; 2]) -> Option<Mismatch> {
    let own = &union.states[state];
    if partners.is_empty() {
        return Some(Mismatch {
            sides: [sides[0].to_string(), sides[1].to_string()],
            states: [own.label.clone(), "no state".to_string()],
            sequence: vec![union.vector_text(own.vector)],
            outputs: [union.output_text(&own.outputs), "nothing".to_string()],
        });
    }
    let mut found: Option<(Vec<u64>, usize, usize, usize)> = None;
    for partner in partners {
        let (vectors, end_own, end_other) = telling(union, state, *partner)?;
        if found.as_ref().is_none_or(|known| vectors.len() > known.0.len()) {
            found = Some((vectors, *partner, end_own, end_other));
        }
    }
    let (vectors, partner, end_own, end_other) = found?;
    Some(Mismatch {
        sides: [sides[0].to_string(), sides[1].to_string()],
        states: [own.label.clone(), union.states[partner].label.clone()],
        sequence: vectors.iter().map(|vector| union.vector_text(*vector)).collect(),
        outputs: [union.output_text(&union.states[end_own].outputs), union.output_text(&union.states[end_other].outputs)],
    })
}

/// Shortest sequence of vectors after which the two states show different outputs, by a
/// breadth-first search over pairs, with the states where it ends; `None` when none does.
fn telling(union: &Machine, first: usize, second: usize) -> Option<(Vec<u64>, usize, usize)> {
    let differ = |pair: (usize, usize)| union.states[pair.0].outputs != union.states[pair.1].outputs;
    let mut parent: HashMap<(usize, usize), Option<(usize, usize)>> = HashMap::new();
    let mut queue = VecDeque::new();
    parent.insert((first, second), None);
    queue.push_back((first, second));
    while let Some(pair) = queue.pop_front() {
        if differ(pair) {
            let mut vectors = Vec::new();
            let mut at = Some(pair);
            while let Some(current) = at {
                vectors.push(union.states[current.0].vector);
                at = parent[&current];
            }
            vectors.reverse();
            return Some((vectors, pair.0, pair.1));
        }
        let (own, other) = (&union.states[pair.0], &union.states[pair.1]);
        for (next_own, next_other) in own.next.iter().zip(&other.next) {
            let next = (*next_own, *next_other);
            if let std::collections::hash_map::Entry::Vacant(entry) = parent.entry(next) {
                entry.insert(Some(pair));
                queue.push_back(next);
            }
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::switch::Level;

    fn state(vector: u64, output: Level, next: usize, label: &str) -> State {
        State { vector, outputs: vec![output], next: vec![next], label: label.to_string() }
    }

    /// A machine over input A and output Y.
    fn machine(states: Vec<State>) -> Machine {
        Machine { inputs: vec!["A".to_string()], outputs: vec!["Y".to_string()], states }
    }

    /// The same machine with its states listed in `order`, given as old indices.
    fn reordered(machine: &Machine, order: &[usize]) -> Machine {
        let position = |old: usize| order.iter().position(|k| *k == old).expect("every state in the order");
        let states = order
            .iter()
            .map(|old| {
                let state = &machine.states[*old];
                State { next: state.next.iter().map(|target| position(*target)).collect(), ..state.clone() }
            })
            .collect();
        Machine { states, ..machine.clone() }
    }

    /// Y follows A.
    fn buffer() -> Machine {
        machine(vec![state(0, Level::Zero, 1, "B0"), state(1, Level::One, 0, "B1")])
    }

    fn mismatch(sides: [&str; 2], states: [&str; 2], sequence: &[&str], outputs: [&str; 2]) -> Mismatch {
        Mismatch {
            sides: sides.map(String::from),
            states: states.map(String::from),
            sequence: sequence.iter().map(|vector| vector.to_string()).collect(),
            outputs: outputs.map(String::from),
        }
    }

    #[test]
    fn relabelled_machines_agree() {
        // divide A by two on its rising edge
        let first = machine(vec![
            state(0, Level::Zero, 1, "IQ=0 IQN=1"),
            state(1, Level::One, 2, "IQ=1 IQN=0"),
            state(0, Level::One, 3, "IQ=1 IQN=0"),
            state(1, Level::Zero, 0, "IQ=0 IQN=1"),
        ]);

        // list the same states in another order under netlist labels
        let mut second = reordered(&first, &[2, 0, 3, 1]);
        for (k, state) in second.states.iter_mut().enumerate() {
            state.label = format!("n{k}={}", state.outputs[0].symbol());
        }
        assert_ne!(first, second);

        println!("comparing {} states against {}", first.states.len(), second.states.len());
        assert_eq!(compare(&first, &second, ["model", "netlist"]).unwrap(), None);
        assert_eq!(compare(&second, &first, ["netlist", "model"]).unwrap(), None);
    }

    #[test]
    fn shorter_sequence_found_first_is_kept() {
        // S1 differs at once, S0 only after A rises
        let stuck = machine(vec![state(1, Level::Zero, 1, "S1"), state(0, Level::Zero, 0, "S0")]);
        let found = compare(&stuck, &buffer(), ["stuck", "buffer"]).unwrap().expect("a mismatch");
        println!("{found}");
        assert_eq!(found, mismatch(["stuck", "buffer"], ["S1", "B1"], &["A=1"], ["Y=0", "Y=1"]));
    }

    #[test]
    fn shorter_sequence_found_second_replaces_the_longer() {
        // S0 only differs after A rises, S1 differs at once
        let stuck = machine(vec![state(0, Level::Zero, 1, "S0"), state(1, Level::Zero, 0, "S1")]);
        let found = compare(&stuck, &buffer(), ["stuck", "buffer"]).unwrap().expect("a mismatch");
        println!("{found}");
        assert_eq!(found, mismatch(["stuck", "buffer"], ["S1", "B1"], &["A=1"], ["Y=0", "Y=1"]));
    }

    #[test]
    fn partner_that_lasts_longest_is_named() {
        // set Y on the first rise of A and keep it
        let set = machine(vec![state(0, Level::Zero, 1, "U"), state(1, Level::One, 2, "U1"), state(0, Level::One, 1, "U2")]);

        // follow A from "late", or hold Y high from "early"
        let partners = machine(vec![
            state(0, Level::Zero, 1, "late"),
            state(1, Level::One, 0, "late1"),
            state(0, Level::One, 3, "early"),
            state(1, Level::One, 2, "early1"),
        ]);

        // try the late partner first, then the early one
        for order in [[0, 1, 2, 3], [2, 3, 0, 1]] {
            let other = reordered(&partners, &order);
            let found = compare(&set, &other, ["set", "partners"]).unwrap().expect("a mismatch");
            println!("order {order:?}: {found}");
            assert_eq!(found, mismatch(["set", "partners"], ["U", "late"], &["A=0", "A=1", "A=0"], ["Y=1", "Y=0"]));
        }
    }

    #[test]
    fn different_pins_are_an_error() {
        let mut other_input = buffer();
        other_input.inputs = vec!["B".to_string()];
        let mut other_output = buffer();
        other_output.outputs = vec!["Z".to_string()];

        for other in [other_input, other_output] {
            let error = compare(&buffer(), &other, ["first", "second"]).unwrap_err().to_string();
            println!("{error}");
            assert!(error.contains("can't be compared"), "{error}");
        }
    }
}
