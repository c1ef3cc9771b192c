// SPICE reader and writers

pub mod flatten;
pub mod netlist;
pub mod parse;
