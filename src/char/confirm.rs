// Arc and non-arc confirmation

use super::nldm::{FIRST_WINDOW, LEAD};
use super::step::point_limit;
use super::{count_transient, Conditions, Fixture};
use crate::discover::Discovery;
use crate::liberty::TimingSense;
use crate::sim::measure::{Crossing, Recorder, Watch};
use crate::sim::session::{Limits, Session};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// Share of the supply within which an output counts as at a rail, at the start and after each edge.
pub const SETTLED: f64 = 0.10;
/// Share of the supply that an arc's output must cross and a non-arc's output must never cross.
pub const THRESHOLD: f64 = 0.5;
const EXTENSIONS: usize = 2;

/// What simulation shows an output doing while one input rises and falls.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(tag = "kind", rename_all = "snake_case")]
pub enum Behaviour {
    Arc { sense: TimingSense },
    NonArc,
    Unclear { reason: String },
}

/// One output over one run, in volts.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Response {
    pub output: String,
    pub behaviour: Behaviour,
    pub start: f64,
    /// At the end of the input's high phase and at the end of the run.
    pub after_rise: f64,
    pub after_fall: f64,
    /// Farthest move from the starting rail toward the other one, and farthest past it.
    pub dip: f64,
    pub overshoot: f64,
}

/// One input toggled 0 to 1 to 0 with every other input held at `side`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Toggle {
    pub input: String,
    pub side: Vec<(String, bool)>,
    pub responses: Vec<Response>,
    pub window: f64,
    pub points: usize,
}

/// Every single-input toggle of one cell at one corner, at the fastest slew and lightest load of its grid.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Confirmation {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    /// Seconds and farads; `None` for a cell without a grid (a tie cell), whose deck load stays.
    pub slew: Option<f64>,
    pub load: Option<f64>,
    pub toggles: Vec<Toggle>,
    /// Outputs of a cell without inputs, watched over one run with nothing moving.
    pub held: Vec<Response>,
    pub transients: usize,
}

/// Sorts one output's run into arc, non-arc or neither from its samples, its 50% crossings and its
/// extremes. The starting rail is read from the run, never from the truth table.
pub fn classify(vdd: f64, start: f64, after_rise: f64, after_fall: f64, crossings: &[Crossing], lowest: f64, highest: f64) -> (Behaviour, f64, f64) {
    let starts_high = start >= THRESHOLD * vdd;
    let rail = if starts_high { vdd } else { 0.0 };
    let other = vdd - rail;
    let near = |value: f64, level: f64| (value - level).abs() <= SETTLED * vdd;
    let dip = if starts_high { vdd - lowest } else { highest }.max(0.0);
    let overshoot = if starts_high { highest - vdd } else { -lowest }.max(0.0);

    let behaviour = if !near(start, rail) {
        Behaviour::Unclear { reason: format!("starts at {start:.4} V, not within {:.0}% of a rail", 100.0 * SETTLED) }
    } else if crossings.is_empty() && near(after_rise, rail) && near(after_fall, rail) {
        Behaviour::NonArc
    } else if !crossings.is_empty() && near(after_rise, other) && near(after_fall, rail) {
        let sense = if other > rail { TimingSense::PositiveUnate } else { TimingSense::NegativeUnate };
        Behaviour::Arc { sense }
    } else {
        Behaviour::Unclear {
            reason: format!(
                "from {start:.4} V it crossed 50% {} times and stood at {after_rise:.4} V after the input rose and {after_fall:.4} V after it fell",
                crossings.len()
            ),
        }
    };
    (behaviour, dip, overshoot)
}

/// True when a value is not within the settling share of either rail, so a longer window may help.
fn unsettled(vdd: f64, value: f64) -> bool {
    value.abs() > SETTLED * vdd && (value - vdd).abs() > SETTLED * vdd
}

/// Toggles every input from every side state, one loaded circuit per starting state.
pub fn confirm(session: &mut Session, discovery: &Discovery, corner: &str, models: std::path::PathBuf, conditions: &Conditions, grid: Option<(f64, f64)>, progress: &mut dyn FnMut(&str)) -> Result<Confirmation> {
    let fixture = Fixture::new(discovery, corner, models)?;
    let cell = fixture.cell.clone();
    let count = fixture.inputs.len();
    let mut toggles = Vec::new();
    let mut held = Vec::new();
    let mut transients = 0;

    // hold a cell without inputs for one run
    if count == 0 {
        let deck = fixture.transient_deck(conditions, 0)?;
        session.load(&deck).with_context(|| format!("{cell} held deck"))?;
        let (responses, _) = run(session, &fixture, conditions, None, 0, grid, FIRST_WINDOW)?;
        transients += 1;
        session.unload()?;
        held = responses;
    }

    // toggle each low input of each starting state
    for vector in 0..1u64 << count {
        let low: Vec<usize> = (0..count).filter(|k| vector >> k & 1 == 0).collect();
        if low.is_empty() {
            continue;
        }
        let deck = fixture.transient_deck(conditions, vector)?;
        session.load(&deck).with_context(|| format!("{cell} transient deck, start {}", fixture.vector_name(vector)))?;
        for input in low {
            let mut window = FIRST_WINDOW;
            let mut attempt = 0;
            let (responses, points) = loop {
                let (responses, points) = run(session, &fixture, conditions, Some(input), vector, grid, window)
                    .with_context(|| format!("{cell}: {} toggling from {}", fixture.inputs[input], fixture.vector_name(vector)))?;
                transients += 1;
                let settled = responses.iter().all(|response| !unsettled(conditions.vdd, response.after_rise) && !unsettled(conditions.vdd, response.after_fall));
                if settled || attempt == EXTENSIONS {
                    break (responses, points);
                }
                attempt += 1;
                window *= 3.0;
            };
            let side: Vec<(String, bool)> = (0..count).filter(|k| *k != input).map(|k| (fixture.inputs[k].clone(), vector >> k & 1 == 1)).collect();
            progress(&format!("{cell}: {} from {}: {}", fixture.inputs[input], fixture.vector_name(vector), summary(&responses)));
            toggles.push(Toggle { input: fixture.inputs[input].clone(), side, responses, window, points });
        }
        session.unload()?;
    }

    Ok(Confirmation {
        cell,
        corner: corner.to_string(),
        vdd: conditions.vdd,
        slew: grid.map(|(slew, _)| slew),
        load: grid.map(|(_, load)| load),
        toggles,
        held,
        transients,
    })
}

fn summary(responses: &[Response]) -> String {
    let words: Vec<String> = responses
        .iter()
        .map(|response| match &response.behaviour {
            Behaviour::Arc { sense } => format!("{} {}", response.output, sense.liberty_name()),
            Behaviour::NonArc => format!("{} holds (dip {:.1} mV)", response.output, 1e3 * response.dip),
            Behaviour::Unclear { reason } => format!("{} unclear: {reason}", response.output),
        })
        .collect();
    words.join(", ")
}

/// One transient from `vector`: `input` rises, settles, falls and settles, or nothing moves.
fn run(session: &mut Session, fixture: &Fixture, conditions: &Conditions, input: Option<usize>, vector: u64, grid: Option<(f64, f64)>, window: f64) -> Result<(Vec<Response>, usize)> {
    let vdd = conditions.vdd;
    let ramp = match grid {
        Some((slew, _)) => conditions.ramp(slew),
        None => 0.0,
    };
    let rise_start = LEAD;
    let fall_start = rise_start + ramp + window;
    let stop = fall_start + ramp + window;
    let step = if ramp > 0.0 { (ramp / 20.0).clamp(0.05e-12, 1e-12) } else { 1e-12 };

    // set loads and stimulus
    if let Some((_, load)) = grid {
        for output in &fixture.outputs {
            session.command(&format!("alter cload_{} = {load:e}", output.to_lowercase()))?;
        }
    }
    for (k, name) in fixture.inputs.iter().enumerate() {
        let name = name.to_lowercase();
        if Some(k) == input {
            session.command(&format!("alter @v_{name}[pulse] = [ {} ]", super::fixture::toggled(vdd, rise_start, ramp, window)))?;
        } else {
            let level = if vector >> k & 1 == 1 { vdd } else { 0.0 };
            session.command(&format!("alter @v_{name}[pulse] = [ {} ]", super::fixture::held(level)))?;
        }
    }

    // watch every output
    let watches: Vec<Watch> = fixture
        .outputs
        .iter()
        .map(|output| Watch {
            vector: output.to_lowercase(),
            levels: vec![THRESHOLD * vdd],
            samples: vec![0.0, fall_start, stop - 0.5 * step],
            ranges: vec![(0.0, stop)],
            ..Default::default()
        })
        .collect();
    let mut recorder = Recorder::new(watches);
    let points = session.run(&format!("tran {step:e} {stop:e} 0 {step:e}"), &mut recorder, Limits { max_points: point_limit(stop, step) })?;
    count_transient(points);
    recorder.finish()?;
    if recorder.last_time < stop * (1.0 - 1e-9) {
        bail!("transient ended at {:e} s before its stop time {stop:e} s", recorder.last_time);
    }

    // classify each output
    let mut responses = Vec::new();
    for (output, result) in fixture.outputs.iter().zip(&recorder.results) {
        let sample = |index: usize| result.samples[index].ok_or_else(|| anyhow::anyhow!("no sample of {output} at point {index}"));
        let (start, after_rise, after_fall) = (sample(0)?, sample(1)?, sample(2)?);
        let Some((lowest, highest)) = result.extremes[0] else {
            bail!("no point of {output} inside the run");
        };
        let (behaviour, dip, overshoot) = classify(vdd, start, after_rise, after_fall, &result.crossings[0], lowest, highest);
        responses.push(Response { output: output.clone(), behaviour, start, after_rise, after_fall, dip, overshoot });
    }
    Ok((responses, points))
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 0.7;

    fn crossing(time: f64, rising: bool) -> Crossing {
        Crossing { time, rising }
    }

    #[test]
    fn overshoot_above_the_rail_is_a_non_arc() {
        // AOI211xp5_R, A2 toggling with A1=B=C=0: Y is lifted to about 0.79 V by coupling
        let (behaviour, dip, overshoot) = classify(VDD, 0.7, 0.699, 0.7, &[], 0.69, 0.792);
        assert_eq!(behaviour, Behaviour::NonArc);
        assert!((overshoot - 0.092).abs() < 1e-9 && (dip - 0.01).abs() < 1e-9, "{dip} {overshoot}");
    }

    #[test]
    fn a_dip_past_half_supply_is_no_non_arc() {
        let crossings = [crossing(10e-12, false), crossing(20e-12, true)];
        let (behaviour, dip, _) = classify(VDD, 0.7, 0.69, 0.7, &crossings, 0.30, 0.7);
        assert!(matches!(behaviour, Behaviour::Unclear { .. }), "{behaviour:?}");
        assert!((dip - 0.40).abs() < 1e-9);
    }

    #[test]
    fn a_dip_just_short_of_half_supply_passes() {
        let (behaviour, dip, _) = classify(VDD, 0.7, 0.7, 0.7, &[], 0.351, 0.7);
        assert_eq!(behaviour, Behaviour::NonArc);
        assert!((dip - 0.349).abs() < 1e-9);
    }

    #[test]
    fn senses_from_the_starting_rail() {
        let down_up = [crossing(10e-12, false), crossing(110e-12, true)];
        let (behaviour, _, _) = classify(VDD, 0.7, 0.0, 0.7, &down_up, 0.0, 0.7);
        assert_eq!(behaviour, Behaviour::Arc { sense: TimingSense::NegativeUnate });
        let up_down = [crossing(10e-12, true), crossing(110e-12, false)];
        let (behaviour, _, _) = classify(VDD, 0.0, 0.7, 0.0, &up_down, 0.0, 0.7);
        assert_eq!(behaviour, Behaviour::Arc { sense: TimingSense::PositiveUnate });
    }

    #[test]
    fn settling_limits_are_ten_percent() {
        // 0.069 V is within 10% of ground, 0.071 V is not
        let up_down = [crossing(10e-12, true), crossing(110e-12, false)];
        assert!(matches!(classify(VDD, 0.0, 0.7, 0.069, &up_down, 0.0, 0.7).0, Behaviour::Arc { .. }));
        assert!(matches!(classify(VDD, 0.0, 0.7, 0.071, &up_down, 0.0, 0.7).0, Behaviour::Unclear { .. }));
        assert_eq!(classify(VDD, 0.631, 0.7, 0.7, &[], 0.63, 0.7).0, Behaviour::NonArc);
        assert!(matches!(classify(VDD, 0.629, 0.7, 0.7, &[], 0.62, 0.7).0, Behaviour::Unclear { .. }));
        assert!(matches!(classify(VDD, 0.0, 0.071, 0.0, &[], 0.0, 0.071).0, Behaviour::Unclear { .. }));
    }

    #[test]
    fn an_output_that_stays_over_is_no_arc() {
        let up = [crossing(10e-12, true)];
        let (behaviour, _, _) = classify(VDD, 0.0, 0.7, 0.7, &up, 0.0, 0.7);
        assert!(matches!(behaviour, Behaviour::Unclear { .. }), "{behaviour:?}");
        assert!(unsettled(VDD, 0.35) && !unsettled(VDD, 0.65) && !unsettled(VDD, 0.05));
    }
}
