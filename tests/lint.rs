// Lint from the command line

use std::process::{Command, Output};

fn lint(args: &[&str]) -> Output {
    println!("running ibra lint {}", args.join(" "));
    Command::new(env!("CARGO_BIN_EXE_ibra")).arg("lint").args(args).output().expect("ibra runs")
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).to_string()
}

/// Findings exit 1 and name every one of `names`.
fn assert_findings(output: &Output, names: &[&str]) {
    let text = stdout(output);
    println!("{text}");
    assert_eq!(output.status.code(), Some(1), "{text}{}", String::from_utf8_lossy(&output.stderr));
    for name in names {
        assert!(text.contains(name), "'{name}' not named in:\n{text}");
    }
}

fn assert_clean(output: &Output) {
    let text = stdout(output);
    assert_eq!(output.status.code(), Some(0), "{text}{}", String::from_utf8_lossy(&output.stderr));
    assert!(!text.contains(": finding:"), "{text}");
}

fn diode_model() -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kits");
    format!("{root}/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pw2nd_05v5.model.spice")
}

#[test]
fn tie_cells_of_the_thread_name_their_elements() {
    assert_findings(&lint(&["tests/fixtures/lint/conb_1_resistors.sp"]), &["HI is wired straight to VPWR through R0", "LO is wired straight to VGND through R1"]);
    assert_findings(&lint(&["tests/fixtures/lint/conb_1_sources.sp"]), &["HI is wired straight to VPWR through V0", "LO is wired straight to VGND through V1"]);
    assert_clean(&lint(&["--kit", "sky130", "tests/cases/lint/tie_1mv.sp"]));
}

#[test]
fn parallel_source_on_vgnd_is_a_loop() {
    assert_findings(&lint(&["--kit", "sky130", "tests/fixtures/lint/vgnd_parallel.sp"]), &["source loop: Vactive, Vgnd close a loop"]);
    assert_clean(&lint(&["--kit", "sky130", "tests/fixtures/lint/vgnd_separate.sp"]));
}

#[test]
fn diode_as_x_is_flagged_and_as_d_is_clean() {
    let model = diode_model();
    assert_findings(&lint(&["tests/fixtures/lint/diode_x0.sp", "--models", &model]), &["X0 is an X instance of sky130_fd_pr__diode_pw2nd_05v5", "place it as D0"]);
    assert_clean(&lint(&["tests/fixtures/lint/diode_d0.sp", "--models", &model]));
}

#[test]
fn deck_letters_for_osdi_devices() {
    assert_findings(&lint(&["--kit", "asap7", "tests/cases/lint/deck_m.sp"]), &["M0 is an M device on nmos_rvt", "M1 is an M device on pmos_rvt"]);
    assert_clean(&lint(&["--kit", "asap7", "tests/cases/lint/deck_n.sp"]));
}

#[test]
fn kit_cells_by_name() {
    let output = lint(&["TIEHIx1_ASAP7_75t_R"]);
    assert_clean(&output);
    assert!(stdout(&output).contains("TIEHIx1_ASAP7_75t_R: note: element letter: 2 M devices"), "{}", stdout(&output));
    assert_clean(&lint(&["AOI211xp5_ASAP7_75t_SL"]));
    assert_findings(&lint(&["sky130_fd_sc_hd__conb_1"]), &["HI is wired straight to VPWR through XR1", "LO is wired straight to VGND through XR0"]);
    assert_clean(&lint(&["sky130_fd_sc_hd__inv_1"]));
}

#[test]
fn bad_input_exits_2_and_prints_nothing() {
    for (args, names) in [
        (vec!["tests/cases/lint/garbled.sp"], "garbled.sp:4:12"),
        (vec!["tests/cases/lint/absent.sp"], "absent.sp"),
        (vec!["NOCELLx1_ASAP7_75t_R"], "NOCELLx1_ASAP7_75t_R"),
        (vec!["nokit_inv_1"], "nokit_inv_1"),
        (vec!["--kit", "sky130", "tests/fixtures/lint/conb_1_resistors.sp", "--cell", "nocell"], "nocell"),
        (vec!["tests/fixtures/lint/diode_x0.sp", "--models", "tests/cases/lint/absent.spice"], "absent.spice"),
    ] {
        let output = lint(&args);
        let stderr = String::from_utf8_lossy(&output.stderr);
        println!("{stderr}");
        assert_eq!(output.status.code(), Some(2), "{args:?}: {stderr}");
        assert!(output.stdout.is_empty(), "{args:?} printed {}", stdout(&output));
        assert_eq!(stderr.trim().lines().count(), 1, "one line: {stderr}");
        assert!(stderr.contains(names), "'{names}' not named in: {stderr}");
    }
}

#[test]
fn four_node_instance_of_a_gateless_subcircuit_holds_no_gate() {
    let output = lint(&["--kit", "asap7", "tests/cases/lint/x_load4.sp"]);
    assert_clean(&output);
    assert!(!stdout(&output).contains("undriven gate"), "{}", stdout(&output));
}

#[test]
fn transistor_model_as_x_has_a_gate_only_with_four_nodes() {
    let output = lint(&["--kit", "asap7", "tests/cases/lint/x_model_nodes.sp"]);
    assert_findings(&output, &["undriven gate: net g holds the gates of X2 and", "X2 is an X instance of nmos_rvt", "X3 is an X instance of nmos_rvt"]);
    let text = stdout(&output);
    assert_eq!(text.matches("undriven gate").count(), 1, "only g is a gate:\n{text}");
    assert!(!text.contains("net h"), "{text}");
}
