mod common;

use common::{changed, scratch, LAYOUT_SIZING};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};


fn mesquite(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_mesquite")).args(args).output().unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

/// Runs layout on a sizing text and returns its output and the folder it was told to write.
fn layout_with(name: &str, sizing: &str, extra: &[&str]) -> (Output, PathBuf) {
    let folder = scratch(name);
    let path = folder.join("sizing.toml");
    std::fs::write(&path, sizing).unwrap();
    let out = folder.join("gds");
    let mut args = vec!["layout", "--sizing", path.to_str().unwrap(), "--out", out.to_str().unwrap()];
    args.extend_from_slice(extra);
    (mesquite(&args), out)
}

fn assert_refused(output: &Output, out: &Path, says: &str) {
    assert!(!output.status.success(), "it succeeded");
    assert!(stderr(output).contains(says), "stderr: {}", stderr(output));
    assert!(!out.exists(), "{} was written", out.display());
}

#[test]
fn layout_writes_the_pass_cell() {
    let (output, out) = layout_with("good", LAYOUT_SIZING, &["--cell", "ldo_pass"]);
    assert!(output.status.success(), "{}", stderr(&output));
    let size = std::fs::metadata(out.join("ldo_pass.gds")).unwrap().len();
    assert!(size > 1000 && size < 50_000);
}

/// The solved sizing as `mesquite size` writes it.
fn solved_sizing() -> String {
    mesquite::solver::size(&common::spec(), &common::tables()).unwrap().sizing.to_toml().unwrap()
}

#[test]
fn layout_writes_every_drawn_cell_from_the_solved_sizing() {
    let (output, out) = layout_with("every_cell", &solved_sizing(), &[]);
    assert!(output.status.success(), "{}", stderr(&output));
    let mut written: Vec<_> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name().into_string().unwrap()).collect();
    written.sort();
    assert_eq!(written, ["ldo_cout.gds", "ldo_div.gds", "ldo_pair.gds", "ldo_pass.gds"]);
}

#[test]
fn passives_from_a_missing_garbled_or_short_sizing_are_refused() {
    for cell in ["ldo_div", "ldo_cout"] {
        let folder = scratch(&format!("missing_{cell}"));
        let out = folder.join("gds");
        let output = mesquite(&["layout", "--sizing", "no/such.toml", "--cell", cell, "--out", out.to_str().unwrap()]);
        assert_refused(&output, &out, "reading the sizing no/such.toml");

        let garbled = solved_sizing().replacen("[divider]", "[divider", 1);
        let (output, out) = layout_with(&format!("garbled_{cell}"), &garbled, &["--cell", cell]);
        assert_refused(&output, &out, "in the sizing");
    }
    let (output, out) = layout_with("no_divider", LAYOUT_SIZING, &["--cell", "ldo_pass", "--cell", "ldo_div"]);
    assert_refused(&output, &out, "the sizing has no divider");
    let (output, out) = layout_with("no_capacitors", LAYOUT_SIZING, &["--cell", "ldo_cout"]);
    assert_refused(&output, &out, "the sizing has no capacitors");
    let off_grid = solved_sizing().replacen("unit_length_um = 64.4", "unit_length_um = 64.402", 1);
    let (output, out) = layout_with("divider_off_grid", &off_grid, &["--cell", "ldo_div"]);
    assert_refused(&output, &out, "not on the 5 nm grid");
}

#[test]
fn missing_sizing_is_refused() {
    let folder = scratch("missing");
    let out = folder.join("gds");
    let output = mesquite(&["layout", "--sizing", "no/such.toml", "--out", out.to_str().unwrap()]);
    assert_refused(&output, &out, "reading the sizing no/such.toml");
}

#[test]
fn garbled_sizing_is_refused() {
    let (output, out) = layout_with("garbled", "kit = \"ihp-sg13g2\"\n[pass\nfingers = 15", &[]);
    assert_refused(&output, &out, "in the sizing");
}

#[test]
fn bad_sizes_and_names_are_refused() {
    let cases = [
        ("wrong_type", "fingers = 15", "fingers = \"fifteen\"", "fingers"),
        ("unknown_key", "fingers = 15", "fingers = 15\nfinger_count = 15", "finger_count"),
        ("zero", "fingers = 15", "fingers = 0", "pass.fingers is 0"),
        ("off_grid", "length_um = 0.4", "length_um = 0.402", "not on the 5 nm grid"),
        ("nokit", "kit = \"ihp-sg13g2\"", "kit = \"nokit\"", "kit nokit is not installed"),
    ];
    for (name, from, to, says) in cases {
        let (output, out) = layout_with(name, &LAYOUT_SIZING.replacen(from, to, 1), &[]);
        assert_refused(&output, &out, says);
    }
}

#[test]
fn unknown_cell_is_refused() {
    let (output, out) = layout_with("unknown_cell", LAYOUT_SIZING, &["--cell", "ldo_nosuch"]);
    assert_refused(&output, &out, "no generator for cell \"ldo_nosuch\"");
}

#[test]
fn cell_without_a_layout_is_refused_by_layout() {
    let (output, out) = layout_with("undrawn_cell", LAYOUT_SIZING, &["--cell", "ldo_amp"]);
    assert_refused(&output, &out, "ldo_amp is not drawn yet");
}

#[test]
fn netlist_of_one_cell_writes_that_cell_alone() {
    let folder = scratch("netlist_one");
    let sizing = folder.join("sizing.toml");
    std::fs::write(&sizing, mesquite::solver::size(&common::spec(), &common::tables()).unwrap().sizing.to_toml().unwrap()).unwrap();
    let out = folder.join("cells");
    for cell in ["ldo_amp", "ldo_div"] {
        let output = mesquite(&["netlist", "--sizing", sizing.to_str().unwrap(), "--cell", cell, "--out", out.to_str().unwrap()]);
        assert!(output.status.success(), "{}", stderr(&output));
        let written: Vec<_> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert_eq!(written, [format!("{cell}.spice").as_str()]);
        std::fs::remove_dir_all(&out).unwrap();
    }
}

#[test]
fn missing_argument_value_is_refused() {
    let folder = scratch("no_value");
    let output = mesquite(&["layout", "--out"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("a value is required for '--out <OUT>'"), "{}", stderr(&output));
    assert!(std::fs::read_dir(&folder).unwrap().next().is_none());
}

#[test]
fn unknown_argument_is_refused() {
    let output = mesquite(&["layout", "--fingers", "15"]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("unexpected argument '--fingers'"), "{}", stderr(&output));
}

#[test]
fn steps_not_built_say_so() {
    for step in ["merge", "lef", "veriloga", "datasheet"] {
        let output = mesquite(&[step]);
        assert!(!output.status.success(), "{step} succeeded");
        assert!(stderr(&output).contains("is not built yet"), "{step}: {}", stderr(&output));
    }
}

// TABLES
/// A stand-in for ngspice on PATH: it leaves a mark of every run, fails the decks that hold
/// `fails`, and hands the others to the real ngspice.
fn stand_in_ngspice(folder: &Path, fails: &str) -> String {
    let real = Command::new("sh").args(["-c", "command -v ngspice"]).output().unwrap();
    let real = String::from_utf8_lossy(&real.stdout).trim().to_string();
    assert!(!real.is_empty(), "ngspice is not on PATH");
    let bin = folder.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let script = format!(
        "#!/bin/sh\necho run >> {marks}\nif grep -q '{fails}' deck.cir; then echo 'Error: planted failure'; exit 1; fi\nexec {real} \"$@\"\n",
        marks = folder.join("runs.txt").display()
    );
    let path = bin.join("ngspice");
    std::fs::write(&path, script).unwrap();
    Command::new("chmod").args(["+x", path.to_str().unwrap()]).status().unwrap();
    format!("{}:{}", bin.display(), std::env::var("PATH").unwrap())
}

fn tables_with(path: &str, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_mesquite")).arg("tables").args(args).env("PATH", path).output().unwrap()
}

#[test]
fn unknown_kit_fails_before_any_run() {
    let folder = scratch("tables_nokit");
    let path = stand_in_ngspice(&folder, "nothing fails");
    let (out, runs) = (folder.join("tables"), folder.join("runs"));
    let output = tables_with(&path, &["--kit", "nokit", "--out", out.to_str().unwrap(), "--runs", runs.to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("kit nokit is not installed"), "{}", stderr(&output));
    assert!(!folder.join("runs.txt").exists(), "ngspice was started");
    assert!(!out.exists() && !runs.exists());
}

#[test]
fn failed_run_voids_its_table() {
    let folder = scratch("tables_failed_run");
    let path = stand_in_ngspice(&folder, "mos_ff, 85 C");
    let (out, runs) = (folder.join("tables"), folder.join("runs"));
    std::fs::create_dir_all(&out).unwrap();
    std::fs::write(out.join("sg13_hv_pmos_ff_85.csv"), "an old table\n").unwrap();
    let output = tables_with(&path, &["--out", out.to_str().unwrap(), "--runs", runs.to_str().unwrap(), "--jobs", "2"]);
    assert!(!output.status.success());
    let says = stderr(&output);
    assert!(says.contains("2 of 27 ngspice runs failed"), "{says}");
    assert!(says.contains("run sg13_hv_nmos_ff_85 failed") && says.contains("run sg13_hv_pmos_ff_85 failed"), "{says}");
    assert!(says.contains("planted failure") || says.contains("exited with"), "{says}");
    assert!(!out.join("sg13_hv_pmos_ff_85.csv").exists(), "the old table was kept");
    assert!(!out.join("sg13_hv_nmos_ff_85.csv").exists());
    assert!(out.join("sg13_hv_nmos_ff_27.csv").exists() && out.join("passives_ff_85.csv").exists());
    assert_eq!(std::fs::read_to_string(folder.join("runs.txt")).unwrap().lines().count(), 27);
}

#[test]
fn zero_workers_are_refused() {
    let folder = scratch("tables_no_workers");
    let output = mesquite(&["tables", "--jobs", "0", "--out", folder.join("tables").to_str().unwrap()]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("--jobs must be at least 1"), "{}", stderr(&output));
}

// SPECIFICATION AND TABLES INTO THE SOLVER
const SPEC: &str = include_str!("../spec/ldo.toml");
const LIMITS: &str = include_str!("../signoff/ldo.limits.toml");

/// A project folder with the given spec, the locked limits, a copy of the built tables changed
/// by `damage`, and an old sizing that no refused run may touch.
fn size_in(name: &str, spec: &str, damage: impl Fn(&Path)) -> (Output, PathBuf) {
    let folder = scratch(name);
    std::fs::create_dir_all(folder.join("spec")).unwrap();
    std::fs::create_dir_all(folder.join("signoff")).unwrap();
    std::fs::create_dir_all(folder.join("build/ldo")).unwrap();
    std::fs::write(folder.join("spec/ldo.toml"), spec).unwrap();
    std::fs::write(folder.join("signoff/ldo.limits.toml"), LIMITS).unwrap();
    std::fs::write(folder.join("build/ldo/sizing.toml"), "old sizing\n").unwrap();
    let built = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tables");
    let tables = folder.join("tables");
    std::fs::create_dir_all(&tables).unwrap();
    for entry in std::fs::read_dir(&built).expect("the tables of `make tables`") {
        let entry = entry.unwrap();
        std::fs::copy(entry.path(), tables.join(entry.file_name())).unwrap();
    }
    damage(&tables);
    let output = Command::new(env!("CARGO_BIN_EXE_mesquite"))
        .args(["size", "spec/ldo.toml", "--tables", "tables"])
        .current_dir(&folder)
        .output()
        .unwrap();
    (output, folder)
}

/// A refused run that left the old sizing and wrote no prediction.
fn refused_size(name: &str, spec: &str, damage: impl Fn(&Path)) -> Output {
    let (output, folder) = size_in(name, spec, damage);
    assert!(!output.status.success(), "{name} was sized");
    assert_eq!(std::fs::read_to_string(folder.join("build/ldo/sizing.toml")).unwrap(), "old sizing\n");
    assert!(!folder.join("build/ldo/prediction.toml").exists());
    output
}

#[test]
fn good_inputs_are_sized() {
    let (output, folder) = size_in("size_good", SPEC, |_| {});
    assert!(output.status.success(), "{}", stderr(&output));
    assert!(String::from_utf8_lossy(&output.stdout).contains("28 rows"));
    for file in ["sizing.toml", "prediction.toml"] {
        let text = std::fs::read_to_string(folder.join("build/ldo").join(file)).unwrap();
        assert!(text.starts_with("# generated by `mesquite size spec/ldo.toml`"), "{file}: {}", &text[..60]);
    }
}

#[test]
fn bad_specifications_stop_before_the_solver() {
    let cases = [
        ("size_limit", changed(SPEC, "max = 15\nunit = \"uA\"\nat = { vdd = [1.5, 3.3]", "max = 16\nunit = \"uA\"\nat = { vdd = [1.5, 3.3]"), "row iq_ua: max is 16 here but 15"),
        ("size_unknown_key", changed(SPEC, "vref_v = 0.5", "vref_v = 0.5\nvref_trim = 0.01"), "vref_trim"),
        ("size_row_twice", SPEC.replace("name = \"pm_noload_deg\"", "name = \"pm_deg\""), "pm_deg appears twice"),
        ("size_garbled", changed(SPEC, "[design]", "[design"), "in the spec spec/ldo.toml"),
    ];
    let start = SPEC.find("[[row]]\nname = \"pm_noload_deg\"").unwrap();
    let end = start + SPEC[start..].find("about").unwrap();
    let end = end + SPEC[end..].find('\n').unwrap() + 1;
    let without_row = format!("{}{}", &SPEC[..start], &SPEC[end..]);
    let output = refused_size("size_missing_row", &without_row, |_| {});
    assert!(stderr(&output).contains("spec row pm_noload_deg is missing"), "{}", stderr(&output));

    for (name, spec, says) in cases {
        let output = refused_size(name, &spec, |_| {});
        assert!(stderr(&output).contains(says), "{name}: {}", stderr(&output));
    }
}

#[test]
fn bad_tables_stop_before_the_solver() {
    let output = refused_size("size_no_table", SPEC, |tables| std::fs::remove_file(tables.join("passives_ss_85.csv")).unwrap());
    assert!(stderr(&output).contains("passives_ss_85.csv"), "{}", stderr(&output));

    let output = refused_size("size_nan", SPEC, |tables| {
        let path = tables.join("sg13_hv_pmos_ss_-20.csv");
        let text = std::fs::read_to_string(&path).unwrap();
        let line = text.lines().nth(40).unwrap();
        let nan = line.splitn(5, ',').take(4).collect::<Vec<_>>().join(",") + ",NaN," + line.splitn(6, ',').nth(5).unwrap();
        std::fs::write(&path, text.replacen(line, &nan, 1)).unwrap();
    });
    assert!(stderr(&output).contains("sg13_hv_pmos_ss_-20.csv") && stderr(&output).contains("line 41: gm_s is NaN"), "{}", stderr(&output));

    let output = refused_size("size_cut", SPEC, |tables| {
        let path = tables.join("sg13_hv_nmos_ff_85.csv");
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    });
    assert!(stderr(&output).contains("sg13_hv_nmos_ff_85.csv"), "{}", stderr(&output));
}
