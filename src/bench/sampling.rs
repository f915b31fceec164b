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
/// The passing end lies MARGIN before the Liberty's setup and the failing end FAIL_MARGIN after
/// it. A slave that holds the new value moves the instant 8 to 18 ps nearer CLK at tt and 15 to
/// 29 ps at ss (a later D still passes), so at ss the failing end that lay 60 ps after the setup
/// passed.
pub const MARGIN: f64 = 60e-12;
pub const FAIL_MARGIN: f64 = 180e-12;
pub const HALVINGS: usize = 11; // 240 ps down to 0.12 ps, half the 0.25 ps that the step test allows

// TIMES
// Every run starts from an operating point in which the line has rested with the input at its
// first level, CLK is low, each master follows its D and each slave holds the value that the
// search names (`.ic` on its two storage nets, so that the latch settles on that side). This is
// the state that the converter's previous conversion leaves when it lies far back, and it holds
// no history of a recent clock pulse, whose settling moved the instants by more than a
// picosecond at ss (a storing pulse of 0.4, 1.0 and 1.5 ns gave 66.86, 68.21 and 68.68 ps at
// code 0 for a falling D). The stage run that aims each search still runs its own pulse.
pub const INPUT_RAMP: f64 = 40e-12;
pub const STOP_RAMP: f64 = 50e-12 / 0.6; // 50 ps from 20 to 80%
const PULSE_RISE: f64 = 0.1e-9;
const PULSE_FALL: f64 = 0.4e-9;
const STAGE_STOP: f64 = 0.9e-9; // after y has settled, for the STOP to CLK delay
const STAGE_END: f64 = 1.3e-9;
pub const DECIDE: f64 = 0.6e-9;
const SETTLE: f64 = 1.5e-9;

// The passing end's D edge must leave the input's own edge, three stages before tap y (0.36 ns
// at code 3 at ss), after the run's start, so it comes at least 0.4 ns into the run; every run
// also checks that the input's edge lies after its start. The failing end's D edge must cross
// well before the run ends.
pub const EARLIEST_DATA: f64 = 0.4e-9;
pub const LATEST_AFTER_CLOCK: f64 = 0.5e-9;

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
    pub fail_margin: f64,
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
            fail_margin: FAIL_MARGIN,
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
    let cell = library.child("cell", FLOP).ok_or_else(|| format!("no cell {}", FLOP))?;
    let pin = |name: &str| cell.child("pin", name).ok_or_else(|| format!("{} has no pin {}", FLOP, name));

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
    pub nodes: Vec<String>, // every node named in the netlist's element lines, in lower case as ngspice reads them
}

impl Netlist {
    pub fn read(cell: &str, path: &Path) -> Result<Netlist, String> {
        let path = std::path::absolute(path).map_err(|error| format!("{}: {}", path.display(), error))?;
        let ports = subckt_ports(&path, cell)?;
        let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {}", path.display(), error))?;
        let mut nodes: Vec<String> = text
            .lines()
            .filter(|line| line.starts_with(['X', 'x', 'R', 'r', 'C', 'c']))
            .flat_map(|line| line.split_whitespace().skip(1).filter(|word| !word.contains('=')).map(str::to_ascii_lowercase))
            .collect();
        nodes.sort();
        nodes.dedup();
        Ok(Netlist {
            cell: cell.to_string(),
            path,
            ports,
            nodes,
        })
    }

    /// The nodes of one net: an extraction with resistance splits a net into nodes named after
    /// it (SA, SA__a_981_55t0, ...), joined by resistors.
    pub fn net_nodes(&self, net: &str) -> Result<Vec<String>, String> {
        let split = format!("{}__", net);
        let found: Vec<String> = self.nodes.iter().filter(|node| *node == net || node.starts_with(&split)).cloned().collect();
        if found.is_empty() {
            return Err(format!("{}: {} has no net {}", self.path.display(), self.cell, net));
        }
        Ok(found)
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

/// One session's search: a trim code, the edge that D (tap y) makes, and whether the slaves
/// hold the value that D brings (the new one) or the one that it leaves (the old one).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Edge {
    pub code: usize,
    pub rising: bool,
    pub holds_new: bool,
}

impl Edge {
    pub fn label(&self) -> String {
        format!("code{}_{}_{}", self.code, if self.rising { "rise" } else { "fall" }, self.held())
    }

    /// "old" or "new": the value that the slaves hold before D's edge.
    pub fn held(&self) -> &'static str {
        if self.holds_new {
            "new"
        } else {
            "old"
        }
    }

    fn name(&self) -> String {
        format!("code {}, D {}, holding the {} value", self.code, if self.rising { "rising" } else { "falling" }, self.held())
    }

    fn column(&self) -> usize {
        self.rising as usize + 2 * self.holds_new as usize
    }
}

/// Every search of a corner: each trim code, each D edge and each value held.
pub fn every_edge() -> Vec<Edge> {
    let mut edges = Vec::new();
    for code in 0..CODES {
        for rising in [true, false] {
            for holds_new in [false, true] {
                edges.push(Edge { code, rising, holds_new });
            }
        }
    }
    edges
}

/// The (pass, fail) instants that bracket one search, in seconds, from the Liberty's setup.
pub fn bracket(figures: &FlopFigures, edge: Edge, margin: f64, fail_margin: f64) -> Result<(f64, f64), String> {
    let setup = if edge.rising { figures.setup_rise_ns } else { figures.setup_fall_ns } * 1e-9;
    let (pass, fail) = (setup + margin, setup - fail_margin);
    if DECIDE - pass < EARLIEST_DATA || fail < -LATEST_AFTER_CLOCK {
        return Err(format!(
            "{}: the bracket from {:.1} to {:.1} ps before CLK leaves the run's timeline",
            edge.name(),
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

/// The circuit that a search runs on: the bench's own cells, or three extracted slice blocks
/// stacked as in the datapath (upright, flipped, upright) with the flipped one's sampler under
/// test, which `tests/sampling.rs` holds the bench's prior-state figures against.
#[derive(Clone, Debug)]
pub enum Circuit {
    Cells,
    Stack { up: Netlist, dn: Netlist },
}

pub fn deck(bench: &Bench, netlists: &Netlists, figures: &FlopFigures, edge: Edge) -> Result<String, String> {
    deck_on(bench, netlists, figures, edge, &Circuit::Cells)
}

/// The nets of both circuits: the input `in`, taps a0, a, y, z and z1 in line order (y is D of
/// the sampler under test, whose Q is q on the bench's cells and the block's own net xdut.q in
/// the stack), T0 and T1 on t0 and t1, STOP on `stop`, CLK on `clk`.
pub fn deck_on(bench: &Bench, netlists: &Netlists, figures: &FlopFigures, edge: Edge, circuit: &Circuit) -> Result<String, String> {
    let (pass, fail) = bracket(figures, edge, bench.margin, bench.fail_margin)?;
    let vdd = bench.vdd;
    let half = vdd / 2.0;
    let (row, column) = (edge.code, edge.column());
    let trim = |bit: usize| if edge.code >> bit & 1 == 1 { vdd } else { 0.0 };

    let mut deck = format!(
        "* keslice sampling: {} instant for a {} D at trim code {}, holding the {} value, {}{}\n",
        FLOP,
        if edge.rising { "rising" } else { "falling" },
        edge.code,
        edge.held(),
        bench.corner,
        if matches!(circuit, Circuit::Stack { .. }) { ", in three stacked slice blocks" } else { "" }
    );
    let _ = writeln!(deck, ".include \"{}\"", bench.header.display());
    deck.push_str(".options klu\n");
    let mut included = vec![&netlists.flop, &netlists.stage, &netlists.small, &netlists.large];
    if let Circuit::Stack { up, dn } = circuit {
        included.extend([up, dn]);
    }
    for netlist in included {
        let _ = writeln!(deck, ".include \"{}\"", netlist.path.display());
    }
    deck.push_str("VPWR vpwr 0 {vdd}\n");
    let _ = writeln!(deck, "VT0 t0 0 {}\nVT1 t1 0 {}", trim(0), trim(1));
    deck.push_str("VSTOP stop 0 pwl(0 0 1n 0)\nVIN in 0 pwl(0 0 1n 0)\n");

    // The input rests at its first level, so taps a0, y and z1 rest at its inverse and a and z
    // at its level; each slave holds its D's resting value (old) or the other one (new).
    let (from, to) = if edge.rising { (vdd, 0.0) } else { (0.0, vdd) };
    let input_high = from > 0.0;
    let held_level = |inverted: bool| {
        let resting = input_high != inverted;
        resting != edge.holds_new
    };
    // every node of each storage net is set, so that the latch's own drivers see the value
    // through the net's resistors rather than hold the other one against it
    let preset = |instance: &str, netlist: &Netlist, prefix: &str, held: bool| -> Result<String, String> {
        let mut levels = Vec::new();
        for (net, high) in [("sa", held), ("sb", !held)] {
            for node in netlist.net_nodes(&format!("{}{}", prefix, net))? {
                levels.push(format!("v({}.{})={}", instance, node, if high { vdd } else { 0.0 }));
            }
        }
        Ok(levels.join(" "))
    };
    let mut presets = Vec::new();
    // Q of the sampler under test: the flipped block's BIT is its sampler's Q_N, so the stack
    // reads the block's own net Q
    let q_node = match circuit {
        Circuit::Cells => "q".to_string(),
        Circuit::Stack { dn, .. } => {
            dn.net_nodes("q")?;
            "xdut.q".to_string()
        }
    };
    let samplers = match circuit {
        Circuit::Cells => {
            deck.push_str("\n* DELAY LINE\n");
            for (name, input, output) in [("xsrc", "in", "a0"), ("xdrv", "a0", "a"), ("xstage", "a", "y"), ("xnext", "y", "z"), ("xlast", "z", "z1")] {
                deck.push_str(&netlists.stage.instance(name, &[("A", input), ("T0", "t0"), ("T1", "t1"), ("Y", output)])?);
            }
            deck.push_str("\n* SAMPLERS\n");
            for (name, data, suffix, inverted) in [("xdut", "y", "", true), ("xsa0", "a0", "a0", true), ("xsa", "a", "a", false), ("xsz", "z", "z", false), ("xsz1", "z1", "z1", true)] {
                let (q, q_n) = (format!("q{}", suffix), format!("qn{}", suffix));
                deck.push_str(&netlists.flop.instance(name, &[("CLK", "clk"), ("D", data), ("Q", &q), ("Q_N", &q_n)])?);
                presets.push(preset(name, &netlists.flop, "", held_level(inverted))?);
            }
            5
        }
        Circuit::Stack { up, dn } => {
            deck.push_str("\n* DELAY LINE: a stage shapes the edge, three slices, a stage loads the last tap\n");
            deck.push_str(&netlists.stage.instance("xsrc", &[("A", "in"), ("T0", "t0"), ("T1", "t1"), ("Y", "a0")])?);
            deck.push_str("vnext next 0 0\n");
            for (name, block, input, tap, bit, next, inverted) in
                [("xsa", up, "a0", "a", "bita", "bitdut", false), ("xdut", dn, "a", "y", "bitdut", "bitz", true), ("xsz", up, "y", "z", "bitz", "next", false)]
            {
                let hot = format!("hot{}", name);
                deck.push_str(&block.instance(name, &[("A", input), ("T0", "t0"), ("T1", "t1"), ("STOP", "clk"), ("TAP", tap), ("BIT", bit), ("NEXT", next), ("HOT", &hot)])?);
                presets.push(preset(name, block, "xsampler_", held_level(inverted))?);
            }
            deck.push_str(&netlists.stage.instance("xlast", &[("A", "z"), ("T0", "t0"), ("T1", "t1"), ("Y", "z1")])?);
            3
        }
    };
    for preset in &presets {
        let _ = writeln!(deck, ".ic {}", preset);
    }
    // the slice blocks hold their own tap wiring
    let wired: &[&str] = if samplers == 5 { &["a0", "a", "y", "z", "z1"] } else { &["a0", "z1"] };
    for tap in wired {
        let _ = writeln!(deck, "c{} {} 0 {}f", tap, tap, TAP_WIRE * 1e15);
    }

    // The STOP line carries STOP_PINS CLK pins beyond the deck's five samplers, so a circuit
    // with fewer samplers carries the difference as capacitance.
    deck.push_str("\n* STOP DRIVER\n");
    let stop_load = (STOP_PINS + 5 - samplers) as f64 * figures.clock_pf * 1e-12 + STOP_WIRE;
    deck.push_str(&netlists.small.instance("xstop1", &[("A", "stop"), ("Y", "stopn")])?);
    deck.push_str(&netlists.large.instance("xstop4", &[("A", "stopn"), ("Y", "clk")])?);
    let _ = writeln!(deck, "cstop clk 0 {}f", (stop_load * 1e21).round() / 1e6);
    // the value that the flop under test holds, which every run checks at its start
    let held_by_dut = if (edge.rising) == edge.holds_new { vdd } else { 0.0 };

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

    // the first STOP edge decides
    let stop = [(0.0, 0.0), (DECIDE, 0.0), (DECIDE + STOP_RAMP, vdd)];
    let _ = writeln!(deck, "alter @vstop[pwl] = [ {} ]", levels(&stop));
    let taken = if edge.rising { format!("gt {}", 0.9 * vdd) } else { format!("lt {}", 0.1 * vdd) };
    let end = DECIDE + SETTLE;
    deck.push_str("set trial = 0\nset preset = 1\nset early = 0\n");

    // x is the instant aimed at, from the stage run's STOP and line delays. Because `$&` gives
    // six digits, the input's time is rounded to 10 fs, but the instant is read from the run.
    let trial = |deck: &mut String| {
        deck.push_str("let input_at = $base - x\n");
        let _ = writeln!(deck, "let input_end = input_at + {}", ps(INPUT_RAMP));
        deck.push_str("if input_at lt 0\n  set early = 1\nend\n");
        deck.push_str("set input_at = \"$&input_at\"\nset input_end = \"$&input_end\"\n");
        deck.push_str("destroy all\n");
        let _ = writeln!(deck, "alter @vin[pwl] = [ 0 {from} $input_at {from} $input_end {to} ]");
        let _ = writeln!(deck, "tran {} {} 0 {}", ps(step), ps(end), ps(step));
        let _ = writeln!(deck, "if abs(v({q_node})[0] - {held_by_dut}) gt {}\n  set preset = 0\nend", 0.1 * vdd);
        let _ = writeln!(deck, "meas tran clock_at when v(clk)={half} rise=1");
        let _ = writeln!(deck, "meas tran data_at when v(y)={half} {direction}=1");
        let _ = writeln!(deck, "let ok = v({q_node})[length(v({q_node})) - 1] {taken}");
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
    let _ = writeln!(deck, "echo \"ks {row} {column} preset $preset\"");
    let _ = writeln!(deck, "echo \"ks {row} {column} early $early\"");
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
    let name = edge.name();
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
    if get("preset")? != 1.0 {
        return Err(format!("{}: a run did not start with the flop holding the {} value", name, edge.held()));
    }
    if get("early")? != 0.0 {
        return Err(format!("{}: a run aimed the input's edge before the run's start", name));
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

/// How far the stage delays of a code's four sessions may differ.
pub const STAGE_AGREEMENT_PS: f64 = 0.01;

/// The largest less the smallest of a code's instants.
pub fn spread(values: &[f64]) -> Result<f64, String> {
    if values.is_empty() {
        return Err("no instant to take the spread of".to_string());
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        return Err(format!("an instant is {}", bad));
    }
    let largest = values.iter().copied().fold(f64::MIN, f64::max);
    let smallest = values.iter().copied().fold(f64::MAX, f64::min);
    Ok(largest - smallest)
}

/// The bench's figures in ps and %, by name, from the sixteen sessions of a corner: for each
/// code the four instants (D rising and falling, the slaves holding the old and the new value),
/// how far holding the new value moves each edge's instant, and the spread of the four.
pub fn figures(found: &[Found]) -> Result<Vec<(String, f64)>, String> {
    let pick = |edge: Edge| found.iter().find(|item| item.edge == edge).ok_or_else(|| format!("no search at {}", edge.name()));
    let mut lines = Vec::new();
    let mut spreads = Vec::new();
    let mut stages = Vec::new();
    for code in 0..CODES {
        let mut instants = Vec::new();
        let mut stage_delays = Vec::new();
        for rising in [true, false] {
            let edge_name = if rising { "rise" } else { "fall" };
            let old = pick(Edge { code, rising, holds_new: false })?;
            let new = pick(Edge { code, rising, holds_new: true })?;
            stage_delays.extend([old.stage * 1e12, new.stage * 1e12]);
            lines.push((format!("instant_{}_old_code{}_ps", edge_name, code), old.instant * 1e12));
            lines.push((format!("instant_{}_new_code{}_ps", edge_name, code), new.instant * 1e12));
            lines.push((format!("instant_lean_{}_code{}_ps", edge_name, code), (new.instant - old.instant) * 1e12));
            instants.extend([old.instant * 1e12, new.instant * 1e12]);
        }
        let spread = spread(&instants)?;
        // Each session's stage run starts with its own slaves' values, which load the taps by a
        // few attofarads, so the four runs of a code differ by femtoseconds. They must agree to
        // STAGE_AGREEMENT_PS, and the shortest is the one that the share is taken of.
        let stage_spread = self::spread(&stage_delays)?;
        if stage_spread > STAGE_AGREEMENT_PS {
            return Err(format!("code {}: the sessions' stage delays differ by {:.4} ps ({:?} ps)", code, stage_spread, stage_delays));
        }
        let stage = stage_delays.iter().copied().fold(f64::MAX, f64::min);
        lines.push((format!("instant_difference_code{}_ps", code), spread));
        lines.push((format!("stage_delay_code{}_ps", code), stage));
        spreads.push(spread);
        stages.push(stage);
    }
    let (_, worst) = worst(&spreads)?;
    lines.push(("instant_difference_worst_ps".to_string(), worst));
    lines.push(("instant_difference_stage_pct".to_string(), stage_share(worst, stages[0])?));
    Ok(lines)
}

// RUN

pub fn sessions(bench: &Bench, edges: &[Edge]) -> Result<Vec<Session>, String> {
    sessions_on(bench, edges, &Circuit::Cells)
}

pub fn sessions_on(bench: &Bench, edges: &[Edge], circuit: &Circuit) -> Result<Vec<Session>, String> {
    let figures = read_liberty(&bench.liberty)?;
    let netlists = netlists(bench)?;
    edges
        .iter()
        .map(|edge| {
            Ok(Session {
                name: format!("{}/{}/{}", FLOP, edge.label(), bench.corner),
                folder: bench.work.join(edge.label()),
                deck: deck_on(bench, &netlists, &figures, *edge, circuit)?,
            })
        })
        .collect()
}

/// The stack of slice blocks, from the netlists that `signoff extract signoff/ke12.toml` writes.
pub fn stack(bench: &Bench) -> Result<Circuit, String> {
    let block = |cell: &str| Netlist::read(cell, &bench.extracted.join(format!("{}.spice", cell)));
    Ok(Circuit::Stack { up: block("ke12_slice_up")?, dn: block("ke12_slice_dn")? })
}

/// Runs the searches of the given edges in a pool of `workers`.
pub fn search(bench: &Bench, edges: &[Edge], workers: usize) -> Result<Vec<Found>, String> {
    search_on(bench, edges, workers, &Circuit::Cells)
}

pub fn search_on(bench: &Bench, edges: &[Edge], workers: usize, circuit: &Circuit) -> Result<Vec<Found>, String> {
    let sessions = sessions_on(bench, edges, circuit)?;
    let values = run::run_all(&sessions, workers)?;
    edges.iter().zip(&values).map(|(edge, values)| read(values, *edge, bench.vdd)).collect()
}

const USAGE: &str = "usage: keslice sampling [--workers N] [--lib DIR] [--extracted DIR]
  run by sign-off with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set";

/// `keslice sampling`: prints the figures of the bench dff_sampling at sign-off's corner.
pub fn command(arguments: &[String]) -> Result<(), String> {
    let mut lib = PathBuf::from("build/lib");
    let mut extracted = PathBuf::from("build/extracted");
    let workers = super::bench_arguments(arguments, USAGE, &mut [("--lib", &mut lib), ("--extracted", &mut extracted)])?;
    let run = super::SignoffRun::from_environment(USAGE)?;
    let bench = Bench::new(&run.corner, run.vdd, &run.header, &run.netlist, &extracted, &liberty_path(&lib, &run.corner), &run.folder);
    let started = std::time::Instant::now();
    let found = search(&bench, &every_edge(), workers)?;
    println!("{} searches on {} workers in {:.1} s", found.len(), workers, started.elapsed().as_secs_f64());
    for (name, value) in figures(&found)? {
        println!("{} = {:.4}", name, value);
    }
    Ok(())
}
