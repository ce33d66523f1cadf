use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    pub kit: String,
    pub pass: PassSizing,
    pub sense: SenseSizing,
    pub pair: PairSizing,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PassSizing {
    pub fingers: u32,
    pub finger_width_um: f64,
    pub length_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SenseSizing {
    pub fingers: u32,
    pub finger_width_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairSizing {
    pub finger_width_um: f64,
    pub length_um: f64,
}

impl Sizing {
    pub fn read(path: &Path) -> Result<Sizing> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("reading the sizing {}", path.display()))?;
        Sizing::parse(&text).with_context(|| format!("in the sizing {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Sizing> {
        let sizing: Sizing = toml::from_str(text)?;
        sizing.check()?;
        Ok(sizing)
    }

    fn check(&self) -> Result<()> {
        if self.pass.fingers == 0 || self.pass.fingers > 200 {
            bail!("pass.fingers is {}, outside 1 to 200", self.pass.fingers);
        }
        if self.sense.fingers != 1 {
            bail!("sense.fingers is {}; the pass generator draws one sense finger", self.sense.fingers);
        }
        for (name, value) in [
            ("pass.finger_width_um", self.pass.finger_width_um),
            ("pass.length_um", self.pass.length_um),
            ("sense.finger_width_um", self.sense.finger_width_um),
            ("pair.finger_width_um", self.pair.finger_width_um),
            ("pair.length_um", self.pair.length_um),
        ] {
            if !value.is_finite() || value <= 0.0 || value > 100.0 {
                bail!("{name} is {value}, outside 0 to 100 um");
            }
        }
        Ok(())
    }
}

/// A length in um as whole nm on the grid, or an error naming the value.
pub fn on_grid(name: &str, um: f64, grid_nm: i32) -> Result<i32> {
    let nm = um * 1000.0;
    let whole = nm.round();
    if (nm - whole).abs() > 1e-6 || (whole as i64) % grid_nm as i64 != 0 {
        bail!("{name} = {um} um is not on the {grid_nm} nm grid");
    }
    Ok(whole as i32)
}
