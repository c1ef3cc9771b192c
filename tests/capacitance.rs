// Pin capacitance against a second simulation

mod common;

use ibra::char::nldm::{sweep, LEAD};
use ibra::char::pin_capacitance;
use ibra::liberty::syntax::parse;
use ibra::liberty::write::write_input;
use ibra::sim::session::Session;
use std::process::Command;

/// Allowed distance from each reference value. A quarter of the reference's rise-fall gap keeps
/// a swapped pair at least three tolerances away on both edges.
fn tolerance(reference: (f64, f64)) -> f64 {
    0.25 * (reference.0 - reference.1).abs()
}

/// Checks written (rise, fall) capacitance against the reference pair, both in fF.
fn agrees(written: (f64, f64), reference: (f64, f64)) -> Result<(), String> {
    // reject garbled values
    for value in [written.0, written.1, reference.0, reference.1] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("capacitance {value} is not a positive number"));
        }
    }

    // check the tolerance can see a swap and a factor of 2
    let tolerance = tolerance(reference);
    if tolerance == 0.0 {
        return Err(format!("reference rise and fall are both {} fF, so a swap cannot be seen", reference.0));
    }
    let smaller = reference.0.min(reference.1);
    if tolerance >= 0.5 * smaller {
        return Err(format!("tolerance {tolerance:.4} fF is not below half of {smaller:.4} fF, so a factor of 2 could pass"));
    }

    // compare each edge
    for (edge, value, expected) in [("rise", written.0, reference.0), ("fall", written.1, reference.1)] {
        let off = (value - expected).abs();
        if off > tolerance {
            return Err(format!("{edge} capacitance {value:.4} fF is {off:.4} fF from {expected:.4} fF, over {tolerance:.4} fF"));
        }
    }
    Ok(())
}

#[test]
fn a1_capacitance_matches_meas_integ() {
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    let conditions = &bench.conditions;
    let arc = bench.arc("A1", &[("A2", true), ("B", false), ("C", false)]);
    let (slew, load) = (5e-12, 0.36e-15);

    // sweep the first grid point through the session
    println!("sweeping A1 at {:.0} ps, {:.2} fF", slew * 1e12, load * 1e15);
    let mut session = Session::start(&bench.kit).unwrap();
    session.load(&fixture.transient_deck(conditions, fixture.start_vector(&arc)).unwrap()).unwrap();
    let sweeps = sweep(&mut session, &fixture, conditions, &[&arc], &[slew], &[load]).unwrap();
    session.unload().unwrap();
    let window = sweeps[0].points[0][0].window;

    // write the pin and read it back
    let pin = pin_capacitance(&sweeps, "A1", conditions).unwrap();
    let mut text = String::new();
    write_input(&mut text, &pin).unwrap();
    print!("{text}");
    let group = parse(&text, "written A1 pin").unwrap();
    let read = |name: &str| -> f64 {
        let attribute = group.attribute(name).unwrap_or_else(|| panic!("written pin has no {name}:\n{text}"));
        attribute.value.parse::<f64>().unwrap_or_else(|_| panic!("{name} `{}` is not a number", attribute.value)) * conditions.capacitance_unit * 1e15
    };
    let written = (read("rise_capacitance"), read("fall_capacitance"));

    // run the same edges through ngspice -b and .meas integ
    let ramp = conditions.ramp(slew);
    let rise_end = LEAD + ramp;
    let fall_start = rise_end + window;
    let fall_end = fall_start + ramp;
    let stop = fall_end + window;
    let folder = std::env::temp_dir().join(format!("ibra-capacitance-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let template = std::fs::read_to_string("tests/cases/capacitance.sp").unwrap();
    let deck = template
        .replace("{{models}}", &bench.corner.models.display().to_string())
        .replace("{{netlist}}", &fixture.netlist)
        .replace("{{vdd}}", &conditions.vdd.to_string())
        .replace("{{load}}", &format!("{load:e}"))
        .replace("{{rise_start}}", &format!("{LEAD:e}"))
        .replace("{{rise_end}}", &format!("{rise_end:e}"))
        .replace("{{fall_start}}", &format!("{fall_start:e}"))
        .replace("{{fall_end}}", &format!("{fall_end:e}"))
        .replace("{{stop}}", &format!("{stop:e}"));
    assert!(!deck.contains("{{"), "unfilled field in the case deck:\n{deck}");
    std::fs::write(folder.join("capacitance.sp"), deck).unwrap();
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", bench.kit.osdi().unwrap().display())).unwrap();
    println!("running ngspice -b with edges at {:.2}, {:.2}, {:.2} and {:.2} ps", LEAD * 1e12, rise_end * 1e12, fall_start * 1e12, fall_end * 1e12);
    let output = Command::new("ngspice").args(["-b", "capacitance.sp"]).current_dir(&folder).output().expect("ngspice -b runs");
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice -b failed:\n{log}");
    let reference = (-common::measured(&log, "qrise") / conditions.vdd * 1e15, common::measured(&log, "qfall") / conditions.vdd * 1e15);
    std::fs::remove_dir_all(&folder).ok();

    // compare the written pair, then the same pair swapped
    println!("written rise {:.6} fF, fall {:.6} fF", written.0, written.1);
    println!("reference rise {:.6} fF, fall {:.6} fF", reference.0, reference.1);
    println!("tolerance {:.5} fF ({:.2}% of the smaller reference)", tolerance(reference), 100.0 * tolerance(reference) / reference.0.min(reference.1));
    if let Err(reason) = agrees(written, reference) {
        panic!("written A1 capacitance disagrees: {reason}");
    }
    let swapped = agrees((written.1, written.0), reference);
    println!("swapped pair: {swapped:?}");
    assert!(swapped.is_err(), "a swap of rise and fall would pass");
}

#[test]
fn agreement_limits() {
    let reference = (0.48, 0.47);
    println!("reference {reference:?}, tolerance {:.4} fF", tolerance(reference));
    for (case, written, passes) in [
        ("exact", (0.48, 0.47), true),
        ("just inside", (0.4824, 0.4676), true),
        ("rise just past", (0.4826, 0.47), false),
        ("fall just past", (0.48, 0.4674), false),
        ("swapped", (0.47, 0.48), false),
        ("doubled", (0.96, 0.47), false),
        ("halved", (0.48, 0.235), false),
    ] {
        let result = agrees(written, reference);
        println!("{case}: {result:?}");
        assert_eq!(result.is_ok(), passes, "{case}");
    }
}

#[test]
fn garbled_values_fail() {
    for (case, written, reference) in [
        ("NaN rise", (f64::NAN, 0.47), (0.48, 0.47)),
        ("negative fall", (0.48, -0.47), (0.48, 0.47)),
        ("infinite reference", (0.48, 0.47), (f64::INFINITY, 0.47)),
        ("equal reference", (0.47, 0.47), (0.47, 0.47)),
        ("tolerance over half", (1.0, 5.0), (1.0, 5.0)),
    ] {
        let result = agrees(written, reference);
        println!("{case}: {result:?}");
        assert!(result.is_err(), "{case}");
    }
}
