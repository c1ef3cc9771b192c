// Shared test set-up

#![allow(dead_code)]

use ibra::char::{Conditions, Fixture};
use ibra::discover::{discover, Discovery};
use ibra::kit::{CornerTarget, Kit};
use ibra::liberty::header::{read_shipped, ShippedLibrary};
use std::collections::BTreeMap;

pub struct Bench {
    pub kit: Kit,
    pub discovery: Discovery,
    pub corner: CornerTarget,
    pub shipped: ShippedLibrary,
    pub conditions: Conditions,
}

/// Discovers a cell and reads its corner's shipped header, as `ibra char` does.
pub fn bench(cell: &str, corner: &str) -> Bench {
    println!("setting up {cell} at {corner}");
    let kit = Kit::named("asap7").expect("kit file");
    let discovery = discover(&kit, cell, None).expect("discovery");
    let corner = kit.corner(corner, &discovery.target.flavour).expect("corner");
    let shipped = read_shipped(&corner.liberty).expect("shipped Liberty");
    let conditions = Conditions::from_header(&shipped.header).expect("conditions");
    Bench { kit, discovery, corner, shipped, conditions }
}

impl Bench {
    pub fn fixture(&self) -> Fixture<'_> {
        Fixture::new(&self.discovery, &self.corner.name, self.corner.models.clone()).expect("fixture")
    }

    /// Slew and load of the cell's shipped grid, in seconds and farads, each taken from the grid
    /// exactly as the sweep takes it; a value that is not on the grid fails.
    pub fn grid_point(&self, cell: &str, slew: f64, load: f64) -> (f64, f64) {
        let grid = self.shipped.cell(cell).expect("the cell's grid in the shipped Liberty");
        let slew = grid.index_1.iter().find(|&&value| value == slew).unwrap_or_else(|| panic!("{cell}: slew {slew} is not on the grid"));
        let load = grid.index_2.iter().find(|&&value| value == load).unwrap_or_else(|| panic!("{cell}: load {load} is not on the grid"));
        (slew * self.conditions.time_unit, load * self.conditions.capacitance_unit)
    }

    /// The conditional arc of `input` whose side vector matches `side` exactly.
    pub fn arc(&self, input: &str, side: &[(&str, bool)]) -> ibra::arcs::Arc {
        self.discovery
            .arcs
            .iter()
            .find(|arc| arc.input == input && side.iter().all(|(name, level)| arc.side.iter().any(|(other, value)| other == name && value == level)))
            .cloned()
            .unwrap_or_else(|| panic!("no arc of {input} with side {side:?}"))
    }
}

/// The leakage deck of one state on the kit's own cards, as the bench ran before the leakage cards.
pub fn on_kit_cards(bench: &Bench, vector: u64, reference: f64, tolerance: ibra::char::leakage::Tolerance) -> String {
    let fixture = bench.fixture();
    let cards = ibra::char::leakage::fixture_cards(&fixture, &bench.kit).unwrap();
    let deck = ibra::char::leakage::state_deck(&fixture, &cards, &bench.conditions, vector, reference, tolerance).unwrap();
    assert!(deck.contains(&cards), "the deck holds the leakage cards");
    deck.replace(&cards, &format!(".include {}\n", fixture.models.display()))
}

/// Input vector from a string of levels in the order of the cell's sorted inputs (`1100` is A1=1 A2=1 B=0 C=0).
pub fn vector(levels: &str) -> u64 {
    levels.chars().enumerate().fold(0, |vector, (k, level)| vector | ((level == '1') as u64) << k)
}

/// Reads `name = value` from ngspice's batch output; a missing or unparsed figure fails the test.
pub fn measured(output: &str, name: &str) -> f64 {
    let line = output
        .lines()
        .find(|line| line.split(|c: char| c.is_whitespace() || c == '=').next() == Some(name) && line.contains('='))
        .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{output}"));
    let value = line.split('=').nth(1).and_then(|value| value.split_whitespace().next()).unwrap_or("");
    value.parse().unwrap_or_else(|_| panic!("{name} is not a number: {}", line.trim()))
}

/// Runs the ibra binary of this build.
pub fn ibra(args: &[&str]) -> std::process::Output {
    println!("running ibra {}", args.join(" "));
    std::process::Command::new(env!("CARGO_BIN_EXE_ibra")).args(args).output().expect("ibra runs")
}

/// Bad input: exit 2 with one line on stderr that names `names`.
pub fn assert_bad_input(output: &std::process::Output, names: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "stderr: {stderr}");
    assert_eq!(stderr.trim().lines().count(), 1, "one line: {stderr}");
    assert!(stderr.contains(names), "'{names}' not named in: {stderr}");
    println!("  exit 2: {}", stderr.trim());
}

/// Runs `deck` as `name` in `ngspice -b` in `folder` and returns its whole output; an exit status
/// other than 0, an error, a failed measure, a gmin fallback or a step too small fails the test.
pub fn batch(folder: &std::path::Path, name: &str, deck: &str) -> String {
    std::fs::write(folder.join(name), deck).unwrap();
    let output = std::process::Command::new("ngspice").args(["-b", name]).current_dir(folder).output().expect("ngspice -b runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice -b {name} exited with {}:\n{text}", output.status);
    for line in text.lines() {
        let lower = line.to_lowercase();
        for word in ["error", "failed", "gmin stepping", "timestep too small"] {
            assert!(!lower.contains(word), "ngspice -b {name} printed '{}'", line.trim());
        }
    }
    text
}

/// Every `name = value` line that ngspice printed for a vector, a new table at each drain source reading.
pub fn tables(output: &str) -> Vec<BTreeMap<String, f64>> {
    let mut tables: Vec<BTreeMap<String, f64>> = Vec::new();
    for line in output.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim().to_lowercase();
        // ngspice's own notes hold spaced words before the sign
        if name.contains(' ') {
            continue;
        }
        let value: f64 = value.trim().parse().unwrap_or_else(|_| panic!("`{}` holds no number", line.trim()));
        if name == "vd#branch" {
            tables.push(BTreeMap::new());
        }
        tables.last_mut().unwrap_or_else(|| panic!("`{}` before the first drain reading", line.trim())).insert(name, value);
    }
    tables
}
