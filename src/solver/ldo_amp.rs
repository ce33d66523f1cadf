use super::device::scaled;
use super::transistors::Units;
use crate::sizing::MosSizing;

/// The pull-down's source resistor, which its replica in ldo_bias repeats.
pub const PULLDOWN_RESISTOR_OHM: f64 = 500e3;
pub const PULLDOWN_RESISTOR_WIDTH_UM: f64 = 0.5;

/// The NMOS cascodes at twice the unit width. In dropout the output cascode and its sink are
/// both in triode and carry the mirror's current, and at the unit width VG stood at 0.14 V at
/// slow_cold, over the 0.1 V that the dropout row needs. Both stay equal, because an unequal
/// pair moved the folding nodes apart with the load and turned the sign of the loop at DC.
pub const CASCODE_WIDTH: f64 = 2.0;

pub fn transistors(u: &Units, sink_ratio: f64) -> Vec<(&'static str, MosSizing)> {
    vec![
        // TAIL AND FOLDING SINKS
        ("MT", u.source_p),
        ("MN1", scaled(u.sink, sink_ratio)),
        ("MN2", scaled(u.sink, sink_ratio)),

        // CASCODES AND MIRROR
        ("MNC1", scaled(u.cascode_n, CASCODE_WIDTH)),
        ("MNC2", scaled(u.cascode_n, CASCODE_WIDTH)),
        ("MPC1", u.cascode_p),
        ("MPC2", u.cascode_p),
        ("MP1", u.load),
        ("MP2", u.load),

        // TRANSIENT PULL-DOWN AND ITS COPY AT THE DIODE
        ("MPD", u.pulldown),
        ("MPDD", u.pulldown),
    ]
}
