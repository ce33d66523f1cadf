use anyhow::{bail, Result};

// Largest DC currents for 11 years at 105 C, from the SG13G2 process specification, section 2.15.
pub const CONTACT_UA: f64 = 300.0;
pub const VIA_UA: f64 = 400.0;

/// Largest DC current of a Metal1 to Metal5 line of the given width.
pub fn metal_ua(metal: u8, width_nm: i32) -> Result<f64> {
    let width_um = width_nm as f64 / 1000.0;
    let (narrow_nm, narrow_ua, ua_per_um) = match metal {
        1 => (360, 360.0, 1000.0),
        2..=5 => (300, 600.0, 2000.0),
        _ => bail!("no current limit is kept for Metal{metal}"),
    };
    Ok(if width_nm <= narrow_nm { narrow_ua } else { ua_per_um * width_um })
}

/// Fails when `current_ua` exceeds `limit_ua`, naming the path.
pub fn check(path: &str, current_ua: f64, limit_ua: f64) -> Result<()> {
    if current_ua > limit_ua {
        bail!("{path} carries {current_ua:.0} uA, over its limit of {limit_ua:.0} uA");
    }
    Ok(())
}

/// Largest DC current of a TopMetal1 line of the given width, from the DC current density of
/// 15 mA/um that the kit's technology LEF gives for TopMetal1.
pub fn topmetal1_ua(width_nm: i32) -> f64 {
    15_000.0 * width_nm as f64 / 1000.0
}
