use super::bias::{Bias, PULLDOWN_STANDING_A, SINK_EXCESS};
use super::compensation::Compensation;
use super::corners::{self, Corner};
use super::device::{at_current, vgs_for_current};
use super::ldo_amp::PULLDOWN_RESISTOR_OHM;
use super::ldo_core::{HOLD_RISE_V, HOLD_SINK_A};
use super::ldo_div::DividerStep;
use super::ldo_pair::PAIR_LENGTH_UM;
use super::ldo_pass::LENGTH_UM;
use super::poles::Fixed;
use super::{Targets, INPUTS_V};
use crate::inputs::lookup::Tables;
use crate::sizing::{MosSizing, Sizing};
use anyhow::{bail, Result};
use std::fmt;

/// The load step of the specification: 50 uA to 1 mA in 1 us.
pub const STEP_TIME_S: f64 = 1e-6;

/// The pull-down's standing current at one corner with its drain at `vg`. The replica and the
/// pull-down share gate and source voltages, so they differ only through the drain.
pub fn standing_sink(tables: &Tables, corner: Corner, device: &MosSizing, vg: f64) -> Result<f64> {
    let n = corner.nmos(tables)?;
    // Replica diode: VDS equals VGS, found by two passes
    let mut vgs: f64 = 0.5;
    for _ in 0..3 {
        vgs = vgs_for_current(n, device.w_um, device.l_um, PULLDOWN_STANDING_A, vgs.clamp(0.05, 3.3))?;
    }
    let source = PULLDOWN_STANDING_A * PULLDOWN_RESISTOR_OHM;
    let vds = (vg - source).clamp(0.05, 3.3);
    Ok(n.at(vgs, vds, device.l_um)?.id_per_w * device.w_um)
}

/// VG at no load: the pass carries only the divider.
pub fn gate_at(tables: &Tables, corner: Corner, pass_width_um: f64, vin: f64, vout: f64, current: f64) -> Result<f64> {
    let p = corner.pmos(tables)?;
    Ok(vin - vgs_for_current(p, pass_width_um, LENGTH_UM, current, (vin - vout).max(0.05))?)
}

/// The no-load balance of VG at one corner: what MNX must supply against the standing sink and
/// the sink excess, and what it can.
#[derive(Clone, Copy, Debug)]
pub struct Balance {
    pub corner: Corner,
    pub vin: f64,
    pub vg: f64,
    pub standing_a: f64,
    pub needed_a: f64,
    pub range_a: f64,
}

pub fn balance(tables: &Tables, corner: Corner, bias: &Bias, pulldown: &MosSizing, pass_width_um: f64, vin: f64, vout: f64, divider_a: f64) -> Result<Balance> {
    let vg = gate_at(tables, corner, pass_width_um, vin, vout, divider_a)?;
    let standing_a = standing_sink(tables, corner, pulldown, vg)?;
    let tail = bias.tail(divider_a);
    Ok(Balance { corner, vin, vg, standing_a, needed_a: standing_a + SINK_EXCESS * tail, range_a: bias.mnx_max(divider_a) })
}

impl fmt::Display for Balance {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "no-load balance at {}, {} V: VG {:.2} V, pull-down stands at {:.1} nA, MNX must give {:.1} nA of {:.1} nA",
            self.corner.name(),
            self.vin,
            self.vg,
            self.standing_a * 1e9,
            self.needed_a * 1e9,
            self.range_a * 1e9
        )
    }
}

/// The no-load balance of VG at every corner and input, refused where MNX falls short.
pub fn balances(fixed: &Fixed, compensation: &Compensation, divider: &DividerStep) -> Result<Vec<Balance>> {
    let mut list = Vec::new();
    for corner in corners::all() {
        for vin in INPUTS_V {
            let b = balance(fixed.tables, corner, &compensation.bias, &compensation.pulldown, fixed.pass_width_um, vin, fixed.vout, divider.current_at(corner))?;
            check_balance(&b)?;
            list.push(b);
        }
    }
    Ok(list)
}

pub fn check_balance(b: &Balance) -> Result<()> {
    if b.range_a < b.needed_a {
        bail!(
            "at {} and {} V with no load MNX can supply {:.0} nA but VG needs {:.0} nA against the pull-down's standing {:.0} nA",
            b.corner.name(),
            b.vin,
            b.range_a * 1e9,
            b.needed_a * 1e9,
            b.standing_a * 1e9
        );
    }
    Ok(())
}

/// The pull-down on a line step from 1.3 to 3.3 V at fast_hot. Referred to VSS, it sees the
/// step only through its drain, as the rise of VG, so no path from VIN can fire it. Returns its
/// sink before and after.
pub fn line_step(tables: &Tables, pulldown: &MosSizing, pass_width_um: f64, vout: f64, divider_a: f64, load_a: f64) -> Result<(f64, f64)> {
    let corner = Corner { process: "ff", temp: 85 };
    // Where the pass can't carry the load with the output held, the regulator is in dropout and
    // the amplifier holds VG at its floor
    let p = corner.pmos(tables)?;
    let (vin, vsd) = (1.3, (1.3 - vout).max(0.05));
    let most = p.at(vin - super::ldo_pass::VG_FLOOR_V, vsd, LENGTH_UM)?.id_per_w * pass_width_um;
    let low = if most < divider_a + load_a {
        super::ldo_pass::VG_FLOOR_V
    } else {
        gate_at(tables, corner, pass_width_um, vin, vout, divider_a + load_a)?
    };
    let high = gate_at(tables, corner, pass_width_um, 3.3, vout, divider_a + load_a)?;
    Ok((standing_sink(tables, corner, pulldown, low)?, standing_sink(tables, corner, pulldown, high)?))
}

/// The pull-down's sink before and after a line step at one load.
pub struct LineStep {
    pub load_a: f64,
    pub before_a: f64,
    pub after_a: f64,
}

impl fmt::Display for LineStep {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "line step 1.3 to 3.3 V at ff 85 C, {:.0} uA: the pull-down sinks {:.1} nA before and {:.1} nA after; no VIN reaches its gate or source",
            self.load_a * 1e6,
            self.before_a * 1e9,
            self.after_a * 1e9
        )
    }
}

/// The line step at the lightest and the heaviest load.
pub fn line_steps(fixed: &Fixed, compensation: &Compensation, divider: &DividerStep, targets: &Targets) -> Result<Vec<LineStep>> {
    let mut list = Vec::new();
    for load_a in [targets.light, targets.heavy] {
        let current = divider.current_at(Corner { process: "ff", temp: 85 });
        let (before_a, after_a) = line_step(fixed.tables, &compensation.pulldown, fixed.pass_width_um, fixed.vout, current, load_a)?;
        list.push(LineStep { load_a, before_a, after_a });
    }
    Ok(list)
}

/// Undershoot and release peak from a charge model: VG must move by the change of the pass's
/// source-gate voltage between the two loads, the amplifier moves part of that charge within
/// the ramp, and VOUT moves the rest through Cc.
pub struct Step {
    pub undershoot_mv: f64,
    pub release_peak_v: f64,
}

pub fn load_step(tables: &Tables, corner: Corner, bias: &Bias, pass_width_um: f64, vin: f64, vout: f64, light: f64, heavy: f64, c_gate: f64, cc: f64) -> Result<Step> {
    let p = corner.pmos(tables)?;
    let vsd = vin - vout;
    let swing = vgs_for_current(p, pass_width_um, LENGTH_UM, heavy, vsd)? - vgs_for_current(p, pass_width_um, LENGTH_UM, light, vsd)?;
    let charge = swing * (c_gate + cc);

    // Current that moves VG within the ramp: the tail at the light load plus the pull-down's
    // rise, and on release the full sink excess of the heavy load's tail. What it leaves, VOUT
    // must move through Cc.
    let down = bias.tail(light) + 4.0 * PULLDOWN_STANDING_A;
    let up = (1.0 + SINK_EXCESS) * bias.tail(heavy);
    let sag = |current: f64| -> f64 { ((charge - current * STEP_TIME_S).max(0.0) / cc).min(vout) };
    Ok(Step { undershoot_mv: 1000.0 * sag(down), release_peak_v: vout + sag(up) })
}

/// The input at which the pair keeps its tail at slow_cold: VREF plus the pair's source-gate
/// voltage plus the tail's saturation voltage. Without a hold the output follows the input up
/// to here on a start-up ramp.
pub fn headroom_input(tables: &Tables, bias: &Bias, pair_width_um: f64, vref: f64, tail_vdsat: f64) -> Result<f64> {
    let corner = corners::SPECIFIED[1].1;
    let p = corner.pmos(tables)?;
    let (vsg, _) = at_current(p, pair_width_um, PAIR_LENGTH_UM, bias.tail(0.0) / 2.0, 0.5)?;
    Ok(vref + vsg + tail_vdsat)
}

/// The input at which the hold's detector lets go at one corner: VREF plus the source-gate
/// voltage at which its PMOS carries the sink's current.
pub fn hold_threshold(tables: &Tables, corner: Corner, detector: &MosSizing, sink_a: f64, vref: f64) -> Result<f64> {
    let p = corner.pmos(tables)?;
    Ok(vref + vgs_for_current(p, detector.w_um, detector.l_um, sink_a, 0.5)?)
}

pub fn check_hold(rising_v: f64) -> Result<()> {
    let [low, high] = HOLD_RISE_V;
    if !(rising_v >= low && rising_v <= high) {
        bail!("the start-up hold lets go at {rising_v:.3} V at slow_cold, outside {low} to {high} V");
    }
    Ok(())
}

/// Where the start-up hold lets go of VG at one corner.
pub struct Hold {
    pub corner: Corner,
    pub rising_v: f64,
}

impl fmt::Display for Hold {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "start-up hold at {}: lets go of VG at {:.3} V on a rising input and never holds on a falling one", self.corner.name(), self.rising_v)
    }
}

/// The hold's threshold at every corner, refused outside its window at slow_cold.
pub fn holds(tables: &Tables, sizing: &Sizing, vref: f64) -> Result<Vec<Hold>> {
    let mut list = Vec::new();
    for corner in corners::all() {
        let rising_v = hold_threshold(tables, corner, &sizing.device("MHA")?, HOLD_SINK_A, vref)?;
        if corner == corners::SPECIFIED[1].1 {
            check_hold(rising_v)?;
        }
        list.push(Hold { corner, rising_v });
    }
    Ok(list)
}
