"""EXTBlock (111/0) over every rppd in a GDS that Magic wrote, which leaves it out."""

import pya

EXTBLOCK = (111, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)

# the kit's deck wants EXTBlock 0.18 um around the resistor's poly (Rppd.d)
MARGIN = 0.18

layout = pya.Layout()
layout.read(gds)
extblock = layout.layer(*EXTBLOCK)
resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd_")]
for cell in resistors:
    body = pya.Region()
    for layer in (GATPOLY, POLYRES):
        body.insert(cell.shapes(layout.layer(*layer)))
    if body.is_empty():
        raise RuntimeError(f"{cell.name} has no poly")
    margin = int(round(MARGIN / layout.dbu))
    cell.shapes(extblock).insert(pya.Box(body.bbox()).enlarged(margin, margin))
layout.write(gds)
print(f"add_extblock.py: EXTBlock added to {len(resistors)} rppd cell(s) in {gds}")
