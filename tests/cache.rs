// Result cache across runs of ibra char

use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

const LIBRARY: &str = "INVx1_ASAP7_75t_R.lib";
const LOG: &str = "build/run/w0/INVx1_ASAP7_75t_R.tt.log";

/// Transients, hits and misses from the last line of a worker log.
struct Summary {
    transients: usize,
    hits: usize,
    misses: usize,
}

fn characterise(folder: &Path, out: &str) -> (Summary, String) {
    println!("running ibra char into {out}");
    let started = Instant::now();
    let output = Command::new(env!("CARGO_BIN_EXE_ibra"))
        .args(["char", "--cells", "list.txt", "--flavours", "R", "--corner", "TT", "--jobs", "1", "--out", out, "--cache", "cache"])
        .current_dir(folder)
        .output()
        .expect("ibra runs");
    let log = std::fs::read_to_string(folder.join(LOG)).expect("worker log");
    assert!(output.status.success(), "ibra char failed: {}\n{log}", String::from_utf8_lossy(&output.stderr));

    // read the counts from the job's last line
    let last = log.lines().last().expect("log has a last line");
    let count = |word: &str| -> usize {
        let before = last.split(&format!(" {word}")).next().expect("split");
        before.rsplit(' ').next().and_then(|number| number.parse().ok()).unwrap_or_else(|| panic!("no count of {word} in '{last}'"))
    };
    let summary = Summary { transients: count("transients"), hits: count("hits"), misses: count("misses") };
    println!("  {:.1} s: {} transients, {} hits, {} misses", started.elapsed().as_secs_f64(), summary.transients, summary.hits, summary.misses);
    (summary, log)
}

fn entries(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for sub in std::fs::read_dir(folder.join("cache")).expect("cache folder") {
        for entry in std::fs::read_dir(sub.expect("cache subfolder").path()).expect("cache subfolder") {
            found.push(entry.expect("cache entry").path());
        }
    }
    found.sort();
    found
}

#[test]
fn warm_run_simulates_nothing_and_writes_the_same_library() {
    let folder = std::env::temp_dir().join(format!("ibra-cache-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("list.txt"), "INVx1\n").unwrap();

    // fill the cache
    let (cold, _) = characterise(&folder, "first");
    assert!(cold.transients > 0 && cold.misses > 0 && cold.hits == 0);
    let first = std::fs::read(folder.join("first").join(LIBRARY)).unwrap();
    let stored = entries(&folder);
    assert_eq!(stored.len(), cold.misses, "one entry for every miss");

    // serve every entry
    let (warm, _) = characterise(&folder, "second");
    assert_eq!((warm.transients, warm.hits, warm.misses), (0, cold.misses, 0));
    assert!(std::fs::read(folder.join("second").join(LIBRARY)).unwrap() == first, "the warm run wrote another library");

    // garble one entry; it is named, run again and rewritten
    let garbled = &stored[0];
    let original = std::fs::read(garbled).unwrap();
    std::fs::write(garbled, &original[..original.len() / 2]).unwrap();
    println!("garbled {}", garbled.display());
    let (repaired, log) = characterise(&folder, "third");
    assert_eq!((repaired.hits, repaired.misses), (cold.misses - 1, 1));
    let name = garbled.file_name().unwrap().to_str().unwrap();
    assert_eq!(log.lines().filter(|line| line.starts_with("cache:") && line.contains(name)).count(), 1, "the garbled entry is logged once:\n{log}");
    assert!(std::fs::read(folder.join("third").join(LIBRARY)).unwrap() == first, "the run after a garbled entry wrote another library");
    assert!(std::fs::read(garbled).unwrap() == original, "the garbled entry was not rewritten as it was");
    std::fs::remove_dir_all(&folder).unwrap();
}
