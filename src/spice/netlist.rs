// SPICE netlist types

use std::path::PathBuf;

/// Where a card starts in its file, for error messages.
#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct Location {
    pub file: PathBuf,
    pub line: usize,
    pub column: usize,
}

impl std::fmt::Display for Location {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}:{}:{}", self.file.display(), self.line, self.column)
    }
}

/// One element card. Names and nodes keep the case of the file; compare them with
/// `same_name`, because ngspice folds case (the kit joins `vss` to the port `VSS`).
#[derive(Debug, Clone, PartialEq)]
pub struct Element {
    /// Upper-case element letter: M N X Q R C V I D L E.
    pub letter: char,
    /// Whole instance name as written, letter included (`M0`, `x_PM_INVx1_ASAP7_75t_R%A`).
    pub name: String,
    pub nodes: Vec<String>,
    /// Model name for M, N, D and Q, and for an R, C or L that names one; subcircuit name for X.
    pub reference: Option<String>,
    /// Value tokens for R, C, L, V, I and E, as written (`2.73998`, `0.00336818f`, `dc 0.7`).
    pub value: Vec<String>,
    /// `key=value` parameters in order, keys as written; Calibre `$X=` style annotations are dropped.
    pub params: Vec<(String, String)>,
    pub location: Location,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub params: Vec<(String, String)>,
    pub elements: Vec<Element>,
    pub location: Location,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Model {
    pub name: String,
    /// Model type as written (`nmos`, `bsimcmg_va`, `d`).
    pub kind: String,
    pub params: Vec<(String, String)>,
    pub location: Location,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Netlist {
    pub subckts: Vec<Subckt>,
    pub models: Vec<Model>,
    /// Element cards outside any subcircuit (decks).
    pub top: Vec<Element>,
    /// Other dot cards outside subcircuits, whole and unparsed (`.include`, `.tran`, `.end`).
    pub controls: Vec<(String, Location)>,
}

/// Compares two SPICE names as ngspice does, ignoring case.
pub fn same_name(a: &str, b: &str) -> bool {
    a.eq_ignore_ascii_case(b)
}

impl Netlist {
    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|s| same_name(&s.name, name))
    }

    pub fn model(&self, name: &str) -> Option<&Model> {
        self.models.iter().find(|m| same_name(&m.name, name))
    }
}
