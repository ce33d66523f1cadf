use super::bias::{Bias, CLAMP_REFERENCE_A, PULLDOWN_REFERENCE_A, PULLDOWN_STANDING_A, TAIL_SHARE};
use super::device::{mos, scaled, width_for};
use super::ldo_pair::PAIR_GM_OVER_ID;
use super::transistors::Units;
use crate::inputs::lookup::Tables;
use crate::sizing::MosSizing;
use anyhow::Result;

/// The load-tracking share is capped at this many times its value at the heaviest load. With the
/// pass fully on, in dropout and on the way up from no supply, the uncapped share pulled the sum
/// node to ground and the operating point failed at slow_cold.
pub const SHARE_CAP: f64 = 1.5;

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

    // CLAMP BIAS
    // The clamp holds the control output where MNX carries an eighth of the standing sink,
    // so that the slow path can't hold VG up in dropout.
    let n = super::corners::TYPICAL.nmos(tables)?;
    list.extend([
        ("MCBP", u.clamp_p),
        ("MCBP2", u.clamp_p),
        ("MCB1", mos(width_for(n, CLAMP_REFERENCE_A, PAIR_GM_OVER_ID, 1.0, vds)?, 1.0)),
        ("MCB2", scaled(u.mnx, CLAMP_REFERENCE_A / (PULLDOWN_STANDING_A / 8.0))),
    ]);
    Ok(list)
}
