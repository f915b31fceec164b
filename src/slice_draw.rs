use std::path::PathBuf;

use crate::layout::{Cell, CellClass, Direction, Pin, Rect, Shape, Use};
use crate::slice::{self, Answer, RowRoute, Slice};
use crate::tech::*;
use crate::template::Template;

/// Blocks that `keslice cells` draws beside the row cells.
pub const NAMES: &[&str] = &["ke12_slice_up", "ke12_slice_dn"];

pub const PORTS: &[(&str, Direction)] = &[
    ("A", Direction::Input),
    ("TAP", Direction::Output),
    ("STOP", Direction::Input),
    ("T0", Direction::Input),
    ("T1", Direction::Input),
    ("BIT", Direction::Output),
    ("NEXT", Direction::Input),
    ("HOT", Direction::Output),
];

/// Half height of a met2 run. The whole run is as tall as the via2's enclosure, because a
/// thinner wire between the two via enclosures leaves notches under m2.2.
const RUN_HALF: i32 = VIA2 / 2 + MET2_OVER_VIA2;

/// Width of a met3 column, set by the via2 and its m3.4 enclosure.
pub const STRIPE_WIDTH: i32 = VIA2 + 2 * MET3_OVER_VIA2;

/// Where a route meets an li1 pin: the mcon on the pin's square, the via1 on a met1 track and
/// the met1 landing that joins them, in the cell's own coordinates.
#[derive(Clone, Debug, PartialEq)]
pub struct Access {
    pub track: i64,
    pub mcon: Rect,
    pub via: Rect,
    pub landing: Rect,
}

pub fn spaced(a: &Rect, b: &Rect, space: i32) -> bool {
    let gap_x = (b.x0 - a.x1).max(a.x0 - b.x1);
    let gap_y = (b.y0 - a.y1).max(a.y0 - b.y1);
    gap_x >= space || gap_y >= space
}

fn union(a: &Rect, b: &Rect) -> Rect {
    Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1))
}

/// Smallest met1 landing that holds an mcon at `mcon` and a via1 centred at (x, y), or None
/// when every such landing comes within m1.2 of a met1 shape of the cell.
fn landing(mcon: &Rect, x: i32, y: i32, met1: &[Rect]) -> Option<(Rect, Rect)> {
    let via = Rect::centred(x, y, VIA, VIA);
    let mut best: Option<Rect> = None;
    for mcon_pad in [mcon.grow(MET1_OVER_MCON_END, MET1_OVER_MCON), mcon.grow(MET1_OVER_MCON, MET1_OVER_MCON_END)] {
        for via_pad in [via.grow(MET1_OVER_VIA_END, MET1_OVER_VIA), via.grow(MET1_OVER_VIA, MET1_OVER_VIA_END)] {
            let pad = union(&mcon_pad, &via_pad);
            let area = pad.width() as i64 * pad.height() as i64;
            if area < MET1_AREA || !met1.iter().all(|shape| spaced(shape, &pad, MET1_SPACE)) {
                continue;
            }
            if best.map_or(true, |old| area < old.width() as i64 * old.height() as i64) {
                best = Some(pad);
            }
        }
    }
    best.map(|pad| (via, pad))
}

impl Access {
    /// Via1 centre in half sites from the cell's first site centre.
    pub fn half_site(&self, template: &Template) -> i64 {
        let x = (self.via.x0 + self.via.x1) / 2 - template.pin_x_offset;
        (x / (template.site_width / 2)) as i64
    }

    /// Met1 between the mcon and the via1, in nm.
    pub fn jog(&self) -> i64 {
        let mcon = ((self.mcon.x0 + self.mcon.x1) / 2, (self.mcon.y0 + self.mcon.y1) / 2);
        let via = ((self.via.x0 + self.via.x1) / 2, (self.via.y0 + self.via.y1) / 2);
        ((mcon.0 - via.0).abs() + (mcon.1 - via.1).abs()) as i64
    }
}

/// For each track from `first` to `last`, the via1 nearest the pin's square that sits on the
/// track at a half-site x above an mcon on the pin's li1, with a landing that keeps m1.2 from
/// the cell's met1 and rails and half of m1.2 from the cell's sides. A via1 off the pin's
/// square makes the landing a met1 jog.
pub fn access_options(cell: &Cell, pin: &str, template: &Template, first: i64, last: i64) -> Result<Vec<Access>, String> {
    let square = cell.pin(pin).ok_or_else(|| format!("{} has no pin {}", cell.name, pin))?.rect;
    let met1: Vec<Rect> = cell.on(Layer::Met1).map(|shape| shape.rect).collect();
    let li1: Vec<Rect> = cell.on(Layer::Li1).filter(|shape| shape.net.as_deref() == Some(pin)).map(|shape| shape.rect).chain([square]).collect();
    let clear_of_mcons = |mcon: &Rect| cell.on(Layer::Mcon).all(|other| spaced(&other.rect, mcon, MCON_SPACE));
    let (square_x, square_y) = ((square.x0 + square.x1) / 2, (square.y0 + square.y1) / 2);
    let step = template.site_width / 2;

    let mut columns: Vec<i32> = (0..)
        .map(|index| template.pin_x_offset + index * step)
        .take_while(|x| *x < cell.width)
        .collect();
    columns.sort_by_key(|x| ((x - square_x).abs(), *x));

    let mut mcons = vec![Rect::centred(square_x, square_y, MCON, MCON)];
    for rect in &li1 {
        for &x in &columns {
            if x - MCON / 2 >= rect.x0 && x + MCON / 2 <= rect.x1 && rect.height() >= MCON {
                mcons.push(Rect::centred(x, (rect.y0 + rect.y1) / 2, MCON, MCON));
            }
        }
    }
    mcons.retain(|mcon| clear_of_mcons(mcon));

    let mut found = Vec::new();
    for track in first..=last {
        if track < 0 || track >= template.tracks as i64 {
            return Err(format!("track {} is not one of the row's {} tracks", track, template.tracks));
        }
        let via_y = template.track_y(track as u32);
        let mut tries: Vec<(i32, i32, Rect)> = Vec::new();
        for &x in &columns {
            for mcon in &mcons {
                let jog = (x - (mcon.x0 + mcon.x1) / 2).abs() + (via_y - (mcon.y0 + mcon.y1) / 2).abs();
                tries.push(((x - square_x).abs() + jog, x, *mcon));
            }
        }
        tries.sort_by_key(|(cost, x, mcon)| (*cost, *x, mcon.x0, mcon.y0));
        for (_, x, mcon) in tries {
            let Some((via, pad)) = landing(&mcon, x, via_y, &met1) else {
                continue;
            };
            if pad.x0 >= MET1_SPACE / 2 && pad.x1 <= cell.width - MET1_SPACE / 2 {
                found.push(Access { track, mcon, via, landing: pad });
                break;
            }
        }
    }
    Ok(found)
}

pub fn build(name: &str, template: &Template) -> Result<Cell, String> {
    let row = match name {
        "ke12_slice_up" => 0,
        "ke12_slice_dn" => 1,
        _ => return Err(format!("unknown block '{}' (blocks: {})", name, NAMES.join(", "))),
    };
    let slice = Slice::new(template, 1)?;
    let path = std::env::var_os("KESLICE_SLICE_ANSWER").map(PathBuf::from).unwrap_or_else(|| PathBuf::from(slice::COMMITTED_ANSWER));
    let answer = Answer::read(&path)?;

    let model = slice::model_of(&slice, &answer)?;
    slice::check(&slice, &model, &answer).map_err(|error| format!("{}: {}", path.display(), error))?;
    draw(name, &slice, &slice::route(&slice, &answer, row)?)
}

/// The row as the answer routes it. A flipped row is drawn mirrored about its centre line, so
/// that VPWR lies along its lower edge.
pub fn draw(name: &str, slice: &Slice, route: &RowRoute) -> Result<Cell, String> {
    let template = &slice.template;
    let width = route.width as i32 * template.site_width;
    let height = template.height;
    let upright = Slice::upright(route.row);
    let place = |rect: &Rect, site: i64| {
        let dx = site as i32 * template.site_width;
        if upright {
            Rect::new(rect.x0 + dx, rect.y0, rect.x1 + dx, rect.y1)
        } else {
            Rect::new(rect.x0 + dx, height - rect.y1, rect.x1 + dx, height - rect.y0)
        }
    };
    let mut block = Cell {
        name: name.to_string(),
        width,
        height,
        class: CellClass::Block,
        shapes: Vec::new(),
        pins: Vec::new(),
    };

    // ROW CELLS
    // Each cell is drawn flat without its pins and markers. The rails are drawn once across
    // the block below, so the cells' own met1 rails are left out of the copy.
    for (key, site) in &route.cells {
        let part = slice.part(key).ok_or_else(|| format!("the slice has no part {}", key))?;
        let cell = &part.cell;
        for shape in &cell.shapes {
            let rail = shape.layer == Layer::Met1 && shape.rect.width() == cell.width && (shape.rect.y0 < 0 || shape.rect.y1 > cell.height);
            if rail || matches!(shape.layer, Layer::AreaidSc | Layer::PrBoundary) {
                continue;
            }
            block.shapes.push(Shape {
                layer: shape.layer,
                rect: place(&shape.rect, *site),
                net: shape.net.as_ref().map(|net| format!("{}/{}", key, net)),
            });
        }
    }

    // RAILS
    let half = template.rail_width / 2;
    let (lower, upper) = if upright { (("VGND", Use::Ground), ("VPWR", Use::Power)) } else { (("VPWR", Use::Power), ("VGND", Use::Ground)) };
    for ((net, use_), y) in [(lower, 0), (upper, height)] {
        let rail = Rect::new(0, y - half, width, y + half);
        block.shapes.push(Shape { layer: Layer::Met1, rect: rail, net: Some(net.to_string()) });
        block.pins.push(Pin { name: net.to_string(), direction: Direction::Inout, use_, layer: Layer::Met1, rect: rail });
    }
    if template.areaid_sc {
        block.shapes.push(Shape { layer: Layer::AreaidSc, rect: block.outline(), net: None });
    }
    if template.pr_boundary {
        block.shapes.push(Shape { layer: Layer::PrBoundary, rect: block.outline(), net: None });
    }

    // PIN ACCESS AND MET2 RUNS
    let nets = slice::nets(route.row);
    for run in &route.runs {
        let port = nets.iter().find(|net| net.name == run.net).map(|net| net.port).ok_or_else(|| format!("no net {}", run.net))?;
        let cell = route.cells.iter().find(|(key, _)| *key == run.key).map(|(_, site)| *site).ok_or_else(|| format!("no placed {}", run.key))?;
        let via = place(&run.access.via, cell);
        let y = (via.y0 + via.y1) / 2;
        if y as i64 != slice.track_y(run.track) {
            return Err(format!("{} {}: via1 at y {} is not on row track {}", run.key, run.pin, y, run.track));
        }
        let column_x = template.site_x(run.channel as u32);
        let via2 = Rect::centred(column_x, y, VIA2, VIA2);
        let shapes = [
            (Layer::Mcon, place(&run.access.mcon, cell)),
            (Layer::Met1, place(&run.access.landing, cell)),
            (Layer::Via, via),
            (Layer::Met2, union(&via.grow(MET2_OVER_VIA_END, RUN_HALF - VIA / 2), &via2.grow(MET2_OVER_VIA2_END, MET2_OVER_VIA2))),
            (Layer::Via2, via2),
        ];
        for (layer, rect) in shapes {
            block.shapes.push(Shape { layer, rect, net: Some(port.to_string()) });
        }
    }

    // MET3 COLUMNS
    for column in &route.columns {
        let direction = PORTS.iter().find(|(port, _)| *port == column.port).map(|(_, direction)| *direction).ok_or_else(|| format!("no port {}", column.port))?;
        let x = template.site_x(column.site as u32);
        let rect = Rect::new(x - STRIPE_WIDTH / 2, column.y0 as i32, x + STRIPE_WIDTH / 2, column.y1 as i32);
        block.shapes.push(Shape { layer: Layer::Met3, rect, net: Some(column.port.to_string()) });
        block.pins.push(Pin { name: column.port.to_string(), direction, use_: Use::Signal, layer: Layer::Met3, rect });
    }
    Ok(block)
}
