// Deck templates

use anyhow::{bail, Result};

pub const TRANSIENT: &str = include_str!("../../decks/transient.sp");
pub const LEAKAGE: &str = include_str!("../../decks/leakage.sp");

/// Fills every `{{name}}` of a template. A placeholder with no value, or a value with no
/// placeholder, is an error, so a deck never goes out half-filled.
pub fn fill(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (name, value) in values {
        let key = format!("{{{{{name}}}}}");
        if !text.contains(&key) {
            bail!("deck template has no {key}");
        }
        text = text.replace(&key, value);
    }
    if let Some(start) = text.find("{{") {
        let end = text[start..].find("}}").map(|end| start + end + 2).unwrap_or(text.len());
        bail!("deck template placeholder {} left unfilled", &text[start..end]);
    }
    Ok(text)
}

/// Formats a number for a deck in plain SPICE notation.
pub fn number(value: f64) -> String {
    format!("{value:.6e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_every_placeholder() {
        let text = fill("* {{a}} and {{b}}\n", &[("a", "x".into()), ("b", "y".into())]).unwrap();
        assert_eq!(text, "* x and y\n");
    }

    #[test]
    fn unfilled_or_unknown_placeholders_fail() {
        assert!(fill("* {{a}} {{b}}", &[("a", "x".into())]).is_err());
        assert!(fill("* {{a}}", &[("a", "x".into()), ("c", "z".into())]).is_err());
    }

    #[test]
    fn templates_parse_as_filled() {
        for template in [TRANSIENT, LEAKAGE] {
            assert!(template.starts_with("* ibra"), "a deck's first line is its title");
            assert!(template.contains(".options klu"), "every deck runs KLU");
        }
    }
}
