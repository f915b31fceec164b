use std::path::{Path, PathBuf};

use super::model::Corner;

/// The cards of the corner's section of the kit's combined model library, with whole paths
/// and the sections that it calls written out, so that a deck includes the files directly.
/// Loading the files this way takes about 0.4 s a session, against about 8 s through `.lib`.
pub fn section_cards(pdk_root: &Path, corner: &Corner) -> Result<Vec<String>, String> {
    let library = combined_library(pdk_root);
    let mut cards = Vec::new();
    section(&library, &corner.process, &mut cards, 0)?;

    // The kit pairs its passive corners with typical transistors only, so a corner with other
    // resistors and capacitors swaps them in by name.
    if corner.res != "typ" || corner.cap != "typ" {
        let text = cards.join("\n");
        if !text.contains("res_nom") {
            return Err(format!(
                "section {} of {} names no passive corner to replace",
                corner.process,
                library.display()
            ));
        }
        let text = text
            .replace("res_nom", &format!("res_{}", corner.res))
            .replace("cap_nom", &format!("cap_{}", corner.cap))
            .replace("res_typical__cap_typical", &format!("res_{}__cap_{}", corner.res, corner.cap));
        cards = text.lines().map(str::to_string).collect();
    }
    Ok(cards)
}

pub fn combined_library(pdk_root: &Path) -> PathBuf {
    pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice")
}

fn section(path: &Path, name: &str, cards: &mut Vec<String>, depth: usize) -> Result<(), String> {
    if depth > 8 {
        return Err(format!("{}: sections nest too deep at {}", path.display(), name));
    }
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {}", path.display(), error))?;
    let folder = path.parent().unwrap_or(Path::new("."));

    let mut inside = false;
    let mut found = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().map(|word| word.trim_matches(|c| c == '"' || c == '\'')).collect();
        if !inside {
            if words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1] == name {
                inside = true;
                found = true;
            }
            continue;
        }
        if words.first().is_some_and(|word| word.eq_ignore_ascii_case(".endl")) {
            break;
        }
        match words.first().map(|word| word.to_ascii_lowercase()) {
            Some(word) if word == ".lib" && words.len() >= 3 => section(&folder.join(words[1]), words[2], cards, depth + 1)?,
            Some(word) if word == ".include" && words.len() >= 2 => {
                cards.push(format!(".include \"{}\"", folder.join(words[1]).display()))
            }
            Some(word) if word.starts_with('.') => cards.push(line.trim().to_string()),
            _ => {}
        }
    }
    if !found {
        return Err(format!("{} has no section {}", path.display(), name));
    }
    Ok(())
}

/// Start-up lines that every session folder gets as its .spiceinit, as the kit's spinit sets them.
pub const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n";
