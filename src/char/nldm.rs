// NLDM delay and slew sweeps

use super::step::{point_limit, Step, SMALLEST_STEP};
use super::{Conditions, Fixture};
use crate::arcs::Arc;
use crate::sim::cache::{cached, ngspice_version};
use crate::sim::measure::{measure_edge, Edge, Recorder, Watch};
use crate::sim::session::{Hold, Limits, Session, StepPlan};
use crate::liberty::TimingSense;
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

/// Both edges of one arc at one grid point, and the input's charge over each swing.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct PointResult {
    /// Output edge caused by the input rising.
    pub input_rise: Edge,
    /// Output edge caused by the input falling.
    pub input_fall: Edge,
    /// Charge delivered by the input source while it rises and while it falls, in coulomb.
    pub charge_rise: f64,
    pub charge_fall: f64,
    pub window: f64,
    pub points: usize,
}

/// One arc over the whole grid, `points[i][j]` at slew `i` and load `j`.
#[derive(Debug, Clone)]
pub struct ArcSweep {
    pub arc: Arc,
    pub points: Vec<Vec<PointResult>>,
}

/// Window extensions after a missed crossing or an unsettled output.
const EXTENSIONS: usize = 2;
pub const FIRST_WINDOW: f64 = 100e-12;
pub const LEAD: f64 = 5e-12;
/// An output counts as settled within this share of the supply of its rail.
const SETTLED: f64 = 0.02;
/// Settling time after the ramp, from a neighbour's edges, with room for the next load or slew step.
pub fn predict_window(neighbour: &[PointResult], ramp: f64) -> f64 {
    let settle = |edge: &Edge, ramp_start: f64| (edge.output_time - ramp_start - ramp).max(0.0) + 1.5 * edge.transition;
    let longest = neighbour
        .iter()
        .map(|point| {
            let fall_start = LEAD + ramp + point.window;
            settle(&point.input_rise, LEAD).max(settle(&point.input_fall, fall_start))
        })
        .fold(0.0, f64::max);
    (2.5 * longest).max(10e-12)
}

/// Sweeps every arc of one toggle (one input under one side vector) over the grid, one transient a
/// point for all of them. The arcs must share input and side and differ in output.
pub fn sweep(session: &mut Session, fixture: &Fixture, conditions: &Conditions, arcs: &[&Arc], slews: &[f64], loads: &[f64]) -> Result<Vec<ArcSweep>> {
    check_toggle(arcs)?;
    let mut grid: Vec<Vec<Vec<PointResult>>> = Vec::new();
    for (i, &slew) in slews.iter().enumerate() {
        let mut row: Vec<Vec<PointResult>> = Vec::new();
        for (j, &load) in loads.iter().enumerate() {
            let neighbour = if j > 0 { row.last() } else if i > 0 { grid.last().map(|previous| &previous[0]) } else { None };
            let window = match neighbour {
                Some(points) => predict_window(points, conditions.ramp(if j > 0 { slew } else { slews[i - 1] })),
                None => FIRST_WINDOW,
            };
            let results = measure_toggle(session, fixture, conditions, arcs, slew, load, window, neighbour.map(Vec::as_slice)).with_context(|| {
                let outputs: Vec<&str> = arcs.iter().map(|arc| arc.output.as_str()).collect();
                format!("{} toggle {} -> {} when {:?} at slew {:.1} ps, load {:.2} fF", fixture.cell, arcs[0].input, outputs.join(" "), arcs[0].side, slew * 1e12, load * 1e15)
            })?;
            row.push(results);
        }
        grid.push(row);
    }

    // split the grid by arc
    Ok(arcs
        .iter()
        .enumerate()
        .map(|(k, arc)| ArcSweep { arc: (*arc).clone(), points: grid.iter().map(|row| row.iter().map(|point| point[k]).collect()).collect() })
        .collect())
}

fn check_toggle(arcs: &[&Arc]) -> Result<()> {
    let Some(first) = arcs.first() else {
        bail!("a toggle needs at least one arc");
    };
    for (k, arc) in arcs.iter().enumerate() {
        if arc.input != first.input || arc.side != first.side {
            bail!("arcs {}->{} and {}->{} are not one toggle", first.input, first.output, arc.input, arc.output);
        }
        if arcs[..k].iter().any(|other| other.output == arc.output) {
            bail!("a toggle names output {} twice", arc.output);
        }
    }
    Ok(())
}

/// One arc at one grid point, as `measure_toggle` runs it with no neighbour.
pub fn measure_point(session: &mut Session, fixture: &Fixture, conditions: &Conditions, arc: &Arc, slew: f64, load: f64, window: f64) -> Result<PointResult> {
    Ok(measure_toggle(session, fixture, conditions, &[arc], slew, load, window, None)?[0])
}

/// Output transition times of a neighbouring point, both edges of every output.
fn transitions(points: &[PointResult]) -> Vec<f64> {
    points.iter().flat_map(|point| [point.input_rise.transition, point.input_fall.transition]).collect()
}

/// The code that measures a grid point, held in every point's cache key. The input waveforms reach
/// the circuit through `alter` from fixture.rs, never through the deck text.
pub const MEASURING_CODE: [&str; 5] = [include_str!("nldm.rs"), include_str!("step.rs"), include_str!("fixture.rs"), include_str!("../sim/measure.rs"), include_str!("../sim/session.rs")];

/// Runs one grid point of a toggle, lengthening a window that was too short at most twice. With a
/// cache on the fixture the final result is looked up first, under the loaded deck, the starting
/// window and the step the neighbour gives.
#[allow(clippy::too_many_arguments)]
pub fn measure_toggle(session: &mut Session, fixture: &Fixture, conditions: &Conditions, arcs: &[&Arc], slew: f64, load: f64, window: f64, neighbour: Option<&[PointResult]>) -> Result<Vec<PointResult>> {
    measure_toggle_loaded(session, fixture, conditions, arcs, slew, load, load, window, neighbour)
}

/// `measure_toggle` with every output outside the toggle's arcs on `other_load`. A point whose other
/// outputs carry the swept load is keyed as a grid point; any other is keyed apart, so that a join
/// job, which may only read grid points, still runs it.
#[allow(clippy::too_many_arguments)]
pub fn measure_toggle_loaded(
    session: &mut Session,
    fixture: &Fixture,
    conditions: &Conditions,
    arcs: &[&Arc],
    slew: f64,
    load: f64,
    other_load: f64,
    window: f64,
    neighbour: Option<&[PointResult]>,
) -> Result<Vec<PointResult>> {
    check_toggle(arcs)?;
    let edges = neighbour.map(transitions);
    let largest = fixture.step.largest(conditions.ramp(slew), edges.as_deref());

    // key the point
    let lookup = match fixture.cache {
        Some(cache) => {
            let deck = session.deck().ok_or_else(|| anyhow!("no circuit is loaded for the grid point"))?.to_string();
            let version = ngspice_version(session)?;
            let described: Vec<String> = arcs.iter().map(|arc| format!("{} -> {} {:?}", arc.input, arc.output, arc.sense)).collect();
            // Hash the measuring code as well, so that an edit to it never serves an older result.
            let mut parts = vec![
                format!("arcs {described:?}, start {:?}, outputs {:?}", fixture.start_levels(arcs[0]), fixture.outputs),
                format!("slew {slew:e}, ramp {:e}, load {load:e}, window {window:e}", conditions.ramp(slew)),
                format!("step {:?}, largest {largest:e}", fixture.step),
                format!("{conditions:?}"),
            ];
            let kind = if other_load == load {
                "nldm point"
            } else {
                parts.push(format!("other outputs at {other_load:e}"));
                "other load point"
            };
            parts.extend(MEASURING_CODE.iter().map(|code| code.to_string()));
            Some((cache, cache.key(kind, &deck, None, &version, &parts)?))
        }
        None => None,
    };

    // run, lengthening a window that was too short
    let reference = Step::Reference.largest(conditions.ramp(slew), None);
    let mut window = window;
    let loads = Loads { own: load, others: other_load };
    let mut run = || {
        let mut last_error = None;
        for _ in 0..=EXTENSIONS {
            let outcome = match run_loaded(session, fixture, conditions, arcs, slew, loads, window, largest, &StepPlan::default()) {
                Err(error) if refused(&format!("{error:#}")) => rerun_refused(session, fixture, conditions, arcs, slew, loads, window, largest, reference, error)?,
                other => other?,
            };
            match outcome {
                Ok(results) => return Ok(results),
                Err(reason) => {
                    last_error = Some(reason);
                    window *= 3.0;
                }
            }
        }
        bail!("no settled edge after {EXTENSIONS} window extensions: {}", last_error.unwrap_or_default())
    };
    match lookup {
        Some((cache, key)) => cached(cache, &key, run),
        None => run(),
    }
}

/// Messages of a transient that gave up on its step. At a large trap step inside the input ramp,
/// Newton can run off to tens of volts and beyond on a stack's inner node until BSIM-CMG returns NaN and
/// KLU reports a singular matrix. ngspice retries every shorter step from that iterate and stops
/// with "timestep too small", but the session reports the singular matrix, which comes first
/// (XOR2xp5_SL at SS, 10 ps and 23.04 fF with an 8.02 ps step).
const REFUSED_STEP: [&str; 2] = ["timestep too small", "singular matrix"];

/// Whether a run failed because ngspice gave up on its step.
pub fn refused(error: &str) -> bool {
    let lower = error.to_lowercase();
    REFUSED_STEP.iter().any(|message| lower.contains(message))
}

/// Whether a run that failed with `error` at step `largest` is run again at the reference step.
/// Only a step refused by ngspice qualifies, and only when it was larger than the reference.
pub fn reruns_at_reference(error: &str, largest: f64, reference: f64) -> bool {
    largest > reference && refused(error)
}

/// Step plan of a rerun: the step held to a twentieth of the ramp, and never above half the refused
/// step `largest`, from each input edge's start to `HOLD_AFTER_RAMP` past its end, and no step ending
/// just short of a ramp corner. Half the refused step makes the hold bite where a twentieth of a slow
/// ramp is larger than the refused step (OA333x1_R at 160 ps with a 0.7737 ps step).
pub fn rerun_plan(ramp: f64, rise_start: f64, fall_start: f64, largest: f64) -> Result<StepPlan> {
    if !(largest.is_finite() && largest > 0.0) {
        bail!("refused step {largest:e} s is not a positive time");
    }
    let step = (ramp / 20.0).max(SMALLEST_STEP).min(0.5 * largest);
    let holds = [rise_start, fall_start].iter().map(|&start| Hold { from: start, to: start + ramp + HOLD_AFTER_RAMP, step }).collect();
    let corners = vec![rise_start, rise_start + ramp, fall_start, fall_start + ramp];
    Ok(StepPlan { holds, corners })
}

/// Time past the end of an input ramp for which a rerun holds its step. Most refusals come inside the
/// ramp or just after its end, where a stack's inner node swings once the input stops moving
/// (AO333x1_R, node x1.n_m0_g at 9.8 ps with a 4.8 ps ramp). Of the 6,876 refusals of the R sweep at
/// TT, 273 came within 25 ps after a ramp.
pub const HOLD_AFTER_RAMP: f64 = 25e-12;

/// Runs a point again after ngspice refused its step: first at the same step with the rerun plan, then,
/// if that is refused too and the step was above the reference, at the reference step with the ramp
/// corners kept. No rerun takes a larger step than the refused one, and a point that no rerun mends
/// fails with the last error.
#[allow(clippy::too_many_arguments)]
fn rerun_refused(
    session: &mut Session,
    fixture: &Fixture,
    conditions: &Conditions,
    arcs: &[&Arc],
    slew: f64,
    loads: Loads,
    window: f64,
    largest: f64,
    reference: f64,
    error: anyhow::Error,
) -> Result<std::result::Result<Vec<PointResult>, String>> {
    let ramp = conditions.ramp(slew);
    let (rise_start, fall_start) = edge_starts(ramp, window);
    let plan = rerun_plan(ramp, rise_start, fall_start, largest)?;
    super::count_held_rerun();
    eprintln!("rerun with the step held to {:e} s through the input edges: {error:#}", plan.holds[0].step);
    let last = match run_loaded(session, fixture, conditions, arcs, slew, loads, window, largest, &plan) {
        Err(error) if refused(&format!("{error:#}")) => error,
        other => return other,
    };
    if !reruns_at_reference(&format!("{last:#}"), largest, reference) {
        return Err(last.context(format!("the step of {largest:e} s was refused with the held step too, and is not above the reference step")));
    }
    super::count_rerun();
    eprintln!("rerun at the reference step {reference:e} s: {last:#}");
    let corners = StepPlan { holds: Vec::new(), corners: plan.corners };
    run_loaded(session, fixture, conditions, arcs, slew, loads, window, reference, &corners)
}

/// One transient of one arc with the fixture's step and no neighbour.
pub fn run_point(session: &mut Session, fixture: &Fixture, conditions: &Conditions, arc: &Arc, slew: f64, load: f64, window: f64) -> Result<std::result::Result<PointResult, String>> {
    let largest = fixture.step.largest(conditions.ramp(slew), None);
    Ok(run_toggle(session, fixture, conditions, &[arc], slew, load, window, largest)?.map(|results| results[0]))
}

/// Start times of the input's rising and falling ramps.
pub fn edge_starts(ramp: f64, window: f64) -> (f64, f64) {
    (LEAD, LEAD + ramp + window)
}

/// One transient: the input rises, settles, falls and settles, with every other input held, and
/// every output of the toggle measured on both edges. The outer error is a failed run; the inner
/// one a window too short to measure in.
#[allow(clippy::too_many_arguments)]
pub fn run_toggle(
    session: &mut Session,
    fixture: &Fixture,
    conditions: &Conditions,
    arcs: &[&Arc],
    slew: f64,
    load: f64,
    window: f64,
    largest: f64,
) -> Result<std::result::Result<Vec<PointResult>, String>> {
    run_toggle_planned(session, fixture, conditions, arcs, slew, load, window, largest, &StepPlan::default())
}

/// `run_toggle` with its steps guided by `plan`.
#[allow(clippy::too_many_arguments)]
pub fn run_toggle_planned(
    session: &mut Session,
    fixture: &Fixture,
    conditions: &Conditions,
    arcs: &[&Arc],
    slew: f64,
    load: f64,
    window: f64,
    largest: f64,
    plan: &StepPlan,
) -> Result<std::result::Result<Vec<PointResult>, String>> {
    run_loaded(session, fixture, conditions, arcs, slew, Loads { own: load, others: load }, window, largest, plan)
}

/// Load of the outputs a toggle measures, and of every other output of the cell.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Loads {
    own: f64,
    others: f64,
}

#[allow(clippy::too_many_arguments)]
fn run_loaded(
    session: &mut Session,
    fixture: &Fixture,
    conditions: &Conditions,
    arcs: &[&Arc],
    slew: f64,
    loads: Loads,
    window: f64,
    largest: f64,
    plan: &StepPlan,
) -> Result<std::result::Result<Vec<PointResult>, String>> {
    check_toggle(arcs)?;
    let vdd = conditions.vdd;
    let ramp = conditions.ramp(slew);
    let (rise_start, fall_start) = edge_starts(ramp, window);
    let stop = fall_start + ramp + window;
    let toggled = &arcs[0].input;

    // set loads and stimulus
    for output in &fixture.outputs {
        let load = if arcs.iter().any(|arc| arc.output == *output) { loads.own } else { loads.others };
        session.command(&format!("alter cload_{} = {:e}", output.to_lowercase(), load))?;
    }
    for (input, level) in fixture.start_levels(arcs[0]) {
        let name = input.to_lowercase();
        let high = if level { vdd } else { 0.0 };
        if input == *toggled {
            session.command(&format!("alter @v_{name}[pulse] = [ {} ]", super::fixture::toggled(vdd, rise_start, ramp, window)))?;
        } else {
            session.command(&format!("alter @v_{name}[pulse] = [ {} ]", super::fixture::held(high)))?;
        }
    }

    // watch the input, its source current and every output of the toggle
    let levels = conditions.thresholds.levels(vdd);
    let input = toggled.to_lowercase();
    let sample_end = stop - 0.5 * largest.min(window);
    let mut watches = vec![
        Watch { vector: input.clone(), levels: levels.clone(), ..Default::default() },
        Watch { vector: format!("v_{input}#branch"), windows: vec![(0.0, fall_start), (fall_start, stop)], ..Default::default() },
    ];
    for arc in arcs {
        watches.push(Watch { vector: arc.output.to_lowercase(), levels: levels.clone(), samples: vec![fall_start, sample_end], ..Default::default() });
    }
    let mut recorder = Recorder::new(watches);
    let max_points = point_limit(stop, largest);
    let first_step = (ramp / 20.0).clamp(SMALLEST_STEP, largest);
    let points = session.run_planned(&format!("tran {first_step:e} {stop:e} 0 {largest:e}"), &mut recorder, Limits { max_points }, plan)?;
    super::count_transient(points);
    recorder.finish()?;
    if recorder.last_time < stop * (1.0 - 1e-9) {
        bail!("transient ended at {:e} s before its stop time {:e} s", recorder.last_time, stop);
    }

    // measure both edges of every output
    let input_crossings = &recorder.results[0].crossings;
    let integrals = &recorder.results[1].integrals;
    let mut results = Vec::new();
    for (k, arc) in arcs.iter().enumerate() {
        let watched = &recorder.results[2 + k];
        let output_rises_first = arc.sense == TimingSense::PositiveUnate;
        let first = measure_edge(&conditions.thresholds, vdd, &levels, input_crossings, &watched.crossings, true, output_rises_first, 0.0, fall_start);
        let second = measure_edge(&conditions.thresholds, vdd, &levels, input_crossings, &watched.crossings, false, !output_rises_first, fall_start, stop + 1.0);
        let (first, second) = match (first, second) {
            (Ok(first), Ok(second)) => (first, second),
            (Err(error), _) | (_, Err(error)) => return Ok(Err(format!("{}: {error}", arc.output))),
        };

        // require a settled output before each following edge
        let after_first = if output_rises_first { vdd } else { 0.0 };
        let after_second = vdd - after_first;
        for (sample, rail, name) in [(watched.samples[0], after_first, "first"), (watched.samples[1], after_second, "second")] {
            match sample {
                Some(value) if (value - rail).abs() <= SETTLED * vdd => {}
                Some(value) => return Ok(Err(format!("{} at {value:.4} V after the {name} edge, not settled to {rail} V", arc.output))),
                None => bail!("no sample of {} after the {name} edge", arc.output),
            }
        }

        // ngspice's branch current flows into the source's + node, so charge delivered is its negative
        results.push(PointResult { input_rise: first, input_fall: second, charge_rise: -integrals[0], charge_fall: -integrals[1], window, points });
    }
    Ok(Ok(results))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn edge(transition: f64) -> Edge {
        Edge { delay: 10e-12, transition, output_time: 20e-12 }
    }

    fn point(rise: f64, fall: f64) -> PointResult {
        PointResult { input_rise: edge(rise), input_fall: edge(fall), charge_rise: 0.0, charge_fall: 0.0, window: 100e-12, points: 100 }
    }

    #[test]
    fn window_covers_the_slowest_output() {
        let slow = PointResult { input_fall: Edge { delay: 0.0, transition: 50e-12, output_time: 300e-12 }, ..point(10e-12, 10e-12) };
        let one = predict_window(&[point(10e-12, 10e-12)], 10e-12);
        let both = predict_window(&[point(10e-12, 10e-12), slow], 10e-12);
        assert!(both > one);
        assert_eq!(both, predict_window(&[slow, point(10e-12, 10e-12)], 10e-12));
    }

    #[test]
    fn a_toggle_shares_input_and_side() {
        let arc = |input: &str, output: &str, side: bool| Arc { input: input.into(), output: output.into(), side: vec![("B".into(), side)], sense: TimingSense::PositiveUnate };
        let (first, second) = (arc("A", "Y", true), arc("A", "Z", true));
        assert!(check_toggle(&[&first, &second]).is_ok());
        assert!(check_toggle(&[&first, &arc("A", "Z", false)]).is_err());
        assert!(check_toggle(&[&first, &arc("C", "Z", true)]).is_err());
        assert!(check_toggle(&[&first, &first]).is_err());
        assert!(check_toggle(&[]).is_err());
    }

    #[test]
    fn a_rerun_holds_both_input_edges_below_the_refused_step() {
        // by hand: a 12.5 ps ramp refused at 4.2089 ps holds 0.625 ps, a twentieth of the ramp, from
        // 5 ps to 42.5 ps and from 617.5 ps to 655 ps; a 200 ps ramp refused at 0.7737 ps holds half
        // the refused step, 0.38685 ps
        let (window, fast, slow) = (600e-12, 12.5e-12, 200e-12);
        let (rise, fall) = edge_starts(fast, window);
        let plan = rerun_plan(fast, rise, fall, 4.2089e-12).unwrap();
        let expected = [(5e-12, 42.5e-12), (617.5e-12, 655e-12)];
        assert_eq!(plan.holds.len(), 2);
        for (hold, (from, to)) in plan.holds.iter().zip(expected) {
            assert!((hold.step - 0.625e-12).abs() < 1e-18 && (hold.from - from).abs() < 1e-18 && (hold.to - to).abs() < 1e-18, "{hold:?}");
        }
        assert_eq!(plan.corners, [5e-12, 17.5e-12, 617.5e-12, 630e-12]);
        let (rise, fall) = edge_starts(slow, window);
        assert!((rerun_plan(slow, rise, fall, 0.7737e-12).unwrap().holds[0].step - 0.38685e-12).abs() < 1e-18);

        // the tie, the smallest step, and a step that is no time
        assert_eq!(rerun_plan(fast, rise, fall, 1.25e-12).unwrap().holds[0].step, 0.625e-12);
        assert_eq!(rerun_plan(0.5e-12, rise, fall, 1e-12).unwrap().holds[0].step, SMALLEST_STEP);
        for step in [f64::NAN, 0.0, -1e-12, f64::INFINITY] {
            assert!(rerun_plan(fast, rise, fall, step).is_err(), "{step:e}");
        }
        for step in [4.2089e-12, 0.7737e-12, 0.06e-12] {
            assert!(rerun_plan(slow, rise, fall, step).unwrap().holds.iter().all(|hold| hold.step < step), "held above the refused {step:e}");
        }
    }

    #[test]
    fn refusals_are_told_from_other_failures() {
        assert!(refused("doAnalyses: TRAN:  Timestep too small; time = 9.8e-12"));
        assert!(refused("stderr Warning: singular matrix:  check node n.x1.nm3#t"));
        for other in ["circuit load: Error: unknown subckt", "tran: ngspice fell back to gmin stepping", "no settled edge", ""] {
            assert!(!refused(other), "'{other}'");
        }
    }

    #[test]
    fn only_a_refused_larger_step_is_run_again() {
        let reference = 0.625e-12;
        let singular = "tran 6.25e-13 2.25e-9 0 8.02e-12: stderr Warning: singular matrix:  check node n.x1.nm3#t";
        let too_small = "doAnalyses: TRAN:  Timestep too small; time = 9.8e-12, timestep = 1.00277e-23";
        for message in [singular, too_small] {
            assert!(reruns_at_reference(message, 8.02e-12, reference), "{message}");
            assert!(reruns_at_reference(message, reference * (1.0 + 1e-12), reference), "just above the reference");
            assert!(!reruns_at_reference(message, reference, reference), "at the reference step itself");
            assert!(!reruns_at_reference(message, 0.5 * reference, reference));
        }
        for other in ["circuit load: Error: unknown subckt", "tran: ngspice fell back to gmin stepping", "singular", "matrix singular", ""] {
            assert!(!reruns_at_reference(other, 8.02e-12, reference), "'{other}'");
        }
        assert!(!reruns_at_reference(singular, f64::NAN, reference), "a garbled step");
    }
}
