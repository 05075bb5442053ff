# ----------------------------------------------------------------------------
# rule_cases.py  drawn layouts for the layout rule tests
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

# kit drawing layers, typed from the kit's layer table
LAYERS = {
    "Activ":     (1, 0),
    "nSD.block": (7, 21),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

CELL = "lna_core"


def write(folder, name, shapes, cell=CELL, extra_top=False):
    """GDS of (layer, (left, bottom, right, top) in um) boxes in one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    if extra_top:
        layout.create_cell("spare")
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


# substrate ties and N+ devices
def tie(x, y):
    return [("Activ", (x, y, x + 2, y + 2)), ("pSD", (x - 0.2, y - 0.2, x + 2.2, y + 2.2))]


def device(x, y, length):
    return [("Activ", (x, y, x + length, y + 2))]


def tied_device(x, y, length, both_ends):
    shapes = device(x, y, length) + tie(x - 3, y)
    return shapes + (tie(x + length + 1, y) if both_ends else [])


def lu_device(folder, both_ends):
    # one tie reaches x = 19, so 17 x 2 um of the 36 um device is left over
    return write(folder, f"lu_device_{both_ends}", tied_device(0, 0, 36, both_ends))


def lu_two_devices(folder, long_first):
    # left over: 34 um2 of the 36 um device, 6 um2 of the 22 um one
    rows = [36, 22] if long_first else [22, 36]
    shapes = tied_device(0, 0, rows[0], False) + tied_device(0, 50, rows[1], False)
    return write(folder, f"lu_two_devices_{long_first}", shapes)


def lu_ring(folder):
    # a 100 um ring 2 um wide reaches 22 to 78 um, short of the centre device
    ring = [("Activ", box) for box in [(0, 0, 100, 2), (0, 98, 100, 100),
                                        (0, 2, 2, 98), (98, 2, 100, 98)]]
    shapes = ring + [("pSD", box) for _, box in ring]
    shapes += [("Activ", (3, 3, 5, 5)), ("Activ", (40, 40, 60, 60))]
    return write(folder, "lu_ring", shapes)


def lu_diagonal(folder, offset):
    # a 10 nm device off the tie's corner along 45 degrees
    corner = 2 + offset
    shapes = tie(0, 0) + [("Activ", (corner, corner, corner + 0.01, corner + 0.01))]
    return write(folder, f"lu_diagonal_{offset}", shapes)


def lu_well_tie(folder):
    # P+ active inside NWell is no substrate tie
    shapes = device(0, 0, 10) + tie(-3, 0) + [("NWell", (-4, -1, -0.5, 3))]
    return write(folder, "lu_well_tie", shapes)


def lu_not_n_active(folder):
    # N+ in NWell and Activ under nSD block are not checked
    shapes = tied_device(0, 0, 10, False) + device(0, 20, 100) + device(0, 40, 100)
    shapes += [("NWell", (-1, 19, 101, 23)), ("nSD.block", (-1, 39, 101, 43))]
    return write(folder, "lu_not_n_active", shapes)


def lu_well_only(folder):
    return write(folder, "lu_well_only", device(0, 0, 10) + [("NWell", (-1, -1, 11, 3))])


# wide-metal spacing
def plates(folder, layer, gap, size=20, child=False):
    """Two size x size plates gap apart, drawn flat or as two instances."""
    if not child:
        shapes = [(layer, (0, 0, size, size)), (layer, (size + gap, 0, 2 * size + gap, size))]
        return write(folder, f"plates_{layer}_{gap}", shapes)
    layout = db.Layout()
    layout.dbu = 0.001
    top, plate = layout.create_cell(CELL), layout.create_cell("plate")
    plate.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(0, 0, size, size))
    for x in (0, size + gap):
        top.insert(db.DCellInstArray(plate.cell_index(), db.DTrans(x, 0)))
    path = Path(folder) / f"plates_{layer}_{gap}_child.gds"
    layout.write(str(path))
    return path


def beside(folder, layer, gap, run=2.0, width=1.0, narrow=0.16):
    """A line width x 3 um with a narrow line gap away over run."""
    shapes = [(layer, (0, 0, width, 3)), (layer, (width + gap, 0, width + gap + narrow, run))]
    return write(folder, f"beside_{layer}_{gap}_{run}_{width}_{narrow}", shapes)


def two_gaps(folder, layer, left, right):
    """A 2 x 10 um line with 0.2 um lines left and right of it."""
    shapes = [(layer, (0, 0, 2, 10)), (layer, (-left - 0.2, 0, -left, 10)),
              (layer, (2 + right, 0, 2.2 + right, 10))]
    return write(folder, f"two_gaps_{layer}_{left}_{right}", shapes)


def slot(folder, layer, width):
    """A 3 um plate with a slot width wide and 2 um deep."""
    shapes = [(layer, (0, 0, 1.45, 3)), (layer, (1.45 + width, 0, 2.9 + width, 3)),
              (layer, (1.45, 0, 1.45 + width, 1))]
    return write(folder, f"slot_{layer}_{width}", shapes)


def clean(folder):
    """Every rule's layers drawn and met."""
    shapes = tied_device(0, 0, 36, True)
    for row, layer in enumerate(["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]):
        shapes += [(layer, (0, 10 + 70 * row, 20, 70 + 70 * row)),
                   (layer, (26, 10 + 70 * row, 46, 70 + 70 * row))]
    return write(folder, "clean", shapes)


def empty(folder):
    return write(folder, "empty", [])


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    for case in (lambda f: lu_device(f, False), lambda f: lu_device(f, True), lu_ring,
                 lambda f: plates(f, "Metal5", 0.4), lambda f: plates(f, "Metal5", 0.7), clean):
        print(case(folder))
