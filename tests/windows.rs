// Windows at the grid's corners

mod common;

use ibra::char::nldm::{measure_point, FIRST_WINDOW};
use ibra::sim::session::Session;

#[test]
fn aoi211_measures_both_edges_at_the_grid_corners() {
    let mut session = Session::start(&ibra::kit::Kit::named("asap7").unwrap()).unwrap();
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    let arc = bench.arc("A1", &[("A2", true), ("B", false), ("C", false)]);
    let deck = fixture.transient_deck(&bench.conditions, fixture.start_vector(&arc)).unwrap();
    session.load(&deck).unwrap();
    for (slew, load) in [(5e-12, 0.36e-15), (320e-12, 23.04e-15)] {
        let point = measure_point(&mut session, &fixture, &bench.conditions, &arc, slew, load, FIRST_WINDOW).unwrap();
        println!(
            "slew {:.0} ps load {:.2} fF: fall {:.2} ps / {:.2} ps, rise {:.2} ps / {:.2} ps, window {:.0} ps",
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
}
