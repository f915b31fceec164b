use super::Builder;
use crate::layout::{Cell, CellClass, Direction, Rect};
use crate::tech::*;
use crate::template::Template;

pub const N_WIDTH: i32 = 990;
pub const P_WIDTH: i32 = 420; // load and EN inverter; the load is about six times weaker than one pull-down

/// Gate nets left to right. The first two cross both strips (EN inverter, then the load over
/// the clamp); the pull-downs sit over the nfet strip alone.
const GATES: [&str; 10] = ["EN", "ENB", "A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7"];
const N_COLUMNS: [&str; 11] = ["ENB", "VGND", "Y", "VGND", "Y", "VGND", "Y", "VGND", "Y", "VGND", "Y"];
const P_COLUMNS: [&str; 3] = ["ENB", "VPWR", "Y"];

const Y_TRACK: u32 = 4;
const LOW_TRACK: u32 = 6;
const HIGH_TRACK: u32 = 8;

pub fn build(template: &Template) -> Cell {
    let mut cell = Builder::new(template, "ke12_pnor8en_1", 12, CellClass::Core);
    cell.rails();
    cell.logic_wells();

    // STRIPS
    let n0 = cell.ndiff_bottom();
    let n1 = n0 + N_WIDTH;
    let p1 = cell.pdiff_top();
    let p0 = p1 - P_WIDTH;
    cell.strip(N_COLUMNS.len() as i32, n0, n1);
    cell.strip(P_COLUMNS.len() as i32, p0, p1);

    let n_straps: Vec<Rect> = cell.strip_contacts(n0, n1, &N_COLUMNS.map(Some)).into_iter().flatten().collect();
    let p_straps: Vec<Rect> = cell.strip_contacts(p0, p1, &P_COLUMNS.map(Some)).into_iter().flatten().collect();

    // GATES
    // Adjacent poly pads alternate between two tracks, because pads side by side on one
    // track are closer than poly.2.
    let track_of = |gate: usize| if gate % 2 == 0 { LOW_TRACK } else { HIGH_TRACK };
    let mut pads = Vec::new();
    for (gate, net) in GATES.iter().enumerate() {
        let y = template.track_y(track_of(gate));
        if gate < P_COLUMNS.len() - 1 {
            cell.gate(gate as i32, n0, p1);
        } else {
            cell.gate_to_contact(gate as i32, n0, y);
        }
        pads.push(cell.poly_contact(gate as i32, y, net));
    }

    // OUTPUT
    // The drain columns join on an li1 bus above the nfet strip, under the poly pads.
    let y = template.track_y(Y_TRACK);
    let first = N_COLUMNS.iter().position(|net| *net == "Y").unwrap();
    let bus = Rect::new(n_straps[first].x0, y - LI_WIDTH / 2, n_straps[N_COLUMNS.len() - 1].x1, y + LI_WIDTH / 2);
    let vgnd_top = n_straps.iter().zip(N_COLUMNS).filter(|(_, net)| *net == "VGND").map(|(strap, _)| strap.y1).max();
    let pad_bottom = pads.iter().map(|pad| pad.y0).min();
    assert!(bus.y0 >= vgnd_top.unwrap() + LI_SPACE && bus.y1 + LI_SPACE <= pad_bottom.unwrap());
    cell.li(bus, "Y");
    for (strap, net) in n_straps.iter().zip(N_COLUMNS) {
        if net == "Y" {
            cell.li(Rect::new(strap.x0, strap.y0, strap.x1, bus.y1), "Y");
        }
    }

    // The load's drain is fenced off from the bus by the poly pads on li1, so it comes down on met1.
    let load = p_straps[2];
    let x = (load.x0 + load.x1) / 2;
    let top = template.height - template.rail_width / 2 - MET1_SPACE - MET1_OVER_MCON_END - MCON / 2;
    assert!(top - MCON / 2 >= load.y0);
    for yc in [y, top] {
        cell.add(Layer::Mcon, Rect::centred(x, yc, MCON, MCON), Some("Y"));
    }
    let half = MCON / 2 + MET1_OVER_MCON;
    let end = MCON / 2 + MET1_OVER_MCON_END;
    cell.add(Layer::Met1, Rect::new(x - half, y - end, x + half, top + end), Some("Y"));

    // INVERTED ENABLE
    // ENB climbs on site 0, left of the EN pad, and passes above that pad to the load's gate.
    let n_enb = n_straps[0];
    let p_enb = p_straps[0];
    let side = template.site_x(0) - LI_WIDTH / 2;
    cell.li(Rect::new(side, n_enb.y1 - LI_WIDTH, n_enb.x1, n_enb.y1), "ENB");
    cell.li(Rect::new(side, n_enb.y1 - LI_WIDTH, side + LI_WIDTH, p_enb.y0 + LI_WIDTH), "ENB");
    cell.li(Rect::new(side, p_enb.y0, p_enb.x1, p_enb.y0 + LI_WIDTH), "ENB");
    let enb_y = template.track_y(HIGH_TRACK);
    cell.li(Rect::new(side, enb_y - LI_WIDTH / 2, pads[1].x1, enb_y + LI_WIDTH / 2), "ENB");

    cell.npc();
    for (gate, net) in GATES.iter().enumerate() {
        if *net != "ENB" {
            cell.signal_pin(net, Direction::Input, gate as u32 + 1, track_of(gate));
        }
    }
    cell.signal_pin("Y", Direction::Output, 10, Y_TRACK);
    cell.body_pins();
    cell.finish()
}
