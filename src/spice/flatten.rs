// Flattened cell views

/// A transistor of the flattened cell. Nets are indices into `FlatCell::nets`.
#[derive(Debug, Clone, PartialEq)]
pub struct FlatFet {
    /// Hierarchical instance name (`M0` at cell level).
    pub name: String,
    /// Model name as written (`nmos_rvt`).
    pub model: String,
    pub drain: usize,
    pub gate: usize,
    pub source: usize,
    pub bulk: usize,
    /// Instance parameters as written, `W` included.
    pub params: Vec<(String, String)>,
}

/// A two-terminal passive element of the flattened cell.
#[derive(Debug, Clone, PartialEq)]
pub struct FlatPassive {
    pub name: String,
    /// `R` or `C`.
    pub letter: char,
    pub a: usize,
    pub b: usize,
    /// Value in ohm or farad.
    pub value: f64,
}

/// A cell with its `PM_*` children expanded into one level.
/// Net names are folded to lower case; a net inside a child instance is named `instance/net`.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct FlatCell {
    pub name: String,
    /// Ports in the order of the `.subckt` line, as written there.
    pub ports: Vec<String>,
    /// Index of each port's net, in port order.
    pub port_nets: Vec<usize>,
    pub nets: Vec<String>,
    pub fets: Vec<FlatFet>,
    pub passives: Vec<FlatPassive>,
}
