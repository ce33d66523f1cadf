use super::compensation::Compensation;
use super::device;
use super::ldo_amp::{PULLDOWN_RESISTOR_OHM, PULLDOWN_RESISTOR_WIDTH_UM};
use super::ldo_hold::{RAMP_F, REFERENCE_F};
use crate::inputs::lookup::Passives;
use crate::sizing::{Capacitor, CapacitorSizing, ResistorSizing};
use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// The pull-down's coupling capacitor, 1 pF as in the macro model of the pull-down.
pub const PULLDOWN_COUPLING_F: f64 = 1e-12;
pub const OUTPUT_UNITS: u32 = 13;
pub const OUTPUT_UNIT_SIDE_MAX_UM: f64 = 75.0;
pub const CAPACITOR_SIDE_MIN_UM: f64 = 2.0;

/// The side of a square cap_cmim of `farad` at the typical corner, on a 50 nm step.
pub fn square_side(p: &Passives, farad: f64) -> f64 {
    let (a, q) = (p.cmim_area_ff_per_um2, p.cmim_perimeter_ff_per_um);
    let c = farad * 1e15;
    let side = (-4.0 * q + (16.0 * q * q + 4.0 * a * c).sqrt()) / (2.0 * a);
    ((side / 0.05).round() * 0.05).max(CAPACITOR_SIDE_MIN_UM)
}

fn capacitor(p: &Passives, farad: f64, units: u32) -> Capacitor {
    let side = device::round(square_side(p, farad));
    Capacitor { side_um: side, units, pf: device::figure(p.cmim_f(side, side) * 1e12) }
}

/// Every cap_cmim of the regulator, the output capacitor of ldo_cout in equal units.
pub fn solve(typical: &Passives, compensation: &Compensation, cout: f64) -> Result<CapacitorSizing> {
    let capacitors = CapacitorSizing {
        compensation: capacitor(typical, compensation.cc, 1),
        miller: capacitor(typical, compensation.cm, 1),
        feedforward: capacitor(typical, compensation.feedforward, 1),
        pulldown: capacitor(typical, PULLDOWN_COUPLING_F, 1),
        ramp: capacitor(typical, RAMP_F, 1),
        reference: capacitor(typical, REFERENCE_F, 1),
        output: capacitor(typical, cout / OUTPUT_UNITS as f64, OUTPUT_UNITS),
    };
    if capacitors.output.side_um > OUTPUT_UNIT_SIDE_MAX_UM {
        bail!("an output unit needs {} um, over {OUTPUT_UNIT_SIDE_MAX_UM} um", capacitors.output.side_um);
    }
    Ok(capacitors)
}

/// The pull-down's source resistor and its replica's, one rhigh of the least width.
pub fn resistors(typical: &Passives) -> BTreeMap<String, ResistorSizing> {
    let w = PULLDOWN_RESISTOR_WIDTH_UM;
    let length = (PULLDOWN_RESISTOR_OHM - typical.rhigh_heads_ohm_um / w) * (w - typical.rhigh_narrowing_um) / typical.rhigh_sheet_ohm;
    let mut resistors = BTreeMap::new();
    resistors.insert("pulldown".to_string(), ResistorSizing { width_um: w, length_um: device::round((length / 0.05).round() * 0.05) });
    resistors
}
