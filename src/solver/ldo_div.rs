use super::complex::Complex;
use super::corners::{self, Corner};
use crate::inputs::lookup::{Passives, Tables};
use crate::sizing::DividerSizing;
use anyhow::{bail, Result};
use std::f64::consts::PI;
use std::fmt;

pub const UNIT_WIDTH_UM: f64 = 1.0;
pub const DUMMIES: u32 = 2;

/// The divider's share of the quiescent budget at its worst corner.
pub const CURRENT_MAX_A: f64 = 1.6e-6;

/// Frequencies over which the capacitor across R1 flattens FB / VSENSE.
pub const FLAT_FROM_HZ: f64 = 1e4;
pub const FLAT_TO_HZ: f64 = 1e7;

pub struct DividerStep {
    pub sizing: DividerSizing,
    pub worst: Corner,
    pub current_a: Vec<(Corner, f64)>,
}

impl DividerStep {
    /// The divider's current at one corner, not a number for a corner that the step did not see.
    pub fn current_at(&self, corner: Corner) -> f64 {
        self.current_a.iter().find(|(c, _)| *c == corner).map(|(_, i)| *i).unwrap_or(f64::NAN)
    }
}

impl fmt::Display for DividerStep {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let d = &self.sizing;
        write!(
            f,
            "divider: {} + {} units of {} um by {} um, {:.3} Mohm typical, longest at {}, drawn {}",
            d.upper_units,
            d.lower_units,
            d.unit_width_um,
            d.unit_length_um,
            d.total_kohm / 1e3,
            self.worst.name(),
            order_text(&order(d))
        )
    }
}

/// A place in the divider's row: a dummy, a unit of R1 or a unit of R2.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Segment {
    Dummy,
    Upper,
    Lower,
}

impl Segment {
    pub fn name(&self) -> &'static str {
        match self {
            Segment::Dummy => "D",
            Segment::Upper => "R1",
            Segment::Lower => "R2",
        }
    }
}

/// The row as text, such as "D R1 R2 R1 D".
pub fn order_text(order: &[Segment]) -> String {
    order.iter().map(Segment::name).collect::<Vec<_>>().join(" ")
}

/// The row of the drawn divider from left to right. The resistor with fewer units is spread
/// evenly among the other's, unit k at the floor of (k + 1/2) n / m, which keeps the two
/// centroids within a fraction of a pitch of each other; the dummies go half to each end.
pub fn order(divider: &DividerSizing) -> Vec<Segment> {
    let (upper, lower) = (divider.upper_units as usize, divider.lower_units as usize);
    let n = upper + lower;
    let (fewer, more, spread) =
        if lower <= upper { (lower, Segment::Upper, Segment::Lower) } else { (upper, Segment::Lower, Segment::Upper) };
    let mut row = vec![more; n];
    for k in 0..fewer {
        row[(2 * k + 1) * n / (2 * fewer)] = spread;
    }
    let left = divider.dummies.div_ceil(2) as usize;
    let right = divider.dummies as usize - left;
    let mut full = vec![Segment::Dummy; left];
    full.extend(row);
    full.extend(vec![Segment::Dummy; right]);
    full
}

/// Distance between the centroids of R1's and R2's units, in unit pitches.
pub fn centroid_gap(order: &[Segment]) -> f64 {
    let centroid = |kind: Segment| {
        let places: Vec<f64> = order.iter().enumerate().filter(|(_, s)| **s == kind).map(|(k, _)| k as f64).collect();
        places.iter().sum::<f64>() / places.len() as f64
    };
    (centroid(Segment::Upper) - centroid(Segment::Lower)).abs()
}

/// Upper and lower unit counts for the ratio VREF / VOUT, in the least whole units.
pub fn units(vref: f64, vout: f64) -> Result<(u32, u32)> {
    for total in 2..=40u32 {
        let lower = (vref / vout * total as f64).round() as u32;
        if lower == 0 || lower >= total {
            continue;
        }
        if (lower as f64 / total as f64 - vref / vout).abs() < 1e-9 {
            return Ok((total - lower, lower));
        }
    }
    bail!("no ratio of at most 40 whole units gives {vref} V from {vout} V")
}

pub fn solve(tables: &Tables, vref: f64, vout: f64) -> Result<DividerStep> {
    let (upper, lower) = units(vref, vout)?;
    let count = (upper + lower) as f64;
    let unit_ohm = vout / CURRENT_MAX_A / count;

    // Lowest sheet sets the length
    let mut lengths = Vec::new();
    for corner in corners::all() {
        let p = corner.passives(tables)?;
        let w = UNIT_WIDTH_UM;
        let length = (unit_ohm - p.rhigh_heads_ohm_um / w) * (w - p.rhigh_narrowing_um) / p.rhigh_sheet_ohm;
        lengths.push((corner, -length));
    }
    let (worst, least) = corners::worst(&lengths)?;
    let unit_length_um = ((-least) / 0.05).ceil() * 0.05;

    let mut current_a = Vec::new();
    for corner in corners::all() {
        let p = corner.passives(tables)?;
        current_a.push((corner, vout / (count * p.rhigh_ohm(UNIT_WIDTH_UM, unit_length_um))));
    }
    let typical = corners::TYPICAL.passives(tables)?;
    Ok(DividerStep {
        sizing: DividerSizing {
            unit_width_um: UNIT_WIDTH_UM,
            unit_length_um: super::device::round(unit_length_um),
            upper_units: upper,
            lower_units: lower,
            dummies: DUMMIES,
            total_kohm: super::device::figure(count * typical.rhigh_ohm(UNIT_WIDTH_UM, unit_length_um) / 1e3),
        },
        worst,
        current_a,
    })
}

/// FB / VSENSE of the unit ladder, each unit's substrate capacitance split between its ends,
/// with `c_fb` more at FB and `c_ff` across R1.
pub fn transfer(p: &Passives, divider: &DividerSizing, c_fb: f64, c_ff: f64, hz: f64) -> Complex {
    let r = p.rhigh_ohm(divider.unit_width_um, divider.unit_length_um);
    let c_unit = p.rhigh_substrate_f(divider.unit_width_um, divider.unit_length_um);
    let n = (divider.upper_units + divider.lower_units) as usize;
    let fb = divider.upper_units as usize;
    let s = Complex::new(0.0, 2.0 * PI * hz);
    let g = Complex::real(1.0 / r);

    // Nodes 1 to n-1 between units; node 0 is VSENSE, node n is VSS
    let inner = n - 1;
    let mut diagonal = vec![Complex::ZERO; inner];
    let mut off = vec![-g; inner];
    let mut right = vec![Complex::ZERO; inner];
    for k in 0..inner {
        let node = k + 1;
        let mut y = g + g + s * Complex::real(c_unit);
        if node == fb {
            y = y + s * Complex::real(c_fb + c_ff);
        }
        diagonal[k] = y;
    }
    right[0] = right[0] + g;
    right[fb - 1] = right[fb - 1] + s * Complex::real(c_ff);
    off[inner - 1] = Complex::ZERO;

    // Tridiagonal elimination
    for k in 1..inner {
        let factor = off[k - 1] / diagonal[k - 1];
        diagonal[k] = diagonal[k] - factor * off[k - 1];
        right[k] = right[k] - factor * right[k - 1];
    }
    let mut v = vec![Complex::ZERO; inner];
    v[inner - 1] = right[inner - 1] / diagonal[inner - 1];
    for k in (0..inner - 1).rev() {
        v[k] = (right[k] - off[k] * v[k + 1]) / diagonal[k];
    }
    v[fb - 1]
}

/// The largest phase error of FB / VSENSE over the band, in degrees.
pub fn phase_error(p: &Passives, divider: &DividerSizing, c_fb: f64, c_ff: f64) -> f64 {
    let steps = 40;
    (0..=steps)
        .map(|k| {
            let hz = FLAT_FROM_HZ * (FLAT_TO_HZ / FLAT_FROM_HZ).powf(k as f64 / steps as f64);
            transfer(p, divider, c_fb, c_ff, hz).degrees().abs()
        })
        .fold(0.0, f64::max)
}

/// The capacitor across R1 that flattens the divider best at the typical corner, on a 1 fF step.
pub fn feedforward(p: &Passives, divider: &DividerSizing, c_fb: f64) -> (f64, f64) {
    let mut best = (0.0, f64::INFINITY);
    for step in 0..=2000 {
        let c_ff = step as f64 * 1e-15;
        let error = phase_error(p, divider, c_fb, c_ff);
        if error < best.1 {
            best = (c_ff, error);
        }
    }
    best
}
