use super::bias::{self, Bias};
use super::compensation::Compensation;
use super::corners::{Corner, SPECIFIED};
use super::device::{at_current, figure, vgs_for_current};
use super::ldo_pair::{PAIR_FINGERS, PAIR_LENGTH_UM};
use super::ldo_pass::{self, PassStep};
use super::poles::{self, Fixed, Loop, Margin, JUNCTION_F_PER_UM, NODE_WIRING_F};
use super::sensitivity::SensitivityStep;
use super::share_loop::ShareLoop;
use super::transients::{self, Macro};
use super::{Targets, INPUTS_V, LOADS_A};
use crate::inputs::lookup::Tables;
use crate::sizing::MosSizing;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::fmt;

/// The worst-corner quiescent current that the floors may spend, under the limit of 15 uA.
pub const IQ_BUDGET_UA: f64 = 12.0;
/// Overlap capacitance from the pass gate to its drain, per um of width.
pub const PASS_OVERLAP_F_PER_UM: f64 = 0.2e-15;
/// The start-up bench's loads and the output window that its settling time is read against.
pub const STARTUP_LOADS_OHM: [f64; 2] = [1.2e3, 24e3];
pub const OUTPUT_WINDOW_V: (f64, f64) = (1.15, 1.25);

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LoadPrediction {
    pub load_ua: f64,
    pub ugf_hz: f64,
    pub pm_deg: f64,
    pub least_phase_deg: f64,
    pub local_hz: f64,
    pub doublet_hz: f64,
}

/// The loop and the quiescent current at one input of a corner.
#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InputPrediction {
    pub vin: f64,
    pub iq_ua: f64,
    pub load: Vec<LoadPrediction>,
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LoadStepPrediction {
    pub vin: f64,
    pub undershoot_mv: f64,
    pub release_peak_v: f64,
    pub release_min_v: f64,
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LoadRampPrediction {
    pub vin: f64,
    pub peak_v: f64,
    pub min_v: f64,
}

/// The spread of the loop through the load share at one point, as its gain at 1 and 3 sigma.
#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ShareLoopPrediction {
    pub corner: String,
    pub vin: f64,
    pub load_ua: f64,
    /// The gain that an imbalance at VG of the whole tail would give.
    pub gain_per_tail: f64,
    /// The part of an imbalance that grows with the tail which the steering pair leaves.
    pub steering_left: f64,
    pub sigma: f64,
    pub three_sigma: f64,
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LineStepPrediction {
    pub load_ua: f64,
    pub peak_v: f64,
    pub dip_v: f64,
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StartupPrediction {
    pub vin: f64,
    pub rload_kohm: f64,
    pub peak_v: f64,
    pub settle_us: f64,
}

/// One corner of the specification. Dropout is predicted at the corner's own input `vin`, the
/// loop and the quiescent current at every input of `input`, and the transients at the
/// conditions of their benches.
#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerPrediction {
    pub name: String,
    pub process: String,
    pub temp: i32,
    pub vin: f64,
    pub dropout_mv: f64,
    pub input: Vec<InputPrediction>,
    pub load_step: Vec<LoadStepPrediction>,
    pub load_ramp: Vec<LoadRampPrediction>,
    pub line_step: Vec<LineStepPrediction>,
    pub startup: Vec<StartupPrediction>,
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Prediction {
    pub vout_v: f64,
    pub corner: Vec<CornerPrediction>,
    pub fb_capacitance_ff: f64,
    pub feedforward_phase_error_deg: f64,
    pub half_width_dropout_mv: f64,
    pub vout_per_vref: f64,
    pub line_mv_per_v: f64,
    pub load_mv_per_ma: f64,
    pub share_loop: Vec<ShareLoopPrediction>,
}

/// One corner of the specification with the unrounded figures that the report prints.
pub struct CornerStep {
    pub prediction: CornerPrediction,
    pub own_loads: Vec<(f64, Margin)>,
    pub iq_ua: f64,
    pub worst_iq_ua: f64,
    /// The quiescent current item by item at the input where it is greatest.
    pub iq_items: Vec<(&'static str, f64)>,
    pub dropout_mv: f64,
}

pub struct Corners {
    pub list: Vec<CornerStep>,
}

/// The inputs at which a corner's loop and quiescent current are predicted: those of the
/// sign-off benches and the corner's own, sorted and each once.
pub fn inputs_with(own: f64) -> Vec<f64> {
    let mut inputs = INPUTS_V.to_vec();
    if !inputs.contains(&own) {
        inputs.push(own);
    }
    inputs.sort_by(f64::total_cmp);
    inputs
}

/// The divider's resistance as FB sees it, R1 in parallel with R2.
fn fb_ohm(total_ohm: f64, divider: &crate::sizing::DividerSizing) -> f64 {
    let units = (divider.upper_units + divider.lower_units) as f64;
    total_ohm * divider.upper_units as f64 * divider.lower_units as f64 / (units * units)
}

/// The macro model of one corner, with VG's capacitances split by where they end.
pub fn macro_at<'a>(fixed: &Fixed<'a>, compensation: &'a Compensation, corner: Corner, vin: f64, targets: &Targets) -> Result<Macro<'a>> {
    let amp = &compensation.transistors;
    let device = |name: &str| amp.devices.get(name).copied().with_context(|| format!("no device {name}"));
    let f = fixed.loop_at(amp, compensation.bias, corner, vin, targets.light, compensation.feedforward).figures()?;
    let (mnc2, mpc2, mpd, mpb, mss) = (device("MNC2")?, device("MPC2")?, device("MPD")?, device("MPB")?, device("MSS")?);
    let c_vss = JUNCTION_F_PER_UM * (mnc2.w_um + mpd.w_um) + NODE_WIRING_F;
    let c_vout = PASS_OVERLAP_F_PER_UM * fixed.pass_width_um;
    let c_vin = (f.c_gate - c_vss).max(0.0) + JUNCTION_F_PER_UM * mpc2.w_um;
    let (p, n) = (corner.pmos(fixed.tables)?, corner.nmos(fixed.tables)?);
    let alive_v = vgs_for_current(p, mpb.w_um, mpb.l_um, compensation.bias.tail_floor, 0.5)? + 0.15;
    let switch_v = vgs_for_current(n, mss.w_um, mss.l_um, 10e-9, 0.5)?;
    let branch = compensation.bias.branch(targets.light + f.divider_current);
    let (_, cascode) = at_current(n, mnc2.w_um, mnc2.l_um, branch, 0.5)?;
    let mp1 = device("MP1")?;
    let (_, mirror) = at_current(p, mp1.w_um, mp1.l_um, branch, 0.3)?;
    let (_, pulldown) = at_current(n, mpd.w_um, mpd.l_um, bias::PULLDOWN_STANDING_A, 0.5)?;
    let (mn1, mnb) = (device("MN1")?, device("MNB")?);
    let quarter = compensation.bias.tail(targets.light + f.divider_current) / 4.0;
    let (_, diode) = at_current(n, mnb.w_um, mnb.l_um, quarter, 0.5)?;
    let (_, pair) = at_current(p, amp.pair.finger_width_um * PAIR_FINGERS, PAIR_LENGTH_UM, compensation.bias.tail(targets.light + f.divider_current) / 2.0, 0.7)?;
    let c_share = diode.cgg_per_w * (2.0 * mn1.w_um + mnb.w_um * 2.0 + device("MNXL")?.w_um);
    Ok(Macro {
        tables: fixed.tables,
        corner,
        bias: compensation.bias,
        pass_width_um: fixed.pass_width_um,
        divider_ohm: fixed.vout / f.divider_current,
        vout: fixed.vout,
        vref: fixed.vref,
        cout: fixed.cout,
        cc: compensation.cc,
        heavy_a: targets.heavy,
        c_vin,
        c_vss,
        c_vout,
        c_fold: f.c_fold,
        cascode_gm_over_id: cascode.gm_over_id,
        c_diode: f.c_diode,
        mirror_gm_over_id: mirror.gm_over_id,
        pulldown_slope_v: 1.0 / pulldown.gm_over_id,
        c_share,
        share_gm_over_id: diode.gm_over_id,
        slow_a_per_vs: f.gm_control * f.gm_mnx / compensation.cm,
        slow_slew_a_per_s: f.gm_mnx * compensation.bias.control / compensation.cm,
        fb_ohm: fb_ohm(fixed.vout / f.divider_current, fixed.divider),
        fb_f: f.c_fb + compensation.feedforward,
        pair_cgs_f: 2.0 / 3.0 * pair.cgg_per_w * amp.pair.finger_width_um * PAIR_FINGERS,
        switch_v,
        alive_v,
    })
}

/// Loop, quiescent current, dropout and transients at each corner of the specification.
pub fn corners(fixed: &Fixed, compensation: &Compensation, reference: &Loop, targets: &Targets, pass: &PassStep) -> Result<Corners> {
    let (bias, cc, cm) = (&compensation.bias, compensation.cc, compensation.cm);
    let mut list = Vec::new();
    for (name, corner, own_vin) in SPECIFIED {
        let mut input = Vec::new();
        let mut own_loads = Vec::new();
        let (mut own_iq_ua, mut worst_iq_ua) = (f64::NAN, 0.0f64);
        let mut iq_items = Vec::new();
        for vin in inputs_with(own_vin) {
            let mut load = Vec::new();
            for load_a in LOADS_A {
                let l = Loop { corner, vin, load_a, ..*reference };
                let m = poles::margin(&l, &l.figures()?, cc, cm)?;
                load.push(LoadPrediction {
                    load_ua: load_a * 1e6,
                    ugf_hz: figure(m.ugf_hz),
                    pm_deg: figure(m.pm_deg),
                    least_phase_deg: figure(m.least_phase_deg),
                    local_hz: figure(m.local_hz),
                    doublet_hz: figure(m.doublet_hz),
                });
                if vin == own_vin {
                    own_loads.push((load_a, m));
                }
            }
            let f0 = Loop { corner, vin, load_a: 0.0, ..*reference }.figures()?;
            let iq_ua = quiescent(bias, f0.divider_current, fixed.pass_width_um, vin, corner, fixed.tables, &compensation.pulldown, fixed.vout)? * 1e6;
            if vin == own_vin {
                own_iq_ua = iq_ua;
            }
            if iq_ua > worst_iq_ua {
                worst_iq_ua = iq_ua;
                iq_items = quiescent_items(bias, f0.divider_current, fixed.pass_width_um, vin, corner, fixed.tables, &compensation.pulldown, fixed.vout)?;
            }
            input.push(InputPrediction { vin, iq_ua: figure(iq_ua), load });
        }
        let dropout_mv = pass.dropout_mv.iter().find(|(c, _)| *c == corner).map(|(_, v)| *v).context("no dropout at this corner")?;

        // TRANSIENTS
        let mut load_step = Vec::new();
        let mut load_ramp = Vec::new();
        let mut startup = Vec::new();
        for vin in INPUTS_V {
            let m = macro_at(fixed, compensation, corner, vin, targets)?;
            let (peak_v, min_v) = transients::load_ramp(&m, vin, targets.heavy)?;
            load_ramp.push(LoadRampPrediction { vin, peak_v: figure(peak_v), min_v: figure(min_v) });
            let (undershoot_mv, release_peak_v, release_min_v) = transients::load_step(&m, vin, targets.light, targets.heavy)?;
            load_step.push(LoadStepPrediction { vin, undershoot_mv: figure(undershoot_mv), release_peak_v: figure(release_peak_v), release_min_v: figure(release_min_v) });
            for rload in STARTUP_LOADS_OHM {
                let (peak_v, settle_us) = transients::startup(&m, vin, rload, OUTPUT_WINDOW_V)?;
                transients::check_startup(settle_us, targets.settle_limit_us).with_context(|| format!("{name}, {vin} V, {rload} ohm"))?;
                startup.push(StartupPrediction { vin, rload_kohm: rload / 1e3, peak_v: figure(peak_v), settle_us: figure(settle_us) });
            }
        }
        let mut line_step = Vec::new();
        let m = macro_at(fixed, compensation, corner, 1.3, targets)?;
        for load_a in [targets.light, targets.heavy] {
            let (peak_v, dip_v) = transients::line_step_figures(&m, load_a)?;
            line_step.push(LineStepPrediction { load_ua: figure(load_a * 1e6), peak_v: figure(peak_v), dip_v: figure(dip_v) });
        }

        let prediction = CornerPrediction {
            name: name.to_string(),
            process: corner.process.to_string(),
            temp: corner.temp,
            vin: own_vin,
            dropout_mv: figure(dropout_mv),
            input,
            load_step,
            load_ramp,
            line_step,
            startup,
        };
        list.push(CornerStep { prediction, own_loads, iq_ua: own_iq_ua, worst_iq_ua, iq_items, dropout_mv });
    }
    let worst = list.iter().map(|c| c.worst_iq_ua).fold(0.0, f64::max);
    check_quiescent(worst)?;
    Ok(Corners { list })
}

pub fn check_quiescent(worst_ua: f64) -> Result<()> {
    if !(worst_ua <= IQ_BUDGET_UA) {
        bail!("the predicted quiescent current reaches {worst_ua:.2} uA, over the budget of {IQ_BUDGET_UA} uA");
    }
    Ok(())
}

/// All that the input source gives at no load, item by item: the bias current, the divider and
/// the sense finger, and every branch of the amplifier, the control section and the bias.
#[allow(clippy::too_many_arguments)]
pub fn quiescent_items(bias: &Bias, divider_a: f64, pass_width_um: f64, vin: f64, corner: Corner, tables: &Tables, pulldown: &MosSizing, vout: f64) -> Result<Vec<(&'static str, f64)>> {
    let tail = bias.tail(divider_a);
    let vg = transients::gate_at(tables, corner, pass_width_um, vin, vout, divider_a)?;
    let standing = transients::standing_sink(tables, corner, pulldown, vg)?;
    Ok(vec![
        ("bias current", bias.ibias),
        ("divider", divider_a),
        ("sense finger", divider_a * ldo_pass::SENSE_UM / pass_width_um),
        ("tail", tail),
        ("mirror branches", 2.0 * bias.branch(divider_a)),
        ("pull-down and its copy at the diode", 2.0 * standing),
        ("steering pair", bias.steering(divider_a)),
        ("tail diode and three bias branches", tail + 3.0 * tail / 4.0),
        ("control section", 2.0 * bias.control),
        ("references of the pull-down and the share cap", 2.0 * bias::PULLDOWN_REFERENCE_A),
        ("pull-down replica", bias::PULLDOWN_STANDING_A),
        ("steering reference and clamp bias", 2.0 * bias::CLAMP_REFERENCE_A),
    ])
}

#[allow(clippy::too_many_arguments)]
pub fn quiescent(bias: &Bias, divider_a: f64, pass_width_um: f64, vin: f64, corner: Corner, tables: &Tables, pulldown: &MosSizing, vout: f64) -> Result<f64> {
    Ok(quiescent_items(bias, divider_a, pass_width_um, vin, corner, tables, pulldown, vout)?.iter().map(|(_, a)| a).sum())
}

/// The file's predictions from the corners and the figures at the typical corner.
pub fn assemble(corners: Corners, compensation: &Compensation, pass: &PassStep, sensitivities: &SensitivityStep, share: &[ShareLoop], vout: f64) -> Prediction {
    let s = &sensitivities.figures;
    Prediction {
        vout_v: vout,
        corner: corners.list.into_iter().map(|c| c.prediction).collect(),
        fb_capacitance_ff: figure(sensitivities.c_fb * 1e15),
        feedforward_phase_error_deg: figure(compensation.feedforward_error_deg),
        half_width_dropout_mv: figure(pass.half_width_dropout_mv),
        vout_per_vref: figure(s.vout_per_vref),
        line_mv_per_v: figure(s.line_mv_per_v),
        load_mv_per_ma: figure(s.load_mv_per_ma),
        share_loop: share
            .iter()
            .map(|point| ShareLoopPrediction {
                corner: point.corner.name(),
                vin: point.vin,
                load_ua: figure(point.load_a * 1e6),
                gain_per_tail: figure(point.gain_per_imbalance),
                steering_left: figure(point.steering_left),
                sigma: figure(point.sigma),
                three_sigma: figure(point.three_sigma()),
            })
            .collect(),
    }
}

impl fmt::Display for CornerStep {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let p = &self.prediction;
        for (load_a, m) in &self.own_loads {
            writeln!(
                f,
                "{} {} V {:>6.0} uA: UGF {:>9.0} Hz, margin {:5.1} deg, least phase {:6.1} deg, local loop {:>10.0} Hz, doublet {:>8.0} Hz ({:.0} times below)",
                p.name,
                p.vin,
                load_a * 1e6,
                m.ugf_hz,
                m.pm_deg,
                m.least_phase_deg,
                m.local_hz,
                m.doublet_hz,
                m.ugf_hz / m.doublet_hz
            )?;
        }
        writeln!(f, "{}: dropout {:.1} mV, quiescent {:.2} uA, {:.2} uA at worst", p.name, self.dropout_mv, self.iq_ua, self.worst_iq_ua)?;
        let items: Vec<String> = self.iq_items.iter().map(|(name, a)| format!("{name} {:.3}", a * 1e6)).collect();
        writeln!(f, "{} quiescent at worst, uA: {}", p.name, items.join(", "))?;
        for s in &p.load_step {
            writeln!(f, "{} {} V load step: undershoot {:.1} mV, release peak {:.3} V, least {:.3} V", p.name, s.vin, s.undershoot_mv, s.release_peak_v, s.release_min_v)?;
        }
        for s in &p.load_ramp {
            writeln!(f, "{} {} V slow load ramp: highest {:.4} V, least {:.4} V", p.name, s.vin, s.peak_v, s.min_v)?;
        }
        for s in &p.line_step {
            writeln!(f, "{} {:.0} uA line step: peak {:.3} V, least after the step back {:.3} V", p.name, s.load_ua, s.peak_v, s.dip_v)?;
        }
        let last = p.startup.len().saturating_sub(1);
        for (index, s) in p.startup.iter().enumerate() {
            write!(f, "{} {} V {} kohm start-up: peak {:.3} V, settled after {:.1} us", p.name, s.vin, s.rload_kohm, s.peak_v, s.settle_us)?;
            if index < last {
                writeln!(f)?;
            }
        }
        Ok(())
    }
}

impl fmt::Display for Corners {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let last = self.list.len().saturating_sub(1);
        for (index, corner) in self.list.iter().enumerate() {
            write!(f, "{corner}")?;
            if index < last {
                writeln!(f)?;
            }
        }
        Ok(())
    }
}
