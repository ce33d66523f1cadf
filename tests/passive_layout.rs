mod common;

use common::{close, hand_run, kit, scratch, solved};
use mesquite::inputs::kit::Kit;
use mesquite::layout::gds::{check_file_size, Cell, Library, Rect, FILE_LIMIT_BYTES};
use mesquite::layout::ldo_div::{check_order, draw_in_order, drawn_order};
use mesquite::layout::mim::MimUnit;
use mesquite::layout::resistor::Rhigh;
use mesquite::layout::rules::{Layers, Rules};
use mesquite::layout::tracks::{left_edge, Span};
use mesquite::layout::{generate, Drawn};
use mesquite::solver::corners::TYPICAL;
use mesquite::solver::ldo_div::{centroid_gap, order, order_text, Segment};
use mesquite::sizing::DividerSizing;
use std::path::{Path, PathBuf};
use std::process::Command;

fn drawn(kit: &Kit, cell: &str) -> Drawn {
    generate(cell, &solved().sizing, kit).unwrap()
}

fn layers_and_rules() -> (Layers, Rules) {
    let kit = kit();
    (Layers::of(&kit).unwrap(), Rules::of(&kit).unwrap())
}

fn divider(upper: u32, lower: u32) -> DividerSizing {
    DividerSizing { unit_width_um: 1.0, unit_length_um: 64.4, upper_units: upper, lower_units: lower, dummies: 2, total_kohm: 1144.0 }
}

// ORDER
#[test]
fn solver_spreads_the_smaller_resistor_among_the_larger() {
    for (upper, lower) in [(7, 5), (5, 7)] {
        let row = order(&divider(upper, lower));
        eprintln!("{upper} + {lower}: {}", order_text(&row));
        assert_eq!(row.len(), (upper + lower + 2) as usize);
        assert_eq!((row[0], row[row.len() - 1]), (Segment::Dummy, Segment::Dummy));
        assert!(centroid_gap(&row) < 0.25, "centroids {} pitches apart", centroid_gap(&row));
        for pair in row.windows(2) {
            let fewer = if lower <= upper { Segment::Lower } else { Segment::Upper };
            assert!(!(pair[0] == fewer && pair[1] == fewer), "two units of the smaller resistor side by side");
        }
    }
    assert_eq!(order_text(&order(&divider(7, 5))), "D R1 R2 R1 R2 R1 R1 R2 R1 R2 R1 R2 R1 D");
}

#[test]
fn divider_is_drawn_in_the_solvers_order() {
    let kit = kit();
    let layers = Layers::of(&kit).unwrap();
    let cell = drawn(&kit, "ldo_div");
    let expected = order(solved().sizing.divider.as_ref().unwrap());
    assert_eq!(drawn_order(&cell.library, &layers).unwrap(), expected);
}

/// The row with the units at places a and b exchanged.
fn swapped(row: &[Segment], a: usize, b: usize) -> Vec<Segment> {
    let mut row = row.to_vec();
    row.swap(a, b);
    row
}

#[test]
fn swapped_units_fail_the_order_check() {
    let (layers, rules) = layers_and_rules();
    let sizing = &solved().sizing;
    let expected = order(sizing.divider.as_ref().unwrap());
    assert_eq!((expected[1], expected[2]), (Segment::Upper, Segment::Lower));

    // an R1 unit moved right past R2, one moved left past R2, and the same at the far end
    for (a, b) in [(1, 2), (2, 3), (10, 11)] {
        let row = swapped(&expected, a, b);
        assert_ne!(row, expected);
        let cell = draw_in_order(sizing, &row, &layers, &rules).unwrap();
        assert_eq!(drawn_order(&cell.library, &layers).unwrap(), row, "the check misreads the drawing");
        let error = check_order(&cell.library, &expected, &layers).unwrap_err().to_string();
        assert!(error.contains("not in the solver's order"), "{error}");
    }

    // two units of R1 exchanged leave the same row
    let row = swapped(&expected, 1, 3);
    assert_eq!(row, expected);
    let cell = draw_in_order(sizing, &row, &layers, &rules).unwrap();
    check_order(&cell.library, &expected, &layers).unwrap();
}

#[test]
fn a_row_with_other_counts_is_refused() {
    let (layers, rules) = layers_and_rules();
    let sizing = &solved().sizing;
    let mut row = order(sizing.divider.as_ref().unwrap());
    row[2] = Segment::Upper;
    let error = draw_in_order(sizing, &row, &layers, &rules).err().unwrap().to_string();
    assert!(error.contains("holds other counts"), "{error}");
}

#[test]
fn a_divider_without_its_labels_is_refused_by_the_order_check() {
    let kit = kit();
    let layers = Layers::of(&kit).unwrap();
    let mut cell = drawn(&kit, "ldo_div");
    cell.library.top.labels.retain(|l| l.text != "FB");
    let error = drawn_order(&cell.library, &layers).unwrap_err().to_string();
    assert!(error.contains("no label FB"), "{error}");
}

// UNIT GENERATORS
#[test]
fn units_outside_the_rules_are_refused() {
    let kit = kit();
    let rules = Rules::of(&kit).unwrap();
    assert!(Rhigh::new(rules.Rhi_a, 2000, &rules).is_ok());
    assert!(Rhigh::new(rules.Rhi_a - 5, 2000, &rules).is_err());
    assert!(Rhigh::new(1000, rules.Rhi_f - 5, &rules).is_err());
    // 75 um holds 5625 um2, the most that MIM.g allows
    assert!(MimUnit::new(75_000, &rules).is_ok());
    assert!(MimUnit::new(75_005, &rules).is_err());
    assert!(MimUnit::new(rules.MIM_a, &rules).is_ok());
    assert!(MimUnit::new(rules.MIM_a - 5, &rules).is_err());
}

#[test]
fn left_edge_keeps_overlapping_nets_apart() {
    let span = |net: &str, x0, x1| Span { net: net.to_string(), x0, x1 };

    // facing runs of two nets, given in both orders, land on different tracks
    for spans in [vec![span("A", 0, 100), span("B", 100, 200)], vec![span("B", 100, 200), span("A", 0, 100)]] {
        let tracks = left_edge(&spans, 10, 2).unwrap();
        assert_ne!(tracks[0], tracks[1]);
    }
    // runs a space apart share one
    assert_eq!(left_edge(&[span("A", 0, 100), span("B", 110, 200)], 10, 1).unwrap(), [0, 0]);
    // one more net than tracks, and a run drawn backwards, are refused
    let error = left_edge(&[span("A", 0, 100), span("B", 50, 200)], 10, 1).unwrap_err().to_string();
    assert!(error.contains("net B finds no free track"), "{error}");
    assert!(left_edge(&[span("A", 100, 0)], 10, 1).is_err());
}

#[test]
fn output_capacitor_places_one_unit_cell_thirteen_times() {
    let kit = kit();
    let cell = drawn(&kit, "ldo_cout");
    let units: usize = cell.library.top.arrays.iter().map(|a| a.columns as usize * a.rows as usize).sum();
    assert_eq!(units, 13);
    assert!(cell.library.top.arrays.iter().all(|a| a.cell == "ldo_cmim_71550"));
    let layers = Layers::of(&kit).unwrap();
    assert_eq!(cell.library.top.boxes_on(layers.mim).count(), 0, "a MIM is drawn in the top cell");
}

// FILE LIMIT
/// The library with the unit cell `name` drawn flat, its cut fields expanded into single cuts.
fn with_flat_unit(library: &Library, name: &str) -> Library {
    let unit = library.subcell(name).unwrap();
    let alone = Library { top: unit.clone(), subcells: library.subcells.clone() };
    let mut flat = Cell::new(name);
    flat.boxes = alone.flat_boxes().unwrap();
    let mut copy = library.clone();
    copy.subcells.retain(|c| c.name != name);
    copy.subcells.push(flat);
    copy
}

#[test]
fn every_written_file_is_under_the_limit_and_a_flat_mim_unit_is_not() {
    let kit = kit();
    for name in ["ldo_pass", "ldo_pair", "ldo_div", "ldo_cout"] {
        let bytes = drawn(&kit, name).library.to_bytes().unwrap();
        eprintln!("{name}: {} bytes", bytes.len());
        check_file_size(name, &bytes).unwrap();
    }
    let cout = drawn(&kit, "ldo_cout");
    let flat = with_flat_unit(&cout.library, "ldo_cmim_71550");
    let bytes = flat.to_bytes().unwrap();
    eprintln!("ldo_cout with its unit drawn flat: {} bytes", bytes.len());
    assert!(bytes.len() > FILE_LIMIT_BYTES);
    let error = check_file_size("ldo_cout", &bytes).unwrap_err().to_string();
    assert!(error.contains("over the limit"), "{error}");
}

// EXTRACTION
/// The cell's GDS from the solved sizing, extracted by `signoff extract` in a scratch copy of
/// the project's sign-off files, as the flat netlist that it writes.
fn extracted(cell: &str) -> String {
    let folder = scratch(&format!("extract_{cell}"));
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    for part in ["signoff", "cells", "benches", "tests/faults"] {
        std::fs::create_dir_all(folder.join(part).parent().unwrap()).unwrap();
        let status = Command::new("cp").arg("-r").arg(root.join(part)).arg(folder.join(part)).status().unwrap();
        assert!(status.success());
    }
    // the subcircuits as this build writes them, whatever cells/ holds
    let built = drawn(&kit(), cell);
    std::fs::write(folder.join(format!("cells/{cell}.spice")), built.subcircuit.to_spice()).unwrap();
    std::fs::create_dir_all(folder.join("build/gds")).unwrap();
    std::fs::write(folder.join(format!("build/gds/{cell}.gds")), built.library.to_bytes().unwrap()).unwrap();
    let output = Command::new("signoff").args(["extract", "signoff/ldo.toml", cell]).current_dir(&folder).output().unwrap();
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{log}");
    let path: PathBuf = folder.join(format!("build/extracted/{cell}.spice"));
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}\n{log}", path.display()))
}

#[test]
fn divider_resistance_by_geometry_solver_and_extraction() {
    let kit = kit();
    let layers = Layers::of(&kit).unwrap();
    let sizing = &solved().sizing;
    let d = sizing.divider.as_ref().unwrap();
    let tables = common::tables();
    let typical = TYPICAL.passives(&tables).unwrap();

    // GEOMETRY
    // Each unit is its body's squares at the sheet resistance of the narrowed width, and both
    // heads at their resistance times width.
    let cell = drawn(&kit, "ldo_div");
    let row = drawn_order(&cell.library, &layers).unwrap();
    let mut bodies: Vec<Rect> = cell.library.flat_boxes().unwrap().into_iter().filter(|(l, _)| *l == layers.polyres).map(|(_, r)| r).collect();
    bodies.sort_by_key(|b| b.x0);
    let mut upper_ohm = 0.0;
    let mut lower_ohm = 0.0;
    for (body, kind) in bodies.iter().zip(&row) {
        let (w, l) = (body.width() as f64 / 1000.0, body.height() as f64 / 1000.0);
        let ohm = typical.rhigh_sheet_ohm * l / (w - typical.rhigh_narrowing_um) + typical.rhigh_heads_ohm_um / w;
        match kind {
            Segment::Upper => upper_ohm += ohm,
            Segment::Lower => lower_ohm += ohm,
            Segment::Dummy => {}
        }
    }
    let geometry_ohm = upper_ohm + lower_ohm;
    close("divider by geometry against the solver", geometry_ohm, d.total_kohm * 1e3, 0.005);
    close("ratio by geometry", lower_ohm / geometry_ohm, 0.5 / 1.2, 0.001);

    // EXTRACTION
    let netlist = extracted("ldo_div");
    let deck = format!(
        ".title extracted divider\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.temp 27\n{netlist}\nVS vsense 0 dc 1.2\nXD vsense fb 0 ldo_div\n.control\nset num_threads=1\nop\nlet ohm = 1.2/abs(i(vs))\nlet fb_v = v(fb)\nprint ohm\nprint fb_v\n.endc\n.end\n"
    );
    let run = hand_run("extracted_divider", &deck);
    close("extracted divider against geometry", run["ohm"], geometry_ohm, 0.02);
    close("extracted FB against 1.2 V times the drawn ratio", run["fb_v"], 1.2 * lower_ohm / geometry_ohm, 0.002);
}

#[test]
fn output_capacitance_by_calculation_and_by_extraction() {
    // HAND CALCULATION
    // The kit's own figures for cap_cmim: 1.5 fF/um2 of area and 0.04 fF/um of perimeter.
    let (area_ff_per_um2, perimeter_ff_per_um) = kit_cmim_figures();
    let c = solved().sizing.capacitors.as_ref().unwrap().output;
    let hand_f = c.units as f64 * (area_ff_per_um2 * c.side_um * c.side_um + perimeter_ff_per_um * 4.0 * c.side_um) * 1e-15;
    close("hand calculation against the sizing", hand_f, c.pf * c.units as f64 * 1e-12, 0.001);
    close("hand calculation against the specification's 100 pF", hand_f, 100e-12, 0.01);

    // EXTRACTION
    let netlist = extracted("ldo_cout");
    let deck = format!(
        ".title extracted output capacitor\n.lib cornerCAP.lib cap_typ\n{netlist}\nVOUT vout 0 dc 0 ac 1\nXC vout 0 ldo_cout\n.control\nset num_threads=1\nac lin 1 100k 100k\nlet farad = abs(i(vout))/(2*pi*100e3)\nprint farad\n.endc\n.end\n"
    );
    let run = hand_run("extracted_output_capacitor", &deck);
    close("extracted output capacitance against the hand calculation", run["farad"], hand_f, 0.02);
}

/// Capacitance per area and per perimeter of cap_cmim in fF, from the kit's technology
/// parameters, which the kit's own cell generators read.
fn kit_cmim_figures() -> (f64, f64) {
    let path = Path::new(&std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
        .join("ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json");
    let text = std::fs::read_to_string(&path).unwrap();
    let value = |key: &str| -> f64 {
        let line = text.lines().find(|l| l.contains(&format!("\"{key}\""))).unwrap_or_else(|| panic!("no {key}"));
        let quoted = line.split('"').nth(3).unwrap();
        mesquite::inputs::spec::parse_value(quoted).unwrap()
    };
    // F/m2 to fF/um2 and F/m to fF/um
    (value("cmim_caspec") * 1e3, value("cmim_cpspec") * 1e9)
}

#[test]
fn the_mim_generator_draws_every_solved_capacitor() {
    let kit = kit();
    let layers = Layers::of(&kit).unwrap();
    let rules = Rules::of(&kit).unwrap();
    let c = solved().sizing.capacitors.as_ref().unwrap();
    for (name, capacitor) in [("Cc", c.compensation), ("Cm", c.miller), ("pull-down", c.pulldown), ("ramp", c.ramp), ("reference", c.reference), ("across R1", c.feedforward), ("output", c.output)] {
        let side = (capacitor.side_um * 1000.0).round() as i32;
        let cell = MimUnit::new(side, &rules).unwrap().cell(&layers, &rules).unwrap();
        let mims: Vec<_> = cell.boxes_on(layers.mim).collect();
        assert_eq!(mims.len(), 1, "{name}");
        assert_eq!((mims[0].width(), mims[0].height()), (side, side), "{name}");
    }
}
