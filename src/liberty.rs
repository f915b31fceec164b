use std::fmt::Write;

use crate::char::model::{
    ArcData, CellData, Constraint, ConstraintKind, InputPower, LibraryData, Sense, Sequential, Table, TimingType,
};
use crate::views::verilog_condition;

// NUMBERS

/// Ten significant digits in fixed notation, so that two runs give the same text.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return format!("{:.10}", 0.0);
    }
    let exponent = value.abs().log10().floor() as i32;
    let decimals = (9 - exponent).clamp(1, 24) as usize;
    format!("{:.*}", decimals, value)
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
}

// TEMPLATES

/// Index pairs in first-seen order, one template each.
struct Templates {
    prefix: &'static str,
    indices: Vec<(String, String)>,
}

impl Templates {
    fn new(prefix: &'static str) -> Templates {
        Templates { prefix, indices: Vec::new() }
    }

    fn add(&mut self, table: &Table) {
        let key = (list(&table.slews), list(&table.loads));
        if !self.indices.contains(&key) {
            self.indices.push(key);
        }
    }

    fn name(&self, table: &Table) -> String {
        let key = (list(&table.slews), list(&table.loads));
        let position = self.indices.iter().position(|known| *known == key).unwrap();
        format!("{}_{}", self.prefix, position + 1)
    }

    fn write(&self, text: &mut String, group: &str, slew: &str, load: &str) {
        for (position, (slews, loads)) in self.indices.iter().enumerate() {
            writeln!(text, "    {} (\"{}_{}\") {{", group, self.prefix, position + 1).unwrap();
            writeln!(text, "        variable_1 : \"{}\";", slew).unwrap();
            if !loads.is_empty() {
                writeln!(text, "        variable_2 : \"{}\";", load).unwrap();
            }
            writeln!(text, "        index_1 (\"{}\");", slews).unwrap();
            if !loads.is_empty() {
                writeln!(text, "        index_2 (\"{}\");", loads).unwrap();
            }
            writeln!(text, "    }}").unwrap();
        }
    }
}

fn delay_tables(arc: &ArcData) -> [&Table; 4] {
    [&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition]
}

/// An input pin's power as a table of one row, indexed by its transition alone.
fn input_tables(power: &InputPower) -> [Table; 2] {
    [&power.rise, &power.fall].map(|values| Table {
        slews: power.slews.clone(),
        loads: Vec::new(),
        values: vec![values.clone()],
    })
}

fn table(text: &mut String, indent: &str, group: &str, template: &str, table: &Table) {
    writeln!(text, "{}{} (\"{}\") {{", indent, group, template).unwrap();
    writeln!(text, "{}    index_1 (\"{}\");", indent, list(&table.slews)).unwrap();
    if !table.loads.is_empty() {
        writeln!(text, "{}    index_2 (\"{}\");", indent, list(&table.loads)).unwrap();
    }
    let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", list(row))).collect();
    writeln!(
        text,
        "{}    values ({});",
        indent,
        rows.join(&format!(", \\\n{}        ", indent))
    )
    .unwrap();
    writeln!(text, "{}}}", indent).unwrap();
}

fn attribute(text: &mut String, indent: &str, name: &str, value: &str) {
    writeln!(text, "{}{} : {};", indent, name, value).unwrap();
}

fn quoted(value: &str) -> String {
    format!("\"{}\"", value)
}

// HEADER

fn header(text: &mut String, library: &LibraryData, largest_slew: Option<f64>) {
    let corner = &library.corner;
    writeln!(text, "library (\"{}\") {{", library.name()).unwrap();

    writeln!(text, "    /* keslice {} */", library.version).unwrap();
    writeln!(text, "    /* models: {} */", comment(&library.models)).unwrap();
    writeln!(
        text,
        "    /* corner: {} ({} process, {} V, {} C, {} resistance, {} capacitance) */",
        corner.name, corner.process, corner.vdd, corner.temp, corner.res, corner.cap
    )
    .unwrap();

    let indent = "    ";
    writeln!(text, "    technology (\"cmos\");").unwrap();
    attribute(text, indent, "delay_model", "\"table_lookup\"");

    // units
    attribute(text, indent, "time_unit", "\"1ns\"");
    attribute(text, indent, "voltage_unit", "\"1V\"");
    attribute(text, indent, "current_unit", "\"1mA\"");
    attribute(text, indent, "leakage_power_unit", "\"1nW\"");
    attribute(text, indent, "pulling_resistance_unit", "\"1kohm\"");
    writeln!(text, "    capacitive_load_unit (1, \"pf\");").unwrap();

    // thresholds
    for edge in ["rise", "fall"] {
        attribute(text, indent, &format!("input_threshold_pct_{}", edge), &number(50.0));
        attribute(text, indent, &format!("output_threshold_pct_{}", edge), &number(50.0));
        attribute(text, indent, &format!("slew_lower_threshold_pct_{}", edge), &number(20.0));
        attribute(text, indent, &format!("slew_upper_threshold_pct_{}", edge), &number(80.0));
    }
    attribute(text, indent, "slew_derate_from_library", &number(1.0));

    // operating conditions
    attribute(text, indent, "nom_process", &number(1.0));
    attribute(text, indent, "nom_temperature", &number(corner.temp));
    attribute(text, indent, "nom_voltage", &number(corner.vdd));
    writeln!(text, "    operating_conditions (\"{}\") {{", corner.name).unwrap();
    attribute(text, "        ", "process", &number(1.0));
    attribute(text, "        ", "temperature", &number(corner.temp));
    attribute(text, "        ", "voltage", &number(corner.vdd));
    writeln!(text, "    }}").unwrap();
    attribute(text, indent, "default_operating_conditions", &quoted(&corner.name));
    if let Some(slew) = largest_slew {
        attribute(text, indent, "default_max_transition", &number(slew));
    }

    for (name, volts) in [("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)] {
        writeln!(text, "    voltage_map (\"{}\", {});", name, number(volts)).unwrap();
    }
}

// The ramp's 20% to 80% time is the slew, so it crosses the whole swing in slew / 0.6.
fn driver_waveform(text: &mut String, slews: &[f64]) {
    writeln!(text, "    lu_table_template (\"driver_waveform_template\") {{").unwrap();
    writeln!(text, "        variable_1 : \"input_net_transition\";").unwrap();
    writeln!(text, "        variable_2 : \"normalized_voltage\";").unwrap();
    writeln!(text, "    }}").unwrap();
    writeln!(text, "    normalized_driver_waveform (\"driver_waveform_template\") {{").unwrap();
    attribute(text, "        ", "driver_waveform_name", "\"ramp\"");
    writeln!(text, "        index_1 (\"{}\");", list(slews)).unwrap();
    writeln!(text, "        index_2 (\"{}\");", list(&[0.0, 0.5, 1.0])).unwrap();
    let rows: Vec<String> = slews
        .iter()
        .map(|slew| format!("\"{}\"", list(&[0.0, 0.5 * slew / 0.6, slew / 0.6])))
        .collect();
    writeln!(text, "        values ({});", rows.join(", \\\n            ")).unwrap();
    writeln!(text, "    }}").unwrap();
}

// CELLS

const PG_PINS: [(&str, &str, &str); 4] = [
    ("VGND", "primary_ground", "related_bias_pin : \"VNB\""),
    ("VNB", "pwell", "physical_connection : \"device_layer\""),
    ("VPB", "nwell", "physical_connection : \"device_layer\""),
    ("VPWR", "primary_power", "related_bias_pin : \"VPB\""),
];

fn cell(text: &mut String, cell: &CellData, templates: &CellTemplates, ramp: bool) {
    writeln!(text, "\n    cell (\"{}\") {{", cell.name).unwrap();
    for note in &cell.notes {
        writeln!(text, "        /* {} */", comment(note)).unwrap();
    }
    let indent = "        ";
    attribute(text, indent, "area", &number(cell.area));
    if ramp {
        attribute(text, indent, "driver_waveform_rise", "\"ramp\"");
        attribute(text, indent, "driver_waveform_fall", "\"ramp\"");
    }

    if let Some(state) = &cell.sequential {
        writeln!(text, "        ff (\"{}\", \"{}\") {{", state.state, state.state_inverted).unwrap();
        attribute(text, "            ", "clocked_on", &quoted(&state.clocked_on));
        attribute(text, "            ", "next_state", &quoted(&state.next_state));
        writeln!(text, "        }}").unwrap();
    }

    for (name, kind, extra) in PG_PINS {
        writeln!(text, "        pg_pin (\"{}\") {{", name).unwrap();
        attribute(text, "            ", "pg_type", &quoted(kind));
        writeln!(text, "            {};", extra).unwrap();
        attribute(text, "            ", "voltage_name", &quoted(name));
        writeln!(text, "        }}").unwrap();
    }

    // leakage
    if !cell.leakage.is_empty() {
        let mean = cell.leakage.iter().map(|state| state.power).sum::<f64>() / cell.leakage.len() as f64;
        attribute(text, indent, "cell_leakage_power", &number(mean));
    }
    for state in &cell.leakage {
        writeln!(text, "        leakage_power () {{").unwrap();
        attribute(text, "            ", "when", &quoted(&state.when));
        attribute(text, "            ", "value", &number(state.power));
        writeln!(text, "        }}").unwrap();
    }

    // inputs
    for pin in &cell.inputs {
        let indent = "            ";
        writeln!(text, "        pin (\"{}\") {{", pin.name).unwrap();
        attribute(text, indent, "direction", "\"input\"");
        attribute(text, indent, "capacitance", &number((pin.rise_capacitance + pin.fall_capacitance) / 2.0));
        attribute(text, indent, "rise_capacitance", &number(pin.rise_capacitance));
        attribute(text, indent, "fall_capacitance", &number(pin.fall_capacitance));
        if pin.clock {
            attribute(text, indent, "clock", "\"true\"");
        }
        if let Some(slew) = pin.max_transition {
            attribute(text, indent, "max_transition", &number(slew));
        }
        if let Some(width) = pin.min_pulse_width_high {
            attribute(text, indent, "min_pulse_width_high", &number(width));
        }
        if let Some(width) = pin.min_pulse_width_low {
            attribute(text, indent, "min_pulse_width_low", &number(width));
        }
        attribute(text, indent, "related_power_pin", "\"VPWR\"");
        attribute(text, indent, "related_ground_pin", "\"VGND\"");
        if let Some(power) = &pin.power {
            let [rise, fall] = input_tables(power);
            writeln!(text, "            internal_power () {{").unwrap();
            table(text, "                ", "rise_power", &templates.input_powers.name(&rise), &rise);
            table(text, "                ", "fall_power", &templates.input_powers.name(&fall), &fall);
            writeln!(text, "            }}").unwrap();
        }
        for check in cell.constraints.iter().filter(|check| check.pin == pin.name) {
            constraint(text, check, &templates.constraints);
        }
        writeln!(text, "        }}").unwrap();
    }

    // outputs
    for pin in &cell.outputs {
        let indent = "            ";
        writeln!(text, "        pin (\"{}\") {{", pin.name).unwrap();
        attribute(text, indent, "direction", "\"output\"");
        attribute(text, indent, "function", &quoted(&pin.function));
        attribute(text, indent, "max_capacitance", &number(pin.max_capacitance));
        attribute(text, indent, "related_power_pin", "\"VPWR\"");
        attribute(text, indent, "related_ground_pin", "\"VGND\"");
        let arcs: Vec<&ArcData> = cell.arcs.iter().filter(|arc| arc.output == pin.name).collect();
        for arc in &arcs {
            timing(text, arc, &templates.delays);
        }
        for arc in &arcs {
            internal_power(text, arc, &templates.powers);
        }
        writeln!(text, "        }}").unwrap();
    }
    writeln!(text, "    }}").unwrap();
}

fn timing(text: &mut String, arc: &ArcData, delays: &Templates) {
    let indent = "                ";
    writeln!(text, "            timing () {{").unwrap();
    attribute(text, indent, "related_pin", &quoted(&arc.related));
    let sense = match arc.sense {
        Sense::Positive => "positive_unate",
        Sense::Negative => "negative_unate",
        Sense::NonUnate => "non_unate",
    };
    attribute(text, indent, "timing_sense", &quoted(sense));
    let kind = match arc.timing_type {
        TimingType::Combinational => "combinational",
        TimingType::RisingEdge => "rising_edge",
    };
    attribute(text, indent, "timing_type", &quoted(kind));
    if let Some(when) = &arc.when {
        attribute(text, indent, "when", &quoted(when));
        // an unparsable condition is kept as written, so that the readers name it
        let condition = verilog_condition(when).unwrap_or_else(|_| when.clone());
        attribute(text, indent, "sdf_cond", &quoted(&condition));
    }
    let groups = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];
    for (group, values) in groups.iter().zip(delay_tables(arc)) {
        table(text, indent, group, &delays.name(values), values);
    }
    writeln!(text, "            }}").unwrap();
}

fn constraint(text: &mut String, check: &Constraint, templates: &Templates) {
    let indent = "                ";
    writeln!(text, "            timing () {{").unwrap();
    attribute(text, indent, "related_pin", &quoted(&check.related));
    let kind = match check.kind {
        ConstraintKind::SetupRising => "setup_rising",
        ConstraintKind::HoldRising => "hold_rising",
    };
    attribute(text, indent, "timing_type", &quoted(kind));
    let rise = &check.rise_constraint;
    let fall = &check.fall_constraint;
    table(text, indent, "rise_constraint", &templates.name(rise), rise);
    table(text, indent, "fall_constraint", &templates.name(fall), fall);
    writeln!(text, "            }}").unwrap();
}

fn internal_power(text: &mut String, arc: &ArcData, powers: &Templates) {
    let indent = "                ";
    writeln!(text, "            internal_power () {{").unwrap();
    attribute(text, indent, "related_pin", &quoted(&arc.related));
    if let Some(when) = &arc.when {
        attribute(text, indent, "when", &quoted(when));
    }
    table(text, indent, "rise_power", &powers.name(&arc.rise_power), &arc.rise_power);
    table(text, indent, "fall_power", &powers.name(&arc.fall_power), &arc.fall_power);
    writeln!(text, "            }}").unwrap();
}

// Models and notes can hold any text, and a stray */ would end the comment early.
fn comment(note: &str) -> String {
    note.replace("*/", "* /").replace(['\n', '\r'], " ")
}

// LIBRARY

struct CellTemplates {
    delays: Templates,
    powers: Templates,
    input_powers: Templates,
    constraints: Templates,
}

/// The whole Liberty file, cells and pins in the order given.
pub fn write(library: &LibraryData) -> String {
    let mut templates = CellTemplates {
        delays: Templates::new("del"),
        powers: Templates::new("power"),
        input_powers: Templates::new("power_inputs"),
        constraints: Templates::new("constraint"),
    };
    let mut slews: Vec<f64> = Vec::new();
    for arc in library.cells.iter().flat_map(|cell| &cell.arcs) {
        for values in delay_tables(arc) {
            templates.delays.add(values);
            slews.extend(&values.slews);
        }
        templates.powers.add(&arc.rise_power);
        templates.powers.add(&arc.fall_power);
    }
    for power in library.cells.iter().flat_map(|cell| &cell.inputs).filter_map(|pin| pin.power.as_ref()) {
        for values in input_tables(power) {
            templates.input_powers.add(&values);
        }
    }
    for check in library.cells.iter().flat_map(|cell| &cell.constraints) {
        templates.constraints.add(&check.rise_constraint);
        templates.constraints.add(&check.fall_constraint);
    }
    slews.sort_by(f64::total_cmp);
    slews.dedup();

    let mut text = String::new();
    header(&mut text, library, slews.last().copied());
    let load = "total_output_net_capacitance";
    templates.delays.write(&mut text, "lu_table_template", "input_net_transition", load);
    templates.powers.write(&mut text, "power_lut_template", "input_transition_time", load);
    templates.input_powers.write(&mut text, "power_lut_template", "input_transition_time", load);
    templates.constraints.write(
        &mut text,
        "lu_table_template",
        "related_pin_transition",
        "constrained_pin_transition",
    );
    if !slews.is_empty() {
        driver_waveform(&mut text, &slews);
    }
    for data in &library.cells {
        cell(&mut text, data, &templates, !slews.is_empty());
    }
    text.push_str("}\n");
    text
}

// READING

/// One Liberty group: `name (arguments) { attributes and groups }`.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Group {
    pub name: String,
    pub arguments: Vec<String>,
    pub attributes: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.attributes
            .iter()
            .find(|(key, _)| key == name)
            .and_then(|(_, values)| values.first())
            .map(String::as_str)
    }

    pub fn children<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.name == name)
    }

    /// The child group of a kind whose first argument is `argument`, as `cell ("ke12_inv_1")`.
    pub fn child(&self, name: &str, argument: &str) -> Option<&Group> {
        self.groups.iter().find(|group| group.name == name && group.arguments.first().map(String::as_str) == Some(argument))
    }
}

fn tokens(text: &str) -> Result<Vec<String>, String> {
    let mut found = Vec::new();
    let mut characters = text.char_indices().peekable();
    while let Some((at, character)) = characters.next() {
        match character {
            _ if character.is_whitespace() || character == '\\' => {}
            '/' if matches!(characters.peek(), Some((_, '*'))) => {
                let rest = &text[at + 2..];
                let end = rest.find("*/").ok_or("a comment is not closed")?;
                while characters.peek().is_some_and(|(position, _)| *position < at + 2 + end + 2) {
                    characters.next();
                }
            }
            '"' => {
                let mut string = String::new();
                loop {
                    match characters.next() {
                        Some((_, '"')) => break,
                        Some((_, '\\')) if matches!(characters.peek(), Some((_, '\n'))) => {}
                        Some((_, other)) => string.push(other),
                        None => return Err("a string is not closed".into()),
                    }
                }
                found.push(format!("\"{}", string));
            }
            '(' | ')' | '{' | '}' | ':' | ';' | ',' => found.push(character.to_string()),
            _ => {
                let mut word = character.to_string();
                while let Some((_, next)) = characters.peek() {
                    if next.is_whitespace() || "(){}:;,\"".contains(*next) {
                        break;
                    }
                    word.push(*next);
                    characters.next();
                }
                found.push(word);
            }
        }
    }
    Ok(found)
}

fn unquote(token: &str) -> String {
    token.strip_prefix('"').unwrap_or(token).to_string()
}

fn group_body(tokens: &[String], at: &mut usize, group: &mut Group) -> Result<(), String> {
    loop {
        let Some(token) = tokens.get(*at) else {
            return Err(format!("group {} is not closed", group.name));
        };
        if token == "}" {
            *at += 1;
            return Ok(());
        }
        let name = token.clone();
        *at += 1;
        match tokens.get(*at).map(String::as_str) {
            Some(":") => {
                *at += 1;
                let value = tokens.get(*at).ok_or_else(|| format!("{} has no value", name))?;
                group.attributes.push((name, vec![unquote(value)]));
                *at += 1;
                if tokens.get(*at).map(String::as_str) == Some(";") {
                    *at += 1;
                }
            }
            Some("(") => {
                *at += 1;
                let mut arguments = Vec::new();
                while let Some(token) = tokens.get(*at) {
                    *at += 1;
                    match token.as_str() {
                        ")" => break,
                        "," => {}
                        _ => arguments.push(unquote(token)),
                    }
                }
                match tokens.get(*at).map(String::as_str) {
                    Some("{") => {
                        *at += 1;
                        let mut child = Group {
                            name,
                            arguments,
                            ..Default::default()
                        };
                        group_body(tokens, at, &mut child)?;
                        group.groups.push(child);
                    }
                    Some(";") => {
                        *at += 1;
                        group.attributes.push((name, arguments));
                    }
                    other => return Err(format!("{} ( ... ) is followed by {:?}", name, other)),
                }
            }
            other => return Err(format!("'{}' is followed by {:?}, not ':' or '('", name, other)),
        }
    }
}

/// Parses a Liberty file into its library group.
/// Holds a parsed library to the units that its readers take, ns and pF.
pub fn ns_and_pf(library: &Group) -> Result<(), String> {
    let time = library.attribute("time_unit");
    if time != Some("1ns") {
        return Err(format!("time_unit is {:?}, not \"1ns\"", time));
    }
    let load: Option<Vec<String>> = library
        .attributes
        .iter()
        .find(|(key, _)| key == "capacitive_load_unit")
        .map(|(_, values)| values.iter().map(|value| value.trim().to_ascii_lowercase()).collect());
    if load.as_deref() != Some(&["1".to_string(), "pf".to_string()][..]) {
        return Err(format!("capacitive_load_unit is {:?}, not (1, pf)", load));
    }
    Ok(())
}

pub fn parse(text: &str) -> Result<Group, String> {
    let tokens = tokens(text)?;
    let mut root = Group::default();
    let mut at = 0;
    let mut wrapped = tokens.clone();
    wrapped.push("}".into());
    group_body(&wrapped, &mut at, &mut root)?;
    if at != wrapped.len() {
        return Err("text follows the last group".into());
    }
    let library = root.children("library").next().cloned().ok_or("no library group")?;
    Ok(library)
}

/// The numbers of a Liberty value list, split at commas. A word that is not a finite number fails.
pub fn numbers(values: &[String], what: &str) -> Result<Vec<f64>, String> {
    values
        .iter()
        .flat_map(|value| value.split(','))
        .map(|value| match value.trim().parse::<f64>() {
            Ok(number) if number.is_finite() => Ok(number),
            _ => Err(format!("{}: '{}' is not a number", what, value.trim())),
        })
        .collect()
}

pub fn read_table(group: &Group, what: &str) -> Result<Table, String> {
    let find = |name: &str| {
        group
            .attributes
            .iter()
            .find(|(key, _)| key == name)
            .map(|(_, values)| values.clone())
            .ok_or_else(|| format!("{}: no {}", what, name))
    };
    let slews = numbers(&find("index_1")?, what)?;
    let loads = numbers(&find("index_2")?, what)?;
    let mut values = Vec::new();
    for row in find("values")? {
        let row = numbers(&[row], what)?;
        if row.len() != loads.len() {
            return Err(format!("{}: a row has {} values for {} loads", what, row.len(), loads.len()));
        }
        values.push(row);
    }
    if values.len() != slews.len() {
        return Err(format!("{}: {} rows for {} slews", what, values.len(), slews.len()));
    }
    Ok(Table { slews, loads, values })
}

fn read_constraint(timing: &Group, pin: &str, kind: ConstraintKind, what: &str) -> Result<Constraint, String> {
    let related = timing.attribute("related_pin").ok_or_else(|| format!("{}: a constraint has no related_pin", what))?;
    let table = |group: &str| {
        timing
            .children(group)
            .next()
            .ok_or_else(|| format!("{}: no {} against {}", what, group, related))
            .and_then(|found| read_table(found, what))
    };
    Ok(Constraint {
        related: related.to_string(),
        pin: pin.to_string(),
        kind,
        rise_constraint: table("rise_constraint")?,
        fall_constraint: table("fall_constraint")?,
    })
}

fn read_state(ff: &Group) -> Result<Sequential, String> {
    let argument = |position: usize| ff.arguments.get(position).cloned().ok_or("the ff group names no state");
    let attribute = |name: &str| ff.attribute(name).map(str::to_string).ok_or_else(|| format!("the ff group has no {}", name));
    Ok(Sequential {
        state: argument(0)?,
        state_inverted: argument(1)?,
        clocked_on: attribute("clocked_on")?,
        next_state: attribute("next_state")?,
    })
}

/// The delay arcs, flop state, setups and holds of every cell of a Liberty file, for the
/// Verilog specify blocks. Transition and power tables are not read, and stand as copies of
/// the delays.
pub fn read_delays(text: &str) -> Result<Vec<CellData>, String> {
    let library = parse(text)?;
    let mut cells = Vec::new();
    for cell in library.children("cell") {
        let name = cell.arguments.first().cloned().ok_or("a cell has no name")?;
        let mut arcs = Vec::new();
        let mut constraints = Vec::new();
        for pin in cell.children("pin") {
            let pin_name = pin.arguments.first().cloned().unwrap_or_default();
            for timing in pin.children("timing") {
                let what = format!("{}/{}", name, pin_name);

                // Other constraints, such as min_pulse_width, have no place in the specify block.
                let kind = timing.attribute("timing_type").unwrap_or("combinational");
                match kind {
                    "combinational" | "rising_edge" => {}
                    "setup_rising" => {
                        constraints.push(read_constraint(timing, &pin_name, ConstraintKind::SetupRising, &what)?);
                        continue;
                    }
                    "hold_rising" => {
                        constraints.push(read_constraint(timing, &pin_name, ConstraintKind::HoldRising, &what)?);
                        continue;
                    }
                    _ => continue,
                }
                let related = timing.attribute("related_pin").ok_or_else(|| format!("{}: a timing group has no related_pin", what))?;
                let sense = match timing.attribute("timing_sense") {
                    Some("positive_unate") => Sense::Positive,
                    Some("negative_unate") => Sense::Negative,
                    Some("non_unate") => Sense::NonUnate,
                    other => return Err(format!("{}: timing_sense {:?} is not read here", what, other)),
                };
                let table = |group: &str| {
                    timing
                        .children(group)
                        .next()
                        .ok_or_else(|| format!("{}: no {} from {}", what, group, related))
                        .and_then(|found| read_table(found, &what))
                };
                let cell_rise = table("cell_rise")?;
                let cell_fall = table("cell_fall")?;
                let timing_type = match kind {
                    "rising_edge" => TimingType::RisingEdge,
                    _ => TimingType::Combinational,
                };
                arcs.push(ArcData {
                    related: related.to_string(),
                    output: pin_name.clone(),
                    sense,
                    timing_type,
                    when: timing.attribute("when").map(str::to_string),
                    rise_transition: cell_rise.clone(),
                    fall_transition: cell_fall.clone(),
                    rise_power: cell_rise.clone(),
                    fall_power: cell_fall.clone(),
                    cell_rise,
                    cell_fall,
                });
            }
        }
        let sequential = match cell.children("ff").next() {
            Some(ff) => Some(read_state(ff).map_err(|error| format!("{}: {}", name, error))?),
            None => None,
        };
        cells.push(CellData {
            name,
            area: cell.attribute("area").and_then(|area| area.parse().ok()).unwrap_or(0.0),
            inputs: Vec::new(),
            outputs: Vec::new(),
            arcs,
            leakage: Vec::new(),
            sequential,
            constraints,
            notes: Vec::new(),
        });
    }
    if cells.is_empty() {
        return Err("the library holds no cell".into());
    }
    Ok(cells)
}
