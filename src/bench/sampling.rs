use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::char::deck::subckt_ports;
use crate::char::run::{self, Session, Values};
use crate::char::seq::{bisection, FailEnd};
use crate::liberty;

pub const FLOP: &str = "ke12_dff_1";
pub const STAGE: &str = "ke12_dlytrim_1";
pub const CODES: usize = 4;

// LOADS
pub const TAP_WIRE: f64 = 2e-15;
pub const STOP_WIRE: f64 = 9e-15;
pub const STOP_PINS: usize = 13; // CLK pins of the STOP line beyond the deck's five samplers

// SEARCH
/// Halving this step moved no instant of codes 0 and 3 by more than 0.11 ps at ss_100C_1v60,
/// against the 0.25 ps that the step test allows, and 5 ps runs twice as long.
pub const MAX_STEP: f64 = 10e-12;
pub const MARGIN: f64 = 60e-12; // each side of the Liberty's setup
pub const HALVINGS: usize = 10; // 120 ps down to 0.12 ps, half the 0.25 ps that the step test allows

// TIMES
// The first deck's runs took 3 ns and 4.5 ns. Here the stage pulse starts at 0.1 ns in place
// of 2 ns. The STOP pulse that stores the old value starts at 0.05 ns in place of 0.5 ns, and
// the deciding edge follows its fall by 0.85 ns in place of 1.475 ns. The pulse stays 1 ns
// wide and the run still ends 1.5 ns after the deciding edge. At ss a 0.4 ns pulse moved the
// falling-D instant by 1.4 ps, and an end 1 ns after the edge moved the rising-D one by 1.5 ps.
pub const INPUT_RAMP: f64 = 40e-12;
pub const STOP_RAMP: f64 = 50e-12 / 0.6; // 50 ps from 20 to 80%
const PULSE_RISE: f64 = 0.1e-9;
const PULSE_FALL: f64 = 0.4e-9;
const STAGE_STOP: f64 = 0.9e-9; // after y has settled, for the STOP to CLK delay
const STAGE_END: f64 = 1.3e-9;
const STORE_RISE: f64 = 0.05e-9;
const STORE_FALL: f64 = 1.05e-9;
pub const DECIDE: f64 = 1.9e-9;
const SETTLE: f64 = 1.5e-9;

// The master must be open and settled when D moves, so the passing end's D edge must come at
// least 0.4 ns after the storing STOP pulse falls. The check leaves out the STOP to CLK delay,
// which only adds to the gap. The failing end's D edge must cross well before the run ends.
const EARLIEST_DATA: f64 = STORE_FALL + 0.4e-9;
const LATEST_AFTER_CLOCK: f64 = 0.5e-9;

/// One sign-off run of the bench at one corner.
#[derive(Clone, Debug)]
pub struct Bench {
    pub corner: String,
    pub vdd: f64,
    pub header: PathBuf,    // models, .temp and .param vdd
    pub netlist: PathBuf,   // the flop under test
    pub extracted: PathBuf, // folder of the edge cells' netlists
    pub liberty: PathBuf,
    pub work: PathBuf,
    pub max_step: f64,
    pub margin: f64,
    pub halvings: usize,
}

impl Bench {
    pub fn new(corner: &str, vdd: f64, header: &Path, netlist: &Path, extracted: &Path, liberty: &Path, work: &Path) -> Bench {
        Bench {
            corner: corner.to_string(),
            vdd,
            header: header.to_path_buf(),
            netlist: netlist.to_path_buf(),
            extracted: extracted.to_path_buf(),
            liberty: liberty.to_path_buf(),
            work: work.to_path_buf(),
            max_step: MAX_STEP,
            margin: MARGIN,
            halvings: HALVINGS,
        }
    }
}

/// The Liberty file of one corner as the build writes it.
pub fn liberty_path(folder: &Path, corner: &str) -> PathBuf {
    folder.join(format!("ke12__{}.lib", corner))
}

// LIBERTY

/// What the bench takes from the Liberty being built.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FlopFigures {
    pub clock_pf: f64,
    pub setup_rise_ns: f64, // D rising, at the table's middle point
    pub setup_fall_ns: f64,
}

pub fn read_liberty(path: &Path) -> Result<FlopFigures, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| format!("{}: {}; `keslice char --lib build/lib` writes it", path.display(), error))?;
    flop_figures(&text).map_err(|error| format!("{}: {}", path.display(), error))
}

pub fn flop_figures(text: &str) -> Result<FlopFigures, String> {
    let library = liberty::parse(text)?;
    liberty::ns_and_pf(&library)?;
    let cell = library
        .children("cell")
        .find(|cell| cell.arguments.first().map(String::as_str) == Some(FLOP))
        .ok_or_else(|| format!("no cell {}", FLOP))?;
    let pin = |name: &str| {
        cell.children("pin")
            .find(|pin| pin.arguments.first().map(String::as_str) == Some(name))
            .ok_or_else(|| format!("{} has no pin {}", FLOP, name))
    };

    let clock = pin("CLK")?;
    let clock_pf = match clock.attribute("capacitance").map(str::parse::<f64>) {
        Some(Ok(value)) if value.is_finite() && value > 0.0 => value,
        other => return Err(format!("{}/CLK capacitance is {:?}, not a positive number", FLOP, other)),
    };

    let setup = pin("D")?
        .children("timing")
        .find(|timing| timing.attribute("timing_type") == Some("setup_rising") && timing.attribute("related_pin") == Some("CLK"))
        .ok_or_else(|| format!("{}/D has no setup_rising against CLK", FLOP))?;
    let middle = |group: &str| -> Result<f64, String> {
        let what = format!("{}/D {}", FLOP, group);
        let table = setup.children(group).next().ok_or_else(|| format!("{}: missing", what))?;
        let table = liberty::read_table(table, &what)?;
        match table.values.get(table.slews.len() / 2).and_then(|row| row.get(table.loads.len() / 2)) {
            Some(value) if value.is_finite() => Ok(*value),
            _ => Err(format!("{}: no middle point", what)),
        }
    };
    Ok(FlopFigures {
        clock_pf,
        setup_rise_ns: middle("rise_constraint")?,
        setup_fall_ns: middle("fall_constraint")?,
    })
}

// NETLISTS

/// A cell's netlist with the ports of its subcircuit.
#[derive(Clone, Debug)]
pub struct Netlist {
    pub cell: String,
    pub path: PathBuf,
    pub ports: Vec<String>,
}

impl Netlist {
    pub fn read(cell: &str, path: &Path) -> Result<Netlist, String> {
        let path = std::path::absolute(path).map_err(|error| format!("{}: {}", path.display(), error))?;
        let ports = subckt_ports(&path, cell)?;
        Ok(Netlist {
            cell: cell.to_string(),
            path,
            ports,
        })
    }

    /// An instance with its signal ports on the given nodes and its supplies on the rails.
    fn instance(&self, name: &str, nodes: &[(&str, &str)]) -> Result<String, String> {
        let mut line = name.to_string();
        for port in &self.ports {
            let node = match port.as_str() {
                "VGND" | "VNB" => "0",
                "VPWR" | "VPB" => "vpwr",
                other => nodes
                    .iter()
                    .find(|(known, _)| *known == other)
                    .map(|(_, node)| *node)
                    .ok_or_else(|| format!("{}: port {} of {} has no node in the bench", self.path.display(), other, self.cell))?,
            };
            line.push(' ');
            line.push_str(node);
        }
        let _ = writeln!(line, " {}", self.cell);
        Ok(line)
    }
}

/// The flop under test, and the cells that make its edges.
#[derive(Clone, Debug)]
pub struct Netlists {
    pub flop: Netlist,
    pub stage: Netlist,
    pub small: Netlist,
    pub large: Netlist,
}

/// The flop comes from sign-off, which hands a command bench the netlist of its own cell only,
/// so the delay stage and the STOP driver are read from the netlists that `signoff extract
/// signoff/ke12.toml` writes in the build's characterisation stage.
pub fn netlists(bench: &Bench) -> Result<Netlists, String> {
    let edge = |cell: &str| Netlist::read(cell, &bench.extracted.join(format!("{}.spice", cell)));
    Ok(Netlists {
        flop: Netlist::read(FLOP, &bench.netlist)?,
        stage: edge(STAGE)?,
        small: edge("ke12_inv_1")?,
        large: edge("ke12_inv_4")?,
    })
}

// DECK

/// One session's search: a trim code and the edge that D (tap y) makes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Edge {
    pub code: usize,
    pub rising: bool,
}

impl Edge {
    pub fn label(&self) -> String {
        format!("code{}_{}", self.code, if self.rising { "rise" } else { "fall" })
    }

    fn column(&self) -> usize {
        self.rising as usize
    }
}

pub fn every_edge() -> Vec<Edge> {
    (0..CODES).flat_map(|code| [true, false].map(|rising| Edge { code, rising })).collect()
}

/// The (pass, fail) instants that bracket one search, in seconds, from the Liberty's setup.
pub fn bracket(figures: &FlopFigures, edge: Edge, margin: f64) -> Result<(f64, f64), String> {
    let setup = if edge.rising { figures.setup_rise_ns } else { figures.setup_fall_ns } * 1e-9;
    let (pass, fail) = (setup + margin, setup - margin);
    if DECIDE - pass < EARLIEST_DATA || fail < -LATEST_AFTER_CLOCK {
        return Err(format!(
            "code {}, D {}: the bracket from {:.1} to {:.1} ps before CLK leaves the run's timeline",
            edge.code,
            if edge.rising { "rising" } else { "falling" },
            pass * 1e12,
            fail * 1e12
        ));
    }
    Ok((pass, fail))
}

/// A time in ps for the deck, to the femtosecond.
fn ps(seconds: f64) -> String {
    format!("{}p", (seconds * 1e15).round() / 1e3)
}

fn levels(points: &[(f64, f64)]) -> String {
    points.iter().map(|(time, level)| format!("{} {}", ps(*time), level)).collect::<Vec<_>>().join(" ")
}

pub fn deck(bench: &Bench, netlists: &Netlists, figures: &FlopFigures, edge: Edge) -> Result<String, String> {
    let (pass, fail) = bracket(figures, edge, bench.margin)?;
    let vdd = bench.vdd;
    let half = vdd / 2.0;
    let (row, column) = (edge.code, edge.column());
    let stop_load = STOP_PINS as f64 * figures.clock_pf * 1e-12 + STOP_WIRE;
    let trim = |bit: usize| if edge.code >> bit & 1 == 1 { vdd } else { 0.0 };

    let mut deck = format!(
        "* keslice sampling: {} instant for a {} D at trim code {}, {}\n",
        FLOP,
        if edge.rising { "rising" } else { "falling" },
        edge.code,
        bench.corner
    );
    let _ = writeln!(deck, ".include \"{}\"", bench.header.display());
    deck.push_str(".options klu\n");
    for netlist in [&netlists.flop, &netlists.stage, &netlists.small, &netlists.large] {
        let _ = writeln!(deck, ".include \"{}\"", netlist.path.display());
    }
    deck.push_str("VPWR vpwr 0 {vdd}\n");
    let _ = writeln!(deck, "VT0 t0 0 {}\nVT1 t1 0 {}", trim(0), trim(1));
    deck.push_str("VSTOP stop 0 pwl(0 0 1n 0)\nVIN in 0 pwl(0 0 1n 0)\n");

    deck.push_str("\n* DELAY LINE\n");
    for (name, input, output) in [("xsrc", "in", "a0"), ("xdrv", "a0", "a"), ("xstage", "a", "y"), ("xnext", "y", "z"), ("xlast", "z", "z1")] {
        deck.push_str(&netlists.stage.instance(name, &[("A", input), ("T0", "t0"), ("T1", "t1"), ("Y", output)])?);
    }

    deck.push_str("\n* STOP DRIVER\n");
    deck.push_str(&netlists.small.instance("xstop1", &[("A", "stop"), ("Y", "stopn")])?);
    deck.push_str(&netlists.large.instance("xstop4", &[("A", "stopn"), ("Y", "clk")])?);
    let _ = writeln!(deck, "cstop clk 0 {}f", (stop_load * 1e21).round() / 1e6);

    deck.push_str("\n* SAMPLERS\n");
    for (name, data, suffix) in [("xdut", "y", ""), ("xsa0", "a0", "a0"), ("xsa", "a", "a"), ("xsz", "z", "z"), ("xsz1", "z1", "z1")] {
        let (q, q_n) = (format!("q{}", suffix), format!("qn{}", suffix));
        deck.push_str(&netlists.flop.instance(name, &[("CLK", "clk"), ("D", data), ("Q", &q), ("Q_N", &q_n)])?);
    }
    for tap in ["a0", "a", "y", "z", "z1"] {
        let _ = writeln!(deck, "c{} {} 0 {}f", tap, tap, TAP_WIRE * 1e15);
    }

    deck.push_str("\n.control\n");
    let step = bench.max_step;
    let direction = if edge.rising { "rise" } else { "fall" };

    // stage delay with CLK low, then the STOP edge alone; y rises when the input falls
    let input_edge = if edge.rising { PULSE_FALL } else { PULSE_RISE };
    let pulse = [(0.0, 0.0), (PULSE_RISE, 0.0), (PULSE_RISE + INPUT_RAMP, vdd), (PULSE_FALL, vdd), (PULSE_FALL + INPUT_RAMP, 0.0)];
    let _ = writeln!(deck, "alter @vin[pwl] = [ {} ]", levels(&pulse));
    let _ = writeln!(deck, "alter @vstop[pwl] = [ {} ]", levels(&[(0.0, 0.0), (STAGE_STOP, 0.0), (STAGE_STOP + STOP_RAMP, vdd)]));
    let _ = writeln!(deck, "tran {} {} 0 {}", ps(step), ps(STAGE_END), ps(step));
    let _ = writeln!(deck, "meas tran stage_fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1");
    let _ = writeln!(deck, "meas tran stage_rise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1");
    let _ = writeln!(deck, "meas tran line_at when v(y)={half} {direction}=1");
    let _ = writeln!(deck, "meas tran clock_at when v(clk)={half} rise=1");
    deck.push_str("let stage = (stage_fall + stage_rise)/2\nlet supply = @vpwr[dc]\n");
    let _ = writeln!(deck, "let base = {} + (clock_at - {}) - (line_at - {})", ps(DECIDE), ps(STAGE_STOP), ps(input_edge));
    deck.push_str("set base = \"$&base\"\n");
    for key in ["stage", "supply", "base"] {
        let _ = writeln!(deck, "echo \"ks {row} {column} {key} $&{key}\"");
    }

    // a 1 ns STOP pulse stores the old value, and the next edge decides
    let stop = [
        (0.0, 0.0),
        (STORE_RISE, 0.0),
        (STORE_RISE + STOP_RAMP, vdd),
        (STORE_FALL, vdd),
        (STORE_FALL + STOP_RAMP, 0.0),
        (DECIDE, 0.0),
        (DECIDE + STOP_RAMP, vdd),
    ];
    let _ = writeln!(deck, "alter @vstop[pwl] = [ {} ]", levels(&stop));
    let (from, to) = if edge.rising { (vdd, 0.0) } else { (0.0, vdd) };
    let taken = if edge.rising { format!("gt {}", 0.9 * vdd) } else { format!("lt {}", 0.1 * vdd) };
    let end = DECIDE + SETTLE;
    deck.push_str("set trial = 0\n");

    // x is the instant aimed at, from the stage run's STOP and line delays. Because `$&` gives
    // six digits, the input's time is rounded to 10 fs, but the instant is read from the run.
    let trial = |deck: &mut String| {
        deck.push_str("let input_at = $base - x\n");
        let _ = writeln!(deck, "let input_end = input_at + {}", ps(INPUT_RAMP));
        deck.push_str("set input_at = \"$&input_at\"\nset input_end = \"$&input_end\"\n");
        deck.push_str("destroy all\n");
        let _ = writeln!(deck, "alter @vin[pwl] = [ 0 {from} $input_at {from} $input_end {to} ]");
        let _ = writeln!(deck, "tran {} {} 0 {}", ps(step), ps(end), ps(step));
        let _ = writeln!(deck, "meas tran clock_at when v(clk)={half} rise=2");
        let _ = writeln!(deck, "meas tran data_at when v(y)={half} {direction}=1");
        let _ = writeln!(deck, "let ok = v(q)[length(v(q)) - 1] {taken}");
        deck.push_str("if ok\n  let instant = clock_at - data_at\n  set instant = \"$&instant\"\nend\n");
        deck.push_str("if $trial = 0\n  set passing_end = \"$&ok\"\nend\n");
        deck.push_str("if $trial = 1\n  set failing_end = \"$&ok\"\nend\n");
        deck.push_str("let next = $trial + 1\nset trial = \"$&next\"\n");
    };
    bisection(&mut deck, pass, fail, bench.halvings, FailEnd::MustFail, &trial, row, column, "aimed");
    // good is the bisection's own flag for a bracket that held
    let _ = writeln!(deck, "if $good = 1\n  echo \"ks {row} {column} instant $instant\"\nend");
    let _ = writeln!(deck, "echo \"ks {row} {column} passing_end $passing_end\"");
    let _ = writeln!(deck, "echo \"ks {row} {column} failing_end $failing_end\"");
    deck.push_str("quit\n.endc\n.end\n");
    Ok(deck)
}

// RESULTS

/// What one session found, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Found {
    pub edge: Edge,
    pub instant: f64,
    pub stage: f64,
}

pub fn read(values: &Values, edge: Edge, vdd: f64) -> Result<Found, String> {
    let name = format!("code {}, D {}", edge.code, if edge.rising { "rising" } else { "falling" });
    let get = |key: &str| {
        values
            .get(&(edge.code, edge.column(), key.to_string()))
            .copied()
            .ok_or_else(|| format!("{}: the session printed no {}", name, key))
    };
    let failed = values.keys().any(|(_, _, key)| key.starts_with("bracket_failed"));
    if failed || !values.contains_key(&(edge.code, edge.column(), "instant".to_string())) {
        let mut ends = Vec::new();
        if get("passing_end")? != 1.0 {
            ends.push("the passing end failed");
        }
        if get("failing_end")? != 0.0 {
            ends.push("the failing end passed");
        }
        if ends.is_empty() {
            ends.push("the bracket did not hold");
        }
        return Err(format!("{}: {}", name, ends.join(" and ")));
    }
    let supply = get("supply")?;
    if (supply - vdd).abs() > 1e-6 {
        return Err(format!("{}: the header's vdd gave {} V, not the corner's {} V", name, supply, vdd));
    }
    Ok(Found {
        edge,
        instant: get("instant")?,
        stage: get("stage")?,
    })
}

/// The largest magnitude of the differences, with its index.
pub fn worst(differences: &[f64]) -> Result<(usize, f64), String> {
    let mut found: Option<(usize, f64)> = None;
    for (index, difference) in differences.iter().enumerate() {
        if !difference.is_finite() {
            return Err(format!("difference {} is {}", index, difference));
        }
        if found.is_none_or(|(_, worst)| difference.abs() > worst) {
            found = Some((index, difference.abs()));
        }
    }
    found.ok_or_else(|| "no difference to take the worst of".to_string())
}

/// The worst difference as a percentage of the stage delay.
pub fn stage_share(worst: f64, stage: f64) -> Result<f64, String> {
    if !(stage.is_finite() && stage > 0.0) {
        return Err(format!("the code-0 stage delay is {} ps", stage));
    }
    Ok(100.0 * worst / stage)
}

/// The bench's figures in ps and %, by name, from all eight sessions.
pub fn figures(found: &[Found]) -> Result<Vec<(String, f64)>, String> {
    let pick = |code: usize, rising: bool| {
        found
            .iter()
            .find(|item| item.edge == Edge { code, rising })
            .ok_or_else(|| format!("no search at code {} for D {}", code, if rising { "rising" } else { "falling" }))
    };
    let mut lines = Vec::new();
    let mut differences = Vec::new();
    let mut stages = Vec::new();
    for code in 0..CODES {
        let (rise, fall) = (pick(code, true)?, pick(code, false)?);
        if (rise.stage - fall.stage).abs() > 1e-15 {
            return Err(format!("code {}: the two sessions' stage delays differ ({:e} s and {:e} s)", code, rise.stage, fall.stage));
        }
        let difference = (rise.instant - fall.instant) * 1e12;
        lines.push((format!("instant_rise_code{}_ps", code), rise.instant * 1e12));
        lines.push((format!("instant_fall_code{}_ps", code), fall.instant * 1e12));
        lines.push((format!("instant_difference_code{}_ps", code), difference));
        lines.push((format!("stage_delay_code{}_ps", code), rise.stage * 1e12));
        differences.push(difference);
        stages.push(rise.stage * 1e12);
    }
    let (_, worst) = worst(&differences)?;
    lines.push(("instant_difference_worst_ps".to_string(), worst));
    lines.push(("instant_difference_stage_pct".to_string(), stage_share(worst, stages[0])?));
    Ok(lines)
}

// RUN

pub fn sessions(bench: &Bench, edges: &[Edge]) -> Result<Vec<Session>, String> {
    let figures = read_liberty(&bench.liberty)?;
    let netlists = netlists(bench)?;
    edges
        .iter()
        .map(|edge| {
            Ok(Session {
                name: format!("{}/{}/{}", FLOP, edge.label(), bench.corner),
                folder: bench.work.join(edge.label()),
                deck: deck(bench, &netlists, &figures, *edge)?,
            })
        })
        .collect()
}

/// Runs the searches of the given edges in a pool of `workers`.
pub fn search(bench: &Bench, edges: &[Edge], workers: usize) -> Result<Vec<Found>, String> {
    let sessions = sessions(bench, edges)?;
    let values = run::run_all(&sessions, workers)?;
    edges.iter().zip(&values).map(|(edge, values)| read(values, *edge, bench.vdd)).collect()
}

const USAGE: &str = "usage: keslice sampling [--workers N] [--lib DIR] [--extracted DIR]
  run by sign-off with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set";

fn environment(name: &str) -> Result<String, String> {
    match std::env::var(name) {
        Ok(value) if !value.is_empty() => Ok(value),
        _ => Err(format!("{} is not set\n{}", name, USAGE)),
    }
}

/// `keslice sampling`: prints the figures of the bench dff_sampling at sign-off's corner.
pub fn command(arguments: &[String]) -> Result<(), String> {
    let mut workers = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let mut lib = PathBuf::from("build/lib");
    let mut extracted = PathBuf::from("build/extracted");
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        let mut value = || words.next().ok_or_else(|| format!("{} needs a value\n{}", word, USAGE));
        match word.as_str() {
            "--workers" => {
                workers = match value()?.parse::<usize>() {
                    Ok(count) if count > 0 => count,
                    _ => return Err(format!("--workers takes a positive count\n{}", USAGE)),
                }
            }
            "--lib" => lib = PathBuf::from(value()?),
            "--extracted" => extracted = PathBuf::from(value()?),
            other => return Err(format!("unknown argument {}\n{}", other, USAGE)),
        }
    }

    let corner = environment("SIGNOFF_CORNER")?;
    let vdd = environment("SIGNOFF_VDD")?;
    let vdd: f64 = vdd.parse().map_err(|_| format!("SIGNOFF_VDD '{}' is not a number", vdd))?;
    let bench = Bench::new(
        &corner,
        vdd,
        Path::new(&environment("SIGNOFF_HEADER")?),
        Path::new(&environment("SIGNOFF_NETLIST")?),
        &extracted,
        &liberty_path(&lib, &corner),
        Path::new(&environment("SIGNOFF_DIR")?),
    );
    let started = std::time::Instant::now();
    let found = search(&bench, &every_edge(), workers)?;
    println!("{} searches on {} workers in {:.1} s", found.len(), workers, started.elapsed().as_secs_f64());
    for (name, value) in figures(&found)? {
        println!("{} = {:.4}", name, value);
    }
    Ok(())
}
