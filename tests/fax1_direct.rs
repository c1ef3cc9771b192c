// FAx1 A to SN against ngspice -b

mod common;

use ibra::arcs::Arc;
use ibra::char::nldm::{measure_toggle_loaded, run_point};
use ibra::char::Conditions;
use ibra::liberty::TimingSense;
use ibra::sim::session::Session;
use std::path::Path;

/// Quiet time before the input's first ramp, as in `char::nldm`.
const LEAD: f64 = 5e-12;
/// Settling time after each ramp, long enough for SN and CON at 46.08 fF (SN takes about 0.93 ns).
const WINDOW: f64 = 2.5e-9;
const TOLERANCE: f64 = 0.02;

/// Delay and transition of the output edge after the input rises and after it falls, in seconds.
#[derive(Debug, Clone, Copy)]
struct Figures {
    rise_delay: f64,
    rise_transition: f64,
    fall_delay: f64,
    fall_transition: f64,
}

/// One transient of the arc, as `run_point` drives it, with its output load and every other output's.
struct Run<'a> {
    conditions: &'a Conditions,
    arc: &'a Arc,
    start_levels: Vec<(String, bool)>,
    outputs: Vec<String>,
    slew: f64,
    load: f64,
    other_load: f64,
}

impl Run<'_> {
    fn ramp(&self) -> f64 {
        self.conditions.ramp(self.slew)
    }

    fn fall_start(&self) -> f64 {
        LEAD + self.ramp() + WINDOW
    }

    /// The fixture's transient deck with loads, stimulus, `.tran` and `.meas` cards of this run.
    fn deck(&self, base: &str) -> String {
        let vdd = self.conditions.vdd;
        let ramp = self.ramp();
        let fall_start = self.fall_start();
        let stop = fall_start + ramp + WINDOW;
        let step = (ramp / 20.0).clamp(0.05e-12, 1e-12);
        let input = self.arc.input.to_lowercase();
        let output = self.arc.output.to_lowercase();

        // rewrite loads, sources and saves
        let mut replaced = 0;
        let mut lines: Vec<String> = Vec::new();
        for line in base.lines() {
            let first = line.split_whitespace().next().unwrap_or("").to_lowercase();
            let card = if let Some(name) = first.strip_prefix("cload_").filter(|name| self.outputs.contains(&name.to_string())) {
                let load = if *name == output { self.load } else { self.other_load };
                Some(format!("cload_{name} {name} 0 {load:e}"))
            } else if let Some((name, level)) = self.start_levels.iter().find(|(name, _)| first == format!("v_{}", name.to_lowercase())) {
                let name = name.to_lowercase();
                if name == input {
                    Some(format!(
                        "v_{name} {name} 0 pwl(0 0 {LEAD:e} 0 {:e} {vdd} {fall_start:e} {vdd} {:e} 0)",
                        LEAD + ramp,
                        fall_start + ramp
                    ))
                } else {
                    let high = if *level { vdd } else { 0.0 };
                    Some(format!("v_{name} {name} 0 pwl(0 {high} 1 {high})"))
                }
            } else if first == ".save" {
                Some(format!(".save v({input}) v({output})"))
            } else {
                None
            };
            match card {
                Some(card) => {
                    replaced += 1;
                    lines.push(card);
                }
                None => lines.push(line.to_string()),
            }
        }
        assert_eq!(replaced, self.outputs.len() + self.start_levels.len() + 1, "the transient deck lacks a load, source or .save card");

        // measure both edges between the header's thresholds
        let thresholds = &self.conditions.thresholds;
        let output_rises_first = self.arc.sense == TimingSense::PositiveUnate;
        let mut cards = vec![format!(".tran {step:e} {stop:e} 0 {step:e}")];
        for (label, input_rising, delay_from) in [("rise", true, 0.0), ("fall", false, fall_start)] {
            let output_rising = input_rising == output_rises_first;
            let input_level = vdd * if input_rising { thresholds.input_rise } else { thresholds.input_fall };
            let output_level = vdd * if output_rising { thresholds.output_rise } else { thresholds.output_fall };
            let (lower, upper) = if output_rising {
                (thresholds.slew_lower_rise, thresholds.slew_upper_rise)
            } else {
                (thresholds.slew_lower_fall, thresholds.slew_upper_fall)
            };
            let (first, second) = if output_rising { (lower * vdd, upper * vdd) } else { (upper * vdd, lower * vdd) };
            let input_edge = if input_rising { "RISE=1" } else { "FALL=1" };
            let output_edge = if output_rising { "RISE=1" } else { "FALL=1" };
            cards.push(format!(
                ".meas tran delay_{label} TRIG v({input}) VAL={input_level} TD={delay_from:e} {input_edge} TARG v({output}) VAL={output_level} TD={delay_from:e} {output_edge}"
            ));
            cards.push(format!(
                ".meas tran transition_{label} TRIG v({output}) VAL={first} TD={delay_from:e} {output_edge} TARG v({output}) VAL={second} TD={delay_from:e} {output_edge}"
            ));
        }

        // place the cards ahead of .end
        let end = lines.iter().rposition(|line| line.trim().eq_ignore_ascii_case(".end")).expect("the transient deck ends with .end");
        lines.splice(end..end, cards);
        lines.join("\n") + "\n"
    }
}

/// Runs one deck in `ngspice -b` and returns its four measurements.
fn simulate(folder: &Path, name: &str, deck: &str) -> Figures {
    let text = common::batch(folder, name, deck);
    Figures {
        rise_delay: common::measured(&text, "delay_rise"),
        rise_transition: common::measured(&text, "transition_rise"),
        fall_delay: common::measured(&text, "delay_fall"),
        fall_transition: common::measured(&text, "transition_fall"),
    }
}

fn show(source: &str, figures: &Figures) {
    println!(
        "  {source:<6} input rise {:8.2} ps / {:8.2} ps, input fall {:8.2} ps / {:8.2} ps",
        figures.rise_delay * 1e12,
        figures.rise_transition * 1e12,
        figures.fall_delay * 1e12,
        figures.fall_transition * 1e12
    );
}

#[test]
fn fax1_sn_matches_ngspice_with_con_loaded() {
    let started = std::time::Instant::now();
    let cell = "FAx1_ASAP7_75t_R";
    let bench = common::bench(cell, "TT");
    let fixture = bench.fixture();
    let conditions = &bench.conditions;
    assert!(fixture.outputs.iter().any(|output| output == "CON"), "{cell} has no output CON");

    // pick A to SN at B=1 CI=0
    // CON switches with SN only when exactly one of B and CI is high. At B=0 CI=0 CON holds at 1 and
    // its load moves SN by under 1%, so that state could not show a missing CON load.
    let arc = bench
        .discovery
        .arcs
        .iter()
        .find(|arc| arc.input == "A" && arc.output == "SN" && arc.side.iter().all(|(name, level)| *level == (name == "B")))
        .cloned()
        .expect("an arc from A to SN at B=1 CI=0");
    println!("arc {}->{} when {:?}, {:?}", arc.input, arc.output, arc.side, arc.sense);

    // take the lightest slew and both load extremes of the cell's grid
    let grid = bench.shipped.cell(cell).expect("FAx1 grid in the shipped Liberty");
    let slew = grid.index_1.first().expect("slew index") * conditions.time_unit;
    let light = grid.index_2.first().expect("load index") * conditions.capacitance_unit;
    let heavy = grid.index_2.last().expect("load index") * conditions.capacitance_unit;
    println!("slew {:.1} ps, load {:.2} fF, window {:.0} ps", slew * 1e12, heavy * 1e15, WINDOW * 1e12);

    // measure the point through libngspice
    let base = fixture.transient_deck(conditions, fixture.start_vector(&arc)).unwrap();
    let mut session = Session::start(&bench.kit).unwrap();
    session.load(&base).unwrap();
    let point = run_point(&mut session, &fixture, conditions, &arc, slew, heavy, WINDOW)
        .unwrap()
        .unwrap_or_else(|reason| panic!("ibra could not measure the point: {reason}"));

    // measure it again with CON light, as the characteriser probes a table against other loads
    let probed = measure_toggle_loaded(&mut session, &fixture, conditions, &[&arc], slew, heavy, light, WINDOW, None).unwrap()[0];
    session.unload().unwrap();
    let figures = |point: &ibra::char::nldm::PointResult| Figures {
        rise_delay: point.input_rise.delay,
        rise_transition: point.input_rise.transition,
        fall_delay: point.input_fall.delay,
        fall_transition: point.input_fall.transition,
    };
    let ibra = figures(&point);
    let ibra_light_con = figures(&probed);

    // check that the stimulus below starts where run_point's does
    let run = Run {
        conditions,
        arc: &arc,
        start_levels: fixture.start_levels(&arc),
        outputs: fixture.outputs.iter().map(|output| output.to_lowercase()).collect(),
        slew,
        load: heavy,
        other_load: heavy,
    };
    let input_time = point.input_rise.output_time - point.input_rise.delay;
    let expected = LEAD + conditions.thresholds.input_rise * run.ramp();
    assert!((input_time - expected).abs() < 0.01e-12, "run_point's input crosses at {input_time:e} s, not {expected:e} s");

    // run the same point, then CON at the lightest load, in ngspice -b
    let folder = std::env::temp_dir().join(format!("ibra-fax1-direct-{}", std::process::id()));
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\nset ngbehavior=hs\n", bench.kit.osdi().unwrap().display())).unwrap();
    println!("running ngspice -b in {}", folder.display());
    let direct = simulate(&folder, "heavy.sp", &run.deck(&base));
    let light_con = simulate(&folder, "light.sp", &Run { other_load: light, ..run }.deck(&base));

    // compare
    println!("delay / transition with SN and CON at {:.2} fF:", heavy * 1e15);
    show("ibra", &ibra);
    show("direct", &direct);
    println!("with CON at {:.2} fF instead:", light * 1e15);
    show("ibra", &ibra_light_con);
    show("direct", &light_con);
    for (ours, reference, loads) in [(&ibra, &direct, "both heavy"), (&ibra_light_con, &light_con, "CON light")] {
        for (name, ours, reference) in [
            ("input rise delay", ours.rise_delay, reference.rise_delay),
            ("input rise transition", ours.rise_transition, reference.rise_transition),
            ("input fall delay", ours.fall_delay, reference.fall_delay),
            ("input fall transition", ours.fall_transition, reference.fall_transition),
        ] {
            let error = (ours - reference) / reference;
            println!("  {loads}, {name}: {:+.3}%", 100.0 * error);
            assert!(error.abs() <= TOLERANCE, "{loads}, {name}: ibra {:.2} ps, ngspice -b {:.2} ps", ours * 1e12, reference * 1e12);
        }
    }

    // require CON's load to slow SN
    for (name, light_delay, heavy_delay) in [("input rise", light_con.rise_delay, direct.rise_delay), ("input fall", light_con.fall_delay, direct.fall_delay)] {
        let shorter = 1.0 - light_delay / heavy_delay;
        println!("  {name}: SN delay {:.2} ps with CON light, {:.2} ps with CON heavy, {:.1}% shorter", light_delay * 1e12, heavy_delay * 1e12, 100.0 * shorter);
        assert!(shorter >= 0.3, "{name}: CON's load barely moves SN's delay, so the deck may not load CON");
    }
    std::fs::remove_dir_all(&folder).ok();
    println!("done in {:.1} s", started.elapsed().as_secs_f64());
}
