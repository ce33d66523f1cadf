use crate::layout::draw::{cut_array, TOPVIA1_CELL};
use crate::layout::gds::{Array, Cell, Rect};
use crate::layout::rules::{Layers, Rules};
use anyhow::{bail, Result};

/// A square cap_cmim unit of `side`, its MIM at the unit cell's origin.
#[derive(Clone, Copy, Debug)]
pub struct MimUnit {
    pub side: i32,
}

impl MimUnit {
    pub fn new(side: i32, rules: &Rules) -> Result<MimUnit> {
        let um = side as f64 / 1000.0;
        if side < rules.MIM_a {
            bail!("a MIM unit of {um} um is narrower than MIM.a");
        }
        if um * um > rules.MIM_g {
            bail!("a MIM unit of {um} um holds {:.0} um2, over MIM.g", um * um);
        }
        Ok(MimUnit { side })
    }

    /// The unit cell's name, which carries the side so that units of other sizes never share it.
    pub fn name(&self) -> String {
        format!("ldo_cmim_{}", self.side)
    }

    /// The MIM and the top plate on TopMetal1, which covers it exactly.
    pub fn top_plate(&self) -> Rect {
        Rect::new(0, 0, self.side, self.side)
    }

    /// The bottom plate on Metal5, MIM.c around the MIM.
    pub fn bottom_plate(&self, rules: &Rules) -> Rect {
        self.top_plate().grow(rules.MIM_c)
    }

    /// The unit cell: MIM, both plates and a TopVia1 field between the MIM and TopMetal1. The
    /// field keeps TV1.d inside the top plate, which is more than MIM.d asks of the MIM.
    pub fn cell(&self, layers: &Layers, rules: &Rules) -> Result<Cell> {
        let r = rules;
        let mut cell = Cell::new(&self.name());
        cell.rect(layers.mim, self.top_plate());
        cell.rect(layers.metal5, self.bottom_plate(r));
        cell.rect(layers.topmetal1, self.top_plate());
        let field = self.top_plate().grow(-r.TV1_d.max(r.MIM_d));
        cut_array(&mut cell, TOPVIA1_CELL, r.TV1_a, r.TV1_b, field, r)?;
        Ok(cell)
    }

    /// Pitch of placed units whose bottom plates stand `gap` apart.
    pub fn pitch(&self, gap: i32, rules: &Rules) -> i32 {
        self.bottom_plate(rules).width() + gap
    }

    /// Places `count` units in rows of `columns` from the lower left corner (x, y), as one
    /// array for the full rows and one for the rest, and returns the MIM of every unit placed.
    pub fn place(&self, cell: &mut Cell, count: u32, columns: u32, x: i32, y: i32, gap: i32, rules: &Rules) -> Result<Vec<Rect>> {
        if count == 0 || columns == 0 {
            bail!("no MIM unit to place in {}", cell.name);
        }
        let pitch = self.pitch(gap, rules);
        let full_rows = count / columns;
        let rest = count % columns;
        let mut placed = Vec::new();
        let mut place = |cell: &mut Cell, columns: u32, rows: u32, y: i32| {
            cell.arrays.push(Array {
                cell: self.name(),
                x,
                y,
                columns: columns as i16,
                rows: rows as i16,
                pitch_x: pitch,
                pitch_y: pitch,
            });
            for row in 0..rows as i32 {
                for column in 0..columns as i32 {
                    let (dx, dy) = (x + column * pitch, y + row * pitch);
                    placed.push(Rect::new(dx, dy, dx + self.side, dy + self.side));
                }
            }
        };
        if full_rows > 0 {
            place(cell, columns.min(count), full_rows, y);
        }
        if rest > 0 {
            place(cell, rest, 1, y + full_rows as i32 * pitch);
        }
        Ok(placed)
    }
}
