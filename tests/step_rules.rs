// Large steps that ngspice may refuse, and their reruns

mod common;

use ibra::char::nldm::{edge_starts, rerun_plan, measure_toggle, run_toggle, run_toggle_planned, PointResult};
use ibra::char::step::{Method, Step};
use ibra::char::RunCounts;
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
fn refused_steps_are_run_again_held_then_at_the_reference() {
    let mut session = Session::start(&ibra::kit::Kit::named("asap7").unwrap()).unwrap();
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "TT");
    let arc = bench.arc("A1", &[("A2", true), ("B", false), ("C", false)]);

    // points where trap or gear at a fixed largest step stopped with "timestep too small"
    let cases = [(Method::Trap, 10e-12, 11.52e-15, 8e-12), (Method::Trap, 10e-12, 11.52e-15, 5e-12), (Method::Gear, 5e-12, 0.36e-15, 5e-12), (Method::Trap, 10e-12, 1.44e-15, 10e-12)];
    let mut checked = 0;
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

        // the held rerun, run alone
        let ramp = bench.conditions.ramp(slew);
        let (rise_start, fall_start) = edge_starts(ramp, window);
        let plan = rerun_plan(ramp, rise_start, fall_start, largest).unwrap();
        let held = run_toggle_planned(&mut session, &fixture, &bench.conditions, &[&arc], slew, load, window, largest, &plan);
        let held_refused = matches!(&held, Err(error) if ibra::char::nldm::refused(&format!("{error:#}")));

        // the rule gives the same largest step and must end with a value near the reference
        let before = RunCounts::now();
        let measured = measure_toggle(&mut session, &fixture, &bench.conditions, &[&arc], slew, load, window, Some(&[neighbour(20.0 * largest)])).unwrap()[0];
        let counts = RunCounts::now().since(before);
        session.unload().unwrap();
        println!(
            "  rule: {} held reruns, {} at the reference step, output edge after the input rises {:.3} ps / {:.3} ps against {:.3} ps / {:.3} ps",
            counts.held_reruns,
            counts.reruns,
            measured.input_rise.delay * 1e12,
            measured.input_rise.transition * 1e12,
            reference.input_rise.delay * 1e12,
            reference.input_rise.transition * 1e12
        );
        match (refused, held_refused) {
            (false, _) => assert_eq!((counts.held_reruns, counts.reruns), (0, 0)),
            (true, false) => {
                assert_eq!((counts.held_reruns, counts.reruns), (1, 0), "a refused point is run again once, with the held step");
                assert_eq!(measured, held.unwrap().unwrap()[0], "the point takes the held run");
            }
            (true, true) => {
                assert_eq!((counts.held_reruns, counts.reruns), (1, 1), "a held step refused too is run at the reference");
                assert_eq!((measured.input_rise, measured.input_fall), (reference.input_rise, reference.input_fall), "the last rerun is the reference run");
            }
        }
        // Gear at this step runs but drifts (it is not the chosen rule). Trap must stay close where the
        // step resolves the output edges as the default rule would (a twentieth of the fastest). At
        // 1.44 fF the 10 ps step is 5.6 times that, and the held rerun, which holds the step only
        // through the input edges, gives a rise transition 2.2% off the reference.
        let fastest = [measured.input_rise.transition, measured.input_fall.transition].into_iter().fold(f64::INFINITY, f64::min);
        let resolved = largest <= fastest / 20.0;
        let near = close(&measured.input_rise, &reference.input_rise) && close(&measured.input_fall, &reference.input_fall);
        println!("  within 0.5% or 0.2 ps of the reference: {near}; step {:.2} of the rule's for this point's edges", largest / (fastest / 20.0));
        if method == Method::Trap && resolved {
            assert!(near, "within 0.5% or 0.2 ps of the reference");
            checked += 1;
        }
    }
    assert_eq!(checked, 2, "the two trap points at 11.52 fF are compared with the reference");
}
