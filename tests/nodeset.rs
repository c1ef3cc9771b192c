// Nodesets of the transient deck

mod common;

use std::collections::BTreeMap;

/// The `.nodeset` entries of a deck, by node name.
fn nodeset(deck: &str) -> BTreeMap<String, f64> {
    let lines: Vec<&str> = deck.lines().filter(|line| line.starts_with(".nodeset")).collect();
    assert_eq!(lines.len(), 1, "one .nodeset line:\n{deck}");
    let mut entries = BTreeMap::new();
    for entry in lines[0].split_whitespace().skip(1) {
        let (node, value) = entry.split_once('=').unwrap_or_else(|| panic!("nodeset entry '{entry}' has no value"));
        let name = node.strip_prefix("v(").and_then(|name| name.strip_suffix(')')).unwrap_or_else(|| panic!("nodeset entry '{entry}' is not v(NODE)"));
        let value: f64 = value.parse().unwrap_or_else(|_| panic!("nodeset entry '{entry}' holds no number"));
        assert!(entries.insert(name.to_string(), value).is_none(), "{name} is seeded twice");
    }
    entries
}

/// Checks that the deck from `vector` seeds every cell-level internal net and every output, and
/// nothing else, and returns the seeds.
fn check_cell(bench: &common::Bench, vector: u64) -> BTreeMap<String, f64> {
    let fixture = bench.fixture();
    let deck = fixture.transient_deck(&bench.conditions, vector).expect("transient deck");
    let seeded = nodeset(&deck);
    println!("  {} from {}: {} nodes seeded", fixture.cell, fixture.vector_name(vector), seeded.len());

    // expect the flat nets that are neither ports nor a child's nor ground, and the outputs
    let flat = &bench.discovery.flat;
    let mut expected: Vec<String> = flat
        .nets
        .iter()
        .enumerate()
        .filter(|(index, name)| !flat.port_nets.contains(index) && !name.contains('/') && name.as_str() != "0")
        .map(|(_, name)| format!("x1.{name}"))
        .collect();
    expected.extend(fixture.outputs.iter().map(|output| output.to_lowercase()));
    expected.sort();
    let names: Vec<String> = seeded.keys().cloned().collect();
    assert_eq!(names, expected);

    // name no child net, no input or rail, and never ground
    assert!(flat.nets.iter().any(|name| name.contains('/')), "the extraction has child nets to leave out");
    for name in &names {
        assert!(!name.contains('/'), "{name} belongs to a parasitic child");
        assert!(name != "0" && name != "x1.0", "ground is seeded");
    }
    for input in &fixture.inputs {
        assert!(!seeded.contains_key(&input.to_lowercase()), "input {input} is seeded, but its source drives it");
    }
    seeded
}

#[test]
fn nodeset_seeds_cell_nets_and_outputs() {
    // start INVx1_R with A low and with A high
    let bench = common::bench("INVx1_ASAP7_75t_R", "TT");
    let vdd = bench.conditions.vdd;
    let seeded = check_cell(&bench, 0);
    assert_eq!(seeded["y"], vdd);
    let seeded = check_cell(&bench, 1);
    assert_eq!(seeded["y"], 0.0);

    // seed the nets between AOI211xp5_R's stacked devices (noxref_7, noxref_9 and noxref_10)
    let bench = common::bench("AOI211xp5_ASAP7_75t_R", "TT");
    for levels in ["0000", "1100", "0011"] {
        let seeded = check_cell(&bench, common::vector(levels));
        for stack in ["x1.noxref_7", "x1.noxref_9", "x1.noxref_10"] {
            assert!(seeded.contains_key(stack), "{stack} is not seeded from {levels}");
        }
    }
}

#[test]
fn nodeset_leaves_out_ground() {
    // tie M0's bulk of INVx1_R to node 0, so that the cell holds a net named 0
    let kit = ibra::kit::Kit::named("asap7").expect("kit file");
    let source = kit.netlist_of("INVx1_ASAP7_75t_R").expect("kit netlist");
    let text = std::fs::read_to_string(&source).expect("kit netlist is read");
    let device = "M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3";
    let start = text.find(".subckt INVx1_ASAP7_75t_R ").expect("INVx1_R in the kit netlist");
    let at = start + text[start..].find(device).expect("M0 of INVx1_R");
    let edited = format!("{}M0 N_M0_d N_M0_g VSS 0 nmos_rvt{}", &text[..at], &text[at + "M0 N_M0_d N_M0_g VSS VSS nmos_rvt".len()..]);
    let folder = std::env::temp_dir().join(format!("ibra-nodeset-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let netlist = folder.join("INVx1_ASAP7_75t_R.sp");
    std::fs::write(&netlist, edited).unwrap();
    println!("INVx1_R with M0's bulk on node 0, in {}", netlist.display());

    let discovery = ibra::discover::discover(&kit, "INVx1_ASAP7_75t_R", Some(&netlist)).expect("discovery of the edited cell");
    assert!(discovery.flat.nets.iter().any(|name| name == "0"), "the edited cell holds node 0: {:?}", discovery.flat.nets);
    let corner = kit.corner("TT", &discovery.target.flavour).expect("corner");
    let shipped = ibra::liberty::header::read_shipped(&corner.liberty).expect("shipped Liberty");
    let conditions = ibra::char::Conditions::from_header(&shipped.header).expect("conditions");
    let bench = common::Bench { kit, discovery, corner, shipped, conditions };
    check_cell(&bench, 0);
    std::fs::remove_dir_all(&folder).unwrap();
}
