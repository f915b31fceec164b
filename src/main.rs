use std::path::PathBuf;
use std::process::ExitCode;

use keslice::template::{Template, DEFAULT_PATH};
use keslice::{cell_views, cells, row_tap_pitch, tech, write_views, Outputs};

const USAGE: &str = "usage: keslice cells [--template FILE] [--gds DIR] [--lef DIR] [CELL ...]
       keslice pitch [--template FILE]";

struct Options {
    template: PathBuf,
    gds: PathBuf,
    lef: PathBuf,
    cells: Vec<String>,
}

fn options(arguments: &[String]) -> Result<Options, String> {
    let mut options = Options {
        template: PathBuf::from(DEFAULT_PATH),
        gds: PathBuf::from("build/gds"),
        lef: PathBuf::from("lef"),
        cells: Vec::new(),
    };
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        let mut value = |flag: &str| {
            words
                .next()
                .map(PathBuf::from)
                .ok_or_else(|| format!("{} needs a value", flag))
        };
        match word.as_str() {
            "--template" => options.template = value("--template")?,
            "--gds" => options.gds = value("--gds")?,
            "--lef" => options.lef = value("--lef")?,
            flag if flag.starts_with('-') => return Err(format!("unknown option {}\n{}", flag, USAGE)),
            name => options.cells.push(name.to_string()),
        }
    }
    Ok(options)
}

fn kit() -> Result<PathBuf, String> {
    let root = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set; it must name the folder that holds sky130A")?;
    let root = PathBuf::from(root);
    if !root.join("sky130A").is_dir() {
        return Err(format!("PDK_ROOT {} holds no sky130A", root.display()));
    }
    Ok(root)
}

fn run(arguments: &[String]) -> Result<(), String> {
    let (command, rest) = arguments.split_first().ok_or(USAGE)?;
    let mut options = options(rest)?;
    match command.as_str() {
        "cells" => {
            tech::check_against_kit(&kit()?)?;
            let template = Template::load(&options.template)?;
            if options.cells.is_empty() {
                options.cells = cells::NAMES.iter().map(|name| name.to_string()).collect();
            }
            let outputs = Outputs {
                gds: options.gds,
                lef: options.lef,
            };
            let views = cell_views(&template, &options.cells, &outputs)?;
            write_views(&views)?;
            for view in &views {
                println!("wrote {}", view.path.display());
            }
            Ok(())
        }
        "pitch" => {
            let template = Template::load(&options.template)?;
            let pitch = row_tap_pitch(&template)?;
            println!("{:.3}", pitch as f64 / 1000.0);
            Ok(())
        }
        other => Err(format!("unknown command {}\n{}", other, USAGE)),
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("keslice: {}", message);
            ExitCode::FAILURE
        }
    }
}
