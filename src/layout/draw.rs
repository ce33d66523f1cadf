use super::gds::{Array, Cell, Rect};
use super::rules::{Layers, Rules};
use anyhow::{bail, Result};

pub const CONTACT_CELL: &str = "ldo_contact";
pub const VIA1_CELL: &str = "ldo_via1";

pub fn contact_cell(layers: &Layers, rules: &Rules) -> Cell {
    let mut cell = Cell::new(CONTACT_CELL);
    cell.rect(layers.cont, Rect::new(0, 0, rules.Cnt_a, rules.Cnt_a));
    cell
}

pub fn via1_cell(layers: &Layers, rules: &Rules) -> Cell {
    let mut cell = Cell::new(VIA1_CELL);
    cell.rect(layers.via1, Rect::new(0, 0, rules.V1_a, rules.V1_a));
    cell
}

/// Places as many cuts of `size` as fit in `region` at `space`, centred on the grid.
pub fn cut_array(
    cell: &mut Cell,
    subcell: &str,
    size: i32,
    space: i32,
    region: Rect,
    rules: &Rules,
) -> Result<(i16, i16)> {
    let pitch = size + space;
    let columns = (region.width() + space) / pitch;
    let rows = (region.height() + space) / pitch;
    if columns < 1 || rows < 1 {
        bail!("no {subcell} fits in {:?} in {}", region, cell.name);
    }
    let span_x = columns * pitch - space;
    let span_y = rows * pitch - space;
    let x = region.x0 + rules.snap_down((region.width() - span_x) / 2);
    let y = region.y0 + rules.snap_down((region.height() - span_y) / 2);
    cell.arrays.push(Array {
        cell: subcell.to_string(),
        x,
        y,
        columns: columns as i16,
        rows: rows as i16,
        pitch_x: pitch,
        pitch_y: pitch,
    });
    Ok((columns as i16, rows as i16))
}

/// Height of a Metal2 track that holds one Via1 with M2.c1 above and below.
pub fn track_height(rules: &Rules) -> i32 {
    rules.V1_a + 2 * rules.M2_c1
}

/// Via1 where a Metal1 stripe spanning `x` crosses a Metal2 track spanning `y`, kept M2.c1
/// inside the track.
pub fn via1_on_track(cell: &mut Cell, x: (i32, i32), y: (i32, i32), rules: &Rules) -> Result<(i16, i16)> {
    let region = Rect::new(x.0, y.0 + rules.M2_c1, x.1, y.1 - rules.M2_c1);
    cut_array(cell, VIA1_CELL, rules.V1_a, rules.V1_b, region, rules)
}

/// A Metal2 pad over Metal1, joined to it by Via1 and labelled as the port `name`.
pub fn port_pad(cell: &mut Cell, pad: Rect, name: &str, layers: &Layers, rules: &Rules) -> Result<()> {
    cell.rect(layers.metal2, pad);
    via1_on_track(cell, (pad.x0, pad.x1), (pad.y0, pad.y1), rules)?;
    let (x, y) = pad.centre();
    cell.label(layers.metal2_text, name, rules.snap_down(x), rules.snap_down(y));
    Ok(())
}
