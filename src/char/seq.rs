use std::fmt::Write;
use std::path::Path;

use super::cells::geometric;
use super::deck::{energy_lines, header, timing};
use super::model::{
    ArcData, CellData, Constraint, ConstraintKind, Corner, InputPin, InputPower, Leakage, OutputPin, Sense, Sequential,
    Table, TimingType,
};
use super::run::{Session, Values};

/// Halvings of the pulse-width searches (0.08 ps), and of the setup and hold searches, whose
/// 0.85 ns bracket comes down to 0.21 ps, under the 0.25 ps that their step test allows.
pub const BISECTION_STEPS: usize = 14;
pub const CONSTRAINT_STEPS: usize = 12;

/// A rising-edge flip-flop with outputs Q and Q_N.
#[derive(Clone, Debug)]
pub struct FlopSpec {
    pub name: String,
    pub clock_slews: Vec<f64>,     // ns, clock-to-output tables
    pub loads: Vec<f64>,           // pF
    pub constraint_slews: Vec<f64>, // ns, both indices of the setup and hold tables
    pub pulse_slew: f64,           // ns, clock transition of the pulse-width search
    pub drive_kohm: f64,
    pub state_nodes: fn(bool, bool, bool) -> Vec<(&'static str, bool)>, // levels of the inner nets for (CLK, D, Q)
    pub step_scale: f64, // times the searches' largest time step; 1 in the library
}

/// Inner nets of ke12_dff_1 for a state of CLK, D and the stored Q, from its schematic: the
/// master is open while CLK is low (MA = !D, MB = D), the slave while it is high (MB = Q), and
/// SA = Q, SB = !Q in every state.
fn dff_state(clock: bool, data: bool, stored: bool) -> Vec<(&'static str, bool)> {
    let master = if clock { stored } else { data };
    vec![
        ("ckn", !clock),
        ("ckp", clock),
        ("dn", !data),
        ("ma", !master),
        ("mb", master),
        ("sa", stored),
        ("sb", !stored),
    ]
}

pub fn flops() -> Vec<FlopSpec> {
    vec![FlopSpec {
        name: "ke12_dff_1".into(),
        clock_slews: geometric(0.01, 1.5),
        loads: geometric(0.0005, 0.12),
        constraint_slews: vec![0.01, 0.1, 0.5],
        pulse_slew: 0.1,
        drive_kohm: 12.0,
        state_nodes: dff_state,
        step_scale: 1.0,
    }]
}

/// What decides a pass in every search: 1.5 ns after the deciding clock edge, plus the slower
/// of the two ramps, Q lies within 10% of the rail that it must hold or take.
pub const SETTLE_AFTER_CLOCK: f64 = 1.5e-9;

/// Instance with the ports read from the extracted netlist.
pub(crate) fn instance(ports: &[String], name: &str) -> Result<String, String> {
    let mut nodes = Vec::new();
    for port in ports {
        nodes.push(match port.as_str() {
            "VGND" | "VNB" => "0",
            "VPWR" | "VPB" => "vpwr",
            "CLK" => "clk",
            "D" => "d",
            "Q" => "q",
            "Q_N" => "qn",
            other => return Err(format!("{}: port {} is not a flip-flop port", name, other)),
        });
    }
    Ok(format!("X0 {} {}\n", nodes.join(" "), name))
}

/// A piecewise-linear source from (time, level) corners, levels as fractions of vdd.
fn pwl(name: &str, node: &str, corners: &[(f64, f64)], vdd: f64) -> String {
    let points: Vec<String> = corners.iter().map(|(time, level)| format!("{:e} {}", time, level * vdd)).collect();
    format!("V{} {} 0 pwl({})\n", name, node, points.join(" "))
}

/// A full swing between `from` and `to` starting at `start` and lasting `ramp`.
fn edge(points: &mut Vec<(f64, f64)>, start: f64, ramp: f64, to: f64) {
    let from = points.last().map(|point| point.1).unwrap_or(0.0);
    points.push((start, from));
    points.push((start + ramp, to));
}

// CLOCK TO OUTPUT

/// Each clock phase of the flop lasts two more ramps than a combinational cell's settling. Its
/// output energies moved by up to 3.5% when these were left out, because an inner node of the
/// latches settles over nanoseconds.
pub const FLOP_RAMPS: f64 = 2.0;

/// One session per output: three clock edges capture 0, 1 and 0. The second edge gives the
/// output's rise (Q) or fall (Q_N) and the third the other, with the load on that output only.
pub fn clock_deck(flop: &FlopSpec, output: &str, corner: &Corner, cards: &[String], netlist: &Path, ports: &[String]) -> Result<String, String> {
    let title = format!("{} CLK to {} at {}", flop.name, output, corner.name);
    let vdd = corner.vdd;
    let half = vdd / 2.0;
    let node = if output == "Q" { "q" } else { "qn" };
    let mut deck = header(&title, cards, corner, netlist);
    deck.push_str(&instance(ports, &flop.name)?);
    deck.push_str(".control\n");

    for (i, slew) in flop.clock_slews.iter().enumerate() {
        for (j, load) in flop.loads.iter().enumerate() {
            let t = timing(*slew, *load, flop.drive_kohm);
            let phase = t.second - t.first + FLOP_RAMPS * t.ramp; // clock high or low
            let edges: Vec<f64> = (0..3).map(|index| 0.2e-9 + index as f64 * 2.0 * phase).collect();

            // clock: three pulses; data: 0, 1, 0, changed in the middle of each low phase; the
            // run ends as the third high phase does, since nothing after it is measured
            let mut clock = vec![(0.0, 0.0)];
            for start in &edges {
                edge(&mut clock, *start, t.ramp, 1.0);
                edge(&mut clock, start + phase, t.ramp, 0.0);
            }
            let mut data = vec![(0.0, 0.0)];
            edge(&mut data, edges[0] + 1.5 * phase, 50e-12, 1.0);
            edge(&mut data, edges[1] + 1.5 * phase, 50e-12, 0.0);
            let stop = edges[2] + phase;

            deck.push_str("destroy all\n");
            deck.push_str("reset\n");
            let _ = write!(deck, "alter @c_load[capacitance]={:e}\n", load * 1e-12);
            deck.push_str(&alter_pwl("vclk", &clock, vdd));
            deck.push_str(&alter_pwl("vd", &data, vdd));
            let _ = writeln!(deck, "tran {:e} {:e} 0 {:e}", t.max_step, stop, t.max_step);

            // output rises at the second edge for Q and falls for Q_N
            let (second_out, third_out) = if output == "Q" { ("rise", "fall") } else { ("fall", "rise") };
            for (label, index, out) in [("second", 1usize, second_out), ("third", 2usize, third_out)] {
                // the window closes before the clock falls, whose energy is not this arc's
                let start = edges[index];
                let before = start - 20e-12;
                let after = start + phase - 5e-12;
                let middle = start + t.ramp / 2.0;
                let (from, to) = if out == "rise" { (0.2 * vdd, 0.8 * vdd) } else { (0.8 * vdd, 0.2 * vdd) };
                let _ = writeln!(deck, "meas tran delay_{label} trig v(clk) val={half} rise=1 td={before:e} targ v({node}) val={half} {out}=1 td={before:e}");
                let _ = writeln!(deck, "meas tran slew_{label} trig v({node}) val={from} {out}=1 td={before:e} targ v({node}) val={to} {out}=1 td={before:e}");
                let load_energy = if out == "rise" { load * 1e-12 * vdd * vdd } else { 0.0 };
                energy_lines(&mut deck, label, before, middle, after, vdd, load_energy);
                for key in ["delay", "slew", "energy"] {
                    let _ = writeln!(deck, "echo \"ks {i} {j} {key}_{label} $&{key}_{label}\"");
                }
            }

            // clock pin charge over the second rising and falling clock edges
            if i == 2 && j == 2 {
                let rise = edges[1];
                let fall = edges[1] + phase;
                let _ = writeln!(deck, "meas tran clock_rise integ i(vclk) from={:e} to={:e}", rise - 20e-12, fall - 5e-12);
                let _ = writeln!(deck, "meas tran clock_fall integ i(vclk) from={:e} to={:e}", fall - 20e-12, fall + phase - 5e-12);
                let _ = writeln!(deck, "let capacitance_rise = abs(clock_rise)/{vdd}");
                let _ = writeln!(deck, "let capacitance_fall = abs(clock_fall)/{vdd}");
                let _ = writeln!(deck, "echo \"ks {i} {j} clock_capacitance_rise $&capacitance_rise\"");
                let _ = writeln!(deck, "echo \"ks {i} {j} clock_capacitance_fall $&capacitance_fall\"");
            }
        }
    }
    deck.push_str("quit\n.endc\n");
    deck.push_str(&sources(&flop.loads, node));
    deck.push_str(".end\n");
    Ok(deck)
}

/// Sources and load that the control block alters; the load sits on one output only.
fn sources(loads: &[f64], node: &str) -> String {
    let mut text = String::new();
    text.push_str("Vclk clk 0 pwl(0 0 1n 0)\n");
    text.push_str("Vd d 0 pwl(0 0 1n 0)\n");
    let _ = writeln!(text, "C_load {} 0 {:e}", node, loads[0] * 1e-12);
    text
}

fn alter_pwl(source: &str, corners: &[(f64, f64)], vdd: f64) -> String {
    let points: Vec<String> = corners.iter().map(|(time, level)| format!("{:e} {}", time, level * vdd)).collect();
    format!("alter @{}[pwl] = [ {} ]\n", source, points.join(" "))
}

// SEARCHES

/// What a search varies and what it must see.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Search {
    Setup { data_rises: bool },
    Hold { data_rises: bool },
    PulseHigh { data_rises: bool },
    PulseLow { data_rises: bool },
}

/// A stimulus corner: time, level as a fraction of vdd, and how the searched time x moves it
/// (-1, 0 or +1 times x).
pub type Corner3 = (f64, f64, i8);

/// One trial's stimulus for the searched time x: clock and data corners, the value that Q must
/// show, and when it is read (with its own shift). The first clock edge, at 0.2 ns, captures
/// the old value in every search.
pub struct Trial {
    pub clock: Vec<Corner3>,
    pub data: Vec<Corner3>,
    pub expect: f64,
    pub check: (f64, i8),
    pub from: (f64, i8), // outputs may switch once after this, and only once
}

fn ramp_to(points: &mut Vec<Corner3>, start: f64, ramp: f64, to: f64, shift: i8) {
    let from = points.last().map(|point| point.1).unwrap_or(0.0);
    points.push((start, from, shift));
    points.push((start + ramp, to, shift));
}

pub fn trial(search: Search, clock_ramp: f64, data_ramp: f64) -> Trial {
    // The first capture comes 4 ns in, or four ramps in where the clock ramp is over 1 ns, so
    // that each clock phase is at least twice as long as its ramp.
    let long = (4.0e-9f64).max(4.0 * clock_ramp);
    let first = 0.2e-9;
    let data_rises = match search {
        Search::Setup { data_rises } | Search::Hold { data_rises } | Search::PulseHigh { data_rises } | Search::PulseLow { data_rises } => data_rises,
    };
    // For hold the constrained edge is the one after the clock, so a rising hold edge leaves a
    // captured 0; every other search names the edge that brings the new value.
    let old = match (search, data_rises) {
        (Search::Hold { .. }, true) | (Search::Setup { .. } | Search::PulseHigh { .. } | Search::PulseLow { .. }, false) => 1.0,
        _ => 0.0,
    };
    let new = 1.0 - old;
    let mut clock = vec![(0.0, 0.0, 0)];
    let mut data = vec![(0.0, old, 0)];
    ramp_to(&mut clock, first, clock_ramp, 1.0, 0);
    ramp_to(&mut clock, first + long / 2.0, clock_ramp, 0.0, 0);
    let capture = first + long;
    let clock_middle = capture + clock_ramp / 2.0;
    let settle = SETTLE_AFTER_CLOCK + clock_ramp.max(data_ramp);

    let (check, from) = match search {
        Search::Setup { .. } => {
            // data reaches 50% x before the clock's 50%, and Q must take it
            ramp_to(&mut clock, capture, clock_ramp, 1.0, 0);
            ramp_to(&mut data, clock_middle - data_ramp / 2.0, data_ramp, new, -1);
            ((clock_middle + settle, 0), (capture, 0))
        }
        Search::Hold { .. } => {
            // the new value is set in the high phase after the first edge, about 3.7 ns before
            // the deciding one; data leaves it x after the clock's 50%
            ramp_to(&mut clock, capture, clock_ramp, 1.0, 0);
            ramp_to(&mut data, first + clock_ramp + 0.3e-9, data_ramp, new, 0);
            ramp_to(&mut data, clock_middle - data_ramp / 2.0, data_ramp, old, 1);
            ((clock_middle + settle, 1), (capture, 0))
        }
        Search::PulseHigh { .. } => {
            // after a normal low phase, a high pulse x wide (50% to 50%) must pass the value on
            ramp_to(&mut data, first + long / 2.0 + clock_ramp, data_ramp, new, 0);
            ramp_to(&mut clock, capture, clock_ramp, 1.0, 0);
            ramp_to(&mut clock, capture, clock_ramp, 0.0, 1);
            ((capture + clock_ramp + settle, 1), (capture, 0))
        }
        Search::PulseLow { .. } => {
            // the data changes while the clock is high; a low pulse x wide must let the master
            // take it before the next rising edge
            ramp_to(&mut clock, capture, clock_ramp, 1.0, 0);
            ramp_to(&mut data, capture + long / 4.0, data_ramp, new, 0);
            ramp_to(&mut clock, capture + long / 2.0, clock_ramp, 0.0, 0);
            ramp_to(&mut clock, capture + long / 2.0, clock_ramp, 1.0, 1);
            ((capture + long / 2.0 + clock_ramp + settle, 1), (capture + long / 2.0, 0))
        }
    };
    Trial {
        clock,
        data,
        expect: new,
        check,
        from,
    }
}

/// Brackets of each search, in seconds: x at which the trial must pass, and at which it must
/// fail. The narrowest pulse is one clock ramp wide, a triangle, because a narrower one would
/// put its edges out of order.
pub fn bracket(search: Search, clock_ramp: f64) -> (f64, f64) {
    match search {
        Search::Setup { .. } | Search::Hold { .. } => (0.5e-9, -0.35e-9),
        Search::PulseHigh { .. } | Search::PulseLow { .. } => (1.5e-9, clock_ramp + 1e-12),
    }
}

/// Control lines of one trial at the searched time held in the vector x.
fn trial_lines(deck: &mut String, trial: &Trial, vdd: f64, step: f64) {
    deck.push_str("reset\n");
    for (name, corners) in [("vclk", &trial.clock), ("vd", &trial.data)] {
        let mut points = Vec::new();
        for (index, (time, level, shift)) in corners.iter().enumerate() {
            let at = if *shift == 0 {
                format!("{:e}", time)
            } else {
                let _ = writeln!(deck, "let at{} = {:e} + ({})*x", index, time, shift);
                format!("$&at{}", index)
            };
            points.push(format!("{} {}", at, level * vdd));
        }
        let _ = writeln!(deck, "alter @{}[pwl] = [ {} ]", name, points.join(" "));
    }
    let _ = writeln!(deck, "let stop = {:e} + ({})*x", trial.check.0, trial.check.1);
    let _ = writeln!(deck, "tran {:e} $&stop 0 {:e}", step, step);
    // Each output must cross 50% exactly once after the deciding phase begins and end within
    // 10% of its rail, so that a glitch that recovers is a failure too.
    let _ = writeln!(deck, "let from = {:e} + ({})*x", trial.from.0, trial.from.1);
    deck.push_str("let n = length(time)\nlet late = time[1,n-1] gt from\n");
    for node in ["q", "qn"] {
        let _ = writeln!(deck, "let above = v({node}) gt {}", vdd / 2.0);
        let _ = writeln!(deck, "let crossings_{node} = mean(abs(above[1,n-1] - above[0,n-2])*late)*(n-1)");
        let _ = writeln!(deck, "let final_{node} = v({node})[n-1]");
    }
    let (q_end, qn_end) = if trial.expect > 0.5 {
        (format!("final_q gt {}", 0.9 * vdd), format!("final_qn lt {}", 0.1 * vdd))
    } else {
        (format!("final_q lt {}", 0.1 * vdd), format!("final_qn gt {}", 0.9 * vdd))
    };
    let _ = writeln!(deck, "let ok = (abs(crossings_q - 1) lt 0.5)*(abs(crossings_qn - 1) lt 0.5)*({})*({})", q_end, qn_end);
}

/// What a bisection does when the failing end passes after all.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum FailEnd {
    MustFail,
    /// The failing end is the narrowest stimulus that can be drawn, so a pass there is the result.
    Floor,
}

/// Control lines of one bisection with a fixed count of halvings. `trial` writes the lines that
/// set the vector `ok` for the searched value in the vector `x`. The result, the passing end of
/// the final interval, is echoed as `ks ROW COLUMN KEY VALUE`. A bracket whose passing end fails,
/// or whose failing end passes where it must fail, echoes a bracket_failed line, which the reader
/// refuses.
pub fn bisection(deck: &mut String, pass: f64, fail: f64, steps: usize, fail_end: FailEnd, trial: &dyn Fn(&mut String), row: usize, column: usize, key: &str) {
    deck.push_str("set good = 1\nset floor = 0\n");
    let _ = writeln!(deck, "let x = {:e}", pass);
    trial(deck);
    deck.push_str("if ok eq 0\n  set good = 0\nend\n");
    let _ = writeln!(deck, "let x = {:e}", fail);
    trial(deck);
    match fail_end {
        FailEnd::MustFail => deck.push_str("if ok eq 1\n  set good = 0\nend\n"),
        FailEnd::Floor => deck.push_str("if ok eq 1\n  set floor = 1\nend\n"),
    }
    let _ = writeln!(deck, "set pass = {:e}\nset fail = {:e}", pass, fail);
    deck.push_str("if $floor = 1\n  set pass = $fail\nelse\n");
    let _ = writeln!(deck, "repeat {}", steps);
    deck.push_str("let x = ($pass + $fail)/2\nset middle = \"$&x\"\n");
    trial(deck);
    deck.push_str("if ok\n  set pass = $middle\nelse\n  set fail = $middle\nend\n");
    deck.push_str("end\nend\n");
    let _ = writeln!(deck, "if $good = 1\n  echo \"ks {row} {column} {key} $pass\"\nelse\n  echo \"ks {row} {column} bracket_failed_{key} 1\"\nend");
}

/// Largest time step of a search trial: a fifth of the faster ramp, within 5 to 10 ps. The
/// ramps' corners are breakpoints, so a 0.01 ns ramp needs no finer step than 5 ps, which moved
/// no setup or hold value at tt by more than 0.15 ps against 3.3 ps. Halving it moves none by
/// 0.25 ps (tests/steps.rs).
pub fn search_step(clock_ramp: f64, data_ramp: f64) -> f64 {
    (clock_ramp.min(data_ramp) / 5.0).clamp(5e-12, 10e-12)
}

pub fn search(deck: &mut String, search: Search, clock_ramp: f64, data_ramp: f64, vdd: f64, scale: f64, row: usize, column: usize, key: &str) {
    let (pass, fail) = bracket(search, clock_ramp);
    let stimulus = trial(search, clock_ramp, data_ramp);
    let step = search_step(clock_ramp, data_ramp) * scale;
    let fail_end = match search {
        Search::PulseHigh { .. } | Search::PulseLow { .. } => FailEnd::Floor,
        _ => FailEnd::MustFail,
    };
    let steps = match search {
        Search::Setup { .. } | Search::Hold { .. } => CONSTRAINT_STEPS,
        Search::PulseHigh { .. } | Search::PulseLow { .. } => BISECTION_STEPS,
    };
    bisection(deck, pass, fail, steps, fail_end, &|deck: &mut String| trial_lines(deck, &stimulus, vdd, step), row, column, key);
}

/// Setup or hold of D for one data edge, at every pair of clock and data transitions.
pub fn constraint_deck(flop: &FlopSpec, kind: ConstraintKind, data_rises: bool, corner: &Corner, cards: &[String], netlist: &Path, ports: &[String]) -> Result<String, String> {
    let name = match kind {
        ConstraintKind::SetupRising => "setup",
        ConstraintKind::HoldRising => "hold",
    };
    let edge_name = if data_rises { "rise" } else { "fall" };
    let title = format!("{} {} of D {} at {}", flop.name, name, edge_name, corner.name);
    let mut deck = header(&title, cards, corner, netlist);
    deck.push_str(&instance(ports, &flop.name)?);
    deck.push_str("Vclk clk 0 pwl(0 0 1n 0)\nVd d 0 pwl(0 0 1n 0)\nC_q q 0 5f\nC_qn qn 0 5f\n");
    deck.push_str(".control\n");
    for (i, clock_slew) in flop.constraint_slews.iter().enumerate() {
        for (j, data_slew) in flop.constraint_slews.iter().enumerate() {
            let kind_search = match kind {
                ConstraintKind::SetupRising => Search::Setup { data_rises },
                ConstraintKind::HoldRising => Search::Hold { data_rises },
            };
            let key = format!("{}_{}", name, edge_name);
            search(&mut deck, kind_search, clock_slew * 1e-9 / 0.6, data_slew * 1e-9 / 0.6, corner.vdd, flop.step_scale, i, j, &key);
        }
    }
    deck.push_str("quit\n.endc\n.end\n");
    Ok(deck)
}

/// Shortest clock high and low pulses, for a rising and a falling data value each.
pub fn pulse_deck(flop: &FlopSpec, corner: &Corner, cards: &[String], netlist: &Path, ports: &[String]) -> Result<String, String> {
    let title = format!("{} pulse widths of CLK at {}", flop.name, corner.name);
    let mut deck = header(&title, cards, corner, netlist);
    deck.push_str(&instance(ports, &flop.name)?);
    deck.push_str("Vclk clk 0 pwl(0 0 1n 0)\nVd d 0 pwl(0 0 1n 0)\nC_q q 0 5f\nC_qn qn 0 5f\n");
    deck.push_str(".control\n");
    let ramp = flop.pulse_slew * 1e-9 / 0.6;
    for (row, data_rises) in [true, false].into_iter().enumerate() {
        search(&mut deck, Search::PulseHigh { data_rises }, ramp, ramp, corner.vdd, flop.step_scale, row, 0, "pulse_high");
        search(&mut deck, Search::PulseLow { data_rises }, ramp, ramp, corner.vdd, flop.step_scale, row, 0, "pulse_low");
    }
    deck.push_str("quit\n.endc\n.end\n");
    Ok(deck)
}

/// Leakage in every state of CLK, D and the stored value, each an operating point with the
/// inner nets set near their levels in that state, so that the latch settles into it. A
/// transient's settled end would carry the currents of nodes that drift by a millivolt a
/// nanosecond, which exceed the leakage.
pub fn flop_leakage_deck(flop: &FlopSpec, corner: &Corner, cards: &[String], netlist: &Path, ports: &[String]) -> Result<String, String> {
    let title = format!("{} leakage at {}", flop.name, corner.name);
    let mut deck = header(&title, cards, corner, netlist);
    deck.push_str(&instance(ports, &flop.name)?);
    let nodes: Vec<&str> = (flop.state_nodes)(false, false, false).iter().map(|(name, _)| *name).collect();
    let params: Vec<String> = nodes.iter().map(|name| format!("level_{}=0", name)).collect();
    let _ = writeln!(deck, ".param level_clk=0 level_d=0 level_q=0 {}", params.join(" "));
    deck.push_str("Vclk clk 0 {level_clk*vdd}\nVd d 0 {level_d*vdd}\n");
    let _ = writeln!(deck, ".nodeset v(q)={{level_q*vdd}} v(qn)={{(1-level_q)*vdd}}");
    for name in &nodes {
        let _ = writeln!(deck, ".nodeset v(x0.{0})={{level_{0}*vdd}}", name);
    }
    deck.push_str(".control\n");
    for (index, (clock, data, stored)) in flop_states().into_iter().enumerate() {
        let _ = writeln!(deck, "alterparam level_clk={}", clock as u8);
        let _ = writeln!(deck, "alterparam level_d={}", data as u8);
        let _ = writeln!(deck, "alterparam level_q={}", stored as u8);
        for (name, level) in (flop.state_nodes)(clock, data, stored) {
            let _ = writeln!(deck, "alterparam level_{}={}", name, level as u8);
        }
        deck.push_str("reset\nop\n");
        let _ = writeln!(deck, "let power = -i(vpwr)*{}*1e9", corner.vdd);
        let _ = writeln!(deck, "echo \"ks {} 0 leakage $&power\"", index);
        deck.push_str("let kept = v(q)\n");
        let _ = writeln!(deck, "echo \"ks {} 0 stored $&kept\"", index);
    }
    deck.push_str("quit\n.endc\n.end\n");
    Ok(deck)
}

/// (CLK, D, stored Q) of every leakage state, in a fixed order.
pub fn flop_states() -> Vec<(bool, bool, bool)> {
    let mut states = Vec::new();
    for stored in [false, true] {
        for clock in [false, true] {
            for data in [false, true] {
                states.push((clock, data, stored));
            }
        }
    }
    states
}

/// D's input capacitance with CLK low, so that the master is open and its input switches.
pub fn data_pin_deck(flop: &FlopSpec, corner: &Corner, cards: &[String], netlist: &Path, ports: &[String]) -> Result<String, String> {
    let title = format!("{} capacitance of D at {}", flop.name, corner.name);
    let mut deck = header(&title, cards, corner, netlist);
    deck.push_str(&instance(ports, &flop.name)?);
    let ramp = flop.constraint_slews[1] * 1e-9 / 0.6;
    let vdd = corner.vdd;
    deck.push_str("Vclk clk 0 0\n");
    let mut data = vec![(0.0, 0.0)];
    edge(&mut data, 0.5e-9, ramp, 1.0);
    edge(&mut data, 2.0e-9, ramp, 0.0);
    deck.push_str(&pwl("d", "d", &data, vdd));
    deck.push_str("C_q q 0 5f\nC_qn qn 0 5f\n.control\ntran 2p 3.5n 0 2p\n");
    let _ = writeln!(deck, "meas tran input_rise integ i(vd) from=0.48n to=1.99n");
    let _ = writeln!(deck, "meas tran input_fall integ i(vd) from=1.98n to=3.49n");
    let _ = writeln!(deck, "let rise = abs(input_rise)/{vdd}\nlet fall = abs(input_fall)/{vdd}");
    deck.push_str("echo \"ks 0 0 data_capacitance_rise $&rise\"\necho \"ks 0 0 data_capacitance_fall $&fall\"\n");
    deck.push_str("quit\n.endc\n.end\n");
    Ok(deck)
}

// INPUT ENERGY

/// Internal energy of CLK edges with Q held (D equal to Q, both levels) and of D edges with CLK
/// low, at each clock slew. Every clock edge costs the held energy, so the outputs' tables carry
/// only what a toggle adds to it. The windows are those of the clock-to-output sessions.
pub fn power_deck(flop: &FlopSpec, corner: &Corner, cards: &[String], netlist: &Path, ports: &[String]) -> Result<String, String> {
    let title = format!("{} energy of CLK and D at {}", flop.name, corner.name);
    let vdd = corner.vdd;
    let mut deck = header(&title, cards, corner, netlist);
    deck.push_str(&instance(ports, &flop.name)?);
    deck.push_str(".control\n");

    for (i, slew) in flop.clock_slews.iter().enumerate() {
        let t = timing(*slew, flop.loads[0], flop.drive_kohm);
        let phase = t.second - t.first + FLOP_RAMPS * t.ramp;
        let edges: Vec<f64> = (0..3).map(|index| 0.2e-9 + index as f64 * 2.0 * phase).collect();
        let stop = edges[2] + 2.0 * phase;
        let windows = |start: f64| (start - 20e-12, start + t.ramp / 2.0, start + phase - 5e-12);

        // CLOCK WITH Q HELD
        for level in [0u8, 1] {
            let mut clock = vec![(0.0, 0.0)];
            for start in &edges {
                edge(&mut clock, *start, t.ramp, 1.0);
                edge(&mut clock, start + phase, t.ramp, 0.0);
            }
            let data = [(0.0, level as f64), (stop, level as f64)];
            deck.push_str("destroy all\nreset\n");
            deck.push_str(&alter_pwl("vclk", &clock, vdd));
            deck.push_str(&alter_pwl("vd", &data, vdd));
            let _ = writeln!(deck, "tran {:e} {:e} 0 {:e}", t.max_step, stop, t.max_step);
            for (label, start) in [("rise", edges[1]), ("fall", edges[1] + phase)] {
                let (before, middle, after) = windows(start);
                let name = format!("clock_{}_held_{}", label, level);
                energy_lines(&mut deck, &name, before, middle, after, vdd, 0.0);
                let _ = writeln!(deck, "echo \"ks {i} 0 {name} $&energy_{name}\"");
            }
        }

        // DATA WITH CLK LOW
        let mut data = vec![(0.0, 0.0)];
        edge(&mut data, edges[0], t.ramp, 1.0);
        edge(&mut data, edges[0] + phase, t.ramp, 0.0);
        deck.push_str("destroy all\nreset\n");
        deck.push_str(&alter_pwl("vclk", &[(0.0, 0.0), (stop, 0.0)], vdd));
        deck.push_str(&alter_pwl("vd", &data, vdd));
        let _ = writeln!(deck, "tran {:e} {:e} 0 {:e}", t.max_step, edges[0] + 2.0 * phase, t.max_step);
        for (label, start) in [("rise", edges[0]), ("fall", edges[0] + phase)] {
            let (before, middle, after) = windows(start);
            let name = format!("data_{}", label);
            energy_lines(&mut deck, &name, before, middle, after, vdd, 0.0);
            let _ = writeln!(deck, "echo \"ks {i} 0 {name} $&energy_{name}\"");
        }
    }
    deck.push_str("quit\n.endc\n");
    deck.push_str("Vclk clk 0 pwl(0 0 1n 0)\nVd d 0 pwl(0 0 1n 0)\n.end\n");
    Ok(deck)
}

/// Splits the extra energy of one clock event in which Q and Q_N both toggle. Each output's
/// table was measured with its own load and the other output unloaded, so both hold the event's
/// whole internal energy. The held clock energy of the same slew is taken off both, and half of
/// the extra energy at the smallest load is taken off each, so that the two tables added at any
/// pair of loads count the event once. Tables are in pJ, indexed [slew][load].
pub fn split_event(q: &Table, q_n: &Table, held: &[f64]) -> Result<(Table, Table), String> {
    if q.values.len() != held.len() || q_n.values.len() != held.len() {
        return Err(format!("{} held energies for tables of {} and {} slews", held.len(), q.values.len(), q_n.values.len()));
    }
    let mut q_part = q.clone();
    let mut q_n_part = q_n.clone();
    for (i, held) in held.iter().enumerate() {
        let (Some(q_first), Some(q_n_first)) = (q.values[i].first(), q_n.values[i].first()) else {
            return Err(format!("an event table has no load at slew {}", i));
        };
        let shared = (q_first - held + q_n_first - held) / 2.0;
        for value in q_part.values[i].iter_mut().chain(q_n_part.values[i].iter_mut()) {
            *value -= held + shared / 2.0;
        }
    }
    Ok((q_part, q_n_part))
}

// ASSEMBLY

fn get(values: &Values, session: &str, row: usize, column: usize, key: &str) -> Result<f64, String> {
    if values.keys().any(|(_, _, found)| found.starts_with("bracket_failed")) {
        let failed: Vec<String> = values
            .keys()
            .filter(|(_, _, found)| found.starts_with("bracket_failed"))
            .map(|(row, column, found)| format!("{} at point {} {}", found.trim_start_matches("bracket_failed_"), row, column))
            .collect();
        return Err(format!("{}: a search bracket did not pass and fail at its ends: {}", session, failed.join(", ")));
    }
    values
        .get(&(row, column, key.to_string()))
        .copied()
        .ok_or_else(|| format!("{}: no {} at point {} {}", session, key, row, column))
}

fn grid(rows: &[f64], columns: &[f64], values: &Values, session: &str, key: &str, scale: f64) -> Result<Table, String> {
    let mut table = Vec::new();
    for i in 0..rows.len() {
        let mut row = Vec::new();
        for j in 0..columns.len() {
            row.push(get(values, session, i, j, key)? * scale);
        }
        table.push(row);
    }
    Ok(Table {
        slews: rows.to_vec(),
        loads: columns.to_vec(),
        values: table,
    })
}

/// Sessions' values of one flop at one corner, by session label.
pub type FlopValues<'a> = std::collections::BTreeMap<&'static str, (&'a str, &'a Values)>;

fn found<'a>(values: &FlopValues<'a>, label: &str) -> Result<(&'a str, &'a Values), String> {
    values.get(label).copied().ok_or_else(|| format!("no {} session", label))
}

/// Values of two sessions of one search, one per data edge, read as one.
fn merged(values: &FlopValues, rise: &str, fall: &str) -> Result<(String, Values), String> {
    let (first, rising) = found(values, rise)?;
    let (second, falling) = found(values, fall)?;
    let mut both = rising.clone();
    both.extend(falling.iter().map(|(key, value)| (key.clone(), *value)));
    Ok((format!("{} and {}", first, second), both))
}

pub fn assemble(flop: &FlopSpec, area: f64, vdd: f64, values: &FlopValues) -> Result<CellData, String> {
    let arc = |output: &str, (session, values): (&str, &Values)| -> Result<ArcData, String> {
        let (rising, falling) = if output == "Q" { ("second", "third") } else { ("third", "second") };
        let table = |key: &str, scale: f64| grid(&flop.clock_slews, &flop.loads, values, session, key, scale);
        Ok(ArcData {
            related: "CLK".into(),
            output: output.into(),
            sense: Sense::NonUnate,
            timing_type: TimingType::RisingEdge,
            when: None,
            cell_rise: table(&format!("delay_{}", rising), 1e9)?,
            cell_fall: table(&format!("delay_{}", falling), 1e9)?,
            rise_transition: table(&format!("slew_{}", rising), 1e9)?,
            fall_transition: table(&format!("slew_{}", falling), 1e9)?,
            rise_power: table(&format!("energy_{}", rising), 1e12)?,
            fall_power: table(&format!("energy_{}", falling), 1e12)?,
        })
    };

    let constraint = |kind: ConstraintKind, name: &str, (session, values): (&str, &Values)| -> Result<Constraint, String> {
        let slews = &flop.constraint_slews;
        Ok(Constraint {
            related: "CLK".into(),
            pin: "D".into(),
            kind,
            rise_constraint: grid(slews, slews, values, session, &format!("{}_rise", name), 1e9)?,
            fall_constraint: grid(slews, slews, values, session, &format!("{}_fall", name), 1e9)?,
        })
    };
    let (name, both) = merged(values, "setup_rise", "setup_fall")?;
    let setup = constraint(ConstraintKind::SetupRising, "setup", (&name, &both))?;
    let (name, both) = merged(values, "hold_rise", "hold_fall")?;
    let hold = constraint(ConstraintKind::HoldRising, "hold", (&name, &both))?;

    let (session, pulses) = found(values, "pulse")?;
    let widest = |key: &str| -> Result<f64, String> {
        Ok(get(pulses, session, 0, 0, key)?.max(get(pulses, session, 1, 0, key)?) * 1e9)
    };
    let (high, low) = (widest("pulse_high")?, widest("pulse_low")?);

    let (session, clocked) = found(values, "CLK_Q")?;
    let clock_rise = get(clocked, session, 2, 2, "clock_capacitance_rise")? * 1e12;
    let clock_fall = get(clocked, session, 2, 2, "clock_capacitance_fall")? * 1e12;
    let (session, data) = found(values, "D_capacitance")?;
    let data_rise = get(data, session, 0, 0, "data_capacitance_rise")? * 1e12;
    let data_fall = get(data, session, 0, 0, "data_capacitance_fall")? * 1e12;

    let (session, power) = found(values, "power")?;
    let per_slew = |key: &str| -> Result<Vec<f64>, String> {
        (0..flop.clock_slews.len()).map(|i| Ok(get(power, session, i, 0, key)? * 1e12)).collect()
    };
    let mean = |first: Vec<f64>, second: Vec<f64>| -> Vec<f64> { first.iter().zip(&second).map(|(a, b)| (a + b) / 2.0).collect() };
    let clock_power = InputPower {
        slews: flop.clock_slews.clone(),
        rise: mean(per_slew("clock_rise_held_0")?, per_slew("clock_rise_held_1")?),
        fall: mean(per_slew("clock_fall_held_0")?, per_slew("clock_fall_held_1")?),
    };
    let data_power = InputPower {
        slews: flop.clock_slews.clone(),
        rise: per_slew("data_rise")?,
        fall: per_slew("data_fall")?,
    };

    // Q rises and Q_N falls at the second clock edge, and the reverse at the third.
    let mut q_arc = arc("Q", found(values, "CLK_Q")?)?;
    let mut q_n_arc = arc("Q_N", found(values, "CLK_Q_N")?)?;
    let (q_rise, q_n_fall) = split_event(&q_arc.rise_power, &q_n_arc.fall_power, &clock_power.rise)?;
    let (q_fall, q_n_rise) = split_event(&q_arc.fall_power, &q_n_arc.rise_power, &clock_power.rise)?;
    q_arc.rise_power = q_rise;
    q_arc.fall_power = q_fall;
    q_n_arc.rise_power = q_n_rise;
    q_n_arc.fall_power = q_n_fall;
    let (session, values) = found(values, "leakage")?;
    let mut leakage = Vec::new();
    for (index, (clock, data, stored)) in flop_states().into_iter().enumerate() {
        let level = get(values, session, index, 0, "stored")?;
        let expected = if stored { vdd } else { 0.0 };
        if (level - expected).abs() > 0.1 * vdd {
            return Err(format!("{}: state {} did not hold Q at {} (read {:.3} V)", session, index, stored as u8, level));
        }
        let when = format!(
            "{}&{}&{}",
            if clock { "CLK" } else { "!CLK" },
            if data { "D" } else { "!D" },
            if stored { "IQ" } else { "!IQ" }
        );
        leakage.push(Leakage {
            when,
            power: get(values, session, index, 0, "leakage")?,
        });
    }

    // sampling instants: the setup at the middle clock and data transitions
    let middle = flop.constraint_slews.len() / 2;
    let rising = setup.rise_constraint.values[middle][middle];
    let falling = setup.fall_constraint.values[middle][middle];
    let note = format!(
        "sampling instants with {} ns clock and data transitions: D rising {:.4} ns and D falling {:.4} ns before CLK, {:.4} ns apart",
        flop.constraint_slews[middle],
        rising,
        falling,
        (rising - falling).abs()
    );

    // A timing tool accepts a transition up to the pin's max_transition, and past the last
    // index of the setup and hold tables it would extrapolate them; both pins stop there.
    let covered = flop.constraint_slews.iter().copied().fold(f64::NAN, f64::max);

    Ok(CellData {
        name: flop.name.clone(),
        area,
        inputs: vec![
            InputPin {
                name: "CLK".into(),
                rise_capacitance: clock_rise,
                fall_capacitance: clock_fall,
                clock: true,
                max_transition: Some(covered),
                min_pulse_width_high: Some(high),
                min_pulse_width_low: Some(low),
                power: Some(clock_power),
            },
            InputPin {
                name: "D".into(),
                rise_capacitance: data_rise,
                fall_capacitance: data_fall,
                clock: false,
                max_transition: Some(covered),
                min_pulse_width_high: None,
                min_pulse_width_low: None,
                power: Some(data_power),
            },
        ],
        outputs: vec![
            OutputPin {
                name: "Q".into(),
                function: "IQ".into(),
                max_capacitance: *flop.loads.last().unwrap(),
            },
            OutputPin {
                name: "Q_N".into(),
                function: "IQN".into(),
                max_capacitance: *flop.loads.last().unwrap(),
            },
        ],
        arcs: vec![q_arc, q_n_arc],
        leakage,
        sequential: Some(Sequential {
            state: "IQ".into(),
            state_inverted: "IQN".into(),
            clocked_on: "CLK".into(),
            next_state: "D".into(),
        }),
        constraints: vec![setup, hold],
        notes: vec![note],
    })
}

/// Session labels of one flop.
pub const SESSIONS: [&str; 10] = ["CLK_Q", "CLK_Q_N", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse", "leakage", "D_capacitance", "power"];

pub fn sessions(flop: &FlopSpec, corner: &Corner, cards: &[String], netlist: &Path, ports: &[String], work: &Path) -> Result<Vec<Session>, String> {
    let decks = [
        clock_deck(flop, "Q", corner, cards, netlist, ports)?,
        clock_deck(flop, "Q_N", corner, cards, netlist, ports)?,
        constraint_deck(flop, ConstraintKind::SetupRising, true, corner, cards, netlist, ports)?,
        constraint_deck(flop, ConstraintKind::SetupRising, false, corner, cards, netlist, ports)?,
        constraint_deck(flop, ConstraintKind::HoldRising, true, corner, cards, netlist, ports)?,
        constraint_deck(flop, ConstraintKind::HoldRising, false, corner, cards, netlist, ports)?,
        pulse_deck(flop, corner, cards, netlist, ports)?,
        flop_leakage_deck(flop, corner, cards, netlist, ports)?,
        data_pin_deck(flop, corner, cards, netlist, ports)?,
        power_deck(flop, corner, cards, netlist, ports)?,
    ];
    Ok(SESSIONS
        .iter()
        .zip(decks)
        .map(|(label, deck)| Session {
            name: format!("{}/{}/{}", flop.name, label, corner.name),
            folder: super::run::folder(work, &corner.name, &flop.name, label),
            deck,
        })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::split_event;
    use crate::char::model::Table;

    fn table(rows: Vec<Vec<f64>>) -> Table {
        Table {
            slews: (0..rows.len()).map(|i| i as f64).collect(),
            loads: (0..rows[0].len()).map(|j| j as f64).collect(),
            values: rows,
        }
    }

    #[test]
    fn both_outputs_at_the_smallest_load_add_to_the_event_once() {
        // held 20 fJ; Q's session 70 and 75 fJ, Q_N's 66 and 90 fJ, so the shared extra is 48 fJ
        let q = table(vec![vec![0.070, 0.075]]);
        let q_n = table(vec![vec![0.066, 0.090]]);
        let (q_part, q_n_part) = split_event(&q, &q_n, &[0.020]).unwrap();
        let close = |a: f64, b: f64| (a - b).abs() < 1e-12;
        assert!(close(q_part.values[0][0], 0.026) && close(q_part.values[0][1], 0.031), "{:?}", q_part);
        assert!(close(q_n_part.values[0][0], 0.022) && close(q_n_part.values[0][1], 0.046), "{:?}", q_n_part);
        assert!(close(q_part.values[0][0] + q_n_part.values[0][0], 0.048));
    }

    #[test]
    fn held_energies_for_another_slew_count_fail() {
        let q = table(vec![vec![0.070], vec![0.071]]);
        assert!(split_event(&q, &q, &[0.020]).is_err());
        let empty = Table { slews: vec![0.0], loads: Vec::new(), values: vec![Vec::new()] };
        assert!(split_event(&empty, &empty, &[0.020]).is_err());
    }
}
