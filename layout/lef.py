# ----------------------------------------------------------------------------
# lef.py  LEF abstract of a drawn block from its GDS
# ----------------------------------------------------------------------------
"""LEF abstract (MACRO, CLASS BLOCK) of one cell of a GDS.

Each port of the schematic's .subckt line must have a label in the top cell, on
a metal's text (or any) datatype. The port's PIN is the metal polygon(s) on the
label's layer that touch the label; all other metal of every routing layer,
the rest of the port's net included, is OBS. SIZE is the top cell's prBoundary
where drawn, else its bounding box. Needs a Python with the klayout module."""

import argparse
import os
import re
import sys

import klayout.db as db

# routing metals: LEF name (sg13g2_tech.lef) and GDS layer number (sg13g2.lyp)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
DRAWING = 0
RESISTOR = 29                    # Metal*.res: cuts the metal into two nets
BOUNDARY = [(189, 0), (189, 4)]  # prBoundary.drawing, .boundary
# DIRECTION and USE by port name; any other port is an analog inout
PINS = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
        "in": ("INPUT", "ANALOG"), "rfin": ("INOUT", "ANALOG"), "out": ("OUTPUT", "ANALOG"),
        "iref": ("INPUT", "ANALOG"), "pd": ("INPUT", "SIGNAL")}
OTHER = ("INOUT", "ANALOG")


class LefError(Exception):
    """The GDS, the cell or a port's label is missing or wrong."""


def subckt_ports(path, cell):
    """The ports of .subckt CELL in a SPICE file, in order."""
    try:
        text = re.sub(r"\n\s*\+", " ", open(path).read())
    except OSError as e:
        raise LefError(f"cannot read {path}: {e.strerror}")
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise LefError(f"{path} has no .subckt {cell}")
    return [w for w in m.group(1).split() if "=" not in w]


def abstract(gds, cell, ports):
    """(dbu, outline box, {port: {metal: Region}}, {metal: Region of OBS})."""
    if not os.path.isfile(gds):
        raise LefError(f"no GDS {gds}")
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise LefError(f"{gds} has no cell {cell}")

    def region(number, datatype, rec=True):
        li = ly.find_layer(number, datatype)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li) if rec else top.shapes(li)).merged()

    metal = {m: region(n, DRAWING) for m, n in METALS.items()}
    boundary = db.Region()
    for layer in BOUNDARY:
        boundary += region(*layer, rec=False)
    box = boundary.bbox() if not boundary.is_empty() else top.bbox()

    labels = {}  # port: [(metal, point)]
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        m = next((k for k, n in METALS.items() if n == info.layer), None)
        for s in top.shapes(li).each(db.Shapes.STexts) if m else ():
            labels.setdefault(s.text_string, []).append((m, s.text.trans.disp))
    if missing := [p for p in ports if p not in labels]:
        raise LefError(f"{cell}: no label on metal in the top cell for port(s) {' '.join(missing)}")

    pins, faults = {}, []
    for p in ports:
        pins[p] = {}
        for m, at in labels[p]:
            wire = metal[m] - region(METALS[m], RESISTOR)
            hit = wire.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
            if hit.is_empty():
                faults.append(f"the label {p} at ({at.x * ly.dbu:g}, {at.y * ly.dbu:g}) touches no {m}")
            pins[p][m] = (pins[p].get(m, db.Region()) + hit).merged()
    for i, a in enumerate(ports):
        for b in ports[i + 1:]:
            for m in set(pins[a]) & set(pins[b]):
                if not (pins[a][m] & pins[b][m]).is_empty():
                    faults.append(f"the ports {a} and {b} share {m}")
    if faults:
        raise LefError(f"{cell}: " + "; ".join(faults))
    obs = {}
    for m, r in metal.items():
        for p in ports:
            r = r - pins[p].get(m, db.Region())
        obs[m] = r.merged()
    return ly.dbu, box, pins, obs


def shapes(r, dbu, indent):
    """RECT and POLYGON statements of a region; polygons with holes are cut into trapezoids."""
    def um(v):
        return f"{v * dbu:.6f}".rstrip("0").rstrip(".")
    polys = []
    for p in r.each():
        polys += [p] if p.holes() == 0 else list(db.Region(p).decompose_trapezoids_to_region().each())
    out = []
    for p in sorted(polys, key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right)):
        b = p.bbox()
        if p.is_box():
            out.append(f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
        else:
            out.append(f"{indent}POLYGON " + " ".join(f"{um(q.x)} {um(q.y)}" for q in p.each_point_hull()) + " ;")
    return out


def write_lef(cell, source, dbu, box, pins, obs):
    def um(v):
        return f"{v * dbu:.6f}".rstrip("0").rstrip(".")
    lines = [f"# Generated by layout/lef.py from {source}; do not edit",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}", "  CLASS BLOCK ;", f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  FOREIGN {cell} 0 0 ;", f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             "  SYMMETRY X Y ;"]
    for p, layers in pins.items():
        direction, use = PINS.get(p, OTHER)
        lines += [f"  PIN {p}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for m in METALS:
            if not layers.get(m, db.Region()).is_empty():
                lines += [f"      LAYER {m} ;"] + shapes(layers[m], dbu, "        ")
        lines += ["    END", f"  END {p}"]
    lines.append("  OBS")
    for m in METALS:
        if not obs[m].is_empty():
            lines += [f"    LAYER {m} ;"] + shapes(obs[m], dbu, "      ")
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--schematic", help="SPICE file with .subckt CELL (default netlist/CELL.sp)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        ports = subckt_ports(a.schematic or f"netlist/{a.cell}.sp", a.cell)
        dbu, box, pins, obs = abstract(a.gds, a.cell, ports)
    except LefError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    text = write_lef(a.cell, a.gds, dbu, box, pins, obs)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as f:
        f.write(text)
    n = sum(1 for line in text.splitlines() if line.lstrip().startswith(("RECT", "POLYGON")))
    print(f"{a.cell}: {box.width() * dbu:g} x {box.height() * dbu:g} um, {len(pins)} pins, {n} shapes -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
