// Discovered functions against the shipped Liberty

use ibra::discover::discover;
use ibra::check::function::compare;
use ibra::kit::Kit;
use ibra::liberty::header::read_shipped;
use ibra::liberty::TimingSense;
use ibra::switch::function::function_expr;

/// A base name, its conditional arcs per output, and its default arcs' senses.
type Expected = (&'static str, &'static [(&'static str, usize)], &'static [&'static str]);

/// Every cell of `cells/ci.txt`.
const EXPECTED: [Expected; 9] = [
    ("AOI211xp5", &[("Y", 8)], &["negative_unate"; 4]),
    ("OAI22xp5", &[("Y", 12)], &["negative_unate"; 4]),
    ("XNOR2xp5", &[("Y", 4)], &["non_unate"; 2]),
    ("MAJx2", &[("Y", 6)], &["positive_unate"; 3]),
    ("FAx1", &[("CON", 6), ("SN", 12)], &["negative_unate", "negative_unate", "negative_unate", "non_unate", "non_unate", "non_unate"]),
    ("BUFx8", &[("Y", 1)], &["positive_unate"]),
    ("TIEHIx1", &[("H", 0)], &[]),
    ("INVx1", &[("Y", 1)], &["negative_unate"]),
    ("NAND2xp5", &[("Y", 2)], &["negative_unate"; 2]),
];

#[test]
fn every_ci_cell_in_every_flavour_matches_the_shipped_function() {
    let kit = Kit::named("asap7").unwrap();
    let list = ibra::kit::read_cell_list(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/cells/ci.txt"))).unwrap();
    let bases: Vec<&str> = EXPECTED.iter().map(|(base, _, _)| *base).collect();
    assert_eq!(list, bases, "cells/ci.txt and this test list the same cells");
    for flavour in ["R", "L", "SL"] {
        let shipped = read_shipped(&kit.corner("TT", flavour).unwrap().liberty).unwrap();
        for (base, arcs_per_output, default_senses) in EXPECTED {
            let cell = kit.full_name(base, flavour).unwrap();
            let found = discover(&kit, &cell, None).unwrap();

            // the function, vector by vector
            let kit_cell = shipped.cell(&cell).unwrap_or_else(|| panic!("{cell} not shipped"));
            let differences = compare(&found.table, kit_cell).unwrap();
            assert!(differences.is_empty(), "{cell}: {differences:?}");

            // arcs per output and default senses
            let outputs: Vec<&str> = arcs_per_output.iter().map(|(output, _)| *output).collect();
            assert_eq!(found.table.outputs, outputs, "{cell}");
            for (output, count) in arcs_per_output {
                assert_eq!(found.arcs.iter().filter(|arc| arc.output == *output).count(), *count, "{cell} arcs of {output}");
            }
            let senses: Vec<&str> = found.defaults.iter().map(|arc| arc.sense.liberty_name()).collect();
            assert_eq!(senses, default_senses, "{cell} default arcs");
            println!("{cell}: function equal, {} arcs, {} non-arcs, defaults {senses:?}", found.arcs.len(), found.non_arcs.len());
        }
    }
}

#[test]
fn xnor2_conditional_arcs_carry_the_sense_of_their_side_state() {
    let kit = Kit::named("asap7").unwrap();
    let found = discover(&kit, "XNOR2xp5_ASAP7_75t_SL", None).unwrap();
    for arc in &found.arcs {
        let other_high = arc.side[0].1;
        let expected = if other_high { TimingSense::PositiveUnate } else { TimingSense::NegativeUnate };
        assert_eq!(arc.sense, expected, "{} with {:?}", arc.input, arc.side);
    }
}

#[test]
fn fax1_arcs_belong_to_each_output() {
    let kit = Kit::named("asap7").unwrap();
    let found = discover(&kit, "FAx1_ASAP7_75t_L", None).unwrap();

    // CON flips only when the other two inputs differ; SN flips on every toggle
    for arc in found.arcs.iter().filter(|arc| arc.output == "CON") {
        assert_ne!(arc.side[0].1, arc.side[1].1, "{arc:?}");
        assert_eq!(arc.sense, TimingSense::NegativeUnate);
    }
    assert_eq!(found.non_arcs.iter().filter(|arc| arc.output == "CON").count(), 6);
    assert!(found.non_arcs.iter().all(|arc| arc.output == "CON"));
}

#[test]
fn tiehi_is_constant_one_with_no_arcs() {
    let kit = Kit::named("asap7").unwrap();
    let found = discover(&kit, "TIEHIx1_ASAP7_75t_R", None).unwrap();
    assert!(found.table.inputs.is_empty());
    assert!(found.arcs.is_empty() && found.defaults.is_empty());
    assert_eq!(function_expr(&found.table, "H").unwrap().unwrap().to_string(), "1");
}

#[test]
fn aoi211_has_eight_conditional_arcs() {
    let kit = Kit::named("asap7").unwrap();
    let found = discover(&kit, "AOI211xp5_ASAP7_75t_R", None).unwrap();
    let count = |input: &str| found.arcs.iter().filter(|arc| arc.input == input).count();
    assert_eq!([count("A1"), count("A2"), count("B"), count("C")], [1, 1, 3, 3]);
    assert!(found.arcs.iter().all(|arc| arc.sense == ibra::liberty::TimingSense::NegativeUnate));
}
