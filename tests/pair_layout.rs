mod common;

use common::{drawn, gates, kit, on, Nets, LAYOUT_SIZING};
use mesquite::layout::rules::Layers;
use mesquite::layout::gds::{Layer, Library, Rect};
use mesquite::netlist::Subcircuit;
use mesquite::sizing::Sizing;
use mesquite::layout::{generate, Drawn};
use std::collections::{BTreeMap, BTreeSet};

const GRID: i32 = 5;

fn pair() -> (Drawn, Layers) {
    let kit = kit();
    (drawn(&kit, "ldo_pair"), Layers::of(&kit).unwrap())
}

/// Poly bars, the gate poly that joins a unit's two gates off the diffusion.
fn bars(flat: &[(Layer, Rect)], layers: &Layers) -> Vec<Rect> {
    let actives = on(flat, layers.activ);
    on(flat, layers.gatpoly).into_iter().filter(|bar| actives.iter().all(|a| a.intersection(bar).is_none())).collect()
}

/// The bar above or below `rect` that spans it, the nearest one.
fn bar_of(bars: &[Rect], rect: &Rect) -> Rect {
    let gap = |bar: &Rect| (bar.y0 - rect.y1).max(rect.y0 - bar.y1);
    *bars.iter().filter(|b| b.x0 <= rect.x0 && rect.x1 <= b.x1).min_by_key(|b| gap(b)).expect("a bar spans it")
}

/// For each row from the top, the gate and drain nets of each unit from the left, read from
/// its poly bar and from the contact column between the bar's two gates.
fn units(library: &Library, nets: &Nets, layers: &Layers) -> Vec<Vec<(String, String)>> {
    let flat = library.flat_boxes().unwrap();
    let bars = bars(&flat, layers);
    let polys = on(&flat, layers.gatpoly);
    let mut rows: Vec<Rect> =
        on(&flat, layers.activ).into_iter().filter(|a| polys.iter().any(|p| p.intersection(a).is_some())).collect();
    rows.sort_by_key(|r| -r.y0);
    let mut found = Vec::new();
    for row in rows {
        let mut own: Vec<Rect> = bars.iter().filter(|b| (b.y0 - row.y1).max(row.y0 - b.y1) < 2000).copied().collect();
        own.sort_by_key(|b| b.x0);
        let mut row_units = Vec::new();
        for bar in own {
            let gate = nets.net_at(layers.cont, &bar).expect("a gate contact on each bar");
            let column = Rect::new(bar.x0 + 500, row.y0, bar.x1 - 500, row.y1);
            let drain = nets.net_at(layers.cont, &column).expect("a drain contact in each unit");
            row_units.push((gate.to_string(), drain.to_string()));
        }
        found.push(row_units);
    }
    found
}

/// Wire of `one` less wire of `other`, in nm.
fn length_gap(library: &Library, layers: Layers, one: &str, other: &str) -> i64 {
    let nets = Nets::trace(library, layers);
    let (a, b) = (nets.wire_length(one), nets.wire_length(other));
    assert!(a > 10_000 && b > 10_000, "{one} has {a} nm of wire and {other} {b} nm");
    a - b
}

#[test]
fn rows_read_abba_over_baab_with_a_dummy_at_each_end() {
    let (cell, layers) = pair();
    let nets = Nets::trace(&cell.library, layers);
    let code = |(gate, drain): &(String, String)| match (gate.as_str(), drain.as_str()) {
        ("INN", "D1") => 'A',
        ("INP", "D2") => 'B',
        ("TAIL", "TAIL") => 'D',
        other => panic!("a unit with gate and drain {other:?}"),
    };
    let rows: Vec<String> = units(&cell.library, &nets, &layers).iter().map(|row| row.iter().map(code).collect()).collect();
    assert_eq!(rows, ["DABBAD", "DBAABD"]);
}

#[test]
fn both_devices_share_one_centroid() {
    let kit = kit();
    let (cell, layers) = pair();
    let nets = Nets::trace(&cell.library, layers);
    let bars = bars(&cell.library.flat_boxes().unwrap(), &layers);
    let mut sums: BTreeMap<&str, (i64, i64, i64)> = BTreeMap::new();
    for gate in gates(&kit, &cell.library) {
        let net = nets.net_at(layers.cont, &bar_of(&bars, &gate)).unwrap();
        let (x, y) = gate.centre();
        let entry = sums.entry(net).or_default();
        *entry = (entry.0 + x as i64, entry.1 + y as i64, entry.2 + 1);
    }
    let centroid = |net: &str| {
        let (x, y, n) = sums[net];
        assert_eq!(n, 8, "{net} has eight gates");
        (x / n, y / n)
    };
    assert_eq!(centroid("INN"), centroid("INP"));
    assert_eq!(sums["TAIL"].2, 8, "four dummy units of two gates");
}

#[test]
fn both_sides_route_the_same_length() {
    let (cell, layers) = pair();
    for (one, other) in [("D1", "D2"), ("INN", "INP")] {
        let gap = length_gap(&cell.library, layers, one, other);
        assert!(gap.abs() <= GRID as i64, "{one} and {other} differ by {gap} nm");
    }
}

#[test]
fn a_track_one_step_longer_is_seen_on_either_side() {
    for (longer, shorter) in [("D1", "D2"), ("D2", "D1")] {
        let (mut cell, layers) = pair();
        let label = cell.library.top.labels.iter().find(|l| l.text == longer).unwrap().clone();
        let track = cell
            .library
            .top
            .boxes
            .iter_mut()
            .find(|(layer, r)| *layer == layers.metal2 && r.contains(label.x, label.y))
            .unwrap();
        track.1.x1 += 2 * GRID;
        assert_eq!(length_gap(&cell.library, layers, longer, shorter), 2 * GRID as i64);
    }
}

#[test]
fn labels_name_every_port_once() {
    let (cell, _) = pair();
    let labels: Vec<&str> = cell.library.top.labels.iter().map(|l| l.text.as_str()).collect();
    let unique: BTreeSet<&str> = labels.iter().copied().collect();
    let ports: BTreeSet<&str> = cell.subcircuit.ports.iter().map(String::as_str).collect();
    assert_eq!(labels.len(), unique.len());
    assert_eq!(unique, ports);
}

#[test]
fn subcircuit_holds_the_pair_and_four_shorted_dummies() {
    let (cell, _) = pair();
    let spice = cell.subcircuit.to_spice();
    assert!(!spice.contains(" m="), "no multiplier on our own devices");
    let read = Subcircuit::parse(&spice).unwrap();
    let pair: Vec<_> = read.devices.iter().filter(|d| !d.name.starts_with("MDUMMY")).collect();
    assert_eq!(pair.len(), 2);
    for device in &pair {
        assert_eq!((device.model.as_str(), device.w_nm, device.l_nm, device.fingers), ("sg13_hv_pmos", 24_000, 2000, 8));
    }
    assert_eq!(pair[0].nets, ["D1", "INN", "TAIL", "TAIL"].map(String::from));
    assert_eq!(pair[1].nets, ["D2", "INP", "TAIL", "TAIL"].map(String::from));
    let dummies: Vec<_> = read.devices.iter().filter(|d| d.name.starts_with("MDUMMY")).collect();
    assert_eq!(dummies.len(), 4);
    assert!(dummies.iter().all(|d| d.nets.iter().all(|n| n == "TAIL") && d.fingers == 2 && d.w_nm == 6000));
}

#[test]
fn file_stays_under_the_limit() {
    let (cell, _) = pair();
    let size = cell.library.to_bytes().unwrap().len();
    println!("ldo_pair.gds: {size} bytes");
    assert!(size < mesquite::layout::gds::FILE_LIMIT_BYTES);
}

#[test]
fn short_gate_or_width_off_the_grid_is_refused() {
    let kit = kit();
    let drawn_pair = "[pair]\nfinger_width_um = 3.0\nlength_um = 2.0";
    assert!(LAYOUT_SIZING.contains(drawn_pair));
    for (width, length) in [("3.0", "0.395"), ("3.002", "2.0")] {
        let text = LAYOUT_SIZING.replace(drawn_pair, &format!("[pair]\nfinger_width_um = {width}\nlength_um = {length}"));
        let sizing = Sizing::parse(&text).unwrap();
        assert!(generate("ldo_pair", &sizing, &kit).is_err(), "{width} by {length} um was drawn");
    }
    let least = LAYOUT_SIZING.replace(drawn_pair, "[pair]\nfinger_width_um = 3.0\nlength_um = 0.4");
    assert!(generate("ldo_pair", &Sizing::parse(&least).unwrap(), &kit).is_ok(), "the least length is refused");
}

#[test]
#[should_panic(expected = "are shorted")]
fn a_bridge_between_the_drain_tracks_is_found() {
    let (mut cell, layers) = pair();
    let at = |net: &str| cell.library.top.labels.iter().find(|l| l.text == net).unwrap().clone();
    let (d1, d2) = (at("D1"), at("D2"));
    let bridge = Rect::new(d1.x - 130, d2.y, d1.x + 130, d1.y);
    cell.library.top.rect(layers.metal2, bridge);
    Nets::trace(&cell.library, layers);
}
