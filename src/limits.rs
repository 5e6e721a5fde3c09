use anyhow::{bail, ensure, Context, Result};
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
        let found = self
            .corners()?
            .iter()
            .find(|entry| entry.get("name").and_then(|name| name.as_str()) == Some(corner))
            .with_context(|| format!("{shown}: no [[corner]] named {corner}"))?;
        Ok(found.get("unlike_kit").is_some())
    }

    pub fn shown(&self) -> &str {
        &self.shown
    }

    fn corners(&self) -> Result<&Vec<toml::Value>> {
        self.table.get("corner").and_then(|corners| corners.as_array()).with_context(|| format!("{}: no [[corner]]", self.shown))
    }

    fn corner_names(&self) -> Result<Vec<String>> {
        let shown = &self.shown;
        self.corners()?
            .iter()
            .map(|entry| entry.get("name").and_then(|name| name.as_str()).map(String::from).with_context(|| format!("{shown}: a [[corner]] without a name")))
            .collect()
    }
}

pub const CONFIGURATION: &str = "signoff/igrc.toml";

// Corners of the specification whose Liberty the sign-off configuration leaves out. signoff only notes
// such a corner, so the pending list must name each one as NAME:liberty:CORNER/present.
pub fn corners_left_out(limits: &Limits, configuration: &Path) -> Result<Vec<String>> {
    let shown = configuration.display();
    let text = std::fs::read_to_string(configuration).with_context(|| format!("{shown}: cannot read the sign-off configuration"))?;
    let table: toml::Table = toml::from_str(&text).with_context(|| format!("{shown}: not TOML"))?;
    let mut given = Vec::new();
    for entry in table.get("corner").and_then(|corners| corners.as_array()).map_or(&[][..], |corners| corners.as_slice()) {
        let name = entry.get("name").and_then(|name| name.as_str()).with_context(|| format!("{shown}: a [[corner]] without a name"))?;
        let globs = entry.get("lib").and_then(|lib| lib.as_array()).with_context(|| format!("{shown}: corner {name} has no lib list"))?;
        ensure!(!globs.is_empty(), "{shown}: corner {name} has an empty lib list");
        given.push(name.to_string());
    }
    let names = limits.corner_names()?;
    if let Some(unknown) = given.iter().find(|name| !names.contains(name)) {
        bail!("{shown}: corner {unknown} is not in {}", limits.shown);
    }
    Ok(names.into_iter().filter(|name| !given.contains(name)).collect())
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

    // the own check that stands in for signoff's, which fails no item for a corner without lib
    #[test]
    fn every_corner_left_out_stands_on_signoff_pending() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let limits = Limits::read(&root.join(LIMITS)).unwrap();
        let left_out = corners_left_out(&limits, &root.join(CONFIGURATION)).unwrap();
        let pending = std::fs::read_to_string(root.join("signoff/pending")).unwrap();
        let mut listed: Vec<String> = pending
            .lines()
            .filter_map(|line| line.split_whitespace().next())
            .filter_map(|key| key.strip_prefix("igrc:liberty:").and_then(|item| item.strip_suffix("/present")))
            .filter(|item| !item.contains('/'))
            .map(String::from)
            .collect();
        listed.sort();
        let mut expected = left_out.clone();
        expected.sort();
        assert_eq!(listed, expected);
        assert_eq!(left_out, ["ss"]);
    }

    #[test]
    fn corners_left_out_of_a_configuration() {
        let limits = "[[corner]]\nname = \"tt\"\n\n[[corner]]\nname = \"ss\"\n\n[[corner]]\nname = \"ff\"\n";
        let limits = Limits::read(&written("three.toml", limits)).unwrap();
        let corner = |name: &str| format!("[[corner]]\nname = \"{name}\"\nlib = [\"lib/{name}/*.lib\"]\n\n");
        let left = |text: &str| corners_left_out(&limits, &written("configuration.toml", text));
        assert_eq!(left(&[corner("tt"), corner("ss"), corner("ff")].concat()).unwrap(), Vec::<String>::new());
        assert_eq!(left(&[corner("ff"), corner("tt")].concat()).unwrap(), ["ss"]);
        assert_eq!(left(&[corner("ss"), corner("tt")].concat()).unwrap(), ["ff"]);
        assert_eq!(left("include = \"x\"\n").unwrap(), ["tt", "ss", "ff"]);

        // a corner the specification lacks, a corner without lib and a garbled or missing file fail
        assert!(left(&corner("typ")).unwrap_err().to_string().contains("corner typ is not in"));
        assert!(left("[[corner]]\nname = \"tt\"\n").unwrap_err().to_string().contains("corner tt has no lib list"));
        assert!(left("[[corner]]\nname = \"tt\"\nlib = []\n").unwrap_err().to_string().contains("corner tt has an empty lib list"));
        assert!(left("[[corner]\n").unwrap_err().to_string().contains("configuration.toml: not TOML"));
        let missing = corners_left_out(&limits, Path::new("tests/cases/no_such_configuration.toml")).unwrap_err();
        assert!(missing.to_string().contains("cannot read the sign-off configuration"), "{missing}");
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
