use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary};

use crate::layout::Rect;
use crate::tech::Layer;

/// Magic's technology file in the kit, whose extract section holds the sheet and contact values.
pub fn tech_file(pdk_root: &Path) -> PathBuf {
    pdk_root.join("sky130A/libs.tech/magic/sky130A.tech")
}

// KIT VALUES

/// Nominal extraction values, in ohms.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct KitValues {
    pub li_sheet: f64,     // per square of li1
    pub nsc_contact: f64,  // per licon on an n+ tap
    pub psc_contact: f64,  // per licon on a p+ tap
    pub mcon_contact: f64, // per mcon
}

pub fn read_kit_values(path: &Path) -> Result<KitValues, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| format!("kit technology file {}: {}", path.display(), error))?;
    kit_values(&text).map_err(|error| format!("{}: {}", path.display(), error))
}

/// Reads the values of the nominal variant, "()", from the first style of the extract section.
pub fn kit_values(text: &str) -> Result<KitValues, String> {
    let entries = extract_entries(text)?;
    let value = |key: &str| -> Result<f64, String> {
        let raw = entries
            .get(key)
            .ok_or_else(|| format!("extract section has no nominal '{}'", key))?;
        match raw.parse::<f64>() {
            Ok(milliohm) if milliohm.is_finite() && milliohm > 0.0 => Ok(milliohm / 1000.0),
            _ => Err(format!("extract value '{}' is '{}', not a number of milliohms", key, raw)),
        }
    };
    Ok(KitValues {
        li_sheet: value("resist allli/locali")?,
        nsc_contact: value("contact nsc")?,
        psc_contact: value("contact psc")?,
        mcon_contact: value("contact mcon")?,
    })
}

/// Every nominal `resist TYPE/PLANE` and `contact TYPE` entry, by single type, with its value as written.
fn extract_entries(text: &str) -> Result<BTreeMap<String, String>, String> {
    let mut entries = BTreeMap::new();
    let mut inside = false;
    let mut styles = 0;
    let mut nominal = true;

    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(&first) = words.first() else {
            continue;
        };
        if first.starts_with('#') {
            continue;
        }
        if !inside {
            inside = words == ["extract"];
            continue;
        }
        if words == ["end"] {
            return Ok(entries);
        }

        match first {
            // Later styles are for other extractors; Magic takes the first one by default.
            "style" => {
                styles += 1;
                if styles > 1 {
                    return Ok(entries);
                }
                nominal = true;
            }
            "variants" => {
                let list = words.get(1).copied().unwrap_or("");
                nominal = list == "*" || list.split(',').any(|variant| variant == "()");
            }
            "resist" | "contact" if nominal && words.len() >= 3 => {
                let (types, plane) = match words[1].split_once('/') {
                    Some((types, plane)) => (types, Some(plane)),
                    None => (words[1], None),
                };
                for name in types.trim_matches(|c| c == '(' || c == ')').split(',') {
                    let name = name.trim_start_matches('*');
                    let key = match plane {
                        Some(plane) => format!("{} {}/{}", first, name, plane),
                        None => format!("{} {}", first, name),
                    };
                    entries.entry(key).or_insert_with(|| words[2].to_string());
                }
            }
            _ => {}
        }
    }

    if inside {
        Err("extract section has no closing 'end'".to_string())
    } else {
        Err("technology file has no extract section".to_string())
    }
}

// LAYOUT

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Well {
    Nwell,
    Substrate,
}

impl Well {
    fn name(self) -> &'static str {
        match self {
            Well::Nwell => "nwell tap",
            Well::Substrate => "substrate tap",
        }
    }

    fn rail(self) -> &'static str {
        match self {
            Well::Nwell => "VPWR",
            Well::Substrate => "VGND",
        }
    }
}

/// The path of one tap from its met1 rail to the tap diffusion.
#[derive(Clone, Debug, PartialEq)]
pub struct TiePath {
    pub well: Well,
    pub tap: Rect,
    pub mcons: usize,
    pub licons: usize,
    pub strap_squares: f64,
    pub mcon_ohm: f64,
    pub strap_ohm: f64,
    pub licon_ohm: f64,
}

impl TiePath {
    pub fn ohm(&self) -> f64 {
        self.mcon_ohm + self.strap_ohm + self.licon_ohm
    }
}

/// The worst path of each kind of tap in a cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Ties {
    pub nwell: TiePath,
    pub substrate: TiePath,
}

pub fn read_ties(path: &Path, values: &KitValues) -> Result<Ties, String> {
    let bytes = std::fs::read(path).map_err(|error| format!("GDS {}: {}", path.display(), error))?;
    let library = GdsLibrary::from_bytes(bytes).map_err(|error| format!("{}: cannot read GDS: {:?}", path.display(), error))?;
    ties(&library, values).map_err(|error| format!("{}: {}", path.display(), error))
}

struct Shapes {
    rects: BTreeMap<(i16, i16), Vec<Rect>>,
    labels: Vec<(String, (i16, i16), i32, i32)>,
}

impl Shapes {
    fn on(&self, layer: Layer) -> &[Rect] {
        self.rects.get(&layer.gds()).map(Vec::as_slice).unwrap_or(&[])
    }
}

fn um(x: i32, y: i32) -> String {
    format!("({:.3}, {:.3}) um", x as f64 / 1000.0, y as f64 / 1000.0)
}

fn centre(rect: &Rect) -> (i32, i32) {
    ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// Touching edges count, since an abutted strap joins its rail.
fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn shapes(library: &GdsLibrary) -> Result<Shapes, String> {
    let structure = match library.structs.as_slice() {
        [structure] => structure,
        [] => return Err("GDS holds no cell".to_string()),
        more => return Err(format!("GDS holds {} cells; taps reads one flat cell", more.len())),
    };
    let nm = library.units.db_unit() / 1.0e-9;
    let scale = |value: i32| (value as f64 * nm).round() as i32;

    let mut found = Shapes {
        rects: BTreeMap::new(),
        labels: Vec::new(),
    };
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let xs: Vec<i32> = boundary.xy.iter().map(|point| scale(point.x)).collect();
                let ys: Vec<i32> = boundary.xy.iter().map(|point| scale(point.y)).collect();
                let (Some(&x0), Some(&x1)) = (xs.iter().min(), xs.iter().max()) else {
                    continue;
                };
                let (y0, y1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
                let rect = Rect::new(x0, y0, x1, y1);
                let points: BTreeSet<(i32, i32)> = xs.iter().copied().zip(ys.iter().copied()).collect();
                let corners = points.iter().all(|&(x, y)| (x == x0 || x == x1) && (y == y0 || y == y1));
                if !corners || points.len() != 4 || boundary.xy.len() > 5 {
                    return Err(format!(
                        "shape on {}/{} at {} is not a rectangle; taps reads rectangles only",
                        boundary.layer,
                        boundary.datatype,
                        um(x0, y0)
                    ));
                }
                found.rects.entry((boundary.layer, boundary.datatype)).or_default().push(rect);
            }
            GdsElement::GdsTextElem(text) => {
                found.labels.push((text.string.clone(), (text.layer, text.texttype), scale(text.xy.x), scale(text.xy.y)));
            }
            GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                return Err("GDS cell holds instances; taps reads one flat cell".to_string());
            }
            _ => {}
        }
    }
    Ok(found)
}

/// The met1 rail that carries the net's label, and the li1 rail under it.
fn rails(shapes: &Shapes, net: &str) -> Result<(Rect, Rect), String> {
    let (_, _, x, y) = shapes
        .labels
        .iter()
        .find(|label| label.0 == net && label.1 == Layer::Met1Label.gds())
        .ok_or_else(|| format!("no met1 label {}", net))?;
    let met1 = shapes
        .on(Layer::Met1)
        .iter()
        .find(|rect| rect.x0 <= *x && *x <= rect.x1 && rect.y0 <= *y && *y <= rect.y1)
        .ok_or_else(|| format!("met1 label {} at {} lies on no met1 shape", net, um(*x, *y)))?;
    let li = shapes
        .on(Layer::Li1)
        .iter()
        .filter(|rect| rect.y0 >= met1.y0 && rect.y1 <= met1.y1 && overlaps(rect, met1))
        .max_by_key(|rect| rect.width())
        .ok_or_else(|| format!("no li1 rail lies under the {} rail", net))?;
    Ok((*met1, *li))
}

fn tie_path(shapes: &Shapes, tap: &Rect, well: Well, values: &KitValues) -> Result<TiePath, String> {
    let (x, y) = centre(tap);
    let name = format!("{} at {}", well.name(), um(x, y));

    let licons: Vec<&Rect> = shapes.on(Layer::Licon1).iter().filter(|licon| tap.contains(licon)).collect();
    if licons.is_empty() {
        return Err(format!("{} has no licon", name));
    }
    let group = licons.iter().skip(1).fold(*licons[0], |group, licon| {
        Rect::new(group.x0.min(licon.x0), group.y0.min(licon.y0), group.x1.max(licon.x1), group.y1.max(licon.y1))
    });
    let strap = shapes
        .on(Layer::Li1)
        .iter()
        .find(|rect| rect.contains(&group))
        .ok_or_else(|| format!("no li1 strap covers the licons of the {}", name))?;

    let (met1, li_rail) = rails(shapes, well.rail())?;
    if !touches(strap, &li_rail) {
        return Err(format!("li1 strap of the {} does not reach the {} rail", name, well.rail()));
    }
    let mcons = shapes
        .on(Layer::Mcon)
        .iter()
        .filter(|mcon| met1.contains(mcon) && li_rail.contains(mcon) && mcon.x0 < strap.x1 && strap.x0 < mcon.x1)
        .count();
    if mcons == 0 {
        return Err(format!("no mcon over the strap of the {} joins its li1 rail to {}", name, well.rail()));
    }

    // The licons sit on the tap itself, so no tap diffusion lies in series and none is counted.
    let length = (centre(&group).1 - centre(&li_rail).1).abs() as f64;
    let strap_squares = length / strap.width() as f64;
    let contact = match well {
        Well::Nwell => values.nsc_contact,
        Well::Substrate => values.psc_contact,
    };
    Ok(TiePath {
        well,
        tap: *tap,
        mcons,
        licons: licons.len(),
        strap_squares,
        mcon_ohm: values.mcon_contact / mcons as f64,
        strap_ohm: strap_squares * values.li_sheet,
        licon_ohm: contact / licons.len() as f64,
    })
}

/// Which well a tap ties: an n+ tap inside the nwell, or a p+ tap outside it.
fn well_of(shapes: &Shapes, tap: &Rect) -> Result<Well, String> {
    let within = |layer: Layer| shapes.on(layer).iter().any(|rect| rect.contains(tap));
    let (x, y) = centre(tap);
    match (within(Layer::Nwell), within(Layer::Nsdm), within(Layer::Psdm)) {
        (true, true, false) => Ok(Well::Nwell),
        (false, false, true) => Ok(Well::Substrate),
        _ => Err(format!("tap at {} is neither an n+ tap in the nwell nor a p+ tap outside it", um(x, y))),
    }
}

pub fn ties(library: &GdsLibrary, values: &KitValues) -> Result<Ties, String> {
    let shapes = shapes(library)?;
    let taps = shapes.on(Layer::Tap);
    if taps.is_empty() {
        return Err(format!("no tap shape ({}/{})", Layer::Tap.gds().0, Layer::Tap.gds().1));
    }

    let mut nwell: Option<TiePath> = None;
    let mut substrate: Option<TiePath> = None;
    for tap in taps {
        let well = well_of(&shapes, tap)?;
        let path = tie_path(&shapes, tap, well, values)?;
        let worst = match well {
            Well::Nwell => &mut nwell,
            Well::Substrate => &mut substrate,
        };
        if worst.as_ref().is_none_or(|kept| path.ohm() > kept.ohm()) {
            *worst = Some(path);
        }
    }

    Ok(Ties {
        nwell: nwell.ok_or("no nwell tap")?,
        substrate: substrate.ok_or("no substrate tap")?,
    })
}

/// Holds both paths to their limits in ohm, naming each path that is over.
pub fn meets(ties: &Ties, nwell_max: f64, substrate_max: f64) -> Result<(), String> {
    let mut over = Vec::new();
    if ties.nwell.ohm() > nwell_max {
        over.push(format!("VPWR to nwell {:.2} ohm is over {} ohm", ties.nwell.ohm(), nwell_max));
    }
    if ties.substrate.ohm() > substrate_max {
        over.push(format!("VGND to substrate {:.2} ohm is over {} ohm", ties.substrate.ohm(), substrate_max));
    }
    if over.is_empty() {
        Ok(())
    } else {
        Err(over.join("; "))
    }
}
