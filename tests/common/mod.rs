// Shared test set-up

#![allow(dead_code)]

use ibra::char::{Conditions, Fixture};
use ibra::discover::{discover, Discovery};
use ibra::kit::{CornerTarget, Kit};
use ibra::liberty::header::{read_shipped, ShippedLibrary};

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

/// Input vector from a string of levels in the order of the cell's sorted inputs (`1100` is A1=1 A2=1 B=0 C=0).
pub fn vector(levels: &str) -> u64 {
    levels.chars().enumerate().fold(0, |vector, (k, level)| vector | ((level == '1') as u64) << k)
}
