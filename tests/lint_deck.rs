// Deck lint before ngspice

mod common;

use ibra::sim::session::Session;
use std::process::Command;

/// The deck with `card` added before its closing `.end` (not before a `.ends`).
fn before_end(deck: &str, card: &str) -> String {
    let end = deck.trim_end().rfind("\n.end").expect("the deck ends with .end");
    assert_eq!(deck[end..].trim(), ".end");
    format!("{}\n{card}{}", &deck[..end], &deck[end..])
}

#[test]
fn planted_source_loop_stops_the_deck_before_ngspice() {
    let bench = common::bench("INVx1_ASAP7_75t_R", "TT");
    let fixture = bench.fixture();
    let deck = fixture.transient_deck(&bench.conditions, 0).unwrap();

    // plant a second supply source in parallel with the fixture's own
    let planted = before_end(&deck, &format!("vplanted vdd 0 {}", bench.conditions.vdd));
    let mut session = Session::start(&bench.kit).unwrap();
    let error = session.load(&planted).expect_err("lint must stop the planted loop");
    let shown = format!("{error:#}");
    println!("session refused the deck: {shown}");
    assert!(shown.contains("source loop: vplanted, vvdd close a loop"), "{shown}");
    assert_eq!(session.counts(), (0, 0), "no circuit may be loaded and no analysis run");

    // the clean deck still loads
    session.load(&deck).expect("the fixture's own deck is clean");
    session.unload().unwrap();
    assert_eq!(session.counts(), (1, 0));

    // ngspice itself finds the planted loop singular
    let folder = std::env::temp_dir().join(format!("ibra-lint-deck-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("planted.sp"), before_end(&planted, ".op")).unwrap();
    std::fs::write(folder.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", bench.kit.osdi().unwrap().display())).unwrap();
    let output = Command::new("ngspice").args(["-b", "planted.sp"]).current_dir(&folder).output().expect("ngspice -b runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    std::fs::remove_dir_all(&folder).ok();
    let said: Vec<&str> = text.lines().filter(|line| line.to_lowercase().contains("singular")).collect();
    println!("ngspice -b on the planted deck: {said:?}");
    assert!(!said.is_empty(), "ngspice did not report a singular matrix:\n{text}");
}
