// Corner selection

mod common;

use common::{assert_bad_input, ibra};
use std::path::PathBuf;

fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ibra-corners-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

#[test]
fn each_corner_takes_supply_and_temperature_from_its_own_header() {
    let corners = [("TT", 0.7, 25.0, "PVT_0P7V_25C", "7nm_TT.pm"), ("SS", 0.63, 100.0, "PVT_0P63V_100C", "7nm_SS.pm"), ("FF", 0.77, 0.0, "FF_0.77_0", "7nm_FF.pm")];
    for (corner, vdd, temperature, operating, models) in corners {
        let bench = common::bench("AOI211xp5_ASAP7_75t_R", corner);
        let header = &bench.shipped.header;
        println!(
            "{corner}: {} V, {} C, operating conditions {}, models {}",
            bench.conditions.vdd,
            bench.conditions.temperature,
            header.operating_conditions.name,
            bench.corner.models.display()
        );

        // check the conditions that every run of the corner is given
        assert_eq!(bench.conditions.vdd, vdd, "{corner} supply");
        assert_eq!(bench.conditions.temperature, temperature, "{corner} temperature");

        // check that the header and models are the corner's own files
        assert_eq!(header.operating_conditions.name, operating, "{corner} header read from another corner's file");
        assert_eq!(header.operating_conditions.voltage, vdd);
        assert_eq!(header.operating_conditions.temperature, temperature);
        for file in &bench.corner.liberty {
            assert!(file.display().to_string().contains(&format!("_{corner}_nldm_")), "{corner} shipped file {}", file.display());
        }
        assert!(bench.corner.models.ends_with(models), "{corner} models {}", bench.corner.models.display());
        assert_eq!(bench.corner.name, corner.to_lowercase());
    }
}

#[test]
fn unknown_corner_exits_2_and_writes_nothing() {
    let out = scratch("unknown");
    let single = out.to_str().expect("temporary path is text").to_string();
    let per_corner = out.join("{corner}").to_str().expect("temporary path is text").to_string();

    // try the unknown corner alone and after a good one
    assert_bad_input(&ibra(&["char", "--cells", "cells/slice.txt", "--corner", "nocorner", "--out", &single]), "'nocorner'");
    assert_bad_input(&ibra(&["char", "--cells", "cells/slice.txt", "--corner", "TT,nocorner", "--out", &per_corner]), "'nocorner'");

    assert!(!out.exists(), "bad input must write nothing, found {}", out.display());
}

#[test]
fn several_corners_need_a_corner_folder_and_distinct_names() {
    let out = scratch("several");
    let flat = out.join("flat").to_str().expect("temporary path is text").to_string();
    let per_corner = out.join("{corner}").to_str().expect("temporary path is text").to_string();

    // try two corners into one folder
    assert_bad_input(&ibra(&["char", "--cells", "cells/slice.txt", "--corner", "TT,SS", "--out", &flat]), "{corner}");

    // try a corner named twice in different case
    assert_bad_input(&ibra(&["char", "--cells", "cells/slice.txt", "--corner", "TT,tt", "--out", &per_corner]), "corner tt");

    assert!(!out.exists(), "bad input must write nothing, found {}", out.display());
}

#[test]
fn a_cell_listed_twice_exits_2() {
    let out = scratch("twice");
    std::fs::create_dir_all(&out).unwrap();
    let list = out.join("list.txt");

    // name INVx1 by base and by full name, which the flavour R makes the same cell
    std::fs::write(&list, "INVx1\nINVx1_ASAP7_75t_R\n").unwrap();
    let cells = out.join("cells").to_str().expect("temporary path is text").to_string();
    assert_bad_input(&ibra(&["char", "--cells", list.to_str().unwrap(), "--flavours", "R", "--out", &cells]), "INVx1_ASAP7_75t_R is listed twice");
    assert!(!out.join("cells").exists(), "bad input must write nothing");
    std::fs::remove_dir_all(&out).unwrap();
}
