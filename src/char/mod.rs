// Characterisation

pub mod confirm;
mod fixture;
pub mod job;
pub mod leakage;
pub mod nldm;
pub mod other_loads;
pub mod parts;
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

pub use fixture::{held as held_pulse, seeds, toggled as toggled_pulse, Conditions, Fixture, Seeding};
pub use timing::{slowest, timing_group};

/// Digest of the code and decks that decide a library's numbers, in hexadecimal: the measuring code
/// of every grid point's cache key, the decks, the leakage and capacitance code, the probe that
/// withholds a cell, the Liberty writer and libngspice's own bytes. Part reports of a sweep join only under one digest.
pub fn characteriser_hash() -> Result<String> {
    use sha2::{Digest, Sha256};
    let sources = [
        include_str!("mod.rs"),
        include_str!("leakage.rs"),
        include_str!("timing.rs"),
        include_str!("other_loads.rs"),
        include_str!("../sim/deck.rs"),
        include_str!("../sim/ffi.rs"),
        include_str!("../liberty/write.rs"),
        crate::sim::deck::TRANSIENT,
        crate::sim::deck::LEAKAGE,
    ];
    let mut hasher = Sha256::new();
    for text in nldm::MEASURING_CODE.iter().chain(&sources) {
        hasher.update((text.len() as u64).to_le_bytes());
        hasher.update(text.as_bytes());
    }
    hasher.update(crate::sim::cache::libngspice_digest()?.as_bytes());
    Ok(hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect())
}

static TRANSIENTS: AtomicUsize = AtomicUsize::new(0);
static TIME_POINTS: AtomicUsize = AtomicUsize::new(0);

/// Counts one finished transient and its accepted time points.
pub fn count_transient(points: usize) {
    TRANSIENTS.fetch_add(1, Ordering::Relaxed);
    TIME_POINTS.fetch_add(points, Ordering::Relaxed);
}

static HELD_RERUNS: AtomicUsize = AtomicUsize::new(0);
static RERUNS: AtomicUsize = AtomicUsize::new(0);

/// Counts one grid point run again with its step held through the input edges.
pub fn count_held_rerun() {
    HELD_RERUNS.fetch_add(1, Ordering::Relaxed);
}

/// Counts one grid point run again at the reference step.
pub fn count_rerun() {
    RERUNS.fetch_add(1, Ordering::Relaxed);
}

/// Transients, their time points, and grid points run again, counted in this process.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct RunCounts {
    pub transients: usize,
    pub time_points: usize,
    pub held_reruns: usize,
    pub reruns: usize,
}

impl RunCounts {
    /// The counts so far.
    pub fn now() -> RunCounts {
        RunCounts {
            transients: TRANSIENTS.load(Ordering::Relaxed),
            time_points: TIME_POINTS.load(Ordering::Relaxed),
            held_reruns: HELD_RERUNS.load(Ordering::Relaxed),
            reruns: RERUNS.load(Ordering::Relaxed),
        }
    }

    /// The counts since `before`.
    pub fn since(self, before: RunCounts) -> RunCounts {
        RunCounts {
            transients: self.transients - before.transients,
            time_points: self.time_points - before.time_points,
            held_reruns: self.held_reruns - before.held_reruns,
            reruns: self.reruns - before.reruns,
        }
    }
}

/// Newton iterations allowed for an operating point and for one time point.
pub const DC_ITERATIONS: usize = 100;
pub const STEP_ITERATIONS: usize = 20;

/// One transient a toggle: one input under one side vector, measuring every output it switches.
pub struct Toggle<'a> {
    pub vector: u64,
    pub arcs: Vec<&'a Arc>,
}

/// The cell's toggles in their fixed order: by starting state, and within one state by input in
/// the order of the arcs. Split jobs take consecutive runs of this list.
pub fn toggles<'a>(fixture: &Fixture, arcs: &'a [Arc]) -> Vec<Toggle<'a>> {
    let mut groups: BTreeMap<u64, Vec<&Arc>> = BTreeMap::new();
    for arc in arcs {
        groups.entry(fixture.start_vector(arc)).or_default().push(arc);
    }
    let mut toggles: Vec<Toggle> = Vec::new();
    for (vector, arcs) in groups {
        let first = toggles.len();
        for arc in arcs {
            match toggles[first..].iter_mut().find(|toggle| toggle.arcs[0].input == arc.input) {
                Some(toggle) => toggle.arcs.push(arc),
                None => toggles.push(Toggle { vector, arcs: vec![arc] }),
            }
        }
    }
    toggles
}

/// Toggles of a cell's arcs: one for each input and side vector, whatever the outputs.
pub fn toggle_count(arcs: &[Arc]) -> usize {
    let mut seen = std::collections::BTreeSet::new();
    arcs.iter().filter(|arc| seen.insert((&arc.input, &arc.side))).count()
}

/// What every job of one cell at one corner starts from: discovery, conditions, grid and fixture inputs.
struct Setup {
    discovery: crate::discover::Discovery,
    conditions: Conditions,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    slews: Vec<f64>,
    loads: Vec<f64>,
    models: std::path::PathBuf,
    corner: String,
}

impl Setup {
    fn new(kit: &Kit, cell: &str, corner: &str, shipped: &ShippedLibrary) -> Result<Setup> {
        let discovery = discover(kit, cell, None)?;
        let corner_target = kit.corner(corner, &discovery.target.flavour)?;
        let conditions = Conditions::from_header(&shipped.header)?;
        let grid = shipped.cell(cell).ok_or_else(|| anyhow!("{cell} is not in the shipped Liberty of corner {corner}; its grid is unknown"))?;
        let slews = grid.index_1.iter().map(|value| value * conditions.time_unit).collect();
        let loads = grid.index_2.iter().map(|value| value * conditions.capacitance_unit).collect();
        Ok(Setup { conditions, index_1: grid.index_1.clone(), index_2: grid.index_2.clone(), slews, loads, models: corner_target.models.clone(), corner: corner_target.name.clone(), discovery })
    }

    fn fixture<'a>(&'a self, cache: Option<&'a Cache>, step: step::Step) -> Result<Fixture<'a>> {
        let mut fixture = Fixture::new(&self.discovery, &self.corner, self.models.clone())?;
        fixture.cache = cache;
        fixture.step = step;
        Ok(fixture)
    }
}

/// Sweeps each toggle over the grid, loading one circuit for each run of toggles that share a starting state.
fn sweep_toggles(session: &mut Session, fixture: &Fixture, setup: &Setup, toggles: &[Toggle], progress: &mut dyn FnMut(&str)) -> Result<Vec<ArcSweep>> {
    let cell = &fixture.cell;
    let mut sweeps = Vec::new();
    let mut start = 0;
    while start < toggles.len() {
        let vector = toggles[start].vector;
        let end = start + toggles[start..].iter().take_while(|toggle| toggle.vector == vector).count();
        let deck_text = fixture.transient_deck(&setup.conditions, vector)?;
        session.load(&deck_text).with_context(|| format!("{cell} transient deck, start {}", fixture.vector_name(vector)))?;
        for toggle in &toggles[start..end] {
            let outputs: Vec<&str> = toggle.arcs.iter().map(|arc| arc.output.as_str()).collect();
            progress(&format!("{cell}: {} -> {} when {}", toggle.arcs[0].input, outputs.join(" "), fixture.vector_name(vector)));
            sweeps.extend(nldm::sweep(session, fixture, &setup.conditions, &toggle.arcs, &setup.slews, &setup.loads)?);
        }
        session.unload()?;
        start = end;
    }
    Ok(sweeps)
}

/// Measures part `part` of `parts` of a cell's toggles at one corner, for the cache, and writes no
/// model. The parts of a cell split its toggle list into consecutive runs of nearly equal length.
#[allow(clippy::too_many_arguments)]
pub fn measure_part(kit: &Kit, cell: &str, corner: &str, shipped: &ShippedLibrary, cache: &Cache, step: step::Step, part: (usize, usize), session: &mut Session, progress: &mut dyn FnMut(&str)) -> Result<usize> {
    let setup = Setup::new(kit, cell, corner, shipped)?;
    let fixture = setup.fixture(Some(cache), step)?;
    let toggles = toggles(&fixture, &setup.discovery.arcs);
    let range = part_range(toggles.len(), part)?;
    let count = range.len();
    sweep_toggles(session, &fixture, &setup, &toggles[range], progress)?;
    Ok(count)
}

/// Toggles of part `k` of `n` (counted from 1) among `toggles`: consecutive, and within one of each other in length.
pub fn part_range(toggles: usize, (k, n): (usize, usize)) -> Result<std::ops::Range<usize>> {
    if n == 0 || k == 0 || k > n {
        bail!("part {k} of {n} does not exist");
    }
    if n > toggles.max(1) {
        bail!("{toggles} toggles cannot make {n} parts of whole toggles");
    }
    Ok(toggles * (k - 1) / n..toggles * k / n)
}

/// A cell's model at one corner, and why it may not be written to the library, if it may not.
pub struct Characterised {
    pub model: CellModel,
    pub withheld: Option<String>,
}

/// Characterises one cell at one corner into a Liberty cell model, in a session that may serve
/// other corners before and after. With a cache, every grid point and
/// leakage state found there is served without a run, and every new one is stored.
#[allow(clippy::too_many_arguments)]
pub fn characterise(kit: &Kit, cell: &str, corner: &str, shipped: &ShippedLibrary, cache: Option<&Cache>, step: step::Step, session: &mut Session, progress: &mut dyn FnMut(&str)) -> Result<Characterised> {
    let setup = Setup::new(kit, cell, corner, shipped)?;
    let discovery = &setup.discovery;
    let conditions = &setup.conditions;
    let fixture = setup.fixture(cache, step)?;

    // sweep every conditional arc, one circuit per starting state
    let toggles = toggles(&fixture, &discovery.arcs);
    let sweeps = sweep_toggles(session, &fixture, &setup, &toggles, progress)?;

    // leakage of every input state
    let mut leakage = Vec::new();
    let states = 1u64 << fixture.inputs.len();
    for vector in 0..states {
        let state = leakage::measure_state(session, &fixture, kit, conditions, vector)?;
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
        inputs.push(pin_capacitance(&sweeps, input, conditions).with_context(|| cell.to_string())?);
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
            timing.push(timing_group(&sweep.arc.input, sweep.arc.sense, when, &[sweep], &setup.index_1, &setup.index_2, conditions.time_unit)?);
        }
        for default in discovery.defaults.iter().filter(|default| default.output == *output) {
            let own: Vec<&ArcSweep> = sweeps.iter().filter(|sweep| sweep.arc.output == *output && sweep.arc.input == default.input).collect();
            timing.push(timing_group(&default.input, default.sense, None, &own, &setup.index_1, &setup.index_2, conditions.time_unit)?);
        }
        outputs.push(OutputPin {
            name: output.clone(),
            function: expression.to_string(),
            state_function: false,
            max_capacitance: if timing.is_empty() { None } else { Some(*setup.index_2.last().ok_or_else(|| anyhow!("{cell}: empty load index"))?) },
            timing,
        });
    }

    // Run the grid's ends again with the other outputs on other loads, because a table holds only
    // the swept load on every output at once; a cell whose output follows another's load is withheld.
    let probes = other_loads::measure(session, &fixture, conditions, &sweeps, &setup.slews, &setup.loads, progress)?;
    let withheld = match other_loads::judge(&probes) {
        Ok(Some(worst)) => {
            progress(&format!("{cell}: {} points with other loads on the other outputs, the worst at {:.2} of the bound: {}", probes.len(), worst.ratio, worst.describe()));
            None
        }
        Ok(None) => None,
        Err(miss) => Some(format!("{miss:#}")),
    };

    let (width, height) = crate::lef::macro_size(&discovery.target.lef, cell)?;
    let model = CellModel { name: cell.to_string(), area: width * height, inputs, outputs, leakage, storage: None };
    Ok(Characterised { model, withheld })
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
    Ok(InputPin { name: input.to_string(), rise_capacitance: rise / conditions.capacitance_unit, fall_capacitance: fall / conditions.capacitance_unit, clock: false, clock_gate: None, constraints: Vec::new() })
}
