pub mod connect;
pub mod current;
pub mod draw;
pub mod gds;
pub mod ldo_cout;
pub mod ldo_div;
pub mod ldo_pair;
pub mod ldo_pass;
pub mod mim;
pub mod mos;
pub mod resistor;
pub mod rules;
pub mod tracks;
pub mod transistor;

use crate::inputs::kit::Kit;
use crate::netlist::Subcircuit;
use crate::sizing::Sizing;
use anyhow::{bail, Result};
use rules::{Layers, Rules};

/// What a generator drew: the layout and the subcircuit with the sizes that the layout holds.
pub struct Drawn {
    pub library: gds::Library,
    pub subcircuit: Subcircuit,
}

/// The cells that the generators draw, in the order that `mesquite layout` writes them.
pub const DRAWN: [&str; 4] =
    [crate::netlist::ldo_pass::CELL, crate::netlist::ldo_pair::CELL, crate::netlist::ldo_div::CELL, crate::netlist::ldo_cout::CELL];

/// Draws one cell from the sizing on the kit.
pub fn generate(cell: &str, sizing: &Sizing, kit: &Kit) -> Result<Drawn> {
    let layers = Layers::of(kit)?;
    let rules = Rules::of(kit)?;
    match cell {
        crate::netlist::ldo_pass::CELL => ldo_pass::draw(sizing, &layers, &rules),
        crate::netlist::ldo_pair::CELL => ldo_pair::draw(sizing, &layers, &rules),
        crate::netlist::ldo_div::CELL => ldo_div::draw(sizing, &layers, &rules),
        crate::netlist::ldo_cout::CELL => ldo_cout::draw(sizing, &layers, &rules),
        transistor::SAMPLE => transistor::sample(&layers, &rules),
        _ => bail!("no generator for cell {cell:?}; the cells are {}", DRAWN.join(", ")),
    }
}
