// Leakage of the wide cells on the leakage cards

mod common;

use common::{on_kit_cards, tables};
use ibra::char::leakage::{attempts, leakage_cards, measure_state, read_state, run_state, terminal_currents, Tolerance, KCL_LIMIT};
use ibra::kit::Kit;
use ibra::sim::session::Session;
use ibra::switch::Polarity;

/// The states of the R cells at TT that balanced at no placing and no rung on the kit's cards.
const WIDE: [(&str, &str); 8] = [
    ("BUFx12f_ASAP7_75t_R", "0"),
    ("BUFx12f_ASAP7_75t_R", "1"),
    ("BUFx16f_ASAP7_75t_R", "1"),
    ("BUFx24_ASAP7_75t_R", "0"),
    ("BUFx24_ASAP7_75t_R", "1"),
    ("NAND3x2_ASAP7_75t_R", "011"),
    ("NAND4xp75_ASAP7_75t_R", "0100"),
    ("NOR3x2_ASAP7_75t_R", "100"),
];

#[test]
fn wide_states_balance_at_every_placing_on_the_leakage_cards() {
    let mut session = Session::start(&Kit::named("asap7").unwrap()).unwrap();
    for (cell, levels) in WIDE {
        let bench = common::bench(cell, "TT");
        let fixture = bench.fixture();
        let vdd = bench.conditions.vdd;
        let vector = common::vector(levels);
        let first = attempts(vdd)[0].2;

        // The kit's cards leave a net off balance at every placing at reltol 1e-6. At reltol 1e-9,
        // vntol 1 pV and abstol 0.01 pA they balance BUFx16f_R at A=1 with node 0 at VDD (x1.n_4_1 at
        // -0.78 pA) and none of the others. Some of the others fall back to gmin stepping for
        // seconds, so one state stands for all.
        if (cell, levels) == ("BUFx16f_ASAP7_75t_R", "1") {
            let fine = Tolerance { relative: 1e-6, voltage: 1e-6, current: 1e-14 };
            for (place, reference) in [("VSS", 0.0), ("VDD", vdd), ("mid-supply", 0.5 * vdd)] {
                let reading = read_state(&mut session, &fixture, &bench.kit, &bench.conditions, vector, &on_kit_cards(&bench, vector, reference, fine)).unwrap();
                println!("  {cell} {levels} on the kit's cards, node 0 at {place}: {reading:?}");
                assert!(reading.is_err(), "{cell} {levels} balanced on the kit's cards with node 0 at {place}");
            }
        }

        // the leakage cards balance at every placing and read one power
        let mut powers = Vec::new();
        for (place, reference) in [("VSS", 0.0), ("VDD", vdd), ("mid-supply", 0.5 * vdd)] {
            let reading = run_state(&mut session, &fixture, &bench.kit, &bench.conditions, vector, reference, first).unwrap();
            let state = reading.unwrap_or_else(|reason| panic!("{cell} {levels}, node 0 at {place}: {reason}"));
            println!("{cell} {levels}, node 0 at {place}: {:.4} pW, worst net {} at {:.4} pA", state.power * 1e12, state.net, state.residual * 1e12);
            assert!(state.residual.abs() <= 0.02 * KCL_LIMIT, "{cell} {levels}: {state:?}");
            powers.push(state.power);
        }
        assert!(powers.iter().all(|power| (power / powers[0] - 1.0).abs() < 1e-6), "{cell} {levels}: {powers:?}");
        let kept = measure_state(&mut session, &fixture, &bench.kit, &bench.conditions, vector).unwrap();
        assert_eq!(kept.power, powers[0], "the first attempt is kept");
    }
}

#[test]
fn one_device_reads_the_same_on_the_kit_and_leakage_cards() {
    let kit = Kit::named("asap7").unwrap();
    let currents = kit.device_currents().unwrap().to_vec();
    let models = kit.corner("TT", "R").unwrap().models;
    let folder = std::env::temp_dir().join(format!("ibra-leakage-cards-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", kit.osdi().unwrap().display())).unwrap();
    let cards = folder.join("leakage_cards.pm");
    std::fs::write(&cards, leakage_cards(&std::fs::read_to_string(&models).unwrap(), &kit.osdi_kinds).unwrap()).unwrap();

    // run one nmos_lvt, drain high and then source high, on each set of cards
    let template = std::fs::read_to_string("tests/cases/device_currents/nmos_lvt.sp").unwrap();
    let mut runs = Vec::new();
    for (name, path) in [("kit", &models), ("leakage", &cards)] {
        let output = common::batch(&folder, &format!("{name}.sp"), &template.replace("{{models}}", &path.display().to_string()));
        let found = tables(&output);
        assert_eq!(found.len(), 2, "{name}: two operating points:\n{output}");
        runs.push(found);
    }

    // compare the terminals of both cards, and each with its source
    for (index, (drain, source)) in [(0.7, 0.0), (0.0, 0.7)].into_iter().enumerate() {
        let mut into = Vec::new();
        for (name, run) in ["kit", "leakage"].iter().zip(&runs) {
            let table = &run[index];
            let values: Vec<f64> = currents.iter().map(|current| table[&format!("@nm1[{}]", current.value)]).collect();
            let terminals = terminal_currents(&currents, &values, Polarity::N, drain, source).unwrap();
            let worst = ["d", "g", "s", "b"].iter().zip(terminals).map(|(terminal, current)| (current + table[&format!("v{terminal}#branch")]).abs()).fold(0.0, f64::max);
            println!("  {name} cards, d at {drain} V: terminals {:?} pA, worst {:.5} pA from its source", terminals.map(|current| current * 1e12), worst * 1e12);
            if *name == "leakage" {
                assert!(worst < 0.001e-12, "leakage cards: a terminal is {:.5} pA from its source", worst * 1e12);
            } else {
                assert!(worst > 0.05e-12, "kit cards: the sources were expected to carry the series resistors' round-off");
            }
            into.push(terminals);
        }
        for (kit_card, leakage_card) in into[0].iter().zip(&into[1]) {
            assert!((kit_card - leakage_card).abs() < 0.001e-12, "d at {drain} V: {:?} against {:?}", into[0], into[1]);
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
}
