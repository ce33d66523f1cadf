use super::device::figure;
use crate::sizing::BiasSizing;

/// Share of the pass current that the load-tracking bias adds to the tail.
pub const TAIL_SHARE: f64 = 1.0 / 50.0;

/// The folding sinks against the tail, tried from the least. Both sinks are equal, so that the
/// load share moves no current into VG. At 1.25 times the tail the output cascode carries
/// 0.75 of it, 1.5 times the gm of one input device, which the indirect compensation through its
/// source needs at no load.
pub const SINK_RATIOS: [f64; 3] = [1.25, 1.4, 1.6];

/// MNX's current limit copies the sinks' gate at this share of the tail.
pub const MNX_LIMIT_SHARE: f64 = 0.3;

/// The pull-down's standing current and its reference, and the clamp's reference.
pub const PULLDOWN_STANDING_A: f64 = 80e-9;
pub const PULLDOWN_REFERENCE_A: f64 = 100e-9;
pub const CLAMP_REFERENCE_A: f64 = 50e-9;

/// MNX's fixed range above the worst-corner standing sink of the pull-down, so that MNX can
/// still balance VG at no load where the pull-down stands highest.
pub const MNX_RANGE_MIN_A: f64 = 100e-9;

/// The control section runs from the bias current alone. A share of the pass current made its
/// offset follow the load, which closed a positive loop of more than unity gain at DC through
/// the slow path.
pub const CONTROL_A: f64 = 50e-9;

/// The start-up ramp charges its capacitor from the pull-down's reference.
pub const RAMP_A: f64 = PULLDOWN_REFERENCE_A;

/// Bias currents of the amplifier and the control section at a given current through the pass.
#[derive(Clone, Copy, Debug)]
pub struct Bias {
    pub ibias: f64,
    pub tail_floor: f64,
    pub sink_ratio: f64,
    pub control: f64,
    /// MNX's fixed range, the worst-corner standing sink of the pull-down plus a minimum.
    pub mnx_fixed: f64,
}

impl Bias {
    pub fn new(tail_floor: f64, sink_ratio: f64, ibias: f64) -> Bias {
        Bias { ibias, tail_floor, sink_ratio, control: CONTROL_A, mnx_fixed: 0.0 }
    }

    pub fn tail(&self, pass_a: f64) -> f64 {
        self.tail_floor + TAIL_SHARE * pass_a
    }

    /// Each folding sink.
    pub fn sink(&self, pass_a: f64) -> f64 {
        self.sink_ratio * self.tail(pass_a)
    }

    /// Each output-side branch at balance: the sink less half the tail.
    pub fn branch(&self, pass_a: f64) -> f64 {
        (self.sink_ratio - 0.5) * self.tail(pass_a)
    }

    /// MNX's largest current: the fixed range from the bias current plus its share of the tail.
    pub fn mnx_max(&self, pass_a: f64) -> f64 {
        self.mnx_fixed + MNX_LIMIT_SHARE * self.tail(pass_a)
    }

    pub fn sizing(&self) -> BiasSizing {
        BiasSizing {
            ibias_ua: figure(self.ibias * 1e6),
            tail_floor_ua: figure(self.tail_floor * 1e6),
            tail_share: figure(TAIL_SHARE),
            sink_ratio: self.sink_ratio,
            control_ua: figure(self.control * 1e6),
            pulldown_standing_ua: figure(PULLDOWN_STANDING_A * 1e6),
            mnx_fixed_range_ua: figure(self.mnx_fixed * 1e6),
            ramp_ua: figure(RAMP_A * 1e6),
        }
    }
}
