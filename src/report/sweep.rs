// Kit sweep report

use super::release::{self, ArcItem, Release};
use crate::char::job::{JobOutcome, RunRecord};
use crate::input_error;
use anyhow::Result;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// One run's record with the file it came from
pub struct Run {
    pub path: PathBuf,
    pub record: RunRecord,
}

/// Reads the record of each run; a missing, garbled or empty record fails
pub fn read_runs(paths: &[PathBuf]) -> Result<Vec<Run>> {
    if paths.is_empty() {
        return Err(input_error("no run record given"));
    }
    let mut runs = Vec::new();
    for path in paths {
        let text = std::fs::read_to_string(path).map_err(|error| input_error(format!("{}: cannot be read ({error})", path.display())))?;
        let record: RunRecord = serde_json::from_str(&text).map_err(|error| input_error(format!("{}: not a run record ({error})", path.display())))?;
        if record.jobs.is_empty() || (record.cells.is_empty() && !record.stopped) {
            return Err(input_error(format!("{}: the run has no cells or no jobs", path.display())));
        }
        if let Some(job) = record.jobs.iter().find(|job| job.ok && job.counts.is_none()) {
            return Err(input_error(format!("{}: job {} ended well but has no counts", path.display(), job.name)));
        }
        runs.push(Run { path: path.clone(), record });
    }
    Ok(runs)
}

/// The job that took longest on the wall clock; a tie goes to the first name
pub fn longest(jobs: &[JobOutcome]) -> Option<&JobOutcome> {
    jobs.iter().reduce(|first, second| match first.seconds.total_cmp(&second.seconds) {
        std::cmp::Ordering::Greater => first,
        std::cmp::Ordering::Less => second,
        std::cmp::Ordering::Equal if first.name <= second.name => first,
        std::cmp::Ordering::Equal => second,
    })
}

/// Jobs of `cell` in a run: the whole job, or its parts and join
fn jobs_of<'a>(record: &'a RunRecord, cell: &str) -> Vec<&'a JobOutcome> {
    record.jobs.iter().filter(|job| job.name == cell || job.name.strip_prefix(cell).is_some_and(|rest| rest.starts_with(".part") || rest == ".join")).collect()
}

fn label(values: &[String]) -> String {
    values.join(",")
}

/// The Markdown report of the sweep runs, the one-job runs of `before` beside the same cells split
/// in the runs of `after`, and the signoff run of the set when there is one
pub fn report(runs: &[Run], before: &[Run], after: &[Run], signoff: Option<&Release>, run: &str) -> Result<String> {
    let mut text = "# Sweep of the kit's combinational cells\n\n".to_string();
    writeln!(text, "Made by {run}.\n")?;
    text.push_str(
        "Each run characterises the cell list in one flavour at one corner. Core-hours are the processor time of every \
         worker, parts and joins included. A grid point or leakage state found in the result cache is served without \
         a run, so the transients run and the cache hits are given beside the time. A grid point whose step ngspice \
         refuses runs again with its step held through the input edges, and if refused again, at the reference step. \
         Both reruns are counted. A run whose record is not final, \
         because it was stopped or was still going when this report was made, gives only the jobs that had ended, \
         and its cells are not counted.\n\n",
    );

    // Runs
    text.push_str("| flavour | corner | final | cells | written | left out | jobs | split cells | transients run | reruns held / at reference | cache hits | core-hours | wall hours | longest job | its minutes |\n");
    text.push_str("|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|\n");
    for Run { record, .. } in runs {
        let written = record.cells.iter().filter(|cell| cell.written).count();
        let cells = if record.stopped { "– | – | –".to_string() } else { format!("{} | {written} | {}", record.cells.len(), record.cells.len() - written) };
        let split = record.jobs.iter().filter(|job| job.name.ends_with(".join")).count();
        let transients: usize = record.jobs.iter().filter_map(|job| job.counts.as_ref()).map(|counts| counts.transients).sum();
        let held: usize = record.jobs.iter().filter_map(|job| job.counts.as_ref()).map(|counts| counts.held_reruns).sum();
        let reruns: usize = record.jobs.iter().filter_map(|job| job.counts.as_ref()).map(|counts| counts.reruns).sum();
        let hits: usize = record.jobs.iter().filter_map(|job| job.counts.as_ref()).map(|counts| counts.cache_hits).sum();
        let cpu: f64 = record.jobs.iter().map(|job| job.cpu_seconds).sum();
        let longest = longest(&record.jobs).expect("a record has jobs");
        writeln!(
            text,
            "| {} | {} | {} | {cells} | {} | {split} | {transients} | {held} / {reruns} | {hits} | {:.2} | {:.2} | {} | {:.1} |",
            label(&record.flavours),
            label(&record.corners).to_uppercase(),
            if record.stopped { "no" } else { "yes" },
            record.jobs.len(),
            cpu / 3600.0,
            record.seconds / 3600.0,
            longest.name,
            longest.seconds / 60.0
        )?;
    }

    // Cells left out
    let left: Vec<(&RunRecord, &crate::char::job::CellOutcome)> = runs.iter().flat_map(|run| run.record.cells.iter().filter(|cell| !cell.written).map(move |cell| (&run.record, cell))).collect();
    let failed: Vec<(&RunRecord, &JobOutcome)> = runs.iter().flat_map(|run| run.record.jobs.iter().filter(|job| !job.ok).map(move |job| (&run.record, job))).collect();
    if !failed.is_empty() {
        text.push_str("\n## Failed jobs\n\n| flavour | corner | record final | job | cause |\n|---|---|---|---|---|\n");
        for (record, job) in failed {
            let cause = job.cause.as_deref().unwrap_or("not kept in this record; see the job's log");
            writeln!(text, "| {} | {} | {} | {} | {} |", label(&record.flavours), label(&record.corners).to_uppercase(), if record.stopped { "no" } else { "yes" }, job.name, cause.replace('|', "\\|"))?;
        }
    }
    if runs.iter().any(|run| run.record.stopped) {
        text.push_str("\nThe cells of a run whose record is not final are not counted.\n");
    }
    if left.is_empty() {
        if runs.iter().any(|run| !run.record.stopped) {
            text.push_str("\nEvery cell of every final run was written.\n");
        }
    } else {
        text.push_str("\n## Cells left out\n\n| flavour | corner | cell | cause | pending row |\n|---|---|---|---|---|\n");
        for (record, cell) in left {
            let row = cell.listed.as_deref().map_or("not listed".to_string(), |key| format!("`{key}`"));
            writeln!(text, "| {} | {} | {} | {} | {row} |", label(&record.flavours), cell.corner.to_uppercase(), cell.cell, cell.cause.replace('|', "\\|"))?;
        }
    }

    // One job against split jobs
    if !before.is_empty() {
        text.push_str("\n## Split jobs\n\nA cell run as one job, beside the same cell split into parts and joined, each run from an empty cache.\n\n");
        text.push_str("| cell | corner | one job: minutes | one job: core-minutes | parts | longest part: minutes | join: minutes | all parts and join: core-minutes |\n");
        text.push_str("|---|---|---:|---:|---:|---:|---:|---:|\n");
        for Run { path, record } in before {
            for whole in &record.jobs {
                let sweep = after
                    .iter()
                    .find(|run| run.record.corners == record.corners && !jobs_of(&run.record, &whole.name).is_empty())
                    .ok_or_else(|| input_error(format!("{}: no split run holds {} at {}", path.display(), whole.name, label(&record.corners))))?;
                let jobs = jobs_of(&sweep.record, &whole.name);
                let parts: Vec<JobOutcome> = jobs.iter().filter(|job| job.name.contains(".part")).map(|job| (*job).clone()).collect();
                let join = jobs.iter().find(|job| job.name.ends_with(".join"));
                let (Some(part), Some(join)) = (longest(&parts), join) else {
                    return Err(input_error(format!("{}: {} was not split in the run {}", path.display(), whole.name, sweep.path.display())));
                };
                let cpu: f64 = jobs.iter().map(|job| job.cpu_seconds).sum();
                writeln!(
                    text,
                    "| {} | {} | {:.1} | {:.1} | {} | {:.1} | {:.1} | {:.1} |",
                    whole.name,
                    label(&record.corners).to_uppercase(),
                    whole.seconds / 60.0,
                    whole.cpu_seconds / 60.0,
                    parts.len(),
                    part.seconds / 60.0,
                    join.seconds / 60.0,
                    cpu / 60.0
                )?;
            }
        }
    }

    // Sign-off of the set
    if let Some(release) = signoff {
        writeln!(text, "\n## Sign-off\n\nsignoff {} gave the verdict {} on {}.\n", release.version, release.verdict, release.name)?;
        text.push_str("The worst between-points item of a corner is the delay or slew entry, at a point between the grid's, that uses the largest share of the bound of 5% or 2 ps against ngspice.\n\n");
        text.push_str("| corner | kit median % | cells judged | pass | open | absent | fail | worst between-points item | table ps | ngspice ps | error |\n");
        text.push_str("|---|---:|---:|---:|---:|---:|---:|---|---:|---|---:|\n");
        for corner in release::CORNERS {
            let judged: Vec<&release::CellCorner> = release.cells.iter().filter(|((_, judged), _)| judged == corner).map(|(_, found)| found).collect();
            if judged.is_empty() {
                continue;
            }
            let count = |verdict: &str| judged.iter().filter(|found| found.verdict() == verdict).count();
            let median = release.kit_medians.get(corner).map_or("none".to_string(), |value| format!("{value:.2}"));
            let worst = judged.iter().filter_map(|found| found.worst_between.clone()).reduce(release::worse);
            let item = match worst {
                Some(ArcItem { name, table, low, high, error_ps, error_percent, .. }) => {
                    let range = if low == high { format!("{low:.2}") } else { format!("{low:.2} to {high:.2}") };
                    format!("`{name}` | {table:.2} | {range} | {error_ps:+.2} ps ({error_percent:+.2}%)")
                }
                None => "none | – | – | –".to_string(),
            };
            writeln!(text, "| {} | {median} | {} | {} | {} | {} | {} | {item} |", corner.to_uppercase(), judged.len(), count("pass"), count("open"), count("absent"), count("fail"))?;
        }
    }
    Ok(text)
}

/// Reads every input and writes the report
pub fn write(records: &[PathBuf], before: &[PathBuf], after: &[PathBuf], signoff: Option<&Path>, out: &Path, run: &str) -> Result<()> {
    let runs = read_runs(records)?;
    if before.is_empty() != after.is_empty() {
        return Err(input_error("one-job runs (--before) and split runs (--after) are given together"));
    }
    let before = if before.is_empty() { Vec::new() } else { read_runs(before)? };
    let after = if after.is_empty() { Vec::new() } else { read_runs(after)? };
    let release = signoff.map(release::read).transpose()?;
    crate::char::job::write_atomically(out, &report(&runs, &before, &after, release.as_ref(), run)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(name: &str, seconds: f64) -> JobOutcome {
        JobOutcome { name: name.to_string(), transients: 49, seconds, cpu_seconds: seconds, ok: true, counts: None, cause: None }
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report/sweep").join(name)
    }

    #[test]
    fn a_small_sweep_is_tabulated() {
        let runs = read_runs(&[case("r_tt.json"), case("r_ss_stopped.json")]).unwrap();
        let before = read_runs(&[case("before.json")]).unwrap();
        let signoff = release::read(&case("signoff")).unwrap();
        let after = read_runs(&[case("r_tt.json")]).unwrap();
        let text = report(&runs, &before, &after, Some(&signoff), "a test").unwrap();
        println!("{text}");

        // by hand: 1790 + 1495 + 3 + 20 + 28 = 3336 core-seconds, 0.93 hours; 1960 transients run, 5 + 3 held reruns, 2523 hits
        assert!(text.contains("| R | TT | yes | 3 | 2 | 1 | 5 | 1 | 1960 | 8 / 2 | 2523 | 0.93 | 2.00 | AOI333xp33_ASAP7_75t_R.part1of2 | 30.0 |"), "{text}");
        assert!(text.contains("| R | SS | no | – | – | – | 1 | 0 | 980 | 0 / 0 | 0 | 0.47 | 0.50 | AOI333xp33_ASAP7_75t_R.part1of2 | 28.3 |"), "{text}");
        assert!(text.contains("| R | TT | yes | BUFx8_ASAP7_75t_R | ibra: BUFx8_ASAP7_75t_R at TT: the job's own line |"), "{text}");
        assert!(text.contains("| R | TT | BUFx8_ASAP7_75t_R | ibra: BUFx8_ASAP7_75t_R at TT: a made-up cause | `asap7:liberty:BUFx8_ASAP7_75t_R/tt/present` |"), "{text}");

        // one job of 200 minutes against two parts, the longer 30 minutes, and a join of 0.5: 3313 core-seconds
        assert!(text.contains("| AOI333xp33_ASAP7_75t_R | TT | 200.0 | 198.3 | 2 | 30.0 | 0.5 | 55.2 |"), "{text}");

        // the between-points item using 3 of 5.15 ps beats the one using 0.5 of 2 ps; the grid item is not one
        assert!(text.contains("| TT | 3.25 | 3 | 2 | 0 | 1 | 0 | `AOI333xp33_ASAP7_75t_R/tt/slew/A1-Y/fall/between` | 100.00 | 103.00 to 104.00 | -3.00 ps (-2.91%) |"), "{text}");
    }

    #[test]
    fn garbled_or_missing_records_fail() {
        let folder = std::env::temp_dir().join(format!("ibra-sweep-garbled-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let original = std::fs::read_to_string(case("r_tt.json")).unwrap();
        let cases = [
            ("not JSON", original.replacen('{', "", 1), "not a run record"),
            ("no seconds", original.replacen("\"seconds\": 7200.0,", "", 1), "not a run record"),
            ("no cells", original.split("\"cells\"").next().unwrap().to_string() + "\"cells\": []}", "no cells or no jobs"),
            ("a job without counts", original.replacen("\"ok\": true,\n     \"counts\": {\"transients\": 0, \"time_points\": 0, \"reruns\": 0, \"cache_hits\": 51, \"cache_misses\": 0}", "\"ok\": true, \"counts\": null", 1), "has no counts"),
        ];
        for (name, text, says) in cases {
            assert_ne!(text, original, "{name}: the edit changed nothing");
            let path = folder.join("run.json");
            std::fs::write(&path, text).unwrap();
            let error = read_runs(&[path]).err().unwrap().to_string();
            println!("{name}: {error}");
            assert!(error.contains(says), "{name}: {error}");
        }
        assert!(read_runs(&[folder.join("missing.json")]).err().unwrap().to_string().contains("cannot be read"));
        assert!(read_runs(&[]).is_err());

        // a cell run as one job that the sweep did not split
        let runs = read_runs(&[case("r_tt.json")]).unwrap();
        let mut before = read_runs(&[case("before.json")]).unwrap();
        before[0].record.jobs[0].name = "INVx1_ASAP7_75t_R".to_string();
        let error = report(&runs, &before, &runs, None, "a test").unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("was not split"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn longest_job_in_both_orders() {
        let (short, long) = (job("INVx1_ASAP7_75t_R", 3.0), job("AOI211xp5_ASAP7_75t_R", 41.6));
        assert_eq!(longest(&[short.clone(), long.clone()]).unwrap().name, long.name);
        assert_eq!(longest(&[long.clone(), short.clone()]).unwrap().name, long.name);

        // a tie goes to the first name in either order
        let twin = job("BUFx8_ASAP7_75t_R", 41.6);
        assert_eq!(longest(&[long.clone(), twin.clone()]).unwrap().name, "AOI211xp5_ASAP7_75t_R");
        assert_eq!(longest(&[twin, long]).unwrap().name, "AOI211xp5_ASAP7_75t_R");
        assert!(longest(&[]).is_none());
    }

    #[test]
    fn jobs_of_a_cell_are_its_own() {
        let record = RunRecord {
            list: "list.txt".into(),
            flavours: vec!["R".into()],
            corners: vec!["TT".into()],
            workers: 2,
            split: 49,
            characteriser: String::new(),
            commit: String::new(),
            seconds: 1.0,
            stopped: false,
            jobs: vec![job("AO21x1_ASAP7_75t_R", 1.0), job("AO21x1_ASAP7_75t_R.part1of2", 1.0), job("AO21x1_ASAP7_75t_R.join", 1.0), job("AO21x1_ASAP7_75t_RX", 1.0)],
            cells: Vec::new(),
        };
        let names: Vec<&str> = jobs_of(&record, "AO21x1_ASAP7_75t_R").iter().map(|job| job.name.as_str()).collect();
        assert_eq!(names, ["AO21x1_ASAP7_75t_R", "AO21x1_ASAP7_75t_R.part1of2", "AO21x1_ASAP7_75t_R.join"]);
    }
}
