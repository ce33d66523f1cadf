use crate::inputs::kit::Polarity;
use crate::layout::draw::{cut_array, CONTACT_CELL};
use crate::layout::rules::{Layers, Rules};
use crate::layout::gds::{Cell, Rect};
use anyhow::{bail, Result};

/// One multi-finger row of thick-oxide transistors on a shared diffusion, its lower left corner
/// at (x0, y0). Strips between the gates alternate source and drain, starting with a source.
#[derive(Clone, Copy, Debug)]
pub struct Row {
    pub polarity: Polarity,
    pub x0: i32,
    pub y0: i32,
    pub fingers: i32,
    pub finger_width: i32,
    pub length: i32,
}

/// Spacings of a row that follow from the rules and the gate length.
#[derive(Clone, Copy, Debug)]
pub struct Pitch {
    /// Gate to gate, L + 2 Cnt.f + Cnt.a.
    pub gate: i32,
    /// Diffusion edge to the first gate, Cnt.c + Cnt.a + Cnt.f.
    pub edge_to_gate: i32,
    /// Width of the Metal1 stripe on each strip, the contact with an M1.c1 end cap either side.
    pub stripe: i32,
}

impl Pitch {
    pub fn of(length: i32, rules: &Rules) -> Pitch {
        Pitch {
            gate: length + 2 * rules.Cnt_f + rules.Cnt_a,
            edge_to_gate: rules.Cnt_c + rules.Cnt_a + rules.Cnt_f,
            stripe: rules.Cnt_a + 2 * rules.M1_c1,
        }
    }

    /// How far a Metal2 track runs past a stripe that it meets, so that its via keeps M2.c1.
    pub fn track_end(&self, rules: &Rules) -> i32 {
        rules.M2_c1 - (self.stripe - rules.V1_a) / 2
    }

    /// Gap between two rows that keeps one gate pitch across them, one gate left out.
    pub fn row_gap(&self, length: i32) -> i32 {
        2 * self.gate - length - 2 * self.edge_to_gate
    }
}

impl Row {
    pub fn diffusion_width(&self, pitch: &Pitch) -> i32 {
        2 * pitch.edge_to_gate + self.fingers * self.length + (self.fingers - 1) * (pitch.gate - self.length)
    }

    pub fn active(&self, pitch: &Pitch) -> Rect {
        Rect::new(self.x0, self.y0, self.x0 + self.diffusion_width(pitch), self.y0 + self.finger_width)
    }

    pub fn gate_x(&self, gate: i32, pitch: &Pitch) -> i32 {
        self.x0 + pitch.edge_to_gate + gate * pitch.gate
    }

    /// The contact column of strip `strip`, 0 to fingers.
    pub fn strip_contacts(&self, strip: i32, pitch: &Pitch, rules: &Rules) -> Rect {
        let x = self.x0 + rules.Cnt_c + strip * pitch.gate;
        Rect::new(x, self.y0 + rules.Cnt_c, x + rules.Cnt_a, self.y0 + self.finger_width - rules.Cnt_c)
    }

    /// Left and right edges of the Metal1 stripe on strip `strip`.
    pub fn stripe_x(&self, strip: i32, pitch: &Pitch, rules: &Rules) -> (i32, i32) {
        let centre = self.strip_contacts(strip, pitch, rules).centre().0;
        (centre - pitch.stripe / 2, centre + pitch.stripe / 2)
    }

    pub fn contacts_per_strip(&self, rules: &Rules) -> i32 {
        (self.finger_width - 2 * rules.Cnt_c + rules.Cnt_b) / (rules.Cnt_a + rules.Cnt_b)
    }

    /// The pSD of a PMOS row: pSD.c around the diffusion and pSD.i1 around the gates.
    pub fn implant(&self, pitch: &Pitch, rules: &Rules) -> Rect {
        let active = self.active(pitch);
        let x = rules.pSD_c.max(rules.pSD_i1 - pitch.edge_to_gate);
        Rect::new(active.x0 - x, active.y0 - rules.pSD_i1, active.x1 + x, active.y1 + rules.pSD_i1)
    }

    /// Draws the diffusion, the gates from poly_y0 to poly_y1 and a contact column on each strip.
    pub fn draw(&self, cell: &mut Cell, poly_y0: i32, poly_y1: i32, layers: &Layers, rules: &Rules) -> Result<()> {
        let least = rules.least_length(self.polarity);
        if self.length < least {
            bail!("gate length {} nm of {} is under its least of {least} nm", self.length, self.polarity.model());
        }
        if self.contacts_per_strip(rules) < 2 {
            bail!("a finger of {} nm holds fewer than two contacts", self.finger_width);
        }
        if poly_y0 > self.y0 - rules.Gat_c || poly_y1 < self.y0 + self.finger_width + rules.Gat_c {
            bail!("gates end closer than Gat.c to the diffusion");
        }
        let pitch = Pitch::of(self.length, rules);
        cell.rect(layers.activ, self.active(&pitch));
        for gate in 0..self.fingers {
            let x = self.gate_x(gate, &pitch);
            cell.rect(layers.gatpoly, Rect::new(x, poly_y0, x + self.length, poly_y1));
        }
        for strip in 0..=self.fingers {
            cut_array(cell, CONTACT_CELL, rules.Cnt_a, rules.Cnt_b, self.strip_contacts(strip, &pitch, rules), rules)?;
        }
        Ok(())
    }
}

/// Width of a tap ring's diffusion, one contact with its Cnt.c either side.
pub fn tap_ring_width(rules: &Rules) -> i32 {
    rules.Cnt_a + 2 * rules.Cnt_c
}

/// Largest distance from a point inside a closed tap ring to the ring, for the rule LU.a.
pub fn farthest_from_ring(inner: &Rect) -> i32 {
    inner.width().min(inner.height()) / 2
}

/// The four sides of a ring between `inner` and `outer`: bottom, top, left, right.
pub fn ring_sides(inner: &Rect, outer: &Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
    ]
}

/// Draws a closed ring of tap diffusion and Metal1 around `inner`, contacted on all four sides,
/// and returns its outer edge. An n-tap (Polarity::N) ties the n-well that the caller draws
/// around it. A p-tap ties the substrate and gets its own pSD ring, which encloses the
/// diffusion by pSD.c1 and so each contact by Cnt.c + pSD.c1, past Cnt.g2.
pub fn tap_ring(cell: &mut Cell, tap: Polarity, inner: Rect, layers: &Layers, rules: &Rules) -> Result<Rect> {
    let outer = inner.grow(tap_ring_width(rules));
    if tap == Polarity::P {
        if rules.Cnt_c + rules.pSD_c1 < rules.Cnt_g2 {
            bail!("the p-tap's implant overlaps its contacts by less than Cnt.g2");
        }
        let implant_inner = inner.grow(-rules.pSD_c1);
        for side in ring_sides(&implant_inner, &outer.grow(rules.pSD_c1)) {
            cell.rect(layers.psd, side);
        }
    }
    let sides = ring_sides(&inner, &outer);
    for side in sides {
        cell.rect(layers.activ, side);
        cell.rect(layers.metal1, side);
    }
    let c = rules.Cnt_c;
    for side in &sides[..2] {
        let cuts = Rect::new(side.x0 + c, side.y0 + c, side.x1 - c, side.y1 - c);
        cut_array(cell, CONTACT_CELL, rules.Cnt_a, rules.Cnt_b, cuts, rules)?;
    }
    // Side columns stop one Cnt.b short of the rows' contacts at the corners.
    let margin = rules.Cnt_b - rules.Cnt_c;
    for side in &sides[2..] {
        let cuts = Rect::new(side.x0 + c, inner.y0 + margin, side.x1 - c, inner.y1 - margin);
        cut_array(cell, CONTACT_CELL, rules.Cnt_a, rules.Cnt_b, cuts, rules)?;
    }
    Ok(outer)
}
