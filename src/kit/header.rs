use crate::liberty::reader::{is_cell_start, library, statements, Attributes, Source};
use crate::model::{Corner, Header};
use anyhow::{bail, Context, Result};
use std::fs::File;
use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};

const LIBRARY: &str = "sky130_fd_sc_hd";

// header

pub fn parse_header(text: &str, file: &str) -> Result<Header> {
    let (_, top) = statements(&Source::new(text, file, "header", 1), text, 0, 0)?;
    let (name, children) = library(&top, file)?;
    let attributes = Attributes::new(file, children);

    let number = |key: &str| attributes.number(key).map(|(number, _)| number);
    let percent = |key: &str| attributes.percent(key).map(|(number, _)| number);

    for edge in ["rise", "fall"] {
        let lower_key = format!("slew_lower_threshold_pct_{edge}");
        let upper_key = format!("slew_upper_threshold_pct_{edge}");
        let (lower, line) = attributes.percent(&lower_key)?;
        let (upper, _) = attributes.percent(&upper_key)?;
        if lower >= upper {
            bail!("{}:{}: {} ({}) is not below {} ({})", file, line, lower_key, lower, upper_key, upper);
        }
    }

    let (derate, line) = attributes.number("slew_derate_from_library")?;
    if !(derate > 0.0 && derate <= 1.0) {
        bail!("{}:{}: slew_derate_from_library is {}, outside (0, 1]", file, line, derate);
    }

    Ok(Header {
        file: file.to_string(),
        library: name,
        nom_process: number("nom_process")?,
        nom_voltage: number("nom_voltage")?,
        nom_temperature: number("nom_temperature")?,
        input_threshold_pct_rise: percent("input_threshold_pct_rise")?,
        input_threshold_pct_fall: percent("input_threshold_pct_fall")?,
        output_threshold_pct_rise: percent("output_threshold_pct_rise")?,
        output_threshold_pct_fall: percent("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: percent("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: percent("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: percent("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: percent("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: derate,
        time_unit: attributes.unit("time_unit", "s")?,
        voltage_unit: attributes.unit("voltage_unit", "V")?,
        current_unit: attributes.unit("current_unit", "A")?,
        pulling_resistance_unit: attributes.unit("pulling_resistance_unit", "ohm")?,
        leakage_power_unit: attributes.unit("leakage_power_unit", "W")?,
        capacitive_load_unit: attributes.capacitance()?,
    })
}

// kit libraries run to tens of megabytes, so read lines only up to the first cell
pub fn read_header(path: &Path) -> Result<Header> {
    let file = File::open(path).with_context(|| format!("{}: cannot open", path.display()))?;
    let mut text = String::new();
    for (index, line) in BufReader::new(file).lines().enumerate() {
        let line = line.with_context(|| format!("{}:{}: cannot read", path.display(), index + 1))?;
        if is_cell_start(&line) {
            break;
        }
        text.push_str(&line);
        text.push('\n');
    }
    parse_header(&text, &path.display().to_string())
}

// corner selection

pub fn find_corner_liberty(dir: &Path, corner: &Corner) -> Result<PathBuf> {
    let prefix = format!("{}__{}_", LIBRARY, corner.process);
    let entries = std::fs::read_dir(dir).with_context(|| format!("{}: cannot list", dir.display()))?;

    let mut matches = Vec::new();
    for entry in entries {
        let path = entry.with_context(|| format!("{}: cannot list", dir.display()))?.path();
        let name = path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
        if !name.starts_with(&prefix) || !name.ends_with(".lib") {
            continue;
        }
        let header = read_header(&path)?;
        let voltage = (header.nom_voltage - corner.vdd).abs() < 1e-6;
        let temperature = (header.nom_temperature - corner.temp).abs() < 1e-6;
        if voltage && temperature {
            matches.push(name);
        }
    }

    // variants such as _ccsnoise carry the same library name as the plain
    // file, which is taken by its shorter file name
    let shortest = matches.iter().map(String::len).min();
    matches.retain(|name| Some(name.len()) == shortest);
    matches.sort();
    match matches.as_slice() {
        [name] => Ok(dir.join(name)),
        [] => bail!(
            "corner {}: no {}*.lib in {} has nom_voltage {} and nom_temperature {}",
            corner.name,
            prefix,
            dir.display(),
            corner.vdd,
            corner.temp
        ),
        several => bail!("corner {}: several kit libraries match ({})", corner.name, several.join(", ")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::reader::{capacitance_unit, unit};

    fn input(path: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").join(path)
    }

    fn kit_lib() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install");
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib")
    }

    fn corner(name: &str, vdd: f64, temp: f64) -> Corner {
        Corner { name: name.into(), process: name.into(), vdd, temp }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1e-30)
    }

    #[test]
    fn reads_kit_header() {
        let header = read_header(&input("fixtures/kit/tt_025C_1v80_header.lib")).unwrap();
        assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
        assert_eq!(header.nom_process, 1.0);
        assert_eq!(header.nom_voltage, 1.8);
        assert_eq!(header.nom_temperature, 25.0);
        assert_eq!(header.input_threshold_pct_rise, 50.0);
        assert_eq!(header.output_threshold_pct_fall, 50.0);
        assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
        assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.time_unit.text, "1ns");
        assert!(close(header.time_unit.si, 1e-9));
        assert!(close(header.voltage_unit.si, 1.0));
        assert!(close(header.current_unit.si, 1e-3));
        assert!(close(header.pulling_resistance_unit.si, 1e3));
        assert!(close(header.leakage_power_unit.si, 1e-9));
        assert_eq!(header.capacitive_load_unit.text, "pf");
        assert!(close(header.capacitive_load_unit.si, 1e-12));
    }

    #[test]
    fn garbled_line_is_named() {
        let error = read_header(&input("cases/kit/garbled_header.lib")).unwrap_err().to_string();
        assert!(error.contains("garbled_header.lib:152:"), "{error}");
    }

    #[test]
    fn missing_key_is_named() {
        let error = read_header(&input("cases/kit/missing_key_header.lib")).unwrap_err().to_string();
        assert!(error.contains("missing_key_header.lib"), "{error}");
        assert!(error.contains("missing nom_temperature"), "{error}");
    }

    #[test]
    fn reads_other_thresholds() {
        let header = read_header(&input("cases/kit/thresholds_header.lib")).unwrap();
        assert_eq!(header.slew_lower_threshold_pct_rise, 30.0);
        assert_eq!(header.slew_lower_threshold_pct_fall, 30.0);
        assert_eq!(header.slew_upper_threshold_pct_rise, 70.0);
        assert_eq!(header.slew_upper_threshold_pct_fall, 70.0);
        assert_eq!(header.input_threshold_pct_rise, 40.0);
        assert_eq!(header.input_threshold_pct_fall, 40.0);
        assert_eq!(header.output_threshold_pct_rise, 60.0);
        assert_eq!(header.output_threshold_pct_fall, 60.0);
    }

    #[test]
    fn bad_thresholds_are_refused() {
        let text = std::fs::read_to_string(input("fixtures/kit/tt_025C_1v80_header.lib")).unwrap();
        let over = text.replace("input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : 150.0;");
        let error = parse_header(&over, "over.lib").unwrap_err().to_string();
        assert!(error.starts_with("over.lib:148:"), "{error}");

        let crossed = text.replace("slew_lower_threshold_pct_rise : 20.000000000;", "slew_lower_threshold_pct_rise : 90.0;");
        let error = parse_header(&crossed, "crossed.lib").unwrap_err().to_string();
        assert!(error.starts_with("crossed.lib:158:"), "{error}");
    }

    #[test]
    fn units() {
        assert!(close(unit("1ns", "s").unwrap(), 1e-9));
        assert!(close(unit("1ps", "s").unwrap(), 1e-12));
        assert!(close(unit("1kohm", "ohm").unwrap(), 1e3));
        assert!(close(unit("1ohm", "ohm").unwrap(), 1.0));
        assert!(close(unit("1mA", "A").unwrap(), 1e-3));
        assert!(close(capacitance_unit(1.0, "ff").unwrap(), 1e-15));
        assert!(close(capacitance_unit(1.0, "pf").unwrap(), 1e-12));
        assert_eq!(unit("1xs", "s"), None);
        assert_eq!(unit("ns", "s"), None);
        assert_eq!(unit("1nV", "s"), None);
        assert_eq!(capacitance_unit(1.0, "pV"), None);

        let text = std::fs::read_to_string(input("fixtures/kit/tt_025C_1v80_header.lib")).unwrap();
        let femto = text.replace("capacitive_load_unit(1.0000000000, \"pf\")", "capacitive_load_unit(1, \"ff\")");
        let header = parse_header(&femto, "femto.lib").unwrap();
        assert_eq!(header.capacitive_load_unit.text, "ff");
        assert!(close(header.capacitive_load_unit.si, 1e-15));

        let garbled = text.replace("time_unit : \"1ns\";", "time_unit : \"1 nanosecond\";");
        let error = parse_header(&garbled, "garbled.lib").unwrap_err().to_string();
        assert!(error.starts_with("garbled.lib:15:"), "{error}");
    }

    #[test]
    fn picks_kit_corners() {
        let dir = kit_lib();
        let pick = |corner: Corner| find_corner_liberty(&dir, &corner).unwrap();
        assert_eq!(pick(corner("tt", 1.8, 25.0)), dir.join("sky130_fd_sc_hd__tt_025C_1v80.lib"));
        assert_eq!(pick(corner("ss", 1.6, 100.0)), dir.join("sky130_fd_sc_hd__ss_100C_1v60.lib"));
        assert_eq!(pick(corner("ff", 1.95, -40.0)), dir.join("sky130_fd_sc_hd__ff_n40C_1v95.lib"));
    }

    #[test]
    fn unmatched_corner_fails() {
        let error = find_corner_liberty(&kit_lib(), &corner("tt", 1.23, 25.0)).unwrap_err().to_string();
        assert!(error.contains("corner tt"), "{error}");
    }
}
