// The project's own checks

pub mod arcs;
pub mod constraints;
pub mod function;
pub mod leakage;
pub mod path;
pub mod sequential;
pub mod stored;
