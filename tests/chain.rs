mod common;

use std::path::PathBuf;

use common::{kit, root, scratch};

use keslice::bench::chain::{self, Figure, LibertyArc, Simulated, Stage};
use keslice::char::{corners, run};
use keslice::liberty::Group;

fn typical() -> keslice::char::model::Corner {
    corners(&root().join("signoff/ke12.limits.toml")).unwrap().remove(0)
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn hand_library() -> Group {
    chain::read_library(&case("chain_hand.lib")).unwrap()
}

fn hand_arc() -> LibertyArc {
    chain::read_arc(&hand_library(), "made_up_inv_1", "A", "Y").unwrap()
}

// LIBERTY SUM BY HAND

/// Three stages of made_up_inv_1 from a rising 0.2 ns input. Slews are indexed at 0.1 and
/// 0.3 ns and loads at 0.001 and 0.003 pF. A falling input loads at 0.004 pF (past the load
/// index) and a rising one at 0.002 pF (inside it).
///
/// Stage 1, input rising at 0.2 ns, output falling into 0.004 pF: half way along the slews and
/// 1.5 segments along the loads. cell_fall is 0.020 + 1.5 * 0.020 = 0.050 at 0.1 ns and
/// 0.040 + 1.5 * 0.040 = 0.100 at 0.3 ns, so 0.075. fall_transition is 0.030 + 1.5 * 0.040 =
/// 0.090 and 0.050 + 1.5 * 0.060 = 0.140, so 0.115.
///
/// Stage 2, input falling at 0.115 ns, output rising into 0.002 pF, inside the table: 0.075 of
/// the way along the slews. cell_rise is 0.040 and 0.070 at half way along the loads, so
/// 0.040 + 0.075 * 0.030 = 0.04225. rise_transition is 0.060 and 0.090, so 0.06225.
///
/// Stage 3, input rising at 0.06225 ns (below the slew index, -0.18875 of a segment), output
/// falling into 0.004 pF: cell_fall is 0.050 + (-0.18875) * (0.100 - 0.050) = 0.0405625.
///
/// The sum is 0.075 + 0.04225 + 0.0405625 = 0.1578125 ns.
#[test]
fn liberty_sum_against_a_hand_calculation() {
    let stages = chain::predict(&hand_arc(), 3, 0.2, true);
    let delays: Vec<f64> = stages.iter().map(|stage| stage.delay).collect();
    let sum: f64 = delays.iter().sum();
    println!("stage delays {:?}, sum {} ns", delays, sum);
    assert!((sum - 0.1578125).abs() < 1e-9, "sum {} ns", sum);
    for (stage, (delay, load)) in stages.iter().zip([(0.075, 0.004), (0.04225, 0.002), (0.0405625, 0.004)]) {
        assert!((stage.delay - delay).abs() < 1e-9, "{:?}", stage);
        assert_eq!(stage.load, load);
    }
    assert!((stages[1].slew - 0.115).abs() < 1e-9 && (stages[2].slew - 0.06225).abs() < 1e-9);
}

// STAGE COUNT

fn simulated_values(stages: usize) -> run::Values {
    let mut text = String::new();
    for column in 0..2 {
        for stage in 1..=stages {
            text.push_str(&format!("ks {} {} delay 4e-11\nks {} {} slew 3e-11\n", stage, column, stage, column));
        }
        text.push_str(&format!("ks 0 {} total {:e}\n", column, stages as f64 * 4e-11));
    }
    run::parse("made_up_inv_1/chain_A/tt", &text).unwrap()
}

#[test]
fn chain_one_stage_longer_than_its_deck_fails() {
    let values = simulated_values(3);
    let found = chain::simulated(&values, 0, "made_up_inv_1/chain_A/tt").unwrap();
    assert_eq!(found.delays.len(), 3);
    assert!(chain::figure("tt", "made_up_inv_1 A to Y", true, chain::predict(&hand_arc(), 3, 0.2, true), found.clone()).is_ok());

    let error = chain::figure("tt", "made_up_inv_1 A to Y", true, chain::predict(&hand_arc(), 4, 0.2, true), found).unwrap_err();
    assert!(error.contains("made_up_inv_1 A to Y at tt") && error.contains("4 stages") && error.contains("simulated one 3"), "{}", error);
}

#[test]
fn gap_missing_total_or_unparsed_line_fails() {
    let mut values = simulated_values(3);
    values.remove(&(2, 1, "delay".to_string()));
    let error = chain::simulated(&values, 1, "made_up_inv_1/chain_A/tt").unwrap_err();
    assert!(error.contains("[1, 3]"), "{}", error);

    let mut values = simulated_values(3);
    values.remove(&(0, 0, "total".to_string()));
    let error = chain::simulated(&values, 0, "made_up_inv_1/chain_A/tt").unwrap_err();
    assert!(error.contains("no total"), "{}", error);

    let error = run::parse("made_up_inv_1/chain_A/tt", "ks 1 0 delay 4e-11\nks 2 0 delay 4e-11s\n").unwrap_err();
    assert!(error.contains("unparsed output line"), "{}", error);
}

// MISSING OR GARBLED INPUT

#[test]
fn missing_extracted_netlist_fails() {
    let inverter = chain::chain("ke12_inv_1", "A", 3).unwrap();
    let error = chain::session(&inverter, &typical(), &[], &case("nokit"), &scratch("chain_missing")).unwrap_err();
    assert!(error.contains("ke12_inv_1 at tt_025C_1v80") && error.contains("ke12_inv_1.spice"), "{}", error);
}

#[test]
fn missing_liberty_fails_before_any_session() {
    let inverter = chain::chain("ke12_inv_1", "A", 3).unwrap();
    let error = chain::check(&kit(), &[typical()], &[inverter], &case("nokit"), &case("nokit"), &scratch("chain_no_lib"), 1).unwrap_err();
    assert!(error.contains("tt_025C_1v80") && error.contains("ke12__tt_025C_1v80.lib"), "{}", error);
}

#[test]
fn garbled_liberty_fails() {
    let library = chain::read_library(&case("chain_garbled.lib")).unwrap();
    let error = chain::read_arc(&library, "made_up_inv_1", "A", "Y").unwrap_err();
    assert!(error.contains("cell_fall") && error.contains("O.040' is not a number"), "{}", error);
}

#[test]
fn cell_pin_or_table_the_liberty_lacks_fails() {
    let library = hand_library();
    let error = chain::read_arc(&library, "ke12_inv_1", "A", "Y").unwrap_err();
    assert!(error.contains("no cell ke12_inv_1"), "{}", error);
    let error = chain::read_arc(&library, "made_up_inv_1", "B", "Y").unwrap_err();
    assert!(error.contains("no pin B"), "{}", error);

    let mut cut = library.clone();
    cut.groups[0].groups[1].groups[0].groups.retain(|group| group.name != "fall_transition");
    let error = chain::read_arc(&cut, "made_up_inv_1", "A", "Y").unwrap_err();
    assert!(error.contains("no fall_transition from A"), "{}", error);
}

// LARGEST ERROR

fn figure(corner: &str, liberty: f64, simulated: f64) -> Figure {
    Figure {
        corner: corner.into(),
        chain: "made_up_inv_1 A to Y".into(),
        input_rises: true,
        predicted: vec![Stage {
            input_rises: true,
            slew: 0.05,
            load: 0.003,
            delay: liberty,
            transition: 0.03,
        }],
        simulated: Simulated {
            delays: vec![simulated],
            transitions: vec![0.03],
            total: simulated,
        },
    }
}

#[test]
fn largest_error_in_either_order() {
    let over = figure("over", 0.103, 0.100); // +3 %
    let under = figure("under", 0.095, 0.100); // -5 %
    let close = figure("close", 0.1029, 0.100); // +2.9 %
    for figures in [vec![over.clone(), under.clone()], vec![under.clone(), over.clone()]] {
        assert_eq!(chain::largest(&figures).unwrap().corner, "under");
    }
    for figures in [vec![over.clone(), close.clone()], vec![close.clone(), over.clone()]] {
        assert_eq!(chain::largest(&figures).unwrap().corner, "over");
    }
    assert!(chain::largest(&[]).is_none());
}

// SIMULATED CHAIN

/// Three stages of the extracted ke12_inv_1 at tt against the committed Liberty.
#[test]
fn short_inverter_chain_at_tt() {
    let extracted = root().join("build/extracted");
    assert!(
        extracted.join("ke12_inv_1.spice").is_file(),
        "build/extracted has no netlists; run `signoff extract signoff/ke12.toml` first"
    );
    let inverter = chain::chain("ke12_inv_1", "A", 3).unwrap();
    let figures = chain::check(&kit(), &[typical()], &[inverter], &root().join("lib"), &extracted, &scratch("chain_short"), 1).unwrap();
    print!("{}", chain::report(&figures));
    assert_eq!(figures.len(), 2);
    for figure in &figures {
        assert_eq!(figure.simulated.delays.len(), 3);
        let sum: f64 = figure.simulated.delays.iter().sum();
        assert!((sum - figure.simulated.total).abs() < 1e-5, "stages sum to {} ns, total {} ns", sum, figure.simulated.total);
        for delay in &figure.simulated.delays {
            assert!((0.01..0.1).contains(delay), "stage delay {} ns", delay);
        }
        assert!(figure.error().abs() < 30.0, "error {} %", figure.error());
    }
}
