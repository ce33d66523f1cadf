use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// Sizes of the regulator's cells. The drawn cells need only the pass, the sense finger and the
/// pair, so the rest is optional here and required by the netlister.
#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    pub kit: String,
    pub pass: PassSizing,
    pub sense: SenseSizing,
    pub pair: PairSizing,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub bias: Option<BiasSizing>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub divider: Option<DividerSizing>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub capacitors: Option<CapacitorSizing>,
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub resistors: BTreeMap<String, ResistorSizing>,
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub devices: BTreeMap<String, MosSizing>,
}

/// Currents of the bias network and its ratios.
#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct BiasSizing {
    pub ibias_ua: f64,
    pub tail_floor_ua: f64,
    pub tail_share: f64,
    pub sink_ratio: f64,
    pub control_ua: f64,
    pub pulldown_standing_ua: f64,
    pub steering_fixed_ua: f64,
    pub ramp_ua: f64,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct DividerSizing {
    pub unit_width_um: f64,
    pub unit_length_um: f64,
    pub upper_units: u32,
    pub lower_units: u32,
    pub dummies: u32,
    pub total_kohm: f64,
}

/// Square cap_cmim units, each of `side_um` and `pf` at the typical corner.
#[derive(Debug, Clone, Copy, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Capacitor {
    pub side_um: f64,
    pub units: u32,
    pub pf: f64,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct CapacitorSizing {
    pub compensation: Capacitor,
    pub miller: Capacitor,
    pub feedforward: Capacitor,
    pub pulldown: Capacitor,
    pub ramp: Capacitor,
    pub reference: Capacitor,
    pub output: Capacitor,
}

#[derive(Debug, Clone, Copy, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct ResistorSizing {
    pub width_um: f64,
    pub length_um: f64,
}

#[derive(Debug, Clone, Copy, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct MosSizing {
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct PassSizing {
    pub fingers: u32,
    pub finger_width_um: f64,
    pub length_um: f64,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct SenseSizing {
    pub fingers: u32,
    pub finger_width_um: f64,
}

#[derive(Debug, Clone, Deserialize, Serialize)]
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
        for (name, device) in &self.devices {
            if !(device.w_um.is_finite() && device.w_um > 0.0 && device.l_um.is_finite() && device.l_um > 0.0) {
                bail!("device {name} has w = {} um and l = {} um", device.w_um, device.l_um);
            }
            if device.fingers == 0 {
                bail!("device {name} has no finger");
            }
        }
        Ok(())
    }

    /// One device's sizes, or an error naming it.
    pub fn device(&self, name: &str) -> Result<MosSizing> {
        self.devices.get(name).copied().with_context(|| format!("the sizing has no device {name}"))
    }

    pub fn to_toml(&self) -> Result<String> {
        Ok(toml::to_string(self)?)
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
