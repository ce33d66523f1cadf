use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

// READING NETLISTS

/// A subcircuit as the drawing is held against it: the ports in order, and each instance's nets
/// in order with its model or cell. Parameters are dropped, because the drawing carries no sizes.
#[derive(Debug)]
struct Subcircuit {
    name: String,
    ports: Vec<String>,
    instances: BTreeMap<String, Instance>,
}

#[derive(Debug, PartialEq)]
struct Instance {
    nets: Vec<String>,
    target: String,
}

impl Instance {
    fn describe(&self) -> String {
        format!("{} {}", self.nets.join(" "), self.target)
    }
}

/// Reads the one subcircuit of a netlist. Every line that is not a comment, the subcircuit's
/// head and end, or an X instance is an error, so that nothing is left out of the comparison.
fn read_subcircuit(text: &str, source: &str) -> Result<Subcircuit, String> {
    // Continuations
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        match line.strip_prefix('+') {
            Some(rest) => match lines.last_mut() {
                Some((_, previous)) => {
                    previous.push(' ');
                    previous.push_str(rest);
                }
                None => return Err(format!("{source}:{}: a continuation with no line before it", index + 1)),
            },
            None => lines.push((index + 1, line.to_string())),
        }
    }

    let mut subcircuit: Option<Subcircuit> = None;
    let mut ended = false;
    let mut closed = false;
    for (number, line) in &lines {
        let fault = |what: &str| format!("{source}:{number}: {what}: {line:?}");
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let head = tokens[0].to_ascii_lowercase();
        if closed {
            return Err(fault("a line after .end"));
        }
        if ended {
            if head == ".end" && tokens.len() == 1 {
                closed = true;
                continue;
            }
            return Err(fault("a line after .ends"));
        }
        match head.as_str() {
            ".subckt" => {
                if subcircuit.is_some() {
                    return Err(fault("a second .subckt"));
                }
                if tokens.len() < 2 {
                    return Err(fault("a .subckt with no name"));
                }
                if tokens.iter().any(|token| token.contains('=')) {
                    return Err(fault("a .subckt with parameters"));
                }
                subcircuit = Some(Subcircuit {
                    name: tokens[1].to_string(),
                    ports: tokens[2..].iter().map(|port| port.to_string()).collect(),
                    instances: BTreeMap::new(),
                });
            }
            ".ends" => {
                if subcircuit.is_none() {
                    return Err(fault(".ends before any .subckt"));
                }
                ended = true;
            }
            _ if head.starts_with('x') => {
                let open = subcircuit.as_mut().ok_or_else(|| fault("an instance outside .subckt"))?;
                let first_parameter = tokens.iter().position(|token| token.contains('=')).unwrap_or(tokens.len());
                let (positional, parameters) = tokens.split_at(first_parameter);
                for parameter in parameters {
                    match parameter.split_once('=') {
                        Some((key, value)) if !key.is_empty() && !value.is_empty() && !value.contains('=') => {}
                        _ => return Err(fault("a node, model or broken parameter among the parameters")),
                    }
                }
                if positional.len() < 3 {
                    return Err(fault("an instance needs a name, a net and a model or cell"));
                }
                let instance = Instance {
                    nets: positional[1..positional.len() - 1].iter().map(|net| net.to_string()).collect(),
                    target: positional[positional.len() - 1].to_string(),
                };
                if open.instances.insert(positional[0].to_string(), instance).is_some() {
                    return Err(fault("a second instance of this name"));
                }
            }
            _ => return Err(fault("not a comment, .subckt, .ends or X instance")),
        }
    }

    let subcircuit = subcircuit.ok_or_else(|| format!("{source}: no .subckt"))?;
    if !ended {
        return Err(format!("{source}: .subckt {} has no .ends", subcircuit.name));
    }
    if subcircuit.instances.is_empty() {
        return Err(format!("{source}: .subckt {} holds no instance", subcircuit.name));
    }
    Ok(subcircuit)
}

// COMPARISON

/// Every difference between the drawing's netlist and the committed one, each on one line.
fn differences(drawing: &Subcircuit, netlist: &Subcircuit) -> Vec<String> {
    let mut found = Vec::new();
    if drawing.name != netlist.name {
        found.push(format!("subcircuit {} on the drawing, {} in the netlist", drawing.name, netlist.name));
    }
    if drawing.ports != netlist.ports {
        found.push(format!("ports {} on the drawing, {} in the netlist", drawing.ports.join(" "), netlist.ports.join(" ")));
    }
    for (name, instance) in &netlist.instances {
        match drawing.instances.get(name) {
            None => found.push(format!("{name} ({}) is in the netlist but not on the drawing", instance.describe())),
            Some(drawn) if drawn != instance => {
                found.push(format!("{name}: {} on the drawing, {} in the netlist", drawn.describe(), instance.describe()))
            }
            Some(_) => {}
        }
    }
    for (name, drawn) in &drawing.instances {
        if !netlist.instances.contains_key(name) {
            found.push(format!("{name} ({}) is on the drawing but not in the netlist", drawn.describe()));
        }
    }
    found
}

// NETLISTING THE DRAWING

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// An empty folder of this name for one test alone.
fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("drawing").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// The netlist that xschem writes from the schematic, with every warning and error it logged.
/// `search_path` replaces PATH for the run when given.
fn netlist_drawing(schematic: &Path, scratch: &Path, search_path: Option<&Path>) -> Result<(String, Vec<String>), String> {
    if !schematic.is_file() {
        return Err(format!("no schematic at {}", schematic.display()));
    }
    let stem = schematic.file_stem().and_then(|stem| stem.to_str()).ok_or("the schematic has no file name")?;

    // Own home and undo in memory
    // xschem runs that start together in a home without .xschem, or with their undo on disk,
    // sometimes exit without a netlist, and the tests of this file run in parallel.
    let home = scratch.join("home");
    let out = scratch.join("netlist");
    let log = scratch.join("xschem.log");
    fs::create_dir_all(home.join(".xschem")).map_err(|e| format!("{}: {e}", home.display()))?;
    fs::create_dir_all(&out).map_err(|e| format!("{}: {e}", out.display()))?;
    let pdk_root = std::env::var_os("PDK_ROOT").unwrap_or_else(|| "/opt/pdk".into());

    let mut command = Command::new("xschem");
    command
        .args(["-n", "-s", "-x", "-q", "--tcl", "set undo_type memory", "--rcfile"])
        .arg(root().join("doc/xschemrc"))
        .arg("-l")
        .arg(&log)
        .arg("-o")
        .arg(&out)
        .arg(schematic)
        .current_dir(scratch)
        .env("HOME", &home)
        .env("PDK_ROOT", pdk_root)
        .stdin(Stdio::null());
    if let Some(path) = search_path {
        command.env("PATH", path);
    }
    let output = command.output().map_err(|e| format!("xschem could not be started ({e}); it must be on PATH"))?;
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));

    let logged = fs::read_to_string(&log)
        .map_err(|e| format!("xschem left no log at {} ({e}), exit {}: {printed}", log.display(), output.status))?;
    let mut complaints: Vec<String> = logged
        .lines()
        .filter(|line| line.contains("Warning") || line.contains("Error") || line.contains("not found"))
        .map(|line| format!("xschem: {}", line.trim()))
        .collect();
    if !output.status.success() {
        complaints.push(format!("xschem exited with {}", output.status));
    }

    let netlist = out.join(format!("{stem}.spice"));
    let text = fs::read_to_string(&netlist).map_err(|e| {
        format!("xschem wrote no netlist at {} ({e}), exit {}: {printed}{logged}", netlist.display(), output.status)
    })?;
    Ok((text, complaints))
}

/// What stands between the drawing and the netlist: xschem's complaints, then the differences.
/// An empty list is a match. A file, tool or line that cannot be read is an error.
fn check(schematic: &Path, netlist: &Path, scratch: &Path, search_path: Option<&Path>) -> Result<Vec<String>, String> {
    let (drawn, mut found) = netlist_drawing(schematic, scratch, search_path)?;
    let drawing = read_subcircuit(&drawn, &format!("xschem's netlist of {}", schematic.display()))?;
    let text = fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let committed = read_subcircuit(&text, &netlist.display().to_string())?;
    found.extend(differences(&drawing, &committed));
    Ok(found)
}

// CASES

fn schematic() -> PathBuf {
    root().join("doc/ldo_core.sch")
}

fn netlist() -> PathBuf {
    root().join("cells/ldo_core.spice")
}

/// The text with its one occurrence of `from` replaced, so that a case never runs unchanged.
fn changed(text: &str, from: &str, to: &str) -> String {
    assert_eq!(text.matches(from).count(), 1, "{from:?} is not in the text exactly once");
    text.replacen(from, to, 1)
}

/// The line of the schematic that places this instance.
fn placement(text: &str, name: &str) -> String {
    let tags = [format!("{{name={name} "), format!("{{name={name}}}")];
    let lines: Vec<&str> =
        text.lines().filter(|line| line.starts_with("C {") && tags.iter().any(|tag| line.contains(tag.as_str()))).collect();
    assert_eq!(lines.len(), 1, "{name} is not placed exactly once");
    format!("{}\n", lines[0])
}

/// A copy of the committed schematic under its own name in the test's folder.
fn drawing_copy(folder: &Path, edit: impl Fn(&str) -> String) -> PathBuf {
    let text = fs::read_to_string(schematic()).unwrap();
    let copy = folder.join("ldo_core.sch");
    fs::write(&copy, edit(&text)).unwrap();
    copy
}

fn netlist_copy(folder: &Path, edit: impl Fn(&str) -> String) -> PathBuf {
    let text = fs::read_to_string(netlist()).unwrap();
    let copy = folder.join("ldo_core.spice");
    fs::write(&copy, edit(&text)).unwrap();
    copy
}

fn found(findings: &[String], wanted: impl Fn(&str) -> bool, what: &str) {
    assert!(findings.iter().any(|line| wanted(line)), "no finding {what} among:\n{}", findings.join("\n"));
}

#[test]
fn committed_drawing_matches_the_netlist() {
    let findings = check(&schematic(), &netlist(), &scratch("committed"), None).unwrap_or_else(|e| panic!("{e}"));
    assert!(findings.is_empty(), "doc/ldo_core.sch and cells/ldo_core.spice differ:\n{}", findings.join("\n"));
}

#[test]
fn changed_net_label_fails() {
    let folder = scratch("changed_label");
    let copy = drawing_copy(&folder, |text| changed(text, "name=l9 lab=S1}", "name=l9 lab=S1X}"));
    let findings = check(&copy, &netlist(), &folder, None).unwrap_or_else(|e| panic!("{e}"));
    found(&findings, |line| line.starts_with("XCTRL: VIN VSS FB VREFS S1X S2 "), "on XCTRL's S1 output");
}

#[test]
fn removed_instance_fails() {
    let folder = scratch("removed_instance");
    let copy = drawing_copy(&folder, |text| changed(text, &placement(text, "XHOLD"), ""));
    let findings = check(&copy, &netlist(), &folder, None).unwrap_or_else(|e| panic!("{e}"));
    found(&findings, |line| line == "XHOLD (VIN VSS VREF VREFS PDB2 ldo_hold) is in the netlist but not on the drawing", "for XHOLD");
}

#[test]
fn extra_instance_on_the_drawing_fails() {
    let folder = scratch("extra_on_drawing");
    let copy = drawing_copy(&folder, |text| {
        let line = placement(text, "XBIAS");
        changed(text, &line, &format!("{line}{}", changed(&line, "{name=XBIAS}", "{name=XBIASX}")))
    });
    let findings = check(&copy, &netlist(), &folder, None).unwrap_or_else(|e| panic!("{e}"));
    let extra = "XBIASX (VIN VSS IBIAS SENSE PB NB NBC PBC PC PDB PDB2 CLB SREF ldo_bias) is on the drawing but not in the netlist";
    found(&findings, |line| line == extra, "for XBIASX");
}

#[test]
fn extra_device_in_the_netlist_fails() {
    let folder = scratch("extra_in_netlist");
    let copy = netlist_copy(&folder, |text| changed(text, ".ends", "XMEXTRA VG PDB2 VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1\n.ends"));
    let findings = check(&schematic(), &copy, &folder, None).unwrap_or_else(|e| panic!("{e}"));
    found(&findings, |line| line == "XMEXTRA (VG PDB2 VIN VIN sg13_hv_pmos) is in the netlist but not on the drawing", "for XMEXTRA");
}

#[test]
fn missing_schematic_is_an_error() {
    let folder = scratch("missing_schematic");
    let missing = folder.join("ldo_core.sch");
    let error = check(&missing, &netlist(), &folder, None).expect_err("a missing schematic must not pass");
    assert!(error.contains("no schematic at"), "{error}");
}

#[test]
fn garbled_netlist_line_is_an_error() {
    // A cell instance of the committed netlist
    // Cell instances carry no parameters, so the garbles that need one bring a multiplier of their own.
    let text = fs::read_to_string(netlist()).unwrap();
    let line = text.lines().nth(3).unwrap();
    let tokens: Vec<&str> = line.split_whitespace().collect();
    assert!(
        tokens.len() >= 4 && tokens[0].starts_with('X') && !tokens.iter().any(|token| token.contains('=')),
        "line 4 of the netlist is {line:?}"
    );
    let (head, nets, model) = (tokens[0], &tokens[1..tokens.len() - 1], tokens[tokens.len() - 1]);
    let garbles = [
        ("model_after_parameter", format!("{head} {} m=1 {model}", nets.join(" "))),
        ("cut_short", format!("{head} {}", nets[0])),
        ("broken_parameter", format!("{head} {} {model} m=", nets.join(" "))),
        ("not_an_instance", line[1..].to_string()),
    ];
    for (name, garbled) in garbles {
        let folder = scratch(&format!("garbled_{name}"));
        let copy = netlist_copy(&folder, |text| changed(text, line, &garbled));
        let error = check(&schematic(), &copy, &folder, None).expect_err(&format!("{garbled:?} must not pass"));
        assert!(error.contains(":4:") && error.contains(&garbled), "{name}: {error}");
    }
}

// THE COMMITTED SVG

/// `make drawing` run on `schematic` into `folder`, with a home of its own.
fn draw(schematic: &Path, folder: &Path) -> Result<Vec<u8>, String> {
    let home = folder.join("home");
    fs::create_dir_all(home.join(".xschem")).map_err(|e| format!("{}: {e}", home.display()))?;
    let svg = folder.join("ldo_core.svg");
    let output = Command::new("make")
        .args(["-s", "--no-print-directory", "drawing"])
        .arg(format!("DRAWING_SCHEMATIC={}", schematic.display()))
        .arg(format!("DRAWING_SVG={}", svg.display()))
        .arg(format!("DRAWING_BUILD={}", folder.join("build").display()))
        .current_dir(root())
        .env("HOME", &home)
        .env("PDK_ROOT", std::env::var_os("PDK_ROOT").unwrap_or_else(|| "/opt/pdk".into()))
        .stdin(Stdio::null())
        .output()
        .map_err(|e| format!("make could not be started ({e})"))?;
    if !output.status.success() {
        return Err(format!("make drawing failed: {}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)));
    }
    fs::read(&svg).map_err(|e| format!("{}: {e}", svg.display()))
}

#[test]
fn committed_svg_is_drawn_from_the_schematic() {
    let drawn = draw(&schematic(), &scratch("svg_committed")).unwrap_or_else(|e| panic!("{e}"));
    let committed = fs::read(root().join("doc/ldo_core.svg")).unwrap();
    assert!(drawn == committed, "doc/ldo_core.svg is not what `make drawing` draws from doc/ldo_core.sch; run `make drawing`");
}

#[test]
fn changed_schematic_draws_another_svg() {
    let folder = scratch("svg_changed");
    let copy = drawing_copy(&folder, |text| changed(text, "name=l9 lab=S1}", "name=l9 lab=S1X}"));
    let drawn = draw(&copy, &folder).unwrap_or_else(|e| panic!("{e}"));
    let committed = fs::read(root().join("doc/ldo_core.svg")).unwrap();
    assert!(drawn != committed, "a changed label left the SVG as it was");
}

#[test]
fn missing_schematic_draws_nothing() {
    let folder = scratch("svg_missing");
    assert!(draw(&folder.join("ldo_core.sch"), &folder).is_err(), "make drawing passed without a schematic");
}

#[test]
fn missing_xschem_is_an_error() {
    let folder = scratch("missing_xschem");
    let empty = folder.join("no_tools");
    fs::create_dir_all(&empty).unwrap();
    let error = check(&schematic(), &netlist(), &folder, Some(&empty)).expect_err("a run without xschem must not pass");
    assert!(error.contains("xschem could not be started"), "{error}");
}
