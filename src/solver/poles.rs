use super::bias::{Bias, CLAMP_REFERENCE_A, PULLDOWN_STANDING_A};
use super::complex::Complex;
use super::corners::Corner;
use super::device::at_current;
use super::capacitors::PULLDOWN_COUPLING_F;
use super::ldo_amp::PULLDOWN_RESISTOR_OHM;
use super::ldo_div;
use super::ldo_pair::{PAIR_FINGERS, PAIR_LENGTH_UM};
use super::transistors::Transistors;
use crate::inputs::lookup::Tables;
use crate::sizing::{DividerSizing, MosSizing};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::f64::consts::PI;

/// Capacitance of a drain or source junction and its overlap per um of device width.
pub const JUNCTION_F_PER_UM: f64 = 0.35e-15;
/// Wiring at VG and at each folding node.
pub const NODE_WIRING_F: f64 = 10e-15;
/// Capacitance at FB beside the two input gates: wiring and the divider's contact heads.
pub const FB_WIRING_F: f64 = 10e-15;

pub const MARGIN_MIN_DEG: f64 = 55.0;
/// The local loop through Cc, which the loop bench's probe at VSENSE does not open, keeps this
/// margin on its own. With Cc at 1.8 pF and the cascode at half the tail the regulator rang at
/// 3 to 6 MHz on a load step while the loop bench read 97 degrees.
pub const LOCAL_MARGIN_MIN_DEG: f64 = 45.0;
/// The least phase below the unity-gain frequency stays above this. The model reads the phase
/// below the crossing lower than the loop bench at no load, where the slow path's integrator
/// and the pole at VG meet before the doublet, so the bound keeps only a degree from -180.
pub const LEAST_PHASE_MIN_DEG: f64 = -179.0;
/// The doublet sits this far below the unity-gain frequency at no load, where that frequency
/// is lowest.
pub const DOUBLET_RATIO: f64 = 5.0;
pub const MILLER_PASSES: usize = 8;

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

/// The small-signal elements of the loop at one point.
#[derive(Clone, Copy, Debug)]
pub struct Figures {
    pub gm_pass: f64,
    pub gds_pass: f64,
    pub gm_pair: f64,
    pub gm_cascode: f64,
    pub gm_mirror: f64,
    pub gm_control: f64,
    pub control_gain: f64,
    /// The control section's two stages: gm and output conductance of each, and the
    /// capacitance at each output beside Cm.
    pub control_stages: [(f64, f64, f64); 2],
    pub gm_mnx: f64,
    pub gm_pulldown: f64,
    pub r_vg: f64,
    pub r_out: f64,
    pub c_gate: f64,
    pub c_fold: f64,
    pub c_diode: f64,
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
        let device = |name: &str| self.devices.get(name).copied().with_context(|| format!("no device {name}"));

        let tail = self.bias.tail(pass_current);
        let (_, pair) = at_current(p, self.pair_width_um, PAIR_LENGTH_UM, tail / 2.0, 0.7)?;
        let gm_pair = pair.gm_over_id * tail / 2.0;

        // OUTPUT RESISTANCE AT VG
        // Each side is a cascode over a source, at the branch current.
        // Each side is a cascode over a source, at the branch current. The source's drain sits
        // at its cascode bias diode's gate voltage less the cascode's, which leaves the sinks
        // close to triode.
        let branch = self.bias.branch(pass_current);
        let quarter = tail / 4.0;
        let side = |table, sink: MosSizing, cascode: MosSizing, diode: MosSizing, current: f64| -> Result<f64> {
            let (vgs_diode, _) = at_current(table, diode.w_um, diode.l_um, quarter, 0.5)?;
            let (vgs_cascode, c) = at_current(table, cascode.w_um, cascode.l_um, branch, 0.5)?;
            let vds = (vgs_diode - vgs_cascode).max(crate::inputs::tables::DRAIN_V[0]);
            let (_, s) = at_current(table, sink.w_um, sink.l_um, current, vds)?;
            let r_sink = s.gm_over_gds / (s.gm_over_id * current);
            Ok(c.gm_over_gds * r_sink)
        };
        let (mn2, mnc2, mp2, mpc2) = (device("MN2")?, device("MNC2")?, device("MP2")?, device("MPC2")?);
        let r_n = side(n, mn2, mnc2, device("MNCB")?, self.bias.sink(pass_current))?;
        let r_p = side(p, mp2, mpc2, device("MPCB")?, branch)?;
        let r_vg = r_n * r_p / (r_n + r_p);
        let r_out = 1.0 / (gds_pass + 1.0 / r_divider);

        // CASCODE, FOLDING NODES AND MIRROR
        let (_, cascode) = at_current(n, mnc2.w_um, mnc2.l_um, branch, 0.5)?;
        let gm_cascode = cascode.gm_over_id * branch;
        let (_, load) = at_current(p, mp2.w_um, mp2.l_um, branch, 0.3)?;
        let gm_mirror = load.gm_over_id * branch;
        let side_width = self.pair_width_um / 2.0;
        let c_fold = 2.0 / 3.0 * cascode.cgg_per_w * mnc2.w_um + JUNCTION_F_PER_UM * (mn2.w_um + mnc2.w_um + side_width) + NODE_WIRING_F;
        let mnx = device("MNX")?;
        let c_diode = 2.0 * load.cgg_per_w * mp2.w_um + JUNCTION_F_PER_UM * (mnc2.w_um + mpc2.w_um + device("MPDD")?.w_um) + NODE_WIRING_F;
        let pulldown = device("MPD")?;
        let c_gate = pass.cgg_per_w * self.pass_width_um + JUNCTION_F_PER_UM * (mnc2.w_um + mpc2.w_um + pulldown.w_um) + NODE_WIRING_F;

        // SLOW PATH
        let x_cgg = |table, d: MosSizing| -> Result<f64> { Ok(at_current(table, d.w_um, d.l_um, PULLDOWN_STANDING_A, 0.5)?.1.cgg_per_w * d.w_um) };
        let control = self.bias.control;
        let mc = device("MC2")?;
        let (_, input) = at_current(p, mc.w_um, mc.l_um, control / 2.0, 0.5)?;
        let gm_control = input.gm_over_id * control / 2.0;
        // The steering pair shares its sink, so a move of CTRL turns gm of one side into MNX
        // and out of MNY, and the two reach VG with the same sign
        let steering = self.bias.steering(pass_current);
        let (_, x) = at_current(n, mnx.w_um, mnx.l_um, steering / 2.0, 0.5)?;
        let gm_mnx = x.gm_over_id * steering / 2.0;

        // At balance CTRL stands at SREF, near 0.8 V, so the clamp sees the gate drive of its
        // wide diode, and its subthreshold current loads the second stage
        let (mcb1, mclp) = (device("MCB1")?, device("MCLP")?);
        let (clamp_vgs, _) = at_current(n, mcb1.w_um, mcb1.l_um, CLAMP_REFERENCE_A, 0.5)?;
        let clamp = n.at(clamp_vgs, (self.vin - 0.8).clamp(crate::inputs::tables::DRAIN_V[0], 3.3), mclp.l_um)?;
        let g_clamp = clamp.gm_over_id * clamp.id_per_w * mclp.w_um;

        // Each stage's gain against both devices at its output
        let gds = |table, d: MosSizing, current: f64, vds: f64| -> Result<(f64, f64)> {
            let (_, point) = at_current(table, d.w_um, d.l_um, current, vds)?;
            Ok((point.gm_over_id * current, point.gm_over_id * current / point.gm_over_gds))
        };
        let (gm1, gds1) = gds(p, mc, control / 2.0, 0.5)?;
        let (_, gds1_load) = gds(n, device("MCN2")?, control / 2.0, 0.5)?;
        let (mco, mcl) = (device("MCO")?, device("MCL")?);
        let (gm2, gds2) = gds(n, mco, control, 0.5)?;
        let (_, gds2_load) = gds(p, mcl, control, 0.5)?;
        let control_gain = gm1 / (gds1 + gds1_load) * gm2 / (gds2 + gds2_load + g_clamp);
        let (_, second) = at_current(n, mco.w_um, mco.l_um, control, 0.5)?;
        let c_first = second.cgg_per_w * mco.w_um + JUNCTION_F_PER_UM * (mc.w_um + device("MCN2")?.w_um) + NODE_WIRING_F;
        let c_control = x_cgg(n, mnx)? + JUNCTION_F_PER_UM * (mco.w_um + mcl.w_um) + NODE_WIRING_F;
        let (_, pd) = at_current(n, pulldown.w_um, pulldown.l_um, PULLDOWN_STANDING_A, 0.5)?;
        let gm_pulldown = pd.gm_over_id * PULLDOWN_STANDING_A;

        let md = p.at(0.75, 0.7, PAIR_LENGTH_UM)?;
        let c_fb = md.cgg_per_w * self.pair_width_um + input.cgg_per_w * mc.w_um + FB_WIRING_F;
        Ok(Figures {
            gm_pass,
            gds_pass,
            gm_pair,
            gm_cascode,
            gm_mirror,
            gm_control,
            control_gain,
            control_stages: [(gm1, gds1 + gds1_load, c_first), (gm2, gds2 + gds2_load + g_clamp, c_control)],
            gm_mnx,
            gm_pulldown,
            r_vg,
            r_out,
            c_gate,
            c_fold,
            c_diode,
            c_fb,
            divider_current,
        })
    }
}

/// The loop's predicted figures at one point.
#[derive(Clone, Copy, Debug)]
pub struct Margin {
    pub ugf_hz: f64,
    pub pm_deg: f64,
    pub least_phase_deg: f64,
    pub local_hz: f64,
    pub local_pm_deg: f64,
    pub doublet_hz: f64,
}

/// Where the local loop from VOUT through Cc and the output cascode into VG crosses unity, in
/// Hz: sqrt(gm(pass) gm(cascode) / (CL C(VG))) where the cascode limits the current through Cc,
/// and gm(pass) Cc / (CL C(VG)) where Cc does.
pub fn local_hz(gm_pass: f64, gm_cascode: f64, c_gate: f64, c_load: f64, cc: f64) -> f64 {
    let limited = (gm_pass * gm_cascode / (c_load * c_gate)).sqrt();
    let through_cc = gm_pass * cc / (c_load * c_gate);
    limited.min(through_cc) / (2.0 * PI)
}

/// The slow path's zero: gm(control input) gm(MNX) / (Cm gm(pair)), in Hz.
pub fn doublet_hz(f: &Figures, cm: f64) -> f64 {
    f.gm_control * f.gm_mnx / (cm * f.gm_pair) / (2.0 * PI)
}

/// Solves a small complex system in place by elimination with partial pivoting.
fn solve_linear<const N: usize>(mut a: [[Complex; N]; N], mut b: [Complex; N]) -> [Complex; N] {
    for k in 0..N {
        let pivot = (k..N).max_by(|&i, &j| a[i][k].abs().total_cmp(&a[j][k].abs())).expect("rows remain");
        a.swap(k, pivot);
        b.swap(k, pivot);
        for i in k + 1..N {
            let factor = a[i][k] / a[k][k];
            for j in k..N {
                a[i][j] = a[i][j] - factor * a[k][j];
            }
            b[i] = b[i] - factor * b[k];
        }
    }
    let mut x = [Complex::ZERO; N];
    for k in (0..N).rev() {
        let mut sum = b[k];
        for j in k + 1..N {
            sum = sum - a[k][j] * x[j];
        }
        x[k] = sum / a[k][k];
    }
    x
}

/// The loop gain broken at FB, from the node equations of VG, F2, VOUT and the pull-down's
/// source with FB driven at 1. The branch of FB through F1 and the mirror's diode, and the slow
/// path through the control section and MNX, enter VG as currents.
pub fn loop_gain(l: &Loop, f: &Figures, cc: f64, cm: f64, hz: f64) -> Complex {
    let passives = l.corner.passives(l.tables).expect("checked in figures");
    let beta = ldo_div::transfer(passives, l.divider, f.c_fb, l.feedforward_f, hz);
    let s = Complex::new(0.0, 2.0 * PI * hz);
    let c = Complex::real;
    let cpd = PULLDOWN_COUPLING_F;

    // Half the pair's current change reaches F1 and leaves the mirror's diode through MNC1, and
    // MNX adds the slow path there. The mirror copies the sum into VG.
    let fold = c(f.gm_cascode) / (c(f.gm_cascode) + s * c(f.c_fold));
    // The control section's two stages with Cm across the second, its right-half-plane zero
    // at gm2 / Cm included
    let [(gm1, g1, c1), (gm2, g2, c2)] = f.control_stages;
    let first = [[c(g1) + s * c(c1 + cm), -(s * c(cm))], [c(gm2) - s * c(cm), c(g2) + s * c(c2 + cm)]];
    let [_, control] = solve_linear(first, [-c(gm1), Complex::ZERO]);
    let drawn = fold * c(f.gm_pair / 2.0) + control * c(f.gm_mnx);
    let mirror = c(f.gm_mirror) / (c(f.gm_mirror) + s * c(f.c_diode));
    let into_vg = mirror * drawn;

    // Unknowns VG, F2, VOUT, SPD
    let g_pd = c(1.0 / PULLDOWN_RESISTOR_OHM + f.gm_pulldown);
    let a = [
        [c(1.0 / f.r_vg) + s * c(f.c_gate), -c(f.gm_cascode), Complex::ZERO, -c(f.gm_pulldown)],
        [Complex::ZERO, c(f.gm_cascode) + s * c(cc + f.c_fold), -(s * c(cc)), Complex::ZERO],
        [c(f.gm_pass), -(s * c(cc)), c(1.0 / f.r_out) + s * c(l.cout_f + cc + cpd), -(s * c(cpd))],
        [Complex::ZERO, Complex::ZERO, -(s * c(cpd)), g_pd + s * c(cpd)],
    ];
    let b = [into_vg, c(f.gm_pair / 2.0), Complex::ZERO, Complex::ZERO];
    let [_, _, vout, _] = solve_linear(a, b);
    -(beta * vout)
}

/// The local loop opened at the pass gate: VG drives the pass, VOUT returns through Cc, F2 and
/// the output cascode, and through the pull-down's source, with FB held.
pub fn local_gain(l: &Loop, f: &Figures, cc: f64, hz: f64) -> Complex {
    let s = Complex::new(0.0, 2.0 * PI * hz);
    let c = Complex::real;
    let cpd = PULLDOWN_COUPLING_F;
    let g_pd = c(1.0 / PULLDOWN_RESISTOR_OHM + f.gm_pulldown);
    // Unknowns F2, VOUT, SPD
    let a = [
        [c(f.gm_cascode) + s * c(cc + f.c_fold), -(s * c(cc)), Complex::ZERO],
        [-(s * c(cc)), c(1.0 / f.r_out) + s * c(l.cout_f + cc + cpd), -(s * c(cpd))],
        [Complex::ZERO, -(s * c(cpd)), g_pd + s * c(cpd)],
    ];
    let [f2, _, spd] = solve_linear(a, [Complex::ZERO, -c(f.gm_pass), Complex::ZERO]);
    let vg = (c(f.gm_cascode) * f2 + c(f.gm_pulldown) * spd) / (c(1.0 / f.r_vg) + s * c(f.c_gate));
    -vg
}

/// The local loop's least margin where its gain falls through unity, or 180 where it never does.
pub fn local_margin(l: &Loop, f: &Figures, cc: f64) -> f64 {
    let steps = 600;
    let (low, high) = (1e3f64, 1e10f64);
    let first = local_gain(l, f, cc, low);
    let mut previous = (first.abs(), first.degrees());
    let mut least = 180.0f64;
    for k in 1..=steps {
        let hz = low * (high / low).powf(k as f64 / steps as f64);
        let t = local_gain(l, f, cc, hz);
        let mut phase = t.degrees();
        while phase - previous.1 > 180.0 {
            phase -= 360.0;
        }
        while phase - previous.1 < -180.0 {
            phase += 360.0;
        }
        // Only a fall through unity counts: below its band the local loop rises through unity
        // with a lead from Cc, which is no margin at all
        if previous.0 >= 1.0 && t.abs() < 1.0 {
            let mut margin = 180.0 + phase;
            while margin > 180.0 {
                margin -= 360.0;
            }
            least = least.min(margin);
        }
        previous = (t.abs(), phase);
    }
    least
}

/// Unity-gain frequency, the least margin over every crossing and the least phase below the
/// first crossing, on a log scan with the phase unwrapped from 0.1 Hz.
pub fn margin(l: &Loop, f: &Figures, cc: f64, cm: f64) -> Result<Margin> {
    let steps = 800;
    let (low, high) = (0.1f64, 1e9f64);
    let mut crossings = Vec::new();
    let first = loop_gain(l, f, cc, cm, low);
    let mut previous = (first.abs(), first.degrees());
    let mut least_phase = previous.1;
    for k in 1..=steps {
        let hz = low * (high / low).powf(k as f64 / steps as f64);
        let t = loop_gain(l, f, cc, cm, hz);
        let mut phase = t.degrees();
        while phase - previous.1 > 180.0 {
            phase -= 360.0;
        }
        while phase - previous.1 < -180.0 {
            phase += 360.0;
        }
        let here = (t.abs(), phase);
        if (previous.0 - 1.0) * (here.0 - 1.0) <= 0.0 {
            let mut margin = 180.0 + here.1;
            while margin > 180.0 {
                margin -= 360.0;
            }
            crossings.push((hz, margin));
        }
        if crossings.is_empty() && here.0 > 1.0 {
            least_phase = least_phase.min(here.1);
        }
        previous = here;
    }
    if crossings.is_empty() {
        bail!("the loop gain never crosses 1 between {low} Hz and {high} Hz at {}", l.corner.name());
    }
    Ok(Margin {
        ugf_hz: crossings[0].0,
        pm_deg: crossings.iter().map(|c| c.1).fold(f64::INFINITY, f64::min),
        least_phase_deg: least_phase,
        local_hz: local_hz(f.gm_pass, f.gm_cascode, f.c_gate, l.cout_f, cc),
        local_pm_deg: local_margin(l, f, cc),
        doublet_hz: doublet_hz(f, cm),
    })
}

/// Cm that places the doublet DOUBLET_RATIO below the unity-gain frequency at this point.
/// The slow path lowers the crossing that it is placed against, so Cm is found by repeating
/// the placement from a Cm too large to matter.
pub fn miller_for(l: &Loop, f: &Figures, cc: f64) -> Result<f64> {
    let mut cm = 1e-9;
    for _ in 0..MILLER_PASSES {
        let ugf = margin(l, f, cc, cm)?.ugf_hz;
        cm = f.gm_control * f.gm_mnx / (f.gm_pair * 2.0 * PI * ugf / DOUBLET_RATIO);
    }
    Ok(cm)
}

pub fn check_margin(pm_deg: f64, at: &str) -> Result<()> {
    if !(pm_deg >= MARGIN_MIN_DEG) {
        bail!("the predicted phase margin is {pm_deg:.1} degrees at {at}, under {MARGIN_MIN_DEG}");
    }
    Ok(())
}

pub fn check_local_margin(pm_deg: f64, at: &str) -> Result<()> {
    if !(pm_deg >= LOCAL_MARGIN_MIN_DEG) {
        bail!("the local loop through Cc keeps {pm_deg:.1} degrees at {at}, under {LOCAL_MARGIN_MIN_DEG}");
    }
    Ok(())
}

pub fn check_least_phase(least_deg: f64, at: &str) -> Result<()> {
    if !(least_deg >= LEAST_PHASE_MIN_DEG) {
        bail!("the predicted phase falls to {least_deg:.1} degrees below the crossing at {at}, under {LEAST_PHASE_MIN_DEG}");
    }
    Ok(())
}
