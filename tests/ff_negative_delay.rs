// Negative FF delay against ngspice -b

mod common;

use ibra::char::nldm::{run_point, FIRST_WINDOW, LEAD};
use ibra::liberty::TimingSense;
use ibra::sim::session::Session;
use std::path::Path;
use std::time::Instant;

const CELL: &str = "NAND2xp5_ASAP7_75t_SL";
const DECK: &str = "tests/cases/ff_negative_delay/nand2_sl_a_fall.sp";
const TOLERANCE: f64 = 0.2e-12;

/// Fills every `{{name}}` of the case deck; a missing or leftover placeholder fails.
fn fill(template: &str, values: &[(&str, String)]) -> String {
    let mut text = template.to_string();
    for (name, value) in values {
        let key = format!("{{{{{name}}}}}");
        assert!(text.contains(&key), "{DECK} has no {key}");
        text = text.replace(&key, value);
    }
    assert!(!text.contains("{{"), "{DECK} has a placeholder the test does not fill:\n{text}");
    text
}

#[test]
fn nand2_sl_a_fall_is_negative_in_ibra_and_ngspice() {
    let started = Instant::now();
    let bench = common::bench(CELL, "FF");
    let conditions = &bench.conditions;

    // require the FF header, never a TT one
    println!("header {} V, {} C, models {}", conditions.vdd, conditions.temperature, bench.corner.models.display());
    assert!((conditions.vdd - 0.77).abs() < 1e-9, "nom_voltage is {} V, not the FF corner's 0.77 V", conditions.vdd);
    assert!(conditions.temperature.abs() < 1e-9, "nom_temperature is {} C, not the FF corner's 0 C", conditions.temperature);
    assert!(bench.corner.models.ends_with("7nm_FF.pm"), "models {} are not the FF ones", bench.corner.models.display());

    // take the slowest slew and the lightest load of the cell's grid
    let grid = bench.shipped.cell(CELL).expect("NAND2xp5_SL grid in the shipped FF Liberty");
    let slew = grid.index_1.last().expect("slew index") * conditions.time_unit;
    let load = grid.index_2.first().expect("load index") * conditions.capacitance_unit;
    let ramp = conditions.ramp(slew);
    println!("slew {:.1} ps (ramp {:.1} ps), load {:.2} fF", slew * 1e12, ramp * 1e12, load * 1e15);

    // pick A to Y at B=1
    let fixture = bench.fixture();
    let arc = bench.arc("A", &[("B", true)]);
    println!("arc {}->{} when {:?}, {:?}", arc.input, arc.output, arc.side, arc.sense);
    assert_eq!(arc.output, "Y");
    assert_eq!(arc.sense, TimingSense::NegativeUnate, "A rising must pull Y down");
    assert_eq!(fixture.outputs, ["Y"], "the deck loads Y alone");

    // measure the point through libngspice
    let mut session = Session::start(&bench.kit).unwrap();
    session.load(&fixture.transient_deck(conditions, fixture.start_vector(&arc)).unwrap()).unwrap();
    let point = run_point(&mut session, &fixture, conditions, &arc, slew, load, FIRST_WINDOW)
        .unwrap()
        .unwrap_or_else(|reason| panic!("ibra could not measure the point: {reason}"));
    session.unload().unwrap();
    let ibra = point.input_rise.delay;
    let ibra_input = point.input_rise.output_time - ibra;
    println!("ibra: delay {:.3} ps, transition {:.3} ps, A at 50% {:.3} ps", ibra * 1e12, point.input_rise.transition * 1e12, ibra_input * 1e12);

    // check the deck's port order against the flattened subcircuit
    let header = fixture
        .netlist
        .lines()
        .find(|line| line.to_lowercase().starts_with(&format!(".subckt {} ", CELL.to_lowercase())))
        .expect("the fixture's netlist defines the cell");
    let ports: Vec<&str> = header.split_whitespace().skip(2).collect();
    assert_eq!(ports, ["VSS", "VDD", "A", "B", "Y"], "the deck's x1 line assumes this port order");

    // fill the deck for the same point
    let thresholds = &conditions.thresholds;
    let template = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(DECK)).expect("case deck");
    assert!(template.starts_with('*'), "{DECK} must open with a title line");
    let deck = fill(
        &template,
        &[
            ("models", bench.corner.models.display().to_string()),
            ("netlist", fixture.netlist.clone()),
            ("temperature", conditions.temperature.to_string()),
            ("vdd", conditions.vdd.to_string()),
            ("lead", format!("{LEAD:e}")),
            ("ramp", format!("{ramp:e}")),
            ("load", format!("{load:e}")),
            ("stop", format!("{:e}", LEAD + ramp + point.window)),
            ("input_level", (thresholds.input_rise * conditions.vdd).to_string()),
            ("output_level", (thresholds.output_fall * conditions.vdd).to_string()),
        ],
    );

    // run it in ngspice -b
    let folder = std::env::temp_dir().join(format!("ibra-ff-negative-delay-{}", std::process::id()));
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\nset ngbehavior=hs\n", bench.kit.osdi().unwrap().display())).unwrap();
    println!("running ngspice -b in {}", folder.display());
    let log = common::batch(&folder, "nand2_sl_a_fall.sp", &deck);
    let direct = common::measured(&log, "delay_a_y");
    let direct_input = common::measured(&log, "input_mid");
    println!("ngspice -b: delay {:.3} ps, A at 50% {:.3} ps", direct * 1e12, direct_input * 1e12);

    // compare
    let gap = ibra - direct;
    println!("gap {:+.3} ps, allowed {:.1} ps", gap * 1e12, TOLERANCE * 1e12);
    assert!((ibra_input - direct_input).abs() < 0.01e-12, "A crosses 50% at {:.3} ps in ibra and {:.3} ps in the deck", ibra_input * 1e12, direct_input * 1e12);
    assert!(ibra < 0.0, "ibra's delay {:.3} ps is not negative", ibra * 1e12);
    assert!(direct < 0.0, "ngspice's delay {:.3} ps is not negative", direct * 1e12);
    assert!(gap.abs() <= TOLERANCE, "ibra {:.3} ps and ngspice -b {:.3} ps differ by {:.3} ps", ibra * 1e12, direct * 1e12, gap * 1e12);
    std::fs::remove_dir_all(&folder).ok();
    println!("done in {:.1} s", started.elapsed().as_secs_f64());
}
