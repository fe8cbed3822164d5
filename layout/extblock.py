# EXTBlock over the rppd resistors

import os
import pya

source = globals().get("source")
target = globals().get("target")
if not source or not target:
    raise SystemExit("usage: klayout -zz -r layout/extblock.py -rd source=FILE -rd target=FILE")
if not os.path.exists(source):
    raise SystemExit(f"no layout at {source}")

layout = pya.Layout()
layout.read(source)
implant = layout.layer(14, 0)
marker = layout.layer(128, 0)
block = layout.layer(111, 0)

# Cover each resistor's pSD (its poly and heads, grown by the implant's overlap) in its own cell.
# Magic writes an rppd without EXTBlock, which the kit's rules and its LVS need.
count = 0
for cell in layout.each_cell():
    resistors = pya.Region(cell.shapes(marker))
    if resistors.is_empty():
        continue
    covered = pya.Region(cell.shapes(implant)).interacting(resistors)
    cell.shapes(block).insert(covered)
    count += covered.count()
print(f"added {count} EXTBlock shapes to {target}")
layout.write(target)
