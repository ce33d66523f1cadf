use super::{instance, ldo_amp, ldo_bias, ldo_ctrl, ldo_div, ldo_hold, ldo_pass, strings, Subcircuit};
use crate::sizing::Sizing;
use anyhow::Result;

pub const CELL: &str = "ldo_core";
pub const PORTS: [&str; 6] = ["VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS"];

pub fn subcircuit(_sizing: &Sizing) -> Result<Subcircuit> {
    // The amplifier and the control section compare FB with the held reference VREFS
    let elements = vec![
        instance("PASS", ldo_pass::CELL, &["VIN", "VG", "VOUT", "SENSE"]),
        instance("DIV", ldo_div::CELL, &["VSENSE", "FB", "VSS"]),
        instance("AMP", ldo_amp::CELL, &["VIN", "VSS", "VG", "FB", "VREFS", "VOUT", "S1", "S2", "PB", "NB", "NBC", "PBC", "PDB"]),
        instance("CTRL", ldo_ctrl::CELL, &["VIN", "VSS", "FB", "VREFS", "S1", "S2", "PC", "NB", "IBIAS", "CLB", "SREF"]),
        instance("BIAS", ldo_bias::CELL, &["VIN", "VSS", "IBIAS", "SENSE", "PB", "NB", "NBC", "PBC", "PC", "PDB", "PDB2", "CLB", "SREF"]),
        instance("HOLD", ldo_hold::CELL, &["VIN", "VSS", "VREF", "VREFS", "PDB2"]),
    ];
    Ok(Subcircuit { name: CELL.to_string(), ports: strings(&PORTS), devices: Vec::new(), elements })
}
