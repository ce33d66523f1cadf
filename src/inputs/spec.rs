use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone)]
pub struct Spec {
    pub name: String,
    pub kit: String,
    pub limits: PathBuf,
    pub ranges: Ranges,
    pub design: Design,
    pub rows: Vec<Row>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Ranges {
    pub load_a: [f64; 2],
    pub input_v: [f64; 2],
    pub temp_c: [f64; 2],
}

#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub vref_v: f64,
    pub ibias_a: f64,
    pub cout_f: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
    pub samples: Option<u32>,
    pub stretch: bool,
    pub at: BTreeMap<String, Vec<f64>>,
    pub about: String,
}

// SPEC FILE

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SpecFile {
    name: String,
    kit: String,
    limits: PathBuf,
    ranges: RangesFile,
    design: DesignFile,
    #[serde(rename = "row")]
    rows: Vec<RowFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RangesFile {
    load: [Value; 2],
    input_v: [Value; 2],
    temp_c: [Value; 2],
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    vref_v: Value,
    ibias: Value,
    cout: Value,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RowFile {
    name: String,
    figure: String,
    min: Option<f64>,
    max: Option<f64>,
    unit: String,
    samples: Option<u32>,
    #[serde(default)]
    stretch: bool,
    #[serde(default)]
    at: BTreeMap<String, Condition>,
    about: String,
}

// LOCKED LIMITS

// We read only the fields that we compare and skip the lock's other keys, because the lock grows.
#[derive(Debug, Deserialize)]
struct Lock {
    kit: String,
    #[serde(default, rename = "corner")]
    corners: Vec<LockCorner>,
    #[serde(default, rename = "spec")]
    rows: Vec<LockRow>,
}

#[derive(Debug, Deserialize)]
struct LockCorner {
    name: String,
    vdd: Value,
    temp: Value,
}

#[derive(Debug, Deserialize)]
struct LockRow {
    name: String,
    figure: String,
    min: Option<f64>,
    max: Option<f64>,
    unit: String,
    samples: Option<u32>,
    #[serde(default)]
    stretch: bool,
    #[serde(default)]
    at: BTreeMap<String, Condition>,
}

// VALUES

/// Number or SPICE value
#[derive(Debug, Clone, Deserialize)]
#[serde(untagged)]
enum Value {
    Number(f64),
    Text(String),
}

impl Value {
    fn si(&self) -> Result<f64> {
        match self {
            Value::Number(number) if number.is_finite() => Ok(*number),
            Value::Number(number) => bail!("not a finite number: {number}"),
            Value::Text(text) => parse_value(text),
        }
    }
}

impl fmt::Display for Value {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Value::Number(number) => write!(f, "{number}"),
            Value::Text(text) => write!(f, "{text:?}"),
        }
    }
}

/// One value or a list
#[derive(Debug, Clone, Deserialize)]
#[serde(untagged)]
enum Condition {
    One(Value),
    List(Vec<Value>),
}

impl Condition {
    fn values(&self) -> Vec<&Value> {
        match self {
            Condition::One(value) => vec![value],
            Condition::List(values) => values.iter().collect(),
        }
    }

    fn si(&self) -> Result<Vec<f64>> {
        self.values().into_iter().map(Value::si).collect()
    }
}

impl fmt::Display for Condition {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Condition::One(value) => write!(f, "{value}"),
            Condition::List(values) => {
                let shown: Vec<String> = values.iter().map(Value::to_string).collect();
                write!(f, "[{}]", shown.join(", "))
            }
        }
    }
}

/// Equal to a part in 1e9. Values parsed from SPICE text such as "1000u" carry rounding, so
/// we never compare them exactly.
fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

fn same_list(a: &[f64], b: &[f64]) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| same(*x, *y))
}

fn shown<T: fmt::Display>(value: Option<T>) -> String {
    value.map_or("not set".to_string(), |v| v.to_string())
}

/// Nine digits for messages
fn rounded(value: f64) -> f64 {
    format!("{value:.8e}").parse().unwrap_or(value)
}

fn span(values: &[f64]) -> Option<[f64; 2]> {
    let least = values.iter().copied().reduce(f64::min)?;
    let greatest = values.iter().copied().reduce(f64::max)?;
    Some([least, greatest])
}

impl Spec {
    pub fn read(path: &Path, root: &Path) -> Result<Spec> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("reading the spec {}", path.display()))?;
        let file: SpecFile =
            toml::from_str(&text).with_context(|| format!("in the spec {}", path.display()))?;
        let limits_path = root.join(&file.limits);
        let limits_text = std::fs::read_to_string(&limits_path)
            .with_context(|| format!("reading the locked limits {}", limits_path.display()))?;
        Spec::build(file, &limits_text).with_context(|| {
            format!("in the spec {} against {}", path.display(), limits_path.display())
        })
    }

    pub fn parse(spec_text: &str, limits_text: &str) -> Result<Spec> {
        let file: SpecFile = toml::from_str(spec_text).context("in the spec")?;
        Spec::build(file, limits_text)
    }

    fn build(file: SpecFile, limits_text: &str) -> Result<Spec> {
        let lock: Lock = toml::from_str(limits_text).context("in the locked limits")?;
        let limits_name = file.limits.display().to_string();

        if file.kit != lock.kit {
            bail!("kit is {} here but {} in the locked limits", file.kit, lock.kit);
        }

        // Rows against the lock
        let mut rows = Vec::new();
        for (index, row) in file.rows.iter().enumerate() {
            if file.rows[..index].iter().any(|other| other.name == row.name) {
                bail!("spec row {} appears twice", row.name);
            }
            let Some(locked) = lock.rows.iter().find(|locked| locked.name == row.name) else {
                bail!("spec row {} is not in {limits_name}", row.name);
            };
            rows.push(compare(row, locked)?);
        }
        for locked in &lock.rows {
            if !file.rows.iter().any(|row| row.name == locked.name) {
                bail!("spec row {} is missing; {limits_name} locks it", locked.name);
            }
        }

        let ranges = Ranges {
            load_a: pair("ranges.load", &file.ranges.load)?,
            input_v: pair("ranges.input_v", &file.ranges.input_v)?,
            temp_c: pair("ranges.temp_c", &file.ranges.temp_c)?,
        };
        check_ranges(&ranges, &lock)?;

        let design = Design {
            vref_v: positive("design.vref_v", &file.design.vref_v)?,
            ibias_a: positive("design.ibias", &file.design.ibias)?,
            cout_f: positive("design.cout", &file.design.cout)?,
        };

        let spec = Spec {
            name: file.name,
            kit: file.kit,
            limits: file.limits,
            ranges,
            design,
            rows,
        };
        let target = spec.output_target_v()?;
        if spec.design.vref_v >= target {
            bail!(
                "design.vref_v is {} V, not below the output target of {target} V",
                spec.design.vref_v
            );
        }
        Ok(spec)
    }

    pub fn row(&self, name: &str) -> Result<&Row> {
        self.rows
            .iter()
            .find(|row| row.name == name)
            .ok_or_else(|| anyhow!("spec {} has no row {name}", self.name))
    }

    /// Middle of the output_v window
    pub fn output_target_v(&self) -> Result<f64> {
        let row = self.row("output_v")?;
        match (row.min, row.max) {
            (Some(min), Some(max)) => Ok((min + max) / 2.0),
            _ => bail!("row output_v needs both min and max to give the output target"),
        }
    }
}

fn compare(row: &RowFile, locked: &LockRow) -> Result<Row> {
    let name = &row.name;
    let differs = |what: &str, here: String, there: String| {
        anyhow!("row {name}: {what} is {here} here but {there} in the locked limits")
    };

    if row.figure != locked.figure {
        return Err(differs("figure", row.figure.clone(), locked.figure.clone()));
    }
    for (what, here, there) in [("min", row.min, locked.min), ("max", row.max, locked.max)] {
        let equal = match (here, there) {
            (Some(a), Some(b)) => same(a, b),
            (None, None) => true,
            _ => false,
        };
        if !equal {
            return Err(differs(what, shown(here), shown(there)));
        }
    }
    if row.unit != locked.unit {
        return Err(differs("unit", row.unit.clone(), locked.unit.clone()));
    }
    if row.samples != locked.samples {
        return Err(differs("samples", shown(row.samples), shown(locked.samples)));
    }
    if row.stretch != locked.stretch {
        return Err(differs("stretch", row.stretch.to_string(), locked.stretch.to_string()));
    }

    // Conditions key by key
    let keys: BTreeSet<&String> = row.at.keys().chain(locked.at.keys()).collect();
    let mut at = BTreeMap::new();
    for key in keys {
        let what = format!("at {key}");
        let (here, there) = match (row.at.get(key), locked.at.get(key)) {
            (Some(here), Some(there)) => (here, there),
            (Some(here), None) => return Err(differs(&what, here.to_string(), "not set".into())),
            (None, _) => return Err(differs(&what, "not set".into(), locked.at[key].to_string())),
        };
        let values = here.si().with_context(|| format!("row {name}: at {key}"))?;
        let locked_values = there.si().with_context(|| format!("locked row {name}: at {key}"))?;
        if !same_list(&values, &locked_values) {
            return Err(differs(&what, here.to_string(), there.to_string()));
        }
        at.insert(key.clone(), values);
    }

    Ok(Row {
        name: row.name.clone(),
        figure: row.figure.clone(),
        min: row.min,
        max: row.max,
        unit: row.unit.clone(),
        samples: row.samples,
        stretch: row.stretch,
        at,
        about: row.about.clone(),
    })
}

fn pair(key: &str, values: &[Value; 2]) -> Result<[f64; 2]> {
    let low = values[0].si().with_context(|| key.to_string())?;
    let high = values[1].si().with_context(|| key.to_string())?;
    Ok([low, high])
}

fn positive(key: &str, value: &Value) -> Result<f64> {
    let si = value.si().with_context(|| key.to_string())?;
    if si <= 0.0 {
        bail!("{key} is {value}; it must be finite and positive");
    }
    Ok(si)
}

fn check_ranges(ranges: &Ranges, lock: &Lock) -> Result<()> {
    let mut vdd = Vec::new();
    let mut temp = Vec::new();
    for corner in &lock.corners {
        let context = || format!("locked corner {}", corner.name);
        vdd.push(corner.vdd.si().with_context(context)?);
        temp.push(corner.temp.si().with_context(context)?);
    }

    // Conditions of the locked rows
    let mut load = Vec::new();
    for row in &lock.rows {
        for (key, values) in [("vdd", &mut vdd), ("iload", &mut load)] {
            if let Some(condition) = row.at.get(key) {
                let context = || format!("locked row {}: at {key}", row.name);
                values.extend(condition.si().with_context(context)?);
            }
        }
    }
    load.retain(|current| *current != 0.0);

    for (key, here, there, what) in [
        ("ranges.input_v", ranges.input_v, span(&vdd), "vdd of the locked corners and rows"),
        ("ranges.temp_c", ranges.temp_c, span(&temp), "temp of the locked corners"),
        ("ranges.load", ranges.load_a, span(&load), "non-zero iload of the locked rows"),
    ] {
        let Some(there) = there else {
            bail!("{key} cannot be checked; the locked limits give no {what}");
        };
        if !same(here[0], there[0]) || !same(here[1], there[1]) {
            bail!(
                "{key} is {} to {} but the {what} span {} to {}",
                rounded(here[0]),
                rounded(here[1]),
                rounded(there[0]),
                rounded(there[1])
            );
        }
    }
    Ok(())
}

/// A SPICE number with an optional scale suffix.
pub fn parse_value(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    if let Ok(value) = lower.parse::<f64>() {
        if value.is_finite() {
            return Ok(value);
        }
        bail!("not a finite number: {text:?}");
    }
    let (number, scale) = match lower.find(|c: char| c.is_ascii_alphabetic()) {
        Some(i) => {
            let suffix = &lower[i..];
            let scale = if suffix.starts_with("meg") {
                1e6
            } else {
                match &suffix[..1] {
                    "f" => 1e-15,
                    "p" => 1e-12,
                    "n" => 1e-9,
                    "u" => 1e-6,
                    "m" => 1e-3,
                    "k" => 1e3,
                    "g" => 1e9,
                    _ => bail!("unknown scale in {text:?}"),
                }
            };
            (&lower[..i], scale)
        }
        None => (lower.as_str(), 1.0),
    };
    let value: f64 = number.parse().with_context(|| format!("not a number: {text:?}"))?;
    if !value.is_finite() {
        bail!("not a finite number: {text:?}");
    }
    Ok(value * scale)
}
