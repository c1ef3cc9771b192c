// Characterisation

pub mod confirm;
mod fixture;
pub mod job;
pub mod leakage;
pub mod nldm;
pub mod step;
mod timing;

use crate::arcs::{self, Arc};
use crate::discover::discover;
use crate::kit::Kit;
use crate::liberty::header::ShippedLibrary;
use crate::liberty::{CellModel, InputPin, LeakageState, OutputPin};
use crate::sim::cache::Cache;
use crate::sim::session::Session;
use anyhow::{anyhow, bail, Context, Result};
use nldm::ArcSweep;
use std::collections::BTreeMap;
use std::sync::atomic::{AtomicUsize, Ordering};

pub use fixture::{seeds, toggled as toggled_pulse, Conditions, Fixture};
pub use timing::{slowest, timing_group};

static TRANSIENTS: AtomicUsize = AtomicUsize::new(0);
static TIME_POINTS: AtomicUsize = AtomicUsize::new(0);

/// Counts one finished transient and its accepted time points.
pub fn count_transient(points: usize) {
    TRANSIENTS.fetch_add(1, Ordering::Relaxed);
    TIME_POINTS.fetch_add(points, Ordering::Relaxed);
}

static RERUNS: AtomicUsize = AtomicUsize::new(0);

/// Counts one grid point run again at the reference step.
pub fn count_rerun() {
    RERUNS.fetch_add(1, Ordering::Relaxed);
}

/// Transients, time points and reruns at the reference step counted so far in this process.
pub fn take_stats() -> (usize, usize, usize) {
    (TRANSIENTS.load(Ordering::Relaxed), TIME_POINTS.load(Ordering::Relaxed), RERUNS.load(Ordering::Relaxed))
}

/// Newton iterations allowed for an operating point and for one time point.
pub const DC_ITERATIONS: usize = 100;
pub const STEP_ITERATIONS: usize = 20;

/// Characterises one cell at one corner into a Liberty cell model, in a session that may serve
/// other corners before and after. With a cache, every grid point and
/// leakage state found there is served without a run, and every new one is stored.
#[allow(clippy::too_many_arguments)]
pub fn characterise(kit: &Kit, cell: &str, corner: &str, shipped: &ShippedLibrary, cache: Option<&Cache>, step: nldm::Step, session: &mut Session, progress: &mut dyn FnMut(&str)) -> Result<CellModel> {
    let discovery = discover(kit, cell, None)?;
    let corner_target = kit.corner(corner, &discovery.target.flavour)?;
    let conditions = Conditions::from_header(&shipped.header)?;
    let grid = shipped.cell(cell).ok_or_else(|| anyhow!("{cell} is not in the shipped Liberty of corner {corner}; its grid is unknown"))?;
    let slews: Vec<f64> = grid.index_1.iter().map(|value| value * conditions.time_unit).collect();
    let loads: Vec<f64> = grid.index_2.iter().map(|value| value * conditions.capacitance_unit).collect();
    let mut fixture = Fixture::new(&discovery, &corner_target.name, corner_target.models.clone())?;
    fixture.cache = cache;
    fixture.step = step;

    // sweep every conditional arc, one circuit per starting state
    let mut groups: BTreeMap<u64, Vec<&Arc>> = BTreeMap::new();
    for arc in &discovery.arcs {
        groups.entry(fixture.start_vector(arc)).or_default().push(arc);
    }
    let mut sweeps = Vec::new();
    for (vector, arcs) in &groups {
        let deck_text = fixture.transient_deck(&conditions, *vector)?;
        session.load(&deck_text).with_context(|| format!("{cell} transient deck, start {}", fixture.vector_name(*vector)))?;
        // one transient a toggle measures every output it switches
        let mut toggles: Vec<Vec<&Arc>> = Vec::new();
        for arc in arcs {
            match toggles.iter_mut().find(|toggle| toggle[0].input == arc.input) {
                Some(toggle) => toggle.push(arc),
                None => toggles.push(vec![arc]),
            }
        }
        for toggle in &toggles {
            let outputs: Vec<&str> = toggle.iter().map(|arc| arc.output.as_str()).collect();
            progress(&format!("{cell}: {} -> {} when {}", toggle[0].input, outputs.join(" "), fixture.vector_name(*vector)));
            sweeps.extend(nldm::sweep(session, &fixture, &conditions, toggle, &slews, &loads)?);
        }
        session.unload()?;
    }

    // leakage of every input state
    let mut leakage = Vec::new();
    let states = 1u64 << fixture.inputs.len();
    for vector in 0..states {
        let state = leakage::measure_state(session, &fixture, kit, &conditions, vector)?;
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
        inputs.push(pin_capacitance(&sweeps, input, &conditions).with_context(|| cell.to_string())?);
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

/// Rise and fall capacitance of `input`, in the library's unit, from the charge its source delivers
/// at the first grid point of each of its arcs, averaged over the side states.
pub fn pin_capacitance(sweeps: &[ArcSweep], input: &str, conditions: &Conditions) -> Result<InputPin> {
    // take each side state once, because a toggle that switches two outputs gives two sweeps of one run
    let mut firsts: Vec<(&Vec<(String, bool)>, &nldm::PointResult)> = Vec::new();
    for sweep in sweeps.iter().filter(|sweep| sweep.arc.input == input) {
        let first = sweep.points.first().and_then(|row| row.first()).ok_or_else(|| anyhow!("input {input}: a sweep with no grid point"))?;
        if !firsts.iter().any(|(side, _)| **side == sweep.arc.side) {
            firsts.push((&sweep.arc.side, first));
        }
    }
    if firsts.is_empty() {
        bail!("input {input} drives no arc, so its capacitance has no transient to come from");
    }
    let count = firsts.len() as f64;
    let rise = firsts.iter().map(|(_, point)| point.charge_rise).sum::<f64>() / count / conditions.vdd;
    let fall = -firsts.iter().map(|(_, point)| point.charge_fall).sum::<f64>() / count / conditions.vdd;
    if !(rise > 0.0 && fall > 0.0 && rise.is_finite() && fall.is_finite()) {
        bail!("input {input} took no charge ({rise:e} F rising, {fall:e} F falling)");
    }
    Ok(InputPin { name: input.to_string(), rise_capacitance: rise / conditions.capacitance_unit, fall_capacitance: fall / conditions.capacitance_unit })
}
