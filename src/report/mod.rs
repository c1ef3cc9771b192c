// Error histograms from signoff's output

pub mod parts;
pub mod release;
pub mod sweep;

use crate::input_error;
use anyhow::{Context, Result};
use serde_json::Value;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::io::BufWriter;
use std::path::Path;

pub(crate) const HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";
const EDGES: [f64; 6] = [0.5, 1.0, 2.0, 3.0, 5.0, 10.0];
const BINS: [&str; 7] = ["0–0.5", "0.5–1", "1–2", "2–3", "3–5", "5–10", "≥ 10"];

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Flavour {
    R,
    L,
    Sl,
}

impl Flavour {
    fn of(cell: &str) -> Option<Flavour> {
        match cell.rsplit_once("_ASAP7_75t_")?.1 {
            "R" => Some(Flavour::R),
            "L" => Some(Flavour::L),
            "SL" => Some(Flavour::Sl),
            _ => None,
        }
    }

    fn name(self) -> &'static str {
        match self {
            Flavour::R => "R",
            Flavour::L => "L",
            Flavour::Sl => "SL",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Against {
    Kit,
    Ngspice,
}

impl Against {
    fn name(self) -> &'static str {
        match self {
            Against::Kit => "kit",
            Against::Ngspice => "ngspice",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Delay,
    Slew,
}

impl Kind {
    fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Slew => "slew",
        }
    }
}

/// A signed relative error in % and the place it was taken
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub percent: f64,
    pub place: String,
}

/// Figures of one group of entries
#[derive(Debug)]
pub struct Summary {
    pub count: usize,
    pub median: f64,
    pub ninetieth: f64,
    pub worst: Entry,
    pub bins: [usize; 7],
}

/// Errors of one signoff run at one corner
#[derive(Debug)]
pub struct Run {
    pub version: String,
    pub name: String,
    pub library: String,
    pub digest: String,
    pub groups: BTreeMap<(Flavour, Against, Kind), Vec<Entry>>,
    /// Kit entries of exactly zero, which have no relative error
    pub zero_kit: Vec<String>,
    /// signoff's own kit median of the corner, when its report gives one
    pub kit_median: Option<f64>,
}

/// Reads signoff's reference table and arcs items of `corner` under `signoff`, writes the plots into
/// `plots` and returns the report.
pub fn histogram(signoff: &Path, corner: &str, plots: &Path) -> Result<String> {
    let run = read(signoff, corner)?;
    std::fs::create_dir_all(plots).with_context(|| format!("creating {}", plots.display()))?;

    // State the source
    let count = |against: Against| -> usize { run.groups.iter().filter(|(key, _)| key.1 == against).map(|(_, entries)| entries.len()).sum() };
    let mut text = format!("# Delay and slew errors of {} at {}\n\n", run.name, corner.to_uppercase());
    writeln!(
        text,
        "Signoff {} checked `{}` (SHA-256 {}), giving {} table entries beside the kit's and {} points beside its own ngspice runs.\n",
        run.version,
        run.library,
        &run.digest[..12],
        count(Against::Kit),
        count(Against::Ngspice)
    )?;
    writeln!(
        text,
        "The error against the kit is (own − kit) / |kit|, which keeps the kit's negative delays at the slowest slews \
         and lightest loads, and is how signoff takes its kit median. The error against ngspice is zero when the table lies within \
         the range that ngspice gave over the side states, and is otherwise taken to the nearer end of that range. \
         Median and 90th percentile are nearest-rank values of the sorted absolute errors, and the worst keeps its sign. \
         A bin holds the absolute errors from its lower edge up to, but not including, its upper edge. \
         The bar charts of the bins are placed in `{}`.\n",
        plots.display()
    )?;
    let every: Vec<Entry> = run.groups.iter().filter(|(key, _)| key.1 == Against::Kit).flat_map(|(_, entries)| entries.iter().cloned()).collect();
    if let Some(all) = summarise(&every) {
        let figure = match run.kit_median {
            Some(value) => format!("signoff's figure `kit_median_error_{corner}_plain_pct` is {value:.2}%"),
            None => format!("signoff's report holds no figure `kit_median_error_{corner}_plain_pct`"),
        };
        writeln!(text, "The kit median at {}, every flavour, delay and slew together, is {:.2}% by this report's nearest rank, and {figure}.\n", corner.to_uppercase(), all.median)?;
    }
    if !run.zero_kit.is_empty() {
        writeln!(text, "{} kit entries of exactly zero have no relative error and are left out (the first is {}).\n", run.zero_kit.len(), run.zero_kit[0])?;
    }

    // Tabulate each flavour
    let flavours: Vec<Flavour> = [Flavour::R, Flavour::L, Flavour::Sl].into_iter().filter(|flavour| run.groups.keys().any(|key| key.0 == *flavour)).collect();
    let keys = [(Against::Kit, Kind::Delay), (Against::Kit, Kind::Slew), (Against::Ngspice, Kind::Delay), (Against::Ngspice, Kind::Slew)];
    for flavour in flavours {
        let summaries: Vec<Option<Summary>> = keys.iter().map(|&(against, kind)| run.groups.get(&(flavour, against, kind)).and_then(|entries| summarise(entries))).collect();

        writeln!(text, "## Flavour {}\n", flavour.name())?;
        let kit_entries: Vec<Entry> = [Kind::Delay, Kind::Slew].iter().flat_map(|kind| run.groups.get(&(flavour, Against::Kit, *kind)).cloned().unwrap_or_default()).collect();
        if let Some(both) = summarise(&kit_entries) {
            writeln!(text, "The kit median of flavour {} at {}, delays and slews together, is {:.2}% over {} entries.\n", flavour.name(), corner.to_uppercase(), both.median, both.count)?;
        }
        text.push_str("| against | kind | count | median % | 90th % | worst % | worst at |\n|---|---|---:|---:|---:|---:|---|\n");
        for (&(against, kind), summary) in keys.iter().zip(&summaries) {
            match summary {
                Some(summary) => writeln!(
                    text,
                    "| {} | {} | {} | {:.2} | {:.2} | {:+.2} | `{}` |",
                    against.name(),
                    kind.name(),
                    summary.count,
                    summary.median,
                    summary.ninetieth,
                    summary.worst.percent,
                    summary.worst.place.replace('|', "\\|")
                )?,
                None => writeln!(text, "| {} | {} | 0 | – | – | – | none |", against.name(), kind.name())?,
            }
        }

        text.push_str("\n| against | kind |");
        for bin in BINS {
            write!(text, " {bin} |")?;
        }
        text.push_str(" plot |\n|---|---|");
        text.push_str(&"---:|".repeat(BINS.len()));
        text.push_str("---|\n");
        for (&(against, kind), summary) in keys.iter().zip(&summaries) {
            let bins = summary.as_ref().map_or([0; 7], |summary| summary.bins);
            let file = format!("{}_{corner}_{}_{}_{}.png", run.name, flavour.name(), kind.name(), against.name());
            write_plot(&plots.join(&file), &bins, against)?;
            write!(text, "| {} | {} |", against.name(), kind.name())?;
            for count in bins {
                write!(text, " {count} |")?;
            }
            writeln!(text, " `{file}` |")?;
        }
        text.push('\n');
    }
    Ok(text)
}

/// Relative error of the library's `own` value against the kit's, in %
pub fn kit_error(own: f64, kit: f64) -> f64 {
    100.0 * (own - kit) / kit.abs()
}

/// Relative error of a table value against ngspice's range from `low` to `high`, in %. The size of
/// the nearer end divides, because FF delays at the slowest slews are negative and the sign of the
/// error must still say whether the table is early or late.
pub fn ngspice_error(table: f64, low: f64, high: f64) -> f64 {
    if table < low {
        100.0 * (table - low) / low.abs()
    } else if table > high {
        100.0 * (table - high) / high.abs()
    } else {
        0.0
    }
}

/// Nearest-rank percentile of ascending values: the value at rank ⌈percent × n / 100⌉, counted from 1
pub fn percentile(sorted: &[f64], percent: usize) -> f64 {
    let rank = (percent * sorted.len()).div_ceil(100).max(1);
    sorted[rank - 1]
}

/// Count, median, 90th percentile, worst and bins of a group, or nothing for an empty group
pub fn summarise(entries: &[Entry]) -> Option<Summary> {
    let mut sizes: Vec<f64> = entries.iter().map(|entry| entry.percent.abs()).collect();
    sizes.sort_by(f64::total_cmp);

    let mut bins = [0; 7];
    for size in &sizes {
        bins[EDGES.iter().take_while(|edge| size >= edge).count()] += 1;
    }

    // Break ties by place, so the worst is the same whatever the row order
    let worst = entries.iter().max_by(|first, second| first.percent.abs().total_cmp(&second.percent.abs()).then_with(|| second.place.cmp(&first.place)))?;
    Some(Summary { count: sizes.len(), median: percentile(&sizes, 50), ninetieth: percentile(&sizes, 90), worst: worst.clone(), bins })
}

/// Reads the reference table and report.json of `corner` under `signoff`
pub fn read(signoff: &Path, corner: &str) -> Result<Run> {
    let mut groups: BTreeMap<(Flavour, Against, Kind), Vec<Entry>> = BTreeMap::new();

    // Read the kit comparison
    let path = signoff.join("models").join(format!("reference.{corner}.csv"));
    let text = std::fs::read_to_string(&path).map_err(|error| input_error(format!("{}: cannot be read ({error})", path.display())))?;
    let mut lines = text.lines().map(|line| line.strip_suffix('\r').unwrap_or(line));
    match lines.next() {
        Some(HEADER) => {}
        Some(line) => return Err(input_error(format!("{}: the header is `{line}`, not `{HEADER}`", path.display()))),
        None => return Err(input_error(format!("{}: the file is empty", path.display()))),
    }
    // Count a kit entry of zero apart, because it has no relative error
    let mut zero_kit = Vec::new();
    for (number, line) in lines.enumerate().map(|(number, line)| (number + 2, line)) {
        let (flavour, kind, own, kit, place) = parse_row(line).map_err(|problem| input_error(format!("{} line {number}: {problem}", path.display())))?;
        if kit == 0.0 {
            zero_kit.push(format!("line {number}, {place}"));
        } else {
            groups.entry((flavour, Against::Kit, kind)).or_default().push(Entry { percent: kit_error(own, kit), place });
        }
    }
    if groups.is_empty() {
        return Err(input_error(format!("{}: no entries for corner {corner}", path.display())));
    }

    // Read the ngspice comparison
    let path = signoff.join("report.json");
    let text = std::fs::read_to_string(&path).map_err(|error| input_error(format!("{}: cannot be read ({error})", path.display())))?;
    let report: Value = serde_json::from_str(&text).map_err(|error| input_error(format!("{}: not JSON ({error})", path.display())))?;
    let items = report
        .pointer("/checks/arcs/items")
        .and_then(Value::as_array)
        .ok_or_else(|| input_error(format!("{}: there is no list checks.arcs.items", path.display())))?;
    let mut points = 0;
    for (number, item) in items.iter().enumerate() {
        let point = parse_item(item, corner).map_err(|problem| input_error(format!("{}: checks.arcs.items[{number}]: {problem}", path.display())))?;
        if let Some((flavour, kind, entry)) = point {
            groups.entry((flavour, Against::Ngspice, kind)).or_default().push(entry);
            points += 1;
        }
    }
    if points == 0 {
        return Err(input_error(format!("{}: checks.arcs.items has no delay or slew item for corner {corner}", path.display())));
    }

    // Name the run
    let field = |name: &str| -> Result<String> {
        match report.get(name).and_then(Value::as_str) {
            Some(value) if !value.is_empty() && !value.contains(['/', '\\']) => Ok(value.to_string()),
            _ => Err(input_error(format!("{}: `{name}` is missing or not a plain word", path.display()))),
        }
    };
    let (version, name) = (field("version")?, field("name")?);
    let (library, digest) = library(&report, corner).map_err(|problem| input_error(format!("{}: {problem}", path.display())))?;
    let kit_median = report.pointer(&format!("/figures/kit_median_error_{corner}_plain_pct")).and_then(Value::as_f64);
    Ok(Run { version, name, library, digest, groups, zero_kit, kit_median })
}

fn parse_row(line: &str) -> Result<(Flavour, Kind, f64, f64, String), String> {
    let fields: Vec<&str> = line.split(',').collect();
    let [cell, arc, _, table, index, own, kit] = fields[..] else {
        return Err(format!("{} fields where 7 are expected", fields.len()));
    };
    let flavour = Flavour::of(cell).ok_or_else(|| format!("cell {cell} has no flavour R, L or SL"))?;
    let kind = match table {
        "cell_rise" | "cell_fall" => Kind::Delay,
        "rise_transition" | "fall_transition" => Kind::Slew,
        _ => return Err(format!("table {table} is neither a delay nor a slew")),
    };
    let number = |name: &str, text: &str| match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!("{name} `{text}` is not a number")),
    };
    Ok((flavour, kind, number("own_ps", own)?, number("kit_ps", kit)?, format!("{cell} {arc} {table} {index}")))
}

fn parse_item(item: &Value, corner: &str) -> Result<Option<(Flavour, Kind, Entry)>, String> {
    let name = item.get("name").and_then(Value::as_str).ok_or("the item has no name")?;
    let parts: Vec<&str> = name.split('/').collect();
    let kind = match parts.get(2) {
        Some(&"delay") => Kind::Delay,
        Some(&"slew") => Kind::Slew,
        _ => return Ok(None),
    };
    if parts[1] != corner {
        return Ok(None);
    }
    if !(5..=6).contains(&parts.len()) {
        return Err(format!("{name} is not CELL/CORNER/KIND/ARC/EDGE with an optional point"));
    }
    let flavour = Flavour::of(parts[0]).ok_or_else(|| format!("{name}: cell {} has no flavour R, L or SL", parts[0]))?;

    let table = item.get("table_ps").and_then(Value::as_f64).filter(|value| value.is_finite()).ok_or_else(|| format!("{name} has no number table_ps"))?;
    let range: Option<Vec<f64>> = item.get("ngspice_ps").and_then(Value::as_array).and_then(|values| values.iter().map(Value::as_f64).collect());
    let (low, high) = match range.as_deref() {
        Some(&[low, high]) if low.is_finite() && high.is_finite() && low <= high && low != 0.0 && high != 0.0 => (low, high),
        _ => return Err(format!("{name} has ngspice_ps {}, not two non-zero numbers, low first", item.get("ngspice_ps").unwrap_or(&Value::Null))),
    };
    Ok(Some((flavour, kind, Entry { percent: ngspice_error(table, low, high), place: name.to_string() })))
}

/// The written library among report.json's inputs, and its SHA-256
fn library(report: &Value, corner: &str) -> Result<(String, String), String> {
    let inputs = report.get("inputs").and_then(Value::as_object).ok_or("there is no map `inputs`")?;
    let mut libraries: Vec<(&String, &Value)> = inputs.iter().filter(|(path, _)| path.ends_with(".lib")).collect();
    // take the library in the corner's own folder (build/lib/ss/ibra_asap7_ss_ci.lib), because the
    // Liberty sample of [[rebuilt]] is an input too
    libraries.retain(|(path, _)| Path::new(path.as_str()).parent().and_then(Path::file_name).is_some_and(|folder| folder == corner));
    let [(path, digest)] = libraries[..] else {
        return Err(format!("`inputs` names {} libraries of corner {corner} where exactly one is expected", libraries.len()));
    };
    match digest.as_str() {
        Some(digest) if digest.len() == 64 && digest.bytes().all(|byte| byte.is_ascii_hexdigit()) => Ok((path.clone(), digest.to_string())),
        _ => Err(format!("the SHA-256 of {path} in `inputs` is not 64 hex digits")),
    }
}

/// Draws the bin counts as bars over an axis and writes them as an RGB PNG
fn write_plot(path: &Path, bins: &[usize; 7], against: Against) -> Result<()> {
    const WIDTH: usize = 280;
    const HEIGHT: usize = 160;
    const MARGIN: usize = 12;
    const SLOT: usize = (WIDTH - 2 * MARGIN) / 7;
    let colour = match against {
        Against::Kit => [40, 90, 170],
        Against::Ngspice => [200, 100, 30],
    };
    let mut pixels = vec![255u8; WIDTH * HEIGHT * 3];
    let mut paint = |x: usize, y: usize, rgb: [u8; 3]| pixels[3 * (y * WIDTH + x)..3 * (y * WIDTH + x) + 3].copy_from_slice(&rgb);

    // Draw the axes
    let base = HEIGHT - MARGIN;
    for x in MARGIN..WIDTH - MARGIN {
        paint(x, base, [0, 0, 0]);
    }
    for y in MARGIN..=base {
        paint(MARGIN, y, [0, 0, 0]);
    }

    // Draw the bars, giving every non-empty bin at least one pixel so that a lone outlier still shows
    let tallest = bins.iter().copied().max().unwrap_or(0).max(1);
    for (number, &count) in bins.iter().enumerate() {
        let height = if count == 0 { 0 } else { ((base - MARGIN) * count / tallest).max(1) };
        let left = MARGIN + 1 + number * SLOT + SLOT / 6;
        for x in left..left + SLOT * 2 / 3 {
            for y in base - height..base {
                paint(x, y, colour);
            }
        }
    }

    // Encode
    let file = std::fs::File::create(path).with_context(|| format!("creating {}", path.display()))?;
    let mut encoder = png::Encoder::new(BufWriter::new(file), WIDTH as u32, HEIGHT as u32);
    encoder.set_color(png::ColorType::Rgb);
    encoder.set_depth(png::BitDepth::Eight);
    let mut writer = encoder.write_header().with_context(|| format!("writing {}", path.display()))?;
    writer.write_image_data(&pixels).with_context(|| format!("writing {}", path.display()))?;
    writer.finish().with_context(|| format!("writing {}", path.display()))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report")
    }

    /// A fresh temporary folder holding the test case with its CSV and report.json passed through `edit`
    fn garbled(edit: impl Fn(&str, &str) -> (String, String)) -> PathBuf {
        static NEXT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let number = NEXT.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let folder = std::env::temp_dir().join(format!("ibra-report-{}-{number}", std::process::id()));
        std::fs::create_dir_all(folder.join("models")).unwrap();
        let csv = std::fs::read_to_string(case().join("models/reference.tt.csv")).unwrap();
        let json = std::fs::read_to_string(case().join("report.json")).unwrap();
        let (csv, json) = edit(&csv, &json);
        std::fs::write(folder.join("models/reference.tt.csv"), csv).unwrap();
        std::fs::write(folder.join("report.json"), json).unwrap();
        folder
    }

    fn entry(percent: f64, place: &str) -> Entry {
        Entry { percent, place: place.to_string() }
    }

    fn near(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-9
    }

    #[test]
    fn hand_counted_figures() {
        eprintln!("report: reading {}", case().display());
        let run = read(&case(), "tt").unwrap();
        assert_eq!((run.version.as_str(), run.name.as_str(), run.library.as_str()), ("0.0-test", "asap7", "build/lib/tt/ibra_asap7_tt.lib"));
        let sizes: Vec<usize> = run.groups.values().map(Vec::len).collect();
        eprintln!("report: groups {:?}", run.groups.keys().zip(&sizes).collect::<Vec<_>>());
        assert_eq!(sizes, [10, 3, 4, 1, 2, 2, 1, 1]);

        // R delays against the kit, as (own - kit) / kit per row in %:
        // +0.2 -0.4 +0.7 +1.5 -2.5 +2.8 -4.0 +6.0 +8.0 -15.0, so the sorted sizes are
        // 0.2 0.4 0.7 1.5 2.5 2.8 4.0 6.0 8.0 15.0 (n = 10).
        // Median is rank ceil(5) = 5, that is 2.5. The 90th percentile is rank ceil(9) = 9, that is 8.0.
        // Worst is -15.0 at NAND2xp5_ASAP7_75t_R B-Y@A cell_fall 0 0 (own 34, kit 40).
        // Bins 0-0.5: 0.2 0.4; 0.5-1: 0.7; 1-2: 1.5; 2-3: 2.5 2.8; 3-5: 4.0; 5-10: 6.0 8.0; over 10: 15.0
        let summary = summarise(&run.groups[&(Flavour::R, Against::Kit, Kind::Delay)]).unwrap();
        eprintln!("report: R kit delay {summary:?}");
        assert_eq!(summary.count, 10);
        assert!(near(summary.median, 2.5) && near(summary.ninetieth, 8.0));
        assert!(near(summary.worst.percent, -15.0));
        assert_eq!(summary.worst.place, "NAND2xp5_ASAP7_75t_R B-Y@A cell_fall 0 0");
        assert_eq!(summary.bins, [2, 1, 1, 2, 1, 2, 1]);

        // R delays against ngspice: 0 (12.0 in 11.5..12.5), -4.0 (9.6 under 10.0), +1.5 (20.3 over 20.0)
        // and 0 (30 in 28..32), so the sizes are 0 0 1.5 4.0. Median is rank 2, that is 0, the 90th
        // percentile rank ceil(3.6) = 4, that is 4.0, and the item at ss is left out.
        let summary = summarise(&run.groups[&(Flavour::R, Against::Ngspice, Kind::Delay)]).unwrap();
        eprintln!("report: R ngspice delay {summary:?}");
        assert_eq!(summary.count, 4);
        assert!(near(summary.median, 0.0) && near(summary.ninetieth, 4.0));
        assert_eq!(summary.worst.place, "INVx1_ASAP7_75t_R/tt/delay/A-Y/fall");
        assert_eq!(summary.bins, [2, 0, 1, 0, 1, 0, 0]);
    }

    #[test]
    fn worst_in_both_orders() {
        let (small, large) = (entry(3.0, "first"), entry(-5.0, "second"));
        for entries in [[small.clone(), large.clone()], [large.clone(), small.clone()]] {
            let worst = summarise(&entries).unwrap().worst;
            eprintln!("report: worst of {:?} is {worst:?}", entries.iter().map(|entry| entry.percent).collect::<Vec<_>>());
            assert_eq!(worst, large);
        }
    }

    #[test]
    fn kit_error_keeps_negative_delays_and_skips_zero() {
        eprintln!("report: kit error against 40, -4 and 0 ps");
        assert!(near(kit_error(42.0, 40.0), 5.0));
        assert!(near(kit_error(-3.0, -4.0), 25.0), "a kit delay of -4 ps against -3 ps is 25% low in size");
        let folder = garbled(|csv, json| (csv.replace(",39,40", ",39,0"), json.into()));
        let run = read(&folder, "tt").unwrap();
        assert_eq!(run.zero_kit.len(), 1);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn ngspice_error_to_the_nearer_end() {
        eprintln!("report: ngspice error inside, below and above 10..12");
        assert_eq!(ngspice_error(11.0, 10.0, 12.0), 0.0);
        assert_eq!(ngspice_error(10.0, 10.0, 12.0), 0.0);
        assert_eq!(ngspice_error(12.0, 10.0, 12.0), 0.0);
        assert!(near(ngspice_error(9.0, 10.0, 12.0), -10.0));
        assert!(near(ngspice_error(15.0, 10.0, 12.0), 25.0));

        // a negative FF delay: early stays negative, late stays positive
        assert!(near(ngspice_error(-12.0, -10.0, -8.0), -20.0));
        assert!(near(ngspice_error(-6.0, -10.0, -8.0), 25.0));
        assert_eq!(ngspice_error(-9.0, -10.0, -8.0), 0.0);
    }

    #[test]
    fn the_corner_library_is_picked_by_a_word_of_its_name() {
        let digest = "0".repeat(64);
        let report = |paths: &[&str]| -> Value {
            let inputs: serde_json::Map<String, Value> = paths.iter().map(|path| (path.to_string(), Value::String(digest.clone()))).collect();
            serde_json::json!({ "inputs": inputs })
        };
        let set = report(&["build/lib/ss/ibra_asap7_ss_ci.lib", "build/lib/tt/ibra_asap7_tt_ci.lib", "samples/ibra_asap7_tt_sample.lib", "build/samples/ibra_asap7_tt_sample.lib", "signoff/pending"]);
        for corner in ["tt", "ss"] {
            assert_eq!(library(&set, corner).unwrap().0, format!("build/lib/{corner}/ibra_asap7_{corner}_ci.lib"));
        }
        assert!(library(&set, "ff").is_err(), "no library of ff");
        assert!(library(&report(&["lib/tt/ibra_asap7_tt.lib", "lib/tt/ibra_asap7_tt_ci.lib", "lib/ss/ibra_asap7_ss.lib"]), "tt").is_err(), "two of tt");
        assert!(library(&report(&["lib/stt/ibra_asap7_tt.lib", "lib/ss/ibra_asap7_ss.lib"]), "tt").is_err(), "a folder, not a part of one");
        assert!(library(&report(&["lib/tt/only.lib"]), "ff").is_err(), "a single library of another corner");
    }

    #[test]
    fn garbled_inputs_fail() {
        type Edit = fn(&str, &str) -> (String, String);
        let edits: [(&str, Edit, &str); 11] = [
            ("wrong header", |csv, json| (csv.replace("own_ps", "own"), json.into()), "reference.tt.csv: the header"),
            ("unparsable number", |csv, json| (csv.replace(",10.07,", ",10.O7,"), json.into()), "reference.tt.csv line 4: own_ps"),
            ("short line", |csv, json| (csv.replace(",0 1,19.92", ""), json.into()), "reference.tt.csv line 3: 5 fields"),
            ("empty corner", |_, json| (format!("{HEADER}\n"), json.into()), "reference.tt.csv: no entries for corner tt"),
            ("no points", |csv, json| (csv.into(), json.replace("/tt/delay/", "/ss/delay/").replace("/tt/slew/", "/ss/slew/")), "report.json: checks.arcs.items has no delay"),
            ("missing items", |csv, json| (csv.into(), json.replace("\"items\"", "\"entries\"")), "report.json: there is no list checks.arcs.items"),
            ("missing table_ps", |csv, json| (csv.into(), json.replacen("\"table_ps\"", "\"table\"", 1)), "has no number table_ps"),
            ("one ngspice_ps", |csv, json| (csv.into(), json.replace("[15.3, 15.3]", "[15.3]")), "ngspice_ps [15.3], not two"),
            ("zero ngspice_ps", |csv, json| (csv.into(), json.replace("[15.3, 15.3]", "[0.0, 15.3]")), "ngspice_ps [0.0,15.3], not two"),
            ("reversed ngspice_ps", |csv, json| (csv.into(), json.replace("[28.0, 32.0]", "[32.0, 28.0]")), "ngspice_ps [32.0,28.0], not two"),
            ("text ngspice_ps", |csv, json| (csv.into(), json.replace("[28.0, 32.0]", "\"28 to 32\"")), "ngspice_ps \"28 to 32\", not two"),
        ];
        for (name, edit, expected) in edits {
            let folder = garbled(edit);
            let error = read(&folder, "tt").unwrap_err().to_string();
            eprintln!("report: {name}: {error}");
            assert!(error.contains(expected), "{name}: {error}");
            std::fs::remove_dir_all(&folder).unwrap();
        }

        let folder = garbled(|csv, json| (csv.into(), json.into()));
        std::fs::remove_file(folder.join("report.json")).unwrap();
        let error = read(&folder, "tt").unwrap_err().to_string();
        eprintln!("report: missing report.json: {error}");
        assert!(error.contains("report.json: cannot be read"));
        let error = read(&folder, "ff").unwrap_err().to_string();
        eprintln!("report: missing CSV: {error}");
        assert!(error.contains("reference.ff.csv: cannot be read"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn plots_are_png() {
        let plots = std::env::temp_dir().join(format!("ibra-report-plots-{}", std::process::id()));
        let text = histogram(&case(), "tt", &plots).unwrap();
        eprintln!("report: text\n{text}");
        assert!(text.contains("| kit | delay | 10 | 2.50 | 8.00 | -15.00 | `NAND2xp5_ASAP7_75t_R B-Y@A cell_fall 0 0` |"));
        assert!(text.contains("## Flavour SL") && !text.contains("## Flavour L\n"));
        for file in ["asap7_tt_R_delay_kit.png", "asap7_tt_SL_slew_ngspice.png"] {
            let bytes = std::fs::read(plots.join(file)).unwrap();
            eprintln!("report: {file} has {} bytes", bytes.len());
            assert!(bytes.starts_with(b"\x89PNG\r\n\x1a\n"));
        }
        std::fs::remove_dir_all(&plots).unwrap();
    }
}
