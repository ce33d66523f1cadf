mod common;

use common::{changed, scratch};
use mesquite::compare::{self, spice_number, Comparison, Verdict};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const PREDICTION: &str = r#"vout_v = 1.2
fb_capacitance_ff = 181.6
feedforward_phase_error_deg = 1.463
half_width_dropout_mv = 317.6
vout_per_vref = 2.4
line_mv_per_v = 0.00000001264
load_mv_per_ma = 0.00000221

[[share_loop]]
corner = "tt 27 C"
vin = 1.5
load_ua = 50.0
gain_per_tail = 1044.0
steering_left = 1.0
sigma = 67.45
three_sigma = 202.4

[[corner]]
name = "typical"
process = "tt"
temp = 27
vin = 1.8
dropout_mv = 100.0

[[corner.input]]
vin = 1.5
iq_ua = 3.0

[[corner.input.load]]
load_ua = 0.0
ugf_hz = 20000.0
pm_deg = 60.0
least_phase_deg = -160.0
local_hz = 318000.0
doublet_hz = 1878.0

[[corner.input.load]]
load_ua = 50.0
ugf_hz = 150000.0
pm_deg = 75.0
least_phase_deg = -130.0
local_hz = 4420000.0
doublet_hz = 14520.0

[[corner.input]]
vin = 1.8
iq_ua = 3.2

[[corner.input.load]]
load_ua = 0.0
ugf_hz = 17580.0
pm_deg = 59.83
least_phase_deg = -161.0
local_hz = 318000.0
doublet_hz = 1878.0

[[corner.load_step]]
vin = 1.5
undershoot_mv = 40.0
release_peak_v = 1.23
release_min_v = 1.19

[[corner.load_ramp]]
vin = 1.5
peak_v = 1.207
min_v = 1.191

[[corner.line_step]]
load_ua = 50.0
peak_v = 1.22
dip_v = 1.18

[[corner.startup]]
vin = 1.5
rload_kohm = 24.0
peak_v = 1.21
settle_us = 20.0
"#;

const REPORT: &str = r#"{"verdict": "OPEN", "checks": {"drc": {"status": "pass", "items": []}, "spec": {"status": "open", "items": [{"name": "pm_deg", "status": "fail"}]}}}"#;

const VALUES: &str = "row,where,value,unit,netlist
output_v,typical iload=50u vdd=1.5,1.2,V,schematic
dropout_mv,typical iload=1m,100,mV,schematic
dropout_mv_mc,typical iload=1m sample 1,130,mV,schematic
iq_ua,typical iload=0 vdd=1.5,3.0,uA,schematic
iq_ua_mc,typical iload=0 vdd=3.3 sample 2,9.9,uA,schematic
pm_deg,typical iload=50u vdd=1.5,75,deg,schematic
pm_noload_deg,typical iload=0 vdd=1.5,60,deg,schematic
undershoot_mv,typical vdd=1.5,40,mV,schematic
undershoot_mv_mc,typical sample 3,45,mV,schematic
load_release_peak_v,typical vdd=1.5,1.23,V,schematic
load_release_min_v,typical vdd=1.5,1.19,V,schematic
load_ramp_peak_v,typical vdd=1.5,1.209,V,schematic
load_ramp_peak_v_mc,typical vdd=1.5 sample 4,1.5019,V,schematic
load_ramp_min_v,typical vdd=1.5,1.188,V,schematic
line_step_peak_v,typical iload=50u,1.22,V,schematic
line_step_min_v,typical iload=50u,1.18,V,schematic
startup_peak_v,typical rload=24k vdd=1.5,1.21,V,schematic
startup_settle_us,typical rload=24k vdd=1.5,20,us,schematic
";

const PENDING: &str = "# OPEN ITEMS

ldo:spec:pm_deg                 not yet measured on the extracted regulator
build:part:layout_generator     only two cells are drawn
";

/// One sign-off run as compare reads it, with the prediction and the pending list beside it.
struct Case {
    prediction: String,
    report: Option<String>,
    values: Option<String>,
    /// Each loop run's folder name and the text of its run.log.
    runs: Vec<(String, String)>,
    pending: String,
}

impl Case {
    fn new() -> Case {
        Case {
            prediction: PREDICTION.to_string(),
            report: Some(REPORT.to_string()),
            values: Some(VALUES.to_string()),
            runs: vec![
                ("typical_iload_0_vdd_1.5".to_string(), "Note: No compatibility mode selected!\nugf_hz = 2.0000e+04\nphase_min_deg = -1.6000e+02\n".to_string()),
                ("typical_iload_50u_vdd_1.5".to_string(), "\nNo. of Data Rows : 1\nugf_hz = 1.5000e+05\nphase_min_deg = -1.3000e+02\n".to_string()),
                ("typical_iload_50u_vdd_1.8_sample_1".to_string(), "a mismatch run, never read\n".to_string()),
            ],
            pending: PENDING.to_string(),
        }
    }

    fn with_run(mut self, name: &str, log: &str) -> Case {
        self.runs.retain(|(n, _)| n != name);
        self.runs.push((name.to_string(), log.to_string()));
        self
    }

    fn with_pending(mut self, row: &str) -> Case {
        self.pending += row;
        self
    }

    /// Writes the case into its own folder and returns the folder.
    fn write(&self, name: &str) -> PathBuf {
        let folder = scratch(&format!("compare_{name}"));
        let spec = folder.join("signoff/spec");
        std::fs::create_dir_all(&spec).unwrap();
        std::fs::write(folder.join("prediction.toml"), &self.prediction).unwrap();
        std::fs::write(folder.join("pending"), &self.pending).unwrap();
        if let Some(report) = &self.report {
            std::fs::write(folder.join("signoff/report.json"), report).unwrap();
        }
        if let Some(values) = &self.values {
            std::fs::write(spec.join("values.csv"), values).unwrap();
        }
        for (run, log) in &self.runs {
            std::fs::create_dir_all(spec.join("loop").join(run)).unwrap();
            std::fs::write(spec.join("loop").join(run).join("run.log"), log).unwrap();
        }
        folder
    }

    fn compare(&self, name: &str) -> anyhow::Result<Comparison> {
        let folder = self.write(name);
        compare::run(&folder.join("prediction.toml"), &folder.join("signoff/report.json"), &folder.join("pending"))
    }

    fn judged(&self, name: &str) -> Comparison {
        self.compare(name).unwrap()
    }

    fn error(&self, name: &str) -> String {
        match self.compare(name) {
            Ok(comparison) => panic!("{name} was judged: {}", comparison.verdict_line()),
            Err(error) => format!("{error:#}"),
        }
    }
}

fn verdict_of<'a>(comparison: &'a Comparison, figure: &str) -> &'a Verdict {
    &comparison.pairs.iter().find(|p| p.point.figure == figure).unwrap().verdict
}

/// The case with the dropout predicted and simulated as given.
fn dropout(predicted: &str, simulated: &str) -> Case {
    let mut case = Case::new();
    case.prediction = changed(PREDICTION, "dropout_mv = 100.0", &format!("dropout_mv = {predicted}"));
    case.values = Some(changed(VALUES, "1m,100,mV", &format!("1m,{simulated},mV")));
    case
}

// FACTOR
#[test]
fn equal_figures_pass() {
    let comparison = Case::new().judged("equal");
    assert_eq!(comparison.pairs.len(), 17, "{}", comparison.table());
    assert!(comparison.pairs.iter().all(|p| p.verdict == Verdict::Within), "{}", comparison.table());
    assert!(!comparison.failed());
    assert_eq!(comparison.verdict_line(), "compare: PASS, 17 pairs within 1.5");
    assert_eq!(comparison.spec_status, "open");
}

#[test]
fn ratio_just_past_the_factor_fails_above_and_below() {
    for simulated in ["150.01", "66.66"] {
        let comparison = dropout("100.0", simulated).judged("just_past");
        assert_eq!(*verdict_of(&comparison, "dropout_mv"), Verdict::Beyond, "{simulated}");
        assert!(comparison.failed());
        let failures = comparison.failures().join("\n");
        assert!(failures.contains("dropout_mv at typical") && failures.contains("beyond a factor of 1.5"), "{failures}");
        assert!(comparison.verdict_line().starts_with("compare: FAIL, 1 of 17 pairs failed"), "{}", comparison.verdict_line());
    }
}

#[test]
fn ratio_just_inside_the_factor_passes_above_and_below() {
    for simulated in ["149.99", "150", "66.67"] {
        let comparison = dropout("100.0", simulated).judged("just_inside");
        assert_eq!(*verdict_of(&comparison, "dropout_mv"), Verdict::Within, "{simulated}");
        assert!(!comparison.failed(), "{simulated}");
    }
}

#[test]
fn unequal_pairs_are_judged_alike_in_both_orders() {
    for (predicted, simulated) in [("100.0", "200"), ("200.0", "100")] {
        let comparison = dropout(predicted, simulated).judged("unequal_far");
        assert_eq!(*verdict_of(&comparison, "dropout_mv"), Verdict::Beyond, "{predicted} against {simulated}");
    }
    for (predicted, simulated) in [("100.0", "140"), ("140.0", "100")] {
        let comparison = dropout(predicted, simulated).judged("unequal_near");
        assert_eq!(*verdict_of(&comparison, "dropout_mv"), Verdict::Within, "{predicted} against {simulated}");
    }
}

#[test]
fn values_that_are_not_finite_and_positive_fail_even_when_listed() {
    for simulated in ["-100", "0", "NaN", "inf"] {
        let comparison = dropout("100.0", simulated).with_pending("build:part:compare    predictions are rough\n").judged("not_positive");
        assert_eq!(*verdict_of(&comparison, "dropout_mv"), Verdict::Invalid, "{simulated}");
        assert!(comparison.failed(), "{simulated}");
    }
    let comparison = dropout("-100.0", "-100").judged("both_negative");
    assert_eq!(*verdict_of(&comparison, "dropout_mv"), Verdict::Invalid);
}

// MISSING AND GARBLED INPUTS
#[test]
fn missing_report_is_an_error() {
    let mut case = Case::new();
    case.report = None;
    let error = case.error("no_report");
    assert!(error.contains("reading the sign-off report") && error.contains("signoff/report.json"), "{error}");
}

#[test]
fn report_without_its_spec_check_is_an_error() {
    let reports = [
        r#"{"checks": {"drc": {"status": "pass", "items": []}}}"#,
        r#"{"checks": {"spec": {"status": "open"}}}"#,
        r#"{"checks": {"spec": {"items": []}}}"#,
        r#"{"checks": {"spec": "open"}}"#,
    ];
    for report in reports {
        let mut case = Case::new();
        case.report = Some(report.to_string());
        let error = case.error("no_spec_check");
        assert!(error.contains("holds no checks.spec") && error.contains("signoff/report.json"), "{error}");
    }
    let mut case = Case::new();
    case.report = Some(REPORT[..40].to_string());
    let error = case.error("garbled_report");
    assert!(error.contains("in the sign-off report") && error.contains("signoff/report.json"), "{error}");
}

#[test]
fn missing_values_are_an_error() {
    let mut case = Case::new();
    case.values = None;
    let error = case.error("no_values");
    assert!(error.contains("reading the sign-off values") && error.contains("values.csv"), "{error}");
}

#[test]
fn values_without_phase_margin_rows_are_an_error_even_when_listed() {
    let mut case = Case::new().with_pending("build:part:compare    predictions are rough\n");
    let values: String = VALUES.lines().filter(|l| !l.starts_with("pm_")).map(|l| format!("{l}\n")).collect();
    case.values = Some(values);
    let error = case.error("no_pm_rows");
    assert!(error.contains("holds no simulated pm_deg"), "{error}");
}

#[test]
fn loop_log_without_its_ugf_line_is_an_error() {
    let logs = [
        "Note: No compatibility mode selected!\nphase_min_deg = -130\n",
        "  ugf_hz = 1.5000e+05\nphase_min_deg = -130\n",
        "ugf_hz=1.5000e+05\nphase_min_deg = -130\n",
        "ugf_hz = 1.5000e+05\nugf_hz = 1.6000e+05\nphase_min_deg = -130\n",
    ];
    for log in logs {
        let error = Case::new().with_run("typical_iload_50u_vdd_1.5", log).error("no_ugf_line");
        assert!(error.contains("typical_iload_50u_vdd_1.5/run.log"), "{error}");
        assert!(error.contains("ugf_hz = NUMBER"), "{log:?}: {error}");
    }
    for log in ["ugf_hz = 1.5000e+05\n", "ugf_hz = 1.5000e+05\nphase_min_deg = -130\nphase_min_deg = -131\n"] {
        let error = Case::new().with_run("typical_iload_50u_vdd_1.5", log).error("no_phase_line");
        assert!(error.contains("phase_min_deg = NUMBER"), "{log:?}: {error}");
    }
    let mut case = Case::new();
    case.runs.clear();
    let error = case.error("no_loop_runs");
    assert!(error.contains("reading the loop runs"), "{error}");
    case.runs.push(("typical_iload_50u_vdd_1.8_sample_1".to_string(), "ugf_hz = 1.5e+05\nphase_min_deg = -130\n".to_string()));
    let error = case.error("only_samples");
    assert!(error.contains("holds no simulated ugf_hz"), "{error}");
}

#[test]
fn numbers_that_do_not_parse_are_errors() {
    let mut case = Case::new();
    case.values = Some(changed(VALUES, "1m,100,mV", "1m,1O0,mV"));
    let error = case.error("bad_value");
    assert!(error.contains("line 3") && error.contains("\"1O0\" is not a number"), "{error}");

    let mut case = Case::new();
    case.values = Some(changed(VALUES, "iload=50u vdd=1.5,75", "iload=50q vdd=1.5,75"));
    let error = case.error("bad_load");
    assert!(error.contains("\"50q\" is not a number"), "{error}");

    let error = Case::new().with_run("typical_iload_50u_vdd_1.5", "ugf_hz = 1.5e+05 Hz\nphase_min_deg = -130\n").error("bad_ugf");
    assert!(error.contains("\"1.5e+05 Hz\" is not a number"), "{error}");

    let error = Case::new().with_run("typical_iload_50x_vdd_1.5", "ugf_hz = 1.5e+05\n").error("bad_run_load");
    assert!(error.contains("typical_iload_50x_vdd_1.5") && error.contains("\"50x\" is not a number"), "{error}");
}

#[test]
fn spice_numbers_read_with_their_suffixes() {
    let cases = [("0", 0.0), ("1.5", 1.5), ("50u", 50e-6), ("1m", 1e-3), ("1M", 1e-3), ("2meg", 2e6), ("3k", 3e3), ("4g", 4e9), ("5n", 5e-9), ("6p", 6e-12), ("7f", 7e-15)];
    for (text, value) in cases {
        let read = spice_number(text).unwrap();
        assert!((read - value).abs() <= 1e-12 * value.abs(), "{text}: {read}");
    }
    for text in ["", "u", "5q", "1.5.2", "inf", "nan", "5 u"] {
        assert!(spice_number(text).is_err(), "{text:?} was read");
    }
}

#[test]
fn garbled_lines_are_errors() {
    let cases = [
        ("four_fields", "pm_deg,typical iload=50u vdd=1.5,75,deg,schematic", "pm_deg,typical iload=50u vdd=1.5,75,deg", "found record with 4 fields"),
        ("no_corner", "pm_deg,typical iload=50u vdd=1.5,75", "pm_deg,,75", "no corner"),
        ("unknown_key", "pm_deg,typical iload=50u vdd=1.5,75", "pm_deg,typical iload=50u vdd=1.5 rout=24k,75", "rout is none of vdd, iload and rload"),
        ("twice", "pm_deg,typical iload=50u vdd=1.5,75", "pm_deg,typical iload=50u vdd=1.5 vdd=3.3,75", "vdd is given twice"),
        ("unit", "75,deg", "75,rad", "pm_deg is in \"rad\", not deg"),
        ("header", "row,where,value,unit,netlist", "row,where,value,netlist,unit", "the columns are"),
    ];
    for (name, from, to, says) in cases {
        let mut case = Case::new();
        case.values = Some(changed(VALUES, from, to));
        let error = case.error(name);
        assert!(error.contains(says) && error.contains("values.csv"), "{name}: {error}");
    }

    let error = Case::new().with_run("typical_50u_1.5", "ugf_hz = 1.5e+05\n").error("bad_run_name");
    assert!(error.contains("is not named CORNER_iload_LOAD_vdd_VDD"), "{error}");

    let error = Case::new().with_pending("build:part:compare\n").error("pending_without_reason");
    assert!(error.contains("line 5 of the pending list") && error.contains("no reason"), "{error}");
}

#[test]
fn missing_pending_list_is_an_error() {
    let case = Case::new();
    let folder = case.write("no_pending");
    std::fs::remove_file(folder.join("pending")).unwrap();
    let error = compare::run(&folder.join("prediction.toml"), &folder.join("signoff/report.json"), &folder.join("pending")).err().unwrap();
    assert!(format!("{error:#}").contains("reading the pending list"), "{error:#}");
}

#[test]
fn prediction_of_the_old_form_is_an_error() {
    let mut case = Case::new();
    case.prediction = changed(PREDICTION, "dropout_mv = 100.0", "dropout_mv = 100.0\niq_ua = 3.0");
    let error = case.error("old_prediction");
    assert!(error.contains("in the prediction") && error.contains("iq_ua"), "{error}");

    let mut case = Case::new();
    case.prediction = changed(PREDICTION, "least_phase_deg = -130.0", "dc_gain_db = 117.4");
    let error = case.error("old_loop_prediction");
    assert!(error.contains("in the prediction") && error.contains("dc_gain_db"), "{error}");
}

// MATCHING
#[test]
fn signoff_point_that_the_prediction_lacks_is_an_error() {
    let mut case = Case::new();
    case.values = Some(VALUES.to_string() + "pm_deg,typical iload=50u vdd=3.3,74,deg,schematic\n");
    let error = case.error("lacking_input");
    assert!(error.contains("pm_deg at typical, 3.3 V, 50 uA, which the prediction lacks"), "{error}");

    let error = Case::new().with_run("slow_cold_iload_50u_vdd_1.5", "ugf_hz = 1.5e+05\nphase_min_deg = -130\n").error("lacking_corner");
    assert!(error.contains("ugf_hz at slow_cold, 1.5 V, 50 uA, which the prediction lacks"), "{error}");

    let mut case = Case::new();
    case.values = Some(changed(VALUES, "iq_ua,typical iload=0 vdd=1.5", "iq_ua,typical iload=50u vdd=1.5"));
    let error = case.error("lacking_load");
    assert!(error.contains("iq_ua at typical, 1.5 V, 50 uA, which the prediction lacks"), "{error}");
}

#[test]
fn point_given_twice_by_the_signoff_is_an_error() {
    let mut case = Case::new();
    case.values = Some(VALUES.to_string() + "pm_deg,typical iload=50u vdd=1.5,76,deg,schematic\n");
    let error = case.error("point_twice");
    assert!(error.contains("holds pm_deg at typical, 1.5 V, 50 uA twice"), "{error}");
}

#[test]
fn solver_prediction_reads_back_at_every_corner_input_and_load() {
    let folder = scratch("compare_solver_prediction");
    let path = folder.join("prediction.toml");
    std::fs::write(&path, toml::to_string(&common::solved().prediction).unwrap()).unwrap();
    let (values, vout) = compare::read_prediction(&path).unwrap();
    assert_eq!(vout, 1.2);
    let count = |figure: &str| values.iter().filter(|v| v.point.figure == figure).count();
    assert_eq!(count("dropout_mv"), 3);
    assert_eq!(count("iq_ua"), 7);
    for figure in ["pm_deg", "ugf_hz", "phase_lag_deg"] {
        assert_eq!(count(figure), 28, "{figure}");
    }
    for figure in ["undershoot_mv", "release_peak_mv", "release_min_mv", "ramp_peak_mv", "ramp_min_mv", "line_step_peak_mv", "line_step_dip_mv"] {
        assert_eq!(count(figure), 6, "{figure}");
    }
    assert_eq!(count("startup_peak_mv"), 12);
    assert_eq!(count("startup_settle_us"), 12);
}

// PENDING ROWS
#[test]
fn listed_miss_is_open() {
    let rows = ["build:part:compare:dropout_mv    dropout is rough\n", "build:part:compare    predictions are rough\n"];
    for row in rows {
        let comparison = dropout("100.0", "160").with_pending(row).judged("listed");
        let key = row.split_whitespace().next().unwrap();
        assert_eq!(*verdict_of(&comparison, "dropout_mv"), Verdict::Open(key.to_string()));
        assert!(!comparison.failed(), "{}", comparison.failures().join("\n"));
        assert_eq!(comparison.verdict_line(), "compare: OPEN, 1 of 17 pairs open on the pending list, 16 within 1.5");
        assert!(comparison.table().contains(&format!("open ({key})")), "{}", comparison.table());
    }
}

#[test]
fn miss_listed_under_another_figure_fails() {
    let comparison = dropout("100.0", "160").with_pending("build:part:compare:ugf_hz    the loop is rough\n").judged("other_figure");
    assert_eq!(*verdict_of(&comparison, "dropout_mv"), Verdict::Beyond);
    assert!(comparison.failed());
}

#[test]
fn listing_row_with_nothing_under_it_fails() {
    for row in ["build:part:compare:ugf_hz    the loop is rough\n", "build:part:compare    predictions are rough\n", "build:part:compare:gain_db    no such figure\n"] {
        let comparison = Case::new().with_pending(row).judged("stale_row");
        assert!(comparison.failed(), "{row}");
        let key = row.split_whitespace().next().unwrap();
        assert!(comparison.failures().iter().any(|l| l.contains(key) && l.contains("remove the row")), "{:?}", comparison.failures());
        assert!(comparison.verdict_line().contains("1 pending rows to remove"), "{}", comparison.verdict_line());
    }
}

// EXCURSIONS AND THE LEAST PHASE
/// The case with the release peak predicted and simulated as given, in V.
fn release_peak(predicted: &str, simulated: &str) -> Case {
    let mut case = Case::new();
    case.prediction = changed(PREDICTION, "release_peak_v = 1.23", &format!("release_peak_v = {predicted}"));
    case.values = Some(changed(VALUES, "load_release_peak_v,typical vdd=1.5,1.23,V", &format!("load_release_peak_v,typical vdd=1.5,{simulated},V")));
    case
}

#[test]
fn excursions_are_taken_from_the_target_output() {
    let comparison = Case::new().judged("excursions");
    let pair = |figure: &str| comparison.pairs.iter().find(|p| p.point.figure == figure).unwrap();
    close_to(pair("release_peak_mv").simulated, 30.0);
    close_to(pair("release_min_mv").simulated, 10.0);
    close_to(pair("line_step_peak_mv").simulated, 20.0);
    close_to(pair("line_step_dip_mv").simulated, 20.0);
    close_to(pair("startup_peak_mv").simulated, 10.0);
    close_to(pair("ramp_peak_mv").simulated, 9.0);
    close_to(pair("ramp_min_mv").simulated, 12.0);
    close_to(pair("ramp_peak_mv").predicted, 7.0);
    close_to(pair("ramp_min_mv").predicted, 9.0);
    assert_eq!(pair("ramp_peak_mv").point.vin, Some(1.5));
    assert_eq!(pair("startup_peak_mv").point.rload_kohm, Some(24.0));
    assert_eq!(pair("undershoot_mv").point.vin, Some(1.5));
    assert_eq!(pair("line_step_peak_mv").point.load_ua, Some(50.0));
}

fn close_to(value: f64, expected: f64) {
    assert!((value - expected).abs() < 1e-9, "{value} against {expected}");
}

#[test]
fn excursions_within_the_floor_agree_in_both_orders() {
    // 30 mV against 25.1 mV is inside the factor and inside the floor, and 6 mV against 1.1 mV
    // is far outside the factor but inside the floor
    for (predicted, simulated) in [("1.23", "1.2251"), ("1.2251", "1.23"), ("1.206", "1.2011"), ("1.2011", "1.206"), ("1.198", "1.2029")] {
        let comparison = release_peak(predicted, simulated).judged("floor_in");
        assert_eq!(*verdict_of(&comparison, "release_peak_mv"), Verdict::Within, "{predicted} against {simulated}");
    }
}

#[test]
fn excursions_past_the_floor_and_the_factor_fail_in_both_orders() {
    // 6 mV against 0.9 mV, 5.1 mV apart, and 30 mV against 19 mV, beyond 1.5
    for (predicted, simulated) in [("1.206", "1.2009"), ("1.2009", "1.206"), ("1.23", "1.219"), ("1.219", "1.23"), ("1.23", "1.1949")] {
        let comparison = release_peak(predicted, simulated).judged("floor_out");
        assert_eq!(*verdict_of(&comparison, "release_peak_mv"), Verdict::Beyond, "{predicted} against {simulated}");
        assert!(comparison.failed());
    }
    let comparison = release_peak("1.23", "1.19").with_pending("build:part:compare:release_peak_mv    the macro model is rough\n").judged("floor_listed");
    assert!(matches!(verdict_of(&comparison, "release_peak_mv"), Verdict::Open(_)));
}

#[test]
fn loop_whose_phase_reaches_half_a_turn_fails_even_when_listed() {
    let log = |phase: &str| format!("ugf_hz = 1.5000e+05\nphase_min_deg = {phase}\n");
    let comparison = Case::new().with_run("typical_iload_50u_vdd_1.5", &log("-179.9")).judged("lag_in");
    assert_eq!(*verdict_of(&comparison, "phase_lag_deg"), Verdict::Within, "179.9 degrees lies within the factor of 130");
    let listed = Case::new().with_run("typical_iload_50u_vdd_1.5", &log("-180.0")).with_pending("build:part:compare:phase_lag_deg    rough\n");
    let comparison = listed.judged("lag_out");
    assert!(comparison.pairs.iter().any(|p| p.point.figure == "phase_lag_deg" && p.verdict == Verdict::Unstable));
    assert!(comparison.failed());
    assert!(comparison.failures().iter().any(|l| l.contains("-180 degrees below the first crossing")), "{:?}", comparison.failures());
}

#[test]
fn start_up_load_that_does_not_parse_is_an_error() {
    let line = "startup_peak_v,typical rload=24k vdd=1.5";
    for (to, says) in [("startup_peak_v,typical rload=24q vdd=1.5", "\"24q\" is not a number"), ("startup_peak_v,typical rload=24k rload=24k", "rload is given twice"), ("startup_peak_v,typical rout=24k vdd=1.5", "rout is none of vdd, iload and rload")] {
        let from = line;
        let mut case = Case::new();
        case.values = Some(changed(VALUES, from, to));
        let error = case.error("bad_rload");
        assert!(error.contains(says), "{error}");
    }
}

// COMMAND LINE
fn mesquite_compare(folder: &Path) -> Output {
    let path = |name: &str| folder.join(name).to_str().unwrap().to_string();
    Command::new(env!("CARGO_BIN_EXE_mesquite"))
        .args(["compare", "--prediction", &path("prediction.toml"), "--report", &path("signoff/report.json"), "--pending", &path("pending")])
        .output()
        .unwrap()
}

fn last_line(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).lines().last().unwrap_or_default().to_string()
}

#[test]
fn exit_codes_of_pass_open_and_fail() {
    let output = mesquite_compare(&Case::new().write("cli_pass"));
    assert!(output.status.success());
    assert_eq!(last_line(&output), "compare: PASS, 17 pairs within 1.5");

    let output = mesquite_compare(&dropout("100.0", "160").with_pending("build:part:compare    predictions are rough\n").write("cli_open"));
    assert!(output.status.success());
    assert!(last_line(&output).starts_with("compare: OPEN, 1 of 17 pairs open"), "{}", last_line(&output));

    let output = mesquite_compare(&dropout("100.0", "160").write("cli_fail"));
    assert_eq!(output.status.code(), Some(1));
    assert!(last_line(&output).starts_with("compare: FAIL, 1 of 17 pairs failed"), "{}", last_line(&output));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains("compare: dropout_mv at typical is 160 simulated against 100 predicted"), "{stdout}");

    let mut case = Case::new();
    case.report = None;
    let output = mesquite_compare(&case.write("cli_error"));
    assert_eq!(output.status.code(), Some(1));
    assert!(!String::from_utf8_lossy(&output.stdout).contains("compare: PASS"));
    assert!(String::from_utf8_lossy(&output.stderr).contains("reading the sign-off report"));
}
