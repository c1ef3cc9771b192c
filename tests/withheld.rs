// A cell whose output follows another output's load

use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ibra-withheld-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn ibra_in(folder: &Path, args: &[&str]) -> (bool, String) {
    println!("running ibra {}", args.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_ibra")).args(args).current_dir(folder).output().expect("ibra runs");
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    println!("  exit {:?}", output.status.code());
    (output.status.success(), stderr)
}

#[test]
fn haxp5_is_withheld_unless_listed() {
    // HAxp5's SN stage is driven from CON, as FAx1's is, and HAxp5 is the cheaper of the two
    let started = std::time::Instant::now();
    let folder = scratch("haxp5");
    let cell = "HAxp5_ASAP7_75t_R";
    std::fs::write(folder.join("list.txt"), format!("{cell}\n")).unwrap();
    std::fs::write(folder.join("listed"), format!("asap7-release:liberty:{cell}/tt/present   SN follows CON's load\n")).unwrap();
    std::fs::write(folder.join("other"), "asap7:liberty:FAx1_ASAP7_75t_R/tt/present   another cell\n").unwrap();
    let args = |pending: &str| ["char", "--cells", "list.txt", "--corner", "TT", "--jobs", "1", "--out", "lib", "--cache", "cache", "--pending", pending].map(String::from);

    // unlisted, the run fails and the model goes aside
    let (ok, stderr) = ibra_in(&folder, &args("other").iter().map(String::as_str).collect::<Vec<_>>());
    assert!(!ok, "an unlisted withheld cell passed: {stderr}");
    assert!(stderr.contains(&format!("{cell} at TT")), "{stderr}");
    let library = folder.join(format!("lib/{cell}.lib"));
    let withheld = folder.join(format!("lib/withheld/{cell}.lib"));
    assert!(!library.exists(), "the withheld cell was written to the library");
    let text = std::fs::read_to_string(&withheld).expect("the withheld model");
    assert!(text.contains(&format!("cell ({cell})")) && text.contains("related_pin : \"B\""), "the withheld model lacks its cell or arcs");

    // the job names the point that misses
    let log = std::fs::read_dir(folder.join("build/run"))
        .unwrap()
        .map(|worker| worker.unwrap().path().join(format!("{cell}.tt.log")))
        .find(|path| path.is_file())
        .map(|path| std::fs::read_to_string(path).unwrap())
        .expect("the job's log");
    let cause = log.lines().find(|line| line.starts_with(&format!("ibra: {cell} at TT: "))).expect("the job's error line");
    println!("{cause}");
    assert!(cause.contains("a table does not hold when the other outputs carry other loads") && cause.contains("with the other outputs at"), "{cause}");

    // listed under the release set, it is left out and the run passes
    let (ok, stderr) = ibra_in(&folder, &args("listed").iter().map(String::as_str).collect::<Vec<_>>());
    println!("{}", stderr.lines().find(|line| line.contains("left out")).unwrap_or(""));
    assert!(ok, "a listed withheld cell failed the run: {stderr}");
    assert!(stderr.contains("left out of the library, listed as asap7-release:liberty:"), "{stderr}");
    assert!(withheld.is_file() && !library.exists());
    std::fs::remove_dir_all(&folder).unwrap();
    println!("done in {:.1} s", started.elapsed().as_secs_f64());
}
