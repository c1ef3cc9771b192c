// check leakage on a sequential cell

mod common;

use common::ibra;
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// DFFHQNx1_R at TT, as `make seq-test-lib` writes it: each of its eight stored states is written
/// by a transient and read at its own operating point, and the two states at CLK=0 D=0 (190.1 and
/// 163.2 pW) are told apart, so a library with their `when`s swapped fails.
#[test]
fn stored_states_are_written_read_and_told_apart() {
    let library = root().join("tests/cases/seq/DFFHQNx1_ASAP7_75t_R_tt.lib");
    let work = std::env::temp_dir().join(format!("ibra-check-stored-{}", std::process::id()));
    let output = ibra(&["check", "leakage", library.to_str().unwrap(), "--work", work.to_str().unwrap()]);
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    println!("{stdout}{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(output.status.code(), Some(0));
    assert!(stdout.contains("DFFHQNx1_ASAP7_75t_R: 8 states within 3% or 1 pA x VDD"), "{stdout}");

    // swap the two whens at CLK=0 D=0
    let text = std::fs::read_to_string(&library).unwrap();
    let (low, high) = ("when : \"(!CLK * !D * !QN)\";", "when : \"(!CLK * !D * QN)\";");
    assert!(text.contains(low) && text.contains(high));
    let swapped = text.replace(low, "@").replace(high, low).replace('@', high);
    let copy = work.join("swapped.lib");
    std::fs::create_dir_all(&work).unwrap();
    std::fs::write(&copy, swapped).unwrap();
    let output = ibra(&["check", "leakage", copy.to_str().unwrap(), "--work", work.to_str().unwrap()]);
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    println!("{stdout}");
    assert_eq!(output.status.code(), Some(1));
    assert!(stdout.contains("when \"(!CLK * !D * QN)\" states 190.1"), "{stdout}");
    assert!(stdout.contains("but CLK=0 D=0 QN=1 reads 163.1"), "{stdout}");
    std::fs::remove_dir_all(&work).unwrap();
}
