// Switch-level model

/// Channel type of a transistor, from its model's kind in the kit file.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, serde::Serialize)]
pub enum Polarity {
    N,
    P,
}

/// Logic level of a net: driven low, driven high, driven both ways (a fight) or not driven.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, serde::Serialize)]
pub enum Level {
    Zero,
    One,
    X,
    Z,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Switch {
    pub name: String,
    pub polarity: Polarity,
    pub gate: usize,
    pub source: usize,
    pub drain: usize,
}

/// The cell as the switch level sees it: parasitic R merged, C dropped, nets by index.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct SwitchCircuit {
    pub cell: String,
    pub nets: Vec<String>,
    pub power: usize,
    pub ground: usize,
    /// Input ports in the order of the `.subckt` line, by net.
    pub inputs: Vec<(String, usize)>,
    /// Output ports in the order of the `.subckt` line, by net.
    pub outputs: Vec<(String, usize)>,
    pub switches: Vec<Switch>,
}
