use crate::layout::draw::{cut_array, CONTACT_CELL};
use crate::layout::gds::{Cell, Rect};
use crate::layout::rules::{Layers, Rules};
use anyhow::{bail, Result};

/// One straight rhigh unit: a PolyRes body of `width` by `length` under SalBlock, with a
/// contacted GatPoly head at each end.
#[derive(Clone, Copy, Debug)]
pub struct Rhigh {
    pub width: i32,
    pub length: i32,
}

/// Where a drawn unit's terminals are.
#[derive(Clone, Copy, Debug)]
pub struct Heads {
    pub body: Rect,
    /// The Metal1 pads over the head contacts, below and above the body.
    pub bottom: Rect,
    pub top: Rect,
}

impl Rhigh {
    pub fn new(width: i32, length: i32, rules: &Rules) -> Result<Rhigh> {
        let r = rules;
        if width < r.Rhi_a {
            bail!("an rhigh unit of {width} nm is narrower than Rhi.a");
        }
        if length < r.Rhi_f {
            bail!("an rhigh body of {length} nm is shorter than Rhi.f");
        }
        if width - 2 * r.Cnt_d < r.Cnt_a {
            bail!("an rhigh head of {width} nm holds no contact inside Cnt.d");
        }
        Ok(Rhigh { width, length })
    }

    /// How far each head runs past the body: the contact at Rhi.d from the SalBlock, enclosed
    /// by Cnt.d.
    pub fn head(&self, rules: &Rules) -> i32 {
        rules.Rhi_d + rules.Cnt_a + rules.Cnt_d
    }

    /// The body and both heads.
    pub fn poly(&self, x: i32, y: i32, rules: &Rules) -> Rect {
        let head = self.head(rules);
        Rect::new(x, y - head, x + self.width, y + self.length + head)
    }

    /// Draws the unit with its body's lower left corner at (x, y). The implants and EXTBlock
    /// are the caller's, drawn once over a whole row.
    pub fn draw(&self, cell: &mut Cell, x: i32, y: i32, layers: &Layers, rules: &Rules) -> Result<Heads> {
        let r = rules;
        let head = self.head(r);
        let body = Rect::new(x, y, x + self.width, y + self.length);
        cell.rect(layers.polyres, body);
        cell.rect(layers.salblock, Rect::new(x - r.Sal_c, y, x + self.width + r.Sal_c, y + self.length));

        // HEADS
        let mut pads = Vec::new();
        for (y0, y1) in [(y - head, y), (body.y1, body.y1 + head)] {
            cell.rect(layers.gatpoly, Rect::new(x, y0, x + self.width, y1));
            let (c0, c1) = if y1 == y { (y - r.Rhi_d - r.Cnt_a, y - r.Rhi_d) } else { (y0 + r.Rhi_d, y0 + r.Rhi_d + r.Cnt_a) };
            let cuts = Rect::new(x + r.Cnt_d, c0, x + self.width - r.Cnt_d, c1);
            cut_array(cell, CONTACT_CELL, r.Cnt_a, r.Cnt_b, cuts, r)?;
            let pad = Rect::new(x + r.Cnt_d - r.M1_c1, c0 - r.M1_c1, x + self.width - r.Cnt_d + r.M1_c1, c1 + r.M1_c1);
            cell.rect(layers.metal1, pad);
            pads.push(pad);
        }
        Ok(Heads { body, bottom: pads[0], top: pads[1] })
    }

    /// The pSD, nSD and EXTBlock over units whose poly spans `poly`: identical pSD and nSD
    /// (Rhi.b) enclosing the poly by Rhi.c, EXTBlock by Rhi.e, and both holding the SalBlock.
    pub fn implant(poly: Rect, layers: &Layers, rules: &Rules, cell: &mut Cell) -> Rect {
        let r = rules;
        let y = r.Rhi_c.max(r.Rhi_e);
        let x = y.max(r.Sal_c);
        let implant = Rect::new(poly.x0 - x, poly.y0 - y, poly.x1 + x, poly.y1 + y);
        for layer in [layers.psd, layers.nsd, layers.extblock] {
            cell.rect(layer, implant);
        }
        implant
    }
}
