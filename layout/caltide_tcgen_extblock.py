"""Add the EXTBlock (111/0) that Magic leaves out over each rppd body."""

import sys

import klayout.db as db

source, target, top = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
cell = layout.cell(top)
bodies = db.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
blocks = db.Region([body.bbox().enlarged(200, 610) for body in bodies.each_merged()])
cell.shapes(layout.layer(111, 0)).insert(blocks.merged())
layout.write(target)
