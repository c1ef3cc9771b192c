// Characterisation of sequential cells

use anyhow::{anyhow, bail, Context, Result};

use super::confirm::stored_seeds;
use super::machine::NetlistMachine;
use crate::arcs::Arc;
use crate::char::leakage::measure_stored;
use crate::char::nldm::{self, FIRST_WINDOW, LEAD};
use crate::char::step::{point_limit, Step, SMALLEST_STEP};
use crate::char::{count_transient, timing_group, Conditions, Fixture, Seeding};
use crate::discover::Cell;
use crate::kit::Kit;
use crate::liberty::header::ShippedLibrary;
use crate::liberty::sequential::Storage;
use crate::liberty::{CellModel, ClockGatePin, EdgeTables, InputPin, LeakageState, OutputPin, Table, Timing, TimingSense, TimingType};
use crate::sim::cache::{cached, ngspice_version, Cache};
use crate::sim::measure::{measure_edge, Edge, Recorder, Watch};
use crate::sim::session::{Limits, Session};
use crate::switch::Level;

const EXTENSIONS: usize = 2;
/// An output counts as settled within this share of the supply of its rail.
const SETTLED: f64 = 0.02;

/// The pin whose edge loads the stored value, and its active edge's direction for an `ff`, its
/// open level for a `latch` or a clock gate's latch (high: true).
fn clock_of(found: &super::SequentialDiscovery, inputs: &[String]) -> Result<(usize, bool)> {
    let literal = match &found.inferred.model.storage {
        Storage::Ff { clocked_on, .. } => clocked_on,
        Storage::Latch { enable, .. } => enable,
        Storage::Statetable { .. } => {
            // the inference names a clock gate's clock by the level that opens its latch
            let (name, level) = found.inferred.clock.split_once(' ').ok_or_else(|| anyhow!("the clock \"{}\" names no level", found.inferred.clock))?;
            let high = match level {
                "high" => true,
                "low" => false,
                other => bail!("the clock gate's clock {name} opens its latch at \"{other}\", not high or low"),
            };
            let pin = inputs.iter().position(|input| input == name).ok_or_else(|| anyhow!("the clock {name} is not an input"))?;
            return Ok((pin, high));
        }
    };
    let (name, high) = match literal {
        crate::expr::Expr::Var(name) => (name.clone(), true),
        crate::expr::Expr::Not(inner) => match inner.as_ref() {
            crate::expr::Expr::Var(name) => (name.clone(), false),
            other => bail!("the clock \"{other}\" is not one pin"),
        },
        other => bail!("the clock \"{other}\" is not one pin"),
    };
    let pin = inputs.iter().position(|input| *input == name).ok_or_else(|| anyhow!("the clock {name} is not an input"))?;
    Ok((pin, high))
}

/// Each input's part in a clock gate: the clock, the kit's test input, and the one enable.
fn clock_gate_pins(inputs: &[String], clock: usize, test_pins: &[String]) -> Result<Vec<ClockGatePin>> {
    let parts: Vec<ClockGatePin> = inputs
        .iter()
        .enumerate()
        .map(|(pin, name)| if pin == clock { ClockGatePin::Clock } else if test_pins.contains(name) { ClockGatePin::Test } else { ClockGatePin::Enable })
        .collect();
    let count = |part: ClockGatePin| parts.iter().filter(|own| **own == part).count();
    if count(ClockGatePin::Enable) != 1 || count(ClockGatePin::Test) > 1 {
        let names: Vec<&str> = inputs.iter().enumerate().filter(|(pin, _)| *pin != clock).map(|(_, name)| name.as_str()).collect();
        bail!("the gate's inputs {} hold {} enables and {} test inputs by the kit's test_pins {test_pins:?}, not one enable and at most one test input", names.join(", "), count(ClockGatePin::Enable), count(ClockGatePin::Test));
    }
    Ok(parts)
}

/// Inputs that force the stored value whatever the clock does: the `clear` and `preset` pins.
fn asynchronous_pins(storage: &Storage, inputs: &[String]) -> Vec<usize> {
    let asynchronous = match storage {
        Storage::Ff { asynchronous, .. } | Storage::Latch { asynchronous, .. } => asynchronous,
        Storage::Statetable { .. } => return Vec::new(),
    };
    let names: Vec<String> = asynchronous.clear.iter().chain(&asynchronous.preset).flat_map(|expression| expression.variables()).collect();
    (0..inputs.len()).filter(|pin| names.contains(&inputs[*pin])).collect()
}

/// The first state, in the machine's order, from which the clock's active edge moves `output` in
/// the direction asked for.
fn edge_state(found: &NetlistMachine, clock: usize, high: bool, output: usize, rising: bool) -> Option<usize> {
    let machine = &found.machine;
    machine.states.iter().position(|state| {
        let before = state.vector >> clock & 1 == 1;
        let after = &machine.states[state.next[clock]].outputs[output];
        before != high && state.outputs[output] == Level::from_bool(!rising) && *after == Level::from_bool(rising)
    })
}

/// Characterises one sequential cell at one corner: its clock-to-output arcs, a latch's data
/// arcs while it is open, pin capacitance, and leakage of every stored state.
#[allow(clippy::too_many_arguments)]
pub fn characterise(kit: &Kit, read: &Cell, corner: &str, shipped: &ShippedLibrary, cache: Option<&Cache>, step: Step, constraints: bool, session: &mut Session, progress: &mut dyn FnMut(&str)) -> Result<CellModel> {
    let cell = read.target.cell.clone();
    let found = super::discover(&read.circuit)?;
    let model = &found.inferred.model;
    let corner_target = kit.corner(corner, &read.target.flavour)?;
    let conditions = Conditions::from_header(&shipped.header)?;
    let grid = shipped.cell(&cell).ok_or_else(|| anyhow!("{cell} is not in the shipped Liberty of corner {corner}; its grid is unknown"))?;
    let slews: Vec<f64> = grid.index_1.iter().map(|value| value * conditions.time_unit).collect();
    let loads: Vec<f64> = grid.index_2.iter().map(|value| value * conditions.capacitance_unit).collect();
    let mut fixture = Fixture::new(read, &corner_target.name, corner_target.models.clone())?;
    fixture.step = step;
    fixture.cache = cache;
    let (clock, high) = clock_of(&found, &fixture.inputs)?;
    let timing_type = if high { TimingType::RisingEdge } else { TimingType::FallingEdge };
    let gate = matches!(model.storage, Storage::Statetable { .. });
    let asynchronous = asynchronous_pins(&model.storage, &fixture.inputs);

    // clock to each output, from a state where the edge makes it rise and one where it falls
    let mut outputs = Vec::new();
    for (index, output) in fixture.outputs.iter().enumerate() {
        let function = model.outputs.iter().find(|own| own.name == *output).ok_or_else(|| anyhow!("{cell}: the model has no output {output}"))?;
        // a clock gate's clock reaches its output through the gate, as a combinational arc
        if gate {
            let found_moves = super::arcs::moves(&found.machine.machine, clock, index);
            let grids = sweep_moves(session, &fixture, &conditions, &found.machine, clock, index, &found_moves, &slews, &loads, progress)?;
            let timing = super::arcs::gate_arcs(&fixture.inputs, clock, &found_moves, &grids, &grid.index_1, &grid.index_2, conditions.time_unit)?;
            if timing.is_empty() {
                bail!("{cell}: the clock {} never moves {output}", fixture.inputs[clock]);
            }
            outputs.push(OutputPin { name: output.clone(), function: function.function.to_string(), state_function: function.state_function, max_capacitance: grid.index_2.last().copied(), timing });
            continue;
        }
        let mut tables = Vec::new();
        for rising in [true, false] {
            let state = edge_state(&found.machine, clock, high, index, rising)
                .ok_or_else(|| anyhow!("{cell}: no state where {} {} moves {output} {}", fixture.inputs[clock], if high { "rising" } else { "falling" }, if rising { "up" } else { "down" }))?;
            progress(&format!("{cell}: {} to {output} {} from {}", fixture.inputs[clock], if rising { "rising" } else { "falling" }, found.machine.machine.states[state].label));
            tables.push(sweep_edge(session, &fixture, &conditions, &found.machine, state, clock, index, &slews, &loads)?);
        }
        let table = |edges: &Vec<Vec<Edge>>, pick: fn(&Edge) -> f64| Table {
            index_1: grid.index_1.clone(),
            index_2: grid.index_2.clone(),
            values: edges.iter().map(|row| row.iter().map(|edge| pick(edge) / conditions.time_unit).collect()).collect(),
        };
        let mut timing = vec![Timing {
            related_pin: fixture.inputs[clock].clone(),
            sense: TimingSense::NonUnate,
            timing_type,
            when: None,
            rise: Some(EdgeTables { delay: table(&tables[0], |edge| edge.delay), transition: table(&tables[0], |edge| edge.transition) }),
            fall: Some(EdgeTables { delay: table(&tables[1], |edge| edge.delay), transition: table(&tables[1], |edge| edge.transition) }),
        }];

        // a latch passes its data while open, as a combinational cell does
        if let Storage::Latch { .. } = model.storage {
            timing.extend(open_latch_arcs(session, &fixture, &conditions, &found.machine, clock, high, index, &slews, &loads, &grid.index_1, &grid.index_2, progress)?);
        }

        // clear and preset to the output, wherever they move it
        for &pin in &asynchronous {
            let found_moves = super::arcs::moves(&found.machine.machine, pin, index);
            let grids = sweep_moves(session, &fixture, &conditions, &found.machine, pin, index, &found_moves, &slews, &loads, progress)?;
            timing.extend(super::arcs::asynchronous_arcs(&fixture.inputs, pin, &found_moves, &grids, &grid.index_1, &grid.index_2, conditions.time_unit)?);
        }
        outputs.push(OutputPin { name: output.clone(), function: function.function.to_string(), state_function: function.state_function, max_capacitance: grid.index_2.last().copied(), timing });
    }

    // pin capacitance: the clock with the data held, each data pin with the clock inactive
    let mut inputs = Vec::new();
    for (pin, name) in fixture.inputs.iter().enumerate() {
        let state = found
            .machine
            .machine
            .states
            .iter()
            .position(|state| state.vector >> pin & 1 == 0 && (pin == clock || (state.vector >> clock & 1 == 1) != high))
            .ok_or_else(|| anyhow!("{cell}: no state with {name} low to take its capacitance from"))?;
        let (rise, fall) = pin_charge(session, &fixture, &conditions, &found.machine, state, pin, (slews[0], loads[0]))?;
        let (rise, fall) = (rise / conditions.vdd, -fall / conditions.vdd);
        if !(rise > 0.0 && fall > 0.0 && rise.is_finite() && fall.is_finite()) {
            bail!("{cell}: input {name} took no charge ({rise:e} F rising, {fall:e} F falling)");
        }
        inputs.push(InputPin { name: name.clone(), rise_capacitance: rise / conditions.capacitance_unit, fall_capacitance: fall / conditions.capacitance_unit, clock: pin == clock, clock_gate: None, constraints: Vec::new() });
    }
    // setup, hold and pulse width over the slews of the delay grid, at its first load
    if let (true, Storage::Ff { .. } | Storage::Latch { .. }) = (constraints, &model.storage) {
        let latch = matches!(model.storage, Storage::Latch { .. });
        let (constraints, cost) = super::constraint::measure(session, &fixture, &conditions, &found.machine, latch, clock, high, &grid.index_1, conditions.time_unit, loads[0], progress)?;
        progress(&format!("{cell}: {} constraint entries in {} trials and {} nominal runs", cost.entries, cost.trials, cost.nominal_runs));
        for (pin, constraint) in constraints {
            inputs[pin].constraints.push(constraint);
        }
    }
    if gate {
        let parts = clock_gate_pins(&fixture.inputs, clock, &kit.test_pins).with_context(|| format!("{cell}: the parts of its clock gate's pins"))?;
        for (input, part) in inputs.iter_mut().zip(parts) {
            input.clock_gate = Some(part);
        }
    }

    // leakage of every stored state of every vector
    let evaluator = crate::switch::eval::Evaluator::new(&read.circuit)?;
    let mut leakage = Vec::new();
    for vector in 0..1u64 << fixture.inputs.len() {
        for levels in evaluator.stable_levels(vector)? {
            let expected: Vec<(usize, bool)> = found.machine.storage.iter().filter(|net| levels[**net].is_clean()).map(|net| (*net, levels[*net] == Level::One)).collect();
            let mut assignment: Vec<(String, bool)> = fixture.inputs.iter().enumerate().map(|(k, input)| (input.clone(), vector >> k & 1 == 1)).collect();
            for (name, net) in &read.circuit.outputs {
                match levels[*net] {
                    Level::Zero | Level::One => assignment.push((name.clone(), levels[*net] == Level::One)),
                    other => bail!("{cell}: output {name} is {} in a stored state under {}", other.symbol(), fixture.vector_name(vector)),
                }
            }
            let when = crate::arcs::when(&assignment)?;
            let seeds = stored_seeds(&levels, conditions.vdd);
            let state = measure_stored(session, &fixture, kit, &conditions, vector, &seeds, &when, &expected)?;
            leakage.push(LeakageState { when, value: state.power / conditions.power_unit });
        }
    }
    progress(&format!("{cell}: {} leakage states", leakage.len()));

    let (width, height) = crate::lef::macro_size(&read.target.lef, &cell)?;
    Ok(CellModel { name: cell, area: width * height, inputs, outputs, leakage, storage: Some(storage_text(model)) })
}

/// The cell's storage in Liberty at the cell's indent: a clock gate's `clock_gating_integrated_cell`
/// and its `statetable` with a `pin` group for each internal node the table names, or the `ff` or
/// `latch` group.
fn storage_text(model: &crate::liberty::sequential::SequentialCell) -> String {
    let mut text = String::new();
    if let Some(form) = &model.clock_gating {
        text.push_str(&format!("    clock_gating_integrated_cell : {form};\n"));
    }
    text.push_str(&model.storage_text("    "));
    if let Storage::Statetable { states, .. } = &model.storage {
        for state in states {
            text.push_str(&format!("    pin ({state}) {{\n      direction : internal;\n      internal_node : \"{state}\";\n    }}\n"));
        }
    }
    text
}

/// Every move's grid over the slews and loads, the slowest per point over the states it starts from.
#[allow(clippy::too_many_arguments)]
fn sweep_moves(
    session: &mut Session,
    fixture: &Fixture,
    conditions: &Conditions,
    found: &NetlistMachine,
    pin: usize,
    output: usize,
    moves: &[super::arcs::Move],
    slews: &[f64],
    loads: &[f64],
    progress: &mut dyn FnMut(&str),
) -> Result<Vec<super::arcs::Grid>> {
    let mut grids = Vec::new();
    for known in moves {
        progress(&format!("{}: {}", fixture.cell, super::arcs::describe(found, &fixture.inputs, pin, known)));
        let mut each = Vec::new();
        for &state in &known.states {
            each.push(sweep_edge(session, fixture, conditions, found, state, pin, output, slews, loads)?);
        }
        let refs: Vec<&super::arcs::Grid> = each.iter().collect();
        grids.push(super::arcs::slowest_grid(&refs)?);
    }
    Ok(grids)
}

/// Arcs of a latch's data pins to `output` while the clock holds it open, swept as combinational
/// arcs from the open vectors, each with the clock level as its `when`.
#[allow(clippy::too_many_arguments)]
fn open_latch_arcs(
    session: &mut Session,
    fixture: &Fixture,
    conditions: &Conditions,
    found: &NetlistMachine,
    clock: usize,
    high: bool,
    output: usize,
    slews: &[f64],
    loads: &[f64],
    index_1: &[f64],
    index_2: &[f64],
    progress: &mut dyn FnMut(&str),
) -> Result<Vec<Timing>> {
    let machine = &found.machine;
    let mut timing = Vec::new();
    for (pin, input) in fixture.inputs.iter().enumerate().filter(|(pin, _)| *pin != clock) {
        // find the open states from which the data pin rising moves the output
        let mut sides: Vec<(Vec<(String, bool)>, TimingSense)> = Vec::new();
        for state in machine.states.iter().filter(|state| (state.vector >> clock & 1 == 1) == high && state.vector >> pin & 1 == 0) {
            let after = &machine.states[state.next[pin]];
            let sense = match (state.outputs[output], after.outputs[output]) {
                (Level::Zero, Level::One) => TimingSense::PositiveUnate,
                (Level::One, Level::Zero) => TimingSense::NegativeUnate,
                _ => continue,
            };
            let side: Vec<(String, bool)> = fixture.inputs.iter().enumerate().filter(|(k, _)| *k != pin).map(|(k, name)| (name.clone(), state.vector >> k & 1 == 1)).collect();
            if !sides.iter().any(|(known, _)| *known == side) {
                sides.push((side, sense));
            }
        }
        for (side, sense) in sides {
            let arc = Arc { input: input.clone(), output: fixture.outputs[output].clone(), side, sense };
            progress(&format!("{}: {input} to {} while open, when {}", fixture.cell, arc.output, crate::arcs::when(&arc.side)?));
            let vector = fixture.start_vector(&arc);
            let deck = fixture.transient_deck(conditions, vector)?;
            session.load(&deck).with_context(|| format!("{} open latch deck, start {}", fixture.cell, fixture.vector_name(vector)))?;
            let sweeps = nldm::sweep(session, fixture, conditions, &[&arc], slews, loads);
            session.unload()?;
            let sweeps = sweeps?;
            let mut group = timing_group(input, sense, Some(crate::arcs::when(&arc.side)?), &[&sweeps[0]], index_1, index_2, conditions.time_unit)?;
            group.timing_type = TimingType::Combinational;
            timing.push(group);
        }
    }
    Ok(timing)
}

/// One clock arc over the grid from one state: the clock makes its active edge, every other
/// input holds, and the output's edge is measured from the clock's.
#[allow(clippy::too_many_arguments)]
fn sweep_edge(session: &mut Session, fixture: &Fixture, conditions: &Conditions, found: &NetlistMachine, state: usize, clock: usize, output: usize, slews: &[f64], loads: &[f64]) -> Result<Vec<Vec<Edge>>> {
    let machine = &found.machine;
    let target = &machine.states[state];
    let rising = machine.states[target.next[clock]].outputs[output] == Level::One;
    let (first, path) = preroll(found, state).ok_or_else(|| anyhow!("{}: no sequence reaches {} at {} from a state that drives its floating nets", fixture.cell, target.label, fixture.vector_name(target.vector)))?;
    let start = &machine.states[first];
    let seeds = stored_seeds(&found.levels[first], conditions.vdd);
    let deck = fixture.seeded_deck(conditions, start.vector, &seeds, &format!("{} {}", fixture.vector_name(start.vector), start.label), &[], Seeding::Initial)?;
    session.load(&deck).with_context(|| format!("{} state {} at {}", fixture.cell, start.label, fixture.vector_name(start.vector)))?;
    let mut toggles = path.clone();
    toggles.push(clock);
    let mut rows = Vec::new();
    let result = (|| -> Result<()> {
        for &slew in slews {
            let mut row: Vec<Edge> = Vec::new();
            for &load in loads {
                let neighbour = row.last().or_else(|| rows.last().and_then(|previous: &Vec<Edge>| previous.first()));
                let window = neighbour.map_or(FIRST_WINDOW, settling_window);

                // key the point by the loaded deck, the sequence, the point and the code that measures it
                let key = match fixture.cache {
                    Some(cache) => {
                        let version = ngspice_version(session)?;
                        let mut parts = vec![
                            format!("toggles {toggles:?}, output {output}, rising {rising}"),
                            format!("slew {slew:e}, ramp {:e}, load {load:e}, window {window:e}", conditions.ramp(slew)),
                            format!("step {:?}", fixture.step),
                            format!("{conditions:?}"),
                            include_str!("char.rs").to_string(),
                        ];
                        parts.extend(nldm::MEASURING_CODE.iter().map(|code| code.to_string()));
                        Some((cache, cache.key("sequential edge", &deck, None, &version, &parts)?))
                    }
                    None => None,
                };

                // run, lengthening a window that was too short
                let mut run = || -> Result<Edge> {
                    let mut window = window;
                    let mut last = String::new();
                    for _ in 0..=EXTENSIONS {
                        match run_edge(session, fixture, conditions, start.vector, &toggles, output, rising, slew, load, window)
                            .with_context(|| format!("{} at slew {:.1} ps, load {:.2} fF", fixture.cell, slew * 1e12, load * 1e15))?
                        {
                            Ok(edge) => return Ok(edge),
                            Err(reason) => {
                                last = reason;
                                window *= 3.0;
                            }
                        }
                    }
                    bail!("{} at slew {:.1} ps, load {:.2} fF: no settled edge after {EXTENSIONS} window extensions: {last}", fixture.cell, slew * 1e12, load * 1e15)
                };
                let edge = match key {
                    Some((cache, key)) => cached(cache, &key, run)?,
                    None => run()?,
                };
                row.push(edge);
            }
            rows.push(row);
        }
        Ok(())
    })();
    session.unload()?;
    result?;
    Ok(rows)
}

/// One clock-to-output entry as the sweep measures it: the clock's active edge moves `output` up
/// (`rising`) or down at one slew and load, from the first state of the machine where it does.
#[allow(clippy::too_many_arguments)]
pub fn clock_point(session: &mut Session, fixture: &Fixture, conditions: &Conditions, found: &NetlistMachine, clock: usize, high: bool, output: usize, rising: bool, slew: f64, load: f64) -> Result<Edge> {
    let state = edge_state(found, clock, high, output, rising).ok_or_else(|| anyhow!("{}: no state where the clock moves output {output}", fixture.cell))?;
    let rows = sweep_edge(session, fixture, conditions, found, state, clock, output, &[slew], &[load])?;
    Ok(rows[0][0])
}

/// Time after the clock's ramp for the output to settle, from a neighbouring point's edge, with
/// room for the next load or slew step.
fn settling_window(edge: &Edge) -> f64 {
    (2.5 * (edge.delay.max(0.0) + 1.5 * edge.transition)).max(10e-12)
}

/// Fastest ramp of an input edge that leads the cell into the measured state. The time step is
/// bounded by the fastest ramp of the run, so a lead-in edge ramps as slowly as the measured one
/// where that is slower: 10 ps lead-in edges held DFFASRHQNx1_R's runs at slews of 320 ps to the
/// step of a 10 ps ramp, 2,440 time points a run at TT.
pub(super) const PREROLL_RAMP: f64 = 10e-12;

/// The shortest sequence of toggles into `target` from a state where every net that `target`
/// leaves floating is driven, so those nets carry the charge that history gives them. A net set
/// at mid-supply by `.ic` instead keeps that charge, and DHLx1_R's clock to Q fall came out 6%
/// fast that way against a run that wrote the state. Returns the first state and the inputs
/// toggled in order; a target with no floating net is its own start.
pub(super) fn preroll(found: &NetlistMachine, target: usize) -> Option<(usize, Vec<usize>)> {
    let machine = &found.machine;
    let floating: Vec<usize> = (0..found.levels[target].len()).filter(|net| !found.levels[target][*net].is_clean()).collect();
    if floating.is_empty() {
        return Some((target, Vec::new()));
    }
    let drives = |state: usize| floating.iter().all(|net| found.levels[state][*net].is_clean());

    // search forward from every state that drives them at once
    let mut parent: Vec<Option<(usize, usize)>> = vec![None; machine.states.len()];
    let mut seen = vec![false; machine.states.len()];
    let mut queue = std::collections::VecDeque::new();
    for state in (0..machine.states.len()).filter(|state| drives(*state)) {
        seen[state] = true;
        queue.push_back(state);
    }
    while let Some(state) = queue.pop_front() {
        if state == target {
            let mut path = Vec::new();
            let mut at = state;
            while let Some((previous, input)) = parent[at] {
                path.push(input);
                at = previous;
            }
            path.reverse();
            return Some((at, path));
        }
        for (input, next) in machine.states[state].next.iter().enumerate() {
            if !seen[*next] {
                seen[*next] = true;
                parent[*next] = Some((state, input));
                queue.push_back(*next);
            }
        }
    }
    None
}

/// PULSE parameters of an input that starts at `from` and makes `edges`, each a start time and
/// ramp, alternating in direction. PULSE gives an input at most a move and a return.
fn pulse(from: f64, to: f64, edges: &[(f64, f64)]) -> Result<String> {
    match edges {
        [] => Ok(crate::char::held_pulse(from)),
        [(start, ramp)] => Ok(format!("{from} {to} {start:e} {ramp:e} {ramp:e} 1 4")),
        [(start, ramp), (back, back_ramp)] => Ok(format!("{from} {to} {start:e} {ramp:e} {back_ramp:e} {:e} 4", back - start - ramp)),
        _ => bail!("an input toggles {} times, more than a PULSE source makes", edges.len()),
    }
}

/// One transient of a clock arc: the inputs make the edges of `toggles` in order, each after the
/// cell has settled from the last, and the last of them, the clock's, is measured. The outer
/// error is a failed run, the inner one a window too short to measure in.
#[allow(clippy::too_many_arguments)]
fn run_edge(session: &mut Session, fixture: &Fixture, conditions: &Conditions, vector: u64, toggles: &[usize], output: usize, rising: bool, slew: f64, load: f64, window: f64) -> Result<std::result::Result<Edge, String>> {
    let vdd = conditions.vdd;
    let ramp = conditions.ramp(slew);
    let clock = *toggles.last().ok_or_else(|| anyhow!("no edge to measure"))?;
    let lead_ramp = ramp.max(PREROLL_RAMP);
    let measured = LEAD + (toggles.len() - 1) as f64 * (lead_ramp + window);
    let stop = measured + ramp + window;
    let largest = fixture.step.largest(ramp, None);

    // the level each input ends at decides the clock's direction
    let mut levels_now = vector;
    for input in &toggles[..toggles.len() - 1] {
        levels_now ^= 1 << input;
    }
    let clock_rising = levels_now >> clock & 1 == 0;

    // set the load and the stimulus
    for name in &fixture.outputs {
        session.command(&format!("alter cload_{} = {load:e}", name.to_lowercase()))?;
    }
    for (k, name) in fixture.inputs.iter().enumerate() {
        let from = if vector >> k & 1 == 1 { vdd } else { 0.0 };
        let edges: Vec<(f64, f64)> = toggles
            .iter()
            .enumerate()
            .filter(|(_, input)| **input == k)
            .map(|(position, _)| if position + 1 == toggles.len() { (measured, ramp) } else { (LEAD + position as f64 * (lead_ramp + window), lead_ramp) })
            .collect();
        session.command(&format!("alter @v_{}[pulse] = [ {} ]", name.to_lowercase(), pulse(from, vdd - from, &edges)?))?;
    }

    // watch the clock and the output
    let levels = conditions.thresholds.levels(vdd);
    let watches = vec![
        Watch { vector: fixture.inputs[clock].to_lowercase(), levels: levels.clone(), ..Default::default() },
        Watch { vector: fixture.outputs[output].to_lowercase(), levels: levels.clone(), samples: vec![stop - 0.5 * largest.min(window)], ..Default::default() },
    ];
    let mut recorder = Recorder::new(watches);
    let first_step = (ramp / 20.0).clamp(SMALLEST_STEP, largest);
    let points = session.run(&format!("tran {first_step:e} {stop:e} 0 {largest:e}"), &mut recorder, Limits { max_points: point_limit(stop, largest) })?;
    count_transient(points);
    recorder.finish()?;
    if recorder.last_time < stop * (1.0 - 1e-9) {
        bail!("transient ended at {:e} s before its stop time {stop:e} s", recorder.last_time);
    }

    // measure the last edge and require the output settled at its new rail
    let edge = match measure_edge(&conditions.thresholds, vdd, &levels, &recorder.results[0].crossings, &recorder.results[1].crossings, clock_rising, rising, measured, stop + 1.0) {
        Ok(edge) => edge,
        Err(error) => return Ok(Err(error.to_string())),
    };
    let rail = if rising { vdd } else { 0.0 };
    match recorder.results[1].samples[0] {
        Some(value) if (value - rail).abs() <= SETTLED * vdd => Ok(Ok(edge)),
        Some(value) => Ok(Err(format!("{} at {value:.4} V at the end, not settled to {rail} V", fixture.outputs[output]))),
        None => bail!("no sample of {} at the end of the run", fixture.outputs[output]),
    }
}

/// Charge the input's source delivers while `pin` rises and while it falls, from one state at the
/// first grid point, in coulomb.
fn pin_charge(session: &mut Session, fixture: &Fixture, conditions: &Conditions, found: &NetlistMachine, state: usize, pin: usize, (slew, load): (f64, f64)) -> Result<(f64, f64)> {
    let vdd = conditions.vdd;
    let start = &found.machine.states[state];
    let seeds = stored_seeds(&found.levels[state], vdd);
    let deck = fixture.seeded_deck(conditions, start.vector, &seeds, &format!("{} {}", fixture.vector_name(start.vector), start.label), &[], Seeding::Initial)?;
    session.load(&deck).with_context(|| format!("{} capacitance of {}", fixture.cell, fixture.inputs[pin]))?;
    let result = (|| -> Result<(f64, f64)> {
        let ramp = conditions.ramp(slew);
        let window = 2.0 * FIRST_WINDOW;
        let fall_start = LEAD + ramp + window;
        let stop = fall_start + ramp + window;
        let largest = fixture.step.largest(ramp, None);
        for name in &fixture.outputs {
            session.command(&format!("alter cload_{} = {load:e}", name.to_lowercase()))?;
        }
        for (k, name) in fixture.inputs.iter().enumerate() {
            let level = if start.vector >> k & 1 == 1 { vdd } else { 0.0 };
            let pulse = if k == pin { crate::char::toggled_pulse(vdd, LEAD, ramp, window) } else { crate::char::held_pulse(level) };
            session.command(&format!("alter @v_{}[pulse] = [ {pulse} ]", name.to_lowercase()))?;
        }
        let name = fixture.inputs[pin].to_lowercase();
        let mut recorder = Recorder::new(vec![Watch { vector: format!("v_{name}#branch"), windows: vec![(0.0, fall_start), (fall_start, stop)], ..Default::default() }]);
        let first_step = (ramp / 20.0).clamp(SMALLEST_STEP, largest);
        let points = session.run(&format!("tran {first_step:e} {stop:e} 0 {largest:e}"), &mut recorder, Limits { max_points: point_limit(stop, largest) })?;
        count_transient(points);
        recorder.finish()?;
        // ngspice's branch current flows into the source's + node, so charge delivered is its negative
        let integrals = &recorder.results[0].integrals;
        Ok((-integrals[0], -integrals[1]))
    })();
    session.unload()?;
    result
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn clock_gate_pins_take_the_test_input_from_the_kit() {
        let inputs = names(&["CLK", "ENA", "SE"]);
        assert_eq!(clock_gate_pins(&inputs, 0, &names(&["SE"])).unwrap(), vec![ClockGatePin::Clock, ClockGatePin::Enable, ClockGatePin::Test]);
        assert_eq!(clock_gate_pins(&names(&["E", "CK"]), 1, &[]).unwrap(), vec![ClockGatePin::Enable, ClockGatePin::Clock]);
        // two inputs that open the gate and no test input named: the parts are unknown
        assert!(clock_gate_pins(&inputs, 0, &[]).is_err());
        // both named as test inputs: no enable
        assert!(clock_gate_pins(&inputs, 0, &names(&["SE", "ENA"])).is_err());
    }
}
