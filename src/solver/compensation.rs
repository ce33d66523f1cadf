use super::bias::{Bias, SINK_RATIOS};
use super::corners::{self, Corner, TYPICAL};
use super::ldo_div;
use super::poles::{self, Fixed};
use super::transistors::{self, Transistors};
use super::{ldo_pass, Targets, INPUTS_V, LOADS_A};
use crate::sizing::MosSizing;
use anyhow::{bail, Context, Result};
use std::fmt;

/// Floors of the tail tried. A floor of 0.05 uA held every margin of the loop model, but with
/// the steering pair 12 of 60 mismatch samples left the window on the slow load ramp, so the
/// least floor tried is 0.1 uA.
pub const TAIL_FLOORS_A: [f64; 2] = [0.1e-6, 0.2e-6];
/// Cc is searched on this range and step.
pub const CC_RANGE_F: (f64, f64, f64) = (0.2e-12, 2e-12, 0.05e-12);

/// One pair of tail floor and sink ratio tried, with the least margin that its best Cc gave and
/// where.
pub struct Attempt {
    pub bias: Bias,
    pub cc: f64,
    pub cm: f64,
    pub pm_deg: f64,
    pub least_phase_deg: f64,
    pub local_pm_deg: f64,
    pub at: String,
}

impl Attempt {
    /// The margin, the least phase below the crossing and the local loop's margin all held.
    pub fn meets(&self) -> bool {
        self.pm_deg >= poles::MARGIN_MIN_DEG && self.least_phase_deg >= poles::LEAST_PHASE_MIN_DEG && self.local_pm_deg >= poles::LOCAL_MARGIN_MIN_DEG
    }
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

/// The floors in the order of their quiescent current, least first: the first whose best Cc
/// holds every bound of the loop at every point.
pub fn solve(fixed: &Fixed, targets: &Targets) -> Result<Compensation> {
    // The floors' share of the quiescent current: the tail and both sinks
    let cost = |(floor, ratio): &(f64, f64)| floor * (1.0 + 2.0 * ratio);
    let mut candidates: Vec<(f64, f64)> = TAIL_FLOORS_A.iter().flat_map(|&floor| SINK_RATIOS.map(|ratio| (floor, ratio))).collect();
    candidates.sort_by(|a, b| cost(a).total_cmp(&cost(b)));
    let pulldown = transistors::pulldown_device(fixed.tables)?;
    let mut attempts = Vec::new();
    for (floor, ratio) in candidates {
        let bias = Bias::new(floor, ratio, targets.ibias);
        let amp = transistors::solve(fixed.tables, &bias, fixed.pass_width_um, ldo_pass::SENSE_UM, targets.light, targets.heavy)?;
        let c_fb = fixed.loop_at(&amp, bias, TYPICAL, 1.8, targets.light, 0.0).figures()?.c_fb;
        let (feedforward, error) = ldo_div::feedforward(TYPICAL.passives(fixed.tables)?, fixed.divider, c_fb);
        let attempt = best_cc(fixed, &amp, bias, feedforward)?;
        let met = attempt.meets();
        let (cc, cm) = (attempt.cc, attempt.cm);
        attempts.push(attempt);
        if met {
            let last = attempts.last().expect("just pushed");
            poles::check_margin(last.pm_deg, &last.at)?;
            poles::check_local_margin(last.local_pm_deg, &last.at)?;
            poles::check_least_phase(last.least_phase_deg, &last.at)?;
            return Ok(Compensation { bias, transistors: amp, pulldown, feedforward, feedforward_error_deg: error, cc, cm, attempts });
        }
    }
    let tried: Vec<String> = attempts.iter().map(|a| a.to_string()).collect();
    bail!("no tail floor, sink ratio and Cc give {} degrees at every corner and load; tried\n{}", poles::MARGIN_MIN_DEG, tried.join("\n"))
}

/// The least Cc, on its search step, that holds the margin, the least phase and the local
/// loop's margin at every point, or else the one closest to both margins. The least Cc keeps the
/// local loop through the output cascode furthest from ringing.
fn best_cc(fixed: &Fixed, amp: &Transistors, bias: Bias, feedforward: f64) -> Result<Attempt> {
    let loop_at = |corner: Corner, vin: f64, load: f64| fixed.loop_at(amp, bias, corner, vin, load, feedforward);
    let mut figures = Vec::new();
    for (corner, vin, load) in points() {
        let f = loop_at(corner, vin, load).figures().with_context(|| format!("loop at {}, {vin} V, {load:e} A", corner.name()))?;
        figures.push((corner, vin, load, f));
    }
    let reference = loop_at(TYPICAL, 1.8, 0.0);
    let reference_figures = reference.figures()?;

    let (low, high, step) = CC_RANGE_F;
    let mut best: Option<Attempt> = None;
    let mut k = 0;
    loop {
        let cc = low + step * k as f64;
        if cc > high + 1e-18 {
            break;
        }
        k += 1;
        let cm = poles::miller_for(&reference, &reference_figures, cc)?;
        let mut least = (f64::INFINITY, f64::INFINITY, f64::INFINITY, String::new());
        for (corner, vin, load, f) in &figures {
            let m = poles::margin(&loop_at(*corner, *vin, *load), f, cc, cm)?;
            if m.pm_deg < least.0 {
                least.0 = m.pm_deg;
                least.3 = format!("{}, {vin} V, {:.0} uA", corner.name(), load * 1e6);
            }
            least.1 = least.1.min(m.least_phase_deg);
            least.2 = least.2.min(m.local_pm_deg);
        }
        let attempt = Attempt { bias, cc, cm, pm_deg: least.0, least_phase_deg: least.1, local_pm_deg: least.2, at: least.3 };
        if attempt.meets() {
            return Ok(attempt);
        }
        // Short of a Cc that meets all three, the best least of the two margins over its bound
        let score = |a: &Attempt| (a.pm_deg - poles::MARGIN_MIN_DEG).min(a.local_pm_deg - poles::LOCAL_MARGIN_MIN_DEG);
        if best.as_ref().map_or(true, |b| score(&attempt) > score(b)) {
            best = Some(attempt);
        }
    }
    best.context("no Cc was tried")
}

impl fmt::Display for Attempt {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "loop: tail floor {:.2} uA, sinks {:.2} times the tail and control {:.0} nA give {:.1} degrees at worst ({}), least phase {:.1} degrees, local loop {:.1} degrees, with Cc {:.2} pF and Cm {:.3} pF",
            self.bias.tail_floor * 1e6,
            self.bias.sink_ratio,
            self.bias.control * 1e9,
            self.pm_deg,
            self.at,
            self.least_phase_deg,
            self.local_pm_deg,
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
