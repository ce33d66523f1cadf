use crate::draw::{contact_cell, cut_array, via1_cell, Layers, Rules, CONTACT_CELL, VIA1_CELL};
use crate::layout::{Cell, Library, Rect};
use crate::netlist::{Device, Subcircuit};
use crate::sizing::{on_grid, Sizing};
use crate::Drawn;
use anyhow::{bail, Result};

pub const CELL: &str = "ldo_pass";
pub const PORTS: [&str; 4] = ["VIN", "VG", "VOUT", "SENSE"];

#[derive(Clone, Copy, PartialEq, Eq)]
enum Terminal {
    Source,
    Drain,
    SenseDrain,
}

/// One row of fingers on one diffusion, from x0 upward, strips alternating source and drain.
struct Island {
    x0: i32,
    fingers: i32,
    width: i32,
    drain: Terminal,
}

pub fn draw(sizing: &Sizing, layers: &Layers, rules: &Rules) -> Result<Drawn> {
    let r = rules;
    let length = on_grid("pass.length_um", sizing.pass.length_um, r.grid)?;
    let width = on_grid("pass.finger_width_um", sizing.pass.finger_width_um, r.grid)?;
    let sense_width = on_grid("sense.finger_width_um", sizing.sense.finger_width_um, r.grid)?;
    let fingers = sizing.pass.fingers as i32;

    if length < r.Gat_a4 {
        bail!("pass length {length} nm is under Gat.a4 ({} nm)", r.Gat_a4);
    }
    let contact_rows = |w: i32| (w - 2 * r.Cnt_c + r.Cnt_b) / (r.Cnt_a + r.Cnt_b);
    if contact_rows(width) < 2 {
        bail!("pass finger of {width} nm holds fewer than two contacts");
    }
    if contact_rows(sense_width) < 2 {
        bail!("sense finger of {sense_width} nm holds fewer than two contacts");
    }
    if sense_width > width {
        bail!("sense finger ({sense_width} nm) is wider than a pass finger ({width} nm)");
    }

    // FINGER GEOMETRY
    let pitch = length + 2 * r.Cnt_f + r.Cnt_a;
    let edge_to_gate = r.Cnt_c + r.Cnt_a + r.Cnt_f;
    let stripe = r.Cnt_a + 2 * r.M1_c1;
    // Islands sit one missing gate apart, so the gates keep one pitch across the array.
    let gap = 2 * pitch - length - 2 * edge_to_gate;
    if gap < r.Act_b {
        bail!("island gap {gap} nm is under Act.b");
    }
    let island_width = |n: i32| 2 * edge_to_gate + n * length + (n - 1) * (pitch - length);

    // ISLANDS
    // The sense finger sits at the centre, between the two halves of the pass.
    let left = (fingers + 1) / 2;
    let right = fingers - left;
    let mut islands = Vec::new();
    let mut x = 0;
    for (n, w, drain) in [
        (left, width, Terminal::Drain),
        (1, sense_width, Terminal::SenseDrain),
        (right, width, Terminal::Drain),
    ] {
        if n == 0 {
            continue;
        }
        islands.push(Island { x0: x, fingers: n, width: w, drain });
        x += island_width(n) + gap;
    }
    let array_right = x - gap;

    // VERTICAL PLAN
    let strap_gap = r.pSD_i1 + r.Gat_d;
    let strap_height = r.Cnt_a + 2 * r.Cnt_d;
    let bottom_strap = Rect::new(0, -strap_gap - strap_height, 0, -strap_gap);
    let top_strap = Rect::new(0, width + strap_gap, 0, width + strap_gap + strap_height);
    let bus_height = 1200;
    let vout_bus_y0 = top_strap.y1 + 300;
    let vout_bus_y1 = vout_bus_y0 + bus_height;
    let sense_pad_y0 = vout_bus_y1 + r.M2_e + 60;
    let sense_pad_y1 = sense_pad_y0 + 700;

    // Gate bars run on Metal1 beside the array, one M1.e from the outer stripes.
    let stripe_left_edge = r.Cnt_c + r.Cnt_a / 2 - stripe / 2;
    let bar_x1 = stripe_left_edge - r.M1_e;
    let bar_x0 = bar_x1 - stripe;
    let bars = [(bar_x0, bar_x1), (array_right - bar_x1, array_right - bar_x0)];
    let gate_contact_y = |strap: &Rect| (strap.y0 + r.Cnt_d, strap.y1 - r.Cnt_d);
    let (bottom_cy0, _) = gate_contact_y(&bottom_strap);
    let (_, top_cy1) = gate_contact_y(&top_strap);
    let bar_y0 = bottom_cy0 - r.M1_c1;
    let bar_y1 = top_cy1 + r.M1_c1;
    let strap_x0 = bar_x0 + (stripe - r.Cnt_a) / 2 - r.Cnt_d;
    let strap_x1 = array_right - strap_x0;

    // n-tap ring, its bottom side widened into the VIN bus
    let ring = r.Cnt_a + 2 * r.Cnt_c;
    let ring_inner = Rect::new(
        bar_x0 - r.M1_e,
        bar_y0.min(bottom_strap.y0 - r.Gat_d) - r.M1_e,
        array_right - bar_x0 + r.M1_e,
        sense_pad_y1 + r.M1_e,
    );
    let ring_outer = ring_inner.grow(ring);
    let vin_bus = Rect::new(ring_outer.x0, ring_inner.y0 - bus_height, ring_outer.x1, ring_inner.y0);

    let mut cell = Cell::new(CELL);
    let m1 = layers.metal1;
    let m2 = layers.metal2;
    let contact = |cell: &mut Cell, region: Rect| {
        cut_array(cell, CONTACT_CELL, r.Cnt_a, r.Cnt_b, region, r)
    };
    let via1 = |cell: &mut Cell, region: Rect| cut_array(cell, VIA1_CELL, r.V1_a, r.V1_b, region, r);

    // FINGERS AND STRIPES
    let mut pass_gates = 0;
    let mut sense_gates = 0;
    let mut vout_vias = 0;
    for island in &islands {
        let active = Rect::new(island.x0, 0, island.x0 + island_width(island.fingers), island.width);
        cell.rect(layers.activ, active);
        for g in 0..island.fingers {
            let gx = island.x0 + edge_to_gate + g * pitch;
            cell.rect(layers.gatpoly, Rect::new(gx, bottom_strap.y0, gx + length, top_strap.y1));
            if island.drain == Terminal::SenseDrain {
                sense_gates += 1;
            } else {
                pass_gates += 1;
            }
        }
        for s in 0..=island.fingers {
            let cx = island.x0 + r.Cnt_c + s * pitch;
            let cuts = Rect::new(cx, r.Cnt_c, cx + r.Cnt_a, island.width - r.Cnt_c);
            contact(&mut cell, cuts)?;
            let sx0 = cx + r.Cnt_a / 2 - stripe / 2;
            let terminal = if s % 2 == 0 { Terminal::Source } else { island.drain };
            let (y0, y1) = match terminal {
                Terminal::Source => (ring_inner.y0, island.width - r.Cnt_c + r.M1_c1),
                Terminal::Drain => (r.Cnt_c - r.M1_c1, vout_bus_y1),
                Terminal::SenseDrain => (r.Cnt_c - r.M1_c1, sense_pad_y1),
            };
            cell.rect(m1, Rect::new(sx0, y0, sx0 + stripe, y1));
            match terminal {
                Terminal::Source => {}
                Terminal::Drain => {
                    let region = Rect::new(sx0, vout_bus_y0 + r.M2_c1, sx0 + stripe, vout_bus_y1 - r.V1_c1);
                    let (_, rows) = via1(&mut cell, region)?;
                    vout_vias += rows as i32;
                }
                Terminal::SenseDrain => {
                    let pad = Rect::new(sx0, sense_pad_y0, sx0 + stripe, sense_pad_y1);
                    cell.rect(m2, pad);
                    via1(&mut cell, Rect::new(pad.x0, pad.y0 + r.M2_c1, pad.x1, pad.y1 - r.V1_c1))?;
                    let (x, y) = pad.centre();
                    cell.label(layers.metal2_text, "SENSE", r.snap_down(x), r.snap_down(y));
                }
            }
        }
    }
    if vout_vias == 0 {
        bail!("no via joins the pass drains to the VOUT bus");
    }

    // GATE STRAPS AND BARS
    for strap in [bottom_strap, top_strap] {
        cell.rect(layers.gatpoly, Rect::new(strap_x0, strap.y0, strap_x1, strap.y1));
    }
    for (x0, x1) in bars {
        cell.rect(m1, Rect::new(x0, bar_y0, x1, bar_y1));
        let cx = x0 + (stripe - r.Cnt_a) / 2;
        for strap in [bottom_strap, top_strap] {
            let (cy0, cy1) = gate_contact_y(&strap);
            contact(&mut cell, Rect::new(cx, cy0, cx + r.Cnt_a, cy1))?;
        }
    }
    let vg_strip = Rect::new(bars[0].0, 0, bars[0].1, width);
    cell.rect(m2, vg_strip);
    via1(&mut cell, Rect::new(vg_strip.x0, vg_strip.y0 + r.M2_c1, vg_strip.x1, vg_strip.y1 - r.M2_c1))?;
    let (x, y) = vg_strip.centre();
    cell.label(layers.metal2_text, "VG", r.snap_down(x), r.snap_down(y));

    // VOUT BUS
    let vout_bus = Rect::new(0, vout_bus_y0, array_right, vout_bus_y1);
    cell.rect(m2, vout_bus);
    let (x, y) = vout_bus.centre();
    cell.label(layers.metal2_text, "VOUT", r.snap_down(x), r.snap_down(y));

    // N-TAP RING AND VIN BUS
    let sides = [
        Rect::new(ring_outer.x0, ring_outer.y0, ring_outer.x1, ring_inner.y0),
        Rect::new(ring_outer.x0, ring_inner.y1, ring_outer.x1, ring_outer.y1),
        Rect::new(ring_outer.x0, ring_outer.y0, ring_inner.x0, ring_outer.y1),
        Rect::new(ring_inner.x1, ring_outer.y0, ring_outer.x1, ring_outer.y1),
    ];
    for side in sides {
        cell.rect(layers.activ, side);
        cell.rect(m1, side);
    }
    for side in &sides[..2] {
        contact(&mut cell, Rect::new(side.x0 + r.Cnt_c, side.y0 + r.Cnt_c, side.x1 - r.Cnt_c, side.y1 - r.Cnt_c))?;
    }
    let margin = r.Cnt_b - r.Cnt_c;
    for side in &sides[2..] {
        let cuts = Rect::new(side.x0 + r.Cnt_c, ring_inner.y0 + margin, side.x1 - r.Cnt_c, ring_inner.y1 - margin);
        contact(&mut cell, cuts)?;
    }
    cell.rect(m1, vin_bus);
    cell.rect(m2, vin_bus);
    let vias = Rect::new(vin_bus.x0 + r.M2_c1, vin_bus.y0 + r.M2_c1, vin_bus.x1 - r.M2_c1, vin_bus.y1 - r.M2_c1);
    cut_array(&mut cell, VIA1_CELL, r.V1_a, r.V1_b1, vias, r)?;
    let (x, y) = vin_bus.centre();
    cell.label(layers.metal2_text, "VIN", r.snap_down(x), r.snap_down(y));

    // IMPLANT, WELL AND THICK OXIDE
    cell.rect(
        layers.psd,
        Rect::new(-r.pSD_c, -r.pSD_i1, array_right + r.pSD_c, width + r.pSD_i1),
    );
    let well = ring_outer.grow(r.NW_e1);
    cell.rect(layers.nwell, well);
    cell.rect(layers.thick_gate_ox, well);

    // PLAN CHECKS
    if ring_inner.x0 > -r.pSD_c - r.pSD_d1 || ring_inner.y0 > -r.pSD_i1 - r.pSD_d1 {
        bail!("the n-tap ring lies within pSD.d1 of the implant");
    }
    let gate_contact_right = bar_x1 - (stripe - r.Cnt_a) / 2;
    if -gate_contact_right < r.Cnt_e || strap_x0 - ring_inner.x0 < r.Gat_d {
        bail!("gate contacts or straps crowd the diffusion");
    }
    if well.width().max(well.height()) / 2 > r.LU_a {
        bail!("part of the array lies further than LU.a from the ring");
    }
    if strap_gap < r.Gat_c {
        bail!("the gate straps sit closer than Gat.c to the diffusion");
    }

    let library = Library {
        top: cell,
        subcells: vec![contact_cell(layers, rules), via1_cell(layers, rules)],
    };
    let subcircuit = Subcircuit {
        name: CELL.to_string(),
        ports: PORTS.iter().map(|p| p.to_string()).collect(),
        devices: vec![
            Device::hv_pmos("MP", ["VOUT", "VG", "VIN", "VIN"], width * pass_gates, length, pass_gates),
            Device::hv_pmos("MS", ["SENSE", "VG", "VIN", "VIN"], sense_width * sense_gates, length, sense_gates),
        ],
    };
    Ok(Drawn { library, subcircuit })
}
