use crate::kit::lef::{CellLayout, Rect};
use anyhow::{bail, Result};

// Magic's internal grid under the kit's magicrc (scalegrid 1 2)
pub const GRID_UM: f64 = 0.005;

// Magic 8.3.629 prints "At minimum scale!" on stderr when it loads the flattened layout and the layout
// no longer fits its null display. That began past a 135704.215 um straight wire and a 128061.58 um
// second leg of an L (clkbuf_8 X into clkbuf_8), so every leg is held well below both.
pub const MAX_LEG_UM: f64 = 100_000.0;

pub const NET_LABEL: &str = "wire";
pub const PIN_NEAR: &str = "pin_near";
pub const WIRE_NEAR: &str = "wire_near";
pub const WIRE_CORNER: &str = "wire_corner";
pub const WIRE_FAR: &str = "wire_far";
pub const PIN_FAR: &str = "pin_far";

// sky130 rules in grid units: metal width, the contact under the metal, the metal's enclosure of
// that contact and of the one above it, and the side of a square pad of the least metal area
struct Metal {
    name: &'static str,
    paint: &'static str,
    width: i64,
    contact: &'static str,
    contact_side: i64,
    enclose_below: i64,
    enclose_above: i64,
    least_side: i64,
}

const METALS: [Metal; 4] = [
    Metal { name: "met1", paint: "metal1", width: 28, contact: "mcon", contact_side: 34, enclose_below: 12, enclose_above: 6, least_side: 58 },
    Metal { name: "met2", paint: "metal2", width: 28, contact: "via1", contact_side: 52, enclose_below: 6, enclose_above: 9, least_side: 52 },
    Metal { name: "met3", paint: "metal3", width: 60, contact: "via2", contact_side: 56, enclose_below: 5, enclose_above: 6, least_side: 98 },
    Metal { name: "met4", paint: "metal4", width: 60, contact: "via3", contact_side: 64, enclose_below: 1, enclose_above: 0, least_side: 98 },
];

const MET1_SPACING: i64 = 28;
const CELL_GAP: i64 = 200;

// the largest met1 pad of any stack, so that one pad place serves every layer
const MET1_PAD_MOST: i64 = 64;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Area {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Area {
    fn square(center: (i64, i64), side: i64) -> Area {
        let half = side / 2;
        Area { x0: center.0 - half, y0: center.1 - half, x1: center.0 + half, y1: center.1 + half }
    }

    fn inside(&self, other: &Area) -> bool {
        self.x0 >= other.x0 && self.y0 >= other.y0 && self.x1 <= other.x1 && self.y1 <= other.y1
    }

    // a corner counts as apart only when one axis alone keeps the spacing
    fn apart(&self, other: &Area, spacing: i64) -> bool {
        let gap_x = (other.x0 - self.x1).max(self.x0 - other.x1);
        let gap_y = (other.y0 - self.y1).max(self.y0 - other.y1);
        gap_x >= spacing || gap_y >= spacing
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Approach {
    // the wire leaves the pin toward +x, past the cell's right edge
    Right,
    // the wire reaches the pin from -x, across the cell's left edge
    Left,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Paint {
    pub layer: &'static str,
    pub area: Area,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub name: &'static str,
    pub layer: &'static str,
    pub at: (i64, i64),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Layout {
    pub name: String,
    pub driver: String,
    pub pin: String,
    pub receiver: String,
    pub layer: String,
    pub legs_um: Vec<f64>,
    pub width_um: f64,
    pub pads_um: Vec<(String, f64)>,
    pub driver_at: (i64, i64),
    pub receiver_at: (i64, i64),
    pub receiver_turned: bool,
    pub paint: Vec<Paint>,
    pub net_label: Label,
    pub node_labels: Vec<Label>,
}

pub fn short_name(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

// dfrtp_4_Q_met2_L600_200 or clkbuf_8_X_met1_s300
pub fn layout_name(driver: &str, pin: &str, layer: &str, legs_um: &[f64]) -> String {
    let lengths: Vec<String> = legs_um.iter().map(|length| format!("{length}")).collect();
    let shape = if legs_um.len() == 1 { "s" } else { "L" };
    format!("{}_{pin}_{layer}_{shape}{}", short_name(driver), lengths.join("_"))
}

pub fn to_grid(value_um: f64, what: &str) -> Result<i64> {
    let steps = value_um / GRID_UM;
    if !steps.is_finite() || (steps - steps.round()).abs() > 1e-6 {
        bail!("{what} = {value_um} um is not on Magic's {GRID_UM} um grid");
    }
    Ok(steps.round() as i64)
}

// A leg is on the grid only when its decimal value is a whole number of steps, so that the layout
// name, which prints the length, and the drawn wire agree.
pub fn leg_steps(length_um: f64) -> Option<i64> {
    let per_um = (1.0 / GRID_UM).round();
    let steps = (length_um * per_um).round();
    (length_um.is_finite() && steps / per_um == length_um).then_some(steps as i64)
}

pub fn um(value: i64) -> f64 {
    value as f64 * GRID_UM
}

fn grid_rect(rect: &Rect, what: &str) -> Result<Area> {
    Ok(Area { x0: to_grid(rect.x0, what)?, y0: to_grid(rect.y0, what)?, x1: to_grid(rect.x1, what)?, y1: to_grid(rect.y1, what)? })
}

fn metal(layer: &str) -> Result<usize> {
    match METALS.iter().position(|metal| metal.name == layer) {
        Some(index) => Ok(index),
        None => bail!("{layer} is not a wire layer ({})", METALS.iter().map(|metal| metal.name).collect::<Vec<_>>().join(", ")),
    }
}

fn pad_sides(top: usize) -> Vec<i64> {
    (0..=top)
        .map(|index| {
            let metal = &METALS[index];
            let mut side = metal.contact_side + 2 * metal.enclose_below;
            if index < top {
                let above = &METALS[index + 1];
                side = side.max(above.contact_side + 2 * metal.enclose_above).max(metal.least_side);
            }
            side.max(metal.width)
        })
        .collect()
}

// Of the places where the mcon lies on the pin's li1 and the largest met1 pad and a met1 wire to the
// cell edge keep clear of the cell's met1, the one nearest the edge wins, then the one nearest mid-row.
pub fn pad_center(cell: &CellLayout, pin: &str, approach: Approach) -> Result<(i64, i64)> {
    let what = |item: &str| format!("{} {item}", cell.name);
    let Some(rects) = cell.pins.get(pin) else { bail!("{} has no pin {pin}", cell.name) };
    let width = to_grid(cell.width, &what("width"))?;
    let middle = to_grid(cell.height, &what("height"))? / 2;
    let metal: Vec<Area> = cell.met1.iter().map(|rect| grid_rect(rect, &what("met1"))).collect::<Result<_>>()?;
    let half_wire = METALS[0].width / 2;
    let contact_half = METALS[0].contact_side / 2;

    let mut best: Option<((i64, i64, i64), (i64, i64))> = None;
    for rect in rects {
        let li = grid_rect(rect, &what(pin))?;
        for x in (li.x0 + contact_half)..=(li.x1 - contact_half) {
            for y in (li.y0 + contact_half)..=(li.y1 - contact_half) {
                let center = (x, y);
                if !Area::square(center, METALS[0].contact_side).inside(&li) {
                    continue;
                }
                let strip = match approach {
                    Approach::Right => Area { x0: x, y0: y - half_wire, x1: width, y1: y + half_wire },
                    Approach::Left => Area { x0: 0, y0: y - half_wire, x1: x, y1: y + half_wire },
                };
                let pad = Area::square(center, MET1_PAD_MOST);
                if !metal.iter().all(|other| pad.apart(other, MET1_SPACING) && strip.apart(other, MET1_SPACING)) {
                    continue;
                }
                let edge = match approach {
                    Approach::Right => width - x,
                    Approach::Left => x,
                };
                let score = (edge, (y - middle).abs(), y);
                if best.is_none_or(|(kept, _)| score < kept) {
                    best = Some((score, center));
                }
            }
        }
    }
    match best {
        Some((_, center)) => Ok(center),
        None => bail!("{} {pin}: no place on the pin's li1 for a pad and a met1 wire clear of the cell's own met1", cell.name),
    }
}

fn cell_box(at: (i64, i64), width: i64, height: i64) -> Area {
    Area { x0: at.0, y0: at.1, x1: at.0 + width, y1: at.1 + height }
}

pub fn plan(driver: &CellLayout, pin: &str, receiver: &CellLayout, receiver_pin: &str, layer: &str, legs_um: &[f64]) -> Result<Layout> {
    let name = layout_name(&driver.name, pin, layer, legs_um);
    plan_named(&name, driver, pin, receiver, receiver_pin, layer, legs_um).map_err(|error| error.context(name))
}

fn plan_named(name: &str, driver: &CellLayout, pin: &str, receiver: &CellLayout, receiver_pin: &str, layer: &str, legs_um: &[f64]) -> Result<Layout> {
    let top = metal(layer)?;
    let mut legs = Vec::new();
    for length in legs_um {
        let Some(steps) = leg_steps(*length) else { bail!("leg = {length} um is not on Magic's {GRID_UM} um grid") };
        legs.push(steps);
    }
    if legs.is_empty() || legs.len() > 2 || legs.iter().any(|length| *length <= 0) {
        bail!("a wire has one or two legs of positive length, not {legs_um:?} um");
    }
    let near = pad_center(driver, pin, Approach::Right)?;
    let pad = pad_center(receiver, receiver_pin, Approach::Left)?;
    let receiver_width = to_grid(receiver.width, "receiver width")?;
    let receiver_height = to_grid(receiver.height, "receiver height")?;

    // Magic's getcell with 270 turns the cell counterclockwise and sets the turned cell's lower left
    // corner on the box, so x = bx + height - y and y = by + x.
    let corner = (near.0 + legs[0], near.1);
    let (far, receiver_at, receiver_box) = if legs.len() == 1 {
        let far = corner;
        let at = (far.0 - pad.0, far.1 - pad.1);
        (far, at, cell_box(at, receiver_width, receiver_height))
    } else {
        let far = (corner.0, corner.1 + legs[1]);
        let at = (far.0 + pad.1 - receiver_height, far.1 - pad.0);
        (far, at, cell_box(at, receiver_height, receiver_width))
    };
    let driver_box = cell_box((0, 0), to_grid(driver.width, "driver width")?, to_grid(driver.height, "driver height")?);
    if !driver_box.apart(&receiver_box, CELL_GAP) {
        bail!("the receiver comes within {} um of the driver", um(CELL_GAP));
    }

    let wire = &METALS[top];
    let half = wire.width / 2;
    let sides = pad_sides(top);
    let mut paint = Vec::new();
    for end in [near, far] {
        for (index, side) in sides.iter().enumerate() {
            paint.push(Paint { layer: METALS[index].paint, area: Area::square(end, *side) });
        }
    }
    if legs.len() == 1 {
        paint.push(Paint { layer: wire.paint, area: Area { x0: near.0, y0: near.1 - half, x1: far.0, y1: near.1 + half } });
    } else {
        paint.push(Paint { layer: wire.paint, area: Area { x0: near.0, y0: near.1 - half, x1: corner.0 + half, y1: near.1 + half } });
        paint.push(Paint { layer: wire.paint, area: Area { x0: corner.0 - half, y0: corner.1 - half, x1: corner.0 + half, y1: far.1 } });
    }

    // contacts go last, as metal painted over a contact replaces it
    for end in [near, far] {
        for metal in &METALS[..=top] {
            paint.push(Paint { layer: metal.contact, area: Area::square(end, metal.contact_side) });
        }
    }

    let net_label = Label { name: NET_LABEL, layer: wire.paint, at: ((near.0 + corner.0) / 2, near.1) };
    let mut node_labels = vec![Label { name: PIN_NEAR, layer: "li1", at: near }, Label { name: WIRE_NEAR, layer: wire.paint, at: near }];
    if legs.len() == 2 {
        node_labels.push(Label { name: WIRE_CORNER, layer: wire.paint, at: corner });
    }
    node_labels.push(Label { name: WIRE_FAR, layer: wire.paint, at: far });
    node_labels.push(Label { name: PIN_FAR, layer: "li1", at: far });

    Ok(Layout {
        name: name.to_string(),
        driver: driver.name.clone(),
        pin: pin.to_string(),
        receiver: receiver.name.clone(),
        layer: layer.to_string(),
        legs_um: legs_um.to_vec(),
        width_um: um(wire.width),
        pads_um: sides.iter().enumerate().map(|(index, side)| (METALS[index].name.to_string(), um(*side))).collect(),
        driver_at: (0, 0),
        receiver_at,
        receiver_turned: legs.len() == 2,
        paint,
        net_label,
        node_labels,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    fn kit_layout(cell: &str) -> CellLayout {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install");
        let path = std::path::Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        let text = std::fs::read_to_string(&path).unwrap();
        crate::kit::lef::cell_layout(&text, cell, "sky130_fd_sc_hd.lef").unwrap()
    }

    fn flop() -> CellLayout {
        kit_layout("sky130_fd_sc_hd__dfrtp_4")
    }

    fn buffer() -> CellLayout {
        kit_layout("sky130_fd_sc_hd__clkbuf_8")
    }

    fn rect(x0: f64, y0: f64, x1: f64, y1: f64) -> Rect {
        Rect { x0, y0, x1, y1 }
    }

    fn toy(pin: Vec<Rect>, met1: Vec<Rect>) -> CellLayout {
        CellLayout { name: "toy".into(), width: 2.0, height: 2.72, pins: BTreeMap::from([("Y".to_string(), pin)]), met1 }
    }

    #[test]
    fn names_follow_the_wire_set() {
        assert_eq!(layout_name("sky130_fd_sc_hd__dfrtp_4", "Q", "met2", &[600.0, 200.0]), "dfrtp_4_Q_met2_L600_200");
        assert_eq!(layout_name("sky130_fd_sc_hd__clkbuf_8", "X", "met1", &[300.0]), "clkbuf_8_X_met1_s300");
        assert_eq!(layout_name("sky130_fd_sc_hd__dlxtp_1", "Q", "met4", &[12.5]), "dlxtp_1_Q_met4_s12.5");
    }

    #[test]
    fn grid_values() {
        assert_eq!(to_grid(10.235, "x").unwrap(), 2047);
        assert_eq!(to_grid(-0.24, "x").unwrap(), -48);
        assert!(to_grid(10.2375, "x").unwrap_err().to_string().contains("not on Magic's 0.005 um grid"));
        assert!(to_grid(f64::NAN, "x").is_err());
    }

    #[test]
    fn legs_on_the_grid_as_written() {
        assert_eq!(leg_steps(70.0), Some(14000));
        assert_eq!(leg_steps(10.235), Some(2047));
        assert_eq!(leg_steps(99999.995), Some(19999999));
        assert_eq!(leg_steps(MAX_LEG_UM), Some(20000000));
        for off in [70.0000000001, 69.9999999999, 70.0025, 10.2375, f64::NAN, f64::INFINITY] {
            assert_eq!(leg_steps(off), None, "{off}");
        }

        // the layout grid takes a near miss that the leg rule refuses
        assert_eq!(to_grid(70.0000000001, "x").unwrap(), 14000);
    }

    #[test]
    fn stack_pads_enclose_their_contacts() {
        assert_eq!(pad_sides(0), [58]);
        assert_eq!(pad_sides(1), [64, 64]);
        assert_eq!(pad_sides(2), [64, 74, 66]);
        assert_eq!(pad_sides(3), [64, 74, 98, 66]);
    }

    #[test]
    fn pads_on_the_kit_pins() {
        // dfrtp_4 Q reaches the right edge on 10.030..10.440 x 0.905..1.455
        assert_eq!(pad_center(&flop(), "Q", Approach::Right).unwrap(), (2071, 272));
        // clkbuf_8 A is 0.085..0.400 x 0.715..1.325, with only the rails on met1
        assert_eq!(pad_center(&buffer(), "A", Approach::Left).unwrap(), (34, 248));
    }

    #[test]
    fn every_default_driver_has_a_pad() {
        for driver in crate::config::Wires::default().drivers {
            let cell = kit_layout(&driver.cell);
            let (x, y) = pad_center(&cell, &driver.pin, Approach::Right).unwrap();
            assert!(um(x) > cell.width / 2.0 && um(y) > 0.48 && um(y) < 2.24, "{} {}: {x} {y}", driver.cell, driver.pin);
        }
    }

    #[test]
    fn pad_keeps_the_met1_spacing() {
        let pin = vec![rect(1.0, 0.5, 1.5, 2.0)];
        assert_eq!(pad_center(&toy(pin.clone(), vec![]), "Y", Approach::Right).unwrap(), (283, 272));

        // a met1 bar over the middle of the pin moves the pad above it, to exactly the spacing
        let bar = rect(0.0, 1.2, 2.0, 1.4);
        let (x, y) = pad_center(&toy(pin.clone(), vec![bar]), "Y", Approach::Right).unwrap();
        assert_eq!((x, y), (283, 280 + MET1_SPACING + MET1_PAD_MOST / 2));

        // a bar between the pin and the edge blocks a met1 wire, but only on its own side
        let wall = rect(1.7, 0.0, 1.8, 2.72);
        let error = pad_center(&toy(pin.clone(), vec![wall]), "Y", Approach::Right).unwrap_err().to_string();
        assert!(error.contains("toy Y: no place on the pin's li1"), "{error}");
        assert_eq!(pad_center(&toy(pin.clone(), vec![wall]), "Y", Approach::Left).unwrap(), (217, 272));

        // one pad place only, 32 steps above y = 85, so met1 up to y = 57 keeps the spacing and y = 58 does not
        let low = vec![rect(1.0, 0.5, 1.5, 0.67)];
        assert_eq!(pad_center(&toy(low.clone(), vec![rect(0.0, 0.0, 2.0, 0.285)]), "Y", Approach::Right).unwrap(), (283, 117));
        assert!(pad_center(&toy(low, vec![rect(0.0, 0.0, 2.0, 0.29)]), "Y", Approach::Right).is_err());

        let error = pad_center(&toy(pin, vec![]), "Z", Approach::Right).unwrap_err().to_string();
        assert_eq!(error, "toy has no pin Z");
    }

    #[test]
    fn a_straight_wire_runs_between_the_two_pads() {
        let layout = plan(&flop(), "Q", &buffer(), "A", "met1", &[300.0]).unwrap();
        assert_eq!(layout.name, "dfrtp_4_Q_met1_s300");
        assert!(!layout.receiver_turned);
        assert_eq!(layout.receiver_at, (2071 + 60000 - 34, 272 - 248));
        let wires: Vec<&Paint> = layout.paint.iter().filter(|paint| paint.layer == "metal1" && paint.area.y1 - paint.area.y0 == 28).collect();
        assert_eq!(wires.len(), 1);
        assert_eq!(wires[0].area, Area { x0: 2071, y0: 258, x1: 62071, y1: 286 });
        let names: Vec<&str> = layout.node_labels.iter().map(|label| label.name).collect();
        assert_eq!(names, [PIN_NEAR, WIRE_NEAR, WIRE_FAR, PIN_FAR]);
        assert_eq!(layout.node_labels[3].at, (62071, 272));
        assert_eq!(layout.paint.iter().filter(|paint| paint.layer == "mcon").count(), 2);
        assert_eq!(layout.width_um, 0.14);
    }

    #[test]
    fn an_l_turns_the_receiver_so_that_the_second_leg_reaches_its_pin() {
        let layout = plan(&flop(), "Q", &buffer(), "A", "met3", &[150.0, 450.0]).unwrap();
        assert!(layout.receiver_turned);
        let corner = (2071 + 30000, 272);
        let far = (corner.0, corner.1 + 90000);
        let labels: Vec<(&str, (i64, i64))> = layout.node_labels.iter().map(|label| (label.name, label.at)).collect();
        assert_eq!(labels, [(PIN_NEAR, (2071, 272)), (WIRE_NEAR, (2071, 272)), (WIRE_CORNER, corner), (WIRE_FAR, far), (PIN_FAR, far)]);

        // the pad (34, 248) of the unturned buffer lands on the far end
        let (bx, by) = layout.receiver_at;
        assert_eq!((bx + 544 - 248, by + 34), far);
        let legs: Vec<&Area> = layout
            .paint
            .iter()
            .filter(|paint| paint.layer == "metal3" && paint.area.x1 - paint.area.x0 != 98 && paint.area.x1 - paint.area.x0 != 66)
            .map(|paint| &paint.area)
            .collect();
        assert_eq!(
            legs,
            [&Area { x0: 2071, y0: 242, x1: corner.0 + 30, y1: 302 }, &Area { x0: corner.0 - 30, y0: 242, x1: corner.0 + 30, y1: far.1 }]
        );
        let contacts: Vec<&str> = layout.paint.iter().rev().take(3).map(|paint| paint.layer).collect();
        assert_eq!(contacts, ["via2", "via1", "mcon"]);
        assert_eq!(layout.pads_um, [("met1".to_string(), 0.32), ("met2".to_string(), 0.37), ("met3".to_string(), 0.33)]);
    }

    #[test]
    fn bad_wires_fail_with_the_layout_name() {
        let error = format!("{:#}", plan(&flop(), "Q", &buffer(), "A", "met5", &[300.0]).unwrap_err());
        assert!(error.starts_with("dfrtp_4_Q_met5_s300: met5 is not a wire layer"), "{error}");
        let error = format!("{:#}", plan(&flop(), "Q", &buffer(), "A", "met1", &[0.5]).unwrap_err());
        assert!(error.starts_with("dfrtp_4_Q_met1_s0.5: the receiver comes within 1 um of the driver"), "{error}");
        let error = format!("{:#}", plan(&flop(), "Q", &buffer(), "A", "met1", &[100.0, 100.0, 100.0]).unwrap_err());
        assert!(error.contains("one or two legs"), "{error}");
        for off in [100.0021, 100.0000000001] {
            let error = format!("{:#}", plan(&flop(), "Q", &buffer(), "A", "met1", &[off]).unwrap_err());
            assert!(error.contains(&format!("leg = {off} um is not on Magic's 0.005 um grid")), "{error}");
        }
    }
}
