use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

use serde::{Deserialize, Serialize};

use crate::cells;
use crate::layout::{Cell, Rect};
use crate::liberty;
use crate::slice_draw::{access_options, Access, STRIPE_WIDTH};
use crate::tech::{Layer, MET1_SPACE, MET3_AREA, MET3_OVER_VIA2, MET3_SPACE, VIA2};
use crate::template::{Template, DEFAULT_PATH};

pub const MODEL_FORMAT: &str = "keslice-model-1";
pub const ANSWER_FORMAT: &str = "keslice-answer-1";
pub const SEED: i64 = 13;
pub const DEFAULT_WORK: f64 = 60.0; // deterministic time per objective
pub const SCRIPT: &str = "solver/solve.py";
pub const VENV_PYTHON: &str = "build/venv/bin/python";
pub const TYPICAL_LIBERTY: &str = "lib/ke12__tt_025C_1v80.lib";
pub const EXTRACTED: &str = "build/extracted"; // written by signoff extract

// Equal-length study
const MET2_FF_PER_UM: f64 = 0.1;
const STAGE_DELAY_PS: f64 = 49.0; // ke12_dlytrim_1 at code 0, tt

const FIRST_FREE_TRACK: i64 = 1;
/// Pins that take only their shortest access. A met1 jog at the stage's input runs beside the
/// met1 of its output, and the Miller charge of that coupling outweighs the length it balances.
const NEAREST_ACCESS: &[(&str, &str)] = &[("dlytrim", "A"), ("dlytrim", "Y")];


const STAGE_TRACKS: i64 = 3;

/// Half sites that a met2 run keeps from the next on its own or a neighbouring track: its
/// via2 enclosure reaches 0.185 um past its end, and m2.2 asks 0.14 um more.
const RUN_CLEARANCE: i64 = 3;
const LAST_FREE_TRACK: i64 = 10;

// MODEL AND ANSWER FILES

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Model {
    pub format: String,
    pub name: String,
    pub variables: Vec<Variable>,
    pub linear: Vec<Linear>,
    pub abs: Vec<Abs>,
    pub no_overlap: Vec<NoOverlap>,
    pub objective: Vec<Objective>,
    pub limits: Limits,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Variable {
    pub name: String,
    pub lb: i64,
    pub ub: i64,
}

pub type Terms = Vec<(String, i64)>;

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Linear {
    pub name: String,
    pub terms: Terms,
    pub sense: String,
    pub rhs: i64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Abs {
    pub name: String,
    pub target: String,
    pub terms: Terms,
    pub constant: i64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct NoOverlap {
    pub name: String,
    pub items: Vec<Item>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Item {
    pub start: String,
    pub size: i64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub length: Option<String>, // adds its value to the size
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub present: Option<String>, // a 0-1 variable; the item counts only when it is 1
}

impl Item {
    pub fn fixed(start: &str, size: i64) -> Item {
        Item { start: start.to_string(), size, length: None, present: None }
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Objective {
    pub name: String,
    pub terms: Terms,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Limits {
    pub seed: i64,
    pub workers: i64,
    pub deterministic_time: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Answer {
    pub format: String,
    pub name: Option<String>,
    pub status: String,
    pub objective: Vec<i64>,
    pub values: BTreeMap<String, i64>,
    pub work: Vec<Work>,
    pub size: BTreeMap<String, i64>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Work {
    pub objective: Option<String>,
    pub status: String,
    pub deterministic_time: f64,
    pub conflicts: i64,
    pub branches: i64,
}

impl Model {
    pub fn to_json(&self) -> String {
        serde_json::to_string_pretty(self).expect("a model always serialises") + "\n"
    }

    pub fn read(path: &Path) -> Result<Model, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {}", path.display(), error))?;
        let model: Model = serde_json::from_str(&text).map_err(|error| format!("{}: not a model: {}", path.display(), error))?;
        if model.format != MODEL_FORMAT {
            return Err(format!("{}: format {} is not {}", path.display(), model.format, MODEL_FORMAT));
        }
        Ok(model)
    }

    /// Constraints of every kind, as solve.py counts them.
    pub fn constraints(&self) -> usize {
        self.linear.len() + self.abs.len() + self.no_overlap.len()
    }

    fn variable(&mut self, name: &str, lb: i64, ub: i64) -> String {
        self.variables.push(Variable { name: name.to_string(), lb, ub });
        name.to_string()
    }

    fn linear(&mut self, name: &str, terms: Terms, sense: &str, rhs: i64) {
        self.linear.push(Linear { name: name.to_string(), terms, sense: sense.to_string(), rhs });
    }
}

impl Answer {
    pub fn read(path: &Path) -> Result<Answer, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {}", path.display(), error))?;
        serde_json::from_str(&text).map_err(|error| format!("{}: not an answer: {}", path.display(), error))
    }

    pub fn value(&self, name: &str) -> Result<i64, String> {
        self.values.get(name).copied().ok_or_else(|| format!("the answer has no value for {}", name))
    }
}

// SLICE

/// A cell of the slice and the short key that its variables carry.
pub struct Part {
    pub key: &'static str,
    pub cell: Cell,
    pub sites: i64,
}

/// A pin of a part: its site and track in the cell, and the met1 tracks on which a via1 can
/// reach it with a landing that keeps m1.2 from the cell's own met1.
#[derive(Clone, Debug)]
pub struct PinPlace {
    pub site: i64,
    pub track: i64,
    pub access: Vec<Access>,
}

/// Where a net leaves its row: a met3 column of this row, one through every row, or the
/// column of the row below or above.
#[derive(Clone, Copy, Debug)]
pub enum Channel {
    Own(&'static str),
    Shared(&'static str),
    Below(&'static str),
    Above(&'static str),
}

/// A net of one row: the pins that it joins and the met3 column that carries it, with the
/// block port that the column is.
#[derive(Clone, Debug)]
pub struct Net {
    pub name: &'static str,
    pub port: &'static str,
    pub pins: Vec<(&'static str, &'static str)>,
    pub channel: Channel,
}

pub const PARTS: &[(&str, &str)] = &[
    ("dlytrim", "ke12_dlytrim_1"),
    ("dff", "ke12_dff_1"),
    ("nor2b", "ke12_nor2b_1"),
    ("tap", "ke12_tap_1"),
];

pub const OWN_CHANNELS: &[&str] = &["tap", "bit", "hot"];
pub const SHARED_CHANNELS: &[&str] = &["stop", "t0", "t1"];

/// Nets of a row. The stage's output goes to its sampler and up to the next stage, and the
/// sampler's thermometer bit goes to its own detector and down to the detector below. A
/// rising START gives a rising tap in an even slice and a falling one in an odd slice, so the
/// bit is Q in the upright (even) row and Q_N in the flipped (odd) one.
pub fn nets(row: usize) -> Vec<Net> {
    let bit = if Slice::upright(row) { "Q" } else { "Q_N" };
    vec![
        Net { name: "tap", port: "TAP", pins: vec![("dlytrim", "Y"), ("dff", "D")], channel: Channel::Own("tap") },
        Net { name: "tap_in", port: "A", pins: vec![("dlytrim", "A")], channel: Channel::Below("tap") },
        Net { name: "stop", port: "STOP", pins: vec![("dff", "CLK")], channel: Channel::Shared("stop") },
        Net { name: "t0", port: "T0", pins: vec![("dlytrim", "T0")], channel: Channel::Shared("t0") },
        Net { name: "t1", port: "T1", pins: vec![("dlytrim", "T1")], channel: Channel::Shared("t1") },
        Net { name: "bit", port: "BIT", pins: vec![("dff", bit), ("nor2b", "B_N")], channel: Channel::Own("bit") },
        Net { name: "next", port: "NEXT", pins: vec![("nor2b", "A")], channel: Channel::Above("bit") },
        Net { name: "hot", port: "HOT", pins: vec![("nor2b", "Y")], channel: Channel::Own("hot") },
    ]
}

pub struct Slice {
    pub template: Template,
    pub parts: Vec<Part>,
    pub rows: usize,
    pub pins: BTreeMap<(String, String), PinPlace>,
}

impl Slice {
    /// `slices` copies of the slice, each in both variants, stacked as 2 x `slices` rows that
    /// alternate upright and flipped. The top row's nets wrap to the bottom row, as in the
    /// repeating datapath.
    pub fn new(template: &Template, slices: usize) -> Result<Slice, String> {
        if slices == 0 {
            return Err("--slices must be at least 1".to_string());
        }
        let used: BTreeSet<(&str, &str)> = (0..2).flat_map(nets).flat_map(|net| net.pins).collect();
        let mut parts = Vec::new();
        let mut pins = BTreeMap::new();
        for (key, name) in PARTS {
            let cell = cells::build(name, template)?;
            if cell.width % template.site_width != 0 {
                return Err(format!("{} is {} nm wide, not a whole number of sites", name, cell.width));
            }
            for shape in cell.on(Layer::Met1) {
                let rail = shape.rect.width() == cell.width;
                if !rail && (shape.rect.x0 < MET1_SPACE / 2 || shape.rect.x1 > cell.width - MET1_SPACE / 2) {
                    return Err(format!("{} has met1 within half of m1.2 of its side, which a neighbour's landing may reach", name));
                }
            }
            for pin in cell.pins.iter().filter(|pin| used.contains(&(*key, pin.name.as_str()))) {
                let x = (pin.rect.x0 + pin.rect.x1) / 2 - template.pin_x_offset;
                let y = (pin.rect.y0 + pin.rect.y1) / 2 - template.pin_y_offset;
                if pin.layer != Layer::Li1 || x % template.pin_x_pitch != 0 || y % template.pin_y_pitch != 0 {
                    return Err(format!("{} pin {} is not on a site centre and track", name, pin.name));
                }
                let mut access = access_options(&cell, &pin.name, template, FIRST_FREE_TRACK, LAST_FREE_TRACK)?;
                if NEAREST_ACCESS.contains(&(*key, pin.name.as_str())) {
                    let least = access.iter().map(|option| option.jog()).min().unwrap_or(0);
                    access.retain(|option| option.jog() == least);
                }
                if access.is_empty() {
                    return Err(format!("{} pin {}: no via1 on tracks {} to {} has a landing clear of the cell's met1", name, pin.name, FIRST_FREE_TRACK, LAST_FREE_TRACK));
                }
                let place = PinPlace {
                    site: (x / template.pin_x_pitch) as i64,
                    track: (y / template.pin_y_pitch) as i64,
                    access,
                };
                pins.insert((key.to_string(), pin.name.clone()), place);
            }
            parts.push(Part {
                key,
                sites: (cell.width / template.site_width) as i64,
                cell,
            });
        }
        for (key, pin) in &used {
            if !pins.contains_key(&(key.to_string(), pin.to_string())) {
                return Err(format!("{} has no pin {}", key, pin));
            }
        }
        Ok(Slice {
            template: template.clone(),
            parts,
            rows: 2 * slices,
            pins,
        })
    }

    pub fn pin(&self, key: &str, pin: &str) -> Result<&PinPlace, String> {
        self.pins
            .get(&(key.to_string(), pin.to_string()))
            .ok_or_else(|| format!("{} has no pin {} in the slice", self.part(key).map(|part| part.cell.name.as_str()).unwrap_or(key), pin))
    }

    pub fn part(&self, key: &str) -> Option<&Part> {
        self.parts.iter().find(|part| part.key == key)
    }

    pub fn cell_sites(&self) -> i64 {
        self.parts.iter().map(|part| part.sites).sum()
    }

    pub fn upright(row: usize) -> bool {
        row % 2 == 0
    }

    pub fn below(&self, row: usize) -> usize {
        (row + self.rows - 1) % self.rows
    }

    pub fn above(&self, row: usize) -> usize {
        (row + 1) % self.rows
    }

    /// Track counted from the row's lower edge. The flipped row is mirrored about the x axis,
    /// so a cell's track k is the row's track 11 - k there.
    pub fn row_track(&self, row: usize, track: i64) -> i64 {
        if Slice::upright(row) {
            track
        } else {
            self.template.tracks as i64 - 1 - track
        }
    }

    /// Height of a row track's centre above the row's lower edge, in nm.
    pub fn track_y(&self, track: i64) -> i64 {
        self.template.pin_y_offset as i64 + track * self.track_nm()
    }

    fn site_nm(&self) -> i64 {
        self.template.site_width as i64
    }

    fn track_nm(&self) -> i64 {
        self.template.track_pitch as i64
    }

    fn height_nm(&self) -> i64 {
        self.template.height as i64
    }

    fn channel_point(&self, row: usize, channel: Channel) -> String {
        match channel {
            Channel::Own(name) => channel_var(row, name),
            Channel::Shared(name) => shared_var(name),
            Channel::Below(name) => channel_var(self.below(row), name),
            Channel::Above(name) => channel_var(self.above(row), name),
        }
    }

    /// Latch-up reach of the tap cell: the largest left edge and the smallest right edge of
    /// its tap diffusions, from the cell's origin.
    fn tap_edges(&self) -> Result<(i64, i64), String> {
        let tap = self.part("tap").ok_or("the slice has no tap")?;
        let rects: Vec<Rect> = tap.cell.on(Layer::Tap).map(|shape| shape.rect).collect();
        if rects.is_empty() {
            return Err(format!("{} has no tap diffusion", tap.cell.name));
        }
        let left = rects.iter().map(|rect| rect.x0).max().unwrap() as i64;
        let right = rects.iter().map(|rect| rect.x1).min().unwrap() as i64;
        Ok((left, right))
    }

    /// Wire of one pin's route in nm: its met2 run to the channel and the met1 jog of its
    /// landing from the pin's track to the via1's.
    fn route_terms(&self, row: usize, key: &str, pin: &str) -> Result<Terms, String> {
        let place = self.pin(key, pin)?;
        let mut terms = vec![(span_var(row, key, pin), self.site_nm() / 2)];
        for option in &place.access {
            if option.jog() > 0 {
                terms.push((access_var(row, key, pin, option.track), option.jog()));
            }
        }
        Ok(terms)
    }
}

// VARIABLE NAMES

pub const WIDTH: &str = "width";
pub const WIRE: &str = "wire";

pub fn cell_var(row: usize, key: &str) -> String {
    format!("r{}.cell.{}", row, key)
}

pub fn pin_var(row: usize, key: &str, pin: &str) -> String {
    format!("r{}.pin.{}.{}", row, key, pin)
}

pub fn channel_var(row: usize, channel: &str) -> String {
    format!("r{}.channel.{}", row, channel)
}

pub fn shared_var(channel: &str) -> String {
    format!("channel.{}", channel)
}

/// The via1 of a pin on the cell's track `track`.
pub fn access_var(row: usize, key: &str, pin: &str, track: i64) -> String {
    format!("r{}.access.{}.{}.t{}", row, key, pin, track)
}

/// Row track of a pin's run.
pub fn track_var(row: usize, key: &str, pin: &str) -> String {
    format!("r{}.track.{}.{}", row, key, pin)
}

pub fn span_var(row: usize, key: &str, pin: &str) -> String {
    format!("r{}.span.{}.{}", row, key, pin)
}

pub fn from_var(row: usize, key: &str, pin: &str) -> String {
    format!("r{}.from.{}.{}", row, key, pin)
}

/// Row track where a column piece ends inside its row.
pub fn end_var(row: usize, net: &str) -> String {
    format!("r{}.end.{}", row, net)
}

pub fn tap_length_var(row: usize) -> String {
    format!("r{}.length.tap", row)
}

pub fn stop_length_var(row: usize) -> String {
    format!("r{}.length.stop", row)
}

// MODEL WRITER

/// The model of the stacked rows. Lengths are in nm, positions in sites, half sites and row
/// tracks.
///
/// Routing:
/// - every pin is reached by an mcon on its li1, a met1 landing and a via1 on one of the
///   tracks that `access_options` accepts; a via1 off the pin's square adds a met1 jog
/// - from the via1 a met2 run on that track goes to the net's met3 column, with a via2 there
/// - runs on the same or neighbouring tracks keep three half sites apart, which holds m2.2
///   between the via2 enclosures and the runs beside them
/// - met3 columns keep two sites apart (m3.2) and one site from the slice's sides
/// - the tap column runs from its lowest run up to the row's upper edge and on into the row
///   above as far as that row's A run; the bit column runs down in the same way. The tap
///   column may reach below its lowest run, which is how the model adds a jog to equalise
///   the lengths
/// - STOP, T0 and T1 are columns through every row, so only their runs count
pub fn model(slice: &Slice, work: f64) -> Result<Model, String> {
    let template = &slice.template;
    let site = slice.site_nm();
    let track = slice.track_nm();
    let height = slice.height_nm();
    let last_track = template.tracks as i64 - 1;
    let most = 2 * slice.cell_sites();
    if LAST_FREE_TRACK >= last_track {
        return Err(format!("the row's {} tracks leave no free tracks below the upper rail", template.tracks));
    }
    let route_most = site * most + track * template.tracks as i64;
    let tap_most = 3 * route_most + 2 * height;
    let wire_most = slice.rows as i64 * (12 * route_most + 4 * height);

    let mut model = Model {
        format: MODEL_FORMAT.to_string(),
        name: format!("ke12 slice, {} rows, written by keslice slice", slice.rows),
        variables: Vec::new(),
        linear: Vec::new(),
        abs: Vec::new(),
        no_overlap: Vec::new(),
        objective: Vec::new(),
        limits: Limits { seed: SEED, workers: 1, deterministic_time: work },
    };

    // A column piece that ends inside the block must hold m3.6 on its own.
    let piece = (MET3_AREA + STRIPE_WIDTH as i64 - 1) / STRIPE_WIDTH as i64;
    let lowest = (0..=last_track).find(|&end| slice.track_y(end) + COLUMN_END >= piece).unwrap_or(last_track);
    let highest = (0..=last_track).rev().find(|&end| height - slice.track_y(end) + COLUMN_END >= piece).unwrap_or(0);

    // WIDTH AND SHARED COLUMNS
    let width = model.variable(WIDTH, 1, most);
    for channel in SHARED_CHANNELS {
        let name = model.variable(&shared_var(channel), 1, most);
        model.linear(&format!("inside.{}", name), vec![(name.clone(), 1), (width.clone(), -1)], "<=", -2);
    }

    for row in 0..slice.rows {
        // CELLS
        let mut cells = Vec::new();
        for part in &slice.parts {
            let cell = model.variable(&cell_var(row, part.key), 0, most);
            model.linear(&format!("r{}.inside.{}", row, part.key), vec![(cell.clone(), 1), (width.clone(), -1)], "<=", -part.sites);
            cells.push(Item::fixed(&cell, part.sites));
        }
        model.no_overlap.push(NoOverlap { name: format!("r{}.cells", row), items: cells });

        // OWN COLUMNS
        for channel in OWN_CHANNELS {
            let name = model.variable(&channel_var(row, channel), 1, most);
            model.linear(&format!("inside.{}", name), vec![(name.clone(), 1), (width.clone(), -1)], "<=", -2);
        }
        for (net, lb, ub) in [("tap", 0, highest), ("tap_in", lowest, last_track), ("bit", lowest, last_track), ("next", 0, highest)] {
            model.variable(&end_var(row, net), lb, ub);
        }

        // PIN ROUTES
        let mut runs: Vec<(&str, &str, i64, Item)> = Vec::new();
        for net in nets(row) {
            let channel = slice.channel_point(row, net.channel);
            for (key, pin) in &net.pins {
                let place = slice.pin(key, pin)?.clone();
                let at = model.variable(&pin_var(row, key, pin), 0, 2 * most);
                let run_track = model.variable(&track_var(row, key, pin), 0, last_track);
                let mut one = Vec::new();
                let mut choice = vec![(run_track.clone(), -1)];
                let mut start = vec![(at.clone(), 1), (cell_var(row, key), -2)];
                for option in &place.access {
                    let chosen = model.variable(&access_var(row, key, pin, option.track), 0, 1);
                    one.push((chosen.clone(), 1));
                    choice.push((chosen.clone(), slice.row_track(row, option.track)));
                    start.push((chosen, -option.half_site(template)));
                }
                model.linear(&format!("r{}.one_access.{}.{}", row, key, pin), one, "==", 1);
                model.linear(&format!("r{}.run_track.{}.{}", row, key, pin), choice, "==", 0);
                model.linear(&format!("r{}.run_at.{}.{}", row, key, pin), start, "==", 0);

                // In half sites, the run starts at the nearer of its via1 and its column:
                // 2 from = at + 2 column - span.
                let span = model.variable(&span_var(row, key, pin), 1, 2 * most);
                model.abs.push(Abs { name: span.clone(), target: span.clone(), terms: vec![(at.clone(), 1), (channel.clone(), -2)], constant: 0 });
                let from = model.variable(&from_var(row, key, pin), 0, 2 * most);
                model.linear(
                    &format!("r{}.run_from.{}.{}", row, key, pin),
                    vec![(from.clone(), 2), (at, -1), (channel.clone(), -2), (span.clone(), 1)],
                    "==",
                    0,
                );
                for option in &place.access {
                    let item = Item {
                        start: from.clone(),
                        size: RUN_CLEARANCE,
                        length: Some(span.clone()),
                        present: Some(access_var(row, key, pin, option.track)),
                    };
                    runs.push((key, pin, slice.row_track(row, option.track), item));
                }
            }
        }

        // LANDINGS
        // Two pins of one cell must not take landings that come within m1.2 of each other.
        let pins: Vec<(&str, &str)> = nets(row).into_iter().flat_map(|net| net.pins).collect();
        for (index, (key, pin)) in pins.iter().enumerate() {
            for (other_key, other_pin) in &pins[index + 1..] {
                if key != other_key {
                    continue;
                }
                for option in &slice.pin(key, pin)?.access {
                    for other in &slice.pin(other_key, other_pin)?.access {
                        if !crate::slice_draw::spaced(&option.landing, &other.landing, MET1_SPACE) {
                            model.linear(
                                &format!("r{}.landings.{}.{}.t{}.{}.t{}", row, key, pin, option.track, other_pin, other.track),
                                vec![(access_var(row, key, pin, option.track), 1), (access_var(row, other_key, other_pin, other.track), 1)],
                                "<=",
                                1,
                            );
                        }
                    }
                }
            }
        }

        // MET2 RUNS
        for first in 0..last_track {
            let items: Vec<Item> = runs.iter().filter(|(_, _, on, _)| *on == first || *on == first + 1).map(|(_, _, _, item)| item.clone()).collect();
            if items.len() > 1 {
                model.no_overlap.push(NoOverlap { name: format!("r{}.met2.t{}", row, first), items });
            }
        }

        // STAGE INPUT AND SAMPLER
        // The stage's input run keeps more than STAGE_TRACKS tracks from the sampler's D run where
        // the two overlap, because a coupling from the stage's input to its output counts twice
        // by its Miller charge.
        for (_, _, input_track, input) in runs.iter().filter(|(key, pin, _, _)| (*key, *pin) == ("dlytrim", "A")) {
            let mut items = vec![input.clone()];
            for (key, pin, track, item) in &runs {
                if (*key, *pin) == ("dff", "D") && (track - input_track).abs() <= STAGE_TRACKS {
                    items.push(item.clone());
                }
            }
            if items.len() > 1 {
                let name = format!("r{}.stage_apart.{}", row, input.present.as_deref().unwrap_or("A"));
                model.no_overlap.push(NoOverlap { name, items });
            }
        }

        // MET3 COLUMNS
        let mut columns: Vec<String> = OWN_CHANNELS.iter().map(|channel| channel_var(row, channel)).collect();
        columns.extend(SHARED_CHANNELS.iter().map(|channel| shared_var(channel)));
        columns.push(channel_var(slice.below(row), "tap"));
        columns.push(channel_var(slice.above(row), "bit"));
        model.no_overlap.push(NoOverlap { name: format!("r{}.met3", row), items: columns.iter().map(|column| Item::fixed(column, 2)).collect() });

        // COLUMN ENDS
        let bit = if Slice::upright(row) { "Q" } else { "Q_N" };
        for (net, sense, key, pin) in [
            ("tap", "<=", "dlytrim", "Y"),
            ("tap", "<=", "dff", "D"),
            ("tap_in", "==", "dlytrim", "A"),
            ("bit", ">=", "dff", bit),
            ("bit", ">=", "nor2b", "B_N"),
            ("next", "<=", "nor2b", "A"),
        ] {
            model.linear(&format!("r{}.reach.{}.{}.{}", row, net, key, pin), vec![(end_var(row, net), 1), (track_var(row, key, pin), -1)], sense, 0);
        }
    }

    // EQUAL LENGTHS
    // Tap net of row R: the Y and D routes, the column up to the upper edge, the column in the
    // row above up to its A run, and the A route there.
    for row in 0..slice.rows {
        let above = slice.above(row);
        let length = model.variable(&tap_length_var(row), 0, tap_most);
        let mut terms = vec![(length.clone(), 1)];
        for (key, pin, on) in [("dlytrim", "Y", row), ("dff", "D", row), ("dlytrim", "A", above)] {
            terms.extend(slice.route_terms(on, key, pin)?.into_iter().map(|(name, coefficient)| (name, -coefficient)));
        }
        terms.push((end_var(row, "tap"), track));
        terms.push((end_var(above, "tap_in"), -track));
        model.linear(&format!("r{}.tap_length", row), terms, "==", height);

        let stop = model.variable(&stop_length_var(row), 0, route_most);
        let mut terms = vec![(stop.clone(), 1)];
        terms.extend(slice.route_terms(row, "dff", "CLK")?.into_iter().map(|(name, coefficient)| (name, -coefficient)));
        model.linear(&format!("r{}.stop_length", row), terms, "==", 0);
    }
    for row in 1..slice.rows {
        model.linear(&format!("equal_tap.r{}", row), vec![(tap_length_var(row), 1), (tap_length_var(0), -1)], "==", 0);
        model.linear(&format!("equal_stop.r{}", row), vec![(stop_length_var(row), 1), (stop_length_var(0), -1)], "==", 0);
    }

    // LATCH-UP
    // The slice is narrower than one tap pitch and holds one tap, so both slice ends must lie
    // within the latch-up distance of the tap's diffusion.
    let (tap_left, tap_right) = slice.tap_edges()?;
    let distance = template.latchup_distance as i64;
    for row in 0..slice.rows {
        let tap = cell_var(row, "tap");
        model.linear(&format!("r{}.latchup.left", row), vec![(tap.clone(), site)], "<=", distance - tap_left);
        model.linear(&format!("r{}.latchup.right", row), vec![(width.clone(), site), (tap, -site)], "<=", distance + tap_right);
    }

    // WIRE
    // Every route, and the tap and bit columns inside each row: the tap column from its end to
    // the upper edge and the piece from below up to its end, the bit column from its end down
    // to the lower edge and the piece from above down to its end.
    let wire = model.variable(WIRE, 0, wire_most);
    let mut terms = vec![(wire.clone(), 1)];
    for row in 0..slice.rows {
        for net in nets(row) {
            for (key, pin) in &net.pins {
                terms.extend(slice.route_terms(row, key, pin)?.into_iter().map(|(name, coefficient)| (name, -coefficient)));
            }
        }
        terms.push((end_var(row, "tap"), track));
        terms.push((end_var(row, "tap_in"), -track));
        terms.push((end_var(row, "bit"), -track));
        terms.push((end_var(row, "next"), track));
    }
    model.linear("wire_length", merge(terms), "==", 2 * height * slice.rows as i64);

    model.objective.push(Objective { name: "width".to_string(), terms: vec![(width, 1)] });
    model.objective.push(Objective { name: "wire".to_string(), terms: vec![(wire, 1)] });
    Ok(model)
}

/// Adds up the coefficients of repeated variables, keeping the first one's place.
fn merge(terms: Terms) -> Terms {
    let mut merged: Terms = Vec::new();
    for (name, coefficient) in terms {
        match merged.iter_mut().find(|(other, _)| *other == name) {
            Some(entry) => entry.1 += coefficient,
            None => merged.push((name, coefficient)),
        }
    }
    merged.retain(|(_, coefficient)| *coefficient != 0);
    merged
}

/// The model that an answer names: the slice's own, or, for the equal-length study, the same
/// without its equal taps.
pub fn model_of(slice: &Slice, answer: &Answer) -> Result<Model, String> {
    let model = model(slice, DEFAULT_WORK)?;
    let free = without_equal_taps(&model);
    if answer.name.as_deref() == Some(free.name.as_str()) {
        Ok(free)
    } else {
        Ok(model)
    }
}

/// The same model without the tap's equal-length constraints, for the study.
pub fn without_equal_taps(model: &Model) -> Model {
    let mut study = model.clone();
    study.name = format!("{}, tap lengths free", model.name);
    study.linear.retain(|linear| !linear.name.starts_with("equal_tap."));
    study
}

// SOLVER

/// The Python that runs solve.py, with its own arguments.
#[derive(Clone, Debug)]
pub struct Python {
    pub program: PathBuf,
    pub arguments: Vec<String>,
    pub script: PathBuf,
}

impl Python {
    /// $KESLICE_PYTHON, or the project's virtual environment.
    pub fn from_environment() -> Result<Python, String> {
        let program = match std::env::var_os("KESLICE_PYTHON") {
            Some(program) => PathBuf::from(program),
            None => {
                let program = PathBuf::from(VENV_PYTHON);
                if !program.exists() {
                    return Err(format!(
                        "{} is missing; make it with `python3 -m venv build/venv && build/venv/bin/pip install pytest -r solver/requirements.txt`, or name a Python in KESLICE_PYTHON",
                        VENV_PYTHON
                    ));
                }
                program
            }
        };
        Ok(Python { program, arguments: Vec::new(), script: PathBuf::from(SCRIPT) })
    }
}

/// Runs solve.py on a model file. The answer is removed first, so that a failed solve can
/// never leave an older answer behind. Returns the solver's own lines and the answer.
pub fn solve(python: &Python, model: &Path, answer: &Path) -> Result<(Vec<String>, Answer), String> {
    match std::fs::remove_file(answer) {
        Ok(()) => {}
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
        Err(error) => return Err(format!("{}: {}", answer.display(), error)),
    }
    let output = Command::new(&python.program)
        .args(&python.arguments)
        .arg(&python.script)
        .arg(model)
        .arg(answer)
        .output()
        .map_err(|error| format!("cannot run {}: {}", python.program.display(), error))?;
    let lines: Vec<String> = String::from_utf8_lossy(&output.stdout).lines().map(str::to_string).collect();
    let errors = String::from_utf8_lossy(&output.stderr).trim().to_string();
    if !output.status.success() {
        let reason = if errors.is_empty() { lines.last().cloned().unwrap_or_default() } else { errors };
        let code = output.status.code().map(|code| code.to_string()).unwrap_or_else(|| "a signal".to_string());
        let mut message = format!("{} on {} failed with exit {}: {}", python.script.display(), model.display(), code, reason);
        for line in &lines {
            message.push_str(&format!("\n  {}", line));
        }
        return Err(message);
    }
    if !answer.exists() {
        return Err(format!("{} exited 0 but wrote no answer {}", python.script.display(), answer.display()));
    }
    Ok((lines, Answer::read(answer)?))
}

// ANSWER CHECK

fn evaluate(terms: &Terms, values: &BTreeMap<String, i64>) -> Option<i64> {
    terms.iter().try_fold(0i64, |sum, (name, coefficient)| values.get(name).map(|value| sum + coefficient * value))
}

/// Refuses an answer unless it meets every constraint of its model, states the model's
/// objective values and passes the slice's geometric rules on its own values.
pub fn check(slice: &Slice, model: &Model, answer: &Answer) -> Result<(), String> {
    let mut violations = check_constraints(model, answer);
    violations.extend(check_geometry(slice, &answer.values));
    if violations.is_empty() {
        Ok(())
    } else {
        let shown = violations.len().min(12);
        let mut message = format!("answer refused, {} violation(s): {}", violations.len(), violations[..shown].join("; "));
        if shown < violations.len() {
            message.push_str("; ...");
        }
        Err(message)
    }
}

/// Every way in which an answer breaks its model: format, status, bounds, constraints and
/// the stated objectives.
pub fn check_constraints(model: &Model, answer: &Answer) -> Vec<String> {
    let mut violations = Vec::new();
    if answer.format != ANSWER_FORMAT {
        violations.push(format!("format {} is not {}", answer.format, ANSWER_FORMAT));
    }
    if answer.status != "OPTIMAL" {
        violations.push(format!("status {} is not OPTIMAL", answer.status));
    }
    if answer.name.as_deref() != Some(model.name.as_str()) {
        violations.push(format!("answer of {:?}, not of the model {:?}", answer.name, model.name));
    }

    // VARIABLES
    let declared: BTreeSet<&str> = model.variables.iter().map(|variable| variable.name.as_str()).collect();
    for variable in &model.variables {
        match answer.values.get(&variable.name) {
            None => violations.push(format!("variable {} has no value", variable.name)),
            Some(value) if *value < variable.lb || *value > variable.ub => {
                violations.push(format!("variable {} = {} is outside [{}, {}]", variable.name, value, variable.lb, variable.ub))
            }
            Some(_) => {}
        }
    }
    for name in answer.values.keys() {
        if !declared.contains(name.as_str()) {
            violations.push(format!("value {} is not a variable of the model", name));
        }
    }
    let values = &answer.values;

    // CONSTRAINTS
    for linear in &model.linear {
        let Some(sum) = evaluate(&linear.terms, values) else {
            violations.push(format!("linear {} names a variable without a value", linear.name));
            continue;
        };
        let met = match linear.sense.as_str() {
            "<=" => sum <= linear.rhs,
            ">=" => sum >= linear.rhs,
            "==" => sum == linear.rhs,
            _ => false,
        };
        if !met {
            violations.push(format!("linear {}: {} {} {} does not hold", linear.name, sum, linear.sense, linear.rhs));
        }
    }
    for abs in &model.abs {
        match (evaluate(&abs.terms, values), values.get(&abs.target)) {
            (Some(sum), Some(target)) if *target == (sum + abs.constant).abs() => {}
            (Some(sum), Some(target)) => violations.push(format!("abs {}: {} is not |{}|", abs.name, target, sum + abs.constant)),
            _ => violations.push(format!("abs {} names a variable without a value", abs.name)),
        }
    }
    for group in &model.no_overlap {
        let mut intervals = Vec::new();
        for item in &group.items {
            let value = |name: &Option<String>, absent: i64| match name {
                None => Some(absent),
                Some(name) => values.get(name).copied(),
            };
            match (values.get(&item.start), value(&item.length, 0), value(&item.present, 1)) {
                (Some(_), Some(_), Some(0)) => {}
                (Some(start), Some(length), Some(1)) if length >= 0 => intervals.push((*start, *start + item.size + length, item.start.as_str())),
                (Some(_), Some(length), Some(1)) => violations.push(format!("no_overlap {}: {} has length {}", group.name, item.start, length)),
                (Some(_), Some(_), Some(present)) => violations.push(format!("no_overlap {}: {} has presence {}, not 0 or 1", group.name, item.start, present)),
                _ => violations.push(format!("no_overlap {} names a variable of {} without a value", group.name, item.start)),
            }
        }
        intervals.sort();
        for pair in intervals.windows(2) {
            if pair[1].0 < pair[0].1 {
                violations.push(format!("no_overlap {}: {} at {} overlaps {} at {}", group.name, pair[1].2, pair[1].0, pair[0].2, pair[0].0));
            }
        }
    }

    // OBJECTIVES
    if answer.objective.len() != model.objective.len() {
        violations.push(format!("{} objective values for {} objectives", answer.objective.len(), model.objective.len()));
    }
    for (objective, stated) in model.objective.iter().zip(&answer.objective) {
        match evaluate(&objective.terms, values) {
            Some(found) if found == *stated => {}
            Some(found) => violations.push(format!("objective {} is {} on the values, not the stated {}", objective.name, found, stated)),
            None => violations.push(format!("objective {} names a variable without a value", objective.name)),
        }
    }

    violations
}

/// The slice's own rules, from the placed cells: every cell inside the width and apart from
/// the others, and every diffusion of both variants within the latch-up distance of a tap
/// diffusion of its own well.
pub fn check_geometry(slice: &Slice, values: &BTreeMap<String, i64>) -> Vec<String> {
    let mut violations = Vec::new();
    let Some(width) = values.get(WIDTH) else {
        return vec![format!("no value for {}", WIDTH)];
    };
    let site = slice.site_nm();
    let template = &slice.template;
    let distance = template.latchup_distance as i64;
    let rules = template.latchup_rules.join(" and ");
    let height = slice.height_nm();
    for row in 0..slice.rows {
        let mut placed = Vec::new();
        for part in &slice.parts {
            let Some(position) = values.get(&cell_var(row, part.key)) else {
                violations.push(format!("row {}: no position for {}", row, part.cell.name));
                continue;
            };
            if *position < 0 || position + part.sites > *width {
                violations.push(format!("row {}: {} at sites {}..{} is outside the width of {} sites", row, part.cell.name, position, position + part.sites, width));
            }
            placed.push((part, *position));
        }
        for (index, (part, position)) in placed.iter().enumerate() {
            for (other, other_position) in &placed[index + 1..] {
                if *position < other_position + other.sites && *other_position < position + part.sites {
                    violations.push(format!("row {}: {} and {} overlap", row, part.cell.name, other.cell.name));
                }
            }
        }

        // Diffusion in slice coordinates; the flipped row is mirrored about the x axis.
        let place = |rect: Rect, position: i64| -> (i64, i64, i64, i64) {
            let x0 = position * site + rect.x0 as i64;
            let x1 = position * site + rect.x1 as i64;
            if Slice::upright(row) {
                (x0, rect.y0 as i64, x1, rect.y1 as i64)
            } else {
                (x0, height - rect.y1 as i64, x1, height - rect.y0 as i64)
            }
        };
        let in_nwell = |y0: i64, y1: i64| {
            let middle = (y0 + y1) / 2;
            if Slice::upright(row) {
                middle > template.nwell_bottom as i64
            } else {
                middle < height - template.nwell_bottom as i64
            }
        };
        let taps: Vec<((i64, i64, i64, i64), bool)> = placed
            .iter()
            .filter(|(part, _)| part.key == "tap")
            .flat_map(|(part, position)| part.cell.on(Layer::Tap).map(move |shape| place(shape.rect, *position)))
            .map(|rect| (rect, in_nwell(rect.1, rect.3)))
            .collect();
        for (part, position) in &placed {
            for shape in part.cell.on(Layer::Diff) {
                let rect = place(shape.rect, *position);
                let well = in_nwell(rect.1, rect.3);
                let reach = taps
                    .iter()
                    .filter(|(_, tap_well)| *tap_well == well)
                    .map(|(tap, _)| {
                        let across = (rect.0 - tap.2).max(tap.0 - rect.2).max(0);
                        let along = (rect.1 - tap.3).max(tap.1 - rect.3).max(0);
                        across.max(along)
                    })
                    .min();
                match reach {
                    Some(reach) if reach <= distance => {}
                    Some(reach) => violations.push(format!(
                        "row {}: latch-up ({}): {} diffusion at x {:.2}..{:.2} um is {:.2} um from the tap, past {:.2} um",
                        row,
                        rules,
                        part.cell.name,
                        rect.0 as f64 / 1000.0,
                        rect.2 as f64 / 1000.0,
                        reach as f64 / 1000.0,
                        distance as f64 / 1000.0
                    )),
                    None => violations.push(format!("row {}: latch-up ({}): {} diffusion has no tap of its well", row, rules, part.cell.name)),
                }
            }
        }
    }
    violations
}

// ROUTES

/// A pin's route in one row, as the answer gives it. The access is in the cell's own
/// coordinates; the track is the row's.
#[derive(Clone, Debug)]
pub struct Run {
    pub net: &'static str,
    pub key: &'static str,
    pub pin: &'static str,
    pub at: i64, // via1, in half sites
    pub channel: i64,
    pub track: i64,
    pub access: Access,
}

/// A met3 column piece inside one row, in nm from the row's lower edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Column {
    pub port: &'static str,
    pub site: i64,
    pub y0: i64,
    pub y1: i64,
}

pub struct RowRoute {
    pub row: usize,
    pub width: i64,
    pub cells: Vec<(&'static str, i64)>,
    pub runs: Vec<Run>,
    pub columns: Vec<Column>,
}

/// How far a column reaches past the centre of its last via2 (via2.1a and m3.4).
pub const COLUMN_END: i64 = (VIA2 / 2 + MET3_OVER_VIA2) as i64;

/// The cells, runs and columns of one row of an answer.
pub fn route(slice: &Slice, answer: &Answer, row: usize) -> Result<RowRoute, String> {
    if row >= slice.rows {
        return Err(format!("row {} is not one of the {} rows", row, slice.rows));
    }
    let width = answer.value(WIDTH)?;
    let mut cells = Vec::new();
    for part in &slice.parts {
        cells.push((part.key, answer.value(&cell_var(row, part.key))?));
    }

    let mut runs = Vec::new();
    for net in nets(row) {
        let channel = answer.value(&slice.channel_point(row, net.channel))?;
        for (key, pin) in &net.pins {
            let place = slice.pin(key, pin)?;
            let mut chosen = Vec::new();
            for option in &place.access {
                match answer.value(&access_var(row, key, pin, option.track))? {
                    0 => {}
                    1 => chosen.push(option),
                    other => return Err(format!("row {}: {} is {}, not 0 or 1", row, access_var(row, key, pin, option.track), other)),
                }
            }
            let [access] = chosen.as_slice() else {
                return Err(format!("row {}: {} {} has {} accesses chosen, not one", row, key, pin, chosen.len()));
            };
            runs.push(Run {
                net: net.name,
                key,
                pin,
                at: answer.value(&pin_var(row, key, pin))?,
                channel,
                track: slice.row_track(row, access.track),
                access: (*access).clone(),
            });
        }
    }

    let height = slice.height_nm();
    let end = |net: &str| answer.value(&end_var(row, net)).map(|track| slice.track_y(track));
    let mut columns = vec![
        Column { port: "TAP", site: answer.value(&channel_var(row, "tap"))?, y0: end("tap")? - COLUMN_END, y1: height },
        Column { port: "A", site: answer.value(&channel_var(slice.below(row), "tap"))?, y0: 0, y1: end("tap_in")? + COLUMN_END },
        Column { port: "BIT", site: answer.value(&channel_var(row, "bit"))?, y0: 0, y1: end("bit")? + COLUMN_END },
        Column { port: "NEXT", site: answer.value(&channel_var(slice.above(row), "bit"))?, y0: end("next")? - COLUMN_END, y1: height },
        Column { port: "HOT", site: answer.value(&channel_var(row, "hot"))?, y0: MET3_SPACE as i64 / 2, y1: height - MET3_SPACE as i64 / 2 },
    ];
    for (channel, port) in SHARED_CHANNELS.iter().zip(["STOP", "T0", "T1"]) {
        columns.push(Column { port, site: answer.value(&shared_var(channel))?, y0: 0, y1: height });
    }
    Ok(RowRoute { row, width, cells, runs, columns })
}

/// Drawn length of a row's tap net in nm, along the centre lines: the Y and D runs with
/// their jogs and the column from its lower end to the upper edge in this row, then the column
/// from the lower edge to its upper end, the A run and its jog in the row above.
pub fn drawn_tap_length(here: &RowRoute, above: &RowRoute, slice: &Slice) -> Result<i64, String> {
    let run_length = |route: &RowRoute, key: &str, pin: &str| -> Result<i64, String> {
        let run = route
            .runs
            .iter()
            .find(|run| run.key == key && run.pin == pin)
            .ok_or_else(|| format!("row {} has no route to {} {}", route.row, key, pin))?;
        let half = slice.site_nm() / 2;
        Ok((run.at * half - 2 * run.channel * half).abs() + run.access.jog())
    };
    let column = |route: &RowRoute, port: &str| -> Result<i64, String> {
        let column = route
            .columns
            .iter()
            .find(|column| column.port == port)
            .ok_or_else(|| format!("row {} has no {} column", route.row, port))?;
        let lower = if column.y0 > 0 { COLUMN_END } else { 0 };
        let upper = if column.y1 < slice.height_nm() { COLUMN_END } else { 0 };
        Ok(column.y1 - column.y0 - lower - upper)
    };
    Ok(run_length(here, "dlytrim", "Y")? + run_length(here, "dff", "D")? + column(here, "TAP")? + column(above, "A")? + run_length(above, "dlytrim", "A")?)
}

// REPORT

fn um(nm: i64) -> String {
    format!("{:.2}", nm as f64 / 1000.0)
}

/// The placement and routing of every row, as the answer gives it.
pub fn placement(slice: &Slice, answer: &Answer) -> Result<String, String> {
    let width = answer.value(WIDTH)?;
    let site = slice.site_nm();
    let mut text = format!(
        "slice width {} sites ({} um), cells {} sites ({} um)\n",
        width,
        um(width * site),
        slice.cell_sites(),
        um(slice.cell_sites() * site)
    );
    for row in 0..slice.rows {
        let route = route(slice, answer, row)?;
        let variant = if Slice::upright(row) { "upright" } else { "flipped" };
        text.push_str(&format!("row {} ({})\n", row, variant));
        let mut cells: Vec<(i64, &Part)> = Vec::new();
        for part in &slice.parts {
            cells.push((answer.value(&cell_var(row, part.key))?, part));
        }
        cells.sort_by_key(|(position, _)| *position);
        for (position, part) in cells {
            text.push_str(&format!("  {:<16} sites {:>2} to {:>2}\n", part.cell.name, position, position + part.sites - 1));
        }
        let columns: Vec<String> = route
            .columns
            .iter()
            .map(|column| format!("{} {} ({}..{} um)", column.port, column.site, um(column.y0), um(column.y1)))
            .collect();
        text.push_str(&format!("  met3 columns (site): {}\n", columns.join(", ")));
        let runs: Vec<String> = route
            .runs
            .iter()
            .map(|run| {
                let pin_track = slice.pin(run.key, run.pin).map(|place| place.track).unwrap_or(run.access.track);
                let jog = if run.access.track == pin_track { String::new() } else { format!(" from track {}", slice.row_track(row, pin_track)) };
                format!("{}.{} track {}{} to {}", run.key, run.pin, run.track, jog, run.channel)
            })
            .collect();
        text.push_str(&format!("  met2 runs: {}\n", runs.join(", ")));
        text.push_str(&format!(
            "  tap net {} um, STOP branch {} um\n",
            um(answer.value(&tap_length_var(row))?),
            um(answer.value(&stop_length_var(row))?)
        ));
    }
    text.push_str(&format!("total wire {} um\n", um(answer.value(WIRE)?)));
    Ok(text)
}

/// Input capacitance of a pin in a Liberty file, in fF.
pub fn pin_capacitance(liberty_path: &Path, cell: &str, pin: &str) -> Result<f64, String> {
    let text = std::fs::read_to_string(liberty_path).map_err(|error| format!("{}: {}", liberty_path.display(), error))?;
    let library = liberty::parse(&text).map_err(|error| format!("{}: {}", liberty_path.display(), error))?;
    let scale = match library.attributes.iter().find(|(key, _)| key == "capacitive_load_unit") {
        Some((_, values)) if values.get(1).map(String::as_str) == Some("pf") => 1000.0,
        Some((_, values)) if values.get(1).map(String::as_str) == Some("ff") => 1.0,
        _ => return Err(format!("{}: no capacitive_load_unit in pf or ff", liberty_path.display())),
    };
    let unit: f64 = library
        .attributes
        .iter()
        .find(|(key, _)| key == "capacitive_load_unit")
        .and_then(|(_, values)| values.first())
        .and_then(|value| value.parse().ok())
        .unwrap_or(1.0);
    let found = library
        .child("cell", cell)
        .and_then(|group| group.child("pin", pin))
        .and_then(|group| group.attribute("capacitance"))
        .and_then(|value| value.parse::<f64>().ok())
        .map(|value| value * unit * scale);
    found.ok_or_else(|| format!("{}: no capacitance for {} pin {}", liberty_path.display(), cell, pin))
}

/// Capacitance on each of `nets` in an extracted netlist, in fF: every capacitor with an end on
/// the net, a coupling capacitor counted once on each of its nets.
pub fn net_capacitance(path: &Path, nets: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {}", path.display(), error))?;
    let mut found: BTreeMap<String, f64> = nets.iter().map(|net| (net.to_string(), 0.0)).collect();
    let mut seen = BTreeSet::new();
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else {
            continue;
        };
        if first.starts_with('*') || first.starts_with('+') || first.eq_ignore_ascii_case(".ends") || first.eq_ignore_ascii_case(".end") {
            continue;
        }
        if first.eq_ignore_ascii_case(".subckt") {
            seen.extend(words.iter().skip(2).map(|word| word.to_string()));
            continue;
        }
        if first.starts_with(['C', 'c']) {
            let [_, a, b, value, ..] = words.as_slice() else {
                return Err(format!("{}:{}: a capacitor needs two nodes and a value: {}", path.display(), index + 1, line));
            };
            let farads = spice_number(value).ok_or_else(|| format!("{}:{}: {} is not a capacitance", path.display(), index + 1, value))?;
            if a != b {
                for node in [a, b] {
                    if let Some(total) = found.get_mut(*node) {
                        *total += farads * 1e15;
                    }
                }
            }
        }
        seen.extend(words.iter().skip(1).map(|word| word.to_string()));
    }
    for net in nets {
        if !seen.contains(*net) {
            return Err(format!("{}: no net {}", path.display(), net));
        }
    }
    Ok(found)
}

/// A SPICE number with an optional scale suffix (1.5e-16, 0.15f).
fn spice_number(text: &str) -> Option<f64> {
    if let Ok(value) = text.parse::<f64>() {
        return value.is_finite().then_some(value);
    }
    let lower = text.to_ascii_lowercase();
    for (suffix, scale) in [("meg", 1e6), ("a", 1e-18), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3)] {
        if let Some(number) = lower.strip_suffix(suffix) {
            return number.parse::<f64>().ok().filter(|value| value.is_finite()).map(|value| value * scale);
        }
    }
    None
}

/// Extracted wire of the tap node of the upright and the flipped slice, in fF. A slice's tap
/// node is its TAP net and the A net of the block above it, which is the other variant.
pub fn tap_node_wire(extracted: &Path) -> Result<[f64; 2], String> {
    let hint = |error: String| format!("{} (signoff extract signoff/ke12.toml writes the extracted blocks)", error);
    let up = net_capacitance(&extracted.join("ke12_slice_up.spice"), &["TAP", "A"]).map_err(hint)?;
    let down = net_capacitance(&extracted.join("ke12_slice_dn.spice"), &["TAP", "A"]).map_err(hint)?;
    Ok([up["TAP"] + down["A"], down["TAP"] + up["A"]])
}

/// Difference of two tap loads over the whole load, in %, taken to scale the stage delay.
pub fn spread_pct(first: f64, second: f64, load: f64) -> f64 {
    100.0 * (first - second).abs() / load
}

/// Tap wire difference between the rows and the spread of the stage delay that it gives.
pub struct Study {
    pub pin_run_difference_um: f64,
    pub equal_difference_um: f64,
    pub free_difference_um: f64,
    pub equal_wire_um: f64,
    pub free_wire_um: f64,
    pub pins_ff: f64,
    pub node_wire_ff: [f64; 2],
    pub load_ff: f64,
    pub extracted_spread_pct: f64,
    pub free_spread_pct: f64,
}

fn tap_difference(slice: &Slice, answer: &Answer) -> Result<i64, String> {
    let lengths: Vec<i64> = (0..slice.rows).map(|row| answer.value(&tap_length_var(row))).collect::<Result<_, _>>()?;
    Ok(lengths.iter().max().unwrap() - lengths.iter().min().unwrap())
}

pub fn study(slice: &Slice, equal: &Answer, free: &Answer, liberty_path: &Path, extracted: &Path) -> Result<Study, String> {
    let a = slice.pin("dlytrim", "A")?;
    let y = slice.pin("dlytrim", "Y")?;
    let last = slice.template.tracks as i64 - 1;
    let pin_run = 2 * slice.track_nm() * (last - (a.track + y.track)).abs();
    let pins = pin_capacitance(liberty_path, "ke12_dlytrim_1", "A")? + pin_capacitance(liberty_path, "ke12_dff_1", "D")?;
    let node_wire = tap_node_wire(extracted)?;
    let load = pins + (node_wire[0] + node_wire[1]) / 2.0;
    let free_difference = tap_difference(slice, free)?;
    Ok(Study {
        pin_run_difference_um: pin_run as f64 / 1000.0,
        equal_difference_um: tap_difference(slice, equal)? as f64 / 1000.0,
        free_difference_um: free_difference as f64 / 1000.0,
        equal_wire_um: equal.value(WIRE)? as f64 / 1000.0,
        free_wire_um: free.value(WIRE)? as f64 / 1000.0,
        pins_ff: pins,
        node_wire_ff: node_wire,
        load_ff: load,
        extracted_spread_pct: spread_pct(node_wire[0], node_wire[1], load),
        free_spread_pct: 100.0 * free_difference as f64 / 1000.0 * MET2_FF_PER_UM / load,
    })
}

impl Study {
    pub fn report(&self) -> String {
        let mut text = String::new();
        text.push_str(&format!(
            "equal-length study: tap load {:.2} fF, the stage's A and the sampler's D ({:.2} fF from {}) and the mean extracted wire of the tap node
",
            self.load_ff, self.pins_ff, TYPICAL_LIBERTY
        ));
        text.push_str(&format!(
            "  extracted tap node wire of the drawn slices (equal lengths): upright {:.3} fF, flipped {:.3} fF, difference {:.3} fF, spread {:.2}% ({:.2} ps of {:.0} ps)
",
            self.node_wire_ff[0],
            self.node_wire_ff[1],
            (self.node_wire_ff[0] - self.node_wire_ff[1]).abs(),
            self.extracted_spread_pct,
            self.extracted_spread_pct / 100.0 * STAGE_DELAY_PS,
            STAGE_DELAY_PS
        ));
        text.push_str(&format!("  run difference from the A and Y pin tracks alone: {:.2} um, spread {:.2}% at {:.1} fF/um
", self.pin_run_difference_um, self.spread(self.pin_run_difference_um), MET2_FF_PER_UM));
        text.push_str(&format!("  with equal lengths: tap wire difference {:.2} um, total wire {:.2} um
", self.equal_difference_um, self.equal_wire_um));
        text.push_str(&format!(
            "  without: tap wire difference {:.2} um, {:.3} fF at {:.1} fF/um, spread {:.2}% ({:.2} ps), total wire {:.2} um
",
            self.free_difference_um,
            self.free_difference_um * MET2_FF_PER_UM,
            MET2_FF_PER_UM,
            self.free_spread_pct,
            self.free_spread_pct / 100.0 * STAGE_DELAY_PS,
            self.free_wire_um
        ));
        let verdict = if self.free_spread_pct > self.extracted_spread_pct { "would" } else { "would not" };
        text.push_str(&format!(
            "  on these capacitances alone a tap_load_spread_pct limit {} separate the two cases ({:.2}% with equal lengths, {:.2}% without); the slice_tap_spread bench measures the delays\n",
            verdict, self.extracted_spread_pct, self.free_spread_pct
        ));
        text
    }

    fn spread(&self, difference_um: f64) -> f64 {
        100.0 * difference_um * MET2_FF_PER_UM / self.load_ff
    }
}

pub fn benchmark_line(slices: usize, model: &Model, answer: &Answer) -> String {
    let stages: Vec<String> = answer
        .work
        .iter()
        .map(|stage| {
            format!(
                "{} {} dt {} conflicts {} branches {}",
                stage.objective.as_deref().unwrap_or("?"),
                stage.status,
                stage.deterministic_time,
                stage.conflicts,
                stage.branches
            )
        })
        .collect();
    format!(
        "benchmark: {} slice(s), {} rows: {} variables, {} constraints ({} linear, {} abs, {} no_overlap); {}",
        slices,
        2 * slices,
        model.variables.len(),
        model.constraints(),
        model.linear.len(),
        model.abs.len(),
        model.no_overlap.len(),
        stages.join("; ")
    )
}

// COMMAND

pub const USAGE: &str = "keslice slice [--slices N] [--model FILE] [--answer FILE] [--work COUNT]";

/// The one-slice answer that the drawn blocks are built from, generated by `keslice slice`.
pub const COMMITTED_ANSWER: &str = "cells/ke12_slice.answer.json";

/// Fails unless a fresh one-slice answer gives every variable the value of the committed one,
/// so that the blocks signed off are the slice solved.
pub fn committed_answer_agrees(answer: &Answer, committed: &Path) -> Result<(), String> {
    let drawn = Answer::read(committed)?;
    let mut differences = Vec::new();
    for (name, value) in &answer.values {
        match drawn.values.get(name) {
            Some(other) if other == value => {}
            Some(other) => differences.push(format!("{} is {} here and {} there", name, value, other)),
            None => differences.push(format!("{} has no value there", name)),
        }
    }
    for name in drawn.values.keys().filter(|name| !answer.values.contains_key(*name)) {
        differences.push(format!("{} is not a variable here", name));
    }
    if answer.name != drawn.name || answer.objective != drawn.objective {
        differences.push(format!("the answer is {:?} {:?} here and {:?} {:?} there", answer.name, answer.objective, drawn.name, drawn.objective));
    }
    if differences.is_empty() {
        return Ok(());
    }
    let shown = differences.len().min(6);
    Err(format!(
        "the drawn blocks come from {}, which differs from this answer in {} place(s): {}{}",
        committed.display(),
        differences.len(),
        differences[..shown].join("; "),
        if shown < differences.len() { "; ..." } else { "" }
    ))
}

pub fn run(arguments: &[String]) -> Result<(), String> {
    let mut slices = 1usize;
    let mut model_path = None;
    let mut answer_path = None;
    let mut work = DEFAULT_WORK;
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        let mut value = |flag: &str| words.next().cloned().ok_or_else(|| format!("{} needs a value", flag));
        match word.as_str() {
            "--slices" => {
                let text = value("--slices")?;
                slices = text.parse().map_err(|_| format!("--slices {} is not a count", text))?;
            }
            "--model" => model_path = Some(PathBuf::from(value("--model")?)),
            "--answer" => answer_path = Some(PathBuf::from(value("--answer")?)),
            "--work" => {
                let text = value("--work")?;
                work = text.parse().map_err(|_| format!("--work {} is not a count", text))?;
                if !(work > 0.0 && f64::is_finite(work)) {
                    return Err(format!("--work {} is not a positive count", text));
                }
            }
            other => return Err(format!("unknown option {}\nusage: {}", other, USAGE)),
        }
    }
    let model_path = model_path.unwrap_or_else(|| PathBuf::from(format!("build/slice/slice{}.model.json", slices)));
    let answer_path = answer_path.unwrap_or_else(|| PathBuf::from(format!("build/slice/slice{}.answer.json", slices)));

    let template = Template::load(Path::new(DEFAULT_PATH))?;
    let slice = Slice::new(&template, slices)?;
    let python = Python::from_environment()?;

    // SOLVE AND CHECK
    let model = model(&slice, work)?;
    write(&model_path, &model.to_json())?;
    println!("wrote {}", model_path.display());
    let (lines, answer) = solve(&python, &model_path, &answer_path)?;
    for line in &lines {
        println!("{}", line);
    }
    check(&slice, &model, &answer).map_err(|error| format!("{}: {}", answer_path.display(), error))?;
    println!("checked {}", answer_path.display());
    print!("{}", placement(&slice, &answer)?);
    if slices == 1 {
        committed_answer_agrees(&answer, Path::new(COMMITTED_ANSWER))?;
        println!("the drawn slice blocks come from this answer ({})", COMMITTED_ANSWER);
    }
    println!("{}", benchmark_line(slices, &model, &answer));

    // EQUAL-LENGTH STUDY
    let free_model = without_equal_taps(&model);
    let free_model_path = beside(&model_path, "free");
    let free_answer_path = beside(&answer_path, "free");
    write(&free_model_path, &free_model.to_json())?;
    let (free_lines, free_answer) = solve(&python, &free_model_path, &free_answer_path)?;
    for line in &free_lines {
        println!("{}", line);
    }
    check(&slice, &free_model, &free_answer).map_err(|error| format!("{}: {}", free_answer_path.display(), error))?;
    let lengths: Vec<String> = (0..slice.rows)
        .map(|row| free_answer.value(&tap_length_var(row)).map(um))
        .collect::<Result<_, _>>()?;
    println!("without equal lengths ({}): tap nets {} um", free_answer_path.display(), lengths.join(", "));
    let found = study(&slice, &answer, &free_answer, Path::new(TYPICAL_LIBERTY), Path::new(EXTRACTED))?;
    print!("{}", found.report());
    Ok(())
}

/// `name.json` becomes `name.<tag>.json`.
fn beside(path: &Path, tag: &str) -> PathBuf {
    let stem = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or("slice");
    let extension = path.extension().and_then(|extension| extension.to_str()).unwrap_or("json");
    path.with_file_name(format!("{}.{}.{}", stem, tag, extension))
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {}", folder.display(), error))?;
    }
    std::fs::write(path, text).map_err(|error| format!("{}: {}", path.display(), error))
}
