// ibra command line

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use ibra::char::job::{char_cells, char_job, run_workers, worker_count, write_atomically, CharOptions, WorkerJob};
use ibra::kit::{read_cell_list, Kit};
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
        #[arg(long, default_value = ibra::char::step::DEFAULT_STEP)]
        step: String,
        /// Pending list: a failed cell that stands there as `KIT:liberty:CELL/CORNER/present` is
        /// left out of the library instead of failing the run
        #[arg(long)]
        pending: Option<PathBuf>,
        /// Transients a job may plan, over all its corners, before its cell is split into jobs of
        /// whole toggles that are joined before the Liberty is written
        #[arg(long, default_value_t = ibra::char::job::SPLIT_LIMIT)]
        split: usize,
        /// Write a JSON record of the run: each job's wall and processor time, each cell and corner's outcome
        #[arg(long)]
        record: Option<PathBuf>,
        /// The commit of the sources, kept in the record as it is given
        #[arg(long)]
        commit: Option<String>,
        /// Also measure setup, hold and minimum pulse width of flip-flops and latches
        #[arg(long)]
        constraints: bool,
    },
    /// Group a cell list into the kit sweep's parts, in list order, and print the parts file
    Parts {
        #[arg(long)]
        cells: PathBuf,
        #[arg(long, value_delimiter = ',', default_value = "R")]
        flavours: Vec<String>,
        #[arg(long, value_delimiter = ',', default_value = "TT,SS,FF")]
        corner: Vec<String>,
        /// Transients a part may plan over all its flavours and corners
        #[arg(long, default_value_t = ibra::char::parts::PART_LIMIT)]
        limit: usize,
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
        #[arg(long, default_value = ibra::char::step::DEFAULT_STEP)]
        step: String,
        /// Measure part K of N of the cell's toggles (`K/N`) into the cache and write nothing
        #[arg(long, value_parser = parse_part)]
        part: Option<(usize, usize)>,
        /// Write the cell from grid points its parts stored in the cache; a point missing there fails
        #[arg(long)]
        join: bool,
        /// Also measure setup, hold and minimum pulse width of a flip-flop or latch
        #[arg(long)]
        constraints: bool,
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
    /// Cells written and left out, time and longest job of each sweep run, and the sign-off of its set
    Sweep {
        /// Records of the runs, written by `ibra char --record`
        #[arg(required = true)]
        records: Vec<PathBuf>,
        /// Records of runs of cells as one job each, set beside the same cells in the records of --after
        #[arg(long)]
        before: Vec<PathBuf>,
        /// Records of runs of the cells of --before split into parts and joined
        #[arg(long)]
        after: Vec<PathBuf>,
        /// signoff's output folder of the set's run, when the runs were signed off
        #[arg(long)]
        signoff: Option<PathBuf>,
        /// The report, in Markdown
        #[arg(long)]
        out: PathBuf,
        /// Words naming the run, for the report
        #[arg(long, default_value = "ibra report sweep")]
        run: String,
    },
    /// Run, sign-off, kit median, worst between-points item and cells left out of one part of the kit sweep
    SweepPart {
        /// The parts file, written by `ibra parts`
        #[arg(long)]
        parts: PathBuf,
        /// The part's number in the parts file
        #[arg(long)]
        part: usize,
        /// Record of the part's run, written by `ibra char --record`
        #[arg(long)]
        record: PathBuf,
        /// signoff's output folder of the part's set, asap7-sweep-K
        #[arg(long)]
        signoff: PathBuf,
        /// The report, in Markdown
        #[arg(long)]
        out: PathBuf,
        /// Words naming the run, for the report
        #[arg(long, default_value = "ibra report sweep-part")]
        run: String,
    },
    /// The kit sweep's summary from the part reports of one characteriser hash
    SweepSummary {
        /// Part reports, written by `ibra report sweep-part`
        #[arg(required = true)]
        reports: Vec<PathBuf>,
        /// The parts file, written by `ibra parts`
        #[arg(long)]
        parts: PathBuf,
        /// The summary, in Markdown
        #[arg(long)]
        out: PathBuf,
        /// Join the part reports of this characteriser hash (default: this binary's)
        #[arg(long)]
        hash: Option<String>,
    },
}

#[derive(Subcommand)]
enum Check {
    /// The function inferred from the netlist equals the shipped Liberty's, vector by vector
    Function {
        #[command(flatten)]
        selection: Selection,
        /// Compare with the cells of these Liberty files instead of the kit's shipped ones
        #[arg(long = "liberty", value_name = "FILE")]
        libraries: Vec<PathBuf>,
        /// Write the table of the sequential cells here
        #[arg(long)]
        report: Option<PathBuf>,
        /// Words naming the run, for the report
        #[arg(long, default_value = "ibra check function")]
        run: String,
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
    /// Setup, hold and pulse width tables of a written library against fresh `ngspice -b` searches
    Constraints {
        /// The written library
        library: PathBuf,
        /// The library's corner, whose models are run
        #[arg(long, default_value = "TT")]
        corner: String,
        /// Folder for the decks and ngspice's output
        #[arg(long, default_value = "build/check/constraints")]
        work: PathBuf,
        /// Searches run at a time, each trial one single-threaded ngspice process
        #[arg(long)]
        jobs: Option<usize>,
        /// Write the per-point table here
        #[arg(long)]
        report: Option<PathBuf>,
        /// Words naming the run, for the report
        #[arg(long, default_value = "ibra check constraints")]
        run: String,
    },
    /// Paths timed by OpenSTA on a written library against the same netlist in ngspice: a chain of
    /// cells at TT, and FAx1 CI to SN with SN and CON on unequal loads in every flavour
    Path {
        /// The written library
        library: PathBuf,
        /// The library's corner, whose models are run
        #[arg(long, default_value = "TT")]
        corner: String,
        /// Folder for the netlists, decks and logs, one folder a path and flavour
        #[arg(long, default_value = "build/check/path")]
        work: PathBuf,
        /// Folder of the models left out of the library (default build/lib/<corner>/cells/withheld)
        #[arg(long)]
        withheld: Option<PathBuf>,
        /// Pending list, whose `KIT:liberty:CELL/CORNER/present` row lets a withheld FAx1 be timed
        #[arg(long)]
        pending: Option<PathBuf>,
        /// Write the tables here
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
        Command::Char { cells, flavours, corner, jobs, out, cache, step, pending, split, record, commit, constraints } => {
            let options = CharOptions { jobs, out: out.as_deref(), cache: &cache, step: &step, pending: pending.as_deref(), split, record: record.as_deref(), commit: commit.as_deref(), constraints };
            char_cells(&kit, &cells, &flavours, &corner, &options)?;
            Ok(ExitCode::SUCCESS)
        }
        Command::Parts { cells, flavours, corner, limit } => {
            print!("{}", ibra::char::parts::parts_file(&kit, &cells, &flavours, &corner, limit)?);
            Ok(ExitCode::SUCCESS)
        }
        Command::CharJob { cell, corner, out, cache, step, part, join, constraints } => {
            char_job(&kit, &cell, &corner, &out, cache.as_deref(), &step, part, join, constraints)?;
            Ok(ExitCode::SUCCESS)
        }
        Command::Compare { reference, candidate, relative, picoseconds } => compare(&reference, &candidate, relative, picoseconds),
        Command::Merge { libraries, output, name } => merge(&libraries, &output, &name),
        Command::Check { check: Check::Function { selection, libraries, report, run } } => check_function(&kit, &selection, &libraries, report.as_deref(), &run),
        Command::Check { check: Check::Arcs { selection, jobs, report, run } } => check_arcs(&kit, &selection, jobs, report.as_deref(), &run),
        Command::Check { check: Check::Path { library, corner, work, withheld, pending, report, run } } => {
            let withheld = withheld.unwrap_or_else(|| PathBuf::from(format!("build/lib/{}/cells/withheld", corner.to_lowercase())));
            let options = ibra::check::path::Options { library: &library, corner: &corner, work: &work, withheld: &withheld, pending: pending.as_deref() };
            check_path(&kit, &options, report.as_deref(), &run)
        }
        Command::Check { check: Check::Leakage { library, netlist, corner, work } } => check_leakage(&kit, &library, &corner, netlist.as_deref(), &work),
        Command::Check { check: Check::Constraints { library, corner, work, jobs, report, run } } => check_constraints(&kit, &library, &corner, &work, jobs, report.as_deref(), &run),
        Command::Report { report: Report::Histogram { signoff, corner, out, plots, run } } => report_histogram(&signoff, &corner, &out, &plots, &run),
        Command::Report { report: Report::Release { signoff, out, run } } => {
            let release = ibra::report::release::read(&signoff)?;
            write_atomically(&out, &ibra::report::release::report(&release, &run)?)?;
            eprintln!("wrote {}", out.display());
            Ok(ExitCode::SUCCESS)
        }
        Command::Report { report: Report::Sweep { records, before, after, signoff, out, run } } => {
            ibra::report::sweep::write(&records, &before, &after, signoff.as_deref(), &out, &run)?;
            eprintln!("wrote {}", out.display());
            Ok(ExitCode::SUCCESS)
        }
        Command::Report { report: Report::SweepPart { parts, part, record, signoff, out, run } } => {
            write_atomically(&out, &ibra::report::parts::part_report(&parts, part, &record, &signoff, &run)?)?;
            eprintln!("wrote {}", out.display());
            Ok(ExitCode::SUCCESS)
        }
        Command::Report { report: Report::SweepSummary { reports, parts, out, hash } } => {
            let hash = match hash {
                Some(hash) => hash,
                None => ibra::char::characteriser_hash()?,
            };
            write_atomically(&out, &ibra::report::parts::summary(&reports, &parts, &hash)?)?;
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
    let read = ibra::discover::read(kit, cell, netlist)?;
    if ibra::seq::stores_state(&read.circuit)? {
        let found = ibra::seq::discover(&read.circuit)?;
        let text = if json { serde_json::to_string_pretty(&found.json(&read.circuit))? } else { found.text(&read.circuit) };
        println!("{}", text.trim_end());
        return Ok(ExitCode::SUCCESS);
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
        let parsed = ibra::spice::parse::parse_file(netlist).map_err(|error| bad(error.to_string()))?;
        if parsed.subckt(&cells[0]).is_none() {
            return Err(bad(format!("{} holds no subcircuit {}", netlist.display(), cells[0])));
        }
    } else {
        kit.check_defined(&cells).map_err(|error| bad(format!("{error:#}")))?;
    }
    Ok(cells)
}

/// The shipped Liberty of each flavour at one corner, read once, or the files given in its place.
struct ShippedByFlavour<'a> {
    kit: &'a Kit,
    corner: String,
    given: &'a [PathBuf],
    read: Vec<(String, ibra::liberty::header::ShippedLibrary)>,
}

impl ShippedByFlavour<'_> {
    fn get(&mut self, flavour: &str) -> Result<&ibra::liberty::header::ShippedLibrary> {
        if !self.read.iter().any(|(known, _)| known == flavour) {
            let files: Vec<PathBuf> = if self.given.is_empty() {
                let target = self.kit.corner(&self.corner, flavour)?;
                target.liberty.iter().chain(&target.sequential).cloned().collect()
            } else {
                self.given.to_vec()
            };
            let library = ibra::liberty::header::read_shipped(&files).map_err(|error| bad(format!("{error:#}")))?;
            self.read.push((flavour.to_string(), library));
        }
        Ok(&self.read.iter().find(|(known, _)| known == flavour).expect("read above").1)
    }
}

fn check_function(kit: &Kit, selection: &Selection, libraries: &[PathBuf], report: Option<&Path>, run: &str) -> Result<ExitCode> {
    let cells = selected_cells(kit, selection)?;
    for library in libraries {
        if !library.is_file() {
            return Err(bad(format!("library {} not found", library.display())));
        }
    }
    let mut shipped = ShippedByFlavour { kit, corner: selection.corner.clone(), given: libraries, read: Vec::new() };
    let where_from = if libraries.is_empty() { format!("the shipped Liberty of corner {}", selection.corner) } else { "the Liberty given".to_string() };
    let mut failed = 0;
    let mut sequential = Vec::new();
    for cell in &cells {
        let read = ibra::discover::read(kit, cell, selection.netlist.as_deref())?;
        let library = shipped.get(&read.target.flavour)?;

        // a storing cell: its inferred model against the shipped one
        if ibra::seq::stores_state(&read.circuit)? {
            let inputs: Vec<String> = read.circuit.inputs.iter().map(|(name, _)| name.clone()).collect();
            let outputs: Vec<String> = read.circuit.outputs.iter().map(|(name, _)| name.clone()).collect();
            let outcome = match (ibra::seq::discover(&read.circuit), library.cell(cell)) {
                (Err(error), _) => ibra::check::sequential::refused(cell, &format!("{error:#}")),
                (Ok(_), None) => ibra::check::sequential::refused(cell, &format!("not in {where_from}")),
                (Ok(found), Some(kit_cell)) => ibra::check::sequential::check(cell, &found.inferred.model, &found.inferred.clock, &inputs, &outputs, kit_cell)?,
            };
            println!("{}", outcome.summary());
            if !outcome.passed() {
                failed += 1;
            }
            sequential.push(outcome);
            continue;
        }
        let Some(kit_cell) = library.cell(cell) else {
            println!("{cell}: FAIL, not in {where_from}");
            failed += 1;
            continue;
        };
        if kit_cell.sequential.is_some() {
            println!("{cell}: FAIL, the shipped cell has a storage group and no loop of the netlist stores a bit");
            failed += 1;
            continue;
        }

        let found = ibra::discover::discover(kit, cell, selection.netlist.as_deref())?;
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
    if let Some(report) = report {
        write_atomically(report, &ibra::check::sequential::report(&sequential, run))?;
        eprintln!("check function: report written to {}", report.display());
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
        worker_jobs.push(WorkerJob { name: cell.clone(), args, log: format!("{cell}.{corner_name}.confirm.log"), after: Vec::new() });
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

        // a storing cell's runs against its machine
        let read = ibra::discover::read(kit, cell, selection.netlist.as_deref())?;
        if ibra::seq::stores_state(&read.circuit)? {
            let confirmation: ibra::seq::confirm::SequentialConfirmation = serde_json::from_str(&text).with_context(|| format!("reading {}", path.display()))?;
            if confirmation.cell != *cell {
                bail!("{} holds cell {}, not {cell}", path.display(), confirmation.cell);
            }
            let judgement = ibra::seq::confirm::judge(&confirmation);
            println!("{}", judgement.summary());
            if !judgement.passed() {
                failed += 1;
            }
            continue;
        }
        let confirmation: ibra::char::confirm::Confirmation = serde_json::from_str(&text).with_context(|| format!("reading {}", path.display()))?;
        if confirmation.cell != *cell {
            bail!("{} holds cell {}, not {cell}", path.display(), confirmation.cell);
        }
        let found = ibra::discover::discover(kit, cell, selection.netlist.as_deref())?;
        let result = ibra::check::arcs::compare(&found.table, &found.arcs, &found.non_arcs, &confirmation)?;
        println!("{}", result.summary());
        if !result.passed() {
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
    let read = ibra::discover::read(kit, cell, netlist)?;
    if ibra::seq::stores_state(&read.circuit)? {
        return confirm_sequential(kit, read, corner, out, started);
    }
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

/// `confirm_job` for a cell that stores a bit: every edge from every state of its machine.
fn confirm_sequential(kit: &Kit, read: ibra::discover::Cell, corner: &str, out: &Path, started: std::time::Instant) -> Result<ExitCode> {
    let cell = read.target.cell.clone();
    let found = ibra::seq::machine::from_circuit(&read.circuit)?;
    let corner_target = kit.corner(corner, &read.target.flavour)?;
    let files: Vec<PathBuf> = corner_target.liberty.iter().chain(&corner_target.sequential).cloned().collect();
    let shipped = ibra::liberty::header::read_shipped(&files)?;
    let conditions = ibra::char::Conditions::from_header(&shipped.header)?;
    let grid = shipped.cell(&cell).ok_or_else(|| anyhow::anyhow!("{cell} is not in the shipped Liberty of corner {corner}; its grid is unknown"))?;
    let point = match (grid.index_1.first(), grid.index_2.first()) {
        (Some(slew), Some(load)) => (slew * conditions.time_unit, load * conditions.capacitance_unit),
        _ => bail!("{cell} has no grid in the shipped Liberty"),
    };
    let fixture = ibra::char::Fixture::new(&read, &corner_target.name, corner_target.models.clone())?;
    let mut session = ibra::sim::session::Session::start(kit)?;
    let mut progress = |line: &str| eprintln!("{:8.1} s  {line}", started.elapsed().as_secs_f64());
    let confirmation = ibra::seq::confirm::confirm(&mut session, &fixture, &found, &conditions, point, &mut progress)?;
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

fn check_constraints(kit: &Kit, library: &Path, corner: &str, work: &Path, jobs: Option<usize>, report: Option<&Path>, run: &str) -> Result<ExitCode> {
    if !library.is_file() {
        return Err(bad(format!("library {} not found", library.display())));
    }
    let flavour = kit.flavours.keys().next().ok_or_else(|| bad(format!("kit {} names no flavour", kit.name)))?;
    kit.corner(corner, flavour).map_err(|error| bad(format!("{error:#}")))?;
    let started = std::time::Instant::now();
    let progress = |line: &str| eprintln!("{:8.1} s  {line}", started.elapsed().as_secs_f64());
    let outcome = ibra::check::constraints::check_library(kit, library, corner, work, worker_count(jobs), &progress)?;
    for point in &outcome.points {
        println!("{}", point.line());
    }
    for cell in &outcome.bare {
        println!("{cell}: FAIL, the cell stores a bit and holds no setup, hold or pulse width table");
    }
    if let Some(worst) = outcome.worst() {
        println!("worst: {}", worst.line());
    }
    if let Some(path) = report {
        write_atomically(path, &ibra::check::constraints::report(&outcome, run))?;
        eprintln!("check constraints: report written to {}", path.display());
    }
    eprintln!("check constraints: {} points, {} failed, {:.1} s", outcome.points.len(), outcome.failed(), outcome.wall);
    Ok(if outcome.passed() { ExitCode::SUCCESS } else { ExitCode::from(1) })
}

fn check_path(kit: &Kit, options: &ibra::check::path::Options, report: Option<&Path>, run: &str) -> Result<ExitCode> {
    if !options.library.is_file() {
        return Err(bad(format!("library {} not found", options.library.display())));
    }
    let outcome = ibra::check::path::run(kit, options)?;
    let text = ibra::check::path::report(&outcome, run);
    print!("{text}");
    if let Some(path) = report {
        write_atomically(path, &text)?;
    }
    let failed = outcome.failed();
    let left_out = outcome.cases.iter().filter(|case| !case.gated()).count();
    eprintln!(
        "check path {}: {} paths, {failed} failed, {left_out} on withheld models, ngspice {:.1} s",
        outcome.corner,
        outcome.cases.len() + outcome.chain.iter().count(),
        outcome.spice_seconds
    );
    Ok(if outcome.passed() { ExitCode::SUCCESS } else { ExitCode::from(1) })
}

/// `K/N` of `--part`: part K (from 1) of N.
fn parse_part(text: &str) -> Result<(usize, usize), String> {
    let (k, n) = text.split_once('/').ok_or_else(|| format!("part '{text}' is not K/N"))?;
    let k: usize = k.trim().parse().map_err(|_| format!("part '{text}' is not K/N"))?;
    let n: usize = n.trim().parse().map_err(|_| format!("part '{text}' is not K/N"))?;
    if k == 0 || k > n {
        return Err(format!("part {k} of {n} does not exist"));
    }
    Ok((k, n))
}
