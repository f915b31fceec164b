/// One corner of the specification, as the limits file states it.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,    // tt_025C_1v80
    pub process: String, // tt, ss, ff
    pub vdd: f64,        // V
    pub temp: f64,       // C
    pub res: String,     // typ, low, high
    pub cap: String,     // typ, low, high
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    NonUnate,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TimingType {
    Combinational,
    RisingEdge,
}

/// A table indexed by input transition (ns) and output load (pF).
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,       // index_1, ns
    pub loads: Vec<f64>,       // index_2, pF
    pub values: Vec<Vec<f64>>, // values[slew][load]
}

/// One timing arc with its internal energy, as measured.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcData {
    pub related: String,      // input pin
    pub output: String,       // output pin
    pub sense: Sense,
    pub timing_type: TimingType,
    pub when: Option<String>, // Liberty condition on the side inputs, None for an unconditional arc
    pub cell_rise: Table,     // ns, output rising
    pub cell_fall: Table,
    pub rise_transition: Table, // ns, 20% to 80%
    pub fall_transition: Table,
    pub rise_power: Table,    // pJ per output rise, leakage and the load's CV2 taken off
    pub fall_power: Table,
}

/// Internal energy of an input pin's own edges, indexed by its transition alone.
#[derive(Clone, Debug, PartialEq)]
pub struct InputPower {
    pub slews: Vec<f64>, // ns
    pub rise: Vec<f64>,  // pJ per rising edge, leakage taken off
    pub fall: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64, // pF
    pub fall_capacitance: f64,
    pub clock: bool,
    pub max_transition: Option<f64>,       // ns, where the pin's constraint tables end
    pub min_pulse_width_high: Option<f64>, // ns
    pub min_pulse_width_low: Option<f64>,
    pub power: Option<InputPower>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ConstraintKind {
    SetupRising,
    HoldRising,
}

/// Setup or hold of a data pin against the rising clock. Tables are indexed by the related
/// (clock) transition in `slews` and the constrained (data) transition in `loads`, both ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Constraint {
    pub related: String, // CLK
    pub pin: String,     // D
    pub kind: ConstraintKind,
    pub rise_constraint: Table, // data rising
    pub fall_constraint: Table, // data falling
}

/// The state of an edge-triggered flip-flop, as Liberty's ff group states it.
#[derive(Clone, Debug, PartialEq)]
pub struct Sequential {
    pub state: String,          // IQ
    pub state_inverted: String, // IQN
    pub clocked_on: String,     // CLK
    pub next_state: String,     // D
}

#[derive(Clone, Debug, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,   // Liberty syntax, such as "(!A)"
    pub max_capacitance: f64, // pF, the largest load characterised
}

#[derive(Clone, Debug, PartialEq)]
pub struct Leakage {
    pub when: String, // Liberty condition over every input
    pub power: f64,   // nW
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellData {
    pub name: String,
    pub area: f64, // um2, the LEF's width times height
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub arcs: Vec<ArcData>,
    pub leakage: Vec<Leakage>,
    pub sequential: Option<Sequential>,
    pub constraints: Vec<Constraint>,
    pub notes: Vec<String>, // written as comments in the cell's group
}

/// Everything that one Liberty file holds.
#[derive(Clone, Debug, PartialEq)]
pub struct LibraryData {
    pub corner: Corner,
    pub models: String,  // what the decks included, for the header
    pub version: String, // keslice's version
    pub cells: Vec<CellData>,
}

impl LibraryData {
    /// The library's name, as the file is named: ke12__tt_025C_1v80.
    pub fn name(&self) -> String {
        format!("ke12__{}", self.corner.name)
    }
}
