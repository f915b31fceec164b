use std::path::PathBuf;
use std::process::ExitCode;

use std::collections::BTreeMap;

use keslice::template::{Template, DEFAULT_PATH};
use keslice::bench::{chain, sampling, slow_clock, taps};
use keslice::{cell_views, cells, char, libdiff, liberty, row_tap_pitch, slice, slice_draw, tech, views, write_views, Outputs, View};

const USAGE: &str = "usage: keslice cells [--template FILE] [--gds DIR] [--lef DIR] [CELL ...]
       keslice pitch [--template FILE]
       keslice char [--lib DIR] [--extracted DIR] [--work DIR] [--limits FILE] [--corner NAME ...] [CELL ...]
       keslice chain [--lib DIR] [--extracted DIR] [--work DIR] [--limits FILE]
       keslice views [--liberty FILE] [--verilog DIR]
       keslice taps GDS
       keslice sampling [--workers N] [--lib DIR] [--extracted DIR]
       keslice slow-clock [--workers N] [--lib DIR]
       keslice slice [--slices N] [--model FILE] [--answer FILE] [--work COUNT]
       keslice libdiff OLD NEW [--reference REF]";

struct Options {
    template: PathBuf,
    gds: PathBuf,
    lef: PathBuf,
    lib: PathBuf,
    extracted: PathBuf,
    work: PathBuf,
    limits: PathBuf,
    liberty: PathBuf,
    verilog: PathBuf,
    corners: Vec<String>,
    cells: Vec<String>,
}

fn options(command: &str, arguments: &[String]) -> Result<Options, String> {
    let mut options = Options {
        template: PathBuf::from(DEFAULT_PATH),
        gds: PathBuf::from("build/gds"),
        lef: PathBuf::from("lef"),
        lib: PathBuf::from("lib"),
        extracted: PathBuf::from("build/extracted"),
        work: char::default_work(),
        limits: PathBuf::from("signoff/ke12.limits.toml"),
        liberty: PathBuf::from("lib/ke12__tt_025C_1v80.lib"),
        verilog: PathBuf::from("cells"),
        corners: Vec::new(),
        cells: Vec::new(),
    };
    if command == "chain" {
        options.lib = PathBuf::from("build/lib");
        options.work = chain::default_work();
    }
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
            "--lib" => options.lib = value("--lib")?,
            "--extracted" => options.extracted = value("--extracted")?,
            "--work" => options.work = value("--work")?,
            "--limits" => options.limits = value("--limits")?,
            "--liberty" => options.liberty = value("--liberty")?,
            "--verilog" => options.verilog = value("--verilog")?,
            "--corner" => options.corners.push(value("--corner")?.display().to_string()),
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
    if matches!(command.as_str(), "--help" | "-h" | "help") {
        println!("{}", USAGE);
        return Ok(());
    }
    if command == "slice" {
        return slice::run(rest);
    }
    if command == "sampling" {
        return sampling::command(rest);
    }
    if command == "slow-clock" {
        return slow_clock::command(rest);
    }
    if command == "libdiff" {
        return libdiff::command(rest);
    }
    let mut options = options(command, rest)?;
    match command.as_str() {
        "cells" => {
            tech::check_against_kit(&kit()?)?;
            let template = Template::load(&options.template)?;
            if options.cells.is_empty() {
                options.cells = cells::NAMES.iter().chain(slice_draw::NAMES).map(|name| name.to_string()).collect();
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
        "char" => characterise(&options),
        "chain" => chain_check(&options),
        "views" => specify(&options),
        "taps" => tie_figures(&options),
        other => Err(format!("unknown command {}\n{}", other, USAGE)),
    }
}

/// Characterises the combinational cells at every corner of the specification and writes one
/// Liberty file per corner.
fn characterise(options: &Options) -> Result<(), String> {
    let kit = kit()?;
    let template = Template::load(&options.template)?;
    let mut corners = char::corners(&options.limits)?;
    if !options.corners.is_empty() {
        for name in &options.corners {
            if !corners.iter().any(|corner| &corner.name == name) {
                return Err(format!("{} has no corner {}", options.limits.display(), name));
            }
        }
        corners.retain(|corner| options.corners.contains(&corner.name));
    }
    let mut specs = char::cells::combinational();
    let mut flops = char::seq::flops();
    if !options.cells.is_empty() {
        for name in &options.cells {
            if !specs.iter().any(|spec| &spec.name == name) && !flops.iter().any(|flop| &flop.name == name) {
                return Err(format!("no characterisation is set up for cell '{}'", name));
            }
        }
        specs.retain(|spec| options.cells.contains(&spec.name));
        flops.retain(|flop| options.cells.contains(&flop.name));
    }

    let mut areas = BTreeMap::new();
    let names: Vec<String> = specs.iter().map(|spec| spec.name.clone()).chain(flops.iter().map(|flop| flop.name.clone())).collect();
    for name in &names {
        let cell = cells::build(name, &template)?;
        areas.insert(name.clone(), cell.width as f64 * cell.height as f64 / 1.0e6);
    }

    let workers = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let started = std::time::Instant::now();
    let (libraries, sessions, times) = char::characterise(&kit, &corners, &specs, &flops, &options.extracted, &options.work, &areas, workers)?;
    for library in &libraries {
        for cell in &library.cells {
            for note in &cell.notes {
                println!("{} at {}: {}", cell.name, library.corner.name, note);
            }
        }
    }
    println!(
        "characterised {} cells at {} corners in {} ngspice sessions on {} workers, {:.1} s",
        names.len(),
        corners.len(),
        sessions,
        workers,
        started.elapsed().as_secs_f64()
    );
    println!(
        "session times {:.1} s in all, the longest {:.1} s ({})",
        times.total, times.longest, times.longest_name
    );

    let views: Vec<View> = libraries
        .iter()
        .map(|library| View {
            path: options.lib.join(format!("{}.lib", library.name())),
            bytes: liberty::write(library).into_bytes(),
        })
        .collect();
    write_views(&views)?;
    for view in &views {
        println!("wrote {}", view.path.display());
    }
    Ok(())
}

/// Runs the chain check of the Liberty at every corner and prints its figures. No size of error
/// fails it, only a chain that cannot run.
fn chain_check(options: &Options) -> Result<(), String> {
    if !options.cells.is_empty() || !options.corners.is_empty() {
        return Err(format!("chain takes no cell or corner\n{}", USAGE));
    }
    let kit = kit()?;
    let corners = char::corners(&options.limits)?;
    let chains = chain::chains();
    let started = std::time::Instant::now();
    let figures = chain::check(&kit, &corners, &chains, &options.lib, &options.extracted, &options.work, chain::WORKERS)?;
    print!("{}", chain::report(&figures));
    println!(
        "ran {} chains of {} stages at {} corners on {} workers, {:.1} s",
        chains.len(),
        chain::STAGES,
        corners.len(),
        chain::WORKERS,
        started.elapsed().as_secs_f64()
    );
    Ok(())
}

/// Writes the specify blocks of the Verilog models from the typical Liberty.
fn specify(options: &Options) -> Result<(), String> {
    let text = std::fs::read_to_string(&options.liberty)
        .map_err(|error| format!("{}: {}", options.liberty.display(), error))?;
    let cells = liberty::read_delays(&text).map_err(|error| format!("{}: {}", options.liberty.display(), error))?;
    let source = options.liberty.display().to_string();
    let mut updated = Vec::new();
    for cell in &cells {
        let path = options.verilog.join(format!("{}.v", cell.name));
        let model = std::fs::read_to_string(&path).map_err(|error| format!("{}: {}", path.display(), error))?;
        let rewritten = views::rewrite_model(&model, cell, &source).map_err(|error| format!("{}: {}", path.display(), error))?;
        updated.push(View {
            path,
            bytes: rewritten.into_bytes(),
        });
    }
    write_views(&updated)?;
    for view in &updated {
        println!("wrote {}", view.path.display());
    }
    Ok(())
}

/// Prints the resistance of each tap's path from its met1 rail to the tap, as sign-off reads figures.
fn tie_figures(options: &Options) -> Result<(), String> {
    let [gds] = options.cells.as_slice() else {
        return Err(format!("taps takes exactly one GDS file\n{}", USAGE));
    };
    let values = taps::read_kit_values(&taps::tech_file(&kit()?))?;
    let ties = taps::read_ties(std::path::Path::new(gds), &values)?;
    for (prefix, path) in [("vpwr_nwell", &ties.nwell), ("vgnd_substrate", &ties.substrate)] {
        println!("{}_mcon_ohm = {:.3}", prefix, path.mcon_ohm);
        println!("{}_strap_ohm = {:.3}", prefix, path.strap_ohm);
        println!("{}_licon_ohm = {:.3}", prefix, path.licon_ohm);
        println!("{}_ohm = {:.3}", prefix, path.ohm());
    }
    Ok(())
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
