// Jobs split by toggle and joined through the cache

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ibra-split-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn ibra_in(folder: &Path, args: &[&str]) -> std::process::Output {
    println!("running ibra {}", args.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_ibra")).args(args).current_dir(folder).output().expect("ibra runs");
    println!("  exit {:?}", output.status.code());
    output
}

fn succeed(folder: &Path, args: &[&str]) {
    let output = ibra_in(folder, args);
    assert!(output.status.success(), "ibra {} failed: {}", args.join(" "), String::from_utf8_lossy(&output.stderr));
}

/// The worker log of job `name` under build/run.
fn job_log(folder: &Path, name: &str) -> String {
    for worker in std::fs::read_dir(folder.join("build/run")).expect("run folder") {
        let path = worker.unwrap().path().join(name);
        if path.is_file() {
            return std::fs::read_to_string(path).unwrap();
        }
    }
    panic!("no worker log {name}");
}

#[test]
fn split_jobs_write_the_same_library() {
    let folder = scratch("same");
    std::fs::write(folder.join("list.txt"), "INVx1\nAOI211xp5\n").unwrap();

    // characterise as one job a cell, then with AOI211xp5's eight toggles one a job, each from an empty cache
    succeed(&folder, &["char", "--cells", "list.txt", "--corner", "TT", "--jobs", "2", "--out", "whole", "--cache", "cache-whole", "--record", "whole.json", "--commit", "abc1234"]);
    succeed(&folder, &["char", "--cells", "list.txt", "--corner", "TT", "--jobs", "2", "--out", "split", "--cache", "cache-split", "--split", "49", "--record", "split.json"]);

    // the record shows INVx1 at the limit as one job and AOI211xp5 as eight parts and a join
    let record: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(folder.join("split.json")).unwrap()).unwrap();
    assert_eq!(record["stopped"], false, "the record of an ended run says it stopped");

    // both records keep the binary's characteriser hash, and the commit where it was given
    let whole: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(folder.join("whole.json")).unwrap()).unwrap();
    let hash = record["characteriser"].as_str().unwrap();
    assert!(hash.len() == 64 && hash.chars().all(|character| character.is_ascii_hexdigit()), "{hash}");
    assert_eq!(whole["characteriser"], hash);
    assert_eq!((whole["commit"].as_str(), record["commit"].as_str()), (Some("abc1234"), Some("")));
    assert_eq!(record["cells"].as_array().unwrap().len(), 2);
    let mut names: Vec<String> = record["jobs"].as_array().unwrap().iter().map(|job| job["name"].as_str().unwrap().to_string()).collect();
    names.sort();
    println!("jobs: {names:?}");
    let mut expected: Vec<String> = (1..=8).map(|k| format!("AOI211xp5_ASAP7_75t_R.part{k}of8")).collect();
    expected.extend(["AOI211xp5_ASAP7_75t_R.join".to_string(), "INVx1_ASAP7_75t_R".to_string()]);
    expected.sort();
    assert_eq!(names, expected);

    // the join ran no transient
    let join = job_log(&folder, "AOI211xp5_ASAP7_75t_R.tt.join.log");
    let last = join.lines().last().unwrap();
    println!("join: {last}");
    assert!(last.contains(", 0 transients,"), "the join ran transients: {last}");

    // INVx1's one toggle as part 1 of 1 and a join, through char-job itself
    let cache = folder.join("cache-single");
    let out = folder.join("single/INVx1_ASAP7_75t_R.lib");
    let (cache, out) = (cache.to_str().unwrap(), out.to_str().unwrap());
    succeed(&folder, &["char-job", "--cell", "INVx1_ASAP7_75t_R", "--corner", "TT", "--out", out, "--cache", cache, "--part", "1/1"]);
    assert!(!Path::new(out).exists(), "a part wrote a library");
    succeed(&folder, &["char-job", "--cell", "INVx1_ASAP7_75t_R", "--corner", "TT", "--out", out, "--cache", cache, "--join"]);

    // every library is byte for byte the one job's
    for (cell, split) in [("INVx1_ASAP7_75t_R", "split"), ("AOI211xp5_ASAP7_75t_R", "split"), ("INVx1_ASAP7_75t_R", "single")] {
        let whole = std::fs::read(folder.join("whole").join(format!("{cell}.lib"))).unwrap();
        let joined = std::fs::read(folder.join(split).join(format!("{cell}.lib"))).unwrap();
        println!("{cell} in {split}: {} bytes, one job {} bytes", joined.len(), whole.len());
        assert!(whole == joined, "{cell}: the {split} library differs from the one job's");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn join_without_its_parts_fails() {
    let folder = scratch("unjoined");
    let cache = folder.join("cache");
    let out = folder.join("INVx1_ASAP7_75t_R.lib");
    let output = ibra_in(&folder, &["char-job", "--cell", "INVx1_ASAP7_75t_R", "--corner", "TT", "--out", out.to_str().unwrap(), "--cache", cache.to_str().unwrap(), "--join"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("{stderr}");
    assert!(!output.status.success());
    assert!(stderr.contains("no stored nldm point"), "the join did not name the missing point: {stderr}");
    assert!(!out.exists(), "a join without its parts wrote a library");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn part_that_does_not_exist_is_refused() {
    let folder = scratch("parts");
    for part in ["0/2", "3/2", "2", "a/b"] {
        let output = ibra_in(&folder, &["char-job", "--cell", "INVx1_ASAP7_75t_R", "--corner", "TT", "--out", "x.lib", "--cache", "cache", "--part", part]);
        let stderr = String::from_utf8_lossy(&output.stderr);
        println!("  {part}: {}", stderr.lines().next().unwrap_or(""));
        assert_eq!(output.status.code(), Some(2), "--part {part}: {stderr}");
    }

    // a part of more parts than the cell has toggles fails in the job
    let output = ibra_in(&folder, &["char-job", "--cell", "INVx1_ASAP7_75t_R", "--corner", "TT", "--out", "x.lib", "--cache", "cache", "--part", "2/2"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("{stderr}");
    assert!(!output.status.success());
    assert!(stderr.contains("1 toggles cannot make 2 parts"), "{stderr}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn planned_toggles_are_the_toggles_a_part_takes() {
    // the parent plans parts from the count alone; a worker splits the list the fixture gives
    for cell in ["INVx1_ASAP7_75t_R", "AOI211xp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_L"] {
        let bench = common::bench(cell, "TT");
        let fixture = bench.fixture();
        let toggles = ibra::char::toggles(&fixture, &bench.discovery.arcs);
        let counted = ibra::char::toggle_count(&bench.discovery.arcs);
        println!("{cell}: {} arcs, {} toggles, {counted} counted", bench.discovery.arcs.len(), toggles.len());
        assert_eq!(toggles.len(), counted, "{cell}");
        let arcs: usize = toggles.iter().map(|toggle| toggle.arcs.len()).sum();
        assert_eq!(arcs, bench.discovery.arcs.len(), "{cell}: a toggle lost or doubled an arc");
    }
}
