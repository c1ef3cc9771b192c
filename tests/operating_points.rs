// Operating points of every state

mod common;

use common::on_kit_cards;
use ibra::char::leakage::{attempts, measure_state, read_state, run_state, Tolerance};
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
            let state = measure_state(&mut session, &fixture, &bench.kit, &bench.conditions, vector)
                .unwrap_or_else(|error| panic!("{cell} leakage state {}: {error:#}", fixture.vector_name(vector)));
            println!("{cell} {}: converged, leakage {:.2} pW", fixture.vector_name(vector), state.power * 1e12);
        }
    }

    // On the kit's own cards the round-off of the wide output stage's internal nodes leaves Y off
    // balance with node 0 at VSS, where Y sits at 0.7 V, and not at VDD, where it sits at 0 V. On the
    // leakage cards both placings balance and read the same power.
    let bench = common::bench("BUFx8_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    let vdd = bench.conditions.vdd;
    let ngspice_default = Tolerance { relative: 1e-3, voltage: 1e-6, current: 1e-12 };
    let kit_vss = read_state(&mut session, &fixture, &bench.kit, &bench.conditions, 1, &on_kit_cards(&bench, 1, 0.0, ngspice_default)).unwrap();
    let kit_vdd = read_state(&mut session, &fixture, &bench.kit, &bench.conditions, 1, &on_kit_cards(&bench, 1, vdd, ngspice_default)).unwrap();
    println!("BUFx8_R A=1 on the kit's cards: node 0 at VSS {kit_vss:?}; node 0 at VDD {kit_vdd:?}");
    assert!(kit_vss.as_ref().is_err_and(|reason| reason.contains("net y")), "node 0 at VSS was expected to leave Y off balance on the kit's cards");
    assert!(kit_vdd.is_ok());
    let at_vss = run_state(&mut session, &fixture, &bench.kit, &bench.conditions, 1, 0.0, ngspice_default).unwrap().expect("balanced at VSS");
    let at_vdd = run_state(&mut session, &fixture, &bench.kit, &bench.conditions, 1, vdd, ngspice_default).unwrap().expect("balanced at VDD");
    println!("BUFx8_R A=1 on the leakage cards: node 0 at VSS {at_vss:?}; node 0 at VDD {at_vdd:?}");
    assert!((at_vss.power / at_vdd.power - 1.0).abs() < 1e-6, "{at_vss:?} {at_vdd:?}");

    // FAx1_R at A=0 B=0 CI=1, whose sources balanced only with node 0 at mid-supply, balances at
    // every placing, and the three readings agree within 0.5%
    let bench = common::bench("FAx1_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    let vdd = bench.conditions.vdd;
    let state = common::vector("001");
    let readings: Vec<_> = [0.0, vdd, 0.5 * vdd].iter().map(|&reference| run_state(&mut session, &fixture, &bench.kit, &bench.conditions, state, reference, ngspice_default).unwrap()).collect();
    println!("FAx1_R A=0 B=0 CI=1: node 0 at VSS, VDD and mid-supply {readings:?}");
    let powers: Vec<f64> = readings.iter().map(|reading| reading.as_ref().expect("a balanced reading").power).collect();
    for power in &powers {
        assert!((power / powers[0] - 1.0).abs() < 0.005, "{powers:?}");
    }

    // the kept reading is the first of the attempts that balances
    let kept = measure_state(&mut session, &fixture, &bench.kit, &bench.conditions, state).unwrap();
    assert_eq!(Ok(kept), ladder(&mut session, &bench, state).into_iter().find(|reading| reading.is_ok()).expect("a balanced attempt"));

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

    // On the kit's own cards AOI211xp5_R at A1=0 A2=1 B=1 C=1 at FF falls back to gmin stepping at
    // reltol 1e-6 and abstol 0.01 pA, which is an outcome of the attempt and no error. On the leakage
    // cards it balances at the first attempt.
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "FF");
    let state = common::vector("0111");
    let fine = Tolerance { relative: 1e-6, voltage: 1e-6, current: 1e-14 };
    let fallback = read_state(&mut session, &bench.fixture(), &bench.kit, &bench.conditions, state, &on_kit_cards(&bench, state, 0.0, fine)).unwrap();
    println!("AOI211xp5_R at FF, A1=0 A2=1 B=1 C=1 on the kit's cards, {fine}: {fallback:?}");
    assert!(fallback.as_ref().is_err_and(|reason| reason.contains("fell back")), "{fallback:?}");
    let readings = ladder(&mut session, &bench, state);
    assert_eq!(readings.len(), 1, "{readings:?}");
    let kept = measure_state(&mut session, &bench.fixture(), &bench.kit, &bench.conditions, state).unwrap();
    assert_eq!(Ok(kept), readings[0]);

    // BUFx8_L at A=0 at SS leaves Y at -1.81 pA at every placing at reltol 1e-6 and ngspice's vntol
    // of 1 uV, and balances at the first rung, reltol 1e-9 with vntol 1 pV
    let bench = common::bench("BUFx8_ASAP7_75t_L", "SS");
    let vdd = bench.conditions.vdd;
    for reference in [0.0, vdd, 0.5 * vdd] {
        let reading = run_state(&mut session, &bench.fixture(), &bench.kit, &bench.conditions, 0, reference, fine).unwrap();
        println!("BUFx8_L at SS, A=0, node 0 at {reference:.3} V, {fine}: {reading:?}");
        assert!(reading.as_ref().is_err_and(|reason| reason.contains("net y")), "{reading:?}");
    }
    assert_eq!(attempts(vdd)[0].2, Tolerance { relative: 1e-9, voltage: 1e-12, current: 1e-14 });
    let readings = ladder(&mut session, &bench, 0);
    assert_eq!(readings.len(), 1, "{readings:?}");
    let kept = measure_state(&mut session, &bench.fixture(), &bench.kit, &bench.conditions, 0).unwrap();
    assert_eq!(Ok(kept), readings[0]);
}

/// Every attempt of one state, in the order that `measure_state` takes them, up to and with the first
/// that balances.
fn ladder(session: &mut Session, bench: &common::Bench, state: u64) -> Vec<Result<ibra::char::leakage::StatePower, String>> {
    let fixture = bench.fixture();
    let mut readings = Vec::new();
    for (place, reference, tolerance) in attempts(bench.conditions.vdd) {
        let reading = run_state(session, &fixture, &bench.kit, &bench.conditions, state, reference, tolerance).unwrap_or_else(|error| Err(format!("{error:#}")));
        println!("  {} state {state}, node 0 at {place}, {tolerance}: {reading:?}", fixture.cell);
        let balanced = reading.is_ok();
        readings.push(reading);
        if balanced {
            break;
        }
    }
    readings
}
