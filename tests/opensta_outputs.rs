// OpenSTA on an output that follows another output's load

use std::path::{Path, PathBuf};
use std::process::Command;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/opensta").join(name)
}

/// Arrival times at y for z at 1, 5.5 and 10 fF, and OpenSTA's whole output.
fn arrivals(library: &str, cell: &str) -> (Vec<f64>, String) {
    let folder = std::env::temp_dir().join(format!("ibra-opensta-outputs-{cell}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let netlist = folder.join("top.v");
    std::fs::write(&netlist, std::fs::read_to_string(case("two_outputs.v")).unwrap().replace("CELL", cell)).unwrap();
    println!("timing {cell} of {library} in OpenSTA");
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(case("two_outputs.tcl"))
        .env("CASE_LIBERTY", case(library))
        .env("CASE_NETLIST", &netlist)
        .output()
        .expect("sta runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    println!("{text}");
    assert!(output.status.success() && !text.contains("Error"), "OpenSTA failed");
    let times: Vec<f64> = text.lines().filter(|line| line.contains("data arrival time")).map(|line| line.split_whitespace().next().unwrap().parse().unwrap()).collect();
    assert_eq!(times.len(), 3, "one path for each load on z");
    std::fs::remove_dir_all(&folder).unwrap();
    (times, text)
}

#[test]
fn related_output_tables_are_timed_at_no_load() {
    // by hand: at 5 ps and 1 fF on y the table gives 100 ps with z at 1 fF and 200 ps at 10 fF, so
    // 100, 150 and 200 ps if z's load were read, and 88.889 ps extrapolated to no load on z
    let (times, text) = arrivals("related_output.lib", "RELATED");
    assert!(!text.contains("Warning"), "the library reads without a warning");
    for time in &times {
        assert!((time - 88.889).abs() < 0.01, "arrival {time} ps: OpenSTA reads the related output's load, so a cell such as FAx1 can be written with related_output_pin tables");
    }
}

#[test]
fn an_arc_from_an_output_is_warned_of() {
    // by hand: 100 ps after z, which arrives 10, 15 and 20 ps after a
    let (times, text) = arrivals("output_arc.lib", "CHAINED");
    assert!(text.contains("Warning 1212") && text.contains("timing group from output port"), "no warning of the arc from z");
    for (time, expected) in times.iter().zip([110.0, 115.0, 120.0]) {
        assert!((time - expected).abs() < 0.01, "arrival {time} ps, not {expected} ps");
    }
}
