use lef21::{
    LefCoreClassType, LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary,
    LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape,
    LefSite, LefSiteClass, LefSymmetry, LefUnits,
};
use std::collections::BTreeMap;

use crate::layout::{Cell, CellClass, Direction, Rect, Use};
use crate::tech::Layer;
use crate::template::Template;

fn um(nm: i32) -> LefDecimal {
    LefDecimal::new(nm as i64, 3).normalize()
}

fn rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(rect.x0), um(rect.y0)),
        LefPoint::new(um(rect.x1), um(rect.y1)),
    ))
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects.iter().map(rect).collect(),
        ..Default::default()
    }
}

fn header() -> LefLibrary {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(LefUnits {
        database_microns: Some(LefDbuPerMicron::try_new(LefDecimal::new(1000, 0)).expect("1000 is a valid DBU")),
        ..Default::default()
    });
    library
}

pub fn site(template: &Template) -> LefLibrary {
    let mut library = header();
    library.sites.push(LefSite {
        name: template.site_name.clone(),
        class: LefSiteClass::Core,
        symmetry: Some(vec![LefSymmetry::Y]),
        size: (um(template.site_width), um(template.height)),
        row_pattern: Default::default(),
    });
    library
}

/// The abstract of one row cell or block: pins on their own shapes, every other li1 and met1 shape as OBS.
pub fn abstract_of(cell: &Cell, template: &Template) -> LefLibrary {
    let mut lef = LefMacro::new(&cell.name);
    lef.class = Some(match cell.class {
        CellClass::Core => LefMacroClass::Core { tp: None },
        CellClass::WellTap => LefMacroClass::Core { tp: Some(LefCoreClassType::WellTap) },
        CellClass::Spacer => LefMacroClass::Core { tp: Some(LefCoreClassType::Spacer) },
        CellClass::Block => LefMacroClass::Block { tp: None },
    });
    lef.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(um(0), um(0))),
        orient: Default::default(),
    });
    lef.origin = Some(LefPoint::new(um(0), um(0)));
    lef.size = Some((um(cell.width), um(cell.height)));
    lef.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    if cell.class != CellClass::Block {
        lef.site = Some(template.site_name.clone());
    }

    let mut pinned: Vec<(Layer, Rect)> = Vec::new();
    let mut pins: Vec<_> = cell.pins.iter().collect();
    pins.sort_by(|a, b| a.name.cmp(&b.name));
    for pin in pins {
        let layer_name = pin.layer.lef_name().unwrap_or("pwell");
        let mut rects: Vec<Rect> = match pin.use_ {
            Use::Signal => cell
                .on(pin.layer)
                .filter(|shape| shape.net.as_deref() == Some(pin.name.as_str()))
                .map(|shape| shape.rect)
                .collect(),
            _ => vec![pin.rect],
        };
        rects.sort();
        rects.dedup();
        pinned.extend(rects.iter().map(|rect| (pin.layer, *rect)));

        lef.pins.push(LefPin {
            name: pin.name.clone(),
            direction: Some(match pin.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match pin.use_ {
                Use::Signal => LefPinUse::Signal,
                Use::Power => LefPinUse::Power,
                Use::Ground => LefPinUse::Ground,
            }),
            shape: match pin.use_ {
                Use::Signal => None,
                _ if pin.layer == Layer::Met1 => Some(LefPinShape::Abutment),
                _ => None,
            },
            ports: vec![LefPort {
                class: None,
                layers: vec![geometries(layer_name, &rects)],
            }],
            ..Default::default()
        });
    }

    // OBSTRUCTIONS
    let mut obstructions: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for layer in [Layer::Li1, Layer::Met1, Layer::Met2, Layer::Met3] {
        for shape in cell.on(layer) {
            let covered = pinned.iter().any(|(pin_layer, rect)| *pin_layer == layer && *rect == shape.rect);
            if !covered {
                obstructions.entry(layer.lef_name().unwrap()).or_default().push(shape.rect);
            }
        }
    }
    for (layer, mut rects) in obstructions {
        rects.sort();
        rects.dedup();
        lef.obs.push(geometries(layer, &rects));
    }

    let mut library = header();
    library.macros.push(lef);
    library
}

pub fn to_string(library: &LefLibrary, what: &str) -> Result<String, String> {
    let text = library
        .to_string()
        .map_err(|error| format!("{}: cannot write LEF: {:?}", what, error))?;

    // lef21 0.2 ends the MACRO and SITE lines and their END lines with a semicolon, which the
    // LEF syntax does not have, and writes a site's class as "CLASS CORE;" with no blank before
    // the semicolon, which OpenROAD's reader takes as one token. Both are mended here, and
    // trailing blanks go too.
    let mut fixed = String::with_capacity(text.len());
    for line in text.lines() {
        let line = line.trim_end();
        let words: Vec<&str> = line.split_whitespace().collect();
        let top_level = !line.starts_with(char::is_whitespace);
        let named = top_level
            && matches!(words.as_slice(), ["MACRO" | "SITE" | "END", name, ";"] if *name != "UNITS" && *name != "LIBRARY");
        if named {
            fixed.push_str(line.trim_end_matches(';').trim_end());
        } else if let Some(body) = line.strip_suffix(';').filter(|body| !body.ends_with(char::is_whitespace)) {
            fixed.push_str(body);
            fixed.push_str(" ;");
        } else {
            fixed.push_str(line);
        }
        fixed.push('\n');
    }
    Ok(fixed)
}
