// Constraint search

use anyhow::{bail, Context, Result};

/// The search stops once the bracket is narrower than this, in seconds.
pub const RESOLUTION: f64 = 0.1e-12;

/// Trials allowed for one table entry, the opening trials included.
pub const TRIAL_LIMIT: usize = 14;

/// Spacing floor of an extrapolated start, in seconds.
pub const SMALLEST_SPACING: f64 = 1e-12;

/// Secant points are held this far inside the bracket, or at its middle when it is narrower than
/// twice this. A good estimate next to an end then closes the bracket in one trial, where an
/// unguarded secant would creep along that end.
const SECANT_GUARD: f64 = 0.8 * RESOLUTION;

/// The outcome of one transient at one offset.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Trial {
    /// The cell ended in the intended state. The margin is the measured value minus its limit,
    /// in seconds, and passes at or below zero.
    Captured { margin: f64 },
    /// The cell did not end in the intended state.
    Missed,
}

impl Trial {
    pub fn passes(self) -> bool {
        matches!(self, Trial::Captured { margin } if margin <= 0.0)
    }

    fn margin(self) -> Option<f64> {
        match self {
            Trial::Captured { margin } => Some(margin),
            Trial::Missed => None,
        }
    }
}

/// The first offset tried and the step that opens the bracket from it, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Start {
    pub offset: f64,
    pub spacing: f64,
}

/// A closed bracket, in seconds. `passing` is the constraint.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Found {
    pub passing: f64,
    pub failing: f64,
    pub trials: usize,
}

impl Found {
    pub fn width(&self) -> f64 {
        self.passing - self.failing
    }
}

/// The start of a search from the constraints already found at the neighbouring table entries,
/// nearest first. Two neighbours `a` and `b` give `2a - b` with spacing `|a - b|`, one gives its
/// own value with the fallback's spacing, and none gives the fallback. Entries past the second
/// are not used. The spacing is never below `SMALLEST_SPACING`.
pub fn extrapolate(neighbours: &[f64], fallback: Start) -> Result<Start> {
    if !fallback.offset.is_finite() || !fallback.spacing.is_finite() || fallback.spacing <= 0.0 {
        bail!("the fallback start {:.3} ps with spacing {:.3} ps is not a finite offset and a positive spacing", fallback.offset * 1e12, fallback.spacing * 1e12);
    }
    if let Some(bad) = neighbours.iter().take(2).find(|value| !value.is_finite()) {
        bail!("a neighbouring constraint of {:.3} ps can't be extrapolated from", bad * 1e12);
    }

    let start = match *neighbours {
        [] => fallback,
        [nearest] => Start { offset: nearest, spacing: fallback.spacing },
        [nearest, next, ..] => Start { offset: 2.0 * nearest - next, spacing: (nearest - next).abs() },
    };
    Ok(Start { spacing: start.spacing.max(SMALLEST_SPACING), ..start })
}

/// One end of the bracket. The margin of the failing end is None when that trial missed capture,
/// and is scaled down by the Illinois rule while the end is kept.
#[derive(Debug, Clone, Copy)]
struct End {
    offset: f64,
    margin: Option<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Side {
    Passing,
    Failing,
}

/// Runs the caller's trials and counts them.
struct Trials<F> {
    trial: F,
    count: usize,
}

impl<F: FnMut(f64) -> Result<Trial>> Trials<F> {
    fn run(&mut self, offset: f64) -> Result<Trial> {
        self.count += 1;
        let picoseconds = offset * 1e12;
        let found = (self.trial)(offset).with_context(|| format!("trial {} at {picoseconds:.3} ps", self.count))?;
        if let Trial::Captured { margin } = found {
            if !margin.is_finite() {
                bail!("trial {} at {picoseconds:.3} ps gave a margin of {margin}", self.count);
            }
        }
        Ok(found)
    }
}

/// The smallest offset that passes, found from `start` by calling `trial` at each offset tried.
/// Larger offsets must pass and smaller ones fail. The bracket is opened by steps from the start
/// that double each time it stays shut, then closed by an Illinois secant on the margin, or by
/// bisection while the failing end missed capture, until it is narrower than `RESOLUTION`.
pub fn smallest_passing(start: Start, trial: impl FnMut(f64) -> Result<Trial>) -> Result<Found> {
    if !start.offset.is_finite() || !start.spacing.is_finite() || start.spacing <= 0.0 {
        bail!("the start {:.3} ps with spacing {:.3} ps is not a finite offset and a positive spacing", start.offset * 1e12, start.spacing * 1e12);
    }
    let mut trials = Trials { trial, count: 0 };

    // open the bracket
    let first = trials.run(start.offset)?;
    let mut reached = End { offset: start.offset, margin: first.margin() };
    let direction = if first.passes() { -1.0 } else { 1.0 };
    let mut step = start.spacing;
    let (mut failing, mut passing) = loop {
        if trials.count == TRIAL_LIMIT {
            let outcome = if first.passes() { "passed" } else { "failed" };
            bail!(
                "no bracket after {TRIAL_LIMIT} trials: every offset from {:.3} to {:.3} ps {outcome}",
                start.offset * 1e12,
                reached.offset * 1e12
            );
        }
        let offset = reached.offset + direction * step;
        let found = trials.run(offset)?;
        let end = End { offset, margin: found.margin() };
        if found.passes() != first.passes() {
            break if found.passes() { (reached, end) } else { (end, reached) };
        }
        reached = end;
        step *= 2.0;
    };

    // close it
    let mut last_moved: Option<Side> = None;
    while passing.offset - failing.offset >= RESOLUTION {
        if trials.count == TRIAL_LIMIT {
            bail!(
                "the bracket from {:.3} to {:.3} ps is still {:.3} ps wide after {TRIAL_LIMIT} trials",
                failing.offset * 1e12,
                passing.offset * 1e12,
                (passing.offset - failing.offset) * 1e12
            );
        }

        let width = passing.offset - failing.offset;
        let secant = match (failing.margin, passing.margin) {
            (Some(over), Some(under)) => Some(passing.offset - under * width / (under - over)),
            _ => None,
        };

        // keep secant points inside, and bisect without one
        let guard = SECANT_GUARD.min(width / 2.0);
        let offset = match secant {
            Some(offset) => offset.max(failing.offset + guard).min(passing.offset - guard),
            None => failing.offset + width / 2.0,
        };

        let found = trials.run(offset)?;
        let end = End { offset, margin: found.margin() };
        let side = if found.passes() { Side::Passing } else { Side::Failing };
        match side {
            Side::Passing => passing = end,
            Side::Failing => failing = end,
        }

        // halve the kept end's margin when the same end moves twice running
        if secant.is_some() && last_moved == Some(side) {
            let kept = if side == Side::Passing { &mut failing } else { &mut passing };
            kept.margin = kept.margin.map(|margin| margin / 2.0);
        }
        last_moved = secant.map(|_| side);
    }

    Ok(Found { passing: passing.offset, failing: failing.offset, trials: trials.count })
}

#[cfg(test)]
mod tests {
    use super::*;
    use anyhow::anyhow;

    const PS: f64 = 1e-12;

    /// A flip-flop whose clock-to-output delay of 48 ps pushes out as exp(-(x - 8 ps)/3 ps) above
    /// a capture limit of 8 ps, judged against 1.1 times the nominal delay.
    fn pushout(offset: f64) -> Trial {
        let nominal = 48.0 * PS;
        if offset < 8.0 * PS {
            return Trial::Missed;
        }
        let delay = nominal * (1.0 + (-(offset - 8.0 * PS) / (3.0 * PS)).exp());
        Trial::Captured { margin: delay - 1.1 * nominal }
    }

    /// A miss below `at` and a pass by 1 ps from `at` up.
    fn threshold(at: f64) -> impl Fn(f64) -> Trial {
        move |offset| if offset >= at { Trial::Captured { margin: -PS } } else { Trial::Missed }
    }

    fn recorded(start: Start, curve: impl Fn(f64) -> Trial) -> (Result<Found>, Vec<f64>) {
        let mut offsets = Vec::new();
        let found = smallest_passing(start, |offset| {
            offsets.push(offset);
            Ok(curve(offset))
        });
        (found, offsets)
    }

    /// Offsets in picoseconds, rounded to an attosecond.
    fn picoseconds(offsets: &[f64]) -> Vec<f64> {
        offsets.iter().map(|offset| (offset / PS * 1e6).round() / 1e6).collect()
    }

    #[test]
    fn converges_to_the_pushout_point_within_seven_trials() {
        // solve 48 ps * exp(-(x - 8 ps)/3 ps) = 4.8 ps
        let exact = 8.0 * PS + 3.0 * PS * 10f64.ln();
        println!("10% pushout point at {:.4} ps", exact / PS);

        for spacing in [2.0, 5.0] {
            let mut most = 0;
            for step in -10..=10 {
                let away = 0.5 * step as f64;
                let start = Start { offset: exact + away * PS, spacing: spacing * PS };
                let (found, offsets) = recorded(start, pushout);
                let found = found.unwrap();
                assert_eq!(found.trials, offsets.len());
                assert!(found.trials <= 7, "{} trials from {away} ps away at spacing {spacing} ps", found.trials);
                assert!(found.width() > 0.0 && found.width() < RESOLUTION);
                assert!(found.failing < exact && exact <= found.passing, "the bracket holds the exact point");
                assert!(pushout(found.passing).passes() && !pushout(found.failing).passes());
                most = most.max(found.trials);
            }
            println!("spacing {spacing} ps: at most {most} trials from starts within 5 ps");
        }
    }

    #[test]
    fn opening_steps_double() {
        let (found, offsets) = recorded(Start { offset: 20.0 * PS, spacing: PS }, threshold(4.0 * PS));
        println!("down: {:?} ps", picoseconds(&offsets));
        assert_eq!(picoseconds(&offsets)[..6], [20.0, 19.0, 17.0, 13.0, 5.0, -11.0]);
        assert!((found.unwrap().passing - 4.0 * PS).abs() < RESOLUTION);

        let (found, offsets) = recorded(Start { offset: -20.0 * PS, spacing: PS }, threshold(4.0 * PS));
        println!("up: {:?} ps", picoseconds(&offsets));
        assert_eq!(picoseconds(&offsets)[..6], [-20.0, -19.0, -17.0, -13.0, -5.0, 11.0]);
        assert!((found.unwrap().passing - 4.0 * PS).abs() < RESOLUTION);
    }

    #[test]
    fn a_missed_capture_halves_the_bracket() {
        let (found, offsets) = recorded(Start { offset: 0.0, spacing: 8.0 * PS }, threshold(-3.0 * PS));
        println!("after opening: {:?} ps", picoseconds(&offsets));
        assert_eq!(picoseconds(&offsets)[..6], [0.0, -8.0, -4.0, -2.0, -3.0, -3.5]);
        let found = found.unwrap();
        assert!(found.failing < -3.0 * PS && -3.0 * PS <= found.passing);

        // miss capture between -6 and -2 ps, where the first secant point lands
        let curve = |offset: f64| match offset / PS {
            x if x < -6.0 => Trial::Captured { margin: 4.0 * PS },
            x if x < -2.0 => Trial::Missed,
            x => Trial::Captured { margin: -x * PS },
        };
        let (found, offsets) = recorded(Start { offset: 4.0 * PS, spacing: 14.0 * PS }, curve);
        println!("after a secant point: {:?} ps", picoseconds(&offsets));
        assert_eq!(picoseconds(&offsets)[..5], [4.0, -10.0, -3.0, 0.5, -1.25]);
        assert!(found.unwrap().passing.abs() < RESOLUTION);
    }

    #[test]
    fn secant_points_stay_inside_the_bracket() {
        // pass with a margin of exactly zero, where the secant lands on the passing end
        let (found, offsets) = recorded(Start { offset: 0.0, spacing: 2.0 * PS }, |offset| Trial::Captured { margin: -offset });
        println!("offsets {:?} ps", picoseconds(&offsets));
        assert_eq!(picoseconds(&offsets), [0.0, -2.0, -0.08]);
        assert_eq!(found.unwrap().passing, 0.0);

        for curve in [pushout, |offset: f64| Trial::Captured { margin: 1e-3 * (8.0 * PS - offset) }] {
            let (found, offsets) = recorded(Start { offset: 30.0 * PS, spacing: 20.0 * PS }, curve);
            let found = found.unwrap();
            let mut failing = f64::NEG_INFINITY;
            let mut passing = f64::INFINITY;
            for offset in offsets {
                assert!(failing < offset && offset < passing, "{offset} outside {failing} to {passing}");
                if curve(offset).passes() {
                    passing = passing.min(offset);
                } else {
                    failing = failing.max(offset);
                }
            }
            println!("inside from {:.4} to {:.4} ps in {} trials", found.failing / PS, found.passing / PS, found.trials);
        }
    }

    #[test]
    fn a_margin_that_jumps_ends_at_the_limit() {
        // fail by a nanosecond below -5 ps, pass by an attosecond from there up
        let curve = |offset: f64| Trial::Captured { margin: if offset < -5.0 * PS { 1e-9 } else { -1e-18 } };
        let (found, offsets) = recorded(Start { offset: 0.0, spacing: 10.0 * PS }, curve);
        let error = found.unwrap_err().to_string();
        println!("{} trials: {error}", offsets.len());
        assert_eq!(offsets.len(), TRIAL_LIMIT);
        assert!(error.contains("still") && error.contains("wide"), "{error}");
    }

    #[test]
    fn a_curve_that_never_changes_ends_at_the_limit() {
        for curve in [|_: f64| Trial::Missed, |_: f64| Trial::Captured { margin: PS }] {
            let (found, offsets) = recorded(Start { offset: 0.0, spacing: PS }, curve);
            let error = found.unwrap_err().to_string();
            println!("{} trials: {error}", offsets.len());
            assert_eq!(offsets.len(), TRIAL_LIMIT);
            assert!(error.contains("no bracket") && error.contains("failed"), "{error}");
        }

        let (found, offsets) = recorded(Start { offset: 0.0, spacing: PS }, |_| Trial::Captured { margin: -PS });
        let error = found.unwrap_err().to_string();
        println!("{} trials: {error}", offsets.len());
        assert_eq!(offsets.len(), TRIAL_LIMIT);
        assert!(error.contains("no bracket") && error.contains("passed"), "{error}");
    }

    #[test]
    fn a_bracket_just_under_the_resolution_stops() {
        let (found, offsets) = recorded(Start { offset: 0.0, spacing: 0.099 * PS }, threshold(-0.05 * PS));
        let found = found.unwrap();
        println!("spacing 0.099 ps: {} trials, bracket {:.4} ps", found.trials, found.width() / PS);
        assert_eq!(offsets.len(), 2);
        assert_eq!(found, Found { passing: 0.0, failing: -0.099 * PS, trials: 2 });

        let (found, offsets) = recorded(Start { offset: 0.0, spacing: 0.101 * PS }, threshold(-0.05 * PS));
        let found = found.unwrap();
        println!("spacing 0.101 ps: {} trials, bracket {:.4} ps", found.trials, found.width() / PS);
        assert_eq!(picoseconds(&offsets), [0.0, -0.101, -0.0505]);
        assert_eq!(found.trials, 3);
    }

    #[test]
    fn fourteen_trials_pass_and_fifteen_fail() {
        // open in two trials, then bisect twelve times below 2^12 resolutions and thirteen above
        let exactly = Start { offset: 0.0, spacing: 0.99 * 4096.0 * RESOLUTION };
        let (found, offsets) = recorded(exactly, threshold(-100.0 * PS));
        let found = found.unwrap();
        println!("needs {}: bracket {:.4} ps", found.trials, found.width() / PS);
        assert_eq!(found.trials, TRIAL_LIMIT);
        assert_eq!(offsets.len(), TRIAL_LIMIT);

        let over = Start { offset: 0.0, spacing: 1.01 * 4096.0 * RESOLUTION };
        let (found, offsets) = recorded(over, threshold(-100.0 * PS));
        let error = found.unwrap_err().to_string();
        println!("would need 15: {error}");
        assert_eq!(offsets.len(), TRIAL_LIMIT);
        assert!(error.contains("still") && error.contains("wide"), "{error}");
    }

    #[test]
    fn extrapolates_from_the_nearest_two() {
        let fallback = Start { offset: 20.0 * PS, spacing: 5.0 * PS };
        let near = |found: Start, offset: f64, spacing: f64| (found.offset - offset * PS).abs() < 1e-18 && (found.spacing - spacing * PS).abs() < 1e-18;

        let rising = extrapolate(&[10.0 * PS, 13.0 * PS], fallback).unwrap();
        println!("10 then 13 ps: {rising:?}");
        assert!(near(rising, 7.0, 3.0), "{rising:?}");
        let falling = extrapolate(&[13.0 * PS, 10.0 * PS], fallback).unwrap();
        println!("13 then 10 ps: {falling:?}");
        assert!(near(falling, 16.0, 3.0), "{falling:?}");
        let third = extrapolate(&[13.0 * PS, 10.0 * PS, -50.0 * PS], fallback).unwrap();
        assert_eq!(third, falling, "a third neighbour is not used");

        assert_eq!(extrapolate(&[12.0 * PS], fallback).unwrap(), Start { offset: 12.0 * PS, spacing: 5.0 * PS });
        assert_eq!(extrapolate(&[], fallback).unwrap(), fallback);

        // floor the spacing
        let equal = extrapolate(&[12.0 * PS, 12.0 * PS], fallback).unwrap();
        assert_eq!(equal, Start { offset: 12.0 * PS, spacing: SMALLEST_SPACING });
        let close = extrapolate(&[12.0 * PS, 12.5 * PS], fallback).unwrap();
        assert_eq!(close.spacing, SMALLEST_SPACING);
        let fine = extrapolate(&[], Start { offset: 0.0, spacing: 0.2 * PS }).unwrap();
        assert_eq!(fine.spacing, SMALLEST_SPACING);
    }

    #[test]
    fn garbled_starts_fail() {
        let fallback = Start { offset: 20.0 * PS, spacing: 5.0 * PS };
        assert!(extrapolate(&[f64::NAN, 10.0 * PS], fallback).is_err());
        assert!(extrapolate(&[10.0 * PS, f64::INFINITY], fallback).is_err());
        assert!(extrapolate(&[], Start { offset: f64::NAN, spacing: PS }).is_err());
        assert!(extrapolate(&[], Start { offset: 0.0, spacing: 0.0 }).is_err());

        for bad in [
            Start { offset: f64::NAN, spacing: PS },
            Start { offset: 0.0, spacing: 0.0 },
            Start { offset: 0.0, spacing: -PS },
            Start { offset: 0.0, spacing: f64::INFINITY },
        ] {
            let (found, offsets) = recorded(bad, pushout);
            println!("{bad:?}: {}", found.as_ref().unwrap_err());
            assert!(found.is_err() && offsets.is_empty());
        }
    }

    #[test]
    fn a_margin_that_is_not_a_number_fails() {
        for good in [0, 1, 3] {
            let mut count = 0;
            let found = smallest_passing(Start { offset: 20.0 * PS, spacing: 2.0 * PS }, |offset| {
                count += 1;
                if count > good {
                    return Ok(Trial::Captured { margin: f64::NAN });
                }
                Ok(pushout(offset))
            });
            let error = found.unwrap_err().to_string();
            println!("NaN at trial {}: {error}", good + 1);
            assert!(error.contains("NaN"), "{error}");
            assert_eq!(count, good + 1);
        }

        let found = smallest_passing(Start { offset: 0.0, spacing: PS }, |_| Ok(Trial::Captured { margin: f64::INFINITY }));
        assert!(found.is_err(), "an infinite margin");
    }

    #[test]
    fn a_trial_error_is_passed_on() {
        let mut count = 0;
        let found = smallest_passing(Start { offset: 20.0 * PS, spacing: 2.0 * PS }, |offset| {
            count += 1;
            if count == 3 {
                return Err(anyhow!("timestep too small"));
            }
            Ok(pushout(offset))
        });
        let error = found.unwrap_err();
        println!("{error:#}");
        assert_eq!(count, 3);
        assert_eq!(error.root_cause().to_string(), "timestep too small");
    }
}
