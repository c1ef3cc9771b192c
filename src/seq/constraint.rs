// Setup, hold and pulse width

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::char::PREROLL_RAMP;
use super::confirm::stored_seeds;
use super::machine::NetlistMachine;
use super::search::{self, Start, Trial};
use crate::char::nldm::LEAD;
use crate::char::step::{point_limit, SMALLEST_STEP};
use crate::char::{count_transient, Conditions, Fixture, Seeding};
use crate::liberty::{Constraint, ConstraintType, Table};
use crate::sim::cache::{cached, ngspice_version};
use crate::sim::measure::{measure_edge, Recorder, Watch};
use crate::sim::session::{Limits, Session};
use crate::switch::Level;

/// A trial passes when its output edge comes at most this share later than the nominal run's.
pub const PUSHOUT: f64 = 1.10;
/// Where the output must not move, its excursion may exceed the nominal run's by this share of VDD.
pub const EXCURSION: f64 = 0.10;
/// The nominal run puts the constrained edge this far beyond both ramps.
pub const NOMINAL_GAP: f64 = 300e-12;
/// An output or storage net has captured when it ends within this share of VDD of its rail.
const CAPTURED: f64 = 0.10;
/// Settling time after the last edge of a nominal run, beyond twice the slower ramp.
const NOMINAL_WINDOW: f64 = 200e-12;
/// Settling time after each lead-in edge.
const LEAD_IN_WINDOW: f64 = 200e-12;
/// Room before the first edge of a trial.
const MARGIN: f64 = 20e-12;
/// Bounds of the largest time step of a trial. Trap holds its own step small through the edges,
/// and a trial's offset is judged against a nominal run at the same step, so a step of a quarter
/// of the fastest ramp, at most 2.5 ps, keeps a 1 ns trial near 0.3 s.
const STEP_FLOOR: f64 = 0.5e-12;
const STEP_CEILING: f64 = 2.5e-12;
/// Reruns of a trial that trap stopped with "timestep too small", each at a quarter of the step.
/// DHLx1_R's setup at 20 ps and 320 ps stopped that way at a 5 ps step on the PWL's corners.
const STEP_RETRIES: usize = 2;
/// First guess and spacing of an entry with no measured neighbour.
const DEFAULT_START: f64 = 10e-12;
const DEFAULT_SPACING: f64 = 10e-12;

/// What a timing check's trial must do.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Criterion {
    /// The output edge after `cause` comes within the pushout of the nominal run's.
    Pushout,
    /// The output stays put within the nominal excursion plus a share of VDD.
    Excursion,
}

/// One input edge of a trial: the pin, its 50% time and ramp.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Event {
    pin: usize,
    time: f64,
    ramp: f64,
}

/// A kind of trial from one state of the machine: the edges it makes and what it must do.
#[derive(Debug, Clone)]
struct Plan {
    kind: ConstraintType,
    /// Rise or fall table: the constrained pin's edge, or a high pulse.
    rising: bool,
    /// The constrained pin, and the related pin (the clock).
    pin: usize,
    clock: usize,
    start: usize,
    /// The machine's state at the end, which the trial must capture.
    end: usize,
    criterion: Criterion,
    /// Index into `events` of the edge that causes the measured output edge.
    cause: usize,
    output: usize,
    output_rising: bool,
}

/// Cost of the checks of one cell at one corner, for the benchmark.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct Cost {
    pub entries: usize,
    pub trials: usize,
    pub nominal_runs: usize,
}

fn edge_after(machine: &NetlistMachine, state: usize, pin: usize) -> usize {
    machine.machine.states[state].next[pin]
}

fn moved(machine: &NetlistMachine, from: usize, to: usize, output: usize) -> Option<bool> {
    let states = &machine.machine.states;
    match (states[from].outputs[output], states[to].outputs[output]) {
        (Level::Zero, Level::One) => Some(true),
        (Level::One, Level::Zero) => Some(false),
        _ => None,
    }
}

fn level(machine: &NetlistMachine, state: usize, pin: usize) -> bool {
    machine.machine.states[state].vector >> pin & 1 == 1
}

/// Setup and hold plans of a data pin: for each edge of it, the first state of the machine from
/// which the trial's sequence moves the output as the check needs.
fn data_plans(machine: &NetlistMachine, latch: bool, clock: usize, active_high: bool, pin: usize) -> Result<Vec<Plan>> {
    let states = &machine.machine.states;
    // the edge that loads (flip-flop) or closes (latch) the stored value
    let closing_rising = if latch { !active_high } else { active_high };
    let (setup, hold) = if closing_rising { (ConstraintType::SetupRising, ConstraintType::HoldRising) } else { (ConstraintType::SetupFalling, ConstraintType::HoldFalling) };
    let before_edge = |state: usize| level(machine, state, clock) != closing_rising;
    let mut plans = Vec::new();
    for rising in [true, false] {
        for output in 0..machine.machine.outputs.len() {
            // setup: the pin moves, then the clock edge loads or closes on the new value
            let found = (0..states.len()).find_map(|start| {
                if !before_edge(start) || level(machine, start, pin) == rising {
                    return None;
                }
                let middle = edge_after(machine, start, pin);
                let end = edge_after(machine, middle, clock);
                if latch {
                    let output_rising = moved(machine, start, middle, output)?;
                    (moved(machine, middle, end, output).is_none()).then_some(Plan { kind: setup, rising, pin, clock, start, end, criterion: Criterion::Pushout, cause: 0, output, output_rising })
                } else {
                    let output_rising = moved(machine, middle, end, output)?;
                    (moved(machine, start, middle, output).is_none()).then_some(Plan { kind: setup, rising, pin, clock, start, end, criterion: Criterion::Pushout, cause: 1, output, output_rising })
                }
            });
            if let Some(plan) = found {
                plans.push(plan);
                break;
            }
        }
        for output in 0..machine.machine.outputs.len() {
            // hold: the clock edge, then the pin moves away from the value it must keep
            let found = (0..states.len()).find_map(|start| {
                if !before_edge(start) || level(machine, start, pin) == rising {
                    return None;
                }
                let middle = edge_after(machine, start, clock);
                let end = edge_after(machine, middle, pin);
                if moved(machine, middle, end, output).is_some() {
                    return None;
                }
                if latch {
                    (moved(machine, start, middle, output).is_none() && moved(machine, start, end, output).is_none()).then_some(Plan { kind: hold, rising, pin, clock, start, end, criterion: Criterion::Excursion, cause: 1, output, output_rising: false })
                } else {
                    let output_rising = moved(machine, start, middle, output)?;
                    Some(Plan { kind: hold, rising, pin, clock, start, end, criterion: Criterion::Pushout, cause: 0, output, output_rising })
                }
            });
            if let Some(plan) = found {
                plans.push(plan);
                break;
            }
        }
    }
    Ok(plans)
}

/// Pulse width plans of the clock: for each level, every state from which a pulse at that level
/// moves an output, one for each direction of the output. A latch's closed level moves nothing.
fn pulse_plans(machine: &NetlistMachine, clock: usize) -> Vec<Plan> {
    let states = &machine.machine.states;
    let mut plans = Vec::new();
    for high in [true, false] {
        for output_rising in [true, false] {
            let found = (0..states.len()).find_map(|start| {
                if level(machine, start, clock) == high {
                    return None;
                }
                let middle = edge_after(machine, start, clock);
                let end = edge_after(machine, middle, clock);
                (0..machine.machine.outputs.len()).find_map(|output| {
                    if moved(machine, start, end, output) != Some(output_rising) {
                        return None;
                    }
                    let cause = if moved(machine, start, middle, output).is_some() { 0 } else { 1 };
                    Some(Plan { kind: ConstraintType::MinPulseWidth, rising: high, pin: clock, clock, start, end, criterion: Criterion::Pushout, cause, output, output_rising })
                })
            });
            plans.extend(found);
        }
    }
    plans
}

/// The shortest lead-in into `target` from a state that drives every net that `target` leaves
/// floating, in which the clock makes both of its edges. Returns the first state and the inputs
/// toggled in order.
///
/// A keeper's stack node keeps the charge of its last connection, and only a clock phase connects
/// it through the clock-gated device. A D edge alone into CLK=0 D=1 left DFFHQNx1_R's master keeper
/// node at 0.82 V, where a clocked history leaves 0.18 V, and its setup for D falling came out
/// 2.2 ps short.
fn clocked_preroll(found: &NetlistMachine, target: usize, clock: usize) -> Option<(usize, Vec<usize>)> {
    let machine = &found.machine;
    let floating: Vec<usize> = (0..found.levels[target].len()).filter(|net| !found.levels[target][*net].is_clean()).collect();
    let drives = |state: usize| floating.iter().all(|net| found.levels[state][*net].is_clean());

    // search states paired with the clock edges made so far, none, one or both
    let node = |state: usize, edges: usize| state * 3 + edges;
    let mut parent: Vec<Option<(usize, usize)>> = vec![None; machine.states.len() * 3];
    let mut seen = vec![false; machine.states.len() * 3];
    let mut queue = std::collections::VecDeque::new();
    for state in (0..machine.states.len()).filter(|state| drives(*state)) {
        seen[node(state, 0)] = true;
        queue.push_back((state, 0));
    }
    while let Some((state, edges)) = queue.pop_front() {
        if state == target && edges == 2 {
            let mut path = Vec::new();
            let mut at = node(state, edges);
            while let Some((previous, input)) = parent[at] {
                path.push(input);
                at = previous;
            }
            path.reverse();
            return Some((at / 3, path));
        }
        for (input, next) in machine.states[state].next.iter().enumerate() {
            let reached = if input == clock { (edges + 1).min(2) } else { edges };
            if !seen[node(*next, reached)] {
                seen[node(*next, reached)] = true;
                parent[node(*next, reached)] = Some((node(state, edges), input));
                queue.push_back((*next, reached));
            }
        }
    }
    None
}

/// The edges of a trial at `offset`, before the shift past the lead-in: the constrained pin's and
/// the clock's, or the pulse's two.
fn events(plan: &Plan, offset: f64, pin_ramp: f64, clock_ramp: f64) -> Vec<Event> {
    match plan.kind {
        ConstraintType::SetupRising | ConstraintType::SetupFalling => vec![Event { pin: plan.pin, time: 0.0, ramp: pin_ramp }, Event { pin: plan.clock, time: offset, ramp: clock_ramp }],
        ConstraintType::HoldRising | ConstraintType::HoldFalling => vec![Event { pin: plan.clock, time: 0.0, ramp: clock_ramp }, Event { pin: plan.pin, time: offset, ramp: pin_ramp }],
        ConstraintType::MinPulseWidth => vec![Event { pin: plan.clock, time: 0.0, ramp: clock_ramp }, Event { pin: plan.clock, time: offset, ramp: clock_ramp }],
    }
}

/// What one trial read: whether it captured, the measured delay or excursion, and the output's transition.
#[derive(Debug, Clone, Copy)]
struct Reading {
    captured: bool,
    value: Option<f64>,
    transition: f64,
}

/// A loaded trial circuit: the state's deck, its lead-in and the nets that must capture.
struct Bench<'a> {
    fixture: &'a Fixture<'a>,
    conditions: &'a Conditions,
    machine: &'a NetlistMachine,
    plan: Plan,
    first: usize,
    lead_in: Vec<usize>,
    storage: Vec<String>,
    load: f64,
}

impl Bench<'_> {
    /// Runs one trial and reads it; `window` is the settling time after the last edge.
    fn run(&self, session: &mut Session, offset: f64, pin_ramp: f64, clock_ramp: f64, window: f64) -> Result<Reading> {
        let vdd = self.conditions.vdd;
        let plan = &self.plan;
        let mut trial = events(plan, offset, pin_ramp, clock_ramp);
        let earliest = trial.iter().map(|event| event.time - 0.5 * event.ramp).fold(f64::INFINITY, f64::min);
        // ramp the lead-in no faster than the trial, because the fastest ramp bounds the time step
        let fastest = trial.iter().map(|event| event.ramp).fold(f64::INFINITY, f64::min);
        let lead_ramp = PREROLL_RAMP.max(fastest);
        let lead_in_end = LEAD + self.lead_in.len() as f64 * (lead_ramp + LEAD_IN_WINDOW);
        for event in &mut trial {
            event.time += lead_in_end + MARGIN - earliest;
        }
        let last = trial.iter().map(|event| event.time + 0.5 * event.ramp).fold(0.0, f64::max);
        let stop = last + window;

        // write every input as a PWL through the lead-in and the trial
        let start_vector = self.machine.machine.states[self.first].vector;
        let mut edges: Vec<Vec<(f64, f64)>> = vec![Vec::new(); self.fixture.inputs.len()];
        for (position, input) in self.lead_in.iter().enumerate() {
            edges[*input].push((LEAD + position as f64 * (lead_ramp + LEAD_IN_WINDOW), lead_ramp));
        }
        for event in &trial {
            edges[event.pin].push((event.time - 0.5 * event.ramp, event.ramp));
        }
        for (k, name) in self.fixture.inputs.iter().enumerate() {
            let points = waveform(start_vector >> k & 1 == 1, &edges[k], vdd);
            let text: Vec<String> = points.iter().map(|(time, value)| format!("{time:e} {value}")).collect();
            session.command(&format!("alter @v_{}[pwl] = [ {} ]", name.to_lowercase(), text.join(" ")))?;
        }
        for name in &self.fixture.outputs {
            session.command(&format!("alter cload_{} = {:e}", name.to_lowercase(), self.load))?;
        }

        // watch the cause, the output and the storage nets
        let levels = self.conditions.thresholds.levels(vdd);
        let cause = trial[plan.cause];
        let end_levels = &self.machine.levels[plan.end];
        let end_outputs = &self.machine.machine.states[plan.end].outputs;
        let sample = stop - 1e-12;
        let mut watches = vec![
            Watch { vector: self.fixture.inputs[cause.pin].to_lowercase(), levels: levels.clone(), ..Default::default() },
            Watch { vector: self.fixture.outputs[plan.output].to_lowercase(), levels: levels.clone(), samples: vec![sample], ranges: vec![(trial[0].time - 0.5 * trial[0].ramp, stop)], ..Default::default() },
        ];
        for name in &self.storage {
            watches.push(Watch { vector: format!("x1.{}", name.to_lowercase()), samples: vec![sample], ..Default::default() });
        }
        // run again at a quarter of the step where trap stops on a PWL corner
        let mut largest = (0.25 * fastest).clamp(STEP_FLOOR, STEP_CEILING);
        let mut attempt = 0;
        let recorder = loop {
            let mut recorder = Recorder::new(watches.clone());
            let first_step = (fastest / 20.0).clamp(SMALLEST_STEP, largest);
            match session.run(&format!("tran {first_step:e} {stop:e} 0 {largest:e}"), &mut recorder, Limits { max_points: point_limit(stop, largest) }) {
                Ok(points) => {
                    count_transient(points);
                    break recorder;
                }
                Err(error) if attempt < STEP_RETRIES && format!("{error:#}").to_lowercase().contains("timestep too small") => {
                    attempt += 1;
                    largest *= 0.25;
                }
                Err(error) => return Err(error),
            }
        };
        recorder.finish()?;
        if recorder.last_time < stop * (1.0 - 1e-9) {
            bail!("transient ended at {:e} s before its stop time {stop:e} s", recorder.last_time);
        }

        // captured: the output and every storage net end at the end state's rails
        let near = |value: Option<f64>, high: bool| value.is_some_and(|value| (value - if high { vdd } else { 0.0 }).abs() <= CAPTURED * vdd);
        let output_high = match end_outputs[plan.output] {
            Level::One => true,
            Level::Zero => false,
            other => bail!("the end state leaves {} at {}", self.fixture.outputs[plan.output], other.symbol()),
        };
        let mut captured = near(recorder.results[1].samples[0], output_high);
        for (k, net) in self.machine.storage.iter().enumerate() {
            if let Level::Zero | Level::One = end_levels[*net] {
                captured &= near(recorder.results[2 + k].samples[0], end_levels[*net] == Level::One);
            }
        }

        match plan.criterion {
            Criterion::Pushout => {
                // the cause rises when its pin was low just before it
                let start_high = self.machine.machine.states[plan.start].vector >> cause.pin & 1 == 1;
                let toggled = trial[..plan.cause].iter().filter(|event| event.pin == cause.pin).count() % 2 == 1;
                let cause_rising = start_high == toggled;
                match measure_edge(&self.conditions.thresholds, vdd, &levels, &recorder.results[0].crossings, &recorder.results[1].crossings, cause_rising, plan.output_rising, cause.time - 0.5 * cause.ramp, stop + 1.0) {
                    Ok(edge) if captured => Ok(Reading { captured, value: Some(edge.delay), transition: edge.transition }),
                    _ => Ok(Reading { captured: false, value: None, transition: 0.0 }),
                }
            }
            Criterion::Excursion => {
                let (low, high) = recorder.results[1].extremes[0].ok_or_else(|| anyhow!("no point of {} inside the trial", self.fixture.outputs[plan.output]))?;
                let excursion = if output_high { vdd - low } else { high };
                Ok(Reading { captured, value: Some(excursion), transition: 0.0 })
            }
        }
    }
}

/// PWL points of an input that starts high or low and makes `edges` (start, ramp) in turn, each
/// the other way from the one before, whatever their times. Each edge adds a straight ramp of a
/// full swing and the sum is held between the rails, so two edges closer than their ramps give a
/// runt pulse whose top is cut flat, and a pulse of negative width gives none.
fn waveform(high: bool, edges: &[(f64, f64)], vdd: f64) -> Vec<(f64, f64)> {
    let sorted = edges.to_vec();
    let base = if high { vdd } else { 0.0 };
    let value = |time: f64| {
        let mut sum = base;
        let mut sign = if high { -1.0 } else { 1.0 };
        for (start, ramp) in &sorted {
            sum += sign * vdd * ((time - start) / ramp).clamp(0.0, 1.0);
            sign = -sign;
        }
        sum.clamp(0.0, vdd)
    };
    let mut times: Vec<f64> = sorted.iter().flat_map(|(start, ramp)| [*start, start + ramp]).filter(|time| *time > 0.0).collect();
    times.sort_by(f64::total_cmp);
    times.dedup_by(|a, b| (*a - *b).abs() < 1e-16);
    let mut points = vec![(0.0, base)];
    points.extend(times.into_iter().map(|time| (time, value(time))));
    points
}

/// The entries already found nearest an entry, nearest first, along its row first, then its
/// column, with the start of an entry that has none.
fn guess(values: &[Vec<Option<f64>>], i: usize, j: usize) -> (Vec<f64>, Start) {
    let row = |k: usize| values[i][k];
    let column = |k: usize| values[k][j];
    let neighbours: Vec<f64> = match (j, i) {
        (j, _) if j >= 2 && row(j - 1).is_some() && row(j - 2).is_some() => vec![row(j - 1).unwrap(), row(j - 2).unwrap()],
        (_, i) if i >= 2 && column(i - 1).is_some() && column(i - 2).is_some() => vec![column(i - 1).unwrap(), column(i - 2).unwrap()],
        (j, _) if j >= 1 && row(j - 1).is_some() => vec![row(j - 1).unwrap()],
        (_, i) if i >= 1 && column(i - 1).is_some() => vec![column(i - 1).unwrap()],
        _ => Vec::new(),
    };
    (neighbours, Start { offset: DEFAULT_START, spacing: DEFAULT_SPACING })
}

/// Measures every setup, hold and pulse width of a flip-flop or latch at one corner. Returns the
/// constraints by the pin that carries them, and the cost. A cell with asynchronous pins or more
/// than one data pin has none measured yet.
#[allow(clippy::too_many_arguments)]
pub fn measure(
    session: &mut Session,
    fixture: &Fixture,
    conditions: &Conditions,
    machine: &NetlistMachine,
    latch: bool,
    clock: usize,
    active_high: bool,
    index: &[f64],
    time_unit: f64,
    load: f64,
    progress: &mut dyn FnMut(&str),
) -> Result<(Vec<(usize, Constraint)>, Cost)> {
    let slews: Vec<f64> = index.iter().map(|value| value * time_unit).collect();
    let data: Vec<usize> = (0..fixture.inputs.len()).filter(|pin| *pin != clock).collect();
    let mut constraints = Vec::new();
    let mut cost = Cost::default();
    if data.len() != 1 {
        return Ok((constraints, cost));
    }
    let storage: Vec<String> = machine.storage.iter().map(|net| fixture.source.circuit.nets[*net].clone()).collect();

    // setup and hold of the data pin, then the clock's pulses
    let mut plans = data_plans(machine, latch, clock, active_high, data[0])?;
    plans.extend(pulse_plans(machine, clock));
    let mut tables: Vec<(usize, ConstraintType, bool, Table)> = Vec::new();
    for plan in plans {
        let (first, lead_in) = clocked_preroll(machine, plan.start, clock).ok_or_else(|| anyhow!("{}: no clocked sequence reaches the start of {} from a driven state", fixture.cell, plan.kind.liberty_name()))?;
        let state = &machine.machine.states[first];
        let seeds = stored_seeds(&machine.levels[first], conditions.vdd);
        let saves: Vec<String> = storage.iter().map(|name| format!("v(x1.{})", name.to_lowercase())).collect();
        let deck = fixture.seeded_pwl_deck(conditions, state.vector, &seeds, &format!("{} {}", fixture.vector_name(state.vector), state.label), &saves, Seeding::Initial)?;
        let what = format!("{} {} {} of {}", fixture.cell, plan.kind.liberty_name(), if plan.rising { "rise" } else { "fall" }, fixture.inputs[plan.pin]);
        progress(&format!("{what} from {} at {}", machine.machine.states[plan.start].label, fixture.vector_name(machine.machine.states[plan.start].vector)));
        session.load(&deck).with_context(|| what.clone())?;
        let bench = Bench { fixture, conditions, machine, plan: plan.clone(), first, lead_in, storage: storage.clone(), load };

        // key the table by the loaded deck, the plan, the grid and the code that measures it
        let key = match fixture.cache {
            Some(cache) => {
                let version = ngspice_version(session)?;
                let mut parts = vec![
                    format!("{plan:?}, lead-in {:?}", bench.lead_in),
                    format!("slews {slews:?}, load {load:e}"),
                    format!("step {:?}", fixture.step),
                    format!("{conditions:?}"),
                    include_str!("constraint.rs").to_string(),
                    include_str!("search.rs").to_string(),
                    include_str!("char.rs").to_string(),
                ];
                parts.extend(crate::char::nldm::MEASURING_CODE.iter().map(|code| code.to_string()));
                Some((cache, cache.key("sequential constraint", &deck, None, &version, &parts)?))
            }
            None => None,
        };
        let result = match key {
            Some((cache, key)) => cached(cache, &key, || sweep(session, &bench, &slews)),
            None => sweep(session, &bench, &slews),
        }
        .with_context(|| what.clone());
        session.unload()?;
        let (values, own) = result?;
        progress(&format!("{what}: {} entries in {} trials and {} nominal runs", own.entries, own.trials, own.nominal_runs));
        cost.entries += own.entries;
        cost.trials += own.trials;
        cost.nominal_runs += own.nominal_runs;
        let pulse = plan.kind == ConstraintType::MinPulseWidth;
        let table = if pulse {
            Table { index_1: index.to_vec(), index_2: Vec::new(), values: vec![values.iter().map(|row| row[0] / time_unit).collect()] }
        } else {
            Table { index_1: index.to_vec(), index_2: index.to_vec(), values: values.iter().map(|row| row.iter().map(|value| value / time_unit).collect()).collect() }
        };
        let carrier = if pulse { clock } else { plan.pin };
        tables.push((carrier, plan.kind, plan.rising, table));
    }

    // a pulse measured for both output edges keeps the wider width per slew
    for (carrier, kind, rising, table) in tables {
        let found = constraints.iter_mut().find(|(pin, constraint): &&mut (usize, Constraint)| *pin == carrier && constraint.kind == kind);
        let constraint = match found {
            Some((_, constraint)) => constraint,
            None => {
                constraints.push((carrier, Constraint { related_pin: fixture.inputs[clock].clone(), kind, rise: None, fall: None }));
                &mut constraints.last_mut().expect("just pushed").1
            }
        };
        let slot = if rising { &mut constraint.rise } else { &mut constraint.fall };
        *slot = Some(match slot.take() {
            None => table,
            Some(known) => wider(&known, &table)?,
        });
    }
    Ok((constraints, cost))
}

/// Per entry, the larger of two tables of one shape.
fn wider(first: &Table, second: &Table) -> Result<Table> {
    if first.index_1 != second.index_1 || first.index_2 != second.index_2 {
        bail!("two tables of one constraint have different indices");
    }
    let values = first.values.iter().zip(&second.values).map(|(a, b)| a.iter().zip(b).map(|(x, y)| x.max(*y)).collect()).collect();
    Ok(Table { index_1: first.index_1.clone(), index_2: first.index_2.clone(), values })
}

/// Every entry of one plan's table: rows by the constrained pin's slew, columns by the clock's
/// (a pulse has one column).
fn sweep(session: &mut Session, bench: &Bench, slews: &[f64]) -> Result<(Vec<Vec<f64>>, Cost)> {
    let mut own = Cost::default();
    let cost = &mut own;
    let pulse = bench.plan.kind == ConstraintType::MinPulseWidth;
    let columns = if pulse { 1 } else { slews.len() };
    let mut found: Vec<Vec<Option<f64>>> = vec![vec![None; columns]; slews.len()];
    for i in 0..slews.len() {
        for j in 0..columns {
            let pin_ramp = bench.conditions.ramp(slews[i]);
            let clock_ramp = if pulse { pin_ramp } else { bench.conditions.ramp(slews[j]) };
            let entry = format!("entry [{i}][{j}] at {:.0} ps and {:.0} ps", slews[i] * 1e12, slews[j.min(slews.len() - 1)] * 1e12);

            // nominal run with the constrained edge far from the clock's
            let nominal_offset = pin_ramp + clock_ramp + NOMINAL_GAP;
            let nominal_window = NOMINAL_WINDOW + 2.0 * pin_ramp.max(clock_ramp);
            let nominal = bench.run(session, nominal_offset, pin_ramp, clock_ramp, nominal_window).with_context(|| format!("{entry}: nominal run"))?;
            cost.nominal_runs += 1;
            let Reading { captured: true, value: Some(nominal_value), transition } = nominal else {
                bail!("{entry}: the nominal run did not capture");
            };
            let window = match bench.plan.criterion {
                Criterion::Pushout => 2.0 * (nominal_value + transition) + 50e-12,
                Criterion::Excursion => 300e-12 + pin_ramp,
            };
            let limit = match bench.plan.criterion {
                Criterion::Pushout => PUSHOUT * nominal_value,
                Criterion::Excursion => nominal_value + EXCURSION * bench.conditions.vdd,
            };

            // search the smallest passing offset
            let (neighbours, fallback) = guess(&found, i, j);
            let start = search::extrapolate(&neighbours, fallback).with_context(|| entry.clone())?;
            let result = search::smallest_passing(start, |offset| {
                let reading = bench.run(session, offset, pin_ramp, clock_ramp, window)?;
                Ok(match (reading.captured, reading.value) {
                    (true, Some(value)) => Trial::Captured { margin: value - limit },
                    _ => Trial::Missed,
                })
            })
            .with_context(|| entry.clone())?;
            cost.entries += 1;
            cost.trials += result.trials;
            found[i][j] = Some(result.passing);
        }
    }
    let values = found.into_iter().map(|row| row.into_iter().map(|value| value.expect("every entry is searched")).collect()).collect();
    Ok((values, own))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::seq::machine::{Machine, State};

    #[test]
    fn waveform_ramps_between_the_rails() {
        let rounded = |points: Vec<(f64, f64)>| -> Vec<(f64, f64)> { points.into_iter().map(|(time, value)| ((time * 1e15).round() / 1e3, (value * 1e6).round() / 1e6)).collect() };
        assert_eq!(rounded(waveform(false, &[(10e-12, 4e-12)], 0.7)), vec![(0.0, 0.0), (10.0, 0.0), (14.0, 0.7)]);
        assert_eq!(rounded(waveform(true, &[(10e-12, 4e-12), (30e-12, 4e-12)], 0.7)), vec![(0.0, 0.7), (10.0, 0.7), (14.0, 0.0), (30.0, 0.0), (34.0, 0.7)]);
    }

    #[test]
    fn a_pulse_narrower_than_its_ramp_is_cut_flat_and_a_negative_one_is_none() {
        // edges 2 ps apart with 4 ps ramps reach half the swing and hold it until the fall
        let points = waveform(false, &[(10e-12, 4e-12), (12e-12, 4e-12)], 1.0);
        let values: Vec<f64> = points.iter().map(|(_, value)| (value * 1e6).round() / 1e6).collect();
        assert_eq!(values, vec![0.0, 0.0, 0.5, 0.5, 0.0]);
        // a fall timed before the rise it follows
        let points = waveform(false, &[(12e-12, 4e-12), (10e-12, 4e-12)], 1.0);
        assert!(points.iter().all(|(_, value)| value.abs() < 1e-12), "{points:?}");
    }

    #[test]
    fn wider_takes_the_larger_entry_in_either_order() {
        let table = |values: Vec<f64>| Table { index_1: vec![5.0, 10.0], index_2: Vec::new(), values: vec![values] };
        let (first, second) = (table(vec![20.0, 31.0]), table(vec![22.0, 30.0]));
        assert_eq!(wider(&first, &second).unwrap().values, vec![vec![22.0, 31.0]]);
        assert_eq!(wider(&second, &first).unwrap().values, vec![vec![22.0, 31.0]]);
        let mut other = table(vec![1.0, 2.0]);
        other.index_1 = vec![5.0, 20.0];
        assert!(wider(&first, &other).is_err());
    }

    /// A rising-edge flop with CLK as input 0 and D as input 1, whose nets are Q and a keeper stack
    /// node that floats while CLK is low and D high. State k holds CLK, D and Q in its bits.
    fn keeper_flop() -> NetlistMachine {
        let bit = |state: usize, k: usize| state >> k & 1 == 1;
        let mut states = Vec::new();
        let mut levels = Vec::new();
        for index in 0..8 {
            let (clock, data, stored) = (bit(index, 0), bit(index, 1), bit(index, 2));
            let loaded = if !clock && data { 4 } else if !clock { 0 } else { index & 4 };
            let next = vec![(index ^ 1) & 3 | loaded, index ^ 2];
            states.push(State { vector: (index & 3) as u64, outputs: vec![Level::from_bool(stored)], next, label: format!("Q={}", stored as u8) });
            let keeper = if !clock && data { Level::Z } else { Level::One };
            levels.push(vec![Level::from_bool(stored), keeper]);
        }
        let machine = Machine { inputs: vec!["CLK".into(), "D".into()], outputs: vec!["Q".into()], states };
        NetlistMachine { machine, storage: vec![0], levels }
    }

    #[test]
    fn a_lead_in_makes_both_clock_edges() {
        let flop = keeper_flop();
        let target = 0b110;

        // reach CLK=0 D=1 Q=1 by a D edge alone, then with a clock pulse
        let (_, data_only) = crate::seq::char::preroll(&flop, target).unwrap();
        println!("lead-in without a clock: {data_only:?}");
        assert_eq!(data_only, vec![1]);
        let (first, lead_in) = clocked_preroll(&flop, target, 0).unwrap();
        println!("clocked lead-in from state {first}: {lead_in:?}");
        assert_eq!(lead_in.len(), 3);
        assert_eq!(lead_in.iter().filter(|input| **input == 0).count() % 2, 0);
        assert!(lead_in.iter().filter(|input| **input == 0).count() >= 2);
        assert!(flop.levels[first][1].is_clean(), "the first state drives the keeper node");
        let end = lead_in.iter().fold(first, |state, input| flop.machine.states[state].next[*input]);
        assert_eq!(end, target);
    }

    #[test]
    fn guesses_come_from_the_row_then_the_column() {
        let values = vec![vec![Some(1.0), Some(3.0), None], vec![Some(2.0), None, None], vec![None, None, None]];
        assert_eq!(guess(&values, 0, 2).0, vec![3.0, 1.0]);
        assert_eq!(guess(&values, 1, 1).0, vec![2.0]);
        assert_eq!(guess(&values, 2, 0).0, vec![2.0, 1.0]);
        assert!(guess(&vec![vec![None]], 0, 0).0.is_empty());
    }
}
