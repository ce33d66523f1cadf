use crate::kit::Kit;
use crate::layout::{Array, Cell, Layer, Rect};
use anyhow::{bail, Result};

pub const CONTACT_CELL: &str = "ldo_contact";
pub const VIA1_CELL: &str = "ldo_via1";

/// The kit's layers that the generators draw on.
#[derive(Clone, Copy, Debug)]
pub struct Layers {
    pub activ: Layer,
    pub gatpoly: Layer,
    pub cont: Layer,
    pub metal1: Layer,
    pub via1: Layer,
    pub metal2: Layer,
    pub metal2_text: Layer,
    pub psd: Layer,
    pub nwell: Layer,
    pub thick_gate_ox: Layer,
}

impl Layers {
    pub fn of(kit: &Kit) -> Result<Layers> {
        Ok(Layers {
            activ: kit.layer("Activ.drawing")?,
            gatpoly: kit.layer("GatPoly.drawing")?,
            cont: kit.layer("Cont.drawing")?,
            metal1: kit.layer("Metal1.drawing")?,
            via1: kit.layer("Via1.drawing")?,
            metal2: kit.layer("Metal2.drawing")?,
            metal2_text: kit.layer("Metal2.text")?,
            psd: kit.layer("pSD.drawing")?,
            nwell: kit.layer("NWell.drawing")?,
            thick_gate_ox: kit.layer("ThickGateOx.drawing")?,
        })
    }
}

/// The design rules that the generators use, in nm, each read from the kit under its rule name.
#[allow(non_snake_case)]
pub struct Rules {
    pub Act_b: i32,
    pub Gat_a4: i32,
    pub Gat_a3: i32,
    pub Gat_c: i32,
    pub Gat_b: i32,
    pub Gat_d: i32,
    pub Cnt_a: i32,
    pub Cnt_b: i32,
    pub Cnt_c: i32,
    pub Cnt_d: i32,
    pub Cnt_e: i32,
    pub Cnt_f: i32,
    pub Cnt_g2: i32,
    pub M1_a: i32,
    pub M1_b: i32,
    pub M1_c1: i32,
    pub M1_e: i32,
    pub V1_a: i32,
    pub V1_b: i32,
    pub V1_b1: i32,
    pub V1_c1: i32,
    pub M2_a: i32,
    pub M2_b: i32,
    pub M2_c1: i32,
    pub M2_e: i32,
    pub pSD_c: i32,
    pub pSD_c1: i32,
    pub pSD_d1: i32,
    pub pSD_i1: i32,
    pub pSD_j1: i32,
    pub NW_c1: i32,
    pub NW_e1: i32,
    pub NW_f1: i32,
    pub TGO_a: i32,
    pub TGO_c: i32,
    pub LU_a: i32,
    pub LU_b: i32,
    pub grid: i32,
}

impl Rules {
    pub fn of(kit: &Kit) -> Result<Rules> {
        Ok(Rules {
            Act_b: kit.rule("Act.b")?,
            Gat_a4: kit.rule("Gat.a4")?,
            Gat_a3: kit.rule("Gat.a3")?,
            Gat_c: kit.rule("Gat.c")?,
            Gat_b: kit.rule("Gat.b")?,
            Gat_d: kit.rule("Gat.d")?,
            Cnt_a: kit.rule("Cnt.a")?,
            Cnt_b: kit.rule("Cnt.b")?,
            Cnt_c: kit.rule("Cnt.c")?,
            Cnt_d: kit.rule("Cnt.d")?,
            Cnt_e: kit.rule("Cnt.e")?,
            Cnt_f: kit.rule("Cnt.f")?,
            Cnt_g2: kit.rule("Cnt.g2")?,
            M1_a: kit.rule("M1.a")?,
            M1_b: kit.rule("M1.b")?,
            M1_c1: kit.rule("M1.c1")?,
            M1_e: kit.rule("M1.e")?,
            V1_a: kit.rule("V1.a")?,
            V1_b: kit.rule("V1.b")?,
            V1_b1: kit.rule("V1.b1")?,
            V1_c1: kit.rule("V1.c1")?,
            M2_a: kit.rule("M2.a")?,
            M2_b: kit.rule("M2.b")?,
            M2_c1: kit.rule("M2.c1")?,
            M2_e: kit.rule("M2.e")?,
            pSD_c: kit.rule("pSD.c")?,
            pSD_c1: kit.rule("pSD.c1")?,
            pSD_d1: kit.rule("pSD.d1")?,
            pSD_i1: kit.rule("pSD.i1")?,
            pSD_j1: kit.rule("pSD.j1")?,
            NW_c1: kit.rule("NW.c1")?,
            NW_e1: kit.rule("NW.e1")?,
            NW_f1: kit.rule("NW.f1")?,
            TGO_a: kit.rule("TGO.a")?,
            TGO_c: kit.rule("TGO.c")?,
            LU_a: kit.rule("LU.a")?,
            LU_b: kit.rule("LU.b")?,
            grid: kit.grid_nm,
        })
    }

    pub fn snap_down(&self, value: i32) -> i32 {
        value - value.rem_euclid(self.grid)
    }
}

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
