// Sequential entries against direct ngspice runs

mod common;

use common::{batch, measured};
use ibra::char::nldm::measure_point;
use ibra::char::{Conditions, Fixture};
use ibra::kit::Kit;
use ibra::liberty::TimingSense;
use std::path::{Path, PathBuf};

const SLEW: f64 = 20e-12;
const LOAD: f64 = 2.88e-15;
const TOLERANCE: f64 = 0.2e-12;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Runs a deck of tests/cases/seq with its placeholders filled, in `folder`, and returns its delay
/// and its output's 10% to 90% transition.
fn direct(folder: &Path, template: &str, models: &Path, fill: &[(&str, &str)]) -> (f64, f64) {
    let mut deck = std::fs::read_to_string(root().join("tests/cases/seq").join(template)).unwrap();
    deck = deck.replace("{{models}}", &models.display().to_string());
    for (name, value) in fill {
        deck = deck.replace(&format!("{{{{{name}}}}}"), value);
    }
    assert!(!deck.contains("{{"), "a placeholder left in {template}");
    let name = format!("{}_{}.sp", template.trim_end_matches(".sp"), fill.iter().take(3).map(|(_, value)| *value).collect::<Vec<_>>().join("_"));
    let output = batch(folder, &name, &deck);
    (measured(&output, "delay"), measured(&output, "slew"))
}

/// Placeholders of a deck whose output rises (`rise`) or falls, with its transition's thresholds.
fn edge(rising: bool, first: &'static str, second: &'static str) -> [(&'static str, &'static str); 5] {
    let (word, from, to) = if rising { ("rise", "0.07", "0.63") } else { ("fall", "0.63", "0.07") };
    [("edge", word), ("first", first), ("second", second), ("from", from), ("to", to)]
}

/// Checks one entry's delay and transition against the direct run's, and that the other edge's
/// direct run is told apart from it.
fn check(what: &str, ours: (f64, f64), same: (f64, f64), other: (f64, f64)) {
    println!("{what}: ibra {:.3} ps and {:.3} ps, ngspice -b {:.3} ps and {:.3} ps", ours.0 * 1e12, ours.1 * 1e12, same.0 * 1e12, same.1 * 1e12);
    assert!((ours.0 - same.0).abs() <= TOLERANCE, "{what}: delay");
    assert!((ours.1 - same.1).abs() <= TOLERANCE, "{what}: transition");
    assert!((ours.0 - other.0).abs() > TOLERANCE || (ours.1 - other.1).abs() > TOLERANCE, "{what}: the other edge must be told apart");
}

/// One clock-to-QN entry of DFFHQNx1_R and one D-to-Q entry of DHLx1_R, each within 0.2 ps of a
/// direct `ngspice -b` run that writes the state with the clock, and each edge told from the other.
/// One test holds every run, because a process starts one libngspice session.
#[test]
fn clock_and_data_entries_match_direct_runs() {
    let kit = Kit::named("asap7").unwrap();
    let corner = kit.corner("TT", "R").unwrap();
    let shipped = ibra::liberty::header::read_shipped(&corner.liberty).unwrap();
    let conditions = Conditions::from_header(&shipped.header).unwrap();
    let mut session = ibra::sim::session::Session::start(&kit).unwrap();
    let folder = std::env::temp_dir().join(format!("ibra-seq-direct-{}", std::process::id()));
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", kit.osdi().unwrap().display())).unwrap();

    // the flip-flop's clock to QN, both edges
    let read = ibra::discover::read(&kit, "DFFHQNx1_ASAP7_75t_R", None).unwrap();
    std::fs::write(folder.join("cell.sp"), ibra::spice::flatten::write_for_ngspice(&read.netlist, "DFFHQNx1_ASAP7_75t_R").unwrap()).unwrap();
    let found = ibra::seq::machine::from_circuit(&read.circuit).unwrap();
    let fixture = Fixture::new(&read, &corner.name, corner.models.clone()).unwrap();
    let mut ours = Vec::new();
    for rising in [true, false] {
        let edge = ibra::seq::char::clock_point(&mut session, &fixture, &conditions, &found, 0, true, 0, rising, SLEW, LOAD).unwrap();
        ours.push((edge.delay, edge.transition));
    }
    let rise = direct(&folder, "dff_clock_to_qn.sp", &corner.models, &edge(true, "0.7", "0"));
    let fall = direct(&folder, "dff_clock_to_qn.sp", &corner.models, &edge(false, "0", "0.7"));
    check("DFFHQNx1_R CLK to QN rising", ours[0], rise, fall);
    check("DFFHQNx1_R CLK to QN falling", ours[1], fall, rise);

    // the latch's D to Q while open, both edges
    let read = ibra::discover::read(&kit, "DHLx1_ASAP7_75t_R", None).unwrap();
    std::fs::write(folder.join("cell.sp"), ibra::spice::flatten::write_for_ngspice(&read.netlist, "DHLx1_ASAP7_75t_R").unwrap()).unwrap();
    let fixture = Fixture::new(&read, &corner.name, corner.models.clone()).unwrap();
    let arc = ibra::arcs::Arc { input: "D".into(), output: "Q".into(), side: vec![("CLK".into(), true)], sense: TimingSense::PositiveUnate };
    session.load(&fixture.transient_deck(&conditions, fixture.start_vector(&arc)).unwrap()).unwrap();
    let point = measure_point(&mut session, &fixture, &conditions, &arc, SLEW, LOAD, 200e-12).unwrap();
    session.unload().unwrap();
    let nodeset = |vector: u64| -> String {
        let levels = ibra::switch::eval::evaluate(&read.circuit, vector).unwrap();
        let seeds = ibra::char::seeds(&read.circuit, &levels, conditions.vdd).unwrap();
        let nets: Vec<String> = read
            .flat
            .nets
            .iter()
            .enumerate()
            .filter(|(index, name)| !name.contains('/') && name.as_str() != "0" && !read.flat.port_nets.contains(index))
            .map(|(index, name)| format!("v(x1.{name})={}", seeds[read.merge_map[index]]))
            .collect();
        format!(".nodeset {}", nets.join(" "))
    };
    let mut deck = std::fs::read_to_string(root().join("tests/cases/seq/dhl_data_to_q.sp")).unwrap();
    deck = deck.replace("{{models}}", &corner.models.display().to_string()).replace("{{nodeset}}", &nodeset(0b01));
    let output = batch(&folder, "dhl_data_to_q.sp", &deck);
    let rise = (measured(&output, "delay_rise"), measured(&output, "slew_rise"));
    let fall = (measured(&output, "delay_fall"), measured(&output, "slew_fall"));
    check("DHLx1_R D to Q rising", (point.input_rise.delay, point.input_rise.transition), rise, fall);
    check("DHLx1_R D to Q falling", (point.input_fall.delay, point.input_fall.transition), fall, rise);
    std::fs::remove_dir_all(&folder).ok();
}
