mod common;
use common::{close, hand_run};
use mesquite::inputs::lookup::{Passives, Table, Tables};
use mesquite::inputs::kit::Polarity;
use mesquite::inputs::tables::{log_errors, passive_figures, read_columns, Run, RunKind, CORNERS, DRAIN_V};
use std::path::{Path, PathBuf};

// The tables are built by `make tables` before the tests run, as in CI.
fn folder() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tables")
}

fn tables() -> Tables {
    Tables::read(&folder()).expect("the tables of `make tables`")
}

fn table_text(name: &str) -> String {
    std::fs::read_to_string(folder().join(format!("{name}.csv"))).expect("the tables of `make tables`")
}

fn scratch(name: &str) -> PathBuf {
    common::scratch(&format!("tables/{name}"))
}

// SECOND SIMULATION
// The PMOS is biased from a 1.5 V source as in the error pair, with its current read from the
// source's supply, where the table holds the model's own drain current with the source at ground.
const PMOS_POINT: &str = "sg13_hv_pmos at one bias, ss, -20 C
.lib cornerMOShv.lib mos_ss
.temp -20
VSOURCE source 0 1.5
VGATE gate 0 0.8
VDRAIN drain 0 1.0
XM1 drain gate source source sg13_hv_pmos w=10u l=2u ng=1
.control
set num_threads=1
op
let drain_current = -i(vsource)
let gm_over_id = @n.xm1.nsg13_hv_pmos[gm] / drain_current
print drain_current gm_over_id
.endc
.end
";

#[test]
fn pmos_table_point_matches_a_hand_operating_point() {
    let tables = tables();
    let point = tables.transistor(Polarity::P, "ss", -20).unwrap().at(0.7, 0.5, 2.0).unwrap();
    let run = hand_run("pmos_point", PMOS_POINT);
    close("gm/ID", point.gm_over_id, run["gm_over_id"], 0.05);
    close("ID/W", point.id_per_w * 10.0, run["drain_current"], 0.05);
    assert!(run["gm_over_id"] > 5.0 && run["gm_over_id"] < 40.0);
}

// INTERPOLATION
const NMOS_BETWEEN: &str = "sg13_hv_nmos between the grid points, tt, 27 C
.lib cornerMOShv.lib mos_tt
.temp 27
VGATE gate 0 0.705
VDRAIN drain 0 0.65
XM1 drain gate 0 0 sg13_hv_nmos w=10u l=1.5u ng=1
.control
set num_threads=1
op
let drain_current = -i(vdrain)
let gm_over_id = @n.xm1.nsg13_hv_nmos[gm] / drain_current
let gm_over_gds = @n.xm1.nsg13_hv_nmos[gm] / @n.xm1.nsg13_hv_nmos[gds]
print drain_current gm_over_id gm_over_gds
.endc
.end
";

#[test]
fn interpolation_between_grid_points_matches_a_run_there() {
    let tables = tables();
    let table = tables.transistor(Polarity::N, "tt", 27).unwrap();
    assert!(!table.lengths_um.contains(&1.5) && !table.drains_v.contains(&0.65));
    let point = table.at(0.705, 0.65, 1.5).unwrap();
    let run = hand_run("nmos_between", NMOS_BETWEEN);
    close("gm/ID", point.gm_over_id, run["gm_over_id"], 0.03);
    close("ID/W", point.id_per_w * 10.0, run["drain_current"], 0.05);
    close("gm/gds", point.gm_over_gds, run["gm_over_gds"], 0.10);
}

#[test]
fn interpolation_lands_on_grid_points() {
    let tables = tables();
    let table = tables.transistor(Polarity::N, "ff", 85).unwrap();
    let text = table_text("sg13_hv_nmos_ff_85");
    let line = text.lines().find(|l| l.starts_with("2.0000000e0,5.0000000e-1,8.0000000e-1,")).unwrap();
    let fields: Vec<f64> = line.split(',').map(|f| f.parse().unwrap()).collect();
    let point = table.at(0.8, 0.5, 2.0).unwrap();
    close("gm/ID", point.gm_over_id, fields[8], 1e-6);
    close("gm/gds", point.gm_over_gds, fields[9], 1e-6);
    close("ID/W", point.id_per_w, fields[10], 1e-6);
    close("fT", point.ft_hz, fields[12], 1e-6);
}

#[test]
fn points_outside_the_grid_are_refused() {
    let tables = tables();
    let table = tables.transistor(Polarity::P, "tt", 27).unwrap();
    assert!(table.at(0.7, 0.5, 0.4).is_ok());
    assert!(table.at(0.7, 0.5, 8.0).is_ok());
    for (vgs, vds, length) in [(0.7, 0.5, 0.399), (0.7, 0.5, 8.001), (3.301, 0.5, 1.0), (-0.001, 0.5, 1.0), (0.7, 0.049, 1.0), (0.7, 3.301, 1.0), (f64::NAN, 0.5, 1.0)] {
        let error = table.at(vgs, vds, length).unwrap_err().to_string();
        assert!(error.contains("outside the table"), "{error}");
    }
}

#[test]
fn gate_voltage_for_a_gm_over_id() {
    let tables = tables();
    let table = tables.transistor(Polarity::P, "tt", 27).unwrap();
    let vgs = table.vgs_for_gm_over_id(15.0, 0.5, 2.0).unwrap();
    close("gm/ID", table.at(vgs, 0.5, 2.0).unwrap().gm_over_id, 15.0, 0.005);
    assert!(vgs > 0.5 && vgs < 1.2, "{vgs}");
    assert!(table.vgs_for_gm_over_id(200.0, 0.5, 2.0).unwrap_err().to_string().contains("never falls"));
}

#[test]
fn every_table_holds_the_full_grid() {
    let tables = tables();
    for (polarity, least) in [(Polarity::N, 0.45), (Polarity::P, 0.4)] {
        for corner in ["tt", "ss", "ff"] {
            for temp in [-20, 27, 85] {
                let table = tables.transistor(polarity, corner, temp).unwrap();
                assert_eq!(table.lengths_um, [least, 1.0, 2.0, 4.0, 8.0]);
                assert_eq!(table.drains_v, DRAIN_V);
                assert_eq!(table.gates_v.len(), 331);
            }
        }
    }
    assert!(tables.transistor(Polarity::N, "sf", 27).is_err());
    assert!(tables.transistor(Polarity::N, "tt", 25).is_err());
}

// Slower and hotter corners carry less current at the same gate voltage in strong inversion.
#[test]
fn corners_order_the_current() {
    let tables = tables();
    for polarity in [Polarity::N, Polarity::P] {
        let current = |corner: &str| tables.transistor(polarity, corner, 27).unwrap().at(1.5, 1.0, 1.0).unwrap().id_per_w;
        assert!(current("ss") < current("tt") && current("tt") < current("ff"), "{polarity:?}");
    }
}

// PASSIVES
// The kit's corner libraries give rhigh 1360, 1700 and 1020 ohm per square and cmim 1.5, 1.65
// and 1.35 fF/um2 at the typical, worst and best corners, which hold at the nominal 27 C. The
// rhigh model card gives 0.09 fF/um2 and 0.025 fF/um to bn at every corner and temperature.
#[test]
fn passives_match_the_kits_corner_values() {
    let tables = tables();
    for (corner, sheet, area) in [("tt", 1360.0, 1.5), ("ss", 1700.0, 1.65), ("ff", 1020.0, 1.35)] {
        let passives = tables.passives(corner, 27).unwrap();
        close("rhigh sheet", passives.rhigh_sheet_ohm, sheet, 0.01);
        close("cmim area", passives.cmim_area_ff_per_um2, area, 0.01);
    }
    for (corner, temp) in [("tt", 27), ("ss", -20), ("ff", 85)] {
        let passives = tables.passives(corner, temp).unwrap();
        close("rhigh area", passives.rhigh_area_ff_per_um2, 0.09, 0.01);
        close("rhigh perimeter", passives.rhigh_perimeter_ff_per_um, 0.025, 0.01);
    }
    // rhigh falls with temperature
    let sheet = |temp| tables.passives("tt", temp).unwrap().rhigh_sheet_ohm;
    assert!(sheet(-20) > sheet(27) && sheet(27) > sheet(85));
}

#[test]
fn passive_figures_recover_a_known_resistor_and_capacitor() {
    let (sheet, narrowing, heads) = (1500.0, 0.06, 150.0);
    let resistance = |w: f64, l: f64| sheet * l / (w - narrowing) + heads / w;
    let capacitance = |side: f64| (1.4 * side * side + 0.05 * 4.0 * side) * 1e-15;
    let substrate = |w: f64, l: f64| (0.08 * w * l + 0.03 * 2.0 * (w + l) + 0.07 * w + 0.05) * 1e-15;
    let resistances = [resistance(0.5, 10.0), resistance(0.5, 20.0), resistance(1.0, 10.0), resistance(1.0, 20.0)];
    let substrates = [substrate(0.5, 1.0), substrate(0.5, 20.0), substrate(4.0, 1.0), substrate(4.0, 20.0)];
    let figures = passive_figures(resistances, [capacitance(10.0), capacitance(20.0)], substrates).unwrap();
    for (got, want) in figures.iter().zip([sheet, narrowing, heads, 1.4, 0.05, 0.08, 0.03, 0.07, 0.05]) {
        close("figure", *got, want, 1e-9);
    }
    let passives = Passives {
        rhigh_sheet_ohm: sheet,
        rhigh_narrowing_um: narrowing,
        rhigh_heads_ohm_um: heads,
        cmim_area_ff_per_um2: 1.4,
        cmim_perimeter_ff_per_um: 0.05,
        rhigh_area_ff_per_um2: 0.08,
        rhigh_perimeter_ff_per_um: 0.03,
        rhigh_heads_ff_per_um: 0.07,
        rhigh_unit_ff: 0.05,
    };
    close("unit", passives.rhigh_ohm(1.0, 30.0), resistance(1.0, 30.0), 1e-12);
    close("cmim", passives.cmim_f(20.0, 20.0), capacitance(20.0), 1e-12);
    close("rhigh to bn", passives.rhigh_substrate_f(1.0, 60.0), substrate(1.0, 60.0), 1e-12);

    // a shorter long resistor gives a negative sheet
    assert!(passive_figures([1e4, 0.9e4, 5e3, 4.5e3], [1e-13, 4e-13], substrates).is_err());

    // a long wide unit no larger than the long narrow one gives a negative area
    let error = passive_figures(resistances, [1e-13, 4e-13], [2e-16, 2e-15, 9e-16, 2e-15]).unwrap_err();
    assert!(error.to_string().contains("rhigh_area_ff_per_um2"), "{error}");
}

#[test]
fn passives_run_that_printed_no_capacitance_to_bn_fails() {
    let run = Run { name: "passives_tt_27".to_string(), corner: CORNERS[0], temp: 27, kind: RunKind::Passives };
    let printed = "resistance_0 = 3.270139e+04\nresistance_1 = 6.508221e+04\nresistance_2 = 1.494281e+04\n\
                   resistance_3 = 2.972536e+04\ncapacitance_0 = 1.516000e-13\ncapacitance_1 = 6.032000e-13\n";
    let substrate = "substrate_0 = 2.017000e-16\nsubstrate_1 = 2.006700e-15\nsubstrate_2 = 9.626000e-16\n\
                     substrate_3 = 8.752600e-15\n";
    let folder = scratch("passives_log");
    assert!(run.table(&folder, &format!("{printed}{substrate}")).is_ok());
    let error = run.table(&folder, printed).unwrap_err().to_string();
    assert!(error.contains("printed no substrate_0"), "{error}");
    let error = run.table(&folder, &format!("{printed}{}", substrate.replace("9.626000e-16", "nan"))).unwrap_err().to_string();
    assert!(error.contains("substrate_2"), "{error}");
}

// One rhigh unit of a geometry the table never ran, its two terminals on one AC source and bn
// at ground.
const RHIGH_TO_BN: &str = "rhigh to bn, w = 1 um, l = 60 um, res_typ, 27 C
.lib cornerRES.lib res_typ
.temp 27
VUNIT unit 0 dc 0 ac 1
XR1 unit unit 0 rhigh w=1u l=60u
.control
set num_threads=1
ac lin 1 1e5 1e5
let unit_capacitance = -imag(i(vunit))/(2*pi*1e5)
print unit_capacitance
.endc
.end
";

#[test]
fn rhigh_capacitance_to_bn_matches_a_hand_ac_run() {
    let tables = tables();
    let passives = tables.passives("tt", 27).unwrap();
    let run = hand_run("rhigh_to_bn", RHIGH_TO_BN);
    close("rhigh to bn", passives.rhigh_substrate_f(1.0, 60.0), run["unit_capacitance"], 0.02);
    assert!(run["unit_capacitance"] > 1e-15 && run["unit_capacitance"] < 1e-13);
}

// BAD TABLES
fn refused(text: &str, says: &str) {
    let error = format!("{:#}", Table::parse(text).unwrap_err());
    assert!(error.contains(says), "{error}");
}

/// The text with one field of one line replaced.
fn with_field(text: &str, line: usize, column: usize, value: &str) -> String {
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let mut fields: Vec<String> = lines[line].split(',').map(str::to_string).collect();
    fields[column] = value.to_string();
    lines[line] = fields.join(",");
    lines.join("\n")
}

#[test]
fn cut_garbled_and_void_tables_are_refused() {
    let text = table_text("sg13_hv_pmos_tt_27");
    assert!(Table::parse(&text).is_ok());
    let lines: Vec<&str> = text.lines().collect();

    // cut at a line and within one
    refused(&lines[..lines.len() - 1].join("\n"), "cut or incomplete");
    refused(&text[..text.len() - 30], "line");

    // garbled, NaN, infinite and negative
    refused(&with_field(&text, 100, 4, "5.0e-6x"), "not a number");
    refused(&with_field(&text, 100, 4, "NaN"), "NaN");
    refused(&with_field(&text, 100, 8, "inf"), "inf");
    refused(&with_field(&text, 50, 3, "-1.0e-9"), "not positive");

    // a row given twice in place of another
    let mut twice = lines.clone();
    twice[51] = lines[50];
    refused(&twice.join("\n"), "given twice");

    // wrong columns, no rows, nothing
    refused(&text.replacen("gm_over_id", "gm_id", 1), "columns");
    refused(&lines[..2].join("\n"), "no rows");
    refused("", "columns");
}

#[test]
fn missing_tables_are_named() {
    let empty = scratch("empty");
    let error = format!("{:#}", Tables::read(&empty).err().unwrap());
    assert!(error.contains("sg13_hv_nmos_tt_-20.csv"), "{error}");
    let error = format!("{:#}", Table::read(&empty.join("none.csv")).unwrap_err());
    assert!(error.contains("none.csv"), "{error}");
}

#[test]
fn bad_passives_are_refused() {
    let text = table_text("passives_tt_27");
    assert!(Passives::parse(&text).is_ok());
    let without = |quantity: &str| {
        let kept = text.lines().filter(|l| !l.starts_with(&format!("{quantity},"))).collect::<Vec<_>>();
        assert_eq!(kept.len() + 1, text.lines().count(), "{quantity} is not in the table once");
        kept.join("\n")
    };
    let line_of = |quantity: &str| text.lines().position(|l| l.starts_with(&format!("{quantity},"))).unwrap();
    let (area, unit) = (line_of("rhigh_area_ff_per_um2"), line_of("rhigh_unit_ff"));
    for (bad, says) in [
        (text.replace("rhigh_sheet_ohm", "rhigh_sheet"), "unknown quantity".to_string()),
        (common::changed(&text, "rhigh_unit_ff", "rhigh_unit"), format!("line {}: unknown quantity", unit + 1)),
        (without("cmim_area_ff_per_um2"), "no cmim_area_ff_per_um2".to_string()),
        (without("rhigh_area_ff_per_um2"), "no rhigh_area_ff_per_um2".to_string()),
        (without("rhigh_perimeter_ff_per_um"), "no rhigh_perimeter_ff_per_um".to_string()),
        (without("rhigh_heads_ff_per_um"), "no rhigh_heads_ff_per_um".to_string()),
        (without("rhigh_unit_ff"), "no rhigh_unit_ff".to_string()),
        (with_field(&text, 2, 1, "1.36e3x"), "not a number".to_string()),
        (with_field(&text, 2, 1, "NaN"), "NaN".to_string()),
        (with_field(&text, area, 1, "9.0e-2x"), format!("line {}: rhigh_area_ff_per_um2 is \"9.0e-2x\", not a number", area + 1)),
        (with_field(&text, unit, 1, "inf"), format!("line {}: rhigh_unit_ff is inf", unit + 1)),
        (with_field(&text, 3, 1, "-0.08"), "below zero".to_string()),
        (with_field(&text, unit, 1, "-1.0e-3"), format!("line {}: rhigh_unit_ff is -0.001, below zero", unit + 1)),
        (format!("{text}rhigh_sheet_ohm,1.0e3,again\n"), "given twice".to_string()),
        (text.replacen("quantity,value,meaning", "quantity,value", 1), "columns".to_string()),
    ] {
        let error = format!("{:#}", Passives::parse(&bad).unwrap_err());
        assert!(error.contains(&says), "{says}: {error}");
    }
}

// NGSPICE OUTPUT
#[test]
fn sweep_output_and_logs_are_read_strictly() {
    let good = " v-sweep  a  b  v-sweep\n 0.0 1.0 2.0 0.0\n 0.1 1.5 2.5 0.1\n";
    let columns = read_columns(good).unwrap();
    assert_eq!(columns["b"], [2.0, 2.5]);
    assert!(read_columns("").is_err());
    assert!(read_columns(" a b\n 1.0\n").is_err());
    assert!(read_columns(" a b\n 1.0 x\n").is_err());
    assert_eq!(log_errors("Circuit: x\nError: unknown subckt: xm1\n").len(), 1);
    assert!(log_errors("Circuit: x\nNo. of Data Rows : 331\n").is_empty());
}
