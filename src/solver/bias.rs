use super::device::figure;
use crate::sizing::BiasSizing;

/// Share of the pass current that the load-tracking bias adds to the tail, and the excess of
/// the output-side sink over the diode-side one, which gives MNX a current to steer at every
/// load.
pub const TAIL_SHARE: f64 = 1.0 / 50.0;
pub const SINK_EXCESS: f64 = 0.15;

/// The pull-down's standing current and its reference, and the clamp's reference.
pub const PULLDOWN_STANDING_A: f64 = 80e-9;
pub const PULLDOWN_REFERENCE_A: f64 = 100e-9;
pub const CLAMP_REFERENCE_A: f64 = 50e-9;

/// MNX's fixed range above the worst-corner standing sink of the pull-down, so that MNX can
/// still balance VG at no load where the pull-down stands highest.
pub const MNX_RANGE_MIN_A: f64 = 100e-9;

/// The control section's current at 50 uA, which with MNX's gm sets the size of Cm.
pub const CONTROL_LIGHT_A: f64 = 0.15e-6;

/// Bias currents of the amplifier and the control section at a given current through the pass.
#[derive(Clone, Copy, Debug)]
pub struct Bias {
    pub ibias: f64,
    pub tail_floor: f64,
    pub control_floor: f64,
    pub control_share: f64,
    /// MNX's fixed range, the worst-corner standing sink of the pull-down plus a minimum.
    pub mnx_fixed: f64,
}

impl Bias {
    pub fn tail(&self, pass_a: f64) -> f64 {
        self.tail_floor + TAIL_SHARE * pass_a
    }

    pub fn control(&self, pass_a: f64) -> f64 {
        self.control_floor + self.control_share * pass_a
    }

    /// MNX's largest current: the fixed range from the bias current plus twice the scaled
    /// excess of the output-side sink.
    pub fn mnx_max(&self, pass_a: f64) -> f64 {
        self.mnx_fixed + 2.0 * SINK_EXCESS * self.tail(pass_a)
    }

    /// The control section's floor and share. Its zero over the unity-gain frequency goes as
    /// I(control) (SINK_EXCESS I(tail) + I(pull-down)) / I(tail)^2 in weak inversion, so the floor
    /// that puts the zero three times further below at no load than at 50 uA (30 and 10 times)
    /// follows from the currents at both loads. Scaled with the tail alone, the zero would sit
    /// one decade below at no load as well, which left about 42 degrees there.
    pub fn with_control_share(tail_floor: f64, ibias: f64, light_load_a: f64) -> Bias {
        let light_tail = tail_floor + TAIL_SHARE * light_load_a;
        let weight = |tail: f64| (SINK_EXCESS * tail + PULLDOWN_STANDING_A) / (tail * tail);
        let control_floor = CONTROL_LIGHT_A / 3.0 * weight(light_tail) / weight(tail_floor);
        let control_share = (CONTROL_LIGHT_A - control_floor) / light_load_a;
        Bias { ibias, tail_floor, control_floor, control_share, mnx_fixed: 0.0 }
    }

    /// The same bias with another control floor, the control current at 50 uA kept.
    pub fn with_control_floor(&self, control_floor: f64, light_load_a: f64) -> Bias {
        Bias { control_floor, control_share: (CONTROL_LIGHT_A - control_floor) / light_load_a, ..*self }
    }

    pub fn sizing(&self) -> BiasSizing {
        BiasSizing {
            ibias_ua: figure(self.ibias * 1e6),
            tail_floor_ua: figure(self.tail_floor * 1e6),
            tail_share: figure(TAIL_SHARE),
            control_floor_ua: figure(self.control_floor * 1e6),
            control_share: figure(self.control_share),
            sink_excess: SINK_EXCESS,
            pulldown_standing_ua: figure(PULLDOWN_STANDING_A * 1e6),
            mnx_fixed_range_ua: figure(self.mnx_fixed * 1e6),
        }
    }
}
