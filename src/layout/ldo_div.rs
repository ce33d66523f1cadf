use super::Drawn;
use crate::layout::connect::Nets;
use crate::layout::draw::{contact_cell, cut_array, cut_cells, stack, track_height, via1_cell, Metal, VIA1_CELL};
use crate::layout::gds::{Cell, Library, Rect};
use crate::layout::mim::MimUnit;
use crate::layout::mos::{tap_ring, tap_ring_width};
use crate::layout::resistor::{Heads, Rhigh};
use crate::layout::rules::{Layers, Rules};
use crate::layout::tracks::{left_edge, Span};
use crate::inputs::kit::Polarity;
use crate::netlist::ldo_div::{self, CELL};
use crate::sizing::{on_grid, Sizing};
use crate::solver::ldo_div::{order, order_text, Segment};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

/// Space between the bodies of two units, past Sal.b between their SalBlocks.
pub const UNIT_SPACE_NM: i32 = 1000;

/// Side of the square pads where a net climbs from Metal2 or Metal3; it holds one cut with its
/// endcaps and passes the least metal area Mn.d.
pub const STACK_PAD_NM: i32 = 480;

/// Tracks that each channel may hold.
pub const CHANNEL_TRACKS: usize = 8;

/// Space between the cell's parts that no single rule names: the VSENSE strap and the ring,
/// the ring and the capacitor's stack, and that stack and the capacitor's bottom plate.
pub const CLEARANCE_NM: i32 = 1000;

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
enum Side {
    Bottom = 0,
    Top = 1,
}

impl Side {
    fn other(self) -> Side {
        match self {
            Side::Bottom => Side::Top,
            Side::Top => Side::Bottom,
        }
    }
}

/// Draws the divider in the solver's order and holds the drawing to that order.
pub fn draw(sizing: &Sizing, layers: &Layers, rules: &Rules) -> Result<Drawn> {
    let divider = sizing.divider.as_ref().context("the sizing has no divider; run `mesquite size`")?;
    let drawn = draw_in_order(sizing, &order(divider), layers, rules)?;
    check_order(&drawn.library, &order(divider), layers)?;
    Ok(drawn)
}

/// Draws the divider with its units in `row`, left to right, without the order check.
pub fn draw_in_order(sizing: &Sizing, row: &[Segment], layers: &Layers, rules: &Rules) -> Result<Drawn> {
    let r = rules;
    let divider = sizing.divider.as_ref().context("the sizing has no divider; run `mesquite size`")?;
    let width = on_grid("divider.unit_width_um", divider.unit_width_um, r.grid)?;
    let length = on_grid("divider.unit_length_um", divider.unit_length_um, r.grid)?;
    let unit = Rhigh::new(width, length, r)?;
    let capacitor = sizing.capacitors.as_ref().context("the sizing has no capacitors; run `mesquite size`")?.feedforward;
    let side = on_grid("capacitors.feedforward.side_um", capacitor.side_um, r.grid)?;
    let mim = MimUnit::new(side, r)?;
    if UNIT_SPACE_NM < r.Sal_b + 2 * r.Sal_c || UNIT_SPACE_NM < r.M1_b {
        bail!("units {UNIT_SPACE_NM} nm apart break Sal.b between their SalBlocks or M1.b between their heads");
    }

    // NETS OF THE HEADS
    let nets = head_nets(row, divider.upper_units, divider.lower_units)?;

    // UNITS
    let mut cell = Cell::new(CELL);
    let pitch = width + UNIT_SPACE_NM;
    let mut heads: Vec<Heads> = Vec::new();
    for slot in 0..row.len() as i32 {
        heads.push(unit.draw(&mut cell, slot * pitch, 0, layers, r)?);
    }
    let last = row.len() as i32 - 1;
    let poly = Rect::new(0, unit.poly(0, 0, r).y0, last * pitch + width, unit.poly(0, 0, r).y1);
    let implant = Rhigh::implant(poly, layers, r, &mut cell);

    // CHANNELS
    // One channel of Metal2 tracks below the row and one above. Each head climbs to its net's
    // track on a Metal1 stub.
    // one contact with its M1.c1 endcaps
    let stripe = r.Cnt_a + 2 * r.M1_c1;
    let track_end = r.M2_c1 - (stripe - r.V1_a) / 2;
    let track = track_height(r);
    let ring_clear = r.EXT_c + r.pSD_c1;
    let ring_width = tap_ring_width(r);
    let ring_x = (implant.x0 - ring_clear, implant.x1 + ring_clear);
    let ring_outer_x = (ring_x.0 - ring_width, ring_x.1 + ring_width);
    let strap = (ring_outer_x.0 - CLEARANCE_NM - STACK_PAD_NM, ring_outer_x.0 - CLEARANCE_NM);
    let stub_x = |slot: usize| {
        let centre = heads[slot].body.centre().0;
        (centre - stripe / 2, centre + stripe / 2)
    };

    let mut channels = Vec::new();
    let mut fb_drop = (0, 0);
    for side in [Side::Bottom, Side::Top] {
        let mut terminals: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
        for (slot, (bottom, top)) in nets.iter().enumerate() {
            terminals.entry(if side == Side::Bottom { bottom } else { top }).or_default().push(slot);
        }
        let mut spans = Vec::new();
        for (net, slots) in &terminals {
            let x0 = slots.iter().map(|&s| stub_x(s).0).min().unwrap() - track_end;
            let x1 = slots.iter().map(|&s| stub_x(s).1).max().unwrap() + track_end;
            let (x0, x1) = match *net {
                "VSS" => (ring_outer_x.0, ring_outer_x.1),
                "VSENSE" => (strap.0, x1),
                _ => (x0, x1),
            };
            if *net == "FB" {
                let centre = r.snap_down((x0 + x1) / 2);
                fb_drop = (centre - STACK_PAD_NM / 2, centre + STACK_PAD_NM / 2);
            }
            spans.push((Span { net: net.to_string(), x0, x1 }, slots.clone()));
        }
        let plain: Vec<Span> = spans.iter().map(|(s, _)| s.clone()).collect();
        let assigned = left_edge(&plain, r.M2_e, CHANNEL_TRACKS).with_context(|| format!("{side:?} channel"))?;
        channels.push((spans, assigned));
    }
    let track_y = |side: Side, k: usize| -> (i32, i32) {
        let step = k as i32 * (track + r.M2_e);
        match side {
            Side::Bottom => (implant.y0 - step - track, implant.y0 - step),
            Side::Top => (implant.y1 + step, implant.y1 + step + track),
        }
    };
    let used = |side: Side| channels[side as usize].1.iter().copied().max().unwrap_or(0);
    let ring_inner = Rect::new(
        ring_x.0,
        (track_y(Side::Bottom, used(Side::Bottom)).0 - r.M1_e).min(implant.y0 - ring_clear),
        ring_x.1,
        (track_y(Side::Top, used(Side::Top)).1 + r.M1_e).max(implant.y1 + ring_clear),
    );

    // TRACKS AND STUBS
    let mut fb_track = None;
    let mut vsense_track = None;
    let mut vss_track = None;
    for side in [Side::Bottom, Side::Top] {
        let (spans, assigned) = &channels[side as usize];
        for ((span, slots), &k) in spans.iter().zip(assigned) {
            let (y0, y1) = track_y(side, k);
            let track_rect = Rect::new(span.x0, y0, span.x1, y1);
            cell.rect(layers.metal2, track_rect);
            for &slot in slots {
                let (x0, x1) = stub_x(slot);
                let pad = if side == Side::Bottom { heads[slot].bottom } else { heads[slot].top };
                let stub = match side {
                    Side::Bottom => Rect::new(x0, y0, x1, pad.y1),
                    Side::Top => Rect::new(x0, pad.y0, x1, y1),
                };
                cell.rect(layers.metal1, stub);
                cut_array(&mut cell, VIA1_CELL, r.V1_a, r.V1_b, Rect::new(x0, y0 + r.M2_c1, x1, y1 - r.M2_c1), r)?;
            }
            match span.net.as_str() {
                "VSS" => {
                    for x in [(ring_outer_x.0, ring_x.0), (ring_x.1, ring_outer_x.1)] {
                        cut_array(&mut cell, VIA1_CELL, r.V1_a, r.V1_b, Rect::new(x.0, y0 + r.M2_c1, x.1, y1 - r.M2_c1), r)?;
                    }
                    if side == Side::Top {
                        vss_track = Some(track_rect);
                    }
                }
                "VSENSE" => vsense_track = Some(track_rect),
                "FB" if side == Side::Bottom => fb_track = Some(track_rect),
                "FB" => bail!("FB ends above the row, where the generator has no room for its capacitor"),
                _ => {}
            }
        }
    }
    let fb_track = fb_track.ok_or_else(|| anyhow!("no FB track below the row"))?;
    let vsense_track = vsense_track.ok_or_else(|| anyhow!("no VSENSE track"))?;
    let vss_track = vss_track.ok_or_else(|| anyhow!("no VSS track above the row"))?;

    // SUBSTRATE TIE
    // The units' substrate terminal is VSS, so a p-tap ring on VSS surrounds the row.
    let ring_outer = tap_ring(&mut cell, Polarity::P, ring_inner, layers, r)?;

    // CAPACITOR ACROSS R1
    // FB takes the top plate, away from the substrate, and VSENSE the bottom plate on Metal5.
    let island = Rect::new(
        (fb_drop.0 + fb_drop.1) / 2 - r.TM1_a / 2,
        ring_outer.y0 - CLEARANCE_NM - r.TM1_a,
        (fb_drop.0 + fb_drop.1) / 2 + r.TM1_a / 2,
        ring_outer.y0 - CLEARANCE_NM,
    );
    let island = Rect::new(r.snap_down(island.x0), island.y0, r.snap_down(island.x0) + r.TM1_a, island.y1);
    let plate_top = island.y0 - CLEARANCE_NM - r.MIM_c;
    let mim_x0 = r.snap_down(island.centre().0 - side / 2);
    let mim_at = (mim_x0, plate_top - side);
    cell.arrays.push(crate::layout::gds::Array {
        cell: mim.name(),
        x: mim_at.0,
        y: mim_at.1,
        columns: 1,
        rows: 1,
        pitch_x: mim.pitch(0, r),
        pitch_y: mim.pitch(0, r),
    });
    let top_plate = Rect::new(mim_at.0, mim_at.1, mim_at.0 + side, mim_at.1 + side);
    let bottom_plate = top_plate.grow(r.MIM_c);

    let drop = Rect::new(fb_drop.0, island.y0, fb_drop.1, fb_track.y1);
    cell.rect(layers.metal3, drop);
    stack(&mut cell, Rect::new(drop.x0, fb_track.y0, drop.x1, fb_track.y1), Metal::M2, Metal::M3, layers, r)?;
    stack(&mut cell, island, Metal::M3, Metal::TopMetal1, layers, r)?;
    let strip = Rect::new(island.x0, top_plate.y1 - r.TM1_a, island.x1, island.y1);
    cell.rect(layers.topmetal1, strip);

    let tab_y = r.snap_down(top_plate.centre().1 - STACK_PAD_NM / 2);
    let tab = Rect::new(strap.0, tab_y, bottom_plate.x0 + r.MIM_c, tab_y + STACK_PAD_NM);
    cell.rect(layers.metal5, tab);
    let strap_rect = Rect::new(strap.0, tab.y0, strap.1, vsense_track.y1);
    cell.rect(layers.metal3, strap_rect);
    stack(&mut cell, Rect::new(strap.0, vsense_track.y0, strap.1, vsense_track.y1), Metal::M2, Metal::M3, layers, r)?;
    stack(&mut cell, Rect::new(strap.0, tab.y0, strap.1, tab.y1), Metal::M3, Metal::M5, layers, r)?;

    // PORTS
    for (name, track) in [("VSENSE", vsense_track), ("FB", fb_track), ("VSS", vss_track)] {
        let x = if name == "FB" { track.centre().0 } else { (track.x0 + ring_outer.x0) / 2 };
        cell.label(layers.metal2_text, name, r.snap_down(x), r.snap_down(track.centre().1));
    }

    // PLAN CHECKS
    if top_plate.x0 - strap.1 < 2 * CLEARANCE_NM {
        bail!("the capacitor across R1 reaches the VSENSE strap");
    }
    if strip.x0 < top_plate.x0 || strip.x1 > top_plate.x1 {
        bail!("the top plate's strip runs past the MIM");
    }

    let mut subcells = vec![contact_cell(layers, r), via1_cell(layers, r), mim.cell(layers, r)?];
    subcells.extend(cut_cells(layers, r));
    let library = Library { top: cell, subcells };
    Ok(Drawn { library, subcircuit: ldo_div::subcircuit(sizing)? })
}

/// The nets of each unit's bottom and top head. R1 runs from VSENSE through its units left to
/// right, R2 from FB through its units right to left, and each chain turns at every unit so that
/// FB ends below the row.
fn head_nets(row: &[Segment], upper: u32, lower: u32) -> Result<Vec<(String, String)>> {
    let count = |kind| row.iter().filter(|s| **s == kind).count() as u32;
    if count(Segment::Upper) != upper || count(Segment::Lower) != lower {
        bail!("the row {} holds other counts than {upper} units of R1 and {lower} of R2", order_text(row));
    }
    let mut nets = vec![("VSS".to_string(), "VSS".to_string()); row.len()];
    let mut chain = |slots: Vec<usize>, from: &str, to: &str, prefix: &str, first: Side| {
        let n = slots.len();
        for (k, slot) in slots.into_iter().enumerate() {
            let entry = if k == 0 { from.to_string() } else { format!("{prefix}{k}") };
            let exit = if k + 1 == n { to.to_string() } else { format!("{prefix}{}", k + 1) };
            let side = if k % 2 == 0 { first } else { first.other() };
            nets[slot] = if side == Side::Bottom { (entry, exit) } else { (exit, entry) };
        }
    };
    let slots = |kind| row.iter().enumerate().filter(|(_, s)| **s == kind).map(|(k, _)| k).collect::<Vec<_>>();
    let first = if upper % 2 == 1 { Side::Top } else { Side::Bottom };
    chain(slots(Segment::Upper), "VSENSE", "FB", "R1_", first);
    chain(slots(Segment::Lower).into_iter().rev().collect(), "FB", "VSS", "R2_", Side::Bottom);
    Ok(nets)
}

/// The row as the drawing connects it: each unit's heads are followed on Metal1, Via1 and Metal2
/// from the VSENSE label to FB and from FB to VSS. A unit with both heads on VSS is a dummy.
pub fn drawn_order(library: &Library, layers: &Layers) -> Result<Vec<Segment>> {
    let nets = Nets::of(library, layers)?;
    let flat = library.flat_boxes()?;
    let mut bodies: Vec<Rect> = flat.iter().filter(|(l, _)| *l == layers.polyres).map(|(_, r)| *r).collect();
    bodies.sort_by_key(|b| b.x0);
    let pads: Vec<Rect> = flat.iter().filter(|(l, _)| *l == layers.metal1).map(|(_, r)| *r).collect();
    let head_net = |body: &Rect, below: bool| -> Result<usize> {
        let (x, y) = if below { (body.centre().0, body.y0 - 1) } else { (body.centre().0, body.y1 + 1) };
        let pad = pads
            .iter()
            .filter(|p| p.x0 <= x && x <= p.x1 && if below { p.y1 < body.y0 } else { p.y0 > body.y1 })
            .min_by_key(|p| if below { y - p.y1 } else { p.y0 - y })
            .ok_or_else(|| anyhow!("the unit at x = {} nm has no head pad {}", body.x0, if below { "below" } else { "above" }))?;
        nets.net_of(layers.metal1, pad)
    };
    let mut ends = Vec::new();
    for body in &bodies {
        ends.push((head_net(body, true)?, head_net(body, false)?));
    }
    let vsense = nets.labelled("VSENSE")?;
    let fb = nets.labelled("FB")?;
    let vss = nets.labelled("VSS")?;
    let mut row = vec![None; bodies.len()];
    for (k, (a, b)) in ends.iter().enumerate() {
        if *a == vss && *b == vss {
            row[k] = Some(Segment::Dummy);
        }
    }
    for (from, to, kind) in [(vsense, fb, Segment::Upper), (fb, vss, Segment::Lower)] {
        let mut at = from;
        while at != to {
            let next = (0..ends.len()).find(|&k| row[k].is_none() && (ends[k].0 == at || ends[k].1 == at));
            let Some(k) = next else {
                bail!("the chain of {} stops before it reaches its end", kind.name());
            };
            row[k] = Some(kind);
            at = if ends[k].0 == at { ends[k].1 } else { ends[k].0 };
        }
    }
    row.into_iter()
        .enumerate()
        .map(|(k, s)| s.ok_or_else(|| anyhow!("the unit at x = {} nm is in neither chain", bodies[k].x0)))
        .collect()
}

/// Fails when the drawn row differs from `expected`.
pub fn check_order(library: &Library, expected: &[Segment], layers: &Layers) -> Result<()> {
    let drawn = drawn_order(library, layers)?;
    if drawn != expected {
        bail!("the divider is drawn {}, not in the solver's order {}", order_text(&drawn), order_text(expected));
    }
    Ok(())
}
