// Leakage against the plan's reference values

mod common;

use ibra::char::leakage::measure_state;
use ibra::sim::session::Session;

/// Power from all sources on the R-merged extraction, TT, KLU, as the ibra architecture gives them
/// (section 3.10, the project's own checks).
const STATES: [(&str, f64); 3] = [("0000", 62.3), ("1100", 77.9), ("1111", 11.0)];

#[test]
fn aoi211_states_match_the_reference_values() {
    let mut session = Session::start(&ibra::kit::Kit::named("asap7").unwrap()).unwrap();
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    assert_eq!(fixture.inputs, ["A1", "A2", "B", "C"]);
    for (levels, expected) in STATES {
        let state = measure_state(&mut session, &fixture, &bench.conditions, common::vector(levels)).unwrap();
        let picowatts = state.power * 1e12;
        println!("A1A2BC={levels}: {picowatts:.2} pW against {expected} pW, sources off by {:.3} pA", state.imbalance * 1e12);
        assert!((picowatts - expected).abs() <= 0.01 * expected, "A1A2BC={levels}: {picowatts:.2} pW, expected {expected} pW within 1%");
    }
}
