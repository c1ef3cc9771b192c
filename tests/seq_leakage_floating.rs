// Leakage of stored states with floating nets

use ibra::char::leakage::{attempts, fixture_cards, read_state, run_stored, seeded_state_deck};
use ibra::char::{Conditions, Fixture};
use ibra::kit::Kit;
use ibra::seq::confirm::stored_seeds;
use ibra::switch::eval::Evaluator;
use ibra::switch::Level;

/// DHLx1_SL at TT: each of its six stored states leaves one net floating. Every state must
/// converge on its first attempt, node 0 at VSS and the finest tolerance, with no fallback, and
/// hold its stored value. At CLK=0 D=0 holding Q at 0, n_10_1 seeded at mid-supply fell back to
/// gmin stepping at every attempt. One test holds every run, because a process starts one
/// libngspice session.
#[test]
fn every_stored_state_of_dhlx1_sl_converges_in_its_own_state() {
    let kit = Kit::named("asap7").unwrap();
    let read = ibra::discover::read(&kit, "DHLx1_ASAP7_75t_SL", None).unwrap();
    let corner = kit.corner("TT", &read.target.flavour).unwrap();
    let shipped = ibra::liberty::header::read_shipped(&corner.liberty).unwrap();
    let conditions = Conditions::from_header(&shipped.header).unwrap();
    let fixture = Fixture::new(&read, "tt", corner.models.clone()).unwrap();
    let cards = fixture_cards(&fixture, &kit).unwrap();
    let storage = ibra::seq::machine::storage_nets(&read.circuit).unwrap();
    let (_, reference, tolerance) = attempts(conditions.vdd)[0];
    let mut session = ibra::sim::session::Session::start(&kit).unwrap();

    // list every stored state
    let evaluator = Evaluator::new(&read.circuit).unwrap();
    let mut states = Vec::new();
    for vector in 0..1u64 << read.circuit.inputs.len() {
        for levels in evaluator.stable_levels(vector).unwrap() {
            states.push((vector, levels));
        }
    }
    assert_eq!(states.len(), 6, "two stored values at CLK=0, one at CLK=1, under each D");
    let label = |levels: &[Level]| storage.iter().map(|net| format!("{}={}", read.circuit.nets[*net], levels[*net].symbol())).collect::<Vec<_>>().join(" ");
    let expect = |levels: &[Level]| storage.iter().map(|net| (*net, levels[*net] == Level::One)).collect::<Vec<(usize, bool)>>();

    // run each state from its own seeds
    for (vector, levels) in &states {
        let floating: Vec<&str> = (0..levels.len()).filter(|net| !levels[*net].is_clean()).map(|net| read.circuit.nets[net].as_str()).collect();
        assert_eq!(floating.len(), 1, "{} {}", fixture.vector_name(*vector), label(levels));
        let seeds = stored_seeds(levels, conditions.vdd);
        let reading = run_stored(&mut session, &fixture, &cards, &kit, &conditions, *vector, &seeds, &label(levels), &expect(levels), reference, tolerance)
            .unwrap()
            .unwrap_or_else(|reason| panic!("{} {}: no reading on the first attempt: {reason}", fixture.vector_name(*vector), label(levels)));
        println!("  {} {} ({} floating): {:.2} pW, worst net {:.3} pA", fixture.vector_name(*vector), label(levels), floating[0], reading.power * 1e12, reading.residual * 1e12);
    }

    // the deck with n_10_1 held at mid-supply still falls back, so the case above covers it
    let at_zero: Vec<&(u64, Vec<Level>)> = states.iter().filter(|(vector, _)| *vector == 0).collect();
    let holding_zero = at_zero.iter().find(|(_, levels)| levels[read.circuit.outputs[0].1] == Level::Zero).unwrap();
    let seeds = stored_seeds(&holding_zero.1, conditions.vdd);
    let deck = seeded_state_deck(&fixture, &cards, &conditions, 0, &seeds, &label(&holding_zero.1), reference, tolerance).unwrap();
    assert!(deck.contains("v(x1.n_10_1)=0.35"), "n_10_1 is not seeded at mid-supply");
    let reason = read_state(&mut session, &fixture, &kit, &conditions, 0, &deck).unwrap().unwrap_err();
    println!("  from mid-supply: {reason}");
    assert!(reason.contains("fell back to gmin stepping"), "{reason}");

    // seed each state at CLK=0 D=0 with the other one's levels: it settles there and fails
    for (own, other) in [(0, 1), (1, 0)] {
        let levels = &at_zero[own].1;
        let seeds = stored_seeds(&at_zero[other].1, conditions.vdd);
        let name = label(levels);
        let error = run_stored(&mut session, &fixture, &cards, &kit, &conditions, 0, &seeds, &name, &expect(levels), reference, tolerance).unwrap_err().to_string();
        println!("  {error}");
        assert!(error.contains(&format!("leakage state {name} at CLK=0,D=0 settled elsewhere")), "{error}");
    }
}
