use crate::solver::prediction::Prediction;
use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::Path;

/// The simulated figure may be at most this many times the predicted one, or this many times less.
pub const FACTOR: f64 = 1.5;
pub const FIGURES: [&str; 14] = [
    "dropout_mv",
    "iq_ua",
    "pm_deg",
    "ugf_hz",
    "phase_lag_deg",
    "undershoot_mv",
    "release_peak_mv",
    "release_min_mv",
    "ramp_peak_mv",
    "ramp_min_mv",
    "line_step_peak_mv",
    "line_step_dip_mv",
    "startup_peak_mv",
    "startup_settle_us",
];
/// Excursions of VOUT from its target are the figures in mV but the dropout. Two excursions this
/// close agree whatever their ratio, because a ratio of a few millivolts says nothing, and an
/// excursion may be zero or negative on either side.
pub fn is_excursion(figure: &str) -> bool {
    figure.ends_with("_mv") && figure != "dropout_mv"
}
pub const EXCURSION_FLOOR_MV: f64 = 5.0;
/// The least phase below the first crossing, negated, must stay under half a turn in every run.
pub const PHASE_LAG_MAX_DEG: f64 = 180.0;
/// The pending row that lists every figure's misses; `build:part:compare:<figure>` lists one figure's.
pub const PART: &str = "build:part:compare";
pub const VALUES_COLUMNS: [&str; 5] = ["row", "where", "value", "unit", "netlist"];

/// Where a figure stands. Dropout is predicted once per corner, so it has no input or load; the
/// start-up has a load resistance instead of a load current.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub figure: &'static str,
    pub corner: String,
    pub vin: Option<f64>,
    pub load_ua: Option<f64>,
    pub rload_kohm: Option<f64>,
}

impl Point {
    fn same(&self, other: &Point) -> bool {
        let close = |a: Option<f64>, b: Option<f64>| match (a, b) {
            (Some(a), Some(b)) => (a - b).abs() <= 1e-9 * a.abs().max(b.abs()),
            (None, None) => true,
            _ => false,
        };
        self.figure == other.figure
            && self.corner == other.corner
            && close(self.vin, other.vin)
            && close(self.load_ua, other.load_ua)
            && close(self.rload_kohm, other.rload_kohm)
    }

    fn name(&self) -> String {
        let mut name = format!("{} at {}", self.figure, self.corner);
        if let Some(vin) = self.vin {
            let _ = write!(name, ", {vin} V");
        }
        if let Some(load) = self.load_ua {
            let _ = write!(name, ", {load} uA");
        }
        if let Some(rload) = self.rload_kohm {
            let _ = write!(name, ", {rload} kohm");
        }
        name
    }
}

pub struct Value {
    pub point: Point,
    pub value: f64,
    pub netlist: String,
}

#[derive(Debug, PartialEq)]
pub enum Verdict {
    Within,
    /// Beyond the factor, and listed under this pending row.
    Open(String),
    Beyond,
    /// Not a finite positive number on one side, which no pending row excuses.
    Invalid,
    /// A loop run whose phase reaches half a turn below its first crossing, which no pending
    /// row excuses.
    Unstable,
}

pub struct Pair {
    pub point: Point,
    pub predicted: f64,
    pub simulated: f64,
    pub netlist: String,
    pub verdict: Verdict,
}

pub struct Comparison {
    pub spec_status: String,
    pub pairs: Vec<Pair>,
    /// Pending rows of compare under which no pair misses.
    pub stale_rows: Vec<String>,
}

// READING
/// Every figure of the prediction at every corner, input and load that it holds, with VOUT's
/// target that the excursions are taken from.
pub fn read_prediction(path: &Path) -> Result<(Vec<Value>, f64)> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the prediction {}", path.display()))?;
    let prediction: Prediction = toml::from_str(&text).with_context(|| format!("in the prediction {}; run `make size` again", path.display()))?;
    let vout = prediction.vout_v;
    let mut values = Vec::new();
    let mut add = |figure, corner: &str, vin, load_ua, rload_kohm, value| {
        let point = Point { figure, corner: corner.to_string(), vin, load_ua, rload_kohm };
        values.push(Value { point, value, netlist: String::new() });
    };
    for corner in &prediction.corner {
        let name = corner.name.as_str();
        add("dropout_mv", name, None, None, None, corner.dropout_mv);
        for input in &corner.input {
            add("iq_ua", name, Some(input.vin), Some(0.0), None, input.iq_ua);
            for load in &input.load {
                add("pm_deg", name, Some(input.vin), Some(load.load_ua), None, load.pm_deg);
                add("ugf_hz", name, Some(input.vin), Some(load.load_ua), None, load.ugf_hz);
                add("phase_lag_deg", name, Some(input.vin), Some(load.load_ua), None, -load.least_phase_deg);
            }
        }
        for step in &corner.load_step {
            add("undershoot_mv", name, Some(step.vin), None, None, step.undershoot_mv);
            add("release_peak_mv", name, Some(step.vin), None, None, 1e3 * (step.release_peak_v - vout));
            add("release_min_mv", name, Some(step.vin), None, None, 1e3 * (vout - step.release_min_v));
        }
        for ramp in &corner.load_ramp {
            add("ramp_peak_mv", name, Some(ramp.vin), None, None, 1e3 * (ramp.peak_v - vout));
            add("ramp_min_mv", name, Some(ramp.vin), None, None, 1e3 * (vout - ramp.min_v));
        }
        for step in &corner.line_step {
            add("line_step_peak_mv", name, None, Some(step.load_ua), None, 1e3 * (step.peak_v - vout));
            add("line_step_dip_mv", name, None, Some(step.load_ua), None, 1e3 * (vout - step.dip_v));
        }
        for start in &corner.startup {
            add("startup_peak_mv", name, Some(start.vin), None, Some(start.rload_kohm), 1e3 * (start.peak_v - vout));
            add("startup_settle_us", name, Some(start.vin), None, Some(start.rload_kohm), start.settle_us);
        }
    }
    Ok((values, vout))
}

/// The status of signoff's spec check, once the report holds that check.
pub fn read_report(path: &Path) -> Result<String> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the sign-off report {}", path.display()))?;
    let report: serde_json::Value = serde_json::from_str(&text).with_context(|| format!("in the sign-off report {}", path.display()))?;
    let spec = &report["checks"]["spec"];
    match (spec["status"].as_str(), spec["items"].is_array()) {
        (Some(status), true) => Ok(status.to_string()),
        _ => bail!("the sign-off report {} holds no checks.spec with a status and items", path.display()),
    }
}

/// A number as SPICE writes it, with its scale suffix.
pub fn spice_number(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    let (mantissa, scale) = match lower.strip_suffix("meg") {
        Some(mantissa) => (mantissa, 1e6),
        None => match lower.chars().last() {
            Some('f') => (&lower[..lower.len() - 1], 1e-15),
            Some('p') => (&lower[..lower.len() - 1], 1e-12),
            Some('n') => (&lower[..lower.len() - 1], 1e-9),
            Some('u') => (&lower[..lower.len() - 1], 1e-6),
            Some('m') => (&lower[..lower.len() - 1], 1e-3),
            Some('k') => (&lower[..lower.len() - 1], 1e3),
            Some('g') => (&lower[..lower.len() - 1], 1e9),
            _ => (lower.as_str(), 1.0),
        },
    };
    match mantissa.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value * scale),
        _ => bail!("{text:?} is not a number"),
    }
}

/// The corner, input, load and load resistance of a sign-off point written as
/// "typical iload=50u vdd=1.5" or "typical rload=1.2k vdd=1.5".
fn read_where(text: &str) -> Result<(String, Option<f64>, Option<f64>, Option<f64>)> {
    let mut words = text.split_whitespace();
    let corner = words.next().context("no corner")?.to_string();
    let (mut vin, mut load_ua, mut rload) = (None, None, None);
    for word in words {
        let (key, value) = word.split_once('=').with_context(|| format!("{word:?} is not NAME=VALUE"))?;
        let slot = match key {
            "vdd" => &mut vin,
            "iload" => &mut load_ua,
            "rload" => &mut rload,
            _ => bail!("{key} is none of vdd, iload and rload"),
        };
        if slot.is_some() {
            bail!("{key} is given twice");
        }
        *slot = Some(spice_number(value)?);
    }
    Ok((corner, vin, load_ua.map(microamps), rload.map(|ohm: f64| (ohm * 1e3).round() / 1e6)))
}

/// Microamps from amps, rounded to a picoamp, so that 50u reads as 50 uA and not 50.00000000000001.
fn microamps(amps: f64) -> f64 {
    (amps * 1e12).round() / 1e6
}

/// The rows of values.csv that compare judges: dropout, quiescent current, phase margin and the
/// transient rows, the voltages among them as excursions from `vout`. Mismatch rows and every
/// other row are passed over.
pub fn read_values(path: &Path, vout: f64) -> Result<Vec<Value>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the sign-off values {}", path.display()))?;
    parse_values(&text, vout).with_context(|| format!("in the sign-off values {}", path.display()))
}

/// A simulated value turned into the figure that compare pairs it as.
enum Reading {
    As,
    Above,
    Below,
}

fn parse_values(text: &str, vout: f64) -> Result<Vec<Value>> {
    let mut reader = csv::Reader::from_reader(text.as_bytes());
    let header: Vec<String> = reader.headers()?.iter().map(str::to_string).collect();
    if header != VALUES_COLUMNS {
        bail!("the columns are {header:?}, not {VALUES_COLUMNS:?}");
    }
    let mut values = Vec::new();
    for record in reader.records() {
        let record = record?;
        let line = record.position().map_or(0, |p| p.line());
        let (figure, unit, reading) = match &record[0] {
            "dropout_mv" => ("dropout_mv", "mV", Reading::As),
            "iq_ua" => ("iq_ua", "uA", Reading::As),
            "pm_deg" | "pm_noload_deg" => ("pm_deg", "deg", Reading::As),
            "undershoot_mv" => ("undershoot_mv", "mV", Reading::As),
            "load_release_peak_v" => ("release_peak_mv", "V", Reading::Above),
            "load_release_min_v" => ("release_min_mv", "V", Reading::Below),
            "load_ramp_peak_v" => ("ramp_peak_mv", "V", Reading::Above),
            "load_ramp_min_v" => ("ramp_min_mv", "V", Reading::Below),
            "line_step_peak_v" => ("line_step_peak_mv", "V", Reading::Above),
            "line_step_min_v" => ("line_step_dip_mv", "V", Reading::Below),
            "startup_peak_v" => ("startup_peak_mv", "V", Reading::Above),
            "startup_settle_us" => ("startup_settle_us", "us", Reading::As),
            _ => continue,
        };
        let (corner, vin, load_ua, rload_kohm) = read_where(&record[1]).with_context(|| format!("line {line}: where {:?}", &record[1]))?;
        let value: f64 = record[2].trim().parse().map_err(|_| anyhow::anyhow!("line {line}: value {:?} is not a number", &record[2]))?;
        if &record[3] != unit {
            bail!("line {line}: {} is in {:?}, not {unit}", &record[0], &record[3]);
        }
        let value = match reading {
            Reading::As => value,
            Reading::Above => 1e3 * (value - vout),
            Reading::Below => 1e3 * (vout - value),
        };
        let load_ua = if figure == "dropout_mv" { None } else { load_ua };
        values.push(Value { point: Point { figure, corner, vin, load_ua, rload_kohm }, value, netlist: record[4].to_string() });
    }
    Ok(values)
}

/// The unity-gain frequency and the least phase below it, negated, of every loop run that is not
/// a mismatch sample.
pub fn read_loop(folder: &Path) -> Result<Vec<Value>> {
    let entries = std::fs::read_dir(folder).with_context(|| format!("reading the loop runs in {}", folder.display()))?;
    let mut values = Vec::new();
    for entry in entries {
        let path = entry?.path();
        let name = path.file_name().unwrap_or_default().to_string_lossy().to_string();
        if !path.is_dir() || is_sample(&name) {
            continue;
        }
        let point = read_run_name(&name).with_context(|| format!("the loop run {} is not named CORNER_iload_LOAD_vdd_VDD", path.display()))?;
        let log = path.join("run.log");
        let text = std::fs::read_to_string(&log).with_context(|| format!("reading the loop log {}", log.display()))?;
        let ugf = read_line(&text, "ugf_hz").with_context(|| format!("in the loop log {}", log.display()))?;
        let least = read_line(&text, "phase_min_deg").with_context(|| format!("in the loop log {}", log.display()))?;
        // The log does not say which netlist the run simulated.
        values.push(Value { point: point.clone(), value: ugf, netlist: "-".to_string() });
        values.push(Value { point: Point { figure: "phase_lag_deg", ..point }, value: -least, netlist: "-".to_string() });
    }
    Ok(values)
}

fn is_sample(name: &str) -> bool {
    name.rsplit_once("_sample_").is_some_and(|(_, n)| !n.is_empty() && n.chars().all(|c| c.is_ascii_digit()))
}

fn read_run_name(name: &str) -> Result<Point> {
    let (corner, rest) = name.split_once("_iload_").context("no _iload_")?;
    let (load, vdd) = rest.split_once("_vdd_").context("no _vdd_")?;
    if corner.is_empty() {
        bail!("no corner");
    }
    Ok(Point { figure: "ugf_hz", corner: corner.to_string(), vin: Some(spice_number(vdd)?), load_ua: Some(microamps(spice_number(load)?)), rload_kohm: None })
}

/// The one line "NAME = NUMBER" of an ngspice log.
fn read_line(text: &str, name: &str) -> Result<f64> {
    let prefix = format!("{name} = ");
    let lines: Vec<&str> = text.lines().filter_map(|line| line.trim_end().strip_prefix(prefix.as_str())).collect();
    match lines[..] {
        [value] => value.parse().map_err(|_| anyhow::anyhow!("{name} = {value:?} is not a number")),
        [] => bail!("no line {name} = NUMBER"),
        _ => bail!("{} lines {name} = NUMBER, not one", lines.len()),
    }
}

/// The keys of the pending rows that list misses of compare.
pub fn read_pending(path: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading the pending list {}", path.display()))?;
    let mut keys = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let Some((key, reason)) = line.split_once(char::is_whitespace) else {
            bail!("line {} of the pending list {} has a key but no reason", index + 1, path.display());
        };
        if reason.trim().is_empty() {
            bail!("line {} of the pending list {} has a key but no reason", index + 1, path.display());
        }
        if key == PART || key.starts_with(&format!("{PART}:")) {
            keys.push(key.to_string());
        }
    }
    Ok(keys)
}

// MATCHING
/// Every simulated value beside its prediction, figure by figure in the prediction's order. A
/// sign-off point that the prediction lacks is an error, and so is a figure that the sign-off
/// never simulated.
pub fn pair_up(predicted: &[Value], simulated: &[Value]) -> Result<Vec<(Point, f64, f64, String)>> {
    for figure in FIGURES {
        if !simulated.iter().any(|s| s.point.figure == figure) {
            bail!("the sign-off holds no simulated {figure}");
        }
    }
    let mut pairs = Vec::new();
    for (index, s) in simulated.iter().enumerate() {
        if simulated[..index].iter().any(|earlier| earlier.point.same(&s.point) && earlier.netlist == s.netlist) {
            bail!("the sign-off holds {} twice", s.point.name());
        }
        let mut matches = predicted.iter().enumerate().filter(|(_, p)| p.point.same(&s.point));
        let Some((order, p)) = matches.next() else {
            bail!("the sign-off holds {}, which the prediction lacks", s.point.name());
        };
        if matches.next().is_some() {
            bail!("the prediction holds {} twice", s.point.name());
        }
        let figure = FIGURES.iter().position(|f| *f == s.point.figure);
        pairs.push(((figure, order), (s.point.clone(), p.value, s.value, s.netlist.clone())));
    }
    pairs.sort_by_key(|(key, _)| *key);
    Ok(pairs.into_iter().map(|(_, pair)| pair).collect())
}

// JUDGING
/// Simulated over predicted, or None where either is not a finite positive number.
pub fn ratio(predicted: f64, simulated: f64) -> Option<f64> {
    let positive = |x: f64| x.is_finite() && x > 0.0;
    (positive(predicted) && positive(simulated)).then(|| simulated / predicted)
}

pub fn within(ratio: f64) -> bool {
    (1.0 / FACTOR..=FACTOR).contains(&ratio)
}

/// The pending row that a miss of this figure stands under, the figure's own row first.
fn listing(rows: &[String], figure: &str) -> Option<String> {
    let own = format!("{PART}:{figure}");
    rows.iter().find(|r| **r == own).or_else(|| rows.iter().find(|r| *r == PART)).cloned()
}

pub fn judge(pairs: Vec<(Point, f64, f64, String)>, rows: &[String]) -> (Vec<Pair>, Vec<String>) {
    let judged: Vec<Pair> = pairs
        .into_iter()
        .map(|(point, predicted, simulated, netlist)| {
            let listed = || listing(rows, point.figure).map_or(Verdict::Beyond, Verdict::Open);
            let verdict = if point.figure == "phase_lag_deg" && simulated >= PHASE_LAG_MAX_DEG {
                Verdict::Unstable
            } else if is_excursion(point.figure) {
                match (predicted.is_finite() && simulated.is_finite(), ratio(predicted, simulated)) {
                    (false, _) => Verdict::Invalid,
                    _ if (predicted - simulated).abs() <= EXCURSION_FLOOR_MV => Verdict::Within,
                    (true, Some(r)) if within(r) => Verdict::Within,
                    _ => listed(),
                }
            } else {
                match ratio(predicted, simulated) {
                    None => Verdict::Invalid,
                    Some(r) if within(r) => Verdict::Within,
                    Some(_) => listed(),
                }
            };
            Pair { point, predicted, simulated, netlist, verdict }
        })
        .collect();
    let stale = rows
        .iter()
        .filter(|row| {
            let figure = row.strip_prefix(&format!("{PART}:"));
            !judged.iter().any(|p| matches!(p.verdict, Verdict::Open(_)) && figure.is_none_or(|f| p.point.figure == f))
        })
        .cloned()
        .collect();
    (judged, stale)
}

/// The predictions beside the sign-off run whose report.json is at `report`.
pub fn run(prediction: &Path, report: &Path, pending: &Path) -> Result<Comparison> {
    let spec_status = read_report(report)?;
    let folder = report.parent().unwrap_or(Path::new(".")).join("spec");
    let (predicted, vout) = read_prediction(prediction)?;
    let mut simulated = read_values(&folder.join("values.csv"), vout)?;
    simulated.extend(read_loop(&folder.join("loop"))?);
    let rows = read_pending(pending)?;
    let pairs = pair_up(&predicted, &simulated).with_context(|| format!("comparing {} with {}", prediction.display(), folder.display()))?;
    let (pairs, stale_rows) = judge(pairs, &rows);
    Ok(Comparison { spec_status, pairs, stale_rows })
}

// REPORT
/// Four significant digits without an exponent.
fn significant(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return value.to_string();
    }
    let decimals = (3 - value.abs().log10().floor() as i32).max(0) as usize;
    format!("{value:.decimals$}")
}

impl Comparison {
    pub fn count(&self, verdict: fn(&Verdict) -> bool) -> usize {
        self.pairs.iter().filter(|p| verdict(&p.verdict)).count()
    }

    pub fn failed(&self) -> bool {
        self.count(|v| matches!(v, Verdict::Beyond | Verdict::Invalid | Verdict::Unstable)) > 0 || !self.stale_rows.is_empty()
    }

    pub fn table(&self) -> String {
        let mut out = String::new();
        let _ = writeln!(out, "{:<17} {:<10} {:>6} {:>10} {:>11} {:>11} {:>7}  {:<10} state", "figure", "corner", "input", "load", "predicted", "simulated", "ratio", "netlist");
        for p in &self.pairs {
            let input = p.point.vin.map_or("-".to_string(), |v| format!("{v} V"));
            let load = match (p.point.load_ua, p.point.rload_kohm) {
                (Some(l), _) => format!("{l} uA"),
                (None, Some(r)) => format!("{r} kohm"),
                (None, None) => "-".to_string(),
            };
            let ratio = ratio(p.predicted, p.simulated).map_or("-".to_string(), |r| format!("{r:.3}"));
            let state = match &p.verdict {
                Verdict::Within => "within".to_string(),
                Verdict::Open(row) => format!("open ({row})"),
                Verdict::Beyond => format!("FAIL, beyond {FACTOR}"),
                Verdict::Invalid => "FAIL, not a finite positive number".to_string(),
                Verdict::Unstable => "FAIL, phase reaches -180 degrees below the crossing".to_string(),
            };
            let _ = writeln!(
                out,
                "{:<17} {:<10} {input:>6} {load:>10} {:>11} {:>11} {ratio:>7}  {:<10} {state}",
                p.point.figure,
                p.point.corner,
                significant(p.predicted),
                significant(p.simulated),
                p.netlist
            );
        }
        out
    }

    /// One line for every failure, naming its pair or its pending row.
    pub fn failures(&self) -> Vec<String> {
        let mut lines = Vec::new();
        for p in &self.pairs {
            match p.verdict {
                Verdict::Beyond => lines.push(format!(
                    "compare: {} is {} simulated against {} predicted, beyond a factor of {FACTOR}",
                    p.point.name(),
                    p.simulated,
                    p.predicted
                )),
                Verdict::Invalid => lines.push(format!(
                    "compare: {} is {} simulated against {} predicted, which is not a pair of finite positive numbers",
                    p.point.name(),
                    p.simulated,
                    p.predicted
                )),
                Verdict::Unstable => lines.push(format!(
                    "compare: {} is {} simulated, so the phase reaches -180 degrees below the first crossing",
                    p.point.name(),
                    p.simulated
                )),
                _ => {}
            }
        }
        for row in &self.stale_rows {
            lines.push(format!("compare: the pending row {row} lists no pair beyond {FACTOR}; remove the row"));
        }
        lines
    }

    pub fn verdict_line(&self) -> String {
        let within = self.count(|v| *v == Verdict::Within);
        let open = self.count(|v| matches!(v, Verdict::Open(_)));
        let failed = self.count(|v| matches!(v, Verdict::Beyond | Verdict::Invalid | Verdict::Unstable));
        if self.failed() {
            format!(
                "compare: FAIL, {failed} of {} pairs failed, {} pending rows to remove, {open} open, {within} within {FACTOR}",
                self.pairs.len(),
                self.stale_rows.len()
            )
        } else if open > 0 {
            format!("compare: OPEN, {open} of {} pairs open on the pending list, {within} within {FACTOR}", self.pairs.len())
        } else {
            format!("compare: PASS, {within} pairs within {FACTOR}")
        }
    }
}
