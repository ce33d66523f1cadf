use super::kit::{Kit, Polarity};
use crate::files::write_atomically;
use anyhow::{anyhow, bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use std::collections::HashMap;
use std::fmt::Write as _;
use std::path::Path;
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

// GRID
pub const WIDTH_UM: f64 = 10.0;
pub const LONGER_LENGTHS_UM: [f64; 4] = [1.0, 2.0, 4.0, 8.0];
pub const DRAIN_V: [f64; 10] = [0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.8, 2.5, 3.3];
pub const GATE_STEP_V: f64 = 0.01;
pub const GATE_MAX_V: f64 = 3.3;
pub const TEMPERATURES: [i32; 3] = [-20, 27, 85];
pub const DEVICES: [Polarity; 2] = [Polarity::N, Polarity::P];

/// A process corner of the tables, with the resistor and capacitor corners that go with it as
/// in the specification's corners.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Corner {
    pub name: &'static str,
    pub mos: &'static str,
    pub res: &'static str,
    pub cap: &'static str,
}

pub const CORNERS: [Corner; 3] = [
    Corner { name: "tt", mos: "mos_tt", res: "res_typ", cap: "cap_typ" },
    Corner { name: "ss", mos: "mos_ss", res: "res_wcs", cap: "cap_wcs" },
    Corner { name: "ff", mos: "mos_ff", res: "res_bcs", cap: "cap_bcs" },
];

pub const COLUMNS: [&str; 13] = [
    "l_um", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f", "vth_v", "gm_over_id",
    "gm_over_gds", "id_per_w", "cgg_per_w", "ft_hz",
];

// Resistor lengths and widths, two of each, from which the sheet resistance, the narrowing and
// the heads follow.
const RESISTORS: [(f64, f64); 4] = [(0.5, 10.0), (0.5, 20.0), (1.0, 10.0), (1.0, 20.0)];
const CAPACITOR_SIDES_UM: [f64; 2] = [10.0, 20.0];
const AC_FREQUENCY_HZ: f64 = 1e6;

// Units for rhigh's capacitance to bn. The shorter length sits near the kit's least of 0.96 um,
// so that the heads stand out against the body.
const SUBSTRATE_UNITS: [(f64, f64); 4] = [(0.5, 1.0), (0.5, 20.0), (4.0, 1.0), (4.0, 20.0)];

pub const PASSIVES: [(&str, &str); 9] = [
    ("rhigh_sheet_ohm", "ohm per square of effective width"),
    ("rhigh_narrowing_um", "drawn width minus effective width"),
    ("rhigh_heads_ohm_um", "both heads times the drawn width"),
    ("cmim_area_ff_per_um2", "capacitance per area"),
    ("cmim_perimeter_ff_per_um", "capacitance per perimeter"),
    ("rhigh_area_ff_per_um2", "capacitance to bn per drawn area"),
    ("rhigh_perimeter_ff_per_um", "capacitance to bn per drawn perimeter"),
    ("rhigh_heads_ff_per_um", "capacitance to bn of both heads per um of drawn width"),
    ("rhigh_unit_ff", "capacitance to bn of both heads fixed per unit"),
];

/// Table lengths of one polarity: the kit's shortest thick-oxide gate, then 1 to 8 um.
pub fn lengths_um(polarity: Polarity, kit: &Kit) -> Result<Vec<f64>> {
    let mut lengths = vec![kit.rule(polarity.least_length_rule())? as f64 / 1000.0];
    lengths.extend(LONGER_LENGTHS_UM);
    Ok(lengths)
}

pub fn gate_points() -> usize {
    (GATE_MAX_V / GATE_STEP_V).round() as usize + 1
}

pub fn transistor_table_name(polarity: Polarity, corner: &str, temp: i32) -> String {
    format!("{}_{corner}_{temp}", polarity.model())
}

pub fn passives_table_name(corner: &str, temp: i32) -> String {
    format!("passives_{corner}_{temp}")
}

// RUNS
/// One ngspice run, which fills one table.
#[derive(Clone, Debug)]
pub struct Run {
    pub name: String,
    pub corner: Corner,
    pub temp: i32,
    pub kind: RunKind,
}

#[derive(Clone, Debug)]
pub enum RunKind {
    Transistor { polarity: Polarity, lengths_um: Vec<f64> },
    Passives,
}

/// Every run of the tables, in a fixed order.
pub fn runs(kit: &Kit) -> Result<Vec<Run>> {
    let mut runs = Vec::new();
    for corner in CORNERS {
        for temp in TEMPERATURES {
            for polarity in DEVICES {
                runs.push(Run {
                    name: transistor_table_name(polarity, corner.name, temp),
                    corner,
                    temp,
                    kind: RunKind::Transistor { polarity, lengths_um: lengths_um(polarity, kit)? },
                });
            }
            runs.push(Run {
                name: passives_table_name(corner.name, temp),
                corner,
                temp,
                kind: RunKind::Passives,
            });
        }
    }
    Ok(runs)
}

impl Run {
    pub fn deck(&self) -> String {
        match &self.kind {
            RunKind::Transistor { polarity, lengths_um } => self.transistor_deck(*polarity, lengths_um),
            RunKind::Passives => self.passives_deck(),
        }
    }

    // The PMOS is swept with its source at ground and negative gate and drain, so that both
    // polarities share one deck and the table holds magnitudes.
    fn transistor_deck(&self, polarity: Polarity, lengths_um: &[f64]) -> String {
        let model = polarity.model();
        let sign = match polarity {
            Polarity::N => 1.0,
            Polarity::P => -1.0,
        };
        let mut deck = String::new();
        let _ = writeln!(deck, "{model} at {}, {} C, W = {} um", self.corner.mos, self.temp, WIDTH_UM);
        let _ = writeln!(deck, ".lib cornerMOShv.lib {}", self.corner.mos);
        let _ = writeln!(deck, ".temp {}", self.temp);
        let _ = writeln!(deck);
        let _ = writeln!(deck, "VGATE gate 0 0");
        let _ = writeln!(deck, "VDRAIN drain 0 0");
        for (index, length) in lengths_um.iter().enumerate() {
            let _ = writeln!(deck, "XL{} drain gate 0 0 {model} w={WIDTH_UM}u l={length}u ng=1", index + 1);
        }
        let _ = writeln!(deck);
        let _ = writeln!(deck, ".control");
        let _ = writeln!(deck, "set num_threads=1");
        let _ = writeln!(deck, "set wr_singlescale");
        let _ = writeln!(deck, "set wr_vecnames");
        let _ = writeln!(deck, "option numdgt=7");
        let vectors = (1..=lengths_um.len())
            .flat_map(|index| {
                ["ids", "gm", "gds", "cgg", "vth"]
                    .map(|quantity| format!("@n.xl{index}.n{model}[{quantity}]"))
            })
            .collect::<Vec<_>>()
            .join(" ");
        let _ = writeln!(deck, "save {vectors}");
        for (index, drain) in DRAIN_V.iter().enumerate() {
            let _ = writeln!(deck, "alter vdrain dc = {}", sign * drain);
            let _ = writeln!(deck, "dc vgate 0 {} {}", sign * GATE_MAX_V, sign * GATE_STEP_V);
            let _ = writeln!(deck, "wrdata drain_{index}.txt {vectors}");
        }
        let _ = writeln!(deck, ".endc");
        let _ = writeln!(deck, ".end");
        deck
    }

    fn passives_deck(&self) -> String {
        let mut deck = String::new();
        let _ = writeln!(deck, "rhigh at {} and cap_cmim at {}, {} C", self.corner.res, self.corner.cap, self.temp);
        let _ = writeln!(deck, ".lib cornerRES.lib {}", self.corner.res);
        let _ = writeln!(deck, ".lib cornerCAP.lib {}", self.corner.cap);
        let _ = writeln!(deck, ".temp {}", self.temp);
        let _ = writeln!(deck);
        for (index, (width, length)) in RESISTORS.iter().enumerate() {
            let _ = writeln!(deck, "VR{index} r{index} 0 1");
            let _ = writeln!(deck, "XR{index} r{index} 0 0 rhigh w={width}u l={length}u");
        }
        for (index, side) in CAPACITOR_SIDES_UM.iter().enumerate() {
            let _ = writeln!(deck, "VC{index} c{index} 0 dc 0 ac 1");
            let _ = writeln!(deck, "XC{index} c{index} 0 cap_cmim w={side}u l={side}u");
        }
        for (index, (width, length)) in SUBSTRATE_UNITS.iter().enumerate() {
            let _ = writeln!(deck, "VS{index} s{index} 0 dc 0 ac 1");
            let _ = writeln!(deck, "XS{index} s{index} s{index} 0 rhigh w={width}u l={length}u");
        }
        let _ = writeln!(deck);
        let _ = writeln!(deck, ".control");
        let _ = writeln!(deck, "set num_threads=1");
        let _ = writeln!(deck, "op");
        for index in 0..RESISTORS.len() {
            let _ = writeln!(deck, "let resistance_{index} = -1/i(vr{index})");
            let _ = writeln!(deck, "print resistance_{index}");
        }
        let _ = writeln!(deck, "ac lin 1 {AC_FREQUENCY_HZ:e} {AC_FREQUENCY_HZ:e}");
        for index in 0..CAPACITOR_SIDES_UM.len() {
            let _ = writeln!(deck, "let capacitance_{index} = -imag(i(vc{index}))/(2*pi*{AC_FREQUENCY_HZ:e})");
            let _ = writeln!(deck, "print capacitance_{index}");
        }
        for index in 0..SUBSTRATE_UNITS.len() {
            let _ = writeln!(deck, "let substrate_{index} = -imag(i(vs{index}))/(2*pi*{AC_FREQUENCY_HZ:e})");
            let _ = writeln!(deck, "print substrate_{index}");
        }
        let _ = writeln!(deck, ".endc");
        let _ = writeln!(deck, ".end");
        deck
    }

    /// The run's table as CSV text, from its sweep files in `folder` or from what it printed.
    pub fn table(&self, folder: &Path, log: &str) -> Result<String> {
        match &self.kind {
            RunKind::Transistor { polarity, lengths_um } => {
                transistor_table(self, *polarity, lengths_um, folder)
            }
            RunKind::Passives => passives_table(self, log),
        }
    }
}

// TRANSISTOR TABLE
fn transistor_table(run: &Run, polarity: Polarity, lengths_um: &[f64], folder: &Path) -> Result<String> {
    let model = polarity.model();
    let mut text = String::new();
    let _ = writeln!(
        text,
        "# generated by mesquite tables: {model}, {}, {} C, W = {} um; voltages and currents are magnitudes",
        run.corner.mos, run.temp, WIDTH_UM
    );
    let _ = writeln!(text, "{}", COLUMNS.join(","));

    for (drain_index, drain) in DRAIN_V.iter().enumerate() {
        let path = folder.join(format!("drain_{drain_index}.txt"));
        let data = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        let columns = read_columns(&data).with_context(|| format!("in {}", path.display()))?;
        let sweep = columns.get("v-sweep").ok_or_else(|| anyhow!("{} has no v-sweep column", path.display()))?;
        if sweep.len() != gate_points() {
            bail!("{} has {} gate points, not {}", path.display(), sweep.len(), gate_points());
        }
        for (index, length) in lengths_um.iter().enumerate() {
            let column = |quantity: &str| -> Result<&Vec<f64>> {
                let name = format!("@n.xl{}.n{model}[{quantity}]", index + 1);
                columns.get(&name).ok_or_else(|| anyhow!("{} has no column {name}", path.display()))
            };
            let (ids, gm, gds, cgg, vth) = (column("ids")?, column("gm")?, column("gds")?, column("cgg")?, column("vth")?);
            for point in 0..sweep.len() {
                let gate = sweep[point].abs();
                let id = ids[point].abs();
                let gm = gm[point].abs();
                let (gds, cgg, vth) = (gds[point], cgg[point], vth[point].abs());
                let values = [
                    *length,
                    *drain,
                    gate,
                    id,
                    gm,
                    gds,
                    cgg,
                    vth,
                    gm / id,
                    gm / gds,
                    id / WIDTH_UM,
                    cgg / WIDTH_UM,
                    gm / (2.0 * std::f64::consts::PI * cgg),
                ];
                if let Some(bad) = values.iter().position(|v| !v.is_finite()) {
                    bail!(
                        "{} at L = {length} um, VDS = {drain} V, VGS = {gate:.2} V is {}",
                        COLUMNS[bad],
                        values[bad]
                    );
                }
                if id <= 0.0 || gds <= 0.0 || cgg <= 0.0 {
                    bail!("id, gds or cgg is not positive at L = {length} um, VDS = {drain} V, VGS = {gate:.2} V");
                }
                let line = values.iter().map(|v| format!("{v:.7e}")).collect::<Vec<_>>().join(",");
                let _ = writeln!(text, "{line}");
            }
        }
    }
    Ok(text)
}

/// Reads ngspice's wrdata output with vector names: a header line, then rows of numbers.
pub fn read_columns(data: &str) -> Result<HashMap<String, Vec<f64>>> {
    let mut lines = data.lines().filter(|line| !line.trim().is_empty());
    let header: Vec<&str> = lines.next().ok_or_else(|| anyhow!("empty output"))?.split_whitespace().collect();
    let mut values: Vec<Vec<f64>> = vec![Vec::new(); header.len()];
    for (row, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != header.len() {
            bail!("row {} has {} fields, the header {}", row + 1, fields.len(), header.len());
        }
        for (column, field) in fields.iter().enumerate() {
            let value: f64 = field
                .parse()
                .map_err(|_| anyhow!("row {} column {} is {field:?}, not a number", row + 1, header[column]))?;
            values[column].push(value);
        }
    }
    let mut columns = HashMap::new();
    for (name, column) in header.into_iter().zip(values) {
        // wrdata repeats the scale as the last column
        columns.entry(name.to_string()).or_insert(column);
    }
    Ok(columns)
}

// PASSIVES TABLE
fn printed(log: &str, name: &str) -> Result<f64> {
    let prefix = format!("{name} = ");
    let line = log
        .lines()
        .find(|line| line.trim_start().starts_with(&prefix))
        .ok_or_else(|| anyhow!("the run printed no {name}"))?;
    let text = line.trim_start()[prefix.len()..].trim();
    let value: f64 = text.parse().map_err(|_| anyhow!("{name} is {text:?}, not a number"))?;
    if !value.is_finite() || value <= 0.0 {
        bail!("{name} is {value}");
    }
    Ok(value)
}

/// The passives' figures from the printed resistances, cap_cmim capacitances and rhigh
/// capacitances to bn.
pub fn passive_figures(resistances: [f64; 4], capacitances: [f64; 2], substrate: [f64; 4]) -> Result<[f64; 9]> {
    // Slope in ohm/um at each width. Its inverse is linear in the drawn width, (w - narrowing) / sheet.
    let narrow_slope = (resistances[1] - resistances[0]) / (RESISTORS[1].1 - RESISTORS[0].1);
    let wide_slope = (resistances[3] - resistances[2]) / (RESISTORS[3].1 - RESISTORS[2].1);
    let (narrow, wide) = (RESISTORS[0].0, RESISTORS[2].0);
    let sheet = (wide - narrow) / (1.0 / wide_slope - 1.0 / narrow_slope);
    let narrowing = wide - sheet / wide_slope;
    let heads = (resistances[2] - wide_slope * RESISTORS[2].1) * wide;

    // Area and perimeter from two squares
    let (small, large) = (CAPACITOR_SIDES_UM[0], CAPACITOR_SIDES_UM[1]);
    let (small_c, large_c) = (capacitances[0] * 1e15, capacitances[1] * 1e15);
    let perimeter = (small_c / (small * small) - large_c / (large * large)) / (4.0 / small - 4.0 / large);
    let area = (small_c - perimeter * 4.0 * small) / (small * small);

    // The kit adds the heads' length to the body's in both area and perimeter, so a unit carries
    // a part that grows with its width alone and a fixed part besides. We solve for both, since
    // area and perimeter alone would absorb them and move by several percent.
    let substrate_ff = substrate.map(|c| c * 1e15);
    let per_length = |short: usize, long: usize| {
        (substrate_ff[long] - substrate_ff[short]) / (SUBSTRATE_UNITS[long].1 - SUBSTRATE_UNITS[short].1)
    };
    let (narrow_per_length, wide_per_length) = (per_length(0, 1), per_length(2, 3));
    let narrow_at_zero = substrate_ff[0] - narrow_per_length * SUBSTRATE_UNITS[0].1;
    let wide_at_zero = substrate_ff[2] - wide_per_length * SUBSTRATE_UNITS[2].1;
    let (narrow_width, wide_width) = (SUBSTRATE_UNITS[0].0, SUBSTRATE_UNITS[2].0);
    let rhigh_area = (wide_per_length - narrow_per_length) / (wide_width - narrow_width);
    let rhigh_perimeter = (narrow_per_length - rhigh_area * narrow_width) / 2.0;
    let rhigh_heads = (wide_at_zero - narrow_at_zero) / (wide_width - narrow_width) - 2.0 * rhigh_perimeter;
    let rhigh_unit = narrow_at_zero - (2.0 * rhigh_perimeter + rhigh_heads) * narrow_width;

    let figures = [
        sheet,
        narrowing,
        heads,
        area,
        perimeter,
        rhigh_area,
        rhigh_perimeter,
        rhigh_heads,
        rhigh_unit,
    ];
    for ((name, _), value) in PASSIVES.iter().zip(figures) {
        if !value.is_finite() || value < 0.0 {
            bail!("{name} comes out as {value}");
        }
    }
    Ok(figures)
}

fn passives_table(run: &Run, log: &str) -> Result<String> {
    let mut resistances = [0.0; 4];
    for (index, resistance) in resistances.iter_mut().enumerate() {
        *resistance = printed(log, &format!("resistance_{index}"))?;
    }
    let mut capacitances = [0.0; 2];
    for (index, capacitance) in capacitances.iter_mut().enumerate() {
        *capacitance = printed(log, &format!("capacitance_{index}"))?;
    }
    let mut substrate = [0.0; 4];
    for (index, capacitance) in substrate.iter_mut().enumerate() {
        *capacitance = printed(log, &format!("substrate_{index}"))?;
    }
    let figures = passive_figures(resistances, capacitances, substrate)?;

    let mut text = String::new();
    let _ = writeln!(
        text,
        "# generated by mesquite tables: rhigh at {}, cap_cmim at {}, {} C",
        run.corner.res, run.corner.cap, run.temp
    );
    let _ = writeln!(text, "quantity,value,meaning");
    for ((name, meaning), value) in PASSIVES.iter().zip(figures) {
        let _ = writeln!(text, "{name},{value:.7e},{meaning}");
    }
    Ok(text)
}

// BUILD
/// Lines of an ngspice log that void its run.
pub fn log_errors(log: &str) -> Vec<String> {
    log.lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            lower.starts_with("error") || lower.contains("fatal")
        })
        .map(str::to_string)
        .collect()
}

fn simulate(kit: &Kit, run: &Run, folder: &Path, spiceinit: &Path) -> Result<String> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("emptying {}", folder.display()))?;
    }
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    std::fs::write(folder.join("deck.cir"), run.deck())?;
    std::fs::copy(spiceinit, folder.join(".spiceinit"))
        .with_context(|| format!("copying {}", spiceinit.display()))?;

    let log_path = folder.join("run.out");
    let log = std::fs::File::create(&log_path)?;
    let pdk_root = kit.root.parent().ok_or_else(|| anyhow!("the kit has no parent folder"))?;
    let status = Command::new("ngspice")
        .args(["-b", "deck.cir"])
        .current_dir(folder)
        .env("PDK_ROOT", pdk_root)
        .env("PDK", &kit.name)
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .context("starting ngspice")?;
    let text = std::fs::read_to_string(&log_path).with_context(|| format!("reading {}", log_path.display()))?;
    if !status.success() {
        bail!("ngspice exited with {status}");
    }
    if let Some(first) = log_errors(&text).first() {
        bail!("ngspice printed {first:?}");
    }
    run.table(folder, &text)
}

/// Runs every table's sweep and writes the tables into `out`. A run that fails removes its
/// table, so that no solver reads an old one, and the build then fails naming every such run.
pub fn build(kit: &Kit, out: &Path, runs_folder: &Path, jobs: usize) -> Result<usize> {
    let spiceinit = kit.root.join("libs.tech/ngspice/.spiceinit");
    if !spiceinit.is_file() {
        bail!("the kit has no ngspice set-up at {}", spiceinit.display());
    }
    let runs = runs(kit)?;
    std::fs::create_dir_all(out).with_context(|| format!("creating {}", out.display()))?;

    let progress = ProgressBar::new(runs.len() as u64);
    progress.set_style(
        ProgressStyle::with_template("{bar:40} {pos}/{len} ngspice runs {msg}")
            .map_err(|error| anyhow!("{error}"))?,
    );
    let next = AtomicUsize::new(0);
    let failures: Mutex<Vec<String>> = Mutex::new(Vec::new());
    let workers = jobs.clamp(1, runs.len());
    std::thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(run) = runs.get(index) else { break };
                let folder = runs_folder.join(&run.name);
                let table = out.join(format!("{}.csv", run.name));
                let result = simulate(kit, run, &folder, &spiceinit)
                    .and_then(|text| write_atomically(&table, text.as_bytes()));
                if let Err(error) = result {
                    let _ = std::fs::remove_file(&table);
                    let message = format!(
                        "run {} failed: {error:#} (deck and log in {})",
                        run.name,
                        folder.display()
                    );
                    failures.lock().expect("no worker panicked").push(message);
                }
                progress.inc(1);
            });
        }
    });
    progress.finish_and_clear();

    let mut failures = failures.into_inner().expect("no worker panicked");
    if !failures.is_empty() {
        failures.sort();
        bail!("{} of {} ngspice runs failed, and their tables are void:\n{}", failures.len(), runs.len(), failures.join("\n"));
    }
    Ok(runs.len())
}
