// Commands at libngspice's length limit

use ibra::kit::Kit;
use ibra::sim::session::{Session, COMMAND_BYTES};

#[test]
fn a_command_at_the_limit_runs_whole_and_one_byte_over_is_refused() {
    let kit = Kit::named("asap7").expect("kit file");
    let mut session = Session::start(&kit).expect("session");

    // echo a word that fills the command to the limit and find it whole in the output
    let word = "x".repeat(COMMAND_BYTES - "echo ".len());
    println!("echo of {} bytes", COMMAND_BYTES);
    let output = session.command(&format!("echo {word}")).expect("a command at the limit runs");
    assert!(output.iter().any(|line| line.trim_start_matches("stdout ").trim() == word), "the word came back cut: {:?}", output.iter().map(String::len).collect::<Vec<_>>());

    // one byte more is refused before libngspice can cut it
    println!("echo of {} bytes", COMMAND_BYTES + 1);
    let error = session.command(&format!("echo {word}y")).expect_err("a command past the limit is refused");
    assert!(format!("{error:#}").contains(&format!("{} bytes is longer than the {COMMAND_BYTES}", COMMAND_BYTES + 1)), "{error:#}");
}
