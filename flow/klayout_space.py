"""KLayout spacing check at a given value on one layer group, over many GDS files in one run.

Usage: klayout -b -r flow/klayout_space.py -rd files=LIST -rd layers=66/20[+65/44] -rd value=0.215 -rd out=OUT.json
LIST holds one 'file.gds cell' per line. The shapes of the listed layers are merged and checked with
Region.space (euclidian metrics, between and inside polygons). OUT receives {cell: violation count}."""
import json
import sys

import pya

pairs = [line.split() for line in open(files).read().splitlines() if line.strip()]  # noqa: F821  (-rd files)
specs = [tuple(int(v) for v in s.split("/")) for s in layers.split("+")]  # noqa: F821  (-rd layers)
limit = float(value)  # noqa: F821  (-rd value)
result = {}
for path, cell in pairs:
    ly = pya.Layout()
    ly.read(path)
    top = ly.cell(cell)
    if top is None:
        print(f"klayout_space: no cell {cell} in {path}")
        sys.exit(2)
    region = pya.Region()
    for l, d in specs:
        li = ly.find_layer(l, d)
        if li is not None:
            region += pya.Region(top.begin_shapes_rec(li))
    region.merge()
    result[cell] = region.space_check(int(round(limit / ly.dbu)), False, pya.Region.Euclidian).count()
with open(out, "w") as f:  # noqa: F821  (-rd out)
    json.dump(result, f, indent=1)
print(f"klayout_space: {len(pairs)} cells, {sum(1 for v in result.values() if v)} with violations at {limit} um")
