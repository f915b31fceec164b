use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::char::deck::subckt_ports;
use super::SignoffRun;
use crate::char::run::{run_all, Session, Values};
use crate::char::seq::{self, Search};
use crate::liberty;

pub const FLOP: &str = "ke12_dff_1";
/// D's transition, 20 to 80%, in ns.
pub const DATA_SLEW: f64 = 0.1;
/// The tolerance of a Liberty value against its re-simulation: 5% or 2 ps, whichever is larger.
pub const SHARE: f64 = 0.05;
pub const FLOOR_PS: f64 = 2.0;

/// The slowest CLK transition, in ns, that a timing tool accepts from this Liberty: CLK's own
/// max_transition, or else the library's default_max_transition. Past a table's last index the
/// tool extrapolates its last segment, so the bench measures the setup there.
pub fn accepted_clock_slew(text: &str) -> Result<f64, String> {
    let library = liberty::parse(text)?;
    liberty::ns_and_pf(&library)?;
    let cell = library.child("cell", FLOP).ok_or_else(|| format!("no cell {}", FLOP))?;
    let clock = cell.child("pin", "CLK").ok_or_else(|| format!("{} has no pin CLK", FLOP))?;
    let (what, value) = match clock.attribute("max_transition") {
        Some(value) => (format!("{}/CLK max_transition", FLOP), value),
        None => (
            "default_max_transition".to_string(),
            library
                .attribute("default_max_transition")
                .ok_or_else(|| format!("{}/CLK states no max_transition and the library no default_max_transition", FLOP))?,
        ),
    };
    match value.parse::<f64>() {
        Ok(slew) if slew.is_finite() && slew > 0.0 => Ok(slew),
        _ => Err(format!("{} is '{}', not a positive number", what, value)),
    }
}

// OPENSTA

/// The one-flop netlist that OpenSTA times: ports clk and d drive CLK and D directly.
pub const TOP: &str = "module top (input clk, input d, output q);\n  wire q_n;\n  ke12_dff_1 u (.CLK(clk), .D(d), .Q(q), .Q_N(q_n));\nendmodule\n";

/// OpenSTA's script: a propagated clock whose port has the given transition, and D's port
/// with DATA_SLEW, so that each pin sees its port's transition. One path is reported for each
/// D edge, with the clock path expanded so that the report shows the transition at CLK.
pub fn sta_script(liberty: &Path, clock_slew: f64) -> String {
    let mut script = String::new();
    let _ = writeln!(script, "read_liberty {{{}}}", liberty.display());
    script.push_str("read_verilog top.v\nlink_design top\n");
    script.push_str("create_clock -name clock -period 20 [get_ports clk]\nset_propagated_clock [get_clocks clock]\n");
    let _ = writeln!(script, "set_input_transition {} [get_ports clk]", clock_slew);
    let _ = writeln!(script, "set_input_transition {} [get_ports d]", DATA_SLEW);
    script.push_str("set_input_delay 0 -clock clock [get_ports d]\n");
    for edge in ["-rise_to", "-fall_to"] {
        let _ = writeln!(script, "report_checks -path_delay max {} [get_pins u/D] -fields {{slew}} -digits 6 -format full_clock_expanded", edge);
    }
    script
}

/// The setups in a report of `sta_script`, in ns, for a rising and a falling D. OpenSTA prints
/// a setup as the amount that it adds to the required time, its negative. Each path must show
/// the transitions asked for at CLK and D.
pub fn read_setups(report: &str, clock_slew: f64) -> Result<(f64, f64), String> {
    let mut rise = None;
    let mut fall = None;
    for path in report.split("Startpoint:").skip(1) {
        let mut data = None;
        let mut clock = None;
        let mut setup = None;
        for line in path.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let number = |index: usize| -> Result<f64, String> {
                words
                    .get(index)
                    .and_then(|word| word.parse::<f64>().ok())
                    .filter(|value| value.is_finite())
                    .ok_or_else(|| format!("OpenSTA's report: unparsed line '{}'", line.trim()))
            };
            if line.contains("u/D (ke12_dff_1)") {
                let rising = match words.get(3) {
                    Some(&"^") => true,
                    Some(&"v") => false,
                    _ => return Err(format!("OpenSTA's report: no edge in '{}'", line.trim())),
                };
                data = Some((rising, number(0)?));
            } else if line.contains("u/CLK (ke12_dff_1)") {
                clock = Some(number(0)?);
            } else if line.contains("library setup time") {
                setup = Some(-number(0)?);
            }
        }
        let ((rising, data_slew), clock_seen, setup) = match (data, clock, setup) {
            (Some(data), Some(clock), Some(setup)) => (data, clock, setup),
            _ => return Err("OpenSTA's report: a path lacks D, CLK or the library setup time".into()),
        };
        if (data_slew - DATA_SLEW).abs() > 1e-6 || (clock_seen - clock_slew).abs() > 1e-6 {
            return Err(format!(
                "OpenSTA's report: D and CLK have {} and {} ns, not {} and {} ns",
                data_slew, clock_seen, DATA_SLEW, clock_slew
            ));
        }
        let slot = if rising { &mut rise } else { &mut fall };
        if slot.replace(setup).is_some() {
            return Err("OpenSTA's report: two paths for one D edge".into());
        }
    }
    match (rise, fall) {
        (Some(rise), Some(fall)) => Ok((rise, fall)),
        _ => Err("OpenSTA's report: no path for a rising and a falling D".into()),
    }
}

/// Runs OpenSTA in `folder` and returns the setups that it reads, in ns.
pub fn sta_setups(liberty: &Path, clock_slew: f64, folder: &Path) -> Result<(f64, f64), String> {
    std::fs::create_dir_all(folder).map_err(|error| format!("{}: {}", folder.display(), error))?;
    let liberty = std::path::absolute(liberty).map_err(|error| format!("{}: {}", liberty.display(), error))?;
    std::fs::write(folder.join("top.v"), TOP).map_err(|error| error.to_string())?;
    std::fs::write(folder.join("setup.tcl"), sta_script(&liberty, clock_slew)).map_err(|error| error.to_string())?;
    let output = Command::new("sta")
        .args(["-no_init", "-exit", "setup.tcl"])
        .current_dir(folder)
        .output()
        .map_err(|error| format!("cannot start sta: {}", error))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let _ = std::fs::write(folder.join("sta.out"), &text);
    if !output.status.success() || text.lines().any(|line| line.starts_with("Error")) {
        return Err(format!("sta failed in {}; its output is in sta.out", folder.display()));
    }
    read_setups(&text, clock_slew)
}

// SIMULATION

/// The characteriser's setup search for one D edge at the given CLK transition, on the flop
/// that sign-off hands the bench: 5 fF on Q and Q_N, as in the characteriser's decks.
pub fn deck(run: &SignoffRun, step_scale: f64, ports: &[String], clock_slew: f64, data_rises: bool) -> Result<String, String> {
    let mut deck = format!(
        "* keslice slow-clock: {} setup of a {} D at a {} ns CLK transition, {}\n",
        FLOP,
        if data_rises { "rising" } else { "falling" },
        clock_slew,
        run.corner
    );
    let _ = writeln!(deck, ".include \"{}\"", run.header.display());
    deck.push_str(".options klu\n");
    let _ = writeln!(deck, ".include \"{}\"", run.netlist.display());
    deck.push_str("VPWR vpwr 0 {vdd}\n");
    deck.push_str(&seq::instance(ports, FLOP)?);
    deck.push_str("Vclk clk 0 pwl(0 0 1n 0)\nVd d 0 pwl(0 0 1n 0)\nC_q q 0 5f\nC_qn qn 0 5f\n");
    deck.push_str(".control\n");
    seq::search(&mut deck, Search::Setup { data_rises }, clock_slew * 1e-9 / 0.6, DATA_SLEW * 1e-9 / 0.6, run.vdd, step_scale, 0, 0, "setup");
    deck.push_str("quit\n.endc\n.end\n");
    Ok(deck)
}

/// The simulated setups of a rising and a falling D, in ns, at the given CLK transition, with
/// the characteriser's largest step times `step_scale`. Each search runs in a folder of its own
/// under the run's folder.
pub fn simulate(run: &SignoffRun, step_scale: f64, clock_slew: f64, workers: usize) -> Result<(f64, f64), String> {
    let netlist = std::path::absolute(&run.netlist).map_err(|error| format!("{}: {}", run.netlist.display(), error))?;
    let ports = subckt_ports(&netlist, FLOP)?;
    let run = SignoffRun { netlist, ..run.clone() };
    let sessions = [true, false]
        .into_iter()
        .map(|data_rises| {
            let edge = if data_rises { "rise" } else { "fall" };
            Ok(Session {
                name: format!("{}/setup_{}/{}", FLOP, edge, run.corner),
                folder: run.folder.join(format!("setup_{}", edge)),
                deck: deck(&run, step_scale, &ports, clock_slew, data_rises)?,
            })
        })
        .collect::<Result<Vec<_>, String>>()?;
    let values = run_all(&sessions, workers)?;
    let setup = |values: &Values, session: &Session| -> Result<f64, String> {
        if values.contains_key(&(0, 0, "bracket_failed_setup".to_string())) {
            return Err(format!("{}: the search's bracket failed", session.name));
        }
        values
            .get(&(0, 0, "setup".to_string()))
            .map(|seconds| seconds * 1e9)
            .ok_or_else(|| format!("{}: no setup printed", session.name))
    };
    Ok((setup(&values[0], &sessions[0])?, setup(&values[1], &sessions[1])?))
}

// FIGURES

/// How far a Liberty value lies from its re-simulation, as a share of the tolerance: 1 is the
/// edge of 5% or 2 ps. Both in ns.
pub fn error_share(liberty: f64, simulated: f64) -> Result<f64, String> {
    if !liberty.is_finite() || !simulated.is_finite() {
        return Err(format!("setups {} and {} ns are not both numbers", liberty, simulated));
    }
    let allowed = (SHARE * simulated.abs()).max(FLOOR_PS * 1e-3);
    Ok((liberty - simulated).abs() / allowed)
}

/// The worse of the two edges' shares.
pub fn worse(rise: f64, fall: f64) -> f64 {
    if rise >= fall {
        rise
    } else {
        fall
    }
}

/// Figures of the bench, from the CLK transition and the setups in ns, (rise, fall).
pub fn figures(clock_slew: f64, simulated: (f64, f64), read: (f64, f64)) -> Result<Vec<(String, f64)>, String> {
    let rise = error_share(read.0, simulated.0)?;
    let fall = error_share(read.1, simulated.1)?;
    let share = worse(rise, fall);
    Ok(vec![
        ("clock_slew_ns".to_string(), clock_slew),
        ("setup_rise_simulated_ps".to_string(), simulated.0 * 1e3),
        ("setup_rise_liberty_ps".to_string(), read.0 * 1e3),
        ("setup_fall_simulated_ps".to_string(), simulated.1 * 1e3),
        ("setup_fall_liberty_ps".to_string(), read.1 * 1e3),
        ("setup_error_share".to_string(), share),
    ])
}

const USAGE: &str = "usage: keslice slow-clock [--workers N] [--lib DIR]
  run by sign-off with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set";

/// `keslice slow-clock`: prints the figures of the bench dff_slow_clock at sign-off's corner.
pub fn command(arguments: &[String]) -> Result<(), String> {
    let mut lib = PathBuf::from("build/lib");
    let workers = super::bench_arguments(arguments, USAGE, &mut [("--lib", &mut lib)])?;
    let run = super::SignoffRun::from_environment(USAGE)?;
    let liberty = lib.join(format!("ke12__{}.lib", run.corner));
    let text = std::fs::read_to_string(&liberty)
        .map_err(|error| format!("{}: {}; `keslice char --lib build/lib` writes it", liberty.display(), error))?;
    let clock_slew = accepted_clock_slew(&text).map_err(|error| format!("{}: {}", liberty.display(), error))?;
    let read = sta_setups(&liberty, clock_slew, &run.folder.join("sta"))?;
    let simulated = simulate(&SignoffRun { folder: run.folder.join("sessions"), ..run }, 1.0, clock_slew, workers)?;
    for (name, value) in figures(clock_slew, simulated, read)? {
        println!("{} = {:.4}", name, value);
    }
    Ok(())
}
