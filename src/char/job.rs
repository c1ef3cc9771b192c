// Characterisation jobs and worker pool

use super::step::Step;
use crate::input_error;
use crate::kit::{read_cell_list, Kit};
use anyhow::{bail, Context, Result};
use std::io::Write;
use std::path::{Path, PathBuf};

/// Fills `{corner}` of an output path with the corner's name in lower case.
pub fn corner_path(pattern: &str, corner: &str) -> PathBuf {
    PathBuf::from(pattern.replace("{corner}", &corner.to_lowercase()))
}

/// Characterises every cell of `list` at every corner, one worker process a cell, and fails unless
/// each cell and corner was written or is left out by a row of the pending list.
#[allow(clippy::too_many_arguments)]
pub fn char_cells(kit: &Kit, list: &Path, flavours: &[String], corners: &[String], jobs: Option<usize>, out: Option<&str>, cache: &Path, step: &str, pending: Option<&Path>) -> Result<()> {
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
            let stale = folder.join(format!("{cell}.lib"));
            if stale.exists() {
                std::fs::remove_file(&stale).with_context(|| format!("removing {}", stale.display()))?;
            }
        }
        folders.push(std::fs::canonicalize(&folder)?);
    }
    let workers = worker_count(jobs);

    // give the workers the cache by its absolute path, because each runs in its own folder
    std::fs::create_dir_all(cache).with_context(|| format!("creating {}", cache.display()))?;
    let cache = std::fs::canonicalize(cache)?;

    // run the jobs in a fixed order, one worker process and run folder a cell, every corner in it
    let corner_list = corners.join(",");
    let corner_tag = corners.iter().map(|corner| corner.to_lowercase()).collect::<Vec<_>>().join("_");
    // workers run in their own folders, so they get the pattern as an absolute path
    let output_pattern = std::path::absolute(pattern).with_context(|| format!("making {pattern} absolute"))?.to_string_lossy().into_owned();
    let jobs: Vec<WorkerJob> = targets
        .iter()
        .map(|cell| {
            let output = format!("{output_pattern}/{cell}.lib");
            let args = vec![
                "--kit".into(),
                kit.name.clone().into(),
                "char-job".into(),
                "--cell".into(),
                cell.clone().into(),
                "--corner".into(),
                corner_list.clone().into(),
                "--out".into(),
                output.into(),
                "--cache".into(),
                cache.clone().into_os_string(),
                "--step".into(),
                step.into(),
            ];
            WorkerJob { log: format!("{cell}.{corner_tag}.log"), name: cell.clone(), args }
        })
        .collect();
    let total = jobs.len() * corners.len();
    let failed = run_workers(jobs, workers)?;

    // leave out a failed cell and corner that the pending list names, and fail on any other
    let mut unlisted = Vec::new();
    for (cell, log) in &failed {
        let text = std::fs::read_to_string(log).unwrap_or_else(|error| format!("ibra: its log {} cannot be read ({error})", log.display()));
        for (corner, folder) in corners.iter().zip(&folders) {
            if folder.join(format!("{cell}.lib")).is_file() {
                continue;
            }
            let corner_name = corner.to_lowercase();
            let key = format!("{}:liberty:{cell}/{corner_name}/present", kit.name);
            match listed.iter().find(|row| crate::pending::covers(row, &key)) {
                Some(row) => {
                    // name the job's own error next to the listed reason, so that another cause shows
                    let own = format!("ibra: {cell} at {corner}: ");
                    let cause = text
                        .lines()
                        .find(|line| line.starts_with(&own))
                        .or_else(|| text.lines().rev().find(|line| line.starts_with("ibra: ")))
                        .unwrap_or("ibra: no error line in the log");
                    eprintln!("{cell} at {corner}: left out of the library, listed as {} ({}); the job said: {cause}", row.key, row.reason);
                }
                None => unlisted.push(format!("{cell} at {corner}")),
            }
        }
    }
    if !unlisted.is_empty() {
        bail!("{} of {total} cells and corners failed: {}", unlisted.len(), unlisted.join(", "));
    }
    Ok(())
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
}

/// Runs the jobs in their order on `workers` processes, each in its own folder `build/run/w<k>/`
/// with its log there, and returns the name and log of each job that failed.
pub fn run_workers(jobs: Vec<WorkerJob>, workers: usize) -> Result<Vec<(String, PathBuf)>> {
    let exe = std::env::current_exe()?;
    let total = jobs.len();
    let mut pending: std::collections::VecDeque<WorkerJob> = jobs.into_iter().collect();
    let mut running: Vec<(usize, WorkerJob, std::process::Child, std::time::Instant)> = Vec::new();
    let mut free: Vec<usize> = (0..workers).rev().collect();
    let mut failed = Vec::new();
    let mut done = 0;
    while !pending.is_empty() || !running.is_empty() {
        while let (Some(slot), false) = (free.last().copied(), pending.is_empty()) {
            free.pop();
            let job = pending.pop_front().expect("pending is not empty");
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
            eprintln!("[{done}/{total}] start {} on worker w{slot}", job.name);
            running.push((slot, job, child, std::time::Instant::now()));
        }
        std::thread::sleep(std::time::Duration::from_millis(200));
        let mut index = 0;
        while index < running.len() {
            if let Some(status) = running[index].2.try_wait()? {
                let (slot, job, _, started) = running.remove(index);
                done += 1;
                let seconds = started.elapsed().as_secs_f64();
                let bar = progress_bar(done, total);
                if status.success() {
                    eprintln!("{bar} [{done}/{total}] done  {} in {seconds:.1} s", job.name);
                } else {
                    eprintln!("{bar} [{done}/{total}] FAIL  {} after {seconds:.1} s (log: build/run/w{slot}/{})", job.name, job.log);
                    failed.push((job.name, PathBuf::from("build/run").join(format!("w{slot}")).join(&job.log)));
                }
                free.push(slot);
            } else {
                index += 1;
            }
        }
    }
    Ok(failed)
}

/// Characterises one cell at every corner in one libngspice session, in a worker process.
pub fn char_job(kit: &Kit, cell: &str, corners: &[String], out: &str, cache: Option<&Path>, step: &str) -> Result<()> {
    let step = Step::parse(step)?;
    let started = std::time::Instant::now();
    if corners.is_empty() {
        bail!("char-job needs at least one corner");
    }
    if corners.len() > 1 && !out.contains("{corner}") {
        bail!("--out {out} must hold {{corner}} when more than one corner is characterised");
    }
    let cache = match cache {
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
        let before = (super::take_stats(), cpu_seconds());
        let output = corner_path(out, corner);
        let result = (|| -> Result<()> {
            let target = kit.target(cell)?;
            let corner_target = kit.corner(corner, &target.flavour)?;
            let shipped = crate::liberty::header::read_shipped(&corner_target.liberty)?;
            let model = super::characterise(kit, cell, corner, &shipped, cache.as_ref(), step, &mut session, &mut progress)?;
            let text = crate::liberty::write::write_cell_library(&shipped.header, &model)?;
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
        let (stats, cpu) = (super::take_stats(), cpu_seconds());
        eprintln!(
            "{cell} at {corner}: written {} in {:.1} s, cpu {:.1} s, {} transients, {} time points, {} reruns at the reference step",
            output.display(),
            corner_started.elapsed().as_secs_f64(),
            cpu - before.1,
            stats.0 - before.0 .0,
            stats.1 - before.0 .1,
            stats.2 - before.0 .2
        );
    }
    let stats = super::take_stats();
    let cached = match &cache {
        Some(cache) => {
            let (hits, misses) = cache.counts();
            format!(", cache {hits} hits, {misses} misses")
        }
        None => ", no cache".to_string(),
    };
    eprintln!(
        "{cell}: {} of {} corners in {:.1} s, cpu {:.1} s, {} transients, {} time points, {} reruns at the reference step, {} model files read{cached}",
        corners.len() - failed.len(),
        corners.len(),
        started.elapsed().as_secs_f64(),
        cpu_seconds(),
        stats.0,
        stats.1,
        stats.2,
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
