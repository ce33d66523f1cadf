use super::{instance, ldo_core, ldo_cout, strings, Subcircuit};

pub const CELL: &str = "ldo";

pub fn subcircuit() -> Subcircuit {
    Subcircuit {
        name: CELL.to_string(),
        ports: strings(&ldo_core::PORTS),
        devices: Vec::new(),
        elements: vec![
            instance("CORE", ldo_core::CELL, &ldo_core::PORTS),
            instance("COUT", ldo_cout::CELL, &ldo_cout::PORTS),
        ],
    }
}
