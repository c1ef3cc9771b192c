// Leakage at the slow and fast corners

mod common;

use ibra::char::leakage::{measure_state, KCL_LIMIT};
use ibra::sim::session::Session;
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

const CELL: &str = "AOI211xp5_ASAP7_75t_R";

/// The cell from the kit netlist as one flat subcircuit, with the nets that resistors join merged,
/// capacitors dropped and each transistor written with the letter N and without `W=`. Returns the
/// text and the cell's ports.
fn merged_subckt(netlist: &Path, cell: &str) -> (String, Vec<String>) {
    let text = std::fs::read_to_string(netlist).expect("kit netlist");

    // join continuation lines, drop comments and annotations
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.split('$').next().unwrap_or("").trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) => {
                let last = lines.last_mut().expect("continuation after a card");
                last.push(' ');
                last.push_str(rest.trim());
            }
            None => lines.push(line.to_string()),
        }
    }

    // collect the cell and its parasitic children
    let mut subckts: BTreeMap<String, (Vec<String>, Vec<Vec<String>>)> = BTreeMap::new();
    let mut open: Option<String> = None;
    for line in &lines {
        let words: Vec<String> = line.split_whitespace().map(String::from).collect();
        match words[0].to_lowercase().as_str() {
            ".subckt" => {
                open = Some(words[1].clone());
                subckts.insert(words[1].clone(), (words[2..].to_vec(), Vec::new()));
            }
            ".ends" => open = None,
            _ => {
                if let Some(name) = &open {
                    subckts.get_mut(name).unwrap().1.push(words);
                }
            }
        }
    }
    let (ports, body) = subckts.get(cell).unwrap_or_else(|| panic!("no subcircuit {cell} in {}", netlist.display()));

    // merge the nets joined by resistors, a port naming its group
    let mut parent: BTreeMap<String, String> = BTreeMap::new();
    fn root(parent: &BTreeMap<String, String>, net: &str) -> String {
        let mut node = net.to_string();
        while let Some(next) = parent.get(&node) {
            node = next.clone();
        }
        node
    }
    let mut join = |first: &str, second: &str| {
        let (a, b) = (root(&parent, first), root(&parent, second));
        if a != b {
            assert!(!(ports.contains(&a) && ports.contains(&b)), "ports {a} and {b} are joined by resistors");
            if ports.contains(&b) {
                parent.insert(a, b);
            } else {
                parent.insert(b, a);
            }
        }
    };
    let mut devices = Vec::new();
    for words in body {
        match words[0].chars().next().unwrap().to_ascii_uppercase() {
            'M' => devices.push(words.clone()),
            'R' => join(&words[1], &words[2]),
            'C' => {}
            'X' => {
                let (child_ports, child_body) = &subckts[words.last().unwrap()];
                let nodes = &words[1..words.len() - 1];
                let outer = |node: &str| match child_ports.iter().position(|port| port == node) {
                    Some(k) => nodes[k].clone(),
                    None => format!("{}/{node}", words[0]),
                };
                for child in child_body.iter().filter(|child| child[0].to_ascii_uppercase().starts_with('R')) {
                    join(&outer(&child[1]), &outer(&child[2]));
                }
            }
            _ => panic!("{cell} holds {}, which this bench does not place", words[0]),
        }
    }

    // write the transistors on the merged nets
    let mut inner: BTreeMap<String, String> = BTreeMap::new();
    let mut text = format!(".subckt {cell}_own {}\n", ports.join(" "));
    for words in &devices {
        let mut card = vec![format!("N{}", words[0])];
        for net in &words[1..5] {
            let group = root(&parent, net);
            let count = inner.len();
            card.push(if ports.contains(&group) { group } else { inner.entry(group).or_insert(format!("inner{count}")).clone() });
        }
        card.push(words[5].clone());
        card.extend(words[6..].iter().filter(|param| !param.to_lowercase().starts_with("w=")).cloned());
        text.push_str(&card.join(" "));
        text.push('\n');
    }
    text.push_str(".ends\n");
    (text, ports.clone())
}

/// Leakage power and source imbalance of the cell with every input at 0, from `ngspice -b`.
fn own_leakage(folder: &Path, corner: &str, bench: &common::Bench) -> (f64, f64) {
    let header = &bench.shipped.header;
    let (vdd, temperature) = (header.nom_voltage, header.nom_temperature);
    let (subckt, ports) = merged_subckt(&bench.discovery.target.netlist, CELL);

    // hold the rails and every input
    let mut sources = Vec::new();
    for port in &ports {
        let level = if bench.kit.is_power(port) {
            Some(vdd)
        } else if bench.kit.is_ground(port) || bench.discovery.table.inputs.contains(port) {
            Some(0.0)
        } else {
            None
        };
        if let Some(level) = level {
            sources.push((format!("vsrc_{}", port.to_lowercase()), port.to_lowercase(), level));
        }
    }
    let cards: Vec<String> = sources.iter().map(|(name, node, level)| format!("{name} {node} 0 {level}")).collect();
    let branches: Vec<String> = sources.iter().map(|(name, _, _)| format!("{name}#branch")).collect();
    let nodes: Vec<String> = ports.iter().map(|port| port.to_lowercase()).collect();
    let deck = format!(
        "* {CELL} leakage at {corner}, inputs low\n.include {}\n{subckt}.temp {temperature}\n{}\nx1 {} {CELL}_own\n.control\nop\nprint {}\n.endc\n.end\n",
        bench.corner.models.display(),
        cards.join("\n"),
        nodes.join(" "),
        branches.join(" ")
    );

    // run the operating point
    let name = corner.to_lowercase();
    std::fs::write(folder.join(format!("{name}.sp")), &deck).unwrap();
    let output = Command::new("ngspice").args(["-b", &format!("{name}.sp")]).current_dir(folder).output().expect("ngspice runs");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join(format!("{name}.log")), &log).unwrap();
    assert!(output.status.success(), "ngspice -b {name}.sp: {}\n{log}", output.status);
    assert!(!log.to_lowercase().contains("error"), "ngspice -b {name}.sp reported an error:\n{log}");
    if log.to_lowercase().contains("gmin stepping") {
        println!("  {corner}: the operating point needed gmin stepping");
    }

    // read every branch current
    let mut currents = BTreeMap::new();
    for line in log.lines() {
        if let Some((name, value)) = line.split_once(" = ") {
            if name.trim().ends_with("#branch") {
                currents.insert(name.trim().to_lowercase(), value.trim().parse::<f64>().expect("a current"));
            }
        }
    }
    let mut power = 0.0;
    let mut imbalance = 0.0;
    for ((_, _, level), branch) in sources.iter().zip(&branches) {
        let current = *currents.get(branch).unwrap_or_else(|| panic!("ngspice printed no {branch}:\n{log}"));
        power -= level * current;
        imbalance += current;
    }
    (power, imbalance)
}

#[test]
fn aoi211_inputs_low_match_a_plain_operating_point_at_each_corner() {
    let started = std::time::Instant::now();
    let kit = ibra::kit::Kit::named("asap7").unwrap();
    let mut session = Session::start(&kit).unwrap();
    let folder = std::env::temp_dir().join(format!("ibra-leakage-corners-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", kit.osdi().unwrap().display())).unwrap();

    let mut ibra_power = BTreeMap::new();
    let mut failures = Vec::new();
    for corner in ["TT", "SS", "FF"] {
        let bench = common::bench(CELL, corner);
        let fixture = bench.fixture();
        assert_eq!(fixture.inputs, ["A1", "A2", "B", "C"]);

        // measure through ibra, then through the plain deck
        let state = measure_state(&mut session, &fixture, &bench.kit, &bench.conditions, common::vector("0000")).unwrap();
        let (own, imbalance) = own_leakage(&folder, corner, &bench);
        let difference = (state.power - own) / own;
        println!(
            "{corner} A1A2BC=0000: ibra {:.2} pW (net {} off by {:.3} pA), plain ngspice {:.2} pW (sources off by {:.3} pA), {:+.2}%",
            state.power * 1e12,
            state.net,
            state.residual * 1e12,
            own * 1e12,
            imbalance * 1e12,
            100.0 * difference
        );

        // compare within 1%, the plain deck's sources balanced
        if imbalance.abs() > KCL_LIMIT {
            failures.push(format!("{corner}: plain deck's sources sum to {:.3} pA", imbalance * 1e12));
        }
        if difference.abs() > 0.01 {
            failures.push(format!("{corner}: ibra {:.2} pW against {:.2} pW", state.power * 1e12, own * 1e12));
        }
        ibra_power.insert(corner, state.power);
    }

    // check that the slow, hot corner leaks most
    let (tt, ss, ff) = (ibra_power["TT"], ibra_power["SS"], ibra_power["FF"]);
    println!("A1A2BC=0000: SS {:.2} pW, TT {:.2} pW, FF {:.2} pW", ss * 1e12, tt * 1e12, ff * 1e12);
    if !(ss > tt && ss > ff) {
        failures.push(format!("SS {:.2} pW does not exceed TT {:.2} pW and FF {:.2} pW", ss * 1e12, tt * 1e12, ff * 1e12));
    }

    println!("done in {:.1} s, decks and logs in {}", started.elapsed().as_secs_f64(), folder.display());
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    std::fs::remove_dir_all(&folder).unwrap();
}
