use super::{capacitors, cmim, strings, Element, Subcircuit};
use crate::sizing::Sizing;
use anyhow::{Context, Result};

pub const CELL: &str = "ldo_div";
pub const PORTS: [&str; 3] = ["VSENSE", "FB", "VSS"];

/// R1 from VSENSE to FB and R2 from FB to VSS as chains of equal units, a dummy at each end.
pub fn subcircuit(sizing: &Sizing) -> Result<Subcircuit> {
    let d = sizing.divider.as_ref().context("the sizing has no divider; run `mesquite size`")?;
    let caps = capacitors(sizing)?;
    let unit = |name: String, a: String, b: String| Element::Rhigh {
        name,
        nets: [a, b, "VSS".to_string()],
        w_um: d.unit_width_um,
        l_um: d.unit_length_um,
    };
    let mut elements = Vec::new();
    for k in 0..d.dummies.div_ceil(2) {
        elements.push(unit(format!("RDUMMY{}", k + 1), "VSS".into(), "VSS".into()));
    }
    let chain = |count: u32, from: &str, to: &str, prefix: &str| -> Vec<Element> {
        (0..count)
            .map(|k| {
                let a = if k == 0 { from.to_string() } else { format!("{prefix}{k}") };
                let b = if k + 1 == count { to.to_string() } else { format!("{prefix}{}", k + 1) };
                unit(format!("{prefix}{}", k + 1), a, b)
            })
            .collect()
    };
    elements.extend(chain(d.upper_units, "VSENSE", "FB", "R1_"));
    elements.extend(chain(d.lower_units, "FB", "VSS", "R2_"));
    for k in d.dummies.div_ceil(2)..d.dummies {
        elements.push(unit(format!("RDUMMY{}", k + 1), "VSS".into(), "VSS".into()));
    }
    // FB takes the top plate, which couples least to the substrate
    elements.push(cmim("CFF", "FB", "VSENSE", &caps.feedforward));
    Ok(Subcircuit { name: CELL.to_string(), ports: strings(&PORTS), devices: Vec::new(), elements })
}
