use super::bias::{Bias, CLAMP_REFERENCE_A, PULLDOWN_REFERENCE_A, PULLDOWN_STANDING_A, TAIL_SHARE};
use super::corners::SPECIFIED;
use super::device::{mos, scaled, vgs_for_current, width_for};
use super::ldo_pair::PAIR_GM_OVER_ID;
use super::transistors::{width_for_vgs, Units};
use crate::inputs::lookup::Tables;
use crate::sizing::MosSizing;
use anyhow::Result;

/// The load-tracking share is capped at this many times its value at the heaviest load. With the
/// pass fully on, in dropout and on the way up from no supply, the uncapped share pulled the sum
/// node to ground and the operating point failed at slow_cold.
pub const SHARE_CAP: f64 = 1.5;

/// The start-up hold: its detector's sink, the window of its rising threshold at slow_cold, and
/// the current to which its switch is limited. The hold must let go above the input at which
/// the pair keeps 95 % of its tail and below the one at which the dropout row is read.
pub const HOLD_SINK_A: f64 = 50e-9;
pub const HOLD_RISE_V: [f64; 2] = [1.33, 1.388];
pub const HOLD_DETECTOR_LENGTH_UM: f64 = 8.0;
pub const HOLD_LIMIT_A: f64 = 5e-6;
pub const HOLD_RELEASE_PULL_A: f64 = 30e-9;

pub fn transistors(tables: &Tables, u: &Units, bias: &Bias, heavy_load_a: f64, vref: f64) -> Result<Vec<(&'static str, MosSizing)>> {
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

        // SENSE AND LOAD-TRACKING SHARES
        ("MSN", u.sense),
        ("MNS", u.share),
        ("MNCS", u.control_share),
    ];

    // SHARE CAP
    // The limiters copy the share devices and sit on a gate that carries the reference current
    // in a device the cap's ratio narrower, so that no share exceeds its cap.
    let cap = SHARE_CAP * TAIL_SHARE * heavy_load_a;
    list.extend([
        ("MNSL", u.share),
        ("MNCSL", u.control_share),
        ("MLIMN", scaled(u.share, PULLDOWN_REFERENCE_A / cap)),
    ]);

    // MIRRORS OF THE BIAS CURRENT
    list.extend([
        ("MB0", u.reference),
        ("MNF", scaled(u.reference, bias.tail_floor / bias.ibias)),
        ("MNCF", scaled(u.reference, bias.control_floor / bias.ibias)),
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

    // START-UP HOLD
    // The detector's PMOS conducts its sink's current with the middle of the window across it
    // at slow_cold. The switch is armed by the input's rise through a capacitor, so that it
    // holds VG only while the input climbs below the threshold.
    let slow_cold = SPECIFIED[1].1.pmos(tables)?;
    let p = super::corners::TYPICAL.pmos(tables)?;
    let middle = 0.5 * (HOLD_RISE_V[0] + HOLD_RISE_V[1]);
    list.extend([
        ("MHA", width_for_vgs(slow_cold, HOLD_SINK_A, middle - vref, HOLD_DETECTOR_LENGTH_UM)?),
        ("MHN", scaled(u.reference, HOLD_SINK_A / bias.ibias)),
        ("MRD", mos(1.0, 2.0)),
        ("MRM", mos(1.0, 2.0)),
        ("MRS", mos(1.0, 1.0)),
        ("MHP", scaled(u.reference_p, HOLD_RELEASE_PULL_A / PULLDOWN_REFERENCE_A)),
    ]);
    // The limit shares the reference's gate but is short, so that 5 uA needs no wide device
    let reference_vsg = vgs_for_current(p, u.reference_p.w_um, u.reference_p.l_um, PULLDOWN_REFERENCE_A, vds)?;
    list.extend([("MHC", width_for_vgs(p, HOLD_LIMIT_A, reference_vsg, 1.0)?), ("MH", mos(2.0, 0.4))]);
    Ok(list)
}
