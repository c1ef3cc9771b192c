// Library merge

use std::collections::HashMap;
use std::fs;
use std::path::PathBuf;

use anyhow::{bail, Context, Result};

use super::header::Header;
use super::syntax::parse;
use super::write::library_text;

/// `other` with the first library's operating-conditions name and template indices where only
/// those differ. The kit's FF headers disagree between flavours: SIMPLE RVT names its conditions
/// `FF_0.77_0` and starts its 7x7 delay template at 1.44 fF, where every other FF file says
/// `PVT_0P77V_0C` and 0.72 fF. Both name the same process, voltage and temperature, and every written
/// table carries its own indices, so the merged library takes the first header. Any other
/// difference still fails.
fn alike(first: &Header, other: &Header) -> Header {
    let mut other = other.clone();
    let (mine, theirs) = (&first.operating_conditions, &other.operating_conditions);
    if (mine.process, mine.temperature, mine.voltage) == (theirs.process, theirs.temperature, theirs.voltage) && other.default_operating_conditions == theirs.name {
        other.operating_conditions.name = mine.name.clone();
        other.default_operating_conditions = first.default_operating_conditions.clone();
    }
    let shape = |template: &super::header::TableTemplate| (template.name.clone(), template.variables.clone(), template.indices.iter().map(Vec::len).collect::<Vec<_>>());
    if first.templates.len() == other.templates.len() && first.templates.iter().zip(&other.templates).all(|(mine, theirs)| shape(mine) == shape(theirs)) {
        other.templates = first.templates.clone();
    }
    other
}

/// One library named `name` holding the cells of every per-cell library in `paths`, in order.
pub fn merge(paths: &[PathBuf], name: &str) -> Result<String> {
    if paths.is_empty() {
        bail!("no cell library to merge into {name}");
    }

    let mut first: Option<(Header, &PathBuf)> = None;
    let mut origin: HashMap<String, &PathBuf> = HashMap::new();
    let mut cells = Vec::new();
    for path in paths {
        let file = path.display().to_string();
        let text = fs::read_to_string(path).with_context(|| format!("cannot read {file}"))?;
        let library = parse(&text, &file)?;
        let header = Header::from_library(&library, &file)?;

        // compare every header with the first
        match &first {
            None => first = Some((header, path)),
            Some((expected, expected_path)) => {
                let differences = expected.differences(&alike(expected, &header));
                if !differences.is_empty() {
                    let names: Vec<&str> = differences.iter().map(|(field, _, _)| *field).collect();
                    bail!(
                        "{} and {} have different headers ({})",
                        expected_path.display(),
                        file,
                        names.join(", ")
                    );
                }
            }
        }

        // reject library groups the writer never produces
        if let Some(other) = library.groups.iter().find(|group| {
            !matches!(
                group.name.as_str(),
                "cell" | "operating_conditions" | "lu_table_template"
            )
        }) {
            bail!(
                "{}:{}: `{}` group is not one the writer produces",
                file,
                other.line,
                other.name
            );
        }

        // take the cell groups as written
        let mut found = false;
        for cell in library.subgroups("cell") {
            let cell_name = cell.single_arg(&file)?.to_string();
            if let Some(before) = origin.get(&cell_name) {
                bail!(
                    "cell {} is in both {} and {}",
                    cell_name,
                    before.display(),
                    file
                );
            }
            origin.insert(cell_name, path);
            let line_start = text[..cell.span.start]
                .rfind('\n')
                .map_or(0, |newline| newline + 1);
            cells.push(format!("{}\n", &text[line_start..cell.span.end]));
            found = true;
        }
        if !found {
            bail!("{file}: holds no cell");
        }
    }

    match first {
        Some((header, _)) => library_text(name, &header, &cells),
        None => bail!("no cell library to merge into {name}"),
    }
}

#[cfg(test)]
mod tests {
    use super::super::header::testing::{case, Scratch};
    use super::super::write::samples::{nand, small_header, tie};
    use super::super::write::{write_cell_library, write_library};
    use super::*;

    fn cell_files(tag: &str, header: &Header) -> (Scratch, Vec<PathBuf>) {
        let scratch = Scratch::new(tag);
        let paths = [nand(), tie()]
            .iter()
            .map(|cell| {
                let path = scratch.join(&format!("{}.lib", cell.name));
                fs::write(&path, write_cell_library(header, cell).unwrap()).unwrap();
                path
            })
            .collect();
        (scratch, paths)
    }

    #[test]
    fn merges_cell_files_in_order() {
        let header = small_header();
        let (_scratch, paths) = cell_files("merge", &header);
        println!("merging {} cell files", paths.len());
        let merged = merge(&paths, "ibra_test").unwrap();
        assert_eq!(
            merged,
            write_library("ibra_test", &header, &[nand(), tie()]).unwrap()
        );

        let reversed: Vec<PathBuf> = paths.iter().rev().cloned().collect();
        let merged = merge(&reversed, "ibra_test").unwrap();
        assert!(
            merged.find("cell (TIEHIx1_ASAP7_75t_R)").unwrap()
                < merged.find("cell (NAND2xp5_ASAP7_75t_R)").unwrap()
        );
    }

    #[test]
    fn unequal_headers_fail() {
        let mut warm = small_header();
        warm.nom_temperature = 25.001;
        let (_scratch, paths) = cell_files("merge-headers", &small_header());
        let (_scratch, warm_paths) = cell_files("merge-headers-warm", &warm);
        for pair in [
            [paths[0].clone(), warm_paths[1].clone()],
            [warm_paths[1].clone(), paths[0].clone()],
        ] {
            let message = format!("{:#}", merge(&pair, "ibra_test").unwrap_err());
            println!("{message}");
            assert!(message.contains("nom_temperature"), "{message}");
            assert!(
                message.contains(&*pair[0].to_string_lossy())
                    && message.contains(&*pair[1].to_string_lossy())
            );
        }
    }

    #[test]
    fn a_corner_named_two_ways_merges_under_the_first_header() {
        let plain = small_header();
        let mut dotted = small_header();
        dotted.operating_conditions.name = "FF_0.77_0".into();
        dotted.default_operating_conditions = "FF_0.77_0".into();
        // the loads of every template start elsewhere, as SIMPLE RVT's do at FF
        for template in dotted.templates.iter_mut().filter(|template| template.indices.len() == 2) {
            template.indices[1].iter_mut().for_each(|value| *value *= 2.0);
        }
        let (_plain_scratch, plain_paths) = cell_files("merge-plain", &plain);
        let (_dotted_scratch, dotted_paths) = cell_files("merge-dotted", &dotted);

        // merge in both orders; the first header is written
        let forward = merge(&[plain_paths[0].clone(), dotted_paths[1].clone()], "ibra_test").unwrap();
        assert_eq!(forward, write_library("ibra_test", &plain, &[nand(), tie()]).unwrap());
        let backward = merge(&[dotted_paths[0].clone(), plain_paths[1].clone()], "ibra_test").unwrap();
        assert_eq!(backward, write_library("ibra_test", &dotted, &[nand(), tie()]).unwrap());

        // other conditions under another name, or another template shape, still fail
        let mut hotter = dotted.clone();
        hotter.operating_conditions.temperature += 1.0;
        let (_hotter_scratch, hotter_paths) = cell_files("merge-hotter", &hotter);
        let message = format!("{:#}", merge(&[plain_paths[0].clone(), hotter_paths[1].clone()], "ibra_test").unwrap_err());
        assert!(message.contains("operating_conditions"), "{message}");
        let mut reshaped = small_header();
        let mut wider = reshaped.templates[0].clone();
        wider.indices[0].push(640.0);
        reshaped.templates.push(wider);
        let (_reshaped_scratch, reshaped_paths) = cell_files("merge-reshaped", &reshaped);
        let message = format!("{:#}", merge(&[plain_paths[0].clone(), reshaped_paths[1].clone()], "ibra_test").unwrap_err());
        assert!(message.contains("lu_table_template"), "{message}");
    }

    #[test]
    fn duplicate_or_foreign_input_fails() {
        let (_scratch, paths) = cell_files("merge-duplicate", &small_header());
        let message = format!(
            "{:#}",
            merge(
                &[paths[0].clone(), paths[1].clone(), paths[0].clone()],
                "ibra_test"
            )
            .unwrap_err()
        );
        assert!(
            message.contains("NAND2xp5_ASAP7_75t_R is in both"),
            "{message}"
        );

        // reject garbled, absent and kit-shaped files
        assert!(
            format!("{:#}", merge(&[case("garbled.lib")], "x").unwrap_err())
                .contains("garbled.lib:4:")
        );
        assert!(merge(&[case("absent.lib")], "x").is_err());
        let message = format!("{:#}", merge(&[case("small.lib")], "x").unwrap_err());
        assert!(message.contains("normalized_driver_waveform"), "{message}");
        assert!(merge(&[], "x").is_err());
    }
}
