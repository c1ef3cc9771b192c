// Time step rules

use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};

/// Bounds of the maximum time step.
pub const SMALLEST_STEP: f64 = 0.05e-12;
const REFERENCE_LARGEST_STEP: f64 = 1e-12;

/// Step rule of `ibra char` unless another is given, as the report "Step study" chose it.
pub const DEFAULT_STEP: &str = "trap/20";

/// Integration method of the transient decks.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Method {
    Trap,
    Gear,
}

impl Method {
    pub fn deck_name(self) -> &'static str {
        match self {
            Method::Trap => "trap",
            Method::Gear => "gear",
        }
    }
}

/// How the maximum time step of a grid point is chosen.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub enum Step {
    /// A twentieth of the input ramp, held between 0.05 and 1 ps for the whole transient.
    Reference,
    /// The reference step over `divisor`, to show that the reference has converged.
    Finer { divisor: f64 },
    /// The fastest edge that the neighbouring point measured (its output transitions, and the
    /// input ramp when `ramp` is set) over `divisor`, with no upper bound.
    Edges { method: Method, divisor: f64, ramp: bool },
}

impl Step {
    /// `reference`, `reference/DIVISOR`, or `METHOD/DIVISOR` with an optional `+ramp` (`gear/20`,
    /// `trap/10+ramp`).
    pub fn parse(text: &str) -> Result<Step> {
        if text == "reference" {
            return Ok(Step::Reference);
        }
        if let Some(divisor) = text.strip_prefix("reference/") {
            let divisor: f64 = divisor.parse().map_err(|_| anyhow!("step '{text}' has no number after the slash"))?;
            if !(divisor.is_finite() && divisor >= 1.0) {
                bail!("step '{text}' needs a divisor of at least 1");
            }
            return Ok(Step::Finer { divisor });
        }
        let (body, ramp) = match text.strip_suffix("+ramp") {
            Some(body) => (body, true),
            None => (text, false),
        };
        let Some((method, divisor)) = body.split_once('/') else {
            bail!("step '{text}' is neither 'reference' nor METHOD/DIVISOR");
        };
        let method = match method {
            "trap" => Method::Trap,
            "gear" => Method::Gear,
            _ => bail!("step '{text}' names method '{method}', not trap or gear"),
        };
        let divisor: f64 = divisor.parse().map_err(|_| anyhow!("step '{text}' has no number after the slash"))?;
        if !(divisor.is_finite() && divisor >= 1.0) {
            bail!("step '{text}' needs a divisor of at least 1");
        }
        Ok(Step::Edges { method, divisor, ramp })
    }

    pub fn method(self) -> Method {
        match self {
            Step::Reference | Step::Finer { .. } => Method::Trap,
            Step::Edges { method, .. } => method,
        }
    }

    /// Largest time step of a point with input ramp `ramp`, from the output transition times that
    /// its neighbour measured. The first point of a sweep has no neighbour and takes the reference
    /// step.
    pub fn largest(self, ramp: f64, neighbour: Option<&[f64]>) -> f64 {
        let reference = (ramp / 20.0).clamp(SMALLEST_STEP, REFERENCE_LARGEST_STEP);
        match (self, neighbour) {
            (Step::Finer { divisor }, _) => reference / divisor,
            (Step::Edges { divisor, ramp: with_ramp, .. }, Some(transitions)) if !transitions.is_empty() => {
                let mut fastest = transitions.iter().copied().fold(f64::INFINITY, f64::min);
                if with_ramp {
                    fastest = fastest.min(ramp);
                }
                (fastest / divisor).max(SMALLEST_STEP)
            }
            _ => reference,
        }
    }
}

/// Accepted points allowed in one transient
pub fn point_limit(stop: f64, largest: f64) -> usize {
    (20.0 * stop / largest) as usize + 20_000
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::session::Limits;

    #[test]
    fn reads_step_rules() {
        assert_eq!(Step::parse("reference").unwrap(), Step::Reference);
        assert_eq!(Step::parse("reference/4").unwrap(), Step::Finer { divisor: 4.0 });
        assert!((Step::Finer { divisor: 4.0 }.largest(400e-12, None) - 0.25e-12).abs() < 1e-20);
        assert_eq!(Step::parse("gear/20").unwrap(), Step::Edges { method: Method::Gear, divisor: 20.0, ramp: false });
        assert_eq!(Step::parse("trap/10+ramp").unwrap(), Step::Edges { method: Method::Trap, divisor: 10.0, ramp: true });
        for bad in ["", "gear", "euler/20", "gear/x", "gear/0.5", "gear/20+slew", "gear/inf", "reference/0", "reference/x"] {
            assert!(Step::parse(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn reference_step_follows_the_ramp_within_its_bounds() {
        assert!((Step::Reference.largest(6.25e-12, None) - 0.3125e-12).abs() < 1e-18);
        assert_eq!(Step::Reference.largest(400e-12, Some(&[30e-12, 40e-12])), 1e-12);
        assert_eq!(Step::Reference.largest(0.5e-12, None), 0.05e-12);
    }

    #[test]
    fn edge_step_takes_the_fastest_edge_of_every_output() {
        let rule = Step::parse("gear/20").unwrap();
        let neighbour = [200e-12, 100e-12, 80e-12, 300e-12];
        assert!((rule.largest(6.25e-12, Some(&neighbour)) - 4e-12).abs() < 1e-18);
        let neighbour = [80e-12, 300e-12, 200e-12, 100e-12];
        assert!((rule.largest(6.25e-12, Some(&neighbour)) - 4e-12).abs() < 1e-18, "either order");
        let with_ramp = Step::parse("gear/20+ramp").unwrap();
        assert!((with_ramp.largest(6.25e-12, Some(&neighbour)) - 0.3125e-12).abs() < 1e-18);
        assert!((rule.largest(6.25e-12, None) - 0.3125e-12).abs() < 1e-18, "the first point takes the reference");
        assert!((rule.largest(6.25e-12, Some(&[])) - 0.3125e-12).abs() < 1e-18, "a neighbour without edges as well");
        assert_eq!(rule.largest(6.25e-12, Some(&[0.5e-12, 0.5e-12])), 0.05e-12);
    }

    #[test]
    fn point_limit_admits_exactly_its_count() {
        // allow twenty points a step over a 217.5 ps run at 0.3125 ps, and 20 000 more
        let limit = point_limit(217.5e-12, 0.3125e-12);
        println!("point limit of a 217.5 ps run at 0.3125 ps: {limit}");
        assert_eq!(limit, 33_920);
        let limits = Limits { max_points: limit };
        assert!(limits.admits(limit), "a run of exactly the limit");
        assert!(!limits.admits(limit + 1), "one point past the limit");
    }
}
