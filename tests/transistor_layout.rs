mod common;

use common::{drawn, gates, kit, on, Nets};
use mesquite::layout::rules::{Layers, Rules};
use mesquite::layout::gds::{Cell, Rect};
use mesquite::inputs::kit::Polarity;
use mesquite::layout::mos::tap_ring;
use mesquite::netlist::Subcircuit;
use mesquite::layout::transistor::{Transistor, SAMPLE};

fn sample() -> (mesquite::layout::Drawn, Layers) {
    let kit = kit();
    (drawn(&kit, SAMPLE), Layers::of(&kit).unwrap())
}

#[test]
fn sample_holds_four_gates_as_drawn() {
    let kit = kit();
    let (cell, _) = sample();
    let found = gates(&kit, &cell.library);
    assert_eq!(found.len(), 4);
    assert!(found.iter().all(|g| g.width() == 1000 && g.height() == 2000), "{found:?}");
    let read = Subcircuit::parse(&cell.subcircuit.to_spice()).unwrap();
    let device = &read.devices[0];
    assert_eq!((device.model.as_str(), device.w_nm, device.l_nm, device.fingers), ("sg13_hv_nmos", 8000, 1000, 4));
    assert_eq!(device.nets, ["D", "G", "S", "VSS"].map(String::from));
}

#[test]
fn rails_reach_their_own_strips_and_the_gate_strap() {
    let (cell, layers) = sample();
    let nets = Nets::trace(&cell.library, layers);
    let flat = cell.library.flat_boxes().unwrap();
    let actives = on(&flat, layers.activ);
    let implants = on(&flat, layers.psd);
    let channel = actives.iter().find(|a| implants.iter().all(|p| p.intersection(a).is_none())).unwrap();
    let mut strips = Vec::new();
    let mut on_poly = 0;
    let mut on_ring = 0;
    for (index, (layer, cut)) in flat.iter().enumerate() {
        if *layer != layers.cont {
            continue;
        }
        let net = nets.of_box[index].clone().unwrap_or_else(|| panic!("contact {cut:?} is on no net"));
        if channel.encloses(cut, 0) {
            strips.push((cut.x0, net));
        } else if net == "G" {
            on_poly += 1;
        } else {
            assert_eq!(net, "VSS", "a contact off the channel on {net}");
            on_ring += 1;
        }
    }
    strips.sort();
    strips.dedup_by(|a, b| a.0 == b.0);
    let order: Vec<&str> = strips.iter().map(|(_, net)| net.as_str()).collect();
    assert_eq!(order, ["S", "D", "S", "D", "S"]);
    assert_eq!(on_poly, 3, "one gate contact above each source strip");
    assert!(on_ring > 20, "the p-tap ring is contacted all round");
}

fn drawn_alone(device: Transistor) -> anyhow::Result<Cell> {
    let kit = kit();
    let (layers, rules) = (Layers::of(&kit).unwrap(), Rules::of(&kit).unwrap());
    let mut cell = Cell::new("alone");
    device.draw(&mut cell, 0, 0, &layers, &rules)?;
    Ok(cell)
}

#[test]
fn least_gate_length_follows_the_polarity() {
    let device = |polarity, length| Transistor { polarity, fingers: 2, finger_width: 2000, length };
    assert!(drawn_alone(device(Polarity::N, 450)).is_ok());
    assert!(drawn_alone(device(Polarity::N, 445)).is_err(), "an NMOS under Gat.a3 was drawn");
    assert!(drawn_alone(device(Polarity::P, 400)).is_ok());
    assert!(drawn_alone(device(Polarity::P, 395)).is_err(), "a PMOS under Gat.a4 was drawn");
}

#[test]
fn pmos_gets_an_implant_that_encloses_its_gates() {
    let kit = kit();
    let layers = Layers::of(&kit).unwrap();
    let cell = drawn_alone(Transistor { polarity: Polarity::P, fingers: 3, finger_width: 2000, length: 500 }).unwrap();
    let implant: Vec<&Rect> = cell.boxes_on(layers.psd).collect();
    assert_eq!(implant.len(), 1);
    let active = cell.boxes_on(layers.activ).next().unwrap();
    assert!(implant[0].encloses(&Rect::new(active.x0 + 500, active.y0, active.x1 - 500, active.y1), 400));
    let nmos = drawn_alone(Transistor { polarity: Polarity::N, fingers: 3, finger_width: 2000, length: 500 }).unwrap();
    assert_eq!(nmos.boxes_on(layers.psd).count(), 0);
}

#[test]
fn no_fingers_or_a_narrow_finger_is_refused() {
    let device = |fingers, finger_width| Transistor { polarity: Polarity::N, fingers, finger_width, length: 1000 };
    assert!(drawn_alone(device(0, 2000)).is_err());
    assert!(drawn_alone(device(1, 640)).is_ok(), "two contacts fit in 0.64 um");
    assert!(drawn_alone(device(1, 635)).is_err(), "a finger with one contact was drawn");
}

#[test]
fn p_tap_ring_carries_its_implant_and_n_tap_ring_none() {
    let kit = kit();
    let (layers, rules) = (Layers::of(&kit).unwrap(), Rules::of(&kit).unwrap());
    let inner = Rect::new(0, 0, 10_000, 6000);
    let mut substrate = Cell::new("p");
    tap_ring(&mut substrate, Polarity::P, inner, &layers, &rules).unwrap();
    let implants: Vec<&Rect> = substrate.boxes_on(layers.psd).collect();
    assert_eq!(implants.len(), 4);
    for side in substrate.boxes_on(layers.activ) {
        let enclosed = |margin| implants.iter().any(|implant| implant.encloses(side, margin));
        assert!(enclosed(rules.pSD_c1), "{side:?} is not enclosed by pSD.c1");
        assert!(!enclosed(rules.pSD_c1 + rules.grid), "{side:?} is enclosed by more than pSD.c1");
    }
    let mut well = Cell::new("n");
    tap_ring(&mut well, Polarity::N, inner, &layers, &rules).unwrap();
    assert_eq!(well.boxes_on(layers.psd).count(), 0);
}
