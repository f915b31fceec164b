mod buf2;
mod dff;
mod dlytrim;
pub mod inv;
mod inv4;
mod nor2b;
mod pnor8en;
mod tap;

use crate::layout::{Cell, CellClass, Direction, Pin, Rect, Shape, Use};
use crate::tech::*;
use crate::template::Template;

/// Row cells that the generators draw, in build order.
pub const NAMES: &[&str] = &["ke12_inv_1", "ke12_inv_4", "ke12_buf_2", "ke12_nor2b_1", "ke12_dlytrim_1", "ke12_pnor8en_1", "ke12_dff_1", "ke12_tap_1"];

pub fn build(name: &str, template: &Template) -> Result<Cell, String> {
    let cell = match name {
        "ke12_inv_1" => inv::build(template),
        "ke12_inv_4" => inv4::build(template),
        "ke12_buf_2" => buf2::build(template),
        "ke12_nor2b_1" => nor2b::build(template),
        "ke12_pnor8en_1" => pnor8en::build(template),
        "ke12_tap_1" => tap::build(template),
        "ke12_dlytrim_1" => dlytrim::build(template),
        "ke12_dff_1" => dff::build(template),
        _ => return Err(format!("unknown cell '{}' (cells: {})", name, NAMES.join(", "))),
    };
    Ok(cell)
}

/// Contact column x of a strip whose first column sits on the first inner site edge.
pub fn column_x(template: &Template, column: i32) -> i32 {
    (column + 1) * template.site_width
}

/// Gate x between columns `gate` and `gate + 1`.
pub fn gate_x(template: &Template, gate: i32) -> i32 {
    column_x(template, gate) + template.site_width / 2
}

/// Gate lengths of every transistor (nm).
pub const GATE_LENGTH: i32 = POLY_WIDTH;

/// Geometry shared by the generators, derived from the template and the rules.
pub struct Builder<'a> {
    pub template: &'a Template,
    pub cell: Cell,
}

impl<'a> Builder<'a> {
    pub fn new(template: &'a Template, name: &str, sites: i32, class: CellClass) -> Builder<'a> {
        Builder {
            template,
            cell: Cell {
                name: name.to_string(),
                width: sites * template.site_width,
                height: template.height,
                class,
                shapes: Vec::new(),
                pins: Vec::new(),
            },
        }
    }

    pub fn width(&self) -> i32 {
        self.cell.width
    }

    pub fn height(&self) -> i32 {
        self.cell.height
    }

    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.cell.shapes.push(Shape {
            layer,
            rect,
            net: net.map(str::to_string),
        });
    }

    pub fn li(&mut self, rect: Rect, net: &str) {
        self.add(Layer::Li1, rect, Some(net));
    }

    /// Lowest edge of an nfet diffusion: its drain contacts' li1 keeps li.3 from the VGND rail.
    pub fn ndiff_bottom(&self) -> i32 {
        self.template.rail_li_width / 2 + LI_SPACE + LI_OVER_LICON_END - DIFF_OVER_LICON_END
    }

    /// Highest edge of a pfet diffusion, the mirror of ndiff_bottom.
    pub fn pdiff_top(&self) -> i32 {
        self.height() - self.ndiff_bottom()
    }

    // FRAME

    /// Rails, mcons, markers and the VPWR and VGND pins, common to every row cell.
    pub fn rails(&mut self) {
        let width = self.width();
        let height = self.height();
        let half = self.template.rail_width / 2;
        let li_half = self.template.rail_li_width / 2;

        for (net, y) in [("VGND", 0), ("VPWR", height)] {
            self.add(Layer::Met1, Rect::new(0, y - half, width, y + half), Some(net));
            self.add(Layer::Li1, Rect::new(0, y - li_half, width, y + li_half), Some(net));
            let mut x = self.template.rail_mcon_pitch / 2;
            while x < width {
                self.add(Layer::Mcon, Rect::centred(x, y, MCON, MCON), Some(net));
                x += self.template.rail_mcon_pitch;
            }
            let use_ = if net == "VGND" { Use::Ground } else { Use::Power };
            self.cell.pins.push(Pin {
                name: net.to_string(),
                direction: Direction::Inout,
                use_,
                layer: Layer::Met1,
                rect: Rect::new(0, y - half, width, y + half),
            });
        }

        if self.template.areaid_sc {
            self.add(Layer::AreaidSc, self.cell.outline(), None);
        }
        if self.template.pr_boundary {
            self.add(Layer::PrBoundary, self.cell.outline(), None);
        }
    }

    /// Body pins, labelled where the kit's row cells label them: VPB in the nwell at the upper
    /// edge, VNB in the substrate at the lower edge.
    pub fn body_pins(&mut self) {
        let x = self.template.site_x(0);
        let height = self.height();
        self.cell.pins.push(Pin {
            name: "VPB".to_string(),
            direction: Direction::Inout,
            use_: Use::Power,
            layer: Layer::Nwell,
            rect: Rect::centred(x, height, LICON, LICON),
        });
        self.cell.pins.push(Pin {
            name: "VNB".to_string(),
            direction: Direction::Inout,
            use_: Use::Ground,
            layer: Layer::PwellPin,
            rect: Rect::centred(x, 0, LICON, LICON),
        });
    }

    /// Nwell and implants of a logic cell, at the template's fixed edges.
    pub fn logic_wells(&mut self) {
        let width = self.width();
        let height = self.height();
        let t = self.template;
        let nwell = Rect::new(
            -t.nwell_overhang,
            t.nwell_bottom,
            width + t.nwell_overhang,
            height + t.nwell_overhang,
        );
        let nsdm = Rect::new(0, -t.implant_overhang, width, t.implant_boundary);
        let psdm = Rect::new(0, t.implant_boundary, width, height + t.implant_overhang);
        self.add(Layer::Nwell, nwell, Some("VPB"));
        self.add(Layer::Nsdm, nsdm, None);
        self.add(Layer::Psdm, psdm, None);
    }

    // DEVICES

    pub fn column_x(&self, column: i32) -> i32 {
        column_x(self.template, column)
    }

    pub fn gate_x(&self, gate: i32) -> i32 {
        gate_x(self.template, gate)
    }

    /// A diffusion strip over columns 0 to `columns - 1`, from y0 to y1.
    pub fn strip(&mut self, columns: i32, y0: i32, y1: i32) {
        self.strip_between(0, columns - 1, y0, y1);
    }

    /// A diffusion strip over columns `first` to `last`, from y0 to y1.
    pub fn strip_between(&mut self, first: i32, last: i32, y0: i32, y1: i32) {
        let reach = LICON / 2 + DIFF_OVER_LICON_END;
        let rect = Rect::new(self.column_x(first) - reach, y0, self.column_x(last) + reach, y1);
        self.add(Layer::Diff, rect, None);
    }

    /// A poly gate line crossing both strips.
    pub fn gate(&mut self, gate: i32, y0: i32, y1: i32) {
        let x = self.gate_x(gate);
        self.add(
            Layer::Poly,
            Rect::new(x - GATE_LENGTH / 2, y0 - POLY_ENDCAP, x + GATE_LENGTH / 2, y1 + POLY_ENDCAP),
            None,
        );
    }

    /// A poly gate over one strip only, from its endcap below y0 up to a poly contact centred at contact_y.
    pub fn gate_to_contact(&mut self, gate: i32, y0: i32, contact_y: i32) {
        let x = self.gate_x(gate);
        self.add(
            Layer::Poly,
            Rect::new(x - GATE_LENGTH / 2, y0 - POLY_ENDCAP, x + GATE_LENGTH / 2, contact_y),
            None,
        );
    }

    /// Diffusion contacts of one column, centred in the band y0..y1, and their li1 strap.
    pub fn diff_contacts(&mut self, column: i32, y0: i32, y1: i32, net: &str) -> Rect {
        let x = self.column_x(column);
        let usable = y1 - y0 - 2 * DIFF_OVER_LICON_END;
        let count = ((usable + LICON_SPACE) / (LICON + LICON_SPACE)).max(1);
        let span = count * LICON + (count - 1) * LICON_SPACE;
        let start = y0 + (y1 - y0 - span) / 2 / GRID * GRID;
        for index in 0..count {
            let bottom = start + index * (LICON + LICON_SPACE);
            self.add(Layer::Licon1, Rect::new(x - LICON / 2, bottom, x + LICON / 2, bottom + LICON), Some(net));
        }
        let strap = Rect::new(
            x - LI_WIDTH / 2,
            start - LI_OVER_LICON_END,
            x + LI_WIDTH / 2,
            start + span + LI_OVER_LICON_END,
        );
        self.li(strap, net);
        strap
    }

    /// Contacts every column of a strip that has a net, and ties VGND columns to the lower rail
    /// and VPWR columns to the upper one.
    pub fn strip_contacts(&mut self, y0: i32, y1: i32, nets: Columns) -> Vec<Option<Rect>> {
        let mut straps = Vec::new();
        for (column, net) in nets.iter().enumerate() {
            straps.push(net.map(|net| {
                let strap = self.diff_contacts(column as i32, y0, y1, net);
                match net {
                    "VGND" => self.li(Rect::new(strap.x0, 0, strap.x1, strap.y1), net),
                    "VPWR" => self.li(Rect::new(strap.x0, strap.y0, strap.x1, self.height()), net),
                    _ => {}
                }
                strap
            }));
        }
        straps
    }

    /// A poly contact on gate `gate` centred at yc, with its poly pad and a vertical li1 pad.
    pub fn poly_contact(&mut self, gate: i32, yc: i32, net: &str) -> Rect {
        let x = self.gate_x(gate);
        let licon = Rect::centred(x, yc, LICON, LICON);
        self.add(Layer::Licon1, licon, Some(net));
        self.add(Layer::Poly, licon.grow(POLY_OVER_LICON, POLY_OVER_LICON_END), None);
        let pad = licon.grow(0, LI_OVER_LICON_END);
        self.li(pad, net);
        pad
    }

    /// One npc shape over every poly contact of the cell, so that neighbouring cuts merge.
    pub fn npc(&mut self) {
        self.npc_split(i32::MAX);
    }

    /// Nitride poly cut in two boxes, one over the poly contacts left of x and one over those
    /// right of it, so that diffusion contacts between the two groups may come nearer the
    /// middle of the cell than one box over all of them allows (licon.4).
    pub fn npc_split(&mut self, x: i32) {
        let contacts: Vec<Rect> = self
            .cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Licon1)
            .map(|shape| shape.rect)
            .filter(|licon| {
                self.cell
                    .shapes
                    .iter()
                    .any(|other| other.layer == Layer::Poly && other.rect.contains(licon))
            })
            .collect();
        for group in [contacts.iter().filter(|rect| (rect.x0 + rect.x1) / 2 < x).collect::<Vec<_>>(), contacts.iter().filter(|rect| (rect.x0 + rect.x1) / 2 >= x).collect()] {
            if group.is_empty() {
                continue;
            }
            let x0 = group.iter().map(|rect| rect.x0).min().unwrap();
            let y0 = group.iter().map(|rect| rect.y0).min().unwrap();
            let x1 = group.iter().map(|rect| rect.x1).max().unwrap();
            let y1 = group.iter().map(|rect| rect.y1).max().unwrap();
            self.add(Layer::Npc, Rect::new(x0, y0, x1, y1).grow(NPC_OVER_LICON, NPC_OVER_LICON), None);
        }
    }

    // PINS

    /// A signal pin on li1, centred on site `site` and track `track`. It must lie on li1 of its net.
    pub fn signal_pin(&mut self, name: &str, direction: Direction, site: u32, track: u32) {
        let rect = Rect::centred(self.template.site_x(site), self.template.track_y(track), LICON, LICON);
        let on_net = self
            .cell
            .on(Layer::Li1)
            .any(|shape| shape.net.as_deref() == Some(name) && shape.rect.contains(&rect));
        assert!(on_net, "{}: pin {} at site {} track {} is off its li1", self.cell.name, name, site, track);
        self.cell.pins.push(Pin {
            name: name.to_string(),
            direction,
            use_: Use::Signal,
            layer: Layer::Li1,
            rect,
        });
    }

    pub fn finish(self) -> Cell {
        self.cell
    }
}

/// Contact columns of an nfet or pfet strip and the net of each (None: no contact).
pub type Columns<'n> = &'n [Option<&'n str>];

/// Draws both strips of a static gate: nfets from ndiff_bottom up `n_width`, pfets from
/// pdiff_top down `p_width`, every column contacted where it has a net, and sources on
/// the rails joined to them.
pub fn complementary(builder: &mut Builder, n_width: i32, p_width: i32, n: Columns, p: Columns) -> (Vec<Option<Rect>>, Vec<Option<Rect>>) {
    assert!(n_width >= FET_MIN_WIDTH && p_width >= FET_MIN_WIDTH);
    let n0 = builder.ndiff_bottom();
    let n1 = n0 + n_width;
    let p1 = builder.pdiff_top();
    let p0 = p1 - p_width;
    let columns = n.len() as i32;

    builder.strip(columns, n0, n1);
    builder.strip(columns, p0, p1);
    for gate in 0..columns - 1 {
        builder.gate(gate, n0, p1);
    }

    let n_straps = builder.strip_contacts(n0, n1, n);
    let p_straps = builder.strip_contacts(p0, p1, p);
    (n_straps, p_straps)
}
