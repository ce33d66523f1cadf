use super::device::mos;
use super::transistors::Units;
use crate::sizing::MosSizing;

/// The ramp's capacitor, and the capacitor that keeps the held reference quiet. The ramp reaches
/// VREF plus the switch's threshold in about 10 us from the bias current's reference, which
/// leaves the start-up inside its 30 us with the input's own ramp before it.
pub const RAMP_F: f64 = 1e-12;
pub const REFERENCE_F: f64 = 2e-12;

/// The switch from VREF to the held reference. It carries no current at DC, so its size sets only
/// its threshold and its coupling from the ramp.
pub const SWITCH_UM: (f64, f64) = (1.0, 1.0);

pub fn transistors(u: &Units) -> Vec<(&'static str, MosSizing)> {
    vec![
        // RAMP SOURCE AND SWITCH
        ("MSP", u.reference_p),
        ("MSS", mos(SWITCH_UM.0, SWITCH_UM.1)),
    ]
}
