use crate::model::Table;
use anyhow::{bail, ensure, Result};

pub fn check(table: &Table) -> Result<()> {
    check_axis("index_1", &table.index_1)?;
    let one_variable = table.index_2.is_empty();
    if !one_variable {
        check_axis("index_2", &table.index_2)?;
    }

    ensure!(
        table.values.len() == table.index_1.len(),
        "table has {} rows of values for {} points of index_1",
        table.values.len(),
        table.index_1.len()
    );
    for (row, values) in table.values.iter().enumerate() {
        if one_variable {
            ensure!(values.len() == 1, "row {row} of the table has {} values, but a table without index_2 holds one per row", values.len());
        } else {
            ensure!(
                values.len() == table.index_2.len(),
                "row {row} of the table has {} values for {} points of index_2",
                values.len(),
                table.index_2.len()
            );
        }
        if let Some(column) = values.iter().position(|value| !value.is_finite()) {
            bail!("table value [{row}][{column}] is {}", values[column]);
        }
    }
    Ok(())
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    ensure!(axis.len() >= 2, "{name} has {} points, at least 2 are needed", axis.len());
    if let Some(position) = axis.iter().position(|value| !value.is_finite()) {
        bail!("{name}[{position}] is {}", axis[position]);
    }
    if let Some(position) = axis.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!("{name} does not increase at point {}: {} after {}", position + 1, axis[position + 1], axis[position]);
    }
    Ok(())
}

/// Bilinear interpolation at input transition `x` (s) and output load `y` (F),
/// or linear interpolation in `x` alone for a table without index_2, where `y`
/// is ignored. Outside the grid the first or last interval of each axis is
/// extended linearly, which is what OpenSTA does with NLDM tables.
pub fn interpolate(table: &Table, x: f64, y: f64) -> Result<f64> {
    check(table)?;
    let one_variable = table.index_2.is_empty();
    ensure!(x.is_finite() && (one_variable || y.is_finite()), "cannot interpolate at ({x}, {y})");

    let row = interval(&table.index_1, x);
    let dx = (x - table.index_1[row]) / (table.index_1[row + 1] - table.index_1[row]);
    let low = &table.values[row];
    let high = &table.values[row + 1];
    if one_variable {
        return Ok((1.0 - dx) * low[0] + dx * high[0]);
    }

    let column = interval(&table.index_2, y);
    let dy = (y - table.index_2[column]) / (table.index_2[column + 1] - table.index_2[column]);
    Ok((1.0 - dx) * (1.0 - dy) * low[column] + (1.0 - dx) * dy * low[column + 1] + dx * (1.0 - dy) * high[column] + dx * dy * high[column + 1])
}

fn interval(axis: &[f64], value: f64) -> usize {
    let above = axis.partition_point(|point| *point <= value);
    above.saturating_sub(1).min(axis.len() - 2)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corners() -> Table {
        Table { index_1: vec![1.0e-10, 3.0e-10], index_2: vec![1.0e-15, 5.0e-15], values: vec![vec![10.0e-12, 30.0e-12], vec![20.0e-12, 70.0e-12]] }
    }

    fn grid() -> Table {
        let index_1 = vec![1.0e-11, 5.0e-11, 2.0e-10, 6.0e-10];
        let index_2 = vec![1.0e-15, 4.0e-15, 1.6e-14];
        let values =
            index_1.iter().map(|slew| index_2.iter().map(|load| 2.0e-11 + 0.3 * slew + 4.0e3 * load + 1.0e13 * slew * load).collect()).collect();
        Table { index_1, index_2, values }
    }

    fn close(actual: f64, expected: f64) {
        assert!((actual - expected).abs() <= 1e-9 * expected.abs().max(1e-15), "got {actual:e}, expected {expected:e}");
    }

    #[test]
    fn on_grid_points() {
        let table = grid();
        for (i, slew) in table.index_1.iter().enumerate() {
            for (j, load) in table.index_2.iter().enumerate() {
                close(interpolate(&table, *slew, *load).unwrap(), table.values[i][j]);
            }
        }
    }

    #[test]
    fn inside_four_different_corners() {
        // x a quarter of the way along index_1, y half way along index_2
        // row 0 at y: 10 + 0.5 * 20 = 20 ps, row 1 at y: 20 + 0.5 * 50 = 45 ps
        // at x: 20 + 0.25 * 25 = 26.25 ps
        let value = interpolate(&corners(), 1.5e-10, 3.0e-15).unwrap();
        close(value, 26.25e-12);

        // along each axis alone (15 ps both), where swapped axes give 20 and 12.5 ps
        let value = interpolate(&corners(), 2.0e-10, 1.0e-15).unwrap();
        close(value, 15.0e-12);
        let value = interpolate(&corners(), 1.0e-10, 2.0e-15).unwrap();
        close(value, 15.0e-12);
    }

    #[test]
    fn in_the_last_interval() {
        // x between 2e-10 and 6e-10, y between 4e-15 and 1.6e-14, so the
        // result is exact for a function bilinear in slew and load
        let table = grid();
        let (slew, load) = (5.0e-10, 1.0e-14);
        close(interpolate(&table, slew, load).unwrap(), 2.0e-11 + 0.3 * slew + 4.0e3 * load + 1.0e13 * slew * load);

        // hand value on a grid whose cells are not bilinear: row 2 at y is
        // 100 + 0.5 * (160 - 100) = 130, row 3 at y is 200 + 0.5 * (400 - 200) = 300,
        // and 130 + 0.75 * (300 - 130) = 257.5
        let table = Table {
            index_1: vec![1.0, 2.0, 3.0, 7.0],
            index_2: vec![1.0, 2.0, 4.0],
            values: vec![vec![1.0, 2.0, 3.0], vec![5.0, 6.0, 9.0], vec![40.0, 100.0, 160.0], vec![50.0, 200.0, 400.0]],
        };
        close(interpolate(&table, 6.0, 3.0).unwrap(), 257.5);
    }

    #[test]
    fn off_the_grid() {
        // above both axes the last interval is extended, here by half an
        // interval in x and a whole one in y
        // row 0 at y = 9e-15: 10 + 2 * 20 = 50 ps, row 1: 20 + 2 * 50 = 120 ps
        // at x = 4e-10: 50 + 1.5 * 70 = 155 ps
        close(interpolate(&corners(), 4.0e-10, 9.0e-15).unwrap(), 155.0e-12);

        // below both axes the first interval is extended
        // row 0 at y = 0: 10 - 0.25 * 20 = 5 ps, row 1: 20 - 0.25 * 50 = 7.5 ps
        // at x = 0: 5 - 0.5 * 2.5 = 3.75 ps
        close(interpolate(&corners(), 0.0, 0.0).unwrap(), 3.75e-12);

        // one axis below and the other above
        // at y = 9e-15 rows are 50 and 120 ps, at x = 0: 50 - 0.5 * 70 = 15 ps
        close(interpolate(&corners(), 0.0, 9.0e-15).unwrap(), 15.0e-12);

        let table = grid();
        let (slew, load) = (1.0e-9, 3.0e-14);
        close(interpolate(&table, slew, load).unwrap(), 2.0e-11 + 0.3 * slew + 4.0e3 * load + 1.0e13 * slew * load);
    }

    // a setup_falling table of the latch on the constraint grid, GATE's slew by D's, every value different
    fn latch_setup() -> Table {
        let slews = vec![5.0e-12, 8.66e-11, 1.5e-9];
        Table {
            index_1: slews.clone(),
            index_2: slews,
            values: [[40.0, 55.0, 180.0], [30.0, 48.0, 170.0], [-20.0, 5.0, 120.0]]
                .iter()
                .map(|row| row.iter().map(|ps| ps * 1e-12).collect())
                .collect(),
        }
    }

    #[test]
    fn latch_setup_table_in_its_last_interval_and_beyond() {
        let (span_1, span_2) = (1.5e-9 - 8.66e-11, 1.5e-9 - 8.66e-11);

        // half way along the last GATE interval and a quarter along the last D interval
        // row 1 at y: 48 + 0.25 * 122 = 78.5 ps, row 2: 5 + 0.25 * 115 = 33.75 ps, at x: 56.125 ps
        close(interpolate(&latch_setup(), 8.66e-11 + 0.5 * span_1, 8.66e-11 + 0.25 * span_2).unwrap(), 56.125e-12);

        // half an interval past GATE's last slew and a whole one past D's
        // row 1 at y: 48 + 2 * 122 = 292 ps, row 2: 5 + 2 * 115 = 235 ps, at x: 292 + 1.5 * (235 - 292) = 206.5 ps
        close(interpolate(&latch_setup(), 1.5e-9 + 0.5 * span_1, 1.5e-9 + span_2).unwrap(), 206.5e-12);

        // below D's first slew by half its first interval, past GATE's last by half an interval
        // row 1 at y: 30 - 0.5 * 18 = 21 ps, row 2: -20 - 0.5 * 25 = -32.5 ps, at x: 21 + 1.5 * (-53.5) = -59.25 ps
        close(interpolate(&latch_setup(), 1.5e-9 + 0.5 * span_1, 5.0e-12 - 0.5 * (8.66e-11 - 5.0e-12)).unwrap(), -59.25e-12);
    }

    #[test]
    fn malformed_tables_fail() {
        let mut table = corners();
        table.index_1 = vec![1.0e-10];
        table.values.truncate(1);
        assert!(interpolate(&table, 1.0e-10, 1.0e-15).is_err());

        let mut table = corners();
        table.index_2 = vec![5.0e-15, 1.0e-15];
        assert!(interpolate(&table, 1.0e-10, 1.0e-15).is_err());

        let mut table = corners();
        table.index_1 = vec![1.0e-10, 1.0e-10];
        assert!(check(&table).is_err());

        let mut table = corners();
        table.values[1].pop();
        let error = check(&table).unwrap_err().to_string();
        assert!(error.contains("row 1"), "{error}");

        let mut table = corners();
        table.values.pop();
        assert!(check(&table).is_err());

        let mut table = corners();
        table.values[0][1] = f64::NAN;
        assert!(check(&table).is_err());

        let mut table = corners();
        table.index_2[0] = f64::INFINITY;
        assert!(check(&table).is_err());

        assert!(interpolate(&corners(), f64::NAN, 1.0e-15).is_err());
        assert!(check(&corners()).is_ok());
    }

    fn pulse() -> Table {
        Table { index_1: vec![1.0e-11, 5.0e-11, 2.0e-10], index_2: Vec::new(), values: vec![vec![2.0e-10], vec![2.4e-10], vec![3.9e-10]] }
    }

    #[test]
    fn one_variable_on_and_between_points() {
        let table = pulse();
        assert!(check(&table).is_ok());
        for (slew, row) in table.index_1.iter().zip(&table.values) {
            close(interpolate(&table, *slew, 0.0).unwrap(), row[0]);
        }

        // a quarter of the way from 1e-11 to 5e-11: 200 + 0.25 * 40 = 210 ps,
        // whatever y is given
        close(interpolate(&table, 2.0e-11, 0.0).unwrap(), 210.0e-12);
        close(interpolate(&table, 2.0e-11, f64::NAN).unwrap(), 210.0e-12);
    }

    #[test]
    fn one_variable_in_the_last_interval() {
        // 1.5e-10 is two thirds of the way from 5e-11 to 2e-10: 240 + 100 = 340 ps
        close(interpolate(&pulse(), 1.5e-10, 1.0e-15).unwrap(), 340.0e-12);
    }

    #[test]
    fn one_variable_off_the_grid() {
        // above, the last interval (150 ps per 150 ps) goes on for 100 ps: 490 ps
        close(interpolate(&pulse(), 3.0e-10, 0.0).unwrap(), 490.0e-12);

        // below, the first interval (40 ps per 40 ps) goes back 10 ps: 190 ps
        close(interpolate(&pulse(), 0.0, 0.0).unwrap(), 190.0e-12);
    }

    #[test]
    fn malformed_one_variable_tables_fail() {
        let mut table = pulse();
        table.values[1].push(2.5e-10);
        let error = check(&table).unwrap_err().to_string();
        assert!(error.contains("row 1"), "{error}");

        let mut table = pulse();
        table.values[2].clear();
        assert!(check(&table).is_err());

        let mut table = pulse();
        table.values[0][0] = f64::INFINITY;
        assert!(check(&table).is_err());

        let mut table = pulse();
        table.index_1.swap(0, 1);
        assert!(interpolate(&table, 2.0e-11, 0.0).is_err());

        assert!(interpolate(&pulse(), f64::NAN, 0.0).is_err());

        // a table with index_2 is still held to it
        let mut table = corners();
        table.values[0].truncate(1);
        assert!(check(&table).is_err());
    }
}
