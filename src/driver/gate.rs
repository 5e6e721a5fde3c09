use crate::driver::{Arc, Crossings, Edge};
use crate::liberty::reader::CellTables;
use crate::liberty::table;
use crate::model::Timing;
use crate::wire::histogram::{self, Panel, BINS};
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

// a driver model's output crossings at one Liberty slew (s) and lumped load (F)
pub trait CrossingModel {
    fn crossings(&self, slew: f64, load: f64) -> Result<Crossings>;
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Quantity {
    Delay,
    Slew,
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct PointError {
    pub quantity: Quantity,
    pub slew: f64,
    pub load: f64,
    pub reference: f64,
    pub model: f64,
    pub error: f64,
}

fn label(arc: &Arc) -> String {
    format!("{}/{}/{}", arc.pin, arc.related, arc.edge.name())
}

pub fn reference_timing<'a>(tables: &'a CellTables, arc: &Arc) -> Result<&'a Timing> {
    let pins: Vec<_> = tables.pins.iter().filter(|pin| pin.name == arc.pin).collect();
    let pin = match pins.as_slice() {
        [pin] => pin,
        [] => bail!("{}: no pin {}", tables.name, arc.pin),
        several => bail!("{}: pin {} is given {} times", tables.name, arc.pin, several.len()),
    };
    let found: Vec<_> = pin.timing.iter().filter(|timing| timing.related_pin == arc.related && timing.timing_type == arc.timing_type).collect();
    match found.as_slice() {
        [timing] => Ok(timing),
        [] => bail!("{}/{}: no timing group from {} of type {}", tables.name, arc.pin, arc.related, arc.timing_type),
        several => bail!("{}/{}: {} timing groups from {} of type {}", tables.name, arc.pin, several.len(), arc.related, arc.timing_type),
    }
}

fn ordered(crossings: &Crossings) -> Result<()> {
    let times = crossings.times();
    ensure!(times.iter().all(|time| time.is_finite()), "the model's crossings {times:?} are not all finite");
    ensure!(times.windows(2).all(|pair| pair[0] <= pair[1]), "the model's crossings {times:?} do not follow one another");
    Ok(())
}

// Every point of the reference's delay and transition tables for the arc's edge, delays first. The
// model's slew is its 20 to 80% time times the derate, as the characterisation writes its tables.
pub fn errors(model: &dyn CrossingModel, arc: &Arc, reference: &Timing, derate: f64) -> Result<Vec<PointError>> {
    let name = label(arc);
    ensure!(derate.is_finite() && derate > 0.0, "{name}: a slew derate of {derate} is not positive");
    let tables = match arc.edge {
        Edge::Rise => [("cell_rise", &reference.cell_rise), ("rise_transition", &reference.rise_transition)],
        Edge::Fall => [("cell_fall", &reference.cell_fall), ("fall_transition", &reference.fall_transition)],
    };

    let mut found = Vec::new();
    for (quantity, (table_name, table)) in [Quantity::Delay, Quantity::Slew].into_iter().zip(tables) {
        let table = table.as_ref().ok_or_else(|| anyhow!("{name}: the reference has no {table_name}"))?;
        table::check(table).map_err(|error| anyhow!("{name}: {table_name}: {error}"))?;
        ensure!(!table.index_2.is_empty(), "{name}: {table_name} has no load index");

        for (row, &slew) in table.index_1.iter().enumerate() {
            for (column, &load) in table.index_2.iter().enumerate() {
                let place = || format!("{name}: {table_name} at slew {slew:e} s and load {load:e} F");
                let reference = table.values[row][column];
                ensure!(reference != 0.0, "{}: a reference of 0 has no relative error", place());

                let crossings = model.crossings(slew, load).with_context(place)?;
                ordered(&crossings).with_context(place)?;
                let model = match quantity {
                    Quantity::Delay => crossings.t50,
                    Quantity::Slew => (crossings.t80 - crossings.t20) * derate,
                };
                found.push(PointError { quantity, slew, load, reference, model, error: (model - reference) / reference });
            }
        }
    }
    Ok(found)
}

fn sizes(errors: &[PointError]) -> Result<Vec<f64>> {
    ensure!(!errors.is_empty(), "no point errors are given");
    if let Some(point) = errors.iter().find(|point| !point.error.is_finite()) {
        bail!("the error at slew {:e} s and load {:e} F is {}", point.slew, point.load, point.error);
    }
    Ok(errors.iter().map(|point| point.error.abs()).collect())
}

pub fn median_abs(errors: &[PointError]) -> Result<f64> {
    let mut sizes = sizes(errors)?;
    sizes.sort_by(f64::total_cmp);
    let middle = sizes.len() / 2;
    Ok(if sizes.len() % 2 == 1 { sizes[middle] } else { (sizes[middle - 1] + sizes[middle]) / 2.0 })
}

// largest |error|, the first of equals
pub fn worst(errors: &[PointError]) -> Result<&PointError> {
    let sizes = sizes(errors)?;
    let mut picked = 0;
    for (index, size) in sizes.iter().enumerate() {
        if *size > sizes[picked] {
            picked = index;
        }
    }
    Ok(&errors[picked])
}

// histograms

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum ArcClass {
    ClockToOutput,
    Clear,
    LatchData,
    ClockGate,
    Buffer,
}

impl ArcClass {
    pub const ALL: [ArcClass; 5] = [ArcClass::ClockToOutput, ArcClass::Clear, ArcClass::LatchData, ArcClass::ClockGate, ArcClass::Buffer];

    pub fn title(self) -> &'static str {
        match self {
            ArcClass::ClockToOutput => "clock to output",
            ArcClass::Clear => "clear",
            ArcClass::LatchData => "latch data to output",
            ArcClass::ClockGate => "clock gate",
            ArcClass::Buffer => "buffer",
        }
    }

    pub fn stem(self) -> &'static str {
        match self {
            ArcClass::ClockToOutput => "clock_to_output",
            ArcClass::Clear => "clear",
            ArcClass::LatchData => "latch_data",
            ArcClass::ClockGate => "clock_gate",
            ArcClass::Buffer => "buffer",
        }
    }

    // The latch's GATE to Q is a rising_edge arc and counts as clock to output.
    pub fn of(cell: &str, arc: &Arc) -> Result<ArcClass> {
        let family = cell.rsplit("__").next().unwrap_or(cell);
        let gate = family.starts_with("dlclkp") || family.starts_with("sdlclkp");
        Ok(match arc.timing_type.as_str() {
            "clear" | "preset" => ArcClass::Clear,
            "rising_edge" | "falling_edge" => ArcClass::ClockToOutput,
            "combinational" if gate => ArcClass::ClockGate,
            "combinational" if family.starts_with("clkbuf") => ArcClass::Buffer,
            "combinational" if family.starts_with("dlx") => ArcClass::LatchData,
            _ => bail!("{cell}/{}: no histogram class for the {} arc from {}", arc.pin, arc.timing_type, arc.related),
        })
    }
}

// |error| counted in bins of 5%, the last bin holding all past 100%, delays and slews together
#[derive(Clone, Debug, PartialEq)]
pub struct ErrorClass {
    pub class: ArcClass,
    pub rise: [usize; BINS + 1],
    pub fall: [usize; BINS + 1],
}

impl ErrorClass {
    pub fn new(class: ArcClass) -> ErrorClass {
        ErrorClass { class, rise: [0; BINS + 1], fall: [0; BINS + 1] }
    }

    pub fn add(&mut self, edge: Edge, errors: &[PointError]) -> Result<()> {
        let counts = match edge {
            Edge::Rise => &mut self.rise,
            Edge::Fall => &mut self.fall,
        };
        for point in errors {
            counts[histogram::bin_of(point.error.abs())?] += 1;
        }
        Ok(())
    }
}

// every class in order, also those without points
pub fn error_classes<'a>(models: impl IntoIterator<Item = (&'a str, &'a Arc, &'a [PointError])>) -> Result<Vec<ErrorClass>> {
    let mut classes: Vec<ErrorClass> = ArcClass::ALL.into_iter().map(ErrorClass::new).collect();
    for (cell, arc, errors) in models {
        let class = ArcClass::of(cell, arc)?;
        let found = classes.iter_mut().find(|found| found.class == class).expect("every class is listed");
        found.add(arc.edge, errors).with_context(|| format!("{cell}/{}", label(arc)))?;
    }
    Ok(classes)
}

fn caption(edge: Edge, counts: &[usize; BINS + 1]) -> String {
    let points: usize = counts.iter().sum();
    format!("{} ({points} point{})", edge.name(), if points == 1 { "" } else { "s" })
}

// one file a class, DIR/STEM.svg, rise left of fall
pub fn draw(corner: &str, classes: &[ErrorClass], dir: &Path) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    for (index, class) in classes.iter().enumerate() {
        ensure!(!classes[..index].iter().any(|earlier| earlier.class == class.class), "{corner}: class {} is given twice", class.class.title());
        let panels = [
            Panel { caption: caption(Edge::Rise, &class.rise), counts: &class.rise },
            Panel { caption: caption(Edge::Fall, &class.fall), counts: &class.fall },
        ];
        let title = format!("{corner}, {}: |error| in percent, past 100 in red", class.class.title());
        let text = histogram::figure(&title, &panels, (1, 2), &|share| format!("{:.0}", share * 100.0))?;
        let path = dir.join(format!("{}.svg", class.class.stem()));
        crate::run::write(&path, &text)?;
        written.push(path);
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::driver::SHARES;
    use crate::liberty::reader::{read_cell, PinTables};

    // crossings at intrinsic + share x (span + per_farad x load), whatever the input slew
    struct Linear {
        intrinsic: f64,
        span: f64,
        per_farad: f64,
    }

    impl CrossingModel for Linear {
        fn crossings(&self, _slew: f64, load: f64) -> Result<Crossings> {
            let span = self.span + self.per_farad * load;
            Ok(Crossings::from_times(SHARES.map(|share| self.intrinsic + share * span)))
        }
    }

    struct Fixed(Result<Crossings, &'static str>);

    impl CrossingModel for Fixed {
        fn crossings(&self, _slew: f64, _load: f64) -> Result<Crossings> {
            self.0.map_err(|text| anyhow!(text))
        }
    }

    fn linear() -> Linear {
        Linear { intrinsic: 20e-12, span: 10e-12, per_farad: 2e3 }
    }

    fn arc(pin: &str, related: &str, timing_type: &str, edge: Edge) -> Arc {
        Arc { pin: pin.into(), related: related.into(), timing_type: timing_type.into(), edge }
    }

    fn small(cell: &str) -> CellTables {
        read_cell(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/small.lib"), cell).unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
    }

    fn point(error: f64) -> PointError {
        PointError { quantity: Quantity::Delay, slew: 1e-10, load: 1e-15, reference: 1e-10, model: 1e-10 * (1.0 + error), error }
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn errors_against_a_small_library() {
        let cell = small("small_buf");
        let rise = arc("X", "A", "combinational", Edge::Rise);
        let found = errors(&linear(), &rise, reference_timing(&cell, &rise).unwrap(), 1.0).unwrap();
        assert_eq!(found.len(), 12);
        assert!(found[..6].iter().all(|point| point.quantity == Quantity::Delay));
        assert!(found[6..].iter().all(|point| point.quantity == Quantity::Slew));

        // at 40 ps and 4 fF the span is 10 + 2 x 4 = 18 ps, so t50 = 20 + 9 = 29 ps against
        // cell_rise 33 ps, and the slew 0.6 x 18 = 10.8 ps against rise_transition 15 ps
        let delay = found[3];
        assert!(close(delay.slew, 40e-12) && close(delay.load, 4e-15), "{delay:?}");
        assert!(close(delay.reference, 33e-12) && close(delay.model, 29e-12), "{delay:?}");
        assert!(close(delay.error, -4.0 / 33.0), "{delay:?}");
        let slew = found[9];
        assert!(close(slew.reference, 15e-12) && close(slew.model, 10.8e-12), "{slew:?}");
        assert!(close(slew.error, -0.28), "{slew:?}");

        // falling at 100 ps and 2 fF with a derate of 0.5: a span of 14 ps gives t50 = 27 ps
        // against 31 ps and a slew of 0.6 x 14 x 0.5 = 4.2 ps against 14 ps
        let fall = arc("X", "A", "combinational", Edge::Fall);
        let found = errors(&linear(), &fall, reference_timing(&cell, &fall).unwrap(), 0.5).unwrap();
        assert!(close(found[4].error, -4.0 / 31.0) && close(found[4].reference, 31e-12), "{:?}", found[4]);
        assert!(close(found[10].model, 4.2e-12) && close(found[10].error, -0.7), "{:?}", found[10]);
    }

    #[test]
    fn errors_at_every_point_of_the_kit_table() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install");
        let path = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let cell = read_cell(&path, "sky130_fd_sc_hd__dfrtp_4").unwrap();
        let clear = arc("Q", "RESET_B", "clear", Edge::Fall);
        let found = errors(&linear(), &clear, reference_timing(&cell, &clear).unwrap(), 1.0).unwrap();
        assert_eq!(found.len(), 98);
        assert!(close(found[48].reference, 1.520757e-9) && close(found[48].slew, 1.5e-9) && close(found[48].load, 0.551157e-12));
    }

    #[test]
    fn reference_group_is_found_by_name() {
        let cell = small("small_flop");
        let clock = arc("Q", "CLK", "rising_edge", Edge::Rise);
        assert_eq!(reference_timing(&cell, &clock).unwrap().timing_type, "rising_edge");
        let clear = arc("Q", "RESET_B", "clear", Edge::Fall);
        assert_eq!(reference_timing(&cell, &clear).unwrap().related_pin, "RESET_B");

        assert_eq!(
            message(reference_timing(&cell, &arc("Q", "D", "rising_edge", Edge::Rise))),
            "small_flop/Q: no timing group from D of type rising_edge"
        );
        assert_eq!(
            message(reference_timing(&cell, &arc("Q", "CLK", "falling_edge", Edge::Rise))),
            "small_flop/Q: no timing group from CLK of type falling_edge"
        );
        assert_eq!(message(reference_timing(&cell, &arc("QN", "CLK", "rising_edge", Edge::Rise))), "small_flop: no pin QN");

        let mut twice = cell.clone();
        let pin = twice.pins.iter_mut().find(|pin| pin.name == "Q").unwrap();
        pin.timing.push(pin.timing[0].clone());
        assert_eq!(message(reference_timing(&twice, &clock)), "small_flop/Q: 2 timing groups from CLK of type rising_edge");
        twice.pins.push(PinTables { name: "Q".into(), timing: vec![] });
        assert_eq!(message(reference_timing(&twice, &clock)), "small_flop: pin Q is given 2 times");
    }

    #[test]
    fn missing_or_unusable_tables_fail() {
        let cell = small("small_flop");
        let clear = reference_timing(&cell, &arc("Q", "RESET_B", "clear", Edge::Fall)).unwrap();
        let clear_rise = arc("Q", "RESET_B", "clear", Edge::Rise);
        assert_eq!(message(errors(&linear(), &clear_rise, clear, 1.0)), "Q/RESET_B/rise: the reference has no cell_rise");

        // a scalar fall_transition and a rise_transition over slew alone
        let clear_fall = arc("Q", "RESET_B", "clear", Edge::Fall);
        assert!(message(errors(&linear(), &clear_fall, clear, 1.0)).starts_with("Q/RESET_B/fall: fall_transition: index_1 has 0 points"));
        let clock = arc("Q", "CLK", "rising_edge", Edge::Rise);
        let timing = reference_timing(&cell, &clock).unwrap();
        assert_eq!(message(errors(&linear(), &clock, timing, 1.0)), "Q/CLK/rise: rise_transition has no load index");
    }

    #[test]
    fn bad_references_or_models_fail() {
        let cell = small("small_buf");
        let rise = arc("X", "A", "combinational", Edge::Rise);
        let timing = reference_timing(&cell, &rise).unwrap();

        let mut zero = timing.clone();
        zero.rise_transition.as_mut().unwrap().values[2][1] = 0.0;
        assert_eq!(
            message(errors(&linear(), &rise, &zero, 1.0)),
            "X/A/rise: rise_transition at slew 1e-10 s and load 4e-15 F: a reference of 0 has no relative error"
        );
        let mut garbled = timing.clone();
        garbled.cell_rise.as_mut().unwrap().values[0][0] = f64::NAN;
        assert!(message(errors(&linear(), &rise, &garbled, 1.0)).starts_with("X/A/rise: cell_rise: table value [0][0] is NaN"));

        let failed = Fixed(Err("point refused"));
        assert_eq!(message(errors(&failed, &rise, timing, 1.0)), "X/A/rise: cell_rise at slew 1e-11 s and load 2e-15 F: point refused");
        let infinite = Fixed(Ok(Crossings { t10: 1e-12, t20: 2e-12, t50: f64::INFINITY, t80: 4e-12, t90: 5e-12 }));
        assert!(message(errors(&infinite, &rise, timing, 1.0)).ends_with("are not all finite"));
        let swapped = Fixed(Ok(Crossings { t10: 1e-12, t20: 4e-12, t50: 3e-12, t80: 2e-12, t90: 5e-12 }));
        assert!(message(errors(&swapped, &rise, timing, 1.0)).ends_with("do not follow one another"));
        assert_eq!(message(errors(&linear(), &rise, timing, 0.0)), "X/A/rise: a slew derate of 0 is not positive");
    }

    #[test]
    fn median_of_unequal_errors_in_both_orders() {
        let odd = [point(-0.3), point(0.1), point(0.2)];
        let mut reversed = odd;
        reversed.reverse();
        assert!(close(median_abs(&odd).unwrap(), 0.2) && close(median_abs(&reversed).unwrap(), 0.2));

        let even = [point(0.1), point(-0.4), point(0.25), point(0.3)];
        let mut reversed = even;
        reversed.reverse();
        assert!(close(median_abs(&even).unwrap(), 0.275) && close(median_abs(&reversed).unwrap(), 0.275));

        assert_eq!(message(median_abs(&[])), "no point errors are given");
        assert!(message(median_abs(&[point(0.1), point(f64::NAN)])).ends_with("is NaN"));
    }

    #[test]
    fn worst_of_unequal_errors_in_both_orders() {
        let errors = [point(0.1), point(-0.5), point(0.3)];
        let mut reversed = errors;
        reversed.reverse();
        assert_eq!(worst(&errors).unwrap().error, -0.5);
        assert_eq!(worst(&reversed).unwrap().error, -0.5);

        // a tie keeps the first
        assert_eq!(worst(&[point(0.5), point(-0.5)]).unwrap().error, 0.5);
        assert_eq!(worst(&[point(-0.5), point(0.5)]).unwrap().error, -0.5);
        assert_eq!(worst(&[point(0.5)]).unwrap().error, 0.5);

        assert_eq!(message(worst(&[])), "no point errors are given");
        assert!(message(worst(&[point(f64::INFINITY), point(0.1)])).ends_with("is inf"));
    }

    #[test]
    fn every_driver_arc_has_a_class() {
        let class = |cell: &str, pin: &str, related: &str, timing_type: &str| {
            ArcClass::of(&format!("sky130_fd_sc_hd__{cell}"), &arc(pin, related, timing_type, Edge::Rise))
        };
        assert_eq!(class("dfrtp_4", "Q", "CLK", "rising_edge").unwrap(), ArcClass::ClockToOutput);
        assert_eq!(class("dfrtp_4", "Q", "RESET_B", "clear").unwrap(), ArcClass::Clear);
        assert_eq!(class("dfxbp_1", "Q_N", "CLK", "rising_edge").unwrap(), ArcClass::ClockToOutput);
        assert_eq!(class("dlxtp_1", "Q", "GATE", "rising_edge").unwrap(), ArcClass::ClockToOutput);
        assert_eq!(class("dlxtp_1", "Q", "D", "combinational").unwrap(), ArcClass::LatchData);
        assert_eq!(class("dlclkp_2", "GCLK", "CLK", "combinational").unwrap(), ArcClass::ClockGate);
        assert_eq!(class("sdlclkp_4", "GCLK", "CLK", "combinational").unwrap(), ArcClass::ClockGate);
        assert_eq!(class("clkbuf_16", "X", "A", "combinational").unwrap(), ArcClass::Buffer);
        assert_eq!(
            message(class("nokit_1", "X", "A", "combinational")),
            "sky130_fd_sc_hd__nokit_1/X: no histogram class for the combinational arc from A"
        );
        assert!(class("dfrtp_4", "Q", "CLK", "three_state_enable").is_err());
    }

    #[test]
    fn histograms_are_drawn_per_class_and_edge() {
        let clock = arc("Q", "CLK", "rising_edge", Edge::Rise);
        let clear = arc("Q", "RESET_B", "clear", Edge::Fall);
        let buffer = arc("X", "A", "combinational", Edge::Fall);
        // bins 0, 0, 2 and 9 in blue and one past 100% in red
        let clock_errors = [point(0.01), point(0.03), point(-0.12), point(0.47), point(1.5)];
        let clear_errors = [point(0.22)];
        let models = [
            ("sky130_fd_sc_hd__dfrtp_4", &clock, clock_errors.as_slice()),
            ("sky130_fd_sc_hd__dfrtp_4", &clear, clear_errors.as_slice()),
            ("sky130_fd_sc_hd__clkbuf_8", &buffer, [].as_slice()),
        ];
        let classes = error_classes(models).unwrap();
        assert_eq!(classes.iter().map(|class| class.class).collect::<Vec<_>>(), ArcClass::ALL);
        assert_eq!((classes[0].rise[0], classes[0].rise[2], classes[0].rise[9], classes[0].rise[BINS]), (2, 1, 1, 1));
        assert_eq!((classes[1].fall[4], classes[1].fall.iter().sum::<usize>()), (1, 1));

        let dir = std::env::temp_dir().join(format!("igrc-gate-{}", std::process::id()));
        let written = draw("tt", &classes, &dir).unwrap();
        let stems: Vec<String> = written.iter().map(|path| path.file_name().unwrap().to_string_lossy().into_owned()).collect();
        assert_eq!(stems, ["clock_to_output.svg", "clear.svg", "latch_data.svg", "clock_gate.svg", "buffer.svg"]);
        let bars = |path: &PathBuf| {
            let text = std::fs::read_to_string(path).unwrap();
            (text.matches("fill=\"#0000FF\"").count(), text.matches("fill=\"#FF0000\"").count(), text)
        };
        let (blue, red, text) = bars(&written[0]);
        assert_eq!((blue, red), (3, 1));
        assert!(text.contains("tt, clock to output: |error| in percent") && text.contains("rise (5 points)") && text.contains("fall (0 points)"));
        assert_eq!(bars(&written[1]).0, 1);
        for path in &written[2..] {
            let (blue, red, text) = bars(path);
            assert_eq!((blue, red), (0, 0), "{}", path.display());
            assert!(text.starts_with("<svg"));
        }
        std::fs::remove_dir_all(&dir).unwrap();

        let twice = [classes[0].clone(), classes[0].clone()];
        assert_eq!(message(draw("tt", &twice, &dir)), "tt: class clock to output is given twice");
        let mut bad = ErrorClass::new(ArcClass::Buffer);
        assert!(message(bad.add(Edge::Rise, &[point(f64::NAN)])).contains("cannot be binned"));
    }
}
