use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

use serde::{Deserialize, Serialize};

use crate::cells;
use crate::layout::{Cell, Rect};
use crate::liberty;
use crate::tech::{Layer, MET1_WIDTH};
use crate::template::{Template, DEFAULT_PATH};

pub const MODEL_FORMAT: &str = "keslice-model-1";
pub const ANSWER_FORMAT: &str = "keslice-answer-1";
pub const SEED: i64 = 13;
pub const DEFAULT_WORK: f64 = 60.0; // deterministic time per objective
pub const SCRIPT: &str = "solver/solve.py";
pub const VENV_PYTHON: &str = "build/venv/bin/python";
pub const TYPICAL_LIBERTY: &str = "lib/ke12__tt_025C_1v80.lib";

// Equal-length study
const MET2_FF_PER_UM: f64 = 0.1;
const TAP_WIRE_FF: f64 = 2.0;
const STAGE_DELAY_PS: f64 = 49.0; // ke12_dlytrim_1 at code 0, tt
const SPREAD_BUDGET_PCT: f64 = 2.0;

const FIRST_FREE_TRACK: i64 = 1;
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

/// A pin of a part, on its site and track in the upright variant.
#[derive(Clone, Copy, Debug)]
pub struct PinPlace {
    pub site: i64,
    pub track: i64,
}

/// A point that a net's horizontal segment joins in one row.
#[derive(Clone, Copy, Debug)]
pub enum Point {
    Pin(&'static str, &'static str),
    Own(&'static str),    // channel of this row
    Shared(&'static str), // one met2 line through every row
    Below(&'static str),  // channel coming up from the row below
    Above(&'static str),  // channel coming down from the row above
}

pub const PARTS: &[(&str, &str)] = &[
    ("dlytrim", "ke12_dlytrim_1"),
    ("dff", "ke12_dff_1"),
    ("nor2b", "ke12_nor2b_1"),
    ("tap", "ke12_tap_1"),
];

pub const OWN_CHANNELS: &[&str] = &["tap", "q", "out"];
pub const SHARED_CHANNELS: &[&str] = &["stop", "t0", "t1"];

/// Nets of one row. The stage's output (tap) goes up to the next stage's A, and the sampler's
/// Q goes down to the detector of the slice below, so each row also takes the tap of the row
/// below and the Q of the row above.
pub const NETS: &[(&str, &[Point])] = &[
    ("tap", &[Point::Pin("dlytrim", "Y"), Point::Pin("dff", "D"), Point::Own("tap")]),
    ("tap_in", &[Point::Below("tap"), Point::Pin("dlytrim", "A")]),
    ("stop", &[Point::Shared("stop"), Point::Pin("dff", "CLK")]),
    ("t0", &[Point::Shared("t0"), Point::Pin("dlytrim", "T0")]),
    ("t1", &[Point::Shared("t1"), Point::Pin("dlytrim", "T1")]),
    ("q", &[Point::Pin("dff", "Q"), Point::Pin("nor2b", "B_N"), Point::Own("q")]),
    ("q_in", &[Point::Above("q"), Point::Pin("nor2b", "A")]),
    ("out", &[Point::Pin("nor2b", "Y"), Point::Own("out")]),
];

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
        let mut parts = Vec::new();
        let mut pins = BTreeMap::new();
        for (key, name) in PARTS {
            let cell = cells::build(name, template)?;
            if cell.width % template.site_width != 0 {
                return Err(format!("{} is {} nm wide, not a whole number of sites", name, cell.width));
            }
            for pin in &cell.pins {
                let x = (pin.rect.x0 + pin.rect.x1) / 2 - template.pin_x_offset;
                let y = (pin.rect.y0 + pin.rect.y1) / 2 - template.pin_y_offset;
                if pin.layer == Layer::Li1 && x % template.pin_x_pitch == 0 && y % template.pin_y_pitch == 0 {
                    let place = PinPlace {
                        site: (x / template.pin_x_pitch) as i64,
                        track: (y / template.pin_y_pitch) as i64,
                    };
                    pins.insert((key.to_string(), pin.name.clone()), place);
                }
            }
            parts.push(Part {
                key,
                sites: (cell.width / template.site_width) as i64,
                cell,
            });
        }
        let slice = Slice {
            template: template.clone(),
            parts,
            rows: 2 * slices,
            pins,
        };
        for (net, points) in NETS {
            for point in points.iter() {
                if let Point::Pin(key, pin) = point {
                    slice.pin(key, pin).map_err(|error| format!("net {}: {}", net, error))?;
                }
            }
        }
        Ok(slice)
    }

    pub fn pin(&self, key: &str, pin: &str) -> Result<PinPlace, String> {
        self.pins
            .get(&(key.to_string(), pin.to_string()))
            .copied()
            .ok_or_else(|| format!("{} has no pin {} on a site centre and track", self.part(key).map(|part| part.cell.name.as_str()).unwrap_or(key), pin))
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

    /// Track of a pin counted from the row's lower edge. The flipped row is mirrored about
    /// the x axis, so a pin on track k sits on track 11 - k there.
    pub fn row_track(&self, row: usize, place: PinPlace) -> i64 {
        if Slice::upright(row) {
            place.track
        } else {
            self.template.tracks as i64 - 1 - place.track
        }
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

pub fn track_var(row: usize, net: &str) -> String {
    format!("r{}.track.{}", row, net)
}

pub fn tap_length_var(row: usize) -> String {
    format!("r{}.length.tap", row)
}

pub fn stop_length_var(row: usize) -> String {
    format!("r{}.length.stop", row)
}

fn span_var(row: usize, net: &str, first: usize, second: usize) -> String {
    format!("r{}.span.{}.{}{}", row, net, first, second)
}

fn stub_var(row: usize, key: &str, pin: &str) -> String {
    format!("r{}.stub.{}.{}", row, key, pin)
}

impl Slice {
    fn point_var(&self, row: usize, point: Point) -> String {
        match point {
            Point::Pin(key, pin) => pin_var(row, key, pin),
            Point::Own(channel) => channel_var(row, channel),
            Point::Shared(channel) => shared_var(channel),
            Point::Below(channel) => channel_var(self.below(row), channel),
            Point::Above(channel) => channel_var(self.above(row), channel),
        }
    }

    /// Length of a net's met1 segment and its pins' met2 stubs in one row, in nm. A segment
    /// through three points spans half the sum of their three distances.
    fn net_terms(&self, row: usize, net: &str) -> Terms {
        let points = NETS.iter().find(|(name, _)| *name == net).map(|(_, points)| *points).unwrap_or(&[]);
        let mut terms = Vec::new();
        let pairs = pairs(points.len());
        let per_span = if points.len() == 2 { self.site_nm() } else { self.site_nm() / 2 };
        for (first, second) in pairs {
            terms.push((span_var(row, net, first, second), per_span));
        }
        for point in points {
            if let Point::Pin(key, pin) = point {
                terms.push((stub_var(row, key, pin), self.track_nm()));
            }
        }
        terms
    }
}

fn pairs(count: usize) -> Vec<(usize, usize)> {
    let mut found = Vec::new();
    for first in 0..count {
        for second in first + 1..count {
            found.push((first, second));
        }
    }
    found
}

// MODEL WRITER

/// The model of the stacked rows. Lengths are in nm, positions in sites and tracks.
///
/// Wire length model:
/// - a net's met1 segment lies on one free track and joins its pins' site centres and its
///   channels; a pin is reached by a met2 stub from the pin's track to the segment's track
/// - the tap channel runs from the segment of Y and D in its row to the segment of the next
///   stage's A in the row above. With both segments' tracks counted from their own row's
///   lower edge, the run is 4.08 um + 0.34 um x (track above - track here). For segments on
///   the pins' own tracks this is 8.16 um less the heights of the A and Y pins (from their
///   cells' lower edges) going up into a flipped row, and the sum of those heights going up
///   into an upright row
/// - the Q channel runs down to the detector of the row below in the same way
/// - STOP, T0 and T1 are straight met2 lines through every row, so only their branches count
pub fn model(slice: &Slice, work: f64) -> Result<Model, String> {
    let template = &slice.template;
    let site = slice.site_nm();
    let track = slice.track_nm();
    let height = slice.height_nm();
    let most = 2 * slice.cell_sites();
    let free_tracks = LAST_FREE_TRACK - FIRST_FREE_TRACK + 1;
    if (template.tracks as i64) < LAST_FREE_TRACK + 2 || free_tracks < NETS.len() as i64 {
        return Err(format!("the row's {} tracks leave too few free tracks for {} nets", template.tracks, NETS.len()));
    }
    let net_most = 3 * site * most + 3 * track * template.tracks as i64;
    let tap_most = 2 * net_most + 2 * height;
    let wire_most = slice.rows as i64 * (NETS.len() as i64 * net_most + 4 * height);

    let mut model = Model {
        format: MODEL_FORMAT.to_string(),
        name: format!("ke12 slice, {} rows", slice.rows),
        variables: Vec::new(),
        linear: Vec::new(),
        abs: Vec::new(),
        no_overlap: Vec::new(),
        objective: Vec::new(),
        limits: Limits { seed: SEED, workers: 1, deterministic_time: work },
    };

    // WIDTH AND SHARED LINES
    let width = model.variable(WIDTH, 1, most);
    for channel in SHARED_CHANNELS {
        let name = model.variable(&shared_var(channel), 0, most - 1);
        model.linear(&format!("inside.{}", name), vec![(name.clone(), 1), (width.clone(), -1)], "<=", -1);
    }

    for row in 0..slice.rows {
        // CELLS AND PINS
        let mut cells = Vec::new();
        for part in &slice.parts {
            let cell = model.variable(&cell_var(row, part.key), 0, most);
            model.linear(&format!("r{}.inside.{}", row, part.key), vec![(cell.clone(), 1), (width.clone(), -1)], "<=", -part.sites);
            cells.push(Item { start: cell, size: part.sites });
        }
        model.no_overlap.push(NoOverlap { name: format!("r{}.cells", row), items: cells });

        let mut pins = BTreeSet::new();
        for (_, points) in NETS {
            for point in points.iter() {
                if let Point::Pin(key, pin) = point {
                    pins.insert((*key, *pin));
                }
            }
        }
        for (key, pin) in &pins {
            let place = slice.pin(key, pin)?;
            let name = model.variable(&pin_var(row, key, pin), 0, most);
            model.linear(&format!("r{}.on_site.{}.{}", row, key, pin), vec![(name, 1), (cell_var(row, key), -1)], "==", place.site);
        }

        // CHANNELS
        for channel in OWN_CHANNELS {
            let name = model.variable(&channel_var(row, channel), 0, most - 1);
            model.linear(&format!("inside.{}", name), vec![(name.clone(), 1), (width.clone(), -1)], "<=", -1);
        }

        // TRACKS, SPANS AND STUBS
        for (net, points) in NETS {
            let net_track = model.variable(&track_var(row, net), FIRST_FREE_TRACK, LAST_FREE_TRACK);
            for (first, second) in pairs(points.len()) {
                let target = model.variable(&span_var(row, net, first, second), 0, most);
                let terms = vec![(slice.point_var(row, points[first]), 1), (slice.point_var(row, points[second]), -1)];
                model.abs.push(Abs { name: target.clone(), target, terms, constant: 0 });
            }
            for point in points.iter() {
                if let Point::Pin(key, pin) = point {
                    let target = model.variable(&stub_var(row, key, pin), 0, template.tracks as i64);
                    let on = slice.row_track(row, slice.pin(key, pin)?);
                    model.abs.push(Abs { name: target.clone(), target, terms: vec![(net_track.clone(), 1)], constant: -on });
                }
            }
        }
    }

    // CROSSINGS
    // Every met2 line in a row is kept on its own site: the row's channels, the lines passing
    // through it and the pins' stubs, which are drawn from the pin to the segment's track.
    for row in 0..slice.rows {
        let mut lines: Vec<String> = OWN_CHANNELS.iter().map(|channel| channel_var(row, channel)).collect();
        lines.extend(SHARED_CHANNELS.iter().map(|channel| shared_var(channel)));
        for (_, points) in NETS {
            for point in points.iter() {
                let name = slice.point_var(row, *point);
                if !lines.contains(&name) {
                    lines.push(name);
                }
            }
        }
        model.no_overlap.push(NoOverlap {
            name: format!("r{}.met2", row),
            items: lines.into_iter().map(|start| Item { start, size: 1 }).collect(),
        });
        model.no_overlap.push(NoOverlap {
            name: format!("r{}.met1", row),
            items: NETS.iter().map(|(net, _)| Item { start: track_var(row, net), size: 1 }).collect(),
        });
    }

    // EQUAL LENGTHS
    for row in 0..slice.rows {
        let above = slice.above(row);
        let length = model.variable(&tap_length_var(row), 0, tap_most);
        let mut terms = vec![(length.clone(), 1)];
        for (name, coefficient) in slice.net_terms(row, "tap").into_iter().chain(slice.net_terms(above, "tap_in")) {
            terms.push((name, -coefficient));
        }
        terms.push((track_var(above, "tap_in"), -track));
        terms.push((track_var(row, "tap"), track));
        model.linear(&format!("r{}.tap_length", row), terms, "==", height);

        let stop = model.variable(&stop_length_var(row), 0, net_most);
        let mut terms = vec![(stop.clone(), 1)];
        terms.extend(slice.net_terms(row, "stop").into_iter().map(|(name, coefficient)| (name, -coefficient)));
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
    let wire = model.variable(WIRE, 0, wire_most);
    let mut terms = vec![(wire.clone(), 1)];
    for row in 0..slice.rows {
        for (net, _) in NETS {
            terms.extend(slice.net_terms(row, net).into_iter().map(|(name, coefficient)| (name, -coefficient)));
        }
        let above = slice.above(row);
        let below = slice.below(row);
        terms.push((track_var(above, "tap_in"), -track));
        terms.push((track_var(row, "tap"), track));
        terms.push((track_var(row, "q"), -track));
        terms.push((track_var(below, "q_in"), track));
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
            match values.get(&item.start) {
                Some(start) => intervals.push((*start, *start + item.size, item.start.as_str())),
                None => violations.push(format!("no_overlap {} names {} without a value", group.name, item.start)),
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

    // GEOMETRY
    violations.extend(check_geometry(slice, values));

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

// REPORT

fn um(nm: i64) -> String {
    format!("{:.2}", nm as f64 / 1000.0)
}

/// The placement of every row, as the answer gives it.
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
    let shared: Vec<String> = SHARED_CHANNELS
        .iter()
        .map(|channel| answer.value(&shared_var(channel)).map(|value| format!("{} {}", channel, value)))
        .collect::<Result<_, _>>()?;
    text.push_str(&format!("shared met2 lines (site): {}\n", shared.join(", ")));
    for row in 0..slice.rows {
        let variant = if Slice::upright(row) { "upright" } else { "flipped" };
        text.push_str(&format!("row {} ({})\n", row, variant));
        let mut parts: Vec<(i64, &Part)> = Vec::new();
        for part in &slice.parts {
            parts.push((answer.value(&cell_var(row, part.key))?, part));
        }
        parts.sort_by_key(|(position, _)| *position);
        for (position, part) in parts {
            text.push_str(&format!("  {:<16} sites {:>2} to {:>2}\n", part.cell.name, position, position + part.sites - 1));
        }
        let mut channels = Vec::new();
        for channel in OWN_CHANNELS {
            channels.push(format!("{} {}", channel, answer.value(&channel_var(row, channel))?));
        }
        text.push_str(&format!("  channels (site): {}\n", channels.join(", ")));
        let mut tracks = Vec::new();
        for (net, _) in NETS {
            tracks.push(format!("{} {}", net, answer.value(&track_var(row, net))?));
        }
        text.push_str(&format!("  tracks: {}\n", tracks.join(", ")));
        let mut lengths = Vec::new();
        for (net, _) in NETS {
            let length = evaluate(&slice.net_terms(row, net), &answer.values).ok_or_else(|| format!("row {}: net {} has no length", row, net))?;
            lengths.push(format!("{} {}", net, um(length)));
        }
        text.push_str(&format!("  in-row wire (um): {}\n", lengths.join(", ")));
        text.push_str(&format!(
            "  tap net {} um, STOP branch {} um\n",
            um(answer.value(&tap_length_var(row))?),
            um(answer.value(&stop_length_var(row))?)
        ));
    }
    text.push_str(&format!("total wire {} um\n", um(answer.value(WIRE)?)));
    Ok(text)
}

/// Segments that cross a cell's own met1 on their track. The model does not see the cells'
/// met1, so these are listed for the drawing rather than refused.
pub fn met1_crossings(slice: &Slice, answer: &Answer) -> Result<Vec<String>, String> {
    let site = slice.site_nm();
    let height = slice.height_nm();
    let mut found = Vec::new();
    for row in 0..slice.rows {
        let mut blockages = Vec::new();
        for part in &slice.parts {
            let position = answer.value(&cell_var(row, part.key))?;
            for shape in part.cell.on(Layer::Met1) {
                if matches!(shape.net.as_deref(), Some("VGND") | Some("VPWR")) {
                    continue;
                }
                let (y0, y1) = if Slice::upright(row) {
                    (shape.rect.y0 as i64, shape.rect.y1 as i64)
                } else {
                    (height - shape.rect.y1 as i64, height - shape.rect.y0 as i64)
                };
                let x0 = position * site + shape.rect.x0 as i64;
                let net = shape.net.clone().unwrap_or_default();
                blockages.push((x0, y0, x0 + shape.rect.width() as i64, y1, part, net));
            }
        }
        for (net, points) in NETS {
            let track = answer.value(&track_var(row, net))?;
            let y = slice.template.track_y(track as u32) as i64;
            let sites: Vec<i64> = points.iter().map(|point| answer.value(&slice.point_var(row, *point))).collect::<Result<_, _>>()?;
            let x0 = sites.iter().min().unwrap() * site + slice.template.pin_x_offset as i64;
            let x1 = sites.iter().max().unwrap() * site + slice.template.pin_x_offset as i64;
            let half = MET1_WIDTH as i64 / 2;
            let mut cells: Vec<&str> = blockages
                .iter()
                .filter(|(bx0, by0, bx1, by1, _, _)| *bx0 < x1 + half && *bx1 > x0 - half && *by0 < y + half && *by1 > y - half)
                .filter(|(_, _, _, _, part, net)| !points.iter().any(|point| matches!(point, Point::Pin(key, pin) if *key == part.key && pin == net)))
                .map(|blockage| blockage.4.cell.name.as_str())
                .collect();
            cells.dedup();
            if !cells.is_empty() {
                found.push(format!("row {} net {} on track {} crosses the met1 of {}", row, net, track, cells.join(", ")));
            }
        }
    }
    Ok(found)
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
        .children("cell")
        .find(|group| group.arguments.first().map(String::as_str) == Some(cell))
        .and_then(|group| group.children("pin").find(|group| group.arguments.first().map(String::as_str) == Some(pin)))
        .and_then(|group| group.attribute("capacitance"))
        .and_then(|value| value.parse::<f64>().ok())
        .map(|value| value * unit * scale);
    found.ok_or_else(|| format!("{}: no capacitance for {} pin {}", liberty_path.display(), cell, pin))
}

/// Tap wire difference between the rows and the spread of the stage delay that it gives.
pub struct Study {
    pub pin_run_difference_um: f64,
    pub equal_difference_um: f64,
    pub free_difference_um: f64,
    pub equal_wire_um: f64,
    pub free_wire_um: f64,
    pub load_ff: f64,
    pub equal_spread_pct: f64,
    pub free_spread_pct: f64,
}

fn tap_difference(slice: &Slice, answer: &Answer) -> Result<i64, String> {
    let lengths: Vec<i64> = (0..slice.rows).map(|row| answer.value(&tap_length_var(row))).collect::<Result<_, _>>()?;
    Ok(lengths.iter().max().unwrap() - lengths.iter().min().unwrap())
}

pub fn study(slice: &Slice, equal: &Answer, free: &Answer, liberty_path: &Path) -> Result<Study, String> {
    let a = slice.pin("dlytrim", "A")?;
    let y = slice.pin("dlytrim", "Y")?;
    let last = slice.template.tracks as i64 - 1;
    let pin_run = 2 * slice.track_nm() * (last - (a.track + y.track)).abs();
    let load = pin_capacitance(liberty_path, "ke12_dlytrim_1", "A")? + pin_capacitance(liberty_path, "ke12_dff_1", "D")? + TAP_WIRE_FF;
    let spread = |difference_nm: i64| 100.0 * difference_nm as f64 / 1000.0 * MET2_FF_PER_UM / load;
    let equal_difference = tap_difference(slice, equal)?;
    let free_difference = tap_difference(slice, free)?;
    Ok(Study {
        pin_run_difference_um: pin_run as f64 / 1000.0,
        equal_difference_um: equal_difference as f64 / 1000.0,
        free_difference_um: free_difference as f64 / 1000.0,
        equal_wire_um: equal.value(WIRE)? as f64 / 1000.0,
        free_wire_um: free.value(WIRE)? as f64 / 1000.0,
        load_ff: load,
        equal_spread_pct: spread(equal_difference),
        free_spread_pct: spread(free_difference),
    })
}

impl Study {
    pub fn report(&self) -> String {
        let mut text = String::new();
        text.push_str(&format!(
            "equal-length study: tap load {:.2} fF (stage A and sampler D from {}, and {:.1} fF of wire), {:.1} fF/um of met2, stage delay {:.0} ps\n",
            self.load_ff, TYPICAL_LIBERTY, TAP_WIRE_FF, MET2_FF_PER_UM, STAGE_DELAY_PS
        ));
        text.push_str(&format!("  run difference from the A and Y pin tracks: {:.2} um, spread {:.2}%\n", self.pin_run_difference_um, self.spread(self.pin_run_difference_um)));
        for (case, difference, spread, wire) in [
            ("with equal lengths", self.equal_difference_um, self.equal_spread_pct, self.equal_wire_um),
            ("without", self.free_difference_um, self.free_spread_pct, self.free_wire_um),
        ] {
            text.push_str(&format!(
                "  {}: tap wire difference {:.2} um, {:.3} fF, spread {:.2}% ({:.2} ps), total wire {:.2} um\n",
                case,
                difference,
                difference * MET2_FF_PER_UM,
                spread,
                spread / 100.0 * STAGE_DELAY_PS,
                wire
            ));
        }
        let low = self.equal_spread_pct;
        let high = self.free_spread_pct.max(self.spread(self.pin_run_difference_um));
        if high > low && low < SPREAD_BUDGET_PCT {
            text.push_str(&format!(
                "  a tap_load_spread_pct limit above {:.2}% and below {:.2}% separates the two cases, inside the {:.0}% budget\n",
                low,
                high.min(SPREAD_BUDGET_PCT),
                SPREAD_BUDGET_PCT
            ));
        } else {
            text.push_str(&format!("  no tap_load_spread_pct limit separates the two cases ({:.2}% and {:.2}%)\n", low, high));
        }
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

/// Fails unless every cell of both rows of a one-slice answer stands on the site that the drawn
/// blocks (`slice_draw::PLACEMENT`) give it, so that the blocks signed off are the placement solved.
pub fn drawn_placement_agrees(answer: &Answer) -> Result<(), String> {
    for row in 0..2 {
        for (key, cell) in PARTS {
            let drawn = crate::slice_draw::PLACEMENT
                .iter()
                .find(|(_, name, _)| name == cell)
                .map(|(_, _, site)| *site as i64)
                .ok_or_else(|| format!("the drawn blocks hold no {}", cell))?;
            let solved = answer.value(&cell_var(row, key))?;
            if solved != drawn {
                return Err(format!("row {} places {} on site {}, but the drawn blocks have it on site {}", row, cell, solved, drawn));
            }
        }
    }
    Ok(())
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
        drawn_placement_agrees(&answer)?;
        println!("the drawn slice blocks stand on the answer's sites");
    }
    let crossings = met1_crossings(&slice, &answer)?;
    println!("met1 crossings of the cells' own met1, not in the model: {}", crossings.len());
    for crossing in &crossings {
        println!("  {}", crossing);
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
    let found = study(&slice, &answer, &free_answer, Path::new(TYPICAL_LIBERTY))?;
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
