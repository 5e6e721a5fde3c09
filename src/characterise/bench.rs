use crate::characterise::StepUsage;
use crate::spice::runner::Usage;
use anyhow::{Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

pub fn report(file: &Path) -> Result<String> {
    let text = std::fs::read_to_string(file).with_context(|| format!("{}: cannot read", file.display()))?;
    let steps: Vec<StepUsage> = serde_json::from_str(&text).with_context(|| format!("{}: garbled", file.display()))?;
    Ok(table(&steps))
}

pub fn table(steps: &[StepUsage]) -> String {
    let mut by_step: BTreeMap<String, Usage> = BTreeMap::new();
    let mut total = Usage::default();
    for step in steps {
        by_step.entry(step.step.clone()).or_default().add(&step.usage);
        total.add(&step.usage);
    }
    let mut out = String::new();
    writeln!(out, "| step | ngspice processes | simulations | cpu s | netlist loading s | loading share |").unwrap();
    writeln!(out, "| --- | ---: | ---: | ---: | ---: | ---: |").unwrap();
    let mut row = |name: &str, usage: &Usage| {
        let share = if usage.cpu_seconds > 0.0 { 100.0 * usage.load_seconds / usage.cpu_seconds } else { 0.0 };
        writeln!(
            out,
            "| {name} | {} | {} | {:.1} | {:.1} | {:.0}% |",
            usage.processes, usage.simulations, usage.cpu_seconds, usage.load_seconds, share
        )
        .unwrap();
    };
    for (name, usage) in &by_step {
        row(name, usage);
    }
    row("total", &total);
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sums_per_step() {
        let usage = |cpu: f64| Usage { processes: 1, simulations: 64, cpu_seconds: cpu, load_seconds: 7.0 };
        let steps = vec![
            StepUsage { cell: "a".into(), corner: "tt".into(), step: "load search".into(), usage: usage(10.0) },
            StepUsage { cell: "b".into(), corner: "tt".into(), step: "load search".into(), usage: usage(20.0) },
        ];
        let text = table(&steps);
        assert!(text.contains("| load search | 2 | 128 | 30.0 | 14.0 | 47% |"), "{text}");
        assert!(text.contains("| total | 2 | 128 | 30.0 | 14.0 | 47% |"), "{text}");
    }
}
