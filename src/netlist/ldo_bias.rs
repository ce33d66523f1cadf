use super::{rhigh, strings, transistors, Subcircuit, Transistor, N, P};
use crate::sizing::Sizing;
use anyhow::Result;

pub const CELL: &str = "ldo_bias";
pub const PORTS: [&str; 13] = ["VIN", "VSS", "IBIAS", "SENSE", "PB", "NB", "NBC", "PBC", "PC", "PDB", "PDB2", "CLB", "SREF"];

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
    ("MPC", P, ["PC", "PC", "VIN", "VIN"]),
    ("MNPD", N, ["PDB2", "IBIAS", "VSS", "VSS"]),
    ("MPPDA", P, ["PDB2", "PDB2", "VIN", "VIN"]),
    ("MPPDB", P, ["PDB", "PDB2", "VIN", "VIN"]),
    ("MLIMP", P, ["NLIM", "PDB2", "VIN", "VIN"]),
    ("MLIMN", N, ["NLIM", "NLIM", "VSS", "VSS"]),
    ("MPDR", N, ["PDB", "PDB", "SPDR", "VSS"]),
    ("MCBN2", N, ["CLB2", "IBIAS", "VSS", "VSS"]),
    ("MCBP", P, ["CLB2", "CLB2", "VIN", "VIN"]),
    ("MCBP2", P, ["CLB", "CLB2", "VIN", "VIN"]),
    ("MCB1", N, ["CLB", "CLB", "SREF", "VSS"]),
    ("MCB2", N, ["SREF", "SREF", "VSS", "VSS"]),
];

pub fn subcircuit(sizing: &Sizing) -> Result<Subcircuit> {
    let elements = vec![rhigh(sizing, "RPDR", ["SPDR", "VSS", "VSS"], "pulldown")?];
    Ok(Subcircuit { name: CELL.to_string(), ports: strings(&PORTS), devices: transistors(sizing, TRANSISTORS)?, elements })
}
