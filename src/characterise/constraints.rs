use super::cells::{release, signal_ports, Kind};
use super::grid;
use super::job::{list, Job, START};
use super::stimulus::{pwl, rail};
use super::timing::keep_larger;
use crate::config::steps_for;
use crate::model::{Constraint, Table};
use crate::spice::measure::{optional_values, parse_points, Point};
use crate::spice::runner::Usage;
use crate::spice::template::Params;
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;

// the reset release and the preset clock edge run at the side slew and are over well within this time
const PRESET_TIME: f64 = 1e-9;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Expect {
    // Q switches in time and holds
    Switch { rising: bool },
    // Q keeps its rail
    Stay { high: bool },
    // Q reaches its rail after the first edge and keeps it from then on
    Settle { high: bool },
}

impl Expect {
    // the deck's expect_switch, expect_high and expect_settle
    fn flags(&self) -> (&'static str, &'static str, &'static str) {
        let bit = |on: bool| if on { "1" } else { "0" };
        match *self {
            Expect::Switch { rising } => ("1", bit(rising), "0"),
            Expect::Stay { high } => ("0", bit(high), "0"),
            Expect::Settle { high } => ("0", bit(high), "1"),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Form {
    Before,
    After,
    HighPulse,
    LowPulse,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Slope {
    Related,
    Constrained,
    Side,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Layout {
    pub range: f64,
    pub ramp: f64,
    pub settle: f64,
    pub side_rise: f64,
    pub side_fall: f64,
}

impl Layout {
    fn ramp(&self, slope: Slope, rising: bool) -> String {
        let factor = if rising { "ramp_rise" } else { "ramp_fall" };
        match slope {
            Slope::Related => format!("slew*{factor}"),
            Slope::Constrained => format!("slew_constrained*{factor}"),
            Slope::Side => format!("{:e}", if rising { self.side_rise } else { self.side_fall }),
        }
    }

    // the related edge and Q's switch are looked for after this time, when the preset is over
    fn trial_start(&self) -> f64 {
        START + PRESET_TIME
    }

    fn related_edge(&self) -> f64 {
        self.trial_start() + self.range + self.ramp
    }

    fn pulse_edge(&self) -> f64 {
        self.trial_start() + self.ramp
    }
}

// the width between threshold crossings at which the first ramp of a pulse just reaches its rail as the second starts
fn full_swing(high_pulse: bool, slope: Slope, layout: &Layout) -> String {
    let (rise, fall) = (layout.ramp(slope, true), layout.ramp(slope, false));
    if high_pulse {
        format!("'(1-in_rise/vdd)*{rise}+(1-in_fall/vdd)*{fall}'")
    } else {
        format!("'in_fall/vdd*{fall}+in_rise/vdd*{rise}'")
    }
}
#[derive(Clone, Debug)]
struct Source {
    node: String,
    high: bool,
    params: Vec<String>,
    points: Vec<(String, String)>,
}

impl Source {
    fn new(node: &str, high: bool) -> Source {
        Source { node: node.into(), high, params: Vec::new(), points: vec![("0".into(), rail(high).into())] }
    }

    // `at` is the deck expression of the input threshold crossing
    fn edge(mut self, at: &str, slope: Slope, layout: &Layout) -> Source {
        let rising = !self.high;
        let ramp = layout.ramp(slope, rising);
        let (before, after) = if rising { ("in_rise/vdd", "(1-in_rise/vdd)") } else { ("(1-in_fall/vdd)", "in_fall/vdd") };
        self.points.push((format!("{at}-{before}*{ramp}"), rail(self.high).into()));
        self.points.push((format!("{at}+{after}*{ramp}"), rail(rising).into()));
        self.high = rising;
        self
    }

    // crossings at `at` and `at+constraint`, cut off where overlapping ramps meet
    fn pulse(mut self, at: f64, slope: Slope, layout: &Layout) -> Source {
        let name = self.node.to_lowercase();
        let var = |part: &str| format!("{name}_{part}");
        let (rise, fall) = (layout.ramp(slope, true), layout.ramp(slope, false));
        let (first, second, peak) = if self.high {
            (
                format!("{at:e}-(1-in_fall/vdd)*{fall}"),
                format!("{at:e}+constraint-in_rise/vdd*{rise}"),
                format!("vdd*max(0, 1-({}-{})/({fall}))", var("top"), var("start")),
            )
        } else {
            (
                format!("{at:e}-in_rise/vdd*{rise}"),
                format!("{at:e}+constraint-(1-in_fall/vdd)*{fall}"),
                format!("vdd*min(1, ({}-{})/({rise}))", var("top"), var("start")),
            )
        };
        let (first_ramp, second_ramp) = if self.high { (&fall, &rise) } else { (&rise, &fall) };
        self.params.push(format!(".param {}='{first}'", var("start")));
        self.params.push(format!(".param {}='{second}'", var("stop")));
        self.params.push(format!(
            ".param {}='({rise}*{fall}+{}*{second_ramp}+{}*{first_ramp})/({rise}+{fall})'",
            var("meet"),
            var("start"),
            var("stop")
        ));
        self.params.push(format!(".param {}='min({}+{first_ramp}, {})'", var("top"), var("start"), var("meet")));
        // ngspice warns on repeated PWL times, so a cut-off top is held for 1 fs
        self.params.push(format!(".param {}='max({}, {}+1e-15)'", var("top_end"), var("stop"), var("top")));
        self.params.push(format!(".param {}='{peak}'", var("level")));
        let idle = rail(self.high).to_string();
        self.points.push((var("start"), idle.clone()));
        self.points.push((var("top"), format!("'{}'", var("level"))));
        self.points.push((var("top_end"), format!("'{}'", var("level"))));
        self.points.push((format!("{}+{second_ramp}", var("stop")), idle));
        self
    }

    fn render(&self) -> String {
        let points: Vec<(String, String)> =
            self.points.iter().map(|(time, value)| (if time == "0" { time.clone() } else { format!("'{time}'") }, value.clone())).collect();
        let mut lines = self.params.clone();
        lines.push(pwl(&self.node, &points));
        lines.join("\n")
    }
}

#[derive(Clone, Debug)]
pub struct Search {
    pub name: String,
    pub pin: String,
    pub related: String,
    pub output: String,
    pub timing_type: &'static str,
    pub rise: bool,
    pub form: Form,
    pub expect: Expect,
    sources: Vec<Source>,
    related_rising: bool,
    // the edge that the judge times the output from, where it is not the related one
    timed: Option<(String, bool)>,
    // deck expression of the lowest trial value
    low: String,
    stop: f64,
}

impl Search {
    pub fn width(&self) -> bool {
        matches!(self.form, Form::HighPulse | Form::LowPulse)
    }

    fn bounds(&self, layout: &Layout, resolution: f64) -> Result<Bounds> {
        let span = if self.width() { layout.range } else { 2.0 * layout.range };
        Bounds::new(span, resolution)
    }
}

// trial times shared by every cell kind
struct Frame {
    edge: f64,
    pulse: f64,
    preset_end: f64,
    before: String,
    after: String,
    offset_stop: f64,
    after_stop: f64,
    pulse_stop: f64,
}

impl Frame {
    fn new(layout: &Layout) -> Frame {
        let edge = layout.related_edge();
        let pulse = layout.pulse_edge();
        let offset_stop = edge + layout.ramp + layout.settle;
        Frame {
            edge,
            pulse,
            preset_end: START + 0.5 * PRESET_TIME,
            before: format!("{edge:e}-constraint"),
            after: format!("{edge:e}+constraint"),
            offset_stop,
            after_stop: offset_stop + layout.range,
            // the full-swing width is at most two ramps, and the trailing ramp and Q's settling follow the widest pulse
            pulse_stop: pulse + layout.range + 3.0 * layout.ramp + layout.settle,
        }
    }

    #[allow(clippy::too_many_arguments)]
    fn search(
        &self,
        layout: &Layout,
        pin: &str,
        related: (&str, bool),
        output: &str,
        timing_type: &'static str,
        rise: bool,
        form: Form,
        expect: Expect,
        sources: Vec<Source>,
    ) -> Search {
        let (stop, low) = match form {
            Form::Before => (self.offset_stop, format!("{:e}", -layout.range)),
            Form::After => (self.after_stop, format!("{:e}", -layout.range)),
            Form::HighPulse | Form::LowPulse => (self.pulse_stop, full_swing(form == Form::HighPulse, Slope::Related, layout)),
        };
        Search {
            name: format!("{pin}_{timing_type}_{}", if rise { "rise" } else { "fall" }),
            pin: pin.into(),
            related: related.0.into(),
            output: output.into(),
            timing_type,
            rise,
            form,
            expect,
            sources,
            related_rising: related.1,
            timed: None,
            low,
            stop,
        }
    }
}

fn at(time: f64) -> String {
    format!("{time:e}")
}

pub fn searches(kind: &Kind, layout: &Layout) -> Vec<Search> {
    match kind {
        Kind::ClockGate { .. } => return gate_searches(kind, layout),
        Kind::Flop { .. } => return plain_flop_searches(kind, layout),
        Kind::Latch { .. } => return latch_searches(kind, layout),
        _ => {}
    }
    let Kind::FlopClear { clock, data, clear, output } = kind else { return Vec::new() };
    let frame = Frame::new(layout);
    let Frame { edge, pulse, preset_end, ref before, ref after, .. } = frame;

    let released = || Source::new(clear, false).edge(&at(release(START)), Slope::Side, layout);
    let held = |node: &str, high: bool| Source::new(node, high);
    let clock_edge = || Source::new(clock, false).edge(&at(edge), Slope::Related, layout);
    // a clock edge with D high leaves Q at one before the trial
    let preset_clock = |then_edge: bool| {
        let source = Source::new(clock, false).edge(&at(START), Slope::Side, layout).edge(&at(preset_end), Slope::Side, layout);
        if then_edge {
            source.edge(&at(edge), Slope::Related, layout)
        } else {
            source
        }
    };

    let search = |pin: &String, timing_type: &'static str, rise: bool, form: Form, expect: Expect, sources: Vec<Source>| {
        // a low clock pulse captures on its trailing edge, a low clear pulse clears on its leading edge
        let related = match form {
            Form::Before | Form::After => (clock.as_str(), true),
            Form::HighPulse => (pin.as_str(), true),
            Form::LowPulse => (pin.as_str(), pin == clock),
        };
        frame.search(layout, pin, related, output, timing_type, rise, form, expect, sources)
    };
    let rising = Expect::Switch { rising: true };
    let falling = Expect::Switch { rising: false };
    vec![
        search(
            data,
            "setup_rising",
            true,
            Form::Before,
            rising,
            vec![released(), held(data, false).edge(&before, Slope::Constrained, layout), clock_edge()],
        ),
        search(
            data,
            "setup_rising",
            false,
            Form::Before,
            falling,
            vec![released(), held(data, true).edge(&before, Slope::Constrained, layout), preset_clock(true)],
        ),
        search(
            data,
            "hold_rising",
            true,
            Form::After,
            falling,
            vec![
                released(),
                held(data, true).edge(&at(preset_end), Slope::Side, layout).edge(&after, Slope::Constrained, layout),
                preset_clock(true),
            ],
        ),
        search(
            data,
            "hold_rising",
            false,
            Form::After,
            rising,
            vec![released(), held(data, false).edge(&at(preset_end), Slope::Side, layout).edge(&after, Slope::Constrained, layout), clock_edge()],
        ),
        search(
            clear,
            "recovery_rising",
            true,
            Form::Before,
            rising,
            vec![held(clear, false).edge(&before, Slope::Constrained, layout), held(data, true), clock_edge()],
        ),
        search(
            clear,
            "removal_rising",
            true,
            Form::After,
            Expect::Stay { high: false },
            vec![held(clear, false).edge(&after, Slope::Constrained, layout), held(data, true), clock_edge()],
        ),
        search(
            clock,
            "min_pulse_width",
            true,
            Form::HighPulse,
            rising,
            vec![released(), held(data, true), held(clock, false).pulse(pulse, Slope::Related, layout)],
        ),
        search(
            clock,
            "min_pulse_width",
            false,
            Form::LowPulse,
            rising,
            vec![released(), held(data, true), held(clock, true).pulse(pulse, Slope::Related, layout)],
        ),
        search(
            clear,
            "min_pulse_width",
            false,
            Form::LowPulse,
            falling,
            vec![released().pulse(pulse, Slope::Related, layout), held(data, true), preset_clock(false)],
        ),
    ]
}

// Without a clear, every trial starts from a clock edge in the preset time that loads Q's old level.
fn plain_flop_searches(kind: &Kind, layout: &Layout) -> Vec<Search> {
    let Kind::Flop { clock, data, output, .. } = kind else { return Vec::new() };
    let frame = Frame::new(layout);
    let Frame { edge, pulse, preset_end, ref before, ref after, .. } = frame;
    let data_set = START + 0.75 * PRESET_TIME;

    let preset = || Source::new(clock, false).edge(&at(START), Slope::Side, layout);
    let preset_pulse = || preset().edge(&at(preset_end), Slope::Side, layout);
    let clock_edge = || preset_pulse().edge(&at(edge), Slope::Related, layout);
    // a low clock pulse captures on its trailing edge, and each width is timed from its rising one
    let search = |pin: &String, timing_type: &'static str, rise: bool, form: Form, expect: Expect, sources: Vec<Source>| {
        let related = if form == Form::Before || form == Form::After { clock } else { pin };
        frame.search(layout, pin, (related, true), output, timing_type, rise, form, expect, sources)
    };
    let rising = Expect::Switch { rising: true };
    let falling = Expect::Switch { rising: false };

    // a pulse must store either level, so each width is searched loading a one and loading a zero, and the larger is kept
    let pulse_search = |high: bool, one: bool| {
        let expect = if one { rising } else { falling };
        let idle = if high { preset_pulse() } else { preset() };
        let form = if high { Form::HighPulse } else { Form::LowPulse };
        let mut found = search(
            clock,
            "min_pulse_width",
            high,
            form,
            expect,
            vec![Source::new(data, !one).edge(&at(data_set), Slope::Side, layout), idle.pulse(pulse, Slope::Related, layout)],
        );
        found.name.push_str(if one { "_one" } else { "_zero" });
        found
    };
    vec![
        search(
            data,
            "setup_rising",
            true,
            Form::Before,
            rising,
            vec![Source::new(data, false).edge(&before, Slope::Constrained, layout), clock_edge()],
        ),
        search(
            data,
            "setup_rising",
            false,
            Form::Before,
            falling,
            vec![Source::new(data, true).edge(&before, Slope::Constrained, layout), clock_edge()],
        ),
        search(
            data,
            "hold_rising",
            true,
            Form::After,
            falling,
            vec![Source::new(data, true).edge(&at(preset_end), Slope::Side, layout).edge(&after, Slope::Constrained, layout), clock_edge()],
        ),
        search(
            data,
            "hold_rising",
            false,
            Form::After,
            rising,
            vec![Source::new(data, false).edge(&at(preset_end), Slope::Side, layout).edge(&after, Slope::Constrained, layout), clock_edge()],
        ),
        pulse_search(true, true),
        pulse_search(true, false),
        pulse_search(false, true),
        pulse_search(false, false),
    ]
}

// The latch shuts on the falling GATE. A D edge ahead of it must reach Q in time through the open latch and stay there,
// so the judge times Q from D. A D edge after it must leave Q alone.
fn latch_searches(kind: &Kind, layout: &Layout) -> Vec<Search> {
    let Kind::Latch { enable, data, output } = kind else { return Vec::new() };
    let frame = Frame::new(layout);
    let Frame { edge, pulse, preset_end, ref before, ref after, .. } = frame;

    // GATE is high from the start, so Q holds D's first level from the operating point
    let closing = || Source::new(enable, true).edge(&at(edge), Slope::Related, layout);
    let search = |pin: &String, timing_type: &'static str, rise: bool, form: Form, expect: Expect, sources: Vec<Source>| {
        let related = if form == Form::Before || form == Form::After { (enable.as_str(), false) } else { (pin.as_str(), true) };
        let mut found = frame.search(layout, pin, related, output, timing_type, rise, form, expect, sources);
        if form == Form::Before {
            found.timed = Some((pin.clone(), rise));
        }
        found
    };
    let mut found = vec![
        search(
            data,
            "setup_falling",
            true,
            Form::Before,
            Expect::Switch { rising: true },
            vec![Source::new(data, false).edge(&before, Slope::Constrained, layout), closing()],
        ),
        search(
            data,
            "setup_falling",
            false,
            Form::Before,
            Expect::Switch { rising: false },
            vec![Source::new(data, true).edge(&before, Slope::Constrained, layout), closing()],
        ),
        search(
            data,
            "hold_falling",
            true,
            Form::After,
            Expect::Stay { high: false },
            vec![Source::new(data, false).edge(&after, Slope::Constrained, layout), closing()],
        ),
        search(
            data,
            "hold_falling",
            false,
            Form::After,
            Expect::Stay { high: true },
            vec![Source::new(data, true).edge(&after, Slope::Constrained, layout), closing()],
        ),
    ];
    for one in [true, false] {
        let mut pulse_search = search(
            enable,
            "min_pulse_width",
            true,
            Form::HighPulse,
            Expect::Switch { rising: one },
            vec![
                Source::new(data, !one).edge(&at(preset_end), Slope::Side, layout),
                Source::new(enable, true).edge(&at(START), Slope::Side, layout).pulse(pulse, Slope::Related, layout),
            ],
        );
        pulse_search.name.push_str(if one { "_one" } else { "_zero" });
        found.push(pulse_search);
    }
    found
}

// A disabled gate must keep GCLK low through the whole clock pulse, and an enabled one must pass the whole pulse.
// The trials end while CLK is still high, so GCLK is judged to the end of its high phase.
fn gate_searches(kind: &Kind, layout: &Layout) -> Vec<Search> {
    let Kind::ClockGate { clock, enable, test, output } = kind else { return Vec::new() };
    let frame = Frame::new(layout);
    let Frame { edge, pulse, preset_end, ref before, ref after, .. } = frame;

    let enables: Vec<&String> = std::iter::once(enable).chain(test.as_ref()).collect();
    // undriven inputs float in the constraint decks, so every other enable is held low
    let held_low = |pin: &String| enables.iter().filter(|other| **other != pin).map(|other| Source::new(other, false)).collect::<Vec<_>>();
    let clock_edge = || Source::new(clock, false).edge(&at(edge), Slope::Related, layout);
    // the related edge of a clock pulse is its rising one, leading or trailing
    let search = |pin: &String, timing_type: &'static str, rise: bool, form: Form, expect: Expect, mut sources: Vec<Source>| {
        let related = if form == Form::Before || form == Form::After { clock } else { pin };
        sources.extend(held_low(if pin == clock { enable } else { pin }));
        frame.search(layout, pin, (related, true), output, timing_type, rise, form, expect, sources)
    };

    let passes = Expect::Switch { rising: true };
    let blocked = Expect::Stay { high: false };
    let mut found = Vec::new();
    for pin in enables.iter().copied() {
        found.push(search(
            pin,
            "setup_rising",
            true,
            Form::Before,
            passes,
            vec![Source::new(pin, false).edge(&before, Slope::Constrained, layout), clock_edge()],
        ));
        found.push(search(
            pin,
            "setup_rising",
            false,
            Form::Before,
            blocked,
            vec![Source::new(pin, true).edge(&before, Slope::Constrained, layout), clock_edge()],
        ));
        found.push(search(
            pin,
            "hold_rising",
            true,
            Form::After,
            blocked,
            vec![Source::new(pin, false).edge(&after, Slope::Constrained, layout), clock_edge()],
        ));
        found.push(search(
            pin,
            "hold_rising",
            false,
            Form::After,
            passes,
            vec![Source::new(pin, true).edge(&after, Slope::Constrained, layout), clock_edge()],
        ));
    }

    // GATE moves while CLK is high and the latch is shut, so the low pulse must open the latch long enough to take either level.
    // Both searches give the one fall_constraint, which keeps the larger width.
    let low_pulse = || Source::new(clock, false).edge(&at(START), Slope::Side, layout).pulse(pulse, Slope::Related, layout);
    let mut enabling = search(
        clock,
        "min_pulse_width",
        false,
        Form::LowPulse,
        passes,
        vec![low_pulse(), Source::new(enable, false).edge(&at(preset_end), Slope::Side, layout)],
    );
    enabling.name.push_str("_enable");
    let mut disabling = search(
        clock,
        "min_pulse_width",
        false,
        Form::LowPulse,
        Expect::Settle { high: false },
        vec![low_pulse(), Source::new(enable, true).edge(&at(preset_end), Slope::Side, layout)],
    );
    disabling.name.push_str("_disable");
    found.extend([enabling, disabling]);
    found
}

// the step only, as a pulse width starts at the full-swing width of each slew in the deck
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bounds {
    pub step: f64,
    pub steps: u32,
}

impl Bounds {
    pub fn new(span: f64, resolution: f64) -> Result<Bounds> {
        let steps = steps_for(span, resolution)?;
        Ok(Bounds { step: span / (1u64 << steps) as f64, steps })
    }

    pub fn far(&self) -> u64 {
        1u64 << self.steps
    }

    pub fn value(&self, low: f64, index: u64) -> f64 {
        low + index as f64 * self.step
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rule {
    pub degradation_pct: f64,
    pub glitch_pct: f64,
}

// shared by the search and check decks
fn trial_params(common: &Params, search: &Search, layout: &Layout, rule: &Rule, load: f64) -> Result<Params> {
    let mut params = common.clone();
    let (reference, rising) = search.timed.clone().unwrap_or((search.related.clone(), search.related_rising));
    let threshold = if rising { "in_rise" } else { "in_fall" };
    let related_threshold = common.get(threshold).cloned().with_context(|| format!("no {threshold} threshold"))?;
    let (expect_switch, expect_high, expect_settle) = search.expect.flags();
    let sources: Vec<String> = search.sources.iter().map(Source::render).collect();
    params.insert("sources".into(), sources.join("\n"));
    params.insert("output".into(), search.output.clone());
    params.insert("load".into(), format!("{load:e}"));
    params.insert("related".into(), reference);
    params.insert("related_direction".into(), if rising { "rise" } else { "fall" }.into());
    params.insert("related_threshold".into(), related_threshold);
    params.insert("trial_start".into(), format!("{:e}", layout.trial_start()));
    params.insert("expect_switch".into(), expect_switch.into());
    params.insert("expect_high".into(), expect_high.into());
    params.insert("expect_settle".into(), expect_settle.into());
    params.insert("degradation_pct".into(), format!("{}", rule.degradation_pct));
    params.insert("glitch_pct".into(), format!("{}", rule.glitch_pct));
    params.insert("tstop".into(), format!("{:e}", search.stop));
    Ok(params)
}

pub fn search_params(
    common: &Params,
    search: &Search,
    layout: &Layout,
    rule: &Rule,
    slews: (&[f64], &[f64]),
    bounds: &Bounds,
    load: f64,
) -> Result<Params> {
    let mut params = trial_params(common, search, layout, rule, load)?;
    params.insert("related_slews".into(), list(slews.0));
    // a pulse width has one slew, its own, so the inner loop runs once
    params.insert("constrained_slews".into(), if slews.1.is_empty() { "0".into() } else { list(slews.1) });
    params.insert("search_low".into(), search.low.clone());
    params.insert("far".into(), bounds.far().to_string());
    params.insert("step".into(), format!("{:e}", bounds.step));
    params.insert("steps".into(), bounds.steps.to_string());
    Ok(params)
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Found {
    pub value: f64,
    // the deck's lowest trial value at this point
    pub low: f64,
    // a pulse width whose full-swing width already passes
    pub at_full_swing: bool,
}

pub fn read_search(log: &str, deck: &str, search: &Search, bounds: &Bounds, count: usize) -> Result<Vec<Found>> {
    let names = ["far_pass", "near_pass", "search_lo", "search_hi", "search_low"];
    let points = parse_points(log, deck, &names, count)?;
    points
        .iter()
        .enumerate()
        .map(|(index, point)| searched_value(point, bounds, search.width()).with_context(|| format!("{deck}: point {index} of {}", search.name)))
        .collect()
}

fn flag(point: &Point, name: &str) -> Result<bool> {
    match point[name] {
        one if one == 1.0 => Ok(true),
        zero if zero == 0.0 => Ok(false),
        other => bail!("{name} is {other}, not 0 or 1"),
    }
}

fn searched_value(point: &Point, bounds: &Bounds, width: bool) -> Result<Found> {
    let low = point["search_low"];
    if width && low <= 0.0 {
        bail!("the full-swing width is {low:e} s, not a positive width");
    }
    let far = bounds.far();
    if !flag(point, "far_pass")? {
        bail!("a search that never finds a passing value within its range: the far end {:e} s fails", bounds.value(low, far));
    }
    if flag(point, "near_pass")? {
        if width {
            return Ok(Found { value: low, low, at_full_swing: true });
        }
        bail!("a search that never finds a failing value within its range: the near end {low:e} s passes");
    }
    let (lo, hi) = (point["search_lo"], point["search_hi"]);
    let whole = |index: f64| index.fract() == 0.0 && index >= 0.0 && index <= far as f64;
    if !(whole(lo) && whole(hi) && hi == lo + 1.0) {
        bail!("the search ended between indices {lo} and {hi}, which are not one step apart within 0 to {far}");
    }
    Ok(Found { value: bounds.value(low, hi as u64), low, at_full_swing: false })
}

#[derive(Clone, Debug, PartialEq)]
pub enum Figures {
    // Q at the limit, and its extreme toward the old rail from the limit to the end of the trial
    Switched { at_limit: f64, held: f64 },
    // largest departure from the rail, and Q at the end of the trial
    Stayed { glitch: f64, last: f64 },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Trial {
    pub value: f64,
    pub figures: Figures,
    pub passed: bool,
}

// judge figures per trial, and d0 of the reference
pub fn read_trials(log: &str, deck: &str, expect: Expect, values: &[f64]) -> Result<(Option<f64>, Vec<Trial>)> {
    let names: [&str; 3] = match expect {
        Expect::Switch { rising: true } => ["level_at_limit", "lowest_after_limit", "trial_passed"],
        Expect::Switch { rising: false } => ["level_at_limit", "highest_after_limit", "trial_passed"],
        Expect::Stay { .. } | Expect::Settle { .. } => ["glitch", "last_level", "trial_passed"],
    };
    let points = parse_points(log, deck, &names, values.len())?;
    let d0 = optional_values(log, "d0");
    let d0 = match expect {
        Expect::Switch { .. } => {
            let Some(reference) = d0.first().copied().flatten() else { bail!("{deck}: the reference trial prints no d0") };
            if d0.iter().skip(1).any(Option::is_some) {
                bail!("{deck}: d0 printed outside the reference trial");
            }
            Some(reference)
        }
        Expect::Stay { .. } | Expect::Settle { .. } => None,
    };
    let mut trials = Vec::new();
    for ((index, point), value) in points.iter().enumerate().zip(values) {
        let figures = match expect {
            Expect::Switch { .. } => Figures::Switched { at_limit: point[names[0]], held: point[names[1]] },
            Expect::Stay { .. } | Expect::Settle { .. } => Figures::Stayed { glitch: point[names[0]], last: point[names[1]] },
        };
        let passed = flag(point, "trial_passed").with_context(|| format!("{deck}: trial {index}"))?;
        trials.push(Trial { value: *value, figures, passed });
    }
    Ok((d0, trials))
}

// a table searched twice keeps the larger value at every point
fn merge_table(slot: &mut Option<Table>, table: Table) {
    match slot {
        Some(found) => keep_larger(found, &table),
        None => *slot = Some(table),
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct PointCheck {
    pub name: String,
    pub output: String,
    pub related_slew: f64,
    pub constrained_slew: Option<f64>,
    pub d0: Option<f64>,
    pub at_full_swing: bool,
    pub reference: Trial,
    pub written: Trial,
    pub below: Trial,
    // the search of a shared table whose own value is the written one
    pub set_by: Option<String>,
}

impl PointCheck {
    // 1 ps below a width written at its full-swing width the pulse no longer reaches the rail, so that trial is only reported
    pub fn holds(&self) -> bool {
        self.reference.passed && self.written.passed && (self.at_full_swing || !self.below.passed || self.set_by.is_some())
    }

    pub fn line(&self) -> String {
        let figures = |trial: &Trial| match trial.figures {
            Figures::Switched { at_limit, held } => format!("{} {at_limit:.3} V at the limit and {held:.3} V at worst after it", self.output),
            Figures::Stayed { glitch, last } => format!("glitch {glitch:.3} V and {} {last:.3} V at the end", self.output),
        };
        let verdict = |trial: &Trial| if trial.passed { "pass" } else { "fail" };
        let slews = match self.constrained_slew {
            Some(constrained) => format!("{:.1} ps / {:.1} ps", self.related_slew * 1e12, constrained * 1e12),
            None => format!("{:.1} ps", self.related_slew * 1e12),
        };
        let reference = match self.d0 {
            Some(d0) => format!("reference trial at {:.1} ps: d0 {:.1} ps, {}", self.reference.value * 1e12, d0 * 1e12, verdict(&self.reference)),
            None => format!("reference trial at {:.1} ps: {}, {}", self.reference.value * 1e12, figures(&self.reference), verdict(&self.reference)),
        };
        let shared = format!("1 ps below, not judged as {} sets this table", self.set_by.as_deref().unwrap_or(""));
        let (written, below, outcome) = if self.at_full_swing {
            ("written at the full-swing width", "1 ps below, under full swing and not judged", "holds at the full-swing width")
        } else if self.set_by.is_some() {
            ("written", shared.as_str(), "holds")
        } else {
            ("written", "1 ps below", "holds")
        };
        format!(
            "{} at {slews}: {reference}; {written} {:.1} ps: {}, {}; {below}: {}, {}: {}",
            self.name,
            self.written.value * 1e12,
            figures(&self.written),
            verdict(&self.written),
            figures(&self.below),
            verdict(&self.below),
            if self.holds() { outcome } else { "does not hold" }
        )
    }
}

impl<'a> Job<'a> {
    fn constraint_layout(&self) -> Layout {
        let grid = &self.config.grid;
        let side = grid.side_slew_ns * 1e-9;
        Layout {
            range: grid.constraint_range_ns * 1e-9,
            ramp: self.slot(grid.slew_max_ns * 1e-9, 0.0),
            settle: grid.settle_ns * 1e-9,
            side_rise: side * self.ramp_factor(true),
            side_fall: side * self.ramp_factor(false),
        }
    }

    fn rule(&self) -> Rule {
        Rule { degradation_pct: self.config.grid.degradation_pct, glitch_pct: self.config.grid.glitch_pct }
    }

    fn common_constraint_params(&self) -> Params {
        let mut params = self.common_params();
        let saved: Vec<String> = signal_ports(&self.cell).iter().map(|port| format!("v({port})")).collect();
        params.insert("saved".into(), saved.join(" "));
        params
    }

    pub fn constraint_searches(&self) -> Vec<Search> {
        searches(&self.kind, &self.constraint_layout())
    }

    fn run_search(&self, search: &Search, related: &[f64], constrained: &[f64], step: &str) -> Result<(Vec<Found>, Usage)> {
        let grid = &self.config.grid;
        let layout = self.constraint_layout();
        let bounds = search.bounds(&layout, grid.constraint_resolution_ps * 1e-12)?;
        let constrained: &[f64] = if search.width() { &[] } else { constrained };
        let load = grid.load_min_ff * 1e-15;
        let params = search_params(&self.common_constraint_params(), search, &layout, &self.rule(), (related, constrained), &bounds, load)?;
        let run = self.simulate_template("constraint_search.sp", &format!("{step}_{}", search.name), &params)?;
        let found = read_search(&run.log, &run.shown(), search, &bounds, related.len() * constrained.len().max(1))?;
        Ok((found, run.usage))
    }

    pub fn constraints(&self) -> Result<(Vec<(String, Constraint)>, Vec<(String, Usage)>)> {
        let searches = self.constraint_searches();
        if searches.is_empty() {
            return Ok((Vec::new(), Vec::new()));
        }
        let grid = &self.config.grid;
        let slews = grid::geometric(grid.slew_min_ns * 1e-9, grid.slew_max_ns * 1e-9, grid.constraint_slews)?;
        let runs: Vec<Result<(Vec<Found>, Usage)>> =
            searches.par_iter().map(|search| self.run_search(search, &slews, &slews, "constraint")).collect();

        let mut found: BTreeMap<(String, String, &str), Constraint> = BTreeMap::new();
        let mut usage = Vec::new();
        for (search, run) in searches.iter().zip(runs) {
            let (points, used) = run?;
            usage.push((format!("constraint {}", search.name), used));
            let index_2 = if search.width() { Vec::new() } else { slews.clone() };
            let columns = index_2.len().max(1);
            let values = points.chunks(columns).map(|row| row.iter().map(|point| point.value).collect()).collect();
            let table = Table { index_1: slews.clone(), index_2, values };
            let constraint = found.entry((search.pin.clone(), search.related.clone(), search.timing_type)).or_insert_with(|| Constraint {
                related_pin: search.related.clone(),
                timing_type: search.timing_type.into(),
                rise_constraint: None,
                fall_constraint: None,
            });
            let slot = if search.rise { &mut constraint.rise_constraint } else { &mut constraint.fall_constraint };
            merge_table(slot, table);
        }
        Ok((found.into_iter().map(|((pin, _, _), constraint)| (pin, constraint)).collect(), usage))
    }

    // second simulation at the middle slews
    // each table of this kind at the middle slews, run at the value written in it
    pub fn check_point(&self, kind: &str, written: &[(String, Constraint)]) -> Result<(Vec<PointCheck>, Vec<(String, Usage)>)> {
        let chosen: Vec<Search> = self.constraint_searches().into_iter().filter(|search| search.name == kind || search.timing_type == kind).collect();
        if chosen.is_empty() {
            bail!("{}: no constraint named {kind}", self.cell.name);
        }
        let grid = &self.config.grid;
        let slews = grid::geometric(grid.slew_min_ns * 1e-9, grid.slew_max_ns * 1e-9, grid.constraint_slews)?;
        let middle = slews.len() / 2;
        let values: Vec<f64> = chosen.iter().map(|search| written_value(written, search, &slews, middle)).collect::<Result<_>>()?;
        let runs: Vec<Result<(PointCheck, Usage)>> =
            chosen.par_iter().zip(&values).map(|(search, value)| self.check_search(search, slews[middle], *value)).collect();
        let mut checks = Vec::new();
        let mut usage = Vec::new();
        for (search, run) in chosen.iter().zip(runs) {
            let (check, used) = run?;
            checks.push(check);
            usage.push((format!("check {}", search.name), used));
        }
        shared_tables(&chosen, &mut checks);
        Ok((checks, usage))
    }

    fn check_search(&self, search: &Search, middle: f64, value: f64) -> Result<(PointCheck, Usage)> {
        let grid = &self.config.grid;
        let resolution = grid.constraint_resolution_ps * 1e-12;
        let layout = self.constraint_layout();
        let bounds = search.bounds(&layout, resolution)?;
        let constrained = if search.width() { None } else { Some(middle) };
        let values = [value, value - resolution];

        let mut params = trial_params(&self.common_constraint_params(), search, &layout, &self.rule(), grid.load_min_ff * 1e-15)?;
        params.insert("related_slew".into(), format!("{middle:e}"));
        params.insert("constrained_slew".into(), format!("{:e}", constrained.unwrap_or(middle)));
        params.insert("search_low".into(), search.low.clone());
        params.insert("far".into(), bounds.far().to_string());
        params.insert("step".into(), format!("{:e}", bounds.step));
        params.insert("values".into(), list(&values));
        let run = self.simulate_template("constraint_check.sp", &format!("check_{}", search.name), &params)?;
        let shown = run.shown();

        let low = optional_values(&run.log, "search_low")
            .first()
            .copied()
            .flatten()
            .with_context(|| format!("{shown}: the reference trial prints no search_low"))?;
        let far_value = bounds.value(low, bounds.far());
        let at_full_swing = search.width() && (value - low).abs() < bounds.step / 2.0;
        if value < low - bounds.step / 2.0 || value > far_value + bounds.step / 2.0 {
            bail!("{shown}: the written value {value:e} s lies outside the search range {low:e} s to {far_value:e} s");
        }
        let (d0, mut trials) = read_trials(&run.log, &shown, search.expect, &[far_value, values[0], values[1]])?;
        let below = trials.pop().context("no trial below the written value")?;
        let written = trials.pop().context("no trial at the written value")?;
        let reference = trials.pop().context("no reference trial")?;
        let check = PointCheck {
            name: search.name.clone(),
            output: search.output.clone(),
            related_slew: middle,
            constrained_slew: constrained,
            d0,
            at_full_swing,
            reference,
            written,
            below,
            set_by: None,
        };
        Ok((check, run.usage))
    }
}

// the middle point of the written table that a search fills
fn written_value(written: &[(String, Constraint)], search: &Search, slews: &[f64], middle: usize) -> Result<f64> {
    let name = format!("{} {} of {} related to {}", search.timing_type, if search.rise { "rise" } else { "fall" }, search.pin, search.related);
    let constraint = written
        .iter()
        .find(|(pin, constraint)| *pin == search.pin && constraint.related_pin == search.related && constraint.timing_type == search.timing_type)
        .map(|(_, constraint)| constraint)
        .with_context(|| format!("no written table of {name}"))?;
    let table = if search.rise { &constraint.rise_constraint } else { &constraint.fall_constraint };
    let table = table.as_ref().with_context(|| format!("no written table of {name}"))?;
    let same = |axis: &[f64]| axis.len() == slews.len() && axis.iter().zip(slews).all(|(a, b)| (a - b).abs() <= 1e-9 * b.abs());
    let column = if search.width() { 0 } else { middle };
    if !same(&table.index_1) || !(search.width() || same(&table.index_2)) {
        bail!("the written table of {name} is not on the configured constraint slews");
    }
    let value = table
        .values
        .get(middle)
        .and_then(|row| row.get(column))
        .copied()
        .with_context(|| format!("the written table of {name} has no middle point"))?;
    if !value.is_finite() {
        bail!("the written table of {name} holds {value} at its middle point");
    }
    Ok(value)
}

// A table searched twice (a clock gate's enabling and disabling pulse) holds the larger value, so only the search that
// set it must fail 1 ps below it.
fn shared_tables(searches: &[Search], checks: &mut [PointCheck]) {
    for index in 0..checks.len() {
        if !checks[index].below.passed {
            continue;
        }
        let slot = |search: &Search| (search.pin.clone(), search.related.clone(), search.timing_type, search.rise);
        let setter =
            (0..checks.len()).find(|&other| other != index && slot(&searches[other]) == slot(&searches[index]) && !checks[other].below.passed);
        if let Some(other) = setter {
            checks[index].set_by = Some(checks[other].name.clone());
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::job::threshold_params;
    use crate::characterise::testing::{buffer, flop, gate, kit_build, latch, paired_flop, plain_flop, scan_gate};
    use crate::config::Config;
    use crate::kit::header::parse_header;
    use crate::spice::runner::run_deck;
    use crate::spice::template::render_file;
    use std::path::{Path, PathBuf};

    // the deck's loop over the index, run on a Rust predicate
    fn bisect(passes: impl Fn(f64) -> bool, low: f64, span: f64, steps: u32) -> Result<f64> {
        let bounds = Bounds { step: span / (1u64 << steps) as f64, steps };
        if !passes(bounds.value(low, bounds.far())) {
            bail!("a search that never finds a passing value within {low:e} s and {span:e} s above it");
        }
        if passes(bounds.value(low, 0)) {
            bail!("a search that never finds a failing value within {low:e} s and {span:e} s above it");
        }
        let (mut lo, mut hi) = (0, bounds.far());
        for _ in 0..steps {
            let mid = (lo + hi) / 2;
            if passes(bounds.value(low, mid)) {
                hi = mid;
            } else {
                lo = mid;
            }
        }
        Ok(bounds.value(low, hi))
    }

    fn layout() -> Layout {
        Layout { range: 3e-9, ramp: 2.5e-9, settle: 6e-9, side_rise: 8.3e-11, side_fall: 8.3e-11 }
    }

    fn rule() -> Rule {
        Rule { degradation_pct: 10.0, glitch_pct: 10.0 }
    }

    fn named(name: &str) -> Search {
        searches(&flop(), &layout()).into_iter().find(|search| search.name == name).unwrap()
    }

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn case(file: &str) -> PathBuf {
        root().join("tests/cases/constraints").join(file)
    }

    fn common() -> Params {
        let path = root().join("tests/fixtures/kit/tt_025C_1v80_header.lib");
        let header = parse_header(&std::fs::read_to_string(&path).unwrap(), &path.display().to_string()).unwrap();
        let mut common = threshold_params(&header, 1.8);
        for key in ["models", "netlist", "temp", "instance", "tstep", "saved"] {
            common.insert(key.into(), "x".into());
        }
        common.insert("vdd".into(), "1.8".into());
        common.insert("ramp_rise".into(), "1.666666667".into());
        common.insert("ramp_fall".into(), "1.666666667".into());
        common
    }

    fn deck_params(name: &str) -> Params {
        let search = named(name);
        let bounds = search.bounds(&layout(), 1e-12).unwrap();
        let slews: &[f64] = if search.width() { &[] } else { &[5e-12, 1.5e-9] };
        search_params(&common(), &search, &layout(), &rule(), (&[5e-12, 1.5e-9], slews), &bounds, 5e-16).unwrap()
    }

    fn run(template: &Path, name: &str, params: &Params) -> String {
        let deck = render_file(template, params).unwrap();
        let folder = std::env::temp_dir().join(format!("igrc-constraints-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let log = run_deck(&folder, name, &deck).unwrap().log;
        let _ = std::fs::remove_dir_all(&folder);
        log
    }

    fn params(pairs: &[(&str, &str)]) -> Params {
        pairs.iter().map(|(key, value)| (key.to_string(), value.to_string())).collect()
    }

    fn verdicts(log: &str, count: usize) -> Vec<bool> {
        parse_points(log, "judge", &["trial_passed"], count).unwrap().iter().map(|point| flag(point, "trial_passed").unwrap()).collect()
    }

    #[test]
    fn steps_reach_the_resolution() {
        assert_eq!(steps_for(6e-9, 1e-12).unwrap(), 13);
        assert_eq!(steps_for(3e-9, 1e-12).unwrap(), 12);
        assert_eq!(steps_for(1.024e-9, 1e-12).unwrap(), 10);
        assert_eq!(steps_for(1.025e-9, 1e-12).unwrap(), 11);
        assert!(steps_for(0.0, 1e-12).is_err());
        assert!(steps_for(6e-9, 0.0).is_err());
        let bounds = named("D_setup_rising_rise").bounds(&layout(), 1e-12).unwrap();
        assert!(bounds.step <= 1e-12 && bounds.steps == 13);
        assert!((bounds.value(-3e-9, bounds.far()) - 3e-9).abs() < 1e-21);
        let width = named("CLK_min_pulse_width_rise").bounds(&layout(), 1e-12).unwrap();
        assert!(width.step <= 1e-12 && width.steps == 12);
    }

    #[test]
    fn bisection_lands_within_a_picosecond_of_the_boundary() {
        for boundary in [123.4567e-12, -2.345678e-9, 2.999e-9] {
            let value = bisect(|offset| offset >= boundary, -3e-9, 6e-9, 13).unwrap();
            assert!(value >= boundary && value - boundary <= 1e-12, "{value:e} for {boundary:e}");
        }
        let width = bisect(|width| width >= 287.3e-12, 144.3e-12, 3e-9, 12).unwrap();
        assert!(width >= 287.3e-12 && width - 287.3e-12 <= 1e-12, "{width:e}");
    }

    #[test]
    fn bisection_needs_a_passing_and_a_failing_end() {
        let past = bisect(|offset| offset >= 3e-9 + 1e-12, -3e-9, 6e-9, 13).unwrap_err();
        assert!(past.to_string().contains("never finds a passing"), "{past}");
        let below = bisect(|offset| offset >= -3e-9 - 1e-12, -3e-9, 6e-9, 13).unwrap_err();
        assert!(below.to_string().contains("never finds a failing"), "{below}");
    }

    #[test]
    fn every_table_of_the_flop_is_searched() {
        let names: Vec<String> = searches(&flop(), &layout()).iter().map(|search| search.name.clone()).collect();
        assert_eq!(
            names,
            [
                "D_setup_rising_rise",
                "D_setup_rising_fall",
                "D_hold_rising_rise",
                "D_hold_rising_fall",
                "RESET_B_recovery_rising_rise",
                "RESET_B_removal_rising_rise",
                "CLK_min_pulse_width_rise",
                "CLK_min_pulse_width_fall",
                "RESET_B_min_pulse_width_fall"
            ]
        );
        assert!(searches(&buffer(), &layout()).is_empty());
    }

    // a judge deck on its own output q, whose thresholds lie apart so that a rise and a fall differ
    fn judge(template: &str, name: &str, high: bool, rules: &[(&str, &str)]) -> String {
        let mut all = params(&[("related_threshold", "0.9"), ("trial_start", "1e-9"), ("output", "q"), ("out_rise", "1.0"), ("out_fall", "0.8")]);
        all.extend(params(&[("vdd", "1.8"), ("tstop", "10e-9"), ("expect_high", if high { "1" } else { "0" })]));
        all.extend(params(rules));
        run(&case(template), name, &all)
    }

    // switch trials 0.1 ps inside and past the allowance, and outputs that fall back to 1 mV either side of the threshold
    fn switch_case(name: &str, rising: bool, degradation_pct: &str, delays: &str, backs: &str) -> String {
        let (from, to, direction) = if rising { ("0", "1.8", "rise") } else { ("1.8", "0", "fall") };
        let mut rules = vec![("related", "rel"), ("related_direction", direction), ("related_from", from), ("related_to", to)];
        rules.extend([("from", from), ("to", to), ("degradation_pct", degradation_pct), ("glitch_pct", "10")]);
        rules.extend([("delays", delays), ("backs", backs)]);
        judge("judge_switch.sp", name, rising, &rules)
    }

    #[test]
    fn judge_allows_exactly_the_degradation_and_no_return() {
        let log = switch_case("judge_rise", true, "10", "219.9e-12 220.1e-12", "1.001 0.999");
        assert_eq!(verdicts(&log, 5), [true, true, false, true, false]);
        let d0 = optional_values(&log, "d0")[0].unwrap();
        assert!((d0 - 200e-12).abs() < 1e-16, "{d0:e}");

        let log = switch_case("judge_fall", false, "20", "239.9e-12 240.1e-12", "0.799 0.801");
        assert_eq!(verdicts(&log, 5), [true, true, false, true, false]);
        let (d0, trials) = read_trials(&log, "judge", Expect::Switch { rising: false }, &[0.0; 5]).unwrap();
        assert!((d0.unwrap() - 200e-12).abs() < 1e-16);
        // 40 ps into the 180 ps fall from 1.8 V at the limit
        let Figures::Switched { at_limit, held } = trials[4].figures else { panic!("{:?}", trials[4]) };
        assert!((at_limit - 0.4).abs() < 1e-6 && (held - 0.801).abs() < 1e-6, "{at_limit} {held}");
        assert!(read_trials(&log, "judge", Expect::Switch { rising: true }, &[0.0; 5]).is_err());
    }

    fn stay_case(name: &str, high: bool, glitch_pct: &str, peaks: &str, lasts: &str) -> String {
        let rail = if high { "1.8" } else { "0" };
        let mut rules = vec![("related", "q"), ("related_direction", "rise"), ("rail", rail), ("start", rail), ("expect_settle", "0")];
        rules.extend([("degradation_pct", "10"), ("glitch_pct", glitch_pct), ("peaks", peaks), ("lasts", lasts)]);
        judge("judge_stay.sp", name, high, &rules)
    }

    // glitches 1 mV either side of 10% of vdd, then final levels 1 mV either side of the threshold with the glitch limit out of the way
    #[test]
    fn judge_allows_exactly_the_glitch_and_checks_the_final_level() {
        let low = stay_case("judge_low", false, "10", "0.179 0.181", "0.999 1.001");
        assert_eq!(verdicts(&low, 5), [true, true, false, false, false]);
        let (d0, trials) = read_trials(&low, "judge", Expect::Stay { high: false }, &[0.0; 5]).unwrap();
        assert!(d0.is_none());
        assert_eq!(trials[2].figures, Figures::Stayed { glitch: 0.181, last: 0.0 });
        let low = stay_case("judge_low_end", false, "100", "0.179 0.181", "0.999 1.001");
        assert_eq!(verdicts(&low, 5), [true, true, true, true, false]);

        let high = stay_case("judge_high", true, "10", "1.621 1.619", "0.801 0.799");
        assert_eq!(verdicts(&high, 5), [true, true, false, false, false]);
        let (_, trials) = read_trials(&high, "judge", Expect::Stay { high: true }, &[0.0; 5]).unwrap();
        let Figures::Stayed { glitch, .. } = trials[1].figures else { panic!() };
        assert!((glitch - 0.179).abs() < 1e-9, "{glitch}");
        let high = stay_case("judge_high_end", true, "100", "1.621 1.619", "0.801 0.799");
        assert_eq!(verdicts(&high, 5), [true, true, true, true, false]);
    }

    // an output that falls to its rail at 2 ns and must keep it, with glitches 1 mV either side of the bound at 3.1 ns
    #[test]
    fn settling_output_is_judged_after_it_reaches_its_rail() {
        let case_with = |name: &str, high: bool, settle: &str, peaks: &str| {
            let (rail, start) = if high { ("1.8", "0") } else { ("0", "1.8") };
            let mut rules = vec![("related", "q"), ("related_direction", "rise"), ("rail", rail), ("start", start), ("expect_settle", settle)];
            rules.extend([("degradation_pct", "10"), ("glitch_pct", "10"), ("peaks", peaks), ("lasts", rail)]);
            judge("judge_stay.sp", name, high, &rules)
        };
        let low = case_with("settle_low", false, "1", "0.179 0.181");
        assert_eq!(verdicts(&low, 4), [true, true, false, true]);
        // the crossing of half the bound on the fall from 1.8 V to 0 between 1.5 and 2 ns
        let settled = optional_values(&low, "output_settled")[0].unwrap();
        assert!((settled - (2e-9 - 0.09 / 1.8 * 0.5e-9)).abs() < 1e-14, "{settled:e}");
        let (_, trials) = read_trials(&low, "judge", Expect::Settle { high: false }, &[0.0; 4]).unwrap();
        assert_eq!(trials[1].figures, Figures::Stayed { glitch: 0.179, last: 0.0 });

        let high = case_with("settle_high", true, "1", "1.621 1.619");
        assert_eq!(verdicts(&high, 4), [true, true, false, true]);

        // judged from the start the same output never stays
        let whole = case_with("settle_whole", false, "0", "0.179 0.181");
        assert_eq!(verdicts(&whole, 4), [false, false, false, false]);
    }

    #[test]
    fn a_table_searched_twice_keeps_the_larger_value_in_both_orders() {
        let first = Table { index_1: vec![1e-11, 1e-9], index_2: Vec::new(), values: vec![vec![1.0e-10], vec![3.0e-10]] };
        let second = Table { values: vec![vec![2.0e-10], vec![2.5e-10]], ..first.clone() };
        let (mut forward, mut backward) = (None, None);
        merge_table(&mut forward, first.clone());
        merge_table(&mut forward, second.clone());
        merge_table(&mut backward, second);
        merge_table(&mut backward, first);
        assert_eq!(forward.as_ref().unwrap().values, [[2.0e-10], [3.0e-10]]);
        assert_eq!(forward, backward);
    }

    // every source of a search alone in ngspice, with its threshold crossings against hand-computed times
    fn stimulus(search: &Search, offset: &str, crossings: &[(&str, &str, &str, f64)]) -> Point {
        let meas: Vec<String> = crossings
            .iter()
            .map(|(name, node, edge, _)| match *edge {
                "max" | "min" => format!("meas tran {name} {edge} v({node}) from=2e-9 to={:e}", search.stop),
                _ => format!("meas tran {name} when v({node})=0.6 {edge}"),
            })
            .collect();
        let sources: Vec<String> = search.sources.iter().map(Source::render).collect();
        let params = params(&[
            ("slew", "1e-10"),
            ("ramp_rise", "1.666666667"),
            ("ramp_fall", "1.666666667"),
            ("in_rise", "0.6"),
            ("in_fall", "0.6"),
            ("search_low", &search.low),
            ("offset", offset),
            ("sources", &sources.join("\n")),
            ("tstop", &format!("{:e}", search.stop)),
            ("crossings", &meas.join("\n")),
        ]);
        let log = run(&case("stimulus.sp"), &format!("stimulus_{}_{offset}", search.name), &params);
        let mut names: Vec<&str> = crossings.iter().map(|(name, ..)| *name).collect();
        names.push("search_low");
        let point = parse_points(&log, "stimulus", &names, 1).unwrap().remove(0);
        for (name, _, edge, expected) in crossings {
            let tolerance = if matches!(*edge, "max" | "min") { 1e-6 } else { 1e-15 };
            assert!((point[*name] - expected).abs() < tolerance, "{} {name}: {:e} s, expected {expected:e} s", search.name, point[*name]);
        }
        point
    }

    #[test]
    fn offset_stimulus_lands_on_the_hand_computed_times() {
        let stops: Vec<f64> = searches(&flop(), &layout()).iter().map(|search| search.stop).collect();
        let expected = [16e-9, 16e-9, 19e-9, 19e-9, 16e-9, 19e-9, 21e-9, 21e-9, 21e-9];
        for (stop, expected) in stops.iter().zip(expected) {
            assert!((stop - expected).abs() < 1e-18, "{stop:e} for {expected:e}");
        }

        // constraint 0.2 ns above the low end of -3 ns
        let setup = stimulus(
            &named("D_setup_rising_rise"),
            "3.2e-9",
            &[("release", "RESET_B", "rise=1", 0.3e-9), ("data", "D", "rise=1", 7.3e-9), ("related", "CLK", "rise=1", 7.5e-9)],
        );
        assert!((setup["search_low"] + 3e-9).abs() < 1e-18);
        stimulus(
            &named("D_setup_rising_fall"),
            "3.2e-9",
            &[
                ("release", "RESET_B", "rise=1", 0.3e-9),
                ("data", "D", "fall=1", 7.3e-9),
                ("preset_rise", "CLK", "rise=1", 1e-9),
                ("preset_fall", "CLK", "fall=1", 1.5e-9),
                ("related", "CLK", "rise=2", 7.5e-9),
            ],
        );
        stimulus(
            &named("D_hold_rising_rise"),
            "3.2e-9",
            &[
                ("data_fall", "D", "fall=1", 1.5e-9),
                ("data_rise", "D", "rise=1", 7.7e-9),
                ("preset_rise", "CLK", "rise=1", 1e-9),
                ("preset_fall", "CLK", "fall=1", 1.5e-9),
                ("related", "CLK", "rise=2", 7.5e-9),
            ],
        );
        stimulus(
            &named("D_hold_rising_fall"),
            "3.2e-9",
            &[("data_rise", "D", "rise=1", 1.5e-9), ("data_fall", "D", "fall=1", 7.7e-9), ("related", "CLK", "rise=1", 7.5e-9)],
        );
        stimulus(&named("RESET_B_recovery_rising_rise"), "3.2e-9", &[("release", "RESET_B", "rise=1", 7.3e-9), ("related", "CLK", "rise=1", 7.5e-9)]);
        stimulus(&named("RESET_B_removal_rising_rise"), "3.2e-9", &[("release", "RESET_B", "rise=1", 7.7e-9), ("related", "CLK", "rise=1", 7.5e-9)]);
    }

    // with both thresholds at a third of vdd the high and the low pulse have different full-swing widths
    #[test]
    fn pulses_start_at_their_full_swing_width() {
        let ramp = 1.666666667e-10;
        let high = 4.0 / 3.0 * ramp;
        let low = 2.0 / 3.0 * ramp;
        let clock_high = named("CLK_min_pulse_width_rise");
        let point = stimulus(
            &clock_high,
            "0",
            &[
                ("release", "RESET_B", "rise=1", 0.3e-9),
                ("leading", "CLK", "rise=1", 4.5e-9),
                ("trailing", "CLK", "fall=1", 4.5e-9 + high),
                ("peak", "CLK", "max", 1.8),
            ],
        );
        assert!((point["search_low"] - high).abs() < 1e-15, "{:e}", point["search_low"]);
        // 1 ps narrower, the ramps meet half a picosecond of ramp below the rail
        stimulus(&clock_high, "-1e-12", &[("trailing", "CLK", "fall=1", 4.5e-9 + high - 1e-12), ("peak", "CLK", "max", 1.8 - 0.5e-12 * 1.8 / ramp)]);

        let point = stimulus(
            &named("CLK_min_pulse_width_fall"),
            "0",
            &[("leading", "CLK", "fall=1", 4.5e-9), ("trailing", "CLK", "rise=1", 4.5e-9 + low), ("trough", "CLK", "min", 0.0)],
        );
        assert!((point["search_low"] - low).abs() < 1e-15, "{:e}", point["search_low"]);
        stimulus(
            &named("RESET_B_min_pulse_width_fall"),
            "0",
            &[
                ("release", "RESET_B", "rise=1", 0.3e-9),
                ("leading", "RESET_B", "fall=1", 4.5e-9),
                ("trailing", "RESET_B", "rise=2", 4.5e-9 + low),
                ("trough", "RESET_B", "min", 0.0),
                ("preset_rise", "CLK", "rise=1", 1e-9),
                ("preset_fall", "CLK", "fall=1", 1.5e-9),
            ],
        );
    }

    #[test]
    fn every_table_of_the_plain_flops_and_the_latch_is_searched_with_its_outcome() {
        let outcomes = |kind: &Kind| -> Vec<(String, String, Expect)> {
            searches(kind, &layout()).iter().map(|search| (search.name.clone(), search.related.clone(), search.expect)).collect()
        };
        let rising = Expect::Switch { rising: true };
        let falling = Expect::Switch { rising: false };
        let flop_tables = [
            ("D_setup_rising_rise", "CLK", rising),
            ("D_setup_rising_fall", "CLK", falling),
            ("D_hold_rising_rise", "CLK", falling),
            ("D_hold_rising_fall", "CLK", rising),
            ("CLK_min_pulse_width_rise_one", "CLK", rising),
            ("CLK_min_pulse_width_rise_zero", "CLK", falling),
            ("CLK_min_pulse_width_fall_one", "CLK", rising),
            ("CLK_min_pulse_width_fall_zero", "CLK", falling),
        ]
        .map(|(name, related, expect)| (name.to_string(), related.to_string(), expect));
        assert_eq!(outcomes(&plain_flop()), flop_tables);
        assert_eq!(outcomes(&paired_flop()), flop_tables);
        let latch_tables = [
            ("D_setup_falling_rise", "GATE", rising),
            ("D_setup_falling_fall", "GATE", falling),
            ("D_hold_falling_rise", "GATE", Expect::Stay { high: false }),
            ("D_hold_falling_fall", "GATE", Expect::Stay { high: true }),
            ("GATE_min_pulse_width_rise_one", "GATE", rising),
            ("GATE_min_pulse_width_rise_zero", "GATE", falling),
        ]
        .map(|(name, related, expect)| (name.to_string(), related.to_string(), expect));
        assert_eq!(outcomes(&latch()), latch_tables);

        // setup is judged on Q's delay from D, everything else from the related edge
        let common = common();
        for search in searches(&latch(), &layout()) {
            let params = trial_params(&common, &search, &layout(), &rule(), 5e-16).unwrap();
            let expected = match (search.timing_type, search.rise) {
                ("setup_falling", true) => ("D", "rise", "0.900000"),
                ("setup_falling", false) => ("D", "fall", "0.900000"),
                ("hold_falling", _) => ("GATE", "fall", "0.900000"),
                _ => ("GATE", "rise", "0.900000"),
            };
            let found = (params["related"].as_str(), params["related_direction"].as_str(), params["related_threshold"].as_str());
            assert_eq!(found, expected, "{}", search.name);
        }
        for search in searches(&plain_flop(), &layout()) {
            let params = trial_params(&common, &search, &layout(), &rule(), 5e-16).unwrap();
            assert_eq!((params["related"].as_str(), params["related_direction"].as_str()), ("CLK", "rise"), "{}", search.name);
        }
    }

    // a preset clock edge loads Q before each flop trial, and the latch starts open
    #[test]
    fn plain_flop_and_latch_stimulus_lands_on_the_hand_computed_times() {
        // renamed, as each stimulus runs in a folder named after its search
        let find = |kind: &Kind, name: &str| {
            let mut search = searches(kind, &layout()).into_iter().find(|search| search.name == name).unwrap();
            search.name = format!("{}_{name}", if matches!(kind, Kind::Latch { .. }) { "latch" } else { "plain" });
            search
        };
        stimulus(
            &find(&plain_flop(), "D_setup_rising_rise"),
            "3.2e-9",
            &[
                ("preset", "CLK", "rise=1", 1e-9),
                ("preset_end", "CLK", "fall=1", 1.5e-9),
                ("data", "D", "rise=1", 7.3e-9),
                ("related", "CLK", "rise=2", 7.5e-9),
            ],
        );
        stimulus(
            &find(&plain_flop(), "D_hold_rising_rise"),
            "3.2e-9",
            &[
                ("preset", "CLK", "rise=1", 1e-9),
                ("loaded", "D", "fall=1", 1.5e-9),
                ("related", "CLK", "rise=2", 7.5e-9),
                ("data", "D", "rise=1", 7.7e-9),
            ],
        );
        let full_swing = 2.0 * (1.0 - 0.6 / 1.8) * 1.666666667e-10;
        stimulus(
            &find(&plain_flop(), "CLK_min_pulse_width_rise_one"),
            "0",
            &[
                ("preset", "CLK", "rise=1", 1e-9),
                ("data", "D", "rise=1", 1.75e-9),
                ("leading", "CLK", "rise=2", 4.5e-9),
                ("trailing", "CLK", "fall=2", 4.5e-9 + full_swing),
            ],
        );
        stimulus(
            &find(&plain_flop(), "CLK_min_pulse_width_fall_one"),
            "0",
            &[("preset", "CLK", "rise=1", 1e-9), ("data", "D", "rise=1", 1.75e-9), ("leading", "CLK", "fall=1", 4.5e-9)],
        );
        stimulus(
            &find(&plain_flop(), "CLK_min_pulse_width_fall_zero"),
            "0",
            &[("preset", "CLK", "rise=1", 1e-9), ("data", "D", "fall=1", 1.75e-9), ("leading", "CLK", "fall=1", 4.5e-9)],
        );
        stimulus(
            &find(&latch(), "D_setup_falling_rise"),
            "3.2e-9",
            &[("open", "GATE", "max", 1.8), ("data", "D", "rise=1", 7.3e-9), ("related", "GATE", "fall=1", 7.5e-9)],
        );
        stimulus(&find(&latch(), "D_hold_falling_fall"), "3.2e-9", &[("related", "GATE", "fall=1", 7.5e-9), ("data", "D", "fall=1", 7.7e-9)]);
        stimulus(
            &find(&latch(), "GATE_min_pulse_width_rise_zero"),
            "0",
            &[("shut", "GATE", "fall=1", 1e-9), ("data", "D", "fall=1", 1.5e-9), ("leading", "GATE", "rise=1", 4.5e-9)],
        );
        stimulus(
            &find(&latch(), "GATE_min_pulse_width_rise_one"),
            "0",
            &[
                ("shut", "GATE", "fall=1", 1e-9),
                ("data", "D", "rise=1", 1.5e-9),
                ("leading", "GATE", "rise=1", 4.5e-9),
                ("trailing", "GATE", "fall=2", 4.5e-9 + full_swing),
            ],
        );
    }

    fn gate_named(name: &str) -> Search {
        searches(&scan_gate(), &layout()).into_iter().find(|search| search.name == name).unwrap()
    }

    #[test]
    fn every_table_of_the_clock_gates_is_searched_with_its_outcome() {
        let found: Vec<(String, Expect)> = searches(&gate(), &layout()).iter().map(|search| (search.name.clone(), search.expect)).collect();
        let passes = Expect::Switch { rising: true };
        let blocked = Expect::Stay { high: false };
        let expected = [
            ("GATE_setup_rising_rise", passes),
            ("GATE_setup_rising_fall", blocked),
            ("GATE_hold_rising_rise", blocked),
            ("GATE_hold_rising_fall", passes),
            ("CLK_min_pulse_width_fall_enable", passes),
            ("CLK_min_pulse_width_fall_disable", Expect::Settle { high: false }),
        ];
        assert_eq!(found, expected.map(|(name, expect)| (name.to_string(), expect)));
        let scan: Vec<String> = searches(&scan_gate(), &layout()).iter().map(|search| search.name.clone()).collect();
        assert_eq!(scan.len(), 10);
        assert_eq!(scan[4..8], ["SCE_setup_rising_rise", "SCE_setup_rising_fall", "SCE_hold_rising_rise", "SCE_hold_rising_fall"]);
        for search in searches(&scan_gate(), &layout()) {
            assert_eq!((search.related.as_str(), search.output.as_str(), search.related_rising), ("CLK", "GCLK", true), "{}", search.name);
            let driven: Vec<&str> = search.sources.iter().map(|source| source.node.as_str()).collect();
            let mut sorted = driven.clone();
            sorted.sort();
            assert_eq!(sorted, ["CLK", "GATE", "SCE"], "{} must drive every input once", search.name);
        }
    }

    // a disabled gate and the pulse at the hand-computed times, and the other enable held at zero
    #[test]
    fn clock_gate_stimulus_lands_on_the_hand_computed_times() {
        let stops: Vec<f64> = searches(&scan_gate(), &layout()).iter().map(|search| search.stop).collect();
        let expected = [16e-9, 16e-9, 19e-9, 19e-9, 16e-9, 16e-9, 19e-9, 19e-9, 21e-9, 21e-9];
        for (stop, expected) in stops.iter().zip(expected) {
            assert!((stop - expected).abs() < 1e-18, "{stop:e} for {expected:e}");
        }
        for (name, edge, at, other) in [
            ("GATE_setup_rising_rise", "rise=1", 7.3e-9, "SCE"),
            ("GATE_setup_rising_fall", "fall=1", 7.3e-9, "SCE"),
            ("GATE_hold_rising_rise", "rise=1", 7.7e-9, "SCE"),
            ("SCE_hold_rising_fall", "fall=1", 7.7e-9, "GATE"),
        ] {
            let pin = &name[..name.find('_').unwrap()];
            let point = stimulus(
                &gate_named(name),
                "3.2e-9",
                &[("constrained", pin, edge, at), ("related", "CLK", "rise=1", 7.5e-9), ("held", other, "max", 0.0)],
            );
            assert!((point["search_low"] + 3e-9).abs() < 1e-18);
        }

        // the full-swing width of a low pulse with both thresholds at a third of vdd
        let low = 2.0 / 3.0 * 1.666666667e-10;
        for (name, edge) in [("CLK_min_pulse_width_fall_enable", "rise=1"), ("CLK_min_pulse_width_fall_disable", "fall=1")] {
            stimulus(
                &gate_named(name),
                "0",
                &[
                    ("clock_high", "CLK", "rise=1", 1e-9),
                    ("enable", "GATE", edge, 1.5e-9),
                    ("leading", "CLK", "fall=1", 4.5e-9),
                    ("trailing", "CLK", "rise=2", 4.5e-9 + low),
                    ("trough", "CLK", "min", 0.0),
                    ("held", "SCE", "max", 0.0),
                ],
            );
        }
    }

    // GCLK of a disabled gate at ss, with glitches and final levels 1 mV either side of their bounds
    #[test]
    fn disabled_clock_gate_allows_exactly_the_glitch_at_ss() {
        let mut rules =
            params(&[("related_threshold", "0.8"), ("trial_start", "1e-9"), ("output", "GCLK"), ("out_rise", "0.8"), ("out_fall", "0.8")]);
        rules.extend(params(&[("vdd", "1.6"), ("tstop", "10e-9"), ("expect_high", "0"), ("related", "GCLK"), ("related_direction", "rise")]));
        rules.extend(params(&[("rail", "0"), ("degradation_pct", "10"), ("glitch_pct", "10"), ("peaks", "0.159 0.161"), ("lasts", "0.799 0.801")]));
        rules.extend(params(&[("start", "0"), ("expect_settle", "0")]));
        let log = run(&case("judge_stay.sp"), "judge_gclk", &rules);
        assert_eq!(verdicts(&log, 5), [true, true, false, false, false]);
        let (_, trials) = read_trials(&log, "judge", Expect::Stay { high: false }, &[0.0; 5]).unwrap();
        assert_eq!(trials[1].figures, Figures::Stayed { glitch: 0.159, last: 0.0 });
        assert_eq!(trials[2].figures, Figures::Stayed { glitch: 0.161, last: 0.0 });
    }

    #[test]
    fn search_deck_takes_the_rule_the_thresholds_and_the_step_count() {
        let template = root().join("decks/constraint_search.sp");
        let deck = render_file(&template, &deck_params("D_setup_rising_rise")).unwrap().text;
        assert!(deck.contains("repeat 13"), "{deck}");
        assert!(deck.contains(".param search_low=-3e-9"), "{deck}");
        assert!(deck.contains("set expect_switch = 1\nset expect_high = 1"), "{deck}");
        assert!(deck.contains("meas tran related_cross when v(CLK)=0.900000 rise=1 td=2e-9"), "{deck}");
        assert!(deck.contains("let limit = related_cross + (1 + 10/100) * $reference_d0"), "{deck}");
        assert_eq!(deck.matches("meas tran level_at_limit find v(Q) at=$&limit").count(), 3, "{deck}");

        let deck = render_file(&template, &deck_params("RESET_B_min_pulse_width_fall")).unwrap().text;
        assert!(deck.contains("repeat 12"), "{deck}");
        assert!(deck.contains(".param search_low='in_fall/vdd*slew*ramp_fall+in_rise/vdd*slew*ramp_rise'"), "{deck}");
        assert!(deck.contains("set expect_switch = 1\nset expect_high = 0"), "{deck}");
        assert!(deck.contains("meas tran related_cross when v(RESET_B)=0.900000 fall=1 td=2e-9"), "{deck}");
        let deck = render_file(&template, &deck_params("RESET_B_removal_rising_rise")).unwrap().text;
        assert!(deck.contains("set expect_switch = 0\nset expect_high = 0"), "{deck}");

        let mut without = deck_params("D_setup_rising_rise");
        without.remove("steps");
        let error = render_file(&template, &without).unwrap_err();
        assert!(error.to_string().contains("unknown template parameter steps"), "{error}");
        let mut without = deck_params("D_setup_rising_rise");
        without.remove("degradation_pct");
        let error = render_file(&template, &without).unwrap_err();
        assert!(error.to_string().contains("constraint_judge.sp:16: unknown template parameter degradation_pct"), "{error}");
    }

    #[test]
    fn garbled_constraint_decks_fail() {
        let params = deck_params("D_setup_rising_rise");
        let unknown = render_file(&case("unknown_parameter.sp"), &params).unwrap_err();
        assert!(unknown.to_string().contains("unknown template parameter bisection_steps"), "{unknown}");
        let unterminated = render_file(&case("unterminated.sp"), &params).unwrap_err();
        assert!(unterminated.to_string().contains("unterminated"), "{unterminated}");
        let included = render_file(&case("missing_judge.sp"), &params).unwrap_err();
        assert!(included.to_string().contains("cannot read included template"), "{included}");
    }

    const LOG: &str = "igrc_point 5e-12 5e-12\nd0 = 3.1e-10\nsearch_low = -3.000000e-09\nfar_pass = 1\nnear_pass = 0\nsearch_lo = 4222\nsearch_hi = 4223\nigrc_done\n";

    #[test]
    fn search_results_are_read_and_checked() {
        let search = named("D_setup_rising_rise");
        let bounds = search.bounds(&layout(), 1e-12).unwrap();
        let found = read_search(LOG, "s.sp", &search, &bounds, 1).unwrap();
        assert_eq!(found[0], Found { value: bounds.value(-3e-9, 4223), low: -3e-9, at_full_swing: false });

        let missing = read_search(&LOG.replace("search_hi = 4223\n", ""), "s.sp", &search, &bounds, 1).unwrap_err();
        assert!(missing.to_string().contains("search_hi missing"), "{missing}");
        let no_low = read_search(&LOG.replace("search_low = -3.000000e-09\n", ""), "s.sp", &search, &bounds, 1).unwrap_err();
        assert!(no_low.to_string().contains("search_low missing"), "{no_low}");
        let garbled = read_search(&LOG.replace("search_hi = 4223", "search_hi = 42x3"), "s.sp", &search, &bounds, 1).unwrap_err();
        assert!(garbled.to_string().contains("garbled"), "{garbled}");
        let apart = read_search(&LOG.replace("search_hi = 4223", "search_hi = 4225"), "s.sp", &search, &bounds, 1).unwrap_err();
        assert!(format!("{apart:#}").contains("not one step apart"), "{apart:#}");
        let half = read_search(&LOG.replace("far_pass = 1", "far_pass = 0.5"), "s.sp", &search, &bounds, 1).unwrap_err();
        assert!(format!("{half:#}").contains("not 0 or 1"), "{half:#}");
    }

    #[test]
    fn a_search_without_both_ends_stops_with_the_deck_except_at_full_swing() {
        let search = named("D_setup_rising_rise");
        let bounds = search.bounds(&layout(), 1e-12).unwrap();
        let no_pass = read_search(&LOG.replace("far_pass = 1", "far_pass = 0"), "s.sp", &search, &bounds, 1).unwrap_err();
        assert!(format!("{no_pass:#}").contains("s.sp: point 0"), "{no_pass:#}");
        assert!(format!("{no_pass:#}").contains("never finds a passing"), "{no_pass:#}");
        let no_fail = read_search(&LOG.replace("near_pass = 0", "near_pass = 1"), "s.sp", &search, &bounds, 1).unwrap_err();
        assert!(format!("{no_fail:#}").contains("never finds a failing"), "{no_fail:#}");

        let width = named("CLK_min_pulse_width_rise");
        let bounds = width.bounds(&layout(), 1e-12).unwrap();
        let log =
            LOG.replace("-3.000000e-09", "1.443333e-10").replace("search_lo = 4222", "search_lo = 0").replace("search_hi = 4223", "search_hi = 4096");
        let floor = read_search(&log.replace("near_pass = 0", "near_pass = 1"), "s.sp", &width, &bounds, 1).unwrap();
        assert_eq!(floor[0], Found { value: 1.443333e-10, low: 1.443333e-10, at_full_swing: true });
        let bisected = read_search(&log.replace("search_lo = 0", "search_lo = 4095"), "s.sp", &width, &bounds, 1).unwrap();
        assert_eq!(bisected[0], Found { value: 1.443333e-10 + 4096.0 * bounds.step, low: 1.443333e-10, at_full_swing: false });
        let no_pass = read_search(&log.replace("far_pass = 1", "far_pass = 0"), "s.sp", &width, &bounds, 1).unwrap_err();
        assert!(format!("{no_pass:#}").contains("never finds a passing"), "{no_pass:#}");
        let negative = read_search(&log.replace("1.443333e-10", "-1.443333e-10"), "s.sp", &width, &bounds, 1).unwrap_err();
        assert!(format!("{negative:#}").contains("not a positive width"), "{negative:#}");
    }

    fn trial(value: f64, passed: bool) -> Trial {
        Trial { value, figures: Figures::Switched { at_limit: 1.7, held: 1.6 }, passed }
    }

    #[test]
    fn a_point_holds_on_a_passing_value_and_a_failing_neighbour_unless_at_full_swing() {
        let check = PointCheck {
            name: "CLK_min_pulse_width_rise".into(),
            output: "Q".into(),
            related_slew: 86.6e-12,
            constrained_slew: None,
            d0: Some(250e-12),
            at_full_swing: false,
            reference: trial(3.1e-9, true),
            written: trial(150e-12, true),
            below: trial(149e-12, false),
            set_by: None,
        };
        assert!(check.holds());
        assert!(check.line().ends_with(": holds"), "{}", check.line());
        assert!(!PointCheck { below: trial(149e-12, true), ..check.clone() }.holds());
        assert!(!PointCheck { written: trial(150e-12, false), ..check.clone() }.holds());
        assert!(!PointCheck { reference: trial(3.1e-9, false), ..check.clone() }.holds());

        let floor = PointCheck { at_full_swing: true, below: trial(149e-12, true), ..check.clone() };
        assert!(floor.holds());
        let line = floor.line();
        assert!(
            line.contains("written at the full-swing width 150.0 ps")
                && line.contains("not judged")
                && line.ends_with("holds at the full-swing width"),
            "{line}"
        );
        assert!(!PointCheck { written: trial(150e-12, false), ..floor }.holds());
    }

    #[test]
    fn check_logs_need_every_figure_and_the_reference_d0() {
        let log = "igrc_point 3e-9\nd0 = 2.5e-10\nlevel_at_limit = 1.7\nlowest_after_limit = 1.6\ntrial_passed = 1\n\
igrc_point 1e-10\nlevel_at_limit = 1.7\nlowest_after_limit = 1.6\ntrial_passed = 1\n\
igrc_point 9.9e-11\nlevel_at_limit = 0.7\nlowest_after_limit = 0.6\ntrial_passed = 0\nigrc_done\n";
        let rising = Expect::Switch { rising: true };
        let values = [3e-9, 1e-10, 9.9e-11];
        let (d0, trials) = read_trials(log, "c.sp", rising, &values).unwrap();
        assert_eq!(d0, Some(2.5e-10));
        assert_eq!(trials.iter().map(|trial| trial.passed).collect::<Vec<_>>(), [true, true, false]);
        assert_eq!(trials[2], Trial { value: 9.9e-11, figures: Figures::Switched { at_limit: 0.7, held: 0.6 }, passed: false });

        let no_d0 = read_trials(&log.replace("d0 = 2.5e-10\n", ""), "c.sp", rising, &values).unwrap_err();
        assert!(no_d0.to_string().contains("no d0"), "{no_d0}");
        let garbled = read_trials(&log.replace("d0 = 2.5e-10", "d0 = 2.5x-10"), "c.sp", rising, &values).unwrap_err();
        assert!(garbled.to_string().contains("no d0"), "{garbled}");
        let missing = read_trials(&log.replacen("trial_passed = 1\n", "", 1), "c.sp", rising, &values).unwrap_err();
        assert!(missing.to_string().contains("trial_passed missing in point 0"), "{missing}");
        let undecided = read_trials(&log.replace("trial_passed = 0", "trial_passed = 0.5"), "c.sp", rising, &values).unwrap_err();
        assert!(format!("{undecided:#}").contains("not 0 or 1"), "{undecided:#}");
        assert!(read_trials(log, "c.sp", Expect::Switch { rising: false }, &values).is_err());
    }

    // a written constraint whose every point holds the value at its middle
    fn written(
        config: &Config,
        pin: &str,
        related: &str,
        timing_type: &str,
        rise: Option<f64>,
        fall: Option<f64>,
        width: bool,
    ) -> (String, Constraint) {
        let grid = &config.grid;
        let slews = grid::geometric(grid.slew_min_ns * 1e-9, grid.slew_max_ns * 1e-9, grid.constraint_slews).unwrap();
        let table = |value: f64| Table {
            index_1: slews.clone(),
            index_2: if width { Vec::new() } else { slews.clone() },
            values: vec![vec![value; if width { 1 } else { slews.len() }]; slews.len()],
        };
        let constraint = Constraint {
            related_pin: related.into(),
            timing_type: timing_type.into(),
            rise_constraint: rise.map(table),
            fall_constraint: fall.map(table),
        };
        (pin.into(), constraint)
    }

    // middle points of dlclkp_2's GATE tables in lib/tt of run local-20261220T045907Z
    #[test]
    fn gate_setup_and_hold_checks_hold_on_dlclkp_2() {
        let config = kit_build("gate-constraints");
        let build = config.build_dir();
        let job = Job::new(&config, "sky130_fd_sc_hd__dlclkp_2", "tt", &build.join("run")).unwrap();
        let tables = [
            written(&config, "GATE", "CLK", "setup_rising", Some(0.087158e-9), Some(0.113525e-9), false),
            written(&config, "GATE", "CLK", "hold_rising", Some(-0.048340e-9), Some(-0.099609e-9), false),
        ];
        for kind in ["setup_rising", "hold_rising"] {
            let (checks, _) = job.check_point(kind, &tables).unwrap();
            assert_eq!(checks.len(), 2, "{kind}");
            for check in &checks {
                assert!(check.holds() && !check.at_full_swing && check.set_by.is_none(), "{}", check.line());
                if let Figures::Stayed { glitch, .. } = check.below.figures {
                    assert!(glitch > 0.18, "{}", check.line());
                }
            }
        }
        assert!(job.check_point("nokit_rising", &tables).is_err());
        let _ = std::fs::remove_dir_all(&build);
    }

    // middle points of dfrtp_4's tables in lib/tt of run local-20261220T0146Z; the high clock pulse sits on its full-swing width at tt
    #[test]
    fn removal_and_clock_pulse_checks_hold_on_dfrtp_4() {
        let config = kit_build("constraints");
        let build = config.build_dir();
        let job = Job::new(&config, "sky130_fd_sc_hd__dfrtp_4", "tt", &build.join("run")).unwrap();
        let tables = [
            written(&config, "RESET_B", "CLK", "removal_rising", Some(0.213135e-9), None, false),
            written(&config, "CLK", "CLK", "min_pulse_width", Some(0.144333e-9), Some(0.144333e-9), true),
        ];
        let (checks, usage) = job.check_point("removal_rising", &tables).unwrap();
        for (step, used) in &usage {
            assert!(used.processes == 1 && used.cpu_seconds > 0.0, "{step}");
        }
        assert_eq!(checks.len(), 1);
        assert!(checks[0].holds() && !checks[0].at_full_swing, "{:#?}", checks[0]);
        assert!(checks[0].reference.value > checks[0].written.value, "{:#?}", checks[0]);

        let (checks, _) = job.check_point("CLK_min_pulse_width_rise", &tables).unwrap();
        let pulse = &checks[0];
        assert!(pulse.holds() && pulse.at_full_swing, "{pulse:#?}");
        assert!(job.check_point("nokit_rising", &tables).is_err());
        let _ = std::fs::remove_dir_all(&build);
    }

    #[test]
    fn a_missing_or_garbled_written_table_fails_before_any_run() {
        let config = kit_build("written-tables");
        let build = config.build_dir();
        let job = Job::new(&config, "sky130_fd_sc_hd__dfrtp_4", "tt", &build.join("run")).unwrap();
        let refusal = |tables: &[(String, Constraint)]| format!("{:#}", job.check_point("removal_rising", tables).unwrap_err());

        assert!(refusal(&[]).contains("no written table of removal_rising rise of RESET_B related to CLK"));
        let fall_only = written(&config, "RESET_B", "CLK", "removal_rising", None, Some(0.2e-9), false);
        assert!(refusal(&[fall_only]).contains("no written table"));
        let mut moved = written(&config, "RESET_B", "CLK", "removal_rising", Some(0.2e-9), None, false);
        moved.1.rise_constraint.as_mut().unwrap().index_1[1] *= 1.01;
        assert!(refusal(&[moved]).contains("not on the configured constraint slews"));
        let mut short = written(&config, "RESET_B", "CLK", "removal_rising", Some(0.2e-9), None, false);
        short.1.rise_constraint.as_mut().unwrap().values[1].truncate(1);
        assert!(refusal(&[short]).contains("has no middle point"));
        let garbled = written(&config, "RESET_B", "CLK", "removal_rising", Some(f64::NAN), None, false);
        assert!(refusal(&[garbled]).contains("holds NaN"));
        assert!(!build.join("run").exists() || std::fs::read_dir(build.join("run")).unwrap().next().is_none());
        let _ = std::fs::remove_dir_all(&build);
    }

    // setup_rising rise of dlclkp_2 twice in one table: only the search that set the value must fail below it
    #[test]
    fn a_shared_table_is_judged_below_only_on_the_search_that_set_it() {
        let config = kit_build("shared-tables");
        let job = Job::new(&config, "sky130_fd_sc_hd__dlclkp_2", "tt", &config.build_dir().join("run")).unwrap();
        let searches: Vec<Search> =
            job.constraint_searches().into_iter().filter(|search| search.timing_type == "setup_rising" && search.rise).collect();
        let twice = [searches[0].clone(), searches[0].clone()];
        let check = |below: bool| PointCheck {
            name: "setup".into(),
            output: "GCLK".into(),
            related_slew: 1e-10,
            constrained_slew: Some(1e-10),
            d0: None,
            at_full_swing: false,
            reference: trial(3e-9, true),
            written: trial(1e-10, true),
            below: trial(0.99e-10, below),
            set_by: None,
        };
        for order in [[true, false], [false, true]] {
            let mut checks = vec![check(order[0]), check(order[1])];
            checks[1 - order.iter().position(|below| *below).unwrap()].name = "setter".into();
            shared_tables(&twice, &mut checks);
            assert!(checks.iter().all(PointCheck::holds), "{checks:#?}");
            assert_eq!(checks.iter().filter(|check| check.set_by.as_deref() == Some("setter")).count(), 1);
        }
        let mut neither = vec![check(true), check(true)];
        shared_tables(&twice, &mut neither);
        assert!(neither.iter().all(|check| !check.holds()));
        let mut other_tables = vec![check(true), check(false)];
        let mut apart = twice.clone();
        apart[1].rise = false;
        shared_tables(&apart, &mut other_tables);
        assert!(!other_tables[0].holds() && other_tables[1].holds());
        let _ = std::fs::remove_dir_all(config.build_dir());
    }
}
