// Characterisation

pub mod confirm;
mod fixture;
pub mod leakage;
pub mod nldm;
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

pub use fixture::{seed, Conditions, Fixture};
pub use timing::{slowest, timing_group};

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

/// Characterises one cell at one corner into a Liberty cell model. With a cache, every grid point and
/// leakage state found there is served without a run, and every new one is stored.
pub fn characterise(kit: &Kit, cell: &str, corner: &str, shipped: &ShippedLibrary, cache: Option<&Cache>, progress: &mut dyn FnMut(&str)) -> Result<CellModel> {
    let discovery = discover(kit, cell, None)?;
    let corner_target = kit.corner(corner, &discovery.target.flavour)?;
    let conditions = Conditions::from_header(&shipped.header)?;
    let grid = shipped.cell(cell).ok_or_else(|| anyhow!("{cell} is not in the shipped Liberty of corner {corner}; its grid is unknown"))?;
    let slews: Vec<f64> = grid.index_1.iter().map(|value| value * conditions.time_unit).collect();
    let loads: Vec<f64> = grid.index_2.iter().map(|value| value * conditions.capacitance_unit).collect();
    let mut fixture = Fixture::new(&discovery, &corner_target.name, corner_target.models.clone())?;
    fixture.cache = cache;
    let mut session = Session::start(kit)?;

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
