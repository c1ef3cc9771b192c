// ngspice session

pub mod cache;
pub mod deck;
pub mod ffi;
pub mod measure;
pub mod session;
