// Pin capacitance against a second simulation

mod common;

use ibra::char::nldm::{measure_point, FIRST_WINDOW};
use ibra::sim::session::Session;
use std::process::Command;

/// Reads `name = value` from ngspice's batch output.
fn measured(output: &str, name: &str) -> f64 {
    let line = output
        .lines()
        .find(|line| line.trim_start().starts_with(name) && line.contains('='))
        .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{output}"));
    line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap()
}

#[test]
fn a1_capacitance_matches_meas_integ() {
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    let arc = bench.arc("A1", &[("A2", true), ("B", false), ("C", false)]);

    // first grid point through the session
    let mut session = Session::start(&bench.kit).unwrap();
    session.load(&fixture.transient_deck(&bench.conditions, fixture.start_vector(&arc)).unwrap()).unwrap();
    let point = measure_point(&mut session, &fixture, &bench.conditions, &arc, 5e-12, 0.36e-15, FIRST_WINDOW).unwrap();
    session.unload().unwrap();
    let rise = point.charge_rise / 0.7;
    let fall = -point.charge_fall / 0.7;

    // same edges through ngspice -b and .meas integ
    let ramp = 6.25e-12;
    let fall_start = 5e-12 + ramp + point.window;
    let stop = fall_start + ramp + point.window;
    let folder = std::env::temp_dir().join(format!("ibra-capacitance-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let template = std::fs::read_to_string("tests/cases/capacitance.sp").unwrap();
    let deck = template
        .replace("{{models}}", &bench.corner.models.display().to_string())
        .replace("{{netlist}}", &fixture.netlist)
        .replace("{{fall_start}}", &format!("{fall_start:e}"))
        .replace("{{fall_end}}", &format!("{:e}", fall_start + ramp))
        .replace("{{stop}}", &format!("{stop:e}"));
    std::fs::write(folder.join("capacitance.sp"), deck).unwrap();
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", bench.kit.osdi().unwrap().display())).unwrap();
    let output = Command::new("ngspice").args(["-b", "capacitance.sp"]).current_dir(&folder).output().expect("ngspice -b runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    let reference_rise = -measured(&text, "qrise") / 0.7;
    let reference_fall = measured(&text, "qfall") / 0.7;
    std::fs::remove_dir_all(&folder).ok();

    println!("A1 rise {:.4} fF against {:.4} fF, fall {:.4} fF against {:.4} fF", rise * 1e15, reference_rise * 1e15, fall * 1e15, reference_fall * 1e15);
    assert!((rise - reference_rise).abs() <= 0.02 * reference_rise, "rise capacitance off by more than 2%");
    assert!((fall - reference_fall).abs() <= 0.02 * reference_fall, "fall capacitance off by more than 2%");
}
