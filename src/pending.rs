// Pending list

use anyhow::{bail, Context, Result};
use std::path::Path;

/// One open item: its key and its reason.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

/// Checks whose misses are accuracy gates: they may never stand on the list.
const GATED_CHECKS: [&str; 2] = ["arcs", "reference"];

/// Project rows for accuracy figures of the project's own checks. `fax1_sn_con_load` is the timed
/// path through FAx1's SN with CON on another load.
const GATED_MISSES: [&str; 5] = ["kit_median", "unseen_points", "timed_path", "leakage", "fax1_sn_con_load"];

pub fn read(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("pending list {}", path.display()))?;
    parse(&text, path)
}

pub fn parse(text: &str, path: &Path) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let mut parts = trimmed.splitn(2, char::is_whitespace);
        let key = parts.next().unwrap_or("").to_string();
        let reason = parts.next().unwrap_or("").trim().to_string();
        if reason.is_empty() {
            bail!("{}:{}: row '{key}' gives no reason", path.display(), index + 1);
        }
        if key.split(':').count() < 2 || key.split(':').any(str::is_empty) {
            bail!("{}:{}: '{key}' is not a NAME:CHECK[:ITEM] key", path.display(), index + 1);
        }
        rows.push(Row { key, reason, line: index + 1 });
    }
    Ok(rows)
}

/// True when `row` stands for `key` (NAME:CHECK:ITEM): its NAME is the key's or one of its
/// variants (`asap7-release` for `asap7`), as signoff reads a configuration's name.
pub fn covers(row: &Row, key: &str) -> bool {
    let Some((name, rest)) = key.split_once(':') else { return false };
    let Some((row_name, row_rest)) = row.key.split_once(':') else { return false };
    row_rest == rest && (row_name == name || row_name.strip_prefix(name).is_some_and(|variant| variant.len() > 1 && variant.starts_with('-')))
}

/// Rows that must fail CI: a signoff row under an accuracy check, or a project miss of an accuracy figure.
pub fn gated(rows: &[Row]) -> Vec<&Row> {
    rows.iter()
        .filter(|row| {
            let fields: Vec<&str> = row.key.split(':').collect();
            if fields[0] == "ibra" {
                fields.len() >= 3 && fields[1] == "miss" && GATED_MISSES.iter().chain(GATED_CHECKS.iter()).any(|name| fields[2].starts_with(name))
            } else {
                GATED_CHECKS.contains(&fields[1])
            }
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rows(text: &str) -> Result<Vec<Row>> {
        parse(text, Path::new("pending"))
    }

    #[test]
    fn reads_rows_and_skips_comments() {
        let found = rows("# head\n\nasap7:liberty:INVx1_ASAP7_75t_R/tt/present   not yet characterised\n").unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].reason, "not yet characterised");
        assert!(gated(&found).is_empty());
    }

    #[test]
    fn a_row_covers_its_name_and_variants() {
        let found = rows("asap7:liberty:A/ss/present   r\nasap7-release:liberty:B/ff/present   r\nasap7x:liberty:C/tt/present   r\nasap7-:liberty:D/tt/present   r\n").unwrap();
        assert!(covers(&found[0], "asap7:liberty:A/ss/present"));
        assert!(!covers(&found[0], "asap7:liberty:A/ff/present"), "another corner");
        assert!(covers(&found[1], "asap7:liberty:B/ff/present"), "a variant's row");
        assert!(!covers(&found[2], "asap7:liberty:C/tt/present"), "another name that starts alike");
        assert!(!covers(&found[3], "asap7:liberty:D/tt/present"), "an empty variant");
        assert!(!covers(&found[0], "garbled"));
    }

    #[test]
    fn accuracy_rows_are_gated() {
        let found = rows("asap7:arcs:X/tt   5.2% off\nasap7:reference   median 30%\nibra:miss:timed_path_tt   12%\nibra:miss:lint_case   a case\nibra:build:lint_tie_to_rail   not built\nibra:miss:fax1_sn_con_load   +83%\nibra:build:fax1_sn_con_load   not built\n").unwrap();
        let keys: Vec<&str> = gated(&found).iter().map(|row| row.key.as_str()).collect();
        assert_eq!(keys, vec!["asap7:arcs:X/tt", "asap7:reference", "ibra:miss:timed_path_tt", "ibra:miss:fax1_sn_con_load"]);
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(rows("asap7:liberty:X\n").is_err(), "a row needs a reason");
        assert!(rows("asap7  no check named\n").is_err());
        assert!(rows("asap7::x  empty check\n").is_err());
        assert!(read(Path::new("no/such/pending")).is_err());
    }
}
