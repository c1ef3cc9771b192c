// check constraints against fresh ngspice searches

mod common;

use common::{assert_bad_input, ibra};
use ibra::check::constraints::{search_cell, Kind, Request};
use ibra::kit::Kit;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ibra-check-constraints-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/constraints").join(name)
}

fn run_check(library: &Path, work: &Path, report: Option<&Path>) -> (Option<i32>, String) {
    let mut args = vec!["check", "constraints", library.to_str().unwrap(), "--corner", "TT", "--work", work.to_str().unwrap(), "--jobs", "2"];
    if let Some(report) = report {
        args.extend(["--report", report.to_str().unwrap(), "--run", "tests/check_constraints.rs"]);
    }
    let output = ibra(&args);
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    println!("{stdout}");
    println!("{}", stderr.lines().filter(|line| !line.contains(" ps  pass ") && !line.contains(" ps  fail ")).collect::<Vec<_>>().join("\n"));
    (output.status.code(), stdout + &stderr)
}

/// One setup search of DHLx1_R at TT, D rising, with D and CLK at 5 ps, for a later side-by-side
/// with the characteriser: every trial is printed.
#[test]
fn dhl_setup_at_five_picoseconds() {
    let kit = Kit::named("asap7").unwrap();
    let work = scratch("dhl");
    let request = Request { kind: Kind::Setup, rising: true, when: None, constrained_slew: 5e-12, clock_slew: 5e-12 };
    let progress = |line: &str| println!("  {line}");
    let searches = search_cell(&kit, "DHLx1_ASAP7_75t_R", "TT", &request, None, &work, &progress).unwrap();
    assert_eq!(searches.len(), 1);
    let search = &searches[0];
    println!("{}: {:.3} ps (failing at {:.3} ps), {} trials, {:.1} s of ngspice", search.label, search.value * 1e12, search.failing * 1e12, search.trials.len(), search.seconds());
    for (k, trial) in search.trials.iter().enumerate() {
        println!("  trial {k}: {}", trial.line());
    }
    assert!(search.value - search.failing <= ibra::check::constraints::RESOLUTION);
    assert!(search.trials[0].passed, "the nominal run passes");
    assert!(search.value.abs() < 100e-12, "a setup of {:.3} ps", search.value * 1e12);
    std::fs::remove_dir_all(&work).unwrap();
}

/// Libraries that are garbled, hold no constraint, or hold a table that the cell can't have fail
/// before any search runs, naming the file and the group.
#[test]
fn garbled_and_empty_libraries_fail() {
    let work = scratch("garbled");
    for (name, says) in [
        ("no_constraints.lib", "holds no setup, hold or pulse width table"),
        ("garbled_values.lib", "`eight` is not a number"),
        ("no_related_pin.lib", "setup_rising group has no related_pin"),
        ("latch_wrong_edge.lib", "DHLx1_ASAP7_75t_R D setup_rising rise_constraint: the cell's setup and hold are taken against the falling edge of CLK"),
    ] {
        println!("{name}");
        let (code, text) = run_check(&case(name), &work, None);
        assert!(matches!(code, Some(1) | Some(2)), "{name}: exit {code:?}");
        assert!(text.contains(says), "{name}: {text}");
        assert!(!text.contains(" ps  pass "), "{name}: no trial runs");
    }
    std::fs::remove_dir_all(&work).unwrap();
}

#[test]
fn a_missing_library_or_an_unknown_corner_is_bad_input() {
    let work = scratch("input");
    let missing = work.join("missing.lib");
    assert_bad_input(&ibra(&["check", "constraints", missing.to_str().unwrap(), "--work", work.to_str().unwrap()]), "not found");
    let library = case("no_constraints.lib");
    assert_bad_input(&ibra(&["check", "constraints", library.to_str().unwrap(), "--corner", "nokit", "--work", work.to_str().unwrap()]), "nokit");
    std::fs::remove_dir_all(&work).unwrap();
}

/// The values of the first `timing_type` group's table `group`, each multiplied by `factor`.
fn scale_table(text: &str, timing_type: &str, group: &str, factor: f64) -> String {
    let at = text.find(&format!("timing_type : {timing_type};")).unwrap_or_else(|| panic!("no {timing_type}"));
    let table = at + text[at..].find(&format!("{group} (")).unwrap_or_else(|| panic!("no {group} after {timing_type}"));
    let values = table + text[table..].find("values (").unwrap();
    let end = values + text[values..].find(");").unwrap();
    let scaled: String = text[values..end]
        .split('"')
        .enumerate()
        .map(|(k, part)| if k % 2 == 1 { part.split(',').map(|value| format!("{}", value.trim().parse::<f64>().unwrap() * factor)).collect::<Vec<_>>().join(", ") } else { part.to_string() })
        .collect::<Vec<_>>()
        .join("\"");
    format!("{}{scaled}{}", &text[..values], &text[end..])
}

#[test]
fn scaling_touches_one_table_only() {
    let text = "timing_type : hold_rising;\nrise_constraint (t) {\nvalues ( \\\n\"1, 2\", \\\n\"3, 4\" \\\n);\n}\ntiming_type : setup_rising;\nfall_constraint (t) {\nvalues (\"5, 6\");\n}\nrise_constraint (t) {\nvalues ( \\\n\"-1.5, 2\", \\\n\"3, 4\" \\\n);\n}\n";
    let scaled = scale_table(text, "setup_rising", "rise_constraint", 2.0);
    println!("{scaled}");
    assert_eq!(scaled, text.replace("\"-1.5, 2\", \\\n\"3, 4\"", "\"-3, 4\", \\\n\"6, 8\""));
}
