pub mod chain;
pub mod sampling;
pub mod slow_clock;
pub mod steps;
pub mod taps;

use std::path::PathBuf;

/// What sign-off hands a command bench for one corner, from its SIGNOFF_ variables.
#[derive(Clone, Debug)]
pub struct SignoffRun {
    pub corner: String,
    pub vdd: f64,
    pub header: PathBuf,  // models, .temp and .param vdd
    pub netlist: PathBuf, // the cell under test
    pub folder: PathBuf,
}

impl SignoffRun {
    pub fn from_environment(usage: &str) -> Result<SignoffRun, String> {
        SignoffRun::from_variables(|name| std::env::var(name).ok(), usage)
    }

    pub fn from_variables(lookup: impl Fn(&str) -> Option<String>, usage: &str) -> Result<SignoffRun, String> {
        let variable = |name: &str| match lookup(name) {
            Some(value) if !value.is_empty() => Ok(value),
            _ => Err(format!("{} is not set\n{}", name, usage)),
        };
        let vdd = variable("SIGNOFF_VDD")?;
        Ok(SignoffRun {
            corner: variable("SIGNOFF_CORNER")?,
            vdd: vdd.parse().map_err(|_| format!("SIGNOFF_VDD '{}' is not a number", vdd))?,
            header: PathBuf::from(variable("SIGNOFF_HEADER")?),
            netlist: PathBuf::from(variable("SIGNOFF_NETLIST")?),
            folder: PathBuf::from(variable("SIGNOFF_DIR")?),
        })
    }
}

/// A command bench's arguments: `--workers N`, by default one per core, and a folder for each
/// named option.
pub fn bench_arguments(arguments: &[String], usage: &str, folders: &mut [(&str, &mut PathBuf)]) -> Result<usize, String> {
    let mut workers = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        let known = word == "--workers" || folders.iter().any(|(name, _)| name == word);
        if !known {
            return Err(format!("unknown argument {}\n{}", word, usage));
        }
        let value = words.next().ok_or_else(|| format!("{} needs a value\n{}", word, usage))?;
        if word == "--workers" {
            workers = match value.parse::<usize>() {
                Ok(count) if count > 0 => count,
                _ => return Err(format!("--workers takes a positive count\n{}", usage)),
            };
        } else if let Some((_, folder)) = folders.iter_mut().find(|(name, _)| name == word) {
            **folder = PathBuf::from(value);
        }
    }
    Ok(workers)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn words(line: &str) -> Vec<String> {
        line.split_whitespace().map(str::to_string).collect()
    }

    #[test]
    fn arguments_set_the_workers_and_folders() {
        let mut lib = PathBuf::from("build/lib");
        let workers = bench_arguments(&words("--lib other --workers 3"), "usage", &mut [("--lib", &mut lib)]).unwrap();
        assert_eq!((workers, lib), (3, PathBuf::from("other")));
    }

    #[test]
    fn an_unknown_missing_or_garbled_argument_fails() {
        let mut lib = PathBuf::from("build/lib");
        for line in ["--extracted x", "--lib", "--workers 0", "--workers two", "--workers"] {
            assert!(bench_arguments(&words(line), "usage", &mut [("--lib", &mut lib)]).is_err(), "{}", line);
        }
    }

    fn lookup(unset: &'static str, vdd: &'static str) -> impl Fn(&str) -> Option<String> {
        move |name: &str| {
            let value = match name {
                "SIGNOFF_VDD" => vdd,
                "SIGNOFF_CORNER" => "tt_025C_1v80",
                _ => "some/path",
            };
            (name != unset).then(|| value.to_string())
        }
    }

    #[test]
    fn signoff_variables_are_read_and_a_missing_or_garbled_one_fails() {
        let run = SignoffRun::from_variables(lookup("", "1.8"), "usage").unwrap();
        assert_eq!((run.corner.as_str(), run.vdd), ("tt_025C_1v80", 1.8));
        for name in ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"] {
            let error = SignoffRun::from_variables(lookup(name, "1.8"), "usage").unwrap_err();
            assert!(error.starts_with(&format!("{} is not set", name)), "{}", error);
        }
        assert!(SignoffRun::from_variables(lookup("", "1.8V"), "usage").is_err());
    }
}
