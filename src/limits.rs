use anyhow::{Context, Result};
use std::path::Path;

pub const LIMITS: &str = "signoff/igrc.limits.toml";

// the specification's [vars] and corners, as signoff reads them
pub struct Limits {
    shown: String,
    table: toml::Table,
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits> {
        let shown = path.display().to_string();
        let text = std::fs::read_to_string(path).with_context(|| format!("{shown}: cannot read the specification"))?;
        let table: toml::Table = toml::from_str(&text).with_context(|| format!("{shown}: not TOML"))?;
        Ok(Limits { shown, table })
    }

    // a number of [vars], which the specification may write as a string
    pub fn var(&self, key: &str) -> Result<f64> {
        let shown = &self.shown;
        let vars = self.table.get("vars").and_then(|vars| vars.as_table()).with_context(|| format!("{shown}: no [vars]"))?;
        let value = vars.get(key).with_context(|| format!("{shown}: [vars] has no {key}"))?;
        let parsed = match value {
            toml::Value::String(text) => text.trim().parse::<f64>().ok(),
            toml::Value::Integer(whole) => Some(*whole as f64),
            toml::Value::Float(float) => Some(*float),
            _ => None,
        };
        parsed.with_context(|| format!("{shown}: [vars] {key} = {value} is not a number"))
    }

    // a corner marked unlike_kit is not compared with the kit's tables
    pub fn unlike_kit(&self, corner: &str) -> Result<bool> {
        let shown = &self.shown;
        let corners = self.table.get("corner").and_then(|corners| corners.as_array()).with_context(|| format!("{shown}: no [[corner]]"))?;
        let found = corners
            .iter()
            .find(|entry| entry.get("name").and_then(|name| name.as_str()) == Some(corner))
            .with_context(|| format!("{shown}: no [[corner]] named {corner}"))?;
        Ok(found.get("unlike_kit").is_some())
    }

    pub fn shown(&self) -> &str {
        &self.shown
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn written(name: &str, text: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("igrc-limits-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn the_specification_gives_its_vars_and_compares_every_corner_with_the_kit() {
        let limits = Limits::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join(LIMITS)).unwrap();
        assert_eq!(limits.var("driver_median_pct").unwrap(), 25.0);
        assert_eq!(limits.var("wire_ps").unwrap(), 2.0);
        assert_eq!([limits.unlike_kit("tt").unwrap(), limits.unlike_kit("ss").unwrap(), limits.unlike_kit("ff").unwrap()], [false, false, false]);
        assert!(limits.unlike_kit("typ").unwrap_err().to_string().contains("no [[corner]] named typ"));
        assert!(limits.var("nokit_pct").unwrap_err().to_string().contains("[vars] has no nokit_pct"));

        // a corner that a specification marks
        let marked = "[[corner]]\nname = \"tt\"\n\n[[corner]]\nname = \"ss\"\nunlike_kit = \"shifted\"\n";
        let marked = Limits::read(&written("marked.toml", marked)).unwrap();
        assert_eq!([marked.unlike_kit("tt").unwrap(), marked.unlike_kit("ss").unwrap()], [false, true]);
    }

    #[test]
    fn missing_garbled_and_unreadable_values_name_the_file() {
        let missing = Limits::read(Path::new("tests/cases/no_such_limits.toml")).err().unwrap();
        assert!(missing.to_string().contains("no_such_limits.toml: cannot read"), "{missing}");
        let garbled = Limits::read(&written("garbled.toml", "[vars\n")).err().unwrap();
        assert!(garbled.to_string().contains("garbled.toml: not TOML"), "{garbled}");
        let text = Limits::read(&written("text.toml", "[vars]\ndriver_median_pct = \"most\"\n")).unwrap();
        assert!(text.var("driver_median_pct").unwrap_err().to_string().contains("driver_median_pct = \"most\" is not a number"));
        let bare = Limits::read(&written("bare.toml", "kind = \"models\"\n")).unwrap();
        assert!(bare.var("wire_pct").unwrap_err().to_string().contains("no [vars]"));
        assert!(bare.unlike_kit("tt").unwrap_err().to_string().contains("no [[corner]]"));
    }
}
