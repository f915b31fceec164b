use super::{complementary, Builder};
use crate::layout::{Cell, CellClass, Direction, Rect};
use crate::tech::*;
use crate::template::Template;

pub const N_WIDTH: i32 = 650;
pub const P_WIDTH: i32 = 1260;

/// Gates left to right: A, the inverted B_N (net BI), B_N.
pub fn build(template: &Template) -> Cell {
    let mut cell = Builder::new(template, "ke12_nor2b_1", 5, CellClass::Core);
    cell.rails();
    cell.logic_wells();

    // DEVICES
    // The pfet chain runs VPWR, BI, A, Y, so its middle column needs no contact.
    let (n, p) = complementary(
        &mut cell,
        N_WIDTH,
        P_WIDTH,
        &[Some("VGND"), Some("Y"), Some("VGND"), Some("BI")],
        &[Some("Y"), None, Some("VPWR"), Some("BI")],
    );
    let n_y = n[1].unwrap();
    let n_vgnd = n[0].unwrap();
    let p_y = p[0].unwrap();
    let n_bi = n[3].unwrap();
    let p_bi = p[3].unwrap();

    // OUTPUT
    // Y leaves the nfet drain above the VGND strap and climbs on site 0, left of input A.
    let low = n_vgnd.y1 + LI_SPACE;
    let across = Rect::new(template.site_x(0) - LI_WIDTH / 2, low, n_y.x1, low + LI_WIDTH);
    cell.li(Rect::new(n_y.x0, n_y.y0, n_y.x1, across.y1), "Y");
    cell.li(across, "Y");
    let climb = Rect::new(across.x0, across.y0, across.x0 + LI_WIDTH, p_y.y0 + LI_WIDTH);
    cell.li(climb, "Y");
    cell.li(Rect::new(climb.x0, p_y.y0, p_y.x1, climb.y1), "Y");

    // INPUTS
    // A and B_N sit one li1 space above the Y crossing; BI is staggered above them, because
    // adjacent poly pads at one height are closer than poly.2.
    let pad_half = LICON / 2 + LI_OVER_LICON_END;
    let low_contact = across.y1 + LI_SPACE + pad_half;
    let high_contact = low_contact + 2 * pad_half + 110;
    cell.poly_contact(0, low_contact, "A");
    let b_n_pad = cell.poly_contact(2, low_contact, "B_N");
    let bi_licon_x = cell.gate_x(1);

    // INNER NODE
    // BI climbs right of the B_N pad and reaches its gate on a wire above the low pads.
    let side = b_n_pad.x1 + LI_SPACE + 50;
    let riser = Rect::new(side, n_bi.y1 - LI_WIDTH, side + LI_WIDTH, p_bi.y0 + LI_WIDTH);
    cell.li(riser, "BI");
    cell.li(Rect::new(n_bi.x0, riser.y0, riser.x1, n_bi.y1), "BI");
    cell.li(Rect::new(p_bi.x0, p_bi.y0, riser.x1, riser.y1), "BI");
    let licon = Rect::centred(bi_licon_x, high_contact, LICON, LICON);
    cell.add(Layer::Licon1, licon, Some("BI"));
    cell.add(Layer::Poly, licon.grow(POLY_OVER_LICON, POLY_OVER_LICON_END), None);
    cell.li(Rect::new(licon.x0 - LI_OVER_LICON_END, licon.y0, riser.x1, licon.y1), "BI");

    cell.npc();
    let track = 4;
    cell.signal_pin("A", Direction::Input, 1, track);
    cell.signal_pin("B_N", Direction::Input, 3, track);
    cell.signal_pin("Y", Direction::Output, 0, 6);
    cell.body_pins();
    cell.finish()
}
