use crate::inputs::kit::Polarity;
use crate::inputs::lookup::{Passives, Table, Tables};
use anyhow::{bail, Result};

/// One process corner at one temperature of the tables.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub process: &'static str,
    pub temp: i32,
}

impl Corner {
    pub fn name(&self) -> String {
        format!("{} {} C", self.process, self.temp)
    }

    pub fn nmos<'a>(&self, tables: &'a Tables) -> Result<&'a Table> {
        tables.transistor(Polarity::N, self.process, self.temp)
    }

    pub fn pmos<'a>(&self, tables: &'a Tables) -> Result<&'a Table> {
        tables.transistor(Polarity::P, self.process, self.temp)
    }

    pub fn passives<'a>(&self, tables: &'a Tables) -> Result<&'a Passives> {
        tables.passives(self.process, self.temp)
    }
}

/// Every corner and temperature that the tables hold.
pub fn all() -> Vec<Corner> {
    let mut corners = Vec::new();
    for process in crate::inputs::tables::CORNERS.iter().map(|c| c.name) {
        for temp in crate::inputs::tables::TEMPERATURES {
            corners.push(Corner { process, temp });
        }
    }
    corners
}

pub const TYPICAL: Corner = Corner { process: "tt", temp: 27 };

/// The corners of the specification, each with its input, as the locked limits name them.
pub const SPECIFIED: [(&str, Corner, f64); 3] = [
    ("typical", Corner { process: "tt", temp: 27 }, 1.8),
    ("slow_cold", Corner { process: "ss", temp: -20 }, 1.5),
    ("fast_hot", Corner { process: "ff", temp: 85 }, 3.3),
];

/// The item with the least margin. Margins that are not numbers stop the solver, because a
/// corner that can't be judged must never be skipped.
pub fn worst<T: Copy>(items: &[(T, f64)]) -> Result<(T, f64)> {
    let mut found: Option<(T, f64)> = None;
    for &(item, margin) in items {
        if !margin.is_finite() {
            bail!("a margin of {margin} can't be ranked");
        }
        match found {
            Some((_, least)) if margin >= least => {}
            _ => found = Some((item, margin)),
        }
    }
    found.ok_or_else(|| anyhow::anyhow!("no corner to choose from"))
}
