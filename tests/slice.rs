use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use keslice::layout::{Cell, CellClass, Pin, Rect, Shape};
use keslice::slice::{self, model_of, net_capacitance, spread_pct, tap_node_wire, cell_var, check, check_constraints, check_geometry, committed_answer_agrees, model, route, solve, Answer, Item, Limits, Model, NoOverlap, Python, Slice, Variable, DEFAULT_WORK, WIDTH};
use keslice::slice_draw::access_options;
use keslice::tech::Layer;
use keslice::template::{Template, DEFAULT_PATH};

mod common;

use common::{root, scratch};

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn template() -> Template {
    Template::load(&root().join(DEFAULT_PATH)).expect("the row template loads")
}

fn one_slice() -> Slice {
    Slice::new(&template(), 1).expect("the slice builds")
}

/// The project's solver Python. A missing one fails the test.
fn python() -> Python {
    let program = std::env::var_os("KESLICE_PYTHON")
        .map(PathBuf::from)
        .unwrap_or_else(|| root().join(slice::VENV_PYTHON));
    assert!(program.exists(), "{} is missing; the slice tests need the venv with OR-Tools", program.display());
    Python { program, arguments: Vec::new(), script: root().join(slice::SCRIPT) }
}

fn write(path: &Path, model: &Model) {
    std::fs::write(path, model.to_json()).unwrap();
}

/// The one-slice model and its answer, solved once for the tests that only read them.
fn solved() -> &'static (Model, Answer) {
    static SOLVED: OnceLock<(Model, Answer)> = OnceLock::new();
    SOLVED.get_or_init(|| {
        let folder = scratch("slice_solved");
        let model = model(&one_slice(), DEFAULT_WORK).unwrap();
        write(&folder.join("model.json"), &model);
        let (_, answer) = solve(&python(), &folder.join("model.json"), &folder.join("answer.json")).expect("the slice solves");
        (model, answer)
    })
}

// GOOD ANSWER

#[test]
fn slice_solves_to_the_cells_width_and_passes_the_check() {
    let (model, answer) = solved();
    let slice = one_slice();
    check(&slice, model, answer).unwrap();
    assert_eq!(answer.value(WIDTH).unwrap(), slice.cell_sites());
    assert_eq!(answer.value("r0.length.tap").unwrap(), answer.value("r1.length.tap").unwrap());
    assert_eq!(answer.value("r0.length.stop").unwrap(), answer.value("r1.length.stop").unwrap());
}

#[test]
fn flipped_row_mirrors_the_pin_tracks() {
    let slice = one_slice();
    let a = slice.pin("dlytrim", "A").unwrap().track;
    let y = slice.pin("dlytrim", "Y").unwrap().track;
    assert_eq!((a, y), (5, 3));
    assert_eq!((slice.row_track(0, a), slice.row_track(1, a)), (5, 6));
    assert_eq!(slice.row_track(1, y), 8);
}

#[test]
fn drawn_tap_length_is_the_model_length_in_both_rows() {
    let (_, answer) = solved();
    let slice = one_slice();
    let rows: Vec<_> = (0..2).map(|row| route(&slice, answer, row).unwrap()).collect();
    for row in 0..2 {
        let drawn = slice::drawn_tap_length(&rows[row], &rows[1 - row], &slice).unwrap();
        assert_eq!(drawn, answer.value(&slice::tap_length_var(row)).unwrap(), "row {}", row);
    }
}

#[test]
fn upright_row_samples_q_and_flipped_row_q_n() {
    let (_, answer) = solved();
    let slice = one_slice();
    for (row, bit, unused) in [(0, "Q", "Q_N"), (1, "Q_N", "Q")] {
        let runs = route(&slice, answer, row).unwrap().runs;
        assert!(runs.iter().any(|run| run.key == "dff" && run.pin == bit && run.net == "bit"), "row {}", row);
        assert!(!runs.iter().any(|run| run.key == "dff" && run.pin == unused), "row {}", row);
    }
}

// PIN ACCESS

/// A cell with one li1 pin square on site 1, track 4, between two full-height met1 straps.
fn strapped(left: i32, right: i32) -> Cell {
    let square = Rect::new(605, 1445, 775, 1615);
    let mut cell = Cell { name: "strapped".to_string(), width: 1380, height: 4080, class: CellClass::Core, shapes: Vec::new(), pins: Vec::new() };
    cell.shapes.push(Shape { layer: Layer::Li1, rect: square, net: Some("A".to_string()) });
    cell.pins.push(Pin { name: "A".to_string(), direction: keslice::layout::Direction::Input, use_: keslice::layout::Use::Signal, layer: Layer::Li1, rect: square });
    for rect in [Rect::new(left - 140, 380, left, 3700), Rect::new(right, 380, right + 140, 3700)] {
        cell.shapes.push(Shape { layer: Layer::Met1, rect, net: Some("X".to_string()) });
    }
    cell
}

#[test]
fn access_keeps_m1_2_from_the_cell_met1() {
    // The via1 enclosure is 0.26 um wide at x 0.69, so straps 0.14 um from it leave a via on
    // every free track, and a strap 5 nm nearer leaves none.
    let template = template();
    assert_eq!(access_options(&strapped(420, 960), "A", &template, 1, 10).unwrap().len(), 10);
    assert!(access_options(&strapped(420, 955), "A", &template, 1, 10).unwrap().is_empty());
    assert!(access_options(&strapped(425, 960), "A", &template, 1, 10).unwrap().is_empty());
    assert!(access_options(&strapped(420, 960), "B", &template, 1, 10).is_err());
}

#[test]
fn stage_t1_is_reached_beside_its_square() {
    // T1's square lies between met1 straps too close for a via1 enclosure, so every access
    // takes an mcon on its li1 further along and a met1 jog.
    let slice = one_slice();
    let place = slice.pin("dlytrim", "T1").unwrap();
    assert!(!place.access.is_empty());
    assert!(place.access.iter().all(|option| option.jog() > 0), "{:?}", place.access);
}

// SOLVER FAILURES

#[test]
fn infeasible_width_fails_and_writes_no_answer() {
    let folder = scratch("slice_infeasible");
    let slice = one_slice();
    let mut narrow = model(&slice, DEFAULT_WORK).unwrap();
    let width = narrow.variables.iter_mut().find(|variable| variable.name == WIDTH).unwrap();
    width.ub = slice.cell_sites() - 1;
    write(&folder.join("model.json"), &narrow);
    let answer = folder.join("answer.json");
    let error = solve(&python(), &folder.join("model.json"), &answer).unwrap_err();
    assert!(error.contains("status INFEASIBLE") && error.contains("no answer written"), "{}", error);
    assert!(!answer.exists());
}

#[test]
fn tiny_work_limit_fails_and_writes_no_answer() {
    let folder = scratch("slice_tiny_work");
    let tiny = model(&one_slice(), 1e-9).unwrap();
    write(&folder.join("model.json"), &tiny);
    let answer = folder.join("answer.json");
    let error = solve(&python(), &folder.join("model.json"), &answer).unwrap_err();
    assert!(error.contains("exit 1") && error.contains("no answer written"), "{}", error);
    assert!(!error.contains("status OPTIMAL"), "{}", error);
    assert!(!answer.exists());
}

#[test]
fn tiny_work_limit_fails_the_command() {
    let folder = scratch("slice_command_tiny_work");
    let answer = folder.join("answer.json");
    let output = Command::new(env!("CARGO_BIN_EXE_keslice"))
        .current_dir(root())
        .args(["slice", "--work", "1e-9", "--model"])
        .arg(folder.join("model.json"))
        .arg("--answer")
        .arg(&answer)
        .output()
        .unwrap();
    let errors = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(errors.contains("keslice: ") && errors.contains("no answer written"), "{}", errors);
    assert!(!answer.exists());
}

#[test]
fn garbled_model_fails() {
    let folder = scratch("slice_garbled");
    let answer = folder.join("answer.json");
    let error = solve(&python(), &case("slice_garbled.model.json"), &answer).unwrap_err();
    assert!(error.contains("exit 2") && error.contains("not JSON"), "{}", error);
    assert!(!answer.exists());
}

#[test]
fn python_without_ortools_fails() {
    let folder = scratch("slice_no_ortools");
    let bare = Python {
        program: PathBuf::from("/usr/bin/python3"),
        arguments: vec!["-I".to_string()],
        script: root().join(slice::SCRIPT),
    };
    write(&folder.join("model.json"), &model(&one_slice(), DEFAULT_WORK).unwrap());
    let answer = folder.join("answer.json");
    let error = solve(&bare, &folder.join("model.json"), &answer).unwrap_err();
    assert!(error.contains("OR-Tools is not installed"), "{}", error);
    assert!(!answer.exists());
}

// ANSWER CHECK

#[test]
fn changed_value_is_refused() {
    let (model, answer) = solved();
    let mut wrong = answer.clone();
    *wrong.values.get_mut("r1.track.dff.CLK").unwrap() += 1;
    let error = check(&one_slice(), model, &wrong).unwrap_err();
    assert!(error.contains("answer refused") && error.contains("r1.run_track.dff.CLK"), "{}", error);
}

#[test]
fn missing_value_is_refused() {
    let (model, answer) = solved();
    let mut wrong = answer.clone();
    wrong.values.remove("r0.channel.bit");
    let error = check(&one_slice(), model, &wrong).unwrap_err();
    assert!(error.contains("variable r0.channel.bit has no value"), "{}", error);
}

#[test]
fn stated_objective_must_match_the_values() {
    let (model, answer) = solved();
    let mut wrong = answer.clone();
    wrong.objective[1] -= 1;
    let error = check(&one_slice(), model, &wrong).unwrap_err();
    assert!(error.contains("objective wire"), "{}", error);
}

/// A slice with its only tap at the left end: the model is solved without its latch-up
/// constraints, so that only the check's own geometry stands between it and the drawing.
#[test]
fn tap_at_the_slice_end_is_refused() {
    let folder = scratch("slice_tap_at_end");
    let slice = one_slice();
    let full = model(&slice, DEFAULT_WORK).unwrap();
    let mut loose = full.clone();
    loose.linear.retain(|linear| !linear.name.contains(".latchup."));
    let tap = loose.variables.iter_mut().find(|variable| variable.name == cell_var(0, "tap")).unwrap();
    tap.ub = 0;
    write(&folder.join("model.json"), &loose);
    let (_, answer) = solve(&python(), &folder.join("model.json"), &folder.join("answer.json")).unwrap();
    assert_eq!(answer.value(&cell_var(0, "tap")).unwrap(), 0);

    let error = check(&slice, &loose, &answer).unwrap_err();
    assert!(error.contains("row 0: latch-up (LU.2 and LU.3)") && error.contains("past 15.00 um"), "{}", error);
    let error = check(&slice, &full, &answer).unwrap_err();
    assert!(error.contains("linear r0.latchup.right"), "{}", error);
}

#[test]
fn geometry_is_checked_from_the_values_alone() {
    let slice = one_slice();
    let mut values: BTreeMap<String, i64> = BTreeMap::new();
    values.insert(WIDTH.to_string(), 40);
    for row in 0..2 {
        for (key, site) in [("tap", 0), ("dlytrim", 1), ("dff", 16), ("nor2b", 35)] {
            values.insert(cell_var(row, key), site);
        }
    }
    let found = check_geometry(&slice, &values);
    assert!(found.iter().any(|violation| violation.starts_with("row 0: latch-up")), "{:?}", found);
    assert!(found.iter().any(|violation| violation.starts_with("row 1: latch-up")), "{:?}", found);

    for row in 0..2 {
        for (key, site) in [("dlytrim", 0), ("tap", 15), ("dff", 16), ("nor2b", 35)] {
            values.insert(cell_var(row, key), site);
        }
    }
    assert!(check_geometry(&slice, &values).is_empty());
    values.insert(cell_var(1, "nor2b"), 36);
    let found = check_geometry(&slice, &values);
    assert!(found.iter().any(|violation| violation.contains("outside the width")), "{:?}", found);
}

// OPTIONAL AND STRETCHED ITEMS

/// Two runs in one no_overlap group: a from 0 with length la, b from 3 with length 0, both
/// of size 2 and each present by its own 0-1 variable.
fn runs_model() -> Model {
    let variable = |name: &str, lb: i64, ub: i64| Variable { name: name.to_string(), lb, ub };
    Model {
        format: slice::MODEL_FORMAT.to_string(),
        name: "runs".to_string(),
        variables: vec![variable("a", 0, 10), variable("b", 0, 10), variable("la", -1, 3), variable("pa", 0, 2), variable("pb", 0, 1)],
        linear: Vec::new(),
        abs: Vec::new(),
        no_overlap: vec![NoOverlap {
            name: "runs".to_string(),
            items: vec![
                Item { start: "a".to_string(), size: 2, length: Some("la".to_string()), present: Some("pa".to_string()) },
                Item { start: "b".to_string(), size: 2, length: None, present: Some("pb".to_string()) },
            ],
        }],
        objective: Vec::new(),
        limits: Limits { seed: slice::SEED, workers: 1, deterministic_time: 1.0 },
    }
}

fn runs_answer(values: &[(&str, i64)]) -> Answer {
    Answer {
        format: slice::ANSWER_FORMAT.to_string(),
        name: Some("runs".to_string()),
        status: "OPTIMAL".to_string(),
        objective: Vec::new(),
        values: values.iter().map(|(name, value)| (name.to_string(), *value)).collect(),
        work: Vec::new(),
        size: BTreeMap::new(),
    }
}

#[test]
fn stretched_item_is_checked_with_its_length() {
    let model = runs_model();
    let overlaps = |values: &[(&str, i64)]| check_constraints(&model, &runs_answer(values)).iter().any(|violation| violation.contains("no_overlap runs"));
    // a ends at 2 + la; b starts at 3
    assert!(!overlaps(&[("a", 0), ("b", 3), ("la", 1), ("pa", 1), ("pb", 1)]));
    assert!(overlaps(&[("a", 0), ("b", 3), ("la", 2), ("pa", 1), ("pb", 1)]));
    // the same with b first
    assert!(!overlaps(&[("a", 5), ("b", 3), ("la", 0), ("pa", 1), ("pb", 1)]));
    assert!(overlaps(&[("a", 4), ("b", 3), ("la", 0), ("pa", 1), ("pb", 1)]));
}

#[test]
fn absent_item_is_left_out_and_a_bad_presence_or_length_is_refused() {
    let model = runs_model();
    let found = |values: &[(&str, i64)]| check_constraints(&model, &runs_answer(values));
    assert!(found(&[("a", 0), ("b", 3), ("la", 2), ("pa", 0), ("pb", 1)]).is_empty());
    assert!(found(&[("a", 0), ("b", 3), ("la", 2), ("pa", 1), ("pb", 0)]).is_empty());
    let error = found(&[("a", 0), ("b", 8), ("la", 2), ("pa", 2), ("pb", 1)]);
    assert!(error.iter().any(|violation| violation.contains("presence 2")), "{:?}", error);
    let error = found(&[("a", 0), ("b", 8), ("la", -1), ("pa", 1), ("pb", 1)]);
    assert!(error.iter().any(|violation| violation.contains("has length -1")), "{:?}", error);
    let error = found(&[("a", 0), ("b", 8), ("la", 1), ("pb", 1)]);
    assert!(error.iter().any(|violation| violation.contains("without a value")), "{:?}", error);
}

// REPEATABILITY

#[test]
fn same_seed_gives_identical_answers() {
    solved();
    let folder = scratch("slice_repeat");
    write(&folder.join("model.json"), &model(&one_slice(), DEFAULT_WORK).unwrap());
    solve(&python(), &folder.join("model.json"), &folder.join("second.json")).unwrap();
    let first = std::fs::read(root().join("target/test-scratch/slice_solved/answer.json")).unwrap();
    let second = std::fs::read(folder.join("second.json")).unwrap();
    assert!(first == second, "two solves with seed {} differ", slice::SEED);
}

// DRAWN BLOCKS

#[test]
fn drawn_blocks_come_from_this_answer() {
    let (_, answer) = solved();
    committed_answer_agrees(answer, &root().join(slice::COMMITTED_ANSWER)).unwrap();
}

#[test]
fn an_answer_off_the_committed_one_is_refused() {
    let (_, answer) = solved();
    for (name, shift) in [(cell_var(0, "dff"), 1), ("r1.channel.tap".to_string(), -1)] {
        let mut moved = answer.clone();
        *moved.values.get_mut(&name).unwrap() += shift;
        let error = committed_answer_agrees(&moved, &root().join(slice::COMMITTED_ANSWER)).unwrap_err();
        assert!(error.contains(&name) && error.contains("drawn blocks"), "{}", error);
    }
    let error = committed_answer_agrees(answer, &case("slice_garbled.model.json")).unwrap_err();
    assert!(error.contains("not an answer"), "{}", error);
}

// EXTRACTED TAP LOAD

#[test]
fn tap_node_wire_adds_each_net_by_hand() {
    // Upright: TAP 1.5 + 0.25 fF, A 0.25 + 0.2 fF (the capacitor from TAP to itself adds nothing).
    // Flipped: TAP 1.0 fF, A 0.5 fF. The upright tap node is its TAP and the flipped A.
    let up = net_capacitance(&case("slice_extracted/ke12_slice_up.spice"), &["TAP", "A"]).unwrap();
    assert!((up["TAP"] - 1.75).abs() < 1e-9 && (up["A"] - 0.45).abs() < 1e-9, "{:?}", up);
    let wire = tap_node_wire(&case("slice_extracted")).unwrap();
    assert!((wire[0] - 2.25).abs() < 1e-9 && (wire[1] - 1.45).abs() < 1e-9, "{:?}", wire);
    let swapped = tap_node_wire(&case("slice_extracted_swapped")).unwrap();
    assert!((swapped[0] - 1.45).abs() < 1e-9 && (swapped[1] - 2.25).abs() < 1e-9, "{:?}", swapped);
}

#[test]
fn spread_is_the_same_in_either_order() {
    // 0.8 fF of a 16 fF load is 5%.
    assert!((spread_pct(2.25, 1.45, 16.0) - 5.0).abs() < 1e-9);
    assert!((spread_pct(1.45, 2.25, 16.0) - 5.0).abs() < 1e-9);
}

#[test]
fn unreadable_extraction_fails() {
    let error = net_capacitance(&case("slice_extracted_garbled.spice"), &["TAP"]).unwrap_err();
    assert!(error.contains(":3: a capacitor needs two nodes and a value"), "{}", error);
    let error = net_capacitance(&case("slice_extracted_bad_value.spice"), &["TAP"]).unwrap_err();
    assert!(error.contains("1.5q is not a capacitance"), "{}", error);
    let error = net_capacitance(&case("slice_extracted/ke12_slice_dn.spice"), &["TAP", "BIT"]).unwrap_err();
    assert!(error.contains("no net BIT"), "{}", error);
    let error = tap_node_wire(&case("no_such_folder")).unwrap_err();
    assert!(error.contains("ke12_slice_up.spice"), "{}", error);
}

#[test]
fn study_answer_is_checked_against_the_free_model_only_under_its_own_name() {
    let folder = scratch("slice_free");
    let slice = one_slice();
    let free = slice::without_equal_taps(&model(&slice, DEFAULT_WORK).unwrap());
    write(&folder.join("model.json"), &free);
    let (_, answer) = solve(&python(), &folder.join("model.json"), &folder.join("answer.json")).unwrap();
    assert_ne!(answer.value("r0.length.tap").unwrap(), answer.value("r1.length.tap").unwrap());
    check(&slice, &model_of(&slice, &answer).unwrap(), &answer).unwrap();

    let mut renamed = answer.clone();
    renamed.name = Some(model(&slice, DEFAULT_WORK).unwrap().name);
    let error = check(&slice, &model_of(&slice, &renamed).unwrap(), &renamed).unwrap_err();
    assert!(error.contains("linear equal_tap.r1"), "{}", error);
}

#[test]
fn stage_input_keeps_apart_from_its_output_in_both_rows() {
    let (_, answer) = solved();
    let slice = one_slice();
    for (key, pin) in [("dlytrim", "A"), ("dlytrim", "Y")] {
        let place = slice.pin(key, pin).unwrap();
        assert_eq!(place.access.len(), 1, "{} {}", key, pin);
    }
    for row in 0..2 {
        let route = route(&slice, answer, row).unwrap();
        let run = |pin: &str| route.runs.iter().find(|run| run.pin == pin && run.key != "nor2b").unwrap().clone();
        let span = |run: &slice::Run| (run.at.min(2 * run.channel), run.at.max(2 * run.channel));
        let (input, output) = (run("A"), run("D"));
        let ((a0, a1), (d0, d1)) = (span(&input), span(&output));
        let overlap = a0 < d1 + 3 && d0 < a1 + 3;
        assert!(!overlap || (input.track - output.track).abs() > 3, "row {}: A on track {}, D on track {}", row, input.track, output.track);
        let tap_in = route.columns.iter().find(|column| column.port == "A").unwrap();
        assert_eq!(tap_in.y1, slice.track_y(input.track) + slice::COLUMN_END, "row {}", row);
    }
}
