use super::{capacitors, cmim, strings, transistors, Subcircuit, Transistor, N, P};
use crate::sizing::Sizing;
use anyhow::Result;

pub const CELL: &str = "ldo_hold";
pub const PORTS: [&str; 5] = ["VIN", "VSS", "VREF", "VREFS", "PDB2"];

// The ramp GSS rises from VSS at power-up and opens MSS, so the amplifier's reference VREFS
// follows it up to VREF. In operation GSS sits at VIN and MSS carries no current.
pub const TRANSISTORS: &[Transistor] = &[
    ("MSP", P, ["GSS", "PDB2", "VIN", "VIN"]),
    ("MSS", N, ["VREF", "GSS", "VREFS", "VSS"]),
];

pub fn subcircuit(sizing: &Sizing) -> Result<Subcircuit> {
    let caps = capacitors(sizing)?;
    let elements = vec![cmim("CSS", "GSS", "VSS", &caps.ramp), cmim("CRF", "VREFS", "VSS", &caps.reference)];
    Ok(Subcircuit { name: CELL.to_string(), ports: strings(&PORTS), devices: transistors(sizing, TRANSISTORS)?, elements })
}
