use super::Drawn;
use crate::layout::current;
use crate::layout::draw::cut_cells;
use crate::layout::gds::{Cell, Library, Rect};
use crate::layout::ldo_pass::LOAD_UA;
use crate::layout::mim::MimUnit;
use crate::layout::rules::{Layers, Rules};
use crate::netlist::ldo_cout::{self, CELL};
use crate::sizing::{on_grid, Sizing};
use anyhow::{bail, Context, Result};

/// Units in a full row of the output capacitor.
pub const COLUMNS: u32 = 5;

/// Space between the bottom plates of two units, past M5.f between wide Metal5 plates; the top
/// plates then stand this plus twice MIM.c apart, past TM1.b.
pub const GAP_NM: i32 = 2000;

/// Width of the VOUT straps on TopMetal1 and the VSS straps on Metal5.
pub const STRAP_NM: i32 = 2000;

pub fn draw(sizing: &Sizing, layers: &Layers, rules: &Rules) -> Result<Drawn> {
    let r = rules;
    let output = sizing.capacitors.as_ref().context("the sizing has no capacitors; run `mesquite size`")?.output;
    let side = on_grid("capacitors.output.side_um", output.side_um, r.grid)?;
    let unit = MimUnit::new(side, r)?;
    if GAP_NM < r.M5_f || GAP_NM + 2 * r.MIM_c < r.TM1_b.max(r.MIM_b) {
        bail!("units {GAP_NM} nm apart break M5.f, TM1.b or MIM.b");
    }
    if STRAP_NM < r.TM1_a || 3 * STRAP_NM > side {
        bail!("straps of {STRAP_NM} nm break TM1.a or do not fit beside each other on a unit");
    }

    // UNITS
    let mut cell = Cell::new(CELL);
    let mims = unit.place(&mut cell, output.units, COLUMNS, 0, 0, GAP_NM, r)?;
    let pitch = unit.pitch(GAP_NM, r);

    // STRAPS
    // VOUT joins the top plates on TopMetal1 in the upper third of each unit and VSS the bottom
    // plates on Metal5 in the lower third, along each row and up the first column.
    let third = side / 3;
    let mut vout_straps = Vec::new();
    let mut vss_straps = Vec::new();
    for (k, a) in mims.iter().enumerate() {
        let right = mims.iter().find(|b| b.y0 == a.y0 && b.x0 == a.x0 + pitch);
        if let Some(b) = right {
            let y = a.y0 + 2 * third - STRAP_NM / 2;
            vout_straps.push(Rect::new(a.x1, y, b.x0, y + STRAP_NM));
            let y = a.y0 + third - STRAP_NM / 2;
            vss_straps.push(Rect::new(a.x1 + r.MIM_c, y, b.x0 - r.MIM_c, y + STRAP_NM));
        }
        let above = mims.iter().find(|b| b.x0 == a.x0 && b.y0 == a.y0 + pitch);
        if let (Some(b), 0) = (above, k as u32 % COLUMNS) {
            let x = a.x0 + 2 * third - STRAP_NM / 2;
            vout_straps.push(Rect::new(x, a.y1, x + STRAP_NM, b.y0));
            let x = a.x0 + third - STRAP_NM / 2;
            vss_straps.push(Rect::new(x, a.y1 + r.MIM_c, x + STRAP_NM, b.y0 - r.MIM_c));
        }
    }
    for strap in &vout_straps {
        cell.rect(layers.topmetal1, *strap);
    }
    for strap in &vss_straps {
        cell.rect(layers.metal5, *strap);
    }
    current::check("a VOUT strap", LOAD_UA, current::topmetal1_ua(STRAP_NM))?;
    current::check("a VSS strap", LOAD_UA, current::metal_ua(5, STRAP_NM)?)?;

    // PORTS
    let (Some(vout), Some(vss)) = (vout_straps.first(), vss_straps.first()) else {
        bail!("an output capacitor of one unit has no strap to label");
    };
    let (x, y) = vout.centre();
    cell.label(layers.topmetal1_text, "VOUT", r.snap_down(x), r.snap_down(y));
    let (x, y) = vss.centre();
    cell.label(layers.metal5_text, "VSS", r.snap_down(x), r.snap_down(y));

    let mut subcells = vec![unit.cell(layers, r)?];
    subcells.extend(cut_cells(layers, r).into_iter().filter(|c| c.name == crate::layout::draw::TOPVIA1_CELL));
    let library = Library { top: cell, subcells };
    Ok(Drawn { library, subcircuit: ldo_cout::subcircuit(sizing)? })
}
