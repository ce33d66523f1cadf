mod common;

use common::{drawn, kit};
use mesquite::layout::rules::Layers;
use mesquite::layout::gds::{Library, Rect};
use std::path::{Path, PathBuf};
use std::process::Command;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn cases() -> PathBuf {
    let folder = Path::new(ROOT).join("tests/cases/guard_ring");
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn write(name: &str, library: &Library) -> PathBuf {
    let path = cases().join(format!("{name}.gds"));
    std::fs::write(&path, library.to_bytes().unwrap()).unwrap();
    path
}

/// Runs the check and returns its exit code and what it printed.
fn run_check(path: &Path) -> (i32, String) {
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".to_string());
    let output = Command::new(python)
        .current_dir(ROOT)
        .args(["checks/guard_ring.py", path.to_str().unwrap(), "--cell", "ldo_pair"])
        .output()
        .expect("the check starts");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.code().unwrap_or(-1), text)
}

fn assert_fails(path: &Path, code: i32, says: &str) {
    let (status, text) = run_check(path);
    assert_eq!(status, code, "{text}");
    assert!(text.contains(says), "{text}");
}

/// The pair with the indices of its n-tap ring's diffusion: Activ outside every implant box,
/// inside the well.
fn pair_and_ring() -> (Library, Layers, Vec<usize>) {
    let kit = kit();
    let layers = Layers::of(&kit).unwrap();
    let library = drawn(&kit, "ldo_pair").library;
    let top = &library.top;
    let well = *top.boxes_on(layers.nwell).next().unwrap();
    let implants: Vec<Rect> = top.boxes_on(layers.psd).copied().collect();
    let ring = (0..top.boxes.len())
        .filter(|&i| {
            let (layer, rect) = top.boxes[i];
            layer == layers.activ
                && well.encloses(&rect, 0)
                && implants.iter().all(|implant| implant.intersection(&rect).is_none())
        })
        .collect::<Vec<_>>();
    assert_eq!(ring.len(), 4, "the ring is drawn as four sides");
    (library, layers, ring)
}

#[test]
fn drawn_pair_passes() {
    let (library, _, _) = pair_and_ring();
    let (status, text) = run_check(&write("drawn", &library));
    assert_eq!(status, 0, "{text}");
    assert!(text.contains("encloses all 24 PMOS gates"), "{text}");
}

#[test]
fn ring_with_one_gap_fails() {
    let (mut library, _, ring) = pair_and_ring();
    let top_side = *ring.iter().max_by_key(|&&i| library.top.boxes[i].1.y0).unwrap();
    let (layer, side) = library.top.boxes[top_side];
    let (x, _) = side.centre();
    library.top.boxes[top_side].1 = Rect::new(side.x0, side.y0, x - 500, side.y1);
    library.top.boxes.push((layer, Rect::new(x + 500, side.y0, side.x1, side.y1)));
    assert_fails(&write("gap", &library), 1, "guard ring of ldo_pair is open");
}

#[test]
fn pair_without_ring_fails() {
    let (mut library, _, ring) = pair_and_ring();
    for index in ring.into_iter().rev() {
        library.top.boxes.remove(index);
    }
    assert_fails(&write("no_ring", &library), 1, "no n-tap guard ring");
}

#[test]
fn ring_outside_the_pair_well_fails() {
    let (mut library, layers, ring) = pair_and_ring();
    let inner_edge = ring.iter().map(|&i| library.top.boxes[i].1.y1).min().unwrap();
    let well = library.top.boxes.iter_mut().find(|(layer, _)| *layer == layers.nwell).unwrap();
    well.1 = Rect::new(well.1.x0 + 2000, -inner_edge, well.1.x1 - 2000, inner_edge);
    assert_fails(&write("outside_well", &library), 1, "not in the pair's well");
}

#[test]
fn missing_file_fails() {
    assert_fails(&cases().join("no_such.gds"), 2, "does not exist");
}

#[test]
fn garbled_or_cut_file_fails() {
    let (library, _, _) = pair_and_ring();
    let bytes = library.to_bytes().unwrap();
    let cut = cases().join("cut.gds");
    std::fs::write(&cut, &bytes[..bytes.len() / 2]).unwrap();
    assert_fails(&cut, 2, "cannot read");
    let garbled = cases().join("garbled.gds");
    std::fs::write(&garbled, b"ldo_pair\n").unwrap();
    assert_fails(&garbled, 2, "cannot read");
}

#[test]
fn file_without_the_pair_cell_fails() {
    let kit = kit();
    let path = write("pass_only", &drawn(&kit, "ldo_pass").library);
    assert_fails(&path, 2, "holds no cell ldo_pair");
}

#[test]
fn ring_without_contacts_fails() {
    let (mut library, _, ring) = pair_and_ring();
    let sides: Vec<Rect> = ring.iter().map(|&i| library.top.boxes[i].1).collect();
    let before = library.top.arrays.len();
    library.top.arrays.retain(|a| !(a.cell == mesquite::layout::draw::CONTACT_CELL && sides.iter().any(|s| s.contains(a.x, a.y))));
    assert!(library.top.arrays.len() < before - 3, "the ring's contact rows were found");
    assert_fails(&write("no_contact", &library), 1, "carries no contact");
}

#[test]
fn pair_split_over_two_wells_fails() {
    let (mut library, layers, _) = pair_and_ring();
    let index = library.top.boxes.iter().position(|(layer, _)| *layer == layers.nwell).unwrap();
    let well = library.top.boxes[index].1;
    let (x, _) = well.centre();
    library.top.boxes[index].1 = Rect::new(well.x0, well.y0, x - 1000, well.y1);
    library.top.boxes.push((layers.nwell, Rect::new(x + 1000, well.y0, well.x1, well.y1)));
    assert_fails(&write("two_wells", &library), 1, "do not lie in one n-well");
}

#[test]
fn cell_without_pmos_gates_fails() {
    let (mut library, layers, _) = pair_and_ring();
    library.top.boxes.retain(|(layer, _)| *layer != layers.gatpoly);
    assert_fails(&write("no_gates", &library), 1, "has no PMOS gate");
}
