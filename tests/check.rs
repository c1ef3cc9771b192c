// check function and check arcs from the command line

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn ibra_in(folder: &Path, args: &[&str]) -> Output {
    println!("running ibra {} in {}", args.join(" "), folder.display());
    let output = Command::new(env!("CARGO_BIN_EXE_ibra")).args(args).current_dir(folder).output().expect("ibra runs");
    println!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    output
}

/// A fresh folder under the system's temporary folder, so that workers' run folders stay apart.
fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ibra-check-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

#[test]
fn function_of_a_gate_swapped_oai22_names_its_x_and_z_vectors() {
    let folder = scratch("swap");
    let status = Command::new("bash").arg(root().join("tests/faults/oai22_gate_swap.sh")).arg(&folder).status().expect("bash runs");
    assert!(status.success());
    let copy = folder.join("OAI22xp5_ASAP7_75t_R.sp");
    let output = ibra_in(&root(), &["check", "function", "OAI22xp5_ASAP7_75t_R", "--netlist", copy.to_str().unwrap()]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert_eq!(output.status.code(), Some(1));
    assert!(stdout.contains("Y at A1=1 A2=1 B1=0 B2=0: netlist X, shipped 1"), "{stdout}");
    assert!(stdout.contains("netlist Z"), "{stdout}");

    // the kit's own cell passes
    let output = ibra_in(&root(), &["check", "function", "OAI22xp5_ASAP7_75t_R"]);
    assert_eq!(output.status.code(), Some(0));
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn function_of_a_cell_the_shipped_liberty_lacks_fails() {
    let netlist = root().join("tests/cases/check/NOSUCHINVx1_ASAP7_75t_R.sp");
    let output = ibra_in(&root(), &["check", "function", "NOSUCHINVx1_ASAP7_75t_R", "--netlist", netlist.to_str().unwrap()]);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stdout).contains("NOSUCHINVx1_ASAP7_75t_R: FAIL, not in the shipped Liberty"));
}

#[test]
fn bad_selections_exit_2() {
    let netlist = root().join("tests/cases/check/NOSUCHINVx1_ASAP7_75t_R.sp");
    for args in [
        vec!["check", "function"],
        vec!["check", "function", "NOCELLx1_ASAP7_75t_R"],
        vec!["check", "function", "INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_L", "--netlist", netlist.to_str().unwrap()],
        vec!["check", "function", "INVx1_ASAP7_75t_R", "--netlist", "no/such/file.sp"],
        vec!["check", "arcs", "--cells", "no/such/list.txt"],
        vec!["check", "arcs", "INVx1_ASAP7_75t_R", "--corner", "XX"],
    ] {
        let output = ibra_in(&root(), &args);
        assert_eq!(output.status.code(), Some(2), "{args:?}");
    }
}

#[test]
fn arcs_of_aoi211_tiehi_and_inv_are_confirmed() {
    let folder = scratch("arcs");
    let report = folder.join("arcs.md");
    let output = ibra_in(&folder, &["check", "arcs", "AOI211xp5_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "--jobs", "2", "--report", report.to_str().unwrap(), "--run", "tests/check.rs"]);
    assert_eq!(output.status.code(), Some(0));
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.contains("3 of 3 cells passed") && text.contains("Made by tests/check.rs."), "{text}");

    // A2 toggling with A1=B=C=0 lifts Y past VDD by coupling, and is still a non-arc
    let path = folder.join("build/check/arcs/tt/AOI211xp5_ASAP7_75t_R.json");
    let run: ibra::char::confirm::Confirmation = serde_json::from_str(&std::fs::read_to_string(path).unwrap()).unwrap();
    let toggle = run
        .toggles
        .iter()
        .find(|toggle| toggle.input == "A2" && toggle.side.iter().all(|(_, level)| !level))
        .expect("the A2 toggle from A1=B=C=0");
    let y = &toggle.responses[0];
    println!("AOI211xp5_R A2 with A1=B=C=0: {y:?}");
    assert_eq!(y.behaviour, ibra::char::confirm::Behaviour::NonArc);
    assert!(y.overshoot > 0.07 && y.overshoot < 0.12, "Y peaks {:.1} mV over VDD", 1e3 * y.overshoot);
    assert!(y.overshoot > 0.1 * run.vdd, "the old rule of 10% of the rail would have failed it");
    let (slew, load) = (run.slew.unwrap(), run.load.unwrap());
    assert!((slew - 5e-12).abs() < 1e-18 && (load - 0.36e-15).abs() < 1e-21, "fastest slew {slew:e} s, lightest load {load:e} F");
    std::fs::remove_dir_all(&folder).unwrap();
}
