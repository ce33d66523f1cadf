mod common;

use common::changed;
use mesquite::inputs::spec::Spec;
use std::path::{Path, PathBuf};

const SPEC: &str = include_str!("../spec/ldo.toml");
const LIMITS: &str = include_str!("../signoff/ldo.limits.toml");

fn fails(spec: &str, limits: &str, names: &[&str]) {
    let error = Spec::parse(spec, limits).err().expect("the spec was read");
    let message = format!("{error:#}");
    for name in names {
        assert!(message.contains(name), "{name:?} is not in: {message}");
    }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
}

fn scratch(case: &str) -> PathBuf {
    common::scratch(&format!("spec/{case}"))
}

const PM_NOLOAD: &str = r#"[[row]]
name = "pm_noload_deg"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = { vdd = [1.5, 3.3], iload = "0" }
about = "phase margin by the same probe with no load"

"#;

const DROPOUT: &str = r#"name = "dropout_mv"
figure = "dropout.dropout_mv"
max = 200
unit = "mV"
at = { iload = "1m" }"#;

const CORNERS: &str = r#"[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
res = "wcs"
cap = "wcs"
vdd = 1.5
temp = -20

[[corner]]
name = "fast_hot"
process = "ff"
res = "bcs"
cap = "bcs"
vdd = 3.3
temp = 85
"#;

// COMMITTED FILES

#[test]
fn committed_spec_passes_its_lock() {
    let spec = Spec::parse(SPEC, LIMITS).unwrap();
    assert_eq!(spec.name, "ldo");
    assert_eq!(spec.kit, "ihp-sg13g2");
    assert_eq!(spec.limits, Path::new("signoff/ldo.limits.toml"));
    assert!(close(spec.output_target_v().unwrap(), 1.2));
    assert!(close(spec.ranges.load_a[0], 50e-6));
    assert!(close(spec.ranges.load_a[1], 1e-3));
    assert_eq!(spec.ranges.input_v, [1.5, 3.3]);
    assert_eq!(spec.ranges.temp_c, [-20.0, 85.0]);
    assert!(close(spec.design.vref_v, 0.5));
    assert!(close(spec.design.ibias_a, 1e-6));
    assert!(close(spec.design.cout_f, 100e-12));
    assert_eq!(spec.rows.len(), 28);

    let pm = spec.row("pm_deg").unwrap();
    assert_eq!(pm.min, Some(45.0));
    assert_eq!(pm.max, None);
    assert_eq!(pm.at["iload"].len(), 3);
    assert!(close(pm.at["iload"][1], 200e-6));
    assert_eq!(spec.row("iq_ua_mc").unwrap().samples, Some(30));
    assert!(spec.row("psrr_db").unwrap().stretch);
    assert!(!spec.row("output_v").unwrap().stretch);
    assert!(spec.row("noise_uv").is_err());
}

#[test]
fn committed_spec_reads_from_the_project() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let spec = Spec::read(&root.join("spec/ldo.toml"), root).unwrap();
    assert_eq!(spec.rows.len(), 28);
}

// LIMITS

#[test]
fn limit_past_or_short_of_the_lock_fails() {
    let iq = "name = \"iq_ua\"\nfigure = \"dc.iq_ua\"\nmax = 15\n";
    for max in ["15.001", "14.999"] {
        let spec = changed(SPEC, iq, &iq.replace("15", max));
        fails(&spec, LIMITS, &["row iq_ua", "max", max]);
    }

    let pm = "name = \"pm_deg\"\nfigure = \"loop.pm_deg\"\nmin = 45\n";
    fails(&changed(SPEC, pm, &pm.replace("45", "44.999")), LIMITS, &["row pm_deg", "min", "44.999"]);
}

#[test]
fn limit_on_one_side_only_fails() {
    let iq = "name = \"iq_ua\"\nfigure = \"dc.iq_ua\"\nmax = 15\n";
    fails(&changed(SPEC, iq, &format!("{iq}min = 0\n")), LIMITS, &["row iq_ua", "min"]);

    let pm = "figure = \"loop.pm_deg\"\nmin = 45\nunit = \"deg\"\nat = { vdd = [1.5, 3.3], iload = [";
    let without = changed(SPEC, pm, &pm.replace("min = 45\n", ""));
    fails(&without, LIMITS, &["row pm_deg", "min is not set here but 45"]);
}

// ROWS

#[test]
fn missing_row_fails() {
    fails(&changed(SPEC, PM_NOLOAD, ""), LIMITS, &["spec row pm_noload_deg is missing"]);
}

#[test]
fn extra_row_fails() {
    let extra = PM_NOLOAD.replace("pm_noload_deg", "pm_cold_deg");
    fails(&format!("{SPEC}\n{extra}"), LIMITS, &["spec row pm_cold_deg", "signoff/ldo.limits.toml"]);
}

#[test]
fn twice_written_row_fails() {
    fails(&format!("{SPEC}\n{PM_NOLOAD}"), LIMITS, &["spec row pm_noload_deg appears twice"]);
}

#[test]
fn unknown_key_fails() {
    let in_row = changed(SPEC, "name = \"output_v\"\n", "name = \"output_v\"\ncell = \"ldo\"\n");
    fails(&in_row, LIMITS, &["cell"]);

    let at_top = changed(SPEC, "name = \"ldo\"\n", "name = \"ldo\"\nowner = \"analog\"\n");
    fails(&at_top, LIMITS, &["owner"]);

    let in_design = changed(SPEC, "vref_v = 0.5\n", "vref_v = 0.5\nvref_tc = 0\n");
    fails(&in_design, LIMITS, &["vref_tc"]);
}

#[test]
fn changed_row_fields_fail() {
    let iq = "unit = \"uA\"\nat = { vdd = [1.5, 3.3]";
    let unit = changed(SPEC, iq, &iq.replace("uA", "nA"));
    fails(&unit, LIMITS, &["row iq_ua", "unit is nA here but uA"]);

    let figure = changed(SPEC, "figure = \"psrr.psrr_db\"", "figure = \"ac.psrr_db\"");
    fails(&figure, LIMITS, &["row psrr_db", "figure"]);

    let dropout = "unit = \"mV\"\nsamples = 30\nat = { iload";
    let samples = changed(SPEC, dropout, &dropout.replace("30", "20"));
    fails(&samples, LIMITS, &["row dropout_mv_mc", "samples is 20 here but 30"]);

    let stretch = changed(SPEC, "unit = \"um2\"\nstretch = true\n", "unit = \"um2\"\n");
    fails(&stretch, LIMITS, &["row core_area_um2", "stretch"]);

    let kit = changed(SPEC, "kit = \"ihp-sg13g2\"", "kit = \"ihp-sg13g2-next\"");
    fails(&kit, LIMITS, &["kit is ihp-sg13g2-next here"]);
}

// CONDITIONS

#[test]
fn changed_condition_fails() {
    let two = changed(SPEC, DROPOUT, &DROPOUT.replace("1m", "2m"));
    fails(&two, LIMITS, &["row dropout_mv", "at iload is \"2m\" here but \"1m\""]);

    let pm = "iload = [\"50u\", \"200u\", \"1m\"]";
    fails(&changed(SPEC, pm, "iload = [\"50u\", \"1m\"]"), LIMITS, &["row pm_deg", "at iload"]);
    fails(&changed(SPEC, pm, "iload = [\"50u\", \"1m\", \"200u\"]"), LIMITS, &["row pm_deg", "at iload"]);
}

#[test]
fn condition_on_one_side_only_fails() {
    let startup = "max = 30\nunit = \"us\"\nat = { vdd = [1.5, 3.3], rload = [\"1.2k\", \"24k\"] }";
    let without = changed(SPEC, startup, "max = 30\nunit = \"us\"\nat = { vdd = [1.5, 3.3] }");
    fails(&without, LIMITS, &["row startup_settle_us", "at rload is not set here"]);

    let mc = "samples = 30\nat = { vdd = [1.5, 3.3] }\nabout = \"load-step undershoot";
    let with = changed(SPEC, mc, "samples = 30\nat = { vdd = [1.5, 3.3], temp = 27 }\nabout = \"load-step undershoot");
    fails(&with, LIMITS, &["row undershoot_mv_mc", "at temp is 27 here but not set"]);
}

#[test]
fn condition_in_other_units_passes() {
    let spec = Spec::parse(&SPEC.replace("\"1m\"", "\"1000u\""), LIMITS).unwrap();
    assert!(close(spec.ranges.load_a[1], 1e-3));
    assert!(close(spec.row("dropout_mv").unwrap().at["iload"][0], 1e-3));

    let startup = SPEC.replace("\"1.2k\"", "1200");
    Spec::parse(&startup, LIMITS).unwrap();
}

#[test]
fn garbled_condition_fails() {
    let garbled = changed(SPEC, DROPOUT, &DROPOUT.replace("1m", "1x"));
    fails(&garbled, LIMITS, &["row dropout_mv", "at iload", "1x"]);
}

// RANGES

#[test]
fn input_range_off_at_either_end_fails() {
    for range in ["[1.49, 3.3]", "[1.51, 3.3]", "[1.5, 3.29]", "[1.5, 3.31]"] {
        let spec = changed(SPEC, "input_v = [1.5, 3.3]", &format!("input_v = {range}"));
        fails(&spec, LIMITS, &["ranges.input_v"]);
    }
}

#[test]
fn temperature_range_off_fails() {
    for range in ["[-25, 85]", "[-20, 125]"] {
        let spec = changed(SPEC, "temp_c = [-20, 85]", &format!("temp_c = {range}"));
        fails(&spec, LIMITS, &["ranges.temp_c"]);
    }
}

#[test]
fn load_range_off_at_either_end_fails() {
    for range in ["[\"40u\", \"1m\"]", "[\"50u\", \"2m\"]", "[\"0\", \"1m\"]", "[\"50u\", \"200u\"]"] {
        let spec = changed(SPEC, "\nload = [\"50u\", \"1m\"]", &format!("\nload = {range}"));
        fails(&spec, LIMITS, &["ranges.load"]);
    }
}

#[test]
fn reordered_corners_give_the_same_span() {
    let typical = &CORNERS[..CORNERS.find("[[corner]]\nname = \"slow_cold\"").unwrap()];
    let slow_cold = &CORNERS[typical.len()..CORNERS.find("[[corner]]\nname = \"fast_hot\"").unwrap()];
    let fast_hot = format!("{}\n", &CORNERS[typical.len() + slow_cold.len()..]);

    // Corners beyond the rows' supplies, so that the corners set the span
    let wide_slow = slow_cold.replace("vdd = 1.5", "vdd = 1.4");
    let wide_fast = fast_hot.replace("vdd = 3.3", "vdd = 3.6");
    let wide_spec = changed(SPEC, "input_v = [1.5, 3.3]", "input_v = [1.4, 3.6]");

    for (spec, slow_cold, fast_hot, input_v) in [
        (SPEC.to_string(), slow_cold.to_string(), fast_hot.clone(), [1.5, 3.3]),
        (wide_spec, wide_slow, wide_fast, [1.4, 3.6]),
    ] {
        for order in [
            format!("{fast_hot}{typical}{slow_cold}"),
            format!("{slow_cold}{typical}{fast_hot}"),
            format!("{typical}{fast_hot}{slow_cold}"),
        ] {
            let limits = changed(LIMITS, CORNERS, &order);
            let read = Spec::parse(&spec, &limits).unwrap();
            assert_eq!(read.ranges.input_v, input_v);
            assert_eq!(read.ranges.temp_c, [-20.0, 85.0]);
        }
    }

    // Supply lists written high to low on both sides
    let spec = SPEC.replace("vdd = [1.5, 3.3]", "vdd = [3.3, 1.5]");
    let limits = LIMITS.replace("vdd = [1.5, 3.3]", "vdd = [3.3, 1.5]");
    assert_eq!(Spec::parse(&spec, &limits).unwrap().ranges.input_v, [1.5, 3.3]);
}

#[test]
fn corners_widen_the_input_range() {
    let limits = changed(LIMITS, "vdd = 3.3\ntemp = 85", "vdd = 3.6\ntemp = 85");
    fails(SPEC, &limits, &["ranges.input_v", "3.6"]);

    let spec = changed(SPEC, "input_v = [1.5, 3.3]", "input_v = [1.5, 3.6]");
    assert_eq!(Spec::parse(&spec, &limits).unwrap().ranges.input_v, [1.5, 3.6]);
}

// DESIGN

#[test]
fn garbled_design_value_fails() {
    fails(&changed(SPEC, "ibias = \"1u\"", "ibias = \"1x\""), LIMITS, &["design.ibias", "1x"]);
    fails(&changed(SPEC, "cout = \"100p\"", "cout = \"\""), LIMITS, &["design.cout"]);
}

#[test]
fn design_value_not_positive_fails() {
    fails(&changed(SPEC, "vref_v = 0.5", "vref_v = 0"), LIMITS, &["design.vref_v"]);
    fails(&changed(SPEC, "cout = \"100p\"", "cout = \"-100p\""), LIMITS, &["design.cout"]);
    fails(&changed(SPEC, "ibias = \"1u\"", "ibias = nan"), LIMITS, &["design.ibias"]);
    fails(&changed(SPEC, "ibias = \"1u\"", "ibias = inf"), LIMITS, &["design.ibias"]);
}

#[test]
fn reference_at_or_above_the_output_fails() {
    fails(&changed(SPEC, "vref_v = 0.5", "vref_v = 1.2"), LIMITS, &["design.vref_v", "output target"]);
}

// FILES AND TEXT

#[test]
fn missing_spec_file_fails_naming_it() {
    let folder = scratch("missing_spec");
    let path = folder.join("spec/ldo.toml");
    let error = Spec::read(&path, &folder).err().expect("a missing spec was read");
    let message = format!("{error:#}");
    assert!(message.contains(&path.display().to_string()), "{message}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn missing_limits_file_fails_naming_it() {
    let folder = scratch("missing_limits");
    std::fs::create_dir_all(folder.join("spec")).unwrap();
    let path = folder.join("spec/ldo.toml");
    std::fs::write(&path, SPEC).unwrap();
    let error = Spec::read(&path, &folder).err().expect("a missing lock was read");
    let message = format!("{error:#}");
    let limits = folder.join("signoff/ldo.limits.toml");
    assert!(message.contains(&limits.display().to_string()), "{message}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn failed_check_in_a_file_names_the_file_and_row() {
    let folder = scratch("failed_check");
    std::fs::create_dir_all(folder.join("spec")).unwrap();
    std::fs::create_dir_all(folder.join("signoff")).unwrap();
    let path = folder.join("spec/ldo.toml");
    std::fs::write(&path, changed(SPEC, PM_NOLOAD, "")).unwrap();
    std::fs::write(folder.join("signoff/ldo.limits.toml"), LIMITS).unwrap();
    let error = Spec::read(&path, &folder).err().expect("a short spec was read");
    let message = format!("{error:#}");
    assert!(message.contains(&path.display().to_string()), "{message}");
    assert!(message.contains("pm_noload_deg"), "{message}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn garbled_toml_fails() {
    fails(&changed(SPEC, "[design]", "[design"), LIMITS, &["in the spec"]);
    fails(&changed(SPEC, "vref_v = 0.5", "vref_v = \"0.5"), LIMITS, &["in the spec"]);
    fails(SPEC, &changed(LIMITS, "kit = \"ihp-sg13g2\"", "kit = ihp-sg13g2"), &["in the locked limits"]);
    fails(&changed(SPEC, "temp_c = [-20, 85]", "temp_c = [-20]"), LIMITS, &["in the spec"]);
}
