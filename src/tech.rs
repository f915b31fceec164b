use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

/// A GDS layer of the kit, named as the kit names it.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    NwellLabel,
    NwellPin,
    PwellLabel,
    PwellPin,
    Diff,
    Tap,
    Poly,
    Licon1,
    Npc,
    Li1,
    Li1Label,
    Li1Pin,
    Mcon,
    Met1,
    Met1Label,
    Met1Pin,
    Via,
    Met2,
    Met2Label,
    Met2Pin,
    Via2,
    Met3,
    Met3Label,
    Met3Pin,
    Nsdm,
    Psdm,
    AreaidSc,
    PrBoundary,
}

// LAYER TABLE
// (layer, kit name, purpose, GDS layer, GDS datatype)
pub const LAYERS: &[(Layer, &str, &str, i16, i16)] = &[
    (Layer::Nwell, "nwell", "drawing", 64, 20),
    (Layer::NwellLabel, "nwell", "label", 64, 5),
    (Layer::NwellPin, "nwell", "pin", 64, 16),
    (Layer::PwellLabel, "pwell", "label", 64, 59),
    (Layer::PwellPin, "pwell", "pin", 122, 16),
    (Layer::Diff, "diff", "drawing", 65, 20),
    (Layer::Tap, "tap", "drawing", 65, 44),
    (Layer::Poly, "poly", "drawing", 66, 20),
    (Layer::Licon1, "licon1", "drawing", 66, 44),
    (Layer::Npc, "npc", "drawing", 95, 20),
    (Layer::Li1, "li1", "drawing", 67, 20),
    (Layer::Li1Label, "li1", "label", 67, 5),
    (Layer::Li1Pin, "li1", "pin", 67, 16),
    (Layer::Mcon, "mcon", "drawing", 67, 44),
    (Layer::Met1, "met1", "drawing", 68, 20),
    (Layer::Met1Label, "met1", "label", 68, 5),
    (Layer::Met1Pin, "met1", "pin", 68, 16),
    (Layer::Via, "via", "drawing", 68, 44),
    (Layer::Met2, "met2", "drawing", 69, 20),
    (Layer::Met2Label, "met2", "label", 69, 5),
    (Layer::Met2Pin, "met2", "pin", 69, 16),
    (Layer::Via2, "via2", "drawing", 69, 44),
    (Layer::Met3, "met3", "drawing", 70, 20),
    (Layer::Met3Label, "met3", "label", 70, 5),
    (Layer::Met3Pin, "met3", "pin", 70, 16),
    (Layer::Nsdm, "nsdm", "drawing", 93, 44),
    (Layer::Psdm, "psdm", "drawing", 94, 20),
    (Layer::AreaidSc, "areaid.sc", "identifier", 81, 4),
    (Layer::PrBoundary, "prBoundary", "boundary", 235, 4),
];

impl Layer {
    fn entry(self) -> &'static (Layer, &'static str, &'static str, i16, i16) {
        LAYERS.iter().find(|entry| entry.0 == self).expect("every layer is in the table")
    }

    pub fn gds(self) -> (i16, i16) {
        let entry = self.entry();
        (entry.3, entry.4)
    }

    pub fn kit_name(self) -> &'static str {
        self.entry().1
    }

    /// The LEF layer name of a routing or well layer.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li1 => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Nwell => Some("nwell"),
            _ => None,
        }
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let entry = self.entry();
        write!(f, "{}.{}", entry.1, entry.2)
    }
}

// DESIGN RULES
// Lengths in nm, named by the kit's periphery rules.
pub const GRID: i32 = 5;
pub const POLY_WIDTH: i32 = 150; // poly.1a
pub const POLY_SPACE: i32 = 210; // poly.2
pub const POLY_ENDCAP: i32 = 130; // poly.8
pub const DIFF_PAST_GATE: i32 = 250; // poly.7
pub const DIFF_SPACE: i32 = 270; // diff/tap.3
pub const FET_MIN_WIDTH: i32 = 420; // diff/tap.2
pub const NDIFF_TO_NWELL: i32 = 340; // diff/tap.9
pub const NWELL_OVER_PDIFF: i32 = 180; // diff/tap.8
pub const NWELL_OVER_NTAP: i32 = 180; // diff/tap.10
pub const PTAP_TO_NWELL: i32 = 130; // diff/tap.11
pub const SDM_OVER_DIFF: i32 = 125; // nsd.5a, psd.5a
pub const SDM_WIDTH: i32 = 380; // nsdm.2, psdm.2
pub const LICON: i32 = 170; // licon.1
pub const LICON_SPACE: i32 = 170; // licon.2
pub const DIFF_OVER_LICON: i32 = 40; // licon.5a
pub const DIFF_OVER_LICON_END: i32 = 60; // licon.5c
pub const TAP_OVER_LICON_END: i32 = 120; // licon.7
pub const POLY_OVER_LICON: i32 = 50; // licon.8
pub const POLY_OVER_LICON_END: i32 = 80; // licon.8a
pub const LICON_TO_GATE: i32 = 55; // licon.11
pub const POLY_LICON_TO_DIFF: i32 = 190; // licon.14
pub const POLY_LICON_TO_PDIFF: i32 = 235; // licon.9 with psdm.5a
pub const NPC_OVER_LICON: i32 = 100; // licon.15
pub const NPC_TO_DIFF_LICON: i32 = 90; // licon.4
pub const LI_WIDTH: i32 = 170; // li.1
pub const LI_SPACE: i32 = 170; // li.3
pub const LI_OVER_LICON_END: i32 = 80; // li.5
pub const MCON: i32 = 170; // ct.1
pub const MCON_SPACE: i32 = 190; // ct.2
pub const MET1_OVER_MCON: i32 = 30; // m1.4
pub const MET1_OVER_MCON_END: i32 = 60; // m1.5
pub const MET1_WIDTH: i32 = 140; // m1.1
pub const MET1_SPACE: i32 = 140; // m1.2
pub const MET1_AREA: i64 = 83_000; // m1.6, in nm squared
pub const VIA: i32 = 150; // via.1a
pub const VIA_SPACE: i32 = 170; // via.2
pub const MET1_OVER_VIA: i32 = 55; // via.4a
pub const MET1_OVER_VIA_END: i32 = 85; // via.5a
pub const MET2_OVER_VIA: i32 = 55; // m2.4
pub const MET2_OVER_VIA_END: i32 = 85; // m2.5
pub const MET2_WIDTH: i32 = 140; // m2.1
pub const MET2_SPACE: i32 = 140; // m2.2
pub const MET2_AREA: i64 = 67_600; // m2.6, in nm squared
pub const VIA2: i32 = 200; // via2.1a
pub const VIA2_SPACE: i32 = 200; // via2.2
pub const MET2_OVER_VIA2: i32 = 40; // via2.4
pub const MET2_OVER_VIA2_END: i32 = 85; // via2.4a
pub const MET3_OVER_VIA2: i32 = 65; // m3.4
pub const MET3_WIDTH: i32 = 300; // m3.1
pub const MET3_SPACE: i32 = 300; // m3.2
pub const MET3_AREA: i64 = 240_000; // m3.6, in nm squared

/// Checks the layer table against the kit's KLayout layer map, so a wrong number fails before any GDS is written.
pub fn check_against_kit(pdk_root: &Path) -> Result<(), String> {
    let map = pdk_root.join("sky130A/libs.tech/klayout/tech/sky130A.map");
    let text = std::fs::read_to_string(&map)
        .map_err(|error| format!("kit layer map {}: {}", map.display(), error))?;

    let mut drawn: BTreeMap<String, (i16, i16)> = BTreeMap::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 4 {
            continue;
        }
        let (Ok(layer), Ok(datatype)) = (words[2].parse::<i16>(), words[3].parse::<i16>()) else {
            continue;
        };
        for purpose in words[1].split(',') {
            drawn.insert(format!("{} {}", words[0], purpose), (layer, datatype));
        }
    }

    let checked = [
        (Layer::Li1, "li1 NET"),
        (Layer::Li1Pin, "li1 PIN"),
        (Layer::Mcon, "mcon VIA"),
        (Layer::Met1, "met1 NET"),
        (Layer::Met1Pin, "met1 PIN"),
        (Layer::Via, "via VIA"),
        (Layer::Met2, "met2 NET"),
        (Layer::Met2Pin, "met2 PIN"),
        (Layer::Via2, "via2 VIA"),
        (Layer::Met3, "met3 NET"),
        (Layer::Met3Pin, "met3 PIN"),
        (Layer::NwellPin, "nwell LEFPIN"),
        (Layer::PwellPin, "pwell LEFPIN"),
    ];
    for (layer, key) in checked {
        match drawn.get(key) {
            Some(&found) if found == layer.gds() => {}
            Some(found) => {
                return Err(format!(
                    "layer {} is {:?} here but {:?} in {}",
                    layer,
                    layer.gds(),
                    found,
                    map.display()
                ))
            }
            None => return Err(format!("{} has no entry '{}'", map.display(), key)),
        }
    }
    Ok(())
}
