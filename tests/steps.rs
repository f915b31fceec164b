mod common;

use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

use common::{kit, root, scratch, signoff_figures};

use keslice::char::model::Corner;
use keslice::char::model::ConstraintKind;
use keslice::char::seq::{self, flops};
use keslice::char::{corners, deck, models, run};
use keslice::bench::{slow_clock, SignoffRun};
use keslice::bench::steps::{figures, largest_move, scale_steps, LIMIT_PS};

fn corner(name: &str) -> Corner {
    corners(&root().join("signoff/ke12.limits.toml"))
        .unwrap()
        .into_iter()
        .find(|corner| corner.name == name)
        .unwrap()
}

fn extracted(cell: &str) -> std::path::PathBuf {
    let netlist = root().join("build/extracted").join(format!("{}.spice", cell));
    assert!(netlist.is_file(), "no {}; run `signoff extract signoff/ke12.toml` first", netlist.display());
    netlist
}

// SIGN-OFF DECKS

/// A sign-off deck as sign-off runs it: the corner's models, KLU as signoff/ke12.toml asks,
/// temperature and supply, and the extracted cells that it instantiates, ahead of the deck's
/// own lines.
fn bench_deck(name: &str, corner: &Corner, divisor: f64) -> String {
    let text = std::fs::read_to_string(root().join("benches").join(format!("{}.sp", name))).unwrap();
    let (title, body) = text.split_once('\n').unwrap();
    let mut deck = format!("{}\n", title);
    for card in models::section_cards(&kit(), corner).unwrap() {
        deck.push_str(&card);
        deck.push('\n');
    }
    deck.push_str(&format!(".options klu\n.temp {}\n.param vdd={}\n", corner.temp, corner.vdd));
    let mut cells: Vec<&str> = body
        .lines()
        .filter(|line| line.trim_start().to_ascii_lowercase().starts_with('x'))
        .filter_map(|line| line.split_whitespace().last())
        .collect();
    cells.sort();
    cells.dedup();
    for cell in cells {
        deck.push_str(&format!(".include \"{}\"\n", extracted(cell).display()));
    }
    deck.push_str(&scale_steps(body, divisor).unwrap());
    deck
}

fn simulate(folder: &Path, deck: &str) -> BTreeMap<String, f64> {
    std::fs::write(folder.join(".spiceinit"), models::SPICEINIT).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("SPICE_USERINIT_DIR", folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("ngspice.out"), &text).unwrap();
    assert!(output.status.success(), "ngspice failed in {}", folder.display());
    figures(&text).unwrap_or_else(|error| panic!("{}: {}", folder.display(), error))
}

/// Runs a deck at half its step and holds every figure in ps to the limit, against sign-off's
/// run of the same deck at its own step.
fn halved(name: &str, corner_name: &str) {
    let corner = corner(corner_name);
    let coarse = signoff_figures(name, corner_name);
    let fine = simulate(&scratch(&format!("steps_{}_{}_half", name, corner_name)), &bench_deck(name, &corner, 2.0));
    for (figure, value) in &coarse {
        println!("{} {} {}: {} at its step, {} at half", name, corner_name, figure, value, fine.get(figure).copied().unwrap_or(f64::NAN));
    }
    let (figure, moved) = largest_move(&coarse, &fine).unwrap();
    println!("{} {}: {} moved most, by {:.3} ps", name, corner_name, figure, moved);
    assert!(moved < LIMIT_PS, "{} at {}: {} moved by {:.3} ps when the step was halved", name, corner_name, figure, moved);
}

// A deck's fixed step is the largest fraction of an edge at the corner whose edges are the
// fastest, so each deck is halved at tt_025C_1v80 only.

#[test]
fn dlytrim_balance_step_at_tt() {
    halved("dlytrim_balance", "tt_025C_1v80");
}

#[test]
fn slice_tap_spread_step_at_tt() {
    halved("slice_tap_spread", "tt_025C_1v80");
}

// SETUP AND HOLD SEARCHES OF THE CHARACTERISER

/// The search step is a fifth of the faster ramp within 5 to 10 ps, so it is the largest fraction
/// of the ramps that it resolves at the fastest clock and data transitions. Only that point of
/// each table, the first, runs at half the step.
const HALVED_POINT: (usize, usize) = (0, 0);

/// Setup and hold of ke12_dff_1 at the halved point from the Liberty that the char stage wrote
/// at the library's own step, in ps, keyed as the searches print them.
fn constraints_at_own_step(corner: &Corner) -> BTreeMap<String, f64> {
    let path = root().join("build/lib").join(format!("ke12__{}.lib", corner.name));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {}; run `keslice char --lib build/lib` first", path.display(), error));
    let cells = keslice::liberty::read_delays(&text).unwrap();
    let flop = cells.iter().find(|cell| cell.name == "ke12_dff_1").expect("ke12_dff_1 in the Liberty");
    let mut found = BTreeMap::new();
    for constraint in &flop.constraints {
        let name = match constraint.kind {
            ConstraintKind::SetupRising => "setup",
            ConstraintKind::HoldRising => "hold",
        };
        for (edge, table) in [("rise", &constraint.rise_constraint), ("fall", &constraint.fall_constraint)] {
            let (i, j) = HALVED_POINT;
            found.insert(format!("{}_{}_{}_{}_ps", name, edge, i, j), table.values[i][j] * 1e3);
        }
    }
    found
}

/// Setup and hold of ke12_dff_1 at the halved point and half the searches' step, from the
/// characteriser's own decks.
fn constraints_at_half_step(corner: &Corner) -> BTreeMap<String, f64> {
    let mut flop = flops().remove(0);
    flop.step_scale = 0.5;
    // both indices keep their first transition only, which is the halved point
    flop.constraint_slews.truncate(1);
    let cards = models::section_cards(&kit(), corner).unwrap();
    let netlist = std::path::absolute(extracted(&flop.name)).unwrap();
    let ports = deck::subckt_ports(&netlist, &flop.name).unwrap();
    let mut sessions = Vec::new();
    for kind in [ConstraintKind::SetupRising, ConstraintKind::HoldRising] {
        for rises in [true, false] {
            let text = seq::constraint_deck(&flop, kind, rises, corner, &cards, &netlist, &ports).unwrap();
            let name = format!("{:?}_{}", kind, rises);
            sessions.push(run::Session {
                name: format!("{}/{}/{}", flop.name, name, corner.name),
                folder: scratch(&format!("steps_constraints_{}_{}", corner.name, name)),
                deck: text,
            });
        }
    }
    let mut found = BTreeMap::new();
    for values in run::run_all(&sessions, sessions.len()).unwrap() {
        for ((row, column, key), value) in values {
            assert!(!key.starts_with("bracket_failed"), "{} at {} {} had a bad bracket", key, row, column);
            found.insert(format!("{}_{}_{}_ps", key, row, column), value * 1e12);
        }
    }
    assert_eq!(found.len(), 4 * flop.constraint_slews.len() * flop.constraint_slews.len());
    found
}

/// The library's own step is that of the char stage, whose Liberty holds its setup and hold
/// values, so only the halved step is simulated here.
fn constraints_halved(corner_name: &str) {
    let corner = corner(corner_name);
    let coarse = constraints_at_own_step(&corner);
    let fine = constraints_at_half_step(&corner);
    for (figure, value) in &coarse {
        println!("ke12_dff_1 {} {}: {:.3} ps at its step, {:.3} ps at half", corner_name, figure, value, fine.get(figure).copied().unwrap_or(f64::NAN));
    }
    let (figure, moved) = largest_move(&coarse, &fine).unwrap();
    println!("ke12_dff_1 {}: {} moved most, by {:.3} ps", corner_name, figure, moved);
    assert!(moved < LIMIT_PS, "{} at {} moved by {:.3} ps when the step was halved", figure, corner_name, moved);
}

// The searches' ramps and the flop's own edges are fastest at the typical corner, where the
// largest move (0.220 ps) was found when both corners ran, so the searches are halved there.

#[test]
fn setup_and_hold_step_at_tt() {
    constraints_halved("tt_025C_1v80");
}

// THE SLOW-CLOCK BENCH

/// The bench dff_slow_clock's two searches, at the slowest CLK transition that the built
/// Liberty accepts, at half the bench's step, against sign-off's run at its own step. Its step is
/// a fifth of D's 0.1 ns ramp, held to 10 ps, at either corner, and the flop's own edges are
/// fastest at tt, so the bench is halved there.
#[test]
fn slow_clock_setup_step_at_tt() {
    let corner = corner("tt_025C_1v80");
    let own = signoff_figures("dff_slow_clock", &corner.name);
    let liberty = root().join("build/lib").join(format!("ke12__{}.lib", corner.name));
    let text = std::fs::read_to_string(&liberty).unwrap_or_else(|error| panic!("{}: {}; run `keslice char --lib build/lib` first", liberty.display(), error));
    let clock_slew = slow_clock::accepted_clock_slew(&text).unwrap();
    assert_eq!(own.get("clock_slew_ns"), Some(&clock_slew), "sign-off's run was at another CLK transition");
    let folder = scratch("steps_slow_clock");
    let mut header = models::section_cards(&kit(), &corner).unwrap().join("\n");
    header.push_str(&format!("\n.temp {}\n.param vdd={}\n", corner.temp, corner.vdd));
    std::fs::write(folder.join("header.spice"), header).unwrap();
    let run = SignoffRun {
        corner: corner.name.clone(),
        vdd: corner.vdd,
        header: folder.join("header.spice"),
        netlist: extracted("ke12_dff_1"),
        folder: folder.join("half_step"),
    };
    let (rise, fall) = slow_clock::simulate(&run, 0.5, clock_slew, 2).unwrap();
    let coarse: BTreeMap<String, f64> = own.into_iter().filter(|(name, _)| name.ends_with("_simulated_ps")).collect();
    let fine = BTreeMap::from([("setup_rise_simulated_ps".to_string(), rise * 1e3), ("setup_fall_simulated_ps".to_string(), fall * 1e3)]);
    for (figure, value) in &coarse {
        println!("dff_slow_clock {} at {} ns: {:.4} ps at its step, {:.4} ps at half", figure, clock_slew, value, fine[figure]);
    }
    let (figure, moved) = largest_move(&coarse, &fine).unwrap();
    println!("dff_slow_clock: {} moved most, by {:.3} ps", figure, moved);
    assert!(moved < LIMIT_PS, "{} moved by {:.3} ps when the step was halved", figure, moved);
}
