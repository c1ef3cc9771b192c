// Characterisation jobs and worker pool

use super::part_range;
use super::step::Step;
use crate::input_error;
use crate::kit::{read_cell_list, Kit};
use anyhow::{bail, Context, Result};
use std::io::Write;
use std::path::{Path, PathBuf};

/// Where the model of a cell that may not be written to the library goes instead: a `withheld`
/// folder beside the cell's own library file. An output path with no file name fails.
pub fn withheld_path(output: &Path) -> Result<PathBuf> {
    let name = output.file_name().ok_or_else(|| anyhow::anyhow!("output {} names no file", output.display()))?;
    Ok(output.parent().unwrap_or(Path::new("")).join("withheld").join(name))
}

/// Fills `{corner}` of an output path with the corner's name in lower case.
pub fn corner_path(pattern: &str, corner: &str) -> PathBuf {
    PathBuf::from(pattern.replace("{corner}", &corner.to_lowercase()))
}

/// Transients a job may plan before its cell is split into jobs of whole toggles. At the 0.15 s a
/// transient of the kit's small gates at TT this is about six minutes of one core, so that the
/// largest cells of the kit (AOI333xp33, 22,050 transients a corner) spread over every worker.
pub const SPLIT_LIMIT: usize = 2_500;

/// How `ibra char` runs its cells: workers, output folders, cache, step and splitting.
pub struct CharOptions<'a> {
    pub jobs: Option<usize>,
    pub out: Option<&'a str>,
    pub cache: &'a Path,
    pub step: &'a str,
    pub pending: Option<&'a Path>,
    /// Transients a job may plan before its cell is split.
    pub split: usize,
    /// A JSON record of the run: every job with its time, and every cell and corner with its outcome.
    pub record: Option<&'a Path>,
    /// The commit of the sources that the run was made from, kept in the record as it is given.
    pub commit: Option<&'a str>,
    /// Measure setup, hold and pulse width of flip-flops and latches too.
    pub constraints: bool,
}

/// Characterises every cell of `list` at every corner, one worker process a cell or a part of one,
/// and fails unless each cell and corner was written or is left out by a row of the pending list.
pub fn char_cells(kit: &Kit, list: &Path, flavours: &[String], corners: &[String], options: &CharOptions) -> Result<()> {
    let CharOptions { jobs, out, cache, step, pending, split, record, commit, constraints } = *options;
    let run_started = std::time::Instant::now();
    // check every input before any work starts
    Step::parse(step).map_err(|error| input_error(format!("{error:#}")))?;
    let listed = match pending {
        Some(path) => crate::pending::read(path).map_err(|error| input_error(format!("{error:#}")))?,
        None => Vec::new(),
    };
    let mut seen = std::collections::BTreeSet::new();
    for corner in corners {
        if !seen.insert(corner.to_uppercase()) {
            return Err(input_error(format!("corner {corner} is named twice")));
        }
    }
    let cells = read_cell_list(list).map_err(|error| input_error(format!("{error:#}")))?;
    let mut targets = Vec::new();
    for entry in &cells {
        // a full name (AOI211xp5_ASAP7_75t_L) is taken as it is; a base name in every flavour
        let names = match kit.split(entry) {
            Ok(_) => vec![entry.clone()],
            Err(_) => flavours.iter().map(|flavour| kit.full_name(entry, flavour)).collect::<Result<Vec<_>>>().map_err(|error| input_error(format!("{error:#}")))?,
        };
        for full in names {
            let target = kit.target(&full).map_err(|error| input_error(format!("{error:#}")))?;
            for corner in corners {
                kit.corner(corner, &target.flavour).map_err(|error| input_error(format!("{error:#}")))?;
            }
            if targets.contains(&full) {
                return Err(input_error(format!("{full} is listed twice")));
            }
            targets.push(full);
        }
    }
    kit.check_defined(&targets).map_err(|error| input_error(format!("{error:#}")))?;
    let pattern = out.unwrap_or("build/lib/{corner}/cells");
    if corners.len() > 1 && !pattern.contains("{corner}") {
        return Err(input_error(format!("--out {pattern} must hold {{corner}} when more than one corner is characterised")));
    }
    let mut folders = Vec::new();
    for corner in corners {
        let folder = corner_path(pattern, corner);
        std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
        // a library left by an earlier run would pass for this run's
        for cell in &targets {
            let own = folder.join(format!("{cell}.lib"));
            for stale in [withheld_path(&own)?, own] {
                if stale.exists() {
                    std::fs::remove_file(&stale).with_context(|| format!("removing {}", stale.display()))?;
                }
            }
        }
        folders.push(std::fs::canonicalize(&folder)?);
    }
    let workers = worker_count(jobs);

    // give the workers the cache by its absolute path, because each runs in its own folder
    std::fs::create_dir_all(cache).with_context(|| format!("creating {}", cache.display()))?;
    let cache = std::fs::canonicalize(cache)?;

    // plan the jobs: a cell over the split limit runs as parts of whole toggles and then a join
    if split == 0 {
        return Err(input_error("--split must be at least one transient"));
    }
    let plans = plan_cells(kit, &targets, corners, split, workers);

    // run the jobs in a fixed order, largest first, one worker process and run folder a job, every corner in it
    let corner_list = corners.join(",");
    let corner_tag = corners.iter().map(|corner| corner.to_lowercase()).collect::<Vec<_>>().join("_");
    // workers run in their own folders, so they get the pattern as an absolute path
    let output_pattern = std::path::absolute(pattern).with_context(|| format!("making {pattern} absolute"))?.to_string_lossy().into_owned();
    let job = |plan: &CellPlan, role: Role| {
        let output = format!("{output_pattern}/{}.lib", plan.cell);
        let mut args: Vec<std::ffi::OsString> = vec![
            "--kit".into(),
            kit.name.clone().into(),
            "char-job".into(),
            "--cell".into(),
            plan.cell.clone().into(),
            "--corner".into(),
            corner_list.clone().into(),
            "--out".into(),
            output.into(),
            "--cache".into(),
            cache.clone().into_os_string(),
            "--step".into(),
            step.into(),
        ];
        if constraints {
            args.push("--constraints".into());
        }
        let (tag, transients) = match role {
            Role::Whole => (String::new(), plan.toggles * plan.per_toggle),
            Role::Part(k) => {
                args.extend(["--part".into(), format!("{k}/{}", plan.parts).into()]);
                (format!(".part{k}of{}", plan.parts), part_range(plan.toggles, (k, plan.parts)).map_or(0, |range| range.len()) * plan.per_toggle)
            }
            Role::Join => {
                args.push("--join".into());
                (".join".to_string(), 0)
            }
        };
        let after = match role {
            Role::Join => (1..=plan.parts).map(|k| format!("{}.part{k}of{}", plan.cell, plan.parts)).collect(),
            _ => Vec::new(),
        };
        (WorkerJob { log: format!("{}.{corner_tag}{tag}.log", plan.cell), name: format!("{}{tag}", plan.cell), args, after }, transients)
    };
    let mut first: Vec<(WorkerJob, usize)> = Vec::new();
    for plan in &plans {
        if plan.parts == 1 {
            first.push(job(plan, Role::Whole));
        } else {
            first.extend((1..=plan.parts).map(|k| job(plan, Role::Part(k))));
        }
    }
    first.sort_by_key(|(_, transients)| std::cmp::Reverse(*transients));
    let mut planned: std::collections::HashMap<String, usize> = first.iter().map(|(job, transients)| (job.name.clone(), *transients)).collect();
    let total = targets.len() * corners.len();
    let joins: Vec<(WorkerJob, usize)> = plans.iter().filter(|plan| plan.parts > 1).map(|plan| job(plan, Role::Join)).collect();
    planned.extend(joins.iter().map(|(job, transients)| (job.name.clone(), *transients)));

    // keep the record up to date as each job ends, so that a run stopped midway still shows what it did
    let characteriser = super::characteriser_hash()?;
    let mut run = RunRecord { list: list.display().to_string(), flavours: flavours.to_vec(), corners: corners.to_vec(), workers, split, characteriser, commit: commit.unwrap_or_default().to_string(), seconds: 0.0, stopped: true, jobs: Vec::new(), cells: Vec::new() };
    let mut ended = |job: &Finished| -> Result<()> {
        let Some(path) = record else { return Ok(()) };
        let transients = *planned.get(&job.name).ok_or_else(|| anyhow::anyhow!("job {} was never planned", job.name))?;
        run.jobs.push(job_outcome(job, transients)?);
        run.seconds = run_started.elapsed().as_secs_f64();
        write_atomically(path, &(serde_json::to_string_pretty(&run)? + "\n"))
    };
    // a join goes first once its parts have ended, so that each split cell is written as soon as it can be
    let queue: Vec<WorkerJob> = joins.into_iter().chain(first).map(|(job, _)| job).collect();
    let finished = run_jobs(queue, workers, &mut ended)?;
    let failed: Vec<(String, PathBuf)> = finished
        .iter()
        .filter(|job| !job.ok)
        .map(|job| (plans.iter().find(|plan| job.name == plan.cell || job.name.starts_with(&format!("{}.", plan.cell))).map_or(job.name.clone(), |plan| plan.cell.clone()), job.log.clone()))
        .collect();

    // leave out a failed cell and corner that the pending list names, and fail on any other
    let mut unlisted = Vec::new();
    let mut outcomes = Vec::new();
    for cell in &targets {
        let logs: Vec<&PathBuf> = failed.iter().filter(|(name, _)| name == cell).map(|(_, log)| log).collect();
        for (corner, folder) in corners.iter().zip(&folders) {
            if folder.join(format!("{cell}.lib")).is_file() {
                outcomes.push(CellOutcome { cell: cell.clone(), corner: corner.to_lowercase(), written: true, cause: String::new(), listed: None });
                continue;
            }
            let cause = job_cause(&logs, cell, corner);
            let corner_name = corner.to_lowercase();
            let key = format!("{}:liberty:{cell}/{corner_name}/present", kit.name);
            let row = listed.iter().find(|row| crate::pending::covers(row, &key));
            match row {
                Some(row) => eprintln!("{cell} at {corner}: left out of the library, listed as {} ({}); the job said: {cause}", row.key, row.reason),
                None => unlisted.push(format!("{cell} at {corner}")),
            }
            outcomes.push(CellOutcome { cell: cell.clone(), corner: corner_name, written: false, cause, listed: row.map(|row| row.key.clone()) });
        }
    }
    if let Some(path) = record {
        run.seconds = run_started.elapsed().as_secs_f64();
        run.stopped = false;
        run.cells = outcomes;
        write_atomically(path, &(serde_json::to_string_pretty(&run)? + "\n"))?;
    }
    if !unlisted.is_empty() {
        bail!("{} of {total} cells and corners failed: {}", unlisted.len(), unlisted.join(", "));
    }
    Ok(())
}

/// A job as the record keeps it, with the counts from its log; a job that ended well must give them.
fn job_outcome(job: &Finished, transients: usize) -> Result<JobOutcome> {
    let text = std::fs::read_to_string(&job.log).with_context(|| format!("reading {}", job.log.display()))?;
    let counts = match job_stats(&text) {
        Ok(counts) => Some(counts),
        Err(_) if !job.ok => None,
        Err(problem) => bail!("{}: {problem}", job.log.display()),
    };
    // a worker stopped from outside, as when a run is stopped, wrote no error of its own
    let cause = match job.signal {
        Some(signal) => Some(format!("ibra: the worker was stopped by signal {signal}")),
        None => (!job.ok).then(|| text.lines().find(|line| line.starts_with("ibra: ")).unwrap_or("ibra: no error line in the log").to_string()),
    };
    Ok(JobOutcome { name: job.name.clone(), transients, seconds: job.seconds, cpu_seconds: job.cpu_seconds, ok: job.ok, counts, cause })
}

/// The job's own error for `cell` at `corner` from its logs, parts before the join, else the last
/// error any of them gave.
fn job_cause(logs: &[&PathBuf], cell: &str, corner: &str) -> String {
    let texts: Vec<String> = logs.iter().map(|log| std::fs::read_to_string(log).unwrap_or_else(|error| format!("ibra: its log {} cannot be read ({error})", log.display()))).collect();
    let own = format!("ibra: {cell} at {corner}: ");
    texts
        .iter()
        .find_map(|text| text.lines().find(|line| line.starts_with(&own)))
        .or_else(|| texts.iter().find_map(|text| text.lines().rev().find(|line| line.starts_with("ibra: "))))
        .unwrap_or(if logs.is_empty() { "ibra: the job ended well but wrote no library" } else { "ibra: no error line in the log" })
        .to_string()
}

/// What a cell's jobs do: all of it, one part of its toggles, or the join of its parts.
#[derive(Clone, Copy)]
enum Role {
    Whole,
    Part(usize),
    Join,
}

/// One cell's share of the run: toggles, transients a toggle over every corner, and jobs.
#[derive(Debug, Clone, PartialEq)]
pub struct CellPlan {
    pub cell: String,
    pub toggles: usize,
    pub per_toggle: usize,
    pub parts: usize,
}

/// Plans every cell from its discovery and the shipped grid of each corner, on `threads` threads. A
/// cell whose discovery or grid cannot be read is planned as one job, which then fails with the cause.
fn plan_cells(kit: &Kit, targets: &[String], corners: &[String], split: usize, threads: usize) -> Vec<CellPlan> {
    let shipped: std::sync::Mutex<std::collections::HashMap<(String, String), Option<std::sync::Arc<crate::liberty::header::ShippedLibrary>>>> = Default::default();
    let grid_points = |cell: &str, flavour: &str, corner: &str| -> Option<usize> {
        let key = (corner.to_uppercase(), flavour.to_string());
        let library = {
            let mut table = shipped.lock().expect("shipped table");
            table
                .entry(key)
                .or_insert_with(|| {
                    let target = kit.corner(corner, flavour).ok()?;
                    crate::liberty::header::read_shipped(&target.liberty).ok().map(std::sync::Arc::new)
                })
                .clone()
        }?;
        let grid = library.cell(cell)?;
        Some(grid.index_1.len() * grid.index_2.len())
    };
    let plan = |cell: &String| -> CellPlan {
        let counted = (|| {
            let discovery = crate::discover::discover(kit, cell, None).ok()?;
            let per_toggle = corners.iter().map(|corner| grid_points(cell, &discovery.target.flavour, corner)).sum::<Option<usize>>()?;
            Some((super::toggle_count(&discovery.arcs), per_toggle))
        })();
        let (toggles, per_toggle) = counted.unwrap_or((0, 0));
        CellPlan { cell: cell.clone(), toggles, per_toggle, parts: part_count(toggles, per_toggle, split) }
    };
    let chunk = targets.len().div_ceil(threads.max(1)).max(1);
    std::thread::scope(|scope| {
        let handles: Vec<_> = targets.chunks(chunk).map(|cells| scope.spawn(|| cells.iter().map(plan).collect::<Vec<_>>())).collect();
        handles.into_iter().flat_map(|handle| handle.join().expect("planning thread")).collect()
    })
}

/// Jobs for a cell of `toggles` toggles of `per_toggle` transients each: one, or the fewest parts
/// of whole toggles that keep each within `limit`. A toggle over the limit alone is a part of its own.
pub fn part_count(toggles: usize, per_toggle: usize, limit: usize) -> usize {
    if toggles == 0 || per_toggle == 0 {
        return 1;
    }
    let per_part = (limit / per_toggle).max(1);
    toggles.div_ceil(per_part)
}

/// Start of the line on which a worker gives its counts, for the run's record.
const STATS_TAG: &str = "ibra job counts ";

/// What a worker ran: transients, their time points, reruns with a held step and at the reference
/// step, and cache lookups (grid points and leakage states) that found an entry or did not.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct JobStats {
    pub transients: usize,
    pub time_points: usize,
    /// Records written before held reruns existed have no such count, and ran none.
    #[serde(default)]
    pub held_reruns: usize,
    pub reruns: usize,
    pub cache_hits: usize,
    pub cache_misses: usize,
}

/// The counts a worker wrote in its log, or why there are none: a worker that failed early writes none.
pub fn job_stats(log: &str) -> Result<JobStats, String> {
    let mut found = log.lines().filter_map(|line| line.strip_prefix(STATS_TAG));
    let Some(line) = found.next() else {
        return Err("the log gives no counts".to_string());
    };
    if found.next().is_some() {
        return Err("the log gives its counts twice".to_string());
    }
    serde_json::from_str(line).map_err(|error| format!("the counts '{line}' cannot be read ({error})"))
}

/// One job of a run as the record keeps it: transients planned, times, and what it ran.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
pub struct JobOutcome {
    pub name: String,
    pub transients: usize,
    pub seconds: f64,
    pub cpu_seconds: f64,
    pub ok: bool,
    pub counts: Option<JobStats>,
    /// The first error line of a failed job's log.
    #[serde(default)]
    pub cause: Option<String>,
}

/// One cell at one corner: written, or left out with the cause its jobs gave and the pending row that lists it.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
pub struct CellOutcome {
    pub cell: String,
    pub corner: String,
    pub written: bool,
    pub cause: String,
    pub listed: Option<String>,
}

/// The record of one `ibra char` run.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
pub struct RunRecord {
    pub list: String,
    pub flavours: Vec<String>,
    pub corners: Vec<String>,
    pub workers: usize,
    pub split: usize,
    /// The characteriser's hash (`characteriser_hash`); empty in records written before it was kept.
    #[serde(default)]
    pub characteriser: String,
    /// The commit that `--commit` named, or empty.
    #[serde(default)]
    pub commit: String,
    /// Wall time of the whole run, or up to its last ended job while it runs.
    pub seconds: f64,
    /// Written while the run goes on, so the cells' outcomes are not known yet. A run that is
    /// stopped leaves its record so.
    #[serde(default)]
    pub stopped: bool,
    pub jobs: Vec<JobOutcome>,
    pub cells: Vec<CellOutcome>,
}

/// Workers for `--jobs`, by default one a processor.
pub fn worker_count(jobs: Option<usize>) -> usize {
    jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)).max(1)
}

/// One run of this program in a worker process: its arguments and the name of its log.
pub struct WorkerJob {
    pub name: String,
    pub args: Vec<std::ffi::OsString>,
    pub log: String,
    /// Jobs that must have ended, well or not, before this one starts.
    pub after: Vec<String>,
}

/// A job that has ended: its name, log, wall and processor seconds, whether it succeeded, and the
/// signal that stopped its worker, if one did.
pub struct Finished {
    pub name: String,
    pub log: PathBuf,
    pub seconds: f64,
    pub cpu_seconds: f64,
    pub ok: bool,
    pub signal: Option<i32>,
}

/// Runs the jobs in their order on `workers` processes and returns the name and log of each job that failed.
pub fn run_workers(jobs: Vec<WorkerJob>, workers: usize) -> Result<Vec<(String, PathBuf)>> {
    Ok(run_jobs(jobs, workers, &mut |_| Ok(()))?.into_iter().filter(|job| !job.ok).map(|job| (job.name, job.log)).collect())
}

/// Runs the jobs on `workers` processes, each in its own folder `build/run/w<k>/` with its log
/// there, and hands each job to `ended` as it ends. A free worker takes the first job in the list
/// whose `after` jobs have all ended. Returns every job in the order they ended.
pub fn run_jobs(jobs: Vec<WorkerJob>, workers: usize, ended: &mut dyn FnMut(&Finished) -> Result<()>) -> Result<Vec<Finished>> {
    let exe = std::env::current_exe()?;
    let total = jobs.len();
    let names: std::collections::HashSet<&String> = jobs.iter().map(|job| &job.name).collect();
    if let Some((job, missing)) = jobs.iter().find_map(|job| job.after.iter().find(|name| !names.contains(name)).map(|name| (job, name))) {
        bail!("job {} waits for {missing}, which is not in the run", job.name);
    }
    let mut pending: Vec<WorkerJob> = jobs;
    let mut ended_names: std::collections::HashSet<String> = std::collections::HashSet::new();
    let mut running: Vec<(usize, WorkerJob, std::process::Child, std::time::Instant)> = Vec::new();
    let mut free: Vec<usize> = (0..workers).rev().collect();
    let mut finished = Vec::new();
    let mut problem = None;
    while !pending.is_empty() || !running.is_empty() {
        while let Some(slot) = free.last().copied() {
            let Some(index) = pending.iter().position(|job| job.after.iter().all(|name| ended_names.contains(name))) else {
                break;
            };
            free.pop();
            let job = pending.remove(index);
            let run_dir = PathBuf::from("build/run").join(format!("w{slot}"));
            std::fs::create_dir_all(&run_dir)?;
            let log = std::fs::File::create(run_dir.join(&job.log))?;
            let child = std::process::Command::new(&exe)
                .args(&job.args)
                .current_dir(&run_dir)
                .stdout(log.try_clone()?)
                .stderr(log)
                .spawn()
                .with_context(|| format!("starting the worker for {}", job.name))?;
            eprintln!("[{}/{total}] start {} on worker w{slot}", finished.len(), job.name);
            running.push((slot, job, child, std::time::Instant::now()));
        }
        if running.is_empty() && !pending.is_empty() {
            bail!("{} jobs wait for each other and can never start", pending.len());
        }
        std::thread::sleep(std::time::Duration::from_millis(200));
        let mut index = 0;
        while index < running.len() {
            if let Some(Reaped { ok, cpu_seconds, signal }) = reap(&running[index].2)? {
                let (slot, job, _, started) = running.remove(index);
                let seconds = started.elapsed().as_secs_f64();
                let log = PathBuf::from("build/run").join(format!("w{slot}")).join(&job.log);
                let done = finished.len() + 1;
                let bar = progress_bar(done, total);
                if ok {
                    eprintln!("{bar} [{done}/{total}] done  {} in {seconds:.1} s", job.name);
                } else {
                    eprintln!("{bar} [{done}/{total}] FAIL  {} after {seconds:.1} s (log: {})", job.name, log.display());
                }
                ended_names.insert(job.name.clone());
                let job = Finished { name: job.name, log, seconds, cpu_seconds, ok, signal };
                // keep the other workers going and report the first failure of `ended` at the end
                if let Err(error) = ended(&job) {
                    eprintln!("ibra: after {}: {error:#}", job.name);
                    problem.get_or_insert(error);
                }
                finished.push(job);
                free.push(slot);
            } else {
                index += 1;
            }
        }
    }
    match problem {
        Some(error) => Err(error),
        None => Ok(finished),
    }
}

/// How a worker ended.
#[derive(Debug, PartialEq)]
struct Reaped {
    ok: bool,
    cpu_seconds: f64,
    signal: Option<i32>,
}

/// How a worker has ended, or `None` while it runs. The child is reaped with wait4, because the
/// standard library's wait drops its resource usage.
fn reap(child: &std::process::Child) -> Result<Option<Reaped>> {
    let mut status = 0;
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    let pid = unsafe { libc::wait4(child.id() as libc::pid_t, &mut status, libc::WNOHANG, &mut usage) };
    if pid == 0 {
        return Ok(None);
    }
    if pid < 0 {
        bail!("waiting for worker {}: {}", child.id(), std::io::Error::last_os_error());
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    let ok = libc::WIFEXITED(status) && libc::WEXITSTATUS(status) == 0;
    let signal = libc::WIFSIGNALED(status).then(|| libc::WTERMSIG(status));
    Ok(Some(Reaped { ok, cpu_seconds: seconds(usage.ru_utime) + seconds(usage.ru_stime), signal }))
}

/// Characterises one cell at every corner in one libngspice session, in a worker process. With
/// `part`, it measures only that part of the cell's toggles into the cache and writes nothing; with
/// `join`, it writes the cell from grid points its parts stored, and a point missing there fails.
#[allow(clippy::too_many_arguments)]
pub fn char_job(kit: &Kit, cell: &str, corners: &[String], out: &str, cache: Option<&Path>, step: &str, part: Option<(usize, usize)>, join: bool, constraints: bool) -> Result<()> {
    let step = Step::parse(step)?;
    let started = std::time::Instant::now();
    if corners.is_empty() {
        bail!("char-job needs at least one corner");
    }
    if corners.len() > 1 && !out.contains("{corner}") {
        bail!("--out {out} must hold {{corner}} when more than one corner is characterised");
    }
    if (part.is_some() || join) && cache.is_none() {
        bail!("a part or join job needs the cache, through which the parts of a cell are joined");
    }
    if part.is_some() && join {
        bail!("a job is either a part or a join");
    }
    let cache = match cache {
        Some(root) if join => Some(crate::sim::cache::Cache::open(root, &[kit.osdi()?])?.stored_only("nldm point")),
        Some(root) => Some(crate::sim::cache::Cache::open(root, &[kit.osdi()?])?),
        None => None,
    };
    let mut progress = |line: &str| {
        eprintln!("{:8.1} s  {line}", started.elapsed().as_secs_f64());
    };

    // one session serves every corner: the OSDI file is loaded once, each model file read once
    let mut session = crate::sim::session::Session::start(kit)?;
    let mut failed = Vec::new();
    for corner in corners {
        let corner_started = std::time::Instant::now();
        let before = (super::RunCounts::now(), cpu_seconds());
        let output = corner_path(out, corner);
        let result = (|| -> Result<()> {
            let target = kit.target(cell)?;
            let corner_target = kit.corner(corner, &target.flavour)?;

            // a cell that stores a bit is measured from the states of its machine
            let read = crate::discover::read(kit, cell, None)?;
            if crate::seq::stores_state(&read.circuit)? {
                if part.is_some() {
                    bail!("{cell} stores a bit, and a sequential cell is characterised as one job");
                }
                let files: Vec<std::path::PathBuf> = corner_target.liberty.iter().chain(&corner_target.sequential).cloned().collect();
                let shipped = crate::liberty::header::read_shipped(&files)?;
                let model = crate::seq::char::characterise(kit, &read, corner, &shipped, cache.as_ref(), step, constraints, &mut session, &mut progress)?;
                let text = crate::liberty::write::write_cell_library(&shipped.header, &model)?;
                return write_atomically(&output, &text);
            }
            drop(read);
            let shipped = crate::liberty::header::read_shipped(&corner_target.liberty)?;
            if let (Some(part), Some(cache)) = (part, cache.as_ref()) {
                let toggles = super::measure_part(kit, cell, corner, &shipped, cache, step, part, &mut session, &mut progress)?;
                eprintln!("{cell} at {corner}: part {} of {} measured {toggles} toggles", part.0, part.1);
                return Ok(());
            }
            let characterised = super::characterise(kit, cell, corner, &shipped, cache.as_ref(), step, &mut session, &mut progress)?;
            let text = crate::liberty::write::write_cell_library(&shipped.header, &characterised.model)?;
            if let Some(cause) = characterised.withheld {
                let aside = withheld_path(&output)?;
                write_atomically(&aside, &text)?;
                bail!("{cause}; the model is written to {} and not to the library", aside.display());
            }
            // written through a temporary file, so a failed corner leaves nothing behind
            write_atomically(&output, &text)
        })();
        if let Err(error) = result {
            eprintln!("ibra: {cell} at {corner}: {error:#}");
            failed.push(corner.clone());
            // the next corner starts from an empty session; a session that cannot be emptied ends the job
            if session.deck().is_some() {
                session.unload().with_context(|| format!("{cell}: emptying the session after {corner} failed"))?;
            }
            continue;
        }
        let (stats, cpu) = (super::RunCounts::now().since(before.0), cpu_seconds());
        let done = match part {
            Some((k, n)) => format!("part {k} of {n} measured"),
            None => format!("written {}", output.display()),
        };
        eprintln!(
            "{cell} at {corner}: {done} in {:.1} s, cpu {:.1} s, {} transients, {} time points, {} reruns with a held step, {} reruns at the reference step",
            corner_started.elapsed().as_secs_f64(),
            cpu - before.1,
            stats.transients,
            stats.time_points,
            stats.held_reruns,
            stats.reruns
        );
    }
    let stats = super::RunCounts::now();
    let (hits, misses) = cache.as_ref().map_or((0, 0), |cache| cache.counts());
    let cached = match &cache {
        Some(_) => format!(", cache {hits} hits, {misses} misses"),
        None => ", no cache".to_string(),
    };
    let counts = JobStats { transients: stats.transients, time_points: stats.time_points, held_reruns: stats.held_reruns, reruns: stats.reruns, cache_hits: hits, cache_misses: misses };
    eprintln!("{STATS_TAG}{}", serde_json::to_string(&counts)?);
    eprintln!(
        "{cell}: {} of {} corners in {:.1} s, cpu {:.1} s, {} transients, {} time points, {} reruns with a held step, {} reruns at the reference step, {} model files read{cached}",
        corners.len() - failed.len(),
        corners.len(),
        started.elapsed().as_secs_f64(),
        cpu_seconds(),
        stats.transients,
        stats.time_points,
        stats.held_reruns,
        stats.reruns,
        session.files_read()
    );
    if !failed.is_empty() {
        bail!("{cell} failed at {}", failed.join(", "));
    }
    Ok(())
}

/// Writes through a temporary file and a rename, so a failed run leaves nothing half-written.
pub fn write_atomically(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    }
    let mut name = path.as_os_str().to_owned();
    name.push(".tmp");
    let temporary = PathBuf::from(name);
    let mut file = std::fs::File::create(&temporary).with_context(|| format!("creating {}", temporary.display()))?;
    file.write_all(text.as_bytes())?;
    file.sync_all()?;
    std::fs::rename(&temporary, path).with_context(|| format!("renaming {}", temporary.display()))?;
    Ok(())
}

/// User and system time of this process so far.
pub fn cpu_seconds() -> f64 {
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    if unsafe { libc::getrusage(libc::RUSAGE_SELF, &mut usage) } != 0 {
        return f64::NAN;
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    seconds(usage.ru_utime) + seconds(usage.ru_stime)
}

/// `[#####...............]` for `done` of `total`, twenty characters wide.
pub fn progress_bar(done: usize, total: usize) -> String {
    let filled = (20 * done).checked_div(total).unwrap_or(20).min(20);
    format!("[{}{}]", "#".repeat(filled), ".".repeat(20 - filled))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_withheld_model_goes_beside_the_library_file() {
        let path = withheld_path(Path::new("build/lib/tt/cells/FAx1_ASAP7_75t_R.lib")).unwrap();
        assert_eq!(path, Path::new("build/lib/tt/cells/withheld/FAx1_ASAP7_75t_R.lib"));
        assert_eq!(withheld_path(Path::new("FAx1_ASAP7_75t_R.lib")).unwrap(), Path::new("withheld/FAx1_ASAP7_75t_R.lib"));
        assert!(withheld_path(Path::new("build/lib/..")).is_err(), "an output with no file name");
        assert!(withheld_path(Path::new("")).is_err());
    }

    #[test]
    fn one_toggle_over_the_limit_splits() {
        // ten toggles of a 7x7 grid fill a limit of 490 transients exactly
        assert_eq!(part_count(10, 49, 490), 1);
        assert_eq!(part_count(11, 49, 490), 2);
        assert_eq!(part_count(20, 49, 490), 2);
        assert_eq!(part_count(21, 49, 490), 3);

        // a toggle over the limit alone is its own part; a cell with nothing to sweep is one job
        assert_eq!(part_count(3, 500, 490), 3);
        assert_eq!(part_count(0, 49, 490), 1);
        assert_eq!(part_count(5, 0, 490), 1);
    }

    #[test]
    fn plans_a_kit_cell_at_its_limit_and_one_toggle_past() {
        // AOI211xp5 has eight toggles of 49 grid points at TT and three corners' worth at TT, SS and FF
        let kit = Kit::named("asap7").unwrap();
        let cells = ["AOI211xp5_ASAP7_75t_R".to_string()];
        let tt = ["TT".to_string()];
        let at_limit = plan_cells(&kit, &cells, &tt, 392, 1);
        println!("{at_limit:?}");
        assert_eq!(at_limit[0], CellPlan { cell: cells[0].clone(), toggles: 8, per_toggle: 49, parts: 1 });
        assert_eq!(plan_cells(&kit, &cells, &tt, 391, 1)[0].parts, 2);
        let three = ["TT".to_string(), "SS".to_string(), "FF".to_string()];
        assert_eq!(plan_cells(&kit, &cells, &three, 8 * 147, 1)[0].parts, 1);
        assert_eq!(plan_cells(&kit, &cells, &three, 8 * 147 - 1, 1)[0].parts, 2);

        // a cell that cannot be discovered is planned as one job, which then fails with its cause
        let unknown = plan_cells(&kit, &["NOCELLx1_ASAP7_75t_R".to_string()], &tt, 1, 1);
        assert_eq!(unknown[0].parts, 1);
    }

    #[test]
    fn parts_cover_every_toggle_once() {
        for (toggles, parts) in [(8, 8), (441, 9), (441, 10), (11, 2), (1, 1)] {
            let ranges: Vec<_> = (1..=parts).map(|k| part_range(toggles, (k, parts)).unwrap()).collect();
            println!("{toggles} toggles in {parts} parts: {ranges:?}");
            assert_eq!(ranges[0].start, 0);
            assert_eq!(ranges.last().unwrap().end, toggles);
            assert!(ranges.windows(2).all(|pair| pair[0].end == pair[1].start));
            let lengths: Vec<usize> = ranges.iter().map(|range| range.len()).collect();
            assert!(lengths.iter().max().unwrap() - lengths.iter().min().unwrap() <= 1);
        }
        assert!(part_range(8, (0, 2)).is_err());
        assert!(part_range(8, (3, 2)).is_err());
        assert!(part_range(2, (1, 3)).is_err());
    }

    /// A job that runs this test binary: `--list` ends well at once, an unknown flag fails.
    fn quick(name: &str, ok: bool, after: &[&str]) -> WorkerJob {
        let args = vec![if ok { "--list" } else { "--no-such-flag" }.into()];
        WorkerJob { name: name.to_string(), args, log: format!("ibra-run-jobs-test-{name}.log"), after: after.iter().map(|name| name.to_string()).collect() }
    }

    #[test]
    fn a_job_waits_for_the_jobs_it_comes_after() {
        // the join is first in the list, yet starts only after both parts, one of which fails
        let jobs = vec![quick("cell.join", true, &["cell.part1of2", "cell.part2of2"]), quick("cell.part1of2", true, &[]), quick("cell.part2of2", false, &[]), quick("other", true, &[])];
        let mut order = Vec::new();
        let finished = run_jobs(jobs, 1, &mut |job| {
            order.push((job.name.clone(), job.ok));
            Ok(())
        })
        .unwrap();
        println!("{order:?}");
        let names: Vec<&str> = order.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(names, ["cell.part1of2", "cell.part2of2", "cell.join", "other"]);
        assert!(!order[1].1 && order[2].1);
        assert_eq!(finished.len(), 4);

        // a job that waits for one not in the run is refused before any starts
        let error = run_jobs(vec![quick("cell.join", true, &["cell.part3of2"])], 1, &mut |_| Ok(())).err().unwrap();
        assert!(error.to_string().contains("waits for cell.part3of2"), "{error}");

        // jobs that wait for each other can never start
        let error = run_jobs(vec![quick("a", true, &["b"]), quick("b", true, &["a"])], 1, &mut |_| Ok(())).err().unwrap();
        assert!(error.to_string().contains("can never start"), "{error}");
    }

    #[test]
    fn a_failure_of_the_record_ends_the_run_after_every_job() {
        let jobs = vec![quick("first", true, &[]), quick("second", true, &[])];
        let mut seen = 0;
        let error = run_jobs(jobs, 1, &mut |_| {
            seen += 1;
            anyhow::bail!("the record cannot be written")
        })
        .err()
        .unwrap();
        assert_eq!(seen, 2, "a job was left behind");
        assert!(error.to_string().contains("cannot be written"));
    }

    #[test]
    fn a_worker_stopped_by_a_signal_says_so() {
        let mut child = std::process::Command::new("sleep").arg("30").spawn().unwrap();
        child.kill().unwrap();
        let mut reaped = None;
        for _ in 0..100 {
            reaped = reap(&child).unwrap();
            if reaped.is_some() {
                break;
            }
            std::thread::sleep(std::time::Duration::from_millis(20));
        }
        let reaped = reaped.expect("the killed worker is reaped");
        assert_eq!((reaped.ok, reaped.signal), (false, Some(libc::SIGKILL)));

        // the record names the signal, and a worker that failed on its own keeps its own line
        let log = std::env::temp_dir().join(format!("ibra-signal-test-{}.log", std::process::id()));
        std::fs::write(&log, "   12.0 s  INVx1_ASAP7_75t_R: A -> Y\nibra: INVx1_ASAP7_75t_R at TT: its own error\n").unwrap();
        let finished = |signal| Finished { name: "INVx1_ASAP7_75t_R".into(), log: log.clone(), seconds: 1.0, cpu_seconds: 1.0, ok: false, signal };
        assert_eq!(job_outcome(&finished(Some(15)), 49).unwrap().cause.unwrap(), "ibra: the worker was stopped by signal 15");
        assert_eq!(job_outcome(&finished(None), 49).unwrap().cause.unwrap(), "ibra: INVx1_ASAP7_75t_R at TT: its own error");
        std::fs::remove_file(&log).unwrap();
    }

    #[test]
    fn reads_a_workers_counts_once() {
        let counts = JobStats { transients: 392, time_points: 173_353, held_reruns: 2, reruns: 1, cache_hits: 16, cache_misses: 408 };
        let log = format!("   12.0 s  AOI211xp5_ASAP7_75t_R: A1 -> Y when A2=0\n{STATS_TAG}{}\nAOI211xp5_ASAP7_75t_R: 1 of 1 corners\n", serde_json::to_string(&counts).unwrap());
        assert_eq!(job_stats(&log).unwrap(), counts);

        // missing, given twice, or garbled
        assert!(job_stats("AOI211xp5_ASAP7_75t_R: 1 of 1 corners\n").unwrap_err().contains("no counts"));
        let twice = format!("{log}{STATS_TAG}{}\n", serde_json::to_string(&counts).unwrap());
        assert!(job_stats(&twice).unwrap_err().contains("twice"));
        let garbled = format!("{STATS_TAG}{{\"transients\": 392, \"time_points\": \"many\"}}\n");
        let problem = job_stats(&garbled).unwrap_err();
        println!("{problem}");
        assert!(problem.contains("cannot be read"));
    }

    #[test]
    fn plans_cells_in_list_order_on_several_threads() {
        let kit = Kit::named("asap7").unwrap();
        let cells: Vec<String> = ["INVx1", "AOI211xp5", "NAND2xp5"].iter().map(|base| format!("{base}_ASAP7_75t_R")).collect();
        let plans = plan_cells(&kit, &cells, &["TT".to_string()], 2_500, 2);
        let names: Vec<&str> = plans.iter().map(|plan| plan.cell.as_str()).collect();
        assert_eq!(names, ["INVx1_ASAP7_75t_R", "AOI211xp5_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]);
        assert_eq!(plans.iter().map(|plan| plan.toggles).collect::<Vec<_>>(), [1, 8, 2]);
    }
}
