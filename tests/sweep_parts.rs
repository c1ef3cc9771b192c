// The kit sweep's generated parts and sign-off sets

mod common;

use common::{assert_bad_input, ibra};
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A fresh folder under the system's temporary folder.
fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ibra-sweep-parts-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs scripts/sweep_set.sh from the project's root on a parts file and part.
fn sweep_set(parts: &Path, part: &str) -> std::process::Output {
    println!("running scripts/sweep_set.sh {} {part}", parts.display());
    Command::new("bash").arg("scripts/sweep_set.sh").arg(parts).arg(part).current_dir(root()).output().expect("bash runs")
}

#[test]
fn parts_and_sets_are_rebuilt_byte_for_byte() {
    let output = ibra(&["parts", "--cells", "cells/kit_combinational.txt", "--flavours", "R", "--corner", "TT,SS,FF"]);
    assert_eq!(output.status.code(), Some(0), "{}", String::from_utf8_lossy(&output.stderr));
    let committed = std::fs::read_to_string(root().join("cells/sweep_parts.txt")).unwrap();
    assert_eq!(String::from_utf8_lossy(&output.stdout), committed, "cells/sweep_parts.txt differs from ibra parts; run make kit-cells");

    // every part line gives the committed set, and no other set is committed
    let parts: Vec<&str> = committed.lines().filter(|line| !line.starts_with('#') && !line.trim().is_empty()).map(|line| line.split_whitespace().next().unwrap()).collect();
    println!("{} parts", parts.len());
    for part in &parts {
        let output = sweep_set(Path::new("cells/sweep_parts.txt"), part);
        assert_eq!(output.status.code(), Some(0), "{}", String::from_utf8_lossy(&output.stderr));
        let set = std::fs::read_to_string(root().join(format!("signoff/sets/sweep-{part}.toml"))).unwrap();
        assert_eq!(String::from_utf8_lossy(&output.stdout), set, "signoff/sets/sweep-{part}.toml differs; run make kit-cells");
    }
    let sets = std::fs::read_dir(root().join("signoff/sets")).unwrap().filter(|entry| entry.as_ref().unwrap().file_name().to_string_lossy().starts_with("sweep-")).count();
    assert_eq!(sets, parts.len(), "a sweep set without its part");
}

#[test]
fn every_kit_cell_stands_in_one_part_in_list_order() {
    let list: Vec<String> = std::fs::read_to_string(root().join("cells/kit_combinational.txt")).unwrap().lines().map(|line| line.split('#').next().unwrap().trim().to_string()).filter(|line| !line.is_empty()).collect();
    let parts = std::fs::read_to_string(root().join("cells/sweep_parts.txt")).unwrap();
    let grouped: Vec<String> = parts.lines().filter(|line| !line.starts_with('#') && !line.trim().is_empty()).flat_map(|line| line.split_whitespace().skip(2).map(str::to_string).collect::<Vec<_>>()).collect();
    println!("{} cells listed, {} grouped", list.len(), grouped.len());
    assert_eq!(grouped, list);
}

#[test]
fn garbled_or_unknown_list_is_refused_with_its_line() {
    let folder = scratch("list");
    let garbled = folder.join("garbled.txt");
    std::fs::write(&garbled, "AND2x2\nAO21x1 AO22x1\n").unwrap();
    assert_bad_input(&ibra(&["parts", "--cells", garbled.to_str().unwrap()]), "garbled.txt:2: one cell name a line, found 'AO21x1 AO22x1'");
    let unknown = folder.join("unknown.txt");
    std::fs::write(&unknown, "AND2x2\nNOSUCHx1\n").unwrap();
    assert_bad_input(&ibra(&["parts", "--cells", unknown.to_str().unwrap()]), "holds no subcircuit NOSUCHx1_ASAP7_75t_R");
    assert_bad_input(&ibra(&["parts", "--cells", "cells/ci.txt", "--limit", "0"]), "--limit");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn sweep_set_stops_on_a_garbled_line_or_a_missing_part() {
    let folder = scratch("set");
    let parts = folder.join("parts.txt");
    std::fs::write(&parts, "# head\n1 98 INVx1 BUFx2\n2 x NAND2xp5\n").unwrap();
    let output = sweep_set(&parts, "1");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("parts.txt:3: not a part line: 2 x NAND2xp5"), "{stderr}");
    assert!(output.stdout.is_empty(), "nothing is written");

    std::fs::write(&parts, "1 98 INVx1 BUFx2\n").unwrap();
    let output = sweep_set(&parts, "2");
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("has no part 2"));
    let output = sweep_set(&parts, "1");
    assert_eq!(output.status.code(), Some(0));
    assert!(String::from_utf8_lossy(&output.stdout).contains("\"BUFx2_ASAP7_75t_R\","));
    std::fs::remove_dir_all(&folder).unwrap();
}
