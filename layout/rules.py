# ----------------------------------------------------------------------------
# rules.py  latch-up and wide-metal spacing rules on a GDS
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# the project's root, for a run as a script
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import em  # noqa: E402


class MeasurementError(Exception):
    """The layout is missing, unreadable or lacks the layers a rule needs."""


# kit layers (layer, datatype)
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

# LU.b reach of a tie, um
TIE_REACH_UM = 20.0
# The reach is a 256-gon inscribed in the circle, so an off-axis point less than
# 2 nm inside 20 um can be called a miss, never the reverse.
DISK_SIDES = 256

# rule, layer, space, width exceeded, run exceeded (um)
SPACING_RULES = [("M1.e", "Metal1", 0.22, 0.30, 1.0),
                 ("M1.f", "Metal1", 0.60, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                      (f"M{number}.f", f"Metal{number}", 0.60, 10.0, 10.0)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


def load(path, cell_name=None):
    """Layout and cell of a GDS; the only top cell unless cell_name is given."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasurementError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasurementError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def region(layout, cell, name):
    """Merged shapes of a kit layer, through the whole hierarchy."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, um):
    steps = um / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise MeasurementError(f"{um} um is off the {layout.dbu} um grid")
    return round(steps)


def latchup(layout, cell):
    """LU.b: parts of N+ active farther than 20 um from every ptap, largest first."""
    activ = region(layout, cell, "Activ")
    if activ.is_empty():
        raise MeasurementError(f"no Activ {LAYERS['Activ']} in cell {cell.name}")
    psd, nwell = region(layout, cell, "pSD"), region(layout, cell, "NWell")

    # the kit deck's N+ active is Activ without pSD or nSD block
    n_active = activ - psd - region(layout, cell, "nSD.block") - nwell
    if n_active.is_empty():
        raise MeasurementError(f"no N+ active outside NWell in cell {cell.name}")
    ties = (activ & psd) - nwell

    # vertices truncated toward the centre stay inside the circle
    radius = to_dbu(layout, TIE_REACH_UM)
    disk = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                int(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])
    reach = ties.minkowski_sum(disk)
    misses = [polygon.to_dtype(layout.dbu) for polygon in (n_active - reach).merged().each()]
    return sorted(misses, key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))


def wide_spacing(layout, cell, layer, space, width, run):
    """Spaces under space beside lines wider than width over a run above run.

    Returns the violating edge pairs in um, one a place, closest first. A line
    is wide where it survives shrinking and regrowing by half the width, which
    is exact on Manhattan shapes and trims an acute corner of other shapes."""
    metal = region(layout, cell, layer)
    half = to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)

    # both sides of a gap may be wide, so wide edges face every metal edge
    wide_edges = metal.edges() & wide
    pairs = wide_edges.separation_check(metal.edges(), to_dbu(layout, space), False,
                                        db.Metrics.Projection, None,
                                        to_dbu(layout, run) + 1, None)

    # a gap between two wide lines is found from either side
    places = []
    for place in pairs.polygons(0).merged().each():
        inside = [pair for pair in pairs.each() if place.inside(pair.bbox().center())]
        places.append(min(inside, key=lambda pair: pair.distance()).to_dtype(layout.dbu))
    return sorted(places, key=lambda p: (p.distance(), p.bbox().center().x, p.bbox().center().y))


def check(layout, cell):
    """A report line a rule, the number of violations and the errors."""
    lines, count, errors = [], 0, []
    try:
        misses = latchup(layout, cell)
        count += len(misses)
        line = f"LU.b = {len(misses)}"
        if misses:
            box = misses[0].bbox()
            line += (f"  worst {misses[0].area():.4g} um2 beyond {TIE_REACH_UM:g} um of a tie"
                     f" in ({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um")
        lines.append(line)
    except MeasurementError as error:
        errors.append(f"LU.b: {error}")

    # a metal left out of the cell has no spaces; no metal at all is an error
    drawn = {layer for _, layer, *_ in SPACING_RULES if not region(layout, cell, layer).is_empty()}
    if not drawn:
        errors.append(f"wide spacing: no metal in cell {cell.name}")
        return lines, count, errors
    for name, layer, space, width, run in SPACING_RULES:
        if layer not in drawn:
            lines.append(f"{name} = 0  (no {layer})")
            continue
        misses = wide_spacing(layout, cell, layer, space, width, run)
        count += len(misses)
        line = f"{name} = {len(misses)}"
        if misses:
            centre = misses[0].bbox().center()
            line += (f"  worst {misses[0].distance():.3f} um < {space:g} um"
                     f" at ({centre.x:.3f}, {centre.y:.3f}) um")
        lines.append(line)
    return lines, count, errors


def currents(layout, cell, name):
    """Report lines of the DC current-density measure on the paths of table name."""
    if name not in em.TABLES:
        raise MeasurementError(f"no table of current paths for {name}")
    rows = em.measure(layout, cell, em.TABLES[name])
    lines, misses = em.table(rows)
    worst = max(rows, key=lambda row: row.use)
    head = (f"currents = {misses}  ({len(em.TABLES[name])} paths, worst {worst.use:.2f} of the kit's"
            f" limit at {worst.path} {worst.item}, at most {em.DERATE:g})")
    return [head] + lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b, wide-metal spacing and DC current density of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--currents", metavar="TABLE",
                        help="also measure the DC paths of this table (layout/em.py), such as lna_core")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        lines, count, errors = check(layout, cell)
    except MeasurementError as error:
        layout, lines, count, errors = None, [], 0, [str(error)]
    if layout is not None and args.currents:
        try:
            more, misses = currents(layout, cell, args.currents)
            lines += more
            count += misses
        except (MeasurementError, em.MeasurementError) as error:
            errors.append(f"currents: {error}")
    for line in lines:
        print(line)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors or count else 0


if __name__ == "__main__":
    sys.exit(main())
