use super::{strings, Device, Subcircuit};
use crate::inputs::kit::Polarity;

pub const CELL: &str = "ldo_pass";
pub const PORTS: [&str; 4] = ["VIN", "VG", "VOUT", "SENSE"];

/// The pass MP and its sense finger MS as the layout draws them, widths and lengths in nm.
pub fn subcircuit(finger_width: i32, length: i32, pass_gates: i32, sense_width: i32, sense_gates: i32) -> Subcircuit {
    Subcircuit {
        name: CELL.to_string(),
        ports: strings(&PORTS),
        devices: vec![
            Device::new(Polarity::P, "MP", ["VOUT", "VG", "VIN", "VIN"], finger_width * pass_gates, length, pass_gates),
            Device::new(Polarity::P, "MS", ["SENSE", "VG", "VIN", "VIN"], sense_width * sense_gates, length, sense_gates),
        ],
        elements: Vec::new(),
    }
}
