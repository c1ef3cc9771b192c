// Windows at the grid's corners

mod common;

use ibra::char::nldm::{measure_point, sweep, FIRST_WINDOW};
use ibra::char::step::{Step, DEFAULT_STEP};
use ibra::sim::session::Session;

#[test]
fn slowest_points_measure_both_edges() {
    let mut session = Session::start(&ibra::kit::Kit::named("asap7").unwrap()).unwrap();

    // AOI211xp5_R at two corners of its grid, each from the first window
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    let arc = bench.arc("A1", &[("A2", true), ("B", false), ("C", false)]);
    let deck = fixture.transient_deck(&bench.conditions, fixture.start_vector(&arc)).unwrap();
    session.load(&deck).unwrap();
    for (slew, load) in [(5e-12, 0.36e-15), (320e-12, 23.04e-15)] {
        let point = measure_point(&mut session, &fixture, &bench.conditions, &arc, slew, load, FIRST_WINDOW).unwrap();
        println!(
            "AOI211xp5_R slew {:.0} ps load {:.2} fF: fall {:.2} ps / {:.2} ps, rise {:.2} ps / {:.2} ps, window {:.0} ps",
            slew * 1e12,
            load * 1e15,
            point.input_rise.delay * 1e12,
            point.input_rise.transition * 1e12,
            point.input_fall.delay * 1e12,
            point.input_fall.transition * 1e12,
            point.window * 1e12
        );
        for edge in [point.input_rise, point.input_fall] {
            assert!(edge.transition > 0.0 && edge.delay.is_finite());
        }
    }
    session.unload().unwrap();

    // FAx1_R's slowest row at each corner: A with B=1 CI=0 switches CON and SN, and the window at
    // 320 ps and the heaviest load comes from the corner's own neighbouring point
    for corner in ["TT", "SS", "FF"] {
        let bench = common::bench("FAx1_ASAP7_75t_R", corner);
        let mut fixture = bench.fixture();
        fixture.step = Step::parse(DEFAULT_STEP).unwrap();
        let arcs: Vec<&ibra::arcs::Arc> = bench
            .discovery
            .arcs
            .iter()
            .filter(|arc| arc.input == "A" && arc.side == [("B".to_string(), true), ("CI".to_string(), false)])
            .collect();
        assert_eq!(arcs.len(), 2, "A switches CON and SN with B=1 CI=0");
        let grid = bench.shipped.cell("FAx1_ASAP7_75t_R").unwrap();
        let slew = grid.index_1.last().unwrap() * bench.conditions.time_unit;
        let loads: Vec<f64> = grid.index_2.iter().map(|load| load * bench.conditions.capacitance_unit).collect();
        session.load(&fixture.transient_deck(&bench.conditions, fixture.start_vector(arcs[0])).unwrap()).unwrap();
        let sweeps = sweep(&mut session, &fixture, &bench.conditions, &arcs, &[slew], &loads).unwrap();
        session.unload().unwrap();
        for arc_sweep in &sweeps {
            let point = arc_sweep.points[0].last().unwrap();
            let settle = point.input_fall.output_time - (5e-12 + 2.0 * bench.conditions.ramp(slew) + point.window) + 1.5 * point.input_fall.transition;
            println!(
                "FAx1_R {corner} A -> {} at {:.0} ps, {:.2} fF: rise {:.1} / {:.1} ps, fall {:.1} / {:.1} ps, window {:.2} ns, falling edge settles in {:.2} ns",
                arc_sweep.arc.output,
                slew * 1e12,
                loads.last().unwrap() * 1e15,
                point.input_rise.delay * 1e12,
                point.input_rise.transition * 1e12,
                point.input_fall.delay * 1e12,
                point.input_fall.transition * 1e12,
                point.window * 1e9,
                settle * 1e9
            );
            assert!(point.window > settle, "each edge settles inside its window");
        }
    }
}
