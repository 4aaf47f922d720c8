# licon cuts of a unit: on the diode's diffusion and in the ring
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
cuts = db.Region(top.begin_shapes_rec(layout.layer(66, 44)))
diffusion = db.Region(top.begin_shapes_rec(layout.layer(65, 20))).merged()
if cuts.is_empty() or diffusion.count() != 1:
    sys.exit(f"unexpected unit: {cuts.count()} cuts, {diffusion.count()} diffusion shapes")
inner = cuts.interacting(diffusion).count()
print(inner, cuts.count() - inner)
