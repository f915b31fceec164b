pub mod cells;
pub mod char;
pub mod gds;
pub mod layout;
pub mod lef;
pub mod liberty;
pub mod taps;
pub mod tech;
pub mod template;
pub mod views;

use std::path::{Path, PathBuf};

use layout::{Cell, CellClass};
use tech::Layer;
use template::Template;

/// Where `keslice cells` writes, relative to the project's root.
pub struct Outputs {
    pub gds: PathBuf,
    pub lef: PathBuf,
}

/// A file to write once every view has been made.
pub struct View {
    pub path: PathBuf,
    pub bytes: Vec<u8>,
}

/// Smallest distance from a logic cell's side to its diffusion, over every logic cell.
pub fn diffusion_offset(cells: &[Cell]) -> Result<i32, String> {
    cells
        .iter()
        .filter(|cell| cell.class == CellClass::Core)
        .flat_map(|cell| {
            cell.on(Layer::Diff)
                .map(move |shape| shape.rect.x0.min(cell.width - shape.rect.x1))
        })
        .max()
        .ok_or_else(|| "no logic cell with diffusion to derive the tap pitch from".to_string())
}

/// The tap pitch of the row, from the template and the drawn tap and logic cells.
pub fn row_tap_pitch(template: &Template) -> Result<i32, String> {
    let mut cells = Vec::new();
    for name in cells::NAMES {
        cells.push(cells::build(name, template)?);
    }
    let tap = cells
        .iter()
        .find(|cell| cell.class == CellClass::WellTap)
        .ok_or("no tap cell")?;
    template::tap_pitch(template, tap.width, diffusion_offset(&cells)?)
}

/// Every view of the named cells, made in memory so that a failure leaves no file half-written.
pub fn cell_views(template: &Template, names: &[String], outputs: &Outputs) -> Result<Vec<View>, String> {
    let mut views = Vec::new();
    for name in names {
        let cell = cells::build(name, template)?;
        views.push(View {
            path: outputs.gds.join(format!("{}.gds", name)),
            bytes: gds::to_bytes(&cell)?,
        });
        views.push(View {
            path: outputs.lef.join(format!("{}.lef", name)),
            bytes: lef::to_string(&lef::abstract_of(&cell, template), name)?.into_bytes(),
        });
    }
    views.push(View {
        path: outputs.lef.join(format!("{}.lef", "ke12_site")),
        bytes: lef::to_string(&lef::site(template), "ke12_site")?.into_bytes(),
    });
    Ok(views)
}

/// Writes each view through a temporary file in its own folder.
pub fn write_views(views: &[View]) -> Result<(), String> {
    for view in views {
        let folder = view.path.parent().unwrap_or(Path::new("."));
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {}", folder.display(), error))?;
        let name = view.path.file_name().and_then(|name| name.to_str()).unwrap_or("view");
        let temporary = folder.join(format!(".{}.partial", name));
        std::fs::write(&temporary, &view.bytes)
            .map_err(|error| format!("{}: {}", temporary.display(), error))?;
        std::fs::rename(&temporary, &view.path)
            .map_err(|error| format!("{}: {}", view.path.display(), error))?;
    }
    Ok(())
}
