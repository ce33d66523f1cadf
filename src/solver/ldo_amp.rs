use super::bias::SINK_EXCESS;
use super::device::scaled;
use super::transistors::Units;
use crate::sizing::MosSizing;

/// The pull-down's source resistor, which its replica in ldo_core repeats.
pub const PULLDOWN_RESISTOR_OHM: f64 = 500e3;
pub const PULLDOWN_RESISTOR_WIDTH_UM: f64 = 0.5;

pub fn transistors(u: &Units) -> Vec<(&'static str, MosSizing)> {
    vec![
        // TAIL AND FOLDING SINKS
        ("MT", u.source_p),
        ("MN1", u.sink),
        ("MN2", scaled(u.sink, 1.0 + SINK_EXCESS)),

        // CASCODES AND MIRROR
        ("MNC1", u.cascode_n),
        ("MNC2", u.cascode_n),
        ("MPC1", u.cascode_p),
        ("MPC2", u.cascode_p),
        ("MP1", u.load),
        ("MP2", u.load),

        // CLASS-AB PULL-UP AND ITS LEVEL SHIFT
        ("MLSB", scaled(u.source_p, 0.25)),
        ("MLS", scaled(u.load, Units::bias_ratio())),
        ("MPU", u.load),

        // TRANSIENT PULL-DOWN
        ("MPD", u.pulldown),
    ]
}
