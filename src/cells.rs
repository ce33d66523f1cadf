use crate::mos::Polarity;
use crate::netlist::{Device, Element, Subcircuit};
use crate::sizing::{Capacitor, Sizing};
use anyhow::{Context, Result};

/// The cells that only the netlister writes, after the drawn ldo_pass and ldo_pair.
pub const CELLS: [&str; 6] = ["ldo_amp", "ldo_ctrl", "ldo_div", "ldo_cout", "ldo_core", "ldo"];

const N: Polarity = Polarity::N;
const P: Polarity = Polarity::P;

type Transistor = (&'static str, Polarity, [&'static str; 4]);

// TOPOLOGY
// Drain, gate, source and bulk of each transistor, by the names that the sizing gives.

pub const AMP_PORTS: &[&str] = &["VIN", "VSS", "VG", "FB", "VREF", "VOUT", "D1", "PB", "NB", "NBC", "PBC", "PDB"];
pub const AMP: &[Transistor] = &[
    ("MT", P, ["TAIL", "PB", "VIN", "VIN"]),
    ("MN1", N, ["F1", "NB", "VSS", "VSS"]),
    ("MN2", N, ["F2", "NB", "VSS", "VSS"]),
    ("MNC1", N, ["D1", "NBC", "F1", "VSS"]),
    ("MNC2", N, ["VG", "NBC", "F2", "VSS"]),
    ("MPC1", P, ["D1", "PBC", "S1", "VIN"]),
    ("MPC2", P, ["VG", "PBC", "S2", "VIN"]),
    ("MP1", P, ["S1", "D1", "VIN", "VIN"]),
    ("MP2", P, ["S2", "D1", "VIN", "VIN"]),
    ("MLSB", P, ["GAB", "PB", "VIN", "VIN"]),
    ("MLS", P, ["VSS", "D1", "GAB", "VIN"]),
    ("MPU", P, ["VG", "GAB", "VIN", "VIN"]),
    ("MPD", N, ["VG", "PDB", "SPD", "VSS"]),
];

pub const CTRL_PORTS: &[&str] = &["VIN", "VSS", "FB", "VREF", "D1", "PC", "NB", "IBIAS", "CLB"];
pub const CTRL: &[Transistor] = &[
    ("MCT", P, ["CT", "PC", "VIN", "VIN"]),
    ("MC1", P, ["CD1", "VREF", "CT", "CT"]),
    ("MC2", P, ["O1", "FB", "CT", "CT"]),
    ("MCN1", N, ["CD1", "CD1", "VSS", "VSS"]),
    ("MCN2", N, ["O1", "CD1", "VSS", "VSS"]),
    ("MCO", N, ["CTRL", "O1", "VSS", "VSS"]),
    ("MCL", P, ["CTRL", "PC", "VIN", "VIN"]),
    ("MNX", N, ["D1", "CTRL", "XS", "VSS"]),
    ("MNXL", N, ["XS", "NB", "VSS", "VSS"]),
    ("MNXF", N, ["XS", "IBIAS", "VSS", "VSS"]),
    ("MCLP", N, ["VIN", "CLB", "CTRL", "VSS"]),
];

pub const CORE_PORTS: &[&str] = &["VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS"];
pub const CORE: &[Transistor] = &[
    ("MB0", N, ["IBIAS", "IBIAS", "VSS", "VSS"]),
    ("MSN", N, ["SENSE", "SENSE", "VSS", "VSS"]),
    ("MNF", N, ["PB", "IBIAS", "VSS", "VSS"]),
    ("MNS", N, ["PSL", "SENSE", "VSS", "VSS"]),
    ("MNSL", N, ["PB", "NLIM", "PSL", "VSS"]),
    ("MPB", P, ["PB", "PB", "VIN", "VIN"]),
    ("MPB2", P, ["NB", "PB", "VIN", "VIN"]),
    ("MNB", N, ["NB", "NB", "VSS", "VSS"]),
    ("MPB3", P, ["NBC", "PB", "VIN", "VIN"]),
    ("MNCB", N, ["NBC", "NBC", "VSS", "VSS"]),
    ("MNPC", N, ["PBC", "NB", "VSS", "VSS"]),
    ("MPCB", P, ["PBC", "PBC", "VIN", "VIN"]),
    ("MNCF", N, ["PC", "IBIAS", "VSS", "VSS"]),
    ("MNCS", N, ["PCL", "SENSE", "VSS", "VSS"]),
    ("MNCSL", N, ["PC", "NLIM", "PCL", "VSS"]),
    ("MPC", P, ["PC", "PC", "VIN", "VIN"]),
    ("MNPD", N, ["PDB2", "IBIAS", "VSS", "VSS"]),
    ("MPPDA", P, ["PDB2", "PDB2", "VIN", "VIN"]),
    ("MPPDB", P, ["PDB", "PDB2", "VIN", "VIN"]),
    ("MLIMP", P, ["NLIM", "PDB2", "VIN", "VIN"]),
    ("MLIMN", N, ["NLIM", "NLIM", "VSS", "VSS"]),
    ("MPDR", N, ["PDB", "PDB", "SPDR", "VSS"]),
    ("MCBN2", N, ["CLB2", "IBIAS", "VSS", "VSS"]),
    ("MCBP", P, ["CLB2", "CLB2", "VIN", "VIN"]),
    ("MCBP2", P, ["CLB3", "CLB2", "VIN", "VIN"]),
    ("MCB1", N, ["CLB3", "CLB3", "CLM", "VSS"]),
    ("MCB2", N, ["CLM", "CLM", "VSS", "VSS"]),
    // The start-up hold: the rise of VIN through CR arms MRM, which pulls the switch's gate
    // down, and the detector of VIN against VREF disarms it through MRS above the threshold
    ("MHN", N, ["HD", "IBIAS", "VSS", "VSS"]),
    ("MHA", P, ["HD", "VREF", "VIN", "VIN"]),
    ("MRD", N, ["RS", "RS", "VSS", "VSS"]),
    ("MRS", N, ["RS", "HD", "VSS", "VSS"]),
    ("MRM", N, ["HG", "RS", "VSS", "VSS"]),
    ("MHP", P, ["HG", "PDB2", "VIN", "VIN"]),
    ("MHC", P, ["HS", "PDB2", "VIN", "VIN"]),
    ("MH", P, ["VG", "HG", "HS", "VIN"]),
];

/// The subcircuit of one netlisted cell from the solved sizing.
pub fn subcircuit(cell: &str, sizing: &Sizing) -> Result<Subcircuit> {
    match cell {
        "ldo_amp" => amp(sizing),
        "ldo_ctrl" => ctrl(sizing),
        "ldo_div" => div(sizing),
        "ldo_cout" => cout(sizing),
        "ldo_core" => core(sizing),
        "ldo" => Ok(top()),
        _ => anyhow::bail!("no netlist for cell {cell:?}"),
    }
}

fn transistors(sizing: &Sizing, list: &[Transistor]) -> Result<Vec<Device>> {
    list.iter()
        .map(|(name, polarity, nets)| {
            let size = sizing.device(name)?;
            let nm = |um: f64| (um * 1000.0).round() as i32;
            Ok(Device::new(*polarity, name, *nets, nm(size.w_um), nm(size.l_um), size.fingers as i32))
        })
        .collect()
}

fn ports(list: &[&str]) -> Vec<String> {
    list.iter().map(|p| p.to_string()).collect()
}

fn strings(list: &[&str]) -> Vec<String> {
    list.iter().map(|p| p.to_string()).collect()
}

fn capacitors(sizing: &Sizing) -> Result<&crate::sizing::CapacitorSizing> {
    sizing.capacitors.as_ref().context("the sizing has no capacitors; run `mesquite size`")
}

fn cmim(name: &str, plus: &str, minus: &str, c: &Capacitor) -> Element {
    Element::Cmim { name: name.to_string(), nets: [plus.to_string(), minus.to_string()], w_um: c.side_um, l_um: c.side_um }
}

fn rhigh(sizing: &Sizing, name: &str, nets: [&str; 3], resistor: &str) -> Result<Element> {
    let r = sizing.resistors.get(resistor).with_context(|| format!("the sizing has no resistor {resistor}"))?;
    Ok(Element::Rhigh { name: name.to_string(), nets: nets.map(str::to_string), w_um: r.width_um, l_um: r.length_um })
}

fn amp(sizing: &Sizing) -> Result<Subcircuit> {
    let caps = capacitors(sizing)?;
    let elements = vec![
        Element::Instance {
            name: "PAIR".to_string(),
            nets: strings(&["TAIL", "FB", "VREF", "F1", "F2", "VSS"]),
            cell: crate::pair::CELL.to_string(),
        },
        rhigh(sizing, "RPD", ["SPD", "VSS", "VSS"], "pulldown")?,
        cmim("CPD", "VOUT", "SPD", &caps.pulldown),
    ];
    Ok(Subcircuit { name: "ldo_amp".to_string(), ports: ports(AMP_PORTS), devices: transistors(sizing, AMP)?, elements })
}

fn ctrl(sizing: &Sizing) -> Result<Subcircuit> {
    let caps = capacitors(sizing)?;
    Ok(Subcircuit {
        name: "ldo_ctrl".to_string(),
        ports: ports(CTRL_PORTS),
        devices: transistors(sizing, CTRL)?,
        elements: vec![cmim("CM", "O1", "CTRL", &caps.miller)],
    })
}

/// R1 from VSENSE to FB and R2 from FB to VSS as chains of equal units, a dummy at each end.
fn div(sizing: &Sizing) -> Result<Subcircuit> {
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
    elements.push(cmim("CFF", "VSENSE", "FB", &caps.feedforward));
    Ok(Subcircuit { name: "ldo_div".to_string(), ports: strings(&["VSENSE", "FB", "VSS"]), devices: Vec::new(), elements })
}

fn cout(sizing: &Sizing) -> Result<Subcircuit> {
    let c = capacitors(sizing)?.output;
    let elements = (1..=c.units).map(|k| cmim(&format!("C{k}"), "VOUT", "VSS", &c)).collect();
    Ok(Subcircuit { name: "ldo_cout".to_string(), ports: strings(&["VOUT", "VSS"]), devices: Vec::new(), elements })
}

fn instance(name: &str, cell: &str, nets: &[&str]) -> Element {
    Element::Instance { name: name.to_string(), nets: strings(nets), cell: cell.to_string() }
}

fn core(sizing: &Sizing) -> Result<Subcircuit> {
    let caps = capacitors(sizing)?;
    let elements = vec![
        instance("PASS", crate::pass::CELL, &["VIN", "VG", "VOUT", "SENSE"]),
        instance("DIV", "ldo_div", &["VSENSE", "FB", "VSS"]),
        instance("AMP", "ldo_amp", &["VIN", "VSS", "VG", "FB", "VREF", "VOUT", "D1", "PB", "NB", "NBC", "PBC", "PDB"]),
        instance("CTRL", "ldo_ctrl", &["VIN", "VSS", "FB", "VREF", "D1", "PC", "NB", "IBIAS", "CLB3"]),
        cmim("CC", "VOUT", "VG", &caps.compensation),
        cmim("CR", "VIN", "RS", &caps.rise),
        rhigh(sizing, "RPDR", ["SPDR", "VSS", "VSS"], "pulldown")?,
    ];
    Ok(Subcircuit { name: "ldo_core".to_string(), ports: ports(CORE_PORTS), devices: transistors(sizing, CORE)?, elements })
}

fn top() -> Subcircuit {
    Subcircuit {
        name: "ldo".to_string(),
        ports: ports(CORE_PORTS),
        devices: Vec::new(),
        elements: vec![
            instance("CORE", "ldo_core", CORE_PORTS),
            instance("COUT", "ldo_cout", &["VOUT", "VSS"]),
        ],
    }
}
