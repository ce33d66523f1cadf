pub mod bias;
pub mod capacitors;
pub mod compensation;
pub mod complex;
pub mod corners;
pub mod device;
pub mod ldo_amp;
pub mod ldo_bias;
pub mod ldo_ctrl;
pub mod ldo_div;
pub mod ldo_hold;
pub mod ldo_pair;
pub mod ldo_pass;
pub mod poles;
pub mod prediction;
pub mod sensitivity;
pub mod share_loop;
pub mod signs;
pub mod transients;
pub mod transistors;

use crate::inputs::lookup::Tables;
use crate::inputs::spec::Spec;
use crate::sizing::Sizing;
use anyhow::{Context, Result};
use corners::TYPICAL;
use poles::Fixed;
use prediction::Prediction;
use std::fmt::{Display, Write};

/// Loads at which the loop is predicted, as the specification's rows read it.
pub const LOADS_A: [f64; 4] = [0.0, 50e-6, 200e-6, 1e-3];
/// Inputs at which every corner of the tables is judged.
pub const INPUTS_V: [f64; 2] = [1.5, 3.3];

pub struct Solution {
    pub sizing: Sizing,
    pub prediction: Prediction,
    pub report: String,
}

/// What the specification sets for the solver.
pub struct Targets {
    pub vout: f64,
    pub vref: f64,
    pub cout: f64,
    pub light: f64,
    pub heavy: f64,
    pub ibias: f64,
    pub dropout_limit_mv: f64,
    pub settle_limit_us: f64,
}

impl Targets {
    pub fn of(spec: &Spec) -> Result<Targets> {
        Ok(Targets {
            vout: spec.output_target_v()?,
            vref: spec.design.vref_v,
            cout: spec.design.cout_f,
            light: spec.ranges.load_a[0],
            heavy: spec.ranges.load_a[1],
            ibias: spec.design.ibias_a,
            dropout_limit_mv: spec.row("dropout_mv")?.max.context("row dropout_mv has no max")?,
            settle_limit_us: spec.row("startup_settle_us")?.max.context("row startup_settle_us has no max")?,
        })
    }
}

fn lines<T: Display>(report: &mut String, items: &[T]) {
    for item in items {
        let _ = writeln!(report, "{item}");
    }
}

pub fn size(spec: &Spec, tables: &Tables) -> Result<Solution> {
    let targets = Targets::of(spec)?;
    let mut report = String::new();

    let pass = ldo_pass::solve(tables, targets.vout, targets.dropout_limit_mv, targets.heavy)?;
    let _ = writeln!(report, "{pass}");

    let divider = ldo_div::solve(tables, targets.vref, targets.vout)?;
    let _ = writeln!(report, "{divider}");

    let fixed = Fixed { tables, vout: targets.vout, vref: targets.vref, cout: targets.cout, pass_width_um: pass.width_um, divider: &divider.sizing };
    let compensation = compensation::solve(&fixed, &targets)?;
    let _ = writeln!(report, "{compensation}");

    let sizing = Sizing {
        kit: spec.kit.clone(),
        pass: pass.sizing.clone(),
        sense: pass.sense.clone(),
        pair: compensation.transistors.pair.clone(),
        bias: Some(compensation.bias.sizing()),
        divider: Some(divider.sizing.clone()),
        capacitors: Some(capacitors::solve(TYPICAL.passives(tables)?, &compensation, targets.cout)?),
        resistors: capacitors::resistors(TYPICAL.passives(tables)?),
        devices: compensation.transistors.devices.clone(),
    };

    lines(&mut report, &signs::of_sizing(&sizing)?);
    lines(&mut report, &transients::balances(&fixed, &compensation, &divider)?);
    lines(&mut report, &transients::line_steps(&fixed, &compensation, &divider, &targets)?);

    let reference = fixed.loop_at(&compensation.transistors, compensation.bias, TYPICAL, 1.8, 0.0, compensation.feedforward);
    let share = share_loop::solve(&reference)?;
    lines(&mut report, &share);
    let _ = writeln!(report, "share loop at worst: {}", share_loop::worst(&share)?);

    let corners = prediction::corners(&fixed, &compensation, &reference, &targets, &pass)?;
    let _ = writeln!(report, "{corners}");

    let sensitivities = sensitivity::solve(tables, &sizing, &compensation.bias, &reference, &targets, pass.width_um)?;
    let _ = writeln!(report, "{sensitivities}");

    let prediction = prediction::assemble(corners, &compensation, &pass, &sensitivities, &share, targets.vout);
    Ok(Solution { sizing, prediction, report })
}
