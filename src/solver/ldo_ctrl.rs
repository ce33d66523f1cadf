use super::bias::{Bias, MNX_LIMIT_SHARE};
use super::corners::TYPICAL;
use super::device::{mos, scaled, width_for};
use super::ldo_pair::PAIR_GM_OVER_ID;
use super::transistors::Units;
use crate::inputs::lookup::Tables;
use crate::sizing::MosSizing;
use anyhow::Result;

/// Gate area of each input of the control section, whose offset reaches VOUT with a gain of
/// 2.4. The offset asks for at least 3 um2, and 8 um2 keeps 30 samples well inside the output
/// window.
pub const CONTROL_INPUT_AREA_UM2: f64 = 8.0;

pub fn transistors(tables: &Tables, u: &Units, bias: &Bias) -> Result<Vec<(&'static str, MosSizing)>> {
    let p = TYPICAL.pmos(tables)?;
    let input_width = width_for(p, bias.control / 2.0, PAIR_GM_OVER_ID, 1.0, 0.5)?.max(CONTROL_INPUT_AREA_UM2 / 1.0);
    let input = MosSizing { fingers: 2, ..mos(input_width, 1.0) };
    let input = MosSizing { w_um: ((input.w_um / 2.0 / 0.05).ceil() * 0.05 * 2.0 * 1000.0).round() / 1000.0, ..input };
    Ok(vec![
        // TWO-STAGE MILLER SECTION
        ("MCT", u.control_source),
        ("MC1", input),
        ("MC2", input),
        ("MCN1", u.control_mirror),
        ("MCN2", u.control_mirror),
        ("MCO", scaled(u.control_mirror, 2.0)),
        ("MCL", u.control_source),

        // MNX AND ITS CURRENT LIMIT
        ("MNX", u.mnx),
        ("MNXL", scaled(u.sink, MNX_LIMIT_SHARE)),
        ("MNXF", scaled(u.reference, bias.mnx_fixed / bias.ibias)),

        // CLAMP OF THE CONTROL OUTPUT
        ("MCLP", mos(1.0, 1.0)),
    ])
}
