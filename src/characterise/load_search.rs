use super::cells;
use super::grid;
use super::job::{Job, START};
use crate::spice::runner::Usage;
use anyhow::{bail, Context, Result};

pub type SearchPoint = (f64, f64, f64);

impl<'a> Job<'a> {
    pub fn search_end_load(&self) -> Result<(f64, Vec<SearchPoint>, Usage)> {
        let grid = &self.config.grid;
        let plan = cells::arcs(&self.kind, START, 1.0).remove(0);
        let loads = self.config.search_loads(&self.cell.name)?;
        let slew = grid.slew_max_ns * 1e-9;
        let limit = grid.max_output_slew_ns * 1e-9;
        let derate = self.header.slew_derate_from_library;

        // far past the end load the output edge is long, so each slot waits longer
        let deck = self.arc_deck(&plan, &[slew], &loads, grid.search_wait_slews * limit + grid.settle_ns * 1e-9)?;
        let run = self.simulate(&format!("search_{}", plan.name), &deck)?;
        let points = run.points(&plan.measures, loads.len())?;
        let shown = run.shown();

        let rise: Vec<(f64, f64)> = loads.iter().zip(&points).map(|(l, p)| (*l, p["rise_transition"] * derate)).collect();
        let fall: Vec<(f64, f64)> = loads.iter().zip(&points).map(|(l, p)| (*l, p["fall_transition"] * derate)).collect();
        let ends = [
            end_load(&rise, limit).with_context(|| format!("{shown}: rising output"))?,
            end_load(&fall, limit).with_context(|| format!("{shown}: falling output"))?,
        ];
        let end = grid::round_significant(grid_end(&ends)?, 4);
        let table = loads.iter().zip(rise.iter().zip(&fall)).map(|(l, (r, f))| (*l, r.1, f.1)).collect();
        Ok((end, table, run.usage))
    }
}

pub fn end_load(points: &[(f64, f64)], limit: f64) -> Result<f64> {
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| a.0.total_cmp(&b.0));
    let Some(&(smallest, first_slew)) = sorted.first() else { bail!("load search has no points") };
    if first_slew > limit {
        bail!("output slew {first_slew:e} s already exceeds {limit:e} s at the smallest load {smallest:e} F");
    }
    for pair in sorted.windows(2) {
        let ((load_a, slew_a), (load_b, slew_b)) = (pair[0], pair[1]);
        if slew_a <= limit && slew_b > limit {
            return Ok(load_a + (limit - slew_a) * (load_b - load_a) / (slew_b - slew_a));
        }
    }
    let (largest, last_slew) = sorted[sorted.len() - 1];
    bail!("output slew stays at or below {limit:e} s up to the largest searched load {largest:e} F (slew {last_slew:e} s)")
}

pub fn grid_end(edge_ends: &[f64]) -> Result<f64> {
    edge_ends.iter().copied().reduce(f64::min).ok_or_else(|| anyhow::anyhow!("no edge gave an end load"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn end_load_interpolates_the_crossing() {
        let points = [(1e-15, 0.1e-9), (100e-15, 1.0e-9), (200e-15, 2.0e-9)];
        let end = end_load(&points, 1.5e-9).unwrap();
        assert!((end - 150e-15).abs() < 1e-21, "{end:e}");
    }

    #[test]
    fn end_load_same_in_both_orders() {
        let forward = [(1e-15, 0.1e-9), (100e-15, 1.0e-9), (200e-15, 2.0e-9), (400e-15, 4.1e-9)];
        let mut backward = forward;
        backward.reverse();
        assert_eq!(end_load(&forward, 1.5e-9).unwrap(), end_load(&backward, 1.5e-9).unwrap());
    }

    #[test]
    fn end_load_just_past_the_search_range_fails() {
        let points = [(1e-15, 0.1e-9), (2048e-15, 1.499e-9)];
        let error = end_load(&points, 1.5e-9).unwrap_err();
        assert!(error.to_string().contains("largest searched load"), "{error}");
        let reached = [(1e-15, 0.1e-9), (2048e-15, 1.501e-9)];
        assert!(end_load(&reached, 1.5e-9).is_ok());
    }

    #[test]
    fn end_load_already_past_at_smallest_fails() {
        assert!(end_load(&[(1e-15, 1.6e-9), (2e-15, 1.7e-9)], 1.5e-9).is_err());
        assert!(end_load(&[], 1.5e-9).is_err());
    }

    #[test]
    fn grid_end_takes_the_edge_that_reaches_the_limit_first() {
        assert_eq!(grid_end(&[300e-15, 250e-15]).unwrap(), 250e-15);
        assert_eq!(grid_end(&[250e-15, 300e-15]).unwrap(), 250e-15);
        assert!(grid_end(&[]).is_err());
    }
}
