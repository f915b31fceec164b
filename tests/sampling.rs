mod common;

use std::path::{Path, PathBuf};

use common::{kit, root, scratch, signoff_figures};

use keslice::char::{corners, models};
use keslice::bench::sampling::{self, Bench, Edge, Found};

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn workers() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

/// A bench at one corner of the limits file, with a header written as sign-off writes it.
fn bench(corner_name: &str, liberty: &Path, work: &str) -> Bench {
    let corner = corners(&root().join("signoff/ke12.limits.toml"))
        .unwrap()
        .into_iter()
        .find(|corner| corner.name == corner_name)
        .unwrap();
    let folder = scratch(work);
    let mut header = models::section_cards(&kit(), &corner).unwrap().join("\n");
    header.push_str(&format!("\n.temp {}\n.param vdd={}\n", corner.temp, corner.vdd));
    std::fs::write(folder.join("header.spice"), header).unwrap();
    let extracted = root().join("build/extracted");
    assert!(extracted.join("ke12_dff_1.spice").is_file(), "run `signoff extract signoff/ke12.toml` first");
    Bench::new(
        &corner.name,
        corner.vdd,
        &folder.join("header.spice"),
        &extracted.join("ke12_dff_1.spice"),
        &extracted,
        liberty,
        &folder.join("sessions"),
    )
}

fn built_liberty(corner: &str) -> PathBuf {
    let path = sampling::liberty_path(&root().join("build/lib"), corner);
    assert!(path.is_file(), "run `keslice char --lib build/lib` first: no {}", path.display());
    path
}

// TIME STEP

/// Instants at the bench's step and at half of it, at trim code 0 and tt_025C_1v80: the stage's
/// edges are fastest at the lowest code and the typical corner, so the fixed step is the largest
/// fraction of an edge there. Two searches are halved, a rising D with the slaves holding the
/// old value and a falling D with them holding the new one, so that each edge and each prior
/// state is halved once. (When all four were halved, in the CI run of ff0f603, these two moved
/// most: 0.203 and 0.209 ps, against 0.129 and 0.117 ps.) The instants at the bench's own step
/// are those of sign-off's run in the same `make check`.
///
/// Beside them the same flop, inside the flipped one of three stacked slice blocks extracted
/// with resistance, is searched for a falling D holding each value: how far holding the new
/// value moves the instant there is a second simulation of the bench's prior-state figure. The
/// blocks' own wiring and tap loads differ from the bench's cells and stated capacitances, so the
/// two may differ by up to half of the bench's figure (or 1 ps, where that figure is under 2 ps);
/// a swapped state changes the figure's sign and so misses by its whole size twice over.
#[test]
fn halving_the_step_moves_no_instant_and_the_stack_leans_alike() {
    let corner = "tt_025C_1v80";
    let own = signoff_figures("dff_sampling", corner);
    let edge = |rising: bool, holds_new: bool| Edge { code: 0, rising, holds_new };
    let halved = vec![edge(true, false), edge(false, true)];
    let falling = vec![edge(false, false), edge(false, true)];
    let run = |label: &str, step: f64, stacked: bool| -> Vec<Found> {
        let mut bench = bench(corner, &built_liberty(corner), &format!("sampling_{}", label));
        bench.max_step = step;
        let started = std::time::Instant::now();
        let found = if stacked {
            let circuit = sampling::stack(&bench).unwrap();
            sampling::search_on(&bench, &falling, workers(), &circuit).unwrap()
        } else {
            sampling::search(&bench, &halved, workers()).unwrap()
        };
        println!("{} at {} ps step: {:.1} s on {} workers", label, step * 1e12, started.elapsed().as_secs_f64(), workers());
        found
    };
    let found = [run("half_step", sampling::MAX_STEP / 2.0, false), run("stack", sampling::MAX_STEP, true)];
    let mut worst: f64 = 0.0;
    assert_eq!(found[0].len(), 2);
    for half in &found[0] {
        let name = format!("instant_{}_{}_code0_ps", if half.edge.rising { "rise" } else { "fall" }, half.edge.held());
        let full = *own.get(&name).unwrap_or_else(|| panic!("sign-off's run printed no {}", name));
        let moved = full - half.instant * 1e12;
        println!("{}: {:.4} ps, {:.4} ps at half the step, moved {:+.3} ps", name, full, half.instant * 1e12, moved);
        worst = worst.max(moved.abs());
    }

    let cells = *own.get("instant_lean_fall_code0_ps").expect("sign-off's run printed the falling D's lean");
    let stacked = {
        let pick = |holds_new: bool| found[1].iter().find(|item| item.edge.holds_new == holds_new).unwrap().instant;
        (pick(true) - pick(false)) * 1e12
    };
    let allowed = (0.5 * cells.abs()).max(1.0);
    println!("falling D, holding the new value less holding the old: {:+.3} ps on the bench's cells, {:+.3} ps in the stacked slices, allowed {:.3} ps apart", cells, stacked, allowed);
    assert!(worst < 0.25, "an instant moved by {:.3} ps", worst);
    assert!((stacked - cells).abs() <= allowed, "the stacked slices lean {:+.3} ps against the bench's {:+.3} ps", stacked, cells);
}

// WORST CODE AND SHARE

/// Sixteen searches: at each code the four instants (rise old, rise new, fall old, fall new) in
/// ps, and the code-0 stage delay; the other codes' stages are 60 ps.
fn found(instants_ps: [[f64; 4]; 4], stage0_ps: f64) -> Vec<Found> {
    let mut found = Vec::new();
    for (code, four) in instants_ps.into_iter().enumerate() {
        let stage = if code == 0 { stage0_ps } else { 60.0 } * 1e-12;
        for (index, instant) in four.into_iter().enumerate() {
            let edge = Edge { code, rising: index < 2, holds_new: index % 2 == 1 };
            found.push(Found { edge, instant: instant * 1e-12, stage });
        }
    }
    found
}

fn figure(figures: &[(String, f64)], name: &str) -> f64 {
    figures.iter().find(|(found, _)| found == name).unwrap_or_else(|| panic!("no figure {}", name)).1
}

const EVEN: [f64; 4] = [70.0, 70.0, 70.0, 70.0];

#[test]
fn the_worst_code_is_the_largest_magnitude_in_either_order() {
    assert_eq!(sampling::worst(&[1.0, -3.0, 2.0]).unwrap(), (1, 3.0));
    assert_eq!(sampling::worst(&[2.0, -3.0, 1.0]).unwrap(), (1, 3.0));
    assert_eq!(sampling::worst(&[-1.5, 2.5]).unwrap(), (1, 2.5));
    assert_eq!(sampling::worst(&[2.5, -1.5]).unwrap(), (0, 2.5));

    // code 1 spreads 4 ps (rise old 72, fall new 68), the others less
    let wide = [72.0, 70.0, 70.0, 68.0];
    let forward = sampling::figures(&found([[71.0, 70.0, 70.0, 70.0], wide, [70.0, 72.0, 70.0, 70.0], EVEN], 50.0)).unwrap();
    let backward = sampling::figures(&found([EVEN, [70.0, 70.0, 72.0, 70.0], [68.0, 70.0, 70.0, 72.0], [70.0, 70.0, 71.0, 70.0]], 50.0)).unwrap();
    for figures in [&forward, &backward] {
        assert!((figure(figures, "instant_difference_worst_ps") - 4.0).abs() < 1e-9);
        assert!((figure(figures, "instant_difference_stage_pct") - 8.0).abs() < 1e-9);
    }
    assert!((figure(&forward, "instant_difference_code1_ps") - 4.0).abs() < 1e-9);
    assert!((figure(&backward, "instant_difference_code2_ps") - 4.0).abs() < 1e-9);
}

#[test]
fn the_spread_is_the_largest_less_the_smallest_of_the_four_in_any_order() {
    assert!((sampling::spread(&[1.0, 4.0, 2.0, 3.0]).unwrap() - 3.0).abs() < 1e-12);
    assert!((sampling::spread(&[4.0, 1.0, 3.0, 2.0]).unwrap() - 3.0).abs() < 1e-12);
    assert!((sampling::spread(&[-2.0, 5.0]).unwrap() - 7.0).abs() < 1e-12);
    assert!((sampling::spread(&[5.0, -2.0]).unwrap() - 7.0).abs() < 1e-12);
    assert!(sampling::spread(&[]).is_err());
    assert!(sampling::spread(&[1.0, f64::NAN]).is_err());
    assert!(sampling::spread(&[f64::INFINITY, 1.0]).is_err());
}

#[test]
fn holding_the_new_value_is_read_as_the_lean_of_each_edge() {
    // the rising D's instant is 3 ps larger with the new value held, the falling one's 2 ps less
    let figures = sampling::figures(&found([[70.0, 73.0, 71.0, 69.0], EVEN, EVEN, EVEN], 50.0)).unwrap();
    assert!((figure(&figures, "instant_lean_rise_code0_ps") - 3.0).abs() < 1e-9);
    assert!((figure(&figures, "instant_lean_fall_code0_ps") + 2.0).abs() < 1e-9);
    assert!((figure(&figures, "instant_rise_new_code0_ps") - 73.0).abs() < 1e-9);
    assert!((figure(&figures, "instant_fall_old_code0_ps") - 71.0).abs() < 1e-9);
    assert!((figure(&figures, "instant_difference_code0_ps") - 4.0).abs() < 1e-9);
}

#[test]
fn a_share_just_past_ten_percent_is_past_it() {
    let past = sampling::figures(&found([[70.0, 75.005, 70.0, 70.0], EVEN, EVEN, EVEN], 50.0)).unwrap();
    let under = sampling::figures(&found([EVEN, EVEN, EVEN, [70.0, 70.0, 70.0, 65.005]], 50.0)).unwrap();
    assert!(figure(&past, "instant_difference_stage_pct") > 10.0);
    assert!(figure(&under, "instant_difference_stage_pct") < 10.0);
    assert!((sampling::stage_share(5.005, 50.0).unwrap() - 10.01).abs() < 1e-9);
    assert!((sampling::stage_share(4.995, 50.0).unwrap() - 9.99).abs() < 1e-9);
}

#[test]
fn stage_delays_that_differ_past_their_agreement_fail_and_the_shortest_is_taken() {
    let limit = sampling::STAGE_AGREEMENT_PS;
    for (index, shift) in [(0usize, 0.9 * limit), (3, -0.9 * limit)] {
        let mut searches = found([[70.0, 72.5, 70.0, 70.0], EVEN, EVEN, EVEN], 50.0);
        searches[index].stage += shift * 1e-12;
        let figures = sampling::figures(&searches).unwrap();
        let shortest = 50.0 + shift.min(0.0);
        assert!((figure(&figures, "stage_delay_code0_ps") - shortest).abs() < 1e-9);
        assert!((figure(&figures, "instant_difference_stage_pct") - 250.0 / shortest).abs() < 1e-9);
    }
    for (index, shift) in [(1usize, 1.1 * limit), (2, -1.1 * limit)] {
        let mut searches = found([EVEN; 4], 50.0);
        searches[index].stage += shift * 1e-12;
        let error = sampling::figures(&searches).unwrap_err();
        assert!(error.contains("code 0") && error.contains("stage delays differ"), "{}", error);
    }
}

#[test]
fn no_stage_delay_or_a_missing_search_fails() {
    assert!(sampling::stage_share(1.0, 0.0).is_err());
    assert!(sampling::worst(&[]).is_err());
    assert!(sampling::worst(&[1.0, f64::NAN]).is_err());
    let mut partial = found([EVEN; 4], 50.0);
    let removed = partial.remove(5); // code 1, rising, holding the new value
    let error = sampling::figures(&partial).unwrap_err();
    assert!(error.contains("code 1, D rising, holding the new value"), "{}", error);
    assert_eq!(removed.edge, Edge { code: 1, rising: true, holds_new: true });
}

#[test]
fn every_corner_runs_sixteen_searches_with_distinct_labels() {
    let edges = sampling::every_edge();
    assert_eq!(edges.len(), 16);
    let labels: std::collections::BTreeSet<String> = edges.iter().map(Edge::label).collect();
    assert_eq!(labels.len(), 16);
    assert!(labels.contains("code3_fall_new") && labels.contains("code0_rise_old"));
}

// BRACKET

/// One search at code 0 with no halvings: the stage run and the two ends, the failing end
/// `fail_margin` after the Liberty's setup.
fn ends(liberty: &str, rising: bool, work: &str, fail_margin: f64) -> Result<Vec<Found>, String> {
    let mut bench = bench("tt_025C_1v80", &case(liberty), work);
    bench.halvings = 0;
    bench.fail_margin = fail_margin;
    sampling::search(&bench, &[Edge { code: 0, rising, holds_new: false }], 1)
}

#[test]
fn a_passing_end_that_fails_fails_the_bench() {
    // a setup of -0.2 ns puts D after CLK at both ends
    let error = ends("sampling_setup_early.lib", false, "sampling_early", sampling::FAIL_MARGIN).unwrap_err();
    println!("{}", error);
    assert!(error.contains("code 0, D falling, holding the old value"), "{}", error);
    assert!(error.contains("the passing end failed") && !error.contains("the failing end passed"), "{}", error);
}

#[test]
fn a_failing_end_that_passes_fails_the_bench() {
    // a setup of 0.13 ns, with the failing end at the setup itself, puts D well before CLK at
    // both ends (the real one is near 0.05 ns)
    let error = ends("sampling_setup_late.lib", true, "sampling_late", 0.0).unwrap_err();
    println!("{}", error);
    assert!(error.contains("code 0, D rising, holding the old value"), "{}", error);
    assert!(error.contains("the failing end passed") && !error.contains("the passing end failed"), "{}", error);
}

#[test]
fn a_bracket_outside_the_run_fails_before_it_runs() {
    let figures = sampling::flop_figures(&std::fs::read_to_string(case("sampling_flop.lib")).unwrap()).unwrap();
    let edge = Edge { code: 2, rising: true, holds_new: true };
    let bracket = |setup_ns: f64| sampling::bracket(&sampling::FlopFigures { setup_rise_ns: setup_ns, ..figures }, edge, sampling::MARGIN, sampling::FAIL_MARGIN);
    assert!(bracket(figures.setup_rise_ns).is_ok());
    // the passing end's D edge may come no sooner than EARLIEST_DATA into the run
    let latest_setup = (sampling::DECIDE - sampling::EARLIEST_DATA - sampling::MARGIN) * 1e9;
    assert!(bracket(latest_setup - 0.0005).is_ok());
    let error = bracket(latest_setup + 0.0005).unwrap_err();
    assert!(error.contains("code 2, D rising, holding the new value"), "{}", error);
    // the failing end's D edge may come no later than LATEST_AFTER_CLOCK after CLK
    let earliest_setup = (sampling::FAIL_MARGIN - sampling::LATEST_AFTER_CLOCK) * 1e9;
    assert!(bracket(earliest_setup + 0.0005).is_ok());
    assert!(bracket(earliest_setup - 0.0005).is_err());
}

// INPUTS

#[test]
fn the_liberty_gives_the_clock_pin_and_the_middle_setups() {
    let figures = sampling::read_liberty(&case("sampling_flop.lib")).unwrap();
    assert_eq!(figures.clock_pf, 0.002669025);
    assert_eq!(figures.setup_rise_ns, 0.0572);
    assert_eq!(figures.setup_fall_ns, 0.0693);
}

fn sessions_error(liberty: &Path, extracted: Option<&Path>, work: &str) -> String {
    let mut bench = bench("tt_025C_1v80", liberty, work);
    if let Some(folder) = extracted {
        bench.extracted = folder.to_path_buf();
    }
    let error = sampling::sessions(&bench, &sampling::every_edge()).unwrap_err();
    println!("{}", error);
    error
}

#[test]
fn a_missing_liberty_fails() {
    let error = sessions_error(&case("sampling_missing.lib"), None, "sampling_missing_liberty");
    assert!(error.contains("sampling_missing.lib") && error.contains("keslice char"), "{}", error);
}

#[test]
fn a_liberty_without_the_clock_pin_fails() {
    let error = sessions_error(&case("sampling_no_clock.lib"), None, "sampling_no_clock");
    assert!(error.contains("no pin CLK"), "{}", error);
}

#[test]
fn a_liberty_without_the_flop_fails() {
    let text = std::fs::read_to_string(case("sampling_flop.lib")).unwrap().replace("ke12_dff_1", "ke12_dff_2");
    let error = sampling::flop_figures(&text).unwrap_err();
    assert!(error.contains("no cell ke12_dff_1"), "{}", error);
}

#[test]
fn a_garbled_liberty_fails() {
    let error = sessions_error(&case("sampling_garbled.lib"), None, "sampling_garbled");
    assert!(error.contains("sampling_garbled.lib"), "{}", error);
    assert!(sampling::flop_figures("library (\"x\") { time_unit : \"1ps\"; capacitive_load_unit (1, \"pf\"); }").is_err());
}

#[test]
fn a_missing_extracted_netlist_fails() {
    let empty = scratch("sampling_no_extracted");
    let error = sessions_error(&case("sampling_flop.lib"), Some(&empty), "sampling_missing_netlist");
    assert!(error.contains("ke12_dlytrim_1") && error.contains("signoff extract signoff/ke12.toml"), "{}", error);
}
