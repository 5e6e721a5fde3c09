use anyhow::{bail, Result};
use std::collections::BTreeMap;

pub type Point = BTreeMap<String, f64>;

const POINT: &str = "igrc_point";
const DONE: &str = "igrc_done";

pub fn error_line(line: &str) -> bool {
    let trimmed = line.trim_start();
    let lower = trimmed.to_ascii_lowercase();
    lower.starts_with("error")
        || lower.contains("failed!")
        || lower.contains("timestep too small")
        || lower.contains("simulation(s) aborted")
        || lower.starts_with("fatal")
        || lower.contains("no such vector")
        || lower.contains("no such variable")
}

// ngspice prints measure names in lower case
fn value_of(line: &str, name: &str) -> Option<Option<f64>> {
    let trimmed = line.trim_start();
    if trimmed.len() < name.len() || !trimmed[..name.len()].eq_ignore_ascii_case(name) {
        return None;
    }
    let rest = &trimmed[name.len()..];
    if !rest.starts_with([' ', '\t', '=']) {
        return None;
    }
    let rest = rest.trim_start().strip_prefix('=')?;
    let number = rest.split_whitespace().next().unwrap_or("");
    Some(number.parse::<f64>().ok().filter(|value| value.is_finite()))
}

pub fn parse_points(log: &str, deck: &str, names: &[&str], points: usize) -> Result<Vec<Point>> {
    parse_points_with(log, deck, names, &[], points)
}

// The optional measures are read as strictly as the others but may be absent from a point.
pub fn parse_points_with(log: &str, deck: &str, names: &[&str], optional: &[&str], points: usize) -> Result<Vec<Point>> {
    let mut found: Vec<Point> = Vec::new();
    let mut done = false;
    let lines: Vec<&str> = log.lines().collect();
    for (number, line) in lines.iter().enumerate() {
        let at = number + 1;
        if error_line(line) {
            let cause = lines.get(number + 1).map(|next| next.trim()).filter(|next| !next.is_empty());
            match cause {
                Some(cause) => bail!("{deck}: ngspice reports at log line {at}: {} / {cause}", line.trim()),
                None => bail!("{deck}: ngspice reports at log line {at}: {}", line.trim()),
            }
        }
        let trimmed = line.trim();
        if trimmed.starts_with(POINT) {
            if done {
                bail!("{deck}: log line {at}: point after {DONE}");
            }
            found.push(Point::new());
            continue;
        }
        if trimmed == DONE {
            done = true;
            continue;
        }
        for name in names.iter().chain(optional) {
            let Some(value) = value_of(line, name) else { continue };
            let Some(point) = found.last_mut() else {
                bail!("{deck}: log line {at}: measure {name} before the first point");
            };
            let Some(value) = value else {
                bail!("{deck}: log line {at}: garbled measure line: {trimmed}");
            };
            if point.insert(name.to_string(), value).is_some() {
                bail!("{deck}: log line {at}: measure {name} given twice in point {}", found.len() - 1);
            }
        }
    }
    if !done {
        bail!("{deck}: the log ends before {DONE}, so the loop did not finish");
    }
    if found.len() != points {
        bail!("{deck}: {} points in the log, {} expected", found.len(), points);
    }
    for (index, point) in found.iter().enumerate() {
        for name in names {
            if !point.contains_key(*name) {
                bail!("{deck}: measure {name} missing in point {index}");
            }
        }
    }
    Ok(found)
}

// per point, None where missing or garbled
pub fn optional_values(log: &str, name: &str) -> Vec<Option<f64>> {
    let mut found: Vec<Option<f64>> = Vec::new();
    for line in log.lines() {
        if line.trim().starts_with(POINT) {
            found.push(None);
            continue;
        }
        if let (Some(slot), Some(Some(value))) = (found.last_mut(), value_of(line, name)) {
            *slot = Some(value);
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "Circuit: t\nigrc_point 5e-12 1e-15\nNo. of Data Rows : 1194\n\
cell_rise           =  1.121592e-10 targ=  1.195493e-09 trig=  1.083333e-09\n\
rise_transition     =  2.0e-11 targ=  1.2e-09 trig=  1.1e-09\n\
igrc_point 5e-12 2e-15\ncell_rise = 1.3e-10\nrise_transition = 2.5e-11 targ= 1 trig= 1\nigrc_done\n";

    #[test]
    fn good_log() {
        let points = parse_points(GOOD, "d.sp", &["cell_rise", "rise_transition"], 2).unwrap();
        assert_eq!(points[0]["cell_rise"], 1.121592e-10);
        assert_eq!(points[1]["rise_transition"], 2.5e-11);
    }

    #[test]
    fn failed_measure() {
        let log = GOOD.replace(
            "cell_rise = 1.3e-10\n",
            "Error: measure  cell_rise  trig(TRIG) : out of interval\n meas tran cell_rise trig v(a) val=0.9 rise=3 failed!\n",
        );
        let error = parse_points(&log, "d.sp", &["cell_rise", "rise_transition"], 2).unwrap_err();
        assert!(error.to_string().contains("d.sp: ngspice reports at log line 7"), "{error}");
    }

    #[test]
    fn missing_measure() {
        let log = GOOD.replace("cell_rise = 1.3e-10\n", "");
        let error = parse_points(&log, "d.sp", &["cell_rise", "rise_transition"], 2).unwrap_err();
        assert!(error.to_string().contains("measure cell_rise missing in point 1"), "{error}");
    }

    #[test]
    fn garbled_line() {
        let log = GOOD.replace("cell_rise = 1.3e-10", "cell_rise = 1.3x-10");
        let error = parse_points(&log, "d.sp", &["cell_rise", "rise_transition"], 2).unwrap_err();
        assert!(error.to_string().contains("garbled measure line"), "{error}");
    }

    #[test]
    fn an_optional_measure_may_be_absent_but_not_garbled() {
        let points = parse_points_with(GOOD, "d.sp", &["cell_rise"], &["rise_transition", "cell_fall"], 2).unwrap();
        assert_eq!((points[0].get("rise_transition"), points[0].get("cell_fall")), (Some(&2.0e-11), None));
        let garbled = GOOD.replace("rise_transition = 2.5e-11", "rise_transition = 2.5q-11");
        let error = parse_points_with(&garbled, "d.sp", &["cell_rise"], &["rise_transition"], 2).unwrap_err();
        assert!(error.to_string().contains("garbled measure line"), "{error}");
        let twice = GOOD.replace("rise_transition = 2.5e-11", "rise_transition = 2.5e-11\nrise_transition = 2.6e-11");
        assert!(parse_points_with(&twice, "d.sp", &["cell_rise"], &["rise_transition"], 2).is_err());
    }

    #[test]
    fn unfinished_loop_and_wrong_count() {
        let cut = GOOD.replace("igrc_done\n", "");
        assert!(parse_points(&cut, "d.sp", &["cell_rise", "rise_transition"], 2).is_err());
        assert!(parse_points(GOOD, "d.sp", &["cell_rise", "rise_transition"], 3).is_err());
    }

    #[test]
    fn names_match_in_any_case() {
        let log = "igrc_point 0\nrise_charge_clk = -2e-15 from= 1 to= 2\nigrc_done\n";
        let points = parse_points(log, "d.sp", &["rise_charge_CLK"], 1).unwrap();
        assert_eq!(points[0]["rise_charge_CLK"], -2e-15);
    }

    #[test]
    fn similar_names_kept_apart() {
        let log = "igrc_point 0\ncell_rise_clk1 = 2e-10\ncell_rise = 1e-10\nigrc_done\n";
        let points = parse_points(log, "d.sp", &["cell_rise", "cell_rise_clk1"], 1).unwrap();
        assert_eq!(points[0]["cell_rise"], 1e-10);
        assert_eq!(points[0]["cell_rise_clk1"], 2e-10);
    }

    #[test]
    fn optional_values_per_point() {
        let log =
            "d0 = 9\nigrc_point 1\nd0 = 2.5e-10 targ= 1\nigrc_point 2\nd0x = 3\nigrc_point 3\nD0 = 4e-10\nigrc_point 4\nd0 = 4x-10\nigrc_done\n";
        assert_eq!(optional_values(log, "d0"), [Some(2.5e-10), None, Some(4e-10), None]);
        assert!(optional_values("d0 = 1\n", "d0").is_empty());
    }
}
