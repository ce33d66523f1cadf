mod common;

use common::{gates, kit, LAYOUT_SIZING};
use mesquite::layout::rules::{Layers, Rules};
use mesquite::inputs::kit::Kit;
use mesquite::layout::gds::{check_file_size, Cell, Library, FILE_LIMIT_BYTES};
use mesquite::netlist::Subcircuit;
use mesquite::sizing::Sizing;
use mesquite::layout::{generate, Drawn};
use std::collections::BTreeSet;

fn drawn(kit: &Kit) -> Drawn {
    common::drawn(kit, "ldo_pass")
}

// Replaces every array by its shapes, as a generator without arrays would draw it.
fn drawn_flat(library: &Library) -> Library {
    let mut top = Cell::new(&library.top.name);
    top.boxes = library.flat_boxes().unwrap();
    top.labels = library.top.labels.clone();
    Library { top, subcells: Vec::new() }
}

#[test]
fn every_shape_is_on_the_grid() {
    let kit = kit();
    let cell = drawn(&kit);
    assert_eq!(kit.grid_nm, 5);
    assert!(cell.library.off_grid(kit.grid_nm).is_empty());
    for (_, r) in cell.library.flat_boxes().unwrap() {
        for v in [r.x0, r.y0, r.x1, r.y1] {
            assert_eq!(v % 5, 0, "{r:?} is off the grid");
        }
    }
}

#[test]
fn off_grid_coordinates_are_found() {
    let kit = kit();
    let mut cell = drawn(&kit);
    cell.library.top.boxes[0].1.x1 += 2;
    assert_eq!(cell.library.off_grid(kit.grid_nm).len(), 1);
}

#[test]
fn fingers_pitch_and_sizes_are_as_asked() {
    let kit = kit();
    let rules = Rules::of(&kit).unwrap();
    let cell = drawn(&kit);
    let gates = gates(&kit, &cell.library);

    // fifteen 10 um pass fingers and one 2 um sense finger, all at L = 0.4 um
    assert_eq!(gates.len(), 16);
    assert!(gates.iter().all(|g| g.width() == 400));
    let widths: Vec<i32> = gates.iter().map(|g| g.height()).collect();
    assert_eq!(widths.iter().filter(|&&w| w == 10_000).count(), 15);
    assert_eq!(widths.iter().filter(|&&w| w == 2_000).count(), 1);

    // one pitch of L + 2 Cnt.f + Cnt.a across the array, the sense finger at its centre
    let pitch = 400 + 2 * rules.Cnt_f + rules.Cnt_a;
    assert_eq!(pitch, 780);
    for pair in gates.windows(2) {
        let step = pair[1].x0 - pair[0].x0;
        assert!(step == pitch || step == 2 * pitch, "gate step {step} nm");
    }
    let sense = gates.iter().position(|g| g.height() == 2_000).unwrap();
    assert_eq!(sense, 8);
}

#[test]
fn subcircuit_holds_the_drawn_sizes() {
    let kit = kit();
    let cell = drawn(&kit);
    let gates = gates(&kit, &cell.library);

    let mut drawn_fingers: Vec<(i32, i32)> = gates.iter().map(|g| (g.height(), g.width())).collect();
    let mut listed_fingers: Vec<(i32, i32)> = cell
        .subcircuit
        .devices
        .iter()
        .flat_map(|d| std::iter::repeat((d.w_nm / d.fingers, d.l_nm)).take(d.fingers as usize))
        .collect();
    drawn_fingers.sort();
    listed_fingers.sort();
    assert_eq!(drawn_fingers, listed_fingers);

    let text = cell.subcircuit.to_spice();
    assert!(text.contains("XMP VOUT VG VIN VIN sg13_hv_pmos w=150u l=0.4u ng=15"));
    assert!(text.contains("XMS SENSE VG VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1"));
    assert_eq!(Subcircuit::parse(&text).unwrap(), cell.subcircuit);
}

#[test]
fn ports_equal_the_labels_on_metal2() {
    let kit = kit();
    let layers = Layers::of(&kit).unwrap();
    let cell = drawn(&kit);
    let top = &cell.library.top;

    let labels: BTreeSet<&str> = top.labels.iter().map(|l| l.text.as_str()).collect();
    let ports: BTreeSet<&str> = cell.subcircuit.ports.iter().map(String::as_str).collect();
    assert_eq!(labels, ports);
    assert_eq!(top.labels.len(), ports.len());

    for label in &top.labels {
        assert_eq!(label.layer, layers.metal2_text);
        let on_metal = top.boxes_on(layers.metal2).any(|r| r.contains(label.x, label.y));
        assert!(on_metal, "{} is not on a Metal2 shape of the top cell", label.text);
    }
}

#[test]
fn file_stays_under_the_limit_with_arrays() {
    let kit = kit();
    let cell = drawn(&kit);
    let bytes = cell.library.to_bytes().unwrap();
    eprintln!("ldo_pass with arrays: {} bytes", bytes.len());
    assert!(bytes.len() < FILE_LIMIT_BYTES, "{} bytes", bytes.len());
    check_file_size("ldo_pass", &bytes).unwrap();
}

#[test]
fn flat_contact_field_exceeds_the_limit() {
    let kit = kit();
    let cell = drawn(&kit);
    let flat = drawn_flat(&cell.library);
    let bytes = flat.to_bytes().unwrap();
    eprintln!("ldo_pass drawn flat: {} bytes", bytes.len());
    let error = check_file_size("ldo_pass", &bytes).unwrap_err().to_string();
    assert!(error.contains("over the limit"), "{error}");
}

#[test]
fn size_limit_holds_at_its_edge() {
    check_file_size("edge", &vec![0; FILE_LIMIT_BYTES]).unwrap();
    assert!(check_file_size("edge", &vec![0; FILE_LIMIT_BYTES + 1]).is_err());
}

#[test]
fn written_gds_reads_back_with_its_cells() {
    let kit = kit();
    let cell = drawn(&kit);
    let bytes = cell.library.to_bytes().unwrap();
    let read = gds21::GdsLibrary::from_bytes(bytes).unwrap();
    let names: BTreeSet<String> = read.structs.iter().map(|s| s.name.clone()).collect();
    let expected: BTreeSet<String> =
        ["ldo_pass", "ldo_contact", "ldo_via1"].iter().map(|s| s.to_string()).collect();
    assert_eq!(names, expected);
    assert_eq!(cell.library.to_bytes().unwrap(), cell.library.to_bytes().unwrap());
}

#[test]
fn narrower_sense_or_shorter_gate_is_refused() {
    let kit = kit();
    for (from, to) in [
        ("length_um = 0.4", "length_um = 0.35"),
        ("finger_width_um = 2.0", "finger_width_um = 0.4"),
        ("finger_width_um = 2.0", "finger_width_um = 12.0"),
    ] {
        let sizing = Sizing::parse(&LAYOUT_SIZING.replacen(from, to, 1)).unwrap();
        assert!(generate("ldo_pass", &sizing, &kit).is_err(), "{to} was drawn");
    }
}

#[test]
fn stripes_carry_the_full_load_within_their_limit() {
    // 2 mA / fingers per inner strip against 360 uA for a 0.26 um Metal1 stripe
    let kit = kit();
    let with = |fingers: &str| Sizing::parse(&LAYOUT_SIZING.replacen("fingers = 15", fingers, 1)).unwrap();
    assert!(generate("ldo_pass", &with("fingers = 6"), &kit).is_ok());
    let error = generate("ldo_pass", &with("fingers = 5"), &kit).err().unwrap();
    assert!(format!("{error:#}").contains("over its limit"), "{error:#}");
}

#[test]
fn array_too_far_from_its_ring_is_refused() {
    // 60 fingers of 40 um put the centre more than LU.a from every side of the ring
    let kit = kit();
    let text = LAYOUT_SIZING.replacen("fingers = 15", "fingers = 60", 1);
    let wide_short = Sizing::parse(&text.replacen("finger_width_um = 10.0", "finger_width_um = 30.0", 1)).unwrap();
    let wide_tall = Sizing::parse(&text.replacen("finger_width_um = 10.0", "finger_width_um = 40.0", 1)).unwrap();
    assert!(generate("ldo_pass", &wide_short, &kit).is_ok());
    let error = generate("ldo_pass", &wide_tall, &kit).err().unwrap();
    assert!(format!("{error:#}").contains("LU.a"), "{error:#}");
}
