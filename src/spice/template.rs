use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

pub type Params = BTreeMap<String, String>;

#[derive(Clone, Debug, PartialEq)]
pub struct Origin {
    pub file: String,
    pub line: usize,
}

// rendered text with the origin of each line
#[derive(Clone, Debug, PartialEq)]
pub struct Deck {
    pub text: String,
    pub origins: Vec<Origin>,
}

impl Deck {
    pub fn origin(&self, index: usize) -> Option<&Origin> {
        self.origins.get(index)
    }

    // template line of a measure
    pub fn measure_origin(&self, name: &str) -> Option<(usize, &Origin)> {
        self.text.lines().enumerate().find_map(|(index, line)| {
            let words: Vec<&str> = line.split_whitespace().take(3).collect();
            let found = matches!(words.as_slice(), [command, _, measure]
                if (command.eq_ignore_ascii_case("meas") || command.eq_ignore_ascii_case(".meas")
                    || command.eq_ignore_ascii_case("measure") || command.eq_ignore_ascii_case(".measure"))
                    && measure.eq_ignore_ascii_case(name));
            if found {
                self.origin(index).map(|origin| (index + 1, origin))
            } else {
                None
            }
        })
    }
}

pub fn render(template: &str, params: &Params, source: &str) -> Result<Deck> {
    let folder = Path::new(source).parent().unwrap_or(Path::new(""));
    let mut deck = Deck { text: String::with_capacity(template.len()), origins: Vec::new() };
    render_into(&mut deck, template, params, source, folder, "", 0)?;
    Ok(deck)
}

// a line holding only {{include NAME}} takes the lines of NAME, rendered with the same parameters
fn render_into(deck: &mut Deck, template: &str, params: &Params, source: &str, folder: &Path, indent: &str, depth: usize) -> Result<()> {
    for (number, line) in template.lines().enumerate() {
        let at = || format!("{}:{}", source, number + 1);
        let trimmed = line.trim();
        if let Some(name) = trimmed.strip_prefix("{{include ").and_then(|rest| rest.strip_suffix("}}")) {
            if depth > 4 {
                bail!("{}: includes nested too deep", at());
            }
            let path = folder.join(name.trim());
            let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read included template {}", at(), path.display()))?;
            let lead = &line[..line.len() - line.trim_start().len()];
            render_into(deck, &text, params, &path.display().to_string(), folder, &format!("{indent}{lead}"), depth + 1)?;
            continue;
        }
        let mut out = String::from(indent);
        let mut rest = line;
        while let Some(start) = rest.find("{{") {
            out.push_str(&rest[..start]);
            let after = &rest[start + 2..];
            let Some(end) = after.find("}}") else {
                bail!("{}: unterminated {{{{ in deck template", at());
            };
            let name = after[..end].trim();
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("{}: bad template parameter {{{{{}}}}}", at(), name);
            }
            let Some(value) = params.get(name) else {
                bail!("{}: unknown template parameter {}", at(), name);
            };
            out.push_str(value);
            rest = &after[end + 2..];
        }
        if rest.contains("}}") {
            bail!("{}: stray }}}} in deck template", at());
        }
        out.push_str(rest);
        for _ in out.lines() {
            deck.origins.push(Origin { file: source.to_string(), line: number + 1 });
        }
        if out.is_empty() {
            deck.origins.push(Origin { file: source.to_string(), line: number + 1 });
        }
        deck.text.push_str(&out);
        deck.text.push('\n');
    }
    Ok(())
}

pub fn render_file(path: &Path, params: &Params) -> Result<Deck> {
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
        assert_eq!(deck.text, "title\nvdd vpwr 0 {vdd}\n.param slew=1e-10\n");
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

    #[test]
    fn every_line_knows_its_template_line() {
        let text = "title\n{{sources}}\n\nmeas tran cell_rise trig v(a) val=0.9 rise=1\n";
        let deck = render(text, &params(&[("sources", "va a 0 0\nvb b 0 0")]), "decks/t.sp").unwrap();
        let lines: Vec<usize> = deck.origins.iter().map(|origin| origin.line).collect();
        assert_eq!(lines, [1, 2, 2, 3, 4]);
        assert_eq!(deck.text.lines().count(), deck.origins.len());
        let (deck_line, origin) = deck.measure_origin("CELL_RISE").unwrap();
        assert_eq!((deck_line, origin.line, origin.file.as_str()), (5, 4, "decks/t.sp"));
        assert!(deck.measure_origin("cell_fall").is_none());
    }

    #[test]
    fn included_lines_keep_their_own_file() {
        let folder = std::env::temp_dir().join(format!("igrc-template-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("part.sp"), "* part\nmeas tran {{name}} max v(q)\n").unwrap();
        let main = folder.join("main.sp");
        let deck = render("title\n  {{include part.sp}}\nend\n", &params(&[("name", "peak")]), &main.display().to_string()).unwrap();
        assert_eq!(deck.text, "title\n  * part\n  meas tran peak max v(q)\nend\n");
        let (_, origin) = deck.measure_origin("peak").unwrap();
        assert!(origin.file.ends_with("part.sp") && origin.line == 2, "{origin:?}");
        assert_eq!(deck.origin(3).unwrap().line, 3);
        let missing = render("title\n{{include nokit.sp}}\n", &params(&[]), &main.display().to_string()).unwrap_err();
        assert!(missing.to_string().contains("main.sp:2: cannot read included template"), "{missing}");
        let _ = std::fs::remove_dir_all(&folder);
    }
}
