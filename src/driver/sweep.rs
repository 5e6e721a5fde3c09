use super::{Arc, ArcSweep, Crossings, Edge, Sweep, SHARES};
use crate::characterise::cells::{self, ArcPlan, Kind, CLEAR_STATES};
use crate::characterise::job::{Job, START, TABLE_SOLVER};
use crate::characterise::stimulus::{Ramp, Wave};
use crate::config::Config;
use crate::kit::header::find_corner_liberty;
use crate::model::Timing;
use crate::spice::measure::{error_line, parse_points, Point};
use crate::spice::runner::{failed_measure, run_deck};
use crate::spice::template::{render_file, Deck, Params};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const SLEWS: usize = 5;
pub const LOADS: usize = 6;

const DECK: &str = "driver_sweep";

// output edge of each measured window, with the side state of the clear arc
fn window_edges(plan: &ArcPlan) -> Vec<(Edge, Option<&'static str>)> {
    if plan.timing_type == "clear" {
        CLEAR_STATES.iter().map(|state| (Edge::Fall, Some(*state))).collect()
    } else {
        vec![(Edge::Rise, None), (Edge::Fall, None)]
    }
}

pub fn arcs(kind: &Kind) -> Vec<Arc> {
    let mut found: Vec<Arc> = Vec::new();
    for plan in cells::arcs(kind, START, 1.0) {
        for (edge, _) in window_edges(&plan) {
            let arc = Arc { pin: plan.output.clone(), related: plan.related.clone(), timing_type: plan.timing_type.into(), edge };
            if !found.contains(&arc) {
                found.push(arc);
            }
        }
    }
    found
}

// ascending positive values
fn axis(values: &[f64]) -> Result<()> {
    ensure!(!values.is_empty(), "no values");
    ensure!(values.iter().all(|value| value.is_finite() && *value > 0.0), "{values:?} holds a value that is not a positive number");
    ensure!(values.windows(2).all(|pair| pair[0] < pair[1]), "{values:?} does not ascend");
    Ok(())
}

// count points, geometric, from the least to the greatest value of the indexes
pub fn span(indexes: &[&[f64]], count: usize) -> Result<Vec<f64>> {
    ensure!(count >= 2, "a span of {count} point has no two ends");
    ensure!(!indexes.is_empty(), "no index to span");
    for index in indexes {
        axis(index).context("index")?;
    }
    let values = || indexes.iter().flat_map(|index| index.iter().copied());
    let least = values().fold(f64::INFINITY, f64::min);
    let greatest = values().fold(f64::NEG_INFINITY, f64::max);
    ensure!(least < greatest, "the indexes hold the single value {least:e}");

    let mut points: Vec<f64> = (0..count).map(|step| least * (greatest / least).powf(step as f64 / (count - 1) as f64)).collect();
    points[0] = least;
    points[count - 1] = greatest;
    Ok(points)
}

// Slews and loads of each driver pin, spanning every table of the pin's swept arcs in each Liberty. A
// Liberty is given as its path and its timing groups by pin.
pub fn ranges(arcs: &[Arc], liberties: &[(&Path, Vec<(&str, &[Timing])>)]) -> Result<BTreeMap<String, (Vec<f64>, Vec<f64>)>> {
    ensure!(!liberties.is_empty(), "no Liberty to take the indexes from");
    let mut indexes: BTreeMap<String, (Vec<&[f64]>, Vec<&[f64]>)> = BTreeMap::new();
    for (path, pins) in liberties {
        let shown = path.display();
        for arc in arcs {
            let (_, timing) = pins.iter().find(|(name, _)| *name == arc.pin).with_context(|| format!("{shown}: no pin {}", arc.pin))?;
            let groups: Vec<&Timing> =
                timing.iter().filter(|group| group.related_pin == arc.related && group.timing_type == arc.timing_type).collect();
            ensure!(!groups.is_empty(), "{shown}: pin {} has no {} arc from {}", arc.pin, arc.timing_type, arc.related);
            for group in groups {
                let tables = match arc.edge {
                    Edge::Rise => [("cell_rise", &group.cell_rise), ("rise_transition", &group.rise_transition)],
                    Edge::Fall => [("cell_fall", &group.cell_fall), ("fall_transition", &group.fall_transition)],
                };
                for (name, table) in tables {
                    let table = table
                        .as_ref()
                        .with_context(|| format!("{shown}: the {} arc from {} to {} has no {name}", arc.timing_type, arc.related, arc.pin))?;
                    ensure!(!table.index_2.is_empty(), "{shown}: {name} from {} to {} has no load index", arc.related, arc.pin);
                    let entry = indexes.entry(arc.pin.clone()).or_default();
                    entry.0.push(&table.index_1);
                    entry.1.push(&table.index_2);
                }
            }
        }
    }
    indexes
        .into_iter()
        .map(|(pin, (slews, loads))| {
            let slews = span(&slews, SLEWS).with_context(|| format!("slews of {pin}"))?;
            let loads = span(&loads, LOADS).with_context(|| format!("loads of {pin}"))?;
            Ok((pin, (slews, loads)))
        })
        .collect()
}

// igrc's Liberty of the cell and the kit's Liberty of the corner
pub fn liberty_files(config: &Config, cell: &str, corner: &str) -> Result<(PathBuf, PathBuf)> {
    let ours = Path::new(&config.lib_out).join(corner).join(format!("{cell}.lib"));
    ensure!(ours.is_file(), "{}: missing, so the sweep of {cell} at {corner} has no igrc index", ours.display());
    let kit = find_corner_liberty(&config.kit_path(&config.kit_liberty_dir)?, config.corner(corner)?)?;
    Ok((ours, kit))
}

struct Window {
    edge: Edge,
    state: Option<&'static str>,
    start: f64,
    input_rises: bool,
    prefix: String,
}

impl Window {
    fn input(&self) -> String {
        format!("{}_in_t50", self.prefix)
    }

    fn outputs(&self) -> [String; 5] {
        SHARES.map(|share| format!("{}_out_t{:.0}", self.prefix, share * 100.0))
    }

    fn names(&self) -> Vec<String> {
        std::iter::once(self.input()).chain(self.outputs()).collect()
    }
}

// one arc of the cell, as an instance of its own
struct Instance {
    plan: ArcPlan,
    suffix: String,
    windows: Vec<Window>,
}

impl Instance {
    fn new(plan: ArcPlan) -> Result<Instance> {
        let suffix = plan.name.to_lowercase();
        let related =
            plan.waves.iter().find(|wave| wave.node == plan.related).with_context(|| format!("{}: no wave on {}", plan.name, plan.related))?;
        let edges = window_edges(&plan);
        ensure!(edges.len() == plan.windows.len(), "{}: {} windows for {} output edges", plan.name, plan.windows.len(), edges.len());
        let mut windows = Vec::new();
        for ((edge, state), &(start, _)) in edges.into_iter().zip(&plan.windows) {
            let input = related
                .edges
                .iter()
                .find(|(time, _, ramp)| *time == start && *ramp == Ramp::Measured)
                .with_context(|| format!("{}: no measured edge of {} at {start:e} s", plan.name, plan.related))?;
            let prefix = match state {
                Some(state) => format!("{suffix}_{}_{state}", edge.name()),
                None => format!("{suffix}_{}", edge.name()),
            };
            windows.push(Window { edge, state, start, input_rises: input.1, prefix });
        }
        Ok(Instance { plan, suffix, windows })
    }

    fn node(&self, port: &str) -> String {
        format!("{port}_{}", self.suffix)
    }

    fn arc(&self, edge: Edge) -> Arc {
        Arc { pin: self.plan.output.clone(), related: self.plan.related.clone(), timing_type: self.plan.timing_type.into(), edge }
    }

    fn edges(&self) -> Vec<Edge> {
        let mut edges: Vec<Edge> = self.windows.iter().map(|window| window.edge).collect();
        edges.dedup();
        edges
    }
}

struct Layout {
    instances: Vec<Instance>,
    slews: Vec<f64>,
    // by output pin, in the cell's order
    loads: Vec<(String, Vec<f64>)>,
    tstop: f64,
}

impl Layout {
    fn new(job: &Job, ranges: &BTreeMap<String, (Vec<f64>, Vec<f64>)>) -> Result<Layout> {
        let cell = &job.cell.name;
        let pins = job.outputs();
        for pin in ranges.keys() {
            ensure!(pins.contains(pin), "{cell}: slews and loads are given for {pin}, which is no output of the cell ({})", pins.join(", "));
        }
        let mut slews: Option<&Vec<f64>> = None;
        let mut loads: Vec<(String, Vec<f64>)> = Vec::new();
        for pin in &pins {
            let (pin_slews, pin_loads) = ranges.get(pin).with_context(|| format!("{cell}: no slews and loads for {pin}"))?;
            axis(pin_slews).with_context(|| format!("{cell}: slews of {pin}"))?;
            axis(pin_loads).with_context(|| format!("{cell}: loads of {pin}"))?;

            // the deck steps one slew for every arc and every pin's loads together
            if let Some(first) = slews {
                ensure!(first == pin_slews, "{cell}: {pin} has other slews than {}, and the deck steps one slew for all", pins[0]);
            }
            slews = Some(pin_slews);
            if let Some((first, first_loads)) = loads.first() {
                ensure!(
                    first_loads.len() == pin_loads.len(),
                    "{cell}: {pin} has {} loads and {first} {}, and the deck steps them together",
                    pin_loads.len(),
                    first_loads.len()
                );
            }
            loads.push((pin.clone(), pin_loads.clone()));
        }
        let slews = slews.with_context(|| format!("{cell}: no output pin"))?.clone();

        // The kit's slews reach 5 ns at ss, past the grid's slew_max_ns, so the slots are sized for the
        // greater of the two.
        let slew_max = slews[slews.len() - 1].max(job.config.grid.slew_max_ns * 1e-9);
        let slot = job.slot(slew_max, job.config.grid.settle_ns * 1e-9);
        let instances = job.plans_for(slew_max).into_iter().map(Instance::new).collect::<Result<Vec<_>>>()?;
        let slots = instances.iter().map(|instance| instance.plan.slots).fold(0.0, f64::max);
        Ok(Layout { instances, slews, loads, tstop: START + slots * slot })
    }

    fn pin_loads(&self, pin: &str) -> &[f64] {
        self.loads.iter().find(|(name, _)| name == pin).map(|(_, loads)| loads.as_slice()).unwrap_or(&[])
    }

    fn load_count(&self) -> usize {
        self.loads.first().map_or(0, |(_, loads)| loads.len())
    }

    fn measures(&self) -> Vec<String> {
        self.instances.iter().flat_map(|instance| &instance.windows).flat_map(Window::names).collect()
    }

    // the point and, where the measure names one, the arc's window
    fn point_name(&self, job: &Job, slew: usize, load: usize, window: Option<(&Instance, &Window)>) -> String {
        let (Some(slew_value), true) = (self.slews.get(slew), load < self.load_count()) else {
            return format!("{} at {}, point {} {}", job.cell.name, job.corner.name, slew + 1, load + 1);
        };
        match window {
            Some((instance, window)) => {
                let key = instance.arc(window.edge).key(&job.cell.name, &job.corner.name);
                let state = window.state.map(|state| format!(" in state {state}")).unwrap_or_default();
                let load_value = self.pin_loads(&instance.plan.output)[load];
                format!("{key}{state}, slew {slew_value:e} s, load {load_value:e} F")
            }
            None => {
                let loads: Vec<String> = self.loads.iter().map(|(pin, loads)| format!("{pin} {:e} F", loads[load])).collect();
                format!("{} at {}, slew {slew_value:e} s, load {}", job.cell.name, job.corner.name, loads.join(" and "))
            }
        }
    }

    fn window_of(&self, measure: &str) -> Option<(&Instance, &Window)> {
        self.instances
            .iter()
            .flat_map(|instance| instance.windows.iter().map(move |window| (instance, window)))
            .find(|(_, window)| window.names().iter().any(|name| name.eq_ignore_ascii_case(measure)))
    }
}

fn load_param(pin: &str) -> String {
    format!("load_{}", pin.to_lowercase())
}

fn quoted(values: &[f64]) -> String {
    values.iter().map(|value| format!("\"{value:e}\"")).collect::<Vec<_>>().join(" ")
}

fn counted(count: usize) -> String {
    (1..=count).map(|index| index.to_string()).collect::<Vec<_>>().join(" ")
}

// lines under an indented template line
fn block(lines: &[String]) -> String {
    lines.join("\n    ")
}

fn params(job: &Job, layout: &Layout) -> Params {
    let vdd = job.corner.vdd;
    let volts = |share: f64| format!("{:.6}", vdd * share);
    let side = job.config.grid.side_slew_ns * 1e-9;
    let (side_rise, side_fall) = (side * job.ramp_factor(true), side * job.ramp_factor(false));
    let outputs = job.outputs();
    let ports = cells::signal_ports(&job.cell);

    let mut sources = Vec::new();
    let mut instances = Vec::new();
    let mut loads = Vec::new();
    let mut saved = Vec::new();
    let mut measures = Vec::new();
    for instance in &layout.instances {
        let plan = &instance.plan;
        for wave in &plan.waves {
            sources.push(Wave { node: instance.node(&wave.node), ..wave.clone() }.source(side_rise, side_fall));
        }
        for port in &ports {
            if !outputs.contains(port) && !plan.waves.iter().any(|wave| &wave.node == port) {
                sources.push(format!("v{0} {0} 0 0", instance.node(port)));
            }
        }

        let nodes: Vec<String> = job.cell.ports.iter().map(|port| if ports.contains(port) { instance.node(port) } else { port.clone() }).collect();
        instances.push(format!("x{} {} {}", instance.suffix, nodes.join(" "), job.cell.name));
        let output = instance.node(&plan.output);
        loads.push(format!("c{} {output} 0 {{{}}}", instance.suffix, load_param(&plan.output)));

        let input = instance.node(&plan.related);
        saved.extend([input.clone(), output.clone()]);
        for window in &instance.windows {
            let start = format!("{:.6e}", window.start);
            let direction = if window.input_rises { "rise" } else { "fall" };
            measures.push(format!("meas tran {} when v({input})={} {direction}=1 td={start}", window.input(), volts(0.5)));
            for (name, share) in window.outputs().iter().zip(SHARES) {
                let (level, direction) = match window.edge {
                    Edge::Rise => (share, "rise"),
                    Edge::Fall => (1.0 - share, "fall"),
                };
                measures.push(format!("meas tran {name} when v({output})={} {direction}=1 td={start}", volts(level)));
            }
        }
    }

    let mut params = job.common_params();
    params.insert("reltol".into(), TABLE_SOLVER.reltol.into());
    params.insert("tstep".into(), TABLE_SOLVER.tstep.into());
    params.insert("tstop".into(), format!("{:.6e}", layout.tstop));
    let first_loads: Vec<String> = layout.loads.iter().map(|(pin, loads)| format!("{}={:e}", load_param(pin), loads[0])).collect();
    params.insert("load_params".into(), first_loads.join(" "));
    params.insert("sources".into(), sources.join("\n"));
    params.insert("instances".into(), instances.join("\n"));
    params.insert("loads".into(), loads.join("\n"));
    params.insert("slew_values".into(), quoted(&layout.slews));
    params.insert("slew_indexes".into(), counted(layout.slews.len()));
    params.insert("load_indexes".into(), counted(layout.load_count()));
    let values: Vec<String> = layout.loads.iter().map(|(pin, loads)| format!("set {}_values = ( {} )", load_param(pin), quoted(loads))).collect();
    params.insert("load_values".into(), values.join("\n"));
    let alters: Vec<String> = layout.loads.iter().map(|(pin, _)| format!("alterparam {0}=${0}_values[$column]", load_param(pin))).collect();
    params.insert("load_alters".into(), block(&alters));
    params.insert("saved".into(), saved.join(" "));
    params.insert("measures".into(), block(&measures));
    params
}

fn render(job: &Job, layout: &Layout) -> Result<Deck> {
    render_file(&job.decks.join(format!("{DECK}.sp")), &params(job, layout))
}

// Slew and load index of the point that was running when ngspice reported its first error, and the measure
// named there. A log that ends before its last point without an error gives the point it stopped in.
fn stopped_at(log: &str) -> Option<((usize, usize), Option<String>)> {
    let lines: Vec<&str> = log.lines().collect();
    let mut point = None;
    for (index, line) in lines.iter().enumerate() {
        if let Some(numbers) = line.trim().strip_prefix("igrc_point ") {
            let numbers: Vec<usize> = numbers.split_whitespace().filter_map(|word| word.parse().ok()).collect();
            point = match numbers.as_slice() {
                [slew, load] if *slew >= 1 && *load >= 1 => Some((slew - 1, load - 1)),
                _ => None,
            };
            continue;
        }
        if error_line(line) {
            let measure = failed_measure(&lines[index..]);
            return point.map(|point| (point, measure));
        }
    }
    if lines.iter().any(|line| line.trim() == "igrc_done") {
        return None;
    }
    point.map(|point| (point, None))
}

fn stop_message(job: &Job, layout: &Layout, log: &str) -> String {
    match stopped_at(log) {
        Some(((slew, load), measure)) => {
            let window = measure.as_deref().and_then(|measure| layout.window_of(measure));
            format!("{DECK} stopped at {}", layout.point_name(job, slew, load, window))
        }
        None => format!("{DECK} failed before its first point or after its last"),
    }
}

fn crossings(point: &Point, window: &Window) -> Crossings {
    let input = point[&window.input()];
    Crossings::from_times(window.outputs().map(|name| point[&name] - input))
}

// the side state with the largest 50% delay, the first of equals
fn slowest(states: &[Crossings]) -> usize {
    let mut found = 0;
    for (index, state) in states.iter().enumerate() {
        if state.t50 > states[found].t50 {
            found = index;
        }
    }
    found
}

fn sweeps(job: &Job, layout: &Layout, points: &[Point]) -> Result<Vec<ArcSweep>> {
    let count = layout.load_count();
    let mut found = Vec::new();
    for instance in &layout.instances {
        let loads = layout.pin_loads(&instance.plan.output);
        for edge in instance.edges() {
            let windows: Vec<&Window> = instance.windows.iter().filter(|window| window.edge == edge).collect();
            let mut rows = Vec::new();
            for slew in 0..layout.slews.len() {
                let mut row = Vec::new();
                for load in 0..count {
                    let point = &points[slew * count + load];
                    let mut states = Vec::new();
                    for window in &windows {
                        let measured = crossings(point, window);
                        if !measured.times().windows(2).all(|pair| pair[0] < pair[1]) {
                            let name = layout.point_name(job, slew, load, Some((instance, window)));
                            bail!("{DECK}: {name}: crossings out of order, {:?} s from the input's 50%", measured.times());
                        }
                        states.push(measured);
                    }
                    row.push(states[slowest(&states)]);
                }
                rows.push(row);
            }
            found.push(ArcSweep { arc: instance.arc(edge), slews: layout.slews.clone(), loads: loads.to_vec(), points: rows });
        }
    }
    Ok(found)
}

// one ngspice process for every arc of the cell at every slew and load of its pin
pub fn run_sweep(job: &Job, ranges: &BTreeMap<String, (Vec<f64>, Vec<f64>)>, folder: &Path, run: &str) -> Result<Sweep> {
    let layout = Layout::new(job, ranges)?;
    let deck = render(job, &layout)?;
    let ran = run_deck(folder, DECK, &deck).with_context(|| {
        let log = std::fs::read_to_string(folder.join(format!("{DECK}.log"))).unwrap_or_default();
        stop_message(job, &layout, &log)
    })?;
    let names = layout.measures();
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let points = parse_points(&ran.log, &ran.shown(), &names, layout.slews.len() * layout.load_count())?;
    Ok(Sweep {
        cell: job.cell.name.clone(),
        corner: job.corner.name.clone(),
        vdd: job.corner.vdd,
        slew_derate: job.header.slew_derate_from_library,
        run: run.into(),
        arcs: sweeps(job, &layout, &points)?,
        usage: ran.usage,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::testing::{self, bare_job, kit_build, needs_each};
    use crate::liberty::reader::read_cell;
    use crate::model::Table;

    fn arc(pin: &str, related: &str, timing_type: &str, edge: Edge) -> Arc {
        Arc { pin: pin.into(), related: related.into(), timing_type: timing_type.into(), edge }
    }

    fn kind_of_cell(cell: &str) -> Kind {
        match cell.trim_start_matches("sky130_fd_sc_hd__") {
            "dfrtp_4" => testing::flop(),
            "dfxtp_1" => testing::plain_flop(),
            "dfxbp_1" => testing::paired_flop(),
            "dlxtp_1" => testing::latch(),
            "dlclkp_2" => testing::gate(),
            "sdlclkp_4" => testing::scan_gate(),
            name if name.starts_with("clkbuf_") => testing::buffer(),
            name => panic!("no kind for {name}"),
        }
    }

    #[test]
    fn arcs_of_every_kind() {
        use Edge::{Fall, Rise};
        let both = |pin: &str, related: &str, timing_type: &str| [arc(pin, related, timing_type, Rise), arc(pin, related, timing_type, Fall)];
        assert_eq!(arcs(&testing::buffer()), both("X", "A", "combinational"));
        let mut flop = both("Q", "CLK", "rising_edge").to_vec();
        flop.push(arc("Q", "RESET_B", "clear", Fall));
        assert_eq!(arcs(&testing::flop()), flop);
        assert_eq!(arcs(&testing::plain_flop()), both("Q", "CLK", "rising_edge"));
        assert_eq!(arcs(&testing::paired_flop()), [both("Q", "CLK", "rising_edge"), both("Q_N", "CLK", "rising_edge")].concat());
        assert_eq!(arcs(&testing::latch()), [both("Q", "D", "combinational"), both("Q", "GATE", "rising_edge")].concat());
        assert_eq!(arcs(&testing::gate()), both("GCLK", "CLK", "combinational"));
        assert_eq!(arcs(&testing::scan_gate()), both("GCLK", "CLK", "combinational"));
    }

    fn read_indexes(path: &Path, cell: &str) -> Vec<(String, Vec<Timing>)> {
        read_cell(path, cell).unwrap().pins.into_iter().map(|pin| (pin.name, pin.timing)).collect()
    }

    fn pin_view(pins: &[(String, Vec<Timing>)]) -> Vec<(&str, &[Timing])> {
        pins.iter().map(|(name, timing)| (name.as_str(), timing.as_slice())).collect()
    }

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
    }

    // every swept arc is a timing group of igrc's Liberty with the tables of its edge, and every delay group of an output is swept
    #[test]
    fn arcs_match_the_timing_groups_of_igrc_liberty() {
        let config = Config::default();
        for cell in &config.cells {
            let path = root().join("lib/tt").join(format!("{cell}.lib"));
            let pins = read_indexes(&path, cell);
            let swept = arcs(&kind_of_cell(cell));
            ranges(&swept, &[(path.as_path(), pin_view(&pins))]).unwrap();
            for (pin, timing) in &pins {
                for group in timing.iter().filter(|group| group.cell_rise.is_some() || group.cell_fall.is_some()) {
                    for (edge, table) in [(Edge::Rise, &group.cell_rise), (Edge::Fall, &group.cell_fall)] {
                        let wanted = arc(pin, &group.related_pin, &group.timing_type, edge);
                        assert_eq!(table.is_some(), swept.contains(&wanted), "{cell}: {wanted:?}");
                    }
                }
            }
        }
    }

    #[test]
    fn span_is_geometric_between_the_ends_of_every_index() {
        let first = [2e-12, 4e-12, 8e-12];
        let second = [1e-12, 3e-12];
        for indexes in [[&first[..], &second[..]], [&second[..], &first[..]]] {
            let found = span(&indexes, 3).unwrap();
            assert_eq!((found[0], found[2]), (1e-12, 8e-12));
            assert!((found[1] / 1e-12 - 8f64.sqrt()).abs() < 1e-12, "{found:?}");
        }
        let six = span(&[&[5e-16, 1.42e-13], &[5e-16, 1.62e-13]], 6).unwrap();
        assert_eq!((six.len(), six[0], six[5]), (6, 5e-16, 1.62e-13));
        let ratios: Vec<f64> = six.windows(2).map(|pair| pair[1] / pair[0]).collect();
        assert!(ratios.iter().all(|ratio| (ratio / ratios[0] - 1.0).abs() < 1e-12), "{ratios:?}");

        // two points at least, and only ascending positive indexes
        assert_eq!(span(&[&first], 2).unwrap(), [2e-12, 8e-12]);
        assert!(span(&[&first], 1).unwrap_err().to_string().contains("no two ends"));
        assert!(span(&[], 5).is_err());
        assert!(span(&[&first, &[]], 5).is_err());
        for garbled in [[1e-12, 0.0], [-1e-12, 1e-12], [1e-12, f64::NAN], [2e-12, 1e-12], [1e-12, 1e-12]] {
            assert!(span(&[&first, &garbled], 5).is_err(), "{garbled:?}");
        }
        assert!(span(&[&[1e-12], &[1e-12]], 5).unwrap_err().to_string().contains("single value"));
    }

    fn table(index_1: &[f64], index_2: &[f64]) -> Option<Table> {
        Some(Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: Vec::new() })
    }

    fn group(related: &str, timing_type: &str, slews: &[f64], loads: &[f64]) -> Timing {
        Timing {
            related_pin: related.into(),
            timing_type: timing_type.into(),
            timing_sense: String::new(),
            cell_rise: table(slews, loads),
            rise_transition: table(slews, loads),
            cell_fall: table(slews, loads),
            fall_transition: table(slews, loads),
        }
    }

    #[test]
    fn ranges_take_the_union_of_both_liberties() {
        let swept = arcs(&testing::flop());
        let ours = vec![
            group("CLK", "rising_edge", &[5e-12, 1.5e-9], &[5e-16, 5.67e-13]),
            group("RESET_B", "clear", &[5e-12, 4.4e-10, 1.5e-9], &[5e-16, 5.67e-13]),
        ];
        let mut kit =
            vec![group("CLK", "rising_edge", &[1e-11, 1.5e-9], &[5e-16, 5.51e-13]), group("RESET_B", "clear", &[1e-11, 1.5e-9], &[5e-16, 7.27e-13])];

        // a group that the sweep does not drive has no say
        kit.push(group("D", "rising_edge", &[1e-13, 1e-8], &[1e-17, 1e-11]));
        let (ours_path, kit_path) = (Path::new("lib/tt/dfrtp_4.lib"), Path::new("kit.lib"));
        let ours_pins = vec![("Q".to_string(), ours)];
        let kit_pins = vec![("Q".to_string(), kit)];
        let forward = ranges(&swept, &[(ours_path, pin_view(&ours_pins)), (kit_path, pin_view(&kit_pins))]).unwrap();
        let backward = ranges(&swept, &[(kit_path, pin_view(&kit_pins)), (ours_path, pin_view(&ours_pins))]).unwrap();
        assert_eq!(forward, backward);
        let (slews, loads) = &forward["Q"];
        assert_eq!((slews.len(), slews[0], slews[4]), (SLEWS, 5e-12, 1.5e-9));
        assert_eq!((loads.len(), loads[0], loads[5]), (LOADS, 5e-16, 7.27e-13));
        assert_eq!(forward.len(), 1);

        // the fall tables of a group count for its fall arc
        let mut wide_fall = kit_pins.clone();
        wide_fall[0].1[0].cell_fall = table(&[1e-11, 1.5e-9], &[5e-16, 9e-13]);
        let found = ranges(&swept, &[(ours_path, pin_view(&ours_pins)), (kit_path, pin_view(&wide_fall))]).unwrap();
        assert_eq!(found["Q"].1[5], 9e-13);
    }

    #[test]
    fn ranges_fail_on_a_missing_or_garbled_table_with_its_path() {
        let swept = arcs(&testing::flop());
        let good =
            vec![group("CLK", "rising_edge", &[1e-11, 1.5e-9], &[5e-16, 5.5e-13]), group("RESET_B", "clear", &[1e-11, 1.5e-9], &[5e-16, 5.5e-13])];
        let path = Path::new("nokit.lib");
        let error = |pins: Vec<(String, Vec<Timing>)>| ranges(&swept, &[(path, pin_view(&pins))]).unwrap_err().to_string();
        assert!(ranges(&swept, &[(path, pin_view(&[("Q".to_string(), good.clone())]))]).is_ok());

        assert!(error(vec![("Q_N".into(), good.clone())]).contains("nokit.lib: no pin Q"));
        assert!(error(vec![("Q".into(), good[..1].to_vec())]).contains("nokit.lib: pin Q has no clear arc from RESET_B"));
        let mut missing = good.clone();
        missing[0].rise_transition = None;
        assert!(error(vec![("Q".into(), missing)]).contains("nokit.lib: the rising_edge arc from CLK to Q has no rise_transition"));
        let mut one_variable = good.clone();
        one_variable[1].cell_fall = table(&[1e-11, 1.5e-9], &[]);
        assert!(error(vec![("Q".into(), one_variable)]).contains("nokit.lib: cell_fall from RESET_B to Q has no load index"));
        let mut descending = good.clone();
        descending[0].cell_rise = table(&[1.5e-9, 1e-11], &[5e-16, 5.5e-13]);
        assert!(error(vec![("Q".into(), descending)]).contains("slews of Q"));
        assert!(ranges(&swept, &[]).is_err());
    }

    // design review D2: dfxtp_1 Q at tt reaches 0.162 pF in the kit against 0.142 pF in igrc's Liberty
    #[test]
    fn the_sweep_covers_the_kit_index_of_every_pin_at_every_corner() {
        let mut config = Config::default();
        config.lib_out = root().join("lib").display().to_string();
        for corner in ["tt", "ss", "ff"] {
            let kit_path = liberty_files(&config, &config.cells[0], corner).unwrap().1;
            for cell in &config.cells {
                let (ours_path, found_kit) = liberty_files(&config, cell, corner).unwrap();
                assert_eq!(found_kit, kit_path);
                let (ours, kit) = (read_indexes(&ours_path, cell), read_indexes(&kit_path, cell));
                let swept = arcs(&kind_of_cell(cell));
                let found = ranges(&swept, &[(ours_path.as_path(), pin_view(&ours)), (kit_path.as_path(), pin_view(&kit))]).unwrap();
                for pin in swept.iter().map(|arc| &arc.pin) {
                    let (slews, loads) = &found[pin];
                    assert_eq!((slews.len(), loads.len()), (SLEWS, LOADS));
                    for (source, pins) in [("igrc", &ours), ("kit", &kit)] {
                        let timing = &pins.iter().find(|(name, _)| name == pin).unwrap().1;
                        for table in timing
                            .iter()
                            .flat_map(|group| [&group.cell_rise, &group.rise_transition, &group.cell_fall, &group.fall_transition])
                            .flatten()
                        {
                            let inside = |axis: &[f64], index: &[f64]| index.iter().all(|value| *value >= axis[0] && *value <= axis[axis.len() - 1]);
                            assert!(inside(slews, &table.index_1) && inside(loads, &table.index_2), "{cell} {pin} at {corner}: {source} {table:?}");
                        }
                    }
                }
                // the kit's ss slews reach 5 ns, past igrc's 1.5 ns
                if corner == "ss" {
                    assert!(found.values().all(|(slews, _)| slews[SLEWS - 1] == 5e-9), "{cell}: {found:?}");
                }
                if cell.ends_with("dfxtp_1") && corner == "tt" {
                    let last = |pins: &[(String, Vec<Timing>)]| {
                        pins[pins.iter().position(|(name, _)| name == "Q").unwrap()].1[0].cell_rise.as_ref().unwrap().index_2.clone()
                    };
                    let (ours_end, kit_end) = (*last(&ours).last().unwrap(), *last(&kit).last().unwrap());
                    assert!(kit_end > 1.6e-13 && ours_end < 1.45e-13, "{kit_end:e} {ours_end:e}");
                    assert_eq!(found["Q"].1[LOADS - 1], kit_end);
                }
            }
        }
        config.lib_out = root().join("nokit").display().to_string();
        assert!(liberty_files(&config, &config.cells[0], "tt").unwrap_err().to_string().contains("missing"));
        assert!(liberty_files(&Config::default(), &config.cells[0], "nokit").is_err());
    }

    fn ranges_of(job: &Job, slews: &[f64], loads: &[f64]) -> BTreeMap<String, (Vec<f64>, Vec<f64>)> {
        let scaled = |factor: usize| loads.iter().map(|load| load * factor as f64).collect::<Vec<f64>>();
        job.outputs().into_iter().enumerate().map(|(index, pin)| (pin, (slews.to_vec(), scaled(index + 1)))).collect()
    }

    fn kinds() -> [Kind; 7] {
        [testing::buffer(), testing::flop(), testing::plain_flop(), testing::paired_flop(), testing::latch(), testing::gate(), testing::scan_gate()]
    }

    #[test]
    fn the_deck_holds_every_arc_of_each_kind() {
        let config = Config::default();
        for kind in kinds() {
            let job = bare_job(&config, kind);
            let cell = job.cell.name.clone();
            let layout = Layout::new(&job, &ranges_of(&job, &[1e-11, 1e-9], &[1e-15, 2e-13])).unwrap();
            let text = render(&job, &layout).unwrap().text;
            let lines = |prefix: &str| text.lines().filter(|line| line.trim_start().starts_with(prefix)).count();
            let plans = job.timed_plans();
            assert_eq!((lines("x"), lines("c")), (plans.len(), plans.len()), "{cell}");

            let mut windows = 0;
            for plan in &plans {
                let suffix = plan.name.to_lowercase();
                let node = |port: &str| format!("{port}_{suffix}");
                let ports: Vec<String> = job.cell.ports.iter().map(|port| if port.starts_with('V') { port.clone() } else { node(port) }).collect();
                assert_eq!(lines(&format!("x{suffix} {} {cell}", ports.join(" "))), 1, "{cell}");

                // the arc's own output alone carries a load
                assert!(text.contains(&format!("\nc{suffix} {} 0 {{load_{}}}\n", node(&plan.output), plan.output.to_lowercase())), "{cell}");
                for other in job.outputs().iter().filter(|other| **other != plan.output) {
                    assert!(!text.contains(&format!(" {} 0 ", node(other))), "{cell}: {other} of {suffix} is loaded");
                }

                for wave in &plan.waves {
                    assert_eq!(lines(&format!("v{0} {0} 0 pwl(", node(&wave.node))), 1, "{cell}");
                }
                for port in cells::signal_ports(&job.cell) {
                    if !plan.waves.iter().any(|wave| wave.node == port) && !job.outputs().contains(&port) {
                        assert_eq!(lines(&format!("v{0} {0} 0 0", node(&port))), 1, "{cell}: {port} tied low");
                    }
                }

                let clear = plan.timing_type == "clear";
                let edges: Vec<(&str, String)> = if clear {
                    CLEAR_STATES.iter().map(|state| ("fall", format!("fall_{state}"))).collect()
                } else {
                    vec![("rise", "rise".into()), ("fall", "fall".into())]
                };
                assert_eq!(edges.len(), plan.windows.len(), "{cell}");
                for ((edge, label), (start, _)) in edges.iter().zip(&plan.windows) {
                    let input = match plan.timing_type {
                        "clear" => "fall",
                        "rising_edge" => "rise",
                        _ => edge,
                    };
                    let prefix = format!("{suffix}_{label}");
                    let related = node(&plan.related);
                    assert_eq!(
                        lines(&format!("meas tran {prefix}_in_t50 when v({related})=0.900000 {input}=1 td={start:.6e}")),
                        1,
                        "{cell} {prefix}"
                    );
                    let levels = ["0.180000", "0.360000", "0.900000", "1.440000", "1.620000"];
                    for (share, index) in ["10", "20", "50", "80", "90"].iter().zip(0..5) {
                        let level = if *edge == "rise" { levels[index] } else { levels[4 - index] };
                        let output = node(&plan.output);
                        assert_eq!(
                            lines(&format!("meas tran {prefix}_out_t{share} when v({output})={level} {edge}=1 td={start:.6e}")),
                            1,
                            "{cell} {prefix}"
                        );
                    }
                }
                windows += edges.len();
            }
            assert_eq!(lines("meas tran "), 6 * windows, "{cell}");
            assert!(!text.contains("\nvCLK CLK ") && !text.contains("\nvA A "), "{cell}");

            // one slew and a load per pin, stepped together
            let pins = job.outputs();
            let initial: Vec<String> =
                pins.iter().enumerate().map(|(index, pin)| format!("load_{}={:e}", pin.to_lowercase(), 1e-15 * (index + 1) as f64)).collect();
            assert!(text.contains(&format!("\n.param vdd=1.8 slew=1e-10 {}\n", initial.join(" "))), "{cell}");
            assert!(text.contains("\nset slew_values = ( \"1e-11\" \"1e-9\" )\n"), "{cell}");
            for (index, pin) in pins.iter().enumerate() {
                let load = format!("load_{}", pin.to_lowercase());
                let values = format!("\"{:e}\" \"{:e}\"", 1e-15 * (index + 1) as f64, 2e-13 * (index + 1) as f64);
                assert!(text.contains(&format!("\nset {load}_values = ( {values} )\n")), "{cell}");
                assert_eq!(lines(&format!("alterparam {load}=${load}_values[$column]")), 1, "{cell}");
            }
            assert_eq!((lines("foreach row 1 2"), lines("foreach column 1 2")), (1, 1), "{cell}");
            let slot = job.slot(1.5e-9, 6e-9);
            let slots = plans.iter().map(|plan| plan.slots).fold(0.0, f64::max);
            assert_eq!(lines(&format!("tran 50p {:.6e}", START + slots * slot)), 1, "{cell}");
        }
    }

    #[test]
    fn the_deck_template_takes_every_parameter() {
        let config = Config::default();
        let job = bare_job(&config, testing::flop());
        let layout = Layout::new(&job, &ranges_of(&job, &[1e-11, 1e-9], &[1e-15, 2e-13])).unwrap();
        let keys = [
            "models", "netlist", "temp", "vdd", "load_params", "ramp_rise", "ramp_fall", "reltol", "sources", "instances", "loads", "slew_values",
            "load_values", "slew_indexes", "load_indexes", "load_alters", "saved", "tstep", "tstop", "measures",
        ];
        let text = needs_each("driver_sweep.sp", &params(&job, &layout), &keys);
        assert!(text.starts_with("driver sweep"), "{text}");
        assert!(text.contains("\n.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n"), "{text}");
    }

    #[test]
    fn the_deck_refuses_ranges_it_cannot_step() {
        let config = Config::default();
        let job = bare_job(&config, testing::paired_flop());
        let good = ranges_of(&job, &[1e-11, 1e-9], &[1e-15, 2e-13]);
        assert!(Layout::new(&job, &good).is_ok());
        let error = |change: &dyn Fn(&mut BTreeMap<String, (Vec<f64>, Vec<f64>)>)| {
            let mut ranges = good.clone();
            change(&mut ranges);
            match Layout::new(&job, &ranges) {
                Ok(_) => String::new(),
                Err(error) => format!("{error:#}"),
            }
        };
        assert!(error(&|ranges| drop(ranges.remove("Q_N"))).contains("sky130_fd_sc_hd__dfxbp_1: no slews and loads for Q_N"));
        assert!(error(&|ranges| drop(ranges.insert("X".into(), good["Q"].clone()))).contains("given for X, which is no output of the cell (Q, Q_N)"));
        assert!(error(&|ranges| ranges.get_mut("Q_N").unwrap().0[0] = 2e-11).contains("Q_N has other slews than Q"));
        assert!(error(&|ranges| ranges.get_mut("Q_N").unwrap().1.push(1e-12)).contains("Q_N has 3 loads and Q 2"));
        assert!(error(&|ranges| ranges.get_mut("Q").unwrap().1.reverse()).contains("loads of Q"));
        assert!(error(&|ranges| ranges.get_mut("Q").unwrap().1[0] = 0.0).contains("loads of Q"));
        assert!(error(&|ranges| ranges.get_mut("Q_N").unwrap().1[1] = f64::NAN).contains("loads of Q_N"));
        assert!(error(&|ranges| ranges.values_mut().for_each(|range| range.0.clear())).contains("slews of Q"));

        // a slew past slew_max_ns widens every slot, and one within it keeps the characterisation's
        let tstop = |greatest: f64| {
            let mut ranges = good.clone();
            ranges.values_mut().for_each(|range| range.0[1] = greatest);
            Layout::new(&job, &ranges).unwrap().tstop
        };
        assert_eq!(tstop(1e-9), tstop(1.5e-9));
        let (within, past) = (tstop(1.5e-9), tstop(5e-9));
        let slots = (within - START) / job.slot(1.5e-9, config.grid.settle_ns * 1e-9);
        assert!((past - START - slots * job.slot(5e-9, config.grid.settle_ns * 1e-9)).abs() < 1e-15, "{past:e} {within:e}");
    }

    #[test]
    fn a_stop_names_its_point_arc_and_edge() {
        let failed = "igrc_point 1 1\nreset_b_to_q_fall_clk0_d1_out_t90 = 6.1e-8\nigrc_point 2 1\n\
Error: measure  reset_b_to_q_fall_clk0_d1_out_t90  when(WHEN) : out of interval\n \
meas tran reset_b_to_q_fall_clk0_d1_out_t90 when v(Q_reset_b_to_q)=0.180000 fall=1 td=6.050000e-8 failed!\nigrc_point 2 2\nigrc_done\n";
        assert_eq!(stopped_at(failed), Some(((1, 0), Some("reset_b_to_q_fall_clk0_d1_out_t90".to_string()))));
        let timestep = "igrc_point 1 1\nigrc_point 1 2\ndoAnalyses: TRAN:  Timestep too small; time = 5.8e-10\n";
        assert_eq!(stopped_at(timestep), Some(((0, 1), None)));
        assert_eq!(stopped_at("Circuit: driver sweep\nError: unknown subckt\nigrc_point 1 1\n"), None);
        assert_eq!(stopped_at("igrc_point 1 1\nigrc_point 2 1\n"), Some(((1, 0), None)));
        assert_eq!(stopped_at("igrc_point 1 1\nigrc_point 2 1\nigrc_done\n"), None);

        let config = Config::default();
        let job = bare_job(&config, testing::flop());
        let layout = Layout::new(&job, &ranges_of(&job, &[1e-11, 1e-9], &[1e-15, 2e-13])).unwrap();
        assert_eq!(
            stop_message(&job, &layout, failed),
            "driver_sweep stopped at sky130_fd_sc_hd__dfrtp_4/Q/RESET_B/fall/tt in state clk0_d1, slew 1e-9 s, load 1e-15 F"
        );
        let clock = failed.replace("reset_b_to_q_fall_clk0_d1_out_t90", "clk_to_q_rise_in_t50");
        assert_eq!(stop_message(&job, &layout, &clock), "driver_sweep stopped at sky130_fd_sc_hd__dfrtp_4/Q/CLK/rise/tt, slew 1e-9 s, load 1e-15 F");
        assert_eq!(stop_message(&job, &layout, timestep), "driver_sweep stopped at sky130_fd_sc_hd__dfrtp_4 at tt, slew 1e-11 s, load Q 2e-13 F");
        assert_eq!(stop_message(&job, &layout, "Error: unknown subckt\n"), "driver_sweep failed before its first point or after its last");
        let lost = failed.replace("igrc_point 2 1", "igrc_point 3 1");
        assert_eq!(stop_message(&job, &layout, &lost), "driver_sweep stopped at sky130_fd_sc_hd__dfrtp_4 at tt, point 3 1");

        let paired = bare_job(&config, testing::paired_flop());
        let layout = Layout::new(&paired, &ranges_of(&paired, &[1e-11, 1e-9], &[1e-15, 2e-13])).unwrap();
        assert_eq!(
            stop_message(&paired, &layout, timestep),
            "driver_sweep stopped at sky130_fd_sc_hd__dfxbp_1 at tt, slew 1e-11 s, load Q 2e-13 F and Q_N 4e-13 F"
        );
    }

    #[test]
    fn the_slowest_state_is_kept_in_either_order() {
        let state = |t50: f64| Crossings::from_times([t50 - 2e-11, t50 - 1e-11, t50, t50 + 1e-11, t50 + 2e-11]);
        assert_eq!(slowest(&[state(1e-10), state(3e-10), state(2e-10)]), 1);
        assert_eq!(slowest(&[state(2e-10), state(3e-10), state(1e-10)]), 1);
        assert_eq!(slowest(&[state(3e-10), state(1e-10)]), 0);
        assert_eq!(slowest(&[state(1e-10), state(3e-10)]), 1);
        assert_eq!(slowest(&[state(2e-10), state(2e-10)]), 0);
    }

    // every measure of a point as the window's start, an input delay and a step per share, the side states apart by state_step
    fn made_points(layout: &Layout, state_step: &dyn Fn(usize, usize) -> f64) -> Vec<Point> {
        let count = layout.slews.len() * layout.load_count();
        (0..count)
            .map(|index| {
                let mut point = Point::new();
                for instance in &layout.instances {
                    for (state, window) in instance.windows.iter().enumerate() {
                        let input = window.start + 3e-11;
                        point.insert(window.input(), input);
                        let offset = if window.state.is_some() { state_step(index, state) } else { 0.0 };
                        for (name, step) in window.outputs().iter().zip([1.0, 2.0, 4.0, 7.0, 9.0]) {
                            point.insert(name.clone(), input + offset + step * 1e-11 * (index + 1) as f64);
                        }
                    }
                }
                point
            })
            .collect()
    }

    #[test]
    fn crossings_are_taken_from_the_input_and_checked_for_order() {
        let config = Config::default();
        let job = bare_job(&config, testing::flop());
        let layout = Layout::new(&job, &ranges_of(&job, &[1e-11, 1e-9], &[1e-15, 2e-13])).unwrap();

        // the slowest clear state moves from point to point
        let slowest_state = |index: usize| [2, 0, 3, 1][index];
        let points = made_points(&layout, &|index, state| if state == slowest_state(index) { 5e-11 } else { 1e-12 * state as f64 });
        let found = sweeps(&job, &layout, &points).unwrap();
        let keys: Vec<String> = found.iter().map(|sweep| sweep.arc.key("C", "tt")).collect();
        assert_eq!(keys, ["C/Q/CLK/rise/tt", "C/Q/CLK/fall/tt", "C/Q/RESET_B/fall/tt"]);
        for sweep in &found {
            assert_eq!((sweep.slews.as_slice(), sweep.loads.as_slice()), (&[1e-11, 1e-9][..], &[1e-15, 2e-13][..]));
            let clear = sweep.arc.timing_type == "clear";
            for index in 0..4 {
                let scale = 1e-11 * (index + 1) as f64;
                let offset = if clear { 5e-11 } else { 0.0 };
                let expected = [1.0, 2.0, 4.0, 7.0, 9.0].map(|step| offset + step * scale);
                let times = sweep.points[index / 2][index % 2].times();
                for (time, wanted) in times.iter().zip(expected) {
                    assert!((time - wanted).abs() < 1e-20, "{:?} {index}: {times:?}", sweep.arc);
                }
            }
        }

        let mut swapped = points.clone();
        let point = &mut swapped[3];
        let (t20, t50) = (point["clk_to_q_rise_out_t20"], point["clk_to_q_rise_out_t50"]);
        point.insert("clk_to_q_rise_out_t20".into(), t50);
        point.insert("clk_to_q_rise_out_t50".into(), t20);
        let error = sweeps(&job, &layout, &swapped).err().unwrap().to_string();
        assert!(
            error.starts_with("driver_sweep: sky130_fd_sc_hd__dfrtp_4/Q/CLK/rise/tt, slew 1e-9 s, load 2e-13 F: crossings out of order"),
            "{error}"
        );

        // an unkept side state is held to the same order
        let mut state = points.clone();
        let name = "reset_b_to_q_fall_clk1_d0_out_t90";
        let t80 = state[0]["reset_b_to_q_fall_clk1_d0_out_t80"];
        state[0].insert(name.into(), t80);
        let error = sweeps(&job, &layout, &state).err().unwrap().to_string();
        assert!(
            error.contains("sky130_fd_sc_hd__dfrtp_4/Q/RESET_B/fall/tt in state clk1_d0, slew 1e-11 s, load 1e-15 F: crossings out of order"),
            "{error}"
        );
    }

    fn real_job<'a>(config: &'a Config, cell: &str) -> Job<'a> {
        Job::new(config, cell, "tt", &config.build_dir().join("run")).unwrap()
    }

    #[test]
    fn clkbuf_1_crossings_ascend_and_agree_with_the_table_deck() {
        let config = kit_build("driver-sweep-clkbuf");
        let job = real_job(&config, "sky130_fd_sc_hd__clkbuf_1");
        let (slews, loads) = (vec![2e-11, 4e-10], vec![2e-15, 6e-14]);
        let ranges = BTreeMap::from([("X".to_string(), (slews.clone(), loads.clone()))]);
        let sweep = run_sweep(&job, &ranges, &config.build_dir().join("run/sweep"), "i18-sweep-clkbuf").unwrap();
        assert_eq!(sweep.arcs.iter().map(|arc| arc.arc.clone()).collect::<Vec<_>>(), arcs(&job.kind));
        assert_eq!((sweep.usage.processes, sweep.usage.simulations), (1, 4));
        assert_eq!(
            (sweep.cell.as_str(), sweep.corner.as_str(), sweep.vdd, sweep.run.as_str()),
            ("sky130_fd_sc_hd__clkbuf_1", "tt", 1.8, "i18-sweep-clkbuf")
        );
        for arc in &sweep.arcs {
            for row in &arc.points {
                for point in row {
                    assert!(point.times().windows(2).all(|pair| pair[0] < pair[1]) && point.t50 > 0.0, "{:?}: {point:?}", arc.arc);
                }
                assert!(row[1].t50 > row[0].t50, "{:?}: a larger load must be slower", arc.arc);
            }
        }

        // the characterisation's table deck at the last point, with its trig and targ measures
        let plan = &job.timed_plans()[0];
        let deck = job.arc_deck(plan, &slews[1..], &loads[1..], config.grid.settle_ns * 1e-9).unwrap();
        let table = job.simulate("table", &deck).unwrap().points(&plan.measures, 1).unwrap().remove(0);
        let (rise, fall) = (sweep.arcs[0].points[1][1], sweep.arcs[1].points[1][1]);
        for (name, swept) in
            [("cell_rise", rise.t50), ("rise_transition", rise.t80 - rise.t20), ("cell_fall", fall.t50), ("fall_transition", fall.t80 - fall.t20)]
        {
            let measured = table[name];
            assert!((swept - measured).abs() <= 1e-3 * measured, "{name}: {swept:e} s swept against {measured:e} s");
        }
        let _ = std::fs::remove_dir_all(config.build_dir());
    }

    #[test]
    fn dfrtp_4_clear_arc_keeps_the_slowest_side_state_at_each_point() {
        let config = kit_build("driver-sweep-dfrtp");
        let job = real_job(&config, "sky130_fd_sc_hd__dfrtp_4");
        let ranges = BTreeMap::from([("Q".to_string(), (vec![2e-11, 6e-10], vec![3e-15, 1.5e-13]))]);
        let folder = config.build_dir().join("run/sweep");
        let sweep = run_sweep(&job, &ranges, &folder, "i18-sweep-dfrtp").unwrap();
        let keys: Vec<String> = sweep.arcs.iter().map(|arc| arc.arc.key("C", "tt")).collect();
        assert_eq!(keys, ["C/Q/CLK/rise/tt", "C/Q/CLK/fall/tt", "C/Q/RESET_B/fall/tt"]);
        assert_eq!(sweep.arcs[2].arc.timing_type, "clear");

        // each side state as the log gives it
        let names: Vec<String> = CLEAR_STATES
            .iter()
            .flat_map(|state| {
                ["in_t50", "out_t10", "out_t20", "out_t50", "out_t80", "out_t90"].map(|name| format!("reset_b_to_q_fall_{state}_{name}"))
            })
            .collect();
        let names: Vec<&str> = names.iter().map(String::as_str).collect();
        let log = std::fs::read_to_string(folder.join("driver_sweep.log")).unwrap();
        let points = parse_points(&log, "driver_sweep.log", &names, 4).unwrap();
        let mut spread: f64 = 0.0;
        for (index, point) in points.iter().enumerate() {
            let states: Vec<Crossings> = names
                .chunks(6)
                .map(|chunk| {
                    let input = point[chunk[0]];
                    Crossings::from_times([1, 2, 3, 4, 5].map(|at| point[chunk[at]] - input))
                })
                .collect();
            let delays: Vec<f64> = states.iter().map(|state| state.t50).collect();
            let most = delays.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            let kept = sweep.arcs[2].points[index / 2][index % 2];
            assert_eq!(kept, states[delays.iter().position(|delay| *delay == most).unwrap()], "point {index}: {delays:?}");
            spread = spread.max(most - delays.iter().copied().fold(f64::INFINITY, f64::min));
        }
        assert!(spread > 1e-12, "the side states differ by {spread:e} s at most, too little to test the rule");
        let _ = std::fs::remove_dir_all(config.build_dir());
    }

    // 200 pF behind clkbuf_1 cannot reach 10% of its swing within the slot
    #[test]
    fn a_load_the_output_cannot_cross_stops_the_sweep_at_its_point() {
        let config = kit_build("driver-sweep-stop");
        let job = real_job(&config, "sky130_fd_sc_hd__clkbuf_1");
        let ranges = BTreeMap::from([("X".to_string(), (vec![2e-11, 4e-11], vec![2e-15, 2e-10]))]);
        let error = format!("{:#}", run_sweep(&job, &ranges, &config.build_dir().join("run/sweep"), "i18-sweep-stop").unwrap_err());
        assert!(error.starts_with("driver_sweep stopped at sky130_fd_sc_hd__clkbuf_1/X/A/rise/tt, slew 2e-11 s, load 2e-10 F: "), "{error}");
        assert!(error.contains("a_to_x_rise_out_t10"), "{error}");
        let _ = std::fs::remove_dir_all(config.build_dir());
    }
}
