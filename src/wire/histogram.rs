use crate::spice::measure::Point;
use crate::wire::check::Bound;
use anyhow::{ensure, Context, Result};
use plotters::prelude::*;

// twenty bins up to the bound and one for every share past it
pub const BIN: f64 = 0.05;
pub const BINS: usize = 20;

// measure and output edge of each arc class
pub const CLASSES: [(&str, &str); 4] = [("near_to_far", "rise"), ("near_to_far", "fall"), ("far_slew", "rise"), ("far_slew", "fall")];

const WIDTH: u32 = 560;
const TITLE_HEIGHT: u32 = 40;
const PANEL_HEIGHT: u32 = 160;

#[derive(Clone, Debug, PartialEq)]
pub struct Class {
    pub layer: String,
    pub measure: &'static str,
    pub edge: &'static str,
    pub counts: [usize; BINS + 1],
}

impl Class {
    pub fn points(&self) -> usize {
        self.counts.iter().sum()
    }

    pub fn past_bound(&self) -> usize {
        self.counts[BINS]
    }
}

// One model and reference result of a net, with the layer of its wire.
pub struct Compared<'a> {
    pub layer: &'a str,
    pub net: &'a str,
    pub model: &'a Point,
    pub reference: &'a Point,
}

pub fn upper_edge(bin: usize) -> f64 {
    (bin + 1) as f64 * BIN
}

// A bin holds the shares above the last bin's upper edge up to and including its own, so a share of
// exactly 1 passes the check and lands in the last bin below the bound.
pub fn bin_of(share: f64) -> Result<usize> {
    ensure!(share.is_finite() && share >= 0.0, "an error share of {share} cannot be binned");
    Ok((0..BINS).find(|bin| share <= upper_edge(*bin)).unwrap_or(BINS))
}

fn measured(point: &Point, name: &str, net: &str, run: &str) -> Result<f64> {
    let value = point.get(name).copied().with_context(|| format!("{net}: the {run} gives no {name}"))?;
    ensure!(value.is_finite() && value > 0.0, "{net}: {name} of the {run} is {value:e} s");
    Ok(value)
}

// every layer and arc class, in the order given, also those without points
pub fn classes(compared: &[Compared], layers: &[String], bound: Bound) -> Result<Vec<Class>> {
    let mut found: Vec<Class> = layers
        .iter()
        .flat_map(|layer| CLASSES.iter().map(move |(measure, edge)| Class { layer: layer.clone(), measure, edge, counts: [0; BINS + 1] }))
        .collect();
    for point in compared {
        ensure!(layers.iter().any(|layer| layer == point.layer), "{}: layer {} has no histogram", point.net, point.layer);
        for class in found.iter_mut().filter(|class| class.layer == point.layer) {
            let name = format!("{}_{}", class.measure, class.edge);
            let model = measured(point.model, &name, point.net, "model")?;
            let reference = measured(point.reference, &name, point.net, "reference")?;
            let bin = bin_of(bound.share(model, reference)).with_context(|| format!("{}: {name}", point.net))?;
            class.counts[bin] += 1;
        }
    }
    Ok(found)
}

fn title(class: &Class) -> String {
    let measure = if class.measure == "near_to_far" { "near-to-far delay" } else { "far slew" };
    let points = class.points();
    format!("{measure}, {} ({points} point{})", class.edge, if points == 1 { "" } else { "s" })
}

// the four arc classes of one layer, delay above slew and rise left of fall
pub fn svg(layer: &str, classes: &[&Class]) -> Result<String> {
    ensure!(
        classes.len() == CLASSES.len() && classes.iter().all(|class| class.layer == layer),
        "{layer}: a histogram needs the {} arc classes of its layer",
        CLASSES.len()
    );
    let panels: Vec<Panel> = classes.iter().map(|class| Panel { caption: title(class), counts: &class.counts }).collect();
    let title = format!("{layer}: error as a share of the wire bound, past 1 in red");
    figure(&title, &panels, (2, 2), &|share| format!("{share:.1}"))
}

// one histogram of a figure, whose last bin holds every share past the others
pub struct Panel<'a> {
    pub caption: String,
    pub counts: &'a [usize; BINS + 1],
}

// Panels fill the grid row by row under one title. The x axis is in shares and `axis` labels it.
pub fn figure(title: &str, panels: &[Panel], (rows, columns): (usize, usize), axis: &dyn Fn(&f64) -> String) -> Result<String> {
    ensure!(panels.len() == rows * columns, "{title}: {} histograms for a grid of {rows} by {columns}", panels.len());
    let height = TITLE_HEIGHT + PANEL_HEIGHT * rows as u32;
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, (WIDTH, height)).into_drawing_area();
        root.fill(&WHITE)?;
        let root = root.margin(6, 0, 0, 0).titled(title, ("sans-serif", 15))?;
        for (area, panel) in root.split_evenly((rows, columns)).iter().zip(panels) {
            let tallest = panel.counts.iter().copied().max().unwrap_or(0);
            let mut chart = ChartBuilder::on(area)
                .caption(&panel.caption, ("sans-serif", 12))
                .margin(6)
                .x_label_area_size(20)
                .y_label_area_size(32)
                .build_cartesian_2d(0.0..upper_edge(BINS), 0..tallest + tallest / 8 + 1)?;
            chart.configure_mesh().disable_mesh().x_labels(3).y_labels(3).x_label_formatter(axis).label_style(("sans-serif", 10)).draw()?;
            chart.draw_series(panel.counts.iter().enumerate().filter(|(_, count)| **count > 0).map(|(bin, count)| {
                let colour = if bin == BINS { RED } else { BLUE };
                Rectangle::new([(bin as f64 * BIN, 0), (upper_edge(bin), *count)], colour.mix(0.7).filled())
            }))?;
        }
        root.present()?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn above(value: f64) -> f64 {
        f64::from_bits(value.to_bits() + 1)
    }

    fn results(delay: f64, slew: f64) -> Point {
        let mut pairs = Vec::new();
        for edge in ["rise", "fall"] {
            pairs.push((format!("near_to_far_{edge}"), delay));
            pairs.push((format!("far_slew_{edge}"), slew));
        }
        pairs.into_iter().collect()
    }

    fn bound() -> Bound {
        Bound::new(5.0, 2e-12).unwrap()
    }

    #[test]
    fn a_share_on_a_bin_edge_lands_below_it() {
        assert_eq!(bin_of(0.0).unwrap(), 0);
        for bin in 0..BINS {
            assert_eq!(bin_of(upper_edge(bin)).unwrap(), bin, "edge of bin {bin}");
            assert_eq!(bin_of(above(upper_edge(bin))).unwrap(), bin + 1, "just past bin {bin}");
        }
        assert_eq!(bin_of(1.0).unwrap(), BINS - 1);
        assert_eq!(bin_of(above(1.0)).unwrap(), BINS);
        assert_eq!(bin_of(1e9).unwrap(), BINS);
    }

    #[test]
    fn a_figure_needs_a_histogram_for_every_place() {
        let counts = [0; BINS + 1];
        let panel = || Panel { caption: "rise".into(), counts: &counts };
        let label = |share: &f64| format!("{share}");
        assert!(figure("one", &[panel(), panel()], (1, 2), &label).unwrap().starts_with("<svg"));
        let error = figure("short", &[panel()], (1, 2), &label).unwrap_err().to_string();
        assert_eq!(error, "short: 1 histograms for a grid of 1 by 2");
        assert!(figure("long", &[panel(), panel(), panel()], (1, 2), &label).is_err());
    }

    #[test]
    fn a_negative_or_non_finite_share_fails() {
        for share in [f64::NAN, f64::INFINITY, -1e-12] {
            assert!(bin_of(share).unwrap_err().to_string().contains("cannot be binned"), "{share}");
        }
    }

    #[test]
    fn points_are_counted_per_layer_and_arc_class() {
        let layers = vec!["met1".to_string(), "met2".to_string(), "met3".to_string()];
        let reference = results(100e-12, 400e-12);
        // bounds of 5 and 20 ps, so shares of 0.24 and 0.975, 0.52 and 1.025, and 0.02
        let inside = results(101.2e-12, 419.5e-12);
        let past = results(102.6e-12, 420.5e-12);
        let mut met2_fall = inside.clone();
        met2_fall.insert("near_to_far_fall".into(), 100.1e-12);
        let compared = [
            Compared { layer: "met1", net: "a", model: &inside, reference: &reference },
            Compared { layer: "met2", net: "b", model: &past, reference: &reference },
            Compared { layer: "met2", net: "c", model: &met2_fall, reference: &reference },
        ];
        let found = classes(&compared, &layers, bound()).unwrap();
        assert_eq!(found.len(), 12);
        let class = |layer: &str, measure: &str, edge: &str| {
            found.iter().find(|class| class.layer == layer && class.measure == measure && class.edge == edge).unwrap()
        };

        let met1 = class("met1", "near_to_far", "rise");
        assert_eq!((met1.points(), met1.counts[4]), (1, 1));
        let met1_slew = class("met1", "far_slew", "fall");
        assert_eq!((met1_slew.counts[BINS - 1], met1_slew.past_bound()), (1, 0));

        let met2 = class("met2", "near_to_far", "fall");
        assert_eq!((met2.points(), met2.counts[0], met2.counts[10]), (2, 1, 1));
        let met2_slew = class("met2", "far_slew", "rise");
        assert_eq!((met2_slew.counts[BINS - 1], met2_slew.past_bound()), (1, 1));

        for (measure, edge) in CLASSES {
            assert_eq!(class("met3", measure, edge).points(), 0);
        }
        let empty: Vec<&Class> = found.iter().filter(|class| class.layer == "met3").collect();
        let text = svg("met3", &empty).unwrap();
        assert!(text.starts_with("<svg") && text.contains("near-to-far delay, rise (0 points)"), "{text}");
        assert!(!text.contains("fill=\"#FF0000\""));

        let met2_classes: Vec<&Class> = found.iter().filter(|class| class.layer == "met2").collect();
        let text = svg("met2", &met2_classes).unwrap();
        assert!(text.contains("far slew, rise (2 points)"));
        assert!(text.len() < 12_000, "{} bytes", text.len());
        assert!(svg("met1", &met2_classes).is_err());
        assert!(svg("met2", &met2_classes[..3]).is_err());
    }

    #[test]
    fn a_missing_or_non_finite_error_fails() {
        let layers = vec!["met1".to_string()];
        let reference = results(100e-12, 400e-12);
        let mut missing = reference.clone();
        missing.remove("far_slew_fall");
        let mut infinite = reference.clone();
        infinite.insert("near_to_far_rise".into(), f64::INFINITY);
        let mut garbled = reference.clone();
        garbled.insert("far_slew_rise".into(), f64::NAN);
        for (model, expected) in [
            (&missing, "net: the model gives no far_slew_fall"),
            (&infinite, "net: near_to_far_rise of the model is inf s"),
            (&garbled, "net: far_slew_rise of the model is NaN s"),
        ] {
            let compared = [Compared { layer: "met1", net: "net", model, reference: &reference }];
            let error = format!("{:#}", classes(&compared, &layers, bound()).unwrap_err());
            assert_eq!(error, expected);
        }
        let compared = [Compared { layer: "met1", net: "net", model: &reference, reference: &missing }];
        assert_eq!(format!("{:#}", classes(&compared, &layers, bound()).unwrap_err()), "net: the reference gives no far_slew_fall");
        let compared = [Compared { layer: "met5", net: "net", model: &reference, reference: &reference }];
        assert_eq!(format!("{:#}", classes(&compared, &layers, bound()).unwrap_err()), "net: layer met5 has no histogram");
    }
}
