use super::bias::{Bias, PULLDOWN_STANDING_A, SINK_EXCESS};
use super::complex::Complex;
use super::corners::Corner;
use super::device::at_current;
use super::ldo_div;
use super::ldo_pair::{PAIR_FINGERS, PAIR_LENGTH_UM};
use super::transistors::Transistors;
use crate::inputs::lookup::Tables;
use crate::sizing::{DividerSizing, MosSizing};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::f64::consts::PI;

/// Capacitance at VG beside the pass gate: the drains of the cascodes, the pull-up, the hold
/// and the pull-down, and their wiring.
pub const VG_OTHER_F: f64 = 50e-15;
/// Capacitance at FB beside the two input gates: wiring and the divider's contact heads.
pub const FB_WIRING_F: f64 = 10e-15;

pub const MARGIN_MIN_DEG: f64 = 55.0;
/// The doublet sits this far below the unity-gain frequency at 50 uA.
pub const DOUBLET_RATIO: f64 = 10.0;

/// What every loop of one solution shares: the tables, the targets, the pass and the divider.
pub struct Fixed<'a> {
    pub tables: &'a Tables,
    pub vout: f64,
    pub vref: f64,
    pub cout: f64,
    pub pass_width_um: f64,
    pub divider: &'a DividerSizing,
}

impl<'a> Fixed<'a> {
    pub fn loop_at(&self, amp: &'a Transistors, bias: Bias, corner: Corner, vin: f64, load: f64, feedforward: f64) -> Loop<'a> {
        Loop {
            tables: self.tables,
            corner,
            vin,
            vout: self.vout,
            vref: self.vref,
            load_a: load,
            cout_f: self.cout,
            pass_width_um: self.pass_width_um,
            pair_width_um: amp.pair.finger_width_um * PAIR_FINGERS,
            divider: self.divider,
            feedforward_f: feedforward,
            devices: &amp.devices,
            bias,
        }
    }
}

/// What the loop needs from the sized circuit at one corner and one load.
#[derive(Clone, Copy)]
pub struct Loop<'a> {
    pub tables: &'a Tables,
    pub corner: Corner,
    pub vin: f64,
    pub vout: f64,
    pub vref: f64,
    pub load_a: f64,
    pub cout_f: f64,
    pub pass_width_um: f64,
    pub pair_width_um: f64,
    pub divider: &'a DividerSizing,
    pub feedforward_f: f64,
    pub devices: &'a BTreeMap<String, MosSizing>,
    pub bias: Bias,
}

/// Poles, zeros and gains of the loop at one point.
#[derive(Clone, Copy, Debug)]
pub struct Figures {
    pub gm_pass: f64,
    pub gm_pair: f64,
    pub gm_control: f64,
    pub gm_mnx: f64,
    pub r_vg: f64,
    pub r_out: f64,
    pub c_gate: f64,
    pub c_fb: f64,
    pub divider_current: f64,
}

impl Loop<'_> {
    pub fn figures(&self) -> Result<Figures> {
        let p = self.corner.pmos(self.tables)?;
        let n = self.corner.nmos(self.tables)?;
        let passives = self.corner.passives(self.tables)?;
        let units = (self.divider.upper_units + self.divider.lower_units) as f64;
        let r_divider = units * passives.rhigh_ohm(self.divider.unit_width_um, self.divider.unit_length_um);
        let divider_current = self.vout / r_divider;
        let pass_current = self.load_a + divider_current;
        let vsd = (self.vin - self.vout).max(0.05);
        let (_, pass) = at_current(p, self.pass_width_um, super::ldo_pass::LENGTH_UM, pass_current, vsd)
            .with_context(|| format!("pass at {} and {:e} A", self.corner.name(), self.load_a))?;
        let gm_pass = pass.gm_over_id * pass_current;
        let gds_pass = gm_pass / pass.gm_over_gds;
        let c_gate = pass.cgg_per_w * self.pass_width_um + VG_OTHER_F;

        let tail = self.bias.tail(pass_current);
        let (_, pair) = at_current(p, self.pair_width_um, PAIR_LENGTH_UM, tail / 2.0, 0.7)?;
        let gm_pair = pair.gm_over_id * tail / 2.0;

        // Output resistance at VG, each side a cascode over a source
        let branch = (1.0 + SINK_EXCESS) * tail - tail / 2.0;
        let side = |table, sink: &MosSizing, cascode: &MosSizing| -> Result<f64> {
            let (_, s) = at_current(table, sink.w_um, sink.l_um, branch, 0.3)?;
            let (_, c) = at_current(table, cascode.w_um, cascode.l_um, branch, 0.5)?;
            let r_sink = s.gm_over_gds / (s.gm_over_id * branch);
            Ok(c.gm_over_gds * r_sink)
        };
        let device = |name: &str| self.devices.get(name).with_context(|| format!("no device {name}"));
        let r_n = side(n, device("MN2")?, device("MNC2")?)?;
        let r_p = side(p, device("MP2")?, device("MPC2")?)?;
        let r_vg = r_n * r_p / (r_n + r_p);
        let r_out = 1.0 / (gds_pass + 1.0 / r_divider);

        let control = self.bias.control(pass_current);
        let mc = device("MC2")?;
        let (_, input) = at_current(p, mc.w_um, mc.l_um, control / 2.0, 0.5)?;
        let gm_control = input.gm_over_id * control / 2.0;
        let mnx_current = SINK_EXCESS * tail + PULLDOWN_STANDING_A;
        let mnx = device("MNX")?;
        let (_, x) = at_current(n, mnx.w_um, mnx.l_um, mnx_current, 0.5)?;
        let gm_mnx = x.gm_over_id * mnx_current;

        let md = p.at(0.75, 0.7, PAIR_LENGTH_UM)?;
        let c_fb = md.cgg_per_w * self.pair_width_um + input.cgg_per_w * mc.w_um + FB_WIRING_F;
        Ok(Figures { gm_pass, gm_pair, gm_control, gm_mnx, r_vg, r_out, c_gate, c_fb, divider_current })
    }
}

/// The loop's predicted figures at one point.
#[derive(Clone, Copy, Debug)]
pub struct Margin {
    pub ugf_hz: f64,
    pub pm_deg: f64,
    pub output_pole_hz: f64,
    pub doublet_hz: f64,
    pub dc_gain_db: f64,
}

/// The output pole with the gate node, p2 = gm Cc / (C1 CL + Cc (C1 + CL)), in Hz.
pub fn output_pole_hz(gm_pass: f64, c_gate: f64, c_load: f64, cc: f64) -> f64 {
    gm_pass * cc / (c_gate * c_load + cc * (c_gate + c_load)) / (2.0 * PI)
}

/// The slow path's zero: gm(control input) gm(MNX) / (Cm gm(pair)), in Hz.
pub fn doublet_hz(f: &Figures, cm: f64) -> f64 {
    f.gm_control * f.gm_mnx / (cm * f.gm_pair) / (2.0 * PI)
}

/// The loop gain broken at VSENSE, with the phase kept unwrapped as a sum of its parts.
pub fn loop_gain(l: &Loop, f: &Figures, cc: f64, cm: f64, hz: f64) -> (f64, f64) {
    let passives = l.corner.passives(l.tables).expect("checked in figures");
    let divider = ldo_div::transfer(passives, l.divider, f.c_fb, l.feedforward_f, hz);
    let w = 2.0 * PI * hz;
    let p1 = 1.0 / (f.r_vg * (f.c_gate + cc * (1.0 + f.gm_pass * f.r_out)));
    let p2 = 2.0 * PI * output_pole_hz(f.gm_pass, f.c_gate, l.cout_f, cc);
    let z_rhp = f.gm_pass / cc;
    let wz = 2.0 * PI * doublet_hz(f, cm);

    let forward = f.gm_pair * f.r_vg * f.gm_pass * f.r_out;
    let slow = Complex::ONE + Complex::new(0.0, -wz / w);
    let magnitude = divider.abs() * forward * slow.abs() * (1.0 + (w / z_rhp).powi(2)).sqrt()
        / ((1.0 + (w / p1).powi(2)).sqrt() * (1.0 + (w / p2).powi(2)).sqrt());
    let phase = divider.degrees() + slow.degrees() - (w / z_rhp).atan().to_degrees()
        - (w / p1).atan().to_degrees()
        - (w / p2).atan().to_degrees();
    (magnitude, phase)
}

/// Unity-gain frequency and the least margin over every crossing, on a log scan.
pub fn margin(l: &Loop, f: &Figures, cc: f64, cm: f64) -> Result<Margin> {
    let f = *f;
    let steps = 600;
    let (low, high) = (1.0f64, 1e9f64);
    let mut crossings = Vec::new();
    let mut previous = loop_gain(l, &f, cc, cm, low);
    for k in 1..=steps {
        let hz = low * (high / low).powf(k as f64 / steps as f64);
        let here = loop_gain(l, &f, cc, cm, hz);
        if (previous.0 - 1.0) * (here.0 - 1.0) <= 0.0 {
            crossings.push((hz, 180.0 + here.1));
        }
        previous = here;
    }
    if crossings.is_empty() {
        bail!("the loop gain never crosses 1 between {low} Hz and {high} Hz at {}", l.corner.name());
    }
    let ugf_hz = crossings[0].0;
    let pm_deg = crossings.iter().map(|c| c.1).fold(f64::INFINITY, f64::min);
    let beta = l.vref / l.vout;
    let dc = beta * f.gm_pair * f.r_vg * f.gm_pass * f.r_out;
    Ok(Margin {
        ugf_hz,
        pm_deg,
        output_pole_hz: output_pole_hz(f.gm_pass, f.c_gate, l.cout_f, cc),
        doublet_hz: doublet_hz(&f, cm),
        dc_gain_db: 20.0 * dc.log10(),
    })
}

/// Cm that places the doublet one decade below the unity-gain frequency at this point.
pub fn miller_for(l: &Loop, f: &Figures, cc: f64) -> f64 {
    let beta = l.vref / l.vout;
    let ugf = beta * f.gm_pair / cc / (2.0 * PI);
    f.gm_control * f.gm_mnx / (f.gm_pair * 2.0 * PI * ugf / DOUBLET_RATIO)
}

pub fn check_margin(pm_deg: f64, at: &str) -> Result<()> {
    if !(pm_deg >= MARGIN_MIN_DEG) {
        bail!("the predicted phase margin is {pm_deg:.1} degrees at {at}, under {MARGIN_MIN_DEG}");
    }
    Ok(())
}
