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
