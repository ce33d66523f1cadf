use super::{strings, Device, Subcircuit};
use crate::inputs::kit::Polarity;

pub const CELL: &str = "ldo_pair";
pub const PORTS: [&str; 6] = ["TAIL", "INN", "INP", "D1", "D2", "VSS"];

/// MD1 and MD2 of `fingers` each, then every dummy unit of `dummy_fingers` with all four
/// terminals on TAIL, as the layout draws them, widths and lengths in nm.
pub fn subcircuit(finger_width: i32, length: i32, fingers: [i32; 2], dummies: i32, dummy_fingers: i32) -> Subcircuit {
    let device = |name: &str, nets: [&str; 4], fingers: i32| Device::new(Polarity::P, name, nets, finger_width * fingers, length, fingers);
    let mut devices = vec![
        device("MD1", ["D1", "INN", "TAIL", "TAIL"], fingers[0]),
        device("MD2", ["D2", "INP", "TAIL", "TAIL"], fingers[1]),
    ];
    for number in 1..=dummies {
        devices.push(device(&format!("MDUMMY{number}"), ["TAIL"; 4], dummy_fingers));
    }
    Subcircuit { name: CELL.to_string(), ports: strings(&PORTS), devices, elements: Vec::new() }
}
