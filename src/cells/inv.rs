use super::{complementary, Builder};
use crate::layout::{Cell, CellClass, Direction, Rect};
use crate::tech::LI_WIDTH;
use crate::template::Template;

pub const N_WIDTH: i32 = 710; // trimmed from 0.65 so that rise and fall stay within 7% at tt and ss
pub const P_WIDTH: i32 = 1680; // 2.58 times the first nfet, the on-current ratio of pfet_01v8 to nfet_01v8

pub fn build(template: &Template) -> Cell {
    let mut cell = Builder::new(template, "ke12_inv_1", 3, CellClass::Core);
    cell.rails();
    cell.logic_wells();

    // DEVICES
    let (n, p) = complementary(&mut cell, N_WIDTH, P_WIDTH, &[Some("VGND"), Some("Y")], &[Some("VPWR"), Some("Y")]);
    let n_drain = n[1].unwrap();
    let p_drain = p[1].unwrap();

    // INPUT
    let track = 4;
    cell.poly_contact(0, template.track_y(track), "A");

    // OUTPUT
    // The drains join on site 2, clear of the input's li1 pad.
    let x = template.site_x(2);
    let jog = Rect::new(x - LI_WIDTH / 2, n_drain.y1 - LI_WIDTH, x + LI_WIDTH / 2, p_drain.y0 + LI_WIDTH);
    cell.li(jog, "Y");
    cell.li(Rect::new(n_drain.x0, jog.y0, jog.x1, n_drain.y1), "Y");
    cell.li(Rect::new(p_drain.x0, p_drain.y0, jog.x1, jog.y1), "Y");

    cell.npc();
    cell.signal_pin("A", Direction::Input, 1, track);
    cell.signal_pin("Y", Direction::Output, 2, track);
    cell.body_pins();
    cell.finish()
}
