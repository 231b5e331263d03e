use crate::error::Result;
use std::collections::BTreeMap;
use std::path::Path;

/// Fails on a placeholder without a value and on a value without a placeholder.
pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut output = String::with_capacity(template.len());
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        output.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else {
            crate::fail!("template: '{{{{' without '}}}}' near: {}", &rest[start..rest.len().min(start + 40)]);
        };
        let name = after[..end].trim();
        match values.get(name) {
            Some(value) => output.push_str(value),
            None => crate::fail!("template: no value for placeholder {{{{{name}}}}}"),
        }
        used.insert(name.to_string());
        rest = &after[end + 2..];
    }
    output.push_str(rest);
    if let Some(unused) = values.keys().find(|key| !used.contains(**key)) {
        crate::fail!("template: value '{unused}' has no placeholder");
    }
    Ok(output)
}

pub fn load(name: &str) -> Result<String> {
    crate::files::read(crate::paths::in_root(Path::new("decks").join(name))?)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&'static str, &str)]) -> BTreeMap<&'static str, String> {
        pairs.iter().map(|(k, v)| (*k, v.to_string())).collect()
    }

    #[test]
    fn fills_placeholders_and_keeps_spice_braces() {
        let text = render("v1 {{node}} 0 {vdd}\n.tran {{step}} 1n", &values(&[("node", "in"), ("step", "1p")])).unwrap();
        assert_eq!(text, "v1 in 0 {vdd}\n.tran 1p 1n");
    }

    #[test]
    fn missing_value_fails() {
        assert!(render("{{node}} {{other}}", &values(&[("node", "x")])).is_err());
    }

    #[test]
    fn unused_value_fails() {
        assert!(render("{{node}}", &values(&[("node", "x"), ("spare", "y")])).is_err());
    }

    #[test]
    fn unclosed_placeholder_fails() {
        assert!(render("a {{node", &values(&[("node", "x")])).is_err());
    }

    #[test]
    fn a_missing_template_names_its_path() {
        let error = load("no-such-template.sp").unwrap_err();
        assert!(error.0.contains("decks/no-such-template.sp"), "{error}");
    }
}
