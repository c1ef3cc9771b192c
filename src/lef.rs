// LEF cell sizes

use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

/// Width and height in microns from `SIZE w BY h ;` of `MACRO cell`.
pub fn macro_size(path: &Path, cell: &str) -> Result<(f64, f64)> {
    let file = path.display().to_string();
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {file}"))?;

    // split into words with line numbers, dropping comments
    let words: Vec<(usize, &str)> = text
        .lines()
        .enumerate()
        .flat_map(|(number, line)| {
            let code = line.split_once('#').map_or(line, |(code, _)| code);
            code.split_whitespace().map(move |word| (number + 1, word))
        })
        .collect();

    // find the macro
    let start = words
        .windows(2)
        .position(|pair| pair[0].1 == "MACRO" && pair[1].1 == cell)
        .ok_or_else(|| anyhow!("{file}: no MACRO {cell}"))?;
    let macro_line = words[start].0;
    if let Some(again) = words[start + 2..]
        .windows(2)
        .find(|pair| pair[0].1 == "MACRO" && pair[1].1 == cell)
    {
        bail!(
            "{}:{}: MACRO {} is defined again (first at line {})",
            file,
            again[0].0,
            cell,
            macro_line
        );
    }

    // read SIZE within the macro body
    let mut size: Option<(f64, f64, usize)> = None;
    let mut position = start + 2;
    loop {
        let Some(&(line, word)) = words.get(position) else {
            bail!("{file}:{macro_line}: MACRO {cell} has no END {cell}");
        };
        if word == "END" && words.get(position + 1).is_some_and(|next| next.1 == cell) {
            break;
        }
        if word == "SIZE" {
            let statement: Vec<&str> = words[position..]
                .iter()
                .take(5)
                .map(|(_, word)| *word)
                .collect();
            let (width, height) = match statement.as_slice() {
                ["SIZE", width, "BY", height, ";"] => (
                    parse_length(width, &file, line)?,
                    parse_length(height, &file, line)?,
                ),
                _ => bail!("{file}:{line}: expected `SIZE w BY h ;` in MACRO {cell}"),
            };
            if let Some((_, _, first_line)) = size {
                bail!("{file}:{line}: MACRO {cell} has a second SIZE (first at line {first_line})");
            }
            size = Some((width, height, line));
            position += 5;
            continue;
        }
        position += 1;
    }

    match size {
        Some((width, height, _)) => Ok((width, height)),
        None => bail!("{file}:{macro_line}: MACRO {cell} has no SIZE"),
    }
}

fn parse_length(text: &str, file: &str, line: usize) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
        _ => bail!("{file}:{line}: `{text}` is not a positive length"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/small.lef")
    }

    #[test]
    fn reads_kit_inverter() {
        let flow_home = std::env::var("FLOW_HOME")
            .expect("FLOW_HOME must point at the flow with the ASAP7 platform");
        let lef =
            PathBuf::from(flow_home).join("platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef");
        println!("reading INVx1_ASAP7_75t_R from {}", lef.display());
        let (width, height) = macro_size(&lef, "INVx1_ASAP7_75t_R").unwrap();
        assert_eq!((width, height), (0.162, 0.27));
        assert!((width * height - 0.04374).abs() < 1e-12);
        assert!(macro_size(&lef, "INVx1_ASAP7_75t_L").is_err());
    }

    #[test]
    fn bad_macros_fail() {
        assert_eq!(macro_size(&case(), "GOODx1_small").unwrap(), (0.216, 0.27));
        for (cell, expected) in [
            (
                "NOSIZEx1_small",
                "small.lef:11: MACRO NOSIZEx1_small has no SIZE",
            ),
            ("BADSIZEx1_small", "small.lef:17: expected `SIZE w BY h ;`"),
            ("ZEROx1_small", "small.lef:21: `0` is not a positive length"),
            ("nokit", "no MACRO nokit"),
        ] {
            let message = format!("{:#}", macro_size(&case(), cell).unwrap_err());
            assert!(message.contains(expected), "{cell}: {message}");
        }
        assert!(macro_size(&case().with_file_name("absent.lef"), "GOODx1_small").is_err());
    }
}
