use super::corners::TYPICAL;
use super::device::{figure, mos, scaled, width_for};
use crate::inputs::lookup::Tables;
use crate::sizing::{BiasSizing, MosSizing, PairSizing};
use anyhow::Result;
use std::collections::BTreeMap;

/// Share of the pass current that the load-tracking bias adds to the tail (plan, load-tracking
/// bias), and the excess of the output-side sink over the diode-side one, which gives MNX a
/// current to steer at every load.
pub const TAIL_SHARE: f64 = 1.0 / 50.0;
pub const SINK_EXCESS: f64 = 0.15;

/// The pair's inversion level at 50 uA, and the levels of current sources and cascodes.
pub const PAIR_GM_OVER_ID: f64 = 20.0;
pub const SOURCE_GM_OVER_ID: f64 = 10.0;
pub const CASCODE_GM_OVER_ID: f64 = 15.0;
pub const BIAS_GM_OVER_ID: f64 = 15.0;

/// Cascode bias diodes run at this many times the current density of their cascodes.
pub const CASCODE_BIAS_DENSITY: f64 = 16.0;

/// The sense finger in saturation at 3.3 V carries more than its share of the pass current.
pub const SENSE_EXCESS: f64 = 1.5;

/// The load-tracking share is capped at this many times its value at the heaviest load. With the
/// pass fully on, in dropout and on the way up from no supply, the uncapped share pulled the sum
/// node to ground and the operating point failed at slow_cold.
pub const SHARE_CAP: f64 = 1.5;

/// The pull-down's standing current (plan, transient pull-down) and its reference.
pub const PULLDOWN_STANDING_A: f64 = 80e-9;
pub const PULLDOWN_REFERENCE_A: f64 = 100e-9;
pub const CLAMP_REFERENCE_A: f64 = 50e-9;

/// MNX's fixed range above the worst-corner standing sink of the pull-down (plan review 22).
pub const MNX_RANGE_MIN_A: f64 = 100e-9;

/// The pull-down's replica and its source resistor.
pub const PULLDOWN_RESISTOR_OHM: f64 = 500e3;
pub const PULLDOWN_RESISTOR_WIDTH_UM: f64 = 0.5;

/// The control section's current at 50 uA, which with MNX's gm sets the size of Cm.
pub const CONTROL_LIGHT_A: f64 = 0.15e-6;
/// MNX in strong inversion, so that its gm and with it Cm stay small.
pub const MNX_GM_OVER_ID: f64 = 5.0;
pub const MNX_LENGTH_UM: f64 = 8.0;

/// The start-up hold: its detector's sink, the window of its rising threshold at slow_cold
/// (plan review 23), and the current to which its switch is limited.
pub const HOLD_SINK_A: f64 = 50e-9;
pub const HOLD_RISE_V: [f64; 2] = [1.33, 1.388];
pub const HOLD_DETECTOR_LENGTH_UM: f64 = 8.0;
pub const HOLD_LIMIT_A: f64 = 5e-6;
pub const HOLD_RELEASE_PULL_A: f64 = 30e-9;

pub const PAIR_LENGTH_UM: f64 = 2.0;
pub const PAIR_FINGERS: f64 = 8.0;
/// The control section's inputs, whose offset reaches VOUT with a gain of 2.4; the plan asks at
/// least 3 um2, and 8 um2 keeps 30 samples well inside the output window.
pub const CONTROL_INPUT_AREA_UM2: f64 = 8.0;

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
    /// that puts the zero three times further below at no load than at 50 uA (30 and 10 times,
    /// plan review 24) follows from the currents at both loads.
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

pub struct AmplifierStep {
    pub pair: PairSizing,
    pub devices: BTreeMap<String, MosSizing>,
}

/// Every transistor of the amplifier, the control section and the bias, sized on the typical
/// tables for the largest current that each carries.
#[allow(clippy::too_many_arguments)]
pub fn solve(tables: &Tables, bias: &Bias, pass_width_um: f64, sense_width_um: f64, light_load_a: f64, heavy_load_a: f64, vref: f64) -> Result<AmplifierStep> {
    let n = TYPICAL.nmos(tables)?;
    let p = TYPICAL.pmos(tables)?;
    let vds = 0.5;
    let mut d: BTreeMap<String, MosSizing> = BTreeMap::new();
    let mut put = |name: &str, sizing: MosSizing| {
        d.insert(name.to_string(), sizing);
    };

    let tail_max = bias.tail(heavy_load_a * SENSE_EXCESS);
    let branch_max = 0.75 * tail_max;
    let sense_max = heavy_load_a * sense_width_um / pass_width_um * SENSE_EXCESS;
    let control_max = bias.control(heavy_load_a * SENSE_EXCESS);

    // PAIR
    let pair_current = bias.tail(light_load_a) / 2.0;
    let pair_width = width_for(p, pair_current, PAIR_GM_OVER_ID, PAIR_LENGTH_UM, 0.7)?;
    let finger = ((pair_width / PAIR_FINGERS) / 0.05).round().max(6.0) * 0.05;
    let pair = PairSizing { finger_width_um: super::device::round(finger), length_um: PAIR_LENGTH_UM };

    // TAIL, SUM NODE AND MIRRORS
    let source_p = mos(width_for(p, tail_max, SOURCE_GM_OVER_ID, 1.0, vds)?, 1.0);
    put("MPB", source_p);
    put("MT", source_p);
    put("MPB2", scaled(source_p, 0.25));
    put("MPB3", scaled(source_p, 0.25));
    put("MLSB", scaled(source_p, 0.25));
    let sink = mos(width_for(n, tail_max, SOURCE_GM_OVER_ID, 2.0, vds)?, 2.0);
    put("MN1", sink);
    put("MN2", scaled(sink, 1.0 + SINK_EXCESS));
    put("MNB", scaled(sink, 0.25));
    put("MNPC", scaled(sink, 0.25));
    put("MNXL", scaled(sink, 2.0 * SINK_EXCESS));
    let load = mos(width_for(p, branch_max, SOURCE_GM_OVER_ID, 1.0, vds)?, 1.0);
    put("MP1", load);
    put("MP2", load);
    put("MPU", load);

    // CASCODES AND THEIR BIAS
    let cascode_n = mos(width_for(n, branch_max, CASCODE_GM_OVER_ID, 1.0, vds)?, 1.0);
    let cascode_p = mos(width_for(p, branch_max, CASCODE_GM_OVER_ID, 1.0, vds)?, 1.0);
    put("MNC1", cascode_n);
    put("MNC2", cascode_n);
    put("MPC1", cascode_p);
    put("MPC2", cascode_p);
    let bias_ratio = 0.25 / 0.5 / CASCODE_BIAS_DENSITY;
    put("MNCB", scaled(cascode_n, bias_ratio));
    put("MPCB", scaled(cascode_p, bias_ratio));
    put("MLS", scaled(load, bias_ratio));

    // SENSE AND BIAS REFERENCE
    let sense = mos(width_for(n, sense_max, SOURCE_GM_OVER_ID, 1.0, vds)?, 1.0);
    put("MSN", sense);
    let share = scaled(sense, TAIL_SHARE * pass_width_um / sense_width_um);
    let control_share = scaled(sense, bias.control_share * pass_width_um / sense_width_um);
    put("MNS", share);
    put("MNCS", control_share);

    // SHARE CAP
    // The limiters copy the share devices and sit on a gate that carries the reference current
    // in a device the cap's ratio narrower, so that no share exceeds its cap.
    put("MNSL", share);
    put("MNCSL", control_share);
    let cap = SHARE_CAP * TAIL_SHARE * heavy_load_a;
    put("MLIMN", scaled(share, PULLDOWN_REFERENCE_A / cap));
    let reference = mos(width_for(n, bias.ibias, BIAS_GM_OVER_ID, 4.0, vds)?, 4.0);
    put("MB0", reference);
    put("MNF", scaled(reference, bias.tail_floor / bias.ibias));
    put("MNCF", scaled(reference, bias.control_floor / bias.ibias));
    put("MNPD", scaled(reference, PULLDOWN_REFERENCE_A / bias.ibias));
    put("MCBN2", scaled(reference, CLAMP_REFERENCE_A / bias.ibias));
    put("MNXF", scaled(reference, bias.mnx_fixed / bias.ibias));

    // CONTROL SECTION
    let control_source = mos(width_for(p, control_max, SOURCE_GM_OVER_ID, 1.0, vds)?, 1.0);
    put("MPC", control_source);
    put("MCT", control_source);
    put("MCL", control_source);
    let control_input_width = width_for(p, bias.control(light_load_a) / 2.0, PAIR_GM_OVER_ID, 1.0, vds)?
        .max(CONTROL_INPUT_AREA_UM2 / 1.0);
    let control_input = MosSizing { fingers: 2, ..mos(control_input_width, 1.0) };
    let control_input = MosSizing { w_um: ((control_input.w_um / 2.0 / 0.05).ceil() * 0.05 * 2.0 * 1000.0).round() / 1000.0, ..control_input };
    put("MC1", control_input);
    put("MC2", control_input);
    let control_mirror = mos(width_for(n, control_max / 2.0, SOURCE_GM_OVER_ID, 4.0, vds)?, 4.0);
    put("MCN1", control_mirror);
    put("MCN2", control_mirror);
    put("MCO", scaled(control_mirror, 2.0));
    let mnx = mos(width_for(n, bias.mnx_max(heavy_load_a * SENSE_EXCESS), MNX_GM_OVER_ID, MNX_LENGTH_UM, vds)?, MNX_LENGTH_UM);
    put("MNX", mnx);

    // PULL-DOWN AND ITS REPLICA
    let reference_p = mos(width_for(p, PULLDOWN_REFERENCE_A, BIAS_GM_OVER_ID, 4.0, vds)?, 4.0);
    put("MPPDA", reference_p);
    put("MLIMP", reference_p);
    put("MPPDB", scaled(reference_p, PULLDOWN_STANDING_A / PULLDOWN_REFERENCE_A));
    let pulldown = pulldown_device(tables)?;
    put("MPDR", pulldown);
    put("MPD", pulldown);

    // CLAMP OF THE CONTROL OUTPUT
    // The clamp holds the control output where MNX carries an eighth of the standing sink,
    // so that the slow path can't hold VG up in dropout.
    let clamp_p = mos(width_for(p, CLAMP_REFERENCE_A, BIAS_GM_OVER_ID, 4.0, vds)?, 4.0);
    put("MCBP", clamp_p);
    put("MCBP2", clamp_p);
    put("MCB1", mos(width_for(n, CLAMP_REFERENCE_A, PAIR_GM_OVER_ID, 1.0, vds)?, 1.0));
    put("MCB2", scaled(mnx, CLAMP_REFERENCE_A / (PULLDOWN_STANDING_A / 8.0)));
    put("MCLP", mos(1.0, 1.0));

    // START-UP HOLD
    // The detector's PMOS conducts its sink's current with the middle of the window across it
    // at slow_cold. The switch is armed by the input's rise through a capacitor, so that it
    // holds VG only while the input climbs below the threshold.
    let slow_cold = super::corners::SPECIFIED[1].1.pmos(tables)?;
    let middle = 0.5 * (HOLD_RISE_V[0] + HOLD_RISE_V[1]);
    let detector = width_for_vgs(slow_cold, HOLD_SINK_A, middle - vref, HOLD_DETECTOR_LENGTH_UM)?;
    put("MHA", detector);
    put("MHN", scaled(reference, HOLD_SINK_A / bias.ibias));
    put("MRD", mos(1.0, 2.0));
    put("MRM", mos(1.0, 2.0));
    put("MRS", mos(1.0, 1.0));
    put("MHP", scaled(reference_p, HOLD_RELEASE_PULL_A / PULLDOWN_REFERENCE_A));
    // The limit shares the reference's gate but is short, so that 5 uA needs no wide device
    let reference_vsg = super::device::vgs_for_current(p, reference_p.w_um, reference_p.l_um, PULLDOWN_REFERENCE_A, vds)?;
    put("MHC", width_for_vgs(p, HOLD_LIMIT_A, reference_vsg, 1.0)?);
    put("MH", mos(2.0, 0.4));

    Ok(AmplifierStep { pair, devices: d })
}

/// The pull-down and its replica, in weak inversion at the standing current, just below
/// threshold.
pub fn pulldown_device(tables: &Tables) -> Result<MosSizing> {
    let n = TYPICAL.nmos(tables)?;
    Ok(mos(width_for(n, PULLDOWN_STANDING_A, PAIR_GM_OVER_ID, 1.0, 0.5)?, 1.0))
}

/// A device of length `l_um` that carries `id` with `vgs` across it at VDS = 0.5 V, widened in
/// whole 50 nm steps; below the least width it grows longer instead.
fn width_for_vgs(table: &crate::inputs::lookup::Table, id: f64, vgs: f64, l_um: f64) -> Result<MosSizing> {
    let w = id / table.at(vgs, 0.5, l_um)?.id_per_w;
    Ok(scaled(mos(1.0, l_um), w))
}
