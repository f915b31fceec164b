pub mod bench;
pub mod cells;
pub mod char;
pub mod gds;
pub mod layout;
pub mod lef;
pub mod libdiff;
pub mod liberty;
pub mod slice;
pub mod slice_draw;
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

/// Narrowest tap diffusion of a tap cell, across the row. The pitch must hold for the nwell
/// tap and the substrate tap alike.
pub fn tap_diffusion_width(tap: &Cell) -> Result<i32, String> {
    tap.on(Layer::Tap)
        .map(|shape| shape.rect.width())
        .min()
        .ok_or_else(|| format!("{} has no tap diffusion to derive the tap pitch from", tap.name))
}

/// The tap pitch of the row, from the template and the drawn tap cell.
pub fn row_tap_pitch(template: &Template) -> Result<i32, String> {
    let tap = cells::NAMES
        .iter()
        .map(|name| cells::build(name, template))
        .collect::<Result<Vec<Cell>, String>>()?
        .into_iter()
        .find(|cell| cell.class == CellClass::WellTap)
        .ok_or("no tap cell")?;
    template::tap_pitch(template, tap_diffusion_width(&tap)?)
}

/// A row cell or a block, by name.
pub fn build(name: &str, template: &Template) -> Result<Cell, String> {
    if slice_draw::NAMES.contains(&name) {
        slice_draw::build(name, template)
    } else {
        cells::build(name, template)
    }
}

/// Every view of the named cells, made in memory so that a failure leaves no file half-written.
pub fn cell_views(template: &Template, names: &[String], outputs: &Outputs) -> Result<Vec<View>, String> {
    let mut views = Vec::new();
    for name in names {
        let cell = build(name, template)?;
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
