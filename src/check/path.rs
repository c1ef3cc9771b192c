// Timed path: OpenSTA against a transistor-level run

use crate::char::Conditions;
use crate::kit::Kit;
use crate::sim::deck;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// The path delay of OpenSTA may stand this share from ngspice's, on either edge.
pub const BOUND: f64 = 0.10;
/// Input slew and end load of the path, both points of the kit's grid.
pub const SLEW_PS: f64 = 20.0;
pub const LOAD_FF: f64 = 2.88;
const WINDOW: f64 = 1e-9;
const LEAD: f64 = 5e-12;
const STEP: f64 = 1e-12;

const DECK: &str = include_str!("../../decks/path.sp");

/// One cell of the chain: the pin the previous stage drives, the pin that drives the next, and the
/// side pins tied to a rail.
pub struct Stage {
    pub instance: &'static str,
    pub cell: &'static str,
    pub input: &'static str,
    pub output: &'static str,
    pub ties: &'static [(&'static str, bool)],
}

/// The chain, input `in` to output `out`; stage k drives net `n<k+1>`.
pub const CHAIN: [Stage; 6] = [
    Stage { instance: "u1", cell: "BUFx8", input: "A", output: "Y", ties: &[] },
    Stage { instance: "u2", cell: "NAND2xp5", input: "A", output: "Y", ties: &[("B", true)] },
    Stage { instance: "u3", cell: "AOI211xp5", input: "A1", output: "Y", ties: &[("A2", true), ("B", false), ("C", false)] },
    Stage { instance: "u4", cell: "XNOR2xp5", input: "A", output: "Y", ties: &[("B", true)] },
    Stage { instance: "u5", cell: "MAJx2", input: "A", output: "Y", ties: &[("B", true), ("C", false)] },
    Stage { instance: "u6", cell: "INVx1", input: "A", output: "Y", ties: &[] },
];

fn net_after(stage: usize) -> String {
    if stage + 1 == CHAIN.len() {
        "out".to_string()
    } else {
        format!("n{}", stage + 1)
    }
}

fn net_before(stage: usize) -> String {
    if stage == 0 {
        "in".to_string()
    } else {
        net_after(stage - 1)
    }
}

/// The chain as a structural Verilog netlist of flavour `suffix` cells (`_ASAP7_75t_R`).
pub fn verilog(suffix: &str) -> String {
    let mut text = String::from("// ibra timed path, written by ibra check path\nmodule path (in, out);\n  input in;\n  output out;\n");
    let wires: Vec<String> = (0..CHAIN.len() - 1).map(net_after).collect();
    let _ = writeln!(text, "  wire {};", wires.join(", "));
    for (k, stage) in CHAIN.iter().enumerate() {
        let mut pins = vec![format!(".{}({})", stage.input, net_before(k))];
        pins.extend(stage.ties.iter().map(|(pin, high)| format!(".{pin}(1'b{})", *high as u8)));
        pins.push(format!(".{}({})", stage.output, net_after(k)));
        let _ = writeln!(text, "  {}{suffix} {} ({});", stage.cell, stage.instance, pins.join(", "));
    }
    text.push_str("endmodule\n");
    text
}

/// Arrival times at the end of every stage and in total, in seconds, for the input rising and falling.
#[derive(Debug, Clone, PartialEq)]
pub struct Arrivals {
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

/// Reads the arrival time of each stage's output pin from two `report_checks -format full` paths,
/// the input rising first. A report without both paths or without a stage fails.
pub fn read_sta(report: &str) -> Result<Arrivals> {
    let mut paths: Vec<BTreeMap<String, f64>> = Vec::new();
    for line in report.lines() {
        if line.trim_start().starts_with("Startpoint:") {
            paths.push(BTreeMap::new());
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(edge) = words.iter().position(|word| *word == "^" || *word == "v") else { continue };
        if edge == 0 || edge + 1 >= words.len() {
            continue;
        }
        let (Some(path), Ok(time)) = (paths.last_mut(), words[edge - 1].parse::<f64>()) else { continue };
        path.insert(words[edge + 1].to_string(), time * 1e-12);
    }
    if paths.len() != 2 {
        bail!("OpenSTA reported {} paths, not the rising and the falling one", paths.len());
    }
    let mut edges = Vec::new();
    for path in &paths {
        let mut times = Vec::new();
        for stage in &CHAIN {
            let pin = format!("{}/{}", stage.instance, stage.output);
            times.push(*path.get(&pin).ok_or_else(|| anyhow!("OpenSTA's path has no pin {pin}"))?);
        }
        edges.push(times);
    }
    Ok(Arrivals { rise: edges[0].clone(), fall: edges[1].clone() })
}

/// Whether OpenSTA's path delay stands within the bound of ngspice's.
pub fn agrees(sta: f64, spice: f64) -> bool {
    spice > 0.0 && sta.is_finite() && (sta - spice).abs() <= BOUND * spice
}

/// Reads `name = value` results of ngspice's `.meas` statements.
pub fn read_measures(log: &str) -> Result<BTreeMap<String, f64>> {
    let mut values = BTreeMap::new();
    for line in log.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim().to_lowercase();
        if name.contains(' ') || name.is_empty() {
            continue;
        }
        if let Some(value) = rest.split_whitespace().next().and_then(|word| word.parse::<f64>().ok()) {
            values.insert(name, value);
        }
    }
    Ok(values)
}

/// The figures of one run of the path.
#[derive(Debug, Clone, PartialEq)]
pub struct PathResult {
    pub library: Arrivals,
    pub kit: Arrivals,
    pub spice: Arrivals,
}

impl PathResult {
    pub fn passed(&self) -> bool {
        agrees(*self.library.rise.last().unwrap_or(&f64::NAN), *self.spice.rise.last().unwrap_or(&0.0))
            && agrees(*self.library.fall.last().unwrap_or(&f64::NAN), *self.spice.fall.last().unwrap_or(&0.0))
    }
}

/// Times the chain in flavour R at TT with OpenSTA on `library` and on the kit's own Liberty, and
/// runs it in ngspice with the kit's netlists.
pub fn run(kit: &Kit, library: &Path, work: &Path) -> Result<PathResult> {
    // name every file absolutely, because the tools run inside the work folder
    let library = &std::fs::canonicalize(library).with_context(|| format!("library {}", library.display()))?;
    let flavour = "R";
    let suffix = kit.full_name("", flavour)?;
    let corner = kit.corner("TT", flavour)?;
    let shipped = crate::liberty::header::read_shipped(&corner.liberty)?;
    let conditions = Conditions::from_header(&shipped.header)?;

    // read the library before the work folder is made, so that a garbled library leaves nothing
    let file = library.display().to_string();
    let text = std::fs::read_to_string(library).with_context(|| format!("reading {file}"))?;
    crate::liberty::syntax::parse(&text, &file)?;
    std::fs::create_dir_all(work)?;
    let work = &std::fs::canonicalize(work)?;
    let netlist_path = work.join("path.v");
    std::fs::write(&netlist_path, verilog(&suffix))?;

    // time the path with the written library and with the kit's
    let sta = |libraries: &[PathBuf], tag: &str| -> Result<Arrivals> {
        let list: Vec<String> = libraries.iter().map(|path| path.display().to_string()).collect();
        let output = std::process::Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(crate::kit::project_root().join("sta/path.tcl"))
            .env("PATH_LIBERTY", list.join(" "))
            .env("PATH_NETLIST", &netlist_path)
            .env("PATH_SLEW", SLEW_PS.to_string())
            .env("PATH_LOAD", LOAD_FF.to_string())
            .current_dir(work)
            .output()
            .context("running sta")?;
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        std::fs::write(work.join(format!("sta_{tag}.log")), &text)?;
        if !output.status.success() || text.lines().any(|line| line.starts_with("Error")) {
            bail!("OpenSTA failed on the {tag} Liberty (log {})", work.join(format!("sta_{tag}.log")).display());
        }
        read_sta(&text).with_context(|| format!("OpenSTA's report on the {tag} Liberty"))
    };
    let ours = sta(&[library.to_path_buf()], "written")?;
    let theirs = sta(&corner.liberty, "kit")?;

    // run the chain in ngspice, every net seeded from the switch level with the input low
    let mut netlists = String::new();
    let mut instances = String::new();
    let mut nodeset = Vec::new();
    let mut level = false;
    for (k, stage) in CHAIN.iter().enumerate() {
        let cell = format!("{}{suffix}", stage.cell);
        let discovery = crate::discover::discover(kit, &cell, None)?;
        netlists.push_str(&crate::spice::flatten::write_for_ngspice(&discovery.netlist, &cell)?);
        let mut vector = 0u64;
        for (bit, input) in discovery.table.inputs.iter().enumerate() {
            let high = if input == stage.input { level } else { stage.ties.iter().find(|(pin, _)| pin == input).map(|(_, high)| *high).ok_or_else(|| anyhow!("{cell} input {input} is neither driven nor tied"))? };
            vector |= (high as u64) << bit;
        }
        let levels = crate::switch::eval::evaluate(&discovery.circuit, vector)?;
        let seeds = crate::char::seeds(&discovery.circuit, &levels, conditions.vdd)?;
        for (index, name) in discovery.flat.nets.iter().enumerate() {
            if !discovery.flat.port_nets.contains(&index) && !name.contains('/') && name != "0" {
                nodeset.push(format!("v(x{}.{name})={}", stage.instance, seeds[discovery.merge_map[index]]));
            }
        }
        let column = discovery.table.output_index(stage.output)?;
        let value = discovery.table.rows[vector as usize][column];
        if !value.is_clean() {
            bail!("{cell} output {} is {} in the path's starting state", stage.output, value.symbol());
        }
        level = value == crate::switch::Level::One;
        nodeset.push(format!("v({})={}", net_after(k), if level { conditions.vdd } else { 0.0 }));
        let nodes: Vec<String> = discovery
            .flat
            .ports
            .iter()
            .map(|port| {
                if kit.is_ground(port) {
                    Ok("0".to_string())
                } else if kit.is_power(port) {
                    Ok("vdd".to_string())
                } else if port == stage.input {
                    Ok(net_before(k))
                } else if port == stage.output {
                    Ok(net_after(k))
                } else {
                    match stage.ties.iter().find(|(pin, _)| pin == port) {
                        Some((_, true)) => Ok("vdd".to_string()),
                        Some((_, false)) => Ok("0".to_string()),
                        None => Err(anyhow!("{cell} pin {port} is neither driven nor tied in the path")),
                    }
                }
            })
            .collect::<Result<_>>()?;
        let _ = writeln!(instances, "x{} {} {cell}", stage.instance, nodes.join(" "));
    }
    let ramp = conditions.ramp(SLEW_PS * 1e-12);
    let stop = LEAD + 2.0 * ramp + 2.0 * WINDOW;
    let half = 0.5 * conditions.vdd;
    let mut measures = vec![format!(".meas tran in_rise when v(in)={half} rise=1"), format!(".meas tran in_fall when v(in)={half} fall=1")];
    for k in 0..CHAIN.len() {
        let net = net_after(k);
        measures.push(format!(".meas tran {net}_rise when v({net})={half} cross=1"));
        measures.push(format!(".meas tran {net}_fall when v({net})={half} cross=2"));
    }
    let deck_text = deck::fill(
        DECK,
        &[
            ("chain", CHAIN.iter().map(|stage| stage.cell).collect::<Vec<_>>().join(" ")),
            ("flavour", flavour.to_string()),
            ("models", corner.models.display().to_string()),
            ("netlists", netlists),
            ("dc_iterations", crate::char::DC_ITERATIONS.to_string()),
            ("step_iterations", crate::char::STEP_ITERATIONS.to_string()),
            ("temperature", conditions.temperature.to_string()),
            ("vdd", conditions.vdd.to_string()),
            ("pulse", crate::char::toggled_pulse(conditions.vdd, LEAD, ramp, WINDOW)),
            ("instances", instances),
            ("load", format!("{:e}", LOAD_FF * 1e-15)),
            ("step", format!("{STEP:e}")),
            ("stop", format!("{stop:e}")),
            ("measures", measures.join("\n")),
            ("nodeset", format!(".nodeset {}", nodeset.join(" "))),
        ],
    )?;
    crate::lint::DeckLint::for_kit(kit)?.check(&deck_text)?;
    std::fs::write(work.join("path.sp"), &deck_text)?;
    std::fs::write(work.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", kit.osdi()?.display()))?;
    let output = std::process::Command::new("ngspice").args(["-b", "path.sp"]).current_dir(work).output().context("running ngspice -b")?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(work.join("path.log"), &log)?;
    let lower = log.to_lowercase();
    if !output.status.success() || ["gmin stepping", "source stepping", "transient op", "timestep too small", "error"].iter().any(|word| lower.contains(word)) {
        bail!("ngspice failed on the path (log {})", work.join("path.log").display());
    }
    let values = read_measures(&log)?;
    let value = |name: &str| values.get(name).copied().ok_or_else(|| anyhow!("ngspice measured no {name} (log {})", work.join("path.log").display()));
    let (rise_start, fall_start) = (value("in_rise")?, value("in_fall")?);
    let mut spice = Arrivals { rise: Vec::new(), fall: Vec::new() };
    for k in 0..CHAIN.len() {
        let net = net_after(k);
        spice.rise.push(value(&format!("{net}_rise"))? - rise_start);
        spice.fall.push(value(&format!("{net}_fall"))? - fall_start);
    }
    Ok(PathResult { library: ours, kit: theirs, spice })
}

/// The report: per stage and in total, OpenSTA on the written library against ngspice, with the
/// kit's library beside it.
pub fn report(result: &PathResult, run: &str) -> String {
    let mut text = String::from("# Timed path at TT\n\n");
    let _ = writeln!(
        text,
        "The chain {} in flavour R is driven by a {SLEW_PS} ps slew and ends in {LOAD_FF} fF; side pins are tied to a rail. OpenSTA times it on the written library and on the kit's, and ngspice runs it with the kit's netlists. The path delay of the written library must lie within {:.0}% of ngspice's on both edges. Times are arrival times at each stage's output in ps, from the input's 50% point.\n",
        CHAIN.iter().map(|stage| stage.cell).collect::<Vec<_>>().join(", "),
        100.0 * BOUND
    );
    let _ = writeln!(text, "Made by {run}.\n");
    for (edge, ours, kit, spice) in [("rising", &result.library.rise, &result.kit.rise, &result.spice.rise), ("falling", &result.library.fall, &result.kit.fall, &result.spice.fall)] {
        let _ = writeln!(text, "## Input {edge}\n");
        text.push_str("| stage | ngspice | written library | error | kit library | error |\n|---|---:|---:|---:|---:|---:|\n");
        for (k, stage) in CHAIN.iter().enumerate() {
            let _ = writeln!(
                text,
                "| {} {}/{} | {:.2} | {:.2} | {:+.1}% | {:.2} | {:+.1}% |",
                stage.cell,
                stage.instance,
                stage.output,
                spice[k] * 1e12,
                ours[k] * 1e12,
                100.0 * (ours[k] - spice[k]) / spice[k],
                kit[k] * 1e12,
                100.0 * (kit[k] - spice[k]) / spice[k]
            );
        }
        text.push('\n');
    }
    let _ = writeln!(text, "Result: {}.", if result.passed() { "pass" } else { "FAIL" });
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_is_ten_percent_either_way() {
        assert!(agrees(109.9e-12, 100e-12) && !agrees(110.1e-12, 100e-12));
        assert!(agrees(90.1e-12, 100e-12) && !agrees(89.9e-12, 100e-12));
        // the two figures swapped: ngspice is the reference
        assert!(agrees(100e-12, 109.9e-12) && !agrees(100e-12, 111.2e-12));
        assert!(!agrees(f64::NAN, 100e-12) && !agrees(100e-12, 0.0));
    }

    fn report_text(rise: &[f64], fall: &[f64]) -> String {
        let mut text = String::new();
        for (edge, times) in [("^", rise), ("v", fall)] {
            text.push_str("Startpoint: in (input port)\n     Cap     Slew    Delay     Time   Description\n");
            let _ = writeln!(text, "                     0.000    0.000 {edge} input external delay");
            for (stage, time) in CHAIN.iter().zip(times) {
                let _ = writeln!(text, "   0.478    8.800   10.000 {time:8.3} {edge} {}/{} ({}_ASAP7_75t_R)", stage.instance, stage.output, stage.cell);
            }
            text.push_str("                            154.533   data arrival time\n");
        }
        text
    }

    #[test]
    fn reads_both_paths_of_opensta() {
        let rise: Vec<f64> = (1..=6).map(|k| 20.0 * k as f64).collect();
        let fall: Vec<f64> = (1..=6).map(|k| 21.0 * k as f64).collect();
        let arrivals = read_sta(&report_text(&rise, &fall)).unwrap();
        assert!((arrivals.rise[5] - 120e-12).abs() < 1e-18 && (arrivals.fall[0] - 21e-12).abs() < 1e-18);
    }

    #[test]
    fn a_missing_or_short_report_fails() {
        assert!(read_sta("").is_err(), "no report");
        let rise: Vec<f64> = (1..=6).map(|k| 20.0 * k as f64).collect();
        let text = report_text(&rise, &rise);
        let one_path = &text[..text.rfind("Startpoint").unwrap()];
        assert!(read_sta(one_path).is_err(), "one path");
        assert!(read_sta(&text.replace("u6/Y", "u7/Y")).is_err(), "a stage missing");
    }

    #[test]
    fn netlist_ties_and_loads_every_pin() {
        let text = verilog("_ASAP7_75t_R");
        assert!(text.contains("AOI211xp5_ASAP7_75t_R u3 (.A1(n2), .A2(1'b1), .B(1'b0), .C(1'b0), .Y(n3));"), "{text}");
        assert!(text.contains("INVx1_ASAP7_75t_R u6 (.A(n5), .Y(out));"), "{text}");
        assert!(text.contains("wire n1, n2, n3, n4, n5;") && !text.contains("FAx1") && !text.contains("side"), "{text}");
    }

    #[test]
    fn reads_measures() {
        let values = read_measures("in_rise             =  1.750000e-11\nn1_rise = 4.1e-11 targ= 1\nno number = x\n").unwrap();
        assert_eq!(values.len(), 2);
        assert!((values["n1_rise"] - 4.1e-11).abs() < 1e-20);
    }
}
