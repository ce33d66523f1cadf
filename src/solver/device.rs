use crate::inputs::lookup::{Point, Table};
use crate::sizing::MosSizing;
use anyhow::{bail, Result};

/// Widest finger that the generators draw, and the narrowest width that we size to.
pub const FINGER_MAX_UM: f64 = 10.0;
pub const WIDTH_MIN_UM: f64 = 0.5;

/// The VGS at which a device of this width and length carries `id` at `vds`, found by bisection
/// on the table, which is monotonic in VGS.
pub fn vgs_for_current(table: &Table, w_um: f64, l_um: f64, id: f64, vds: f64) -> Result<f64> {
    let current = |vgs: f64| -> Result<f64> { Ok(table.at(vgs, vds, l_um)?.id_per_w * w_um) };
    let (low, high) = (0.0, crate::inputs::tables::GATE_MAX_V);
    if current(high)? < id {
        bail!("{w_um} um by {l_um} um can't carry {id:e} A at VDS = {vds} V within the table");
    }
    if current(low)? > id {
        return Ok(low);
    }
    rising_root(low, high, |v| Ok(current(v)? - id))
}

/// Where a rising function of one variable crosses zero between `low` and `high`, which must
/// bracket it, by 60 halvings.
pub fn rising_root(mut low: f64, mut high: f64, f: impl Fn(f64) -> Result<f64>) -> Result<f64> {
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if f(middle)? < 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

/// The operating point of a device that carries `id`.
pub fn at_current(table: &Table, w_um: f64, l_um: f64, id: f64, vds: f64) -> Result<(f64, Point)> {
    let vgs = vgs_for_current(table, w_um, l_um, id, vds)?;
    Ok((vgs, table.at(vgs, vds, l_um)?))
}

/// The width at which a device carries `id` at the inversion level that gives `gm_over_id`.
pub fn width_for(table: &Table, id: f64, gm_over_id: f64, l_um: f64, vds: f64) -> Result<f64> {
    let vgs = table.vgs_for_gm_over_id(gm_over_id, vds, l_um)?;
    Ok(id / table.at(vgs, vds, l_um)?.id_per_w)
}

/// A width in whole fingers of at most 10 um, each on a 50 nm step, and never narrower than the
/// least width we size to.
pub fn mos(w_um: f64, l_um: f64) -> MosSizing {
    let w_um = w_um.max(WIDTH_MIN_UM);
    let fingers = (w_um / FINGER_MAX_UM).ceil().max(1.0);
    let finger = ((w_um / fingers) / 0.05).ceil() * 0.05;
    MosSizing { w_um: round(finger * fingers), l_um: round(l_um), fingers: fingers as u32 }
}

/// A copy of `base` that carries `ratio` times its current at the same current density. Below
/// the least width the length grows instead, so that small ratios stay true.
pub fn scaled(base: MosSizing, ratio: f64) -> MosSizing {
    let w = base.w_um * ratio;
    if w >= WIDTH_MIN_UM {
        mos(w, base.l_um)
    } else {
        mos(WIDTH_MIN_UM, ((base.l_um * WIDTH_MIN_UM / w) / 0.05).ceil() * 0.05)
    }
}

/// A figure for the written files, to four significant digits.
pub fn figure(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(3 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

pub fn round(value: f64) -> f64 {
    (value * 1000.0).round() / 1000.0
}
