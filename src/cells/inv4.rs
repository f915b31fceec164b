use super::{complementary, Builder, GATE_LENGTH};
use crate::layout::{Cell, CellClass, Direction, Rect};
use crate::tech::*;
use crate::template::Template;

// Each of three fingers. The pfet is as wide as the nwell edge allows, and the nfet was widened
// from 0.70 um, 2.6 times narrower, because at that width the fall at ss lagged the rise by 14%.
pub const N_WIDTH: i32 = 760;
pub const P_WIDTH: i32 = 1820;

pub fn build(template: &Template) -> Cell {
    let mut cell = Builder::new(template, "ke12_inv_4", 5, CellClass::Core);
    cell.rails();
    cell.logic_wells();

    // DEVICES
    let (n, p) = complementary(
        &mut cell,
        N_WIDTH,
        P_WIDTH,
        &[Some("VGND"), Some("Y"), Some("VGND"), Some("Y")],
        &[Some("VPWR"), Some("Y"), Some("VPWR"), Some("Y")],
    );
    let n_straps: Vec<Rect> = n.into_iter().flatten().collect();
    let p_straps: Vec<Rect> = p.into_iter().flatten().collect();
    let n_top = cell.ndiff_bottom() + N_WIDTH;
    let p_bottom = cell.pdiff_top() - P_WIDTH;

    // OUTPUT
    // Both drain columns rise to the pfet straps and join on a bar across the middle source.
    let track = 4;
    let y = template.track_y(track);
    for column in [1, 3] {
        let (low, high) = (n_straps[column], p_straps[column]);
        cell.li(Rect::new(low.x0, low.y0, low.x1, high.y1), "Y");
    }
    let bar = Rect::new(n_straps[1].x0, y - LI_WIDTH / 2, n_straps[3].x1, y + LI_WIDTH / 2);
    assert!(bar.y0 >= n_straps[2].y1 + LI_SPACE && bar.y1 + LI_SPACE <= p_straps[2].y0);
    cell.li(bar, "Y");

    // INPUT
    // Every gate sits beside a drain riser, so the gates join on a poly bar and take one
    // contact over the first column, where no li1 crosses the middle of the cell.
    let licon = Rect::centred(cell.column_x(0), y, LICON, LICON);
    assert!(licon.y0 >= n_top + POLY_LICON_TO_DIFF && licon.y1 + POLY_LICON_TO_PDIFF <= p_bottom);
    cell.add(Layer::Licon1, licon, Some("A"));
    let poly = Rect::new(
        licon.x0 - POLY_OVER_LICON_END,
        licon.y0 - POLY_OVER_LICON,
        cell.gate_x(2) + GATE_LENGTH / 2,
        licon.y1 + POLY_OVER_LICON,
    );
    cell.add(Layer::Poly, poly, None);
    let pad = Rect::new(template.site_x(0) - LICON / 2, licon.y0, licon.x1 + LI_OVER_LICON_END, licon.y1);
    assert!(pad.x1 + LI_SPACE <= n_straps[1].x0 && pad.y0 >= n_straps[0].y1 + LI_SPACE);
    cell.li(pad, "A");

    cell.npc();
    cell.signal_pin("A", Direction::Input, 0, track);
    cell.signal_pin("Y", Direction::Output, 3, track);
    cell.body_pins();
    cell.finish()
}
