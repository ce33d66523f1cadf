use crate::netlist::{self, ldo_amp, ldo_bias, ldo_ctrl, Device, Element, Subcircuit};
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

/// Where a current drawn from `node` lands: +1 where it adds to the mirror's diode, either on
/// the diode itself or on the source of its PMOS cascode, and -1 where it leaves VG or the
/// source of VG's PMOS cascode.
fn drawn_side(amp: &Subcircuit, node: &str) -> Option<i32> {
    let is_diode = |net: &str| amp.devices.iter().any(|d| is_p(d) && d.nets[1] == net);
    let cascode_to = |net: &str| amp.devices.iter().find(|d| is_p(d) && d.nets[2] == net).map(|d| d.nets[0].clone());
    if is_diode(node) || cascode_to(node).is_some_and(|top| is_diode(&top)) {
        Some(1)
    } else if node == "VG" || cascode_to(node).is_some_and(|top| top == "VG") {
        Some(-1)
    } else {
        None
    }
}

/// The slow path through the control section and the steering pair. MNX on CTRL and its twin on
/// the fixed gate share a source, so they must land on opposite sides, or a move of CTRL
/// would cancel at VG.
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
    let to_vg = drawn_side(amp, &mnx.nets[0])
        .with_context(|| format!("{} drains from {}, neither the mirror's diode nor VG", mnx.name, mnx.nets[0]))?;
    let twin = device(ctrl, |d| !is_p(d) && d.name != mnx.name && d.nets[2] == mnx.nets[2] && d.nets[1] != "CTRL")
        .with_context(|| format!("no twin of {} on its source {}", mnx.name, mnx.nets[2]))?;
    if drawn_side(amp, &twin.nets[0]) != Some(-to_vg) {
        bail!("{} drains from {} and its twin {} from {}, which are not opposite sides of VG", mnx.name, mnx.nets[0], twin.name, twin.nets[0]);
    }
    Ok(PathSign {
        path: "slow path",
        sign: to_ctrl * to_vg * PASS,
        reading: format!("FB on {} of the control section, {} from {} against {} from {}", input.name, mnx.name, mnx.nets[0], twin.name, twin.nets[0]),
    })
}

/// The local loop through Cc from VOUT into the source of the output cascode: a rise of VOUT
/// pushes current into that source, the cascode draws less from VG and VG rises.
fn compensation(amp: &Subcircuit) -> Result<PathSign> {
    let cc = amp
        .elements
        .iter()
        .find_map(|e| match e {
            Element::Cmim { name, nets, .. } if name == "CC" => Some(nets),
            _ => None,
        })
        .context("ldo_amp has no CC")?;
    let other = if cc[0] == "VOUT" { &cc[1] } else if cc[1] == "VOUT" { &cc[0] } else {
        bail!("Cc joins {} and {}, neither of them VOUT", cc[0], cc[1]);
    };
    if other == "VG" {
        bail!("Cc joins VOUT and VG, so VG carries Cc on every input edge");
    }
    let cascode = device(amp, |d| !is_p(d) && d.nets[0] == "VG" && d.nets[2] == *other)
        .with_context(|| format!("Cc enters {other}, which is not the source of an NMOS cascode on VG"))?;
    Ok(PathSign { path: "Cc local loop", sign: PASS, reading: format!("Cc from VOUT into the source of {}", cascode.name) })
}

/// The load share through the folding sinks: both sinks sit on one gate that the sense finger
/// moves, so any difference between them turns a change of the pass current into a current at
/// VG. Through the high resistance at VG that loop exceeds unity at DC, with the sign of the
/// difference, so the sinks and their cascodes must be equal.
fn inner(amp: &Subcircuit) -> Result<PathSign> {
    let cascode = |drain: &str| device(amp, |d| !is_p(d) && d.nets[0] == drain && amp.devices.iter().any(|s| !is_p(s) && s.nets[0] == d.nets[2]));
    let output = cascode("VG").context("no NMOS cascode on VG over a sink")?;
    let diode = amp
        .devices
        .iter()
        .find(|d| !is_p(d) && d.name != output.name && d.nets[1] == output.nets[1] && amp.devices.iter().any(|s| !is_p(s) && s.nets[0] == d.nets[2]))
        .context("no NMOS cascode beside the output cascode")?;
    let sink = |node: &str| device(amp, |d| !is_p(d) && d.nets[0] == node && d.nets[2] == "VSS");
    let (a, b) = (sink(&diode.nets[2]).context("no sink under the diode-side cascode")?, sink(&output.nets[2]).context("no sink under the output cascode")?);
    let size = |d: &Device| (d.w_nm, d.l_nm, d.fingers);
    if a.nets[1] != b.nets[1] {
        bail!("the folding sinks {} and {} sit on {} and {}, not on one gate", a.name, b.name, a.nets[1], b.nets[1]);
    }
    if size(a) != size(b) {
        let more = if (b.w_nm as f64 / b.l_nm as f64) > (a.w_nm as f64 / a.l_nm as f64) { "positive" } else { "negative" };
        bail!(
            "the folding sinks {} ({} nm by {} nm) and {} ({} nm by {} nm) differ on {}, so the load share closes a {more} loop at VG",
            a.name,
            a.w_nm,
            a.l_nm,
            b.name,
            b.w_nm,
            b.l_nm,
            a.nets[1]
        );
    }
    if size(diode) != size(output) {
        bail!("the cascodes {} and {} differ, so the folding nodes part with the load and the load share closes a loop at VG", diode.name, output.name);
    }
    Ok(PathSign { path: "load share", sign: PASS, reading: format!("{} and {} equal on {}", a.name, b.name, a.nets[1]) })
}

/// The control section's bias: a device on SENSE that feeds its bias node would make its offset
/// follow the load and close a loop through the slow path.
fn control_bias(bias: &Subcircuit, ctrl_bias_node: &str) -> Result<()> {
    for d in bias.devices.iter().filter(|d| d.nets[1] == "SENSE" && d.nets[0] != "SENSE") {
        let fed = d.nets[0] == ctrl_bias_node || bias.devices.iter().any(|e| e.nets[2] == d.nets[0] && e.nets[0] == ctrl_bias_node);
        if fed {
            bail!("{} on SENSE feeds the control section's bias {ctrl_bias_node}, so its offset follows the load", d.name);
        }
    }
    Ok(())
}

/// The transient pull-down: a device with its drain on VG, its source or gate coupled to VOUT
/// by a capacitor other than Cc.
/// A device whose source is at VIN senses VIN - VOUT and fires on every line step, so it is
/// refused whatever its sign.
fn pulldown(amp: &Subcircuit) -> Result<PathSign> {
    let coupled: Vec<&str> = amp
        .elements
        .iter()
        .filter_map(|e| match e {
            Element::Cmim { name, .. } if name == "CC" => None,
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
pub fn check(amp: &Subcircuit, ctrl: &Subcircuit, bias: &Subcircuit) -> Result<Vec<PathSign>> {
    let source = device(ctrl, |d| is_p(d) && d.nets[2] == "VIN" && d.nets[0] == "CT").context("no source on the control section's tail")?;
    control_bias(bias, &source.nets[1])?;
    let signs = vec![fast(amp)?, slow(ctrl, amp)?, compensation(amp)?, inner(amp)?, pulldown(amp)?];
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
    let bias = netlist::subcircuit(ldo_bias::CELL, sizing)?;
    check(&amp, &ctrl, &bias)
}
