use super::gate::{self, PointError};
use super::record::{self, Manifest};
use super::{sweep, Arc};
use crate::characterise::cells;
use crate::config::Config;
use crate::liberty::reader::{read_cell, CellTables};
use crate::limits::{Limits, LIMITS};
use anyhow::{bail, ensure, Context, Result};
use std::path::{Path, PathBuf};

#[derive(clap::Args, Clone, Debug)]
pub struct Args {
    #[arg(long)]
    pub cell: String,
    /// $SIGNOFF_CORNER when left out
    #[arg(long)]
    pub corner: Option<String>,
    /// netlist of the cell, $SIGNOFF_NETLIST when left out
    #[arg(long)]
    pub netlist: Option<PathBuf>,
    #[arg(long, default_value = LIMITS)]
    pub limits: PathBuf,
    /// print the figures and leave their verdict to signoff's spec rows, so that the status is 1 only when the bench cannot judge
    #[arg(long)]
    pub figures_only: bool,
}

#[derive(Debug)]
pub struct Judged {
    pub written: usize,
    pub withheld: usize,
    pub median_pct: f64,
    pub worst: PointError,
    pub worst_model: String,
    pub bound_pct: f64,
    pub compared: bool,
}

impl Judged {
    // At a corner unlike the kit the reference is igrc's own Liberty, and the figures say so.
    pub fn lines(&self) -> String {
        let against = if self.compared { "driver" } else { "driver_liberty" };
        format!(
            "driver_models_written = {}\ndriver_models_withheld = {}\n{against}_median_pct = {:.4}\n{against}_median_share = {:.4}\n{against}_worst_pct = {:.4}\n",
            self.written,
            self.withheld,
            self.median_pct,
            self.median_pct / self.bound_pct,
            100.0 * self.worst.error.abs()
        )
    }
}

// Every model of the cell that the configuration names must stand in the manifest, and every written
// one is judged again from its record against the kit's tables, or against igrc's own Liberty at a
// corner unlike the kit.
pub fn judge(config: &Config, cell: &str, corner: &str, netlist: &Path, limits: &Limits) -> Result<Judged> {
    config.cell(cell)?;
    config.corner(corner)?;
    let bound_pct = limits.var("driver_median_pct")?;
    let compared = !limits.unlike_kit(corner)?;
    let build = config.build_dir();
    let kit_cell = crate::kit::load_cell(&build, cell)?;
    let swept = std::fs::read_to_string(&kit_cell.netlist).with_context(|| format!("{}: cannot read the netlist of the sweep", kit_cell.netlist))?;
    let given = std::fs::read_to_string(netlist).with_context(|| format!("{}: cannot read", netlist.display()))?;
    same_circuit(&given, &netlist.display().to_string(), &swept, &kit_cell.netlist, cell)?;
    let arcs = sweep::arcs(&cells::kind_of(&kit_cell)?);
    let (ours, kit) = sweep::liberty_files(config, cell, corner)?;
    let reference = read_cell(if compared { &kit } else { &ours }, cell)?;
    judge_models(&build, cell, corner, &arcs, &reference, bound_pct, compared)
}

// the cell's devices, one a line with their words as written, continuations joined and comments dropped
fn devices(text: &str, cell: &str) -> Option<Vec<String>> {
    let mut joined: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), joined.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => joined.push(line.to_string()),
        }
    }
    let words = |line: &str| line.split_whitespace().collect::<Vec<_>>().join(" ");
    let start = joined.iter().position(|line| {
        let found: Vec<&str> = line.split_whitespace().collect();
        found.len() >= 2 && found[0].eq_ignore_ascii_case(".subckt") && found[1] == cell
    })?;
    let end = joined[start..].iter().position(|line| line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".ends")))?;
    Some(joined[start..start + end].iter().map(|line| words(line)).collect())
}

// The models were fitted on the kit netlist that igrc kit wrote, so the circuit that signoff gives must be
// that same one, device for device.
pub fn same_circuit(given: &str, given_shown: &str, swept: &str, swept_shown: &str, cell: &str) -> Result<()> {
    let ours = devices(swept, cell).with_context(|| format!("{swept_shown}: no .subckt {cell} with its .ends"))?;
    let theirs = devices(given, cell).with_context(|| format!("{given_shown}: no .subckt {cell} with its .ends"))?;
    if let Some(index) = (0..ours.len().max(theirs.len())).find(|&index| ours.get(index) != theirs.get(index)) {
        bail!(
            "{given_shown}: .subckt {cell} differs from the netlist the driver models were fitted on, {swept_shown}, at its line {}: {:?} against {:?}",
            index + 1,
            theirs.get(index).map_or("", String::as_str),
            ours.get(index).map_or("", String::as_str)
        );
    }
    Ok(())
}

pub fn judge_models(build: &Path, cell: &str, corner: &str, arcs: &[Arc], kit: &CellTables, bound_pct: f64, compared: bool) -> Result<Judged> {
    let manifest: Manifest = record::read_manifest(build, corner, cell)?;
    let mut errors: Vec<PointError> = Vec::new();
    let mut worst: Option<(PointError, String)> = None;
    let (mut written, mut withheld) = (0, 0);
    for arc in arcs {
        let entry = record::find(&manifest, arc)?;
        if !entry.written {
            withheld += 1;
            continue;
        }
        written += 1;
        let record = record::read_record(build, &manifest, &arc.pin)?;
        let key = arc.key(cell, corner);
        let model = record.models.iter().find(|model| &model.arc == arc).with_context(|| {
            format!("{key}: written in the manifest but missing from {}", record::record_path(build, corner, cell, &arc.pin).display())
        })?;
        let found = gate::errors(&model.thevenin, arc, gate::reference_timing(kit, arc)?, record.slew_derate).with_context(|| key.clone())?;
        let largest = *gate::worst(&found)?;
        if worst.as_ref().is_none_or(|(held, _)| largest.error.abs() > held.error.abs()) {
            worst = Some((largest, key));
        }
        errors.extend(found);
    }
    ensure!(written > 0, "{cell} at {corner}: every model is withheld in the manifest of run {}, so gate 1 has nothing to judge", manifest.run);
    let (worst, worst_model) = worst.context("no worst point")?;
    Ok(Judged { written, withheld, median_pct: 100.0 * gate::median_abs(&errors)?, worst, worst_model, bound_pct, compared })
}

pub fn run(config: &Config, args: &Args) -> Result<()> {
    let corner = match &args.corner {
        Some(corner) => corner.clone(),
        None => {
            std::env::var("SIGNOFF_CORNER").ok().filter(|corner| !corner.is_empty()).context("no --corner given and $SIGNOFF_CORNER is not set")?
        }
    };
    let netlist = match &args.netlist {
        Some(netlist) => netlist.clone(),
        None => PathBuf::from(
            std::env::var("SIGNOFF_NETLIST").ok().filter(|path| !path.is_empty()).context("no --netlist given and $SIGNOFF_NETLIST is not set")?,
        ),
    };
    let limits = Limits::read(&args.limits)?;
    let judged = judge(config, &args.cell, &corner, &netlist, &limits)?;
    print!("{}", judged.lines());
    eprintln!(
        "igrc: worst point {:.2}% ({:?} at slew {:e} s and load {:e} F) in {}",
        100.0 * judged.worst.error,
        judged.worst.quantity,
        judged.worst.slew,
        judged.worst.load,
        judged.worst_model
    );
    let missed = judged.compared && !(judged.median_pct <= judged.bound_pct);
    if missed {
        eprintln!("igrc: the driver bench missed: driver_median_pct = {:.4} is above {}", judged.median_pct, judged.bound_pct);
    }
    ensure!(args.figures_only || !missed, "the driver bench missed gate 1 of {} at {corner}", args.cell);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::driver::drive::Drive;
    use crate::driver::record::{ArcModel, Entry, Record};
    use crate::driver::thevenin::Thevenin;
    use crate::driver::Edge;
    use crate::spice::runner::Usage;

    const CELL: &str = "sky130_fd_sc_hd__dfrtp_4";

    fn kit() -> CellTables {
        let root = std::path::PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install"));
        read_cell(&root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"), CELL).unwrap()
    }

    fn arcs() -> Vec<Arc> {
        let arc = |related: &str, timing_type: &str, edge| Arc { pin: "Q".into(), related: related.into(), timing_type: timing_type.into(), edge };
        vec![arc("CLK", "rising_edge", Edge::Rise), arc("CLK", "rising_edge", Edge::Fall), arc("RESET_B", "clear", Edge::Fall)]
    }

    // a ramp of 100 ps starting 200 ps after the input, behind 1 kohm, everywhere on a range past the kit's
    fn model(t0: f64) -> Thevenin {
        Thevenin {
            rd_ohm: 1000.0,
            rd_range_ohm: (900.0, 1100.0),
            slews: vec![1e-12, 2e-9],
            loads: vec![1e-16, 1e-12],
            t0: vec![vec![t0; 2]; 2],
            dt: vec![vec![1e-10; 2]; 2],
            residual_s: vec![vec![0.0; 2]; 2],
            rms_residual_s: 0.0,
        }
    }

    fn entry(arc: &Arc, written: bool) -> Entry {
        Entry { written, ..Entry::new(arc) }
    }

    fn build(name: &str, written: &[bool], t0: &[f64]) -> std::path::PathBuf {
        let build = std::env::temp_dir().join(format!("igrc-driver-bench-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        let arcs = arcs();
        let drive = Drive { slews: vec![1e-12, 2e-9], resistance_ohm: vec![1000.0; 2], intrinsic_s: vec![2e-10; 2] };
        let models = arcs
            .iter()
            .zip(written)
            .zip(t0)
            .filter(|((_, written), _)| **written)
            .map(|((arc, _), t0)| ArcModel { arc: arc.clone(), thevenin: model(*t0), drive: drive.clone() })
            .collect();
        let record = Record { cell: CELL.into(), pin: "Q".into(), corner: "tt".into(), run: "bench-a".into(), vdd: 1.8, slew_derate: 1.0, models };
        let manifest = Manifest {
            cell: CELL.into(),
            corner: "tt".into(),
            run: "bench-a".into(),
            bound_pct: 25.0,
            compared_with_kit: true,
            usage: Usage::default(),
            fit_cpu_seconds: 0.0,
            kit_median_pct: None,
            entries: arcs.iter().zip(written).map(|(arc, written)| entry(arc, *written)).collect(),
        };
        record::write(&build, &[record], &manifest).unwrap();
        build
    }

    fn judged(build: &Path) -> Result<Judged> {
        judge_models(build, CELL, "tt", &arcs(), &kit(), 25.0, true)
    }

    #[test]
    fn the_circuit_must_be_the_one_the_models_were_fitted_on() {
        let swept = ".subckt cell A Y VPWR VGND\nX0 Y A VGND VGND nfet w=1u\nX1 Y A VPWR VPWR pfet w=2u\n.ends cell\n";
        let laid_out = "* a comment\n.subckt cell A Y VPWR VGND\nX0 Y A VGND VGND   nfet\n+ w=1u\n\nX1 Y A VPWR VPWR pfet w=2u\n.ends cell\n";
        same_circuit(laid_out, "signoff.spice", swept, "kit.sp", "cell").unwrap();
        let wider = laid_out.replace("w=2u", "w=4u");
        let error = same_circuit(&wider, "signoff.spice", swept, "kit.sp", "cell").unwrap_err().to_string();
        assert!(
            error.contains("signoff.spice: .subckt cell differs from the netlist the driver models were fitted on, kit.sp, at its line 3"),
            "{error}"
        );
        let shorter = laid_out.replace("X1 Y A VPWR VPWR pfet w=2u\n", "");
        assert!(same_circuit(&shorter, "signoff.spice", swept, "kit.sp", "cell").is_err());
        assert!(same_circuit(laid_out, "signoff.spice", swept, "kit.sp", "nokit").unwrap_err().to_string().contains("kit.sp: no .subckt nokit"));
        let unended = laid_out.replace(".ends cell\n", "");
        assert!(same_circuit(&unended, "signoff.spice", swept, "kit.sp", "cell")
            .unwrap_err()
            .to_string()
            .contains("signoff.spice: no .subckt cell with its .ends"));
    }

    #[test]
    fn written_models_are_judged_and_withheld_ones_counted() {
        let build = build("judged", &[true, true, false], &[2e-10, 2e-10, 2e-10]);
        let found = judged(&build).unwrap();
        assert_eq!((found.written, found.withheld), (2, 1));
        assert!(found.median_pct > 0.0 && found.median_pct.is_finite());
        let lines = found.lines();
        assert!(lines.contains("driver_models_written = 2\n") && lines.contains("driver_median_share = "), "{lines}");

        // the worst point is found whichever model holds it
        let later = judged(&build_with_worst("later", 1)).unwrap();
        let earlier = judged(&build_with_worst("earlier", 0)).unwrap();
        assert!(
            later.worst_model.ends_with("/CLK/fall/tt") && earlier.worst_model.ends_with("/CLK/rise/tt"),
            "{} {}",
            later.worst_model,
            earlier.worst_model
        );
        for folder in [build, build_with_worst("later", 1), build_with_worst("earlier", 0)] {
            let _ = std::fs::remove_dir_all(folder);
        }
    }

    // one model's ramp starts 5 ns late, so every one of its delays is far off
    fn build_with_worst(name: &str, late: usize) -> std::path::PathBuf {
        let mut t0 = [2e-10, 2e-10, 2e-10];
        t0[late] = 5e-9;
        build(name, &[true, true, false], &t0)
    }

    #[test]
    fn a_model_neither_written_nor_withheld_fails_by_name() {
        let build = build("unlisted", &[true, true, true], &[2e-10; 3]);
        let path = record::manifest_path(&build, "tt", CELL);
        let mut manifest: Manifest = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
        manifest.entries.pop();
        std::fs::write(&path, serde_json::to_string(&manifest).unwrap()).unwrap();
        let error = format!("{:#}", judged(&build).err().unwrap());
        assert!(error.contains("sky130_fd_sc_hd__dfrtp_4/Q/RESET_B/fall/tt: neither written nor withheld"), "{error}");

        // written in the manifest but absent from the record
        let build = self::build("absent", &[true, true, true], &[2e-10; 3]);
        let path = record::record_path(&build, "tt", CELL, "Q");
        let mut record: Record = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
        record.models.remove(0);
        std::fs::write(&path, serde_json::to_string(&record).unwrap()).unwrap();
        let error = format!("{:#}", judged(&build).err().unwrap());
        assert!(error.contains("/Q/CLK/rise/tt: written in the manifest but missing from"), "{error}");
        let _ = std::fs::remove_dir_all(&build);
    }

    #[test]
    fn a_missing_garbled_or_mixed_file_fails_with_its_path() {
        let build = build("files", &[true, true, true], &[2e-10; 3]);
        let manifest = record::manifest_path(&build, "tt", CELL);
        let record = record::record_path(&build, "tt", CELL, "Q");
        let text = std::fs::read_to_string(&record).unwrap();

        std::fs::write(&record, &text[..text.len() / 2]).unwrap();
        let error = format!("{:#}", judged(&build).err().unwrap());
        assert!(error.contains(&format!("{}: garbled driver record", record.display())), "{error}");

        std::fs::write(&record, text.replace("\"run\": \"bench-a\"", "\"run\": \"bench-b\"")).unwrap();
        let error = format!("{:#}", judged(&build).err().unwrap());
        assert!(error.contains("from run bench-b, while its manifest"), "{error}");

        std::fs::remove_file(&record).unwrap();
        let error = format!("{:#}", judged(&build).err().unwrap());
        assert!(error.contains(&format!("{}: missing driver record", record.display())), "{error}");

        std::fs::write(&manifest, "{").unwrap();
        let error = format!("{:#}", judged(&build).err().unwrap());
        assert!(error.contains(&format!("{}: garbled driver manifest", manifest.display())), "{error}");
        std::fs::remove_file(&manifest).unwrap();
        let error = format!("{:#}", judged(&build).err().unwrap());
        assert!(error.contains(&format!("{}: missing driver manifest", manifest.display())), "{error}");

        // every model withheld leaves nothing to judge
        let withheld = self::build("withheld", &[false, false, false], &[2e-10; 3]);
        assert!(judged(&withheld).unwrap_err().to_string().contains("every model is withheld"));
        let _ = std::fs::remove_dir_all(&build);
        let _ = std::fs::remove_dir_all(&withheld);
    }
}
