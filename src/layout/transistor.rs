use crate::layout::draw::{contact_cell, cut_array, port_pad, track_height, via1_cell, via1_on_track, CONTACT_CELL};
use crate::layout::rules::{Layers, Rules};
use crate::layout::gds::{Cell, Library, Rect};
use crate::inputs::kit::Polarity;
use crate::layout::mos::{farthest_from_ring, tap_ring, Pitch, Row};
use crate::netlist::{Device, Subcircuit};
use super::Drawn;
use anyhow::{bail, Result};

/// One multi-finger transistor as the analog cells place it.
#[derive(Clone, Copy, Debug)]
pub struct Transistor {
    pub polarity: Polarity,
    pub fingers: i32,
    pub finger_width: i32,
    pub length: i32,
}

/// The Metal2 rails of a drawn transistor and the box that holds all its shapes.
#[derive(Clone, Copy, Debug)]
pub struct Terminals {
    pub source: Rect,
    pub gate: Rect,
    pub drain: Rect,
    pub gates: Rect,
    pub outline: Rect,
}

impl Transistor {
    /// Draws the device with its diffusion's lower left corner at (x0, y0). Sources run down on
    /// Metal1 to a source rail below the row, drains run up across the gate strap to a drain
    /// rail at the top, and the strap is contacted above every source strip, where no stripe
    /// crosses it, and lifted to a gate rail between the two. A PMOS gets its pSD here; the
    /// well, the thick oxide and the taps are the caller's.
    pub fn draw(&self, cell: &mut Cell, x0: i32, y0: i32, layers: &Layers, rules: &Rules) -> Result<Terminals> {
        let r = rules;
        if self.fingers < 1 {
            bail!("a transistor needs at least one finger");
        }
        let row = Row {
            polarity: self.polarity,
            x0,
            y0,
            fingers: self.fingers,
            finger_width: self.finger_width,
            length: self.length,
        };
        let pitch = Pitch::of(self.length, r);
        let active = row.active(&pitch);
        let track = track_height(r);
        let track_end = pitch.track_end(r);

        // VERTICAL PLAN
        // A PMOS strap sits outside its implant, which encloses the gates by pSD.i1.
        let strap_gap = match self.polarity {
            Polarity::N => r.Gat_c,
            Polarity::P => r.pSD_i1 + r.Gat_d,
        };
        let strap = (active.y1 + strap_gap, active.y1 + strap_gap + r.Cnt_a + 2 * r.Cnt_d);
        let gate_rail = (strap.1 + r.M2_e, strap.1 + r.M2_e + track);
        let drain_rail = (gate_rail.1 + r.M2_e, gate_rail.1 + r.M2_e + track);
        let source_rail = (active.y0 - r.Gat_c - r.M2_e - track, active.y0 - r.Gat_c - r.M2_e);
        row.draw(cell, active.y0 - r.Gat_c, strap.1, layers, r)?;

        // STRAP AND STRIPES
        let (left, _) = row.stripe_x(0, &pitch, r);
        let (_, right) = row.stripe_x(self.fingers, &pitch, r);
        let first_gate = row.gate_x(0, &pitch);
        let last_gate = row.gate_x(self.fingers - 1, &pitch) + self.length;
        let strap_x0 = first_gate.min(row.strip_contacts(0, &pitch, r).x0 - r.Cnt_d);
        let strap_x1 = last_gate.max(row.strip_contacts(self.fingers, &pitch, r).x1 + r.Cnt_d);
        cell.rect(layers.gatpoly, Rect::new(strap_x0, strap.0, strap_x1, strap.1));
        let rail = |(y0, y1): (i32, i32)| Rect::new(left - track_end, y0, right + track_end, y1);
        let via = |cell: &mut Cell, x: (i32, i32), y: (i32, i32)| via1_on_track(cell, x, y, r);
        for strip in 0..=self.fingers {
            let (x0, x1) = row.stripe_x(strip, &pitch, r);
            let cuts = row.strip_contacts(strip, &pitch, r);
            if strip % 2 == 1 {
                cell.rect(layers.metal1, Rect::new(x0, cuts.y0 - r.M1_c1, x1, drain_rail.1));
                via(cell, (x0, x1), drain_rail)?;
                continue;
            }
            cell.rect(layers.metal1, Rect::new(x0, source_rail.0, x1, cuts.y1 + r.M1_c1));
            via(cell, (x0, x1), source_rail)?;
            let gate_cut = Rect::new(cuts.x0, strap.0 + r.Cnt_d, cuts.x1, strap.1 - r.Cnt_d);
            cut_array(cell, CONTACT_CELL, r.Cnt_a, r.Cnt_b, gate_cut, r)?;
            cell.rect(layers.metal1, Rect::new(x0, gate_cut.y0 - r.M1_c1, x1, gate_rail.1));
            via(cell, (x0, x1), gate_rail)?;
        }
        let terminals = Terminals {
            source: rail(source_rail),
            gate: rail(gate_rail),
            drain: rail(drain_rail),
            gates: Rect::new(first_gate, active.y0, last_gate, active.y1),
            outline: Rect::new(strap_x0.min(left - track_end), source_rail.0, strap_x1.max(right + track_end), drain_rail.1),
        };
        for rail in [terminals.source, terminals.gate, terminals.drain] {
            cell.rect(layers.metal2, rail);
        }

        // IMPLANT
        if self.polarity == Polarity::P {
            cell.rect(layers.psd, row.implant(&pitch, r));
        }

        // PLAN CHECKS
        if strap.0 + r.Cnt_d - active.y1 < r.Cnt_e {
            bail!("gate contacts sit closer than Cnt.e to the diffusion");
        }
        if pitch.gate - pitch.stripe < r.M1_b {
            bail!("stripes break M1.b");
        }
        if strap.0 + r.Cnt_d - r.M1_c1 - (active.y1 - r.Cnt_c + r.M1_c1) < r.M1_b {
            bail!("a gate pad sits closer than M1.b to the source stripe below it");
        }
        Ok(terminals)
    }
}

pub const SAMPLE: &str = "sample_hv_nmos";
pub const SAMPLE_PORTS: [&str; 4] = ["D", "G", "S", "VSS"];

/// A four-finger sg13_hv_nmos inside a p-tap ring, drawn only to take the generator through
/// DRC and LVS before the amplifier cells use it.
pub fn sample(layers: &Layers, rules: &Rules) -> Result<Drawn> {
    let r = rules;
    let device = Transistor { polarity: Polarity::N, fingers: 4, finger_width: 2000, length: 1000 };
    let mut cell = Cell::new(SAMPLE);
    let terminals = device.draw(&mut cell, 0, 0, layers, r)?;
    for (rail, name) in [(terminals.source, "S"), (terminals.gate, "G"), (terminals.drain, "D")] {
        let (x, y) = rail.centre();
        cell.label(layers.metal2_text, name, r.snap_down(x), r.snap_down(y));
    }

    // P-TAP RING
    // The ring's implant keeps pSD.j1 from the gates and pSD.d from the diffusion.
    let margin = (r.pSD_j1 + r.pSD_c1).max(r.M1_e);
    let inner = Rect::new(
        terminals.outline.x0 - margin,
        terminals.outline.y0 - margin,
        terminals.outline.x1 + margin,
        terminals.outline.y1 + margin,
    );
    let outer = tap_ring(&mut cell, device.polarity.body_tap(), inner, layers, r)?;
    port_pad(&mut cell, Rect::new(inner.x0, outer.y0, inner.x1, inner.y0), "VSS", layers, r)?;
    cell.rect(layers.thick_gate_ox, outer.grow(r.TGO_a.max(r.pSD_c1)));

    if farthest_from_ring(&inner) > r.LU_b {
        bail!("part of the sample lies further than LU.b from its ring");
    }
    if !inner.grow(-r.pSD_c1).encloses(&terminals.gates, r.pSD_j1) {
        bail!("the ring's implant comes closer than pSD.j1 to the gates");
    }

    let library = Library { top: cell, subcells: vec![contact_cell(layers, rules), via1_cell(layers, rules)] };
    let width = device.finger_width * device.fingers;
    let subcircuit = Subcircuit {
        name: SAMPLE.to_string(),
        ports: SAMPLE_PORTS.iter().map(|p| p.to_string()).collect(),
        devices: vec![Device::new(Polarity::N, "MN", ["D", "G", "S", "VSS"], width, device.length, device.fingers)],
        elements: Vec::new(),
    };
    Ok(Drawn { library, subcircuit })
}
