use super::bias::{Bias, STEERING_SHARE};
use super::corners::TYPICAL;
use super::device::{mos, scaled, width_for};
use super::ldo_pair::PAIR_GM_OVER_ID;
use super::transistors::Units;
use crate::inputs::lookup::Tables;
use crate::sizing::MosSizing;
use anyhow::Result;

/// Gate area and length of each input of the control section. Its offset reaches VOUT with a
/// gain of 2.4, and the pair steers the tail by it, so that it sets most of the current that
/// the steering pair must return at VG.
pub const CONTROL_INPUT_AREA_UM2: f64 = 32.0;
pub const CONTROL_INPUT_LENGTH_UM: f64 = 2.0;

/// The clamp of the control output, a follower from CLB. Its diode in the bias is
/// CLAMP_WIDTH_RATIO times wider, so that at balance the clamp carries a hundredth of the stack's
/// current and holds CTRL about 4 kT/q below the steering pair's reference once it carries the
/// stack's current.
pub const CLAMP: MosSizing = MosSizing { w_um: 0.5, l_um: 1.0, fingers: 1 };
pub const CLAMP_WIDTH_RATIO: f64 = 100.0;

/// The first stage's mirror, large for the same reason.
pub const CONTROL_MIRROR: MosSizing = MosSizing { w_um: 8.0, l_um: 8.0, fingers: 2 };

pub fn transistors(tables: &Tables, u: &Units, bias: &Bias) -> Result<Vec<(&'static str, MosSizing)>> {
    let p = TYPICAL.pmos(tables)?;
    let length = CONTROL_INPUT_LENGTH_UM;
    let input_width = width_for(p, bias.control / 2.0, PAIR_GM_OVER_ID, length, 0.5)?.max(CONTROL_INPUT_AREA_UM2 / length);
    let input = MosSizing { fingers: 2, ..mos(input_width, length) };
    let input = MosSizing { w_um: ((input.w_um / 2.0 / 0.05).ceil() * 0.05 * 2.0 * 1000.0).round() / 1000.0, ..input };
    Ok(vec![
        // TWO-STAGE MILLER SECTION
        ("MCT", u.control_source),
        ("MC1", input),
        ("MC2", input),
        ("MCN1", CONTROL_MIRROR),
        ("MCN2", CONTROL_MIRROR),
        ("MCO", scaled(u.control_mirror, 2.0)),
        ("MCL", u.control_source),

        // STEERING PAIR AND ITS SINK
        ("MNX", u.mnx),
        ("MNY", u.mnx),
        ("MNXL", scaled(u.sink, STEERING_SHARE)),
        ("MNXF", scaled(u.reference, bias.steering_fixed / bias.ibias)),

        // CLAMP OF THE CONTROL OUTPUT
        ("MCLP", CLAMP),
    ])
}
