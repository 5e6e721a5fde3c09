use super::cells::{self, ArcPlan};
use super::job::{list, Job, Solver, START, TABLE_SOLVER};
use crate::model::{Table, Timing};
use crate::spice::measure::Point;
use crate::spice::runner::Usage;
use crate::spice::template::{render_file, Deck};
use anyhow::{bail, Context, Result};

impl<'a> Job<'a> {
    pub fn arc_deck(&self, plan: &ArcPlan, slews: &[f64], loads: &[f64], settle: f64) -> Result<Deck> {
        self.arc_deck_with(plan, slews, loads, settle, TABLE_SOLVER)
    }

    pub fn arc_deck_with(&self, plan: &ArcPlan, slews: &[f64], loads: &[f64], settle: f64, solver: Solver) -> Result<Deck> {
        let mut params = self.common_params();
        params.insert("reltol".into(), solver.reltol.into());
        params.insert("tstep".into(), solver.tstep.into());
        let slot = self.slot(self.config.grid.slew_max_ns * 1e-9, settle);
        let plans = cells::arcs(&self.kind, START, slot);
        let plan = plans.iter().find(|candidate| candidate.name == plan.name).context("arc plan lost")?;
        params.insert("sources".into(), self.sources(&plan.waves));
        params.insert("related".into(), plan.related.clone());
        params.insert("output".into(), plan.output.clone());
        let pair_load = plan.pair.as_ref().map(|pair| format!("cpair {pair} 0 {{load}}")).unwrap_or_default();
        params.insert("pair_load".into(), pair_load);
        params.insert("slews".into(), list(slews));
        params.insert("loads".into(), list(loads));
        params.insert("tstop".into(), format!("{:.6e}", START + plan.slots * slot));
        params.insert("measure_from".into(), format!("{:.6e}", plan.measure_from));
        for (index, (from, to)) in plan.windows.iter().enumerate() {
            params.insert(format!("window{}_from", index + 1), format!("{from:.6e}"));
            params.insert(format!("window{}_to", index + 1), format!("{to:.6e}"));
        }
        render_file(&self.decks.join(plan.template), &params)
    }

    pub(crate) fn run_arc(&self, plan: &ArcPlan, slews: &[f64], loads: &[f64], step: &str) -> Result<(Vec<Point>, Usage)> {
        let deck = self.arc_deck(plan, slews, loads, self.config.grid.settle_ns * 1e-9)?;
        let run = self.simulate(&format!("{}_{}", step, plan.name), &deck)?;
        let points = run.points(&plan.measures, slews.len() * loads.len())?;
        for (index, point) in points.iter().enumerate() {
            for (measure, value) in point {
                if measure.contains("transition") && *value <= 0.0 {
                    bail!("{}: point {index}: {measure} is {value:e}, not a transition", run.shown());
                }
            }
        }
        Ok((points, run.usage))
    }
}

fn table(points: &[Point], measure: &str, slews: &[f64], loads: &[f64], scale: f64) -> Table {
    let values = (0..slews.len()).map(|i| (0..loads.len()).map(|j| points[i * loads.len() + j][measure] * scale).collect()).collect();
    Table { index_1: slews.to_vec(), index_2: loads.to_vec(), values }
}

// pointwise maximum on one grid
pub fn keep_larger(into: &mut Table, other: &Table) {
    for (row, other_row) in into.values.iter_mut().zip(&other.values) {
        for (value, candidate) in row.iter_mut().zip(other_row) {
            *value = value.max(*candidate);
        }
    }
}

pub(crate) fn timing_from(plan: &ArcPlan, slews: &[f64], loads: &[f64], points: &[Point], derate: f64) -> Timing {
    let mut timing = Timing {
        related_pin: plan.related.clone(),
        timing_type: plan.timing_type.into(),
        timing_sense: plan.timing_sense.into(),
        cell_rise: None,
        rise_transition: None,
        cell_fall: None,
        fall_transition: None,
    };
    if plan.timing_type == "clear" {
        // slowest side state at each point, as no when condition narrows the group
        let worst = |prefix: &str, scale: f64| {
            let mut merged = table(points, &format!("{prefix}_{}", cells::CLEAR_STATES[0]), slews, loads, scale);
            for state in &cells::CLEAR_STATES[1..] {
                keep_larger(&mut merged, &table(points, &format!("{prefix}_{state}"), slews, loads, scale));
            }
            merged
        };
        timing.cell_fall = Some(worst("cell_fall", 1.0));
        timing.fall_transition = Some(worst("fall_transition", derate));
    } else {
        timing.cell_rise = Some(table(points, "cell_rise", slews, loads, 1.0));
        timing.rise_transition = Some(table(points, "rise_transition", slews, loads, derate));
        timing.cell_fall = Some(table(points, "cell_fall", slews, loads, 1.0));
        timing.fall_transition = Some(table(points, "fall_transition", slews, loads, derate));
    }
    timing
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::job::{threshold_params, FINE_SOLVER};
    use crate::characterise::testing::{bare_job, buffer, flop, kit_build, needs_each};
    use crate::config::Config;
    use crate::kit::header::parse_header;
    use std::path::Path;

    fn option_line(text: &str) -> &str {
        text.lines().find(|line| line.starts_with(".option")).unwrap()
    }

    #[test]
    fn table_decks_take_their_solver_settings() {
        let config = Config::default();
        for kind in [buffer(), flop()] {
            let job = bare_job(&config, kind);
            for plan in job.timed_plans() {
                let table = job.arc_deck(&plan, &[1e-10], &[1e-14], 6e-9).unwrap().text;
                assert_eq!(table, job.arc_deck_with(&plan, &[1e-10], &[1e-14], 6e-9, TABLE_SOLVER).unwrap().text);
                assert_eq!(option_line(&table), ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15", "{}", plan.template);
                assert!(table.lines().any(|line| line.trim().starts_with("tran 50p ")), "{}", plan.template);

                let fine = job.arc_deck_with(&plan, &[1e-10], &[1e-14], 6e-9, FINE_SOLVER).unwrap().text;
                assert_eq!(option_line(&fine), ".option klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15", "{}", plan.template);
                assert!(fine.lines().any(|line| line.trim().starts_with("tran 1p ")), "{}", plan.template);
                assert!(!fine.contains("tran 50p"), "{}", plan.template);
            }
        }
    }

    #[test]
    fn paired_flop_decks_load_both_outputs() {
        let config = Config::default();
        let loads = |job: &crate::characterise::job::Job, name: &str| -> Vec<String> {
            let plan = job.timed_plans().into_iter().find(|plan| plan.name == name).unwrap();
            let deck = job.arc_deck(&plan, &[1e-10], &[1e-14], 6e-9).unwrap().text;
            deck.lines().filter(|line| line.starts_with('c')).map(String::from).collect()
        };
        let paired = bare_job(&config, crate::characterise::testing::paired_flop());
        assert_eq!(loads(&paired, "CLK_to_Q"), ["cload Q 0 {load}", "cpair Q_N 0 {load}"]);
        assert_eq!(loads(&paired, "CLK_to_Q_N"), ["cload Q_N 0 {load}", "cpair Q 0 {load}"]);
        let plain = bare_job(&config, crate::characterise::testing::plain_flop());
        assert_eq!(loads(&plain, "CLK_to_Q"), ["cload Q 0 {load}"]);
    }

    #[test]
    fn table_decks_stop_without_a_solver_setting() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/kit/tt_025C_1v80_header.lib");
        let header = parse_header(&std::fs::read_to_string(&path).unwrap(), &path.display().to_string()).unwrap();
        let mut params = threshold_params(&header, 1.8);
        for key in
            ["models", "netlist", "temp", "vdd", "ramp_rise", "ramp_fall", "sources", "instance", "output", "related", "slews", "loads", "tstop"]
        {
            params.insert(key.into(), "x".into());
        }
        for index in 1..=4 {
            params.insert(format!("window{index}_from"), "x".into());
            params.insert(format!("window{index}_to"), "x".into());
        }
        params.insert("reltol".into(), "1e-3".into());
        params.insert("tstep".into(), "50p".into());
        for template in ["combinational.sp", "clock_to_q.sp", "clear_to_q.sp"] {
            needs_each(template, &params, &["reltol", "tstep"]);
        }
    }

    // second simulation of the latch's transparent arc, with GATE on a DC source in place of the flat PWL
    #[test]
    fn latch_transparent_arc_agrees_with_a_dc_gate() {
        let config = kit_build("latch-dc");
        let job = crate::characterise::job::Job::new(&config, "sky130_fd_sc_hd__dlxtp_1", "tt", &config.build_dir().join("run")).unwrap();
        let plan = job.timed_plans().into_iter().find(|plan| plan.name == "D_to_Q").unwrap();
        let deck = job.arc_deck(&plan, &[1e-10], &[5e-15], config.grid.settle_ns * 1e-9).unwrap();
        let gate = deck.text.lines().find(|line| line.starts_with("vGATE ")).unwrap().to_string();
        assert!(gate.contains("pwl(0 {vdd})"), "{gate}");
        let held = Deck { text: deck.text.replace(&gate, "vGATE GATE 0 {vdd}"), origins: deck.origins.clone() };
        assert_ne!(held.text, deck.text);

        let point = |name: &str, deck: &Deck| job.simulate(name, deck).unwrap().points(&plan.measures, 1).unwrap().remove(0);
        let (table, dc) = (point("table", &deck), point("dc_gate", &held));
        for measure in ["cell_rise", "rise_transition", "cell_fall", "fall_transition"] {
            let (found, second) = (table[measure], dc[measure]);
            assert!(found > 0.0 && (found - second).abs() <= 1e-3 * second, "{measure}: {found:e} s against {second:e} s");
        }
        let _ = std::fs::remove_dir_all(config.build_dir());
    }

    #[test]
    fn larger_of_two_tables_in_both_orders() {
        let first = Table { index_1: vec![1.0], index_2: vec![1.0, 2.0], values: vec![vec![3.0, 1.0]] };
        let second = Table { values: vec![vec![2.0, 4.0]], ..first.clone() };
        let (mut forward, mut backward) = (first.clone(), second.clone());
        keep_larger(&mut forward, &second);
        keep_larger(&mut backward, &first);
        assert_eq!(forward.values, [[3.0, 4.0]]);
        assert_eq!(backward.values, forward.values);
    }
}
