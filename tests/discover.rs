// Discovered functions against the shipped Liberty

use ibra::discover::discover;
use ibra::expr::{equal_by_truth_table, parse};
use ibra::kit::Kit;
use ibra::liberty::header::read_shipped;
use ibra::switch::function::function_expr;

#[test]
fn slice_functions_equal_the_shipped_ones() {
    let kit = Kit::named("asap7").unwrap();
    let shipped = read_shipped(&kit.corner("TT", "R").unwrap().liberty).unwrap();
    for cell in ["BUFx8_ASAP7_75t_R", "AOI211xp5_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R"] {
        let found = discover(&kit, cell, None).unwrap();
        let kit_cell = shipped.cell(cell).unwrap_or_else(|| panic!("{cell} not shipped"));
        for output in &found.table.outputs {
            let ours = function_expr(&found.table, output).unwrap().unwrap_or_else(|| panic!("{cell}/{output} has X or Z rows"));
            let pin = kit_cell.pins.iter().find(|pin| pin.name == *output).unwrap_or_else(|| panic!("{cell} ships no pin {output}"));
            let theirs = parse(pin.function.as_deref().unwrap_or_else(|| panic!("{cell}/{output} ships no function"))).unwrap();
            println!("{cell}/{output}: ours \"{ours}\", shipped \"{theirs}\"");
            if let Err(vectors) = equal_by_truth_table(&ours, &theirs, &found.table.inputs) {
                panic!("{cell}/{output} differs from the shipped function at vectors {vectors:?}");
            }
        }
    }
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
