use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const PROVISIONAL: &str = include_str!("../sizing/provisional.toml");

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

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
    let (output, out) = layout_with("good", PROVISIONAL, &[]);
    assert!(output.status.success(), "{}", stderr(&output));
    let size = std::fs::metadata(out.join("ldo_pass.gds")).unwrap().len();
    assert!(size > 1000 && size < 50_000);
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
        let (output, out) = layout_with(name, &PROVISIONAL.replacen(from, to, 1), &[]);
        assert_refused(&output, &out, says);
    }
}

#[test]
fn unknown_cell_is_refused() {
    let (output, out) = layout_with("unknown_cell", PROVISIONAL, &["--cell", "ldo_nosuch"]);
    assert_refused(&output, &out, "no generator for cell \"ldo_nosuch\"");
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
    for step in ["tables", "merge", "lef", "veriloga", "datasheet", "compare"] {
        let output = mesquite(&[step]);
        assert!(!output.status.success(), "{step} succeeded");
        assert!(stderr(&output).contains("is not built yet"), "{step}: {}", stderr(&output));
    }
}
