// Crossings, samples and charge

use super::session::Probe;
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossing {
    pub time: f64,
    pub rising: bool,
}

/// What to take from one vector as the points arrive.
#[derive(Debug, Clone, Default)]
pub struct Watch {
    pub vector: String,
    /// Levels whose crossings are recorded, in volts.
    pub levels: Vec<f64>,
    /// Times at which the value is sampled.
    pub samples: Vec<f64>,
    /// Windows over which the vector is integrated (a source current gives charge).
    pub windows: Vec<(f64, f64)>,
    /// Windows over which the lowest and highest value are kept.
    pub ranges: Vec<(f64, f64)>,
}

#[derive(Debug, Clone, Default)]
pub struct WatchResult {
    /// Crossings of each level, in time order.
    pub crossings: Vec<Vec<Crossing>>,
    /// Sampled values; `None` where the run never reached that time.
    pub samples: Vec<Option<f64>>,
    pub integrals: Vec<f64>,
    /// Lowest and highest value in each range; `None` where no point fell inside it.
    pub extremes: Vec<Option<(f64, f64)>>,
}

/// A probe that keeps only crossings, samples and integrals, never the waveform.
pub struct Recorder {
    watches: Vec<Watch>,
    columns: Vec<usize>,
    time_column: Option<usize>,
    previous: Option<(f64, Vec<f64>)>,
    pub results: Vec<WatchResult>,
    pub last_time: f64,
    missing: Vec<String>,
}

impl Recorder {
    pub fn new(watches: Vec<Watch>) -> Recorder {
        let results = watches
            .iter()
            .map(|watch| WatchResult {
                crossings: vec![Vec::new(); watch.levels.len()],
                samples: vec![None; watch.samples.len()],
                integrals: vec![0.0; watch.windows.len()],
                extremes: vec![None; watch.ranges.len()],
            })
            .collect();
        Recorder { watches, columns: Vec::new(), time_column: None, previous: None, results, last_time: f64::NAN, missing: Vec::new() }
    }

    /// Fails when a watched vector or the time scale never came.
    pub fn finish(&self) -> Result<()> {
        if !self.missing.is_empty() {
            bail!("the run has no vector {}", self.missing.join(", "));
        }
        if self.time_column.is_none() || self.previous.is_none() {
            bail!("the run sent no time points");
        }
        Ok(())
    }
}

impl Probe for Recorder {
    fn start(&mut self, names: &[String]) {
        self.time_column = names.iter().position(|name| name == "time");
        self.columns.clear();
        self.missing.clear();
        for watch in &self.watches {
            let wanted = watch.vector.to_lowercase();
            match names.iter().position(|name| *name == wanted) {
                Some(column) => self.columns.push(column),
                None => {
                    self.missing.push(watch.vector.clone());
                    self.columns.push(usize::MAX);
                }
            }
        }
    }

    fn point(&mut self, values: &[f64]) {
        let Some(time_column) = self.time_column else { return };
        if !self.missing.is_empty() {
            return;
        }
        let time = values[time_column];
        let current: Vec<f64> = self.columns.iter().map(|&column| values[column]).collect();
        if let Some((previous_time, previous)) = &self.previous {
            // ngspice may resend a point after a rejected step; only forward steps count
            if time > *previous_time {
                for (index, watch) in self.watches.iter().enumerate() {
                    let result = &mut self.results[index];
                    let (v0, v1) = (previous[index], current[index]);
                    for (level_index, &level) in watch.levels.iter().enumerate() {
                        if let Some(crossing) = cross(*previous_time, v0, time, v1, level) {
                            result.crossings[level_index].push(crossing);
                        }
                    }
                    for (sample_index, &at) in watch.samples.iter().enumerate() {
                        if *previous_time < at && at <= time {
                            result.samples[sample_index] = Some(v0 + (v1 - v0) * (at - previous_time) / (time - previous_time));
                        }
                    }
                    for (window_index, &(from, to)) in watch.windows.iter().enumerate() {
                        result.integrals[window_index] += clipped_area(*previous_time, v0, time, v1, from, to);
                    }
                }
            }
        } else {
            for (index, watch) in self.watches.iter().enumerate() {
                for (sample_index, &at) in watch.samples.iter().enumerate() {
                    if at <= time {
                        self.results[index].samples[sample_index] = Some(current[index]);
                    }
                }
            }
        }
        // keep the extremes of each range
        let forward = self.previous.as_ref().is_none_or(|(previous_time, _)| time > *previous_time);
        for (index, watch) in self.watches.iter().enumerate().filter(|_| forward) {
            for (range_index, &(from, to)) in watch.ranges.iter().enumerate() {
                if from <= time && time <= to {
                    let value = current[index];
                    let extreme = &mut self.results[index].extremes[range_index];
                    *extreme = Some(match *extreme {
                        Some((lowest, highest)) => (lowest.min(value), highest.max(value)),
                        None => (value, value),
                    });
                }
            }
        }
        self.last_time = time;
        self.previous = Some((time, current));
    }
}

/// Linear crossing of `level` between two points, if the segment crosses it.
pub fn cross(t0: f64, v0: f64, t1: f64, v1: f64, level: f64) -> Option<Crossing> {
    if v0 < level && v1 >= level {
        Some(Crossing { time: t0 + (level - v0) * (t1 - t0) / (v1 - v0), rising: true })
    } else if v0 > level && v1 <= level {
        Some(Crossing { time: t0 + (v0 - level) * (t1 - t0) / (v0 - v1), rising: false })
    } else {
        None
    }
}

/// Trapezoid area of a linear segment clipped to `[from, to]`.
pub fn clipped_area(t0: f64, v0: f64, t1: f64, v1: f64, from: f64, to: f64) -> f64 {
    let start = t0.max(from);
    let end = t1.min(to);
    if end <= start || t1 <= t0 {
        return 0.0;
    }
    let at = |t: f64| v0 + (v1 - v0) * (t - t0) / (t1 - t0);
    0.5 * (at(start) + at(end)) * (end - start)
}

/// Delay and transition of one output edge, in seconds.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Edge {
    pub delay: f64,
    pub transition: f64,
    /// Output 50% crossing time, for window prediction.
    pub output_time: f64,
}

/// Thresholds of the library as fractions of the swing.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
}

impl Thresholds {
    /// Levels to watch on a pin, in volts: input and output thresholds, then the slew thresholds.
    pub fn levels(&self, vdd: f64) -> Vec<f64> {
        let mut levels: Vec<f64> = [
            self.input_rise,
            self.input_fall,
            self.output_rise,
            self.output_fall,
            self.slew_lower_rise,
            self.slew_upper_rise,
            self.slew_lower_fall,
            self.slew_upper_fall,
        ]
        .iter()
        .map(|fraction| fraction * vdd)
        .collect();
        levels.sort_by(|a, b| a.partial_cmp(b).expect("thresholds are numbers"));
        levels.dedup();
        levels
    }
}

fn crossings_at<'a>(levels: &[f64], crossings: &'a [Vec<Crossing>], level: f64) -> Result<&'a [Crossing]> {
    match levels.iter().position(|candidate| (candidate - level).abs() < 1e-12) {
        Some(index) => Ok(&crossings[index]),
        None => bail!("level {level} V is not watched"),
    }
}

/// Measures one edge inside `[from, to)`: the input's threshold crossing, the output's last threshold
/// crossing in its direction (which may come first: delays can be negative), and the output's slew
/// between the nearest lower and upper crossings around it.
#[allow(clippy::too_many_arguments)]
pub fn measure_edge(
    thresholds: &Thresholds,
    vdd: f64,
    levels: &[f64],
    input: &[Vec<Crossing>],
    output: &[Vec<Crossing>],
    input_rising: bool,
    output_rising: bool,
    from: f64,
    to: f64,
) -> Result<Edge> {
    let inside = |crossing: &&Crossing, rising: bool| crossing.time >= from && crossing.time < to && crossing.rising == rising;

    let input_level = vdd * if input_rising { thresholds.input_rise } else { thresholds.input_fall };
    let input_time = match crossings_at(levels, input, input_level)?.iter().find(|c| inside(c, input_rising)) {
        Some(crossing) => crossing.time,
        None => bail!("input never crossed {:.0}% {}", 100.0 * input_level / vdd, if input_rising { "rising" } else { "falling" }),
    };

    let output_level = vdd * if output_rising { thresholds.output_rise } else { thresholds.output_fall };
    let output_time = match crossings_at(levels, output, output_level)?.iter().rev().find(|c| inside(c, output_rising)) {
        Some(crossing) => crossing.time,
        None => bail!("output never crossed {:.0}% {}", 100.0 * output_level / vdd, if output_rising { "rising" } else { "falling" }),
    };

    let (lower, upper) = if output_rising {
        (thresholds.slew_lower_rise, thresholds.slew_upper_rise)
    } else {
        (thresholds.slew_lower_fall, thresholds.slew_upper_fall)
    };
    let (first_level, second_level) = if output_rising { (lower, upper) } else { (upper, lower) };
    let first = crossings_at(levels, output, first_level * vdd)?
        .iter()
        .rev()
        .find(|c| inside(c, output_rising) && c.time <= output_time);
    let second = crossings_at(levels, output, second_level * vdd)?
        .iter()
        .find(|c| inside(c, output_rising) && c.time >= output_time);
    let (Some(first), Some(second)) = (first, second) else {
        bail!("output edge did not pass both slew thresholds within the window");
    };
    Ok(Edge { delay: output_time - input_time, transition: second.time - first.time, output_time })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn thresholds() -> Thresholds {
        Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.1,
            slew_upper_rise: 0.9,
            slew_lower_fall: 0.1,
            slew_upper_fall: 0.9,
        }
    }

    /// Feeds straight ramps through a recorder: input rises over 10 ps from `input_start`,
    /// output falls over 10 ps from `output_start`.
    fn record(input_start: f64, output_start: f64) -> Recorder {
        let vdd = 1.0;
        let levels = thresholds().levels(vdd);
        let watch = |name: &str| Watch { vector: name.into(), levels: levels.clone(), samples: vec![20e-12], windows: vec![(0.0, 10e-12)], ranges: vec![(0.0, 30e-12), (5e-12, 12e-12)] };
        let mut recorder = Recorder::new(vec![watch("a"), watch("y")]);
        recorder.start(&["time".into(), "a".into(), "y".into()]);
        for step in 0..=300 {
            let time = step as f64 * 0.1e-12;
            let input = ((time - input_start) / 10e-12).clamp(0.0, 1.0);
            let output = 1.0 - ((time - output_start) / 10e-12).clamp(0.0, 1.0);
            recorder.point(&[time, input, output]);
        }
        recorder.finish().unwrap();
        recorder
    }

    #[test]
    fn interpolates_crossings() {
        let crossing = cross(0.0, 0.0, 2.0, 1.0, 0.25).unwrap();
        assert!((crossing.time - 0.5).abs() < 1e-12 && crossing.rising);
        let crossing = cross(0.0, 1.0, 4.0, 0.0, 0.25).unwrap();
        assert!((crossing.time - 3.0).abs() < 1e-12 && !crossing.rising);
        assert!(cross(0.0, 0.0, 1.0, 0.2, 0.25).is_none());
    }

    #[test]
    fn measures_delay_and_transition() {
        let recorder = record(0.0, 4e-12);
        let levels = thresholds().levels(1.0);
        let edge = measure_edge(&thresholds(), 1.0, &levels, &recorder.results[0].crossings, &recorder.results[1].crossings, true, false, 0.0, 30e-12).unwrap();
        assert!((edge.delay - 4e-12).abs() < 1e-15, "{edge:?}");
        assert!((edge.transition - 8e-12).abs() < 1e-15, "{edge:?}");
        assert_eq!(recorder.results[1].samples[0], Some(0.0));
        assert!((recorder.results[0].integrals[0] - 5e-12).abs() < 1e-16);
    }

    #[test]
    fn accepts_a_negative_delay() {
        let recorder = record(10e-12, 8e-12);
        let levels = thresholds().levels(1.0);
        let edge = measure_edge(&thresholds(), 1.0, &levels, &recorder.results[0].crossings, &recorder.results[1].crossings, true, false, 0.0, 30e-12).unwrap();
        assert!((edge.delay + 2e-12).abs() < 1e-15, "{edge:?}");
    }

    #[test]
    fn missed_crossing_is_an_error() {
        let recorder = record(0.0, 25e-12);
        let levels = thresholds().levels(1.0);
        let result = measure_edge(&thresholds(), 1.0, &levels, &recorder.results[0].crossings, &recorder.results[1].crossings, true, false, 0.0, 30e-12);
        assert!(result.is_err(), "an edge still moving at the window's end has no value");
    }

    #[test]
    fn wrong_direction_is_an_error() {
        let recorder = record(0.0, 4e-12);
        let levels = thresholds().levels(1.0);
        let result = measure_edge(&thresholds(), 1.0, &levels, &recorder.results[0].crossings, &recorder.results[1].crossings, true, true, 0.0, 30e-12);
        assert!(result.is_err());
    }

    #[test]
    fn keeps_extremes_inside_each_range() {
        let recorder = record(0.0, 8e-12);
        let input = recorder.results[0].extremes.clone();
        let output = recorder.results[1].extremes.clone();
        assert_eq!(input[0], Some((0.0, 1.0)));
        let (lowest, highest) = input[1].unwrap();
        assert!((lowest - 0.5).abs() < 1e-9 && (highest - 1.0).abs() < 1e-9, "{lowest} {highest}");
        let (lowest, highest) = output[1].unwrap();
        assert!((lowest - 0.6).abs() < 1e-9 && (highest - 1.0).abs() < 1e-9, "{lowest} {highest}");
    }

    #[test]
    fn a_resent_point_moves_no_extreme() {
        let watch = Watch { vector: "y".into(), ranges: vec![(0.0, 1.0)], ..Default::default() };
        let mut recorder = Recorder::new(vec![watch]);
        recorder.start(&["time".into(), "y".into()]);
        for (time, value) in [(0.0, 0.0), (0.2, 0.1), (0.1, 0.9), (0.3, 0.2)] {
            recorder.point(&[time, value]);
        }
        assert_eq!(recorder.results[0].extremes[0], Some((0.0, 0.2)));
    }

    #[test]
    fn missing_vector_fails() {
        let mut recorder = Recorder::new(vec![Watch { vector: "q".into(), ..Default::default() }]);
        recorder.start(&["time".into(), "a".into()]);
        recorder.point(&[0.0, 0.0]);
        assert!(recorder.finish().is_err());
    }

    #[test]
    fn clips_areas() {
        assert!((clipped_area(0.0, 1.0, 2.0, 1.0, 0.5, 1.0) - 0.5).abs() < 1e-12);
        assert_eq!(clipped_area(0.0, 1.0, 2.0, 1.0, 3.0, 4.0), 0.0);
    }
}
