#![allow(dead_code)]

use mesquite::draw::Layers;
use mesquite::kit::Kit;
use mesquite::layout::{Layer, Library, Rect};
use mesquite::sizing::Sizing;
use mesquite::{generate, Drawn};
use std::path::{Path, PathBuf};

pub const PROVISIONAL: &str = include_str!("../../sizing/provisional.toml");

/// An empty folder of this name under the target's scratch folder.
pub fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The text with its one occurrence of `from` replaced, so that a case never passes unchanged.
pub fn changed(text: &str, from: &str, to: &str) -> String {
    assert_eq!(text.matches(from).count(), 1, "{from:?} is not in the text exactly once");
    text.replacen(from, to, 1)
}

pub fn kit() -> Kit {
    Kit::open("ihp-sg13g2").expect("the kit is installed under PDK_ROOT")
}

pub fn drawn(kit: &Kit, cell: &str) -> Drawn {
    let sizing = Sizing::parse(PROVISIONAL).unwrap();
    generate(cell, &sizing, kit).unwrap()
}

/// Every flat shape of the top cell on one layer.
pub fn on(flat: &[(Layer, Rect)], layer: Layer) -> Vec<Rect> {
    flat.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect()
}

/// Gates as the intersections of poly and diffusion, sorted by x.
pub fn gates(kit: &Kit, library: &Library) -> Vec<Rect> {
    let layers = Layers::of(kit).unwrap();
    let flat = library.flat_boxes().unwrap();
    let actives = on(&flat, layers.activ);
    let mut found: Vec<Rect> = on(&flat, layers.gatpoly)
        .iter()
        .flat_map(|poly| actives.iter().filter_map(move |active| poly.intersection(active)))
        .collect();
    found.sort_by_key(|g| (g.x0, g.y0));
    found.dedup();
    found
}

fn touch(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

/// The conductors of each labelled net, found from its label through Metal2, Via1 and Metal1
/// down to the contacts, which end the search.
pub struct Nets {
    pub flat: Vec<(Layer, Rect)>,
    pub of_box: Vec<Option<String>>,
    layers: Layers,
}

impl Nets {
    pub fn trace(library: &Library, layers: Layers) -> Nets {
        let flat = library.flat_boxes().unwrap();
        let mut of_box: Vec<Option<String>> = vec![None; flat.len()];
        let conducts = |layer: Layer| [layers.metal1, layers.via1, layers.metal2, layers.cont].contains(&layer);
        let joins = |a: Layer, b: Layer| {
            a == b
                || matches!((a, b), (x, y) | (y, x) if x == layers.via1 && (y == layers.metal1 || y == layers.metal2))
                || matches!((a, b), (x, y) | (y, x) if x == layers.cont && y == layers.metal1)
        };
        for label in &library.top.labels {
            let mut stack: Vec<usize> = (0..flat.len())
                .filter(|&i| flat[i].0 == layers.metal2 && flat[i].1.contains(label.x, label.y))
                .collect();
            assert!(!stack.is_empty(), "label {} is on no Metal2", label.text);
            while let Some(i) = stack.pop() {
                match &of_box[i] {
                    Some(net) if net == &label.text => continue,
                    Some(net) => panic!("{} and {net} are shorted at {:?}", label.text, flat[i].1),
                    None => of_box[i] = Some(label.text.clone()),
                }
                if flat[i].0 == layers.cont {
                    continue;
                }
                for j in 0..flat.len() {
                    let other = of_box[j].as_deref() != Some(label.text.as_str());
                    if other && conducts(flat[j].0) && joins(flat[i].0, flat[j].0) && touch(&flat[i].1, &flat[j].1) {
                        stack.push(j);
                    }
                }
            }
        }
        Nets { flat, of_box, layers }
    }

    pub fn net_at(&self, layer: Layer, inside: &Rect) -> Option<&str> {
        (0..self.flat.len())
            .find(|&i| self.flat[i].0 == layer && inside.encloses(&self.flat[i].1, 0))
            .and_then(|i| self.of_box[i].as_deref())
    }

    /// Length of the net's Metal1 and Metal2 wires, each shape counted along its longer side.
    pub fn wire_length(&self, net: &str) -> i64 {
        (0..self.flat.len())
            .filter(|&i| self.of_box[i].as_deref() == Some(net))
            .filter(|&i| [self.layers.metal1, self.layers.metal2].contains(&self.flat[i].0))
            .map(|i| self.flat[i].1.width().max(self.flat[i].1.height()) as i64)
            .sum()
    }
}
