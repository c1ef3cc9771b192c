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
