use super::current;
use crate::layout::draw::{contact_cell, cut_array, via1_cell, CONTACT_CELL, VIA1_CELL};
use crate::layout::rules::{Layers, Rules};
use crate::layout::gds::{Cell, Library, Rect};
use crate::inputs::kit::Polarity;
use crate::layout::mos::{farthest_from_ring, tap_ring, tap_ring_width, Pitch, Row};
use crate::netlist::ldo_pass::{self, CELL};
use crate::sizing::{on_grid, Sizing};
use super::Drawn;
use anyhow::{bail, Result};

/// The specification's largest load, which the straps and vias must carry.
pub const LOAD_UA: f64 = 1000.0;

#[derive(Clone, Copy, PartialEq, Eq)]
enum Drain {
    Vout,
    Sense,
}

pub fn draw(sizing: &Sizing, layers: &Layers, rules: &Rules) -> Result<Drawn> {
    let r = rules;
    let length = on_grid("pass.length_um", sizing.pass.length_um, r.grid)?;
    let width = on_grid("pass.finger_width_um", sizing.pass.finger_width_um, r.grid)?;
    let sense_width = on_grid("sense.finger_width_um", sizing.sense.finger_width_um, r.grid)?;
    let fingers = sizing.pass.fingers as i32;
    if sense_width > width {
        bail!("sense finger ({sense_width} nm) is wider than a pass finger ({width} nm)");
    }

    // ROWS
    // The sense finger sits at the centre, between the two halves of the pass.
    let pitch = Pitch::of(length, r);
    let gap = pitch.row_gap(length);
    if gap < r.Act_b {
        bail!("row gap {gap} nm is under Act.b");
    }
    let left = (fingers + 1) / 2;
    let mut rows = Vec::new();
    let mut x = 0;
    for (count, finger_width, drain) in
        [(left, width, Drain::Vout), (1, sense_width, Drain::Sense), (fingers - left, width, Drain::Vout)]
    {
        if count == 0 {
            continue;
        }
        let row = Row { polarity: Polarity::P, x0: x, y0: 0, fingers: count, finger_width, length };
        x += row.diffusion_width(&pitch) + gap;
        rows.push((row, drain));
    }
    let array_right = x - gap;

    // VERTICAL PLAN
    // Gate straps sit outside the implant, which encloses the gates by pSD.i1.
    let strap_gap = r.pSD_i1 + r.Gat_d;
    let strap_height = r.Cnt_a + 2 * r.Cnt_d;
    let bottom_strap = (-strap_gap - strap_height, -strap_gap);
    let top_strap = (width + strap_gap, width + strap_gap + strap_height);
    // Each bus carries twice the load or more on Metal2, and the sense pad holds two vias.
    let bus_height = 1200;
    let clearance = 300;
    let vout_bus = Rect::new(0, top_strap.1 + clearance, array_right, top_strap.1 + clearance + bus_height);
    let sense_pad_y0 = vout_bus.y1 + clearance;
    let sense_pad_y1 = sense_pad_y0 + 2 * r.V1_a + r.V1_b + 2 * r.M2_c1;
    if clearance < r.M2_e {
        bail!("the sense pad sits closer than M2.e to the VOUT bus");
    }

    // Gate bars run on Metal1 beside the array, one M1.e from the outer stripes.
    let (stripe_left, _) = rows[0].0.stripe_x(0, &pitch, r);
    let bar_x1 = stripe_left - r.M1_e;
    let bar_x0 = bar_x1 - pitch.stripe;
    let bars = [(bar_x0, bar_x1), (array_right - bar_x1, array_right - bar_x0)];
    let gate_contacts = |strap: (i32, i32)| (strap.0 + r.Cnt_d, strap.1 - r.Cnt_d);
    let bar_y0 = gate_contacts(bottom_strap).0 - r.M1_c1;
    let bar_y1 = gate_contacts(top_strap).1 + r.M1_c1;
    let contact_inset = (pitch.stripe - r.Cnt_a) / 2;
    let strap_x0 = bar_x0 + contact_inset - r.Cnt_d;
    let strap_x1 = array_right - strap_x0;

    let ring_inner = Rect::new(
        bar_x0 - r.M1_e,
        bar_y0.min(bottom_strap.0 - r.Gat_d) - r.M1_e,
        array_right - bar_x0 + r.M1_e,
        sense_pad_y1 + r.M1_e,
    );
    let ring_outer = ring_inner.grow(tap_ring_width(r));
    let vin_bus = Rect::new(ring_outer.x0, ring_inner.y0 - bus_height, ring_outer.x1, ring_inner.y0);

    let mut cell = Cell::new(CELL);
    let m1 = layers.metal1;
    let m2 = layers.metal2;
    let via1 = |cell: &mut Cell, region: Rect| cut_array(cell, VIA1_CELL, r.V1_a, r.V1_b, region, r);

    // FINGERS AND STRIPES
    let mut pass_gates = 0;
    let mut sense_gates = 0;
    for (row, drain) in &rows {
        row.draw(&mut cell, bottom_strap.0, top_strap.1, layers, r)?;
        if *drain == Drain::Sense {
            sense_gates += row.fingers;
        } else {
            pass_gates += row.fingers;
        }
        for strip in 0..=row.fingers {
            let (x0, x1) = row.stripe_x(strip, &pitch, r);
            let cuts = row.strip_contacts(strip, &pitch, r);
            if strip % 2 == 0 {
                cell.rect(m1, Rect::new(x0, ring_inner.y0, x1, cuts.y1 + r.M1_c1));
                continue;
            }
            match drain {
                Drain::Vout => {
                    cell.rect(m1, Rect::new(x0, cuts.y0 - r.M1_c1, x1, vout_bus.y1));
                    let vias = Rect::new(x0, vout_bus.y0 + r.M2_c1, x1, vout_bus.y1 - r.V1_c1);
                    let (_, count) = via1(&mut cell, vias)?;
                    let strip_ua = LOAD_UA / fingers as f64 * if strip == row.fingers { 1.0 } else { 2.0 };
                    current::check("a drain strip's vias", strip_ua, count as f64 * current::VIA_UA)?;
                }
                Drain::Sense => {
                    cell.rect(m1, Rect::new(x0, cuts.y0 - r.M1_c1, x1, sense_pad_y1));
                    let pad = Rect::new(x0, sense_pad_y0, x1, sense_pad_y1);
                    cell.rect(m2, pad);
                    via1(&mut cell, Rect::new(pad.x0, pad.y0 + r.M2_c1, pad.x1, pad.y1 - r.V1_c1))?;
                    let (x, y) = pad.centre();
                    cell.label(layers.metal2_text, "SENSE", r.snap_down(x), r.snap_down(y));
                }
            }
        }
    }

    // GATE STRAPS AND BARS
    for (y0, y1) in [bottom_strap, top_strap] {
        cell.rect(layers.gatpoly, Rect::new(strap_x0, y0, strap_x1, y1));
    }
    for (x0, x1) in bars {
        cell.rect(m1, Rect::new(x0, bar_y0, x1, bar_y1));
        for strap in [bottom_strap, top_strap] {
            let (y0, y1) = gate_contacts(strap);
            let cuts = Rect::new(x0 + contact_inset, y0, x0 + contact_inset + r.Cnt_a, y1);
            cut_array(&mut cell, CONTACT_CELL, r.Cnt_a, r.Cnt_b, cuts, r)?;
        }
    }
    let vg_strip = Rect::new(bars[0].0, 0, bars[0].1, width);
    cell.rect(m2, vg_strip);
    via1(&mut cell, Rect::new(vg_strip.x0, vg_strip.y0 + r.M2_c1, vg_strip.x1, vg_strip.y1 - r.M2_c1))?;
    let (x, y) = vg_strip.centre();
    cell.label(layers.metal2_text, "VG", r.snap_down(x), r.snap_down(y));

    // VOUT BUS
    cell.rect(m2, vout_bus);
    let (x, y) = vout_bus.centre();
    cell.label(layers.metal2_text, "VOUT", r.snap_down(x), r.snap_down(y));

    // N-TAP RING AND VIN BUS
    tap_ring(&mut cell, Polarity::N, ring_inner, layers, r)?;
    cell.rect(m1, vin_bus);
    cell.rect(m2, vin_bus);
    let vias = Rect::new(vin_bus.x0 + r.M2_c1, vin_bus.y0 + r.M2_c1, vin_bus.x1 - r.M2_c1, vin_bus.y1 - r.M2_c1);
    let (columns, via_rows) = cut_array(&mut cell, VIA1_CELL, r.V1_a, r.V1_b1, vias, r)?;
    current::check("the VIN vias", LOAD_UA, columns as f64 * via_rows as f64 * current::VIA_UA)?;
    let (x, y) = vin_bus.centre();
    cell.label(layers.metal2_text, "VIN", r.snap_down(x), r.snap_down(y));

    // IMPLANT, WELL AND THICK OXIDE
    cell.rect(layers.psd, Rect::new(-r.pSD_c, -r.pSD_i1, array_right + r.pSD_c, width + r.pSD_i1));
    let well = ring_outer.grow(r.NW_e1);
    cell.rect(layers.nwell, well);
    cell.rect(layers.thick_gate_ox, well);

    // PLAN CHECKS
    if ring_inner.x0 > -r.pSD_c - r.pSD_d1 || ring_inner.y0 > -r.pSD_i1 - r.pSD_d1 {
        bail!("the n-tap ring lies within pSD.d1 of the implant");
    }
    let gate_contact_right = bar_x1 - contact_inset;
    if -gate_contact_right < r.Cnt_e || strap_x0 - ring_inner.x0 < r.Gat_d {
        bail!("gate contacts or straps crowd the diffusion");
    }
    let p_diffusion = Rect::new(0, 0, array_right, width);
    if !well.encloses(&p_diffusion, r.NW_c1) || !well.encloses(&p_diffusion, r.TGO_c) {
        bail!("the well and thick oxide enclose the gates by less than NW.c1 or TGO.c");
    }
    if !well.encloses(&ring_outer, r.TGO_a) {
        bail!("the thick oxide encloses the ring by less than TGO.a");
    }
    if pitch.stripe < r.M1_a.max(r.M2_a) || pitch.gate - pitch.stripe < r.M1_b {
        bail!("stripes break M1.a, M2.a or M1.b");
    }
    if farthest_from_ring(&ring_inner) > r.LU_a {
        bail!("part of the array lies further than LU.a from the ring");
    }
    let strip_ua = 2.0 * LOAD_UA / fingers as f64;
    current::check("a source or drain stripe", strip_ua, current::metal_ua(1, pitch.stripe)?)?;
    let contacts = rows[0].0.contacts_per_strip(r) as f64;
    current::check("a strip's contacts", strip_ua, contacts * current::CONTACT_UA)?;
    for (bus, name) in [(&vin_bus, "VIN bus"), (&vout_bus, "VOUT bus")] {
        current::check(name, LOAD_UA, current::metal_ua(2, bus.height())?)?;
    }

    let library = Library {
        top: cell,
        subcells: vec![contact_cell(layers, rules), via1_cell(layers, rules)],
    };
    let subcircuit = ldo_pass::subcircuit(width, length, pass_gates, sense_width, sense_gates);
    Ok(Drawn { library, subcircuit })
}
