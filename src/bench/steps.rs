use std::collections::BTreeMap;

/// Largest move of any instant or delay, in ps, that halving a bench's time step may cause.
pub const LIMIT_PS: f64 = 0.25;

/// A deck with the time step and largest step of every `.tran` card and `tran` command divided
/// by `divisor`. A transient that states no largest step fails, because ngspice would then pick
/// one from the end time, which the deck does not hold.
pub fn scale_steps(deck: &str, divisor: f64) -> Result<String, String> {
    let mut lines = Vec::new();
    let mut found = 0;
    for line in deck.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let is_tran = words.first().is_some_and(|word| word.eq_ignore_ascii_case(".tran") || word.eq_ignore_ascii_case("tran"));
        if !is_tran {
            lines.push(line.to_string());
            continue;
        }
        if words.len() < 5 {
            return Err(format!("transient states no largest step: '{}'", line.trim()));
        }
        let mut scaled: Vec<String> = words.iter().map(|word| word.to_string()).collect();
        for index in [1, 4] {
            scaled[index] = format!("{:e}", spice_value(words[index])? / divisor);
        }
        lines.push(scaled.join(" "));
        found += 1;
    }
    if found == 0 {
        return Err("the deck runs no transient".to_string());
    }
    Ok(lines.join("\n") + "\n")
}

/// A SPICE number with its scale suffix, as a plain number.
pub fn spice_value(text: &str) -> Result<f64, String> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (number, suffix) = lower.split_at(split);
    let scale = match suffix.trim_end_matches('s') {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        _ => return Err(format!("unparsed SPICE number '{}'", text)),
    };
    let value: f64 = number.parse().map_err(|_| format!("unparsed SPICE number '{}'", text))?;
    Ok(value * scale)
}

/// The `name = number` figures that a bench printed. An ngspice error line, a failed measure or
/// a figure that does not parse fails the run.
pub fn figures(output: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut found = BTreeMap::new();
    for line in output.lines() {
        let lower = line.trim_start().to_ascii_lowercase();
        if lower.starts_with("error") || lower.contains("timestep too small") || lower.contains("no such vector") || (lower.contains("meas") && lower.contains("failed")) {
            return Err(format!("ngspice reported '{}'", line.trim()));
        }
        // A figure is a line of exactly three words, `name = number`; measure results also
        // carry their trigger and target times and are not figures.
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 3 || words[1] != "=" {
            continue;
        }
        let name = words[0];
        if !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        let value: f64 = words[2]
            .parse()
            .ok()
            .filter(|value: &f64| value.is_finite())
            .ok_or_else(|| format!("unparsed figure '{}'", line.trim()))?;
        found.insert(name.to_string(), value);
    }
    if found.is_empty() {
        return Err("the bench printed no figure".to_string());
    }
    Ok(found)
}

/// The figure in ps that moved most between the bench at its own step and at half of it, with
/// the move. Every figure named in ps must be in both runs, and at least one must be.
pub fn largest_move(coarse: &BTreeMap<String, f64>, fine: &BTreeMap<String, f64>) -> Result<(String, f64), String> {
    let mut largest: Option<(String, f64)> = None;
    for (name, value) in coarse.iter().filter(|(name, _)| name.ends_with("_ps")) {
        let other = fine.get(name).ok_or_else(|| format!("{} is missing at the halved step", name))?;
        let moved = (value - other).abs();
        if largest.as_ref().map_or(true, |(_, most)| moved > *most) {
            largest = Some((name.clone(), moved));
        }
    }
    if let Some(name) = fine.keys().find(|name| name.ends_with("_ps") && !coarse.contains_key(*name)) {
        return Err(format!("{} is missing at the bench's own step", name));
    }
    largest.ok_or_else(|| "no figure in ps to compare".to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn map(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn steps_of_cards_and_commands_are_divided() {
        let deck = "* title\n.tran 1p 2.2n 0 1p\n.control\ntran 2p 4.5n 0 20p\n.endc\n";
        let scaled = scale_steps(deck, 2.0).unwrap();
        assert!(scaled.contains(".tran 5e-13 2.2n 0 5e-13\n"), "{}", scaled);
        assert!(scaled.contains("\ntran 1e-12 4.5n 0 1e-11\n"), "{}", scaled);
        assert!(scaled.starts_with("* title\n"));
    }

    #[test]
    fn a_transient_without_a_largest_step_fails() {
        assert!(scale_steps("* t\n.tran 1p 2.2n\n", 2.0).unwrap_err().contains("no largest step"));
        assert!(scale_steps("* t\nV1 a 0 1\n", 2.0).unwrap_err().contains("no transient"));
        assert!(scale_steps("* t\n.tran 1x 2n 0 1p\n", 2.0).unwrap_err().contains("unparsed"));
    }

    #[test]
    fn spice_numbers_with_suffixes() {
        let close = |text: &str, value: f64| (spice_value(text).unwrap() - value).abs() < 1e-6 * value;
        assert!(close("2.5p", 2.5e-12));
        assert!(close("1e-12", 1e-12));
        assert!(close("4.5ns", 4.5e-9));
        assert!(spice_value("meg").is_err());
        assert!(spice_value("").is_err());
    }

    #[test]
    fn figures_are_read_and_errors_fail() {
        let found = figures("noise\nfall_s              =  5.8e-11 targ=  3.7e-10 trig=  3.1e-10\nrise_code0_ps = 61.25\nfall_code0_ps = 58.5\n").unwrap();
        assert_eq!(found["rise_code0_ps"], 61.25);
        assert_eq!(found.len(), 2);
        assert!(figures("rise_code0_ps = nan\n").unwrap_err().contains("unparsed"));
        assert!(figures("rise_code0_ps = 61.2x\n").unwrap_err().contains("unparsed"));
        assert!(figures("Error: no such vector y\n").is_err());
        assert!(figures("meas tran rise failed!\nrise_ps = 1\n").is_err());
        assert!(figures("nothing printed\n").unwrap_err().contains("no figure"));
    }

    #[test]
    fn the_largest_move_in_either_order() {
        let coarse = map(&[("a_ps", 10.0), ("b_ps", 20.0), ("share_pct", 5.0)]);
        let fine = map(&[("a_ps", 10.1), ("b_ps", 20.3), ("share_pct", 9.0)]);
        let (name, moved) = largest_move(&coarse, &fine).unwrap();
        assert_eq!(name, "b_ps");
        assert!((moved - 0.3).abs() < 1e-9);
        let (name, moved) = largest_move(&fine, &coarse).unwrap();
        assert_eq!(name, "b_ps");
        assert!((moved - 0.3).abs() < 1e-9);

        let fine = map(&[("a_ps", 10.4), ("b_ps", 20.3)]);
        for (first, second) in [(&coarse, &fine), (&fine, &coarse)] {
            assert_eq!(largest_move(first, second).unwrap().0, "a_ps");
        }
    }

    #[test]
    fn a_move_just_past_the_limit_is_seen() {
        let coarse = map(&[("a_ps", 50.0)]);
        let under = map(&[("a_ps", 50.0 + LIMIT_PS - 0.001)]);
        let past = map(&[("a_ps", 50.0 + LIMIT_PS + 0.001)]);
        assert!(largest_move(&coarse, &under).unwrap().1 < LIMIT_PS);
        assert!(largest_move(&coarse, &past).unwrap().1 >= LIMIT_PS);
    }

    #[test]
    fn a_missing_figure_fails() {
        let coarse = map(&[("a_ps", 10.0), ("b_ps", 20.0)]);
        let fine = map(&[("a_ps", 10.0)]);
        assert!(largest_move(&coarse, &fine).unwrap_err().contains("b_ps"));
        assert!(largest_move(&fine, &coarse).unwrap_err().contains("b_ps"));
        assert!(largest_move(&map(&[("x_pct", 1.0)]), &map(&[("x_pct", 1.0)])).is_err());
    }
}
