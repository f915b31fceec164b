use crate::cells;
use crate::layout::{Cell, CellClass, Direction, Pin, Rect, Shape, Use};
use crate::tech::*;
use crate::template::Template;

/// Blocks that `keslice cells` draws beside the row cells.
pub const NAMES: &[&str] = &["ke12_slice_up", "ke12_slice_dn"];

// PLACEMENT
// Fixed here until the placement model supplies it. The tap sits between the stage and the
// sampler, so that every diffusion of the slice is within the latch-up distance of it.

/// (instance, cell, first site)
pub const PLACEMENT: &[(&str, &str, u32)] = &[
    ("stage", "ke12_dlytrim_1", 0),
    ("tap", "ke12_tap_1", 15),
    ("sampler", "ke12_dff_1", 16),
    ("detector", "ke12_nor2b_1", 35),
];

pub const SITES: u32 = 40;

// PORTS
// (port, direction, site of its met3 stripe)
pub const STRIPES: &[(&str, Direction, u32)] = &[
    ("T0", Direction::Input, 1),
    ("T1", Direction::Input, 5),
    ("A", Direction::Input, 9),
    ("STOP", Direction::Input, 15),
    ("TAP", Direction::Output, 19),
    ("Q", Direction::Output, 31),
    ("QN", Direction::Output, 33),
    ("DA", Direction::Input, 35),
    ("HOT", Direction::Output, 37),
    ("DBN", Direction::Input, 39),
];

// CONNECTIONS
// (net, instance, pin). The detector takes T[i] from this slice's sampler on B_N and T[i+1]
// inverted from the next slice's on A, with Q or Q_N chosen by the slice's parity, so both
// outputs and both detector inputs are ports and the datapath joins them.
pub const CONNECTIONS: &[(&str, &str, &str)] = &[
    ("T0", "stage", "T0"),
    ("T1", "stage", "T1"),
    ("A", "stage", "A"),
    ("TAP", "stage", "Y"),
    ("STOP", "sampler", "CLK"),
    ("TAP", "sampler", "D"),
    ("Q", "sampler", "Q"),
    ("QN", "sampler", "Q_N"),
    ("DA", "detector", "A"),
    ("DBN", "detector", "B_N"),
    ("HOT", "detector", "Y"),
];

/// Width of a met3 stripe, set by the via2 and its m3.4 enclosure.
const STRIPE_WIDTH: i32 = VIA2 + 2 * MET3_OVER_VIA2;

/// Half height of a met2 run, set by the via2 and its via2.4 enclosure.
const RUN_HALF: i32 = VIA2 / 2 + MET2_OVER_VIA2;

/// How far an access search moves the via1 from its mcon.
const SEARCH: i32 = 400;

pub fn build(name: &str, template: &Template) -> Result<Cell, String> {
    match name {
        "ke12_slice_up" => upright(template),
        "ke12_slice_dn" => Ok(flipped(&upright(template)?, name)),
        _ => Err(format!("unknown block '{}' (blocks: {})", name, NAMES.join(", "))),
    }
}

fn translated(rect: &Rect, dx: i32) -> Rect {
    Rect::new(rect.x0 + dx, rect.y0, rect.x1 + dx, rect.y1)
}

fn spaced(a: &Rect, b: &Rect, space: i32) -> bool {
    let gap_x = (b.x0 - a.x1).max(a.x0 - b.x1);
    let gap_y = (b.y0 - a.y1).max(a.y0 - b.y1);
    gap_x >= space || gap_y >= space
}

fn union(a: &Rect, b: &Rect) -> Rect {
    Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1))
}

struct Placed {
    name: &'static str,
    offset: i32,
    cell: Cell,
}

/// Where a route meets an li1 pin: the mcon, the via1 above it and the met1 between them.
struct Access {
    mcon: Rect,
    via: Rect,
    landing: Rect,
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

/// Finds the access to a pin. The mcon goes on the pin square with the via1 as near above it
/// as the cell's met1 allows, staying on the pin's track where it can. A pin whose square
/// leaves no room falls back to the nearest point of its own li1 with the via1 stacked.
fn access(placed: &Placed, pin: &str) -> Result<Access, String> {
    let cell = &placed.cell;
    let square = cell
        .pin(pin)
        .ok_or_else(|| format!("{} has no pin {}", cell.name, pin))?
        .rect;
    let square = translated(&square, placed.offset);
    let met1: Vec<Rect> = cell.on(Layer::Met1).map(|shape| translated(&shape.rect, placed.offset)).collect();
    let mcons: Vec<Rect> = cell.on(Layer::Mcon).map(|shape| translated(&shape.rect, placed.offset)).collect();
    let clear_of_mcons = |mcon: &Rect| mcons.iter().all(|other| spaced(other, mcon, MCON_SPACE));

    // ON THE PIN SQUARE
    let (x, y) = ((square.x0 + square.x1) / 2, (square.y0 + square.y1) / 2);
    let mcon = Rect::centred(x, y, MCON, MCON);
    if clear_of_mcons(&mcon) {
        let mut offsets: Vec<(i32, i32)> = Vec::new();
        for dx in (-SEARCH..=SEARCH).step_by(GRID as usize) {
            for dy in (-SEARCH..=SEARCH).step_by(GRID as usize) {
                offsets.push((dx, dy));
            }
        }
        offsets.sort_by_key(|(dx, dy)| (dy.abs(), dx.abs(), *dx, *dy));
        for (dx, dy) in offsets {
            if let Some((via, landing)) = landing(&mcon, x + dx, y + dy, &met1) {
                return Ok(Access { mcon, via, landing });
            }
        }
    }

    // ELSEWHERE ON ITS LI1
    let mut points: Vec<(i64, i32, i32)> = Vec::new();
    for shape in cell.on(Layer::Li1).filter(|shape| shape.net.as_deref() == Some(pin)) {
        let rect = translated(&shape.rect, placed.offset);
        let mut px = rect.x0 + MCON / 2;
        while px + MCON / 2 <= rect.x1 {
            let mut py = rect.y0 + MCON / 2;
            while py + MCON / 2 <= rect.y1 {
                let distance = ((px - x) as i64).pow(2) + ((py - y) as i64).pow(2);
                points.push((distance, px, py));
                py += GRID;
            }
            px += GRID;
        }
    }
    points.sort();
    for (_, px, py) in points {
        let mcon = Rect::centred(px, py, MCON, MCON);
        if !clear_of_mcons(&mcon) {
            continue;
        }
        if let Some((via, landing)) = landing(&mcon, px, py, &met1) {
            return Ok(Access { mcon, via, landing });
        }
    }
    Err(format!("{} pin {}: no met1 landing keeps m1.2 from the cell's met1", cell.name, pin))
}

fn upright(template: &Template) -> Result<Cell, String> {
    let width = SITES as i32 * template.site_width;
    let height = template.height;
    let mut block = Cell {
        name: "ke12_slice_up".to_string(),
        width,
        height,
        class: CellClass::Block,
        shapes: Vec::new(),
        pins: Vec::new(),
    };

    // ROW CELLS
    // Each cell is drawn flat without its pins and markers. The rails are drawn once across
    // the block below, so the cells' own met1 rails are left out of the copy.
    let mut placed = Vec::new();
    let mut next_site = 0;
    for &(name, cell_name, site) in PLACEMENT {
        if site != next_site {
            return Err(format!("{} starts at site {} but the cell before it ends at site {}", name, site, next_site));
        }
        let cell = cells::build(cell_name, template)?;
        let offset = site as i32 * template.site_width;
        for shape in &cell.shapes {
            let rail = shape.layer == Layer::Met1 && shape.rect.width() == cell.width && (shape.rect.y0 < 0 || shape.rect.y1 > cell.height);
            if rail || matches!(shape.layer, Layer::AreaidSc | Layer::PrBoundary) {
                continue;
            }
            block.shapes.push(Shape {
                layer: shape.layer,
                rect: translated(&shape.rect, offset),
                net: shape.net.as_ref().map(|net| format!("{}/{}", name, net)),
            });
        }
        next_site = site + (cell.width / template.site_width) as u32;
        placed.push(Placed { name, offset, cell });
    }
    if next_site != SITES {
        return Err(format!("the placement fills {} sites of {}", next_site, SITES));
    }

    // RAILS
    let half = template.rail_width / 2;
    for (net, y, use_) in [("VGND", 0, Use::Ground), ("VPWR", height, Use::Power)] {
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

    // STRIPES
    // The stripes stop half of m3.2 short of the row edges, so that blocks stacked in
    // alternate rows keep their ports apart.
    for &(port, direction, site) in STRIPES {
        let x = template.site_x(site);
        let stripe = Rect::new(x - STRIPE_WIDTH / 2, MET3_SPACE / 2, x + STRIPE_WIDTH / 2, height - MET3_SPACE / 2);
        block.shapes.push(Shape { layer: Layer::Met3, rect: stripe, net: Some(port.to_string()) });
        block.pins.push(Pin { name: port.to_string(), direction, use_: Use::Signal, layer: Layer::Met3, rect: stripe });
    }

    // PIN ACCESS
    let mut reached: Vec<(&str, Access)> = Vec::new();
    for &(net, instance, pin) in CONNECTIONS {
        let placed = placed
            .iter()
            .find(|placed| placed.name == instance)
            .ok_or_else(|| format!("connection {} names no placed instance {}", net, instance))?;
        let point = access(placed, pin)?;
        for (layer, rect) in [(Layer::Mcon, point.mcon), (Layer::Met1, point.landing), (Layer::Via, point.via)] {
            block.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
        }
        reached.push((net, point));
    }

    // MET2
    // Every net runs from each via1 along its own track to a via2 on its stripe.
    for (net, point) in &reached {
        let (x, y) = ((point.via.x0 + point.via.x1) / 2, (point.via.y0 + point.via.y1) / 2);
        let stripe = STRIPES.iter().find(|(port, _, _)| port == net);
        let run = match stripe {
            Some(&(_, _, site)) => {
                let stripe_x = template.site_x(site);
                let via2 = Rect::centred(stripe_x, y, VIA2, VIA2);
                block.shapes.push(Shape { layer: Layer::Via2, rect: via2, net: Some(net.to_string()) });
                let via_end = VIA / 2 + MET2_OVER_VIA_END;
                let via2_end = VIA2 / 2 + MET2_OVER_VIA2_END;
                let (x0, x1) = if stripe_x < x {
                    (stripe_x - via2_end, x + via_end)
                } else if stripe_x > x {
                    (x - via_end, stripe_x + via2_end)
                } else {
                    (x - via_end.max(via2_end), x + via_end.max(via2_end))
                };
                Rect::new(x0, y - RUN_HALF, x1, y + RUN_HALF)
            }
            None => return Err(format!("net {} has no stripe", net)),
        };
        block.shapes.push(Shape { layer: Layer::Met2, rect: run, net: Some(net.to_string()) });
    }

    Ok(block)
}

/// The block mirrored about its horizontal centre line, so that VPWR lies along the lower edge.
pub fn flipped(upright: &Cell, name: &str) -> Cell {
    let height = upright.height;
    let mirror = |rect: &Rect| Rect::new(rect.x0, height - rect.y0, rect.x1, height - rect.y1);
    let mut cell = upright.clone();
    cell.name = name.to_string();
    for shape in &mut cell.shapes {
        shape.rect = mirror(&shape.rect);
    }
    for pin in &mut cell.pins {
        pin.rect = mirror(&pin.rect);
    }
    cell
}
