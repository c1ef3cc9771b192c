// Arcs of a sequential cell's asynchronous pins and of a clock gate's clock, from the machine

use anyhow::{anyhow, bail, Result};

use super::machine::{Machine, NetlistMachine};
use crate::char::slowest;
use crate::liberty::{EdgeTables, Table, Timing, TimingSense, TimingType};
use crate::sim::measure::Edge;
use crate::switch::Level;

/// One way an edge of a pin moves an output: under one vector of the other inputs, with the pin's
/// direction and the output's, and every state of the machine from which it does.
#[derive(Debug, Clone, PartialEq)]
pub struct Move {
    /// The input vector before the edge, with the pin's own bit cleared.
    pub side: u64,
    pub pin_rising: bool,
    pub output_rising: bool,
    pub states: Vec<usize>,
}

impl Move {
    pub fn sense(&self) -> TimingSense {
        if self.pin_rising == self.output_rising {
            TimingSense::PositiveUnate
        } else {
            TimingSense::NegativeUnate
        }
    }
}

/// Every way an edge of `pin` moves `output` from one rail to the other, ordered by side vector,
/// then the pin's direction, then the output's. An edge that leaves the output at X or Z, or where
/// it was, is no move.
pub fn moves(machine: &Machine, pin: usize, output: usize) -> Vec<Move> {
    let mut found: Vec<Move> = Vec::new();
    for (index, state) in machine.states.iter().enumerate() {
        let output_rising = match (state.outputs[output], machine.states[state.next[pin]].outputs[output]) {
            (Level::Zero, Level::One) => true,
            (Level::One, Level::Zero) => false,
            _ => continue,
        };
        let pin_rising = state.vector >> pin & 1 == 0;
        let side = state.vector & !(1u64 << pin);
        match found.iter_mut().find(|known| known.side == side && known.pin_rising == pin_rising && known.output_rising == output_rising) {
            Some(known) => known.states.push(index),
            None => found.push(Move { side, pin_rising, output_rising, states: vec![index] }),
        }
    }
    found.sort_by_key(|known| (known.side, known.pin_rising, known.output_rising));
    found
}

/// The `when` of a move: the other inputs at their levels before the edge.
pub fn move_when(inputs: &[String], pin: usize, side: u64) -> Result<String> {
    let assignment: Vec<(String, bool)> = inputs.iter().enumerate().filter(|(k, _)| *k != pin).map(|(k, name)| (name.clone(), side >> k & 1 == 1)).collect();
    crate::arcs::when(&assignment)
}

/// A grid of output edges, `rows[i][j]` at slew `i` and load `j`.
pub type Grid = Vec<Vec<Edge>>;

/// Per point, the slowest of the grids with its own transition.
pub fn slowest_grid(grids: &[&Grid]) -> Result<Grid> {
    let first = grids.first().ok_or_else(|| anyhow!("no grid to take the slowest of"))?;
    let mut rows = Vec::new();
    for i in 0..first.len() {
        let mut row = Vec::new();
        for j in 0..first[i].len() {
            let candidates: Vec<Edge> = grids.iter().map(|grid| grid.get(i).and_then(|row| row.get(j)).copied().ok_or_else(|| anyhow!("grids of unequal shape"))).collect::<Result<_>>()?;
            row.push(slowest(&candidates).expect("grids are not empty"));
        }
        rows.push(row);
    }
    Ok(rows)
}

/// The delay and transition tables of one output edge over the grid, in the library's time unit.
pub fn edge_tables(grid: &Grid, index_1: &[f64], index_2: &[f64], time_unit: f64) -> EdgeTables {
    let table = |pick: fn(&Edge) -> f64| Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: grid.iter().map(|row| row.iter().map(|edge| pick(edge) / time_unit).collect()).collect() };
    EdgeTables { delay: table(|edge| edge.delay), transition: table(|edge| edge.transition) }
}

/// The arcs of an asynchronous pin to one output: for each move, a `preset` arc where the output
/// rises and a `clear` arc where it falls, with the other inputs as its `when`; then one arc with
/// no `when` for each kind of move, the slowest of them per point. `grids[k]` is move `k`'s grid,
/// the slowest over its states.
pub fn asynchronous_arcs(inputs: &[String], pin: usize, found: &[Move], grids: &[Grid], index_1: &[f64], index_2: &[f64], time_unit: f64) -> Result<Vec<Timing>> {
    if found.len() != grids.len() {
        bail!("{} moves of {} and {} grids", found.len(), inputs[pin], grids.len());
    }
    let group = |sense: TimingSense, output_rising: bool, when: Option<String>, members: &[&Grid]| -> Result<Timing> {
        let tables = Some(edge_tables(&slowest_grid(members)?, index_1, index_2, time_unit));
        let (timing_type, rise, fall) = if output_rising { (TimingType::Preset, tables, None) } else { (TimingType::Clear, None, tables) };
        Ok(Timing { related_pin: inputs[pin].clone(), sense, timing_type, when, rise, fall })
    };
    let mut timing = Vec::new();
    for (known, grid) in found.iter().zip(grids) {
        timing.push(group(known.sense(), known.output_rising, Some(move_when(inputs, pin, known.side)?), &[grid])?);
    }
    for (pin_rising, output_rising) in [(true, true), (true, false), (false, true), (false, false)] {
        let members: Vec<&Grid> = found.iter().zip(grids).filter(|(known, _)| known.pin_rising == pin_rising && known.output_rising == output_rising).map(|(_, grid)| grid).collect();
        if !members.is_empty() {
            let sense = if pin_rising == output_rising { TimingSense::PositiveUnate } else { TimingSense::NegativeUnate };
            timing.push(group(sense, output_rising, None, &members)?);
        }
    }
    Ok(timing)
}

/// The arcs of a clock gate's clock to its output: one arc for each vector of the other inputs,
/// `combinational` where the clock moves the output both ways under it, `combinational_rise` or
/// `combinational_fall` where only one way; then one `combinational` arc with no `when`, the
/// slowest of every vector per point.
pub fn gate_arcs(inputs: &[String], pin: usize, found: &[Move], grids: &[Grid], index_1: &[f64], index_2: &[f64], time_unit: f64) -> Result<Vec<Timing>> {
    if found.len() != grids.len() {
        bail!("{} moves of {} and {} grids", found.len(), inputs[pin], grids.len());
    }
    let group = |members: &[(&Move, &Grid)], when: Option<String>| -> Result<Timing> {
        let rises: Vec<&Grid> = members.iter().filter(|(known, _)| known.output_rising).map(|(_, grid)| *grid).collect();
        let falls: Vec<&Grid> = members.iter().filter(|(known, _)| !known.output_rising).map(|(_, grid)| *grid).collect();
        let tables = |grids: &[&Grid]| -> Result<Option<EdgeTables>> { Ok(if grids.is_empty() { None } else { Some(edge_tables(&slowest_grid(grids)?, index_1, index_2, time_unit)) }) };
        let senses: Vec<TimingSense> = members.iter().map(|(known, _)| known.sense()).collect();
        let sense = if senses.iter().all(|sense| *sense == senses[0]) { senses[0] } else { TimingSense::NonUnate };
        let timing_type = match (rises.is_empty(), falls.is_empty()) {
            (false, false) => TimingType::Combinational,
            (false, true) => TimingType::CombinationalRise,
            (true, false) => TimingType::CombinationalFall,
            (true, true) => bail!("no move of {} in a group", inputs[pin]),
        };
        Ok(Timing { related_pin: inputs[pin].clone(), sense, timing_type, when, rise: tables(&rises)?, fall: tables(&falls)? })
    };
    let pairs: Vec<(&Move, &Grid)> = found.iter().zip(grids).collect();
    let mut sides: Vec<u64> = found.iter().map(|known| known.side).collect();
    sides.dedup();
    let mut timing = Vec::new();
    for side in sides {
        let members: Vec<(&Move, &Grid)> = pairs.iter().filter(|(known, _)| known.side == side).copied().collect();
        timing.push(group(&members, Some(move_when(inputs, pin, side)?))?);
    }
    if !pairs.is_empty() {
        timing.push(group(&pairs, None)?);
    }
    Ok(timing)
}

/// A line for the progress log: the move, and the states its tables are measured from.
pub fn describe(found: &NetlistMachine, inputs: &[String], pin: usize, known: &Move) -> String {
    let labels: Vec<&str> = known.states.iter().map(|state| found.machine.states[*state].label.as_str()).collect();
    format!(
        "{} {} moves the output {} under {} from {}",
        inputs[pin],
        if known.pin_rising { "rising" } else { "falling" },
        if known.output_rising { "up" } else { "down" },
        move_when(inputs, pin, known.side).unwrap_or_default(),
        labels.join(", ")
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::seq::machine::State;

    fn edge(delay: f64, transition: f64) -> Edge {
        Edge { delay, transition, output_time: 0.0 }
    }

    fn state(vector: u64, output: Level, next: Vec<usize>) -> State {
        State { vector, outputs: vec![output], next, label: format!("s{vector}") }
    }

    /// A made-up cell with inputs R (active low clear) and A: Y is cleared while R is low, and
    /// A rising sets it while R is high; A never clears it.
    fn machine() -> Machine {
        // states: 0 R=0 A=0 Y=0, 1 R=1 A=0 Y=0, 2 R=1 A=0 Y=1, 3 R=0 A=1 Y=0, 4 R=1 A=1 Y=1
        let states = vec![
            state(0b00, Level::Zero, vec![1, 3]),
            state(0b01, Level::Zero, vec![0, 4]),
            state(0b01, Level::One, vec![0, 4]),
            state(0b10, Level::Zero, vec![4, 0]),
            state(0b11, Level::One, vec![3, 2]),
        ];
        Machine { inputs: vec!["R".into(), "A".into()], outputs: vec!["Y".into()], states }
    }

    #[test]
    fn moves_are_found_by_side_and_direction() {
        let machine = machine();
        let clear = moves(&machine, 0, 0);
        // R falling clears Y from state 2 (A low) and state 4 (A high); R rising under A high sets it
        assert_eq!(
            clear,
            vec![
                Move { side: 0b00, pin_rising: false, output_rising: false, states: vec![2] },
                Move { side: 0b10, pin_rising: false, output_rising: false, states: vec![4] },
                Move { side: 0b10, pin_rising: true, output_rising: true, states: vec![3] },
            ]
        );
        assert_eq!(clear[0].sense(), TimingSense::PositiveUnate);
        let set = moves(&machine, 1, 0);
        assert_eq!(set, vec![Move { side: 0b01, pin_rising: true, output_rising: true, states: vec![1] }]);
    }

    #[test]
    fn slowest_grid_takes_each_point_from_its_slowest_grid_in_either_order() {
        let first = vec![vec![edge(10.0, 1.0), edge(20.0, 2.0)]];
        let second = vec![vec![edge(12.0, 5.0), edge(18.0, 6.0)]];
        let expected = vec![vec![edge(12.0, 5.0), edge(20.0, 2.0)]];
        assert_eq!(slowest_grid(&[&first, &second]).unwrap(), expected);
        assert_eq!(slowest_grid(&[&second, &first]).unwrap(), expected);
        assert!(slowest_grid(&[]).is_err());
        let short = vec![vec![edge(1.0, 1.0)]];
        assert!(slowest_grid(&[&first, &short]).is_err(), "grids of unequal shape");
    }

    #[test]
    fn asynchronous_arcs_are_clear_or_preset_by_the_output_edge() {
        let machine = machine();
        let found = moves(&machine, 0, 0);
        let inputs: Vec<String> = machine.inputs.clone();
        let grids = vec![vec![vec![edge(10e-12, 3e-12)]], vec![vec![edge(14e-12, 4e-12)]], vec![vec![edge(9e-12, 2e-12)]]];
        let timing = asynchronous_arcs(&inputs, 0, &found, &grids, &[5.0], &[1.0], 1e-12).unwrap();
        let summary: Vec<(TimingType, TimingSense, Option<String>, bool, bool)> =
            timing.iter().map(|arc| (arc.timing_type, arc.sense, arc.when.clone(), arc.rise.is_some(), arc.fall.is_some())).collect();
        assert_eq!(
            summary,
            vec![
                (TimingType::Clear, TimingSense::PositiveUnate, Some("!A".into()), false, true),
                (TimingType::Clear, TimingSense::PositiveUnate, Some("A".into()), false, true),
                (TimingType::Preset, TimingSense::PositiveUnate, Some("A".into()), true, false),
                (TimingType::Preset, TimingSense::PositiveUnate, None, true, false),
                (TimingType::Clear, TimingSense::PositiveUnate, None, false, true),
            ]
        );
        // the default clear is the slower of the two clears, with its own transition
        let default_clear = timing[4].fall.as_ref().unwrap();
        assert!((default_clear.delay.values[0][0] - 14.0).abs() < 1e-9);
        assert!((default_clear.transition.values[0][0] - 4.0).abs() < 1e-9);
        assert!(asynchronous_arcs(&inputs, 0, &found, &grids[..2], &[5.0], &[1.0], 1e-12).is_err());
    }

    #[test]
    fn gate_arcs_split_by_the_edges_each_vector_allows() {
        // inputs CLK and E; under E high the clock moves the output both ways, under E low only down
        let found = vec![
            Move { side: 0b00, pin_rising: false, output_rising: false, states: vec![0] },
            Move { side: 0b10, pin_rising: false, output_rising: false, states: vec![1] },
            Move { side: 0b10, pin_rising: true, output_rising: true, states: vec![2] },
        ];
        let inputs = vec!["CLK".to_string(), "E".to_string()];
        let grids = vec![vec![vec![edge(7e-12, 1e-12)]], vec![vec![edge(6e-12, 2e-12)]], vec![vec![edge(8e-12, 3e-12)]]];
        let timing = gate_arcs(&inputs, 0, &found, &grids, &[5.0], &[1.0], 1e-12).unwrap();
        let summary: Vec<(TimingType, Option<String>)> = timing.iter().map(|arc| (arc.timing_type, arc.when.clone())).collect();
        assert_eq!(summary, vec![(TimingType::CombinationalFall, Some("!E".into())), (TimingType::Combinational, Some("E".into())), (TimingType::Combinational, None)]);
        assert!(timing.iter().all(|arc| arc.sense == TimingSense::PositiveUnate));
        // the default fall is the slower fall, 7 ps under E low, not 6 ps under E high
        assert!((timing[2].fall.as_ref().unwrap().delay.values[0][0] - 7.0).abs() < 1e-9);
        assert!((timing[2].rise.as_ref().unwrap().delay.values[0][0] - 8.0).abs() < 1e-9);
    }
}
