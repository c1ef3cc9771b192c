// Singular matrix at a large trap step

mod common;

use ibra::char::nldm::{edge_starts, rerun_plan, measure_toggle, run_toggle, run_toggle_planned, PointResult};
use ibra::char::step::{Step, DEFAULT_STEP};
use ibra::char::RunCounts;
use ibra::sim::measure::Edge;
use ibra::sim::session::Session;
use std::time::Instant;

/// A grid point of `ibra char` that stopped with a singular matrix at its sweep's largest step.
struct Case {
    cell: &'static str,
    corner: &'static str,
    input: &'static str,
    side: &'static [(&'static str, bool)],
    /// Slew and load as grid indices, in the library's units.
    slew: f64,
    load: f64,
    /// Largest step and settling window that the sweep gave the point.
    largest: f64,
    window: f64,
    /// Node that ngspice names in its warning, the internal drain of the device.
    node: &'static str,
}

const CASES: [Case; 2] = [
    Case {
        cell: "XOR2xp5_ASAP7_75t_SL",
        corner: "SS",
        input: "A",
        side: &[("B", true)],
        slew: 10.0,
        load: 23.04,
        largest: 8.022154067410878e-12,
        window: 1.1103002467270966e-9,
        node: "n.x1.nm3#t",
    },
    Case {
        cell: "OA211x2_ASAP7_75t_L",
        corner: "FF",
        input: "C",
        side: &[("A1", true), ("A2", false), ("B", true)],
        slew: 10.0,
        load: 92.16,
        largest: 5.5042125323160214e-12,
        window: 6.382547663865995e-10,
        node: "n.x1.nm9#t",
    },
];

/// A neighbour whose fastest output edge is `transition`.
fn neighbour(transition: f64) -> PointResult {
    let edge = Edge { delay: 10e-12, transition, output_time: 20e-12 };
    PointResult { input_rise: edge, input_fall: edge, charge_rise: 0.0, charge_fall: 0.0, window: 100e-12, points: 0 }
}

fn show(label: &str, point: &PointResult) {
    println!(
        "  {label:<22} input rise {:8.3} ps / {:8.3} ps, input fall {:8.3} ps / {:8.3} ps",
        point.input_rise.delay * 1e12,
        point.input_rise.transition * 1e12,
        point.input_fall.delay * 1e12,
        point.input_fall.transition * 1e12
    );
}

#[test]
fn singular_matrix_points_are_run_again_with_a_held_step() {
    let mut session = Session::start(&ibra::kit::Kit::named("asap7").unwrap()).unwrap();
    for case in &CASES {
        let started = Instant::now();
        let bench = common::bench(case.cell, case.corner);
        let conditions = &bench.conditions;
        let arc = bench.arc(case.input, case.side);
        assert_eq!(arc.side.len(), case.side.len(), "{}: the arc's side vector is {:?}", case.cell, arc.side);
        let mut fixture = bench.fixture();
        fixture.step = Step::parse(DEFAULT_STEP).unwrap();

        // take slew and load from the shipped grid, as the sweep does
        // The failure hangs on the last bit of the load: written as 23.04e-15 rather than
        // 23.04 times the unit, the XOR2 point runs through.
        let (slew, load) = bench.grid_point(case.cell, case.slew, case.load);
        println!("arc {}->{} when {:?} at {:.0} ps, {:.2} fF", arc.input, arc.output, arc.side, slew * 1e12, load * 1e15);

        // a neighbour whose fastest edge is twenty steps gives the default rule that step
        let near = [neighbour(20.0 * case.largest)];
        let largest = case.largest;
        let reference_step = Step::Reference.largest(conditions.ramp(slew), None);
        println!("  largest step {:.3} ps, reference step {:.3} ps, window {:.1} ps", largest * 1e12, reference_step * 1e12, case.window * 1e12);
        let deck = fixture.transient_deck(conditions, fixture.start_vector(&arc)).unwrap();

        // require the singular matrix at the large step, or the rule is not exercised
        session.load(&deck).unwrap();
        let alone = match run_toggle(&mut session, &fixture, conditions, &[&arc], slew, load, case.window, largest) {
            Err(error) => format!("{error:#}"),
            Ok(outcome) => panic!("{}: the point ran at {largest:e} s, so the rule is not exercised: {:?}", case.cell, outcome.map(|points| points[0])),
        };
        println!("  large step alone: {alone}");
        assert!(alone.contains("singular matrix") && alone.contains(case.node), "{}: expected a singular matrix at {}, got: {alone}", case.cell, case.node);
        let reference = run_toggle(&mut session, &fixture, conditions, &[&arc], slew, load, case.window, reference_step)
            .unwrap()
            .unwrap_or_else(|reason| panic!("{}: the run at the reference step did not settle: {reason}", case.cell))[0];
        let ramp = conditions.ramp(slew);
        let (rise_start, fall_start) = edge_starts(ramp, case.window);
        let plan = rerun_plan(ramp, rise_start, fall_start, largest).unwrap();
        let held = run_toggle_planned(&mut session, &fixture, conditions, &[&arc], slew, load, case.window, largest, &plan)
            .unwrap_or_else(|error| panic!("{}: the held step was refused too: {error:#}", case.cell))
            .unwrap_or_else(|reason| panic!("{}: the held run did not settle: {reason}", case.cell))[0];
        session.unload().unwrap();

        // run the point through the rule in a fresh circuit
        session.load(&deck).unwrap();
        let before = RunCounts::now();
        let measured = measure_toggle(&mut session, &fixture, conditions, &[&arc], slew, load, case.window, Some(&near)).unwrap()[0];
        let counts = RunCounts::now().since(before);
        session.unload().unwrap();
        show("rule", &measured);
        show("held step alone", &held);
        show("reference step alone", &reference);
        assert_eq!((counts.held_reruns, counts.reruns), (1, 0), "{}: a refused point is run again once, with the held step", case.cell);
        assert_eq!(measured, held, "{}: the point takes the held run's value", case.cell);
        for (found, expected) in [(&measured.input_rise, &reference.input_rise), (&measured.input_fall, &reference.input_fall)] {
            for (a, b) in [(found.delay, expected.delay), (found.transition, expected.transition)] {
                assert!((a - b).abs() <= 1e-3 * b.abs(), "{}: {a:e} s against {b:e} s at the reference step, over 0.1%", case.cell);
            }
        }
        println!("  {} done in {:.1} s", case.cell, started.elapsed().as_secs_f64());
    }
}
