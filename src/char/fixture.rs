// Cell fixture and transient deck

use super::step::Step;
use super::{DC_ITERATIONS, STEP_ITERATIONS};
use crate::arcs::Arc;
use crate::discover::Cell;
use crate::liberty::header::Header;
use crate::sim::cache::Cache;
use crate::sim::deck;
use crate::sim::measure::Thresholds;
use crate::switch::{Level, Polarity, SwitchCircuit};
use anyhow::{anyhow, bail, Result};
use std::path::PathBuf;

/// Supply, temperature, thresholds and units of one corner, from the shipped header.
#[derive(Debug, Clone)]
pub struct Conditions {
    pub vdd: f64,
    pub temperature: f64,
    pub thresholds: Thresholds,
    pub slew_derate: f64,
    /// Seconds, farads and watts in one library unit.
    pub time_unit: f64,
    pub capacitance_unit: f64,
    pub power_unit: f64,
}

impl Conditions {
    pub fn from_header(header: &Header) -> Result<Conditions> {
        Ok(Conditions {
            vdd: header.nom_voltage,
            temperature: header.nom_temperature,
            thresholds: Thresholds {
                input_rise: header.input_threshold_pct_rise / 100.0,
                input_fall: header.input_threshold_pct_fall / 100.0,
                output_rise: header.output_threshold_pct_rise / 100.0,
                output_fall: header.output_threshold_pct_fall / 100.0,
                slew_lower_rise: header.slew_lower_threshold_pct_rise / 100.0,
                slew_upper_rise: header.slew_upper_threshold_pct_rise / 100.0,
                slew_lower_fall: header.slew_lower_threshold_pct_fall / 100.0,
                slew_upper_fall: header.slew_upper_threshold_pct_fall / 100.0,
            },
            slew_derate: header.slew_derate_from_library,
            time_unit: header.time_unit_seconds()?,
            capacitance_unit: header.capacitance_unit_farads()?,
            power_unit: header.leakage_power_unit_watts()?,
        })
    }

    /// Full swing time of a straight ramp whose measured slew equals the index value.
    pub fn ramp(&self, slew: f64) -> f64 {
        slew * self.slew_derate / (self.thresholds.slew_upper_rise - self.thresholds.slew_lower_rise)
    }
}

/// Starting value of every net of the switch circuit for ngspice. A driven net starts at its rail
/// and a fight at mid-supply. A net that nothing drives starts at the rail of the devices whose
/// channels reach it, because an off stack's inner node leaks toward the rail of its own kind (FAx1_R
/// at A=0 B=0 CI=1 puts them at 27 mV and 0.2 uV). Seeded at mid-supply instead, FAx1_R and
/// FAx1_L at A=B=CI=1 fail plain Newton and fall back to gmin stepping.
pub fn seeds(circuit: &SwitchCircuit, levels: &[Level], vdd: f64) -> Result<Vec<f64>> {
    if levels.len() != circuit.nets.len() {
        bail!("{}: {} levels for {} nets", circuit.cell, levels.len(), circuit.nets.len());
    }
    let mut kinds = vec![(false, false); circuit.nets.len()];
    for switch in &circuit.switches {
        for net in [switch.source, switch.drain] {
            let kind = kinds.get_mut(net).ok_or_else(|| anyhow!("{}: device {} names net {net}, which the circuit lacks", circuit.cell, switch.name))?;
            match switch.polarity {
                Polarity::N => kind.0 = true,
                Polarity::P => kind.1 = true,
            }
        }
    }
    Ok(levels
        .iter()
        .zip(&kinds)
        .map(|(level, kind)| match (level, kind) {
            (Level::Zero, _) => 0.0,
            (Level::One, _) => vdd,
            (Level::Z, (true, false)) => 0.0,
            (Level::Z, (false, true)) => vdd,
            _ => 0.5 * vdd,
        })
        .collect())
}

/// PULSE parameters of an input held at `level`, with no corner inside any run.
pub fn held(level: f64) -> String {
    format!("{level} {level} 0 1 1 1 4")
}

/// PULSE parameters of an input that rises over `ramp` from `lead`, stays high for `window` and
/// falls over `ramp`. The inputs are PULSE sources because `ngspice -b` on XNOR2xp5_R at 20 ps and
/// 11.52 fF with a 7.96 ps largest step stopped with "timestep too small" when the same corners
/// were a PWL, written out or set by `alter`, and ran through as a PULSE. Trap at a large step
/// stays touchy on such points, so a grid point that stops this way is run again at the reference
/// step (see `nldm::measure_toggle`).
pub fn toggled(vdd: f64, lead: f64, ramp: f64, window: f64) -> String {
    format!("0 {vdd} {lead:e} {ramp:e} {ramp:e} {window:e} 1")
}

/// How a transient deck sets its starting state.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Seeding {
    /// Cell-level nets and outputs start Newton's search for the operating point (`.nodeset`).
    Nodeset,
    /// Every net, nested ones too, is held while the operating point is found (`.ic`). A stored
    /// state needs it: with nodesets on every net, DFFHQNx1_R at CLK=1 D=0 holding a 1 fell back
    /// to gmin stepping and settled in the other state.
    Initial,
}

/// One cell's decks and names, shared by every run of the cell.
pub struct Fixture<'a> {
    pub source: &'a Cell,
    pub cell: String,
    pub corner: String,
    pub models: PathBuf,
    pub netlist: String,
    pub merged_name: String,
    pub merged_netlist: String,
    /// Node name of each merged net inside the merged subcircuit.
    pub merged_names: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Grid points and leakage states are looked up here first when set.
    pub cache: Option<&'a Cache>,
    /// Maximum time step rule and integration method of every transient.
    pub step: Step,
}

impl<'a> Fixture<'a> {
    pub fn new(source: &'a Cell, corner: &str, models: PathBuf) -> Result<Fixture<'a>> {
        let cell = source.target.cell.clone();
        let netlist = crate::spice::flatten::write_for_ngspice(&source.netlist, &cell)?;
        let merged_name = format!("{cell}_merged");
        let (merged_netlist, merged_names) = crate::spice::flatten::write_merged_subckt(&source.merged, &merged_name);
        Ok(Fixture {
            source,
            cell,
            corner: corner.to_string(),
            models,
            netlist,
            merged_name,
            merged_netlist,
            merged_names,
            inputs: source.circuit.inputs.iter().map(|(name, _)| name.clone()).collect(),
            outputs: source.circuit.outputs.iter().map(|(name, _)| name.clone()).collect(),
            cache: None,
            step: Step::Reference,
        })
    }

    /// Every input's level at the start of an arc's transient: the side vector, the arc's input low.
    pub fn start_levels(&self, arc: &Arc) -> Vec<(String, bool)> {
        self.inputs
            .iter()
            .map(|input| {
                let level = if *input == arc.input {
                    false
                } else {
                    arc.side.iter().find(|(name, _)| name == input).map(|(_, level)| *level).unwrap_or(false)
                };
                (input.clone(), level)
            })
            .collect()
    }

    pub fn start_vector(&self, arc: &Arc) -> u64 {
        self.start_levels(arc).iter().enumerate().fold(0, |vector, (k, (_, level))| vector | (*level as u64) << k)
    }

    pub fn vector_name(&self, vector: u64) -> String {
        if self.inputs.is_empty() {
            return "none".to_string();
        }
        self.inputs.iter().enumerate().map(|(k, input)| format!("{input}={}", vector >> k & 1)).collect::<Vec<_>>().join(",")
    }

    /// Instance nodes of the cell's ports; ground is node 0 in a transient and a 0 V source in a leakage deck.
    pub fn port_nodes(&self, ground_source: bool) -> Vec<String> {
        let kit_ports = &self.source.flat.ports;
        kit_ports
            .iter()
            .map(|port| {
                let lower = port.to_lowercase();
                if self.source.circuit.nets[self.source.circuit.ground].eq_ignore_ascii_case(port) {
                    if ground_source { "vss".to_string() } else { "0".to_string() }
                } else if self.source.circuit.nets[self.source.circuit.power].eq_ignore_ascii_case(port) {
                    "vdd".to_string()
                } else {
                    lower
                }
            })
            .collect()
    }

    /// The transient deck for arcs that start from `vector`, with every net's level as a nodeset.
    pub fn transient_deck(&self, conditions: &Conditions, vector: u64) -> Result<String> {
        let levels = crate::switch::eval::evaluate(&self.source.circuit, vector)?;
        let seeds = seeds(&self.source.circuit, &levels, conditions.vdd)?;
        self.seeded_deck(conditions, vector, &seeds, &self.vector_name(vector), &[], Seeding::Nodeset)
    }

    /// The transient deck with the inputs held at `vector` and the nets given their merged net's
    /// value of `seeds` as `seeding` says. `start` names the state in the title, and `extra_saves`
    /// are further vectors to keep.
    pub fn seeded_deck(&self, conditions: &Conditions, vector: u64, seeds: &[f64], start: &str, extra_saves: &[String], seeding: Seeding) -> Result<String> {
        self.deck(conditions, vector, seeds, start, extra_saves, seeding, false)
    }

    /// The seeded deck with PWL inputs, for runs whose inputs make more edges than a PULSE can.
    pub fn seeded_pwl_deck(&self, conditions: &Conditions, vector: u64, seeds: &[f64], start: &str, extra_saves: &[String], seeding: Seeding) -> Result<String> {
        self.deck(conditions, vector, seeds, start, extra_saves, seeding, true)
    }

    #[allow(clippy::too_many_arguments)]
    fn deck(&self, conditions: &Conditions, vector: u64, seeds: &[f64], start: &str, extra_saves: &[String], seeding: Seeding, pwl: bool) -> Result<String> {
        let discovery = self.source;
        if seeds.len() != discovery.circuit.nets.len() {
            bail!("{}: {} seeds for {} nets", self.cell, seeds.len(), discovery.circuit.nets.len());
        }
        let mut sources = Vec::new();
        for (k, input) in self.inputs.iter().enumerate() {
            let value = if vector >> k & 1 == 1 { conditions.vdd } else { 0.0 };
            if pwl {
                sources.push(format!("v_{0} {0} 0 pwl(0 {value})", input.to_lowercase()));
            } else {
                sources.push(format!("v_{0} {0} 0 pulse({1})", input.to_lowercase(), held(value)));
            }
        }
        let mut loads = Vec::new();
        let mut saves = vec![];
        for input in &self.inputs {
            saves.push(format!("v({0}) i(v_{0})", input.to_lowercase()));
        }
        for output in &self.outputs {
            loads.push(format!("cload_{0} {0} 0 1f", output.to_lowercase()));
            saves.push(format!("v({})", output.to_lowercase()));
        }
        saves.extend(extra_saves.iter().cloned());

        // seed every cell-level net and every output with its switch-level value
        let mut nodeset = Vec::new();
        let port_nets: Vec<usize> = discovery.flat.port_nets.clone();
        for (index, name) in discovery.flat.nets.iter().enumerate() {
            let value = seeds[discovery.merge_map[index]];
            if let Some(port) = port_nets.iter().position(|&net| net == index) {
                let port_name = &discovery.flat.ports[port];
                if self.outputs.iter().any(|output| output.eq_ignore_ascii_case(port_name)) {
                    nodeset.push(format!("v({})={value}", port_name.to_lowercase()));
                }
            } else if !name.contains('/') && name != "0" {
                nodeset.push(format!("v(x1.{name})={value}"));
            } else if seeding == Seeding::Initial && name != "0" {
                nodeset.push(format!("v(x1.{})={value}", name.replace('/', ".")));
            }
        }
        let (nodeset, initial) = match seeding {
            Seeding::Nodeset => (nodeset, Vec::new()),
            Seeding::Initial => (Vec::new(), nodeset),
        };

        deck::fill(
            deck::TRANSIENT,
            &[
                ("cell", self.cell.clone()),
                ("corner", self.corner.clone()),
                ("start", start.to_string()),
                ("models", self.models.display().to_string()),
                ("netlist", self.netlist.clone()),
                ("dc_iterations", DC_ITERATIONS.to_string()),
                ("step_iterations", STEP_ITERATIONS.to_string()),
                ("method", self.step.method().deck_name().to_string()),
                ("temperature", conditions.temperature.to_string()),
                ("vdd", conditions.vdd.to_string()),
                ("sources", sources.join("\n")),
                ("ports", self.port_nodes(false).join(" ")),
                ("loads", loads.join("\n")),
                ("nodeset", if nodeset.is_empty() { String::new() } else { format!(".nodeset {}", nodeset.join(" ")) }),
                ("initial", if initial.is_empty() { String::new() } else { format!(".ic {}", initial.join(" ")) }),
                ("save", format!(".save {}", saves.join(" "))),
            ],
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn seeds_follow_level_and_the_kind_of_channel() {
        use crate::switch::Switch;
        // nets: 0 VSS, 1 VDD, 2 inside an nmos stack, 3 inside a pmos stack, 4 between both kinds, 5 output
        let switch = |name: &str, polarity, source, drain| Switch { name: name.into(), polarity, gate: 6, source, drain };
        let circuit = SwitchCircuit {
            cell: "STACKx1".into(),
            nets: ["VSS", "VDD", "n1", "p1", "np", "Y", "A"].map(String::from).to_vec(),
            power: 1,
            ground: 0,
            inputs: vec![("A".into(), 6)],
            outputs: vec![("Y".into(), 5)],
            switches: vec![switch("MN1", Polarity::N, 0, 2), switch("MN2", Polarity::N, 2, 5), switch("MP1", Polarity::P, 1, 3), switch("MP2", Polarity::P, 3, 4), switch("MN3", Polarity::N, 4, 0)],
        };
        let levels = [Level::Zero, Level::One, Level::Z, Level::Z, Level::Z, Level::X, Level::One];
        assert_eq!(seeds(&circuit, &levels, 0.7).unwrap(), [0.0, 0.7, 0.0, 0.7, 0.35, 0.35, 0.7]);
        assert!(seeds(&circuit, &levels[..5], 0.7).is_err(), "a level a net");
        let mut stray = circuit.clone();
        stray.switches[0].drain = 9;
        assert!(seeds(&stray, &levels, 0.7).is_err());
    }

    #[test]
    fn ramp_spans_the_slew_thresholds() {
        let conditions = Conditions {
            vdd: 0.7,
            temperature: 25.0,
            thresholds: Thresholds {
                input_rise: 0.5,
                input_fall: 0.5,
                output_rise: 0.5,
                output_fall: 0.5,
                slew_lower_rise: 0.1,
                slew_upper_rise: 0.9,
                slew_lower_fall: 0.1,
                slew_upper_fall: 0.9,
            },
            slew_derate: 1.0,
            time_unit: 1e-12,
            capacitance_unit: 1e-15,
            power_unit: 1e-12,
        };
        assert!((conditions.ramp(8e-12) - 10e-12).abs() < 1e-24);
    }
}
