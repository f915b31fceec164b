mod common;

use std::path::{Path, PathBuf};

use common::{kit, root, scratch};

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

/// The instants of both D edges at the bench's step and at half of it, at trim code 0 and
/// tt_025C_1v80. The stage's edges are fastest at the lowest code and the typical corner, so
/// the fixed step is the largest fraction of an edge there.
#[test]
fn halving_the_step_moves_no_instant_by_a_quarter_picosecond() {
    let corner = "tt_025C_1v80";
    let edges: Vec<Edge> = [true, false].map(|rising| Edge { code: 0, rising }).to_vec();
    // The two steps run side by side, each on half of the machine.
    let share = (workers() / 2).max(1);
    let found: Vec<Vec<Found>> = std::thread::scope(|scope| {
        let runs: Vec<_> = [("step", sampling::MAX_STEP), ("half_step", sampling::MAX_STEP / 2.0)]
            .into_iter()
            .map(|(label, step)| {
                let edges = edges.clone();
                scope.spawn(move || {
                    let mut bench = bench(corner, &built_liberty(corner), &format!("sampling_{}", label));
                    bench.max_step = step;
                    let started = std::time::Instant::now();
                    let found = sampling::search(&bench, &edges, share).unwrap();
                    println!("{} ps step: {:.1} s on {} workers", step * 1e12, started.elapsed().as_secs_f64(), share);
                    found
                })
            })
            .collect();
        runs.into_iter().map(|run| run.join().unwrap()).collect()
    });
    let mut worst: f64 = 0.0;
    for (full, half) in found[0].iter().zip(&found[1]) {
        let moved = (full.instant - half.instant) * 1e12;
        println!(
            "code {} D {}: {:.3} ps, {:.3} ps at half the step, moved {:+.3} ps",
            full.edge.code,
            if full.edge.rising { "rising" } else { "falling" },
            full.instant * 1e12,
            half.instant * 1e12,
            moved
        );
        worst = worst.max(moved.abs());
    }
    assert!(worst < 0.25, "an instant moved by {:.3} ps", worst);
}

// WORST CODE AND SHARE

fn found(differences_ps: [f64; 4], stage0_ps: f64) -> Vec<Found> {
    let mut found = Vec::new();
    for (code, difference) in differences_ps.into_iter().enumerate() {
        let stage = if code == 0 { stage0_ps } else { 60.0 } * 1e-12;
        let fall = 70e-12;
        found.push(Found { edge: Edge { code, rising: true }, instant: fall + difference * 1e-12, stage });
        found.push(Found { edge: Edge { code, rising: false }, instant: fall, stage });
    }
    found
}

fn figure(figures: &[(String, f64)], name: &str) -> f64 {
    figures.iter().find(|(found, _)| found == name).unwrap().1
}

#[test]
fn the_worst_code_is_the_largest_magnitude_in_either_order() {
    assert_eq!(sampling::worst(&[1.0, -3.0, 2.0]).unwrap(), (1, 3.0));
    assert_eq!(sampling::worst(&[2.0, -3.0, 1.0]).unwrap(), (1, 3.0));
    assert_eq!(sampling::worst(&[-1.5, 2.5]).unwrap(), (1, 2.5));
    assert_eq!(sampling::worst(&[2.5, -1.5]).unwrap(), (0, 2.5));

    let forward = sampling::figures(&found([1.0, -4.0, 2.0, 3.0], 50.0)).unwrap();
    let backward = sampling::figures(&found([3.0, 2.0, -4.0, 1.0], 50.0)).unwrap();
    for figures in [&forward, &backward] {
        assert!((figure(figures, "instant_difference_worst_ps") - 4.0).abs() < 1e-9);
        assert!((figure(figures, "instant_difference_stage_pct") - 8.0).abs() < 1e-9);
    }
    assert!((figure(&forward, "instant_difference_code1_ps") + 4.0).abs() < 1e-9);
    assert!((figure(&backward, "instant_difference_code2_ps") + 4.0).abs() < 1e-9);
}

#[test]
fn a_share_just_past_ten_percent_is_past_it() {
    let past = sampling::figures(&found([5.005, 0.0, 0.0, 0.0], 50.0)).unwrap();
    let under = sampling::figures(&found([0.0, 0.0, 0.0, -4.995], 50.0)).unwrap();
    assert!(figure(&past, "instant_difference_stage_pct") > 10.0);
    assert!(figure(&under, "instant_difference_stage_pct") < 10.0);
    assert!((sampling::stage_share(5.005, 50.0).unwrap() - 10.01).abs() < 1e-9);
    assert!((sampling::stage_share(4.995, 50.0).unwrap() - 9.99).abs() < 1e-9);
}

#[test]
fn no_stage_delay_or_a_missing_search_fails() {
    assert!(sampling::stage_share(1.0, 0.0).is_err());
    assert!(sampling::worst(&[]).is_err());
    assert!(sampling::worst(&[1.0, f64::NAN]).is_err());
    let mut partial = found([1.0, 1.0, 1.0, 1.0], 50.0);
    partial.pop();
    assert!(sampling::figures(&partial).is_err());
}

// BRACKET

/// One search at code 0 with no halvings: the stage run and the two ends.
fn ends(liberty: &str, rising: bool, work: &str) -> Result<Vec<Found>, String> {
    let mut bench = bench("tt_025C_1v80", &case(liberty), work);
    bench.halvings = 0;
    sampling::search(&bench, &[Edge { code: 0, rising }], 1)
}

#[test]
fn a_passing_end_that_fails_fails_the_bench() {
    // a setup of -0.2 ns puts D after CLK at both ends
    let error = ends("sampling_setup_early.lib", false, "sampling_early").unwrap_err();
    println!("{}", error);
    assert!(error.contains("code 0, D falling"), "{}", error);
    assert!(error.contains("the passing end failed") && !error.contains("the failing end passed"), "{}", error);
}

#[test]
fn a_failing_end_that_passes_fails_the_bench() {
    // a setup of 0.35 ns puts D well before CLK at both ends
    let error = ends("sampling_setup_late.lib", true, "sampling_late").unwrap_err();
    println!("{}", error);
    assert!(error.contains("code 0, D rising"), "{}", error);
    assert!(error.contains("the failing end passed") && !error.contains("the passing end failed"), "{}", error);
}

#[test]
fn a_bracket_outside_the_run_fails_before_it_runs() {
    let figures = sampling::flop_figures(&std::fs::read_to_string(case("sampling_flop.lib")).unwrap()).unwrap();
    let edge = Edge { code: 2, rising: true };
    assert!(sampling::bracket(&figures, edge, sampling::MARGIN).is_ok());
    let late = sampling::FlopFigures { setup_rise_ns: 0.5, ..figures };
    let error = sampling::bracket(&late, edge, sampling::MARGIN).unwrap_err();
    assert!(error.contains("code 2, D rising"), "{}", error);
    let early = sampling::FlopFigures { setup_rise_ns: -0.6, ..figures };
    assert!(sampling::bracket(&early, edge, sampling::MARGIN).is_err());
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
