use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(x0: i32, y0: i32, x1: i32, y1: i32) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// A square or rectangle of size `width` by `height` centred on (x, y).
    pub fn centred(x: i32, y: i32, width: i32, height: i32) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    }

    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn grow(&self, x: i32, y: i32) -> Rect {
        Rect::new(self.x0 - x, self.y0 - y, self.x1 + x, self.y1 + y)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub use_: Use,
    pub layer: Layer,           // drawing layer the pin lies on
    pub rect: Rect,             // the pin shape, drawn on the pin purpose
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub width: i32,
    pub height: i32,
    pub class: CellClass,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellClass {
    Core,
    WellTap,
    Spacer,
    Block, // several row cells drawn as one macro, with its own tap
}

impl Cell {
    pub fn outline(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |shape| shape.layer == layer)
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }
}

/// The label and pin purposes of a drawing layer.
pub fn pin_purposes(layer: Layer) -> (Layer, Layer) {
    match layer {
        Layer::Li1 => (Layer::Li1Label, Layer::Li1Pin),
        Layer::Met1 => (Layer::Met1Label, Layer::Met1Pin),
        Layer::Met2 => (Layer::Met2Label, Layer::Met2Pin),
        Layer::Met3 => (Layer::Met3Label, Layer::Met3Pin),
        Layer::Nwell => (Layer::NwellLabel, Layer::NwellPin),
        _ => (Layer::PwellLabel, Layer::PwellPin),
    }
}
