pub mod cells;
pub mod deck;
pub mod model;
pub mod models;
pub mod run;
pub mod seq;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use cells::{condition, ArcSpec, CellSpec};
use model::{ArcData, CellData, Corner, InputPin, Leakage, LibraryData, OutputPin, Sense, Table, TimingType};
use run::{Session, Values};

/// The point at which input capacitance is read from an arc session: the third slew and load.
pub const CAPACITANCE_POINT: (usize, usize) = (2, 2);

/// Corners as the specification states them, from a limits file's [[corner]] entries.
pub fn corners(limits: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(limits).map_err(|error| format!("{}: {}", limits.display(), error))?;
    let value: toml::Value = toml::from_str(&text).map_err(|error| format!("{}: {}", limits.display(), error.message()))?;
    let entries = value
        .get("corner")
        .and_then(|corners| corners.as_array())
        .ok_or_else(|| format!("{}: no [[corner]] entries", limits.display()))?;
    let mut found = Vec::new();
    for entry in entries {
        let text = |key: &str, default: Option<&str>| -> Result<String, String> {
            match entry.get(key).and_then(|value| value.as_str()).or(default) {
                Some(value) => Ok(value.to_string()),
                None => Err(format!("{}: a [[corner]] has no {}", limits.display(), key)),
            }
        };
        let number = |key: &str| -> Result<f64, String> {
            entry
                .get(key)
                .and_then(|value| value.as_float().or_else(|| value.as_integer().map(|number| number as f64)))
                .ok_or_else(|| format!("{}: a [[corner]] has no number {}", limits.display(), key))
        };
        found.push(Corner {
            name: text("name", None)?,
            process: text("process", None)?,
            vdd: number("vdd")?,
            temp: number("temp")?,
            res: text("res", Some("typ"))?,
            cap: text("cap", Some("typ"))?,
        });
    }
    Ok(found)
}

#[derive(Clone, Debug)]
pub enum Kind {
    Arc(usize, usize), // cell, arc
    Pin(usize, String),
    Leakage(usize),
    Flop(usize, &'static str), // flop, session label
}

pub struct Plan {
    pub corner: Corner,
    pub kinds: Vec<Kind>,
    pub sessions: Vec<Session>,
}

/// Inputs that no arc of the cell switches, whose capacitance needs a session of its own.
pub fn pins_without_arcs(cell: &CellSpec) -> Vec<String> {
    cell.inputs
        .iter()
        .filter(|input| !cell.arcs.iter().any(|arc| &arc.related == *input))
        .cloned()
        .collect()
}

/// The sessions of one corner: one per arc, one per input without an arc, one for leakage.
pub fn plan(pdk_root: &Path, corner: &Corner, cells: &[CellSpec], flops: &[seq::FlopSpec], extracted: &Path, work: &Path) -> Result<Plan, String> {
    let cards = models::section_cards(pdk_root, corner)?;
    let mut kinds = Vec::new();
    let mut sessions = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let netlist = std::path::absolute(extracted.join(format!("{}.spice", cell.name))).map_err(|error| error.to_string())?;
        let ports = deck::subckt_ports(&netlist, &cell.name)?;
        for (arc_index, arc) in cell.arcs.iter().enumerate() {
            kinds.push(Kind::Arc(index, arc_index));
            sessions.push(Session {
                name: format!("{}/{}/{}", cell.name, arc.label, corner.name),
                folder: run::folder(work, &corner.name, &cell.name, &arc.label),
                deck: deck::arc_deck(cell, arc, corner, &cards, &netlist, &ports),
            });
        }
        for pin in pins_without_arcs(cell) {
            sessions.push(Session {
                name: format!("{}/{}_capacitance/{}", cell.name, pin, corner.name),
                folder: run::folder(work, &corner.name, &cell.name, &format!("{}_capacitance", pin)),
                deck: deck::pin_deck(cell, &pin, corner, &cards, &netlist, &ports),
            });
            kinds.push(Kind::Pin(index, pin));
        }
        kinds.push(Kind::Leakage(index));
        sessions.push(Session {
            name: format!("{}/leakage/{}", cell.name, corner.name),
            folder: run::folder(work, &corner.name, &cell.name, "leakage"),
            deck: deck::leakage_deck(cell, corner, &cards, &netlist, &ports),
        });
    }
    for (index, flop) in flops.iter().enumerate() {
        let netlist = std::path::absolute(extracted.join(format!("{}.spice", flop.name))).map_err(|error| error.to_string())?;
        let ports = deck::subckt_ports(&netlist, &flop.name)?;
        for (label, session) in seq::SESSIONS.iter().zip(seq::sessions(flop, corner, &cards, &netlist, &ports, work)?) {
            kinds.push(Kind::Flop(index, label));
            sessions.push(session);
        }
    }
    Ok(Plan {
        corner: corner.clone(),
        kinds,
        sessions,
    })
}

fn value(values: &Values, session: &str, row: usize, column: usize, key: &str) -> Result<f64, String> {
    values
        .get(&(row, column, key.to_string()))
        .copied()
        .ok_or_else(|| format!("{}: no {} at slew {} and load {}", session, key, row, column))
}

fn table(cell: &CellSpec, values: &Values, session: &str, key: &str, scale: f64) -> Result<Table, String> {
    let mut rows = Vec::new();
    for i in 0..cell.slews.len() {
        let mut row = Vec::new();
        for j in 0..cell.loads.len() {
            row.push(value(values, session, i, j, key)? * scale);
        }
        rows.push(row);
    }
    Ok(Table {
        slews: cell.slews.clone(),
        loads: cell.loads.clone(),
        values: rows,
    })
}

/// Tables of one arc session. The first input edge rises, so it gives the output fall of a
/// negative-unate arc and the output rise of a positive-unate one.
pub fn arc_data(cell: &CellSpec, arc: &ArcSpec, values: &Values, session: &str) -> Result<ArcData, String> {
    let (rising, falling) = match arc.sense {
        Sense::Negative => ("second", "first"),
        Sense::Positive | Sense::NonUnate => ("first", "second"),
    };
    Ok(ArcData {
        related: arc.related.clone(),
        output: arc.output.clone(),
        sense: arc.sense,
        timing_type: TimingType::Combinational,
        when: arc.when.clone(),
        cell_rise: table(cell, values, session, &format!("delay_{}", rising), 1e9)?,
        cell_fall: table(cell, values, session, &format!("delay_{}", falling), 1e9)?,
        rise_transition: table(cell, values, session, &format!("slew_{}", rising), 1e9)?,
        fall_transition: table(cell, values, session, &format!("slew_{}", falling), 1e9)?,
        rise_power: table(cell, values, session, &format!("energy_{}", rising), 1e12)?,
        fall_power: table(cell, values, session, &format!("energy_{}", falling), 1e12)?,
    })
}

/// The unconditional arc of a trimmed stage: at every table point, the values of the code
/// whose mean of rise and fall delay is the largest there.
pub fn slowest(arcs: &[ArcData]) -> Result<ArcData, String> {
    let first = arcs.first().ok_or("no conditional arc to take the slowest of")?;
    let mut result = first.clone();
    result.when = None;
    for i in 0..first.cell_rise.values.len() {
        for j in 0..first.cell_rise.values[i].len() {
            let mean = |arc: &ArcData| (arc.cell_rise.values[i][j] + arc.cell_fall.values[i][j]) / 2.0;
            let worst = arcs
                .iter()
                .max_by(|a, b| mean(a).total_cmp(&mean(b)))
                .expect("at least one arc");
            for (target, source) in [
                (&mut result.cell_rise, &worst.cell_rise),
                (&mut result.cell_fall, &worst.cell_fall),
                (&mut result.rise_transition, &worst.rise_transition),
                (&mut result.fall_transition, &worst.fall_transition),
                (&mut result.rise_power, &worst.rise_power),
                (&mut result.fall_power, &worst.fall_power),
            ] {
                target.values[i][j] = source.values[i][j];
            }
        }
    }
    Ok(result)
}

/// Assembles one corner's library from its sessions' values.
pub fn assemble(plan: &Plan, cells: &[CellSpec], flops: &[seq::FlopSpec], values: &[Values], areas: &BTreeMap<String, f64>, models: String) -> Result<LibraryData, String> {
    let mut data: Vec<CellData> = cells
        .iter()
        .map(|cell| CellData {
            name: cell.name.clone(),
            area: areas.get(&cell.name).copied().unwrap_or(0.0),
            inputs: Vec::new(),
            outputs: vec![OutputPin {
                name: cell.output.clone(),
                function: cell.function.clone(),
                max_capacitance: *cell.loads.last().unwrap(),
            }],
            arcs: Vec::new(),
            leakage: Vec::new(),
            sequential: None,
            constraints: Vec::new(),
            notes: Vec::new(),
        })
        .collect();
    let mut capacitance: BTreeMap<(usize, String), (f64, f64)> = BTreeMap::new();
    let mut flop_values: Vec<seq::FlopValues> = flops.iter().map(|_| BTreeMap::new()).collect();

    for ((kind, session), found) in plan.kinds.iter().zip(&plan.sessions).zip(values) {
        let (row, column) = CAPACITANCE_POINT;
        match kind {
            Kind::Arc(index, arc_index) => {
                let cell = &cells[*index];
                let arc = &cell.arcs[*arc_index];
                data[*index].arcs.push(arc_data(cell, arc, found, &session.name)?);
                let pin = (*index, arc.related.clone());
                if !capacitance.contains_key(&pin) {
                    let rise = value(found, &session.name, row, column, "capacitance_first")?;
                    let fall = value(found, &session.name, row, column, "capacitance_second")?;
                    capacitance.insert(pin, (rise * 1e12, fall * 1e12));
                }
            }
            Kind::Pin(index, pin) => {
                let rise = value(found, &session.name, row, column, "capacitance_first")?;
                let fall = value(found, &session.name, row, column, "capacitance_second")?;
                capacitance.insert((*index, pin.clone()), (rise * 1e12, fall * 1e12));
            }
            Kind::Flop(index, label) => {
                flop_values[*index].insert(label, (session.name.as_str(), found));
            }
            Kind::Leakage(index) => {
                let cell = &cells[*index];
                for (state_index, state) in deck::states(cell).iter().enumerate() {
                    let levels: Vec<(String, bool)> = cell.inputs.iter().cloned().zip(state.iter().copied()).collect();
                    data[*index].leakage.push(Leakage {
                        when: condition(&levels),
                        power: value(found, &session.name, state_index, 0, "leakage")?,
                    });
                }
            }
        }
    }

    for (index, cell) in cells.iter().enumerate() {
        if areas.get(&cell.name).is_none() {
            return Err(format!("{}: no drawn area", cell.name));
        }
        for input in &cell.inputs {
            let (rise, fall) = capacitance
                .get(&(index, input.clone()))
                .copied()
                .ok_or_else(|| format!("{}: no capacitance for pin {}", cell.name, input))?;
            data[index].inputs.push(InputPin {
                name: input.clone(),
                rise_capacitance: rise,
                fall_capacitance: fall,
                clock: false,
                max_transition: None,
                min_pulse_width_high: None,
                min_pulse_width_low: None,
                power: None,
            });
        }
        if cell.slowest_default {
            let default = slowest(&data[index].arcs)?;
            data[index].arcs.push(default);
        }
    }

    for (flop, found) in flops.iter().zip(&flop_values) {
        let area = *areas.get(&flop.name).ok_or_else(|| format!("{}: no drawn area", flop.name))?;
        data.push(seq::assemble(flop, area, plan.corner.vdd, found)?);
    }

    Ok(LibraryData {
        corner: plan.corner.clone(),
        models,
        version: env!("CARGO_PKG_VERSION").to_string(),
        cells: data,
    })
}

/// What the Liberty header says of the models, without this machine's paths.
pub fn models_note(corner: &Corner) -> String {
    let passive = if corner.res != "typ" || corner.cap != "typ" {
        format!(" with res_{} and cap_{}", corner.res, corner.cap)
    } else {
        String::new()
    };
    format!(
        "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section {}{}, its files included directly",
        corner.process, passive
    )
}

/// Characterises every cell at every corner. Returns the libraries, the session count and the
/// sessions' times.
pub fn characterise(
    pdk_root: &Path,
    corners: &[Corner],
    cells: &[CellSpec],
    flops: &[seq::FlopSpec],
    extracted: &Path,
    work: &Path,
    areas: &BTreeMap<String, f64>,
    workers: usize,
) -> Result<(Vec<LibraryData>, usize, run::Times), String> {
    let mut plans = Vec::new();
    for corner in corners {
        plans.push(plan(pdk_root, corner, cells, flops, extracted, work)?);
    }
    let sessions: Vec<Session> = plans.iter().flat_map(|plan| plan.sessions.iter().cloned()).collect();
    let (values, times) = run::run_timed(&sessions, workers)?;

    let mut libraries = Vec::new();
    let mut offset = 0;
    for plan in &plans {
        let count = plan.sessions.len();
        libraries.push(assemble(plan, cells, flops, &values[offset..offset + count], areas, models_note(&plan.corner))?);
        offset += count;
    }
    Ok((libraries, sessions.len(), times))
}

pub fn default_work() -> PathBuf {
    PathBuf::from("build/char")
}
