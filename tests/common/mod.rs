#![allow(dead_code)]

use mesquite::layout::rules::Layers;
use mesquite::inputs::kit::Kit;
use mesquite::layout::gds::{Layer, Library, Rect};
use mesquite::sizing::Sizing;
use mesquite::layout::{generate, Drawn};
use mesquite::inputs::lookup::Tables;
use mesquite::solver::{self, Solution};
use mesquite::inputs::spec::Spec;
use mesquite::inputs::tables::log_errors;
use std::path::{Path, PathBuf};
use std::collections::HashMap;
use std::process::{Command, Stdio};
use std::sync::{Condvar, Mutex, OnceLock};

/// Sizes of the two drawn cells for the generators' own tests, apart from what the solver
/// chooses, so that the cases below keep their figures.
pub const LAYOUT_SIZING: &str = r#"kit = "ihp-sg13g2"

[pass]
fingers = 15
finger_width_um = 10.0
length_um = 0.4

[sense]
fingers = 1
finger_width_um = 2.0

[pair]
finger_width_um = 3.0
length_um = 2.0
"#;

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

/// The solver's solution for the committed specification on the tables of `make tables`,
/// solved once for each test binary.
pub fn solved() -> &'static Solution {
    static SOLVED: OnceLock<Solution> = OnceLock::new();
    SOLVED.get_or_init(|| {
        solver::size(&spec(), &tables()).unwrap()
    })
}

pub fn spec() -> Spec {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    Spec::read(&root.join("spec/ldo.toml"), root).unwrap()
}

pub fn tables() -> Tables {
    Tables::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tables")).expect("the tables of `make tables`")
}

/// Runs a hand-written deck in its own folder with the kit's set-up and returns what it printed
/// as "name = value".
pub fn hand_run(name: &str, deck: &str) -> HashMap<String, f64> {
    let folder = scratch(name);
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    std::fs::write(folder.join("deck.cir"), deck).unwrap();
    std::fs::copy(
        Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
        folder.join(".spiceinit"),
    )
    .unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.cir"])
        .current_dir(&folder)
        .env("PDK_ROOT", &pdk_root)
        .env("PDK", "ihp-sg13g2")
        .output()
        .unwrap();
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success() && log_errors(&log).is_empty(), "{log}");
    log.lines()
        .filter_map(|line| {
            let (name, value) = line.split_once(" = ")?;
            Some((name.trim().to_string(), value.trim().parse().ok()?))
        })
        .collect()
}

// IDEAL RUNS
/// The lines of signoff's spice init that come before the kit's device models and the
/// configuration's own lines.
pub const SPICEINIT_HEAD: [&str; 4] = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"];

/// What a run of ngspice did: whether it quit with status 0, its log, and every figure it
/// printed as "name = value".
pub struct Run {
    pub succeeded: bool,
    pub log: String,
    pub figures: HashMap<String, f64>,
}

impl Run {
    pub fn figure(&self, name: &str) -> f64 {
        match self.figures.get(name) {
            Some(value) => *value,
            None => panic!("the run printed no {name}:\n{}", self.log),
        }
    }
}

/// Runs a deck of ideal elements in its own folder with signoff's settings and no kit, and
/// returns the run whether or not ngspice failed.
pub fn ideal_run(name: &str, deck: &str) -> Run {
    let folder = scratch(name);
    std::fs::write(folder.join("deck.cir"), deck).unwrap();
    // Ideal elements need none of the kit's device models.
    let spiceinit = SPICEINIT_HEAD.join("\n") + "\noptran 1 1 1 0 0 0\n";
    std::fs::write(folder.join(".spiceinit"), spiceinit).unwrap();
    let output = {
        let _slot = Slot::take();
        Command::new("ngspice")
            .args(["-b", "deck.cir"])
            .current_dir(&folder)
            .stdin(Stdio::null())
            .output()
            .unwrap()
    };
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    std::fs::write(folder.join("run.log"), &log).unwrap();
    // A measure also echoes its result, padded and with its time, so only the bare form of
    // print counts.
    let figures = log
        .lines()
        .filter_map(|line| {
            let (name, value) = line.split_once(" = ")?;
            if name.is_empty() || name.contains(char::is_whitespace) {
                return None;
            }
            Some((name.to_string(), value.trim().parse().ok()?))
        })
        .collect();
    Run { succeeded: output.status.success(), log, figures }
}

/// One of three places for an ngspice run; the machine is shared, and the test threads would
/// otherwise start one run per core.
pub struct Slot;

static SLOTS_TAKEN: Mutex<usize> = Mutex::new(0);
static SLOT_FREED: Condvar = Condvar::new();
const SLOTS: usize = 3;

impl Slot {
    pub fn take() -> Slot {
        let mut taken = SLOTS_TAKEN.lock().unwrap();
        while *taken >= SLOTS {
            taken = SLOT_FREED.wait(taken).unwrap();
        }
        *taken += 1;
        Slot
    }
}

impl Drop for Slot {
    fn drop(&mut self) {
        *SLOTS_TAKEN.lock().unwrap_or_else(|poisoned| poisoned.into_inner()) -= 1;
        SLOT_FREED.notify_one();
    }
}

pub fn close(name: &str, got: f64, want: f64, tolerance: f64) {
    let error = (got - want).abs() / want.abs();
    eprintln!("{name}: {got:.6e} against {want:.6e}, {:.3} % apart", 100.0 * error);
    assert!(error <= tolerance, "{name}: {got} against {want}, {:.2} % apart", 100.0 * error);
}

pub fn kit() -> Kit {
    Kit::open("ihp-sg13g2").expect("the kit is installed under PDK_ROOT")
}

pub fn drawn(kit: &Kit, cell: &str) -> Drawn {
    let sizing = Sizing::parse(LAYOUT_SIZING).unwrap();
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
