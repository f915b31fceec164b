use serde::Deserialize;
use std::path::{Path, PathBuf};

use crate::tech::GRID;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    row: Row,
    site: Site,
    rails: Rails,
    well: Well,
    implant: Implant,
    pins: Pins,
    markers: Markers,
    latchup: Latchup,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Row {
    height: f64,
    tracks: u32,
    track_pitch: f64,
    track_offset: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Site {
    name: String,
    width: f64,
    symmetry: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Rails {
    met1_width: f64,
    li1_width: f64,
    mcon_pitch: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Well {
    nwell_bottom: f64,
    nwell_overhang: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Implant {
    boundary: f64,
    overhang: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Pins {
    layer: String,
    x_offset: f64,
    x_pitch: f64,
    y_offset: f64,
    y_pitch: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Markers {
    areaid_sc: bool,
    pr_boundary: bool,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Latchup {
    rules: Vec<String>,
    distance: f64,
}

/// The row template in nm.
#[derive(Clone, Debug, PartialEq)]
pub struct Template {
    pub path: PathBuf,
    pub height: i32,
    pub tracks: u32,
    pub track_pitch: i32,
    pub track_offset: i32,
    pub site_name: String,
    pub site_width: i32,
    pub site_symmetry: String,
    pub rail_width: i32,
    pub rail_li_width: i32,
    pub rail_mcon_pitch: i32,
    pub nwell_bottom: i32,
    pub nwell_overhang: i32,
    pub implant_boundary: i32,
    pub implant_overhang: i32,
    pub pin_x_offset: i32,
    pub pin_x_pitch: i32,
    pub pin_y_offset: i32,
    pub pin_y_pitch: i32,
    pub areaid_sc: bool,
    pub pr_boundary: bool,
    pub latchup_rules: Vec<String>,
    pub latchup_distance: i32,
}

pub const DEFAULT_PATH: &str = "template/ke12_row.toml";

fn nm(path: &Path, key: &str, um: f64) -> Result<i32, String> {
    let value = (um * 1000.0).round();
    if !um.is_finite() || um < 0.0 || value > 1.0e6 {
        return Err(format!("{}: {} = {} is not a length in um", path.display(), key, um));
    }
    let value = value as i32;
    if value % GRID != 0 || ((um * 1000.0) - value as f64).abs() > 1e-6 {
        return Err(format!(
            "{}: {} = {} is off the {} nm manufacturing grid",
            path.display(),
            key,
            um,
            GRID
        ));
    }
    Ok(value)
}

impl Template {
    pub fn load(path: &Path) -> Result<Template, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| format!("{}: cannot read the row template: {}", path.display(), error))?;
        Template::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Template, String> {
        let file: File = toml::from_str(text).map_err(|error| {
            let message = error.message().to_string();
            let place = error
                .span()
                .map(|span| key_at(text, span.start))
                .unwrap_or_default();
            format!("{}: {}{}", path.display(), place, message)
        })?;

        let template = Template {
            path: path.to_path_buf(),
            height: nm(path, "row.height", file.row.height)?,
            tracks: file.row.tracks,
            track_pitch: nm(path, "row.track_pitch", file.row.track_pitch)?,
            track_offset: nm(path, "row.track_offset", file.row.track_offset)?,
            site_name: file.site.name,
            site_width: nm(path, "site.width", file.site.width)?,
            site_symmetry: file.site.symmetry,
            rail_width: nm(path, "rails.met1_width", file.rails.met1_width)?,
            rail_li_width: nm(path, "rails.li1_width", file.rails.li1_width)?,
            rail_mcon_pitch: nm(path, "rails.mcon_pitch", file.rails.mcon_pitch)?,
            nwell_bottom: nm(path, "well.nwell_bottom", file.well.nwell_bottom)?,
            nwell_overhang: nm(path, "well.nwell_overhang", file.well.nwell_overhang)?,
            implant_boundary: nm(path, "implant.boundary", file.implant.boundary)?,
            implant_overhang: nm(path, "implant.overhang", file.implant.overhang)?,
            pin_x_offset: nm(path, "pins.x_offset", file.pins.x_offset)?,
            pin_x_pitch: nm(path, "pins.x_pitch", file.pins.x_pitch)?,
            pin_y_offset: nm(path, "pins.y_offset", file.pins.y_offset)?,
            pin_y_pitch: nm(path, "pins.y_pitch", file.pins.y_pitch)?,
            areaid_sc: file.markers.areaid_sc,
            pr_boundary: file.markers.pr_boundary,
            latchup_rules: file.latchup.rules,
            latchup_distance: nm(path, "latchup.distance", file.latchup.distance)?,
        };

        let fail = |key: &str, why: &str| Err(format!("{}: {} {}", path.display(), key, why));
        if file.pins.layer != "li1" {
            return fail("pins.layer", "must be li1");
        }
        if template.height != template.tracks as i32 * template.track_pitch {
            return fail("row.height", "must equal row.tracks times row.track_pitch");
        }
        if template.pin_x_pitch != template.site_width || template.pin_x_offset * 2 != template.site_width {
            return fail("pins.x_offset", "must put pins on site centres");
        }
        if template.pin_y_pitch != template.track_pitch || template.pin_y_offset != template.track_offset {
            return fail("pins.y_offset", "must put pins on the met1 tracks");
        }
        if template.site_symmetry != "Y" {
            return fail("site.symmetry", "must be Y, because rows flip to share rails");
        }
        if template.nwell_bottom >= template.height || template.implant_boundary >= template.height {
            return fail("well.nwell_bottom", "must lie inside the row");
        }
        if template.latchup_rules.is_empty() {
            return fail("latchup.rules", "must name the kit's latch-up rules");
        }
        Ok(template)
    }

    pub fn track_y(&self, track: u32) -> i32 {
        self.pin_y_offset + track as i32 * self.pin_y_pitch
    }

    pub fn site_x(&self, site: u32) -> i32 {
        self.pin_x_offset + site as i32 * self.pin_x_pitch
    }
}

/// The dotted key whose line holds byte `offset`, for error messages.
fn key_at(text: &str, offset: usize) -> String {
    let mut table = String::new();
    let mut key = String::new();
    let mut start = 0;
    for line in text.split_inclusive('\n') {
        let trimmed = line.trim();
        if trimmed.starts_with('[') {
            table = trimmed.trim_matches(|c| c == '[' || c == ']').trim().to_string();
            key.clear();
        } else if let Some((name, _)) = trimmed.split_once('=') {
            key = name.trim().to_string();
        }
        if offset < start + line.len() {
            break;
        }
        start += line.len();
    }
    match (table.is_empty(), key.is_empty()) {
        (_, true) if table.is_empty() => String::new(),
        (false, true) => format!("[{}]: ", table),
        (true, false) => format!("{}: ", key),
        _ => format!("{}.{}: ", table, key),
    }
}

/// Largest tap pitch (tap cell origin to tap cell origin, a whole number of sites) for which
/// every point between two taps lies within the latch-up distance of one of them. The distance
/// is counted from the edge of the tap's own diffusion, as Magic grows the tap in LU.2 and LU.3,
/// so the gap between two taps' diffusions may be twice the distance. A diffusion inside a cell
/// is no farther from a tap than any other point of the gap, so the cells do not enter.
pub fn tap_pitch(template: &Template, tap_diffusion_width: i32) -> Result<i32, String> {
    let longest = 2 * template.latchup_distance + tap_diffusion_width;
    let pitch = longest / template.site_width * template.site_width;
    check_tap_pitch(template, pitch, tap_diffusion_width).map_err(|error| {
        format!("{}: no tap pitch fits: {}", template.path.display(), error)
    })?;
    Ok(pitch)
}

/// Fails where the point midway between two taps placed `pitch` apart is past the latch-up
/// distance from both taps' diffusions, or where the pitch is off the site grid.
pub fn check_tap_pitch(template: &Template, pitch: i32, tap_diffusion_width: i32) -> Result<(), String> {
    if tap_diffusion_width <= 0 {
        return Err(format!("tap diffusion width {} nm is not a width", tap_diffusion_width));
    }
    if pitch <= tap_diffusion_width || pitch % template.site_width != 0 {
        return Err(format!(
            "tap pitch {} nm is not a whole number of {} nm sites wider than the tap",
            pitch, template.site_width
        ));
    }
    let gap = pitch - tap_diffusion_width;
    let reach = gap / 2 + gap % 2;
    if reach > template.latchup_distance {
        return Err(format!(
            "tap pitch {} nm leaves diffusion {} nm from a tap, past the {} nm of {}",
            pitch,
            reach,
            template.latchup_distance,
            template.latchup_rules.join(" and ")
        ));
    }
    Ok(())
}
