// Large steps that ngspice may refuse, and the rerun at the reference step

mod common;

use ibra::char::nldm::{measure_toggle, run_toggle, Method, PointResult, Step};
use ibra::sim::measure::Edge;
use ibra::sim::session::Session;

/// A neighbour whose fastest edge is `transition`, so that a rule over `divisor` gives that share.
fn neighbour(transition: f64) -> PointResult {
    let edge = Edge { delay: 10e-12, transition, output_time: 20e-12 };
    PointResult { input_rise: edge, input_fall: edge, charge_rise: 0.0, charge_fall: 0.0, window: 100e-12, points: 0 }
}

fn close(first: &Edge, second: &Edge) -> bool {
    let near = |a: f64, b: f64| (a - b).abs() <= (0.005 * b.abs()).max(0.2e-12);
    near(first.delay, second.delay) && near(first.transition, second.transition)
}

#[test]
fn refused_steps_are_run_again_at_the_reference() {
    let mut session = Session::start(&ibra::kit::Kit::named("asap7").unwrap()).unwrap();
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "TT");
    let arc = bench.arc("A1", &[("A2", true), ("B", false), ("C", false)]);

    // points where trap or gear at a fixed largest step stopped with "timestep too small"
    let cases = [(Method::Trap, 10e-12, 11.52e-15, 8e-12), (Method::Trap, 10e-12, 11.52e-15, 5e-12), (Method::Gear, 5e-12, 0.36e-15, 5e-12), (Method::Trap, 10e-12, 1.44e-15, 10e-12)];
    for (method, slew, load, largest) in cases {
        let mut fixture = bench.fixture();
        fixture.step = Step::Edges { method, divisor: 20.0, ramp: false };
        session.load(&fixture.transient_deck(&bench.conditions, fixture.start_vector(&arc)).unwrap()).unwrap();
        let window = 600e-12;

        // the reference value, and what the large step alone gives
        let reference_step = Step::Reference.largest(bench.conditions.ramp(slew), None);
        let reference = run_toggle(&mut session, &fixture, &bench.conditions, &[&arc], slew, load, window, reference_step).unwrap().unwrap()[0];
        let alone = run_toggle(&mut session, &fixture, &bench.conditions, &[&arc], slew, load, window, largest);
        let refused = matches!(&alone, Err(error) if format!("{error:#}").to_lowercase().contains("timestep too small"));
        println!("{method:?} at {:.0} ps, {:.2} fF, largest step {:.0} ps: {}", slew * 1e12, load * 1e15, largest * 1e12, if refused { "timestep too small" } else { "ran" });

        // the rule gives the same largest step and must end with a value near the reference
        let before = ibra::char::take_stats().2;
        let measured = measure_toggle(&mut session, &fixture, &bench.conditions, &[&arc], slew, load, window, Some(&[neighbour(20.0 * largest)])).unwrap()[0];
        let reruns = ibra::char::take_stats().2 - before;
        session.unload().unwrap();
        println!("  rule: {reruns} reruns, output edge after the input rises {:.3} ps / {:.3} ps against {:.3} ps / {:.3} ps", measured.input_rise.delay * 1e12, measured.input_rise.transition * 1e12, reference.input_rise.delay * 1e12, reference.input_rise.transition * 1e12);
        if refused {
            assert_eq!(reruns, 1, "a refused point is run again once");
            assert_eq!(measured.input_rise, reference.input_rise, "the rerun is the reference run");
            assert_eq!(measured.input_fall, reference.input_fall);
        } else {
            assert_eq!(reruns, 0);
        }
        // gear at this step runs but drifts (it is not the chosen rule); trap must stay close
        if method == Method::Trap {
            assert!(close(&measured.input_rise, &reference.input_rise) && close(&measured.input_fall, &reference.input_fall), "within 0.5% or 0.2 ps of the reference");
        }
    }
}
