use std::path::PathBuf;
use std::process::Command;

use keslice::char::model::{
    ArcData, CellData, Constraint, ConstraintKind, Corner, InputPin, LibraryData, Leakage, OutputPin, Sense,
    Sequential, Table, TimingType,
};
use keslice::{liberty, views};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = root().join("target/test-scratch").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// MADE-UP LIBRARY

const SLEWS: [f64; 3] = [0.01, 0.12, 1.5];
const LOADS: [f64; 3] = [0.0005, 0.008, 0.1];

fn table(base: f64, per_slew: f64, per_load: f64) -> Table {
    Table {
        slews: SLEWS.to_vec(),
        loads: LOADS.to_vec(),
        values: SLEWS
            .iter()
            .map(|slew| LOADS.iter().map(|load| base + per_slew * slew + per_load * load).collect())
            .collect(),
    }
}

fn arc(related: &str, when: Option<&str>, scale: f64) -> ArcData {
    ArcData {
        related: related.to_string(),
        output: "Y".to_string(),
        sense: Sense::Negative,
        timing_type: TimingType::Combinational,
        when: when.map(str::to_string),
        cell_rise: table(0.02 * scale, 0.3, 6.0 * scale),
        cell_fall: table(0.015 * scale, 0.25, 4.0 * scale),
        rise_transition: table(0.015, 0.2, 8.0 * scale),
        fall_transition: table(0.01, 0.15, 6.0 * scale),
        rise_power: table(0.004, 0.001, 0.01),
        fall_power: table(-0.002, 0.001, -0.01),
    }
}

fn input(name: &str, capacitance: f64) -> InputPin {
    InputPin {
        name: name.to_string(),
        rise_capacitance: capacitance * 1.04,
        fall_capacitance: capacitance * 0.96,
        clock: false,
        max_transition: None,
        min_pulse_width_high: None,
        min_pulse_width_low: None,
        power: None,
    }
}

fn output(function: &str) -> OutputPin {
    OutputPin {
        name: "Y".to_string(),
        function: function.to_string(),
        max_capacitance: 0.1,
    }
}

fn leakage(when: &str, power: f64) -> Leakage {
    Leakage {
        when: when.to_string(),
        power,
    }
}

// clock and data transitions for the setup and hold tables
const CLOCK_SLEWS: [f64; 3] = [0.01, 0.12, 1.5];
const DATA_SLEWS: [f64; 3] = [0.01, 0.15, 1.5];

fn constraint_table(base: f64, per_clock: f64, per_data: f64) -> Table {
    Table {
        slews: CLOCK_SLEWS.to_vec(),
        loads: DATA_SLEWS.to_vec(),
        values: CLOCK_SLEWS
            .iter()
            .map(|clock| DATA_SLEWS.iter().map(|data| base + per_clock * clock + per_data * data).collect())
            .collect(),
    }
}

fn flop() -> CellData {
    let edge = |output: &str, scale: f64| ArcData {
        output: output.to_string(),
        sense: Sense::NonUnate,
        timing_type: TimingType::RisingEdge,
        ..arc("CLK", None, scale)
    };
    let check = |kind: ConstraintKind, rise: Table, fall: Table| Constraint {
        related: "CLK".to_string(),
        pin: "D".to_string(),
        kind,
        rise_constraint: rise,
        fall_constraint: fall,
    };
    let state_output = |name: &str, function: &str| OutputPin {
        name: name.to_string(),
        ..output(function)
    };
    let mut leakages = Vec::new();
    for clock in ["!CLK", "CLK"] {
        for data in ["!D", "D"] {
            leakages.push(leakage(&format!("{}&{}", clock, data), 0.015));
        }
    }
    CellData {
        name: "ke12_dff_1".to_string(),
        area: 8.74 * 4.08,
        inputs: vec![
            InputPin {
                clock: true,
                max_transition: Some(0.5),
                min_pulse_width_high: Some(0.21),
                min_pulse_width_low: Some(0.28),
                ..input("CLK", 0.0018)
            },
            InputPin {
                max_transition: Some(0.5),
                ..input("D", 0.0017)
            },
        ],
        outputs: vec![state_output("Q", "IQ"), state_output("Q_N", "IQN")],
        arcs: vec![edge("Q", 12.0), edge("Q_N", 15.0)],
        leakage: leakages,
        sequential: Some(Sequential {
            state: "IQ".to_string(),
            state_inverted: "IQN".to_string(),
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
        }),
        constraints: vec![
            check(
                ConstraintKind::SetupRising,
                constraint_table(0.08, 0.05, 0.12),
                constraint_table(0.11, 0.04, 0.2),
            ),
            check(
                ConstraintKind::HoldRising,
                constraint_table(-0.04, 0.06, -0.05),
                constraint_table(-0.06, 0.05, -0.08),
            ),
        ],
        notes: vec!["setup and hold at a 10% rise in clock to Q".to_string()],
    }
}

fn library() -> LibraryData {
    let inverter = CellData {
        name: "ke12_inv_1".to_string(),
        area: 1.84 * 4.08,
        inputs: vec![input("A", 0.0024)],
        outputs: vec![output("(!A)")],
        arcs: vec![arc("A", None, 1.0)],
        leakage: vec![leakage("A", 0.011), leakage("!A", 0.0002)],
        sequential: None,
        constraints: Vec::new(),
        notes: Vec::new(),
    };
    let mut trim_leakage = Vec::new();
    for a in ["!A", "A"] {
        for t0 in ["!T0", "T0"] {
            for t1 in ["!T1", "T1"] {
                trim_leakage.push(leakage(&format!("{}&{}&{}", a, t0, t1), 0.02));
            }
        }
    }
    let trim = CellData {
        name: "ke12_dlytrim_1".to_string(),
        area: 3.68 * 4.08,
        inputs: vec![input("A", 0.0030), input("T0", 0.0015), input("T1", 0.0015)],
        outputs: vec![output("(!A)")],
        arcs: vec![
            arc("A", Some("!T0&!T1"), 1.0),
            arc("A", Some("T0&!T1"), 1.5),
            arc("A", None, 2.0),
        ],
        leakage: trim_leakage,
        sequential: None,
        constraints: Vec::new(),
        notes: Vec::new(),
    };
    LibraryData {
        corner: Corner {
            name: "tt_025C_1v80".to_string(),
            process: "tt".to_string(),
            vdd: 1.8,
            temp: 25.0,
            res: "typ".to_string(),
            cap: "typ".to_string(),
        },
        models: "sky130A libs.tech/combined/continuous/parameters_fet_tt.spice".to_string(),
        version: env!("CARGO_PKG_VERSION").to_string(),
        cells: vec![inverter, trim, flop()],
    }
}

fn written(name: &str) -> PathBuf {
    let path = scratch(name).join("ke12__tt_025C_1v80.lib");
    std::fs::write(&path, liberty::write(&library())).unwrap();
    path
}

// LIBERTY TEXT

#[test]
fn header_states_units_and_thresholds() {
    let text = liberty::write(&library());
    assert!(text.starts_with("library (\"ke12__tt_025C_1v80\") {\n"), "{}", &text[..80]);
    for line in [
        "delay_model : \"table_lookup\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1mA\";",
        "leakage_power_unit : \"1nW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "capacitive_load_unit (1, \"pf\");",
        "input_threshold_pct_rise : 50.00000000;",
        "output_threshold_pct_fall : 50.00000000;",
        "slew_lower_threshold_pct_rise : 20.00000000;",
        "slew_upper_threshold_pct_fall : 80.00000000;",
        "slew_derate_from_library : 1.000000000;",
        "nom_voltage : 1.800000000;",
        "nom_temperature : 25.00000000;",
        "default_operating_conditions : \"tt_025C_1v80\";",
        "default_max_transition : 1.500000000;",
        "voltage_map (\"VPB\", 1.800000000);",
        "voltage_map (\"VNB\", 0.0000000000);",
    ] {
        assert!(text.contains(line), "no {}", line);
    }
    assert!(text.contains(&format!("/* keslice {} */", env!("CARGO_PKG_VERSION"))));
    assert_eq!(text.matches("lu_table_template (\"del_").count(), 1);
    assert!(text.contains("when : \"T0&!T1\";"));
    assert!(text.contains("sdf_cond : \"T0 && !T1\";"));
}

#[test]
fn writing_twice_gives_the_same_text() {
    assert_eq!(liberty::write(&library()), liberty::write(&library()));
}

#[test]
fn numbers_keep_ten_digits() {
    assert_eq!(liberty::number(0.0), "0.0000000000");
    assert_eq!(liberty::number(0.0143656), "0.01436560000");
    assert_eq!(liberty::number(25.0), "25.00000000");
    assert_eq!(liberty::number(-2.5e-7), "-0.0000002500000000");
}

#[test]
fn combinational_cells_are_unchanged() {
    let mut data = library();
    data.cells.retain(|cell| cell.sequential.is_none());
    let text = liberty::write(&data).replace(
        &format!("/* keslice {} */", env!("CARGO_PKG_VERSION")),
        "/* keslice VERSION */",
    );
    let before = std::fs::read_to_string(root().join("tests/cases/made_up_combinational.lib")).unwrap();
    assert!(text == before, "the combinational library differs from tests/cases/made_up_combinational.lib");

    // the flop adds its own groups and templates, and leaves the others alone
    let whole = liberty::write(&library());
    let flop_at = whole.find("\n    cell (\"ke12_dff_1\")").unwrap();
    let inverter_at = text.find("\n    cell (").unwrap();
    assert_eq!(&whole[whole.find("\n    cell (").unwrap()..flop_at], &text[inverter_at..text.len() - 2]);
}

#[test]
fn flop_holds_its_state_and_checks() {
    let text = liberty::write(&library());
    let cell = &text[text.find("cell (\"ke12_dff_1\")").unwrap()..];
    assert!(cell.starts_with("cell (\"ke12_dff_1\") {\n        /* setup and hold at a 10% rise in clock to Q */\n"));
    assert!(cell.contains("        ff (\"IQ\", \"IQN\") {\n            clocked_on : \"CLK\";\n            next_state : \"D\";\n        }\n"));
    for line in [
        "clock : \"true\";",
        "min_pulse_width_high : 0.2100000000;",
        "min_pulse_width_low : 0.2800000000;",
        "function : \"IQ\";",
        "function : \"IQN\";",
    ] {
        assert!(cell.contains(line), "no {}", line);
    }
    assert_eq!(cell.matches("clock : ").count(), 1);
    // CLK and D accept no transition past the constraint tables' last index, and no other pin
    // of the library states one of its own
    for pin in ["CLK", "D"] {
        let start = cell.find(&format!("pin (\"{}\")", pin)).unwrap();
        let end = start + cell[start..].find("related_power_pin").unwrap();
        assert!(cell[start..end].contains("max_transition : 0.5000000000;"), "{}: {}", pin, &cell[start..end]);
    }
    assert_eq!(text.matches(" max_transition : ").count(), 2);
    assert_eq!(cell.matches("timing_type : \"rising_edge\";").count(), 2);
    assert_eq!(cell.matches("timing_sense : \"non_unate\";").count(), 2);
    assert_eq!(cell.matches("timing_type : \"setup_rising\";").count(), 1);
    assert_eq!(cell.matches("timing_type : \"hold_rising\";").count(), 1);
    assert_eq!(cell.matches("rise_constraint (\"constraint_1\")").count(), 2);

    // the checks sit in the data pin
    let data = &cell[cell.find("pin (\"D\")").unwrap()..cell.find("pin (\"Q\")").unwrap()];
    assert!(data.contains("related_pin : \"CLK\";"), "{}", data);
    assert!(data.contains("setup_rising") && data.contains("hold_rising"), "{}", data);

    let template = "    lu_table_template (\"constraint_1\") {\n        variable_1 : \"related_pin_transition\";\n        \
                    variable_2 : \"constrained_pin_transition\";\n";
    assert!(text.contains(template), "no constraint template");
    assert_eq!(text.matches("lu_table_template (\"constraint_").count(), 1);
}

#[test]
fn reader_takes_edge_arcs_and_checks() {
    let cells = liberty::read_delays(&liberty::write(&library())).unwrap();
    let expected = flop();
    let read = cells.iter().find(|cell| cell.name == "ke12_dff_1").unwrap();
    assert_eq!(read.arcs.len(), 2);
    for (arc, made) in read.arcs.iter().zip(&expected.arcs) {
        assert_eq!((arc.sense, arc.timing_type), (Sense::NonUnate, TimingType::RisingEdge));
        assert_eq!((&arc.related, &arc.output), (&made.related, &made.output));
        assert_eq!(arc.cell_rise.slews, made.cell_rise.slews);
    }
    assert_eq!(read.sequential, expected.sequential);
    assert_eq!(read.constraints.len(), 2);
    assert_eq!(read.constraints[0].kind, ConstraintKind::SetupRising);
    assert_eq!(read.constraints[1].kind, ConstraintKind::HoldRising);
    assert_eq!(read.constraints[1].pin, "D");
    assert_eq!(read.constraints[1].fall_constraint.loads, DATA_SLEWS.to_vec());
    let inverter = &cells[0];
    assert!(inverter.sequential.is_none() && inverter.constraints.is_empty());
    assert_eq!(inverter.arcs[0].timing_type, TimingType::Combinational);
}

// SPECIFY

#[test]
fn specify_holds_the_conditional_paths() {
    let data = library();
    let block = views::specify(&data.cells[1]);
    assert!(block.contains("if (!T0 && !T1) (A => Y) = ("), "{}", block);
    assert!(block.contains("if (T0 && !T1) (A => Y) = ("), "{}", block);
    assert_eq!(block.matches("(A => Y)").count(), 3, "{}", block);

    // inverter at slew 0.12 ns and load 0.008 pF
    let arc = &data.cells[0].arcs[0];
    let rise = arc.cell_rise.values[1][1];
    let fall = arc.cell_fall.values[1][1];
    let path = format!("(A => Y) = ({:.4}, {:.4});", rise, fall);
    assert!(views::specify(&data.cells[0]).contains(&path), "{}", path);
}

#[test]
fn specify_holds_the_edge_paths_and_checks() {
    let data = flop();
    let block = views::specify(&data);
    for output in ["Q", "Q_N"] {
        let arc = data.arcs.iter().find(|arc| arc.output == output).unwrap();
        let path = format!(
            "(posedge CLK => ({} : D)) = ({:.4}, {:.4});",
            output, arc.cell_rise.values[1][1], arc.cell_fall.values[1][1]
        );
        assert!(block.contains(&path), "no {} in\n{}", path, block);
    }

    // clock 0.12 ns and data 0.15 ns, the larger of data rising and falling
    let larger = |check: &Constraint| check.rise_constraint.values[1][1].max(check.fall_constraint.values[1][1]);
    let setup = format!("$setup(D, posedge CLK, {:.4});", larger(&data.constraints[0]));
    let hold = format!("$hold(posedge CLK, D, {:.4});", larger(&data.constraints[1]));
    assert!(block.contains(&setup), "no {} in\n{}", setup, block);
    assert!(block.contains(&hold), "no {} in\n{}", hold, block);
}

#[test]
fn flop_model_rewritten_reads_in_yosys_and_iverilog() {
    let folder = scratch("liberty_flop_model");
    let model = std::fs::read_to_string(root().join("cells/ke12_dff_1.v")).unwrap();
    let cells = liberty::read_delays(&liberty::write(&library())).unwrap();
    let data = cells.iter().find(|cell| cell.name == "ke12_dff_1").unwrap();
    let once = views::rewrite_model(&model, data, "lib/ke12__tt_025C_1v80.lib").unwrap();
    let twice = views::rewrite_model(&once, data, "lib/ke12__tt_025C_1v80.lib").unwrap();
    assert_eq!(once, twice);
    assert!(twice.contains("    always @(posedge CLK) Q <= D;\n"));
    assert_eq!(twice.matches("$setup(").count() + twice.matches("$hold(").count(), 2, "{}", twice);
    let path = folder.join("ke12_dff_1.v");
    std::fs::write(&path, &twice).unwrap();

    let yosys = Command::new("yosys")
        .arg("-q")
        .arg("-p")
        .arg(format!("read_verilog -specify {}; hierarchy -top ke12_dff_1", path.display()))
        .output()
        .expect("yosys runs");
    let log = format!("{}{}", String::from_utf8_lossy(&yosys.stdout), String::from_utf8_lossy(&yosys.stderr));
    assert!(yosys.status.success() && !log.contains("ERROR"), "{}", log);

    let iverilog = Command::new("iverilog")
        .arg("-gspecify")
        .arg("-o")
        .arg(folder.join("ke12_dff_1.vvp"))
        .arg(&path)
        .output()
        .expect("iverilog runs");
    let log = format!("{}{}", String::from_utf8_lossy(&iverilog.stdout), String::from_utf8_lossy(&iverilog.stderr));
    assert!(iverilog.status.success(), "{}", log);

    // Icarus parses $setup and $hold but does not simulate them, and says so
    let unexpected: Vec<&str> = log
        .lines()
        .filter(|line| !line.trim().is_empty() && !line.contains("Timing checks are not supported"))
        .collect();
    assert!(unexpected.is_empty(), "{}", log);
}

#[test]
fn edge_arc_without_state_fails() {
    let mut data = flop();
    data.sequential = None;
    let model = std::fs::read_to_string(root().join("cells/ke12_dff_1.v")).unwrap();
    let error = views::rewrite_model(&model, &data, "lib/x.lib").unwrap_err();
    assert!(error.contains("ke12_dff_1") && error.contains("ff state"), "{}", error);
}

#[test]
fn conditions_translate_to_verilog() {
    assert_eq!(views::verilog_condition("!T0&!T1").unwrap(), "!T0 && !T1");
    assert_eq!(views::verilog_condition("EN !(A0|A1)").unwrap(), "EN && !(A0 || A1)");
    assert_eq!(views::verilog_condition("(A+B)*C'").unwrap(), "(A || B) && !C");
    assert!(views::verilog_condition("A&(B").is_err());
}

#[test]
fn model_rewritten_twice_holds_one_block() {
    let data = library();
    let model = std::fs::read_to_string(root().join("cells/ke12_inv_1.v")).unwrap();
    let source = "lib/ke12__tt_025C_1v80.lib";
    let once = views::rewrite_model(&model, &data.cells[0], source).unwrap();
    let twice = views::rewrite_model(&once, &data.cells[0], source).unwrap();
    assert_eq!(once, twice);
    assert_eq!(twice.matches("specify\n").count(), 2, "{}", twice);
    assert_eq!(twice.matches("endmodule").count(), 1);
    assert!(twice.contains("generated by keslice views from lib/ke12__tt_025C_1v80.lib"));
    assert!(twice.contains("    assign Y = ~A;\n"));
    assert!(twice.find("endspecify").unwrap() < twice.find("endmodule").unwrap());
}

#[test]
fn model_without_endmodule_fails() {
    let data = library();
    let model = std::fs::read_to_string(root().join("cells/ke12_inv_1.v")).unwrap();
    let cut = model.replace("endmodule", "");
    let error = views::rewrite_model(&cut, &data.cells[0], "lib/x.lib").unwrap_err();
    assert!(error.contains("endmodule"), "{}", error);
}

// READERS

#[test]
fn opensta_reads_the_library() {
    let path = written("liberty_sta");
    let script = path.with_file_name("read.tcl");
    std::fs::write(
        &script,
        format!(
            "read_liberty {}\nputs \"cells [llength [get_lib_cells ke12__tt_025C_1v80/*]]\"\n",
            path.display()
        ),
    )
    .unwrap();
    let run = Command::new("sta").arg("-no_init").arg("-exit").arg(&script).output().expect("sta runs");
    let log = format!("{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    assert!(run.status.success(), "{}", log);
    assert!(!log.contains("Warning") && !log.contains("Error"), "{}", log);
    assert!(log.contains("cells 3"), "{}", log);
}

#[test]
fn yosys_reads_the_library() {
    let path = written("liberty_yosys");
    let run = Command::new("yosys")
        .arg("-q")
        .arg("-p")
        .arg(format!("read_liberty -lib {}", path.display()))
        .output()
        .expect("yosys runs");
    let log = format!("{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    assert!(run.status.success(), "{}", log);
    assert!(!log.contains("ERROR"), "{}", log);
}

#[test]
fn a_table_value_that_is_not_a_finite_number_fails() {
    let table = |values: &str| {
        let text = format!(
            "library (\"made_up\") {{ cell (\"made_up_inv_1\") {{ cell_rise (\"del_1\") {{ index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\"); values ({}); }} }} }}",
            values
        );
        let library = keslice::liberty::parse(&text).unwrap();
        let group = library.children("cell").next().unwrap().children("cell_rise").next().unwrap().clone();
        keslice::liberty::read_table(&group, "made_up_inv_1 cell_rise")
    };
    assert!(table("\"0.02, 0.03\", \"0.04, 0.05\"").is_ok());
    for bad in ["\"0.02, nan\", \"0.04, 0.05\"", "\"0.02, inf\", \"0.04, 0.05\"", "\"0.02, 0.O3\", \"0.04, 0.05\""] {
        let error = table(bad).unwrap_err();
        assert!(error.contains("is not a number"), "{}", error);
    }
}
