// Operating points of every state

mod common;

use ibra::char::leakage::{measure_state, run_state, TOLERANCES};
use ibra::sim::session::Session;

#[test]
fn every_state_converges_without_fallback() {
    let mut session = Session::start(&ibra::kit::Kit::named("asap7").unwrap()).unwrap();
    for cell in ["AOI211xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"] {
        let bench = common::bench(cell, "TT");
        let fixture = bench.fixture();
        let states = 1u64 << fixture.inputs.len();
        for vector in 0..states {
            // full extraction, as every transient starts
            let deck = fixture.transient_deck(&bench.conditions, vector).unwrap();
            session.load(&deck).unwrap();
            let result = session.command("op");
            session.unload().unwrap();
            result.unwrap_or_else(|error| panic!("{cell} state {}: {error:#}", fixture.vector_name(vector)));

            // R-merged extraction, as leakage runs
            let state = measure_state(&mut session, &fixture, &bench.conditions, vector)
                .unwrap_or_else(|error| panic!("{cell} leakage state {}: {error:#}", fixture.vector_name(vector)));
            println!("{cell} {}: converged, leakage {:.2} pW", fixture.vector_name(vector), state.power * 1e12);
        }
    }

    // the wide output stage's round-off unbalances the sources with node 0 at VSS, not at VDD
    let bench = common::bench("BUFx8_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    let vdd = bench.conditions.vdd;
    let ngspice_default = TOLERANCES[TOLERANCES.len() - 1];
    assert_eq!(ngspice_default, 1e-12);
    let at_vss = run_state(&mut session, &fixture, &bench.conditions, 1, 0.0, ngspice_default).unwrap();
    let at_vdd = run_state(&mut session, &fixture, &bench.conditions, 1, vdd, ngspice_default).unwrap();
    println!("BUFx8_R A=1: node 0 at VSS {at_vss:?}; node 0 at VDD {at_vdd:?}");
    assert!(at_vss.is_err(), "node 0 at VSS was expected to leave the sources unbalanced");
    assert!(at_vdd.is_ok());

    // FAx1_R at A=0 B=0 CI=1 balances only with node 0 at mid-supply
    let bench = common::bench("FAx1_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    let vdd = bench.conditions.vdd;
    let state = common::vector("001");
    let readings: Vec<_> = [0.0, vdd, 0.5 * vdd].iter().map(|&reference| run_state(&mut session, &fixture, &bench.conditions, state, reference, ngspice_default).unwrap()).collect();
    println!("FAx1_R A=0 B=0 CI=1: node 0 at VSS, VDD and mid-supply {readings:?}");
    assert!(readings[0].is_err() && readings[1].is_err() && readings[2].is_ok());

    // the kept reading is the first that balances, by placing and then by tolerance
    let mut ladder = Vec::new();
    for reference in [0.0, vdd, 0.5 * vdd] {
        for tolerance in TOLERANCES {
            let reading = run_state(&mut session, &fixture, &bench.conditions, state, reference, tolerance).unwrap_or_else(|error| Err(format!("{error:#}")));
            println!("  node 0 at {reference} V, abstol {tolerance:e}: {reading:?}");
            ladder.push(reading);
        }
    }
    let kept = measure_state(&mut session, &fixture, &bench.conditions, state).unwrap();
    assert_eq!(Some(&Ok(kept)), ladder.iter().find(|reading| reading.is_ok()));

    // FAx1_R at A=0 B=0 CI=1 converges on the whole extraction with the deck's 10 pA current
    // tolerance, and falls back to gmin stepping with the default 1 pA
    let bench = common::bench("FAx1_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    let deck = fixture.transient_deck(&bench.conditions, common::vector("001")).unwrap();
    session.load(&deck).unwrap();
    let result = session.command("op");
    session.unload().unwrap();
    result.unwrap_or_else(|error| panic!("FAx1_R A=0 B=0 CI=1: {error:#}"));
    assert!(deck.contains(" abstol=1e-11"), "the transient deck sets its current tolerance");
    session.load(&deck.replace(" abstol=1e-11", "")).unwrap();
    let result = session.command("op");
    session.unload().unwrap();
    let error = result.expect_err("1 pA is below the models' round-off here");
    println!("FAx1_R A=0 B=0 CI=1 at 1 pA: {error:#}");
    assert!(format!("{error:#}").contains("fell back"), "{error:#}");

    // without the nodeset and with three Newton iterations ngspice must fall back, and that must fail
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    let deck = fixture.transient_deck(&bench.conditions, 0).unwrap();
    let forced: String = deck
        .lines()
        .filter(|line| !line.starts_with(".nodeset"))
        .map(|line| if line.starts_with(".options") { ".options klu itl1=3".to_string() } else { line.to_string() })
        .collect::<Vec<_>>()
        .join("\n");
    session.load(&forced).unwrap();
    let result = session.command("op");
    session.unload().unwrap();
    let error = result.expect_err("a fallback must be an error");
    println!("forced fallback: {error:#}");
    assert!(format!("{error:#}").contains("fell back"), "{error:#}");

    // BUFx8_R at A=0 at FF falls back to gmin stepping at 0.01 pA with node 0 away from VSS, and
    // the ladder goes on to 1 pA there instead of stopping
    let bench = common::bench("BUFx8_ASAP7_75t_R", "FF");
    let fixture = bench.fixture();
    let vdd = bench.conditions.vdd;
    let mut ladder = Vec::new();
    let mut fell_back = false;
    for reference in [0.0, vdd, 0.5 * vdd] {
        for tolerance in TOLERANCES {
            let reading = match run_state(&mut session, &fixture, &bench.conditions, 0, reference, tolerance) {
                Ok(reading) => reading,
                Err(error) => {
                    fell_back |= tolerance == TOLERANCES[0] && format!("{error:#}").contains("fell back");
                    Err(format!("{error:#}"))
                }
            };
            println!("  BUFx8_R A=0 at FF, node 0 at {reference} V, abstol {tolerance:e}: {reading:?}");
            ladder.push(reading);
        }
    }
    assert!(fell_back, "a run at {:e} was expected to fall back", TOLERANCES[0]);
    let kept = measure_state(&mut session, &fixture, &bench.conditions, 0).unwrap();
    assert_eq!(Some(&Ok(kept)), ladder.iter().find(|reading| reading.is_ok()));
}
