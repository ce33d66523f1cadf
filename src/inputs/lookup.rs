use crate::inputs::kit::Polarity;
use crate::inputs::tables::{
    passives_table_name, transistor_table_name, COLUMNS, CORNERS, DEVICES, GATE_MAX_V, PASSIVES,
    TEMPERATURES,
};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::HashMap;
use std::path::{Path, PathBuf};

/// Figures of one transistor at one bias, per um of width where they scale with it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub id_per_w: f64,
    pub gm_over_id: f64,
    pub gm_over_gds: f64,
    pub cgg_per_w: f64,
    pub ft_hz: f64,
    pub vth_v: f64,
}

// Interpolated quantities, chosen to be close to linear in VGS, VDS and log L: the logarithms of
// the current, gds and cgg, and gm/ID and VTH as they are.
const LOG_ID: usize = 0;
const GM_OVER_ID: usize = 1;
const LOG_GDS: usize = 2;
const LOG_CGG: usize = 3;
const VTH: usize = 4;
const QUANTITIES: usize = 5;

/// One table of `mesquite tables`: a full grid in L, VDS and VGS.
#[derive(Clone, Debug)]
pub struct Table {
    pub lengths_um: Vec<f64>,
    pub drains_v: Vec<f64>,
    pub gates_v: Vec<f64>,
    values: Vec<[f64; QUANTITIES]>,
}

fn parse_field(field: &str, line: u64, column: &str) -> Result<f64> {
    let value: f64 = field
        .trim()
        .parse()
        .map_err(|_| anyhow!("line {line}: {column} is {field:?}, not a number"))?;
    if !value.is_finite() {
        bail!("line {line}: {column} is {value}");
    }
    Ok(value)
}

/// Distinct values in ascending order.
fn distinct(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut seen: Vec<f64> = Vec::new();
    for value in values {
        if !seen.iter().any(|s| (s - value).abs() < 1e-9) {
            seen.push(value);
        }
    }
    seen.sort_by(f64::total_cmp);
    seen
}

fn two_or_more(name: &str, values: &[f64]) -> Result<()> {
    if values.len() < 2 {
        bail!("the {name} grid {values:?} has fewer than two points");
    }
    Ok(())
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("reading the table {}", path.display()))
}

/// A CSV reader past the generator's comment, once the header is the one expected.
fn csv_reader<'a>(text: &'a str, columns: &[&str]) -> Result<csv::Reader<&'a [u8]>> {
    let mut reader = csv::ReaderBuilder::new().comment(Some(b'#')).from_reader(text.as_bytes());
    let header: Vec<String> = reader.headers()?.iter().map(str::to_string).collect();
    if header != columns {
        bail!("the columns are {header:?}, not {columns:?}");
    }
    Ok(reader)
}

impl Table {
    pub fn read(path: &Path) -> Result<Table> {
        Table::parse(&read_text(path)?).with_context(|| format!("in the table {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Table> {
        let mut reader = csv_reader(text, &COLUMNS)?;
        let index = |name: &str| COLUMNS.iter().position(|c| *c == name).expect("a known column");

        // ROWS
        let mut rows: Vec<Vec<f64>> = Vec::new();
        for record in reader.records() {
            let record = record?;
            let line = record.position().map_or(0, |p| p.line());
            let row = record
                .iter()
                .zip(COLUMNS)
                .map(|(field, column)| parse_field(field, line, column))
                .collect::<Result<Vec<f64>>>()?;
            for column in ["id_a", "gds_s", "cgg_f"] {
                if row[index(column)] <= 0.0 {
                    bail!("line {line}: {column} is {}, not positive", row[index(column)]);
                }
            }
            rows.push(row);
        }
        if rows.is_empty() {
            bail!("the table has no rows");
        }

        // GRID
        let lengths_um = distinct(rows.iter().map(|r| r[index("l_um")]));
        let drains_v = distinct(rows.iter().map(|r| r[index("vds_v")]));
        let gates_v = distinct(rows.iter().map(|r| r[index("vgs_v")]));
        two_or_more("L", &lengths_um)?;
        two_or_more("VDS", &drains_v)?;
        two_or_more("VGS", &gates_v)?;
        let expected = lengths_um.len() * drains_v.len() * gates_v.len();
        if rows.len() != expected {
            bail!(
                "the table has {} rows, but {} L, {} VDS and {} VGS values make {expected}; it is cut or incomplete",
                rows.len(),
                lengths_um.len(),
                drains_v.len(),
                gates_v.len()
            );
        }
        if gates_v[0] != 0.0 || (gates_v[gates_v.len() - 1] - GATE_MAX_V).abs() > 1e-9 {
            bail!("VGS runs from {} to {} V, not 0 to {GATE_MAX_V} V", gates_v[0], gates_v[gates_v.len() - 1]);
        }

        let mut values = vec![[f64::NAN; QUANTITIES]; expected];
        let mut filled = vec![false; expected];
        let position = |grid: &[f64], value: f64| grid.iter().position(|g| (g - value).abs() < 1e-9).expect("a grid value");
        for row in &rows {
            let slot = (position(&lengths_um, row[index("l_um")]) * drains_v.len()
                + position(&drains_v, row[index("vds_v")]))
                * gates_v.len()
                + position(&gates_v, row[index("vgs_v")]);
            if filled[slot] {
                bail!(
                    "L = {} um, VDS = {} V, VGS = {} V is given twice",
                    row[index("l_um")],
                    row[index("vds_v")],
                    row[index("vgs_v")]
                );
            }
            filled[slot] = true;
            let mut quantities = [0.0; QUANTITIES];
            quantities[LOG_ID] = row[index("id_a")].ln();
            quantities[GM_OVER_ID] = row[index("gm_over_id")];
            quantities[LOG_GDS] = row[index("gds_s")].ln();
            quantities[LOG_CGG] = row[index("cgg_f")].ln();
            quantities[VTH] = row[index("vth_v")];
            values[slot] = quantities;
        }
        let width_um = rows[0][index("id_a")] / rows[0][index("id_per_w")];
        if (width_um - crate::inputs::tables::WIDTH_UM).abs() > 1e-3 {
            bail!("ID/W gives a width of {width_um} um, not {} um", crate::inputs::tables::WIDTH_UM);
        }
        Ok(Table { lengths_um, drains_v, gates_v, values })
    }

    fn value(&self, length: usize, drain: usize, gate: usize) -> [f64; QUANTITIES] {
        self.values[(length * self.drains_v.len() + drain) * self.gates_v.len() + gate]
    }

    /// The figures at any VGS, VDS and L inside the grid, interpolated linearly in VGS and VDS
    /// and in the logarithm of L. Outside the grid it fails, never extrapolates.
    pub fn at(&self, vgs: f64, vds: f64, length_um: f64) -> Result<Point> {
        let (l0, lt) = bracket("L", &self.lengths_um, length_um, |v| v.ln())?;
        let (d0, dt) = bracket("VDS", &self.drains_v, vds, |v| v)?;
        let (g0, gt) = bracket("VGS", &self.gates_v, vgs, |v| v)?;
        let mut q = [0.0; QUANTITIES];
        for (li, lw) in [(l0, 1.0 - lt), (l0 + 1, lt)] {
            for (di, dw) in [(d0, 1.0 - dt), (d0 + 1, dt)] {
                for (gi, gw) in [(g0, 1.0 - gt), (g0 + 1, gt)] {
                    let weight = lw * dw * gw;
                    if weight == 0.0 {
                        continue;
                    }
                    let value = self.value(li, di, gi);
                    for k in 0..QUANTITIES {
                        q[k] += weight * value[k];
                    }
                }
            }
        }
        let width = crate::inputs::tables::WIDTH_UM;
        let id = q[LOG_ID].exp();
        let gm = q[GM_OVER_ID] * id;
        let gds = q[LOG_GDS].exp();
        let cgg = q[LOG_CGG].exp();
        Ok(Point {
            id_per_w: id / width,
            gm_over_id: q[GM_OVER_ID],
            gm_over_gds: gm / gds,
            cgg_per_w: cgg / width,
            ft_hz: gm / (2.0 * std::f64::consts::PI * cgg),
            vth_v: q[VTH],
        })
    }

    /// The lowest VGS at which gm/ID has fallen to `target`, searched on the table's VGS steps
    /// at this VDS and L. Fails where the device never reaches it in the table's range.
    pub fn vgs_for_gm_over_id(&self, target: f64, vds: f64, length_um: f64) -> Result<f64> {
        let mut previous: Option<(f64, f64)> = None;
        for &gate in &self.gates_v {
            let value = self.at(gate, vds, length_um)?.gm_over_id;
            if let Some((previous_gate, previous_value)) = previous {
                if previous_value >= target && value < target {
                    let fraction = (previous_value - target) / (previous_value - value);
                    return Ok(previous_gate + fraction * (gate - previous_gate));
                }
            }
            previous = Some((gate, value));
        }
        bail!("gm/ID never falls to {target} between 0 and {GATE_MAX_V} V at VDS = {vds} V and L = {length_um} um")
    }
}

/// The grid index below `value` and the fraction of the step above it, on the scale `scale`.
fn bracket(name: &str, grid: &[f64], value: f64, scale: impl Fn(f64) -> f64) -> Result<(usize, f64)> {
    let (first, last) = (grid[0], grid[grid.len() - 1]);
    if !value.is_finite() || value < first - 1e-12 || value > last + 1e-12 {
        bail!("{name} = {value} lies outside the table's {first} to {last}");
    }
    let below = grid
        .windows(2)
        .position(|pair| value <= pair[1] + 1e-12)
        .unwrap_or(grid.len() - 2);
    let fraction = (scale(value) - scale(grid[below])) / (scale(grid[below + 1]) - scale(grid[below]));
    Ok((below, fraction.clamp(0.0, 1.0)))
}

// PASSIVES
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Passives {
    pub rhigh_sheet_ohm: f64,
    pub rhigh_narrowing_um: f64,
    pub rhigh_heads_ohm_um: f64,
    pub cmim_area_ff_per_um2: f64,
    pub cmim_perimeter_ff_per_um: f64,
    pub rhigh_area_ff_per_um2: f64,
    pub rhigh_perimeter_ff_per_um: f64,
    pub rhigh_heads_ff_per_um: f64,
    pub rhigh_unit_ff: f64,
}

impl Passives {
    pub fn read(path: &Path) -> Result<Passives> {
        Passives::parse(&read_text(path)?).with_context(|| format!("in the table {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Passives> {
        let mut reader = csv_reader(text, &["quantity", "value", "meaning"])?;
        let mut found: HashMap<String, f64> = HashMap::new();
        for record in reader.records() {
            let record = record?;
            let line = record.position().map_or(0, |p| p.line());
            let name = record[0].to_string();
            if !PASSIVES.iter().any(|(known, _)| *known == name) {
                bail!("line {line}: unknown quantity {name:?}");
            }
            let value = parse_field(&record[1], line, &name)?;
            if value < 0.0 {
                bail!("line {line}: {name} is {value}, below zero");
            }
            if found.insert(name.clone(), value).is_some() {
                bail!("line {line}: {name} is given twice");
            }
        }
        let get = |name: &str| found.get(name).copied().ok_or_else(|| anyhow!("the table has no {name}"));
        Ok(Passives {
            rhigh_sheet_ohm: get("rhigh_sheet_ohm")?,
            rhigh_narrowing_um: get("rhigh_narrowing_um")?,
            rhigh_heads_ohm_um: get("rhigh_heads_ohm_um")?,
            cmim_area_ff_per_um2: get("cmim_area_ff_per_um2")?,
            cmim_perimeter_ff_per_um: get("cmim_perimeter_ff_per_um")?,
            rhigh_area_ff_per_um2: get("rhigh_area_ff_per_um2")?,
            rhigh_perimeter_ff_per_um: get("rhigh_perimeter_ff_per_um")?,
            rhigh_heads_ff_per_um: get("rhigh_heads_ff_per_um")?,
            rhigh_unit_ff: get("rhigh_unit_ff")?,
        })
    }

    /// Resistance of one rhigh unit of drawn width and length, heads included.
    pub fn rhigh_ohm(&self, width_um: f64, length_um: f64) -> f64 {
        self.rhigh_sheet_ohm * length_um / (width_um - self.rhigh_narrowing_um) + self.rhigh_heads_ohm_um / width_um
    }

    /// Capacitance of one cap_cmim of drawn width and length, in F.
    pub fn cmim_f(&self, width_um: f64, length_um: f64) -> f64 {
        (self.cmim_area_ff_per_um2 * width_um * length_um
            + self.cmim_perimeter_ff_per_um * 2.0 * (width_um + length_um))
            * 1e-15
    }

    /// Capacitance of one rhigh unit of drawn width and length to its substrate terminal bn,
    /// heads included, in F.
    pub fn rhigh_substrate_f(&self, width_um: f64, length_um: f64) -> f64 {
        (self.rhigh_area_ff_per_um2 * width_um * length_um
            + self.rhigh_perimeter_ff_per_um * 2.0 * (width_um + length_um)
            + self.rhigh_heads_ff_per_um * width_um
            + self.rhigh_unit_ff)
            * 1e-15
    }
}

// ALL TABLES
/// Every table of one build, by device or passives, corner and temperature.
pub struct Tables {
    pub folder: PathBuf,
    transistors: HashMap<(Polarity, &'static str, i32), Table>,
    passives: HashMap<(&'static str, i32), Passives>,
}

impl Tables {
    /// Reads every table that `mesquite tables` writes; a missing one fails naming its file.
    pub fn read(folder: &Path) -> Result<Tables> {
        let mut transistors = HashMap::new();
        let mut passives = HashMap::new();
        for corner in CORNERS {
            for temp in TEMPERATURES {
                for polarity in DEVICES {
                    let path = folder.join(format!("{}.csv", transistor_table_name(polarity, corner.name, temp)));
                    transistors.insert((polarity, corner.name, temp), Table::read(&path)?);
                }
                let path = folder.join(format!("{}.csv", passives_table_name(corner.name, temp)));
                passives.insert((corner.name, temp), Passives::read(&path)?);
            }
        }
        Ok(Tables { folder: folder.to_path_buf(), transistors, passives })
    }

    pub fn transistor(&self, polarity: Polarity, corner: &str, temp: i32) -> Result<&Table> {
        self.transistors
            .get(&(polarity, corner_name(corner)?, temp))
            .ok_or_else(|| anyhow!("no {} table at {corner}, {temp} C", polarity.model()))
    }

    pub fn passives(&self, corner: &str, temp: i32) -> Result<&Passives> {
        self.passives
            .get(&(corner_name(corner)?, temp))
            .ok_or_else(|| anyhow!("no passives table at {corner}, {temp} C"))
    }
}

fn corner_name(corner: &str) -> Result<&'static str> {
    CORNERS
        .iter()
        .find(|c| c.name == corner)
        .map(|c| c.name)
        .ok_or_else(|| anyhow!("no corner {corner:?}; the tables have tt, ss and ff"))
}
