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
