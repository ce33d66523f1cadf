use anyhow::{bail, Result};
use gds21::{
    GdsArrayRef, GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem,
};

/// Largest GDS file that a generator may write, in bytes.
pub const FILE_LIMIT_BYTES: usize = 50_000;

pub type Layer = (i16, i16);

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(x0: i32, y0: i32, x1: i32, y1: i32) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: i32) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn centre(&self) -> (i32, i32) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    pub fn contains(&self, x: i32, y: i32) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    /// The rectangle turned by 180 degrees about the point (twice_x / 2, twice_y / 2).
    pub fn turned(&self, twice_x: i32, twice_y: i32) -> Rect {
        Rect::new(twice_x - self.x1, twice_y - self.y1, twice_x - self.x0, twice_y - self.y0)
    }

    /// Whether this rectangle holds `inner` with at least `margin` on every side.
    pub fn encloses(&self, inner: &Rect, margin: i32) -> bool {
        self.x0 <= inner.x0 - margin
            && self.y0 <= inner.y0 - margin
            && self.x1 >= inner.x1 + margin
            && self.y1 >= inner.y1 + margin
    }
}

/// A two-dimensional array of one subcell, written as a GDS AREF.
#[derive(Clone, Debug)]
pub struct Array {
    pub cell: String,
    pub x: i32,
    pub y: i32,
    pub columns: i16,
    pub rows: i16,
    pub pitch_x: i32,
    pub pitch_y: i32,
}

impl Array {
    /// The array turned by 180 degrees, for a subcell that is a square of `cut` at its origin.
    pub fn turned(&self, twice_x: i32, twice_y: i32, cut: i32) -> Array {
        let span_x = (self.columns as i32 - 1) * self.pitch_x + cut;
        let span_y = (self.rows as i32 - 1) * self.pitch_y + cut;
        Array { x: twice_x - self.x - span_x, y: twice_y - self.y - span_y, ..self.clone() }
    }
}

#[derive(Clone, Debug)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i32,
    pub y: i32,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub boxes: Vec<(Layer, Rect)>,
    pub arrays: Vec<Array>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.boxes.push((layer, rect));
    }

    pub fn label(&mut self, layer: Layer, text: &str, x: i32, y: i32) {
        self.labels.push(Label { layer, text: text.to_string(), x, y });
    }

    pub fn boxes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.boxes.iter().filter(move |(l, _)| *l == layer).map(|(_, r)| r)
    }
}

/// A top cell and the subcells that it places, written together into one GDS file.
#[derive(Clone, Debug)]
pub struct Library {
    pub top: Cell,
    pub subcells: Vec<Cell>,
}

impl Library {
    pub fn subcell(&self, name: &str) -> Option<&Cell> {
        self.subcells.iter().find(|c| c.name == name)
    }

    /// Every shape of the top cell with the arrays expanded at every level, for checks that
    /// read geometry.
    pub fn flat_boxes(&self) -> Result<Vec<(Layer, Rect)>> {
        let mut boxes = Vec::new();
        self.expand(&self.top, 0, 0, 0, &mut boxes)?;
        Ok(boxes)
    }

    fn expand(&self, cell: &Cell, dx: i32, dy: i32, depth: usize, boxes: &mut Vec<(Layer, Rect)>) -> Result<()> {
        if depth > 8 {
            bail!("{} nests its subcells more than 8 deep", self.top.name);
        }
        for (layer, r) in &cell.boxes {
            boxes.push((*layer, Rect::new(r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy)));
        }
        for array in &cell.arrays {
            let Some(sub) = self.subcell(&array.cell) else {
                bail!("{} places {}, which the library does not hold", cell.name, array.cell);
            };
            for column in 0..array.columns as i32 {
                for row in 0..array.rows as i32 {
                    let x = dx + array.x + column * array.pitch_x;
                    let y = dy + array.y + row * array.pitch_y;
                    self.expand(sub, x, y, depth + 1, boxes)?;
                }
            }
        }
        Ok(())
    }

    /// Coordinates that are off the grid, as text, for an error message.
    pub fn off_grid(&self, grid: i32) -> Vec<String> {
        let mut found = Vec::new();
        let off = |v: i32| v.rem_euclid(grid) != 0;
        for cell in std::iter::once(&self.top).chain(&self.subcells) {
            for (layer, r) in &cell.boxes {
                if [r.x0, r.y0, r.x1, r.y1].into_iter().any(off) {
                    found.push(format!("{} box {:?} on {:?}", cell.name, r, layer));
                }
            }
            for a in &cell.arrays {
                if [a.x, a.y, a.pitch_x, a.pitch_y].into_iter().any(off) {
                    found.push(format!("{} array of {} at ({}, {})", cell.name, a.cell, a.x, a.y));
                }
            }
            for l in &cell.labels {
                if off(l.x) || off(l.y) {
                    found.push(format!("{} label {} at ({}, {})", cell.name, l.text, l.x, l.y));
                }
            }
        }
        found
    }

    pub fn to_gds(&self) -> GdsLibrary {
        let mut library = GdsLibrary::new(&self.top.name);
        library.dates = fixed_dates();
        for cell in self.subcells.iter().chain(std::iter::once(&self.top)) {
            library.structs.push(to_struct(cell));
        }
        library
    }

    pub fn to_bytes(&self) -> Result<Vec<u8>> {
        let mut bytes = Vec::new();
        self.to_gds()
            .write(&mut bytes)
            .map_err(|e| anyhow::anyhow!("writing GDS of {}: {e:?}", self.top.name))?;
        Ok(bytes)
    }
}

/// Fails when a GDS file would exceed the file limit.
pub fn check_file_size(name: &str, bytes: &[u8]) -> Result<()> {
    if bytes.len() > FILE_LIMIT_BYTES {
        bail!(
            "{name}: {} bytes of GDS, over the limit of {FILE_LIMIT_BYTES}; draw contact fields as arrays",
            bytes.len()
        );
    }
    Ok(())
}

// Fixed dates keep rebuilt files equal byte for byte.
fn fixed_dates() -> GdsDateTimes {
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("a valid fixed date");
    GdsDateTimes { modified: epoch, accessed: epoch }
}

fn to_struct(cell: &Cell) -> GdsStruct {
    let mut s = GdsStruct::new(&cell.name);
    s.dates = fixed_dates();
    for (layer, r) in &cell.boxes {
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: layer.0,
            datatype: layer.1,
            xy: GdsPoint::vec(&[(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]),
            ..Default::default()
        }));
    }
    for a in &cell.arrays {
        s.elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
            name: a.cell.clone(),
            xy: [
                GdsPoint::new(a.x, a.y),
                GdsPoint::new(a.x + a.columns as i32 * a.pitch_x, a.y),
                GdsPoint::new(a.x, a.y + a.rows as i32 * a.pitch_y),
            ],
            cols: a.columns,
            rows: a.rows,
            ..Default::default()
        }));
    }
    for l in &cell.labels {
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer: l.layer.0,
            texttype: l.layer.1,
            xy: GdsPoint::new(l.x, l.y),
            ..Default::default()
        }));
    }
    s
}
