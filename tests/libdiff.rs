mod common;

use std::path::{Path, PathBuf};

use common::{root, scratch};

use keslice::libdiff::{self, Comparison, Kind};

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn pair() -> String {
    std::fs::read_to_string(case("libdiff_pair.lib")).unwrap()
}

fn compare(old: &str, new: &str) -> Result<Comparison, String> {
    let mut comparison = Comparison::default();
    libdiff::compare_text(old, new, "", &mut comparison)?;
    Ok(comparison)
}

/// Replaces the one number `from` of the text, matched as a whole number.
fn edit(text: &str, from: &str, to: &str) -> String {
    let starts: Vec<usize> = text
        .match_indices(from)
        .map(|(at, _)| at)
        .filter(|&at| {
            let before = text[..at].chars().next_back();
            let after = text[at + from.len()..].chars().next();
            !before.is_some_and(|character| character.is_ascii_digit() || character == '.' || character == '-')
                && !after.is_some_and(|character| character.is_ascii_digit())
        })
        .collect();
    assert_eq!(starts.len(), 1, "{} must appear once in the case", from);
    format!("{}{}{}", &text[..starts[0]], to, &text[starts[0] + from.len()..])
}

/// Takes out the group that begins with `header`, which must hold no group of its own.
fn remove_group(text: &str, header: &str) -> String {
    let start = text.find(header).unwrap_or_else(|| panic!("no {}", header));
    let start = text[..start].rfind('\n').unwrap();
    let end = start + text[start..].find('}').unwrap() + 1;
    format!("{}{}", &text[..start], &text[end..])
}

/// The case without its flip-flop, which is its last cell.
fn without_flop(text: &str) -> String {
    let start = text.find("    cell (\"made_up_dff_1\")").unwrap();
    format!("{}}}\n", &text[..start])
}

fn worst_place(comparison: &Comparison, kind: Kind) -> String {
    comparison.tally(kind).worst.as_ref().unwrap().place.clone()
}

// EQUAL FILES

#[test]
fn equal_files_pass_with_every_kind_compared() {
    let comparison = compare(&pair(), &pair()).unwrap();
    assert!(comparison.within());
    for tally in &comparison.tallies {
        assert!(tally.count > 0, "{} was not compared", tally.kind.name());
        assert_eq!(tally.worst.as_ref().unwrap().difference(), 0.0);
    }
    assert_eq!(comparison.tally(Kind::Delay).count, 16);
    assert_eq!(comparison.tally(Kind::Energy).count, 12);
    assert_eq!(comparison.tally(Kind::Leakage).count, 5);

    let table = comparison.table();
    assert_eq!(table.lines().count(), 2 + Kind::ALL.len());
    assert!(table.lines().all(|line| line.starts_with('|') && line.ends_with('|') && line.matches('|').count() == 8));
    assert!(!table.contains("OUTSIDE"));
}

#[test]
fn a_kind_without_values_is_none_compared() {
    let inverter = without_flop(&pair());
    let comparison = compare(&inverter, &inverter).unwrap();
    assert!(comparison.within());
    assert_eq!(comparison.tally(Kind::Setup).count, 0);
    let table = comparison.table();
    for kind in ["setup", "hold", "pulse width"] {
        let row = table.lines().find(|line| line.starts_with(&format!("| {} |", kind))).unwrap();
        assert!(row.ends_with("| 0 | none compared |"), "{}", row);
    }
}

// BOUNDS

#[test]
fn values_just_inside_pass_and_just_past_fail() {
    let cases = [
        // 0.5 ps governs a small delay
        (Kind::Delay, "0.0179", "0.0183", true),
        (Kind::Delay, "0.0179", "0.0185", false),
        // 1% governs a large one
        (Kind::Delay, "1.26", "1.272", true),
        (Kind::Delay, "1.26", "1.274", false),
        (Kind::Transition, "1.095", "1.105", true),
        (Kind::Transition, "1.095", "1.107", false),
        (Kind::Setup, "0.0499", "0.0503", true),
        (Kind::Setup, "0.0499", "0.0505", false),
        (Kind::Hold, "-0.196", "-0.1979", true),
        (Kind::Hold, "-0.196", "-0.1981", false),
        (Kind::PulseWidth, "0.1677", "0.1693", true),
        (Kind::PulseWidth, "0.1677", "0.1695", false),
        (Kind::Capacitance, "0.00338", "0.003447", true),
        (Kind::Capacitance, "0.00338", "0.003449", false),
        (Kind::Energy, "0.0099", "0.01009", true),
        (Kind::Energy, "0.0099", "0.01011", false),
        (Kind::Leakage, "0.614", "0.626", true),
        (Kind::Leakage, "0.614", "0.627", false),
    ];
    for (kind, from, to, within) in cases {
        let comparison = compare(&pair(), &edit(&pair(), from, to)).unwrap();
        let tally = comparison.tally(kind);
        assert_eq!(tally.within(), within, "{} from {} to {}", kind.name(), from, to);
        assert_eq!(comparison.within(), within, "{} from {} to {}", kind.name(), from, to);
        let worst = tally.worst.as_ref().unwrap();
        assert_eq!((worst.old, worst.new), (from.parse().unwrap(), to.parse().unwrap()));
        let result = if within { "| within |" } else { "| OUTSIDE |" };
        let row = comparison.table().lines().find(|line| line.starts_with(&format!("| {} |", kind.name()))).unwrap().to_string();
        assert!(row.ends_with(result), "{}", row);
    }
}

#[test]
fn the_worst_delay_is_the_one_nearest_its_own_bound() {
    // 0.4 ps on 17.9 ps is 0.8 of its 0.5 ps, and 10 ps on 1.26 ns is 0.79 of its 12.6 ps
    let text = edit(&edit(&pair(), "0.0179", "0.0183"), "1.26", "1.27");
    let comparison = compare(&pair(), &text).unwrap();
    assert_eq!(worst_place(&comparison, Kind::Delay), "made_up_inv_1/Y combinational from A, cell_rise[1,1]");

    let text = edit(&edit(&pair(), "0.0179", "0.0182"), "1.26", "1.27");
    let comparison = compare(&pair(), &text).unwrap();
    assert_eq!(worst_place(&comparison, Kind::Delay), "made_up_inv_1/Y combinational from A, cell_rise[2,2]");
}

// PLACES

#[test]
fn the_worst_is_found_in_the_first_place_and_in_the_second() {
    // delay, A to Y then CLK to Q
    let first = edit(&edit(&pair(), "0.667", "0.671"), "0.755", "0.757");
    let second = edit(&edit(&pair(), "0.667", "0.669"), "0.755", "0.759");
    let comparison = compare(&pair(), &first).unwrap();
    assert_eq!(worst_place(&comparison, Kind::Delay), "made_up_inv_1/Y combinational from A, cell_rise[1,2]");
    let comparison = compare(&pair(), &second).unwrap();
    assert_eq!(worst_place(&comparison, Kind::Delay), "made_up_dff_1/Q rising_edge from CLK, cell_fall[1,2]");

    // capacitance, A's own then CLK's
    let first = edit(&edit(&pair(), "0.00338", "0.00343"), "0.00267", "0.00269");
    let second = edit(&edit(&pair(), "0.00338", "0.00340"), "0.00267", "0.00271");
    let comparison = compare(&pair(), &first).unwrap();
    assert_eq!(worst_place(&comparison, Kind::Capacitance), "made_up_inv_1/A capacitance");
    let comparison = compare(&pair(), &second).unwrap();
    assert_eq!(worst_place(&comparison, Kind::Capacitance), "made_up_dff_1/CLK capacitance");

    // energy, output table then input table
    let first = edit(&edit(&pair(), "0.0230", "0.0233"), "0.0359", "0.0361");
    let second = edit(&edit(&pair(), "0.0230", "0.0231"), "0.0359", "0.0364");
    let comparison = compare(&pair(), &first).unwrap();
    assert_eq!(worst_place(&comparison, Kind::Energy), "made_up_inv_1/Y internal_power from A, rise_power[2,1]");
    let comparison = compare(&pair(), &second).unwrap();
    assert_eq!(worst_place(&comparison, Kind::Energy), "made_up_dff_1/CLK internal_power, fall_power[2]");

    // leakage, by state
    let first = edit(&edit(&pair(), "1.164", "1.170"), "1.359", "1.361");
    let second = edit(&edit(&pair(), "1.164", "1.166"), "1.359", "1.365");
    let comparison = compare(&pair(), &first).unwrap();
    assert_eq!(worst_place(&comparison, Kind::Leakage), "made_up_dff_1 leakage_power when !CLK&!D");
    let comparison = compare(&pair(), &second).unwrap();
    assert_eq!(worst_place(&comparison, Kind::Leakage), "made_up_dff_1 leakage_power when CLK&D");
}

#[test]
fn a_difference_is_signed_new_less_old_both_ways() {
    let larger = edit(&pair(), "0.105", "0.108");
    let comparison = compare(&pair(), &larger).unwrap();
    let worst = comparison.tally(Kind::Delay).worst.clone().unwrap();
    assert!((worst.difference() - 0.003).abs() < 1e-12);
    assert!(!comparison.within());
    assert!(comparison.table().contains("| +0.003000 ns | +2.857% |"), "{}", comparison.table());

    let comparison = compare(&larger, &pair()).unwrap();
    let worst = comparison.tally(Kind::Delay).worst.clone().unwrap();
    assert!((worst.difference() + 0.003).abs() < 1e-12);
    assert!(!comparison.within());
    assert!(comparison.table().contains("| -0.003000 ns | -2.778% |"), "{}", comparison.table());

    // a negative value that grows in size
    let comparison = compare(&pair(), &edit(&pair(), "-0.141", "-0.144")).unwrap();
    let worst = comparison.tally(Kind::Hold).worst.clone().unwrap();
    assert!((worst.difference() + 0.003).abs() < 1e-12);
    assert!(!comparison.within());
}

// MISSING PLACES

#[test]
fn a_cell_in_one_file_only_fails() {
    let error = compare(&pair(), &without_flop(&pair())).unwrap_err();
    assert!(error.contains("cell made_up_dff_1 is in OLD only"), "{}", error);
    let error = compare(&without_flop(&pair()), &pair()).unwrap_err();
    assert!(error.contains("cell made_up_dff_1 is in NEW only"), "{}", error);
}

#[test]
fn a_table_in_one_file_only_fails() {
    let fewer = remove_group(&pair(), "rise_transition (\"del_1\")");
    let error = compare(&pair(), &fewer).unwrap_err();
    assert!(error.contains("made_up_inv_1/Y combinational from A, rise_transition is in OLD only"), "{}", error);
    let error = compare(&fewer, &pair()).unwrap_err();
    assert!(error.contains("made_up_inv_1/Y combinational from A, rise_transition is in NEW only"), "{}", error);
}

#[test]
fn a_leakage_state_or_pin_value_in_one_file_only_fails() {
    let state = "        leakage_power () {\n            when : \"CLK&D\";\n            value : 1.359;\n        }\n";
    assert!(pair().contains(state));
    let fewer = pair().replace(state, "");
    let error = compare(&pair(), &fewer).unwrap_err();
    assert!(error.contains("made_up_dff_1 leakage_power when CLK&D is in OLD only"), "{}", error);

    let fewer = pair().replace("            min_pulse_width_low : 0.2069;\n", "");
    let error = compare(&fewer, &pair()).unwrap_err();
    assert!(error.contains("made_up_dff_1/CLK min_pulse_width_low is in NEW only"), "{}", error);
}

#[test]
fn an_index_that_differs_fails() {
    let moved = pair().replacen("index_2 (\"0.0005, 0.18\")", "index_2 (\"0.0005, 0.2\")", 1);
    let error = compare(&pair(), &moved).unwrap_err();
    assert!(error.contains("made_up_inv_1/Y combinational from A, cell_rise: index_2 differs"), "{}", error);
}

#[test]
fn a_number_that_is_not_compared_fails() {
    let more = pair().replace("            capacitance : 0.00338;\n", "            capacitance : 0.00338;\n            max_transition : 1.5;\n");
    let error = compare(&pair(), &more).unwrap_err();
    assert!(error.contains("made_up_inv_1/A max_transition is not compared"), "{}", error);

    let error = compare(&pair(), &edit(&pair(), "5.63", "5.64")).unwrap_err();
    assert!(error.contains("made_up_inv_1 area is 5.63 in OLD and 5.64 in NEW"), "{}", error);
}

// UNREADABLE FILES

#[test]
fn a_garbled_missing_or_empty_file_fails() {
    let garbled = std::fs::read_to_string(case("libdiff_garbled.lib")).unwrap();
    let error = compare(&pair(), &garbled).unwrap_err();
    assert!(error.starts_with("NEW: "), "{}", error);
    assert!(error.contains("not closed"), "{}", error);
    assert!(compare(&garbled, &pair()).unwrap_err().starts_with("OLD: "));

    let missing = case("libdiff_absent.lib");
    let error = libdiff::compare(&case("libdiff_pair.lib"), &missing).unwrap_err();
    assert!(error.contains("libdiff_absent.lib"), "{}", error);

    let empty = "library (\"empty\") {\n    time_unit : \"1ns\";\n    capacitive_load_unit (1, \"pf\");\n}\n";
    let error = compare(empty, empty).unwrap_err();
    assert!(error.contains("holds no cell"), "{}", error);

    let picoseconds = pair().replace("time_unit : \"1ns\"", "time_unit : \"1ps\"");
    let error = compare(&pair(), &picoseconds).unwrap_err();
    assert!(error.contains("time_unit"), "{}", error);

    let word = edit(&pair(), "0.582", "fast");
    let error = compare(&pair(), &word).unwrap_err();
    assert!(error.contains("made_up_inv_1/Y combinational from A, cell_fall"), "{}", error);
}

// FOLDERS AND THE COMMAND

fn folder(name: &str, files: &[(&str, &str)]) -> PathBuf {
    let folder = scratch(name);
    for (file, text) in files {
        std::fs::write(folder.join(file), text).unwrap();
    }
    folder
}

fn command(old: &Path, new: &Path) -> Result<(), String> {
    libdiff::command(&[old.display().to_string(), new.display().to_string()])
}

#[test]
fn folders_pair_their_files_by_name() {
    let text = pair();
    let old = folder("libdiff_old", &[("a.lib", &text), ("b.lib", &text)]);
    let new = folder("libdiff_new", &[("a.lib", &text), ("b.lib", &edit(&text, "0.894", "0.912"))]);
    let comparison = libdiff::compare(&old, &new).unwrap();
    assert_eq!(comparison.tally(Kind::Transition).count, 16);
    assert_eq!(worst_place(&comparison, Kind::Transition), "b.lib: made_up_inv_1/Y combinational from A, fall_transition[2,2]");
    assert!(command(&old, &new).unwrap_err().contains("transition"));
    assert!(command(&old, &old).is_ok());
}

#[test]
fn a_file_in_one_folder_only_fails() {
    let text = pair();
    let two = folder("libdiff_two", &[("a.lib", &text), ("b.lib", &text)]);
    let one = folder("libdiff_one", &[("a.lib", &text)]);
    let error = libdiff::compare(&two, &one).unwrap_err();
    assert!(error.contains("has no b.lib"), "{}", error);
    let error = libdiff::compare(&one, &two).unwrap_err();
    assert!(error.contains("has no b.lib"), "{}", error);

    let error = libdiff::compare(&two, &case("libdiff_pair.lib")).unwrap_err();
    assert!(error.contains("both be files or both be folders"), "{}", error);
}

#[test]
fn the_command_takes_exactly_two_paths() {
    let path = case("libdiff_pair.lib").display().to_string();
    assert!(libdiff::command(&[path.clone()]).is_err());
    assert!(libdiff::command(&[path.clone(), path.clone(), path.clone()]).is_err());
    assert!(libdiff::command(&[path.clone(), path]).is_ok());
}

// REFERENCE

fn reference() -> String {
    std::fs::read_to_string(case("libdiff_reference.lib")).unwrap()
}

fn compare_against(old: &str, new: &str, reference: &str) -> Result<Comparison, String> {
    let mut comparison = compare(old, new)?;
    libdiff::reference_text(old, reference, "", &mut comparison)?;
    Ok(comparison)
}

fn command_against(old: &Path, new: &Path, reference: &Path) -> Result<(), String> {
    let [old, new, reference] = [old, new, reference].map(|path| path.display().to_string());
    libdiff::command(&[old, new, "--reference".into(), reference])
}

fn row(comparison: &Comparison, kind: Kind) -> String {
    comparison.table().lines().find(|line| line.starts_with(&format!("| {} |", kind.name()))).unwrap().to_string()
}

const RISE_POWER: &str = "made_up_inv_1/Y internal_power from A, rise_power";

#[test]
fn an_energy_nearer_the_reference_is_a_correction() {
    // 0.3 fJ on 9.9 fJ is 3%, and REF at half the step reads 10.1 fJ
    let new = edit(&pair(), "0.0099", "0.0102");
    let comparison = compare_against(&pair(), &new, &reference()).unwrap();
    assert!(!comparison.within());
    assert!(comparison.corrected());
    let outside = &comparison.outside[..];
    assert_eq!(outside.len(), 1);
    assert_eq!(outside[0].place, format!("{}[1,1]", RISE_POWER));
    assert_eq!(outside[0].reference, Some(0.0101));
    assert!(row(&comparison, Kind::Energy).ends_with("| 1 outside, 1 nearer the reference | corrected |"));
    assert!(row(&comparison, Kind::Delay).ends_with("| none outside | within |"));
    assert!(comparison.table().lines().all(|line| line.matches('|').count() == 9));
    assert!(comparison.outside_list().contains("reference 0.0101 pJ, correction"));

    let folder = folder("libdiff_corrected", &[("new.lib", &new)]);
    let result = command_against(&case("libdiff_pair.lib"), &folder.join("new.lib"), &case("libdiff_reference.lib"));
    assert!(result.is_ok(), "{:?}", result);
    assert!(command(&case("libdiff_pair.lib"), &folder.join("new.lib")).is_err());
}

#[test]
fn a_reference_nearer_old_or_halfway_is_not_a_correction() {
    let new = edit(&pair(), "0.0099", "0.0102");
    let nearer_old = edit(&reference(), "0.0101", "0.0100");
    let comparison = compare_against(&pair(), &new, &nearer_old).unwrap();
    assert!(!comparison.corrected());
    assert!(row(&comparison, Kind::Energy).ends_with("| 1 outside, 0 nearer the reference | OUTSIDE |"));

    // binary fractions, so that both distances are exactly 1/256 pJ
    let old = edit(&pair(), "0.0099", "0.0625");
    let new = edit(&pair(), "0.0099", "0.0703125");
    let halfway = edit(&reference(), "0.0101", "0.06640625");
    let comparison = compare_against(&old, &new, &halfway).unwrap();
    assert_eq!(comparison.outside.len(), 1);
    assert_eq!((comparison.outside[0].new - 0.06640625).abs(), (comparison.outside[0].old - 0.06640625).abs());
    assert!(!comparison.corrected());

    let folder = folder("libdiff_not_corrected", &[("new.lib", &new), ("old.lib", &old), ("halfway.lib", &halfway)]);
    let error = command_against(&folder.join("old.lib"), &folder.join("new.lib"), &folder.join("halfway.lib")).unwrap_err();
    assert!(error.contains("not corrections: 1 of 1"), "{}", error);
    assert!(error.ends_with("for energy"), "{}", error);
}

#[test]
fn a_value_outside_at_a_place_missing_from_the_reference_fails() {
    let new = edit(&pair(), "0.105", "0.108");
    let comparison = compare_against(&pair(), &new, &reference()).unwrap();
    let outside = &comparison.outside[..];
    assert_eq!(outside.len(), 1);
    assert_eq!(outside[0].kind, Kind::Delay);
    assert_eq!(outside[0].reference, None);
    assert!(!comparison.corrected());
    assert!(comparison.outside_list().contains("cell_rise[2,1]`: old 0.105 ns, new 0.108 ns, not in REF, not a correction"));
}

#[test]
fn a_reference_folder_can_hold_fewer_files() {
    let text = pair();
    let changed = edit(&text, "0.0099", "0.0102");
    let old = folder("libdiff_reference_old", &[("a.lib", &text), ("b.lib", &text)]);
    let new = folder("libdiff_reference_new", &[("a.lib", &text), ("b.lib", &changed)]);
    let only_b = folder("libdiff_reference_b", &[("b.lib", &reference())]);
    let only_a = folder("libdiff_reference_a", &[("a.lib", &reference())]);
    assert!(command_against(&old, &new, &only_b).is_ok());
    assert!(command_against(&old, &new, &only_a).unwrap_err().contains("not corrections"));

    let comparison = libdiff::compare_with_reference(&old, &new, Some(&only_b)).unwrap();
    assert_eq!(comparison.outside[0].place, format!("b.lib: {}[1,1]", RISE_POWER));
    assert!(comparison.corrected());

    let stray = folder("libdiff_reference_c", &[("c.lib", &reference())]);
    let error = libdiff::compare_with_reference(&old, &new, Some(&stray)).unwrap_err();
    assert!(error.contains("has no c.lib"), "{}", error);
    let empty = folder("libdiff_reference_empty", &[]);
    assert!(libdiff::compare_with_reference(&old, &new, Some(&empty)).unwrap_err().contains("holds no .lib file"));
    let error = libdiff::compare_with_reference(&old, &new, Some(&case("libdiff_reference.lib"))).unwrap_err();
    assert!(error.contains("both be files or both be folders"), "{}", error);
}

#[test]
fn two_values_outside_fail_when_either_is_not_a_correction() {
    // [1,1] then [2,2] of the inverter's rise_power
    let new = edit(&edit(&pair(), "0.0099", "0.0102"), "0.0128", "0.0132");
    let first_corrected = reference();
    let second_corrected = edit(&edit(&reference(), "0.0101", "0.0099"), "0.0129", "0.0131");
    for (reference, wrong) in [(first_corrected, "[2,2]"), (second_corrected, "[1,1]")] {
        let comparison = compare_against(&pair(), &new, &reference).unwrap();
        assert_eq!(comparison.outside.len(), 2);
        assert!(!comparison.corrected());
        assert_eq!(comparison.failing(), vec![Kind::Energy]);
        assert!(row(&comparison, Kind::Energy).ends_with("| 2 outside, 1 nearer the reference | OUTSIDE |"));
        let list = comparison.outside_list();
        let line = list.lines().find(|line| line.ends_with(", not a correction")).unwrap();
        assert!(line.contains(&format!("{}{}`", RISE_POWER, wrong)), "{}", list);
        assert_eq!(list.lines().count(), 2);
    }
}

#[test]
fn a_garbled_missing_or_mismatched_reference_fails() {
    let new = edit(&pair(), "0.0099", "0.0102");
    let garbled = std::fs::read_to_string(case("libdiff_garbled.lib")).unwrap();
    let error = compare_against(&pair(), &new, &garbled).unwrap_err();
    assert!(error.starts_with("REF: "), "{}", error);

    let error = libdiff::compare_with_reference(&case("libdiff_pair.lib"), &case("libdiff_pair.lib"), Some(&case("libdiff_absent.lib")))
        .unwrap_err();
    assert!(error.contains("libdiff_absent.lib"), "{}", error);

    let moved = reference().replacen("index_1 (\"0.01, 1.5\")", "index_1 (\"0.01, 1.6\")", 1);
    let error = compare_against(&pair(), &new, &moved).unwrap_err();
    assert!(error.contains(&format!("{}: index_1 differs between OLD and REF", RISE_POWER)), "{}", error);

    let picoseconds = reference().replace("time_unit : \"1ns\"", "time_unit : \"1ps\"");
    assert!(compare_against(&pair(), &new, &picoseconds).unwrap_err().contains("time_unit"));
    let microwatts = reference().replace("\"1nW\"", "\"1uW\"");
    assert!(compare_against(&pair(), &new, &microwatts).unwrap_err().contains("leakage_power_unit"));
    let empty = "library (\"empty\") {\n    time_unit : \"1ns\";\n    capacitive_load_unit (1, \"pf\");\n}\n";
    assert!(compare_against(&pair(), &new, empty).unwrap_err().contains("REF holds no cell"));
}

#[test]
fn the_reference_option_takes_one_path() {
    let path = case("libdiff_pair.lib").display().to_string();
    let reference = "--reference".to_string();
    assert!(libdiff::command(&[path.clone(), path.clone(), reference.clone()]).is_err());
    assert!(libdiff::command(&[path.clone(), path.clone(), reference.clone(), path.clone(), reference.clone(), path.clone()]).is_err());
    assert!(libdiff::command(&[path.clone(), path.clone(), reference, path.clone()]).is_ok());
    assert!(compare(&pair(), &pair()).unwrap().table().lines().all(|line| line.matches('|').count() == 8));
}
