use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::liberty::{self, Group};

// BOUNDS

pub const TIME_FRACTION: f64 = 0.01; // of the old value
pub const TIME_FLOOR: f64 = 0.0005; // ns
pub const ELECTRICAL_FRACTION: f64 = 0.02; // of the old value

const USAGE: &str = "usage: keslice libdiff OLD NEW [--reference REF]";

// KINDS

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Delay,
    Transition,
    Setup,
    Hold,
    PulseWidth,
    Capacitance,
    Energy,
    Leakage,
}

impl Kind {
    pub const ALL: [Kind; 8] = [
        Kind::Delay,
        Kind::Transition,
        Kind::Setup,
        Kind::Hold,
        Kind::PulseWidth,
        Kind::Capacitance,
        Kind::Energy,
        Kind::Leakage,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Transition => "transition",
            Kind::Setup => "setup",
            Kind::Hold => "hold",
            Kind::PulseWidth => "pulse width",
            Kind::Capacitance => "capacitance",
            Kind::Energy => "energy",
            Kind::Leakage => "leakage",
        }
    }

    fn timed(self) -> bool {
        !matches!(self, Kind::Capacitance | Kind::Energy | Kind::Leakage)
    }

    /// How far a new value may lie from the old one.
    pub fn allowance(self, old: f64) -> f64 {
        if self.timed() {
            (TIME_FRACTION * old.abs()).max(TIME_FLOOR)
        } else {
            ELECTRICAL_FRACTION * old.abs()
        }
    }

    fn bound(self, unit: &str) -> String {
        if self.timed() {
            format!("{}% or {} {}", 100.0 * TIME_FRACTION, TIME_FLOOR, unit)
        } else {
            format!("{}%", 100.0 * ELECTRICAL_FRACTION)
        }
    }

    fn unit(self, leakage: &str) -> String {
        match self {
            Kind::Capacitance => "pF".into(),
            Kind::Energy => "pJ".into(),
            Kind::Leakage => leakage.into(),
            _ => "ns".into(),
        }
    }
}

// TALLIES

#[derive(Clone, Debug)]
pub struct Worst {
    pub place: String,
    pub old: f64,
    pub new: f64,
    pub ratio: f64, // difference over its own allowance
}

impl Worst {
    pub fn difference(&self) -> f64 {
        self.new - self.old
    }
}

#[derive(Clone, Debug)]
pub struct Tally {
    pub kind: Kind,
    pub count: usize,
    pub worst: Option<Worst>,
}

impl Tally {
    pub fn within(&self) -> bool {
        self.worst.as_ref().is_none_or(|worst| worst.ratio <= 1.0)
    }
}

#[derive(Clone, Debug)]
pub struct Outside {
    pub kind: Kind,
    pub place: String,
    pub old: f64,
    pub new: f64,
    pub reference: Option<f64>, // REF's value at the same place
    pub correction: bool,
}

#[derive(Clone, Debug)]
pub struct Comparison {
    pub tallies: Vec<Tally>,
    pub leakage_unit: Option<String>,
    pub outside: Vec<Outside>,
    pub referenced: bool, // a REF was walked
}

impl Default for Comparison {
    fn default() -> Comparison {
        Comparison {
            tallies: Kind::ALL.iter().map(|&kind| Tally { kind, count: 0, worst: None }).collect(),
            leakage_unit: None,
            outside: Vec::new(),
            referenced: false,
        }
    }
}

impl Comparison {
    pub fn tally(&self, kind: Kind) -> &Tally {
        self.tallies.iter().find(|tally| tally.kind == kind).unwrap()
    }

    pub fn within(&self) -> bool {
        self.tallies.iter().all(Tally::within)
    }

    /// Every value outside its bound is shown by REF to be a correction.
    pub fn corrected(&self) -> bool {
        self.outside.iter().all(|outside| outside.correction)
    }

    /// The kinds that hold a value outside its bound that is not a correction.
    pub fn failing(&self) -> Vec<Kind> {
        Kind::ALL.into_iter().filter(|&kind| self.outside.iter().any(|outside| outside.kind == kind && !outside.correction)).collect()
    }

    // Every kind is ranked by its difference over that value's own allowance. Under "1% or
    // 0.5 ps" a small delay and a large one have different allowances, so neither the largest
    // absolute nor the largest relative difference is necessarily the one nearest its bound.
    fn record(&mut self, kind: Kind, place: impl FnOnce() -> String, old: f64, new: f64) {
        let difference = (new - old).abs();
        let allowance = kind.allowance(old);
        let ratio = if difference == 0.0 {
            0.0
        } else if allowance == 0.0 {
            f64::INFINITY
        } else {
            difference / allowance
        };
        let tally = self.tallies.iter_mut().find(|tally| tally.kind == kind).unwrap();
        tally.count += 1;
        let worse = tally.worst.as_ref().is_none_or(|worst| ratio > worst.ratio);
        if ratio <= 1.0 && !worse {
            return;
        }
        let place = place();
        if ratio > 1.0 {
            self.outside.push(Outside { kind, place: place.clone(), old, new, reference: None, correction: false });
        }
        if worse {
            tally.worst = Some(Worst { place, old, new, ratio });
        }
    }

    /// Takes REF's values by place for the values outside their bounds.
    fn settle(&mut self, reference: &BTreeMap<String, f64>) {
        for outside in &mut self.outside {
            if let Some(&value) = reference.get(&outside.place) {
                outside.reference = Some(value);
                outside.correction = (outside.new - value).abs() < (outside.old - value).abs();
            }
        }
    }

    /// A header row and one row per kind, ready to paste into a Markdown note.
    pub fn table(&self) -> String {
        let leakage = self.leakage_unit.as_deref().unwrap_or_default();
        let mut text = String::new();
        let (header, rule) = if self.referenced { (" outside |", "---|") } else { ("", "") };
        writeln!(text, "| kind | bound | largest difference (new - old) | of old value | place | values |{} result |", header).unwrap();
        writeln!(text, "|---|---|---|---|---|---|{}---|", rule).unwrap();
        for tally in &self.tallies {
            let unit = tally.kind.unit(leakage);
            let bound = tally.kind.bound(&unit);
            let name = tally.kind.name();
            let Some(worst) = tally.worst.as_ref().filter(|_| tally.count > 0) else {
                let empty = if self.referenced { " |" } else { "" };
                writeln!(text, "| {} | {} | | | | 0 |{} none compared |", name, bound, empty).unwrap();
                continue;
            };
            let difference = worst.difference();
            let place = if difference == 0.0 { "all equal".to_string() } else { format!("`{}`", worst.place.replace('|', "\\|")) };
            let outside: Vec<&Outside> = self.outside.iter().filter(|outside| outside.kind == tally.kind).collect();
            let corrections = outside.iter().filter(|outside| outside.correction).count();
            let result = if outside.is_empty() {
                "within"
            } else if corrections == outside.len() {
                "corrected"
            } else {
                "OUTSIDE"
            };
            let counted = match (self.referenced, outside.len()) {
                (false, _) => String::new(),
                (true, 0) => " none outside |".to_string(),
                (true, count) => format!(" {} outside, {} nearer the reference |", count, corrections),
            };
            writeln!(
                text,
                "| {} | {} | {} {} | {} | {} | {} |{} {} |",
                name,
                bound,
                signed(difference),
                unit,
                percentage(difference, worst.old),
                place,
                tally.count,
                counted,
                result
            )
            .unwrap();
        }
        text
    }

    /// One line per value outside its bound, with REF's value at its place.
    pub fn outside_list(&self) -> String {
        let leakage = self.leakage_unit.as_deref().unwrap_or_default();
        let mut text = String::new();
        for outside in &self.outside {
            let unit = outside.kind.unit(leakage);
            let reference = outside.reference.map_or("not in REF".to_string(), |value| format!("reference {} {}", value, unit));
            writeln!(
                text,
                "- {} `{}`: old {} {}, new {} {}, {}, {}",
                outside.kind.name(),
                outside.place,
                outside.old,
                unit,
                outside.new,
                unit,
                reference,
                if outside.correction { "correction" } else { "not a correction" }
            )
            .unwrap();
        }
        text
    }
}

fn signed(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let exponent = value.abs().log10().floor() as i32;
    let decimals = (3 - exponent).clamp(0, 15) as usize;
    format!("{:+.*}", decimals, value)
}

fn percentage(difference: f64, old: f64) -> String {
    if difference == 0.0 {
        "0%".into()
    } else if old == 0.0 {
        "old value 0".into()
    } else {
        format!("{:+.3}%", 100.0 * difference / old.abs())
    }
}

// READING

struct Values {
    indices: Vec<Vec<f64>>,
    rows: Vec<Vec<f64>>,
}

fn number(text: &str, what: &str) -> Result<f64, String> {
    match liberty::numbers(&[text.to_string()], what)?.as_slice() {
        [value] => Ok(*value),
        _ => Err(format!("{}: '{}' is not one number", what, text)),
    }
}

fn is_number(text: &str) -> bool {
    text.split(',').next().is_some_and(|first| first.trim().parse::<f64>().is_ok())
}

// Input pins carry power tables of the transition alone, which read_table does not take.
fn read_values(group: &Group, what: &str) -> Result<Values, String> {
    let list = |name: &str| group.attributes.iter().find(|(key, _)| key == name).map(|(_, values)| values.clone());
    if list("index_3").is_some() {
        return Err(format!("{}: index_3 tables are not compared", what));
    }
    if list("index_2").is_some() {
        let table = liberty::read_table(group, what)?;
        return Ok(Values { indices: vec![table.slews, table.loads], rows: table.values });
    }
    let index = list("index_1").ok_or_else(|| format!("{}: no index_1", what))?;
    let index = liberty::numbers(&index, what)?;
    let rows = list("values").ok_or_else(|| format!("{}: no values", what))?;
    let row = liberty::numbers(&rows, what)?;
    if row.len() != index.len() {
        return Err(format!("{}: {} values for {} points of index_1", what, row.len(), index.len()));
    }
    Ok(Values { indices: vec![index], rows: vec![row] })
}

fn units(library: &Group, side: &str) -> Result<Option<String>, String> {
    liberty::ns_and_pf(library).map_err(|error| format!("{}: {}", side, error))?;

    // Internal power is read as energy in voltage unit squared times load unit, here pJ.
    let voltage = library.attribute("voltage_unit");
    if voltage != Some("1V") {
        return Err(format!("{}: voltage_unit is {:?}, not \"1V\"", side, voltage));
    }
    let leakage = library.attribute("leakage_power_unit");
    Ok(leakage.map(|unit| match unit.strip_prefix('1') {
        Some(rest) if rest.starts_with(char::is_alphabetic) => rest.to_string(),
        _ => unit.to_string(),
    }))
}

// Boolean expressions can read as a number ("1", "0") and are not values to compare.
const EXPRESSIONS: [&str; 6] = ["function", "when", "sdf_cond", "next_state", "clocked_on", "three_state"];

fn holds_numbers(group: &Group) -> bool {
    group
        .attributes
        .iter()
        .any(|(name, values)| !EXPRESSIONS.contains(&name.as_str()) && values.iter().any(|value| is_number(value)))
        || group.groups.iter().any(holds_numbers)
}

fn condition(group: &Group) -> String {
    group.attribute("when").map(|when| format!(" when {}", when)).unwrap_or_default()
}

// WALK

fn keyed<'g>(groups: impl Iterator<Item = &'g Group>, place: impl Fn(&Group) -> String) -> Vec<(String, &'g Group)> {
    groups.map(|group| (place(group), group)).collect()
}

const CELL_GROUPS: [&str; 5] = ["pin", "leakage_power", "pg_pin", "ff", "latch"];
const PIN_SCALARS: [(&str, Kind); 6] = [
    ("capacitance", Kind::Capacitance),
    ("rise_capacitance", Kind::Capacitance),
    ("fall_capacitance", Kind::Capacitance),
    ("max_capacitance", Kind::Capacitance),
    ("min_pulse_width_high", Kind::PulseWidth),
    ("min_pulse_width_low", Kind::PulseWidth),
];

// A walk of OLD against REF takes REF's values by place instead of comparing, and passes over
// places that one side holds alone.
struct Walk<'a> {
    comparison: &'a mut Comparison,
    problems: Vec<String>,
    label: String,
    reference: Option<BTreeMap<String, f64>>,
}

impl Walk<'_> {
    fn problem(&mut self, message: String) {
        self.problems.push(format!("{}{}", self.label, message));
    }

    fn other(&self) -> &'static str {
        if self.reference.is_some() {
            "REF"
        } else {
            "NEW"
        }
    }

    /// Groups of both sides by their place, in OLD's order, with the places held by one side only
    /// and the places held twice given as problems.
    fn pair<'g>(&mut self, old: Vec<(String, &'g Group)>, new: Vec<(String, &'g Group)>) -> Vec<(String, &'g Group, &'g Group)> {
        for (side, groups) in [("OLD", &old), (self.other(), &new)] {
            for (position, (place, _)) in groups.iter().enumerate() {
                if groups[..position].iter().any(|(earlier, _)| earlier == place) {
                    self.problem(format!("{} appears twice in {}", place, side));
                }
            }
        }
        if self.reference.is_none() {
            for (place, _) in &old {
                if !new.iter().any(|(other, _)| other == place) {
                    self.problem(format!("{} is in OLD only", place));
                }
            }
            for (place, _) in &new {
                if !old.iter().any(|(other, _)| other == place) {
                    self.problem(format!("{} is in NEW only", place));
                }
            }
        }
        old.iter()
            .filter_map(|(place, group)| {
                new.iter().find(|(other, _)| other == place).map(|(_, other)| (place.clone(), *group, *other))
            })
            .collect()
    }

    fn scalar(&mut self, kind: Kind, place: &str, old: Option<&str>, new: Option<&str>) {
        match (old, new) {
            (None, None) => {}
            (Some(_), None) | (None, Some(_)) if self.reference.is_some() => {}
            (Some(_), None) => self.problem(format!("{} is in OLD only", place)),
            (None, Some(_)) => self.problem(format!("{} is in NEW only", place)),
            (Some(old), Some(new)) => match (number(old, &format!("{} in OLD", place)), number(new, &format!("{} in {}", place, self.other()))) {
                (Ok(old), Ok(new)) => {
                    let label = &self.label;
                    let labelled = || format!("{}{}", label, place);
                    match &mut self.reference {
                        Some(values) => {
                            values.insert(labelled(), new);
                        }
                        None => self.comparison.record(kind, labelled, old, new),
                    }
                }
                (Err(error), _) | (_, Err(error)) => self.problem(error),
            },
        }
    }

    fn table(&mut self, kind: Kind, place: &str, old: &Group, new: &Group) {
        let other = self.other();
        let (old, new) = match (read_values(old, "OLD"), read_values(new, other)) {
            (Ok(old), Ok(new)) => (old, new),
            (Err(error), _) | (_, Err(error)) => return self.problem(format!("{}: {}", place, error)),
        };
        for (position, (old_index, new_index)) in old.indices.iter().zip(&new.indices).enumerate() {
            if old_index != new_index {
                return self.problem(format!("{}: index_{} differs between OLD and {}", place, position + 1, other));
            }
        }
        if old.indices.len() != new.indices.len() {
            return self.problem(format!("{}: OLD has {} indices and {} {}", place, old.indices.len(), other, new.indices.len()));
        }
        for (row, (old_row, new_row)) in old.rows.iter().zip(&new.rows).enumerate() {
            for (column, (old_value, new_value)) in old_row.iter().zip(new_row).enumerate() {
                let label = &self.label;
                let point = || match old.indices.len() {
                    1 => format!("{}{}[{}]", label, place, column + 1),
                    _ => format!("{}{}[{},{}]", label, place, row + 1, column + 1),
                };
                match &mut self.reference {
                    Some(values) => {
                        values.insert(point(), *new_value);
                    }
                    None => self.comparison.record(kind, point, *old_value, *new_value),
                }
            }
        }
    }

    fn tables(&mut self, place: &str, old: &Group, new: &Group, kind_of: impl Fn(&str) -> Option<Kind>) {
        let named = |table: &Group| format!("{}, {}", place, table.name);
        let old_tables = keyed(old.groups.iter(), named);
        let new_tables = keyed(new.groups.iter(), named);
        for (table_place, old_table, new_table) in self.pair(old_tables, new_tables) {
            match kind_of(&old_table.name) {
                Some(kind) => self.table(kind, &table_place, old_table, new_table),
                None if holds_numbers(old_table) || holds_numbers(new_table) => {
                    self.problem(format!("{} is not compared", table_place))
                }
                None => {}
            }
        }
        self.unread_attributes(place, [old, new], &[]);
    }

    fn unread(&mut self, message: String) {
        let message = format!("{}{}", self.label, message);
        if !self.problems.contains(&message) {
            self.problems.push(message);
        }
    }

    /// Numbers in attributes other than the known ones fail, so that none is passed over.
    fn unread_attributes(&mut self, place: &str, sides: [&Group; 2], known: &[&str]) {
        for group in sides {
            for (name, values) in &group.attributes {
                if !known.contains(&name.as_str())
                    && !EXPRESSIONS.contains(&name.as_str())
                    && values.iter().any(|value| is_number(value))
                {
                    self.unread(format!("{} {} is not compared", place, name));
                }
            }
        }
    }

    fn unread_groups(&mut self, place: &str, sides: [&Group; 2], known: &[&str]) {
        for group in sides {
            for child in &group.groups {
                if !known.contains(&child.name.as_str()) && holds_numbers(child) {
                    self.unread(format!("{} {} is not compared", place, child.name));
                }
            }
        }
    }

    fn library(&mut self, old: &Group, new: &Group) {
        let named = |cell: &Group| format!("cell {}", cell.arguments.first().map_or("without a name", String::as_str));
        let old_cells = keyed(old.children("cell"), named);
        let new_cells = keyed(new.children("cell"), named);
        for (_, old_cell, new_cell) in self.pair(old_cells, new_cells) {
            let name = old_cell.arguments.first().cloned().unwrap_or_default();
            self.cell(&name, old_cell, new_cell);
        }
    }

    fn cell(&mut self, name: &str, old: &Group, new: &Group) {
        // Area comes from the layout, not from simulation, so it is held to be equal.
        let (old_area, new_area) = (old.attribute("area"), new.attribute("area"));
        match (old_area.map(|area| number(area, "area")), new_area.map(|area| number(area, "area"))) {
            (None, None) => {}
            (Some(Ok(old_value)), Some(Ok(new_value))) if old_value == new_value => {}
            _ => self.problem(format!(
                "{} area is {} in OLD and {} in {}, and must be equal",
                name,
                old_area.unwrap_or("missing"),
                new_area.unwrap_or("missing"),
                self.other()
            )),
        }

        // leakage
        let place = format!("{} cell_leakage_power", name);
        self.scalar(Kind::Leakage, &place, old.attribute("cell_leakage_power"), new.attribute("cell_leakage_power"));
        let named = |state: &Group| format!("{} leakage_power{}", name, condition(state));
        let old_states = keyed(old.children("leakage_power"), named);
        let new_states = keyed(new.children("leakage_power"), named);
        for (place, old_state, new_state) in self.pair(old_states, new_states) {
            self.scalar(Kind::Leakage, &place, old_state.attribute("value"), new_state.attribute("value"));
            self.unread_attributes(&place, [old_state, new_state], &["value"]);
        }

        // pins
        let named = |pin: &Group| format!("{}/{}", name, pin.arguments.first().map_or("", String::as_str));
        let old_pins = keyed(old.children("pin"), named);
        let new_pins = keyed(new.children("pin"), named);
        for (place, old_pin, new_pin) in self.pair(old_pins, new_pins) {
            self.pin(&place, old_pin, new_pin);
        }

        // anything else with numbers
        self.unread_attributes(name, [old, new], &["area", "cell_leakage_power"]);
        self.unread_groups(name, [old, new], &CELL_GROUPS);
    }

    fn pin(&mut self, place: &str, old: &Group, new: &Group) {
        for (attribute, kind) in PIN_SCALARS {
            self.scalar(kind, &format!("{} {}", place, attribute), old.attribute(attribute), new.attribute(attribute));
        }
        let known: Vec<&str> = PIN_SCALARS.iter().map(|(attribute, _)| *attribute).collect();
        self.unread_attributes(place, [old, new], &known);
        self.unread_groups(place, [old, new], &["timing", "internal_power"]);

        // timing arcs
        let named = |timing: &Group| {
            let kind = timing.attribute("timing_type").unwrap_or("combinational");
            let related = timing.attribute("related_pin").unwrap_or("no related_pin");
            format!("{} {} from {}{}", place, kind, related, condition(timing))
        };
        let old_arcs = keyed(old.children("timing"), named);
        let new_arcs = keyed(new.children("timing"), named);
        for (arc, old_arc, new_arc) in self.pair(old_arcs, new_arcs) {
            let timing_type = old_arc.attribute("timing_type").unwrap_or("combinational").to_string();
            self.tables(&arc, old_arc, new_arc, |table| match table {
                "cell_rise" | "cell_fall" => Some(Kind::Delay),
                "rise_transition" | "fall_transition" => Some(Kind::Transition),
                "rise_constraint" | "fall_constraint" if timing_type.starts_with("setup") => Some(Kind::Setup),
                "rise_constraint" | "fall_constraint" if timing_type.starts_with("hold") => Some(Kind::Hold),
                "rise_constraint" | "fall_constraint" if timing_type == "min_pulse_width" => Some(Kind::PulseWidth),
                _ => None,
            });
        }

        // internal power
        let named = |power: &Group| {
            let related = power.attribute("related_pin").map(|related| format!(" from {}", related)).unwrap_or_default();
            format!("{} internal_power{}{}", place, related, condition(power))
        };
        let old_powers = keyed(old.children("internal_power"), named);
        let new_powers = keyed(new.children("internal_power"), named);
        for (power, old_power, new_power) in self.pair(old_powers, new_powers) {
            self.tables(&power, old_power, new_power, |table| {
                matches!(table, "rise_power" | "fall_power" | "power").then_some(Kind::Energy)
            });
        }
    }
}

// COMPARING

/// Compares two Liberty texts into the tallies of `comparison`. `label` starts every place, to
/// tell the files of a folder apart.
pub fn compare_text(old: &str, new: &str, label: &str, comparison: &mut Comparison) -> Result<(), String> {
    let old = liberty::parse(old).map_err(|error| format!("OLD: {}", error))?;
    let new = liberty::parse(new).map_err(|error| format!("NEW: {}", error))?;
    for (side, library) in [("OLD", &old), ("NEW", &new)] {
        if library.children("cell").next().is_none() {
            return Err(format!("{} holds no cell", side));
        }
    }
    let old_leakage = units(&old, "OLD")?;
    let new_leakage = units(&new, "NEW")?;
    if old_leakage != new_leakage {
        return Err(format!("leakage_power_unit is {:?} in OLD and {:?} in NEW", old_leakage, new_leakage));
    }

    let before = comparison.tally(Kind::Leakage).count;
    let mut walk = Walk { comparison, problems: Vec::new(), label: label.to_string(), reference: None };
    walk.library(&old, &new);
    let problems = walk.problems;
    if !problems.is_empty() {
        return Err(format!("{} places do not match:\n  {}", problems.len(), problems.join("\n  ")));
    }

    if comparison.tally(Kind::Leakage).count > before {
        let Some(unit) = old_leakage else {
            return Err("leakage is given without a leakage_power_unit".into());
        };
        if comparison.leakage_unit.as_ref().is_some_and(|known| *known != unit) {
            return Err(format!("leakage is in {} here and in {} in an earlier file", unit, comparison.leakage_unit.as_ref().unwrap()));
        }
        comparison.leakage_unit = Some(unit);
    }
    Ok(())
}

/// Walks REF against OLD, after `compare_text` of the same file, and settles every value found
/// outside its bound at a place that REF holds.
pub fn reference_text(old: &str, reference: &str, label: &str, comparison: &mut Comparison) -> Result<(), String> {
    let old = liberty::parse(old).map_err(|error| format!("OLD: {}", error))?;
    let reference = liberty::parse(reference).map_err(|error| format!("REF: {}", error))?;
    if reference.children("cell").next().is_none() {
        return Err("REF holds no cell".into());
    }
    let old_leakage = units(&old, "OLD")?;
    let reference_leakage = units(&reference, "REF")?;
    if old_leakage != reference_leakage {
        return Err(format!("leakage_power_unit is {:?} in OLD and {:?} in REF", old_leakage, reference_leakage));
    }

    let mut walk = Walk { comparison, problems: Vec::new(), label: label.to_string(), reference: Some(BTreeMap::new()) };
    walk.library(&old, &reference);
    let Walk { problems, reference, .. } = walk;
    if !problems.is_empty() {
        return Err(format!("{} places of REF do not match:\n  {}", problems.len(), problems.join("\n  ")));
    }
    comparison.settle(&reference.unwrap_or_default());
    comparison.referenced = true;
    Ok(())
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("{}: {}", path.display(), error))
}

fn liberty_files(folder: &Path) -> Result<Vec<String>, String> {
    let mut names = Vec::new();
    for entry in std::fs::read_dir(folder).map_err(|error| format!("{}: {}", folder.display(), error))? {
        let path = entry.map_err(|error| format!("{}: {}", folder.display(), error))?.path();
        if path.extension().is_some_and(|extension| extension == "lib") {
            let name = path.file_name().and_then(|name| name.to_str()).ok_or_else(|| format!("{}: not a UTF-8 name", path.display()))?;
            names.push(name.to_string());
        }
    }
    names.sort();
    Ok(names)
}

/// Compares two Liberty files, or every Liberty file of two folders paired by name.
pub fn compare(old: &Path, new: &Path) -> Result<Comparison, String> {
    compare_with_reference(old, new, None)
}

fn is_folder(path: &Path) -> Result<bool, String> {
    Ok(std::fs::metadata(path).map_err(|error| format!("{}: {}", path.display(), error))?.is_dir())
}

/// As `compare`, with the values outside their bounds looked up in REF, a file or a folder like
/// OLD. A folder REF can hold fewer files than OLD.
pub fn compare_with_reference(old: &Path, new: &Path, reference: Option<&Path>) -> Result<Comparison, String> {
    let old_folder = is_folder(old)?;
    let new_folder = is_folder(new)?;
    let mut comparison = Comparison::default();
    let pairs: Vec<(PathBuf, PathBuf, String)> = match (old_folder, new_folder) {
        (false, false) => vec![(old.to_path_buf(), new.to_path_buf(), String::new())],
        (true, true) => {
            let old_names = liberty_files(old)?;
            let new_names = liberty_files(new)?;
            if old_names.is_empty() {
                return Err(format!("{} holds no .lib file", old.display()));
            }
            for (names, other, folder) in [(&old_names, &new_names, new), (&new_names, &old_names, old)] {
                if let Some(name) = names.iter().find(|name| !other.contains(name)) {
                    return Err(format!("{} has no {}", folder.display(), name));
                }
            }
            old_names.iter().map(|name| (old.join(name), new.join(name), format!("{}: ", name))).collect()
        }
        _ => return Err(format!("{} and {} must both be files or both be folders", old.display(), new.display())),
    };

    // reference files by OLD's file
    let mut references: Vec<Option<PathBuf>> = vec![None; pairs.len()];
    if let Some(reference) = reference {
        match (old_folder, is_folder(reference)?) {
            (false, false) => references[0] = Some(reference.to_path_buf()),
            (true, true) => {
                let names = liberty_files(reference)?;
                if names.is_empty() {
                    return Err(format!("{} holds no .lib file", reference.display()));
                }
                for name in names {
                    let Some(position) = pairs.iter().position(|(old_path, _, _)| old_path.file_name().is_some_and(|file| file == name.as_str())) else {
                        return Err(format!("{} has no {}", old.display(), name));
                    };
                    references[position] = Some(reference.join(name));
                }
            }
            _ => return Err(format!("{} and {} must both be files or both be folders", old.display(), reference.display())),
        }
    }

    for ((old_path, new_path, label), reference_path) in pairs.into_iter().zip(references) {
        let old_text = read(&old_path)?;
        let new_text = read(&new_path)?;
        compare_text(&old_text, &new_text, &label, &mut comparison)
            .map_err(|error| format!("{} against {}: {}", old_path.display(), new_path.display(), error))?;
        if let Some(reference_path) = reference_path {
            let text = read(&reference_path)?;
            reference_text(&old_text, &text, &label, &mut comparison)
                .map_err(|error| format!("{} against {}: {}", old_path.display(), reference_path.display(), error))?;
        }
    }
    Ok(comparison)
}

/// `keslice libdiff OLD NEW [--reference REF]`
pub fn command(arguments: &[String]) -> Result<(), String> {
    let mut paths = Vec::new();
    let mut reference = None;
    let mut rest = arguments.iter();
    while let Some(argument) = rest.next() {
        if argument == "--reference" {
            match rest.next() {
                Some(path) if reference.is_none() => reference = Some(Path::new(path)),
                _ => return Err(USAGE.into()),
            }
        } else {
            paths.push(Path::new(argument));
        }
    }
    let [old, new] = paths[..] else {
        return Err(USAGE.into());
    };

    let comparison = compare_with_reference(old, new, reference)?;
    print!("{}", comparison.table());
    if reference.is_none() {
        let outside: Vec<&str> = comparison.tallies.iter().filter(|tally| !tally.within()).map(|tally| tally.kind.name()).collect();
        if !outside.is_empty() {
            return Err(format!("values lie outside their bounds for {}", outside.join(", ")));
        }
        return Ok(());
    }

    if !comparison.outside.is_empty() {
        print!("\n{}", comparison.outside_list());
    }
    if !comparison.corrected() {
        let count = comparison.outside.iter().filter(|outside| !outside.correction).count();
        let failing: Vec<&str> = comparison.failing().into_iter().map(Kind::name).collect();
        return Err(format!(
            "not corrections: {} of {} values outside their bounds, for {}",
            count,
            comparison.outside.len(),
            failing.join(", ")
        ));
    }
    Ok(())
}
