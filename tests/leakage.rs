// Leakage against the plan's reference values

mod common;

use ibra::char::leakage::measure_state;
use ibra::sim::session::Session;

/// Power from all sources on the R-merged extraction, TT, KLU, as the ibra architecture gives them
/// (section 3.10, the project's own checks).
const STATES: [(&str, f64); 5] = [("0000", 62.3), ("1000", 71.7), ("1100", 77.9), ("1101", 16.4), ("1111", 11.0)];

/// One session serves both cases, because a process holds one libngspice.
#[test]
fn leakage_from_the_devices_own_currents() {
    let mut session = Session::start(&ibra::kit::Kit::named("asap7").unwrap()).unwrap();
    aoi211_states_match_the_reference_values(&mut session);
    bufx8_l_high_state_is_accepted(&mut session);
}

fn aoi211_states_match_the_reference_values(session: &mut Session) {
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    assert_eq!(fixture.inputs, ["A1", "A2", "B", "C"]);
    for (levels, expected) in STATES {
        let state = measure_state(session, &fixture, &bench.kit, &bench.conditions, common::vector(levels)).unwrap();
        let picowatts = state.power * 1e12;
        println!("A1A2BC={levels}: {picowatts:.2} pW against {expected} pW, worst net {} at {:.4} pA", state.net, state.residual * 1e12);
        assert!((picowatts - expected).abs() <= 0.01 * expected, "A1A2BC={levels}: {picowatts:.2} pW, expected {expected} pW within 1%");
    }
}

fn bufx8_l_high_state_is_accepted(session: &mut Session) {
    // its sources' branch currents sum to -4.98 pA with node 0 at VSS, 1.11 pA at VDD and -1.49 pA at mid-supply
    for corner in ["TT", "FF"] {
        let bench = common::bench("BUFx8_ASAP7_75t_L", corner);
        let fixture = bench.fixture();
        let state = measure_state(session, &fixture, &bench.kit, &bench.conditions, 1).unwrap_or_else(|error| panic!("BUFx8_L at {corner}, A=1: {error:#}"));
        println!("BUFx8_L at {corner}, A=1: {:.2} pW, worst net {} at {:.4} pA", state.power * 1e12, state.net, state.residual * 1e12);
    }
}
