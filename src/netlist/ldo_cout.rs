use super::{capacitors, cmim, strings, Subcircuit};
use crate::sizing::Sizing;
use anyhow::Result;

pub const CELL: &str = "ldo_cout";
pub const PORTS: [&str; 2] = ["VOUT", "VSS"];

pub fn subcircuit(sizing: &Sizing) -> Result<Subcircuit> {
    let c = capacitors(sizing)?.output;
    let elements = (1..=c.units).map(|k| cmim(&format!("C{k}"), "VOUT", "VSS", &c)).collect();
    Ok(Subcircuit { name: CELL.to_string(), ports: strings(&PORTS), devices: Vec::new(), elements })
}
