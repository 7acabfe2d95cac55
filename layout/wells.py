# Compares the isolated p-wells in build/layout/lna_buffer.gds with the buffer's pw2dn D elements:
# klayout -zz -r layout/wells.py
import re
import sys

import pya

TOLERANCE = 0.02


def drawn_wells(path):
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()
    deep = pya.Region(top.begin_shapes_rec(layout.layer(64, 18)))
    nwell = pya.Region(top.begin_shapes_rec(layout.layer(64, 20)))
    wells = []
    for polygon in (deep - nwell).merged().each():
        area = polygon.area() * layout.dbu ** 2
        perimeter = polygon.perimeter() * layout.dbu
        wells.append((area, perimeter))
    return sorted(wells)


def junctions(path):
    found = []
    for line in open(path):
        words = line.split()
        if words and words[0].lower().startswith("d") and "pw2dn" in line:
            values = dict(re.findall(r"(\w+)=([0-9.]+)", line))
            found.append((float(values["area"]), float(values["pj"]), words[0]))
    return sorted(found)


wells = drawn_wells("build/layout/lna_buffer.gds")
cards = junctions("circuits/lna_buffer.spice")
failed = len(wells) != len(cards)
print(f"{len(wells)} isolated p-wells drawn, {len(cards)} pw2dn elements")
for (area, perimeter), (card_area, card_pj, name) in zip(wells, cards):
    off = max(abs(area / card_area - 1), abs(perimeter / card_pj - 1))
    failed = failed or off > TOLERANCE
    print(f"{name}: drawn area={area:.1f} pj={perimeter:.1f}, card area={card_area} pj={card_pj}")
if failed:
    print(f"wells and pw2dn elements differ by more than {TOLERANCE:.0%}")
    sys.exit(1)
print("wells agree")
