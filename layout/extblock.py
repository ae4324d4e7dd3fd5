# ============================================================================
# extblock.py           EXTBlock over Magic's rppd bodies
# ============================================================================
# Run as: klayout -b -rd gds=FILE -r layout/extblock.py
# Magic writes rppd without EXTBlock (111/0), which the kit's deck needs.
# Each rppd cell gets EXTBlock over its pSD, which covers body and heads.

import pya

layout = pya.Layout()
layout.read(gds)  # noqa: F821 (set by -rd)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = pya.Region(cell.begin_shapes_rec(psd))
    if region.is_empty():
        raise SystemExit(f"{cell.name}: no pSD to copy")
    cell.shapes(extblock).insert(region.merged())
    count += 1

if count == 0:
    raise SystemExit(f"{gds}: no rppd cell")  # noqa: F821
layout.write(gds)  # noqa: F821
print(f"extblock: {count} rppd cells in {gds}")  # noqa: F821
