// Liberty views of a characterised cell

pub mod compare;
pub mod header;
pub mod merge;
pub mod sequential;
pub mod syntax;
pub mod write;

use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl TimingSense {
    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }
}

/// Liberty `timing_type` of a delay arc.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum TimingType {
    Combinational,
    RisingEdge,
    FallingEdge,
}

impl TimingType {
    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
            TimingType::FallingEdge => "falling_edge",
        }
    }
}

/// A two-dimensional NLDM table: `values[i][j]` at input slew `index_1[i]` and load `index_2[j]`,
/// in the library's time and capacitance units.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Timing {
    pub related_pin: String,
    pub sense: TimingSense,
    pub timing_type: TimingType,
    /// Liberty `when` of a conditional arc; `None` for the default arc.
    pub when: Option<String>,
    pub cell_rise: Table,
    pub rise_transition: Table,
    pub cell_fall: Table,
    pub fall_transition: Table,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// The clock of a sequential cell.
    pub clock: bool,
}

impl InputPin {
    pub fn capacitance(&self) -> f64 {
        0.5 * (self.rise_capacitance + self.fall_capacitance)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct OutputPin {
    pub name: String,
    /// Liberty function string (`(!A1 * !B * !C) + (!A2 * !B * !C)`, or `1` for a tie cell).
    pub function: String,
    /// Largest load of the grid; `None` for a constant output, which has no grid.
    pub max_capacitance: Option<f64>,
    pub timing: Vec<Timing>,
}

/// Leakage of one input state, in the library's leakage power unit, related to VDD.
/// A cell with no inputs has one state and an empty `when`, which is written without one.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct LeakageState {
    pub when: String,
    pub value: f64,
}

/// Everything the writer needs for one cell. Every number comes from this project's ngspice runs.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub leakage: Vec<LeakageState>,
    /// The `ff` or `latch` group of a sequential cell, as Liberty text at the cell's indent.
    pub storage: Option<String>,
}

impl CellModel {
    /// Mean leakage over the input states, or `None` for a cell with no state measured.
    pub fn cell_leakage_power(&self) -> Option<f64> {
        if self.leakage.is_empty() {
            return None;
        }
        Some(self.leakage.iter().map(|state| state.value).sum::<f64>() / self.leakage.len() as f64)
    }
}
