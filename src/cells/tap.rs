use super::Builder;
use crate::layout::{Cell, CellClass, Rect};
use crate::tech::*;
use crate::template::Template;

/// Height of each tap diffusion; two licons with licon.7's end enclosure.
const TAP_LENGTH: i32 = 2 * LICON + LICON_SPACE + 2 * TAP_OVER_LICON_END;

/// Substrate tap near VGND and nwell tap near VPWR, each strapped to its rail on li1. The
/// implants are reversed inside the outline only, so that the rows' nsdm and psdm bands run on.
pub fn build(template: &Template) -> Cell {
    let mut cell = Builder::new(template, "ke12_tap_1", 1, CellClass::WellTap);
    cell.rails();
    let width = cell.width();
    let height = cell.height();
    let x = template.site_x(0);
    let t = template;

    // WELL
    cell.add(
        Layer::Nwell,
        Rect::new(-t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, height + t.nwell_overhang),
        Some("VPWR"),
    );

    // SUBSTRATE TAP
    let ptap_y0 = t.implant_overhang + SDM_OVER_DIFF;
    let ptap = Rect::new(x - LICON / 2, ptap_y0, x + LICON / 2, ptap_y0 + TAP_LENGTH);
    let psdm_top = ptap.y1 + SDM_OVER_DIFF;
    assert!(ptap.y1 + PTAP_TO_NWELL <= t.nwell_bottom);
    cell.add(Layer::Tap, ptap, None);
    cell.add(Layer::Nsdm, Rect::new(0, -t.implant_overhang, width, t.implant_overhang), None);
    cell.add(Layer::Psdm, Rect::new(0, t.implant_overhang, width, psdm_top), None);
    for index in 0..2 {
        let bottom = ptap.y0 + TAP_OVER_LICON_END + index * (LICON + LICON_SPACE);
        cell.add(Layer::Licon1, Rect::new(ptap.x0, bottom, ptap.x1, bottom + LICON), Some("VGND"));
    }
    cell.li(Rect::new(ptap.x0, 0, ptap.x1, ptap.y1 - TAP_OVER_LICON_END + LI_OVER_LICON_END), "VGND");

    // NWELL TAP
    let ntap_y1 = height - ptap_y0;
    let ntap = Rect::new(x - LICON / 2, ntap_y1 - TAP_LENGTH, x + LICON / 2, ntap_y1);
    assert!(ntap.y0 >= t.nwell_bottom + NWELL_OVER_NTAP);
    let nsdm_top = height - t.implant_overhang;
    assert!(ntap.y1 + SDM_OVER_DIFF <= nsdm_top);
    cell.add(Layer::Tap, ntap, None);
    cell.add(Layer::Nsdm, Rect::new(0, psdm_top, width, nsdm_top), None);
    cell.add(Layer::Psdm, Rect::new(0, nsdm_top, width, height + t.implant_overhang), None);
    for index in 0..2 {
        let top = ntap.y1 - TAP_OVER_LICON_END - index * (LICON + LICON_SPACE);
        cell.add(Layer::Licon1, Rect::new(ntap.x0, top - LICON, ntap.x1, top), Some("VPWR"));
    }
    cell.li(Rect::new(ntap.x0, ntap.y0 + TAP_OVER_LICON_END - LI_OVER_LICON_END, ntap.x1, height), "VPWR");

    cell.body_pins();
    cell.finish()
}
