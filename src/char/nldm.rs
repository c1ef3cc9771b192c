// NLDM delay and slew sweeps

use super::{Conditions, Fixture};
use crate::arcs::Arc;
use crate::sim::cache::{cached, ngspice_version};
use crate::sim::measure::{measure_edge, Edge, Recorder, Watch};
use crate::sim::session::{Limits, Session};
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
const LEAD: f64 = 5e-12;
/// An output counts as settled within this share of the supply of its rail.
const SETTLED: f64 = 0.02;

/// Settling time after the ramp, from a neighbour's edges, with room for the next load or slew step.
pub fn predict_window(neighbour: &PointResult, ramp: f64) -> f64 {
    let settle = |edge: &Edge, ramp_start: f64| (edge.output_time - ramp_start - ramp).max(0.0) + 1.5 * edge.transition;
    let rise_start = LEAD;
    let fall_start = LEAD + ramp + neighbour.window;
    let longest = settle(&neighbour.input_rise, rise_start).max(settle(&neighbour.input_fall, fall_start));
    (2.5 * longest).max(10e-12)
}

pub fn sweep(session: &mut Session, fixture: &Fixture, conditions: &Conditions, arc: &Arc, slews: &[f64], loads: &[f64]) -> Result<ArcSweep> {
    let mut points: Vec<Vec<PointResult>> = Vec::new();
    for (i, &slew) in slews.iter().enumerate() {
        let mut row: Vec<PointResult> = Vec::new();
        for (j, &load) in loads.iter().enumerate() {
            let neighbour = if j > 0 { row.last() } else if i > 0 { points.last().map(|previous| &previous[0]) } else { None };
            let window = match neighbour {
                Some(point) => predict_window(point, conditions.ramp(if j > 0 { slew } else { slews[i - 1] })),
                None => FIRST_WINDOW,
            };
            let result = measure_point(session, fixture, conditions, arc, slew, load, window).with_context(|| {
                format!(
                    "{} arc {}->{} when {:?} at slew {:.1} ps, load {:.2} fF",
                    fixture.cell,
                    arc.input,
                    arc.output,
                    arc.side,
                    slew * 1e12,
                    load * 1e15
                )
            })?;
            row.push(result);
        }
        points.push(row);
    }
    Ok(ArcSweep { arc: arc.clone(), points })
}

/// Runs one grid point, lengthening a window that was too short at most twice. With a cache on the
/// fixture the final result is looked up first, under the loaded deck and the starting window.
pub fn measure_point(session: &mut Session, fixture: &Fixture, conditions: &Conditions, arc: &Arc, slew: f64, load: f64, window: f64) -> Result<PointResult> {
    // key the point
    let lookup = match fixture.cache {
        Some(cache) => {
            let deck = session.deck().ok_or_else(|| anyhow!("no circuit is loaded for the grid point"))?.to_string();
            let version = ngspice_version(session)?;
            // Hash the measuring code as well, so that an edit to it never serves an older result.
            let parts = [
                format!("arc {} -> {} {:?}, start {:?}, outputs {:?}", arc.input, arc.output, arc.sense, fixture.start_levels(arc), fixture.outputs),
                format!("slew {slew:e}, ramp {:e}, load {load:e}, window {window:e}", conditions.ramp(slew)),
                format!("{conditions:?}"),
                include_str!("nldm.rs").to_string(),
                include_str!("../sim/measure.rs").to_string(),
                include_str!("../sim/session.rs").to_string(),
            ];
            Some((cache, cache.key("nldm point", &deck, None, &version, &parts)?))
        }
        None => None,
    };

    // run, lengthening a window that was too short
    let mut window = window;
    let mut run = || {
        let mut last_error = None;
        for _ in 0..=EXTENSIONS {
            match run_point(session, fixture, conditions, arc, slew, load, window)? {
                Ok(result) => return Ok(result),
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

/// One transient: the input rises, settles, falls and settles, with every other input held.
/// The outer error is a failed run; the inner one a window too short to measure in.
pub fn run_point(
    session: &mut Session,
    fixture: &Fixture,
    conditions: &Conditions,
    arc: &Arc,
    slew: f64,
    load: f64,
    window: f64,
) -> Result<std::result::Result<PointResult, String>> {
    let vdd = conditions.vdd;
    let ramp = conditions.ramp(slew);
    let rise_start = LEAD;
    let fall_start = rise_start + ramp + window;
    let stop = fall_start + ramp + window;
    let step = (ramp / 20.0).clamp(0.05e-12, 1e-12);

    // set loads and stimulus
    for output in &fixture.outputs {
        session.command(&format!("alter cload_{} = {:e}", output.to_lowercase(), load))?;
    }
    for (input, level) in fixture.start_levels(arc) {
        let name = input.to_lowercase();
        let high = if level { vdd } else { 0.0 };
        if input == arc.input {
            session.command(&format!(
                "alter @v_{name}[pwl] = [ 0 0 {rise_start:e} 0 {:e} {vdd} {fall_start:e} {vdd} {:e} 0 ]",
                rise_start + ramp,
                fall_start + ramp
            ))?;
        } else {
            session.command(&format!("alter @v_{name}[pwl] = [ 0 {high} 1 {high} ]"))?;
        }
    }

    // watch the input, its source current and the output
    let levels = conditions.thresholds.levels(vdd);
    let input = arc.input.to_lowercase();
    let output = arc.output.to_lowercase();
    let watches = vec![
        Watch { vector: input.clone(), levels: levels.clone(), ..Default::default() },
        Watch { vector: format!("v_{input}#branch"), windows: vec![(0.0, fall_start), (fall_start, stop)], ..Default::default() },
        Watch { vector: output, levels: levels.clone(), samples: vec![fall_start, stop - 0.5 * step], ..Default::default() },
    ];
    let mut recorder = Recorder::new(watches);
    let max_points = (20.0 * stop / step) as usize + 20_000;
    let points = session.run(&format!("tran {step:e} {stop:e} 0 {step:e}"), &mut recorder, Limits { max_points })?;
    super::count_transient(points);
    recorder.finish()?;
    if recorder.last_time < stop * (1.0 - 1e-9) {
        bail!("transient ended at {:e} s before its stop time {:e} s", recorder.last_time, stop);
    }

    // measure both edges
    let output_rises_first = arc.sense == TimingSense::PositiveUnate;
    let input_crossings = &recorder.results[0].crossings;
    let output_crossings = &recorder.results[2].crossings;
    let first = measure_edge(&conditions.thresholds, vdd, &levels, input_crossings, output_crossings, true, output_rises_first, 0.0, fall_start);
    let second = measure_edge(&conditions.thresholds, vdd, &levels, input_crossings, output_crossings, false, !output_rises_first, fall_start, stop + 1.0);
    let (first, second) = match (first, second) {
        (Ok(first), Ok(second)) => (first, second),
        (Err(error), _) | (_, Err(error)) => return Ok(Err(error.to_string())),
    };

    // require a settled output before each following edge
    let samples = &recorder.results[2].samples;
    let after_first = if output_rises_first { vdd } else { 0.0 };
    let after_second = vdd - after_first;
    for (sample, rail, name) in [(samples[0], after_first, "first"), (samples[1], after_second, "second")] {
        match sample {
            Some(value) if (value - rail).abs() <= SETTLED * vdd => {}
            Some(value) => return Ok(Err(format!("output at {value:.4} V after the {name} edge, not settled to {rail} V"))),
            None => bail!("no sample of the output after the {name} edge"),
        }
    }

    let integrals = &recorder.results[1].integrals;
    // ngspice's branch current flows into the source's + node, so charge delivered is its negative
    Ok(Ok(PointResult {
        input_rise: first,
        input_fall: second,
        charge_rise: -integrals[0],
        charge_fall: -integrals[1],
        window,
        points,
    }))
}
