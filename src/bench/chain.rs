use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::char::cells::{combinational, ArcSpec, CellSpec};
use crate::char::model::{Corner, Sense, Table};
use crate::char::run::{self, Session, Values};
use crate::char::{deck, models};
use crate::liberty::{self, Group};

/// The chain input's 20% to 80% transition, the third slew index of the ke12 tables.
pub const SLEW: f64 = 0.05313; // ns

// Eight measured stages make the sum about seven times the first stage's delay, so the straight
// ramp at the input weighs little and the sum rests on the Liberty's own transitions. A chain
// of eight ran in 2 to 15 s a session.
pub const STAGES: usize = 8;

// The step is fixed at 1 ps, about a twenty-fifth of the fastest stage's output transition (the
// inverter at tt). Halving it moved the tt inverter chain's sums by less than 0.02 %.
pub const MAX_STEP: f64 = 1e-12; // s

// Time constants of the cell's weakest drive into 10 fF a stage, about three times a stage's
// input pin. Each edge is given one a stage to pass down the chain and ten more to settle.
// Windows about four times as long gave the same printed figures.
const STAGE_LOAD: f64 = 0.01; // pF

/// Sessions run at a time, one for each chain and corner of the library.
pub const WORKERS: usize = 4;

// CHAINS

/// A chain of one cell, each stage driving the next one's related input through one arc.
#[derive(Clone, Debug)]
pub struct Chain {
    pub cell: CellSpec,
    pub arc: ArcSpec,
    pub stages: usize, // measured, the load stage not counted
}

impl Chain {
    pub fn label(&self) -> String {
        format!("{} {} to {}", self.cell.name, self.arc.related, self.arc.output)
    }
}

/// The chain of a characterised cell through its unconditional arc from `related`.
pub fn chain(cell: &str, related: &str, stages: usize) -> Result<Chain, String> {
    let spec = combinational()
        .into_iter()
        .find(|spec| spec.name == cell)
        .ok_or_else(|| format!("no characterisation is set up for cell '{}'", cell))?;
    let arc = spec
        .arcs
        .iter()
        .find(|arc| arc.related == related && arc.when.is_none())
        .cloned()
        .ok_or_else(|| format!("{} has no unconditional arc from {}", cell, related))?;
    Ok(Chain { cell: spec, arc, stages })
}

/// The chains that `keslice chain` runs at every corner.
pub fn chains() -> Vec<Chain> {
    [("ke12_inv_1", "A"), ("ke12_nor2b_1", "A")]
        .iter()
        .map(|(cell, related)| chain(cell, related, STAGES).expect("a characterised arc"))
        .collect()
}

// LIBERTY

/// What a chain reads of one arc of a Liberty file.
#[derive(Clone, Debug, PartialEq)]
pub struct LibertyArc {
    pub sense: Sense,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_capacitance: f64, // pF, of the related pin
    pub fall_capacitance: f64,
}

/// Parses a Liberty file and holds it to the units that the chain reads, ns and pF.
pub fn read_library(path: &Path) -> Result<Group, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {}", path.display(), error))?;
    let library = liberty::parse(&text).map_err(|error| format!("{}: {}", path.display(), error))?;
    liberty::ns_and_pf(&library).map_err(|error| format!("{}: {}", path.display(), error))?;
    Ok(library)
}

fn number(group: &Group, name: &str, what: &str) -> Result<Option<f64>, String> {
    match group.attribute(name) {
        None => Ok(None),
        Some(text) => match text.trim().parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(Some(value)),
            _ => Err(format!("{}: {} '{}' is not a number", what, name, text)),
        },
    }
}

fn ascending(table: &Table, what: &str) -> Result<(), String> {
    for (name, index) in [("index_1", &table.slews), ("index_2", &table.loads)] {
        if index.is_empty() || index.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(format!("{}: {} does not rise point by point", what, name));
        }
    }
    Ok(())
}

/// The unconditional combinational arc from `related` to `output` of a cell, and the related
/// pin's capacitance by the direction that it moves.
pub fn read_arc(library: &Group, cell: &str, related: &str, output: &str) -> Result<LibertyArc, String> {
    let group = library.child("cell", cell).ok_or_else(|| format!("the Liberty has no cell {}", cell))?;
    let pin = |name: &str| group.child("pin", name).ok_or_else(|| format!("{} has no pin {}", cell, name));

    // capacitance of the related pin
    let input = pin(related)?;
    let what = format!("{}/{}", cell, related);
    let both = number(input, "capacitance", &what)?;
    let rise_capacitance = number(input, "rise_capacitance", &what)?.or(both);
    let fall_capacitance = number(input, "fall_capacitance", &what)?.or(both);
    let (Some(rise_capacitance), Some(fall_capacitance)) = (rise_capacitance, fall_capacitance) else {
        return Err(format!("{}: no capacitance", what));
    };

    // the arc
    let what = format!("{}/{}", cell, output);
    let timing = pin(output)?
        .children("timing")
        .find(|timing| {
            timing.attribute("related_pin") == Some(related)
                && timing.attribute("when").is_none()
                && matches!(timing.attribute("timing_type"), None | Some("combinational"))
        })
        .ok_or_else(|| format!("{}: no unconditional combinational arc from {}", what, related))?;
    let sense = match timing.attribute("timing_sense") {
        Some("negative_unate") => Sense::Negative,
        Some("positive_unate") => Sense::Positive,
        other => return Err(format!("{}: timing_sense {:?} has no single output edge", what, other)),
    };
    let table = |name: &str| -> Result<Table, String> {
        let found = timing
            .children(name)
            .next()
            .ok_or_else(|| format!("{}: no {} from {}", what, name, related))?;
        let table = liberty::read_table(found, &format!("{} {}", what, name))?;
        ascending(&table, &format!("{} {}", what, name))?;
        Ok(table)
    };
    Ok(LibertyArc {
        sense,
        cell_rise: table("cell_rise")?,
        cell_fall: table("cell_fall")?,
        rise_transition: table("rise_transition")?,
        fall_transition: table("fall_transition")?,
        rise_capacitance,
        fall_capacitance,
    })
}

// LOOKUP

// The segment of an index that holds the value, or the end segment past either end, and the
// fraction along it.
fn segment(index: &[f64], value: f64) -> (usize, usize, f64) {
    if index.len() < 2 {
        return (0, 0, 0.0);
    }
    let lower = index.windows(2).position(|pair| value < pair[1]).unwrap_or(index.len() - 2);
    (lower, lower + 1, (value - index[lower]) / (index[lower + 1] - index[lower]))
}

/// A table value as OpenSTA finds it: bilinear between the four points around the slew and
/// load, and the same formula on the end segments past the edge of the table.
pub fn lookup(table: &Table, slew: f64, load: f64) -> f64 {
    let (row, next_row, x) = segment(&table.slews, slew);
    let (column, next_column, y) = segment(&table.loads, load);
    let value = |i: usize, j: usize| table.values[i][j];
    (1.0 - x) * (1.0 - y) * value(row, column)
        + x * (1.0 - y) * value(next_row, column)
        + (1.0 - x) * y * value(row, next_column)
        + x * y * value(next_row, next_column)
}

// PREDICTION

/// One stage as the Liberty gives it.
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub input_rises: bool,
    pub slew: f64,       // ns, input transition
    pub load: f64,       // pF, the next stage's related pin
    pub delay: f64,      // ns
    pub transition: f64, // ns, output
}

/// Each stage's delay from the Liberty, the first driven by `slew` and each later one by the
/// output transition of the stage before it.
pub fn predict(arc: &LibertyArc, stages: usize, slew: f64, input_rises: bool) -> Vec<Stage> {
    let mut found = Vec::new();
    let (mut slew, mut rises) = (slew, input_rises);
    for _ in 0..stages {
        let output_rises = match arc.sense {
            Sense::Negative => !rises,
            Sense::Positive | Sense::NonUnate => rises,
        };
        let (load, delay, transition) = if output_rises {
            (arc.rise_capacitance, &arc.cell_rise, &arc.rise_transition)
        } else {
            (arc.fall_capacitance, &arc.cell_fall, &arc.fall_transition)
        };
        let stage = Stage {
            input_rises: rises,
            slew,
            load,
            delay: lookup(delay, slew, load),
            transition: lookup(transition, slew, load),
        };
        slew = stage.transition;
        rises = output_rises;
        found.push(stage);
    }
    found
}

// DECK

fn node(chain: &Chain, port: &str, stage: usize) -> Result<String, String> {
    match port {
        "VGND" | "VNB" => Ok("0".to_string()),
        "VPWR" | "VPB" => Ok("vpwr".to_string()),
        _ if port == chain.arc.related => Ok(format!("n{}", stage - 1)),
        _ if port == chain.arc.output => Ok(format!("n{}", stage)),
        _ => match chain.arc.side.iter().find(|(name, _)| name == port) {
            Some((_, true)) => Ok("vpwr".to_string()),
            Some((_, false)) => Ok("0".to_string()),
            None => Err(format!("{}: port {} has no place in the chain", chain.cell.name, port)),
        },
    }
}

/// One session for both input edges of a chain: the measured stages and one more as their load.
/// The chain input rises first and falls second, printed as columns 0 and 1.
pub fn deck(chain: &Chain, corner: &Corner, cards: &[String], netlist: &Path, ports: &[String]) -> Result<String, String> {
    let title = format!("{} chain of {} stages at {}", chain.label(), chain.stages, corner.name);
    let mut deck = deck::header(&title, cards, corner, netlist);
    let ramp = deck::timing(SLEW, 0.0, 0.0).ramp;
    let constant = chain.cell.drive_kohm * 1e3 * STAGE_LOAD * 1e-12;
    let settle = 0.5e-9 + 2.0 * ramp + (chain.stages + 10) as f64 * constant;
    let first = 0.2e-9;
    let second = first + ramp + settle;
    let stop = second + ramp + settle;
    let _ = writeln!(
        deck,
        "VIN n0 0 pwl(0 0 {:e} 0 {:e} {{vdd}} {:e} {{vdd}} {:e} 0)",
        first,
        first + ramp,
        second,
        second + ramp
    );
    for stage in 1..=chain.stages + 1 {
        let nodes = ports.iter().map(|port| node(chain, port, stage)).collect::<Result<Vec<_>, _>>()?;
        let _ = writeln!(deck, "X{} {} {}", stage, nodes.join(" "), chain.cell.name);
    }

    let half = corner.vdd / 2.0;
    let (low, high) = (0.2 * corner.vdd, 0.8 * corner.vdd);
    let direction = |rises: bool| if rises { "rise" } else { "fall" };
    deck.push_str(".control\n");
    let _ = writeln!(deck, "tran {:e} {:e} 0 {:e}", MAX_STEP, stop, MAX_STEP);
    for (column, input_rises) in [(0, true), (1, false)] {
        let edge = direction(input_rises);
        let mut rises = input_rises;
        for stage in 1..=chain.stages {
            let output_rises = if chain.arc.sense == Sense::Negative { !rises } else { rises };
            let (input, output) = (direction(rises), direction(output_rises));
            let (from, to) = if output_rises { (low, high) } else { (high, low) };
            let _ = writeln!(
                deck,
                "meas tran delay_{edge}_{stage} trig v(n{}) val={half} {input}=1 targ v(n{stage}) val={half} {output}=1",
                stage - 1
            );
            let _ = writeln!(
                deck,
                "meas tran slew_{edge}_{stage} trig v(n{stage}) val={from} {output}=1 targ v(n{stage}) val={to} {output}=1"
            );
            let _ = writeln!(deck, "echo \"ks {stage} {column} delay $&delay_{edge}_{stage}\"");
            let _ = writeln!(deck, "echo \"ks {stage} {column} slew $&slew_{edge}_{stage}\"");
            rises = output_rises;
        }
        let _ = writeln!(
            deck,
            "meas tran total_{edge} trig v(n0) val={half} {edge}=1 targ v(n{}) val={half} {}=1",
            chain.stages,
            direction(rises)
        );
        let _ = writeln!(deck, "echo \"ks 0 {column} total $&total_{edge}\"");
    }
    deck.push_str("quit\n.endc\n.end\n");
    Ok(deck)
}

/// The session of one chain at one corner, in its own folder under `work`.
pub fn session(chain: &Chain, corner: &Corner, cards: &[String], extracted: &Path, work: &Path) -> Result<Session, String> {
    let name = &chain.cell.name;
    let at = |error: String| format!("{} at {}: {}", name, corner.name, error);
    let netlist = std::path::absolute(extracted.join(format!("{}.spice", name))).map_err(|error| at(error.to_string()))?;
    let ports = deck::subckt_ports(&netlist, name).map_err(at)?;
    let label = format!("chain_{}", chain.arc.related);
    Ok(Session {
        name: format!("{}/{}/{}", name, label, corner.name),
        folder: run::folder(work, &corner.name, name, &label),
        deck: deck(chain, corner, cards, &netlist, &ports).map_err(at)?,
    })
}

// SIMULATED FIGURES

/// One input edge of a simulated chain, in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Simulated {
    pub delays: Vec<f64>,
    pub transitions: Vec<f64>,
    pub total: f64, // chain input's 50% to the last measured output's 50%
}

/// The figures of column `column` of a session's values. Stages must run from 1 without a gap.
pub fn simulated(values: &Values, column: usize, session: &str) -> Result<Simulated, String> {
    let get = |row: usize, key: &str| values.get(&(row, column, key.to_string())).copied();
    let total = get(0, "total").ok_or_else(|| format!("{}: no total for column {}", session, column))?;
    if total <= 0.0 {
        return Err(format!("{}: the total of column {} is {:e} s, not positive", session, column, total));
    }
    let mut rows: Vec<usize> = values
        .keys()
        .filter(|(row, found, key)| *found == column && *row > 0 && key == "delay")
        .map(|(row, _, _)| *row)
        .collect();
    rows.sort();
    if rows.is_empty() || rows.iter().enumerate().any(|(position, row)| *row != position + 1) {
        return Err(format!("{}: the stages of column {} are {:?}, not 1 to {}", session, column, rows, rows.len()));
    }
    let mut delays = Vec::new();
    let mut transitions = Vec::new();
    for row in rows {
        delays.push(get(row, "delay").unwrap() * 1e9);
        transitions.push(get(row, "slew").ok_or_else(|| format!("{}: stage {} of column {} has no slew", session, row, column))? * 1e9);
    }
    Ok(Simulated {
        delays,
        transitions,
        total: total * 1e9,
    })
}

// FIGURES

/// One corner, chain and input edge, as simulated and as the Liberty gives it.
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub corner: String,
    pub chain: String, // such as "ke12_inv_1 A to Y"
    pub input_rises: bool,
    pub predicted: Vec<Stage>,
    pub simulated: Simulated,
}

impl Figure {
    /// The stages' Liberty delays summed, in ns.
    pub fn liberty(&self) -> f64 {
        self.predicted.iter().map(|stage| stage.delay).sum()
    }

    /// (Liberty - simulated) / simulated, in %.
    pub fn error(&self) -> f64 {
        (self.liberty() - self.simulated.total) / self.simulated.total * 100.0
    }

    pub fn edge(&self) -> &'static str {
        if self.input_rises {
            "rise"
        } else {
            "fall"
        }
    }
}

/// Pairs a prediction with its simulation. Their stage counts must agree.
pub fn figure(corner: &str, chain: &str, input_rises: bool, predicted: Vec<Stage>, simulated: Simulated) -> Result<Figure, String> {
    if predicted.len() != simulated.delays.len() {
        return Err(format!(
            "{} at {}: the Liberty's chain has {} stages and the simulated one {}",
            chain,
            corner,
            predicted.len(),
            simulated.delays.len()
        ));
    }
    Ok(Figure {
        corner: corner.to_string(),
        chain: chain.to_string(),
        input_rises,
        predicted,
        simulated,
    })
}

/// The figure with the largest absolute error.
pub fn largest(figures: &[Figure]) -> Option<&Figure> {
    figures.iter().max_by(|a, b| a.error().abs().total_cmp(&b.error().abs()))
}

// CHECK

/// Every chain at every corner: the Liberty's predictions first, so that a missing or garbled
/// Liberty fails before any simulation, then one session per chain and corner.
pub fn check(kit: &Path, corners: &[Corner], chains: &[Chain], lib: &Path, extracted: &Path, work: &Path, workers: usize) -> Result<Vec<Figure>, String> {
    let mut arcs = Vec::new();
    for corner in corners {
        let path = lib.join(format!("ke12__{}.lib", corner.name));
        let library = read_library(&path).map_err(|error| format!("Liberty of {}: {}", corner.name, error))?;
        for chain in chains {
            let arc = read_arc(&library, &chain.cell.name, &chain.arc.related, &chain.arc.output)
                .map_err(|error| format!("{} at {}: {} in {}", chain.cell.name, corner.name, error, path.display()))?;
            arcs.push(arc);
        }
    }

    let mut sessions = Vec::new();
    for corner in corners {
        let cards = models::section_cards(kit, corner)?;
        for chain in chains {
            sessions.push(session(chain, corner, &cards, extracted, work)?);
        }
    }
    let values = run::run_all(&sessions, workers)?;

    let mut figures = Vec::new();
    let pairs = corners.iter().flat_map(|corner| chains.iter().map(move |chain| (corner, chain)));
    for (((corner, chain), arc), (session, found)) in pairs.zip(&arcs).zip(sessions.iter().zip(&values)) {
        for (column, input_rises) in [(0, true), (1, false)] {
            let predicted = predict(arc, chain.stages, SLEW, input_rises);
            let simulated = simulated(found, column, &session.name)?;
            figures.push(figure(&corner.name, &chain.label(), input_rises, predicted, simulated)?);
        }
    }
    Ok(figures)
}

// REPORT

/// The figures as `keslice chain` prints them, the largest error last.
pub fn report(figures: &[Figure]) -> String {
    let mut text = String::new();
    for figure in figures {
        let _ = writeln!(
            text,
            "{} {} input {}: simulated {:.5} ns, liberty {:.5} ns, error {:+.2} %",
            figure.corner,
            figure.chain,
            figure.edge(),
            figure.simulated.total,
            figure.liberty(),
            figure.error()
        );
        let _ = writeln!(
            text,
            "  stage  input  slew_ns   load_pf   sim_ns    lib_ns    error_%  sim_tran  lib_tran"
        );
        for (index, stage) in figure.predicted.iter().enumerate() {
            let simulated = figure.simulated.delays[index];
            let _ = writeln!(
                text,
                "  {:>5}  {:<5}  {:<8.5}  {:<8.6}  {:<8.5}  {:<8.5}  {:>+7.2}  {:<8.5}  {:<8.5}",
                index + 1,
                if stage.input_rises { "rise" } else { "fall" },
                stage.slew,
                stage.load,
                simulated,
                stage.delay,
                (stage.delay - simulated) / simulated * 100.0,
                figure.simulated.transitions[index],
                stage.transition
            );
        }
    }
    if let Some(worst) = largest(figures) {
        let _ = writeln!(
            text,
            "largest error {:+.2} % at {}, {}, input {}",
            worst.error(),
            worst.corner,
            worst.chain,
            worst.edge()
        );
    }
    text
}

pub fn default_work() -> PathBuf {
    PathBuf::from("build/chain")
}

#[cfg(test)]
mod tests {
    use super::{lookup, Table};

    #[test]
    fn grid_points_are_read_exactly_and_one_point_index_is_flat() {
        let table = Table {
            slews: vec![0.1, 0.3, 0.9],
            loads: vec![0.001, 0.003],
            values: vec![vec![0.02, 0.04], vec![0.04, 0.08], vec![0.10, 0.20]],
        };
        assert_eq!(lookup(&table, 0.3, 0.003), 0.08);
        assert_eq!(lookup(&table, 0.9, 0.001), 0.10);
        assert!((lookup(&table, 1.5, 0.001) - 0.16).abs() < 1e-12);
        let single = Table {
            slews: vec![0.1],
            loads: vec![0.001, 0.003],
            values: vec![vec![0.02, 0.04]],
        };
        assert!((lookup(&single, 7.0, 0.002) - 0.03).abs() < 1e-12);
    }
}
