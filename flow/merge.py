# klayout -zz -r flow/merge.py -rd design=... -rd lefs="a.lef b.lef" -rd gds="x.gds y.gds" -rd map=... -rd out=...
import os
import sys

import pya


def fail(text):
    print(f"merge: {text}", file=sys.stderr)
    sys.exit(1)


# one cell a file, named as its file, so that reading them into one layout merges nothing
cells, seen = pya.Layout(), {}
for path in gds.split():
    alone = pya.Layout()
    alone.read(path)
    names = [cell.name for cell in alone.each_cell()]
    wanted = os.path.basename(path).rsplit(".", 1)[0]
    if names != [wanted]:
        fail(f"{path} holds {', '.join(names) or 'no cell'}, not {wanted} alone")
    if wanted in seen:
        fail(f"{wanted} comes from both {seen[wanted]} and {path}")
    seen[wanted] = path
    cells.read(path)

options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = map
config.lef_files = lefs.split()
config.read_lef_with_def = False
config.produce_cell_outlines = False
config.macro_resolution_mode = 2
config.macro_layouts = [cells]
config.dbu = 0.001

layout = pya.Layout()
layout.read(design, options)
top = layout.top_cell()
if top is None:
    fail(f"{design} gives no top cell")

# every placed macro must come from the cells' GDS, not from its LEF; the DEF reader makes cells of the vias too
drawn = {cell.name for cell in cells.each_cell()}
placed = {layout.cell(index).name for index in top.called_cells()}
missing = sorted(name for name in placed if not name.startswith("VIA_") and name not in drawn)
if missing:
    fail(f"no GDS for {', '.join(missing)}")

layout.write(out)
print(f"merge: {out}, {len(placed)} cells under {top.name}")
