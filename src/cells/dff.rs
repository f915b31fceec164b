use super::{Builder, GATE_LENGTH};
use crate::layout::{Cell, CellClass, Direction, Rect};
use crate::tech::*;
use crate::template::Template;

pub const SITES: i32 = 19;

// DEVICE WIDTHS
// Every device of a strip takes the strip's width. At one-site pitch a step in the diffusion
// cannot keep poly.7 from the wider gate and poly.4 from the next one, so widths change only
// between strips.
pub const N_CLOCK: i32 = 730; // CLK inverter and CKP buffer
pub const P_CLOCK: i32 = 760;
pub const N_LATCH: i32 = 520; // D inverter, both latches, MB and SB inverters
pub const P_LATCH: i32 = 640;
pub const N_OUTPUT: i32 = 650; // Q inverter and Q_N inverter
pub const P_OUTPUT: i32 = 1000;

// The poly contacts of the latch stay where they are while N_LATCH is at most 0.73 um and
// P_LATCH at most 0.96 um (licon.14 and licon.9 to the strips).
const LATCH_N_LIMIT: i32 = 730;
const LATCH_P_LIMIT: i32 = 960;

/// Contact columns of the three strips (None: shared diffusion without a contact).
const CLOCK_FIRST: i32 = 0;
const CLOCK: [Option<(&str, &str)>; 3] = [Some(("CKN", "CKN")), Some(("VGND", "VPWR")), Some(("CKP", "CKP"))];
const LATCH_FIRST: i32 = 4;
const LATCH: [Option<(&str, &str)>; 10] = [
    Some(("VGND", "VPWR")),
    Some(("DN", "DN")),
    Some(("MA", "MA")),
    None,
    Some(("VGND", "VPWR")),
    Some(("MB", "MB")),
    Some(("SA", "SA")),
    None,
    Some(("VGND", "VPWR")),
    Some(("SB", "SB")),
];
const OUTPUT_FIRST: i32 = 15;
const OUTPUT: [Option<(&str, &str)>; 3] = [Some(("Q", "Q")), Some(("VGND", "VPWR")), Some(("Q_N", "Q_N"))];

// Gates by slot
const CLK_GATE: i32 = 0;
const CKN_GATE: i32 = 1;
const D_GATE: i32 = 4;
const MASTER_SWITCH: i32 = 5; // nfet CKN, pfet CKP
const MASTER_HOLD: i32 = 6; // nfet CKP, pfet CKN
const MB_GATE: i32 = 7;
const MA_GATE: i32 = 8;
const SLAVE_SWITCH: i32 = 9; // nfet CKP, pfet CKN
const SLAVE_HOLD: i32 = 10; // nfet CKN, pfet CKP
const SB_GATE: i32 = 11;
const SA_GATE: i32 = 12;
const OUTPUT_SB_GATE: i32 = 15;
const Q_GATE: i32 = 16;

// Met1 columns joining nfet and pfet drains
const RISERS: [(i32, &str); 6] = [(2, "CKP"), (5, "DN"), (6, "MA"), (9, "MB"), (10, "SA"), (13, "SB")];

pub fn build(template: &Template) -> Cell {
    let mut cell = Builder::new(template, "ke12_dff_1", SITES, CellClass::Core);
    cell.rails();
    cell.logic_wells();
    let height = cell.height();
    let site = template.site_width;
    let track = |index: u32| template.track_y(index);
    let gate_x = |gate: i32| super::gate_x(template, gate);
    let column_x = |column: i32| super::column_x(template, column);

    // HEIGHTS
    // Drain straps of the clock and latch strips stop where an mcon with its met1 end keeps m1.2
    // from the rail, so that li1 tracks can cross every column just above and below them.
    let n0 = cell.ndiff_bottom();
    let p1 = cell.pdiff_top();
    let via_low = template.rail_width / 2 + MET1_SPACE + MET1_OVER_MCON_END + MCON / 2;
    let via_high = height - via_low;
    let strap_low = via_low + MCON / 2;
    let strap_high = height - strap_low;
    let ckn_track = strap_low + LI_SPACE + LI_WIDTH / 2;
    let ckp_track = height - ckn_track;
    let pad_half = LICON / 2 + LI_OVER_LICON_END;
    let pad_low = ckn_track + LI_WIDTH / 2 + LI_SPACE + pad_half;
    let bar_y = pad_low + pad_half + POLY_SPACE + GATE_LENGTH / 2;
    let pad_mid = bar_y + GATE_LENGTH / 2 + POLY_SPACE + pad_half;
    let pad_high = pad_mid + 2 * pad_half + 2 * GRID;
    assert!(pad_low >= n0 + LATCH_N_LIMIT + POLY_LICON_TO_DIFF + LICON / 2);
    assert!(pad_high <= p1 - LATCH_P_LIMIT - POLY_LICON_TO_PDIFF - LICON / 2);
    assert!(pad_high + pad_half + LI_SPACE <= ckp_track - LI_WIDTH / 2);
    assert!(N_LATCH <= LATCH_N_LIMIT && P_LATCH <= LATCH_P_LIMIT);
    assert!(N_CLOCK <= LATCH_N_LIMIT && P_CLOCK <= LATCH_P_LIMIT);

    // Neighbouring poly pads at close heights move apart by this much each to keep poly.2.
    let pad_poly_half = LICON / 2 + POLY_OVER_LICON;
    let nudge = (POLY_SPACE - (site - 2 * pad_poly_half) + 1) / 2;

    // DIFFUSION
    let mut n_straps = std::collections::BTreeMap::new();
    let mut p_straps = std::collections::BTreeMap::new();
    for (first, columns, n_width, p_width) in [
        (CLOCK_FIRST, &CLOCK[..], N_CLOCK, P_CLOCK),
        (LATCH_FIRST, &LATCH[..], N_LATCH, P_LATCH),
        (OUTPUT_FIRST, &OUTPUT[..], N_OUTPUT, P_OUTPUT),
    ] {
        let last = first + columns.len() as i32 - 1;
        cell.strip_between(first, last, n0, n0 + n_width);
        cell.strip_between(first, last, p1 - p_width, p1);
        for (offset, nets) in columns.iter().enumerate() {
            let Some((n_net, p_net)) = nets else { continue };
            let column = first + offset as i32;
            n_straps.insert(column, end_contact(&mut cell, column, n0, strap_low, n_net));
            p_straps.insert(column, end_contact(&mut cell, column, p1, strap_high, p_net));
        }
    }

    // WHOLE GATES
    for gate in [CLK_GATE, CKN_GATE, D_GATE, MB_GATE, MA_GATE, SB_GATE, SA_GATE, Q_GATE, OUTPUT_SB_GATE] {
        cell.gate(gate, n0, p1);
    }

    // SPLIT GATES
    // In each latch the CKP halves of the switch and the hold gate are one Z of poly, joined by
    // a bar between the two gates. The CKN halves take their own contacts, the nfet one low and
    // the pfet one above the bar.
    let low_end = n0 - POLY_ENDCAP;
    let high_end = p1 + POLY_ENDCAP;
    let half = GATE_LENGTH / 2;
    let vertical = |x: i32, y0: i32, y1: i32| Rect::new(x - half, y0, x + half, y1);
    for (left, right, ckp_goes_up_on_left) in [(MASTER_SWITCH, MASTER_HOLD, true), (SLAVE_SWITCH, SLAVE_HOLD, false)] {
        let (left_x, right_x) = (gate_x(left), gate_x(right));
        cell.add(Layer::Poly, Rect::new(left_x - half, bar_y - half, right_x + half, bar_y + half), None);
        let (up_x, down_x) = if ckp_goes_up_on_left { (left_x, right_x) } else { (right_x, left_x) };
        cell.add(Layer::Poly, vertical(up_x, bar_y - half, high_end), None);
        cell.add(Layer::Poly, vertical(down_x, low_end, bar_y + half), None);
        cell.add(Layer::Poly, vertical(up_x, low_end, pad_low), None);
        cell.add(Layer::Poly, vertical(down_x, pad_mid, high_end), None);
    }

    // POLY CONTACTS
    let clk_y = track(5);
    cell.poly_contact(CLK_GATE, clk_y, "CLK");
    let d_y = track(5);
    let d_pad = cell.poly_contact(D_GATE, d_y, "D");
    let mb_y = track(4);
    cell.poly_contact(MB_GATE, mb_y, "MB");
    let sb_y = track(5);
    cell.poly_contact(SB_GATE, sb_y, "SB");
    let q_y = track(6);
    let q_pad = cell.poly_contact(Q_GATE, q_y, "Q");
    let output_sb_y = track(4);
    cell.poly_contact(OUTPUT_SB_GATE, output_sb_y, "SB");
    let ma_pad = contact(&mut cell, gate_x(MA_GATE) - 3 * nudge, pad_mid, "MA");
    let sa_pad = contact(&mut cell, gate_x(SA_GATE), pad_high, "SA");

    // CLOCK TRACKS
    // CKN runs on li1 above the nfet straps and CKP below the pfet straps, from the clock strip
    // to the slave. Each clock pad climbs or drops to its track on its own gate.
    let ckn_contacts = [
        (gate_x(CKN_GATE), pad_low),
        (gate_x(MASTER_SWITCH), pad_low),
        (gate_x(MASTER_HOLD) + nudge, pad_mid),
        (gate_x(SLAVE_SWITCH) - nudge, pad_mid),
        (gate_x(SLAVE_HOLD), pad_low),
    ];
    let ckp_contacts = [(gate_x(MASTER_SWITCH) - nudge, pad_high), (gate_x(SLAVE_HOLD) + nudge, pad_high)];
    let ckn_x0 = template.site_x(0) - LI_WIDTH / 2;
    let mut ckn_x1 = 0;
    for (x, y) in ckn_contacts {
        let pad = contact(&mut cell, x, y, "CKN");
        cell.li(Rect::new(pad.x0, ckn_track - LI_WIDTH / 2, pad.x1, pad.y1), "CKN");
        ckn_x1 = ckn_x1.max(pad.x1);
    }
    cell.li(Rect::new(ckn_x0, ckn_track - LI_WIDTH / 2, ckn_x1, ckn_track + LI_WIDTH / 2), "CKN");
    let ckp_strap = p_straps[&2];
    let mut ckp_x1 = 0;
    for (x, y) in ckp_contacts {
        let pad = contact(&mut cell, x, y, "CKP");
        cell.li(Rect::new(pad.x0, pad.y0, pad.x1, ckp_track + LI_WIDTH / 2), "CKP");
        ckp_x1 = ckp_x1.max(pad.x1);
    }
    cell.li(Rect::new(ckp_strap.x0, ckp_track - LI_WIDTH / 2, ckp_x1, ckp_track + LI_WIDTH / 2), "CKP");
    cell.li(Rect::new(ckp_strap.x0, ckp_track - LI_WIDTH / 2, ckp_strap.x1, ckp_strap.y1), "CKP");

    // CKN climbs on site 0, left of the CLK pad.
    let n_ckn = n_straps[&0];
    let p_ckn = p_straps[&0];
    cell.li(Rect::new(ckn_x0, n_ckn.y0, n_ckn.x1, n_ckn.y1), "CKN");
    cell.li(Rect::new(ckn_x0, n_ckn.y0, ckn_x0 + LI_WIDTH, p_ckn.y1), "CKN");
    cell.li(Rect::new(ckn_x0, p_ckn.y0, p_ckn.x1, p_ckn.y1), "CKN");

    // RISERS
    for (column, net) in RISERS {
        let x = column_x(column);
        via(&mut cell, x, via_low, net, true);
        via(&mut cell, x, via_high, net, true);
        cell.add(Layer::Met1, Rect::new(x - MET1_WIDTH / 2, via_low, x + MET1_WIDTH / 2, via_high), Some(net));
    }

    // GATE FEEDS
    // Latch nets leave their risers on met1 and land on li1 where no riser stands beside the
    // landing: MB and SB on their own pads, MA and SA one column short of theirs.
    let feeds = [
        ("MB", column_x(9), gate_x(MB_GATE), mb_y),
        ("SB", column_x(13), gate_x(SB_GATE), sb_y),
        ("SB", column_x(13), gate_x(OUTPUT_SB_GATE), output_sb_y),
        ("MA", column_x(6), column_x(8), pad_mid),
        ("SA", column_x(10), column_x(12), pad_high),
    ];
    for (net, from, to, y) in feeds {
        cell.add(Layer::Met1, Rect::new(from.min(to), y - MET1_WIDTH / 2, from.max(to), y + MET1_WIDTH / 2), Some(net));
        via(&mut cell, to, y, net, false);
        cell.li(Rect::centred(to, y, LI_WIDTH, LI_WIDTH), net);
    }
    cell.li(Rect::new(column_x(8) - LI_WIDTH / 2, pad_mid - LI_WIDTH / 2, ma_pad.x1, pad_mid + LI_WIDTH / 2), "MA");
    cell.li(Rect::new(column_x(12) - LI_WIDTH / 2, pad_high - LI_WIDTH / 2, sa_pad.x1, pad_high + LI_WIDTH / 2), "SA");

    // INPUT D
    let d_x = template.site_x(4);
    cell.li(Rect::new(d_x - LI_WIDTH / 2, d_y - LI_WIDTH / 2, d_pad.x1, d_y + LI_WIDTH / 2), "D");

    // OUTPUTS
    // Q climbs on the break column left of its drains and crosses to the Q_N inverter on the pin
    // track; Q_N climbs on site 18, right of its own drains.
    let q_x = column_x(14);
    let n_q = n_straps[&15];
    let p_q = p_straps[&15];
    cell.li(Rect::new(q_x - LI_WIDTH / 2, n_q.y0, n_q.x1, n_q.y1), "Q");
    cell.li(Rect::new(q_x - LI_WIDTH / 2, n_q.y0, q_x + LI_WIDTH / 2, p_q.y1), "Q");
    cell.li(Rect::new(q_x - LI_WIDTH / 2, p_q.y0, p_q.x1, p_q.y1), "Q");
    cell.li(Rect::new(q_x - LI_WIDTH / 2, q_y - LI_WIDTH / 2, q_pad.x1, q_y + LI_WIDTH / 2), "Q");

    let qn_x = template.site_x(18);
    let n_qn = n_straps[&17];
    let p_qn = p_straps[&17];
    cell.li(Rect::new(n_qn.x0, n_qn.y0, qn_x + LI_WIDTH / 2, n_qn.y1), "Q_N");
    cell.li(Rect::new(qn_x - LI_WIDTH / 2, n_qn.y0, qn_x + LI_WIDTH / 2, p_qn.y1), "Q_N");
    cell.li(Rect::new(p_qn.x0, p_qn.y0, qn_x + LI_WIDTH / 2, p_qn.y1), "Q_N");

    cell.npc();
    cell.signal_pin("CLK", Direction::Input, 1, 5);
    cell.signal_pin("D", Direction::Input, 4, 5);
    cell.signal_pin("Q", Direction::Output, 15, 6);
    cell.signal_pin("Q_N", Direction::Output, 18, 6);
    cell.body_pins();
    cell.finish()
}

/// One diffusion contact at the rail end of a column, with its li1 strap. A rail column's strap
/// runs into the rail; any other reaches `inner`, far enough for an mcon.
fn end_contact(cell: &mut Builder, column: i32, edge: i32, inner: i32, net: &str) -> Rect {
    let x = cell.column_x(column);
    let height = cell.height();
    let upper = edge > height / 2;
    let licon = if upper {
        Rect::new(x - LICON / 2, edge - DIFF_OVER_LICON_END - LICON, x + LICON / 2, edge - DIFF_OVER_LICON_END)
    } else {
        Rect::new(x - LICON / 2, edge + DIFF_OVER_LICON_END, x + LICON / 2, edge + DIFF_OVER_LICON_END + LICON)
    };
    cell.add(Layer::Licon1, licon, Some(net));
    let strap = match (net, upper) {
        ("VGND", false) => Rect::new(licon.x0, 0, licon.x1, licon.y1 + LI_OVER_LICON_END),
        ("VPWR", true) => Rect::new(licon.x0, licon.y0 - LI_OVER_LICON_END, licon.x1, height),
        (_, false) => Rect::new(licon.x0, licon.y0 - LI_OVER_LICON_END, licon.x1, inner),
        (_, true) => Rect::new(licon.x0, inner, licon.x1, licon.y1 + LI_OVER_LICON_END),
    };
    cell.li(strap, net);
    strap
}

/// A poly contact at (x, y) with its poly pad and a vertical li1 pad; returns the li1 pad.
fn contact(cell: &mut Builder, x: i32, y: i32, net: &str) -> Rect {
    let licon = Rect::centred(x, y, LICON, LICON);
    cell.add(Layer::Licon1, licon, Some(net));
    cell.add(Layer::Poly, licon.grow(POLY_OVER_LICON, POLY_OVER_LICON_END), None);
    let pad = licon.grow(0, LI_OVER_LICON_END);
    cell.li(pad, net);
    pad
}

/// An mcon and its met1 landing, 0.06 um past the mcon along a vertical or horizontal line.
fn via(cell: &mut Builder, x: i32, y: i32, net: &str, vertical: bool) {
    cell.add(Layer::Mcon, Rect::centred(x, y, MCON, MCON), Some(net));
    let (across, along) = (MCON + 2 * MET1_OVER_MCON, MCON + 2 * MET1_OVER_MCON_END);
    let landing = if vertical { Rect::centred(x, y, across, along) } else { Rect::centred(x, y, along, across) };
    cell.add(Layer::Met1, landing, Some(net));
}
