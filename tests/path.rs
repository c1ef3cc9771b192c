// Timed paths through FAx1 CI to SN

mod common;

use common::{assert_bad_input, ibra};
use ibra::check::path::{simulate, Case, FANOUT, SLEW_PS};
use std::path::{Path, PathBuf};
use std::process::Output;

const LIBRARY: &str = "tests/cases/path/INVx1_ASAP7_75t_R_ss.lib";
const WITHHELD: &str = "tests/cases/path/withheld";
const PENDING: &str = "tests/cases/path/pending";

/// The bench's SN arrival may differ by this share from a hand-written deck of the same fanout, whose
/// two edges lie more than twice as far apart.
const TOLERANCE: f64 = 0.01;
/// Ideal capacitors of the fanout's pin capacitance load SN more than real INVx1 inputs do, whose
/// charge to SN's 50% point is less than a full swing's; the bound still catches a factor of 2.
const CAPACITOR_TOLERANCE: f64 = 0.25;

fn fresh(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ibra-path-{name}-{}", std::process::id()));
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn check_path(library: &Path, withheld: &Path, pending: Option<&Path>, work: &Path, report: &Path) -> Output {
    let mut args = vec!["check", "path", library.to_str().unwrap(), "--corner", "SS", "--work", work.to_str().unwrap(), "--withheld", withheld.to_str().unwrap(), "--report", report.to_str().unwrap()];
    if let Some(pending) = pending {
        args.extend(["--pending", pending.to_str().unwrap()]);
    }
    let output = ibra(&args);
    println!("  exit {:?}: {}", output.status.code(), String::from_utf8_lossy(&output.stderr).trim());
    output
}

/// `capacitance` of INVx1_R's input in the test library, in fF.
fn inverter_input() -> f64 {
    let text = std::fs::read_to_string(LIBRARY).unwrap();
    let library = ibra::liberty::syntax::parse(&text, LIBRARY).unwrap();
    let cell = library.subgroups("cell").next().expect("the test library holds INVx1");
    let pin = cell.subgroups("pin").find(|pin| pin.args[0] == "A").expect("INVx1 has pin A");
    pin.attribute("capacitance").expect("pin A has a capacitance").value.parse().unwrap()
}

/// What loads SN and CON in a hand-written deck.
enum Load {
    Inverters(usize),
    Capacitor(f64),
}

/// A deck of FAx1_R at A=1 B=0 with CI driven as the bench drives it; its cards measure SN's edges.
fn adder_deck(bench: &common::Bench, sn: &Load, con: &Load) -> String {
    let conditions = &bench.conditions;
    let (vdd, half) = (conditions.vdd, 0.5 * conditions.vdd);
    let ramp = conditions.ramp(SLEW_PS * 1e-12);
    let ports = |cell: &ibra::discover::Discovery, wire: &dyn Fn(&str) -> String| cell.flat.ports.iter().map(|port| wire(port)).collect::<Vec<_>>().join(" ");
    let inverter = ibra::discover::discover(&bench.kit, "INVx1_ASAP7_75t_R", None).unwrap();
    let mut cards = vec![
        "* FAx1_ASAP7_75t_R CI to SN at A=1 B=0, written by hand at SS".to_string(),
        format!(".include {}", bench.corner.models.display()),
        ibra::spice::flatten::write_for_ngspice(&bench.discovery.netlist, "FAx1_ASAP7_75t_R").unwrap(),
        ibra::spice::flatten::write_for_ngspice(&inverter.netlist, "INVx1_ASAP7_75t_R").unwrap(),
        ".options klu method=trap abstol=1e-11".to_string(),
        format!(".temp {}", conditions.temperature),
        format!("vvdd vdd 0 {vdd}"),
        format!("vci ci 0 pulse(0 {vdd} 5p {ramp:e} {ramp:e} 1n 1)"),
    ];
    let wiring = |port: &str| match port {
        "VDD" | "A" => "vdd".to_string(),
        "VSS" | "B" => "0".to_string(),
        other => other.to_lowercase(),
    };
    cards.push(format!("xadder {} FAx1_ASAP7_75t_R", ports(&bench.discovery, &wiring)));
    // CON starts high and SN low at CI=0; without nodesets the operating point needs gmin stepping.
    let mut nodeset = vec![format!("v(con)={vdd}"), "v(sn)=0".to_string()];
    for (net, load) in [("sn", sn), ("con", con)] {
        match load {
            Load::Capacitor(farads) => cards.push(format!("c{net} {net} 0 {farads:e}")),
            Load::Inverters(count) => {
                for k in 0..*count {
                    let output = format!("{net}_y{k}");
                    cards.push(format!("x{net}{k} {} INVx1_ASAP7_75t_R", ports(&inverter, &|port| if port == "A" { net.to_string() } else if port == "Y" { output.clone() } else { wiring(port) })));
                    nodeset.push(format!("v({output})={}", if net == "con" { 0.0 } else { vdd }));
                }
            }
        }
    }
    cards.push(format!(".nodeset {}", nodeset.join(" ")));
    cards.push(".tran 1p 2.1n 0 1p".to_string());
    cards.push(format!(".meas tran ci_up when v(ci)={half} rise=1\n.meas tran ci_down when v(ci)={half} fall=1"));
    cards.push(format!(".meas tran sn_up when v(sn)={half} rise=1\n.meas tran sn_down when v(sn)={half} fall=1\n.end\n"));
    cards.join("\n")
}

/// SN's delay from CI on the rising and the falling edge in one `ngspice -b` run.
fn sn_delays(folder: &Path, name: &str, deck: &str) -> (f64, f64) {
    let text = common::batch(folder, name, deck);
    let rise = common::measured(&text, "sn_up") - common::measured(&text, "ci_up");
    let fall = common::measured(&text, "sn_down") - common::measured(&text, "ci_down");
    println!("{name}: SN at {:.2} ps rising, {:.2} ps falling", rise * 1e12, fall * 1e12);
    (rise, fall)
}

#[test]
fn sn_arrival_matches_a_second_simulation() {
    let started = std::time::Instant::now();
    let bench = common::bench("FAx1_ASAP7_75t_R", "SS");

    // the light CON path as the bench runs it
    let work = fresh("direct");
    let (arrivals, seconds) = simulate(&bench.kit, &Case::LightCon.circuit(), "R", "SS", &work.join("bench")).unwrap();
    println!("bench: SN at {:.2} ps rising, {:.2} ps falling ({seconds:.1} s)", arrivals.rise[0] * 1e12, arrivals.fall[0] * 1e12);

    // the same fanout written by hand, then ideal capacitors of its pin capacitance
    std::fs::write(work.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", bench.kit.osdi().unwrap().display())).unwrap();
    let fanout = sn_delays(&work, "fanout.sp", &adder_deck(&bench, &Load::Inverters(FANOUT), &Load::Inverters(1)));
    let capacitance = inverter_input() * 1e-15;
    println!("capacitors: SN on {:.3} fF, CON on {:.3} fF", FANOUT as f64 * capacitance * 1e15, capacitance * 1e15);
    let capacitors = sn_delays(&work, "capacitors.sp", &adder_deck(&bench, &Load::Capacitor(FANOUT as f64 * capacitance), &Load::Capacitor(capacitance)));

    // compare edge by edge
    for (edge, bench_time, by_hand, on_capacitors) in [("rising", arrivals.rise[0], fanout.0, capacitors.0), ("falling", arrivals.fall[0], fanout.1, capacitors.1)] {
        let error = (bench_time - by_hand) / by_hand;
        let loose = (bench_time - on_capacitors) / on_capacitors;
        println!("  {edge}: bench {:+.2}% from the deck by hand, {:+.1}% from the capacitors", 100.0 * error, 100.0 * loose);
        assert!(error.abs() <= TOLERANCE, "{edge}: bench {:.2} ps, by hand {:.2} ps", bench_time * 1e12, by_hand * 1e12);
        assert!(loose.abs() <= CAPACITOR_TOLERANCE, "{edge}: bench {:.2} ps, on capacitors {:.2} ps", bench_time * 1e12, on_capacitors * 1e12);
    }
    let gap = (fanout.0 - fanout.1).abs() / fanout.0.max(fanout.1);
    println!("  the edges differ by {:.1}%", 100.0 * gap);
    assert!(gap > 2.0 * TOLERANCE, "the edges lie too close together for the tolerance to tell them apart");
    std::fs::remove_dir_all(&work).ok();
    println!("done in {:.1} s", started.elapsed().as_secs_f64());
}

#[test]
fn a_withheld_model_named_by_a_pending_row_is_reported_and_fails_nothing() {
    let folder = fresh("withheld");
    let report = folder.join("report.md");
    let output = check_path(Path::new(LIBRARY), Path::new(WITHHELD), Some(Path::new(PENDING)), &folder.join("work"), &report);
    assert_eq!(output.status.code(), Some(0), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(&report).unwrap();
    let rows: Vec<&str> = text.lines().filter(|line| line.starts_with("| light CON") || line.starts_with("| heavy CON")).collect();
    for row in &rows {
        println!("  {row}");
    }
    assert_eq!(rows.len(), 4, "two paths on two edges:\n{text}");
    assert!(rows.iter().all(|row| row.contains("| R | withheld |") && row.ends_with("left out |")), "{text}");
    assert!(text.contains("pending as `asap7:liberty:FAx1_ASAP7_75t_R/ss/present`") && text.contains("Result: pass."), "{text}");
    assert!(!text.contains("## Chain"), "the chain runs at TT only:\n{text}");
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_library_model_that_misses_fails_the_command() {
    let folder = fresh("library");
    let merged = folder.join("merged.lib");
    let model = Path::new(WITHHELD).join("FAx1_ASAP7_75t_R.lib");
    let output = ibra(&["merge", LIBRARY, model.to_str().unwrap(), "--name", "path_test", "-o", merged.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let report = folder.join("report.md");
    let output = check_path(&merged, &folder.join("withheld"), Some(Path::new(PENDING)), &folder.join("work"), &report);
    assert_eq!(output.status.code(), Some(1), "SN's tables assume CON carries SN's load, so the model must miss");
    let text = std::fs::read_to_string(&report).unwrap();
    assert!(text.contains("| light CON | R | library |") && text.contains("| FAIL |") && text.contains("Result: FAIL."), "{text}");
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_withheld_model_that_no_row_names_fails() {
    let folder = fresh("unnamed");
    let work = folder.join("work");
    let report = folder.join("report.md");
    println!("no pending list");
    let output = check_path(Path::new(LIBRARY), Path::new(WITHHELD), None, &work, &report);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("no pending list was given"));
    println!("a pending list whose row names another corner");
    let pending = folder.join("pending");
    std::fs::write(&pending, "asap7:liberty:FAx1_ASAP7_75t_R/tt/present   SN follows CON's load\n").unwrap();
    let output = check_path(Path::new(LIBRARY), Path::new(WITHHELD), Some(&pending), &work, &report);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("has no row asap7:liberty:FAx1_ASAP7_75t_R/ss/present"));
    assert!(!work.exists() && !report.exists(), "a check that cannot run writes nothing");
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_missing_or_garbled_input_fails() {
    let folder = fresh("garbled");
    let work = folder.join("work");
    let report = folder.join("report.md");
    let model = std::fs::read_to_string(Path::new(WITHHELD).join("FAx1_ASAP7_75t_R.lib")).unwrap();
    let withheld = folder.join("withheld");
    std::fs::create_dir_all(&withheld).unwrap();
    let copy = withheld.join("FAx1_ASAP7_75t_R.lib");

    println!("no withheld model");
    let output = check_path(Path::new(LIBRARY), &withheld, Some(Path::new(PENDING)), &work, &report);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("neither in the library nor withheld"));

    println!("a withheld model cut short");
    std::fs::write(&copy, &model[..model.len() / 2]).unwrap();
    assert_bad_input(&check_path(Path::new(LIBRARY), &withheld, Some(Path::new(PENDING)), &work, &report), "FAx1_ASAP7_75t_R.lib");

    println!("a withheld model of another corner");
    std::fs::write(&copy, model.replace("nom_voltage : 0.63;", "nom_voltage : 0.7;")).unwrap();
    assert_bad_input(&check_path(Path::new(LIBRARY), &withheld, Some(Path::new(PENDING)), &work, &report), "is at 0.7 V");

    println!("a withheld file that holds another cell");
    std::fs::write(&copy, model.replace("FAx1_ASAP7_75t_R", "FAx1_ASAP7_75t_X")).unwrap();
    assert_bad_input(&check_path(Path::new(LIBRARY), &withheld, Some(Path::new(PENDING)), &work, &report), "holds no cell FAx1_ASAP7_75t_R");

    println!("a library of another corner");
    let output = ibra(&["check", "path", LIBRARY, "--corner", "TT", "--work", work.to_str().unwrap(), "--withheld", WITHHELD, "--pending", PENDING]);
    assert_bad_input(&output, "not at TT's 0.7 V and 25 C");

    println!("no library");
    assert_bad_input(&check_path(&folder.join("none.lib"), Path::new(WITHHELD), Some(Path::new(PENDING)), &work, &report), "none.lib");

    println!("a garbled pending list");
    let pending = folder.join("pending");
    std::fs::write(&pending, "asap7:liberty:FAx1_ASAP7_75t_R/ss/present\n").unwrap();
    assert_bad_input(&check_path(Path::new(LIBRARY), Path::new(WITHHELD), Some(&pending), &work, &report), "gives no reason");
    assert!(!work.exists() && !report.exists(), "bad input writes nothing");
    std::fs::remove_dir_all(&folder).ok();
}
