use super::bias::Bias;
use super::corners::TYPICAL;
use super::device::{round, width_for};
use crate::inputs::lookup::Tables;
use crate::sizing::PairSizing;
use anyhow::Result;

/// The pair's inversion level at 50 uA, its length and its fingers.
pub const PAIR_GM_OVER_ID: f64 = 20.0;
pub const PAIR_LENGTH_UM: f64 = 2.0;
pub const PAIR_FINGERS: f64 = 8.0;

/// The finger width that carries half the tail at the lightest load at the pair's inversion
/// level, on a 50 nm step and never under 0.3 um.
pub fn solve(tables: &Tables, bias: &Bias, light_load_a: f64) -> Result<PairSizing> {
    let p = TYPICAL.pmos(tables)?;
    let pair_current = bias.tail(light_load_a) / 2.0;
    let pair_width = width_for(p, pair_current, PAIR_GM_OVER_ID, PAIR_LENGTH_UM, 0.7)?;
    let finger = ((pair_width / PAIR_FINGERS) / 0.05).round().max(6.0) * 0.05;
    Ok(PairSizing { finger_width_um: round(finger), length_um: PAIR_LENGTH_UM })
}
