//! Deck templates with `{{name}}` fields.

use std::collections::BTreeMap;
use std::path::Path;

use crate::{fail, Result};

/// Fills every `{{name}}` field. A field with no value, or a value with no field, is an error,
/// so a template and its caller can't drift apart unnoticed.
pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(open) = rest.find("{{") {
        out.push_str(&rest[..open]);
        let after = &rest[open + 2..];
        let Some(close) = after.find("}}") else {
            fail!("template field opened and never closed near '{}'", &rest[open..(open + 20).min(rest.len())])
        };
        let name = &after[..close];
        match values.get(name) {
            Some(v) => {
                out.push_str(v);
                used.insert(name.to_string());
            }
            None => fail!("template field {{{{{name}}}}} has no value"),
        }
        rest = &after[close + 2..];
    }
    out.push_str(rest);
    for key in values.keys() {
        if !used.contains(*key) {
            fail!("value {key} has no field in the template");
        }
    }
    Ok(out)
}

/// Reads a template from the project's `decks/` folder.
pub fn load(decks: &Path, name: &str) -> Result<String> {
    let path = decks.join(name);
    std::fs::read_to_string(&path).map_err(|e| crate::Error(format!("{}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&'static str, &str)]) -> BTreeMap<&'static str, String> {
        pairs.iter().map(|(k, v)| (*k, v.to_string())).collect()
    }

    #[test]
    fn fills_fields() {
        let out = render("a {{x}} b {{y}} {{x}}", &values(&[("x", "1"), ("y", "2")])).unwrap();
        assert_eq!(out, "a 1 b 2 1");
    }

    #[test]
    fn missing_value_fails() {
        assert!(render("a {{x}}", &values(&[])).is_err());
    }

    #[test]
    fn unused_value_fails() {
        assert!(render("a", &values(&[("x", "1")])).is_err());
    }

    #[test]
    fn unclosed_field_fails() {
        assert!(render("a {{x", &values(&[("x", "1")])).is_err());
    }
}
