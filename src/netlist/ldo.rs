use super::{instance, ldo_core, ldo_cout, ports, Subcircuit};

pub const CELL: &str = "ldo";

pub fn subcircuit() -> Subcircuit {
    Subcircuit {
        name: CELL.to_string(),
        ports: ports(&ldo_core::PORTS),
        devices: Vec::new(),
        elements: vec![
            instance("CORE", ldo_core::CELL, &ldo_core::PORTS),
            instance("COUT", ldo_cout::CELL, &ldo_cout::PORTS),
        ],
    }
}
