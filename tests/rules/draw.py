import os
import sys

import klayout.db as db

LAYERS = {"activ": [(1, 0)], "ptap": [(1, 0), (14, 0)], "psd": [(14, 0)], "nsd_block": [(7, 21)], "nwell": [(31, 0)]}

cases = {}
with open(shapes) as f:
    for line in f:
        words = line.split("#")[0].split()
        if not words:
            continue
        name, layer, *box = words
        cases.setdefault(name, []).append((layer, [float(v) for v in box]))

for name, rects in cases.items():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in rects:
        for pair in LAYERS[layer]:
            top.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(out, name + ".gds"))
sys.stdout.flush()
os._exit(0)
