// The slowest side state of a wide cell, by direct ngspice runs

mod common;

use common::{batch, measured};

/// A1 falls over 25 ps (20 ps from 10% to 90%) into Y loaded with 0.36 fF, at SS, with the other
/// inputs at `side` (B1 B2 B3 C1 C2 C3, A2 and A3 high); returns Y's rising delay and slew. The
/// cell-level nets start Newton from the switch level's levels, because from zero the operating
/// point falls back to gmin stepping.
fn run(folder: &std::path::Path, read: &ibra::discover::Cell, netlist: &str, models: &str, side: [bool; 6]) -> (f64, f64) {
    let level = |high: bool| if high { 0.63 } else { 0.0 };
    let circuit = &read.circuit;
    let input = |name: &str| circuit.inputs.iter().position(|(known, _)| known == name).unwrap();
    let mut vector = 1 << input("A1") | 1 << input("A2") | 1 << input("A3");
    for (name, high) in ["B1", "B2", "B3", "C1", "C2", "C3"].iter().zip(side) {
        vector |= (high as u64) << input(name);
    }
    let levels = ibra::switch::eval::evaluate(circuit, vector).unwrap();
    let seeds = ibra::char::seeds(circuit, &levels, 0.63).unwrap();
    let nodeset: Vec<String> = read
        .flat
        .nets
        .iter()
        .enumerate()
        .filter(|(index, name)| !name.contains('/') && name.as_str() != "0" && !read.flat.port_nets.contains(index))
        .map(|(index, name)| format!("v(x1.{name})={}", seeds[read.merge_map[index]]))
        .collect();
    let names = ["b1", "b2", "b3", "c1", "c2", "c3"];
    let sources: String = names.iter().zip(side).map(|(name, high)| format!("v{name} {name} 0 {}\n", level(high))).collect();
    let deck = format!(
        "* AOI333xp33_R at SS, A1 falling with B1 B2 B3 C1 C2 C3 = {side:?}\n\
         .include {models}\n{netlist}\n\
         .options klu abstol=1e-11\n.temp 100\n.nodeset {}\n\
         vvdd vdd 0 0.63\nva1 a1 0 pwl(0 0.63 10p 0.63 35p 0)\nva2 a2 0 0.63\nva3 a3 0 0.63\n{sources}\
         x1 0 vdd c3 c2 c1 b1 b2 b3 a3 a2 a1 y AOI333xp33_ASAP7_75t_R\ncl y 0 0.36f\n\
         .tran 0.05p 400p 0 0.1p\n\
         .meas tran d trig v(a1) val=0.315 fall=1 targ v(y) val=0.315 rise=1\n\
         .meas tran s trig v(y) val=0.063 rise=1 targ v(y) val=0.567 rise=1\n.end\n",
        nodeset.join(" ")
    );
    let name = format!("side_{}.sp", side.iter().map(|high| if *high { '1' } else { '0' }).collect::<String>());
    let output = batch(folder, &name, &deck);
    (measured(&output, "d"), measured(&output, "s"))
}

/// signoff took B1 !B2 B3 C1 C2 !C3 as the slowest side state of AOI333xp33_R's default A1 to Y
/// rising arc at SS, 20 ps and 0.36 fF (36.76 ps in sweep part 8), and failed the table's
/// 39.37 ps. The table holds B1 B2 !B3 C1 C2 !C3, which these runs show to be slower.
#[test]
fn the_table_holds_a_slower_side_state_than_signoff_took() {
    let kit = ibra::kit::Kit::named("asap7").unwrap();
    let cell = "AOI333xp33_ASAP7_75t_R";
    let read = ibra::discover::read(&kit, cell, None).unwrap();
    let netlist = ibra::spice::flatten::write_for_ngspice(&read.netlist, cell).unwrap();
    let models = kit.corner("SS", "R").unwrap().models.display().to_string();
    let folder = std::env::temp_dir().join(format!("ibra-slowest-{}", std::process::id()));
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", kit.osdi().unwrap().display())).unwrap();

    let taken = run(&folder, &read, &netlist, &models, [true, false, true, true, true, false]);
    let held = run(&folder, &read, &netlist, &models, [true, true, false, true, true, false]);
    println!("signoff's state: {:.2} ps delay, {:.2} ps slew", taken.0 * 1e12, taken.1 * 1e12);
    println!("the table's state: {:.2} ps delay, {:.2} ps slew", held.0 * 1e12, held.1 * 1e12);

    // the table's 39.37 ps and 57.44 ps are the slower state's, within 0.5%
    assert!((held.0 * 1e12 / 39.37 - 1.0).abs() < 0.005, "delay {:.2} ps", held.0 * 1e12);
    assert!((held.1 * 1e12 / 57.44 - 1.0).abs() < 0.005, "slew {:.2} ps", held.1 * 1e12);
    assert!(held.0 > 1.05 * taken.0, "B2 on and B3 off is more than 5% slower than the other way round");
    std::fs::remove_dir_all(&folder).ok();
}
