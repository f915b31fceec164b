use super::{Builder, GATE_LENGTH};
use crate::layout::{Cell, CellClass, Direction, Rect};
use crate::tech::*;
use crate::template::Template;

pub const N_WIDTH: i32 = 555; // stage and switch nfets
pub const P_WIDTH: i32 = 1100; // stage and switch pfets
pub const LOAD_N_WIDTH: i32 = 420; // trim inverter and capacitor nfets
pub const LOAD_P_WIDTH: i32 = 420; // trim inverter and capacitor pfets, equal to the nfets

// Columns of the load group: TB0, rails, TB1; of the stage group: C0, Y, C1, Y, rail, Y, rail.
const LOAD_FIRST: i32 = 0;
const LOAD_LAST: i32 = 5;
const STAGE_FIRST: i32 = 7;
const STAGE_LAST: i32 = 13;
const FINGERS_FIRST: i32 = 10; // first column of the three stage fingers

// Routing lines across the middle of the cell, bottom up (nm)
const LINE_C0_Y: i32 = 970;
const LINE_T1: i32 = 1310;
const LINE_T0: i32 = 1650;
const LINE_TB1: i32 = 1990;
const LINE_TB0: i32 = 2330;
const LINE_C1: i32 = 2670;
const C0_CONTACT: i32 = 1000; // lowest poly contact that keeps licon.14 from the nfets
const JOG_WIDTH: i32 = 180; // stepped join, m1.2 from both the pin's landing and the next join

/// Gates left to right: T0 inverter, C1, C0, C1 capacitors, T1 inverter, (gap), the weight 1
/// switch, the two weight 2 switch fingers, and the three stage fingers.
pub fn build(template: &Template) -> Cell {
    let mut cell = Builder::new(template, "ke12_dlytrim_1", 15, CellClass::Core);
    let column_x = |column: i32| super::column_x(template, column);
    let gate_x = |gate: i32| super::gate_x(template, gate);
    cell.rails();
    cell.logic_wells();

    let n0 = cell.ndiff_bottom();
    let n1 = n0 + N_WIDTH;
    let load_n1 = n0 + LOAD_N_WIDTH;
    let p1 = cell.pdiff_top();
    let p0 = p1 - P_WIDTH;
    let load_p0 = p1 - LOAD_P_WIDTH;
    assert!(LINE_T1 - LICON / 2 - POLY_LICON_TO_DIFF >= n1, "licon.14 from the switch nfets");
    assert!(LINE_TB0 + LICON / 2 + POLY_LICON_TO_PDIFF <= p0, "licon.9 from the switch pfets");

    // The nfet contacts of the stage group stay below the lowest line, and its pfet contacts
    // above the C1 line and clear of the npc over the poly contacts.
    let n_band = n1.min(LINE_C0_Y - LI_WIDTH / 2 - LI_SPACE - LI_OVER_LICON_END + DIFF_OVER_LICON_END);
    let p_band = p0.max(LINE_C1 + LI_WIDTH / 2 + LI_SPACE + LI_OVER_LICON_END - DIFF_OVER_LICON_END);

    // DIFFUSION
    cell.strip_between(LOAD_FIRST, LOAD_LAST, n0, load_n1);
    cell.strip_between(LOAD_FIRST, LOAD_LAST, load_p0, p1);
    cell.strip_between(STAGE_FIRST, STAGE_LAST, n0, n1);
    cell.strip_between(STAGE_FIRST, STAGE_LAST, p0, p1);

    let load_columns = [("TB0", "TB0"), ("VGND", "VPWR"), ("VGND", "VPWR"), ("VGND", "VPWR"), ("VGND", "VPWR"), ("TB1", "TB1")];
    let stage_columns = [("C0", "C0"), ("Y", "Y"), ("C1", "C1"), ("Y", "Y"), ("VGND", "VPWR"), ("Y", "Y"), ("VGND", "VPWR")];
    for (offset, (n_net, p_net)) in load_columns.iter().enumerate() {
        let column = LOAD_FIRST + offset as i32;
        contacts(&mut cell, column, n0, load_n1, n_net, false);
        contacts(&mut cell, column, load_p0, p1, p_net, true);
    }
    for (offset, (n_net, p_net)) in stage_columns.iter().enumerate() {
        let column = STAGE_FIRST + offset as i32;
        let n_strap = contacts(&mut cell, column, n0, n_band, n_net, false);
        // No line crosses the stage fingers' columns at the pfets, and the nitride poly cut over
        // the A contact is a box of its own (below), so their contacts take the whole diffusion:
        // three licons in place of two, and none of the fet's width is fed through diffusion
        // alone.
        let p_from = if column >= FINGERS_FIRST { p0 } else { p_band };
        let p_strap = contacts(&mut cell, column, p_from, p1, p_net, true);
        // Y of the middle stage finger climbs on li1, since no line crosses its column.
        if column == 10 {
            cell.li(Rect::new(n_strap.x0, n_strap.y0, n_strap.x1, p_strap.y1), "Y");
        }
    }

    // GATES
    for gate in 0..5 {
        cell.gate(gate, n0, p1);
    }
    for gate in 10..13 {
        cell.gate(gate, n0, p1);
    }
    // Switch gates are split: the nfet half carries T, the pfet half TB.
    for (gate, n_top, p_bottom) in [(7, LINE_T0, LINE_TB0), (8, LINE_T1, LINE_TB1), (9, LINE_T1, LINE_TB1)] {
        let x = cell.gate_x(gate);
        let half = GATE_LENGTH / 2;
        cell.add(Layer::Poly, Rect::new(x - half, n0 - POLY_ENDCAP, x + half, n_top), None);
        cell.add(Layer::Poly, Rect::new(x - half, p_bottom, x + half, p1 + POLY_ENDCAP), None);
    }

    // POLY CONTACTS
    line_contact(&mut cell, gate_x(0), LINE_T0, "T0");
    line_contact(&mut cell, gate_x(1), LINE_C1, "C1");
    let c0_pad = cell.poly_contact(2, C0_CONTACT, "C0");
    line_contact(&mut cell, gate_x(3), LINE_C1, "C1");
    line_contact(&mut cell, gate_x(4), LINE_T1, "T1");
    line_contact(&mut cell, gate_x(7), LINE_T0, "T0");
    line_contact(&mut cell, gate_x(7), LINE_TB0, "TB0");
    let pair_x = column_x(9);
    bar(&mut cell, 8, 9, LINE_T1);
    line_contact(&mut cell, pair_x, LINE_T1, "T1");
    bar(&mut cell, 8, 9, LINE_TB1);
    line_contact(&mut cell, pair_x, LINE_TB1, "TB1");
    let input_y = template.track_y(5);
    bar(&mut cell, 10, 12, input_y);
    cell.poly_contact(11, input_y, "A");

    // COLUMN RISERS
    // Drains that face each other across the middle are joined on met1, because the li1
    // between them carries the lines to the load group. The joins beside the T1 and A pins
    // step aside between the contacts above and below the pin's track. T1 sits between two
    // joins, so a wire can leave its landing only along the pin's column, and OpenROAD takes
    // no landing that no wire can leave.
    let t1_pin = (template.site_x(9), template.track_y(4));
    let a_pin = (template.site_x(12), template.track_y(5));
    let risers = [
        (0, "TB0", LINE_TB0, None),
        (5, "TB1", LINE_TB1, None),
        (7, "C0", LINE_C0_Y, None),
        (8, "Y", LINE_C0_Y, Some(t1_pin)),
        (9, "C1", LINE_C1, Some(t1_pin)),
        (12, "Y", LINE_C0_Y, Some(a_pin)),
    ];
    for (column, net, line, pin) in risers {
        let x = cell.column_x(column);
        let bottom = 530;
        let top = 3550;
        for y in [bottom, top, line] {
            cell.add(Layer::Mcon, Rect::centred(x, y, MCON, MCON), Some(net));
        }
        match pin {
            None => {
                let half = MCON / 2 + MET1_OVER_MCON;
                let y0 = bottom - MCON / 2 - MET1_OVER_MCON_END;
                let y1 = top + MCON / 2 + MET1_OVER_MCON_END;
                cell.add(Layer::Met1, Rect::new(x - half, y0, x + half, y1), Some(net));
            }
            Some(pin) => step_aside(&mut cell, x, &[bottom, line, top], pin, net),
        }
        cell.li(Rect::centred(x, line, LI_WIDTH, LI_WIDTH), net);
    }

    // LINES
    let reach = LICON / 2 + LI_OVER_LICON_END;
    line(&mut cell, column_x(0), gate_x(7) + reach, LINE_TB0, "TB0");
    line(&mut cell, column_x(5), pair_x + reach, LINE_TB1, "TB1");
    line(&mut cell, gate_x(0) - reach, gate_x(7) + reach, LINE_T0, "T0");
    line(&mut cell, gate_x(4) - reach, pair_x + reach, LINE_T1, "T1");
    line(&mut cell, gate_x(1) - reach, column_x(9), LINE_C1, "C1");
    line(&mut cell, c0_pad.x0, column_x(7), LINE_C0_Y, "C0");
    line(&mut cell, column_x(8), column_x(12), LINE_C0_Y, "Y");

    // PIN STUBS
    let t0_x = template.site_x(3);
    cell.li(Rect::new(t0_x - LI_WIDTH / 2, template.track_y(4) - LI_WIDTH / 2, t0_x + LI_WIDTH / 2, LINE_T0 + LI_WIDTH / 2), "T0");
    let t1_x = template.site_x(9);
    cell.li(Rect::new(t1_x - LI_WIDTH / 2, LINE_T1, t1_x + LI_WIDTH / 2, template.track_y(4) + LI_WIDTH / 2), "T1");
    let y_x = template.site_x(11);
    let y_track = template.track_y(3);
    cell.li(Rect::new(column_x(10) - LI_WIDTH / 2, LINE_C0_Y - LI_WIDTH / 2, y_x + LI_WIDTH / 2, y_track + LI_WIDTH / 2), "Y");

    cell.npc_split(column_x(FINGERS_FIRST));
    cell.signal_pin("T0", Direction::Input, 3, 4);
    cell.signal_pin("T1", Direction::Input, 9, 4);
    cell.signal_pin("Y", Direction::Output, 11, 3);
    cell.signal_pin("A", Direction::Input, 12, 5);
    cell.body_pins();
    cell.finish()
}

/// A met1 join of the contacts at x that leaves the column of the pin at (pin_x, pin_y) free for a
/// landing and a wire from it: between the contacts below and above the pin's track it narrows to
/// JOG_WIDTH and moves away from the pin.
fn step_aside(cell: &mut Builder, x: i32, contacts: &[i32], pin: (i32, i32), net: &str) {
    let (pin_x, pin_y) = pin;
    let half = MCON / 2 + MET1_OVER_MCON;
    let pad = MCON / 2 + MET1_OVER_MCON_END;
    let clear_x = LICON / 2 + MET1_OVER_MCON + MET1_SPACE;
    let below = contacts.iter().copied().filter(|&y| y < pin_y).max().expect("a contact below the pin");
    let above = contacts.iter().copied().filter(|&y| y > pin_y).min().expect("a contact above the pin");
    let lowest = contacts.iter().copied().min().unwrap();
    let highest = contacts.iter().copied().max().unwrap();
    let (jog_x0, jog_x1) = if x < pin_x {
        (pin_x - clear_x - JOG_WIDTH, pin_x - clear_x)
    } else {
        (pin_x + clear_x, pin_x + clear_x + JOG_WIDTH)
    };
    assert!(jog_x0 < x + half && jog_x1 > x - half, "the step must overlap its join");
    cell.add(Layer::Met1, Rect::new(x - half, lowest - pad, x + half, below + pad), Some(net));
    cell.add(Layer::Met1, Rect::new(jog_x0, below, jog_x1, above), Some(net));
    cell.add(Layer::Met1, Rect::new(x - half, above - pad, x + half, highest + pad), Some(net));
}


/// Diffusion contacts of one column, centred in y0..y1; rail columns are strapped to their rail.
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

/// A poly contact on a routing line, with its li1 pad lying along the line.
fn line_contact(cell: &mut Builder, x: i32, y: i32, net: &str) {
    let licon = Rect::centred(x, y, LICON, LICON);
    cell.add(Layer::Licon1, licon, Some(net));
    cell.add(Layer::Poly, licon.grow(POLY_OVER_LICON, POLY_OVER_LICON_END), None);
    cell.li(licon.grow(LI_OVER_LICON_END, 0), net);
}

/// A poly bar joining gates `first` to `last` at height y, tall enough for a contact.
fn bar(cell: &mut Builder, first: i32, last: i32, y: i32) {
    let half = GATE_LENGTH / 2;
    let rect = Rect::new(cell.gate_x(first) - half, y - LICON / 2 - POLY_OVER_LICON_END, cell.gate_x(last) + half, y + LICON / 2 + POLY_OVER_LICON_END);
    cell.add(Layer::Poly, rect, None);
}

/// A horizontal li1 line from x0 to x1 centred on y.
fn line(cell: &mut Builder, x0: i32, x1: i32, y: i32, net: &str) {
    cell.li(Rect::new(x0, y - LI_WIDTH / 2, x1, y + LI_WIDTH / 2), net);
}
