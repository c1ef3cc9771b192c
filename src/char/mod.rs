// Characterisation

pub mod leakage;
pub mod nldm;

use crate::arcs::{self, Arc};
use crate::discover::{discover, Discovery};
use crate::kit::Kit;
use crate::liberty::header::{Header, ShippedLibrary};
use crate::liberty::{CellModel, InputPin, LeakageState, OutputPin, Table, Timing, TimingSense};
use crate::sim::deck;
use crate::sim::measure::{Edge, Thresholds};
use crate::sim::session::Session;
use crate::switch::Level;
use anyhow::{anyhow, bail, Context, Result};
use nldm::ArcSweep;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};

static TRANSIENTS: AtomicUsize = AtomicUsize::new(0);
static TIME_POINTS: AtomicUsize = AtomicUsize::new(0);

/// Counts one finished transient and its accepted time points.
pub fn count_transient(points: usize) {
    TRANSIENTS.fetch_add(1, Ordering::Relaxed);
    TIME_POINTS.fetch_add(points, Ordering::Relaxed);
}

/// Transients and time points counted so far in this process, for the budget report.
pub fn take_stats() -> (usize, usize) {
    (TRANSIENTS.load(Ordering::Relaxed), TIME_POINTS.load(Ordering::Relaxed))
}

/// Newton iterations allowed for an operating point and for one time point.
pub const DC_ITERATIONS: usize = 100;
pub const STEP_ITERATIONS: usize = 20;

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

/// Starting value of a net for ngspice. A net that nothing drives (between two off devices) or that
/// two drivers fight over starts at mid-supply, because leakage sets it and either rail is as far off.
pub fn seed(level: Level, vdd: f64) -> f64 {
    match level {
        Level::Zero => 0.0,
        Level::One => vdd,
        Level::X | Level::Z => 0.5 * vdd,
    }
}

/// One cell's decks and names, shared by every run of the cell.
pub struct Fixture<'a> {
    pub discovery: &'a Discovery,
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
}

impl<'a> Fixture<'a> {
    pub fn new(discovery: &'a Discovery, corner: &str, models: PathBuf) -> Result<Fixture<'a>> {
        let cell = discovery.target.cell.clone();
        let netlist = crate::spice::flatten::write_for_ngspice(&discovery.netlist, &cell)?;
        let merged_name = format!("{cell}_merged");
        let (merged_netlist, merged_names) = crate::spice::flatten::write_merged_subckt(&discovery.merged, &merged_name);
        Ok(Fixture {
            discovery,
            cell,
            corner: corner.to_string(),
            models,
            netlist,
            merged_name,
            merged_netlist,
            merged_names,
            inputs: discovery.circuit.inputs.iter().map(|(name, _)| name.clone()).collect(),
            outputs: discovery.circuit.outputs.iter().map(|(name, _)| name.clone()).collect(),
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
        let kit_ports = &self.discovery.flat.ports;
        kit_ports
            .iter()
            .map(|port| {
                let lower = port.to_lowercase();
                if self.discovery.circuit.nets[self.discovery.circuit.ground].eq_ignore_ascii_case(port) {
                    if ground_source { "vss".to_string() } else { "0".to_string() }
                } else if self.discovery.circuit.nets[self.discovery.circuit.power].eq_ignore_ascii_case(port) {
                    "vdd".to_string()
                } else {
                    lower
                }
            })
            .collect()
    }

    /// The transient deck for arcs that start from `vector`, with every net's level as a nodeset.
    pub fn transient_deck(&self, conditions: &Conditions, vector: u64) -> Result<String> {
        let discovery = self.discovery;
        let levels = crate::switch::eval::evaluate(&discovery.circuit, vector)?;
        let mut sources = Vec::new();
        for (k, input) in self.inputs.iter().enumerate() {
            let value = if vector >> k & 1 == 1 { conditions.vdd } else { 0.0 };
            sources.push(format!("v_{0} {0} 0 pwl(0 {value} 1 {value})", input.to_lowercase()));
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

        // seed every cell-level net and every output with its switch-level value
        let mut nodeset = Vec::new();
        let port_nets: Vec<usize> = discovery.flat.port_nets.clone();
        for (index, name) in discovery.flat.nets.iter().enumerate() {
            let value = seed(levels[discovery.merge_map[index]], conditions.vdd);
            if let Some(port) = port_nets.iter().position(|&net| net == index) {
                let port_name = &discovery.flat.ports[port];
                if self.outputs.iter().any(|output| output.eq_ignore_ascii_case(port_name)) {
                    nodeset.push(format!("v({})={value}", port_name.to_lowercase()));
                }
            } else if !name.contains('/') && name != "0" {
                nodeset.push(format!("v(x1.{name})={value}"));
            }
        }

        deck::fill(
            deck::TRANSIENT,
            &[
                ("cell", self.cell.clone()),
                ("corner", self.corner.clone()),
                ("start", self.vector_name(vector)),
                ("models", self.models.display().to_string()),
                ("netlist", self.netlist.clone()),
                ("dc_iterations", DC_ITERATIONS.to_string()),
                ("step_iterations", STEP_ITERATIONS.to_string()),
                ("temperature", conditions.temperature.to_string()),
                ("vdd", conditions.vdd.to_string()),
                ("sources", sources.join("\n")),
                ("ports", self.port_nodes(false).join(" ")),
                ("loads", loads.join("\n")),
                ("nodeset", if nodeset.is_empty() { String::new() } else { format!(".nodeset {}", nodeset.join(" ")) }),
                ("save", format!(".save {}", saves.join(" "))),
            ],
        )
    }
}

/// The edge with the largest delay, carrying its own transition; the first one wins a tie.
pub fn slowest(candidates: &[Edge]) -> Option<Edge> {
    candidates.iter().copied().fold(None, |best: Option<Edge>, candidate| match best {
        Some(best) if best.delay >= candidate.delay => Some(best),
        _ => Some(candidate),
    })
}

/// Output rise and output fall of one point of an arc, whichever input edge caused each.
fn output_edges(sweep: &ArcSweep, i: usize, j: usize) -> (Edge, Edge) {
    let point = &sweep.points[i][j];
    if sweep.arc.sense == TimingSense::PositiveUnate {
        (point.input_rise, point.input_fall)
    } else {
        (point.input_fall, point.input_rise)
    }
}

fn table(index_1: &[f64], index_2: &[f64], values: Vec<Vec<f64>>) -> Table {
    Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
}

/// One timing group from the given arcs: per point and output edge, the slowest of them with its own
/// transition. A conditional arc passes itself alone; a default arc passes every state of its pin pair.
pub fn timing_group(related_pin: &str, sense: TimingSense, when: Option<String>, sweeps: &[&ArcSweep], index_1: &[f64], index_2: &[f64], unit: f64) -> Result<Timing> {
    if sweeps.is_empty() {
        bail!("the timing group of {related_pin} has no measured arc");
    }
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    for i in 0..index_1.len() {
        let mut rise_row = Vec::new();
        let mut fall_row = Vec::new();
        for j in 0..index_2.len() {
            let pairs: Vec<(Edge, Edge)> = sweeps.iter().map(|sweep| output_edges(sweep, i, j)).collect();
            let rises: Vec<Edge> = pairs.iter().map(|pair| pair.0).collect();
            let falls: Vec<Edge> = pairs.iter().map(|pair| pair.1).collect();
            rise_row.push(slowest(&rises).expect("sweeps are not empty"));
            fall_row.push(slowest(&falls).expect("sweeps are not empty"));
        }
        rise.push(rise_row);
        fall.push(fall_row);
    }
    let values = |edges: &Vec<Vec<Edge>>, pick: fn(&Edge) -> f64| -> Vec<Vec<f64>> { edges.iter().map(|row| row.iter().map(|edge| pick(edge) / unit).collect()).collect() };
    Ok(Timing {
        related_pin: related_pin.to_string(),
        sense,
        when,
        cell_rise: table(index_1, index_2, values(&rise, |edge| edge.delay)),
        rise_transition: table(index_1, index_2, values(&rise, |edge| edge.transition)),
        cell_fall: table(index_1, index_2, values(&fall, |edge| edge.delay)),
        fall_transition: table(index_1, index_2, values(&fall, |edge| edge.transition)),
    })
}

/// Characterises one cell at one corner into a Liberty cell model.
pub fn characterise(kit: &Kit, cell: &str, corner: &str, shipped: &ShippedLibrary, progress: &mut dyn FnMut(&str)) -> Result<CellModel> {
    let discovery = discover(kit, cell, None)?;
    let corner_target = kit.corner(corner, &discovery.target.flavour)?;
    let conditions = Conditions::from_header(&shipped.header)?;
    let grid = shipped.cell(cell).ok_or_else(|| anyhow!("{cell} is not in the shipped Liberty of corner {corner}; its grid is unknown"))?;
    let slews: Vec<f64> = grid.index_1.iter().map(|value| value * conditions.time_unit).collect();
    let loads: Vec<f64> = grid.index_2.iter().map(|value| value * conditions.capacitance_unit).collect();
    let fixture = Fixture::new(&discovery, &corner_target.name, corner_target.models.clone())?;
    let mut session = Session::start(&kit.osdi()?)?;

    // sweep every conditional arc, one circuit per starting state
    let mut groups: BTreeMap<u64, Vec<&Arc>> = BTreeMap::new();
    for arc in &discovery.arcs {
        groups.entry(fixture.start_vector(arc)).or_default().push(arc);
    }
    let mut sweeps = Vec::new();
    for (vector, arcs) in &groups {
        let deck_text = fixture.transient_deck(&conditions, *vector)?;
        session.load(&deck_text).with_context(|| format!("{cell} transient deck, start {}", fixture.vector_name(*vector)))?;
        for arc in arcs {
            progress(&format!("{cell}: {} -> {} when {}", arc.input, arc.output, fixture.vector_name(*vector)));
            sweeps.push(nldm::sweep(&mut session, &fixture, &conditions, arc, &slews, &loads)?);
        }
        session.unload()?;
    }

    // leakage of every input state
    let mut leakage = Vec::new();
    let states = 1u64 << fixture.inputs.len();
    for vector in 0..states {
        let state = leakage::measure_state(&mut session, &fixture, &conditions, vector)?;
        let when = if fixture.inputs.is_empty() {
            String::new()
        } else {
            let assignment: Vec<(String, bool)> = fixture.inputs.iter().enumerate().map(|(k, input)| (input.clone(), vector >> k & 1 == 1)).collect();
            arcs::when(&assignment)?
        };
        leakage.push(LeakageState { when, value: state.power / conditions.power_unit });
    }
    progress(&format!("{cell}: {} leakage states", leakage.len()));

    // pin capacitance from the charge at the first grid point, averaged over the side states
    let mut inputs = Vec::new();
    for input in &fixture.inputs {
        let own: Vec<&ArcSweep> = sweeps.iter().filter(|sweep| sweep.arc.input == *input).collect();
        if own.is_empty() {
            bail!("{cell}: input {input} drives no arc, so its capacitance has no transient to come from");
        }
        let count = own.len() as f64;
        let rise = own.iter().map(|sweep| sweep.points[0][0].charge_rise).sum::<f64>() / count / conditions.vdd;
        let fall = -own.iter().map(|sweep| sweep.points[0][0].charge_fall).sum::<f64>() / count / conditions.vdd;
        if rise <= 0.0 || fall <= 0.0 {
            bail!("{cell}: input {input} took no charge ({rise:e} F rising, {fall:e} F falling)");
        }
        inputs.push(InputPin { name: input.clone(), rise_capacitance: rise / conditions.capacitance_unit, fall_capacitance: fall / conditions.capacitance_unit });
    }

    // timing groups: conditional arcs, then the default arc of each pin pair
    let mut outputs = Vec::new();
    for output in &fixture.outputs {
        let expression = crate::switch::function::function_expr(&discovery.table, output)?
            .ok_or_else(|| anyhow!("{cell}: output {output} has X or Z rows; no function can be written"))?;
        let mut timing = Vec::new();
        // an arc with no side input is its own default arc, written once below
        for sweep in sweeps.iter().filter(|sweep| sweep.arc.output == *output && !sweep.arc.side.is_empty()) {
            let when = Some(arcs::when(&sweep.arc.side)?);
            timing.push(timing_group(&sweep.arc.input, sweep.arc.sense, when, &[sweep], &grid.index_1, &grid.index_2, conditions.time_unit)?);
        }
        for default in discovery.defaults.iter().filter(|default| default.output == *output) {
            let own: Vec<&ArcSweep> = sweeps.iter().filter(|sweep| sweep.arc.output == *output && sweep.arc.input == default.input).collect();
            timing.push(timing_group(&default.input, default.sense, None, &own, &grid.index_1, &grid.index_2, conditions.time_unit)?);
        }
        outputs.push(OutputPin {
            name: output.clone(),
            function: expression.to_string(),
            max_capacitance: if timing.is_empty() { None } else { Some(*grid.index_2.last().ok_or_else(|| anyhow!("{cell}: empty load index"))?) },
            timing,
        });
    }

    let (width, height) = crate::lef::macro_size(&discovery.target.lef, cell)?;
    Ok(CellModel { name: cell.to_string(), area: width * height, inputs, outputs, leakage })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::Arc;
    use nldm::PointResult;

    fn edge(delay: f64, transition: f64) -> Edge {
        Edge { delay, transition, output_time: 0.0 }
    }

    fn sweep(side: bool, rise: (f64, f64), fall: (f64, f64)) -> ArcSweep {
        let point = PointResult {
            input_rise: edge(rise.0, rise.1),
            input_fall: edge(fall.0, fall.1),
            charge_rise: 0.0,
            charge_fall: 0.0,
            window: 0.0,
            points: 0,
        };
        ArcSweep {
            arc: Arc { input: "A".into(), output: "Y".into(), side: vec![("B".into(), side)], sense: TimingSense::PositiveUnate },
            points: vec![vec![point]],
        }
    }

    #[test]
    fn slowest_keeps_its_own_transition() {
        let fast = edge(11.0, 16.0);
        let slow = edge(16.1, 9.2);
        assert_eq!(slowest(&[fast, slow]), Some(slow));
        assert_eq!(slowest(&[slow, fast]), Some(slow));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn default_arc_pairs_delay_and_slew_of_one_state() {
        // the slower state has the smaller slew, as XNOR2xp5_R A->Y does
        let slow = sweep(true, (16.1, 9.2), (12.0, 10.0));
        let fast = sweep(false, (11.0, 16.0), (14.0, 8.0));
        for order in [vec![&slow, &fast], vec![&fast, &slow]] {
            let group = timing_group("A", TimingSense::PositiveUnate, None, &order, &[5.0], &[0.36], 1.0).unwrap();
            assert_eq!(group.cell_rise.values, vec![vec![16.1]]);
            assert_eq!(group.rise_transition.values, vec![vec![9.2]]);
            assert_eq!(group.cell_fall.values, vec![vec![14.0]]);
            assert_eq!(group.fall_transition.values, vec![vec![8.0]]);
        }
    }

    #[test]
    fn negative_unate_swaps_edges() {
        let mut arc = sweep(true, (3.0, 1.0), (5.0, 2.0));
        arc.arc.sense = TimingSense::NegativeUnate;
        let group = timing_group("A", TimingSense::NegativeUnate, None, &[&arc], &[5.0], &[0.36], 1.0).unwrap();
        assert_eq!(group.cell_rise.values, vec![vec![5.0]], "input fall makes the output rise");
        assert_eq!(group.cell_fall.values, vec![vec![3.0]]);
    }

    #[test]
    fn empty_group_fails() {
        assert!(timing_group("A", TimingSense::PositiveUnate, None, &[], &[5.0], &[0.36], 1.0).is_err());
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
