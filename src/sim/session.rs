// libngspice session

use super::ffi;
use crate::kit::Kit;
use crate::lint::DeckLint;
use anyhow::{anyhow, bail, Result};
use std::collections::HashMap;
use std::ffi::{CStr, CString};
use std::path::{Path, PathBuf};
use std::os::raw::{c_char, c_int, c_void};
use std::sync::atomic::{AtomicBool, Ordering};

/// Receives the accepted points of a transient as ngspice sends them.
pub trait Probe {
    /// Names of the vectors of the new plot, in the order `point` will get them.
    fn start(&mut self, names: &[String]);
    fn point(&mut self, values: &[f64]);
}

/// Limits of one run, by count.
#[derive(Debug, Clone, Copy)]
pub struct Limits {
    pub max_points: usize,
}

impl Limits {
    /// True when a run of `points` accepted points stays within the limit.
    pub fn admits(&self, points: usize) -> bool {
        points <= self.max_points
    }
}

/// A largest time step held over an interval of a transient, in seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Hold {
    pub from: f64,
    pub to: f64,
    pub step: f64,
}

impl Hold {
    fn check(&self) -> Result<()> {
        let finite = self.from.is_finite() && self.to.is_finite() && self.step.is_finite();
        if !finite || self.from < 0.0 || self.to <= self.from || self.step <= 0.0 {
            bail!("hold of step {:e} s from {:e} s to {:e} s is not an interval with a positive step", self.step, self.from, self.to);
        }
        Ok(())
    }
}

/// How the steps of one transient are guided: a largest step over intervals, and times (the corners
/// of the input ramps) that no step may end just short of.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct StepPlan {
    pub holds: Vec<Hold>,
    pub corners: Vec<f64>,
}

impl StepPlan {
    fn check(&self) -> Result<()> {
        for hold in &self.holds {
            hold.check()?;
        }
        if let Some(corner) = self.corners.iter().find(|corner| !(corner.is_finite() && **corner >= 0.0)) {
            bail!("corner at {corner:e} s is no time");
        }
        Ok(())
    }

    fn is_empty(&self) -> bool {
        self.holds.is_empty() && self.corners.is_empty()
    }
}

/// Gap to a corner, in ulps of the corner's time, within which a step already ends on it.
const ON_CORNER_ULPS: f64 = 16.0;

/// Longest command that libngspice runs whole, as measured on ngspice 45 (tests/command_length.rs).
pub const COMMAND_BYTES: usize = 1024;

/// The step that ngspice may take from `time` when it proposes `proposed`. Inside a hold the step is
/// at most the hold's, and a step that would enter a hold ends at its start or takes the hold's step.
///
/// ngspice cuts a step to land on a PULSE corner. When the step before ends attoseconds short of the
/// corner, Newton's current check fails on the sliver left and every retry is shorter still, until
/// "timestep too small" (OA333x1_R, B2 at 160 ps and 1.44 fF with a 0.7737 ps step, 4.86e-18 s short
/// of 205 ps). So when `first_try` is set (location 0 of the sync callback), a step that would end
/// short of a corner by less than half of itself is cut to half the distance, and the step onto the
/// corner is then as long as this one. A gap within `ON_CORNER_ULPS` is the corner itself by round-off
/// and is left, or the run stalls halving a step that already ends on the corner.
///
/// ngspice also cuts a step that would pass `stop` short of it by 1.1 delmin once a sync callback is
/// registered, and that sliver ends the run early. Its stop time can differ from the one parsed here
/// by an ulp, so a step that would end near `stop` ends 40 ulps before it instead, inside the 100
/// ulps at which ngspice counts the run as done.
pub fn held_step(time: f64, proposed: f64, plan: &StepPlan, stop: f64, first_try: bool) -> f64 {
    let mut step = proposed;
    for hold in &plan.holds {
        if time < hold.to && time + step > hold.from && step > hold.step {
            let allowed = if time < hold.from { (hold.from - time).max(hold.step) } else { hold.step };
            step = step.min(allowed);
        }
    }
    if first_try {
        let before = step;
        for &corner in &plan.corners {
            let gap = corner - (time + before);
            if gap > ON_CORNER_ULPS * corner * f64::EPSILON && gap < 0.5 * before {
                step = step.min(0.5 * (corner - time));
            }
        }
    }
    let end = stop - 40.0 * stop * f64::EPSILON;
    if stop > 0.0 && time < end && time + step > end {
        step = end - time;
    }
    step
}

#[derive(Default)]
struct Shared {
    output: Vec<String>,
    /// Step plan of the running transient, its stop time (zero for other analyses) and the steps cut.
    plan: StepPlan,
    stop: f64,
    held: usize,
    probe: Option<*mut dyn Probe>,
    points: usize,
    exit_requested: bool,
}

static STARTED: AtomicBool = AtomicBool::new(false);

/// Messages that show ngspice left plain Newton for a fallback; any of them makes a run fail.
const FALLBACKS: [&str; 5] = [
    "gmin stepping",
    "source stepping",
    "transient op",
    "optran",
    "transient operating point",
];

/// Messages that mean the run or the circuit is bad.
const FAILURES: [&str; 8] = [
    "error",
    "timestep too small",
    "simulation(s) aborted",
    "singular matrix",
    "no convergence",
    "unknown",
    "could not find",
    "incorrect model type",
];

/// One libngspice per process. ngspice keeps global state, so a second session
/// in the same process is refused.
pub struct Session {
    shared: Box<Shared>,
    circuits: usize,
    runs: usize,
    lint: DeckLint,
    deck: Option<String>,
    /// Text of every file the decks `.include`, read once in the life of the session: a worker
    /// serves every corner of its cell, and each corner's model file is then read once.
    included: HashMap<PathBuf, String>,
}

extern "C" fn on_char(text: *mut c_char, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &mut *(user as *mut Shared) };
    let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
    shared.output.push(line);
    0
}

extern "C" fn on_stat(_text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn on_exit(_status: c_int, _unload: bool, _quit: bool, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &mut *(user as *mut Shared) };
    shared.exit_requested = true;
    0
}

extern "C" fn on_data(values: *mut ffi::VecValuesAll, count: c_int, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &mut *(user as *mut Shared) };
    shared.points += 1;
    if let Some(probe) = shared.probe {
        let all = unsafe { &*values };
        let mut row = Vec::with_capacity(count as usize);
        for k in 0..all.count as usize {
            let value = unsafe { &**all.values.add(k) };
            row.push(value.real);
        }
        unsafe { (*probe).point(&row) };
    }
    0
}

extern "C" fn on_init_data(info: *mut ffi::VecInfoAll, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &mut *(user as *mut Shared) };
    if let Some(probe) = shared.probe {
        let all = unsafe { &*info };
        let mut names = Vec::with_capacity(all.count as usize);
        for k in 0..all.count as usize {
            let vector = unsafe { &**all.vectors.add(k) };
            names.push(unsafe { CStr::from_ptr(vector.name) }.to_string_lossy().to_lowercase());
        }
        unsafe { (*probe).start(&names) };
    }
    0
}

extern "C" fn on_sync(time: f64, delta: *mut f64, _old_delta: f64, _redo: c_int, _id: c_int, location: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &mut *(user as *mut Shared) };
    let step = unsafe { &mut *delta };
    let held = held_step(time, *step, &shared.plan, shared.stop, location == 0);
    if held < *step {
        shared.held += 1;
        *step = held;
    }
    0
}

extern "C" fn on_bg(_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

impl Session {
    /// Starts libngspice with one thread and loads the kit's OSDI device models once.
    pub fn start(kit: &Kit) -> Result<Session> {
        let osdi = kit.osdi()?;
        let lint = DeckLint::for_kit(kit)?;
        if STARTED.swap(true, Ordering::SeqCst) {
            bail!("a libngspice session is already running in this process");
        }
        let mut shared = Box::new(Shared::default());
        let user = &mut *shared as *mut Shared as *mut c_void;

        unsafe {
            ffi::ngSpice_Init(
                Some(on_char),
                Some(on_stat),
                Some(on_exit),
                Some(on_data),
                Some(on_init_data),
                Some(on_bg),
                user,
            );
            let mut ident: c_int = 0;
            ffi::ngSpice_Init_Sync(None, None, Some(on_sync), &mut ident, user);
        }
        let mut session = Session { shared, circuits: 0, runs: 0, lint, deck: None, included: HashMap::new() };
        session.command("set num_threads=1")?;
        session.command("set ngbehavior=hs")?;
        if !osdi.is_file() {
            bail!("OSDI file {} not found", osdi.display());
        }
        session.command(&format!("osdi {}", osdi.display()))?;
        Ok(session)
    }

    /// Runs one front-end command and fails on any error line it prints.
    pub fn command(&mut self, text: &str) -> Result<Vec<String>> {
        // libngspice keeps the first 1,024 bytes of a command and drops the rest without a word
        if text.len() > COMMAND_BYTES {
            bail!("a command of {} bytes is longer than the {COMMAND_BYTES} that libngspice takes: {}...", text.len(), &text[..text.floor_char_boundary(80)]);
        }
        self.shared.output.clear();
        let command = CString::new(text)?;
        let status = unsafe { ffi::ngSpice_Command(command.as_ptr()) };
        let output = std::mem::take(&mut self.shared.output);
        if status != 0 || self.shared.exit_requested {
            bail!("ngspice refused '{}': {}", text, output.join(" | "));
        }
        check_output(text, &output)?;
        Ok(output)
    }

    /// Lints a deck and loads it; it becomes the current circuit. A deck with a lint finding
    /// never reaches ngspice.
    pub fn load(&mut self, deck: &str) -> Result<()> {
        self.lint.check(deck)?;
        self.deck = None;
        self.shared.output.clear();
        let spliced = splice_includes(deck, &mut self.included, &mut |path| std::fs::read_to_string(path))?;
        let lines: Vec<CString> = spliced
            .lines()
            .map(|line| CString::new(line).map_err(|_| anyhow!("deck line holds a NUL byte")))
            .collect::<Result<_>>()?;
        let mut pointers: Vec<*mut c_char> = lines.iter().map(|line| line.as_ptr() as *mut c_char).collect();
        pointers.push(std::ptr::null_mut());
        let status = unsafe { ffi::ngSpice_Circ(pointers.as_mut_ptr()) };
        let output = std::mem::take(&mut self.shared.output);
        if status != 0 || self.shared.exit_requested {
            bail!("ngspice could not load the circuit: {}", output.join(" | "));
        }
        check_output("circuit load", &output)?;
        self.circuits += 1;
        self.deck = Some(deck.to_string());
        Ok(())
    }

    /// Removes the current circuit and every plot.
    pub fn unload(&mut self) -> Result<()> {
        self.deck = None;
        self.command("destroy all")?;
        self.command("remcirc")?;
        Ok(())
    }

    /// Files read for `.include` lines so far; each is read once a session.
    pub fn files_read(&self) -> usize {
        self.included.len()
    }

    /// Text of the current circuit as it was loaded.
    pub fn deck(&self) -> Option<&str> {
        self.deck.as_deref()
    }

    /// Circuits loaded and analyses run so far.
    pub fn counts(&self) -> (usize, usize) {
        (self.circuits, self.runs)
    }

    /// Runs an analysis, feeding each accepted point to the probe, and destroys its plot afterwards.
    pub fn run(&mut self, analysis: &str, probe: &mut dyn Probe, limits: Limits) -> Result<usize> {
        self.run_planned(analysis, probe, limits, &StepPlan::default())
    }

    /// Runs a transient as `run` does with its steps guided by `plan`.
    pub fn run_planned(&mut self, analysis: &str, probe: &mut dyn Probe, limits: Limits, plan: &StepPlan) -> Result<usize> {
        plan.check()?;
        let stop = transient_stop(analysis);
        if !plan.is_empty() && stop.is_none() {
            bail!("'{analysis}' is no transient with a stop time, so its steps cannot be planned");
        }
        self.shared.plan = plan.clone();
        self.shared.stop = stop.unwrap_or(0.0);
        self.shared.held = 0;
        let result = self.run_probed(analysis, probe, limits);
        self.shared.plan = StepPlan::default();
        self.shared.stop = 0.0;
        result
    }

    /// Steps that the plan of the last run cut.
    pub fn held_steps(&self) -> usize {
        self.shared.held
    }

    fn run_probed(&mut self, analysis: &str, probe: &mut dyn Probe, limits: Limits) -> Result<usize> {
        self.runs += 1;
        self.shared.points = 0;
        // the probe lives only for this call; the pointer is cleared before it returns
        let probe_pointer: *mut dyn Probe = probe;
        self.shared.probe = Some(unsafe { std::mem::transmute::<*mut dyn Probe, *mut (dyn Probe + 'static)>(probe_pointer) });
        let result = self.command(analysis);
        self.shared.probe = None;
        let points = self.shared.points;
        let destroyed = self.command("destroy all");
        result?;
        destroyed?;
        if !limits.admits(points) {
            bail!("{points} accepted points, over the limit of {}", limits.max_points);
        }
        if points == 0 {
            bail!("'{analysis}' returned no points");
        }
        Ok(points)
    }

    /// Runs an operating point and returns the named vectors, then destroys the plot.
    pub fn operating_point(&mut self, names: &[String]) -> Result<Vec<f64>> {
        self.runs += 1;
        self.command("op")?;
        let mut values = Vec::with_capacity(names.len());
        for name in names {
            let key = CString::new(name.as_str())?;
            let info = unsafe { ffi::ngGet_Vec_Info(key.as_ptr()) };
            if info.is_null() {
                let _ = self.command("destroy all");
                bail!("operating point has no vector {name}");
            }
            let info = unsafe { &*info };
            if info.length < 1 || info.real_data.is_null() {
                let _ = self.command("destroy all");
                bail!("vector {name} of the operating point is empty");
            }
            values.push(unsafe { *info.real_data });
        }
        self.command("destroy all")?;
        Ok(values)
    }
}

impl Session {
    /// Names of the plots ngspice holds now.
    pub fn plots(&self) -> Vec<String> {
        let mut names = Vec::new();
        let list = unsafe { ffi::ngSpice_AllPlots() };
        if list.is_null() {
            return names;
        }
        let mut index = 0;
        loop {
            let name = unsafe { *list.add(index) };
            if name.is_null() {
                break;
            }
            names.push(unsafe { CStr::from_ptr(name) }.to_string_lossy().into_owned());
            index += 1;
        }
        names
    }
}

/// Stop time of a `tran TSTEP TSTOP ...` command.
fn transient_stop(analysis: &str) -> Option<f64> {
    let mut words = analysis.split_whitespace();
    if !words.next()?.eq_ignore_ascii_case("tran") {
        return None;
    }
    words.nth(1)?.parse().ok().filter(|stop: &f64| stop.is_finite() && *stop > 0.0)
}

/// Puts the text of each file named on a `.include` line in place of the line, reading a file only
/// the first time a deck names it. A relative path is taken from the working folder, as ngspice
/// would. The deck as written, with its `.include` lines, is what the cache key hashes together with
/// the included files' content, so splicing changes no key.
pub fn splice_includes(deck: &str, read: &mut HashMap<PathBuf, String>, reader: &mut dyn FnMut(&Path) -> std::io::Result<String>) -> Result<String> {
    let mut out = String::with_capacity(deck.len());
    for line in deck.lines() {
        let trimmed = line.trim_start();
        let is_include = trimmed.len() >= 8 && trimmed[..8].eq_ignore_ascii_case(".include") && trimmed.as_bytes().get(8).is_none_or(|c| c.is_ascii_whitespace());
        if !is_include {
            out.push_str(line);
            out.push('\n');
            continue;
        }
        let name = trimmed[8..].trim().trim_matches(|c| c == '"' || c == '\'');
        if name.is_empty() {
            bail!("deck line '{line}' names no file");
        }
        let path = PathBuf::from(name);
        if !read.contains_key(&path) {
            let text = reader(&path).map_err(|error| anyhow!("cannot read {}, included by the deck: {error}", path.display()))?;
            read.insert(path.clone(), text);
        }
        out.push_str(&format!("* {line}\n"));
        for included in read[&path].lines() {
            // a nested include would be read by ngspice on every load; none of the kit's model files has one
            let inner = included.trim_start();
            if inner.len() >= 8 && inner[..8].eq_ignore_ascii_case(".include") || inner.len() >= 4 && inner[..4].eq_ignore_ascii_case(".lib") && inner.as_bytes().get(4).is_none_or(|c| c.is_ascii_whitespace()) {
                bail!("{} includes another file ('{included}'), which the session does not splice", path.display());
            }
            if inner.len() >= 4 && inner[..4].eq_ignore_ascii_case(".end") && inner.as_bytes().get(4).is_none_or(|c| c.is_ascii_whitespace()) {
                bail!("{} holds '.end', which would end the deck that includes it", path.display());
            }
            out.push_str(included);
            out.push('\n');
        }
    }
    Ok(out)
}

/// Fails on any line that shows an error or a convergence fallback.
pub fn check_output(context: &str, lines: &[String]) -> Result<()> {
    for line in lines {
        let lower = line.to_lowercase();
        if let Some(found) = FALLBACKS.iter().find(|word| lower.contains(*word)) {
            bail!("{context}: ngspice fell back to {found}: {}", line.trim());
        }
        // BSIM-CMG's model cards carry parameters this build ignores; those warnings are harmless
        if lower.contains("unrecognized parameter") || lower.contains("model issue on line") {
            continue;
        }
        if FAILURES.iter().any(|word| lower.contains(word)) {
            bail!("{context}: {}", line.trim());
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn reader(calls: &mut Vec<PathBuf>) -> impl FnMut(&Path) -> std::io::Result<String> + '_ {
        move |path: &Path| {
            calls.push(path.to_path_buf());
            match path.to_str() {
                Some("/m/tt.pm") => Ok(".model nmos_rvt nmos level=72\n+ l=1".into()),
                Some("/m/nested.pm") => Ok(".include /m/tt.pm".into()),
                Some("/m/ended.pm") => Ok(".model a nmos\n.end".into()),
                _ => Err(std::io::Error::new(std::io::ErrorKind::NotFound, "no such file")),
            }
        }
    }

    const PS: f64 = 1e-12;

    fn hold(from: f64, to: f64, step: f64) -> Hold {
        Hold { from: from * PS, to: to * PS, step: step * PS }
    }

    fn holds(holds: &[Hold]) -> StepPlan {
        StepPlan { holds: holds.to_vec(), corners: Vec::new() }
    }

    fn close(found: f64, expected: f64) -> bool {
        (found - expected).abs() <= 1e-9 * expected.abs()
    }

    #[test]
    fn a_step_is_held_inside_its_interval_only() {
        let plan = holds(&[hold(10.0, 30.0, 0.5)]);
        let stop = 1000.0 * PS;
        let step = |time: f64, proposed: f64| held_step(time * PS, proposed * PS, &plan, stop, true);
        assert!(close(step(20.0, 4.0), 0.5 * PS), "inside");
        assert!(close(step(20.0, 0.25), 0.25 * PS), "a smaller step stands");
        assert!(close(step(30.0, 4.0), 4.0 * PS), "at the end of the hold");
        assert!(close(step(29.9, 4.0), 0.5 * PS), "just before its end");
        assert!(close(step(5.0, 4.0), 4.0 * PS), "ends before the hold");
        assert!(close(step(5.0, 6.0), 5.0 * PS), "would enter: ends at its start");
        assert!(close(step(9.8, 4.0), 0.5 * PS), "nearer than the held step");
    }

    #[test]
    fn the_least_of_two_holds_wins_in_either_order() {
        let (coarse, fine) = (hold(0.0, 50.0, 2.0), hold(20.0, 40.0, 0.25));
        for plan in [holds(&[coarse, fine]), holds(&[fine, coarse])] {
            assert!(close(held_step(25.0 * PS, 8.0 * PS, &plan, 0.0, true), 0.25 * PS));
            assert!(close(held_step(10.0 * PS, 8.0 * PS, &plan, 0.0, true), 2.0 * PS));
        }
    }

    #[test]
    fn a_step_just_short_of_a_corner_is_halved() {
        // OA333x1_R: the 257th step of 0.7737 ps after 5 ps ends 4.86e-18 s short of the ramp's end
        let (corner, step) = (205e-12, 7.736943719196362e-13);
        let plan = StepPlan { holds: Vec::new(), corners: vec![corner] };
        let time = corner - step - 4.86e-18;
        assert!(close(held_step(time, step, &plan, 0.0, true), 0.5 * (step + 4.86e-18)));
        assert_eq!(held_step(time, step, &plan, 0.0, false), step, "a retried step is left to ngspice");

        // half a step short is the limit
        let cut = |gap: f64| held_step(corner - step - gap, step, &plan, 0.0, true) < step;
        assert!(cut(0.5 * step - 1e-18), "just inside half a step");
        assert!(!cut(0.5 * step + 1e-18), "just past half a step");

        // a gap of round-off is the corner itself; a step past the corner is left
        let ulp = corner * f64::EPSILON;
        assert!(!cut(16.0 * ulp), "16 ulps short");
        assert!(cut(17.0 * ulp), "17 ulps short");
        assert!(!cut(-1e-13), "ends past the corner");
        assert_eq!(held_step(time, step, &StepPlan::default(), 0.0, true), step, "no corners");
    }

    #[test]
    fn the_nearer_corner_decides_in_either_order() {
        let step = 1.0 * PS;
        let time = 10.0 * PS;
        // both corners lie within half a step past the step's end; the nearer gives the shorter cut
        for corners in [vec![11.2 * PS, 11.4 * PS], vec![11.4 * PS, 11.2 * PS]] {
            let plan = StepPlan { holds: Vec::new(), corners };
            assert!(close(held_step(time, step, &plan, 0.0, true), 0.6 * PS));
        }
    }

    #[test]
    fn garbled_holds_and_analyses_are_refused() {
        for bad in [hold(30.0, 10.0, 0.5), hold(10.0, 10.0, 0.5), hold(10.0, 30.0, 0.0), hold(10.0, 30.0, -1.0), hold(-1.0, 30.0, 0.5), hold(10.0, f64::NAN, 0.5), hold(f64::INFINITY, 30.0, 0.5)] {
            assert!(bad.check().is_err(), "{bad:?}");
        }
        assert!(hold(10.0, 30.0, 0.5).check().is_ok());
        for corner in [-1e-12, f64::NAN, f64::INFINITY] {
            assert!(StepPlan { holds: Vec::new(), corners: vec![corner] }.check().is_err(), "corner {corner:e}");
        }
        assert_eq!(transient_stop("tran 6.25e-13 2.25e-9 0 8.02e-12"), Some(2.25e-9));
        assert_eq!(transient_stop("TRAN 1e-12 5e-9"), Some(5e-9));
        for analysis in ["op", "tran 1e-12", "tran 1e-12 soon", "tran 1e-12 -5e-9", "dc v1 0 1 0.1", ""] {
            assert_eq!(transient_stop(analysis), None, "'{analysis}'");
        }
    }

    #[test]
    fn includes_are_spliced_and_read_once() {
        let mut calls = Vec::new();
        let mut read = HashMap::new();
        let deck = "* title\n.include /m/tt.pm\nx1 a b inv\n.end\n";
        let first = splice_includes(deck, &mut read, &mut reader(&mut calls)).unwrap();
        assert_eq!(first, "* title\n* .include /m/tt.pm\n.model nmos_rvt nmos level=72\n+ l=1\nx1 a b inv\n.end\n");
        let second = splice_includes(".INCLUDE '/m/tt.pm'\n.end", &mut read, &mut reader(&mut calls)).unwrap();
        assert!(second.contains("+ l=1"));
        assert_eq!(calls, [PathBuf::from("/m/tt.pm")], "the second deck takes the text already read");
    }

    #[test]
    fn a_missing_nested_or_ending_include_fails() {
        let mut calls = Vec::new();
        let mut read = HashMap::new();
        for (deck, says) in [
            (".include /m/none.pm\n.end", "cannot read /m/none.pm"),
            (".include /m/nested.pm\n.end", "includes another file"),
            (".include /m/ended.pm\n.end", "holds '.end'"),
            (".include\n.end", "names no file"),
        ] {
            let error = splice_includes(deck, &mut read, &mut reader(&mut calls)).unwrap_err().to_string();
            assert!(error.contains(says), "{deck}: {error}");
        }
    }
}
