use super::bias::{Bias, CONTROL_LIGHT_A, MNX_RANGE_MIN_A};
use super::corners::{self, Corner, TYPICAL};
use super::device::rising_root;
use super::ldo_div::{self, DividerStep};
use super::poles::{self, Fixed};
use super::transistors::{self, Transistors};
use super::{ldo_pass, transients, Targets, INPUTS_V, LOADS_A};
use crate::sizing::MosSizing;
use anyhow::{bail, Context, Result};
use std::fmt;

/// Floors of the tail tried, the fastest first.
pub const TAIL_FLOORS_A: [f64; 3] = [0.2e-6, 0.1e-6, 0.05e-6];
/// Cc is searched on this range and step.
pub const CC_RANGE_F: (f64, f64, f64) = (0.5e-12, 8e-12, 0.05e-12);
/// How much further below the unity-gain frequency the doublet sits at no load than at 50 uA.
pub const DOUBLET_SPREAD: f64 = 3.0;
/// The least control floor we mirror from the bias current; below it the share of the divider
/// current sets the control section's current at no load anyway.
pub const CONTROL_FLOOR_MIN_A: f64 = 2e-9;

/// One tail floor tried, with the least margin that its best Cc gave and where.
pub struct Attempt {
    pub bias: Bias,
    pub cc: f64,
    pub cm: f64,
    pub pm_deg: f64,
    pub at: String,
}

/// The chosen bias, the amplifier sized for it, and the capacitors that compensate the loop.
pub struct Compensation {
    pub bias: Bias,
    pub transistors: Transistors,
    pub pulldown: MosSizing,
    pub feedforward: f64,
    pub feedforward_error_deg: f64,
    pub cc: f64,
    pub cm: f64,
    pub attempts: Vec<Attempt>,
}

/// Every loop point that the margin must hold at: each corner of the tables at each input and load.
fn points() -> Vec<(Corner, f64, f64)> {
    let mut list = Vec::new();
    for corner in corners::all() {
        for vin in INPUTS_V {
            for load in LOADS_A {
                list.push((corner, vin, load));
            }
        }
    }
    list
}

/// The first tail floor, fastest first, whose best Cc holds the margin at every point.
pub fn solve(fixed: &Fixed, targets: &Targets, divider: &DividerStep) -> Result<Compensation> {
    let mut attempts = Vec::new();
    for floor in TAIL_FLOORS_A {
        let mut bias = Bias::with_control_share(floor, targets.ibias, targets.light);
        let pulldown = transistors::pulldown_device(fixed.tables)?;
        bias.mnx_fixed = worst_standing(fixed, &pulldown, divider)? + MNX_RANGE_MIN_A;
        let bias = control_floor(fixed, bias, targets)?;
        let amp = transistors::solve(fixed.tables, &bias, fixed.pass_width_um, ldo_pass::SENSE_UM, targets.light, targets.heavy, targets.vref)?;
        let c_fb = fixed.loop_at(&amp, bias, TYPICAL, 1.8, targets.light, 0.0).figures()?.c_fb;
        let (feedforward, error) = ldo_div::feedforward(TYPICAL.passives(fixed.tables)?, fixed.divider, c_fb);
        let attempt = best_cc(fixed, &amp, bias, feedforward, targets.light)?;
        let met = attempt.pm_deg >= poles::MARGIN_MIN_DEG;
        let (cc, cm) = (attempt.cc, attempt.cm);
        attempts.push(attempt);
        if met {
            let last = attempts.last().expect("just pushed");
            poles::check_margin(last.pm_deg, &last.at)?;
            return Ok(Compensation { bias, transistors: amp, pulldown, feedforward, feedforward_error_deg: error, cc, cm, attempts });
        }
    }
    bail!("no tail floor and Cc give {} degrees at every corner and load", poles::MARGIN_MIN_DEG)
}

/// The pull-down's standing sink at its worst corner and input, which MNX's fixed range covers.
fn worst_standing(fixed: &Fixed, pulldown: &MosSizing, divider: &DividerStep) -> Result<f64> {
    let mut worst: f64 = 0.0;
    for corner in corners::all() {
        for vin in INPUTS_V {
            let vg = transients::gate_at(fixed.tables, corner, fixed.pass_width_um, vin, fixed.vout, divider.current_at(corner))?;
            worst = worst.max(transients::standing_sink(fixed.tables, corner, pulldown, vg)?);
        }
    }
    Ok(worst)
}

/// The control floor that puts the doublet three times further below the unity-gain frequency
/// at no load than at 50 uA, by bisection on its logarithm.
fn control_floor(fixed: &Fixed, bias: Bias, targets: &Targets) -> Result<Bias> {
    let spread = |floor: f64| -> Result<f64> {
        let bias = bias.with_control_floor(floor, targets.light);
        let amp = transistors::solve(fixed.tables, &bias, fixed.pass_width_um, ldo_pass::SENSE_UM, targets.light, targets.heavy, targets.vref)?;
        let ratio = |load: f64| -> Result<f64> {
            let f = fixed.loop_at(&amp, bias, TYPICAL, 1.8, load, 0.0).figures()?;
            Ok(f.gm_control * f.gm_mnx / (f.gm_pair * f.gm_pair))
        };
        Ok(ratio(targets.light)? / ratio(0.0)?)
    };
    let (low, high) = (CONTROL_FLOOR_MIN_A.ln(), (CONTROL_LIGHT_A * 0.9).ln());
    let floor = rising_root(low, high, |x| Ok(DOUBLET_SPREAD - spread(x.exp())?))?;
    Ok(bias.with_control_floor(floor.exp(), targets.light))
}

/// The least Cc, on its search step, that holds the margin at every point, or else the one
/// with the best least margin.
fn best_cc(fixed: &Fixed, amp: &Transistors, bias: Bias, feedforward: f64, light: f64) -> Result<Attempt> {
    let loop_at = |corner: Corner, vin: f64, load: f64| fixed.loop_at(amp, bias, corner, vin, load, feedforward);
    let mut figures = Vec::new();
    for (corner, vin, load) in points() {
        let f = loop_at(corner, vin, load).figures().with_context(|| format!("loop at {}, {vin} V, {load:e} A", corner.name()))?;
        figures.push((corner, vin, load, f));
    }
    let reference = loop_at(TYPICAL, 1.8, light);
    let reference_figures = reference.figures()?;

    let (low, high, step) = CC_RANGE_F;
    let mut best: Option<Attempt> = None;
    let mut cc = low;
    while cc <= high + 1e-18 {
        let cm = poles::miller_for(&reference, &reference_figures, cc);
        let mut least = (f64::INFINITY, String::new());
        for (corner, vin, load, f) in &figures {
            let m = poles::margin(&loop_at(*corner, *vin, *load), f, cc, cm)?;
            if m.pm_deg < least.0 {
                least = (m.pm_deg, format!("{}, {vin} V, {:.0} uA", corner.name(), load * 1e6));
            }
        }
        let attempt = Attempt { bias, cc, cm, pm_deg: least.0, at: least.1 };
        if least.0 >= poles::MARGIN_MIN_DEG {
            return Ok(attempt);
        }
        if best.as_ref().map_or(true, |b| attempt.pm_deg > b.pm_deg) {
            best = Some(attempt);
        }
        cc += step;
    }
    best.context("no Cc was tried")
}

impl fmt::Display for Attempt {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "loop: tail floor {:.2} uA, control floor {:.2} nA and share {:.5} give {:.1} degrees at worst ({}) with Cc {:.2} pF and Cm {:.3} pF",
            self.bias.tail_floor * 1e6,
            self.bias.control_floor * 1e9,
            self.bias.control_share,
            self.pm_deg,
            self.at,
            self.cc * 1e12,
            self.cm * 1e12
        )
    }
}

impl fmt::Display for Compensation {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        for attempt in &self.attempts {
            writeln!(f, "{attempt}")?;
        }
        write!(f, "divider: capacitor across R1 {:.1} fF leaves {:.2} degrees up to 10 MHz", self.feedforward * 1e15, self.feedforward_error_deg)
    }
}
