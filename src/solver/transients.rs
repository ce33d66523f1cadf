use super::bias::{Bias, PULLDOWN_STANDING_A, RAMP_A};
use super::compensation::Compensation;
use super::corners::{self, Corner};
use super::device::vgs_for_current;
use super::ldo_amp::PULLDOWN_RESISTOR_OHM;
use super::ldo_bias::SHARE_CAP;
use super::ldo_hold::RAMP_F;
use super::ldo_pair::PAIR_GM_OVER_ID;
use super::bias::TAIL_SHARE;
use super::ldo_div::DividerStep;
use super::ldo_pass::{LENGTH_UM, VG_FLOOR_V};
use super::poles::Fixed;
use super::share_loop;
use super::{Targets, INPUTS_V};
use crate::inputs::lookup::Tables;
use crate::sizing::MosSizing;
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

/// The no-load balance of VG at one corner. The pull-down's copy at the mirror's diode balances
/// its standing sink, and the steering pair must cover their difference at 3 sigma where the
/// tail share is least.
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
    let (_, point) = super::device::at_current(corner.nmos(tables)?, pulldown.w_um, pulldown.l_um, standing_a, 0.5)?;
    let spread = share_loop::pulldown_spread(point.gm_over_id, *pulldown, standing_a);
    Ok(Balance { corner, vin, vg, standing_a, needed_a: 3.0 * spread * standing_a, range_a: bias.steering(divider_a) })
}

impl fmt::Display for Balance {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "no-load balance at {}, {} V: VG {:.2} V, pull-down stands at {:.1} nA, its copy differs by {:.1} nA at 3 sigma, the steering pair turns {:.1} nA",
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
    if !(b.range_a >= b.needed_a) {
        bail!(
            "at {} and {} V with no load the steering pair turns {:.1} nA but the pull-down and its copy differ by {:.1} nA at 3 sigma",
            b.corner.name(),
            b.vin,
            b.range_a * 1e9,
            b.needed_a * 1e9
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

// MACRO MODEL
/// The regulator reduced to a few nodes and currents, for the transient rows. The pass comes from
/// the tables. The pair splits its tail as a tanh into the folding sinks and the mirror, Cc
/// couples VOUT into F2, the pull-down's source follows VOUT through its capacitor, the mirror and
/// the load share lag with their nodes' time constants, and the control section integrates FB's
/// error into MNX's current.
pub struct Macro<'a> {
    pub tables: &'a Tables,
    pub corner: Corner,
    pub bias: Bias,
    pub pass_width_um: f64,
    pub divider_ohm: f64,
    pub vout: f64,
    pub vref: f64,
    pub cout: f64,
    pub cc: f64,
    pub heavy_a: f64,
    /// VG's capacitance to VIN, to VSS and to VOUT.
    pub c_vin: f64,
    pub c_vss: f64,
    pub c_vout: f64,
    /// F2's own capacitance, and the output cascode's gm/ID, which sets how its current
    /// follows F2.
    pub c_fold: f64,
    pub cascode_gm_over_id: f64,
    /// The mirror's diode node: its capacitance and the diode's gm/ID, which set how fast the
    /// mirror copies a change into VG.
    pub c_diode: f64,
    pub mirror_gm_over_id: f64,
    /// The source voltage over which the pull-down's current grows by e, 1 / (gm/ID).
    pub pulldown_slope_v: f64,
    /// The sinks' gate: its capacitance and the gm/ID of its diode, which carries a quarter of
    /// the tail, so that the load share reaches the sinks late.
    pub c_share: f64,
    pub share_gm_over_id: f64,
    /// The slow path as an integrator: gm(control input) gm(MNX) / Cm, in A/s per V at FB, and
    /// the fastest it moves MNX's current, gm(MNX) times the control tail over Cm, since the
    /// mirror hands the whole tail to Cm when the pair is steered fully.
    pub slow_a_per_vs: f64,
    pub slow_slew_a_per_s: f64,
    /// FB as a node: the divider's resistance seen there, its capacitance with the capacitor
    /// across R1, and the gate-source capacitance of the pair's device on FB, through which the
    /// tail's common source pulls FB as the load share moves it.
    pub fb_ohm: f64,
    pub fb_f: f64,
    pub pair_cgs_f: f64,
    /// The threshold of the hold's switch, and the input at which the bias comes up.
    pub switch_v: f64,
    pub alive_v: f64,
}

/// The step of the macro model and the spacing of the samples it keeps.
pub const MACRO_STEP_S: f64 = 0.5e-9;
pub const SAMPLE_STEPS: usize = 20;
/// The pull-down's coupling capacitor, which the capacitor sizing repeats.
const PULLDOWN_COUPLING_F: f64 = super::capacitors::PULLDOWN_COUPLING_F;

/// The macro model's state: VOUT, VG, F2 against its balance, the lagging currents and the
/// start-up ramp.
#[derive(Clone, Copy)]
pub struct State {
    pub vout: f64,
    pub vg: f64,
    pub fold: f64,
    /// The mirror's output current, or NaN until the first step sets it.
    pub mirror: f64,
    /// The pull-down's source against its standing level.
    pub source: f64,
    /// The load share as the bias has followed it, or NaN until the first step sets it.
    pub share: f64,
    /// The steering pair's split, MNX's current less MNY's over their sum, or NaN until the
    /// first step sets it to balance.
    pub mnx: f64,
    /// FB against the divider's own output.
    pub fb: f64,
    pub ramp: f64,
}

/// VOUT sampled every SAMPLE_STEPS steps.
pub struct Trace {
    pub time: Vec<f64>,
    pub vout: Vec<f64>,
}

impl Trace {
    fn window(&self, from: f64, to: f64) -> impl Iterator<Item = f64> + '_ {
        self.time.iter().zip(&self.vout).filter(move |(t, _)| **t >= from - 1e-12 && **t <= to + 1e-12).map(|(_, v)| *v)
    }

    pub fn max(&self, from: f64, to: f64) -> f64 {
        self.window(from, to).fold(f64::NEG_INFINITY, f64::max)
    }

    pub fn min(&self, from: f64, to: f64) -> f64 {
        self.window(from, to).fold(f64::INFINITY, f64::min)
    }

    pub fn at(&self, when: f64) -> f64 {
        let index = self.time.iter().position(|t| *t >= when - 1e-12).unwrap_or(self.time.len() - 1);
        self.vout[index]
    }
}

impl Macro<'_> {
    /// The pass current, which falls linearly to zero below the table's least VDS.
    pub fn pass_current(&self, vin: f64, vg: f64, vout: f64) -> Result<f64> {
        let p = self.corner.pmos(self.tables)?;
        let vsd = vin - vout;
        if vsd <= 0.0 {
            return Ok(0.0);
        }
        let vsg = (vin - vg).clamp(0.0, crate::inputs::tables::GATE_MAX_V);
        let least = crate::inputs::tables::DRAIN_V[0];
        let current = p.at(vsg, vsd.clamp(least, 3.3), LENGTH_UM)?.id_per_w * self.pass_width_um;
        Ok(if vsd < least { current * vsd / least } else { current })
    }

    /// VOUT and VG held by the loop at `vin` and `load_a`, or in dropout with VG at the floor
    /// that the output cascode and its sink reach in triode and CTRL on its clamp.
    pub fn settled(&self, vin: f64, load_a: f64) -> Result<State> {
        let demand = |vout: f64| load_a + vout / self.divider_ohm;
        if self.pass_current(vin, VG_FLOOR_V, self.vout)? >= demand(self.vout) {
            let vg = gate_at(self.tables, self.corner, self.pass_width_um, vin, self.vout, demand(self.vout))?;
            return Ok(State { vout: self.vout, vg, fold: 0.0, mirror: f64::NAN, source: 0.0, share: f64::NAN, mnx: f64::NAN, fb: 0.0, ramp: f64::INFINITY });
        }
        let (mut low, mut high) = (0.0, vin);
        for _ in 0..60 {
            let mid = 0.5 * (low + high);
            if self.pass_current(vin, VG_FLOOR_V, mid)? > demand(mid) {
                low = mid;
            } else {
                high = mid;
            }
        }
        Ok(State { vout: low, vg: VG_FLOOR_V, fold: 0.0, mirror: f64::NAN, source: 0.0, share: f64::NAN, mnx: -1.0, fb: 0.0, ramp: f64::INFINITY })
    }

    /// Integrates from `start` for `until` seconds. `vin` gives the input, `load` the load
    /// current from the time and VOUT, and `scale` the bias current against its nominal value.
    /// The control section integrates FB's error into the steering pair's correction, MNX's
    /// current less MNY's, no faster than it slews and within the pair's current either way. A
    /// run that starts settled starts balanced, and start-up starts with CTRL on its clamp.
    pub fn run(&self, start: State, until: f64, vin: impl Fn(f64) -> f64, load: impl Fn(f64, f64) -> f64, scale: impl Fn(f64) -> f64) -> Result<Trace> {
        let b = &self.bias;
        let beta = self.vref / self.vout;
        let c_out = self.cout + self.cc + PULLDOWN_COUPLING_F;
        let c_gate = self.c_vin + self.c_vss + self.c_vout;
        let cap = SHARE_CAP * TAIL_SHARE * self.heavy_a;
        let dt = MACRO_STEP_S;
        let steps = (until / dt).round() as usize;
        let mut s = start;
        let mut trace = Trace { time: Vec::with_capacity(steps / SAMPLE_STEPS + 1), vout: Vec::with_capacity(steps / SAMPLE_STEPS + 1) };
        for k in 0..=steps {
            let t = k as f64 * dt;
            if k % SAMPLE_STEPS == 0 {
                trace.time.push(t);
                trace.vout.push(s.vout);
            }
            let v = vin(t);
            let slope_in = (vin(t + dt) - v) / dt;
            let alive = ((v - self.alive_v) / 0.1).clamp(0.0, 1.0);
            let fixed = alive * scale(t);

            // AMPLIFIER
            let pass = self.pass_current(v, s.vg, s.vout)?;
            let target = alive * (TAIL_SHARE * pass).min(cap);
            if s.share.is_nan() {
                s.share = target;
            }
            let tail = fixed * b.tail_floor + s.share;
            let share_lag = self.c_share / (self.share_gm_over_id * tail.max(1e-12) / 4.0);
            let share_step = (target - s.share) * (MACRO_STEP_S / share_lag).min(1.0);
            s.share += share_step;

            // The common source moves by 1 / (gm/ID) per e of tail current and drags FB with it
            let tail_next = fixed * b.tail_floor + s.share;
            let slope_tail_v = if tail > 1e-15 && tail_next > 1e-15 { (tail_next / tail).ln() / PAIR_GM_OVER_ID / dt } else { 0.0 };
            s.fb += (self.pair_cgs_f * slope_tail_v - s.fb / self.fb_ohm) / self.fb_f * dt;
            let sink = b.sink_ratio * tail;
            let reference = (s.ramp - self.switch_v).clamp(0.0, self.vref);
            let error = beta * s.vout + s.fb - reference;
            let diode_side = tail / (1.0 + (PAIR_GM_OVER_ID * error).clamp(-50.0, 50.0).exp());
            let output_side = tail - diode_side;
            let standing = fixed * PULLDOWN_STANDING_A;

            // VOUT AND F2 TOGETHER, THEN VG
            // Cc joins the two nodes, so their slopes come from one pair of equations. The
            // output cascode's current grows exponentially as F2 falls below its balance.
            let balance = (sink - tail / 2.0).max(0.0);
            let cascode = balance * (-self.cascode_gm_over_id * s.fold).clamp(-50.0, 50.0).exp();
            let out = pass - load(t, s.vout) - s.vout / self.divider_ohm;
            let fold = output_side + cascode - sink;
            let (c_o, c_f) = (c_out, self.cc + self.c_fold);
            let det = c_o * c_f - self.cc * self.cc;
            let slope_out = (out * c_f + self.cc * fold) / det;
            let slope_fold = (c_o * fold + self.cc * out) / det;
            // The mirror follows the current that its diode draws with the diode node's time
            // constant
            if s.mnx.is_nan() {
                s.mnx = 0.0;
            }
            let steering = alive * b.steering(pass);
            let drawn = (sink - diode_side).max(0.0) + standing + s.mnx * steering;
            if s.mirror.is_nan() {
                s.mirror = drawn;
            }
            let lag = self.c_diode / (self.mirror_gm_over_id * s.mirror.max(drawn).max(1e-12));
            let mirror = s.mirror;
            // The pull-down's source follows VOUT through its capacitor and relaxes through its
            // resistor; the pull-down grows exponentially as the source falls
            let pulldown = standing * (-s.source / self.pulldown_slope_v).clamp(-50.0, 50.0).exp();
            let slope_gate = (mirror - cascode - pulldown + self.c_vin * slope_in + self.c_vout * slope_out) / c_gate;

            s.vout += slope_out * dt;
            s.fold += slope_fold * dt;
            s.mirror += (drawn - s.mirror) * (dt / lag).min(1.0);
            let slow = (self.slow_a_per_vs * error).clamp(-self.slow_slew_a_per_s, self.slow_slew_a_per_s);
            if steering > 0.0 {
                s.mnx = (s.mnx + slow * dt / steering).clamp(-1.0, 1.0);
            }
            // The pull-down's current charges its own source back up
            s.source += (slope_out + (pulldown - standing - s.source / PULLDOWN_RESISTOR_OHM) / PULLDOWN_COUPLING_F) * dt;
            s.vg = (s.vg + slope_gate * dt).clamp(VG_FLOOR_V.min(v.max(0.0)), v.max(0.0));
            // The ramp climbs towards VIN and stays where it is when VIN falls below it
            if s.ramp < v {
                s.ramp = (s.ramp + fixed * RAMP_A / RAMP_F * dt).min(v);
            }
        }
        Ok(trace)
    }
}

/// The load step of the specification: 50 uA to 1 mA from 2 to 3 us, back from 13 to 14 us.
pub fn load_step(m: &Macro, vin: f64, light: f64, heavy: f64) -> Result<(f64, f64, f64)> {
    let start = m.settled(vin, light)?;
    let load = |t: f64, _: f64| light + (heavy - light) * (((t - 2e-6) / STEP_TIME_S).clamp(0.0, 1.0) - ((t - 13e-6) / STEP_TIME_S).clamp(0.0, 1.0));
    let trace = m.run(start, 24e-6, |_| vin, load, |_| 1.0)?;
    let undershoot_mv = 1e3 * (trace.at(2e-6) - trace.min(2e-6, 13e-6));
    Ok((undershoot_mv, trace.max(13e-6, 24e-6), trace.min(13e-6, 24e-6)))
}

/// The slow load ramp of the load_ramp bench: from `heavy` to nothing in 1 ms from 10 us on,
/// 1.5 ms at nothing, back in 1 ms and 0.45 ms after. Returns VOUT's highest and least values.
pub fn load_ramp(m: &Macro, vin: f64, heavy: f64) -> Result<(f64, f64)> {
    let start = m.settled(vin, heavy)?;
    let load = |t: f64, _: f64| heavy * (1.0 - ((t - 10e-6) / 1e-3).clamp(0.0, 1.0) + ((t - 2.51e-3) / 1e-3).clamp(0.0, 1.0));
    let trace = m.run(start, 3.96e-3, |_| vin, load, |_| 1.0)?;
    Ok((trace.max(10e-6, 3.96e-3), trace.min(10e-6, 3.96e-3)))
}

/// The line step: from dropout at 1.3 V up to 3.3 V in 1 us and back after 10 us, from the
/// bench's 20 us on.
pub fn line_step_figures(m: &Macro, load_a: f64) -> Result<(f64, f64)> {
    let start = m.settled(1.3, load_a)?;
    let vin = |t: f64| 1.3 + 2.0 * (((t - 10e-6) / 1e-6).clamp(0.0, 1.0) - ((t - 21e-6) / 1e-6).clamp(0.0, 1.0));
    let trace = m.run(start, 32e-6, vin, |_, _| load_a, |_| 1.0)?;
    Ok((trace.max(10e-6, 32e-6), trace.min(21e-6, 32e-6)))
}

/// The start-up: the input rises from 0 to `vdd` in 10 us with the bias current in proportion,
/// into `rload`. Returns the peak and the last time VOUT stood outside the output window, or
/// infinity where it is still outside at 50 us.
pub fn startup(m: &Macro, vdd: f64, rload: f64, window: (f64, f64)) -> Result<(f64, f64)> {
    let start = State { vout: 0.0, vg: 0.0, fold: 0.0, mirror: f64::NAN, source: 0.0, share: f64::NAN, mnx: -1.0, fb: 0.0, ramp: 0.0 };
    let vin = |t: f64| vdd * (t / 10e-6).clamp(0.0, 1.0);
    let trace = m.run(start, 50e-6, vin, |_, vout| vout / rload, |t| (t / 10e-6).clamp(0.0, 1.0))?;
    let outside = |v: f64| v < window.0 || v > window.1;
    let last = trace.vout.iter().rposition(|v| outside(*v));
    let settle = match last {
        Some(index) if index + 1 == trace.vout.len() => f64::INFINITY,
        Some(index) => trace.time[index],
        None => 0.0,
    };
    Ok((trace.max(0.0, 50e-6), settle * 1e6))
}

/// The predicted start-up settles within the specification's limit.
pub fn check_startup(settle_us: f64, limit_us: f64) -> Result<()> {
    if !(settle_us <= limit_us) {
        bail!("the start-up is predicted to settle after {settle_us:.2} us, over {limit_us} us");
    }
    Ok(())
}
