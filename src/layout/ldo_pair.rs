use crate::layout::draw::{contact_cell, cut_array, port_pad, track_height, via1_cell, via1_on_track, CONTACT_CELL};
use crate::layout::rules::{Layers, Rules};
use crate::layout::gds::{Cell, Label, Library, Rect};
use crate::inputs::kit::Polarity;
use crate::layout::mos::{farthest_from_ring, tap_ring, tap_ring_width, Pitch, Row};
use crate::netlist::ldo_pair::{self, CELL};
use crate::sizing::{on_grid, Sizing};
use super::Drawn;
use anyhow::{bail, Result};

/// Gates of one unit, which share the drain strip between them and a source strip with each
/// neighbour.
pub const UNIT_FINGERS: i32 = 2;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Unit {
    Dummy,
    A,
    B,
}

/// The upper row from left to right. The lower row is the upper one turned by 180 degrees with
/// A and B exchanged, which reads BAAB under ABBA, and the routing turns with it.
pub const UPPER_ROW: [Unit; 6] = [Unit::Dummy, Unit::A, Unit::B, Unit::B, Unit::A, Unit::Dummy];

/// The net that a shape of the upper half carries once it is turned into the lower half.
fn exchanged(net: &str) -> &str {
    match net {
        "D1" => "D2",
        "D2" => "D1",
        "INN" => "INP",
        "INP" => "INN",
        other => other,
    }
}

pub fn draw(sizing: &Sizing, layers: &Layers, rules: &Rules) -> Result<Drawn> {
    let r = rules;
    let length = on_grid("pair.length_um", sizing.pair.length_um, r.grid)?;
    let width = on_grid("pair.finger_width_um", sizing.pair.finger_width_um, r.grid)?;
    let pitch = Pitch::of(length, r);
    let fingers = UNIT_FINGERS * UPPER_ROW.len() as i32;
    let stripe = pitch.stripe;
    let track = track_height(r);
    let track_end = pitch.track_end(r);

    // VERTICAL PLAN OF THE UPPER HALF
    // The channel between the rows holds four drain tracks, and the centre of the cell is the
    // middle of the channel, so the lower tracks are the upper ones turned.
    let lower_track = (r.M2_e / 2, r.M2_e / 2 + track);
    let upper_track = (lower_track.1 + r.M2_e, lower_track.1 + r.M2_e + track);
    let row_y0 = upper_track.1 + r.M1_e;
    let probe = Row { polarity: Polarity::P, x0: 0, y0: row_y0, fingers, finger_width: width, length };
    let active = probe.active(&pitch);
    let bar = (active.y1 + r.pSD_i1 + r.Gat_d, active.y1 + r.pSD_i1 + r.Gat_d + r.Cnt_a + 2 * r.Cnt_d);
    let near_track = (bar.1 + r.M2_e, bar.1 + r.M2_e + track);
    let far_track = (near_track.1 + r.M2_e, near_track.1 + r.M2_e + track);
    let ring_top = far_track.1 + r.M1_e;
    let ring_width = tap_ring_width(r);

    // HORIZONTAL PLAN
    // Beside the row sit the drain jumper and, further out, the gate riser.
    let diffusion = active.width();
    let (first_stripe, _) = probe.stripe_x(0, &pitch, r);
    let jumper = (first_stripe - r.M1_e - stripe, first_stripe - r.M1_e);
    let riser = (jumper.0 - r.M1_e - stripe, jumper.0 - r.M1_e);
    let ring_left = riser.0 - r.M1_e;
    let twice_x = diffusion;
    let mirror = |x: i32| twice_x - x;

    // UPPER HALF
    let mut half = Cell::new("half");
    let m1 = layers.metal1;
    let m2 = layers.metal2;
    let via = |cell: &mut Cell, x: (i32, i32), y: (i32, i32)| via1_on_track(cell, x, y, r);
    probe.draw(&mut half, row_y0 - r.Gat_c, bar.1, layers, r)?;

    for strip in (0..=fingers).step_by(2) {
        let (x0, x1) = probe.stripe_x(strip, &pitch, r);
        let cuts = probe.strip_contacts(strip, &pitch, r);
        half.rect(m1, Rect::new(x0, cuts.y0 - r.M1_c1, x1, ring_top + ring_width));
    }
    for (index, unit) in UPPER_ROW.iter().enumerate() {
        let strip = UNIT_FINGERS * index as i32 + 1;
        let (x0, x1) = probe.stripe_x(strip, &pitch, r);
        let cuts = probe.strip_contacts(strip, &pitch, r);
        let left_gate = probe.gate_x(strip - 1, &pitch);
        half.rect(layers.gatpoly, Rect::new(left_gate, bar.0, left_gate + pitch.gate + length, bar.1));
        let gate_cut = Rect::new(cuts.x0, bar.0 + r.Cnt_d, cuts.x1, bar.1 - r.Cnt_d);
        cut_array(&mut half, CONTACT_CELL, r.Cnt_a, r.Cnt_b, gate_cut, r)?;

        // A in the upper row is MD1 (D1, INN) and B is MD2 (D2, INP). A dummy's drain stripe
        // runs up over its gate contact into the ring, so that every terminal sits on TAIL.
        let (drain_track, gate_track) = match unit {
            Unit::A => (upper_track, near_track),
            Unit::B => (lower_track, far_track),
            Unit::Dummy => {
                half.rect(m1, Rect::new(x0, cuts.y0 - r.M1_c1, x1, ring_top + ring_width));
                continue;
            }
        };
        half.rect(m1, Rect::new(x0, drain_track.0, x1, cuts.y1 + r.M1_c1));
        via(&mut half, (x0, x1), drain_track)?;
        half.rect(m1, Rect::new(x0, gate_cut.y0 - r.M1_c1, x1, gate_track.1));
        via(&mut half, (x0, x1), gate_track)?;
    }

    // TRACKS, JUMPER AND RISER
    for (y0, y1) in [lower_track, upper_track] {
        half.rect(m2, Rect::new(jumper.0 - track_end, y0, mirror(jumper.0 - track_end), y1));
    }
    for (y0, y1) in [near_track, far_track] {
        half.rect(m2, Rect::new(riser.0 - track_end, y0, mirror(riser.0 - track_end), y1));
    }
    // The jumper joins D1's upper track to its turned lower track, and the riser joins INN's
    // near track to its turned far track.
    half.rect(m1, Rect::new(jumper.0, -lower_track.1, jumper.1, upper_track.1));
    via(&mut half, jumper, upper_track)?;
    via(&mut half, jumper, (-lower_track.1, -lower_track.0))?;
    half.rect(m1, Rect::new(riser.0, -far_track.1, riser.1, near_track.1));
    via(&mut half, riser, near_track)?;
    via(&mut half, riser, (-far_track.1, -far_track.0))?;
    let centre = r.snap_down(twice_x / 2);
    half.label(layers.metal2_text, "D1", centre, r.snap_down((upper_track.0 + upper_track.1) / 2));
    half.label(layers.metal2_text, "INN", centre, r.snap_down((near_track.0 + near_track.1) / 2));

    // LOWER HALF
    let mut cell = Cell::new(CELL);
    cell.boxes.extend(half.boxes.iter().cloned());
    cell.arrays.extend(half.arrays.iter().cloned());
    cell.labels.extend(half.labels.iter().cloned());
    for (layer, rect) in &half.boxes {
        cell.rect(*layer, rect.turned(twice_x, 0));
    }
    for array in &half.arrays {
        let cut = if array.cell == CONTACT_CELL { r.Cnt_a } else { r.V1_a };
        cell.arrays.push(array.turned(twice_x, 0, cut));
    }
    for label in &half.labels {
        cell.labels.push(Label {
            text: exchanged(&label.text).to_string(),
            x: twice_x - label.x,
            y: -label.y,
            ..label.clone()
        });
    }

    // N-TAP GUARD RING, TIED TO TAIL
    let ring_inner = Rect::new(ring_left, -ring_top, mirror(ring_left), ring_top);
    let ring_outer = tap_ring(&mut cell, Polarity::N, ring_inner, layers, r)?;
    let tail_pad = Rect::new(centre - 1000, ring_inner.y1, centre + 1000, ring_outer.y1);
    port_pad(&mut cell, tail_pad, "TAIL", layers, r)?;
    // The pad's turned twin carries no label. It gives the far gate track at the bottom the
    // same neighbour as the one at the top, so INN and INP see the same capacitance.
    let twin = tail_pad.turned(twice_x, 0);
    cell.rect(m2, twin);
    via(&mut cell, (twin.x0, twin.x1), (twin.y0, twin.y1))?;

    // IMPLANT AND WELL
    let upper_implant = probe.implant(&pitch, r);
    let implant = Rect::new(upper_implant.x0, -upper_implant.y1, upper_implant.x1, upper_implant.y1);
    cell.rect(layers.psd, implant);
    let well = ring_outer.grow(r.NW_e1);
    cell.rect(layers.nwell, well);

    // P-TAP RING, TIED TO VSS
    let substrate_inner = well.grow(r.NW_f1);
    let substrate_outer = tap_ring(&mut cell, Polarity::P, substrate_inner, layers, r)?;
    let vss_pad = Rect::new(centre - 1000, substrate_outer.y0, centre + 1000, substrate_inner.y0);
    port_pad(&mut cell, vss_pad, "VSS", layers, r)?;
    cell.rect(layers.thick_gate_ox, substrate_outer.grow(r.TGO_a.max(r.pSD_c1)));

    // PLAN CHECKS
    if 2 * lower_track.0 < r.M1_b {
        bail!("drain stripes of the two rows meet in the channel closer than M1.b");
    }
    if pitch.gate - length < r.Gat_b {
        bail!("gate bars of neighbouring units sit closer than Gat.b");
    }
    if bar.0 + r.Cnt_d - active.y1 < r.Cnt_e {
        bail!("gate contacts sit closer than Cnt.e to the diffusion");
    }
    if pitch.gate - stripe < r.M1_b {
        bail!("stripes break M1.b");
    }
    if implant.x0 - ring_inner.x0 < r.pSD_d1 || ring_inner.y1 - implant.y1 < r.pSD_d1 {
        bail!("the guard ring lies within pSD.d1 of the implant");
    }
    if farthest_from_ring(&ring_inner) > r.LU_a {
        bail!("part of the pair lies further than LU.a from its guard ring");
    }

    let library = Library { top: cell, subcells: vec![contact_cell(layers, rules), via1_cell(layers, rules)] };
    // Each kind of unit stands as often in the lower row as in the upper one.
    let units = |wanted: Unit| UPPER_ROW.iter().filter(|u| **u == wanted).count() as i32 * 2;
    let fingers = [units(Unit::A) * UNIT_FINGERS, units(Unit::B) * UNIT_FINGERS];
    let subcircuit = ldo_pair::subcircuit(width, length, fingers, units(Unit::Dummy), UNIT_FINGERS);
    Ok(Drawn { library, subcircuit })
}
