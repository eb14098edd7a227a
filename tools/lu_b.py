import json
import math
import os
import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "nsd_block": (7, 21), "psd": (14, 0), "nwell": (31, 0), "pwell_block": (46, 21)}
SIDES = 64


class Bad(Exception):
    pass


def kit_limit():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "drc", "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as f:
            return float(json.load(f)["drc_rules"]["LU_b"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise Bad(f"the kit's LU_b is not read from {path}: {e}")


# A polygon inside the circle, with a vertex on each axis, so that the reach is never
# overstated and is exact square to an edge.
def disk(r):
    pts = [db.Point(round(r * math.cos(2 * math.pi * k / SIDES)), round(r * math.sin(2 * math.pi * k / SIDES)))
           for k in range(SIDES)]
    return db.Polygon(pts)


def regions(path, cell):
    if not os.path.isfile(path):
        raise Bad(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:
        raise Bad(f"{path} does not read as GDS: {str(e).splitlines()[0]}")
    top = layout.cell(cell)
    if top is None:
        raise Bad(f"{path} holds no cell {cell}")
    out = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        out[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        out[name].merge()
    return layout, out


# distance in dbu and a point of the farthest N+, or None
def largest(r):
    nplus = (r["activ"] - r["psd"] - r["nsd_block"] - r["nwell"] - r["pwell_block"]).merged()
    if nplus.is_empty():
        return None
    tie = ((r["activ"] & r["psd"]) - r["nwell"] - r["pwell_block"]).merged()
    if tie.is_empty():
        raise Bad("N+ lies outside an n-well and the cell holds no substrate tie")

    def left(d):
        return nplus - tie.minkowski_sum(disk(d)).merged() if d > 0 else nplus - tie

    box = (nplus + tie).bbox()
    hi = int(math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / SIDES))) + 1
    if not left(hi).is_empty():
        raise Bad("the tie's reach over the cell's diagonal leaves N+ uncovered")
    lo = 0
    if left(lo).is_empty():
        return 0, nplus.bbox().center()
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if left(mid).is_empty():
            hi = mid
        else:
            lo = mid
    return hi, left(lo).bbox().center()


def main():
    files = globals().get("files", "").split()
    if not files:
        print("lu_b: no files given (-rd files=\"A.gds ...\")")
        return 2
    bad = 0
    try:
        limit = kit_limit()
    except Bad as e:
        print(f"lu_b: {e}")
        return 2
    for path in files:
        cell = os.path.splitext(os.path.basename(path))[0]
        try:
            # the layout stays open while its regions are read
            layout, r = regions(path, cell)
            found = largest(r)
            dbu = layout.dbu
        except Bad as e:
            print(f"lu_b {cell} error: {e}")
            bad += 1
            continue
        if found is None:
            print(f"lu_b {cell} none: no N+ area outside an n-well")
            continue
        d, at = found
        um = d * dbu
        verdict = "pass" if um <= limit + 1e-9 else "fail"
        bad += verdict == "fail"
        print(f"lu_b {cell} largest {um:.3f} um at ({at.x * dbu:.2f}, {at.y * dbu:.2f}), limit {limit:g} um: {verdict}")
    return 1 if bad else 0


status = main()
sys.stdout.flush()
os._exit(status)
