import argparse
import os
import sys
import xml.etree.ElementTree as tree

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LAYERS = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing"]


class Unchecked(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unchecked("PDK_ROOT is not set, so the kit's layer table cannot be found")
    path = os.path.join(root, LAYER_TABLE)
    try:
        entries = tree.parse(path).getroot().iter("properties")
    except (OSError, tree.ParseError) as error:
        raise Unchecked(f"cannot read the kit's layer table {path}: {error}")
    found = {}
    for entry in entries:
        name, source = entry.findtext("name"), entry.findtext("source")
        if name in LAYERS and source:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise Unchecked(f"the kit's layer table has no {', '.join(missing)}")
    return found


def read_cell(path, name):
    if not os.path.isfile(path):
        raise Unchecked(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unchecked(f"cannot read {path} as GDS: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise Unchecked(f"{path} holds no cell {name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def holes_of(polygon):
    for hole in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(hole))))


def check(path, name):
    """Returns the verdict line, or raises Unchecked when the check cannot be made."""
    layers = kit_layers()
    layout, cell = read_cell(path, name)
    active, poly, contact, implant, well = (region(layout, cell, layers[n]) for n in LAYERS)

    # PAIR DEVICES AND THEIR WELL
    gates = (poly & active & implant).merged()
    count = gates.count()
    if count == 0:
        return False, f"{name} has no PMOS gate, so there is no pair to guard"
    pair_well = well.interacting(gates)
    if pair_well.count() != 1 or not (gates - pair_well).is_empty():
        return False, f"the {count} PMOS gates of {name} do not lie in one n-well"

    # CLOSED N-TAP AROUND EVERY GATE
    n_diffusion = (active - implant - poly).merged()
    rings = db.Region()
    for polygon in n_diffusion.each():
        if any((gates - hole).is_empty() for hole in holes_of(polygon)):
            rings.insert(polygon)
    in_well = rings.inside(pair_well)

    if rings.is_empty() and (n_diffusion & pair_well).is_empty():
        return False, f"no n-tap guard ring in the pair's well of {name}"
    if rings.is_empty():
        box = (n_diffusion & pair_well).bbox().to_dtype(layout.dbu)
        return False, (
            f"the n-tap guard ring of {name} is open: no closed n-tap encloses all {count} "
            f"PMOS gates (n-tap in the well spans {box})"
        )
    if in_well.is_empty():
        return False, f"the n-tap guard ring of {name} is not in the pair's well"
    if (in_well & contact).is_empty():
        return False, f"the n-tap guard ring of {name} carries no contact"
    return True, f"{name}: a closed, contacted n-tap ring in the pair's well encloses all {count} PMOS gates"


def main():
    parser = argparse.ArgumentParser(description="Fails when the error pair has no closed n-tap guard ring in its well")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="ldo_pair")
    args = parser.parse_args()
    try:
        passed, verdict = check(args.gds, args.cell)
    except Unchecked as error:
        print(f"guard ring: ERROR {error}")
        return 2
    print(f"guard ring: {'PASS' if passed else 'FAIL'} {verdict}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
