use super::bias::{Bias, CLAMP_REFERENCE_A, PULLDOWN_REFERENCE_A, PULLDOWN_STANDING_A};
use super::corners::TYPICAL;
use super::device::{mos, scaled, width_for};
use super::ldo_pair::{self, PAIR_GM_OVER_ID};
use super::{ldo_amp, ldo_bias, ldo_ctrl, ldo_hold};
use crate::inputs::lookup::{Table, Tables};
use crate::sizing::{MosSizing, PairSizing};
use anyhow::Result;
use std::collections::BTreeMap;

/// Inversion levels of current sources, cascodes and bias diodes.
pub const SOURCE_GM_OVER_ID: f64 = 10.0;
pub const CASCODE_GM_OVER_ID: f64 = 15.0;
pub const BIAS_GM_OVER_ID: f64 = 15.0;

/// Cascode bias diodes run at this many times the current density of their cascodes.
pub const CASCODE_BIAS_DENSITY: f64 = 16.0;

/// The sense finger in saturation at 3.3 V carries more than its share of the pass current.
pub const SENSE_EXCESS: f64 = 1.5;

/// The steering pair near strong inversion at its largest current, so that its common source
/// stays above the saturation of its sink at the heaviest load.
pub const MNX_GM_OVER_ID: f64 = 10.0;
pub const MNX_LENGTH_UM: f64 = 8.0;

/// Every transistor of the amplifier, the control section, the bias and the start-up hold, and
/// the pair.
pub struct Transistors {
    pub pair: PairSizing,
    pub devices: BTreeMap<String, MosSizing>,
}

/// The devices from which the cells' transistors are scaled, each sized on the typical tables
/// for the largest current that it carries.
#[derive(Clone, Copy)]
pub struct Units {
    pub source_p: MosSizing,
    pub sink: MosSizing,
    pub load: MosSizing,
    pub cascode_n: MosSizing,
    pub cascode_p: MosSizing,
    pub sense: MosSizing,
    pub share: MosSizing,
    pub reference: MosSizing,
    pub reference_p: MosSizing,
    pub control_source: MosSizing,
    pub control_mirror: MosSizing,
    pub mnx: MosSizing,
    pub clamp_p: MosSizing,
    pub pulldown: MosSizing,
}

impl Units {
    /// Cascode bias diodes against their cascodes.
    pub fn bias_ratio() -> f64 {
        0.25 / 0.5 / CASCODE_BIAS_DENSITY
    }
}

pub fn units(tables: &Tables, bias: &Bias, pass_width_um: f64, sense_width_um: f64, heavy_load_a: f64) -> Result<Units> {
    let n = TYPICAL.nmos(tables)?;
    let p = TYPICAL.pmos(tables)?;
    let vds = 0.5;
    let tail_max = bias.tail(heavy_load_a * SENSE_EXCESS);
    let branch_max = bias.branch(heavy_load_a * SENSE_EXCESS);
    let sense_max = heavy_load_a * sense_width_um / pass_width_um * SENSE_EXCESS;
    let control_max = bias.control;
    let sense = mos(width_for(n, sense_max, SOURCE_GM_OVER_ID, 1.0, vds)?, 1.0);
    Ok(Units {
        source_p: mos(width_for(p, tail_max, SOURCE_GM_OVER_ID, 1.0, vds)?, 1.0),
        sink: mos(width_for(n, tail_max, SOURCE_GM_OVER_ID, 2.0, vds)?, 2.0),
        load: mos(width_for(p, branch_max, SOURCE_GM_OVER_ID, 1.0, vds)?, 1.0),
        cascode_n: mos(width_for(n, branch_max, CASCODE_GM_OVER_ID, 1.0, vds)?, 1.0),
        cascode_p: mos(width_for(p, branch_max, CASCODE_GM_OVER_ID, 1.0, vds)?, 1.0),
        sense,
        share: scaled(sense, super::bias::TAIL_SHARE * pass_width_um / sense_width_um),
        reference: mos(width_for(n, bias.ibias, BIAS_GM_OVER_ID, 4.0, vds)?, 4.0),
        reference_p: mos(width_for(p, PULLDOWN_REFERENCE_A, BIAS_GM_OVER_ID, 4.0, vds)?, 4.0),
        control_source: mos(width_for(p, control_max, SOURCE_GM_OVER_ID, 1.0, vds)?, 1.0),
        control_mirror: mos(width_for(n, control_max / 2.0, SOURCE_GM_OVER_ID, 4.0, vds)?, 4.0),
        mnx: mos(width_for(n, bias.steering(heavy_load_a * SENSE_EXCESS), MNX_GM_OVER_ID, MNX_LENGTH_UM, vds)?, MNX_LENGTH_UM),
        clamp_p: mos(width_for(p, CLAMP_REFERENCE_A, BIAS_GM_OVER_ID, 4.0, vds)?, 4.0),
        pulldown: pulldown_device(tables)?,
    })
}

/// The pair, then the transistors of each cell from the same units.
pub fn solve(tables: &Tables, bias: &Bias, pass_width_um: f64, sense_width_um: f64, light_load_a: f64, heavy_load_a: f64) -> Result<Transistors> {
    let pair = ldo_pair::solve(tables, bias, light_load_a)?;
    let units = units(tables, bias, pass_width_um, sense_width_um, heavy_load_a)?;
    let mut devices = BTreeMap::new();
    for (name, sizing) in ldo_amp::transistors(&units, bias.sink_ratio)
        .into_iter()
        .chain(ldo_ctrl::transistors(tables, &units, bias)?)
        .chain(ldo_bias::transistors(tables, &units, bias, heavy_load_a)?)
        .chain(ldo_hold::transistors(&units))
    {
        devices.insert(name.to_string(), sizing);
    }
    Ok(Transistors { pair, devices })
}

/// The pull-down and its replica, in weak inversion at the standing current, just below
/// threshold.
pub fn pulldown_device(tables: &Tables) -> Result<MosSizing> {
    let n = TYPICAL.nmos(tables)?;
    Ok(mos(width_for(n, PULLDOWN_STANDING_A, PAIR_GM_OVER_ID, 1.0, 0.5)?, 1.0))
}

/// A device of length `l_um` that carries `id` with `vgs` across it at VDS = 0.5 V, widened in
/// whole 50 nm steps; below the least width it grows longer instead.
pub fn width_for_vgs(table: &Table, id: f64, vgs: f64, l_um: f64) -> Result<MosSizing> {
    let w = id / table.at(vgs, 0.5, l_um)?.id_per_w;
    Ok(scaled(mos(1.0, l_um), w))
}
