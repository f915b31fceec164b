mod common;

use std::path::PathBuf;

use common::{root, scratch};

use keslice::bench::slow_clock::{accepted_clock_slew, error_share, figures, read_setups, sta_setups, worse};

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn text(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

// THE ACCEPTED TRANSITION

#[test]
fn the_clock_takes_its_own_limit_or_else_the_library_default() {
    assert_eq!(accepted_clock_slew(&text("slow_clock_flop.lib")).unwrap(), 1.5);
    assert_eq!(accepted_clock_slew(&text("slow_clock_limited.lib")).unwrap(), 0.5);
}

#[test]
fn a_garbled_or_missing_limit_fails() {
    let garbled = accepted_clock_slew(&text("slow_clock_garbled.lib")).unwrap_err();
    assert!(garbled.contains("not a positive number"), "{}", garbled);
    let unbounded = accepted_clock_slew(&text("slow_clock_unbounded.lib")).unwrap_err();
    assert!(unbounded.contains("no default_max_transition"), "{}", unbounded);
    assert!(accepted_clock_slew("library (x) { time_unit : \"1ns\"; capacitive_load_unit (1, \"pf\"); }").is_err());
    assert!(accepted_clock_slew("library (x) {").is_err());
}

// OPENSTA'S READING, AGAINST A HAND CALCULATION

/// The case's setup tables at D = 0.1 ns, down the clock index 0.1 and 0.5 ns: 0.060 and 0.030
/// ns for a rising D, 0.070 and 0.010 ns for a falling one. Past the last index the last segment
/// runs on, so at 1.5 ns: 0.030 + (1.5 - 0.5)/(0.5 - 0.1) * (0.030 - 0.060) = -0.045 ns, and
/// 0.010 + 2.5 * (0.010 - 0.070) = -0.140 ns. Read with the indices swapped, the rising D would
/// give 0.130 + 2.5 * (0.130 - 0.060) = 0.305 ns.
#[test]
fn opensta_extrapolates_the_last_segment_as_worked_by_hand() {
    let (rise, fall) = sta_setups(&case("slow_clock_flop.lib"), 1.5, &scratch("slow_clock_sta_default")).unwrap();
    assert!((rise - -0.045).abs() < 1e-5, "rising D: {} ns against -0.045 ns", rise);
    assert!((fall - -0.140).abs() < 1e-5, "falling D: {} ns against -0.140 ns", fall);
}

#[test]
fn at_the_last_index_opensta_reads_the_table_point() {
    let (rise, fall) = sta_setups(&case("slow_clock_limited.lib"), 0.5, &scratch("slow_clock_sta_limited")).unwrap();
    assert!((rise - 0.030).abs() < 1e-5, "rising D: {} ns against 0.030 ns", rise);
    assert!((fall - 0.010).abs() < 1e-5, "falling D: {} ns against 0.010 ns", fall);
}

#[test]
fn a_missing_liberty_fails_in_opensta() {
    assert!(sta_setups(&case("no_such.lib"), 1.5, &scratch("slow_clock_sta_missing")).is_err());
}

// THE REPORT

fn path(edge: &str, data_slew: &str, clock_slew: &str, setup: &str) -> String {
    format!(
        "Startpoint: d (input port clocked by clock)\n\
         \x20  {data_slew}    0.000000    0.000000 {edge} u/D (ke12_dff_1)\n\
         \x20  {clock_slew}    0.000000   20.000000 ^ u/CLK (ke12_dff_1)\n\
         \x20              {setup}   20.032600   library setup time\n"
    )
}

#[test]
fn the_report_gives_each_edge_its_setup_with_the_sign_turned() {
    let report = format!("{}{}", path("^", "0.100000", "1.500000", "0.032599"), path("v", "0.100000", "1.500000", "-0.151820"));
    assert_eq!(read_setups(&report, 1.5).unwrap(), (-0.032599, 0.151820));
    let swapped = format!("{}{}", path("v", "0.100000", "1.500000", "-0.151820"), path("^", "0.100000", "1.500000", "0.032599"));
    assert_eq!(read_setups(&swapped, 1.5).unwrap(), (-0.032599, 0.151820));
}

#[test]
fn a_short_garbled_or_mistimed_report_fails() {
    let rise = path("^", "0.100000", "1.500000", "0.032599");
    let fall = path("v", "0.100000", "1.500000", "-0.151820");
    // one edge only, or the same edge twice
    assert!(read_setups(&rise, 1.5).is_err());
    assert!(read_setups(&format!("{}{}", rise, rise), 1.5).is_err());
    // no setup line, a word for a number, no edge mark
    assert!(read_setups(&format!("{}{}", rise.replace("library setup time", "library hold time"), fall), 1.5).is_err());
    assert!(read_setups(&format!("{}{}", rise.replace("0.032599", "0.0x2599"), fall), 1.5).is_err());
    assert!(read_setups(&format!("{}{}", rise.replace(" ^ u/D", " u/D"), fall), 1.5).is_err());
    // transitions other than those asked for, just past the parser's tolerance
    assert!(read_setups(&format!("{}{}", rise, fall), 0.5).is_err());
    assert!(read_setups(&format!("{}{}", rise.replace("0.100000    0.000000    0.000000 ^", "0.100002    0.000000    0.000000 ^"), fall), 1.5).is_err());
    assert!(read_setups("", 1.5).is_err());
}

// FIGURES

#[test]
fn the_tolerance_is_five_percent_or_two_ps_whichever_is_larger() {
    // 2 ps governs under 40 ps of setup, on either side and at either sign
    assert!(error_share(0.01199, 0.010).unwrap() < 1.0);
    assert!(error_share(0.01201, 0.010).unwrap() > 1.0);
    assert!(error_share(-0.01201, -0.010).unwrap() > 1.0);
    assert!(error_share(0.00799, 0.010).unwrap() > 1.0);
    // 5% governs over 40 ps
    assert!(error_share(0.10499, 0.100).unwrap() < 1.0);
    assert!(error_share(0.10501, 0.100).unwrap() > 1.0);
    assert!(error_share(-0.09499, -0.100).unwrap() > 1.0);
    assert!(error_share(-0.09501, -0.100).unwrap() < 1.0);
    // a factor of 2 or a turned sign is far outside
    assert!(error_share(0.200, 0.100).unwrap() > 10.0);
    assert!(error_share(-0.033, 0.033).unwrap() > 10.0);
    assert!(error_share(f64::NAN, 0.1).is_err());
    assert!(error_share(0.1, f64::INFINITY).is_err());
}

#[test]
fn the_worse_edge_wins_in_either_order() {
    assert_eq!(worse(0.4, 2.5), 2.5);
    assert_eq!(worse(2.5, 0.4), 2.5);
}

#[test]
fn the_figures_name_the_worse_share() {
    let found = figures(1.5, (0.0347, -0.0437), (-0.0326, -0.1518)).unwrap();
    let share = found.iter().find(|(name, _)| name == "setup_error_share").unwrap().1;
    // rising D: 67.3 ps off against 2 ps; falling D: 108.1 ps off against 2.185 ps
    assert!((share - 108.1 / 2.185).abs() < 0.01, "{}", share);
    assert!(figures(1.5, (f64::NAN, 0.0), (0.0, 0.0)).is_err());
}
