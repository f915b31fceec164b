use std::fmt::Write;
use std::path::Path;

use super::cells::{ArcSpec, CellSpec};
use super::model::{Corner, Sense};

/// Ports of a subcircuit, read from its `.subckt` line.
pub fn subckt_ports(netlist: &Path, cell: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(netlist).map_err(|error| {
        format!(
            "{}: cannot read the extracted netlist of {} ({}); run `signoff extract signoff/ke12.toml {}` first",
            netlist.display(),
            cell,
            error,
            cell
        )
    })?;
    let mut joined = String::new();
    let mut inside = false;
    for line in text.lines() {
        let trimmed = line.trim();
        if inside {
            if let Some(rest) = trimmed.strip_prefix('+') {
                joined.push(' ');
                joined.push_str(rest);
                continue;
            }
            break;
        }
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            joined = words[2..].join(" ");
            inside = true;
        }
    }
    if !inside {
        return Err(format!("{} holds no subcircuit {}", netlist.display(), cell));
    }
    Ok(joined.split_whitespace().filter(|word| !word.contains('=')).map(str::to_string).collect())
}

fn node(port: &str, output: &str) -> String {
    match port {
        "VGND" | "VNB" => "0".to_string(),
        "VPWR" | "VPB" => "vpwr".to_string(),
        _ if port == output => "out".to_string(),
        _ => format!("in_{}", port.to_ascii_lowercase()),
    }
}

pub(crate) fn header(title: &str, cards: &[String], corner: &Corner, netlist: &Path) -> String {
    let mut deck = format!("* keslice char: {}\n", title);
    for card in cards {
        deck.push_str(card);
        deck.push('\n');
    }
    deck.push_str(".options klu\n");
    let _ = writeln!(deck, ".temp {}", corner.temp);
    let _ = writeln!(deck, ".param vdd={}", corner.vdd);
    let _ = writeln!(deck, ".include \"{}\"", netlist.display());
    let _ = writeln!(deck, "VPWR vpwr 0 {{vdd}}");
    deck
}

fn instance(ports: &[String], cell: &CellSpec) -> String {
    let nodes: Vec<String> = ports.iter().map(|port| node(port, &cell.output)).collect();
    format!("X0 {} {}\n", nodes.join(" "), cell.name)
}

/// Times of one point: the input ramp (0% to 100%), the two edges and the end, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    pub ramp: f64,
    pub first: f64,
    pub second: f64,
    pub stop: f64,
    pub max_step: f64,
}

/// Slews are 20% to 80% of a straight ramp, so the whole ramp is the slew over 0.6. Each edge
/// is given 0.5 ns and ten output time constants of the weakest drive to settle after its
/// ramp, so the state on each side of it is static when its leakage is read. The largest step
/// is a twentieth of the ramp within 1 to 10 ps. A step that followed the slow output of a fast
/// input into a large load moved that point's internal energy by about half (ke12_inv_4 at
/// 0.01 ns into 0.56 pF), because the input edge's own current spike sets it.
pub fn timing(slew_ns: f64, load_pf: f64, drive_kohm: f64) -> Timing {
    let ramp = slew_ns * 1e-9 / 0.6;
    let settle = 0.5e-9 + 10.0 * drive_kohm * 1e3 * (load_pf + 0.005) * 1e-12;
    let first = 0.2e-9;
    let second = first + ramp + settle;
    let stop = second + ramp + settle;
    let max_step = (ramp / 20.0).clamp(1e-12, 10e-12);
    Timing { ramp, first, second, stop, max_step }
}

fn input_sources(deck: &mut String, cell: &CellSpec, related: &str, side: &[(String, bool)]) {
    for input in &cell.inputs {
        let name = input.to_ascii_lowercase();
        if input == related {
            let _ = writeln!(
                deck,
                "V{0} in_{0} 0 pwl(0 0 {{t1}} 0 {{t1+tramp}} {{vdd}} {{t2}} {{vdd}} {{t2+tramp}} 0)",
                name
            );
        } else {
            let level = side.iter().find(|(other, _)| other == input).map(|(_, level)| *level).unwrap_or(false);
            let _ = writeln!(deck, "V{0} in_{0} 0 {1}", name, if level { "{vdd}" } else { "0" });
        }
    }
}

/// One session for one arc: every table point, both input edges, in one ngspice run.
pub fn arc_deck(cell: &CellSpec, arc: &ArcSpec, corner: &Corner, cards: &[String], netlist: &Path, ports: &[String]) -> String {
    let title = format!("{} {} at {}", cell.name, arc.label, corner.name);
    let mut deck = header(&title, cards, corner, netlist);
    let start = timing(cell.slews[0], cell.loads[0], cell.drive_kohm);
    let _ = writeln!(
        deck,
        ".param tramp={:e} cload={:e} t1={:e} t2={:e}",
        start.ramp, cell.loads[0] * 1e-12, start.first, start.second
    );
    input_sources(&mut deck, cell, &arc.related, &arc.side);
    deck.push_str(&instance(ports, cell));
    deck.push_str("CLOAD out 0 {cload}\n");

    let vdd = corner.vdd;
    let half = vdd / 2.0;
    let (low, high) = (0.2 * vdd, 0.8 * vdd);
    let related = format!("v(in_{})", arc.related.to_ascii_lowercase());
    let source = format!("i(v{})", arc.related.to_ascii_lowercase());
    let (first_out, second_out) = match arc.sense {
        Sense::Negative => ("fall", "rise"),
        Sense::Positive | Sense::NonUnate => ("rise", "fall"),
    };

    deck.push_str(".control\n");
    for (i, slew) in cell.slews.iter().enumerate() {
        for (j, load) in cell.loads.iter().enumerate() {
            let t = timing(*slew, *load, cell.drive_kohm);
            let _ = writeln!(deck, "alterparam tramp={:e}", t.ramp);
            let _ = writeln!(deck, "alterparam cload={:e}", load * 1e-12);
            let _ = writeln!(deck, "alterparam t1={:e}", t.first);
            let _ = writeln!(deck, "alterparam t2={:e}", t.second);
            deck.push_str("reset\n");
            let _ = writeln!(deck, "tran {:e} {:e} 0 {:e}", t.max_step, t.stop, t.max_step);

            for (edge, input_edge, out) in [("first", "rise", first_out), ("second", "fall", second_out)] {
                let (from, to) = if out == "rise" { (low, high) } else { (high, low) };
                let (start, end) = if edge == "first" { (t.first, t.second) } else { (t.second, t.stop) };
                let middle = start + t.ramp / 2.0;
                let before = start - 20e-12;
                let after = end - 5e-12;
                let _ = writeln!(deck, "meas tran delay_{edge} trig {related} val={half} {input_edge}=1 targ v(out) val={half} {out}=1");
                let _ = writeln!(deck, "meas tran slew_{edge} trig v(out) val={from} {out}=1 targ v(out) val={to} {out}=1");
                let _ = writeln!(deck, "meas tran input_{edge} integ {source} from={before:e} to={after:e}");
                let load_energy = if out == "rise" { load * 1e-12 * vdd * vdd } else { 0.0 };
                energy_lines(&mut deck, edge, before, middle, after, vdd, load_energy);
                let _ = writeln!(deck, "let capacitance_{edge} = abs(input_{edge})/{vdd}");
                for key in ["delay", "slew", "energy", "capacitance"] {
                    let _ = writeln!(deck, "echo \"ks {i} {j} {key}_{edge} $&{key}_{edge}\"");
                }
            }
        }
    }
    deck.push_str("quit\n.endc\n.end\n");
    deck
}

/// Lines that give an edge's internal energy: the supply energy over the window from `before`
/// to `after`, less the leakage of the state on each side of the input's 50% point at
/// `middle`, and less the load's CV2 where the supply charges it.
pub(crate) fn energy_lines(deck: &mut String, label: &str, before: f64, middle: f64, after: f64, vdd: f64, load_energy: f64) {
    let _ = writeln!(deck, "meas tran charge_{label} integ i(vpwr) from={before:e} to={after:e}");
    let _ = writeln!(deck, "meas tran leak_before_{label} find i(vpwr) at={before:e}");
    let _ = writeln!(deck, "meas tran leak_after_{label} find i(vpwr) at={after:e}");
    let _ = writeln!(
        deck,
        "let energy_{label} = -{vdd}*(charge_{label} - leak_before_{label}*{:e} - leak_after_{label}*{:e}) - {load_energy:e}",
        middle - before,
        after - middle
    );
}

/// One session for the input capacitance of a pin with no arc, at one slew and load.
pub fn pin_deck(cell: &CellSpec, pin: &str, corner: &Corner, cards: &[String], netlist: &Path, ports: &[String]) -> String {
    let title = format!("{} capacitance of {} at {}", cell.name, pin, corner.name);
    let mut deck = header(&title, cards, corner, netlist);
    let t = timing(cell.slews[2], cell.loads[2], cell.drive_kohm);
    let _ = writeln!(deck, ".param tramp={:e} t1={:e} t2={:e}", t.ramp, t.first, t.second);
    input_sources(&mut deck, cell, pin, &[]);
    deck.push_str(&instance(ports, cell));
    let _ = writeln!(deck, "CLOAD out 0 {:e}", cell.loads[2] * 1e-12);
    let source = format!("i(v{})", pin.to_ascii_lowercase());
    let vdd = corner.vdd;
    deck.push_str(".control\n");
    let _ = writeln!(deck, "tran {:e} {:e} 0 {:e}", t.max_step, t.stop, t.max_step);
    for (edge, start, end) in [("first", t.first, t.second), ("second", t.second, t.stop)] {
        let _ = writeln!(deck, "meas tran input_{edge} integ {source} from={:e} to={:e}", start - 20e-12, end - 5e-12);
        let _ = writeln!(deck, "let capacitance_{edge} = abs(input_{edge})/{vdd}");
        let _ = writeln!(deck, "echo \"ks 2 2 capacitance_{edge} $&capacitance_{edge}\"");
    }
    deck.push_str("quit\n.endc\n.end\n");
    deck
}

/// Every input state of the cell, as levels in input order.
pub fn states(cell: &CellSpec) -> Vec<Vec<bool>> {
    let count = cell.inputs.len();
    (0..1usize << count)
        .map(|state| (0..count).map(|bit| state >> bit & 1 == 1).collect())
        .collect()
}

/// One session for the leakage of every input state, by an operating point each. The sources are
/// altered in place, because a reset between states costs more than the operating point.
pub fn leakage_deck(cell: &CellSpec, corner: &Corner, cards: &[String], netlist: &Path, ports: &[String]) -> String {
    let title = format!("{} leakage at {}", cell.name, corner.name);
    let mut deck = header(&title, cards, corner, netlist);
    for input in &cell.inputs {
        let _ = writeln!(deck, "V{0} in_{0} 0 0", input.to_ascii_lowercase());
    }
    deck.push_str(&instance(ports, cell));
    deck.push_str(".control\n");
    for (index, state) in states(cell).iter().enumerate() {
        for (input, level) in cell.inputs.iter().zip(state) {
            let _ = writeln!(deck, "alter @v{}[dc] = {}", input.to_ascii_lowercase(), if *level { corner.vdd } else { 0.0 });
        }
        deck.push_str("op\n");
        let _ = writeln!(deck, "let power = -{}*i(vpwr)*1e9", corner.vdd);
        let _ = writeln!(deck, "echo \"ks {} 0 leakage $&power\"", index);
    }
    deck.push_str("quit\n.endc\n.end\n");
    deck
}
