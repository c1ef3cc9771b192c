// ibra library crate

pub mod arcs;
pub mod char;
pub mod check;
pub mod discover;
pub mod expr;
pub mod kit;
pub mod lef;
pub mod lint;
pub mod nets;
pub mod liberty;
pub mod pending;
pub mod report;
pub mod seq;
pub mod sim;
pub mod spice;
pub mod switch;

/// Bad input: an unknown cell, flavour, corner or kit, or a file that is missing or garbled.
/// The command line exits 2 on it, with its one line.
#[derive(Debug)]
pub struct InputError(pub String);

impl std::fmt::Display for InputError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for InputError {}

/// Wraps a message as bad input.
pub fn input_error(message: impl Into<String>) -> anyhow::Error {
    anyhow::Error::new(InputError(message.into()))
}
