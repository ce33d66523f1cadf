use crate::netlist::{self, ldo_amp, ldo_core, ldo_ctrl, Device, Element, Subcircuit};
use crate::sizing::Sizing;
use anyhow::{bail, Context, Result};
use std::fmt;

/// The sign of one path's DC loop gain, as +1 or -1, with what it was read from.
#[derive(Clone, Debug, PartialEq)]
pub struct PathSign {
    pub path: &'static str,
    pub sign: i32,
    pub reading: String,
}

impl fmt::Display for PathSign {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "sign: {} negative ({})", self.path, self.reading)
    }
}

fn device<'a>(cell: &'a Subcircuit, test: impl Fn(&Device) -> bool) -> Option<&'a Device> {
    cell.devices.iter().find(|d| test(d))
}

fn is_p(d: &Device) -> bool {
    d.model.contains("pmos")
}

/// A rise of VG turns the pass down and lowers VOUT, and the divider passes VOUT to FB with
/// its own sign, so each path's loop sign is its sign from VOUT (or FB) to VG, negated.
const PASS: i32 = -1;

/// The fast path through the pair and the folded cascode: FB on the side whose branch feeds the
/// mirror's diode raises VG when FB rises.
fn fast(amp: &Subcircuit) -> Result<PathSign> {
    let pair = amp
        .elements
        .iter()
        .find_map(|e| match e {
            Element::Instance { nets, cell, .. } if cell == crate::netlist::ldo_pair::CELL => Some(nets),
            _ => None,
        })
        .context("ldo_amp has no ldo_pair")?;
    // ldo_pair's ports are TAIL INN INP D1 D2 VSS; INN drives D1, INP drives D2
    let drain = if pair[1] == "FB" {
        &pair[3]
    } else if pair[2] == "FB" {
        &pair[4]
    } else {
        bail!("neither input of ldo_pair is FB");
    };
    let cascode = device(amp, |d| !is_p(d) && d.nets[2] == *drain).context("no NMOS cascode on FB's folding node")?;
    let top = &cascode.nets[0];
    let diode = amp.devices.iter().any(|d| is_p(d) && d.nets[1] == *top);
    let (sign, side) = if diode { (1, "the mirror's diode") } else if top == "VG" { (-1, "VG") } else {
        bail!("FB's branch ends at {top}, neither the mirror's diode nor VG");
    };
    Ok(PathSign { path: "fast path", sign: sign * PASS, reading: format!("FB's branch ends at {side} through {}", cascode.name) })
}

/// The slow path through the control section and MNX, which adds to the mirror's diode.
fn slow(ctrl: &Subcircuit, amp: &Subcircuit) -> Result<PathSign> {
    let input = device(ctrl, |d| is_p(d) && d.nets[1] == "FB").context("no input of the control section on FB")?;
    let node = &input.nets[0];
    let diode = ctrl.devices.iter().any(|d| !is_p(d) && d.nets[0] == *node && d.nets[1] == *node);
    let second = device(ctrl, |d| !is_p(d) && d.nets[1] == *node && d.nets[0] == "CTRL");
    let to_ctrl = match (diode, second) {
        (false, Some(_)) => 1,
        (true, _) => -1,
        (false, None) => bail!("FB's branch of the control section, {node}, drives no second stage"),
    };
    let mnx = device(ctrl, |d| !is_p(d) && d.nets[1] == "CTRL").context("no device on the control output")?;
    let into_diode = amp.devices.iter().any(|d| is_p(d) && d.nets[1] == mnx.nets[0]);
    let to_vg = if into_diode { 1 } else if mnx.nets[0] == "VG" { -1 } else {
        bail!("{} drains into {}, neither the mirror's diode nor VG", mnx.name, mnx.nets[0]);
    };
    Ok(PathSign {
        path: "slow path",
        sign: to_ctrl * to_vg * PASS,
        reading: format!("FB on {} of the control section, {} into {}", input.name, mnx.name, mnx.nets[0]),
    })
}

/// The local loop through Cc from VOUT to VG.
fn compensation(core: &Subcircuit) -> Result<PathSign> {
    let cc = core
        .elements
        .iter()
        .find_map(|e| match e {
            Element::Cmim { name, nets, .. } if name == "CC" => Some(nets),
            _ => None,
        })
        .context("ldo_core has no CC")?;
    let mut nets = [cc[0].as_str(), cc[1].as_str()];
    nets.sort();
    if nets != ["VG", "VOUT"] {
        bail!("Cc joins {} and {}, not VOUT and VG", nets[0], nets[1]);
    }
    Ok(PathSign { path: "Cc local loop", sign: PASS, reading: "Cc from VOUT to VG".to_string() })
}

/// The transient pull-down: a device with its drain on VG, its source or gate coupled to VOUT.
/// A device whose source is at VIN senses VIN - VOUT and fires on every line step, so it is
/// refused whatever its sign.
fn pulldown(amp: &Subcircuit) -> Result<PathSign> {
    let coupled: Vec<&str> = amp
        .elements
        .iter()
        .filter_map(|e| match e {
            Element::Cmim { nets, .. } if nets[0] == "VOUT" => Some(nets[1].as_str()),
            Element::Cmim { nets, .. } if nets[1] == "VOUT" => Some(nets[0].as_str()),
            _ => None,
        })
        .collect();
    let d = device(amp, |d| d.nets[0] == "VG" && (coupled.contains(&d.nets[1].as_str()) || coupled.contains(&d.nets[2].as_str())))
        .context("no pull-down on VG coupled to VOUT")?;
    if d.nets[2] == "VIN" || d.nets[1] == "VIN" {
        bail!("transient pull-down: {} has a terminal at VIN, so it senses VIN - VOUT", d.name);
    }
    let through_source = coupled.contains(&d.nets[2].as_str());
    // Current into VG rises with a fall of the coupled terminal only through the source
    let to_vg = if through_source { 1 } else { -1 };
    let terminal = if through_source { "source" } else { "gate" };
    Ok(PathSign { path: "transient pull-down", sign: to_vg * PASS, reading: format!("{} coupled to VOUT at its {terminal}", d.name) })
}

/// Every path's sign, refused where one is positive.
pub fn check(amp: &Subcircuit, ctrl: &Subcircuit, core: &Subcircuit) -> Result<Vec<PathSign>> {
    let signs = vec![fast(amp)?, slow(ctrl, amp)?, compensation(core)?, pulldown(amp)?];
    for s in &signs {
        if s.sign > 0 {
            bail!("the {} has a positive DC loop gain ({}); the loop would latch", s.path, s.reading);
        }
    }
    Ok(signs)
}

/// Every path's sign, read from the subcircuits that the sizing gives.
pub fn of_sizing(sizing: &Sizing) -> Result<Vec<PathSign>> {
    let amp = netlist::subcircuit(ldo_amp::CELL, sizing)?;
    let ctrl = netlist::subcircuit(ldo_ctrl::CELL, sizing)?;
    let core = netlist::subcircuit(ldo_core::CELL, sizing)?;
    check(&amp, &ctrl, &core)
}
