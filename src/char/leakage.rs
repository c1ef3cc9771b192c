// Leakage by DC operating point

use super::{Conditions, Fixture};
use crate::sim::cache::{cached, ngspice_version};
use crate::sim::deck;
use crate::sim::session::Session;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// Sources' currents must sum to zero within this, in ampere.
pub const KCL_LIMIT: f64 = 1e-12;

/// Power and current balance of one state.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StatePower {
    /// Power delivered by all sources, in watt.
    pub power: f64,
    /// Sum of every source's current, in ampere.
    pub imbalance: f64,
}

/// Power delivered by all sources from their voltages and branch currents; fails when the currents
/// do not sum to zero, because then the reading is round-off and not the devices' leakage.
pub fn state_power(sources: &[(f64, f64)]) -> Result<StatePower> {
    if sources.is_empty() {
        bail!("no source currents to sum");
    }
    let mut power = 0.0;
    let mut imbalance = 0.0;
    for &(voltage, current) in sources {
        if !voltage.is_finite() || !current.is_finite() {
            bail!("source reading is not a number");
        }
        // a branch current flows into the + node, so a source delivering power has a negative one
        power -= voltage * current;
        imbalance += current;
    }
    if imbalance.abs() > KCL_LIMIT {
        bail!("source currents sum to {:.3} pA, over the {:.0} pA limit", imbalance * 1e12, KCL_LIMIT * 1e12);
    }
    Ok(StatePower { power, imbalance })
}

/// Current tolerances of the operating point, tightest first. Newton stops once every current has
/// settled within abstol, and a state draws only tens of pA, so ngspice's 1 pA leaves readings 1.5%
/// off (AOI211xp5_R at A1=A2=B=C=1 reads 11.08 pW at 1 pA and 10.92 pW at 0.01 pA). Where the models'
/// round-off keeps Newton from 0.01 pA (BUFx8_R at A=0 at FF with node 0 at VDD falls back to gmin
/// stepping), the placing is run again at 1 pA.
pub const TOLERANCES: [f64; 2] = [1e-14, 1e-12];

/// Operating point of one input state on the R-merged extraction.
///
/// The device models compute terminal currents through small internal resistances, so every terminal
/// away from node 0 adds round-off of about 1e-16 of its voltage over that resistance (a pmos_rvt of 14
/// fins with every terminal at 0.7 V reads -0.22 pA). With node 0 at VSS a wide cell's high output
/// stage sums to several pA (BUFx8_R at A=1: -3.3 pA). The state is therefore run with node 0 at VSS
/// and, when its sources do not balance, again with node 0 at VDD and then at mid-supply; the circuit
/// is the same, and the reading kept is the first whose sources balance within the limit. FAx1_R at
/// A=0 B=0 CI=1 sums to -1.72 pA at VSS and 1.41 pA at VDD, and to -0.54 pA at mid-supply, because
/// the round-off follows the terminals' distance from node 0.
///
/// At each placing the tighter tolerance is run first.
///
/// With a cache on the fixture the kept reading is looked up first, under all six decks.
pub fn measure_state(session: &mut Session, fixture: &Fixture, conditions: &Conditions, vector: u64) -> Result<StatePower> {
    let state = fixture.vector_name(vector);

    // key the state
    let lookup = match fixture.cache {
        Some(cache) => {
            let at_ground = state_deck(fixture, conditions, vector, 0.0, TOLERANCES[0])?;
            let version = ngspice_version(session)?;
            // Hash the measuring code as well, so that an edit to it never serves an older result.
            let mut parts = Vec::new();
            for reference in [0.0, conditions.vdd, 0.5 * conditions.vdd] {
                for tolerance in TOLERANCES {
                    parts.push(state_deck(fixture, conditions, vector, reference, tolerance)?);
                }
            }
            parts.extend([format!("{conditions:?}"), include_str!("leakage.rs").to_string(), include_str!("../sim/session.rs").to_string()]);
            Some((cache, cache.key("leakage state", &at_ground, None, &version, &parts)?))
        }
        None => None,
    };

    // run with node 0 at VSS, then at VDD, then at mid-supply
    let mut run = || {
        let mut unbalanced = Vec::new();
        for (place, reference) in [("VSS", 0.0), ("VDD", conditions.vdd), ("mid-supply", 0.5 * conditions.vdd)] {
            for (attempt, tolerance) in TOLERANCES.into_iter().enumerate() {
                let outcome = run_state(session, fixture, conditions, vector, reference, tolerance).with_context(|| format!("{} leakage state {state}", fixture.cell));
                match outcome {
                    Ok(Ok(reading)) => return Ok(reading),
                    Ok(Err(reason)) => unbalanced.push(format!("node 0 at {place}, abstol {tolerance:e}: {reason}")),
                    // a run that does not converge at the tighter tolerance is run again at the next
                    Err(error) if attempt + 1 < TOLERANCES.len() => unbalanced.push(format!("node 0 at {place}, abstol {tolerance:e}: {error:#}")),
                    Err(error) => return Err(error),
                }
            }
        }
        bail!("{} leakage state {state}: {}", fixture.cell, unbalanced.join("; "))
    };
    match lookup {
        Some((cache, key)) => cached(cache, &key, run),
        None => run(),
    }
}

/// One operating point with every source shifted down by `reference` (node 0 at VSS for 0, at VDD
/// for VDD, between them for mid-supply). The outer error is a failed
/// run; the inner one a reading whose sources do not balance.
pub fn run_state(session: &mut Session, fixture: &Fixture, conditions: &Conditions, vector: u64, reference: f64, tolerance: f64) -> Result<std::result::Result<StatePower, String>> {
    let level = |high: bool| if high { conditions.vdd - reference } else { -reference };

    // run the operating point and read every source
    session.load(&state_deck(fixture, conditions, vector, reference, tolerance)?)?;
    let mut names = vec!["vvdd#branch".to_string(), "vvss#branch".to_string()];
    let mut voltages = vec![level(true), level(false)];
    for (k, input) in fixture.inputs.iter().enumerate() {
        names.push(format!("v_{}#branch", input.to_lowercase()));
        voltages.push(level(vector >> k & 1 == 1));
    }
    let currents = session.operating_point(&names);
    session.unload()?;
    let readings: Vec<(f64, f64)> = voltages.into_iter().zip(currents?).collect();
    Ok(state_power(&readings).map_err(|error| error.to_string()))
}

/// The leakage deck of one input state with every source shifted down by `reference`.
pub fn state_deck(fixture: &Fixture, conditions: &Conditions, vector: u64, reference: f64, tolerance: f64) -> Result<String> {
    let discovery = fixture.discovery;
    let levels = crate::switch::eval::evaluate(&discovery.circuit, vector)?;
    let seeds = super::seeds(&discovery.circuit, &levels, conditions.vdd)?;
    let level = |high: bool| if high { conditions.vdd - reference } else { -reference };

    // fill the leakage template
    let mut sources = Vec::new();
    for (k, input) in fixture.inputs.iter().enumerate() {
        sources.push(format!("v_{0} {0} 0 {1}", input.to_lowercase(), level(vector >> k & 1 == 1)));
    }
    let mut nodeset = Vec::new();
    for (index, (net, seed)) in fixture.merged_names.iter().zip(&seeds).enumerate() {
        let value = seed - reference;
        match discovery.merged.port_nets.iter().position(|&port| port == index) {
            Some(port) => {
                let name = &discovery.merged.ports[port];
                if fixture.outputs.iter().any(|output| output.eq_ignore_ascii_case(name)) {
                    nodeset.push(format!("v({})={value}", name.to_lowercase()));
                }
            }
            None => nodeset.push(format!("v(x1.{net})={value}")),
        }
    }
    deck::fill(
        deck::LEAKAGE,
        &[
            ("cell", fixture.cell.clone()),
            ("corner", fixture.corner.clone()),
            ("state", fixture.vector_name(vector)),
            ("models", fixture.models.display().to_string()),
            ("netlist", fixture.merged_netlist.clone()),
            ("dc_iterations", super::DC_ITERATIONS.to_string()),
            ("abstol", format!("{tolerance:e}")),
            ("temperature", conditions.temperature.to_string()),
            ("vdd", level(true).to_string()),
            ("vss", level(false).to_string()),
            ("sources", sources.join("\n")),
            ("ports", fixture.port_nodes(true).join(" ")),
            ("name", fixture.merged_name.clone()),
            ("nodeset", if nodeset.is_empty() { String::new() } else { format!(".nodeset {}", nodeset.join(" ")) }),
        ],
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sums_power_from_all_sources() {
        // supply delivers 100 pA at 0.7 V; it returns through ground and one input
        let state = state_power(&[(0.7, -100e-12), (0.0, 90e-12), (0.7, 10e-12)]).unwrap();
        assert!((state.power - 0.7 * 90e-12).abs() < 1e-18, "{state:?}");
    }

    #[test]
    fn imbalance_just_past_the_limit_fails() {
        assert!(state_power(&[(0.7, -100e-12), (0.0, 100.9e-12)]).is_ok());
        assert!(state_power(&[(0.7, -100e-12), (0.0, 101.1e-12)]).is_err());
        assert!(state_power(&[(0.7, -101.1e-12), (0.0, 100e-12)]).is_err());
    }

    #[test]
    fn empty_or_garbled_readings_fail() {
        assert!(state_power(&[]).is_err());
        assert!(state_power(&[(0.7, f64::NAN)]).is_err());
    }
}
