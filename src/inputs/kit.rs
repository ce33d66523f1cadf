use anyhow::{anyhow, bail, Context, Result};
use std::collections::HashMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    /// The kit's thick-oxide device of this polarity.
    pub fn model(&self) -> &'static str {
        match self {
            Polarity::N => "sg13_hv_nmos",
            Polarity::P => "sg13_hv_pmos",
        }
    }

    /// The tap that ties the body: a p-tap to the substrate for an NMOS, an n-tap to its
    /// well for a PMOS.
    pub fn body_tap(&self) -> Polarity {
        match self {
            Polarity::N => Polarity::P,
            Polarity::P => Polarity::N,
        }
    }

    /// The kit's rule for the shortest gate of the 3.3 V device.
    pub fn least_length_rule(&self) -> &'static str {
        match self {
            Polarity::N => "Gat.a3",
            Polarity::P => "Gat.a4",
        }
    }
}

/// Layer numbers and design rules of an installed kit, read from the kit's own files.
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
    layers: HashMap<String, (i16, i16)>,
    rules: HashMap<String, f64>,
    pub grid_nm: i32,
}

pub const LAYER_PROPERTIES: &str = "libs.tech/klayout/tech/sg13g2.lyp";
pub const RULE_VALUES: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
pub const RULE_TABLES: [&str; 2] = [
    "libs.tech/klayout/tech/drc/docs/main_rules.md",
    "libs.tech/klayout/tech/drc/docs/extra_rules.md",
];

impl Kit {
    /// Opens the kit `name` under $PDK_ROOT.
    pub fn open(name: &str) -> Result<Kit> {
        let pdk_root = std::env::var_os("PDK_ROOT")
            .ok_or_else(|| anyhow!("PDK_ROOT is not set, so kit {name} cannot be found"))?;
        Kit::open_at(Path::new(&pdk_root), name)
    }

    pub fn open_at(pdk_root: &Path, name: &str) -> Result<Kit> {
        let root = pdk_root.join(name);
        if !root.is_dir() {
            bail!("kit {name} is not installed under {}", pdk_root.display());
        }
        if name != "ihp-sg13g2" {
            bail!("kit {name} is installed, but mesquite draws only for ihp-sg13g2");
        }

        let properties = root.join(LAYER_PROPERTIES);
        let text = std::fs::read_to_string(&properties)
            .with_context(|| format!("reading the kit's layer table {}", properties.display()))?;
        let layers = parse_layer_properties(&text)
            .with_context(|| format!("in {}", properties.display()))?;

        let values = root.join(RULE_VALUES);
        let text = std::fs::read_to_string(&values)
            .with_context(|| format!("reading the kit's rule values {}", values.display()))?;
        let mut rules = parse_rule_values(&text).with_context(|| format!("in {}", values.display()))?;

        // The deck's table lacks a few rules, such as M2.c1, that the deck's rule lists give.
        for table in RULE_TABLES {
            let path = root.join(table);
            let text = std::fs::read_to_string(&path)
                .with_context(|| format!("reading the kit's rule list {}", path.display()))?;
            for (key, value) in parse_rule_table(&text) {
                rules.entry(key).or_insert(value);
            }
        }

        let grid = *rules
            .get("grid")
            .ok_or_else(|| anyhow!("{} gives no grid", values.display()))?;
        let kit = Kit { name: name.to_string(), root, layers, rules, grid_nm: to_nm(grid)? };
        Ok(kit)
    }

    /// GDS layer and datatype of a layer named as in the kit, such as "Metal1.drawing".
    pub fn layer(&self, name: &str) -> Result<(i16, i16)> {
        self.layers
            .get(name)
            .copied()
            .ok_or_else(|| anyhow!("the kit's layer table has no layer {name}"))
    }

    /// A rule's value in nm, named as in the SG13G2 layout rules, such as "Cnt.b".
    pub fn rule(&self, name: &str) -> Result<i32> {
        to_nm(self.rule_value(name)?).with_context(|| format!("rule {name}"))
    }

    /// A rule's value in the unit that the kit's table gives it, um or um2.
    pub fn rule_value(&self, name: &str) -> Result<f64> {
        let key = name.replace('.', "_");
        // The deck's table gives Metal2 to Metal5 and Via2 to Via4 once, as Mn and Vn.
        let shared = match key.as_bytes() {
            [b'M', b'2'..=b'5', b'_', ..] => Some(format!("Mn{}", &key[2..])),
            [b'V', b'2'..=b'4', b'_', ..] => Some(format!("Vn{}", &key[2..])),
            _ => None,
        };
        let value = self
            .rules
            .get(&key)
            .or_else(|| shared.and_then(|k| self.rules.get(&k)))
            .ok_or_else(|| anyhow!("the kit's rule table has no rule {name}"))?;
        Ok(*value)
    }
}

fn to_nm(um: f64) -> Result<i32> {
    let nm = um * 1000.0;
    if !nm.is_finite() || (nm - nm.round()).abs() > 1e-6 || nm < 0.0 {
        bail!("{um} um is not a whole number of nm");
    }
    Ok(nm.round() as i32)
}

/// Reads KLayout's layer properties: each <properties> entry pairs a <name> with a <source> "L/D".
pub fn parse_layer_properties(text: &str) -> Result<HashMap<String, (i16, i16)>> {
    let mut layers = HashMap::new();
    for entry in text.split("<properties>").skip(1) {
        let entry = entry.split("</properties>").next().unwrap_or("");
        let (Some(name), Some(source)) = (tag(entry, "name"), tag(entry, "source")) else {
            continue;
        };
        let (layer, datatype) = source
            .split_once('/')
            .ok_or_else(|| anyhow!("layer {name} has source {source:?}, not L/D"))?;
        let layer: i16 = layer.trim().parse().with_context(|| format!("layer {name}"))?;
        let datatype: i16 = datatype
            .split('@')
            .next()
            .unwrap_or("")
            .trim()
            .parse()
            .with_context(|| format!("datatype of {name}"))?;
        layers.insert(name.to_string(), (layer, datatype));
    }
    if layers.is_empty() {
        bail!("no layer entries");
    }
    Ok(layers)
}

fn tag<'a>(text: &'a str, name: &str) -> Option<&'a str> {
    let open = format!("<{name}>");
    let close = format!("</{name}>");
    let start = text.find(&open)? + open.len();
    let end = text[start..].find(&close)? + start;
    Some(text[start..end].trim())
}

/// Reads the DRC deck's rule values: a JSON object "drc_rules" of flat "Name_x": number pairs.
pub fn parse_rule_values(text: &str) -> Result<HashMap<String, f64>> {
    let start = text
        .find("\"drc_rules\"")
        .ok_or_else(|| anyhow!("no drc_rules object"))?;
    let body = &text[start..];
    let open = body.find('{').ok_or_else(|| anyhow!("drc_rules is not an object"))?;
    let close = body.find('}').ok_or_else(|| anyhow!("drc_rules is not closed"))?;
    let mut rules = HashMap::new();
    for pair in body[open + 1..close].split(',') {
        let pair = pair.trim();
        if pair.is_empty() {
            continue;
        }
        let (key, value) = pair
            .split_once(':')
            .ok_or_else(|| anyhow!("cannot read the entry {pair:?}"))?;
        let key = key.trim().trim_matches('"').to_string();
        let value = value.trim().trim_matches('"');
        // Entries such as "400 x 400" are areas that the generators do not use.
        if let Ok(number) = value.parse::<f64>() {
            rules.insert(key, number);
        }
    }
    if rules.is_empty() {
        bail!("drc_rules holds no numbers");
    }
    Ok(rules)
}

/// Reads a Markdown rule list, rows of "| Rule | Description | Value |", into "Rule_x" keys.
pub fn parse_rule_table(text: &str) -> HashMap<String, f64> {
    let mut rules = HashMap::new();
    for line in text.lines() {
        let cells: Vec<&str> = line.split('|').map(str::trim).collect();
        if cells.len() < 4 {
            continue;
        }
        if let Ok(value) = cells[3].parse::<f64>() {
            rules.insert(cells[1].replace('.', "_"), value);
        }
    }
    rules
}
