use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::layout::{pin_purposes, Cell, Rect};

/// Every GDS is stamped with this date, so that two builds give the same bytes.
fn fixed_dates() -> GdsDateTimes {
    let stamp = NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|date| date.and_hms_opt(0, 0, 0))
        .expect("a valid date");
    GdsDateTimes {
        modified: stamp,
        accessed: stamp,
    }
}

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[
            (rect.x0, rect.y0),
            (rect.x1, rect.y0),
            (rect.x1, rect.y1),
            (rect.x0, rect.y1),
            (rect.x0, rect.y0),
        ]),
        ..Default::default()
    })
}

fn text(layer: (i16, i16), string: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer: layer.0,
        texttype: layer.1,
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

/// One library holding the cell, in nm database units.
pub fn library(cell: &Cell) -> GdsLibrary {
    let mut structure = GdsStruct::new(&cell.name);
    structure.dates = fixed_dates();

    for shape in &cell.shapes {
        structure.elems.push(boundary(shape.layer.gds(), &shape.rect));
    }

    for pin in &cell.pins {
        let (label, purpose) = pin_purposes(pin.layer);
        structure.elems.push(boundary(purpose.gds(), &pin.rect));
        let x = (pin.rect.x0 + pin.rect.x1) / 2;
        let y = (pin.rect.y0 + pin.rect.y1) / 2;
        structure.elems.push(text(label.gds(), &pin.name, x, y));
    }

    let mut library = GdsLibrary::new(&cell.name);
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library
}

pub fn to_bytes(cell: &Cell) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    library(cell)
        .write(&mut bytes)
        .map_err(|error| format!("{}: cannot write GDS: {:?}", cell.name, error))?;
    Ok(bytes)
}

pub fn from_bytes(bytes: &[u8]) -> Result<GdsLibrary, String> {
    GdsLibrary::from_bytes(bytes.to_vec()).map_err(|error| format!("cannot read GDS: {:?}", error))
}
