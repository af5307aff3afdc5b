#!/usr/bin/env python3
"""LU.b tie distance and wide-metal spacing on a drawn block's GDS."""
import math
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("rules.py: the klayout module is missing, so run this with $PYTHON_EXE")

TIE_REACH = 20.0

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# rule, layer, line wider than, parallel run above, least space (um)
SPACING_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *((f"M{n}.{rule}", (layer, 0), width, run, space)
      for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))
      for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, top):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path} has no cell {top}")
    if cell.bbox().empty():
        raise LayoutError(f"cell {top} in {path} is empty")
    return layout, cell


def check_ports(layout, cell, netlist):
    # The netlist is the one the run extracted from (or holds for) this cell, so the
    # GDS must be that cell: same name and every port labelled in its top cell.
    try:
        with open(netlist) as handle:
            cards = [line.split() for line in handle.read().replace("\n+", " ").splitlines()]
    except OSError as error:
        raise LayoutError(f"cannot read {netlist}: {error.strerror}")
    ports = next((card[2:] for card in cards
                  if len(card) > 1 and card[0].lower() == ".subckt" and card[1] == cell.name), None)
    if ports is None:
        raise LayoutError(f"{netlist} has no subcircuit {cell.name}")
    labels = {shape.text_string for index in layout.layer_indexes()
              for shape in cell.shapes(index).each() if shape.is_text()}
    unlabelled = [port for port in ports if "=" not in port and port not in labels]
    if unlabelled:
        raise LayoutError(f"ports without a label in {cell.name}: {' '.join(unlabelled)}")


def reader(layout, cell):
    def shapes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()
    return shapes


def report(rule, markers, dbu):
    for marker in markers.each():
        centre = marker.bbox().center()
        print(f"{rule} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um", file=sys.stderr)
    return markers.count()


def lu_b_violations(shapes, dbu, extent):
    # The reach is a 64-gon with its corners on the 20 um circle, so it never reaches farther.
    substrate = db.Region(extent) - shapes(NWELL) - shapes(PWELL_BLOCK)
    activ = shapes(ACTIV)
    n_active = (activ - shapes(PSD) - shapes(NSD_BLOCK)) & substrate
    ties = activ & shapes(PSD) & substrate
    radius = TIE_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                                  round(radius * math.sin(2 * math.pi * k / 64)))
                         for k in range(64)])
    reach = ties.minkowski_sum(circle).merged()
    return report("LU.b", (n_active - reach).merged(), dbu)


def spacing_violations(shapes, dbu):
    total = 0
    for rule, layer, width, run, space in SPACING_RULES:
        metal = shapes(layer)
        if rule.startswith("TM2"):
            metal_checked = metal - shapes(IND)
        else:
            metal_checked = metal
        half = round(width / 2 / dbu)
        wide = metal_checked.sized(-half).sized(half)
        # Shielding is off, because the wide line's own edge lies in both inputs and
        # would otherwise hide a wide line facing it.
        pairs = metal.separation_check(wide, round(space / dbu),
                                       min_projection=round(run / dbu) + 1, shielded=False)
        total += report(rule, pairs.polygons().merged(), dbu)
    return total


def main(arguments):
    if len(arguments) != 3:
        print("usage: rules.py CELL LAYOUT.gds NETLIST.spice", file=sys.stderr)
        return 2
    top, gds, netlist = arguments
    try:
        layout, cell = load(gds, top)
        check_ports(layout, cell, netlist)
    except LayoutError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    shapes = reader(layout, cell)
    lu_b = lu_b_violations(shapes, layout.dbu, cell.bbox().enlarged(1, 1))
    spacing = spacing_violations(shapes, layout.dbu)
    print(f"lu_b_violations = {lu_b}")
    print(f"metal_spacing_violations = {spacing}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
