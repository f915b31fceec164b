use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

use super::models::SPICEINIT;

/// One ngspice session: a deck in a folder of its own.
#[derive(Clone, Debug)]
pub struct Session {
    pub name: String, // CELL/SESSION/CORNER, for messages
    pub folder: PathBuf,
    pub deck: String,
}

/// Values that a session printed, by (row, column, key).
pub type Values = BTreeMap<(usize, usize, String), f64>;

/// Lines of an ngspice log that make its results worthless.
fn is_error(line: &str) -> bool {
    let trimmed = line.trim_start();
    let lower = trimmed.to_ascii_lowercase();
    lower.starts_with("error")
        || lower.starts_with("fatal")
        || lower.contains("simulation(s) aborted")
        || lower.contains("timestep too small")
        || lower.contains("no such vector")
        || lower.contains("no such command")
        || lower.contains("unable to open")
        || (lower.contains("meas") && lower.contains("failed"))
}

/// Reads the `ks ROW COLUMN KEY VALUE` lines of a session's output. Any error line, and any
/// `ks` line that does not parse, fails the session with its line.
pub fn parse(name: &str, output: &str) -> Result<Values, String> {
    let mut values = Values::new();
    for line in output.lines() {
        if is_error(line) {
            return Err(format!("{}: ngspice reported '{}'", name, line.trim()));
        }
        let Some(rest) = line.trim().strip_prefix("ks ") else {
            continue;
        };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let parsed = match words.as_slice() {
            [row, column, key, value] => match (row.parse::<usize>(), column.parse::<usize>(), value.parse::<f64>()) {
                (Ok(row), Ok(column), Ok(value)) if value.is_finite() => Some((row, column, key.to_string(), value)),
                _ => None,
            },
            _ => None,
        };
        let Some((row, column, key, value)) = parsed else {
            return Err(format!("{}: unparsed output line '{}'", name, line.trim()));
        };
        values.insert((row, column, key), value);
    }
    Ok(values)
}

/// Runs one session with one ngspice thread in its folder, and parses what it printed.
pub fn run_one(session: &Session) -> Result<Values, String> {
    let _ = std::fs::remove_dir_all(&session.folder);
    std::fs::create_dir_all(&session.folder).map_err(|error| format!("{}: {}", session.folder.display(), error))?;
    std::fs::write(session.folder.join(".spiceinit"), SPICEINIT).map_err(|error| error.to_string())?;
    std::fs::write(session.folder.join("deck.sp"), &session.deck).map_err(|error| error.to_string())?;

    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&session.folder)
        .env("SPICE_USERINIT_DIR", &session.folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("{}: cannot start ngspice: {}", session.name, error))?;
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    let _ = std::fs::write(session.folder.join("ngspice.out"), &text);
    let values = parse(&session.name, &text)?;
    if !output.status.success() {
        return Err(format!("{}: ngspice exited with {}", session.name, output.status));
    }
    if values.is_empty() {
        return Err(format!("{}: ngspice printed no values", session.name));
    }
    Ok(values)
}

/// The progress line of a finished session: count, cell, arc, corner and its time.
pub fn progress_line(done: usize, total: usize, name: &str, seconds: f64, failed: bool) -> String {
    let mut parts = name.splitn(3, '/');
    let cell = parts.next().unwrap_or(name);
    let arc = parts.next().unwrap_or("-");
    let corner = parts.next().unwrap_or("-");
    let state = if failed { "failed" } else { "done" };
    format!("session {}/{} {} {} {} {} in {:.1} s", done, total, cell, arc, corner, state, seconds)
}

/// Runs every session in a pool of `workers` threads, printing a line as each ends. The first
/// failure is returned, named.
pub fn run_all(sessions: &[Session], workers: usize) -> Result<Vec<Values>, String> {
    Ok(run_timed(sessions, workers)?.0)
}

/// What the sessions of one pool took: the sum of their times, and the longest with its name.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Times {
    pub total: f64,
    pub longest: f64,
    pub longest_name: String,
}

impl Times {
    fn add(&mut self, name: &str, seconds: f64) {
        self.total += seconds;
        if seconds > self.longest {
            self.longest = seconds;
            self.longest_name = name.to_string();
        }
    }
}

/// As `run_all`, with the sessions' times. Each session runs one ngspice thread, so their sum is
/// close to the processor time that the pool used.
pub fn run_timed(sessions: &[Session], workers: usize) -> Result<(Vec<Values>, Times), String> {
    let queue = Mutex::new((0..sessions.len()).collect::<Vec<_>>());
    let times = Mutex::new(Times::default());
    let results: Mutex<Vec<Option<Result<Values, String>>>> = Mutex::new(vec![None; sessions.len()]);
    let finished = Mutex::new(0usize);
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|| loop {
                let Some(index) = queue.lock().unwrap().pop() else {
                    break;
                };
                let started = std::time::Instant::now();
                let result = run_one(&sessions[index]);
                let failed = result.is_err();
                times.lock().unwrap().add(&sessions[index].name, started.elapsed().as_secs_f64());
                {
                    let mut done = finished.lock().unwrap();
                    *done += 1;
                    let line = progress_line(*done, sessions.len(), &sessions[index].name, started.elapsed().as_secs_f64(), failed);
                    println!("{}", line);
                }
                results.lock().unwrap()[index] = Some(result);
                if failed {
                    queue.lock().unwrap().clear();
                }
            });
        }
    });
    let results = results.into_inner().unwrap();
    if let Some(Some(Err(error))) = results.iter().find(|result| matches!(result, Some(Err(_)))) {
        return Err(error.clone());
    }
    let mut values = Vec::new();
    for (index, result) in results.into_iter().enumerate() {
        match result {
            Some(Ok(found)) => values.push(found),
            _ => return Err(format!("{}: not run", sessions[index].name)),
        }
    }
    Ok((values, times.into_inner().unwrap()))
}

pub fn folder(root: &Path, corner: &str, cell: &str, session: &str) -> PathBuf {
    root.join(corner).join(cell).join(session)
}

#[cfg(test)]
mod tests {
    use super::{progress_line, Times};

    #[test]
    fn times_keep_the_longest_in_either_order() {
        for order in [[("short", 2.0), ("long", 5.0)], [("long", 5.0), ("short", 2.0)]] {
            let mut times = Times::default();
            for (name, seconds) in order {
                times.add(name, seconds);
            }
            assert_eq!(times.total, 7.0);
            assert_eq!((times.longest, times.longest_name.as_str()), (5.0, "long"));
        }
    }

    #[test]
    fn progress_names_cell_arc_and_corner() {
        let line = progress_line(3, 62, "ke12_inv_1/A_Y/tt_025C_1v80", 0.42, false);
        assert_eq!(line, "session 3/62 ke12_inv_1 A_Y tt_025C_1v80 done in 0.4 s");
    }

    #[test]
    fn progress_of_a_failed_or_unnamed_session() {
        assert_eq!(progress_line(1, 2, "odd", 1.0, true), "session 1/2 odd - - failed in 1.0 s");
    }
}
