// Release run report

use super::{kit_error, ngspice_error, percentile, HEADER};
use crate::input_error;
use anyhow::Result;
use serde_json::Value;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// The arcs check's bound: a table entry within 5% or 2 ps of ngspice passes.
const ARC_PERCENT: f64 = 5.0;
const ARC_PICOSECONDS: f64 = 2.0;

pub const CORNERS: [&str; 3] = ["tt", "ss", "ff"];
const FLAVOURS: [&str; 3] = ["R", "L", "SL"];

/// One delay or slew item of the arcs check, with its distance from ngspice's range
#[derive(Clone, Debug, PartialEq)]
pub struct ArcItem {
    pub name: String,
    pub status: String,
    pub table: f64,
    pub low: f64,
    pub high: f64,
    /// Distance from the nearer end of the range, in ps; zero inside it
    pub error_ps: f64,
    pub error_percent: f64,
}

impl ArcItem {
    /// Share of the allowed error that the item uses: 1 at the bound of 5% or 2 ps, whichever is larger
    pub fn used(&self) -> f64 {
        let end = if self.table < self.low { self.low } else { self.high };
        self.error_ps.abs() / (ARC_PERCENT / 100.0 * end.abs()).max(ARC_PICOSECONDS)
    }
}

/// What the run found for one cell at one corner
#[derive(Debug, Default)]
pub struct CellCorner {
    pub passed: usize,
    pub failed: Vec<String>,
    pub open: Vec<String>,
    pub absent: Option<String>,
    pub worst: Option<ArcItem>,
    /// The worst of the items at a point between the grid's
    pub worst_between: Option<ArcItem>,
    pub kit_errors: Vec<f64>,
}

impl CellCorner {
    pub fn verdict(&self) -> &'static str {
        if self.absent.is_some() {
            "absent"
        } else if !self.failed.is_empty() {
            "fail"
        } else if !self.open.is_empty() {
            "open"
        } else {
            "pass"
        }
    }
}

/// Items of one check by outcome. An item that failed and stands on the pending list is open, or
/// absent when it is a model left out of the library (`CELL/CORNER/present`).
#[derive(Debug, Default, Clone, PartialEq)]
pub struct Tally {
    pub passed: usize,
    pub failed: usize,
    pub open: usize,
    pub absent: usize,
}

/// A release run read from signoff's output folder
#[derive(Debug)]
pub struct Release {
    pub version: String,
    pub name: String,
    pub verdict: String,
    /// Each check's name, status and, when it did not pass, its first note
    pub checks: Vec<(String, String, String)>,
    pub tallies: BTreeMap<String, Tally>,
    pub kit_medians: BTreeMap<String, f64>,
    pub corner_failures: Vec<String>,
    pub cells: BTreeMap<(String, String), CellCorner>,
}

/// Splits `AOI211xp5_ASAP7_75t_SL` into its base and flavour
pub fn split_cell(cell: &str) -> Option<(&str, &str)> {
    let (base, flavour) = cell.rsplit_once("_ASAP7_75t_")?;
    FLAVOURS.contains(&flavour).then_some((base, flavour))
}

/// The worse of two items by the share of the bound they use; a tie goes to the first name
pub fn worse(first: ArcItem, second: ArcItem) -> ArcItem {
    match first.used().total_cmp(&second.used()) {
        std::cmp::Ordering::Greater => first,
        std::cmp::Ordering::Less => second,
        std::cmp::Ordering::Equal => {
            if first.name <= second.name {
                first
            } else {
                second
            }
        }
    }
}

fn arc_item(item: &Value, name: &str, status: &str) -> Result<ArcItem, String> {
    let table = item.get("table_ps").and_then(Value::as_f64).filter(|value| value.is_finite()).ok_or_else(|| format!("{name} has no number table_ps"))?;
    let range: Option<Vec<f64>> = item.get("ngspice_ps").and_then(Value::as_array).and_then(|values| values.iter().map(Value::as_f64).collect());
    let (low, high) = match range.as_deref() {
        Some(&[low, high]) if low.is_finite() && high.is_finite() && low <= high && low != 0.0 && high != 0.0 => (low, high),
        _ => return Err(format!("{name} has ngspice_ps {}, not two non-zero numbers, low first", item.get("ngspice_ps").unwrap_or(&Value::Null))),
    };
    let error_ps = if table < low {
        table - low
    } else if table > high {
        table - high
    } else {
        0.0
    };
    Ok(ArcItem { name: name.to_string(), status: status.to_string(), table, low, high, error_ps, error_percent: ngspice_error(table, low, high) })
}

/// Reads report.json and the reference tables of every corner under `signoff`
pub fn read(signoff: &Path) -> Result<Release> {
    let path = signoff.join("report.json");
    let text = std::fs::read_to_string(&path).map_err(|error| input_error(format!("{}: cannot be read ({error})", path.display())))?;
    let report: Value = serde_json::from_str(&text).map_err(|error| input_error(format!("{}: not JSON ({error})", path.display())))?;
    let field = |name: &str| -> Result<String> {
        match report.get(name).and_then(Value::as_str) {
            Some(value) if !value.is_empty() => Ok(value.to_string()),
            _ => Err(input_error(format!("{}: `{name}` is missing", path.display()))),
        }
    };
    let (version, name, verdict) = (field("version")?, field("name")?, field("verdict")?);
    let checks_map = report.get("checks").and_then(Value::as_object).ok_or_else(|| input_error(format!("{}: there is no map `checks`", path.display())))?;

    // Sort every item of a cell and corner
    let mut cells: BTreeMap<(String, String), CellCorner> = BTreeMap::new();
    let mut checks = Vec::new();
    let mut tallies: BTreeMap<String, Tally> = BTreeMap::new();
    let mut corner_failures = Vec::new();
    for (check, body) in checks_map {
        let status = body.get("status").and_then(Value::as_str).ok_or_else(|| input_error(format!("{}: check {check} has no status", path.display())))?;
        let note = match status {
            "pass" => String::new(),
            _ => body.get("notes").and_then(Value::as_array).and_then(|notes| notes.first()).and_then(Value::as_str).unwrap_or("").to_string(),
        };
        checks.push((check.clone(), status.to_string(), note));
        let items = body.get("items").and_then(Value::as_array).ok_or_else(|| input_error(format!("{}: check {check} has no list of items", path.display())))?;
        let tally = tallies.entry(check.clone()).or_default();
        for (number, item) in items.iter().enumerate() {
            let place = || format!("{}: checks.{check}.items[{number}]", path.display());
            let item_name = item.get("name").and_then(Value::as_str).ok_or_else(|| input_error(format!("{}: the item has no name", place())))?;
            let item_status = item.get("status").and_then(Value::as_str).ok_or_else(|| input_error(format!("{}: {item_name} has no status", place())))?;
            let parts: Vec<&str> = item_name.split('/').collect();
            let pending = item.get("pending").and_then(Value::as_str);
            match (item_status, pending) {
                ("pass", _) => tally.passed += 1,
                (_, Some(_)) if parts.last() == Some(&"present") => tally.absent += 1,
                (_, Some(_)) => tally.open += 1,
                _ => tally.failed += 1,
            }
            let Some(cell) = parts.first().copied().filter(|cell| split_cell(cell).is_some()) else {
                if item_status != "pass" && CORNERS.contains(&parts[0]) {
                    corner_failures.push(format!("{item_name} ({})", pending.map_or("not listed".to_string(), |reason| format!("listed: {reason}"))));
                }
                continue;
            };
            let corner = parts.get(1).copied().filter(|corner| CORNERS.contains(corner)).ok_or_else(|| input_error(format!("{}: {item_name} names no corner tt, ss or ff", place())))?;
            let entry = cells.entry((cell.to_string(), corner.to_string())).or_default();
            match (item_status, pending) {
                ("pass", _) => entry.passed += 1,
                (_, Some(reason)) if parts.get(2) == Some(&"present") => entry.absent = Some(reason.to_string()),
                (_, Some(_)) => entry.open.push(item_name.to_string()),
                _ => entry.failed.push(item_name.to_string()),
            }
            if check == "arcs" && matches!(parts.get(2), Some(&"delay") | Some(&"slew")) {
                let arc = arc_item(item, item_name, item_status).map_err(|problem| input_error(format!("{}: {problem}", place())))?;
                if parts.last() == Some(&"between") {
                    entry.worst_between = Some(match entry.worst_between.take() {
                        Some(worst) => worse(worst, arc.clone()),
                        None => arc.clone(),
                    });
                }
                entry.worst = Some(match entry.worst.take() {
                    Some(worst) => worse(worst, arc),
                    None => arc,
                });
            }
        }
    }
    if cells.is_empty() {
        return Err(input_error(format!("{}: no item names a cell and corner", path.display())));
    }

    // Read the kit comparison of each corner that was judged
    let mut kit_medians = BTreeMap::new();
    for corner in CORNERS {
        let judged = cells.keys().any(|(_, judged)| judged == corner);
        if !judged {
            continue;
        }
        if let Some(value) = report.pointer(&format!("/figures/kit_median_error_{corner}_plain_pct")).and_then(Value::as_f64) {
            kit_medians.insert(corner.to_string(), value);
        }
        let csv = signoff.join("models").join(format!("reference.{corner}.csv"));
        let text = std::fs::read_to_string(&csv).map_err(|error| input_error(format!("{}: cannot be read ({error})", csv.display())))?;
        let mut lines = text.lines().map(|line| line.strip_suffix('\r').unwrap_or(line));
        if lines.next() != Some(HEADER) {
            return Err(input_error(format!("{}: the first line is not `{HEADER}`", csv.display())));
        }
        for (number, line) in lines.enumerate().map(|(number, line)| (number + 2, line)) {
            let fields: Vec<&str> = line.split(',').collect();
            let [cell, _, _, _, _, own, kit] = fields[..] else {
                return Err(input_error(format!("{} line {number}: {} fields where 7 are expected", csv.display(), fields.len())));
            };
            let number_of = |text: &str| text.trim().parse::<f64>().ok().filter(|value| value.is_finite());
            let (Some(own), Some(kit)) = (number_of(own), number_of(kit)) else {
                return Err(input_error(format!("{} line {number}: own_ps or kit_ps is not a number", csv.display())));
            };
            if kit != 0.0 {
                cells.entry((cell.to_string(), corner.to_string())).or_default().kit_errors.push(kit_error(own, kit).abs());
            }
        }
    }
    Ok(Release { version, name, verdict, checks, tallies, kit_medians, corner_failures, cells })
}

/// Median of absolute errors by nearest rank, or nothing for none
fn median(errors: &[f64]) -> Option<f64> {
    if errors.is_empty() {
        return None;
    }
    let mut sorted = errors.to_vec();
    sorted.sort_by(f64::total_cmp);
    Some(percentile(&sorted, 50))
}

/// The Markdown report of a release run
pub fn report(release: &Release, run: &str) -> Result<String> {
    let mut text = format!("# Release run of {}\n\n", release.name);
    writeln!(text, "Made by {run}. signoff {} gave the verdict {} on the whole delivery list.\n", release.version, release.verdict)?;

    // Checks and corners
    text.push_str("| check | status | signoff's first note where it did not pass |\n|---|---|---|\n");
    for (check, status, note) in &release.checks {
        writeln!(text, "| {check} | {status} | {} |", note.replace('|', "\\|"))?;
    }
    text.push_str("\n| corner | kit median % (signoff) | cells judged | pass | open | absent | fail |\n|---|---:|---:|---:|---:|---:|---:|\n");
    for corner in CORNERS {
        let judged: Vec<&CellCorner> = release.cells.iter().filter(|((_, judged), _)| judged == corner).map(|(_, found)| found).collect();
        if judged.is_empty() {
            continue;
        }
        let count = |verdict: &str| judged.iter().filter(|found| found.verdict() == verdict).count();
        let median = release.kit_medians.get(corner).map_or("none".to_string(), |value| format!("{value:.2}"));
        writeln!(text, "| {} | {median} | {} | {} | {} | {} | {} |", corner.to_uppercase(), judged.len(), count("pass"), count("open"), count("absent"), count("fail"))?;
    }
    if !release.corner_failures.is_empty() {
        text.push_str("\nItems of a whole corner that did not pass:\n\n");
        for failure in &release.corner_failures {
            writeln!(text, "- `{failure}`")?;
        }
    }

    // Cells
    text.push_str(
        "\nThe worst arcs item of a cell and corner is the delay or slew entry that uses the largest share of the bound \
         of 5% or 2 ps against ngspice's range over the side states. The kit median is the median of |own − kit| / |kit| \
         over the cell's entries beside the kit's table at that corner.\n\n",
    );
    text.push_str("| cell | flavour | corner | verdict | worst arcs item | table ps | ngspice ps | error | kit median % |\n|---|---|---|---|---|---:|---|---:|---:|\n");
    let mut rows: Vec<(&String, &String, &CellCorner)> = release.cells.iter().map(|((cell, corner), found)| (cell, corner, found)).collect();
    let order = |cell: &str, corner: &str| {
        let (base, flavour) = split_cell(cell).unwrap_or((cell, ""));
        (base.to_string(), FLAVOURS.iter().position(|name| *name == flavour), CORNERS.iter().position(|name| *name == corner))
    };
    rows.sort_by_key(|(cell, corner, _)| order(cell, corner));
    for (cell, corner, found) in rows {
        let (base, flavour) = split_cell(cell).unwrap_or((cell, ""));
        let verdict = match (&found.absent, found.verdict()) {
            (Some(reason), _) => format!("absent, listed: {reason}"),
            (None, "fail") => format!("fail: {}", found.failed.join(", ")),
            (None, "open") => format!("open: {}", found.open.join(", ")),
            (None, verdict) => verdict.to_string(),
        };
        let worst = match &found.worst {
            Some(item) => {
                let short = item.name.split('/').skip(2).collect::<Vec<_>>().join("/");
                let range = if item.low == item.high { format!("{:.2}", item.low) } else { format!("{:.2} to {:.2}", item.low, item.high) };
                format!("`{short}` | {:.2} | {range} | {:+.2} ps ({:+.2}%)", item.table, item.error_ps, item.error_percent)
            }
            None => "none | – | – | –".to_string(),
        };
        let kit = median(&found.kit_errors).map_or("–".to_string(), |value| format!("{value:.2}"));
        writeln!(text, "| {base} | {flavour} | {} | {} | {worst} | {kit} |", corner.to_uppercase(), verdict.replace('|', "\\|"))?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn item(name: &str, table: f64, low: f64, high: f64) -> ArcItem {
        arc_item(&serde_json::json!({ "table_ps": table, "ngspice_ps": [low, high] }), name, "pass").unwrap()
    }

    #[test]
    fn worst_item_by_share_of_the_bound_in_both_orders() {
        eprintln!("release: worst of two items, both orders");
        // 1.5 ps off 10 ps uses 1.5/2 of the bound; 3 ps off 100 ps uses 3/5
        let small = item("A/tt/delay/A-Y/rise", 11.5, 9.0, 10.0);
        let large = item("A/tt/delay/A-Y/fall", 103.0, 99.0, 100.0);
        assert!((small.used() - 0.75).abs() < 1e-12);
        assert!((large.used() - 0.6).abs() < 1e-12);
        assert_eq!(worse(small.clone(), large.clone()).name, small.name);
        assert_eq!(worse(large.clone(), small.clone()).name, small.name);

        // a tie goes to the first name whatever the order
        let twin = item("A/tt/delay/A-Y/aaa", 11.5, 9.0, 10.0);
        assert_eq!(worse(small.clone(), twin.clone()).name, twin.name);
        assert_eq!(worse(twin.clone(), small).name, twin.name);

        // a negative FF delay keeps its sign, and inside the range nothing is used
        let negative = item("A/ff/delay/A-Y/fall", -13.0, -10.0, -9.0);
        assert_eq!(negative.error_ps, -3.0);
        assert!((negative.error_percent + 30.0).abs() < 1e-9);
        assert_eq!(item("A/tt/slew/A-Y/fall", 9.5, 9.0, 10.0).used(), 0.0);
    }

    #[test]
    fn just_past_the_bound_uses_more_than_all_of_it() {
        eprintln!("release: a case at and just past 5% and 2 ps");
        assert!(item("A/tt/delay/A-Y/rise", 105.0, 90.0, 100.0).used() <= 1.0);
        assert!(item("A/tt/delay/A-Y/rise", 105.01, 90.0, 100.0).used() > 1.0);
        assert!(item("A/tt/delay/A-Y/rise", 12.0, 9.0, 10.0).used() <= 1.0);
        assert!(item("A/tt/delay/A-Y/rise", 12.01, 9.0, 10.0).used() > 1.0);
    }

    fn case() -> std::path::PathBuf {
        std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report/release")
    }

    #[test]
    fn a_small_run_is_tabulated() {
        eprintln!("release: reading {}", case().display());
        let release = read(&case()).unwrap();
        let text = report(&release, "a test").unwrap();
        println!("{text}");
        let row = |cell: &str, corner: &str| &release.cells[&(cell.to_string(), corner.to_string())];

        // verdicts
        assert_eq!(row("INVx1_ASAP7_75t_R", "tt").verdict(), "pass");
        assert_eq!(row("INVx1_ASAP7_75t_R", "ff").verdict(), "fail");
        assert_eq!(row("BUFx8_ASAP7_75t_L", "tt").verdict(), "absent");
        assert_eq!(row("INVx1_ASAP7_75t_L", "ss").verdict(), "open");

        // worst item and kit median by hand: |10.5 − 10| / 10 = 5%, |19 − 20| / 20 = 5%, |33 − 30| / 30 = 10%
        assert_eq!(row("INVx1_ASAP7_75t_R", "ff").worst.as_ref().unwrap().name, "INVx1_ASAP7_75t_R/ff/delay/A-Y/fall");
        assert!((median(&row("INVx1_ASAP7_75t_R", "tt").kit_errors).unwrap() - 5.0).abs() < 1e-9);
        assert!(text.contains("| INVx1 | R | FF | fail: INVx1_ASAP7_75t_R/ff/delay/A-Y/fall | `delay/A-Y/fall` | -16.00 | -12.00 | -4.00 ps (-33.33%) |"), "{text}");
        assert!(text.contains("| TT | 2.50 | 2 | 1 | 0 | 1 | 0 |"), "{text}");
        assert!(text.contains("| SS | none | 1 | 0 | 1 | 0 | 0 |"), "{text}");
        assert_eq!(release.corner_failures, ["ff/opensta (not listed)"]);
        assert!(text.contains("| liberty | fail | a liberty note |"), "{text}");
        assert!(text.contains("| reference | pass |  |"), "{text}");

        // items of each check: liberty has 2 passed, ff/opensta failed, INVx1_L/ss/senses open and BUFx8_L/tt/present absent
        let tally = |check: &str| release.tallies[check].clone();
        eprintln!("release: liberty items {:?}", tally("liberty"));
        assert_eq!(tally("liberty"), Tally { passed: 2, failed: 1, open: 1, absent: 1 });
        assert_eq!(tally("arcs"), Tally { passed: 5, failed: 1, open: 0, absent: 0 });

        // a kit entry of zero has no relative error: |−16 + 14| / 14 alone
        assert!((median(&row("INVx1_ASAP7_75t_R", "ff").kit_errors).unwrap() - 100.0 * 2.0 / 14.0).abs() < 1e-9);
    }

    #[test]
    fn garbled_inputs_fail() {
        let folder = std::env::temp_dir().join(format!("ibra-release-garbled-{}", std::process::id()));
        let copy = |edit: &dyn Fn(&str) -> String, csv_edit: &dyn Fn(&str) -> String| {
            let _ = std::fs::remove_dir_all(&folder);
            std::fs::create_dir_all(folder.join("models")).unwrap();
            std::fs::write(folder.join("report.json"), edit(&std::fs::read_to_string(case().join("report.json")).unwrap())).unwrap();
            for corner in ["tt", "ss", "ff"] {
                let name = format!("models/reference.{corner}.csv");
                if let Ok(text) = std::fs::read_to_string(case().join(&name)) {
                    std::fs::write(folder.join(&name), csv_edit(&text)).unwrap();
                }
            }
        };
        type Edit<'a> = &'a dyn Fn(&str) -> String;
        let same = |text: &str| text.to_string();
        let cases: [(&str, Edit, Edit, &str); 6] = [
            ("not JSON", &|text: &str| text.replacen('{', "", 1), &same, "not JSON"),
            ("no verdict", &|text: &str| text.replace("\"verdict\"", "\"outcome\""), &same, "`verdict` is missing"),
            ("no ngspice range", &|text: &str| text.replacen("\"ngspice_ps\"", "\"ngspice\"", 1), &same, "not two non-zero numbers"),
            ("bad corner", &|text: &str| text.replacen("INVx1_ASAP7_75t_R/tt/", "INVx1_ASAP7_75t_R/xx/", 1), &same, "names no corner"),
            ("bad CSV number", &same, &|text: &str| text.replacen(",10.5,", ",1O.5,", 1), "is not a number"),
            ("bad CSV header", &same, &|text: &str| text.replacen("own_ps", "own", 1), "the first line"),
        ];
        for (name, edit, csv_edit, says) in cases {
            copy(edit, csv_edit);
            let error = read(&folder).unwrap_err().to_string();
            eprintln!("release: {name}: {error}");
            assert!(error.contains(says), "{name}: {error}");
        }

        // a missing reference table of a judged corner fails
        copy(&same, &same);
        std::fs::remove_file(folder.join("models/reference.ff.csv")).unwrap();
        assert!(read(&folder).unwrap_err().to_string().contains("reference.ff.csv: cannot be read"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
