use super::{complementary, Builder, GATE_LENGTH};
use crate::layout::{Cell, CellClass, Direction, Rect};
use crate::tech::*;
use crate::template::Template;

// Every device of a strip has the strip's width, so the input inverter is as wide as one
// finger of the output inverter.
pub const N_WIDTH: i32 = 650;
pub const P_WIDTH: i32 = 1690;

/// Gates left to right: A, then the two output fingers on the inverted input (net AI).
pub fn build(template: &Template) -> Cell {
    let mut cell = Builder::new(template, "ke12_buf_2", 5, CellClass::Core);
    cell.rails();
    cell.logic_wells();

    // DEVICES
    let (n, p) = complementary(
        &mut cell,
        N_WIDTH,
        P_WIDTH,
        &[Some("AI"), Some("VGND"), Some("X"), Some("VGND")],
        &[Some("AI"), Some("VPWR"), Some("X"), Some("VPWR")],
    );
    let n_straps: Vec<Rect> = n.into_iter().flatten().collect();
    let p_straps: Vec<Rect> = p.into_iter().flatten().collect();
    let n_top = cell.ndiff_bottom() + N_WIDTH;
    let p_bottom = cell.pdiff_top() - P_WIDTH;
    let n_highest = n_straps.iter().map(|strap| strap.y1).max().unwrap();
    let p_lowest = p_straps.iter().map(|strap| strap.y0).min().unwrap();
    let pad_half = LICON / 2 + LI_OVER_LICON_END;

    // INVERTED INPUT
    // AI rises on site 0, crosses the cell just above the nfet straps and reaches the first
    // output gate, whose contact leads a poly bar to the second.
    let edge = template.site_x(0) - LI_WIDTH / 2;
    let riser = Rect::new(edge, n_straps[0].y0, edge + LI_WIDTH, p_straps[0].y1);
    cell.li(riser, "AI");
    cell.li(Rect::new(edge, n_straps[0].y0, n_straps[0].x1, n_straps[0].y1), "AI");
    cell.li(Rect::new(edge, p_straps[0].y0, p_straps[0].x1, p_straps[0].y1), "AI");

    let low = n_highest + LI_SPACE;
    let inverted_y = (low + LI_OVER_LICON_END + LICON / 2).max(n_top + POLY_LICON_TO_DIFF + LICON / 2);
    let inverted_pad = cell.poly_contact(1, inverted_y, "AI");
    cell.li(Rect::new(edge, low, inverted_pad.x1, low + LI_WIDTH), "AI");
    cell.add(
        Layer::Poly,
        Rect::new(
            cell.gate_x(1),
            inverted_y - LICON / 2,
            cell.gate_x(2) + GATE_LENGTH / 2,
            inverted_y + LICON / 2,
        ),
        None,
    );
    assert!(inverted_pad.y1 + LI_SPACE <= p_lowest);

    // OUTPUT
    // X rises right of its column, clear of the AI pad, and the pin sits on a stub at site 3.
    let x0 = inverted_pad.x1 + LI_SPACE;
    let rise = Rect::new(x0, n_straps[2].y0, x0 + LI_WIDTH, p_straps[2].y1);
    assert!(rise.x0 <= n_straps[2].x1 && rise.x1 + LI_SPACE <= n_straps[3].x0);
    cell.li(rise, "X");

    // INPUT
    // The A contact stands left of its gate, so that its poly keeps poly.2 from the AI contact
    // diagonally below it. The pad reaches right to hold the pin over the gate.
    let a_licon_x0 = riser.x1 + LI_SPACE;
    let a_y = low + LI_WIDTH + LI_SPACE + pad_half;
    let licon = Rect::new(a_licon_x0, a_y - LICON / 2, a_licon_x0 + LICON, a_y + LICON / 2);
    assert!(licon.y1 + POLY_LICON_TO_PDIFF <= p_bottom);
    cell.add(Layer::Licon1, licon, Some("A"));
    let poly = licon.grow(POLY_OVER_LICON, POLY_OVER_LICON_END);
    assert!(poly.x1 >= cell.gate_x(0) - GATE_LENGTH / 2);
    assert!(cell.gate_x(1) - LICON / 2 - POLY_OVER_LICON - poly.x1 >= POLY_SPACE);
    cell.add(Layer::Poly, poly, None);
    let a_pad = Rect::new(licon.x0, licon.y0 - LI_OVER_LICON_END, template.site_x(1) + LICON / 2, licon.y1 + LI_OVER_LICON_END);
    assert!(a_pad.y1 + LI_SPACE <= p_lowest);
    cell.li(a_pad, "A");

    let track = 4;
    let y = template.track_y(track);
    let stub = Rect::new(rise.x0, y - LI_WIDTH / 2, template.site_x(3) + LICON / 2, y + LI_WIDTH / 2);
    assert!(stub.x1 + LI_SPACE <= n_straps[3].x0 || (stub.y0 >= n_highest + LI_SPACE && stub.y1 + LI_SPACE <= p_lowest));
    cell.li(stub, "X");

    cell.npc();
    cell.signal_pin("A", Direction::Input, 1, track);
    cell.signal_pin("X", Direction::Output, 3, track);
    cell.body_pins();
    cell.finish()
}
