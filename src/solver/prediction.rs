use super::bias::{self, Bias};
use super::compensation::Compensation;
use super::corners::{Corner, SPECIFIED};
use super::device::figure;
use super::ldo_core::HOLD_SINK_A;
use super::ldo_pair::PAIR_FINGERS;
use super::ldo_pass::{self, PassStep};
use super::poles::Fixed;
use super::poles::{self, Loop, Margin};
use super::sensitivity::SensitivityStep;
use super::transients::{self, Step};
use super::{Targets, INPUTS_V, LOADS_A};
use crate::inputs::lookup::Tables;
use crate::sizing::MosSizing;
use anyhow::Result;
use serde::{Deserialize, Serialize};
use std::fmt;

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LoadPrediction {
    pub load_ua: f64,
    pub ugf_hz: f64,
    pub pm_deg: f64,
    pub output_pole_hz: f64,
    pub doublet_hz: f64,
    pub dc_gain_db: f64,
}

/// The loop and the quiescent current at one input of a corner.
#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct InputPrediction {
    pub vin: f64,
    pub iq_ua: f64,
    pub load: Vec<LoadPrediction>,
}

/// One corner of the specification. Dropout and the transients are predicted at the corner's
/// own input `vin`, the loop and the quiescent current at every input of `input`.
#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerPrediction {
    pub name: String,
    pub process: String,
    pub temp: i32,
    pub vin: f64,
    pub dropout_mv: f64,
    pub undershoot_mv: f64,
    pub release_peak_v: f64,
    pub startup_peak_v: f64,
    pub input: Vec<InputPrediction>,
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Prediction {
    pub corner: Vec<CornerPrediction>,
    pub fb_capacitance_ff: f64,
    pub feedforward_phase_error_deg: f64,
    pub half_width_dropout_mv: f64,
    pub loop_gain_db: f64,
    pub vout_per_vref: f64,
    pub vout_per_tail_mv_per_ua: f64,
    pub line_mv_per_v: f64,
    pub load_mv_per_ma: f64,
}

/// One corner of the specification with the unrounded figures that the report prints.
pub struct CornerStep {
    pub prediction: CornerPrediction,
    pub own_loads: Vec<(f64, Margin)>,
    pub iq_ua: f64,
    pub dropout_mv: f64,
    pub step: Step,
    pub startup_peak_v: f64,
}

pub struct Corners {
    pub list: Vec<CornerStep>,
    pub headroom_v: f64,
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

/// Loop, quiescent current, dropout and transients at each corner of the specification.
pub fn corners(fixed: &Fixed, compensation: &Compensation, reference: &Loop, targets: &Targets, pass: &PassStep) -> Result<Corners> {
    let (bias, cc, cm) = (&compensation.bias, compensation.cc, compensation.cm);
    let pair_width = compensation.transistors.pair.finger_width_um * PAIR_FINGERS;
    let headroom_v = transients::headroom_input(fixed.tables, bias, pair_width, fixed.vref, 0.15)?;
    let mut list = Vec::new();
    for (name, corner, own_vin) in SPECIFIED {
        let mut input = Vec::new();
        let mut own_loads = Vec::new();
        let mut own_iq_ua = f64::NAN;
        for vin in inputs_with(own_vin) {
            let mut load = Vec::new();
            for load_a in LOADS_A {
                let l = Loop { corner, vin, load_a, ..*reference };
                let m = poles::margin(&l, &l.figures()?, cc, cm)?;
                load.push(LoadPrediction {
                    load_ua: load_a * 1e6,
                    ugf_hz: figure(m.ugf_hz),
                    pm_deg: figure(m.pm_deg),
                    output_pole_hz: figure(m.output_pole_hz),
                    doublet_hz: figure(m.doublet_hz),
                    dc_gain_db: figure(m.dc_gain_db),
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
            input.push(InputPrediction { vin, iq_ua: figure(iq_ua), load });
        }
        let vin = own_vin;
        let dropout_mv = pass.dropout_mv.iter().find(|(c, _)| *c == corner).map(|(_, v)| *v).unwrap();
        let heavy_loop = Loop { corner, vin, load_a: targets.heavy, ..*reference }.figures()?;
        let step = transients::load_step(fixed.tables, corner, bias, fixed.pass_width_um, vin, fixed.vout, targets.light, targets.heavy, heavy_loop.c_gate, cc)?;
        let startup_peak_v = (headroom_v - dropout_mv / 1000.0).min(vin).max(fixed.vout);
        let prediction = CornerPrediction {
            name: name.to_string(),
            process: corner.process.to_string(),
            temp: corner.temp,
            vin,
            dropout_mv: figure(dropout_mv),
            undershoot_mv: figure(step.undershoot_mv),
            release_peak_v: figure(step.release_peak_v),
            startup_peak_v: figure(startup_peak_v),
            input,
        };
        list.push(CornerStep { prediction, own_loads, iq_ua: own_iq_ua, dropout_mv, step, startup_peak_v });
    }
    Ok(Corners { list, headroom_v })
}

/// All that the input source gives at no load: the bias current, the divider and the sense
/// finger, and every branch of the amplifier, the control section and the bias.
#[allow(clippy::too_many_arguments)]
fn quiescent(bias: &Bias, divider_a: f64, pass_width_um: f64, vin: f64, corner: Corner, tables: &Tables, pulldown: &MosSizing, vout: f64) -> Result<f64> {
    let tail = bias.tail(divider_a);
    let control = bias.control(divider_a);
    let vg = transients::gate_at(tables, corner, pass_width_um, vin, vout, divider_a)?;
    let standing = transients::standing_sink(tables, corner, pulldown, vg)?;
    let mnx = bias::SINK_EXCESS * tail + standing;
    let sense = divider_a * ldo_pass::SENSE_UM / pass_width_um;
    Ok(bias.ibias + divider_a + sense
        + 2.0 * tail
        + 4.0 * tail / 4.0
        + tail + 2.0 * mnx
        + 3.0 * control
        + 2.0 * bias::PULLDOWN_REFERENCE_A
        + bias::PULLDOWN_STANDING_A
        + 2.0 * bias::CLAMP_REFERENCE_A
        + HOLD_SINK_A)
}

/// The file's predictions from the corners and the figures at the typical corner.
pub fn assemble(corners: Corners, compensation: &Compensation, pass: &PassStep, sensitivities: &SensitivityStep) -> Prediction {
    let s = &sensitivities.figures;
    Prediction {
        corner: corners.list.into_iter().map(|c| c.prediction).collect(),
        fb_capacitance_ff: figure(sensitivities.c_fb * 1e15),
        feedforward_phase_error_deg: figure(compensation.feedforward_error_deg),
        half_width_dropout_mv: figure(pass.half_width_dropout_mv),
        loop_gain_db: figure(s.loop_gain_db),
        vout_per_vref: figure(s.vout_per_vref),
        vout_per_tail_mv_per_ua: figure(s.vout_per_tail_mv_per_ua),
        line_mv_per_v: figure(s.line_mv_per_v),
        load_mv_per_ma: figure(s.load_mv_per_ma),
    }
}

impl fmt::Display for CornerStep {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let p = &self.prediction;
        for (load_a, m) in &self.own_loads {
            writeln!(
                f,
                "{} {} V {:>6.0} uA: UGF {:>9.0} Hz, margin {:5.1} deg, output pole {:>9.0} Hz, doublet {:>8.0} Hz ({:.0} times below)",
                p.name,
                p.vin,
                load_a * 1e6,
                m.ugf_hz,
                m.pm_deg,
                m.output_pole_hz,
                m.doublet_hz,
                m.ugf_hz / m.doublet_hz
            )?;
        }
        write!(
            f,
            "{}: dropout {:.1} mV, quiescent {:.2} uA, undershoot {:.0} mV, release peak {:.3} V, start-up peak {:.3} V",
            p.name,
            self.dropout_mv,
            self.iq_ua,
            self.step.undershoot_mv,
            self.step.release_peak_v,
            self.startup_peak_v
        )
    }
}

impl fmt::Display for Corners {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        for corner in &self.list {
            writeln!(f, "{corner}")?;
        }
        write!(f, "start-up: the pair keeps its tail from {:.3} V at slow_cold", self.headroom_v)
    }
}
