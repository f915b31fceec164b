#![allow(dead_code)]

use std::path::PathBuf;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn kit() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit"))
}

/// An empty folder of the test's own under target/test-scratch.
pub fn scratch(name: &str) -> PathBuf {
    let folder = root().join("target/test-scratch").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The figures that sign-off's last run of a bench printed at one corner, from its folder under
/// build/signoff/ke12. `make check` runs sign-off before the step tests, which take a bench's
/// figures at its own step from there and simulate only the halved step.
pub fn signoff_figures(bench: &str, corner: &str) -> std::collections::BTreeMap<String, f64> {
    let folder = root().join("build/signoff/ke12/spec").join(bench).join(corner);
    let log = ["run.log", "command.log"]
        .iter()
        .map(|name| folder.join(name))
        .find(|path| path.is_file())
        .unwrap_or_else(|| panic!("no run of bench {} at {} in {}; run `signoff run signoff/ke12.toml` first", bench, corner, folder.display()));
    let text = std::fs::read_to_string(&log).unwrap();
    keslice::bench::steps::figures(&text).unwrap_or_else(|error| panic!("{}: {}", log.display(), error))
}
