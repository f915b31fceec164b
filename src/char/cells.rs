use super::model::Sense;

/// A timing arc to characterise: the related input switches while every other input is held.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcSpec {
    pub label: String,           // session name, such as A_Y or A_Y_code2
    pub related: String,
    pub output: String,
    pub sense: Sense,
    pub side: Vec<(String, bool)>, // other inputs and their levels
    pub when: Option<String>,
}

/// What the characteriser needs to know of a combinational cell.
#[derive(Clone, Debug, PartialEq)]
pub struct CellSpec {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,      // Liberty syntax
    pub arcs: Vec<ArcSpec>,
    pub slews: Vec<f64>,       // ns, 20% to 80%
    pub loads: Vec<f64>,       // pF
    pub drive_kohm: f64,       // weakest output resistance at the slow corner with a quarter added, to size the settling time
    pub slowest_default: bool, // add an unconditional arc equal to the slowest conditional one
}

/// Seven points from `first` to `last` in geometric steps.
pub fn geometric(first: f64, last: f64) -> Vec<f64> {
    let ratio = (last / first).powf(1.0 / 6.0);
    (0..7).map(|index| round_sig(first * ratio.powi(index), 4)).collect()
}

fn round_sig(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits - 1 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|name| name.to_string()).collect()
}

fn arc(related: &str, sense: Sense, side: &[(&str, bool)], when: Option<String>, label: &str) -> ArcSpec {
    ArcSpec {
        label: label.to_string(),
        related: related.to_string(),
        output: "Y".to_string(),
        sense,
        side: side.iter().map(|(name, level)| (name.to_string(), *level)).collect(),
        when,
    }
}

/// Liberty condition for a set of input levels, such as "!T0&T1".
pub fn condition(levels: &[(String, bool)]) -> String {
    levels
        .iter()
        .map(|(name, level)| if *level { name.clone() } else { format!("!{}", name) })
        .collect::<Vec<_>>()
        .join("&")
}

/// The combinational cells that `keslice char` characterises, in Liberty order.
pub fn combinational() -> Vec<CellSpec> {
    let slews = geometric(0.01, 1.5);
    let mut cells = Vec::new();

    cells.push(CellSpec {
        name: "ke12_inv_1".into(),
        inputs: names(&["A"]),
        output: "Y".into(),
        function: "(!A)".into(),
        arcs: vec![arc("A", Sense::Negative, &[], None, "A_Y")],
        slews: slews.clone(),
        loads: geometric(0.0005, 0.18),
        drive_kohm: 6.0,
        slowest_default: false,
    });

    cells.push(CellSpec {
        name: "ke12_inv_4".into(),
        inputs: names(&["A"]),
        output: "Y".into(),
        function: "(!A)".into(),
        arcs: vec![arc("A", Sense::Negative, &[], None, "A_Y")],
        slews: slews.clone(),
        loads: geometric(0.0005, 0.56),
        drive_kohm: 2.0,
        slowest_default: false,
    });

    cells.push(CellSpec {
        name: "ke12_buf_2".into(),
        inputs: names(&["A"]),
        output: "X".into(),
        function: "(A)".into(),
        arcs: vec![ArcSpec { output: "X".into(), ..arc("A", Sense::Positive, &[], None, "A_X") }],
        slews: slews.clone(),
        loads: geometric(0.0005, 0.32),
        drive_kohm: 3.0,
        slowest_default: false,
    });

    cells.push(CellSpec {
        name: "ke12_nor2b_1".into(),
        inputs: names(&["A", "B_N"]),
        output: "Y".into(),
        function: "(!A&B_N)".into(),
        arcs: vec![
            arc("A", Sense::Negative, &[("B_N", true)], None, "A_Y"),
            arc("B_N", Sense::Positive, &[("A", false)], None, "B_N_Y"),
        ],
        slews: slews.clone(),
        loads: geometric(0.0005, 0.12),
        drive_kohm: 16.0,
        slowest_default: false,
    });

    let mut trim = Vec::new();
    for code in 0..4 {
        let side = vec![("T0".to_string(), code & 1 == 1), ("T1".to_string(), code & 2 == 2)];
        let when = Some(condition(&side));
        let side: Vec<(&str, bool)> = side.iter().map(|(name, level)| (name.as_str(), *level)).collect();
        trim.push(arc("A", Sense::Negative, &side, when, &format!("A_Y_code{}", code)));
    }
    cells.push(CellSpec {
        name: "ke12_dlytrim_1".into(),
        inputs: names(&["A", "T0", "T1"]),
        output: "Y".into(),
        function: "(!A)".into(),
        arcs: trim,
        slews: slews.clone(),
        loads: geometric(0.0005, 0.12),
        drive_kohm: 3.5,
        slowest_default: true,
    });

    let columns: Vec<String> = (0..8).map(|index| format!("A{}", index)).collect();
    let mut inputs = columns.clone();
    inputs.push("EN".into());
    let mut rom = Vec::new();
    for column in &columns {
        let mut side: Vec<(&str, bool)> = columns.iter().filter(|other| *other != column).map(|other| (other.as_str(), false)).collect();
        side.push(("EN", true));
        rom.push(arc(column, Sense::Negative, &side, None, &format!("{}_Y", column)));
    }
    let side: Vec<(&str, bool)> = columns.iter().map(|column| (column.as_str(), false)).collect();
    rom.push(arc("EN", Sense::Positive, &side, None, "EN_Y"));
    cells.push(CellSpec {
        name: "ke12_pnor8en_1".into(),
        inputs,
        output: "Y".into(),
        function: "(EN&!(A0|A1|A2|A3|A4|A5|A6|A7))".into(),
        arcs: rom,
        slews,
        loads: geometric(0.0005, 0.04),
        drive_kohm: 26.0,
        slowest_default: false,
    });

    cells
}
