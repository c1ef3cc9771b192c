// Command line bad input

mod common;

use common::{assert_bad_input, ibra};
use std::path::Path;
use std::process::Command;

#[test]
fn unknown_cell_exits_2() {
    assert_bad_input(&ibra(&["discover", "NOCELLx1_ASAP7_75t_R"]), "NOCELLx1_ASAP7_75t_R");
    assert_bad_input(&ibra(&["discover", "INVx1_ASAP7_75t_Q"]), "INVx1_ASAP7_75t_Q");
}

#[test]
fn unknown_kit_exits_2() {
    assert_bad_input(&ibra(&["--kit", "nokit", "discover", "INVx1_ASAP7_75t_R"]), "nokit");
}

#[test]
fn unknown_flavour_and_corner_exit_2_and_write_nothing() {
    let out = std::env::temp_dir().join(format!("ibra-cli-{}", std::process::id()));
    let out_text = out.to_str().expect("temporary path is text");
    assert_bad_input(&ibra(&["char", "--cells", "cells/slice.txt", "--flavours", "R,Q", "--out", out_text]), "'Q'");
    assert_bad_input(&ibra(&["char", "--cells", "cells/slice.txt", "--corner", "XX", "--out", out_text]), "'XX'");
    assert_bad_input(&ibra(&["char", "--cells", "no/such/list.txt", "--out", out_text]), "no/such/list.txt");
    assert!(!out.exists(), "bad input must write nothing");
}

#[test]
fn missing_kit_file_exits_2() {
    let output = Command::new(env!("CARGO_BIN_EXE_ibra"))
        .args(["discover", "INVx1_ASAP7_75t_R"])
        .env("PDK_ROOT", "/no/such/pdk")
        .output()
        .expect("ibra runs");
    assert_bad_input(&output, "/no/such/pdk/asap7/netlist/asap7sc7p5t_28_R.sp");
}

#[test]
fn garbled_netlist_line_exits_2_naming_line_and_column() {
    let path = Path::new("tests/cases/cli/garbled.sp");
    let output = ibra(&["discover", "INVx1_ASAP7_75t_R", "--netlist", path.to_str().unwrap()]);
    assert_bad_input(&output, "garbled.sp:3:");
}

/// The committed sample cut short inside its first `leakage_power` group, in a fresh folder.
fn cut_library(folder: &Path) -> std::path::PathBuf {
    let text = std::fs::read_to_string("samples/ibra_asap7_tt_sample.lib").expect("the Liberty sample");
    let start = text.find("leakage_power ()").expect("the sample holds a leakage_power group");
    let end = start + text[start..].find("when").expect("the group holds a when");
    std::fs::create_dir_all(folder).unwrap();
    let path = folder.join("cut.lib");
    std::fs::write(&path, &text[..end]).unwrap();
    path
}

#[test]
fn library_cut_short_exits_2_and_writes_nothing() {
    let folder = std::env::temp_dir().join(format!("ibra-cut-{}", std::process::id()));
    let library = cut_library(&folder);
    let library_text = library.to_str().unwrap();
    let merged = folder.join("merged.lib");
    let leakage_work = folder.join("leakage");
    let path_work = folder.join("path");
    assert_bad_input(&ibra(&["merge", library_text, "--name", "cut", "-o", merged.to_str().unwrap()]), "`leakage_power` group is never closed");
    assert_bad_input(&ibra(&["check", "leakage", library_text, "--work", leakage_work.to_str().unwrap()]), "`leakage_power` group is never closed");
    assert_bad_input(&ibra(&["check", "path", library_text, "--work", path_work.to_str().unwrap()]), "`leakage_power` group is never closed");
    let mut left: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    left.sort();
    assert_eq!(left, ["cut.lib"], "bad input must write nothing");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn cell_the_kit_does_not_hold_exits_2_before_any_worker() {
    let folder = std::env::temp_dir().join(format!("ibra-nosuch-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let list = folder.join("cells.txt");
    std::fs::write(&list, "INVx1\nNOSUCHx1\n").unwrap();
    let out = folder.join("out");
    let record = folder.join("run.json");
    let output = ibra(&["char", "--cells", list.to_str().unwrap(), "--out", out.to_str().unwrap(), "--record", record.to_str().unwrap()]);
    assert_bad_input(&output, "holds no subcircuit NOSUCHx1_ASAP7_75t_R");
    assert!(!out.exists() && !record.exists(), "bad input must write nothing");
    assert_bad_input(&ibra(&["check", "arcs", "NOSUCHx1_ASAP7_75t_R"]), "holds no subcircuit NOSUCHx1_ASAP7_75t_R");
    std::fs::remove_dir_all(&folder).unwrap();
}
