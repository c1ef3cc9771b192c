// ibra command line

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use ibra::kit::{read_cell_list, Kit};
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "ibra", about = "Inferred Boolean and Related Arcs: cell function, arcs and Liberty from transistors")]
struct Cli {
    /// Kit description under kits/ (default asap7; lint takes it from the cell's name)
    #[arg(long, global = true)]
    kit: Option<String>,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Report netlist faults: source loops, undriven gates, wrong element letters, tie outputs wired to a rail
    Lint {
        /// A kit cell name, or a SPICE file (its kit cells and top cells, and its top-level cards as a deck)
        target: String,
        /// Lint only this subcircuit of the file
        #[arg(long)]
        cell: Option<String>,
        /// Model files to resolve device names against, in place of the kit's
        #[arg(long, num_args = 1..)]
        models: Vec<PathBuf>,
    },
    /// Print a cell's function, arcs with their when conditions, and default arcs
    Discover {
        cell: String,
        /// Read the cell from this netlist instead of the kit's
        #[arg(long)]
        netlist: Option<PathBuf>,
        #[arg(long)]
        json: bool,
    },
    /// Characterise cells into one Liberty file per cell, flavour and corner
    Char {
        /// Cell list: base names, each taken in every flavour of --flavours, or full names
        /// (AOI211xp5_ASAP7_75t_L), each taken as it is
        #[arg(long)]
        cells: PathBuf,
        #[arg(long, value_delimiter = ',', default_value = "R")]
        flavours: Vec<String>,
        /// Corners, comma-separated (`TT,SS,FF`); each worker runs every corner of its cell
        #[arg(long, value_delimiter = ',', default_value = "TT")]
        corner: Vec<String>,
        #[arg(long)]
        jobs: Option<usize>,
        /// Folder of the per-cell libraries, where `{corner}` stands for the corner in lower case
        /// (default build/lib/{corner}/cells); with more than one corner it must hold `{corner}`
        #[arg(long)]
        out: Option<String>,
        /// Folder of the result cache, shared by every job
        #[arg(long, default_value = ibra::sim::cache::DEFAULT_ROOT)]
        cache: PathBuf,
        /// Maximum time step rule: `reference`, `reference/N`, or METHOD/DIVISOR[+ramp] (`gear/20`)
        #[arg(long, default_value = ibra::char::nldm::DEFAULT_STEP)]
        step: String,
        /// Pending list: a failed cell that stands there as `KIT:liberty:CELL/CORNER/present` is
        /// left out of the library instead of failing the run
        #[arg(long)]
        pending: Option<PathBuf>,
    },
    /// One characterisation job, run by `char` in its own worker process
    #[command(hide = true)]
    CharJob {
        #[arg(long)]
        cell: String,
        #[arg(long, value_delimiter = ',')]
        corner: Vec<String>,
        /// The cell's library, where `{corner}` stands for the corner in lower case
        #[arg(long)]
        out: String,
        /// Folder of the result cache; without it every point is run
        #[arg(long)]
        cache: Option<PathBuf>,
        #[arg(long, default_value = ibra::char::nldm::DEFAULT_STEP)]
        step: String,
    },
    /// Compare two libraries entry by entry: timing tables, pin capacitance and leakage
    Compare {
        reference: PathBuf,
        candidate: PathBuf,
        /// Allowed share of the reference value
        #[arg(long, default_value_t = 0.005)]
        relative: f64,
        /// Allowed difference of a time, in ps, where it is larger than the share
        #[arg(long, default_value_t = 0.2)]
        picoseconds: f64,
    },
    /// Compare what the netlist gives with the shipped Liberty or with simulation
    Check {
        #[command(subcommand)]
        check: Check,
    },
    /// Simulate every single-input toggle of one cell, run by `check arcs` in its own worker process
    #[command(hide = true)]
    ConfirmJob {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        out: PathBuf,
        #[arg(long)]
        netlist: Option<PathBuf>,
    },
    /// Write a report from signoff's output
    Report {
        #[command(subcommand)]
        report: Report,
    },
    /// Print the pending list; exit 1 when it holds a row that an accuracy gate forbids
    Pending {
        #[arg(default_value = "signoff/pending")]
        file: PathBuf,
    },
    /// Merge per-cell libraries into one
    Merge {
        libraries: Vec<PathBuf>,
        #[arg(short, long)]
        output: PathBuf,
        #[arg(long)]
        name: String,
    },
}

/// Cells to check: full names, or a list of base names in each flavour.
#[derive(clap::Args)]
struct Selection {
    cells: Vec<String>,
    /// A file of base names, one a line
    #[arg(long = "cells", value_name = "LIST")]
    list: Option<PathBuf>,
    #[arg(long, value_delimiter = ',', default_value = "R")]
    flavours: Vec<String>,
    #[arg(long, default_value = "TT")]
    corner: String,
    /// Read the one cell named from this netlist instead of the kit's
    #[arg(long)]
    netlist: Option<PathBuf>,
}

#[derive(Subcommand)]
enum Report {
    /// Delay and slew errors per flavour, against the kit's tables and against signoff's ngspice runs
    Histogram {
        /// signoff's output folder of the run to read
        #[arg(long, default_value = "build/signoff/asap7")]
        signoff: PathBuf,
        #[arg(long, default_value = "TT")]
        corner: String,
        /// The report, in Markdown
        #[arg(long)]
        out: PathBuf,
        /// Folder of the PNG plots
        #[arg(long, default_value = "build/reports")]
        plots: PathBuf,
        /// Words naming the run, for the report
        #[arg(long, default_value = "ibra report histogram")]
        run: String,
    },
    /// Verdict, worst arcs item and kit median of every cell, flavour and corner of a release run
    Release {
        /// signoff's output folder of the release run
        #[arg(long, default_value = "build/signoff/asap7-release")]
        signoff: PathBuf,
        /// The report, in Markdown
        #[arg(long)]
        out: PathBuf,
        /// Words naming the run, for the report
        #[arg(long, default_value = "ibra report release")]
        run: String,
    },
}

#[derive(Subcommand)]
enum Check {
    /// The function inferred from the netlist equals the shipped Liberty's, vector by vector
    Function {
        #[command(flatten)]
        selection: Selection,
    },
    /// Every leakage state of a written library against an independent `ngspice -b` operating point
    Leakage {
        /// The written library
        library: PathBuf,
        /// Read the cells that this netlist defines from it instead of the kit's
        #[arg(long)]
        netlist: Option<PathBuf>,
        /// The library's corner, whose models are run
        #[arg(long, default_value = "TT")]
        corner: String,
        /// Folder for the decks and ngspice's output
        #[arg(long, default_value = "build/check/leakage")]
        work: PathBuf,
    },
    /// A chain of library cells timed by OpenSTA against the same chain in ngspice
    Path {
        /// The written library
        library: PathBuf,
        #[arg(long, default_value = "build/check/path")]
        work: PathBuf,
        /// Write the per-stage table here
        #[arg(long)]
        report: Option<PathBuf>,
        /// Words naming the run, for the report
        #[arg(long, default_value = "ibra check path")]
        run: String,
    },
    /// The arcs and senses from the netlist equal those that simulation shows, toggle by toggle
    Arcs {
        #[command(flatten)]
        selection: Selection,
        #[arg(long)]
        jobs: Option<usize>,
        /// Write the per-cell table here
        #[arg(long)]
        report: Option<PathBuf>,
        /// Words naming the run, for the report
        #[arg(long, default_value = "ibra check arcs")]
        run: String,
    },
}

fn bad(message: impl Into<String>) -> anyhow::Error {
    ibra::input_error(message)
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match run(cli) {
        Ok(code) => code,
        Err(error) => {
            if let Some(input) = error.downcast_ref::<ibra::InputError>() {
                eprintln!("ibra: {input}");
                ExitCode::from(2)
            } else {
                eprintln!("ibra: {error:#}");
                ExitCode::from(1)
            }
        }
    }
}

fn run(cli: Cli) -> Result<ExitCode> {
    if let Command::Lint { target, cell, models } = &cli.command {
        return lint(cli.kit.as_deref(), target, cell.as_deref(), models);
    }
    let kit = Kit::named(cli.kit.as_deref().unwrap_or("asap7")).map_err(|error| bad(format!("{error:#}")))?;
    match cli.command {
        Command::Lint { .. } => unreachable!("lint returned above"),
        Command::Discover { cell, netlist, json } => discover(&kit, &cell, netlist.as_deref(), json),
        Command::Char { cells, flavours, corner, jobs, out, cache, step, pending } => char_cells(&kit, &cells, &flavours, &corner, jobs, out.as_deref(), &cache, &step, pending.as_deref()),
        Command::CharJob { cell, corner, out, cache, step } => char_job(&kit, &cell, &corner, &out, cache.as_deref(), &step),
        Command::Compare { reference, candidate, relative, picoseconds } => compare(&reference, &candidate, relative, picoseconds),
        Command::Merge { libraries, output, name } => merge(&libraries, &output, &name),
        Command::Check { check: Check::Function { selection } } => check_function(&kit, &selection),
        Command::Check { check: Check::Arcs { selection, jobs, report, run } } => check_arcs(&kit, &selection, jobs, report.as_deref(), &run),
        Command::Check { check: Check::Path { library, work, report, run } } => check_path(&kit, &library, &work, report.as_deref(), &run),
        Command::Check { check: Check::Leakage { library, netlist, corner, work } } => check_leakage(&kit, &library, &corner, netlist.as_deref(), &work),
        Command::Report { report: Report::Histogram { signoff, corner, out, plots, run } } => report_histogram(&signoff, &corner, &out, &plots, &run),
        Command::Report { report: Report::Release { signoff, out, run } } => {
            let release = ibra::report::release::read(&signoff)?;
            write_atomically(&out, &ibra::report::release::report(&release, &run)?)?;
            eprintln!("wrote {}", out.display());
            Ok(ExitCode::SUCCESS)
        }
        Command::ConfirmJob { cell, corner, out, netlist } => confirm_job(&kit, &cell, &corner, &out, netlist.as_deref()),
        Command::Pending { file } => pending(&file),
    }
}

fn lint(kit_name: Option<&str>, target: &str, cell: Option<&str>, models: &[PathBuf]) -> Result<ExitCode> {
    use ibra::lint::{cells_of, lint_netlist, top_cells, Rules, Scope, Severity};

    // a kit cell by name, or a file
    let path = Path::new(target);
    let looks_like_file = target.contains('/') || [".sp", ".spice", ".cdl", ".cir"].iter().any(|extension| target.ends_with(extension));
    let (file, cell, named_kit) = if path.is_file() {
        (path.to_path_buf(), cell.map(str::to_string), None)
    } else if looks_like_file {
        return Err(bad(format!("netlist {target} not found")));
    } else {
        let kit = match kit_name {
            Some(name) => Kit::named(name),
            None => ibra::kit::kit_of(target),
        }
        .map_err(|error| bad(format!("{error:#}")))?;
        let file = kit.netlist_of(target).map_err(|error| bad(format!("{error:#}")))?;
        (file, Some(target.to_string()), Some(kit))
    };
    let netlist = ibra::spice::parse::parse_file(&file).map_err(|error| bad(error.to_string()))?;
    if let Some(cell) = &cell {
        if netlist.subckt(cell).is_none() {
            return Err(bad(format!("{} holds no subcircuit {cell}", file.display())));
        }
    }

    // the kit from --kit, or from the names of the file's cells
    let kit = match (named_kit, kit_name) {
        (Some(kit), _) => kit,
        (None, Some(name)) => Kit::named(name).map_err(|error| bad(format!("{error:#}")))?,
        (None, None) => {
            let cells: Vec<&str> = match &cell {
                Some(cell) => vec![cell.as_str()],
                None => top_cells(&netlist).into_iter().chain(netlist.top.iter().filter(|element| element.letter == 'X').filter_map(|element| element.reference.as_deref())).collect(),
            };
            let mut kits: Vec<Kit> = Vec::new();
            for name in cells {
                if let Ok(kit) = ibra::kit::kit_of(name) {
                    if !kits.iter().any(|known| known.name == kit.name) {
                        kits.push(kit);
                    }
                }
            }
            match kits.len() {
                1 => kits.remove(0),
                0 => return Err(bad(format!("no kit names the cells of {}; give --kit", file.display()))),
                _ => return Err(bad(format!("{} holds cells of more than one kit; give --kit", file.display()))),
            }
        }
    };
    let models = if models.is_empty() { None } else { Some(models) };
    let mut rules = Rules::for_kit(&kit, models).map_err(|error| bad(format!("{error:#}")))?;
    let folder = file.parent().map(Path::to_path_buf).unwrap_or_default();
    rules.add_includes(&netlist, &folder).map_err(|error| bad(format!("{error:#}")))?;

    // lint and report
    let cells = match &cell {
        Some(cell) => vec![cell.as_str()],
        None => cells_of(&netlist, &kit),
    };
    let deck = cell.is_none() && !netlist.top.is_empty();
    let findings = lint_netlist(&netlist, &cells, deck, &rules, Scope::Netlist).map_err(|error| bad(format!("{error:#}")))?;
    for finding in &findings {
        println!("{finding}");
    }
    let failures = findings.iter().filter(|finding| finding.severity == Severity::Finding).count();
    let deck_note = if deck { " and its top level" } else { "" };
    eprintln!("lint {}: {failures} findings, {} notes, {} cells{deck_note} (kit {})", file.display(), findings.len() - failures, cells.len(), kit.name);
    Ok(if failures > 0 { ExitCode::from(1) } else { ExitCode::SUCCESS })
}

fn discover(kit: &Kit, cell: &str, netlist: Option<&Path>, json: bool) -> Result<ExitCode> {
    kit.target(cell).map_err(|error| bad(format!("{error:#}")))?;
    if let Some(path) = netlist {
        if !path.is_file() {
            return Err(bad(format!("netlist {} not found", path.display())));
        }
    }
    let found = ibra::discover::discover(kit, cell, netlist)?;
    let text = if json {
        serde_json::to_string_pretty(&ibra::arcs::discover_json(cell, &found.table, &found.arcs, &found.non_arcs, &found.defaults)?)?
    } else {
        ibra::arcs::discover_text(cell, &found.table, &found.arcs, &found.defaults)?
    };
    println!("{text}");
    Ok(ExitCode::SUCCESS)
}

/// Fills `{corner}` of an output path with the corner's name in lower case.
fn corner_path(pattern: &str, corner: &str) -> PathBuf {
    PathBuf::from(pattern.replace("{corner}", &corner.to_lowercase()))
}

#[allow(clippy::too_many_arguments)]
fn char_cells(kit: &Kit, list: &Path, flavours: &[String], corners: &[String], jobs: Option<usize>, out: Option<&str>, cache: &Path, step: &str, pending: Option<&Path>) -> Result<ExitCode> {
    // check every input before any work starts
    ibra::char::nldm::Step::parse(step).map_err(|error| bad(format!("{error:#}")))?;
    let listed = match pending {
        Some(path) => ibra::pending::read(path).map_err(|error| bad(format!("{error:#}")))?,
        None => Vec::new(),
    };
    let mut seen = std::collections::BTreeSet::new();
    for corner in corners {
        if !seen.insert(corner.to_uppercase()) {
            return Err(bad(format!("corner {corner} is named twice")));
        }
    }
    let cells = read_cell_list(list).map_err(|error| bad(format!("{error:#}")))?;
    let mut targets = Vec::new();
    for entry in &cells {
        // a full name (AOI211xp5_ASAP7_75t_L) is taken as it is; a base name in every flavour
        let names = match kit.split(entry) {
            Ok(_) => vec![entry.clone()],
            Err(_) => flavours.iter().map(|flavour| kit.full_name(entry, flavour)).collect::<Result<Vec<_>>>().map_err(|error| bad(format!("{error:#}")))?,
        };
        for full in names {
            let target = kit.target(&full).map_err(|error| bad(format!("{error:#}")))?;
            for corner in corners {
                kit.corner(corner, &target.flavour).map_err(|error| bad(format!("{error:#}")))?;
            }
            if targets.contains(&full) {
                return Err(bad(format!("{full} is listed twice")));
            }
            targets.push(full);
        }
    }
    let pattern = out.unwrap_or("build/lib/{corner}/cells");
    if corners.len() > 1 && !pattern.contains("{corner}") {
        return Err(bad(format!("--out {pattern} must hold {{corner}} when more than one corner is characterised")));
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
            match listed.iter().find(|row| ibra::pending::covers(row, &key)) {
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
    Ok(ExitCode::SUCCESS)
}

fn worker_count(jobs: Option<usize>) -> usize {
    jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)).max(1)
}

/// One run of this program in a worker process: its arguments and the name of its log.
struct WorkerJob {
    name: String,
    args: Vec<std::ffi::OsString>,
    log: String,
}

/// Runs the jobs in their order on `workers` processes, each in its own folder `build/run/w<k>/`
/// with its log there, and returns the name and log of each job that failed.
fn run_workers(jobs: Vec<WorkerJob>, workers: usize) -> Result<Vec<(String, PathBuf)>> {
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

fn char_job(kit: &Kit, cell: &str, corners: &[String], out: &str, cache: Option<&Path>, step: &str) -> Result<ExitCode> {
    let step = ibra::char::nldm::Step::parse(step)?;
    let started = std::time::Instant::now();
    if corners.is_empty() {
        bail!("char-job needs at least one corner");
    }
    if corners.len() > 1 && !out.contains("{corner}") {
        bail!("--out {out} must hold {{corner}} when more than one corner is characterised");
    }
    let cache = match cache {
        Some(root) => Some(ibra::sim::cache::Cache::open(root, &[kit.osdi()?])?),
        None => None,
    };
    let mut progress = |line: &str| {
        eprintln!("{:8.1} s  {line}", started.elapsed().as_secs_f64());
    };

    // one session serves every corner: the OSDI file is loaded once, each model file read once
    let mut session = ibra::sim::session::Session::start(kit)?;
    let mut failed = Vec::new();
    for corner in corners {
        let corner_started = std::time::Instant::now();
        let before = (ibra::char::take_stats(), cpu_seconds());
        let output = corner_path(out, corner);
        let result = (|| -> Result<()> {
            let target = kit.target(cell)?;
            let corner_target = kit.corner(corner, &target.flavour)?;
            let shipped = ibra::liberty::header::read_shipped(&corner_target.liberty)?;
            let model = ibra::char::characterise(kit, cell, corner, &shipped, cache.as_ref(), step, &mut session, &mut progress)?;
            let text = ibra::liberty::write::write_cell_library(&shipped.header, &model)?;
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
        let (stats, cpu) = (ibra::char::take_stats(), cpu_seconds());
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
    let stats = ibra::char::take_stats();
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
    Ok(ExitCode::SUCCESS)
}

fn pending(file: &Path) -> Result<ExitCode> {
    let rows = ibra::pending::read(file)?;
    println!("Pending ({} rows, {}):", rows.len(), file.display());
    for row in &rows {
        println!("  {:<48} {}", row.key, row.reason);
    }
    let gated = ibra::pending::gated(&rows);
    if gated.is_empty() {
        return Ok(ExitCode::SUCCESS);
    }
    for row in gated {
        eprintln!("{}:{}: {} is an accuracy gate and may not stand on the pending list", file.display(), row.line, row.key);
    }
    Ok(ExitCode::from(1))
}

fn merge(libraries: &[PathBuf], output: &Path, name: &str) -> Result<ExitCode> {
    if libraries.is_empty() {
        return Err(bad("merge needs at least one library"));
    }
    for library in libraries {
        if !library.is_file() {
            return Err(bad(format!("library {} not found", library.display())));
        }
    }
    let text = ibra::liberty::merge::merge(libraries, name)?;
    let temporary = output.with_extension("lib.tmp");
    std::fs::write(&temporary, text).with_context(|| format!("writing {}", temporary.display()))?;
    std::fs::rename(&temporary, output)?;
    eprintln!("merged {} libraries into {}", libraries.len(), output.display());
    Ok(ExitCode::SUCCESS)
}


/// Writes through a temporary file and a rename, so a failed run leaves nothing half-written.
fn write_atomically(path: &Path, text: &str) -> Result<()> {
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

/// Full cell names of a selection, each known to the kit; `--netlist` goes with one cell only.
fn selected_cells(kit: &Kit, selection: &Selection) -> Result<Vec<String>> {
    let mut cells = selection.cells.clone();
    if let Some(list) = &selection.list {
        for base in read_cell_list(list).map_err(|error| bad(format!("{error:#}")))? {
            for flavour in &selection.flavours {
                cells.push(kit.full_name(&base, flavour).map_err(|error| bad(format!("{error:#}")))?);
            }
        }
    }
    if cells.is_empty() {
        return Err(bad("name a cell or give --cells LIST"));
    }
    for cell in &cells {
        let target = kit.target(cell).map_err(|error| bad(format!("{error:#}")))?;
        kit.corner(&selection.corner, &target.flavour).map_err(|error| bad(format!("{error:#}")))?;
    }
    if let Some(netlist) = &selection.netlist {
        if cells.len() != 1 {
            return Err(bad("--netlist reads one cell; name exactly one"));
        }
        if !netlist.is_file() {
            return Err(bad(format!("netlist {} not found", netlist.display())));
        }
    }
    Ok(cells)
}

/// The shipped Liberty of each flavour at one corner, read once.
struct ShippedByFlavour<'a> {
    kit: &'a Kit,
    corner: String,
    read: Vec<(String, ibra::liberty::header::ShippedLibrary)>,
}

impl ShippedByFlavour<'_> {
    fn get(&mut self, flavour: &str) -> Result<&ibra::liberty::header::ShippedLibrary> {
        if !self.read.iter().any(|(known, _)| known == flavour) {
            let target = self.kit.corner(&self.corner, flavour)?;
            let library = ibra::liberty::header::read_shipped(&target.liberty).map_err(|error| bad(format!("{error:#}")))?;
            self.read.push((flavour.to_string(), library));
        }
        Ok(&self.read.iter().find(|(known, _)| known == flavour).expect("read above").1)
    }
}

fn check_function(kit: &Kit, selection: &Selection) -> Result<ExitCode> {
    let cells = selected_cells(kit, selection)?;
    let mut shipped = ShippedByFlavour { kit, corner: selection.corner.clone(), read: Vec::new() };
    let mut failed = 0;
    for cell in &cells {
        let found = ibra::discover::discover(kit, cell, selection.netlist.as_deref())?;
        let library = shipped.get(&found.target.flavour)?;
        let Some(kit_cell) = library.cell(cell) else {
            println!("{cell}: FAIL, not in the shipped Liberty of corner {}", selection.corner);
            failed += 1;
            continue;
        };
        let differences = ibra::check::function::compare(&found.table, kit_cell).map_err(|error| bad(format!("{error:#}")))?;
        if differences.is_empty() {
            let vectors = found.table.rows.len();
            let plural = if vectors == 1 { "" } else { "s" };
            println!("{cell}: {} equal to the shipped function over {vectors} vector{plural}", found.table.outputs.join(" and "));
        } else {
            println!("{cell}: FAIL, {} differences", differences.len());
            for difference in &differences {
                println!("  {difference}");
            }
            failed += 1;
        }
    }
    eprintln!("check function: {} cells, {failed} failed", cells.len());
    Ok(if failed > 0 { ExitCode::from(1) } else { ExitCode::SUCCESS })
}

fn check_arcs(kit: &Kit, selection: &Selection, jobs: Option<usize>, report: Option<&Path>, run: &str) -> Result<ExitCode> {
    let cells = selected_cells(kit, selection)?;
    let corner_name = selection.corner.to_lowercase();
    let folder = PathBuf::from("build/check/arcs").join(&corner_name);
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let folder = std::fs::canonicalize(&folder)?;

    // simulate each cell in its own worker, dropping any earlier result first
    let mut worker_jobs = Vec::new();
    for cell in &cells {
        let output = folder.join(format!("{cell}.json"));
        if output.exists() {
            std::fs::remove_file(&output)?;
        }
        let mut args: Vec<std::ffi::OsString> = vec!["--kit".into(), kit.name.clone().into(), "confirm-job".into(), "--cell".into(), cell.into(), "--corner".into(), selection.corner.clone().into(), "--out".into(), output.into_os_string()];
        if let Some(netlist) = &selection.netlist {
            args.push("--netlist".into());
            args.push(std::fs::canonicalize(netlist)?.into_os_string());
        }
        worker_jobs.push(WorkerJob { name: cell.clone(), args, log: format!("{cell}.{corner_name}.confirm.log") });
    }
    let failed_jobs = run_workers(worker_jobs, worker_count(jobs))?;

    // judge each cell's run against its netlist
    let mut results = Vec::new();
    let mut failed = failed_jobs.len();
    for cell in &cells {
        if failed_jobs.iter().any(|(name, _)| name == cell) {
            println!("{cell}: FAIL, its simulation did not finish");
            continue;
        }
        let path = folder.join(format!("{cell}.json"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        let confirmation: ibra::char::confirm::Confirmation = serde_json::from_str(&text).with_context(|| format!("reading {}", path.display()))?;
        if confirmation.cell != *cell {
            bail!("{} holds cell {}, not {cell}", path.display(), confirmation.cell);
        }
        let found = ibra::discover::discover(kit, cell, selection.netlist.as_deref())?;
        let result = ibra::check::arcs::compare(&found.table, &found.arcs, &found.non_arcs, &confirmation)?;
        let dip = result.worst_dip.as_ref().map(|worst| format!(", worst dip {:.1} mV", 1e3 * worst.volts)).unwrap_or_default();
        if result.passed() {
            println!(
                "{cell}: {}/{} arcs, {}/{} non-arcs{} confirmed{dip}",
                result.arcs_confirmed,
                result.arcs_found,
                result.non_arcs_confirmed + result.held_confirmed,
                result.non_arcs_found + result.held_found,
                if result.held_found > 0 { " and held outputs" } else { "" }
            );
        } else {
            println!("{cell}: FAIL, {} differences", result.differences.len());
            for difference in &result.differences {
                println!("  {difference}");
            }
            failed += 1;
        }
        results.push(result);
    }
    if let Some(report) = report {
        write_atomically(report, &ibra::check::arcs::report(&results, &corner_name, run))?;
        eprintln!("check arcs: report written to {}", report.display());
    }
    eprintln!("check arcs: {} cells, {failed} failed", cells.len());
    Ok(if failed > 0 { ExitCode::from(1) } else { ExitCode::SUCCESS })
}

fn confirm_job(kit: &Kit, cell: &str, corner: &str, out: &Path, netlist: Option<&Path>) -> Result<ExitCode> {
    let started = std::time::Instant::now();
    let discovery = ibra::discover::discover(kit, cell, netlist)?;
    let corner_target = kit.corner(corner, &discovery.target.flavour)?;
    let shipped = ibra::liberty::header::read_shipped(&corner_target.liberty)?;
    let conditions = ibra::char::Conditions::from_header(&shipped.header)?;
    let grid = shipped.cell(cell).ok_or_else(|| anyhow::anyhow!("{cell} is not in the shipped Liberty of corner {corner}; its grid is unknown"))?;

    // fastest slew and lightest load of the cell's grid
    let point = match (grid.index_1.first(), grid.index_2.first()) {
        (Some(slew), Some(load)) => Some((slew * conditions.time_unit, load * conditions.capacitance_unit)),
        _ if discovery.table.inputs.is_empty() => None,
        _ => bail!("{cell} has inputs but no grid in the shipped Liberty"),
    };
    let mut session = ibra::sim::session::Session::start(kit)?;
    let mut progress = |line: &str| eprintln!("{:8.1} s  {line}", started.elapsed().as_secs_f64());
    let confirmation = ibra::char::confirm::confirm(&mut session, &discovery, &corner_target.name, corner_target.models.clone(), &conditions, point, &mut progress)?;
    write_atomically(out, &serde_json::to_string_pretty(&confirmation)?)?;
    eprintln!("{cell}: written {} in {:.1} s, {} transients", out.display(), started.elapsed().as_secs_f64(), confirmation.transients);
    Ok(ExitCode::SUCCESS)
}

fn compare(reference: &Path, candidate: &Path, relative: f64, picoseconds: f64) -> Result<ExitCode> {
    use ibra::liberty::compare::{compare_files, Tolerance};
    for path in [reference, candidate] {
        if !path.is_file() {
            return Err(bad(format!("library {} not found", path.display())));
        }
    }
    let tolerance = Tolerance { relative, seconds: picoseconds * 1e-12 };
    let cells = compare_files(reference, candidate, tolerance).map_err(|error| bad(format!("{error:#}")))?;
    let mut outside = 0;
    for cell in &cells {
        let worst = cell.worst_relative.as_ref().map(|entry| format!("{:.3}% at {} ({} against {})", 100.0 * entry.relative(), entry.item, entry.candidate, entry.reference)).unwrap_or_default();
        println!("{}: {} entries, {} outside, worst {worst}", cell.cell, cell.entries, cell.outside.len());
        for entry in &cell.outside {
            println!("  outside: {} {} against {} (allowed {:.4})", entry.item, entry.candidate, entry.reference, entry.allowed);
        }
        outside += cell.outside.len();
    }
    eprintln!("compare: {} cells, {outside} entries outside {:.2}% or {picoseconds} ps", cells.len(), 100.0 * relative);
    Ok(if outside > 0 { ExitCode::from(1) } else { ExitCode::SUCCESS })
}

/// User and system time of this process so far.
fn cpu_seconds() -> f64 {
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    if unsafe { libc::getrusage(libc::RUSAGE_SELF, &mut usage) } != 0 {
        return f64::NAN;
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    seconds(usage.ru_utime) + seconds(usage.ru_stime)
}

/// `[#####...............]` for `done` of `total`, twenty characters wide.
fn progress_bar(done: usize, total: usize) -> String {
    let filled = (20 * done).checked_div(total).unwrap_or(20).min(20);
    format!("[{}{}]", "#".repeat(filled), ".".repeat(20 - filled))
}

fn report_histogram(signoff: &Path, corner: &str, out: &Path, plots: &Path, run: &str) -> Result<ExitCode> {
    if !signoff.is_dir() {
        return Err(bad(format!("signoff output {} not found", signoff.display())));
    }
    let text = ibra::report::histogram(signoff, &corner.to_lowercase(), plots)? + &format!("Made by {run}.\n");
    write_atomically(out, &text)?;
    eprintln!("report histogram: written {} and the plots in {}", out.display(), plots.display());
    Ok(ExitCode::SUCCESS)
}

fn check_leakage(kit: &Kit, library: &Path, corner: &str, netlist: Option<&Path>, work: &Path) -> Result<ExitCode> {
    if !library.is_file() {
        return Err(bad(format!("library {} not found", library.display())));
    }
    if let Some(path) = netlist {
        if !path.is_file() {
            return Err(bad(format!("netlist {} not found", path.display())));
        }
    }
    std::fs::create_dir_all(work).with_context(|| format!("creating {}", work.display()))?;
    let flavour = kit.flavours.keys().next().ok_or_else(|| bad(format!("kit {} names no flavour", kit.name)))?;
    kit.corner(corner, flavour).map_err(|error| bad(format!("{error:#}")))?;
    let cells = ibra::check::leakage::check_library(kit, library, corner, netlist, work)?;
    let mut failed = 0;
    for cell in &cells {
        if cell.differences.is_empty() {
            println!("{}: {} states within 3% or 1 pA x VDD", cell.cell, cell.states);
        } else {
            println!("{}: FAIL, {} differences", cell.cell, cell.differences.len());
            for difference in &cell.differences {
                println!("  {difference}");
            }
            failed += 1;
        }
    }
    eprintln!("check leakage: {} cells, {failed} failed", cells.len());
    Ok(if failed > 0 { ExitCode::from(1) } else { ExitCode::SUCCESS })
}

fn check_path(kit: &Kit, library: &Path, work: &Path, report: Option<&Path>, run: &str) -> Result<ExitCode> {
    if !library.is_file() {
        return Err(bad(format!("library {} not found", library.display())));
    }
    let result = ibra::check::path::run(kit, library, work)?;
    let text = ibra::check::path::report(&result, run);
    print!("{text}");
    if let Some(path) = report {
        write_atomically(path, &text)?;
    }
    Ok(if result.passed() { ExitCode::SUCCESS } else { ExitCode::from(1) })
}
