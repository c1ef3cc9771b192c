// Session memory over many runs

mod common;

use ibra::char::nldm::measure_point;
use ibra::sim::session::Session;

fn resident_megabytes() -> f64 {
    let status = std::fs::read_to_string("/proc/self/status").expect("proc status");
    let line = status.lines().find(|line| line.starts_with("VmRSS:")).expect("VmRSS line");
    let kilobytes: f64 = line.split_whitespace().nth(1).expect("VmRSS value").parse().expect("VmRSS number");
    kilobytes / 1024.0
}

#[test]
fn two_hundred_transients_hold_one_plot() {
    println!("start: {:.1} MB", resident_megabytes());
    let mut session = Session::start(&ibra::kit::Kit::named("asap7").unwrap()).unwrap();
    println!("session: {:.1} MB", resident_megabytes());
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "TT");
    println!("bench: {:.1} MB", resident_megabytes());
    let fixture = bench.fixture();
    let arc = bench.arc("B", &[("A1", false), ("A2", false), ("C", false)]);
    session.load(&fixture.transient_deck(&bench.conditions, fixture.start_vector(&arc)).unwrap()).unwrap();
    for run in 1..=200 {
        measure_point(&mut session, &fixture, &bench.conditions, &arc, 5e-12, 0.36e-15, 20e-12).unwrap();
        if run % 50 == 0 {
            println!("{run} transients: {:.1} MB resident, plots {:?}", resident_megabytes(), session.plots());
        }
    }
    let plots = session.plots();
    assert!(plots.len() <= 1, "plots held: {plots:?}");
    let megabytes = resident_megabytes();
    assert!(megabytes < 100.0, "{megabytes:.1} MB resident after 200 transients");
}
