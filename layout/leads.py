"""leads.py: inductance of each tank lead of the drawn cores, from their geometry.

A tank lead is the TopMetal2 strap from a coil pin at the cell's edge (the port label CP/CN, TP/TN) to the
taps on it: TopVia2 groups down to the capacitors' top plates and, farthest from the pin, to the pair's
collectors. Each lead is a straight vertical strap of width w and TopMetal2's thickness t = 3 um; its
self-inductance over a length l is Grover's for a flat conductor,
    L = 0.2 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l]   (nH, l in mm),
and the two leads of a tank, side by side at centre spacing d and carrying opposite currents, have the mutual
    M = 0.2 l [ln(2 l / d) - 1 + d / l],
so the differential lead is 2 (L - M), in series with the coil. The floor check is 0.5 pH/um a side.
With --check LEVEL, each lead must equal the lead parameter of its coil instance in LEVEL (spice/lo24.sp: xlv
for vco_core, xli for ilft_core) within 1 %, or the script fails: the macro's runs then carry the drawn leads.
    $PYTHON_EXE layout/leads.py [--check spice/lo24.sp] build/core/vco_core.gds [build/core/ilft_core.gds]
"""
import re
import math
import sys

import klayout.db as db

TM2, TV2 = (134, 0), (133, 0)
T_TM2 = 3.0  # um
PINS = {"vco_core": ("CP", "CN"), "ilft_core": ("TP", "TN")}
COIL = {"vco_core": "xlv", "ilft_core": "xli"}  # the coil instance of each core in spice/lo24.sp
TOLERANCE = 0.01


def lead_parameter(level, instance):
    """The lead parameter (pH) of coil instance INSTANCE in the netlist file LEVEL."""
    found = re.search(rf"(?im)^\s*{instance}\s+.*\bcoil\b.*\blead=([\d.]+)p\b", open(level).read())
    if not found:
        raise SystemExit(f"leads: {level} has no coil instance {instance} with a lead=...p parameter")
    return float(found.group(1))


def grover_ph(l_um, w_um, t_um=T_TM2):
    if l_um <= 0:
        return 0.0
    l, wt = l_um * 1e-3, (w_um + t_um) * 1e-3
    return 1e3 * 0.2 * l * (math.log(2 * l / wt) + 0.5 + 0.2235 * wt / l)


def mutual_ph(l_um, d_um):
    if l_um <= 0:
        return 0.0
    l, d = l_um * 1e-3, d_um * 1e-3
    return 1e3 * 0.2 * l * (math.log(2 * l / d) - 1 + d / l)


def lead(layout, top, name):
    """(strap box, pin y, sorted tap y's) of the TopMetal2 strap that carries the label name."""
    dbu = layout.dbu
    strap_region = db.Region(top.begin_shapes_rec(layout.layer(*TM2))).merged()
    label = None
    for li in layout.layer_indexes():
        for shape in top.shapes(li).each():
            if shape.is_text() and shape.text_string == name:
                label = shape.text_trans.disp
    if label is None:
        raise SystemExit(f"leads: no label {name}")
    strap = next(p for p in strap_region.each() if p.inside(db.Point(label.x, label.y)))
    box = strap.bbox()
    cuts = db.Region(top.begin_shapes_rec(layout.layer(*TV2))) & db.Region(box)
    ys = sorted(c.bbox().center().y * dbu for c in cuts.merged().sized(int(1.0 / dbu)).merged().each())
    # pin at the strap's end on the cell's edge (top or bottom, whichever the strap reaches)
    cell_box = top.bbox()
    at_top = abs(box.top - cell_box.top) <= abs(box.bottom - cell_box.bottom)
    pin_y = box.top * dbu if at_top else box.bottom * dbu
    # the strap's own width and position, 0.5 to 1.5 um in from the pin (the merged shape can take in a via
    # stack that touches the strap further down)
    y1, y2 = (box.top - int(1.5 / dbu), box.top - int(0.5 / dbu)) if at_top else (box.bottom + int(0.5 / dbu), box.bottom + int(1.5 / dbu))
    near = (db.Region(strap) & db.Region(db.Box(box.left, y1, box.right, y2))).bbox()
    return db.Box(near.left, box.bottom, near.right, box.top), pin_y, ys


def main(paths, level=None):
    failed = []
    for path in paths:
        layout = db.Layout()
        layout.read(path)
        top = layout.top_cell()
        dbu = layout.dbu
        names = PINS[top.name]
        found = {}
        for name in names:
            box, pin_y, taps = lead(layout, top, name)
            w = box.width() * dbu
            far = max(taps, key=lambda y: abs(y - pin_y))
            found[name] = (box, pin_y, taps, w, far)
            print(f"{top.name} lead {name}: strap {w:.1f} um wide, {abs(far - pin_y):.1f} um from the pin to the "
                  f"collectors: L = {grover_ph(abs(far - pin_y), w):.1f} pH "
                  f"(floor 0.5 pH/um: {0.5 * abs(far - pin_y):.1f} pH)")
            for y in taps:
                print(f"    tap at {abs(y - pin_y):5.1f} um from the pin: {grover_ph(abs(y - pin_y), w):5.1f} pH")
        (b1, p1, _, w1, f1), (b2, p2, _, w2, f2) = found[names[0]], found[names[1]]
        l = (abs(f1 - p1) + abs(f2 - p2)) / 2
        d = abs(b1.center().x - b2.center().x) * dbu
        ls = (grover_ph(abs(f1 - p1), w1) + grover_ph(abs(f2 - p2), w2)) / 2
        m = mutual_ph(l, d)
        print(f"{top.name} tank lead, differential (pin to collectors, both sides, less the mutual at {d:.1f} um): "
              f"2 (L - M) = 2 ({ls:.1f} - {m:.1f}) = {2 * (ls - m):.1f} pH; series sum 2 L = {2 * ls:.1f} pH")
        if level:
            given = lead_parameter(level, COIL[top.name])
            ok = abs(given - 2 * (ls - m)) <= TOLERANCE * 2 * (ls - m)
            print(f"{top.name}: {level}'s {COIL[top.name]} has lead={given:g}p: "
                  f"{'within' if ok else 'NOT within'} {100 * TOLERANCE:g} % of the drawn {2 * (ls - m):.2f} pH")
            if not ok:
                failed.append(top.name)
    if failed:
        raise SystemExit(f"leads: the lead parameters in {level} do not match the drawn {', '.join(failed)}")


if __name__ == "__main__":
    args = sys.argv[1:]
    level = None
    if args[:1] == ["--check"]:
        level, args = args[1], args[2:]
    main(args, level)
