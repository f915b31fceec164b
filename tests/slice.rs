use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use keslice::slice::{self, cell_var, check, check_geometry, drawn_placement_agrees, model, solve, Answer, Model, Python, Slice, DEFAULT_WORK, WIDTH};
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
    let a = slice.pin("dlytrim", "A").unwrap();
    let y = slice.pin("dlytrim", "Y").unwrap();
    assert_eq!((a.track, y.track), (5, 3));
    assert_eq!((slice.row_track(0, a), slice.row_track(1, a)), (5, 6));
    assert_eq!(slice.row_track(1, y), 8);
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
    *wrong.values.get_mut("r1.track.stop").unwrap() += 1;
    let error = check(&one_slice(), model, &wrong).unwrap_err();
    assert!(error.contains("answer refused") && error.contains("r1.stub.dff.CLK"), "{}", error);
}

#[test]
fn missing_value_is_refused() {
    let (model, answer) = solved();
    let mut wrong = answer.clone();
    wrong.values.remove("r0.channel.q");
    let error = check(&one_slice(), model, &wrong).unwrap_err();
    assert!(error.contains("variable r0.channel.q has no value"), "{}", error);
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

// REPEATABILITY

#[test]
fn same_seed_gives_identical_answers() {
    let folder = scratch("slice_repeat");
    write(&folder.join("model.json"), &model(&one_slice(), DEFAULT_WORK).unwrap());
    solve(&python(), &folder.join("model.json"), &folder.join("first.json")).unwrap();
    solve(&python(), &folder.join("model.json"), &folder.join("second.json")).unwrap();
    let first = std::fs::read(folder.join("first.json")).unwrap();
    let second = std::fs::read(folder.join("second.json")).unwrap();
    assert!(first == second, "two solves with seed {} differ", slice::SEED);
}

#[test]
fn drawn_blocks_stand_on_the_solved_sites() {
    let (_, answer) = solved();
    drawn_placement_agrees(answer).unwrap();
}

#[test]
fn a_solved_site_off_the_drawn_one_is_refused() {
    let (_, answer) = solved();
    for (row, key, shift) in [(0, "dff", 1), (1, "dlytrim", -1)] {
        let mut moved = answer.clone();
        *moved.values.get_mut(&cell_var(row, key)).unwrap() += shift;
        let error = drawn_placement_agrees(&moved).unwrap_err();
        assert!(error.contains(&format!("row {}", row)) && error.contains("drawn blocks"), "{}", error);
    }
}
