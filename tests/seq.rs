// Sequential models from the command line

mod common;

use common::{assert_bad_input, ibra};
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ibra-seq-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).to_string()
}

/// The kit's sequential Liberty of flavour R at TT.
fn kit_sequential_liberty() -> PathBuf {
    let kit = ibra::kit::Kit::named("asap7").unwrap();
    let corner = kit.corner("TT", "R").unwrap();
    assert_eq!(corner.sequential.len(), 1, "one sequential file at TT");
    corner.sequential[0].clone()
}

/// A copy of the kit's sequential Liberty with one line of DFFHQNx1_R replaced, and the number of
/// that line.
fn garbled_copy(folder: &std::path::Path, old: &str, new: &str) -> (PathBuf, usize) {
    let original = std::fs::read_to_string(kit_sequential_liberty()).unwrap();
    let mut inside = false;
    let mut changed = None;
    let mut lines = Vec::new();
    for (number, line) in original.lines().enumerate() {
        if line.trim_start().starts_with("cell (") {
            inside = line.contains("cell (DFFHQNx1_ASAP7_75t_R)");
        }
        if inside && changed.is_none() && line.trim() == old {
            changed = Some(number + 1);
            lines.push(line.replace(old, new));
        } else {
            lines.push(line.to_string());
        }
    }
    let line = changed.unwrap_or_else(|| panic!("`{old}` is not a line of DFFHQNx1_ASAP7_75t_R"));
    let path = folder.join("garbled.lib");
    std::fs::write(&path, lines.join("\n") + "\n").unwrap();
    (path, line)
}

#[test]
fn discover_prints_each_kind_of_model() {
    let output = ibra(&["discover", "DFFHQNx1_ASAP7_75t_R"]);
    let stdout = text(&output.stdout);
    assert_eq!(output.status.code(), Some(0), "{}", text(&output.stderr));
    for line in ["ff (IQ,IQN) {", "  clocked_on : \"CLK\";", "  next_state : \"D\";", "pin QN\n  function : \"IQN\"", "clock CLK rising"] {
        assert!(stdout.contains(line), "{line} in:\n{stdout}");
    }
    assert!(stdout.contains("n_10_1 holds IQ") && stdout.contains("n_9_1 holds IQN"), "{stdout}");

    let output = ibra(&["discover", "DLLx1_ASAP7_75t_SL"]);
    let stdout = text(&output.stdout);
    for line in ["latch (IQ,IQN) {", "  data_in : \"D\";", "  enable : \"!CLK\";", "clock CLK low"] {
        assert!(stdout.contains(line), "{line} in:\n{stdout}");
    }

    let output = ibra(&["discover", "ICGx1_ASAP7_75t_L", "--json"]);
    let json: serde_json::Value = serde_json::from_slice(&output.stdout).expect("discover --json prints JSON");
    let sequential = &json["sequential"];
    assert_eq!(sequential["group"], "statetable");
    assert_eq!(sequential["clock_gating_integrated_cell"], "latch_posedge_precontrol");
    assert_eq!(sequential["outputs"][0]["state_function"], "(CLK * IQ)");
    let liberty = sequential["liberty"].as_str().unwrap();
    assert!(liberty.contains("statetable (\"CLK ENA SE\", \"IQ\")") && liberty.contains("H - - : - : N"), "{liberty}");
    println!("  ff, latch and statetable printed");
}

#[test]
fn clear_preset_and_scan_are_inferred() {
    let output = ibra(&["discover", "DFFASRHQNx1_ASAP7_75t_R"]);
    let stdout = text(&output.stdout);
    for line in ["  clear : \"!RESETN\";", "  clear_preset_var1 : H;", "  clear_preset_var2 : L;", "  preset : \"!SETN\";"] {
        assert!(stdout.contains(line), "{line} in:\n{stdout}");
    }
    let output = ibra(&["discover", "SDFHx1_ASAP7_75t_R"]);
    assert!(text(&output.stdout).contains("  next_state : \"(D * !SE) + (SE * SI)\";"), "{}", text(&output.stdout));
}

#[test]
fn latch_with_clock_and_data_swapped_fails_check_function() {
    let folder = scratch("swap");
    let status = Command::new("bash").arg(root().join("tests/faults/dhl_clock_data_swap.sh")).arg(&folder).status().expect("bash runs");
    assert!(status.success());
    let copy = folder.join("DHLx1_ASAP7_75t_R.sp");
    let output = ibra(&["check", "function", "DHLx1_ASAP7_75t_R", "--netlist", copy.to_str().unwrap()]);
    let stdout = text(&output.stdout);
    println!("{stdout}");
    assert_eq!(output.status.code(), Some(1));
    assert!(stdout.contains("DHLx1_ASAP7_75t_R: FAIL, 1 differences"), "{stdout}");
    assert!(
        stdout.contains("from CLK=1 D=0 with the inferred model at IQ=1 IQN=0 and the shipped model at IQ=0 IQN=1, CLK=1 D=0 gives Q=1 against Q=0"),
        "{stdout}"
    );

    // the swapped copy infers as a latch enabled by D
    let output = ibra(&["discover", "DHLx1_ASAP7_75t_R", "--netlist", copy.to_str().unwrap()]);
    assert!(text(&output.stdout).contains("  enable : \"D\";"), "{}", text(&output.stdout));

    // the kit's own cell passes
    let output = ibra(&["check", "function", "DHLx1_ASAP7_75t_R"]);
    assert_eq!(output.status.code(), Some(0));
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn ff_group_without_next_state_is_bad_input() {
    let folder = scratch("next-state");
    let (library, line) = garbled_copy(&folder, "next_state : \"!D\";", "");
    let output = ibra(&["check", "function", "DFFHQNx1_ASAP7_75t_R", "--liberty", library.to_str().unwrap()]);
    let ff_line = line - 2;
    assert_bad_input(&output, &format!("garbled.lib:{ff_line}: `ff` group has no `next_state`"));
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn unknown_state_variable_is_bad_input() {
    let folder = scratch("variable");
    let (library, line) = garbled_copy(&folder, "function : \"IQN\";", "function : \"IQX\";");
    let output = ibra(&["check", "function", "DFFHQNx1_ASAP7_75t_R", "--liberty", library.to_str().unwrap()]);
    assert_bad_input(&output, &format!("garbled.lib:{line}: function \"IQX\" of pin QN names IQX"));
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn two_independent_flip_flops_are_refused() {
    let folder = scratch("two");
    let kit = ibra::kit::Kit::named("asap7").unwrap();
    let netlist = folder.join("two_flops.sp");
    let mut combined = std::fs::read_to_string(kit.target("DFFHQNx1_ASAP7_75t_R").unwrap().netlist).unwrap();
    combined += &std::fs::read_to_string(root().join("tests/cases/seq/two_flops.sp")).unwrap();
    std::fs::write(&netlist, combined).unwrap();
    let output = ibra(&["discover", "TWOFFx1_ASAP7_75t_R", "--netlist", netlist.to_str().unwrap()]);
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("cell TWOFFx1_ASAP7_75t_R is refused: it holds 4 states that the outputs tell apart"), "{stderr}");
    assert!(stderr.contains("more than one stored bit"), "{stderr}");
    for net in ["xff1/n_10_1", "xff1/n_9_1", "xff2/n_10_1", "xff2/n_9_1"] {
        assert!(stderr.contains(net), "storage net {net} named in: {stderr}");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn kit_sequential_list_holds_every_storage_cell_of_the_kit_liberty() {
    let library = ibra::liberty::header::read_shipped(&[kit_sequential_liberty()]).unwrap();
    let shipped: Vec<String> = library
        .cells
        .iter()
        .filter(|cell| cell.sequential.is_some())
        .map(|cell| cell.name.trim_end_matches("_ASAP7_75t_R").to_string())
        .collect();
    let listed = ibra::kit::read_cell_list(&root().join("cells/kit_sequential.txt")).unwrap();
    println!("  {} cells listed, {} with a storage group in the kit's file", listed.len(), shipped.len());
    assert_eq!(listed, shipped, "run make kit-seq-cells");
    assert_eq!(listed.len(), 33);
    let sequential = ibra::kit::read_cell_list(&root().join("cells/seq.txt")).unwrap();
    assert!(sequential.iter().all(|cell| listed.contains(cell)), "cells/seq.txt holds a cell the kit lacks");
}

#[test]
fn check_function_report_lists_each_cell() {
    let folder = scratch("report");
    let report = folder.join("seq_function.md");
    let output = ibra(&[
        "check", "function", "DFFLQNx1_ASAP7_75t_R", "ICGx1_ASAP7_75t_SL", "INVx1_ASAP7_75t_R", "--report", report.to_str().unwrap(), "--run", "a test run",
    ]);
    assert_eq!(output.status.code(), Some(0), "{}", text(&output.stderr));
    let table = std::fs::read_to_string(&report).unwrap();
    println!("{table}");
    assert!(table.contains("This report was generated by a test run."), "{table}");
    assert!(table.contains("2 of 2 cells agree"), "{table}");
    assert!(table.contains("| DFFLQNx1_ASAP7_75t_R | ff | CLK falling | 8 | 8 | equal |"), "{table}");
    assert!(table.contains("| ICGx1_ASAP7_75t_SL | statetable | CLK low | 12 | 12 | equal |"), "{table}");
    assert!(!table.contains("INVx1"), "{table}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn missing_liberty_is_bad_input() {
    let output = ibra(&["check", "function", "DHLx1_ASAP7_75t_R", "--liberty", "/nonexistent/seq.lib"]);
    assert_bad_input(&output, "library /nonexistent/seq.lib not found");
}

#[test]
fn check_arcs_runs_every_edge_from_every_state() {
    let output = ibra(&["check", "arcs", "DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "--jobs", "2"]);
    let stdout = text(&output.stdout);
    println!("{stdout}");
    assert_eq!(output.status.code(), Some(0), "{}", text(&output.stderr));
    assert!(stdout.contains("DFFHQNx1_ASAP7_75t_R: 16 edges from every state agree with the machine (2 move an output, 14 move none)"), "{stdout}");
    assert!(stdout.contains("DHLx1_ASAP7_75t_R: 12 edges from every state agree with the machine (4 move an output, 8 move none)"), "{stdout}");
}
