use super::{capacitors, cmim, instance, ldo_pair, rhigh, strings, transistors, Subcircuit, Transistor, N, P};
use crate::sizing::Sizing;
use anyhow::Result;

pub const CELL: &str = "ldo_amp";
pub const PORTS: [&str; 13] = ["VIN", "VSS", "VG", "FB", "VREF", "VOUT", "S1", "S2", "PB", "NB", "NBC", "PBC", "PDB"];

pub const TRANSISTORS: &[Transistor] = &[
    ("MT", P, ["TAIL", "PB", "VIN", "VIN"]),
    ("MN1", N, ["F1", "NB", "VSS", "VSS"]),
    ("MN2", N, ["F2", "NB", "VSS", "VSS"]),
    ("MNC1", N, ["D1", "NBC", "F1", "VSS"]),
    ("MNC2", N, ["VG", "NBC", "F2", "VSS"]),
    ("MPC1", P, ["D1", "PBC", "S1", "VIN"]),
    ("MPC2", P, ["VG", "PBC", "S2", "VIN"]),
    ("MP1", P, ["S1", "D1", "VIN", "VIN"]),
    ("MP2", P, ["S2", "D1", "VIN", "VIN"]),
    ("MPD", N, ["VG", "PDB", "SPD", "VSS"]),
    ("MPDD", N, ["D1", "PDB", "SPDD", "VSS"]),
];

pub fn subcircuit(sizing: &Sizing) -> Result<Subcircuit> {
    let caps = capacitors(sizing)?;
    // Cc enters F2, the source of the output cascode, so that VG carries only the pass's own
    // capacitance and follows VIN on an input edge. The pull-down's copy at the mirror's diode
    // has no coupling capacitor and balances the pull-down's standing sink.
    let elements = vec![
        instance("PAIR", ldo_pair::CELL, &["TAIL", "FB", "VREF", "F1", "F2", "VSS"]),
        cmim("CC", "VOUT", "F2", &caps.compensation),
        rhigh(sizing, "RPD", ["SPD", "VSS", "VSS"], "pulldown")?,
        cmim("CPD", "VOUT", "SPD", &caps.pulldown),
        rhigh(sizing, "RPDD", ["SPDD", "VSS", "VSS"], "pulldown")?,
    ];
    Ok(Subcircuit { name: CELL.to_string(), ports: strings(&PORTS), devices: transistors(sizing, TRANSISTORS)?, elements })
}
