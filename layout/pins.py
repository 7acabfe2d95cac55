# Lists the box of a GDS top cell and its port labels, each with the edge it sits on:
# klayout -zz -rd gds=build/layout/lna_core.gds -r layout/pins.py
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()
print(f"bbox {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
names = {68: "metal1", 69: "metal2", 70: "metal3", 71: "metal4", 72: "metal5"}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.layer not in names:
        continue
    for shape in top.shapes(index).each(pya.Shapes.STexts):
        text = shape.dtext
        x, y = text.x, text.y
        gaps = {"west": x - box.left, "east": box.right - x, "south": y - box.bottom, "north": box.top - y}
        edge = min(gaps, key=gaps.get)
        print(f"{text.string} {x:.3f} {y:.3f} {edge} {names[info.layer]} {gaps[edge]:.3f}")
