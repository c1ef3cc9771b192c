// Kit sweep part reports

use super::release::{self, ArcItem};
use super::sweep::{longest, read_runs};
use crate::char::job::{JobStats, RunRecord};
use crate::char::parts::{read_parts, PartLine};
use crate::input_error;
use anyhow::Result;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

const CORNERS: [&str; 3] = release::CORNERS;
const FLAVOUR: &str = "_ASAP7_75t_R";

// Rows of the run table, which the summary reads back
const PART: &str = "part";
const CELLS: &str = "cells";
const COMMIT: &str = "commit";
const HASH: &str = "characteriser hash";
const JOBS: &str = "jobs";
const PLANNED: &str = "transients planned";
const RUN: &str = "transients run";
const HITS: &str = "cache hits";
const HELD: &str = "held reruns";
const REFERENCE: &str = "reruns at the reference step";
const CORE_HOURS: &str = "core-hours";
const WALL_HOURS: &str = "wall hours";
const WORKERS: &str = "workers";
const LONGEST: &str = "longest job";
const FIELDS: [&str; 14] = [PART, CELLS, COMMIT, HASH, JOBS, PLANNED, RUN, HITS, HELD, REFERENCE, CORE_HOURS, WALL_HOURS, WORKERS, LONGEST];

// Sections and tables of a part report
const RUN_SECTION: &str = "Run";
const SIGNOFF_SECTION: &str = "Sign-off";
const MEDIAN_SECTION: &str = "Kit median";
const BETWEEN_SECTION: &str = "Between points";
const LEFT_SECTION: &str = "Cells left out";
const RUN_COLUMNS: [&str; 2] = ["field", "value"];
const MEDIAN_COLUMNS: [&str; 2] = ["corner", "kit median %"];
const BETWEEN_COLUMNS: [&str; 5] = ["corner", "worst between-points item", "table ps", "ngspice ps", "error"];
const LEFT_COLUMNS: [&str; 4] = ["cell", "corner", "cause", "pending row"];
const ALL_WRITTEN: &str = "Every cell of the part was written at every corner.";

/// The first few of a list, for a message
fn some(names: &[String]) -> String {
    match names.len() {
        0..=5 => names.join(", "),
        count => format!("{} and {} more", names[..5].join(", "), count - 5),
    }
}

/// A table cell that keeps its row whole
fn escaped(text: &str) -> String {
    text.replace('|', "\\|").replace(['\r', '\n'], " ")
}

/// Reads the record of a part's run and holds it to the part: final, with a characteriser hash, and
/// of exactly the part's cells in R at tt, ss and ff
fn read_record(path: &Path, part: &PartLine) -> Result<RunRecord> {
    let record = read_runs(&[path.to_path_buf()])?.remove(0).record;
    if record.stopped {
        return Err(input_error(format!("{}: the record is not final (stopped), so its run was stopped or is still going", path.display())));
    }
    if record.characteriser.trim().is_empty() {
        return Err(input_error(format!("{}: the record has no characteriser hash", path.display())));
    }

    // Compare the cells and corners with the part's
    let expected: BTreeSet<(String, String)> = part.cells.iter().flat_map(|base| CORNERS.iter().map(move |corner| (format!("{base}{FLAVOUR}"), corner.to_string()))).collect();
    let found: Vec<(String, String)> = record.cells.iter().map(|cell| (cell.cell.clone(), cell.corner.clone())).collect();
    let found_set: BTreeSet<(String, String)> = found.iter().cloned().collect();
    let name = |(cell, corner): &(String, String)| format!("{cell} at {corner}");
    let mut problems = Vec::new();
    let missing: Vec<String> = expected.difference(&found_set).map(name).collect();
    if !missing.is_empty() {
        problems.push(format!("{} missing ({})", missing.len(), some(&missing)));
    }
    let extra: Vec<String> = found_set.difference(&expected).map(name).collect();
    if !extra.is_empty() {
        problems.push(format!("{} not of the part ({})", extra.len(), some(&extra)));
    }
    if found.len() != found_set.len() {
        problems.push(format!("{} given twice", found.len() - found_set.len()));
    }
    if !problems.is_empty() {
        return Err(input_error(format!("{}: the cells are not those of part {} in R at tt, ss and ff: {}", path.display(), part.number, problems.join("; "))));
    }
    Ok(record)
}

fn between_row(item: Option<&ArcItem>) -> String {
    match item {
        Some(ArcItem { name, table, low, high, error_ps, error_percent, .. }) => {
            let range = if low == high { format!("{low:.2}") } else { format!("{low:.2} to {high:.2}") };
            format!("`{}` | {table:.2} | {range} | {error_ps:+.2} ps ({error_percent:+.2}%)", escaped(name))
        }
        None => "none | – | – | –".to_string(),
    }
}

/// The Markdown report of part `number` of the parts file, from its run's record and its signoff folder
pub fn part_report(parts: &Path, number: usize, record: &Path, signoff: &Path, run: &str) -> Result<String> {
    let lines = read_parts(parts)?;
    let part = lines.iter().find(|line| line.number == number).ok_or_else(|| input_error(format!("{} has no part {number}", parts.display())))?;
    let record = read_record(record, part)?;
    let release = release::read(signoff)?;
    let set = format!("asap7-sweep-{number}");
    if release.name != set {
        return Err(input_error(format!("{}: the set is {}, not {set}", signoff.join("report.json").display(), release.name)));
    }

    let mut text = format!("# Kit sweep, part {number}\n\n");
    writeln!(
        text,
        "Made by {run}. Part {number} of `{}` was characterised in flavour R at TT, SS and FF in one run and signed off as {set}.\n",
        parts.display()
    )?;

    // Sum the jobs
    let counts: Vec<_> = record.jobs.iter().filter_map(|job| job.counts.as_ref()).collect();
    let sum = |count: fn(&JobStats) -> usize| -> usize { counts.iter().map(|counts| count(counts)).sum() };
    let failed = record.jobs.iter().filter(|job| !job.ok).count();
    let cpu: f64 = record.jobs.iter().map(|job| job.cpu_seconds).sum();
    let longest = longest(&record.jobs).expect("a record has jobs");
    let commit = if record.commit.trim().is_empty() { "not given".to_string() } else { escaped(&record.commit) };
    let jobs = if failed == 0 { record.jobs.len().to_string() } else { format!("{}, {failed} failed", record.jobs.len()) };
    let rows: [(&str, String); 14] = [
        (PART, format!("{number} of {} in `{}`", lines.len(), parts.display())),
        (CELLS, format!("{}: {}", part.cells.len(), part.cells.join(", "))),
        (COMMIT, commit),
        (HASH, record.characteriser.clone()),
        (JOBS, jobs),
        (PLANNED, part.transients.to_string()),
        (RUN, sum(|counts| counts.transients).to_string()),
        (HITS, sum(|counts| counts.cache_hits).to_string()),
        (HELD, sum(|counts| counts.held_reruns).to_string()),
        (REFERENCE, sum(|counts| counts.reruns).to_string()),
        (CORE_HOURS, format!("{:.2}", cpu / 3600.0)),
        (WALL_HOURS, format!("{:.2}", record.seconds / 3600.0)),
        (WORKERS, record.workers.to_string()),
        (LONGEST, format!("{}, {:.1} minutes", longest.name, longest.seconds / 60.0)),
    ];
    writeln!(text, "## {RUN_SECTION}\n")?;
    text.push_str(
        "The transients planned are the part's in the parts file. Transients run, cache hits and reruns are summed over \
         the counts of the jobs, and a failed job whose log gave no counts adds nothing to them. A grid point whose window \
         was too short runs again with a longer one and each finished run counts, and the join of a split cell reads every grid point of its parts from \
         the cache, so those reads count as hits. Core-hours are the processor time of every job, parts and joins \
         included.\n\n",
    );
    writeln!(text, "| {} |\n|---|---|", RUN_COLUMNS.join(" | "))?;
    for (field, value) in rows {
        writeln!(text, "| {field} | {value} |")?;
    }

    // Give the verdict and each check
    writeln!(text, "\n## {SIGNOFF_SECTION}\n\nsignoff {} gave the verdict {} on {}.\n", release.version, release.verdict, release.name)?;
    text.push_str("An item that failed is open when it stands on the pending list, and absent when it is a cell left out of the library and listed there.\n\n");
    text.push_str("| check | status | passed | failed | open | absent | first note where it did not pass |\n|---|---|---:|---:|---:|---:|---|\n");
    for (check, status, note) in &release.checks {
        let tally = release.tallies.get(check).ok_or_else(|| anyhow::anyhow!("{}: check {check} has no count of its items", signoff.display()))?;
        writeln!(text, "| {check} | {status} | {} | {} | {} | {} | {} |", tally.passed, tally.failed, tally.open, tally.absent, escaped(note))?;
    }

    // Give the kit medians
    writeln!(text, "\n## {MEDIAN_SECTION}\n")?;
    text.push_str(
        "The kit median is signoff's figure `kit_median_error_CORNER_plain_pct`, the median of |own − kit| / |kit| over \
         the delay and slew entries beside the kit's tables. It covers every cell of the set, including any that the set \
         carries from outside the part.\n\n",
    );
    writeln!(text, "| {} |\n|---|---:|", MEDIAN_COLUMNS.join(" | "))?;
    for corner in CORNERS {
        let median = release.kit_medians.get(corner).map_or("none".to_string(), |value| format!("{value:.2}"));
        writeln!(text, "| {} | {median} |", corner.to_uppercase())?;
    }

    // Find the worst item between the grid points of the part's own cells
    writeln!(text, "\n## {BETWEEN_SECTION}\n")?;
    text.push_str(
        "The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses \
         the largest share of the bound of 5% or 2 ps against ngspice's range. Only the part's own cells are counted.\n\n",
    );
    let own: BTreeSet<String> = part.cells.iter().map(|base| format!("{base}{FLAVOUR}")).collect();
    writeln!(text, "| {} |\n|---|---|---:|---|---:|", BETWEEN_COLUMNS.join(" | "))?;
    for corner in CORNERS {
        let worst = release.cells.iter().filter(|((cell, judged), _)| judged == corner && own.contains(cell)).filter_map(|(_, found)| found.worst_between.clone()).reduce(release::worse);
        writeln!(text, "| {} | {} |", corner.to_uppercase(), between_row(worst.as_ref()))?;
    }

    // List the cells left out
    writeln!(text, "\n## {LEFT_SECTION}\n")?;
    let left: Vec<_> = record.cells.iter().filter(|cell| !cell.written).collect();
    if left.is_empty() {
        writeln!(text, "{ALL_WRITTEN}")?;
    } else {
        writeln!(text, "| {} |\n|---|---|---|---|", LEFT_COLUMNS.join(" | "))?;
        for cell in left {
            let row = cell.listed.as_deref().map_or("not listed".to_string(), |key| format!("`{}`", escaped(key)));
            writeln!(text, "| {} | {} | {} | {row} |", cell.cell, cell.corner.to_uppercase(), escaped(&cell.cause))?;
        }
    }
    Ok(text)
}

/// What the summary takes from one part report
#[derive(Debug, Clone)]
pub struct PartSummary {
    pub path: PathBuf,
    pub number: usize,
    pub cells: Vec<String>,
    pub hash: String,
    pub set: String,
    pub verdict: String,
    /// Kit medians at TT, SS and FF
    pub kit_medians: [Option<f64>; 3],
    /// Worst between-points items at TT, SS and FF
    pub between: [Option<ArcItem>; 3],
    pub left_out: usize,
    pub core_hours: f64,
    pub wall_hours: f64,
}

/// The lines under `## heading`, up to the next heading of that level
fn section<'a>(text: &'a str, path: &Path, heading: &str) -> Result<Vec<&'a str>> {
    let title = format!("## {heading}");
    let mut lines = text.lines();
    if !lines.by_ref().any(|line| line.trim_end() == title) {
        return Err(input_error(format!("{}: there is no section \"{heading}\"", path.display())));
    }
    Ok(lines.take_while(|line| !line.starts_with("## ")).collect())
}

/// The cells of a table row, with `\|` read as a bar inside a cell
fn split_row(line: &str) -> Option<Vec<String>> {
    let inner = line.trim().strip_prefix('|')?.strip_suffix('|')?;
    let mut cells = Vec::new();
    let mut cell = String::new();
    let mut characters = inner.chars().peekable();
    while let Some(character) = characters.next() {
        match character {
            '\\' if characters.peek() == Some(&'|') => {
                cell.push('|');
                characters.next();
            }
            '|' => cells.push(std::mem::take(&mut cell).trim().to_string()),
            _ => cell.push(character),
        }
    }
    cells.push(cell.trim().to_string());
    Some(cells)
}

/// The rows of the table in a section, under a header of exactly `columns`; no table, another
/// header or a row of another width fails
fn table(lines: &[&str], columns: &[&str], path: &Path, heading: &str) -> Result<Vec<Vec<String>>> {
    let unread = |line: &str, why: &str| input_error(format!("{}: section \"{heading}\": cannot read '{line}' ({why})", path.display()));
    let mut rows = lines.iter().filter(|line| line.trim_start().starts_with('|'));
    let header = rows.next().ok_or_else(|| input_error(format!("{}: section \"{heading}\" has no table", path.display())))?;
    if split_row(header).as_deref() != Some(&columns.iter().map(|column| column.to_string()).collect::<Vec<_>>()[..]) {
        return Err(unread(header, &format!("the header is not | {} |", columns.join(" | "))));
    }
    let rule = rows.next().ok_or_else(|| unread(header, "no rule under the header"))?;
    let is_rule = split_row(rule).is_some_and(|cells| cells.len() == columns.len() && cells.iter().all(|cell| !cell.is_empty() && cell.trim_matches(':').chars().all(|character| character == '-')));
    if !is_rule {
        return Err(unread(rule, "not the rule under the header"));
    }
    rows.map(|line| match split_row(line) {
        Some(cells) if cells.len() == columns.len() => Ok(cells),
        Some(cells) => Err(unread(line, &format!("{} cells where {} are expected", cells.len(), columns.len()))),
        None => Err(unread(line, "not a table row")),
    })
    .collect()
}

fn number(text: &str) -> Result<f64, String> {
    text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("`{text}` is not a number"))
}

/// A between-points item as `between_row` gives it, or nothing for `none`
fn parse_between(cells: &[String]) -> Result<Option<ArcItem>, String> {
    let [_, item, table, range, error] = cells else {
        return Err(format!("{} cells where 5 are expected", cells.len()));
    };
    if item == "none" {
        return if [table, range, error].iter().all(|cell| *cell == "–") { Ok(None) } else { Err("an item of none has figures".to_string()) };
    }
    let name = item.strip_prefix('`').and_then(|name| name.strip_suffix('`')).filter(|name| !name.is_empty()).ok_or("the item is not a name in backticks")?;
    let (low, high) = match range.split_once(" to ") {
        Some((low, high)) => (number(low)?, number(high)?),
        None => (number(range)?, number(range)?),
    };
    let (error_ps, error_percent) = error.strip_suffix("%)").and_then(|error| error.split_once(" ps (")).ok_or("the error is not `PS ps (PERCENT%)`")?;
    Ok(Some(ArcItem { name: name.to_string(), status: String::new(), table: number(table)?, low, high, error_ps: number(error_ps)?, error_percent: number(error_percent)? }))
}

/// A value for each of TT, SS and FF from the rows of a table whose first cell is the corner
fn by_corner<T>(rows: &[Vec<String>], path: &Path, heading: &str, parse: impl Fn(&[String]) -> Result<T, String>) -> Result<[T; 3]> {
    let mut found: BTreeMap<usize, T> = BTreeMap::new();
    for row in rows {
        let line = format!("| {} |", row.join(" | "));
        let unread = |why: &str| input_error(format!("{}: section \"{heading}\": cannot read '{line}' ({why})", path.display()));
        let index = CORNERS.iter().position(|corner| corner.to_uppercase() == row[0]).ok_or_else(|| unread("the corner is not TT, SS or FF"))?;
        let value = parse(row).map_err(|why| unread(&why))?;
        if found.insert(index, value).is_some() {
            return Err(unread("the corner is given twice"));
        }
    }
    let missing: Vec<String> = CORNERS.iter().enumerate().filter(|(index, _)| !found.contains_key(index)).map(|(_, corner)| corner.to_uppercase()).collect();
    if !missing.is_empty() {
        return Err(input_error(format!("{}: section \"{heading}\" has no row of {}", path.display(), missing.join(", "))));
    }
    let mut values = found.into_values();
    Ok([(); 3].map(|_| values.next().expect("three corners")))
}

/// The value of a row of the run table, read by `parse`
fn run_field<T>(fields: &BTreeMap<&str, String>, name: &str, path: &Path, parse: impl Fn(&str) -> Option<T>) -> Result<T> {
    let value = fields.get(name).ok_or_else(|| input_error(format!("{}: section \"{RUN_SECTION}\" has no row `{name}`", path.display())))?;
    parse(value).ok_or_else(|| input_error(format!("{}: section \"{RUN_SECTION}\": cannot read '| {name} | {value} |'", path.display())))
}

/// Reads back a part report that `part_report` wrote; a missing section or a line that cannot be
/// read fails, naming the file and the section.
pub fn read_part_report(path: &Path) -> Result<PartSummary> {
    let text = std::fs::read_to_string(path).map_err(|error| input_error(format!("{}: cannot be read ({error})", path.display())))?;

    // Read the run table
    let lines = section(&text, path, RUN_SECTION)?;
    let mut fields: BTreeMap<&str, String> = BTreeMap::new();
    for row in table(&lines, &RUN_COLUMNS, path, RUN_SECTION)? {
        let unread = |why: &str| input_error(format!("{}: section \"{RUN_SECTION}\": cannot read '| {} |' ({why})", path.display(), row.join(" | ")));
        let field = FIELDS.iter().find(|field| **field == row[0]).ok_or_else(|| unread("not a field of the run"))?;
        if fields.insert(field, row[1].clone()).is_some() {
            return Err(unread("the field is given twice"));
        }
    }
    let part_of = |value: &str| -> Option<usize> {
        let words: Vec<&str> = value.split_whitespace().collect();
        match words[..] {
            [number, "of", total, ..] if total.parse::<usize>().is_ok() => number.parse().ok(),
            _ => None,
        }
    };
    let cells_of = |value: &str| -> Option<Vec<String>> {
        let (count, names) = value.split_once(": ")?;
        let names: Vec<String> = names.split(", ").map(str::to_string).collect();
        (count.parse::<usize>().ok()? == names.len() && names.iter().all(|name| !name.is_empty() && !name.contains(' '))).then_some(names)
    };
    let hash_of = |value: &str| (!value.is_empty() && !value.contains(char::is_whitespace)).then(|| value.to_string());
    let hours = |value: &str| number(value).ok().filter(|value| *value >= 0.0);
    let number_of_part = run_field(&fields, PART, path, part_of)?;
    let cells = run_field(&fields, CELLS, path, cells_of)?;
    let hash = run_field(&fields, HASH, path, hash_of)?;
    let core_hours = run_field(&fields, CORE_HOURS, path, hours)?;
    let wall_hours = run_field(&fields, WALL_HOURS, path, hours)?;

    // Read the verdict
    let lines = section(&text, path, SIGNOFF_SECTION)?;
    let sentence = lines.iter().find_map(|line| line.strip_prefix("signoff ")?.strip_suffix('.')?.split_once(" gave the verdict ")?.1.split_once(" on "));
    let (verdict, set) = sentence.ok_or_else(|| input_error(format!("{}: section \"{SIGNOFF_SECTION}\" has no sentence `signoff VERSION gave the verdict VERDICT on SET.`", path.display())))?;
    let (verdict, set) = (verdict.to_string(), set.to_string());

    // Read the kit medians and the worst items
    let lines = section(&text, path, MEDIAN_SECTION)?;
    let rows = table(&lines, &MEDIAN_COLUMNS, path, MEDIAN_SECTION)?;
    let kit_medians = by_corner(&rows, path, MEDIAN_SECTION, |row| if row[1] == "none" { Ok(None) } else { number(&row[1]).map(Some) })?;
    let lines = section(&text, path, BETWEEN_SECTION)?;
    let rows = table(&lines, &BETWEEN_COLUMNS, path, BETWEEN_SECTION)?;
    let between = by_corner(&rows, path, BETWEEN_SECTION, parse_between)?;

    // Count the cells left out
    let lines = section(&text, path, LEFT_SECTION)?;
    let left_out = if lines.iter().any(|line| line.trim_start().starts_with('|')) {
        table(&lines, &LEFT_COLUMNS, path, LEFT_SECTION)?.len()
    } else if lines.iter().any(|line| line.trim() == ALL_WRITTEN) {
        0
    } else {
        return Err(input_error(format!("{}: section \"{LEFT_SECTION}\" has neither a table nor the sentence `{ALL_WRITTEN}`", path.display())));
    };
    Ok(PartSummary { path: path.to_path_buf(), number: number_of_part, cells, hash, set, verdict, kit_medians, between, left_out, core_hours, wall_hours })
}

/// The worst of a part's between-points items over TT, SS and FF, with its corner
pub fn worst_over_corners(between: &[Option<ArcItem>; 3]) -> Option<(&'static str, ArcItem)> {
    CORNERS.iter().zip(between).filter_map(|(corner, item)| Some((*corner, item.clone()?))).reduce(|first, second| {
        if release::worse(first.1.clone(), second.1.clone()) == second.1 {
            second
        } else {
            first
        }
    })
}

/// The kit sweep's summary from the part reports of characteriser hash `hash`
pub fn summary(reports: &[PathBuf], parts: &Path, hash: &str) -> Result<String> {
    if reports.is_empty() {
        return Err(input_error("no part report given"));
    }
    let lines = read_parts(parts)?;
    let read: Vec<PartSummary> = reports.iter().map(|path| read_part_report(path)).collect::<Result<_>>()?;
    let (mut joined, others): (Vec<PartSummary>, Vec<PartSummary>) = read.iter().cloned().partition(|report| report.hash == hash);
    if joined.is_empty() {
        let hashes: BTreeSet<&str> = read.iter().map(|report| report.hash.as_str()).collect();
        return Err(input_error(format!("no part report carries the characteriser hash {hash}; they carry {}", hashes.into_iter().collect::<Vec<_>>().join(", "))));
    }

    // Hold each joined report to its part
    joined.sort_by_key(|report| report.number);
    for (index, report) in joined.iter().enumerate() {
        let line = lines.iter().find(|line| line.number == report.number).ok_or_else(|| input_error(format!("{}: part {} is not in {}", report.path.display(), report.number, parts.display())))?;
        if report.cells != line.cells {
            return Err(input_error(format!("{}: the cells of part {} are not those of {}", report.path.display(), report.number, parts.display())));
        }
        if report.set != format!("asap7-sweep-{}", report.number) {
            return Err(input_error(format!("{}: part {} was signed off as {}", report.path.display(), report.number, report.set)));
        }
        if index > 0 && joined[index - 1].number == report.number {
            return Err(input_error(format!("{} and {} are both reports of part {}", joined[index - 1].path.display(), report.path.display(), report.number)));
        }
    }

    let mut text = "# Kit sweep\n\n".to_string();
    writeln!(
        text,
        "This summary was generated by `make sweep-report` (ibra report sweep-summary) from the part reports, and joins \
         those of characteriser hash `{hash}`. Each part is a group of cells of `{}`, characterised in flavour R at TT, SS \
         and FF in one run and signed off as its own set. Its part report gives the run, each check of the sign-off and the \
         cells left out.\n",
        parts.display()
    )?;
    text.push_str(
        "The kit median is signoff's figure for the part's set at each corner. The worst between-points item is the delay \
         or slew entry of the part's cells, at a point between the grid's, that uses the largest share of the bound of 5% \
         or 2 ps against ngspice over the three corners. Left out counts the cells and corners that the run did not write.\n\n",
    );

    // Tabulate the joined parts
    text.push_str("| part | cells | verdict | kit median TT % | kit median SS % | kit median FF % | worst between-points item | its corner | error | left out | core-hours | wall hours |\n");
    text.push_str("|---:|---:|---|---:|---:|---:|---|---|---:|---:|---:|---:|\n");
    for report in &joined {
        let medians: Vec<String> = report.kit_medians.iter().map(|median| median.map_or("none".to_string(), |value| format!("{value:.2}"))).collect();
        let worst = match worst_over_corners(&report.between) {
            Some((corner, item)) => format!("`{}` | {} | {:+.2} ps ({:+.2}%)", escaped(&item.name), corner.to_uppercase(), item.error_ps, item.error_percent),
            None => "none | – | –".to_string(),
        };
        writeln!(
            text,
            "| {} | {} | {} | {} | {worst} | {} | {:.2} | {:.2} |",
            report.number,
            report.cells.len(),
            escaped(&report.verdict),
            medians.join(" | "),
            report.left_out,
            report.core_hours,
            report.wall_hours
        )?;
    }
    let cells: usize = joined.iter().map(|report| report.cells.len()).sum();
    let core_hours: f64 = joined.iter().map(|report| report.core_hours).sum();
    text.push_str("\n| parts joined | parts in the parts file | cells | core-hours |\n|---:|---:|---:|---:|\n");
    writeln!(text, "| {} | {} | {cells} | {core_hours:.2} |", joined.len(), lines.len())?;

    // Name what was not joined
    text.push_str("\n## Not joined\n\n");
    if others.is_empty() {
        writeln!(text, "Every part report given carries the hash `{hash}`.")?;
    } else {
        text.push_str("These part reports carry another characteriser hash and are not joined.\n\n| report | part | characteriser hash |\n|---|---:|---|\n");
        for report in &others {
            writeln!(text, "| `{}` | {} | `{}` |", report.path.display(), report.number, report.hash)?;
        }
    }
    let reported: BTreeSet<usize> = read.iter().map(|report| report.number).collect();
    let missing: Vec<String> = lines.iter().filter(|line| !reported.contains(&line.number)).map(|line| line.number.to_string()).collect();
    text.push('\n');
    match missing.len() {
        0 => writeln!(text, "Every part of the parts file has a report.")?,
        1 => writeln!(text, "Part {} of the parts file has no report.", missing[0])?,
        _ => writeln!(text, "Parts {} of the parts file have no report.", missing.join(", "))?,
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report/parts")
    }

    const HASH_A: &str = "0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef";
    const HASH_B: &str = "fedcba9876543210fedcba9876543210fedcba9876543210fedcba9876543210";

    /// A fresh temporary copy of part 1's inputs, with the record and report.json passed through `edit`
    fn copied(edit: impl Fn(&str, &str) -> (String, String)) -> PathBuf {
        static NEXT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let number = NEXT.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let folder = std::env::temp_dir().join(format!("ibra-parts-report-{}-{number}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("signoff/models")).unwrap();
        let record = std::fs::read_to_string(case().join("part-1/run.json")).unwrap();
        let report = std::fs::read_to_string(case().join("part-1/signoff/report.json")).unwrap();
        let (record, report) = edit(&record, &report);
        std::fs::write(folder.join("run.json"), record).unwrap();
        std::fs::write(folder.join("signoff/report.json"), report).unwrap();
        for corner in CORNERS {
            let name = format!("models/reference.{corner}.csv");
            std::fs::copy(case().join("part-1/signoff").join(&name), folder.join("signoff").join(&name)).unwrap();
        }
        std::fs::copy(case().join("parts.txt"), folder.join("parts.txt")).unwrap();
        folder
    }

    fn report_of(folder: &Path) -> Result<String> {
        part_report(&folder.join("parts.txt"), 1, &folder.join("run.json"), &folder.join("signoff"), "a test")
    }

    fn item(name: &str, table: f64, low: f64, high: f64) -> ArcItem {
        let error_ps = if table < low { table - low } else if table > high { table - high } else { 0.0 };
        ArcItem { name: name.to_string(), status: String::new(), table, low, high, error_ps, error_percent: super::super::ngspice_error(table, low, high) }
    }

    #[test]
    fn a_small_part_is_reported() {
        eprintln!("parts: reporting part 1 of {}", case().display());
        let folder = copied(|record, report| (record.into(), report.into()));
        let text = report_of(&folder).unwrap();
        println!("{text}");
        let row = |line: &str| assert!(text.contains(line), "no line {line}\n{text}");

        // By hand, over the four jobs (the failed join gave no counts):
        // transients run 490 + 480 + 400 = 1370; cache hits 0 + 10 + 44 = 54; held reruns 5 + 0 + 2 = 7;
        // reruns at the reference step 1 + 0 + 0 = 1; CPU 1795 + 1740 + 590 + 35 = 4160 s, 1.16 core-hours;
        // wall 5400 s, 1.50 hours; longest NAND2xp5 part 1 of 2 at 1800 s, 30.0 minutes
        row("| part | 1 of 3 in `");
        row("| cells | 2: INVx1, NAND2xp5 |");
        row("| commit | 4104502 |");
        row(&format!("| characteriser hash | {HASH_A} |"));
        row("| jobs | 4, 1 failed |");
        row("| transients planned | 1421 |");
        row("| transients run | 1370 |");
        row("| cache hits | 54 |");
        row("| held reruns | 7 |");
        row("| reruns at the reference step | 1 |");
        row("| core-hours | 1.16 |");
        row("| wall hours | 1.50 |");
        row("| workers | 2 |");
        row("| longest job | NAND2xp5_ASAP7_75t_R.part1of2, 30.0 minutes |");

        // Checks: liberty 2 passed, 1 open, 1 absent; logic 1 passed, a failed item and a crash
        row("signoff 1.6c gave the verdict FAIL on asap7-sweep-1.");
        row("| liberty | open | 2 | 0 | 1 | 1 | a liberty note \\| with a bar |");
        row("| logic | fail | 1 | 2 | 0 | 0 | a logic note |");
        row("| goals | n/a | 0 | 0 | 0 | 0 | no [[goal]] has a bound |");
        row("| reference | pass | 3 | 0 | 0 | 0 |  |");
        row("| TT | 2.41 |\n| SS | 3.10 |\n| FF | 1.87 |");

        // Between points: at TT 3 ps of 5.15 beats INVx1's 0.5 of 2, and XNOR2xp5_SL's 1.8 of 2.59 is
        // not the part's; at SS 1.1 of 2 beats 0.5 of 2; at FF the grid item of 1 ps is not between
        row("| TT | `NAND2xp5_ASAP7_75t_R/tt/slew/A-Y/fall/between` | 100.00 | 103.00 to 104.00 | -3.00 ps (-2.91%) |");
        row("| SS | `NAND2xp5_ASAP7_75t_R/ss/delay/B-Y/rise/between` | 31.50 | 30.00 to 30.40 | +1.10 ps (+3.62%) |");
        row("| FF | `INVx1_ASAP7_75t_R/ff/delay/A-Y/fall/between` | -8.00 | -7.60 to -7.50 | -0.40 ps (-5.26%) |");
        row("| NAND2xp5_ASAP7_75t_R | FF | ibra: NAND2xp5_ASAP7_75t_R at ff: a made-up cause \\| with a bar | `asap7:liberty:NAND2xp5_ASAP7_75t_R/ff/present` |");

        // Read it back
        let path = folder.join("r-part-1.md");
        std::fs::write(&path, &text).unwrap();
        let back = read_part_report(&path).unwrap();
        eprintln!("parts: read back {back:?}");
        assert_eq!((back.number, back.cells.len(), back.hash.as_str(), back.verdict.as_str(), back.left_out), (1, 2, HASH_A, "FAIL", 1));
        assert_eq!(back.kit_medians, [Some(2.41), Some(3.1), Some(1.87)]);
        assert_eq!((back.core_hours, back.wall_hours), (1.16, 1.5));
        assert_eq!(back.between[1].as_ref().unwrap().name, "NAND2xp5_ASAP7_75t_R/ss/delay/B-Y/rise/between");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn every_cell_written_is_said() {
        eprintln!("parts: a part with every cell written");
        let folder = copied(|record, report| {
            let record = record.replace("\"written\": false", "\"written\": true");
            (record, report.into())
        });
        let text = report_of(&folder).unwrap();
        assert!(text.contains(&format!("## Cells left out\n\n{ALL_WRITTEN}\n")), "{text}");
        let path = folder.join("r-part-1.md");
        std::fs::write(&path, &text).unwrap();
        assert_eq!(read_part_report(&path).unwrap().left_out, 0);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn bad_inputs_of_a_part_fail() {
        type Edit = fn(&str, &str) -> (String, String);
        let cases: [(&str, Edit, &str); 7] = [
            ("stopped", |record, report| (record.replace("\"stopped\": false", "\"stopped\": true"), report.into()), "not final (stopped)"),
            ("no hash", |record, report| (record.replace(HASH_A, ""), report.into()), "no characteriser hash"),
            ("a cell missing", |record, report| (record.replace("NAND2xp5_ASAP7_75t_R\", \"corner\": \"ss\"", "NAND2xp5_ASAP7_75t_R\", \"corner\": \"tt\""), report.into()), "1 missing (NAND2xp5_ASAP7_75t_R at ss); 1 given twice"),
            ("wrong cells", |record, report| (record.replace("INVx1_ASAP7_75t_R\", \"corner", "INVx1_ASAP7_75t_L\", \"corner"), report.into()), "3 not of the part (INVx1_ASAP7_75t_L at ff"),
            ("another set", |record, report| (record.into(), report.replace("asap7-sweep-1", "asap7-sweep-2")), "the set is asap7-sweep-2, not asap7-sweep-1"),
            ("garbled record", |record, report| (record.replacen('{', "", 1), report.into()), "not a run record"),
            ("garbled signoff", |record, report| (record.into(), report.replace("\"verdict\"", "\"outcome\"")), "`verdict` is missing"),
        ];
        for (name, edit, says) in cases {
            let folder = copied(edit);
            let error = report_of(&folder).unwrap_err();
            eprintln!("parts: {name}: {error}");
            assert!(error.to_string().contains(says), "{name}: {error}");
            assert!(error.downcast_ref::<crate::InputError>().is_some(), "{name}: not bad input");
            std::fs::remove_dir_all(&folder).unwrap();
        }

        // A missing file of each kind
        let files = ["run.json", "signoff/report.json", "signoff/models/reference.ff.csv", "parts.txt"];
        for file in files {
            let folder = copied(|record, report| (record.into(), report.into()));
            std::fs::remove_file(folder.join(file)).unwrap();
            let error = report_of(&folder).unwrap_err();
            eprintln!("parts: without {file}: {error}");
            assert!(error.to_string().contains("cannot be read") && error.to_string().contains(file.rsplit('/').next().unwrap()), "{file}: {error}");
            assert!(error.downcast_ref::<crate::InputError>().is_some(), "{file}: not bad input");
            std::fs::remove_dir_all(&folder).unwrap();
        }

        // A part that the parts file does not hold
        let error = part_report(&case().join("parts.txt"), 4, &case().join("part-1/run.json"), &case().join("part-1/signoff"), "a test").unwrap_err().to_string();
        eprintln!("parts: part 4: {error}");
        assert!(error.contains("has no part 4"));
    }

    #[test]
    fn a_garbled_parts_file_fails() {
        eprintln!("parts: garbled and doubled part lines");
        let folder = std::env::temp_dir().join(format!("ibra-parts-file-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("parts.txt");
        for (text, says) in [("1 98 INVx1\n2 x NAND2xp5\n", "parts.txt:2: not a part line"), ("1 98 INVx1\n1 40 NAND2xp5\n", "part 1 is given twice"), ("# only a head\n", "holds no part")] {
            std::fs::write(&path, text).unwrap();
            let error = read_parts(&path).unwrap_err().to_string();
            eprintln!("parts: {error}");
            assert!(error.contains(says), "{error}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    /// Part 1's report written from the test inputs, and the committed reports of parts 2 and 3
    fn reports() -> (PathBuf, [PathBuf; 3]) {
        let folder = copied(|record, report| (record.into(), report.into()));
        let first = folder.join("r-part-1.md");
        std::fs::write(&first, report_of(&folder).unwrap()).unwrap();
        (folder, [first, case().join("reports/r-part-2.md"), case().join("reports/r-part-3.md")])
    }

    #[test]
    fn a_summary_of_one_hash_joins_both() {
        eprintln!("parts: summary of parts 1 and 2 under one hash");
        let (folder, [first, second, _]) = reports();
        let text = summary(&[second, first], &case().join("parts.txt"), HASH_A).unwrap();
        println!("{text}");

        // Part 1's worst is at TT (3 of 5.15 ps), part 2's at SS (3 of 2 ps) over a smaller one at TT
        assert!(text.contains(&format!("characteriser hash `{HASH_A}`")), "{text}");
        assert!(text.contains("generated by `make sweep-report` (ibra report sweep-summary)"));
        assert!(text.contains("| 1 | 2 | FAIL | 2.41 | 3.10 | 1.87 | `NAND2xp5_ASAP7_75t_R/tt/slew/A-Y/fall/between` | TT | -3.00 ps (-2.91%) | 1 | 1.16 | 1.50 |"), "{text}");
        assert!(text.contains("| 2 | 1 | OPEN | 2.10 | none | 1.50 | `AOI333xp33_ASAP7_75t_R/ss/delay/A1-Y/rise/between` | SS | +3.00 ps (+10.00%) | 0 | 2.25 | 0.75 |"), "{text}");

        // Totals: 2 + 1 cells, 1.16 + 2.25 core-hours
        assert!(text.contains("| parts joined | parts in the parts file | cells | core-hours |\n|---:|---:|---:|---:|\n| 2 | 3 | 3 | 3.41 |"), "{text}");
        assert!(text.contains("Every part report given carries the hash"));
        assert!(text.contains("Part 3 of the parts file has no report."), "{text}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_summary_joins_only_its_hash() {
        eprintln!("parts: summary of parts 1 and 3 under two hashes");
        let (folder, [first, _, third]) = reports();
        let parts = case().join("parts.txt");
        let text = summary(&[first.clone(), third.clone()], &parts, HASH_A).unwrap();
        println!("{text}");
        assert!(text.contains("| 1 | 2 | FAIL |") && !text.contains("| 3 | 2 | PASS |"), "{text}");
        assert!(text.contains(&format!("| `{}` | 3 | `{HASH_B}` |", third.display())), "{text}");
        assert!(text.contains("Part 2 of the parts file has no report."), "{text}");

        // The other way round
        let text = summary(&[first.clone(), third.clone()], &parts, HASH_B).unwrap();
        assert!(text.contains("| 3 | 2 | PASS |") && text.contains(&format!("| `{}` | 1 | `{HASH_A}` |", first.display())), "{text}");

        // No report of the hash
        let error = summary(&[first, third], &parts, "0000").unwrap_err().to_string();
        eprintln!("parts: {error}");
        assert!(error.contains("no part report carries the characteriser hash 0000"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_broken_part_report_fails() {
        let folder = std::env::temp_dir().join(format!("ibra-parts-broken-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let original = std::fs::read_to_string(case().join("reports/r-part-2.md")).unwrap();
        let without = |heading: &str| -> String {
            let start = original.find(&format!("## {heading}\n")).unwrap();
            let end = original[start + 3..].find("\n## ").map_or(original.len(), |end| start + 4 + end);
            format!("{}{}", &original[..start], &original[end..])
        };
        let cases = [
            ("no kit median", without(MEDIAN_SECTION), "there is no section \"Kit median\""),
            ("no run", without(RUN_SECTION), "there is no section \"Run\""),
            ("no cells left out", without(LEFT_SECTION), "there is no section \"Cells left out\""),
            ("a garbled median", original.replace("| TT | 2.10 |", "| TT | 2.1O |"), "section \"Kit median\": cannot read '| TT | 2.1O |' (`2.1O` is not a number)"),
            ("a corner twice", original.replace("| FF | 1.50 |", "| SS | 1.50 |"), "section \"Kit median\": cannot read '| SS | 1.50 |' (the corner is given twice)"),
            ("a short row", original.replace("| wall hours | 0.75 |", "| wall hours |"), "section \"Run\": cannot read '| wall hours |' (1 cells where 2 are expected)"),
            ("an unknown field", original.replace("| workers | 7 |", "| helpers | 7 |"), "section \"Run\": cannot read '| helpers | 7 |' (not a field of the run)"),
            ("a garbled item", original.replace("+3.00 ps (+10.00%)", "+3.00 ps"), "section \"Between points\": cannot read"),
            ("no verdict", original.replace("gave the verdict", "said"), "section \"Sign-off\" has no sentence"),
            ("no table of cells left out", original.replace(ALL_WRITTEN, "Nothing to say."), "section \"Cells left out\" has neither"),
        ];
        for (name, text, says) in cases {
            assert_ne!(text, original, "{name}: the edit changed nothing");
            let path = folder.join("r-part-2.md");
            std::fs::write(&path, text).unwrap();
            let error = summary(std::slice::from_ref(&path), &case().join("parts.txt"), HASH_A).unwrap_err().to_string();
            eprintln!("parts: {name}: {error}");
            assert!(error.contains(says) && error.contains("r-part-2.md"), "{name}: {error}");
        }
        assert!(summary(&[folder.join("missing.md")], &case().join("parts.txt"), HASH_A).unwrap_err().to_string().contains("missing.md: cannot be read"));
        assert!(summary(&[], &case().join("parts.txt"), HASH_A).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn the_worst_corner_in_both_orders() {
        eprintln!("parts: worst between-points item over corners, both orders");
        // 3 ps off 100 ps uses 3/5 of the bound; 1.5 ps off 10 ps uses 1.5/2
        let small = item("A/tt/delay/A-Y/rise/between", 103.0, 99.0, 100.0);
        let large = item("A/ss/delay/A-Y/rise/between", 11.5, 9.0, 10.0);
        assert_eq!(worst_over_corners(&[Some(small.clone()), Some(large.clone()), None]).unwrap().0, "ss");
        let small = item("A/ss/delay/A-Y/rise/between", 103.0, 99.0, 100.0);
        let large = item("A/tt/delay/A-Y/rise/between", 11.5, 9.0, 10.0);
        assert_eq!(worst_over_corners(&[Some(large.clone()), Some(small.clone()), None]).unwrap().0, "tt");
        assert_eq!(worst_over_corners(&[None, None, Some(small)]).unwrap().0, "ff");
        assert!(worst_over_corners(&[None, None, None]).is_none());
    }

    #[test]
    fn a_row_splits_at_bars_but_not_escaped_ones() {
        eprintln!("parts: splitting table rows");
        assert_eq!(split_row("| a | b \\| c |  |").unwrap(), ["a", "b | c", ""]);
        assert!(split_row("a | b").is_none());
    }
}
