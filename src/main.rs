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
    /// Characterise cells into one Liberty file per cell and flavour
    Char {
        #[arg(long)]
        cells: PathBuf,
        #[arg(long, value_delimiter = ',', default_value = "R")]
        flavours: Vec<String>,
        #[arg(long, default_value = "TT")]
        corner: String,
        #[arg(long)]
        jobs: Option<usize>,
        /// Folder of the per-cell libraries (default build/lib/CORNER/cells)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// One characterisation job, run by `char` in its own worker process
    #[command(hide = true)]
    CharJob {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        corner: String,
        #[arg(long)]
        out: PathBuf,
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
        Command::Char { cells, flavours, corner, jobs, out } => char_cells(&kit, &cells, &flavours, &corner, jobs, out),
        Command::CharJob { cell, corner, out } => char_job(&kit, &cell, &corner, &out),
        Command::Merge { libraries, output, name } => merge(&libraries, &output, &name),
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

fn char_cells(kit: &Kit, list: &Path, flavours: &[String], corner: &str, jobs: Option<usize>, out: Option<PathBuf>) -> Result<ExitCode> {
    // check every input before any work starts
    let cells = read_cell_list(list).map_err(|error| bad(format!("{error:#}")))?;
    let mut targets = Vec::new();
    for base in &cells {
        for flavour in flavours {
            let full = kit.full_name(base, flavour).map_err(|error| bad(format!("{error:#}")))?;
            kit.target(&full).map_err(|error| bad(format!("{error:#}")))?;
            kit.corner(corner, flavour).map_err(|error| bad(format!("{error:#}")))?;
            targets.push(full);
        }
    }
    let corner_name = corner.to_lowercase();
    let out = out.unwrap_or_else(|| PathBuf::from("build/lib").join(&corner_name).join("cells"));
    std::fs::create_dir_all(&out).with_context(|| format!("creating {}", out.display()))?;
    let workers = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)).max(1);
    let exe = std::env::current_exe()?;

    // run the jobs in a fixed order, one worker process and run folder each
    let mut pending: std::collections::VecDeque<String> = targets.into_iter().collect();
    let total = pending.len();
    let mut running: Vec<(usize, String, std::process::Child, std::time::Instant)> = Vec::new();
    let mut free: Vec<usize> = (0..workers).rev().collect();
    let mut failed = Vec::new();
    let mut done = 0;
    while !pending.is_empty() || !running.is_empty() {
        while let (Some(slot), false) = (free.last().copied(), pending.is_empty()) {
            free.pop();
            let cell = pending.pop_front().expect("pending is not empty");
            let run_dir = PathBuf::from("build/run").join(format!("w{slot}"));
            std::fs::create_dir_all(&run_dir)?;
            let log = std::fs::File::create(run_dir.join(format!("{cell}.{corner_name}.log")))?;
            let output = std::fs::canonicalize(&out)?.join(format!("{cell}.lib"));
            let child = std::process::Command::new(&exe)
                .args(["--kit", &kit.name, "char-job", "--cell", &cell, "--corner", corner, "--out"])
                .arg(&output)
                .current_dir(&run_dir)
                .stdout(log.try_clone()?)
                .stderr(log)
                .spawn()
                .with_context(|| format!("starting the worker for {cell}"))?;
            eprintln!("[{done}/{total}] start {cell} on worker w{slot}");
            running.push((slot, cell, child, std::time::Instant::now()));
        }
        std::thread::sleep(std::time::Duration::from_millis(200));
        let mut index = 0;
        while index < running.len() {
            if let Some(status) = running[index].2.try_wait()? {
                let (slot, cell, _, started) = running.remove(index);
                done += 1;
                let seconds = started.elapsed().as_secs_f64();
                if status.success() {
                    eprintln!("[{done}/{total}] done  {cell} in {seconds:.1} s");
                } else {
                    eprintln!("[{done}/{total}] FAIL  {cell} after {seconds:.1} s (log: build/run/w{slot}/{cell}.{corner_name}.log)");
                    failed.push(cell);
                }
                free.push(slot);
            } else {
                index += 1;
            }
        }
    }
    if !failed.is_empty() {
        bail!("{} of {total} jobs failed: {}", failed.len(), failed.join(", "));
    }
    Ok(ExitCode::SUCCESS)
}

fn char_job(kit: &Kit, cell: &str, corner: &str, out: &Path) -> Result<ExitCode> {
    let started = std::time::Instant::now();
    let target = kit.target(cell)?;
    let corner_target = kit.corner(corner, &target.flavour)?;
    let shipped = ibra::liberty::header::read_shipped(&corner_target.liberty)?;
    let mut progress = |line: &str| {
        eprintln!("{:8.1} s  {line}", started.elapsed().as_secs_f64());
    };
    let model = ibra::char::characterise(kit, cell, corner, &shipped, &mut progress)?;
    let text = ibra::liberty::write::write_cell_library(&shipped.header, &model)?;

    // write atomically so that a failed job leaves nothing behind
    let temporary = out.with_extension("lib.tmp");
    let mut file = std::fs::File::create(&temporary).with_context(|| format!("creating {}", temporary.display()))?;
    file.write_all(text.as_bytes())?;
    file.sync_all()?;
    std::fs::rename(&temporary, out)?;
    let stats = ibra::char::take_stats();
    eprintln!("{cell}: written {} in {:.1} s, {} transients, {} time points", out.display(), started.elapsed().as_secs_f64(), stats.0, stats.1);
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

