use super::bias::{PULLDOWN_STANDING_A, STEERING_SHARE, TAIL_SHARE};
use super::ldo_amp::PULLDOWN_RESISTOR_OHM;
use super::corners::{Corner, SPECIFIED};
use super::device::at_current;
use super::ldo_pair::PAIR_LENGTH_UM;
use super::poles::{Figures, Loop};
use super::{INPUTS_V, LOADS_A};
use crate::sizing::MosSizing;
use anyhow::{bail, Context, Result};
use std::fmt;

/// The kit's mismatch of sg13_hv_nmos and sg13_hv_pmos: the threshold in V um and the current
/// factor in um, each for one device, against the square root of its gate area.
pub const NMOS_THRESHOLD_V_UM: f64 = 0.007;
pub const NMOS_FACTOR_UM: f64 = 0.005;
pub const PMOS_THRESHOLD_V_UM: f64 = 0.0045;
pub const PMOS_FACTOR_UM: f64 = 0.004;

/// The gain of the loop through the load share stays under this at 3 sigma.
pub const SHARE_LOOP_MAX: f64 = 1.0;

/// One standard deviation of the current of one device against its matched twin, as a
/// fraction of that current.
pub fn pair_spread(gm_over_id: f64, device: MosSizing, threshold_v_um: f64, factor_um: f64) -> f64 {
    let root_area = (device.w_um * device.l_um).sqrt();
    let threshold = std::f64::consts::SQRT_2 * threshold_v_um / root_area;
    let factor = std::f64::consts::SQRT_2 * factor_um / root_area;
    ((gm_over_id * threshold).powi(2) + factor.powi(2)).sqrt()
}

/// The spread of the loop through the load share at one point. Each term is the current that
/// one matched group puts into VG per ampere of tail, at one standard deviation.
#[derive(Clone, Debug)]
pub struct ShareLoop {
    pub corner: Corner,
    pub vin: f64,
    pub load_a: f64,
    pub terms: Vec<(&'static str, f64)>,
    pub r_vg: f64,
    pub gm_pass: f64,
    /// The loop's gain per unit of imbalance at VG, as a fraction of the tail.
    pub gain_per_imbalance: f64,
    /// The part of an imbalance that grows with the tail which the steering pair leaves.
    pub steering_left: f64,
    pub sigma: f64,
}

impl ShareLoop {
    pub fn three_sigma(&self) -> f64 {
        3.0 * self.sigma
    }
}

/// The gain that an imbalance at VG of `fraction` of the tail gives the loop through the load
/// share. A rise of the pass current raises the tail by TAIL_SHARE of it, the imbalance turns
/// that into current at VG, and VG's resistance into voltage on the pass gate.
pub fn gain_of_imbalance(gm_pass: f64, r_vg: f64, fraction: f64) -> f64 {
    gm_pass * TAIL_SHARE * fraction * r_vg
}

/// One standard deviation of the pull-down against its copy at the mirror's diode, as a fraction
/// of `standing_a`. The source resistor divides the threshold's share of it by 1 + gm R.
pub fn pulldown_spread(gm_over_id: f64, device: MosSizing, standing_a: f64) -> f64 {
    let degenerated = gm_over_id / (1.0 + gm_over_id * standing_a * PULLDOWN_RESISTOR_OHM);
    pair_spread(degenerated, device, NMOS_THRESHOLD_V_UM, NMOS_FACTOR_UM)
}

/// The spread of the share loop's gain from the mismatch of the folding sinks, the mirror, the
/// input pair and the control section, whose offset steers the pair at DC, less what the
/// steering pair cancels, and from the pull-down against its copy. The design's own systematic
/// gain, from unequal drain voltages, is not modelled.
pub fn at(l: &Loop, f: &Figures) -> Result<ShareLoop> {
    let p = l.corner.pmos(l.tables)?;
    let n = l.corner.nmos(l.tables)?;
    let device = |name: &str| l.devices.get(name).copied().with_context(|| format!("no device {name}"));
    let pass_current = l.load_a + f.divider_current;
    let tail = l.bias.tail(pass_current);
    let (sink, branch) = (l.bias.sink(pass_current), l.bias.branch(pass_current));

    // SINKS AND MIRROR
    let mn2 = device("MN2")?;
    let (_, sinks) = at_current(n, mn2.w_um, mn2.l_um, sink, 0.5)?;
    let sinks = sink / tail * pair_spread(sinks.gm_over_id, mn2, NMOS_THRESHOLD_V_UM, NMOS_FACTOR_UM);
    let mp2 = device("MP2")?;
    let (_, mirror) = at_current(p, mp2.w_um, mp2.l_um, branch, 0.3)?;
    let mirror = branch / tail * pair_spread(mirror.gm_over_id, mp2, PMOS_THRESHOLD_V_UM, PMOS_FACTOR_UM);

    // INPUT PAIR
    let pair_device = MosSizing { w_um: l.pair_width_um, l_um: PAIR_LENGTH_UM, fingers: 1 };
    let (_, pair_point) = at_current(p, pair_device.w_um, pair_device.l_um, tail / 2.0, 0.7)?;
    let pair = 0.5 * pair_spread(pair_point.gm_over_id, pair_device, PMOS_THRESHOLD_V_UM, PMOS_FACTOR_UM);

    // CONTROL SECTION OFFSET
    // The control section holds FB at its own offset from VREF, and the pair steers the tail
    // by that offset times half its gm over ID.
    let (mc, mcn) = (device("MC2")?, device("MCN2")?);
    let half = l.bias.control / 2.0;
    let (_, input) = at_current(p, mc.w_um, mc.l_um, half, 0.5)?;
    let (_, load) = at_current(n, mcn.w_um, mcn.l_um, half, 0.5)?;
    let spread = pair_spread(input.gm_over_id, mc, PMOS_THRESHOLD_V_UM, PMOS_FACTOR_UM)
        .hypot(pair_spread(load.gm_over_id, mcn, NMOS_THRESHOLD_V_UM, NMOS_FACTOR_UM));
    let offset_v = spread / input.gm_over_id;
    let control = 0.5 * pair_point.gm_over_id * offset_v;

    // RESISTANCE AT VG
    // The loop model's VG resistance holds the two cascoded sides only. The pull-down's
    // degenerated drain stands beside them at its standing current.
    let mpd = device("MPD")?;
    let (_, pulldown) = at_current(n, mpd.w_um, mpd.l_um, PULLDOWN_STANDING_A, 0.5)?;
    let gm_pulldown = pulldown.gm_over_id * PULLDOWN_STANDING_A;
    let r_pulldown = pulldown.gm_over_gds / gm_pulldown * (1.0 + gm_pulldown * PULLDOWN_RESISTOR_OHM);
    let r_vg = f.r_vg * r_pulldown / (f.r_vg + r_pulldown);

    // STEERING PAIR
    // The control section holds VG's balance by turning the steering pair, whose current is a
    // fixed part F and a share s of the tail. The share cancels the part of each imbalance that
    // grows with the tail, so only F / (s tail + F) of it is left, and the pull-down against its
    // copy, a fixed current, enters as s times its difference over the pair's current.
    let steering = l.bias.steering(pass_current);
    let left = l.bias.steering_fixed / steering;
    let copy = STEERING_SHARE * pulldown_spread(pulldown.gm_over_id, mpd, PULLDOWN_STANDING_A) * PULLDOWN_STANDING_A / steering;

    let terms = vec![
        ("folding sinks", sinks * left),
        ("mirror", mirror * left),
        ("input pair", pair * left),
        ("control section offset", control * left),
        ("pull-down against its copy", copy),
    ];
    let imbalance = terms.iter().map(|(_, t)| t * t).sum::<f64>().sqrt();
    let gain_per_imbalance = gain_of_imbalance(f.gm_pass, r_vg, 1.0);
    Ok(ShareLoop {
        corner: l.corner,
        vin: l.vin,
        load_a: l.load_a,
        terms,
        r_vg,
        gm_pass: f.gm_pass,
        gain_per_imbalance,
        steering_left: left,
        sigma: gain_per_imbalance * imbalance,
    })
}

/// The share loop at every corner of the specification, input and load.
pub fn solve(reference: &Loop) -> Result<Vec<ShareLoop>> {
    let mut points = Vec::new();
    for (_, corner, _) in SPECIFIED {
        for vin in INPUTS_V {
            for load_a in LOADS_A {
                let l = Loop { corner, vin, load_a, ..*reference };
                points.push(at(&l, &l.figures()?)?);
            }
        }
    }
    Ok(points)
}

/// The point with the greatest gain at 3 sigma.
pub fn worst(points: &[ShareLoop]) -> Result<&ShareLoop> {
    let mut found: Option<&ShareLoop> = None;
    for point in points {
        if !point.sigma.is_finite() {
            bail!("the share loop's spread is {} at {} {} V, {} A", point.sigma, point.corner.name(), point.vin, point.load_a);
        }
        if found.is_none_or(|f| point.sigma > f.sigma) {
            found = Some(point);
        }
    }
    found.context("no point of the share loop to judge")
}

/// Refuses a share loop whose gain reaches unity at 3 sigma, where T(0) turns negative.
pub fn check(point: &ShareLoop) -> Result<()> {
    let gain = point.three_sigma();
    if !(gain < SHARE_LOOP_MAX) {
        bail!(
            "the loop through the load share reaches a gain of {gain:.2} at 3 sigma at {} {} V, {:.0} uA, at or over {SHARE_LOOP_MAX}",
            point.corner.name(),
            point.vin,
            point.load_a * 1e6
        );
    }
    Ok(())
}

impl fmt::Display for ShareLoop {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let terms: Vec<String> = self.terms.iter().map(|(name, t)| format!("{name} {:.2} %", t * 100.0)).collect();
        write!(
            f,
            "share loop {} {} V {:>6.0} uA: gain {:.2} at 1 sigma, {:.1} at 3 sigma (VG {:.3e} ohm, pass {:.3e} S; imbalance per tail {})",
            self.corner.name(),
            self.vin,
            self.load_a * 1e6,
            self.sigma,
            self.three_sigma(),
            self.r_vg,
            self.gm_pass,
            terms.join(", ")
        )
    }
}
