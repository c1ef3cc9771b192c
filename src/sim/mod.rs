// ngspice session

pub mod deck;
pub mod ffi;
pub mod measure;
pub mod session;
