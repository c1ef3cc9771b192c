// Refused steps run again with a held step

mod common;

use ibra::char::nldm::{measure_toggle, run_toggle, PointResult, LEAD};
use ibra::char::step::{Step, DEFAULT_STEP};
use ibra::char::RunCounts;
use ibra::sim::measure::Edge;
use ibra::sim::session::Session;

/// A grid point of the R sweep at TT whose step ngspice refused.
struct Case {
    cell: &'static str,
    input: &'static str,
    side: &'static [(&'static str, bool)],
    /// Slew and load as grid values, in the library's units.
    slew: f64,
    load: f64,
    /// Largest step and settling window that the sweep gave the point.
    largest: f64,
    window: f64,
    /// Where the refusal came.
    refusal: &'static str,
}

const CASES: [Case; 4] = [
    Case {
        cell: "OA333x1_ASAP7_75t_R",
        input: "B2",
        side: &[("A1", false), ("A2", true), ("A3", true), ("B1", false), ("B3", false), ("C1", false), ("C2", true), ("C3", true)],
        slew: 160.0,
        load: 1.44,
        largest: 7.736943719196362e-13,
        window: 6.529758640256036e-11,
        refusal: "a sliver step onto the end of the rise, with a step below the reference",
    },
    Case {
        cell: "OA333x2_ASAP7_75t_R",
        input: "A2",
        side: &[("A1", false), ("A3", false), ("B1", false), ("B2", false), ("B3", true), ("C1", false), ("C2", true), ("C3", true)],
        slew: 160.0,
        load: 5.76,
        largest: 1.1682222177880054e-12,
        window: f64::NAN,
        refusal: "a sliver step onto the start of the rise",
    },
    Case {
        cell: "AO333x1_ASAP7_75t_R",
        input: "A3",
        side: &[("A1", true), ("A2", true), ("B1", false), ("B2", false), ("B3", false), ("C1", false), ("C2", false), ("C3", false)],
        slew: 10.0,
        load: 23.04,
        largest: 4.208880433797081e-12,
        window: 5.998966647587891e-10,
        refusal: "inside the rise, on a stack's inner node",
    },
    Case {
        cell: "AO333x1_ASAP7_75t_R",
        input: "A3",
        side: &[("A1", true), ("A2", true), ("B1", false), ("B2", true), ("B3", true), ("C1", false), ("C2", false), ("C3", false)],
        slew: 5.0,
        load: 11.52,
        largest: 2.368216538422823e-12,
        window: 3.6525403874007293e-10,
        refusal: "inside the rise; a step already on the fall's start must not be halved again",
    },
];

/// The OA333x2_R point's transient stopped at this time in the sweep.
const OA333X2_STOP: f64 = 5.9918709179588e-10;

/// Step of the second simulation that each rerun is compared with.
const FINE_STEP: f64 = 0.1e-12;

fn neighbour(transition: f64) -> PointResult {
    let edge = Edge { delay: 10e-12, transition, output_time: 20e-12 };
    PointResult { input_rise: edge, input_fall: edge, charge_rise: 0.0, charge_fall: 0.0, window: 100e-12, points: 0 }
}

fn deviation(point: &PointResult, fine: &PointResult) -> f64 {
    [
        (point.input_rise.delay, fine.input_rise.delay),
        (point.input_rise.transition, fine.input_rise.transition),
        (point.input_fall.delay, fine.input_fall.delay),
        (point.input_fall.transition, fine.input_fall.transition),
    ]
    .iter()
    .map(|(found, expected)| ((found - expected) / expected).abs())
    .fold(0.0, f64::max)
}

#[test]
fn refused_points_run_again_with_a_held_step() {
    let mut session = Session::start(&ibra::kit::Kit::named("asap7").unwrap()).unwrap();
    for case in &CASES {
        let bench = common::bench(case.cell, "TT");
        let conditions = &bench.conditions;
        let arc = bench.arc(case.input, case.side);
        assert_eq!(arc.side.len(), case.side.len(), "{}: the arc's side vector is {:?}", case.cell, arc.side);
        let mut fixture = bench.fixture();
        fixture.step = Step::parse(DEFAULT_STEP).unwrap();

        // take slew and load from the shipped grid, as the sweep does; the refusals hang on the last bit
        let (slew, load) = bench.grid_point(case.cell, case.slew, case.load);
        let ramp = conditions.ramp(slew);
        let window = if case.window.is_nan() { (OA333X2_STOP - LEAD) / 2.0 - ramp } else { case.window };
        let reference = Step::Reference.largest(ramp, None);
        println!("{} {}->{} at {:.0} ps, {:.2} fF, step {:.4} ps (reference {:.4} ps): {}", case.cell, arc.input, arc.output, slew * 1e12, load * 1e15, case.largest * 1e12, reference * 1e12, case.refusal);
        let deck = fixture.transient_deck(conditions, fixture.start_vector(&arc)).unwrap();

        // require the refusal at the sweep's step, or the rule is not exercised
        session.load(&deck).unwrap();
        match run_toggle(&mut session, &fixture, conditions, &[&arc], slew, load, window, case.largest) {
            Err(error) => println!("  step alone: {error:#}"),
            Ok(outcome) => panic!("{}: the point ran at {:e} s, so the rule is not exercised: {:?}", case.cell, case.largest, outcome.map(|points| points[0])),
        }
        let fine = run_toggle(&mut session, &fixture, conditions, &[&arc], slew, load, window, FINE_STEP).unwrap().unwrap()[0];
        session.unload().unwrap();

        // run the point through the rule in a fresh circuit
        session.load(&deck).unwrap();
        let before = RunCounts::now();
        let measured = measure_toggle(&mut session, &fixture, conditions, &[&arc], slew, load, window, Some(&[neighbour(20.0 * case.largest)])).unwrap()[0];
        let counts = RunCounts::now().since(before);
        session.unload().unwrap();
        let off = deviation(&measured, &fine);
        println!("  rule: {} held reruns, {} at the reference step, {} time points, {:.4}% from the run at {:.1} ps", counts.held_reruns, counts.reruns, measured.points, 100.0 * off, FINE_STEP * 1e12);
        assert_eq!((counts.held_reruns, counts.reruns), (1, 0), "{}: one rerun, with the held step", case.cell);
        assert!(off <= 1e-3, "{}: {:.4}% from the run at {:.1} ps, over 0.1%", case.cell, 100.0 * off, FINE_STEP * 1e12);
    }
}
