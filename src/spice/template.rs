use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

pub type Params = BTreeMap<String, String>;

pub fn render(template: &str, params: &Params, source: &str) -> Result<String> {
    let mut out = String::with_capacity(template.len());
    for (number, line) in template.lines().enumerate() {
        let mut rest = line;
        while let Some(start) = rest.find("{{") {
            out.push_str(&rest[..start]);
            let after = &rest[start + 2..];
            let Some(end) = after.find("}}") else {
                bail!("{}:{}: unterminated {{{{ in deck template", source, number + 1);
            };
            let name = after[..end].trim();
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("{}:{}: bad template parameter {{{{{}}}}}", source, number + 1, name);
            }
            let Some(value) = params.get(name) else {
                bail!("{}:{}: unknown template parameter {}", source, number + 1, name);
            };
            out.push_str(value);
            rest = &after[end + 2..];
        }
        if rest.contains("}}") {
            bail!("{}:{}: stray }}}} in deck template", source, number + 1);
        }
        out.push_str(rest);
        out.push('\n');
    }
    Ok(out)
}

pub fn render_file(path: &Path, params: &Params) -> Result<String> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read deck template", path.display()))?;
    if !text.starts_with(|c: char| c.is_ascii_alphanumeric()) {
        bail!("{}:1: a deck starts with its title line", path.display());
    }
    render(&text, params, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn params(pairs: &[(&str, &str)]) -> Params {
        pairs.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect()
    }

    #[test]
    fn fills_parameters_and_keeps_spice_braces() {
        let text = "title\nvdd vpwr 0 {vdd}\n.param slew={{slew}}\n";
        let deck = render(text, &params(&[("slew", "1e-10")]), "t.sp").unwrap();
        assert_eq!(deck, "title\nvdd vpwr 0 {vdd}\n.param slew=1e-10\n");
    }

    #[test]
    fn unknown_parameter_fails() {
        let error = render("t\n.param a={{nope}}\n", &params(&[]), "t.sp").unwrap_err();
        assert!(error.to_string().contains("t.sp:2: unknown template parameter nope"), "{error}");
    }

    #[test]
    fn unterminated_parameter_fails() {
        let error = render("t\n.param a={{slew\n", &params(&[("slew", "1")]), "t.sp").unwrap_err();
        assert!(error.to_string().contains("t.sp:2: unterminated"), "{error}");
    }

    #[test]
    fn stray_close_fails() {
        assert!(render("t\n.param a=1}}\n", &params(&[]), "t.sp").is_err());
    }
}
