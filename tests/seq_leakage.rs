// Leakage of stored states

use ibra::char::leakage::{attempts, fixture_cards, run_stored};
use ibra::char::{Conditions, Fixture};
use ibra::kit::Kit;
use ibra::seq::confirm::stored_seeds;
use ibra::switch::eval::Evaluator;
use ibra::switch::Level;

struct Setup {
    kit: Kit,
    read: ibra::discover::Cell,
    conditions: Conditions,
    models: std::path::PathBuf,
}

fn setup(cell: &str) -> Setup {
    let kit = Kit::named("asap7").unwrap();
    let read = ibra::discover::read(&kit, cell, None).unwrap();
    let corner = kit.corner("TT", &read.target.flavour).unwrap();
    let shipped = ibra::liberty::header::read_shipped(&corner.liberty).unwrap();
    let conditions = Conditions::from_header(&shipped.header).unwrap();
    Setup { kit, read, conditions, models: corner.models }
}

/// Every settled state of the cell: its vector and the level of every net.
fn stored_states(read: &ibra::discover::Cell) -> Vec<(u64, Vec<Level>)> {
    let evaluator = Evaluator::new(&read.circuit).unwrap();
    let mut states = Vec::new();
    for vector in 0..1u64 << read.circuit.inputs.len() {
        for levels in evaluator.stable_levels(vector).unwrap() {
            states.push((vector, levels));
        }
    }
    states
}

fn label(read: &ibra::discover::Cell, storage: &[usize], levels: &[Level]) -> String {
    storage.iter().map(|net| format!("{}={}", read.circuit.nets[*net], levels[*net].symbol())).collect::<Vec<_>>().join(" ")
}

/// Finding 18 of the review's second round: every state must converge on its first attempt, node
/// 0 at VSS and the finest tolerance, with no fallback, and hold its stored value. One test holds
/// every run, because a process starts one libngspice session.
#[test]
fn every_stored_state_of_dffhqnx1_converges_in_its_own_state() {
    let setup = setup("DFFHQNx1_ASAP7_75t_R");
    let fixture = Fixture::new(&setup.read, "tt", setup.models.clone()).unwrap();
    let cards = fixture_cards(&fixture, &setup.kit).unwrap();
    let storage = ibra::seq::machine::storage_nets(&setup.read.circuit).unwrap();
    let (_, reference, tolerance) = attempts(setup.conditions.vdd)[0];
    let mut session = ibra::sim::session::Session::start(&setup.kit).unwrap();
    let states = stored_states(&setup.read);
    assert_eq!(states.len(), 8, "two stored values under each of four vectors");

    let mut at_zero = Vec::new();
    for (vector, levels) in &states {
        let seeds = stored_seeds(levels, setup.conditions.vdd);
        let expected: Vec<(usize, bool)> = storage.iter().map(|net| (*net, levels[*net] == Level::One)).collect();
        let name = label(&setup.read, &storage, levels);
        let reading = run_stored(&mut session, &fixture, &cards, &setup.kit, &setup.conditions, *vector, &seeds, &name, &expected, reference, tolerance)
            .unwrap()
            .unwrap_or_else(|reason| panic!("{} {name}: no reading on the first attempt: {reason}", fixture.vector_name(*vector)));
        println!("  {} {name}: {:.2} pW, worst net {:.3} pA", fixture.vector_name(*vector), reading.power * 1e12, reading.residual * 1e12);
        if *vector == 0 {
            at_zero.push(reading.power);
        }
    }

    // the two states at CLK=0 D=0 are told apart
    assert_eq!(at_zero.len(), 2);
    let spread = (at_zero[0] - at_zero[1]).abs() / at_zero[0].max(at_zero[1]);
    println!("  CLK=0 D=0: {:.2} and {:.2} pW, {:.1}% apart", at_zero[0] * 1e12, at_zero[1] * 1e12, 100.0 * spread);
    assert!(spread > 0.03, "the two stored values at CLK=0 D=0 give the same leakage");

    // seed each state at CLK=0 D=0 with the other one's levels: it settles there and fails
    let states: Vec<(u64, Vec<Level>)> = states.into_iter().filter(|(vector, _)| *vector == 0).collect();
    for (own, other) in [(0, 1), (1, 0)] {
        let levels = &states[own].1;
        let seeds = stored_seeds(&states[other].1, setup.conditions.vdd);
        let expected: Vec<(usize, bool)> = storage.iter().map(|net| (*net, levels[*net] == Level::One)).collect();
        let name = label(&setup.read, &storage, levels);
        let error = run_stored(&mut session, &fixture, &cards, &setup.kit, &setup.conditions, 0, &seeds, &name, &expected, reference, tolerance).unwrap_err().to_string();
        println!("  {error}");
        assert!(error.contains(&format!("leakage state {name} at CLK=0,D=0 settled elsewhere")), "{error}");
    }
}
