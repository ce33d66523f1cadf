use super::{capacitors, cmim, strings, transistors, Subcircuit, Transistor, N, P};
use crate::sizing::Sizing;
use anyhow::Result;

pub const CELL: &str = "ldo_ctrl";
pub const PORTS: [&str; 11] = ["VIN", "VSS", "FB", "VREF", "S1", "S2", "PC", "NB", "IBIAS", "CLB", "SREF"];

pub const TRANSISTORS: &[Transistor] = &[
    ("MCT", P, ["CT", "PC", "VIN", "VIN"]),
    ("MC1", P, ["CD1", "VREF", "CT", "CT"]),
    ("MC2", P, ["O1", "FB", "CT", "CT"]),
    ("MCN1", N, ["CD1", "CD1", "VSS", "VSS"]),
    ("MCN2", N, ["O1", "CD1", "VSS", "VSS"]),
    ("MCO", N, ["CTRL", "O1", "VSS", "VSS"]),
    ("MCL", P, ["CTRL", "PC", "VIN", "VIN"]),
    ("MNX", N, ["S1", "CTRL", "XS", "VSS"]),
    ("MNY", N, ["S2", "SREF", "XS", "VSS"]),
    ("MNXL", N, ["XS", "NB", "VSS", "VSS"]),
    ("MNXF", N, ["XS", "IBIAS", "VSS", "VSS"]),
    ("MCLP", N, ["VIN", "CLB", "CTRL", "VSS"]),
];

pub fn subcircuit(sizing: &Sizing) -> Result<Subcircuit> {
    let caps = capacitors(sizing)?;
    Ok(Subcircuit {
        name: CELL.to_string(),
        ports: strings(&PORTS),
        devices: transistors(sizing, TRANSISTORS)?,
        elements: vec![cmim("CM", "O1", "CTRL", &caps.miller)],
    })
}
