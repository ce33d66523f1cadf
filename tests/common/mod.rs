#![allow(dead_code)]

use mesquite::draw::Layers;
use mesquite::kit::Kit;
use mesquite::layout::{Layer, Library, Rect};
use mesquite::sizing::Sizing;
use mesquite::{generate, Drawn};

pub const PROVISIONAL: &str = include_str!("../../sizing/provisional.toml");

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
