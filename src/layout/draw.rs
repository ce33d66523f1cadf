use super::gds::{Array, Cell, Rect};
use super::rules::{Layers, Rules};
use anyhow::{bail, Result};

pub const CONTACT_CELL: &str = "ldo_contact";
pub const VIA1_CELL: &str = "ldo_via1";

pub fn contact_cell(layers: &Layers, rules: &Rules) -> Cell {
    cut_cell(CONTACT_CELL, layers.cont, rules.Cnt_a)
}

pub fn via1_cell(layers: &Layers, rules: &Rules) -> Cell {
    cut_cell(VIA1_CELL, layers.via1, rules.V1_a)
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

pub const VIA2_CELL: &str = "ldo_via2";
pub const VIA3_CELL: &str = "ldo_via3";
pub const VIA4_CELL: &str = "ldo_via4";
pub const TOPVIA1_CELL: &str = "ldo_topvia1";

/// A cell of one square cut at its origin.
pub fn cut_cell(name: &str, layer: super::gds::Layer, size: i32) -> Cell {
    let mut cell = Cell::new(name);
    cell.rect(layer, Rect::new(0, 0, size, size));
    cell
}

/// The metals from Metal1 up, in the order of the stack.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Metal {
    M1,
    M2,
    M3,
    M4,
    M5,
    TopMetal1,
}

impl Metal {
    const ALL: [Metal; 6] = [Metal::M1, Metal::M2, Metal::M3, Metal::M4, Metal::M5, Metal::TopMetal1];

    pub fn layer(&self, layers: &Layers) -> super::gds::Layer {
        match self {
            Metal::M1 => layers.metal1,
            Metal::M2 => layers.metal2,
            Metal::M3 => layers.metal3,
            Metal::M4 => layers.metal4,
            Metal::M5 => layers.metal5,
            Metal::TopMetal1 => layers.topmetal1,
        }
    }

    /// The cut from this metal to the next: its cell, size, space in an array, and the
    /// enclosure that both metals keep around it.
    fn cut_up(&self, r: &Rules) -> Option<(&'static str, i32, i32, i32)> {
        match self {
            Metal::M1 => Some((VIA1_CELL, r.V1_a, r.V1_b1, r.V1_c1.max(r.M2_c1))),
            Metal::M2 => Some((VIA2_CELL, r.V2_a, r.V2_b1, r.V2_c1.max(r.M3_c1))),
            Metal::M3 => Some((VIA3_CELL, r.V3_a, r.V3_b1, r.V3_c1.max(r.M4_c1))),
            Metal::M4 => Some((VIA4_CELL, r.V4_a, r.V4_b1, r.V4_c1.max(r.M5_c1))),
            Metal::M5 => Some((TOPVIA1_CELL, r.TV1_a, r.TV1_b, r.TV1_c.max(r.TV1_d))),
            Metal::TopMetal1 => None,
        }
    }
}

/// The one-cut cells that `stack` places.
pub fn cut_cells(layers: &Layers, rules: &Rules) -> Vec<Cell> {
    vec![
        cut_cell(VIA2_CELL, layers.via2, rules.V2_a),
        cut_cell(VIA3_CELL, layers.via3, rules.V3_a),
        cut_cell(VIA4_CELL, layers.via4, rules.V4_a),
        cut_cell(TOPVIA1_CELL, layers.topvia1, rules.TV1_a),
    ]
}

/// A pad of `region` on every metal from `from` to `to`, joined by a cut field between each
/// two, at the wider space that the rules ask of fields larger than three by three cuts.
pub fn stack(cell: &mut Cell, region: Rect, from: Metal, to: Metal, layers: &Layers, rules: &Rules) -> Result<()> {
    if to == Metal::TopMetal1 && (region.width() < rules.TM1_a || region.height() < rules.TM1_a) {
        bail!("a stack to TopMetal1 of {:?} is narrower than TM1.a in {}", region, cell.name);
    }
    for metal in Metal::ALL.into_iter().filter(|m| *m >= from && *m <= to) {
        cell.rect(metal.layer(layers), region);
        if metal == to {
            break;
        }
        let (subcell, size, space, enclosure) = metal.cut_up(rules).expect("a metal below the top");
        cut_array(cell, subcell, size, space, region.grow(-enclosure), rules)?;
    }
    Ok(())
}
