use super::Targets;
use super::bias::Bias;
use super::corners::TYPICAL;
use super::device;
use super::ldo_pass;
use super::poles::{Figures, Loop};
use crate::inputs::lookup::Tables;
use crate::sizing::Sizing;
use anyhow::Result;
use std::fmt;

/// The reference paper's equations (11) to (14) for this topology: the loop's DC gain T is
/// beta (gm(pair) + A0 gm(MNX)) R(VG) gm(MP) R(out), where A0 is the control section's gain.
#[derive(Clone, Copy, Debug)]
pub struct Sensitivities {
    pub vout_per_vref: f64,
    pub line_mv_per_v: f64,
    pub load_mv_per_ma: f64,
}

pub fn at(f: &Figures, beta: f64, control_gain: f64, gds_pass: f64) -> Sensitivities {
    let transconductance = f.gm_pair + control_gain * f.gm_mnx;
    let t = beta * transconductance * f.r_vg * f.gm_pass * f.r_out;
    Sensitivities {
        vout_per_vref: t / (1.0 + t) / beta,
        line_mv_per_v: gds_pass * f.r_out / (1.0 + t) * 1e3,
        load_mv_per_ma: f.r_out / (1.0 + t) * 1e-3 * 1e3,
    }
}

/// The sensitivities at typical and the lightest load, with the capacitance at FB there.
pub struct SensitivityStep {
    pub figures: Sensitivities,
    pub c_fb: f64,
}

pub fn solve(tables: &Tables, sizing: &Sizing, bias: &Bias, reference: &Loop, targets: &Targets, pass_width_um: f64) -> Result<SensitivityStep> {
    let light = targets.light;
    let f = Loop { load_a: light, ..*reference }.figures()?;
    let control_gain = control_gain(tables, sizing, bias)?;
    let gds_pass = {
        let p = TYPICAL.pmos(tables)?;
        let (_, point) = device::at_current(p, pass_width_um, ldo_pass::LENGTH_UM, light + f.divider_current, 0.6)?;
        point.gm_over_id * (light + f.divider_current) / point.gm_over_gds
    };
    Ok(SensitivityStep { figures: at(&f, targets.vref / targets.vout, control_gain, gds_pass), c_fb: f.c_fb })
}

/// The control section's DC gain: each stage's gm/gds at its current.
fn control_gain(tables: &Tables, sizing: &Sizing, bias: &Bias) -> Result<f64> {
    let (p, n) = (TYPICAL.pmos(tables)?, TYPICAL.nmos(tables)?);
    let current = bias.control;
    let input = sizing.device("MC2")?;
    let second = sizing.device("MCO")?;
    let (_, a) = device::at_current(p, input.w_um, input.l_um, current / 2.0, 0.5)?;
    let (_, b) = device::at_current(n, second.w_um, second.l_um, current, 0.6)?;
    Ok(a.gm_over_gds / 2.0 * b.gm_over_gds / 2.0)
}

impl fmt::Display for SensitivityStep {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let s = &self.figures;
        write!(
            f,
            "sensitivities at typical, 50 uA: dVOUT/dVREF {:.4}, line {:.2e} mV/V, load {:.2e} mV/mA",
            s.vout_per_vref,
            s.line_mv_per_v,
            s.load_mv_per_ma
        )
    }
}
