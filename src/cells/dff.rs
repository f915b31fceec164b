use super::{Builder, GATE_LENGTH};
use crate::layout::{Cell, CellClass, Direction, Rect};
use crate::tech::*;
use crate::template::Template;

pub const SITES: i32 = 27;

/// One diffusion group: its first column, strip widths, and the nets of its columns (n, p).
struct Group {
    first: i32,
    n_width: i32,
    p_width: i32,
    columns: &'static [(Option<&'static str>, Option<&'static str>)],
}

const NONE: (Option<&str>, Option<&str>) = (None, None);
const RAILS: (Option<&str>, Option<&str>) = (Some("VGND"), Some("VPWR"));

const fn both(net: &'static str) -> (Option<&'static str>, Option<&'static str>) {
    (Some(net), Some(net))
}

// Groups left to right: clock inverter and buffer, input inverter, master switch, both
// feedback inverters around one rail column, slave switch, latch inverters, output buffers.
const GROUPS: [Group; 7] = [
    Group { first: 0, n_width: 420, p_width: 640, columns: &[both("CKN"), RAILS, both("CKP")] },
    Group { first: 4, n_width: 420, p_width: 790, columns: &[RAILS, both("DN")] },
    Group { first: 7, n_width: 420, p_width: 420, columns: &[both("DN"), both("MA")] },
    Group { first: 10, n_width: 420, p_width: 420, columns: &[both("MA"), NONE, RAILS, NONE, both("SA")] },
    Group { first: 16, n_width: 420, p_width: 420, columns: &[both("SA"), both("MB")] },
    Group { first: 19, n_width: 420, p_width: 640, columns: &[both("MB"), RAILS, both("SB")] },
    Group { first: 23, n_width: 650, p_width: 1000, columns: &[both("Q_N"), RAILS, both("Q")] },
];

// Met1 lines across the middle of the cell (track numbers)
const CKN_LOW: u32 = 3;
const CKN_HIGH: u32 = 7;
const CKP_LINE: u32 = 5;
const MB_LINE: u32 = 4;
const SB_LINE: u32 = 6;
const SA_LINE: u32 = 3;
const MA_LINE: u32 = 8;

/// A poly contact: gate slot, contact centre (nm), net, and the met1 track it drops onto.
struct Contact {
    slot: i32,
    y: i32,
    net: &'static str,
    track: Option<u32>,
}

/// A gate: whole (one net over both strips) or split at a cut between its two contacts.
enum Gate {
    Whole(Contact),
    Split(Contact, Contact),
}

/// Risers joining the nfet and pfet drains of a net: x as a half-site index (2 per site),
/// the columns strapped to it, and the tracks where it meets met1.
struct Riser {
    half_site: i32,
    net: &'static str,
    columns: &'static [i32],
    tracks: &'static [u32],
}

const RISERS: [Riser; 9] = [
    Riser { half_site: 1, net: "CKN", columns: &[0], tracks: &[CKN_LOW, CKN_HIGH] },
    Riser { half_site: 8, net: "CKP", columns: &[2], tracks: &[CKP_LINE] },
    Riser { half_site: 14, net: "DN", columns: &[5, 7], tracks: &[] },
    Riser { half_site: 20, net: "MA", columns: &[8, 10], tracks: &[MA_LINE] },
    Riser { half_site: 32, net: "SA", columns: &[14, 16], tracks: &[SA_LINE] },
    Riser { half_site: 38, net: "MB", columns: &[17, 19], tracks: &[MB_LINE] },
    Riser { half_site: 45, net: "SB", columns: &[21], tracks: &[SB_LINE] },
    Riser { half_site: 47, net: "Q_N", columns: &[23], tracks: &[] },
    Riser { half_site: 53, net: "Q", columns: &[25], tracks: &[] },
];

pub fn build(template: &Template) -> Cell {
    let mut cell = Builder::new(template, "ke12_dff_1", SITES, CellClass::Core);
    cell.rails();
    cell.logic_wells();
    let track = |index: u32| template.track_y(index);

    let n0 = cell.ndiff_bottom();
    let p1 = cell.pdiff_top();

    // DIFFUSION
    let mut n_straps = std::collections::BTreeMap::new();
    let mut p_straps = std::collections::BTreeMap::new();
    for group in GROUPS.iter() {
        let last = group.first + group.columns.len() as i32 - 1;
        let n1 = n0 + group.n_width;
        let p0 = p1 - group.p_width;
        strip(&mut cell, group.first, last, n0, n1);
        strip(&mut cell, group.first, last, p0, p1);
        for (offset, (n_net, p_net)) in group.columns.iter().enumerate() {
            let column = group.first + offset as i32;
            if let Some(net) = n_net {
                n_straps.insert(column, contacts(&mut cell, column, n0, n1, net, false));
            }
            if let Some(net) = p_net {
                p_straps.insert(column, contacts(&mut cell, column, p0, p1, net, true));
            }
        }
    }

    // GATES
    let gates = [
        Gate::Whole(Contact { slot: 0, y: track(5), net: "CLK", track: None }),
        Gate::Whole(Contact { slot: 1, y: track(3), net: "CKN", track: Some(CKN_LOW) }),
        Gate::Whole(Contact { slot: 4, y: track(4), net: "D", track: None }),
        Gate::Split(
            Contact { slot: 7, y: track(3), net: "CKN", track: Some(CKN_LOW) },
            Contact { slot: 7, y: track(5), net: "CKP", track: Some(CKP_LINE) },
        ),
        Gate::Split(
            Contact { slot: 10, y: track(5), net: "CKP", track: Some(CKP_LINE) },
            Contact { slot: 10, y: track(7), net: "CKN", track: Some(CKN_HIGH) },
        ),
        // Pads of neighbouring gates stay 0.44 um apart vertically, so the MB pad sits
        // below its track and the slave CKP pad below its own.
        Gate::Whole(Contact { slot: 11, y: track(5) - 440, net: "MB", track: Some(MB_LINE) }),
        Gate::Whole(Contact { slot: 12, y: track(6), net: "SB", track: Some(SB_LINE) }),
        Gate::Split(
            Contact { slot: 13, y: track(3), net: "CKN", track: Some(CKN_LOW) },
            Contact { slot: 13, y: track(6) - 440, net: "CKP", track: Some(CKP_LINE) },
        ),
        Gate::Split(
            Contact { slot: 16, y: track(5), net: "CKP", track: Some(CKP_LINE) },
            Contact { slot: 16, y: track(7), net: "CKN", track: Some(CKN_HIGH) },
        ),
        Gate::Whole(Contact { slot: 19, y: track(7), net: "MA", track: Some(MA_LINE) }),
        Gate::Whole(Contact { slot: 20, y: track(3), net: "SA", track: Some(SA_LINE) }),
        // The output group's nfets are wider, so its lowest contact sits higher (licon.14).
        Gate::Whole(Contact { slot: 23, y: track(3) + 80, net: "SA", track: Some(SA_LINE) }),
        Gate::Whole(Contact { slot: 24, y: track(6), net: "SB", track: Some(SB_LINE) }),
    ];

    let mut lines: Vec<(u32, &'static str, i32)> = Vec::new();
    let half = GATE_LENGTH / 2;
    for gate in gates.iter() {
        match gate {
            Gate::Whole(contact) => {
                cell.gate(contact.slot, n0, p1);
                pad(&mut cell, contact, &mut lines);
            }
            Gate::Split(low, high) => {
                let x = cell.gate_x(low.slot);
                let pad_reach = LICON / 2 + POLY_OVER_LICON_END;
                cell.add(Layer::Poly, Rect::new(x - half, n0 - POLY_ENDCAP, x + half, low.y + pad_reach), None);
                cell.add(Layer::Poly, Rect::new(x - half, high.y - pad_reach, x + half, p1 + POLY_ENDCAP), None);
                pad(&mut cell, low, &mut lines);
                pad(&mut cell, high, &mut lines);
            }
        }
    }

    // RISERS
    // Every drain net climbs in a gap between groups (or past an end column), where no
    // poly pad sits beside it.
    for riser in RISERS.iter() {
        let x = riser.half_site * template.site_width / 2;
        let mut bottom = i32::MAX;
        let mut top = i32::MIN;
        for column in riser.columns {
            let n = n_straps[column];
            let p = p_straps[column];
            let column_x = (n.x0 + n.x1) / 2;
            let (left, right) = (column_x.min(x) - LI_WIDTH / 2, column_x.max(x) + LI_WIDTH / 2);
            cell.li(Rect::new(left, n.y0, right, n.y1), riser.net);
            cell.li(Rect::new(left, p.y0, right, p.y1), riser.net);
            bottom = bottom.min(n.y0);
            top = top.max(p.y1);
        }
        cell.li(Rect::new(x - LI_WIDTH / 2, bottom, x + LI_WIDTH / 2, top), riser.net);
        for index in riser.tracks {
            via(&mut cell, x, track(*index), riser.net);
            lines.push((*index, riser.net, x));
        }
    }

    // MET1 LINES
    // Each net's drops on one track are joined by a 0.14 um line.
    let mut keys: Vec<(u32, &'static str)> = lines.iter().map(|(index, net, _)| (*index, *net)).collect();
    keys.sort();
    keys.dedup();
    for (index, net) in keys {
        let xs: Vec<i32> = lines.iter().filter(|line| line.0 == index && line.1 == net).map(|line| line.2).collect();
        let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        if x1 > x0 {
            let y = track(index);
            cell.add(Layer::Met1, Rect::new(x0, y - MET1_WIDTH / 2, x1, y + MET1_WIDTH / 2), Some(net));
        }
    }

    cell.npc();
    cell.signal_pin("CLK", Direction::Input, 1, 5);
    cell.signal_pin("D", Direction::Input, 5, 4);
    cell.signal_pin("Q_N", Direction::Output, 23, 5);
    cell.signal_pin("Q", Direction::Output, 26, 5);
    cell.body_pins();
    cell.finish()
}

/// A poly contact with its li1 pad, stretched to an mcon on its met1 track when it has one.
fn pad(cell: &mut Builder, contact: &Contact, lines: &mut Vec<(u32, &'static str, i32)>) {
    let pad = cell.poly_contact(contact.slot, contact.y, contact.net);
    if let Some(index) = contact.track {
        let x = cell.gate_x(contact.slot);
        let y = cell.template.track_y(index);
        let reach = MCON / 2;
        cell.li(Rect::new(pad.x0, pad.y0.min(y - reach), pad.x1, pad.y1.max(y + reach)), contact.net);
        via(cell, x, y, contact.net);
        lines.push((index, contact.net, x));
    }
}

/// An mcon with a met1 landing 0.06 um past it along the line and 0.03 um across it.
fn via(cell: &mut Builder, x: i32, y: i32, net: &str) {
    cell.add(Layer::Mcon, Rect::centred(x, y, MCON, MCON), Some(net));
    cell.add(
        Layer::Met1,
        Rect::centred(x, y, MCON + 2 * MET1_OVER_MCON_END, MCON + 2 * MET1_OVER_MCON),
        Some(net),
    );
}

/// A diffusion strip over columns `first` to `last`.
fn strip(cell: &mut Builder, first: i32, last: i32, y0: i32, y1: i32) {
    let reach = LICON / 2 + DIFF_OVER_LICON_END;
    let rect = Rect::new(cell.column_x(first) - reach, y0, cell.column_x(last) + reach, y1);
    cell.add(Layer::Diff, rect, None);
}

/// Diffusion contacts of one column; rail columns are strapped to their rail.
fn contacts(cell: &mut Builder, column: i32, y0: i32, y1: i32, net: &str, upper: bool) -> Rect {
    let strap = cell.diff_contacts(column, y0, y1, net);
    if net == "VGND" && !upper {
        cell.li(Rect::new(strap.x0, 0, strap.x1, strap.y1), net);
    }
    if net == "VPWR" && upper {
        let height = cell.height();
        cell.li(Rect::new(strap.x0, strap.y0, strap.x1, height), net);
    }
    strap
}
