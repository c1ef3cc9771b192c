// ibra library crate

pub mod arcs;
pub mod char;
pub mod expr;
pub mod kit;
pub mod lef;
pub mod liberty;
pub mod sim;
pub mod spice;
pub mod switch;
