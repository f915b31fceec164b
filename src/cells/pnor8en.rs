use super::Builder;
use crate::layout::{Cell, CellClass, Direction, Rect};
use crate::tech::*;
use crate::template::Template;

pub const N_WIDTH: i32 = 990;
pub const P_WIDTH: i32 = 420; // EN inverter
pub const LOAD_WIDTH: i32 = 420; // about six times weaker than one pull-down

/// Gates left to right over the nfet strip: the EN inverter, then the pull-downs. Gate 9 is left
/// empty, and gate 10 carries the clamp and the load.
const GATES: [&str; 9] = ["EN", "A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7"];
const LOAD_GATE: i32 = 10;
const N_COLUMNS: [&str; 12] = ["ENB", "VGND", "Y", "VGND", "Y", "VGND", "Y", "VGND", "Y", "VGND", "VGND", "Y"];
const P_COLUMNS: [Option<&str>; 12] = [
    Some("ENB"), Some("VPWR"), None, None, None, None, None, None, None, None, Some("VPWR"), Some("Y"),
];

const Y_TRACK: u32 = 4;
const LOW_TRACK: u32 = 5;
const HIGH_TRACK: u32 = 7;

pub fn build(template: &Template) -> Cell {
    let mut cell = Builder::new(template, "ke12_pnor8en_1", 13, CellClass::Core);
    cell.rails();
    cell.logic_wells();

    // STRIPS
    // The load has its own pfet strip at the right end, so it can grow down into the mid region
    // without meeting the EN inverter or a pull-down pad.
    let n0 = cell.ndiff_bottom();
    let n1 = n0 + N_WIDTH;
    let p1 = cell.pdiff_top();
    let p0 = p1 - P_WIDTH;
    let load0 = p1 - LOAD_WIDTH;
    assert!(LOAD_WIDTH >= FET_MIN_WIDTH);
    cell.strip(N_COLUMNS.len() as i32, n0, n1);
    cell.strip(2, p0, p1);
    cell.strip_between(LOAD_GATE, LOAD_GATE + 1, load0, p1);

    let n_straps: Vec<Rect> = cell.strip_contacts(n0, n1, &N_COLUMNS.map(Some)).into_iter().flatten().collect();
    let inverter_straps = cell.strip_contacts(p0, p1, &P_COLUMNS[..2]);
    let load_straps = cell.strip_contacts(load0, p1, &[&[None; 10][..], &P_COLUMNS[10..]].concat());
    let p_enb = inverter_straps[0].unwrap();
    let load_vpwr = load_straps[10].unwrap();
    let load_y = load_straps[11].unwrap();

    // OUTPUT BUS
    // The drain columns join on an li1 bus above the nfet strip, under every poly pad.
    let y = template.track_y(Y_TRACK);
    let right_side = template.site_x(12) + LI_WIDTH / 2;
    let first = N_COLUMNS.iter().position(|net| *net == "Y").unwrap();
    let bus = Rect::new(n_straps[first].x0, y - LI_WIDTH / 2, right_side, y + LI_WIDTH / 2);
    let vgnd_top = n_straps.iter().zip(N_COLUMNS).filter(|(_, net)| *net == "VGND").map(|(strap, _)| strap.y1).max();
    assert!(bus.y0 >= vgnd_top.unwrap() + LI_SPACE);
    cell.li(bus, "Y");
    for (strap, net) in n_straps.iter().zip(N_COLUMNS) {
        if net == "Y" {
            cell.li(Rect::new(strap.x0, strap.y0, strap.x1, bus.y1), "Y");
        }
    }

    // The load's drain comes down on site 12, right of the clamp's poly pad.
    cell.li(Rect::new(right_side - LI_WIDTH, bus.y0, right_side, load_y.y0 + LI_WIDTH), "Y");
    cell.li(Rect::new(load_y.x0, load_y.y0, right_side, load_y.y0 + LI_WIDTH), "Y");

    // GATES
    // Pull-down pads alternate between a low and a high track, because pads side by side on one
    // track are closer than poly.2. Low pads lie across the gate to keep li.3 from the bus.
    let low_y = template.track_y(LOW_TRACK);
    let track_of = |gate: usize| if gate % 2 == 0 { HIGH_TRACK } else { LOW_TRACK };
    let mut contacts = Vec::new();
    let mut high_top = 0;
    for (gate, net) in GATES.iter().enumerate() {
        let yc = template.track_y(track_of(gate));
        if gate == 0 {
            cell.gate(0, n0, p1);
        } else {
            cell.gate_to_contact(gate as i32, n0, yc);
        }
        let licon = Rect::centred(cell.gate_x(gate as i32), yc, LICON, LICON);
        if yc == low_y {
            let across = licon.grow(LI_OVER_LICON_END, 0);
            assert!(across.y0 >= bus.y1 + LI_SPACE);
            cell.add(Layer::Licon1, licon, Some(net));
            cell.add(Layer::Poly, licon.grow(POLY_OVER_LICON, POLY_OVER_LICON_END), None);
            cell.li(across, net);
        } else {
            high_top = cell.poly_contact(gate as i32, yc, net).y1;
        }
        contacts.push(licon);
    }

    // The clamp and load gate takes its contact as low as the bus allows, clear of the widest load.
    cell.gate(LOAD_GATE, n0, p1);
    let enb_y = bus.y1 + LI_SPACE + LI_OVER_LICON_END + LICON / 2;
    assert!(enb_y + LICON / 2 + POLY_LICON_TO_PDIFF <= load0, "load pfet too wide for the clamp's poly contact");
    let enb_pad = cell.poly_contact(LOAD_GATE, enb_y, "ENB");
    let enb_contact = Rect::centred(cell.gate_x(LOAD_GATE), enb_y, LICON, LICON);

    for group in [&contacts[..], &[enb_contact][..]] {
        let x0 = group.iter().map(|rect| rect.x0).min().unwrap();
        let y0 = group.iter().map(|rect| rect.y0).min().unwrap();
        let x1 = group.iter().map(|rect| rect.x1).max().unwrap();
        let y1 = group.iter().map(|rect| rect.y1).max().unwrap();
        cell.add(Layer::Npc, Rect::new(x0, y0, x1, y1).grow(NPC_OVER_LICON, NPC_OVER_LICON), None);
    }

    // INVERTED ENABLE
    // ENB climbs on site 0, runs right above the high pads and below the inverter's pfet straps,
    // and drops left of the load to the clamp's pad.
    let n_enb = n_straps[0];
    let left_side = template.site_x(0) - LI_WIDTH / 2;
    cell.li(Rect::new(left_side, n_enb.y1 - LI_WIDTH, n_enb.x1, n_enb.y1), "ENB");
    cell.li(Rect::new(left_side, n_enb.y1 - LI_WIDTH, left_side + LI_WIDTH, p_enb.y0 + LI_WIDTH), "ENB");
    cell.li(Rect::new(left_side, p_enb.y0, p_enb.x1, p_enb.y0 + LI_WIDTH), "ENB");

    let route_y0 = high_top + LI_SPACE;
    let drop_x1 = load_vpwr.x0 - LI_SPACE;
    assert!(route_y0 + LI_WIDTH + LI_SPACE <= p_enb.y0);
    assert!(drop_x1 - LI_WIDTH >= cell.gate_x(GATES.len() as i32 - 1) + LI_WIDTH / 2 + LI_SPACE);
    cell.li(Rect::new(left_side, route_y0, drop_x1, route_y0 + LI_WIDTH), "ENB");
    cell.li(Rect::new(drop_x1 - LI_WIDTH, enb_y - LI_WIDTH / 2, drop_x1, route_y0 + LI_WIDTH), "ENB");
    cell.li(Rect::new(drop_x1 - LI_WIDTH, enb_y - LI_WIDTH / 2, enb_pad.x1, enb_y + LI_WIDTH / 2), "ENB");
    assert!(enb_y + LI_WIDTH / 2 + LI_SPACE <= load_vpwr.y0);

    // PINS
    for (gate, net) in GATES.iter().enumerate() {
        cell.signal_pin(net, Direction::Input, gate as u32 + 1, track_of(gate));
    }
    cell.signal_pin("Y", Direction::Output, 10, Y_TRACK);
    cell.body_pins();
    cell.finish()
}
