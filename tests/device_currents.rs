// Terminal currents from the device's own values against its sources

mod common;

use common::tables;
use ibra::char::leakage::terminal_currents;
use ibra::kit::{DeviceCurrent, Kit, Terminal};
use ibra::switch::Polarity;
use std::collections::BTreeMap;

const DECK: &str = "tests/cases/device_currents/nmos_lvt.sp";
const TOLERANCE: f64 = 0.2e-12;

/// Largest difference between a terminal's current from the values and from its source, in ampere.
fn worst_difference(currents: &[DeviceCurrent], table: &BTreeMap<String, f64>, drain: f64, source: f64) -> f64 {
    let value = |name: &str| *table.get(name).unwrap_or_else(|| panic!("ngspice printed no {name}"));
    let values: Vec<f64> = currents.iter().map(|current| value(&format!("@nm1[{}]", current.value))).collect();
    let into = terminal_currents(currents, &values, Polarity::N, drain, source).unwrap();
    let mut worst: f64 = 0.0;
    for (terminal, current) in ["d", "g", "s", "b"].iter().zip(into) {
        // a source's branch current flows into its + node, the device's terminal
        let branch = -value(&format!("v{terminal}#branch"));
        println!("    {terminal}: values {:+.4} pA, source {:+.4} pA", current * 1e12, branch * 1e12);
        worst = worst.max((current - branch).abs());
    }
    worst
}

#[test]
fn nmos_terminal_currents_match_their_sources_in_both_orientations() {
    let kit = Kit::named("asap7").unwrap();
    let currents = kit.device_currents().unwrap().to_vec();
    let models = kit.corner("TT", "R").unwrap().models;
    let folder = std::env::temp_dir().join(format!("ibra-device-currents-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", kit.osdi().unwrap().display())).unwrap();

    // run the device with its drain high, then its source high
    let template = std::fs::read_to_string(DECK).unwrap();
    assert!(template.contains("{{models}}"), "{DECK} has no {{{{models}}}}");
    let output = common::batch(&folder, "nmos_lvt.sp", &template.replace("{{models}}", &models.display().to_string()));
    let tables = tables(&output);
    assert_eq!(tables.len(), 2, "two operating points:\n{output}");

    // compare each terminal with its source, and the frame with the reversed values
    for (table, (drain, source), orientation) in [(&tables[0], (0.7, 0.0), "drain high"), (&tables[1], (0.0, 0.7), "source high")] {
        println!("  {orientation}:");
        let worst = worst_difference(&currents, table, drain, source);
        println!("  {orientation}: worst terminal {:.4} pA from its source", worst * 1e12);
        assert!(worst < TOLERANCE, "{orientation}: a terminal is {:.4} pA from its source", worst * 1e12);
    }
    assert!(tables[0]["@nm1[igidl]"] > 10e-12 && tables[1]["@nm1[igisl]"] > 10e-12, "GIDL moves from igidl to igisl");

    // a swapped sign or a double-counted body current misses by far
    let mut swapped = currents.clone();
    let igd = swapped.iter_mut().find(|current| current.value == "igd").unwrap();
    (igd.into, igd.out) = (igd.out, igd.into);
    let mut with_isub = currents.clone();
    with_isub.push(DeviceCurrent { value: "isub".into(), into: Terminal::B, out: Terminal::D });
    println!("  with igd's sign swapped:");
    let worst = worst_difference(&swapped, &tables[0], 0.7, 0.0);
    assert!(worst > 5.0 * TOLERANCE, "igd swapped: {:.4} pA", worst * 1e12);
    println!("  source high, read in the card's frame:");
    let worst = worst_difference(&currents, &tables[1], 0.7, 0.0);
    assert!(worst > 5.0 * TOLERANCE, "frame ignored: {:.4} pA", worst * 1e12);
    println!("  with isub counted as well:");
    let worst = worst_difference(&with_isub, &tables[0], 0.7, 0.0);
    assert!(worst > 5.0 * TOLERANCE, "isub counted: {:.4} pA", worst * 1e12);
    std::fs::remove_dir_all(&folder).unwrap();
}
