use super::corners::{self, Corner};
use crate::inputs::lookup::{Table, Tables};
use crate::sizing::{PassSizing, SenseSizing};
use anyhow::{bail, Context, Result};
use std::fmt;

pub const LENGTH_UM: f64 = 0.4;
pub const FINGER_UM: f64 = 10.0;
pub const SENSE_UM: f64 = 2.0;

/// The gate voltage that the amplifier must reach in dropout, and the amount by which the drawn
/// floor may miss it, which sets the width margin. At slow_cold and 1 mA, 150 um drops 91 mV
/// with VG at 0 V and 112 mV at 0.1 V in an ngspice operating point of the kit's device.
pub const VG_FLOOR_V: f64 = 0.1;
pub const FLOOR_MISS_V: f64 = 0.1;

/// The output falls this far below its value at 1.5 V where the dropout is read.
pub const DROPOUT_FALL_V: f64 = 0.012;

/// Bounds that the step enforces.
pub const MARGIN_MAX: f64 = 1.6;
pub const HALF_WIDTH_DROPOUT_MIN_MV: f64 = 230.0;

pub struct PassStep {
    pub sizing: PassSizing,
    pub sense: SenseSizing,
    pub width_um: f64,
    pub least_width_um: f64,
    pub worst: Corner,
    pub margin: f64,
    pub dropout_mv: Vec<(Corner, f64)>,
    pub half_width_dropout_mv: f64,
    pub dropout_limit_mv: f64,
}

impl fmt::Display for PassStep {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        writeln!(
            f,
            "pass: {:.1} um needed at {} (VG {VG_FLOOR_V} V, {:.0} mV), margin {:.3} for a VG floor {FLOOR_MISS_V} V higher, {} fingers of {FINGER_UM} um = {} um",
            self.least_width_um,
            self.worst.name(),
            self.dropout_limit_mv,
            self.margin,
            self.sizing.fingers,
            self.width_um
        )?;
        writeln!(f, "pass: the half-width design drops {:.1} mV at {}", self.half_width_dropout_mv, self.worst.name())?;
        match self.dropout_mv.iter().max_by(|a, b| a.1.total_cmp(&b.1)) {
            Some((corner, mv)) => write!(f, "pass: the greatest dropout of any corner of the tables is {mv:.1} mV at {}", corner.name()),
            None => write!(f, "pass: no dropout predicted at any corner"),
        }
    }
}

/// The width that carries `load` with the gate at `vg`, the input at `vin` and the output at
/// `vout`.
pub fn width_needed(table: &Table, vin: f64, vout: f64, vg: f64, load: f64) -> Result<f64> {
    let point = table.at(vin - vg, vin - vout, LENGTH_UM)?;
    Ok(load / point.id_per_w)
}

/// VIN - VOUT at which a pass of `width_um` carries `load` with the output at `vout` and the
/// gate at `vg`, by bisection between 50 mV and 1.5 V of source-drain voltage.
pub fn dropout_v(table: &Table, width_um: f64, vout: f64, vg: f64, load: f64) -> Result<f64> {
    let current = |vsd: f64| -> Result<f64> { Ok(table.at(vout + vsd - vg, vsd, LENGTH_UM)?.id_per_w * width_um) };
    let (low, high) = (0.05, 1.5);
    if current(low)? >= load {
        return Ok(low);
    }
    if current(high)? < load {
        bail!("{width_um} um can't carry {load:e} A with less than {high} V across it");
    }
    super::device::rising_root(low, high, |vsd| Ok(current(vsd)? - load))
}

pub fn solve(tables: &Tables, output_v: f64, dropout_limit_mv: f64, load: f64) -> Result<PassStep> {
    let vout = output_v - DROPOUT_FALL_V;
    let vin = vout + dropout_limit_mv / 1000.0;

    // LEAST WIDTH AT EVERY CORNER
    let mut needs = Vec::new();
    for corner in corners::all() {
        let table = corner.pmos(tables)?;
        let width = width_needed(table, vin, vout, VG_FLOOR_V, load).with_context(|| corner.name())?;
        needs.push((corner, width));
    }
    // The corner that needs the most width has the least margin at any chosen width.
    let margins: Vec<(Corner, f64)> = needs.iter().map(|&(c, w)| (c, 1.0 / w)).collect();
    let (worst, _) = corners::worst(&margins)?;
    let least = needs.iter().find(|(c, _)| *c == worst).map(|(_, w)| *w).unwrap();

    // MARGIN FROM A MISSED FLOOR
    let table = worst.pmos(tables)?;
    let missed = width_needed(table, vin, vout, VG_FLOOR_V + FLOOR_MISS_V, load)?;
    let margin = missed / least;
    check_margin(margin)?;
    let fingers = (least * margin / FINGER_UM).ceil();
    let width_um = fingers * FINGER_UM;

    // PREDICTED DROPOUT
    let mut dropout_mv = Vec::new();
    for corner in corners::all() {
        let table = corner.pmos(tables)?;
        dropout_mv.push((corner, 1000.0 * dropout_v(table, width_um, vout, VG_FLOOR_V, load)?));
    }
    let half = 1000.0 * dropout_v(table, width_um / 2.0, vout, VG_FLOOR_V, load)?;
    check_half_width(half)?;

    Ok(PassStep {
        sizing: PassSizing { fingers: fingers as u32, finger_width_um: FINGER_UM, length_um: LENGTH_UM },
        sense: SenseSizing { fingers: 1, finger_width_um: SENSE_UM },
        width_um,
        least_width_um: least,
        worst,
        margin,
        dropout_mv,
        half_width_dropout_mv: half,
        dropout_limit_mv,
    })
}

pub fn check_margin(margin: f64) -> Result<()> {
    if !(margin < MARGIN_MAX) {
        bail!("the pass width margin comes out at {margin:.3}, not below {MARGIN_MAX}");
    }
    Ok(())
}

pub fn check_half_width(dropout_mv: f64) -> Result<()> {
    if !(dropout_mv >= HALF_WIDTH_DROPOUT_MIN_MV) {
        bail!(
            "the half-width pass drops {dropout_mv:.1} mV at its worst corner, under {HALF_WIDTH_DROPOUT_MIN_MV} mV, so the half-width fault would not fail"
        );
    }
    Ok(())
}
