// check leakage against hand-run values and planted faults

use ibra::check::leakage::check_library;
use ibra::kit::Kit;
use std::path::{Path, PathBuf};

fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ibra-check-leakage-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/check").join(name)
}

#[test]
fn hand_run_states_agree() {
    let kit = Kit::named("asap7").unwrap();
    let work = scratch("hand");
    let cells = check_library(&kit, &case("leakage_hand.lib"), "TT", None, &work).unwrap();

    // the check's own readings against the hand-run values, within 1%
    let hand = [
        ("INVx1_ASAP7_75t_R", "A=0", 35.4),
        ("INVx1_ASAP7_75t_R", "A=1", 38.9),
        ("AOI211xp5_ASAP7_75t_R", "A1=0 A2=0 B=0 C=0", 62.3),
        ("AOI211xp5_ASAP7_75t_R", "A1=1 A2=0 B=0 C=0", 71.7),
        ("AOI211xp5_ASAP7_75t_R", "A1=1 A2=1 B=0 C=0", 77.9),
        ("AOI211xp5_ASAP7_75t_R", "A1=1 A2=1 B=0 C=1", 16.4),
        ("AOI211xp5_ASAP7_75t_R", "A1=1 A2=1 B=1 C=1", 11.0),
    ];
    for (cell, state, picowatts) in hand {
        let result = cells.iter().find(|result| result.cell == cell).unwrap();
        let (_, own) = result.readings.iter().find(|(name, _)| name == state).unwrap_or_else(|| panic!("{cell} has no reading of {state}"));
        println!("{cell} {state}: {:.2} pW, by hand {picowatts} pW", own * 1e12);
        assert!((own * 1e12 - picowatts).abs() <= 0.01 * picowatts, "{cell} {state}");
    }
    for result in &cells {
        assert!(result.differences.is_empty(), "{}: {:?}", result.cell, result.differences);
    }

    // On the kit's own cards at reltol 1e-6 and abstol 1 pA ngspice -b falls back to gmin stepping for
    // AOI211xp5_R at A1=0 A2=1 B=0 C=0, where the leakage cards converge. Run beside a state that
    // converges, the failure must land on its own state only.
    let folder = work.join("AOI211xp5_ASAP7_75t_R");
    let cards = folder.join("leakage_cards.pm").canonicalize().unwrap();
    let models = kit.corner("TT", "R").unwrap().models;
    let bench = std::fs::read_to_string(folder.join("s2p0r1.sp")).unwrap();
    assert!(bench.contains(&format!(".include {}\n", cards.display())), "{bench}");
    std::fs::write(folder.join("s2p0r1.sp"), bench.replace(&format!(".include {}\n", cards.display()), &format!(".include {}\n", models.display()))).unwrap();
    let states = ["s0p0r1".to_string(), "s2p0r1".to_string()];
    let steps: std::collections::BTreeMap<String, String> = states.iter().map(|state| (state.clone(), format!("source {state}.sp\nop\necho state {state}\nprint v(y)\ndestroy all\nremcirc"))).collect();
    let printed = ibra::check::leakage::run_states(&folder, "attribution", "AOI211xp5_R attribution", &states, &steps).unwrap();
    println!("attribution: {printed:?}");
    assert!(printed["s0p0r1"].as_ref().is_ok_and(|values| values.contains_key("v(y)")), "{:?}", printed["s0p0r1"]);
    assert!(printed["s2p0r1"].as_ref().is_err_and(|reason| reason.contains("gmin stepping")), "{:?}", printed["s2p0r1"]);
    std::fs::remove_dir_all(&work).unwrap();
}

#[test]
fn a_when_that_lost_a_side_input_fails() {
    // the when of 1100 (77.9 pW) without A2 also admits 1000 (71.7 pW), 8.7% away
    let kit = Kit::named("asap7").unwrap();
    let work = scratch("lost");
    let text = std::fs::read_to_string(case("leakage_hand.lib")).unwrap().replace("when : \"(A1 * A2 * !B * !C)\";", "when : \"(A1 * !B * !C)\";");
    let library = work.join("lost.lib");
    std::fs::write(&library, text).unwrap();
    let cells = check_library(&kit, &library, "TT", None, &work).unwrap();
    let aoi = cells.iter().find(|result| result.cell == "AOI211xp5_ASAP7_75t_R").unwrap();
    println!("{:?}", aoi.differences);
    assert_eq!(aoi.differences.len(), 1);
    assert!(aoi.differences[0].contains("when \"(A1 * !B * !C)\" states 77.900 pW, but A1=1 A2=0 B=0 C=0 reads"), "{}", aoi.differences[0]);
    std::fs::remove_dir_all(&work).unwrap();
}

#[test]
fn a_deck_ngspice_cannot_read_fails() {
    let work = scratch("garbled");
    for (name, text) in [
        ("missing", "* a bench that is not there\n.control\nsource nosuch.sp\nop\nprint vvdd#branch\n.endc\n.end\n"),
        ("garbled", "* a garbled bench\nvvdd vdd 0 0.7\nr1 vdd\n.control\nop\nprint vvdd#branch\n.endc\n.end\n"),
    ] {
        let error = ibra::check::leakage::run_ngspice(&work, name, text).unwrap_err();
        println!("{name}: {error:#}");
    }

    // a cell whose device names a model the kit does not list fails before ngspice runs
    let kit = Kit::named("asap7").unwrap();
    let netlist = work.join("INVx1_ASAP7_75t_R.sp");
    std::fs::write(&netlist, ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\nMN Y A VSS VSS nmos_rvt L=2e-08 nfin=3\nMP Y A VDD VDD pmos_nokit L=2e-08 nfin=3\n.ends\n").unwrap();
    let library = work.join("inv.lib");
    let text = std::fs::read_to_string(case("leakage_hand.lib")).unwrap();
    let inverter_only = format!("{}}}\n", &text[..text.find("  cell (AOI211xp5_ASAP7_75t_R)").unwrap()]);
    std::fs::write(&library, inverter_only).unwrap();
    let error = check_library(&kit, &library, "TT", Some(&netlist), &work).unwrap_err();
    println!("nokit model: {error:#}");

    // a netlist that can't be read, or that defines none of the cells, fails instead of falling back
    let error = check_library(&kit, &library, "TT", Some(&work.join("absent.sp")), &work).unwrap_err();
    println!("absent netlist: {error:#}");
    assert!(format!("{error:#}").contains("absent.sp"));
    let error = check_library(&kit, &library, "TT", Some(&work.join("missing.sp")), &work).unwrap_err();
    println!("netlist of no cell: {error:#}");
    assert!(format!("{error:#}").contains("defines none of the cells"));

    // a library at another corner's supply fails, because the check runs the corner's models
    let other = work.join("other.lib");
    std::fs::write(&other, std::fs::read_to_string(&library).unwrap().replace("nom_voltage : 0.7;", "nom_voltage : 0.63;")).unwrap();
    let error = check_library(&kit, &other, "TT", None, &work).unwrap_err();
    println!("other supply: {error:#}");
    assert!(format!("{error:#}").contains("corner TT"));
    std::fs::remove_dir_all(&work).unwrap();
}
