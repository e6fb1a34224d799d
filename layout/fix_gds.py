# Resistor layers for Magic's GDS

import pya

path = gds
layout = pya.Layout()
layout.read(path)

# Name the layers that mark a poly resistor
def layer(number, datatype):
    return layout.layer(number, datatype)

activ = layer(1, 0)
gatpoly = layer(5, 0)
psd = layer(14, 0)
polyres = layer(128, 0)
salblock = layer(28, 0)
extblock = layer(111, 0)
nsd = layer(7, 0)

# Cover each rppd and rhigh head to head, as the kit's own cells do. Closing by
# 0.15 um merges the covers of neighbouring columns of an array.
margin = round(0.18 / layout.dbu)
close = round(0.15 / layout.dbu)
count = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = pya.Region(cell.shapes(gatpoly)) + pya.Region(cell.shapes(polyres))
    cover = body.sized(margin) + pya.Region(cell.shapes(salblock))
    cover = cover.merged().sized(close).sized(-close)
    cell.shapes(extblock).insert(cover)
    if kind == "rhigh":
        cell.shapes(nsd).insert(cover)

    # Give an rhigh without a guard ring a pSD identical to its nSD (Rhi.b)
    if kind == "rhigh" and cell.shapes(activ).is_empty():
        cell.shapes(psd).clear()
        cell.shapes(psd).insert(cover)
    count += 1
    print(f"fix_gds: EXTBlock{' and nSD' if kind == 'rhigh' else ''} added to {cell.name}")

# Refuse a layout with no resistor cell, which means the names have changed
if count == 0:
    raise SystemExit(f"fix_gds: no rppd or rhigh cell found in {path}")

layout.write(path)
print(f"fix_gds: {count} resistor cells mended in {path}")
