# Deliberate test bug: the fault divider_open. It removes the body of the rhigh unit at the
# centre of ldo_div's row in the built GDS of a copy of the project, which opens the divider.
# lvs of ldo_div must then fail.
import os
import sys
import xml.etree.ElementTree as tree

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def polyres():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_TABLE)
    for entry in tree.parse(path).getroot().iter("properties"):
        if entry.findtext("name") == "PolyRes.drawing":
            layer, datatype = entry.findtext("source").split("@")[0].split("/")
            return int(layer), int(datatype)
    sys.exit(f"divider_open: {path} has no PolyRes.drawing")


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell("ldo_div")
    if cell is None:
        sys.exit(f"divider_open: {path} holds no ldo_div")
    index = layout.find_layer(*polyres())
    bodies = sorted(cell.shapes(index).each(), key=lambda s: s.bbox().left) if index is not None else []
    if len(bodies) < 3:
        sys.exit(f"divider_open: ldo_div has {len(bodies)} rhigh bodies, too few to cut an inner one")

    # CUT
    cut = bodies[len(bodies) // 2]
    print(f"divider_open: removed the rhigh body at x = {cut.bbox().left * layout.dbu:.3f} um")
    cell.shapes(index).erase(cut)
    layout.write(path)


main()
