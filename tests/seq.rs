mod common;

use common::{kit, root, scratch};

use keslice::char::seq::{bisection, clock_deck, flops, FailEnd};
use keslice::char::{corners, deck, models, run};

// BISECTION ON MADE-UP PASS FUNCTIONS

/// Runs one bisection in ngspice whose trial passes where x is at least `threshold`.
fn search(name: &str, threshold: Option<f64>, steps: usize, fail_end: FailEnd) -> run::Values {
    let mut deck = String::from("* bisection on a made-up pass function\nV1 a 0 1\nR1 a 0 1\n.control\n");
    let trial = |deck: &mut String| match threshold {
        Some(threshold) => deck.push_str(&format!("let ok = x ge {:e}\n", threshold)),
        None => deck.push_str("let ok = x lt -1\n"),
    };
    bisection(&mut deck, 1.0e-9, 0.0, steps, fail_end, &trial, 0, 0, "found");
    deck.push_str("quit\n.endc\n.end\n");
    let session = run::Session {
        name: format!("bisection/{}", name),
        folder: scratch(&format!("bisection_{}", name)),
        deck,
    };
    run::run_one(&session).unwrap()
}

fn found(values: &run::Values) -> f64 {
    values[&(0, 0, "found".to_string())]
}

#[test]
fn answer_on_the_last_step_is_found_exactly() {
    // after 10 halvings of 1 ns the grid is 1 ns / 1024; 309 steps of it is on the grid
    let width = 1.0e-9 / 1024.0;
    let threshold = 309.0 * width;
    let result = found(&search("inside", Some(threshold), 10, FailEnd::MustFail));
    assert!((result - threshold).abs() < 0.01 * width, "{} against {}", result, threshold);
}

#[test]
fn answer_past_the_step_count_rounds_to_the_passing_side() {
    // half a grid step above 309 needs an eleventh halving, so ten give the next grid point
    let width = 1.0e-9 / 1024.0;
    let threshold = 309.5 * width;
    let result = found(&search("outside", Some(threshold), 10, FailEnd::MustFail));
    assert!((result - 310.0 * width).abs() < 0.01 * width, "{} against {}", result, 310.0 * width);

    // and an eleventh halving finds it
    let result = found(&search("outside_eleven", Some(threshold), 11, FailEnd::MustFail));
    assert!((result - threshold).abs() < 0.01 * width, "{} against {}", result, threshold);
}

#[test]
fn a_function_that_never_passes_fails() {
    let values = search("never", None, 10, FailEnd::MustFail);
    assert!(values.contains_key(&(0, 0, "bracket_failed_found".to_string())));
    assert!(!values.contains_key(&(0, 0, "found".to_string())));
}

#[test]
fn a_failing_end_that_passes_fails_unless_it_is_a_floor() {
    // passes everywhere in the bracket
    let values = search("always", Some(-1.0), 10, FailEnd::MustFail);
    assert!(values.contains_key(&(0, 0, "bracket_failed_found".to_string())));
    let values = search("floor", Some(-1.0), 10, FailEnd::Floor);
    assert_eq!(found(&values), 0.0);
}

// CLOCK TO Q BY A SECOND SIMULATION

/// The characteriser's CLK to Q delay at one point against a plain deck with PULSE sources and
/// one `.tran`, for the same clock transition and load.
#[test]
fn clock_to_q_against_a_second_simulation() {
    let corner = corners(&root().join("signoff/ke12.limits.toml")).unwrap().remove(0);
    let cards = models::section_cards(&kit(), &corner).unwrap();
    let netlist = std::path::absolute(root().join("build/extracted/ke12_dff_1.spice")).unwrap();
    assert!(netlist.is_file(), "run `signoff extract signoff/ke12.toml` first");
    let ports = deck::subckt_ports(&netlist, "ke12_dff_1").unwrap();

    let mut flop = flops().remove(0);
    flop.clock_slews = vec![0.05, 0.1, 0.2];
    flop.loads = vec![0.005, 0.01, 0.02];
    let text = clock_deck(&flop, "Q", &corner, &cards, &netlist, &ports).unwrap();
    let values = run::run_one(&run::Session {
        name: "ke12_dff_1/CLK_Q/tt".into(),
        folder: scratch("clock_q_tables"),
        deck: text,
    })
    .unwrap();
    let table = values[&(1, 1, "delay_second".to_string())];

    // 0.1 ns from 20% to 80% is a 0 to 100% ramp of 0.1667 ns; D rises well before the edge
    let ramp = 0.1e-9 / 0.6;
    let mut second = String::from("* ke12_dff_1 clock to Q, one transient\n");
    for card in &cards {
        second.push_str(card);
        second.push('\n');
    }
    second.push_str(&format!(".temp {}\n.param vdd={}\n.include \"{}\"\n", corner.temp, corner.vdd, netlist.display()));
    second.push_str("VPWR vpwr 0 {vdd}\n");
    second.push_str(&format!("VCLK clk 0 pulse(0 {{vdd}} 1n {:e} {:e} 2n 4n)\n", ramp, ramp));
    second.push_str("VD d 0 pwl(0 0 3.5n 0 3.55n {vdd})\n");
    second.push_str("X0 clk d q qn 0 0 vpwr vpwr ke12_dff_1\nCQ q 0 10f\n");
    second.push_str(".tran 2p 8n 0 5p\n");
    second.push_str(&format!(
        ".control\nrun\nmeas tran clk_q trig v(clk) val={} rise=2 targ v(q) val={} rise=1\n",
        corner.vdd / 2.0,
        corner.vdd / 2.0
    ));
    second.push_str("echo \"ks 0 0 clk_q $&clk_q\"\nquit\n.endc\n.end\n");
    let values = run::run_one(&run::Session {
        name: "ke12_dff_1/clock_q_second".into(),
        folder: scratch("clock_q_second"),
        deck: second,
    })
    .unwrap();
    let plain = values[&(0, 0, "clk_q".to_string())];
    println!("clock to Q {:e} s in the tables, {:e} s in the plain deck", table, plain);
    assert!((table - plain).abs() <= 0.02 * plain, "{} against {}", table, plain);
}

// CYCLE ENERGY BY A SECOND SIMULATION

/// One value of a Liberty power table of ke12_dff_1's pin, at index_1 `i` and index_2 `j`.
fn power_entry(cell: &keslice::liberty::Group, pin: &str, group: &str, i: usize, j: usize) -> (f64, Option<f64>, f64) {
    let pin_group = cell.children("pin").find(|found| found.arguments.first().map(String::as_str) == Some(pin)).unwrap();
    let power = pin_group.children("internal_power").next().unwrap_or_else(|| panic!("{} has no internal_power", pin));
    let table = power.children(group).next().unwrap_or_else(|| panic!("{} has no {}", pin, group));
    let numbers = |name: &str| -> Vec<Vec<f64>> {
        table
            .attributes
            .iter()
            .find(|(key, _)| key == name)
            .map(|(_, rows)| rows.iter().map(|row| row.trim_matches('"').split(',').map(|value| value.trim().parse().unwrap()).collect()).collect())
            .unwrap_or_default()
    };
    let slews = numbers("index_1").concat();
    let loads = numbers("index_2").concat();
    let values = numbers("values");
    // an input pin's table has one row, indexed by its transition alone
    let value = if loads.is_empty() { values[0][i] } else { values[i][j] };
    (slews[i], loads.get(j).copied(), value)
}

/// One clock cycle's supply energy from the Liberty of the fresh characterisation against the
/// integral of the VPWR current over the same cycle of the extracted cell, for a cycle in which
/// Q holds and one in which D rises and Q toggles.
#[test]
fn cycle_energy_against_a_second_simulation() {
    let corner = corners(&root().join("signoff/ke12.limits.toml")).unwrap().remove(0);
    let liberty_path = root().join(format!("build/lib/ke12__{}.lib", corner.name));
    let text = std::fs::read_to_string(&liberty_path).unwrap_or_else(|_| panic!("run `keslice char --lib build/lib` first: no {}", liberty_path.display()));
    let library = keslice::liberty::parse(&text).unwrap();
    let cell = library.children("cell").find(|cell| cell.arguments.first().map(String::as_str) == Some("ke12_dff_1")).unwrap();

    // the 0.1225 ns clock and data transition and the third load of the tables
    let (slew, _, clock_rise) = power_entry(cell, "CLK", "rise_power", 3, 0);
    let (_, _, clock_fall) = power_entry(cell, "CLK", "fall_power", 3, 0);
    let (_, _, data_rise) = power_entry(cell, "D", "rise_power", 3, 0);
    let (_, load, q_rise) = power_entry(cell, "Q", "rise_power", 3, 2);
    let (_, load_n, q_n_fall) = power_entry(cell, "Q_N", "fall_power", 3, 2);
    let (load, load_n) = (load.unwrap(), load_n.unwrap());
    let vdd = corner.vdd;
    let held_liberty = clock_rise + clock_fall;
    let toggle_liberty = data_rise + clock_rise + clock_fall + q_rise + q_n_fall + load * vdd * vdd;

    let cards = models::section_cards(&kit(), &corner).unwrap();
    let netlist = std::path::absolute(root().join("build/extracted/ke12_dff_1.spice")).unwrap();
    assert!(netlist.is_file(), "run `signoff extract signoff/ke12.toml` first");
    let ramp = slew * 1e-9 / 0.6;
    let mut deck = String::from("* ke12_dff_1 supply energy of one held and one toggling cycle\n");
    for card in &cards {
        deck.push_str(card);
        deck.push('\n');
    }
    deck.push_str(&format!(".temp {}\n.param vdd={}\n.include \"{}\"\n", corner.temp, vdd, netlist.display()));
    deck.push_str("VPWR vpwr 0 {vdd}\n");
    deck.push_str(&format!("VCLK clk 0 pulse(0 {{vdd}} 1n {:e} {:e} 2n 4n)\n", ramp, ramp));
    deck.push_str(&format!("VD d 0 pwl(0 0 12n 0 {:e} {{vdd}})\n", 12e-9 + ramp));
    deck.push_str("X0 clk d q qn 0 0 vpwr vpwr ke12_dff_1\n");
    deck.push_str(&format!("CQ q 0 {:e}\nCQN qn 0 {:e}\n", load * 1e-12, load_n * 1e-12));
    deck.push_str(".tran 2p 17n 0 5p\n.control\nrun\n");
    for (label, start) in [("held", 4.9e-9), ("toggle", 11.9e-9)] {
        let end = start + 4e-9;
        deck.push_str(&format!("meas tran charge_{label} integ i(vpwr) from={start:e} to={end:e}\n"));
        deck.push_str(&format!("meas tran leak_{label} find i(vpwr) at={start:e}\n"));
        deck.push_str(&format!("let energy_{label} = -{vdd}*(charge_{label} - leak_{label}*4e-9)*1e12\n"));
        deck.push_str(&format!("echo \"ks 0 0 {label} $&energy_{label}\"\n"));
    }
    deck.push_str("quit\n.endc\n.end\n");
    let values = run::run_one(&run::Session {
        name: "ke12_dff_1/cycle_energy/tt".into(),
        folder: scratch("cycle_energy"),
        deck,
    })
    .unwrap();
    let held = values[&(0, 0, "held".to_string())];
    let toggle = values[&(0, 0, "toggle".to_string())];
    println!("held cycle {:.4} pJ from Liberty, {:.4} pJ simulated", held_liberty, held);
    println!("toggling cycle {:.4} pJ from Liberty, {:.4} pJ simulated", toggle_liberty, toggle);
    assert!((held_liberty - held).abs() <= 0.2 * held, "held cycle {} against {}", held_liberty, held);
    assert!((toggle_liberty - toggle).abs() <= 0.2 * toggle, "toggling cycle {} against {}", toggle_liberty, toggle);
}
