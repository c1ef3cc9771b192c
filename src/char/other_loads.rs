// Loads on a cell's other outputs

use super::nldm::{measure_toggle_loaded, ArcSweep, PointResult};
use super::{Conditions, Fixture};
use anyhow::{bail, Result};
use crate::sim::session::Session;

/// A table entry may stand this share, or this many seconds, from a run with other loads on the
/// other outputs, whichever is larger: the specification's bound for points the fit never saw.
pub const SHARE: f64 = 0.05;
pub const FLOOR: f64 = 2e-12;

/// One grid point of an arc run again with every other output of the cell on another load.
#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    pub arc: String,
    pub slew: f64,
    pub load: f64,
    pub other_load: f64,
    /// The grid point as the table holds it, with every output on `load`.
    pub table: PointResult,
    pub probed: PointResult,
}

/// One figure of a probe that stands furthest outside, or closest to, the bound.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub probe: Probe,
    /// "delay" or "transition", of the output edge after the input "rises" or "falls".
    pub figure: &'static str,
    pub edge: &'static str,
    pub table: f64,
    pub probed: f64,
    /// Error over the allowed error: above 1 is a miss.
    pub ratio: f64,
}

impl Worst {
    pub fn missed(&self) -> bool {
        self.ratio.is_nan() || self.ratio > 1.0
    }

    pub fn describe(&self) -> String {
        let error = self.table - self.probed;
        format!(
            "{}, input {}, {} at {:.0} ps and {:.2} fF is {:.2} ps in the table, where every output carries {:.2} fF, and {:.2} ps with the other outputs at {:.2} fF ({:+.2} ps, {:+.1}%)",
            self.probe.arc,
            self.edge,
            self.figure,
            self.probe.slew * 1e12,
            self.probe.load * 1e15,
            self.table * 1e12,
            self.probe.load * 1e15,
            self.probed * 1e12,
            self.probe.other_load * 1e15,
            error * 1e12,
            100.0 * error / self.probed
        )
    }
}

/// Grid points to probe, as (slew index, load index, load index of the other outputs): at the first
/// and the last slew, the heaviest own load against the lightest other load, and the reverse.
pub fn points(slews: usize, loads: usize) -> Vec<(usize, usize, usize)> {
    if slews == 0 || loads < 2 {
        return Vec::new();
    }
    let mut points = Vec::new();
    for slew in [0, slews - 1] {
        points.push((slew, loads - 1, 0));
        points.push((slew, 0, loads - 1));
        if slews == 1 {
            break;
        }
    }
    points
}

/// Runs the probe points of every swept arc of a cell with more than one output, and stops after
/// the first arc that misses, because one miss withholds the cell. A cell of one output gives none.
#[allow(clippy::too_many_arguments)]
pub fn measure(
    session: &mut Session,
    fixture: &Fixture,
    conditions: &Conditions,
    sweeps: &[ArcSweep],
    slews: &[f64],
    loads: &[f64],
    progress: &mut dyn FnMut(&str),
) -> Result<Vec<Probe>> {
    let mut probes = Vec::new();
    if fixture.outputs.len() < 2 {
        return Ok(probes);
    }
    let mut loaded: Option<u64> = None;
    for sweep in sweeps {
        let vector = fixture.start_vector(&sweep.arc);
        if loaded != Some(vector) {
            if loaded.is_some() {
                session.unload()?;
            }
            session.load(&fixture.transient_deck(conditions, vector)?)?;
            loaded = Some(vector);
        }
        let side: Vec<String> = sweep.arc.side.iter().map(|(input, high)| format!("{input}={}", *high as u8)).collect();
        let arc = format!("{} to {} with {}", sweep.arc.input, sweep.arc.output, side.join(" "));
        progress(&format!("{}: {arc}, other outputs light and heavy", fixture.cell));
        let first = probes.len();
        for (i, j, k) in points(slews.len(), loads.len()) {
            let table = sweep.points[i][j];

            // a heavy other output can slow this one, so the window is the one of the heaviest point
            let window = sweep.points[i].iter().map(|point| point.window).fold(table.window, f64::max);
            let probed = measure_toggle_loaded(session, fixture, conditions, &[&sweep.arc], slews[i], loads[j], loads[k], window, None)?[0];
            probes.push(Probe { arc: arc.clone(), slew: slews[i], load: loads[j], other_load: loads[k], table, probed });
        }
        if worst(&probes[first..]).is_some_and(|found| found.missed()) {
            break;
        }
    }
    if loaded.is_some() {
        session.unload()?;
    }
    Ok(probes)
}

/// Error over the allowed error of a table value against a probed one.
pub fn ratio(table: f64, probed: f64) -> f64 {
    if !(table.is_finite() && probed.is_finite()) {
        return f64::INFINITY;
    }
    (table - probed).abs() / (SHARE * probed.abs()).max(FLOOR)
}

/// The figure of all probes that stands furthest from its table, by its share of the bound; the
/// first of equal ones. No probes give none.
pub fn worst(probes: &[Probe]) -> Option<Worst> {
    let mut worst: Option<Worst> = None;
    for probe in probes {
        for (edge, table, probed) in [("rises", probe.table.input_rise, probe.probed.input_rise), ("falls", probe.table.input_fall, probe.probed.input_fall)] {
            for (figure, table, probed) in [("delay", table.delay, probed.delay), ("transition", table.transition, probed.transition)] {
                let ratio = ratio(table, probed);
                if worst.as_ref().is_none_or(|found| ratio > found.ratio) {
                    worst = Some(Worst { probe: probe.clone(), figure, edge, table, probed, ratio });
                }
            }
        }
    }
    worst
}

/// Fails when a table entry does not hold with other loads on the other outputs, naming the worst.
pub fn judge(probes: &[Probe]) -> Result<Option<Worst>> {
    let found = worst(probes);
    if let Some(worst) = &found {
        if worst.missed() {
            bail!(
                "a table does not hold when the other outputs carry other loads, so no NLDM table of this output's own load can time it: {}, past the specification's 5% or 2 ps",
                worst.describe()
            );
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::measure::Edge;

    fn point(delay: f64, transition: f64) -> PointResult {
        let edge = Edge { delay, transition, output_time: 20e-12 };
        PointResult { input_rise: edge, input_fall: edge, charge_rise: 0.0, charge_fall: 0.0, window: 100e-12, points: 100 }
    }

    fn probe(table: f64, probed: f64) -> Probe {
        Probe { arc: "CI to SN with A=1 B=0".into(), slew: 5e-12, load: 46.08e-15, other_load: 0.72e-15, table: point(table, 10e-12), probed: point(probed, 10e-12) }
    }

    #[test]
    fn probes_the_grid_ends() {
        assert_eq!(points(7, 7), [(0, 6, 0), (0, 0, 6), (6, 6, 0), (6, 0, 6)]);
        assert_eq!(points(1, 2), [(0, 1, 0), (0, 0, 1)]);
        assert!(points(7, 1).is_empty() && points(0, 7).is_empty());
    }

    #[test]
    fn bound_is_five_percent_or_two_picoseconds() {
        // by hand: 100 ps allows 5 ps, 20 ps allows the 2 ps floor
        assert!(ratio(104.9e-12, 100e-12) < 1.0 && ratio(105.1e-12, 100e-12) > 1.0);
        assert!(ratio(95.1e-12, 100e-12) < 1.0 && ratio(94.9e-12, 100e-12) > 1.0);
        assert!(ratio(21.9e-12, 20e-12) < 1.0 && ratio(22.1e-12, 20e-12) > 1.0);
        assert!(ratio(18.1e-12, 20e-12) < 1.0 && ratio(17.9e-12, 20e-12) > 1.0);
        assert_eq!(ratio(f64::NAN, 20e-12), f64::INFINITY);
        assert_eq!(ratio(20e-12, f64::INFINITY), f64::INFINITY);
    }

    #[test]
    fn the_worst_probe_is_picked_in_either_order() {
        let (near, far) = (probe(101e-12, 100e-12), probe(863e-12, 396e-12));
        for probes in [vec![near.clone(), far.clone()], vec![far.clone(), near.clone()]] {
            let found = worst(&probes).unwrap();
            assert_eq!(found.probe, far);
            assert_eq!(found.figure, "delay");
            assert!(found.missed());
        }
        assert!(!worst(&[near]).unwrap().missed());
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn a_miss_fails_and_names_the_point() {
        let error = judge(&[probe(101e-12, 100e-12), probe(863e-12, 396e-12)]).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("863.00 ps in the table") && error.contains("396.00 ps with the other outputs at 0.72 fF"), "{error}");
        assert!(error.contains("+117.9%"), "{error}");
        assert!(judge(&[probe(101e-12, 100e-12)]).unwrap().is_some());
        assert!(judge(&[]).unwrap().is_none());
    }

    #[test]
    fn a_garbled_figure_is_a_miss() {
        let mut garbled = probe(100e-12, 100e-12);
        garbled.probed.input_fall.transition = f64::NAN;
        assert!(judge(&[probe(101e-12, 100e-12), garbled]).is_err());
    }
}
