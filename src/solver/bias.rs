use super::device::figure;
use crate::sizing::BiasSizing;

/// Share of the pass current that the load-tracking bias adds to the tail.
pub const TAIL_SHARE: f64 = 1.0 / 50.0;

/// The folding sinks against the tail, tried from the least. Both sinks are equal, so that the
/// load share moves no current into VG. At 1.25 times the tail the output cascode carries
/// 0.75 of it, 1.5 times the gm of one input device, which the indirect compensation through its
/// source needs at no load.
pub const SINK_RATIOS: [f64; 3] = [1.25, 1.4, 1.6];

/// The steering pair's sink copies the sinks' gate at this share of the tail. A tenth covers
/// the mismatch of the tail's branches at 3 sigma, and a pair held at one end of its range while
/// the control section comes back from its clamp costs the fast pair a tenth of its tail.
pub const STEERING_SHARE: f64 = 0.1;

/// The pull-down's standing current and its reference.
pub const PULLDOWN_STANDING_A: f64 = 80e-9;
pub const PULLDOWN_REFERENCE_A: f64 = 100e-9;

/// The current of the stack that sets the steering pair's reference and the clamp's gate. At
/// 50 nA a diode of the least width and the longest tabled length stood too low for the pair's
/// common source.
pub const CLAMP_REFERENCE_A: f64 = 200e-9;

/// The steering pair's sink from the bias current, which covers the pull-down against its copy
/// at the mirror's diode where the tail share is least.
pub const STEERING_FIXED_A: f64 = 40e-9;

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
    /// The steering pair's sink from the bias current.
    pub steering_fixed: f64,
}

impl Bias {
    pub fn new(tail_floor: f64, sink_ratio: f64, ibias: f64) -> Bias {
        Bias { ibias, tail_floor, sink_ratio, control: CONTROL_A, steering_fixed: STEERING_FIXED_A }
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

    /// The steering pair's whole current, its fixed sink plus its share of the tail. The pair
    /// turns it between MNX and MNY, so it is also the widest correction that the slow path
    /// can make at VG.
    pub fn steering(&self, pass_a: f64) -> f64 {
        self.steering_fixed + STEERING_SHARE * self.tail(pass_a)
    }

    pub fn sizing(&self) -> BiasSizing {
        BiasSizing {
            ibias_ua: figure(self.ibias * 1e6),
            tail_floor_ua: figure(self.tail_floor * 1e6),
            tail_share: figure(TAIL_SHARE),
            sink_ratio: self.sink_ratio,
            control_ua: figure(self.control * 1e6),
            pulldown_standing_ua: figure(PULLDOWN_STANDING_A * 1e6),
            steering_fixed_ua: figure(self.steering_fixed * 1e6),
            ramp_ua: figure(RAMP_A * 1e6),
        }
    }
}
