use super::cells::ArcPlan;
use super::grid;
use super::job::Job;
use super::timing::timing_from;
use crate::liberty::table::interpolate;
use crate::model::{Table, Timing};
use crate::spice::measure::Point;
use crate::spice::runner::Usage;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Between {
    pub arc: String,
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub table_value: f64,
    pub ngspice: f64,
    pub error_pct: f64,
    pub share_of_bound: f64,
}

pub fn worst_between(arc: &str, name: &str, written: &Table, fresh: &Table, pct: f64, seconds: f64) -> Result<Between> {
    let mut worst: Option<Between> = None;
    for (i, slew) in fresh.index_1.iter().enumerate() {
        for (j, load) in fresh.index_2.iter().enumerate() {
            let ngspice = fresh.values[i][j];
            let table_value = interpolate(written, *slew, *load)?;
            let error = (table_value - ngspice).abs();
            let bound = (pct / 100.0 * ngspice.abs()).max(seconds);
            let candidate = Between {
                arc: arc.into(),
                table: name.into(),
                slew: *slew,
                load: *load,
                table_value,
                ngspice,
                error_pct: 100.0 * error / ngspice.abs(),
                share_of_bound: error / bound,
            };
            if worst.as_ref().is_none_or(|held| candidate.share_of_bound > held.share_of_bound) {
                worst = Some(candidate);
            }
        }
    }
    worst.context("no points between the grid")
}

fn tables_of(timing: &Timing) -> Vec<(&'static str, &Table)> {
    [
        ("cell_rise", &timing.cell_rise),
        ("rise_transition", &timing.rise_transition),
        ("cell_fall", &timing.cell_fall),
        ("fall_transition", &timing.fall_transition),
    ]
    .into_iter()
    .filter_map(|(name, table)| table.as_ref().map(|table| (name, table)))
    .collect()
}

pub fn compare_between(arc: &str, written: &Timing, fresh: &Timing, pct: f64, seconds: f64) -> Result<Vec<Between>> {
    let fresh_tables = tables_of(fresh);
    let mut found = Vec::new();
    for (name, table) in tables_of(written) {
        let (_, other) = fresh_tables.iter().find(|(other, _)| *other == name).context("between run lacks a table")?;
        found.push(worst_between(arc, name, table, other, pct, seconds)?);
    }
    Ok(found)
}

fn worst_per_table(checked: &[(f64, Vec<Between>)]) -> Vec<Between> {
    let mut worst: Vec<Between> = Vec::new();
    for item in checked.iter().flat_map(|(_, items)| items) {
        match worst.iter_mut().find(|held| held.table == item.table) {
            Some(held) if item.share_of_bound > held.share_of_bound => *held = item.clone(),
            Some(_) => {}
            None => worst.push(item.clone()),
        }
    }
    worst
}

fn miss_line(worst: &Between) -> String {
    format!(
        "{} {} between points at slew {:.4e} s, load {:.4e} F: table {:.4e} s, ngspice {:.4e} s ({:.1}%, {:.2} of the bound)",
        worst.arc, worst.table, worst.slew, worst.load, worst.table_value, worst.ngspice, worst.error_pct, worst.share_of_bound
    )
}

pub struct ArcOutcome {
    pub slews: Vec<f64>,
    pub points: Vec<Point>,
    pub timing: Timing,
    pub between: Vec<Between>,
    pub usage: Vec<(String, Usage)>,
}

impl<'a> Job<'a> {
    // tables refined at missed midpoints
    pub(crate) fn arc_tables(&self, plan: &ArcPlan, slews: &[f64], loads: &[f64], mid_loads: &[f64]) -> Result<ArcOutcome> {
        let grid = &self.config.grid;
        let derate = self.header.slew_derate_from_library;
        let mut slews = slews.to_vec();
        let mut rows: Vec<Vec<Point>> = Vec::new();
        let mut usage = Vec::new();
        let mut mids = grid::midpoints(&slews);
        let (table_run, between_run) = rayon::join(|| self.run_arc(plan, &slews, loads, "table"), || self.run_arc(plan, &mids, mid_loads, "between"));
        let (points, used) = table_run?;
        usage.push((format!("table {}", plan.name), used));
        for row in points.chunks(loads.len()) {
            rows.push(row.to_vec());
        }
        let (mut between_points, used) = between_run?;
        usage.push((format!("between {}", plan.name), used));

        let mut checked: Vec<(f64, Vec<Between>)> = Vec::new();
        for round in 0..=grid.refinements {
            let timing = timing_from(plan, &slews, loads, &rows.concat(), derate);
            let mut missed = Vec::new();
            for (index, mid) in mids.iter().enumerate() {
                let one: Vec<Point> = between_points[index * mid_loads.len()..(index + 1) * mid_loads.len()].to_vec();
                let fresh_row = timing_from(plan, &[*mid], mid_loads, &one, derate);
                let worst = compare_between(&plan.name, &timing, &fresh_row, grid.between_pct, grid.between_ps * 1e-12)?;
                if worst.iter().any(|item| item.share_of_bound > 1.0) {
                    missed.push(*mid);
                }
                checked.push((*mid, worst));
            }
            if missed.is_empty() {
                return Ok(ArcOutcome { points: rows.concat(), slews, timing, between: worst_per_table(&checked), usage });
            }
            if round == grid.refinements {
                break;
            }

            // new rows and their midpoints
            let new_mids = grid::split_midpoints(&slews, &missed)?;
            let stage = format!("refine{}", round + 1);
            let (table_run, between_run) = rayon::join(
                || self.run_arc(plan, &missed, loads, &format!("{stage}_table")),
                || self.run_arc(plan, &new_mids, mid_loads, &format!("{stage}_between")),
            );
            let (points, used) = table_run?;
            usage.push((format!("table {}", plan.name), used));
            let (points_between, used) = between_run?;
            usage.push((format!("between {}", plan.name), used));
            let mut merged: Vec<(f64, Vec<Point>)> = slews.iter().copied().zip(rows.drain(..)).collect();
            merged.extend(missed.iter().copied().zip(points.chunks(loads.len()).map(|row| row.to_vec())));
            merged.sort_by(|a, b| a.0.total_cmp(&b.0));
            slews = merged.iter().map(|(slew, _)| *slew).collect();
            rows = merged.into_iter().map(|(_, row)| row).collect();
            checked.retain(|(mid, _)| !missed.contains(mid));
            mids = new_mids;
            between_points = points_between;
        }
        let misses: Vec<String> = checked.iter().flat_map(|(_, items)| items).filter(|worst| worst.share_of_bound > 1.0).map(miss_line).collect();
        bail!("the grid misses between points after {} refinements, so no Liberty is written:\n{}", grid.refinements, misses.join("\n"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn plane(values: [[f64; 2]; 2]) -> Table {
        Table { index_1: vec![1e-11, 1e-10], index_2: vec![1e-15, 1e-14], values: values.iter().map(|row| row.to_vec()).collect() }
    }

    fn point(value: f64) -> Table {
        Table { index_1: vec![5e-11], index_2: vec![5e-15], values: vec![vec![value]] }
    }

    #[test]
    fn worst_between_picks_the_largest_share_in_both_orders() {
        let written = plane([[100e-12, 200e-12], [300e-12, 400e-12]]);
        let (slews, loads) = (vec![2e-11, 8e-11], vec![5e-15]);
        let low = interpolate(&written, 2e-11, 5e-15).unwrap();
        let high = interpolate(&written, 8e-11, 5e-15).unwrap();
        let off_high = Table { index_1: slews.clone(), index_2: loads.clone(), values: vec![vec![low], vec![high + 30e-12]] };
        let off_low = Table { index_1: slews, index_2: loads, values: vec![vec![low + 30e-12], vec![high]] };
        assert_eq!(worst_between("A_to_X", "cell_rise", &written, &off_high, 5.0, 2e-12).unwrap().slew, 8e-11);
        assert_eq!(worst_between("A_to_X", "cell_rise", &written, &off_low, 5.0, 2e-12).unwrap().slew, 2e-11);
    }

    #[test]
    fn worst_between_bound_is_percent_or_picoseconds() {
        let written = plane([[10e-12, 10e-12], [10e-12, 10e-12]]);
        assert!(worst_between("a", "t", &written, &point(11.9e-12), 5.0, 2e-12).unwrap().share_of_bound <= 1.0);
        assert!(worst_between("a", "t", &written, &point(12.1e-12), 5.0, 2e-12).unwrap().share_of_bound > 1.0);
        let large = plane([[1000e-12, 1000e-12], [1000e-12, 1000e-12]]);
        assert!(worst_between("a", "t", &large, &point(1049e-12), 5.0, 2e-12).unwrap().share_of_bound <= 1.0);
        assert!(worst_between("a", "t", &large, &point(1054e-12), 5.0, 2e-12).unwrap().share_of_bound > 1.0);
    }

    #[test]
    fn worst_per_table_keeps_the_largest_share_in_both_orders() {
        let item = |table: &str, share: f64| Between {
            arc: "A_to_X".into(),
            table: table.into(),
            slew: share,
            load: 1e-15,
            table_value: 1.0,
            ngspice: 1.0,
            error_pct: 0.0,
            share_of_bound: share,
        };
        let forward = [(1e-11, vec![item("cell_rise", 0.2), item("cell_fall", 0.9)]), (2e-11, vec![item("cell_rise", 0.7)])];
        let mut backward = forward.clone();
        backward.reverse();
        for checked in [&forward[..], &backward[..]] {
            let worst = worst_per_table(checked);
            let shares: Vec<(&str, f64)> = worst.iter().map(|held| (held.table.as_str(), held.share_of_bound)).collect();
            assert!(shares.contains(&("cell_rise", 0.7)) && shares.contains(&("cell_fall", 0.9)) && shares.len() == 2, "{shares:?}");
        }
    }
}
