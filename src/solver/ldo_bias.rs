use super::bias::{Bias, CLAMP_REFERENCE_A, PULLDOWN_REFERENCE_A, PULLDOWN_STANDING_A, TAIL_SHARE};
use super::device::{at_current, scaled};
use super::ldo_ctrl;
use super::transistors::{width_for_vgs, Units, SENSE_EXCESS};
use crate::inputs::lookup::Tables;
use crate::sizing::MosSizing;
use anyhow::Result;

/// The load-tracking share is capped at this many times its value at the heaviest load. With the
/// pass fully on, in dropout and on the way up from no supply, the uncapped share pulled the sum
/// node to ground and the operating point failed at slow_cold.
pub const SHARE_CAP: f64 = 1.5;

/// The steering pair's common source above ground at its largest current, and the length of
/// the diode that sets its reference.
pub const STEERING_SOURCE_V: f64 = 0.15;
pub const REFERENCE_LENGTH_UM: f64 = 8.0;

pub fn transistors(tables: &Tables, u: &Units, bias: &Bias, heavy_load_a: f64) -> Result<Vec<(&'static str, MosSizing)>> {
    let vds = 0.5;
    let ratio = Units::bias_ratio();
    let mut list = vec![
        // TAIL BIAS AND CASCODE BIASES
        ("MPB", u.source_p),
        ("MPB2", scaled(u.source_p, 0.25)),
        ("MPB3", scaled(u.source_p, 0.25)),
        ("MNB", scaled(u.sink, 0.25)),
        ("MNPC", scaled(u.sink, 0.25)),
        ("MNCB", scaled(u.cascode_n, ratio)),
        ("MPCB", scaled(u.cascode_p, ratio)),

        // SENSE AND LOAD-TRACKING SHARE
        ("MSN", u.sense),
        ("MNS", u.share),
    ];

    // SHARE CAP
    // The limiter copies the share device and sits on a gate that carries the reference current
    // in a device the cap's ratio narrower, so that the share never exceeds its cap.
    let cap = SHARE_CAP * TAIL_SHARE * heavy_load_a;
    list.extend([("MNSL", u.share), ("MLIMN", scaled(u.share, PULLDOWN_REFERENCE_A / cap))]);

    // MIRRORS OF THE BIAS CURRENT
    list.extend([
        ("MB0", u.reference),
        ("MNF", scaled(u.reference, bias.tail_floor / bias.ibias)),
        ("MNCF", scaled(u.reference, bias.control / bias.ibias)),
        ("MNPD", scaled(u.reference, PULLDOWN_REFERENCE_A / bias.ibias)),
        ("MCBN2", scaled(u.reference, CLAMP_REFERENCE_A / bias.ibias)),
        ("MPC", u.control_source),
    ]);

    // PULL-DOWN REPLICA
    list.extend([
        ("MPPDA", u.reference_p),
        ("MLIMP", u.reference_p),
        ("MPPDB", scaled(u.reference_p, PULLDOWN_STANDING_A / PULLDOWN_REFERENCE_A)),
        ("MPDR", u.pulldown),
    ]);

    // STEERING REFERENCE AND CLAMP BIAS
    // SREF stands where the steering pair at half its largest current leaves its common source
    // STEERING_SOURCE_V above ground, so that its sink stays saturated. CLB sits one wide diode
    // above SREF, so that the clamp follows SREF across corners and lets go of CTRL at balance.
    let n = super::corners::TYPICAL.nmos(tables)?;
    let largest = bias.steering(heavy_load_a * SENSE_EXCESS) / 2.0;
    let (vgs_pair, _) = at_current(n, u.mnx.w_um, u.mnx.l_um, largest, vds)?;
    list.extend([
        ("MCBP", u.clamp_p),
        ("MCBP2", u.clamp_p),
        ("MCB1", scaled(ldo_ctrl::CLAMP, ldo_ctrl::CLAMP_WIDTH_RATIO)),
        ("MCB2", width_for_vgs(n, CLAMP_REFERENCE_A, vgs_pair + STEERING_SOURCE_V, REFERENCE_LENGTH_UM)?),
    ]);
    Ok(list)
}
