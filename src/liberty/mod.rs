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
    /// A combinational arc that moves its output only up (`CombinationalRise`) or only down.
    CombinationalRise,
    CombinationalFall,
    RisingEdge,
    FallingEdge,
    /// An asynchronous pin's arc to an output it moves down (`Clear`) or up (`Preset`).
    Clear,
    Preset,
}

impl TimingType {
    pub fn liberty_name(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::CombinationalRise => "combinational_rise",
            TimingType::CombinationalFall => "combinational_fall",
            TimingType::RisingEdge => "rising_edge",
            TimingType::FallingEdge => "falling_edge",
            TimingType::Clear => "clear",
            TimingType::Preset => "preset",
        }
    }

    /// The output edges that an arc of this type has tables for: (rise, fall).
    pub fn edges(self) -> (bool, bool) {
        match self {
            TimingType::CombinationalRise | TimingType::Preset => (true, false),
            TimingType::CombinationalFall | TimingType::Clear => (false, true),
            TimingType::Combinational | TimingType::RisingEdge | TimingType::FallingEdge => (true, true),
        }
    }
}

/// The delay and transition tables of one output edge of an arc.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct EdgeTables {
    pub delay: Table,
    pub transition: Table,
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
    /// `cell_rise` and `rise_transition`, where the arc moves its output up.
    pub rise: Option<EdgeTables>,
    /// `cell_fall` and `fall_transition`, where the arc moves its output down.
    pub fall: Option<EdgeTables>,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// The clock of a sequential cell.
    pub clock: bool,
    /// The pin's part in a clock gate (`clock_gate_clock_pin` and the like).
    pub clock_gate: Option<ClockGatePin>,
    /// Setup and hold of the pin against its clock, or the clock's own pulse widths.
    pub constraints: Vec<Constraint>,
}

/// `timing_type` of a timing check.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize)]
pub enum ConstraintType {
    SetupRising,
    SetupFalling,
    HoldRising,
    HoldFalling,
    MinPulseWidth,
}

impl ConstraintType {
    pub fn liberty_name(self) -> &'static str {
        match self {
            ConstraintType::SetupRising => "setup_rising",
            ConstraintType::SetupFalling => "setup_falling",
            ConstraintType::HoldRising => "hold_rising",
            ConstraintType::HoldFalling => "hold_falling",
            ConstraintType::MinPulseWidth => "min_pulse_width",
        }
    }
}

/// A timing check of an input against a related pin. Setup and hold tables are indexed by the
/// constrained pin's slew, then the related pin's; a pulse width table by the pin's slew alone,
/// one row with an empty `index_2`.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Constraint {
    pub related_pin: String,
    pub kind: ConstraintType,
    /// `rise_constraint`: the constrained pin rising, or a high pulse.
    pub rise: Option<Table>,
    /// `fall_constraint`: the constrained pin falling, or a low pulse.
    pub fall: Option<Table>,
}

/// An input's part in an integrated clock gate.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
pub enum ClockGatePin {
    Clock,
    Enable,
    Test,
}

impl ClockGatePin {
    pub fn liberty_name(self) -> &'static str {
        match self {
            ClockGatePin::Clock => "clock_gate_clock_pin",
            ClockGatePin::Enable => "clock_gate_enable_pin",
            ClockGatePin::Test => "clock_gate_test_pin",
        }
    }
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
    /// The function is a clock gate's `state_function`, over its internal state as well.
    pub state_function: bool,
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
