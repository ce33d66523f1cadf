use super::{capacitors, cmim, instance, ldo_amp, ldo_ctrl, ldo_div, ldo_pass, rhigh, strings, transistors, Subcircuit, Transistor, N, P};
use crate::sizing::Sizing;
use anyhow::Result;

pub const CELL: &str = "ldo_core";
pub const PORTS: [&str; 6] = ["VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS"];

pub const TRANSISTORS: &[Transistor] = &[
    ("MB0", N, ["IBIAS", "IBIAS", "VSS", "VSS"]),
    ("MSN", N, ["SENSE", "SENSE", "VSS", "VSS"]),
    ("MNF", N, ["PB", "IBIAS", "VSS", "VSS"]),
    ("MNS", N, ["PSL", "SENSE", "VSS", "VSS"]),
    ("MNSL", N, ["PB", "NLIM", "PSL", "VSS"]),
    ("MPB", P, ["PB", "PB", "VIN", "VIN"]),
    ("MPB2", P, ["NB", "PB", "VIN", "VIN"]),
    ("MNB", N, ["NB", "NB", "VSS", "VSS"]),
    ("MPB3", P, ["NBC", "PB", "VIN", "VIN"]),
    ("MNCB", N, ["NBC", "NBC", "VSS", "VSS"]),
    ("MNPC", N, ["PBC", "NB", "VSS", "VSS"]),
    ("MPCB", P, ["PBC", "PBC", "VIN", "VIN"]),
    ("MNCF", N, ["PC", "IBIAS", "VSS", "VSS"]),
    ("MNCS", N, ["PCL", "SENSE", "VSS", "VSS"]),
    ("MNCSL", N, ["PC", "NLIM", "PCL", "VSS"]),
    ("MPC", P, ["PC", "PC", "VIN", "VIN"]),
    ("MNPD", N, ["PDB2", "IBIAS", "VSS", "VSS"]),
    ("MPPDA", P, ["PDB2", "PDB2", "VIN", "VIN"]),
    ("MPPDB", P, ["PDB", "PDB2", "VIN", "VIN"]),
    ("MLIMP", P, ["NLIM", "PDB2", "VIN", "VIN"]),
    ("MLIMN", N, ["NLIM", "NLIM", "VSS", "VSS"]),
    ("MPDR", N, ["PDB", "PDB", "SPDR", "VSS"]),
    ("MCBN2", N, ["CLB2", "IBIAS", "VSS", "VSS"]),
    ("MCBP", P, ["CLB2", "CLB2", "VIN", "VIN"]),
    ("MCBP2", P, ["CLB3", "CLB2", "VIN", "VIN"]),
    ("MCB1", N, ["CLB3", "CLB3", "CLM", "VSS"]),
    ("MCB2", N, ["CLM", "CLM", "VSS", "VSS"]),
    // The start-up hold: the rise of VIN through CR arms MRM, which pulls the switch's gate
    // down, and the detector of VIN against VREF disarms it through MRS above the threshold
    ("MHN", N, ["HD", "IBIAS", "VSS", "VSS"]),
    ("MHA", P, ["HD", "VREF", "VIN", "VIN"]),
    ("MRD", N, ["RS", "RS", "VSS", "VSS"]),
    ("MRS", N, ["RS", "HD", "VSS", "VSS"]),
    ("MRM", N, ["HG", "RS", "VSS", "VSS"]),
    ("MHP", P, ["HG", "PDB2", "VIN", "VIN"]),
    ("MHC", P, ["HS", "PDB2", "VIN", "VIN"]),
    ("MH", P, ["VG", "HG", "HS", "VIN"]),
];

pub fn subcircuit(sizing: &Sizing) -> Result<Subcircuit> {
    let caps = capacitors(sizing)?;
    let elements = vec![
        instance("PASS", ldo_pass::CELL, &["VIN", "VG", "VOUT", "SENSE"]),
        instance("DIV", ldo_div::CELL, &["VSENSE", "FB", "VSS"]),
        instance("AMP", ldo_amp::CELL, &["VIN", "VSS", "VG", "FB", "VREF", "VOUT", "D1", "PB", "NB", "NBC", "PBC", "PDB"]),
        instance("CTRL", ldo_ctrl::CELL, &["VIN", "VSS", "FB", "VREF", "D1", "PC", "NB", "IBIAS", "CLB3"]),
        cmim("CC", "VOUT", "VG", &caps.compensation),
        cmim("CR", "VIN", "RS", &caps.rise),
        rhigh(sizing, "RPDR", ["SPDR", "VSS", "VSS"], "pulldown")?,
    ];
    Ok(Subcircuit { name: CELL.to_string(), ports: strings(&PORTS), devices: transistors(sizing, TRANSISTORS)?, elements })
}
