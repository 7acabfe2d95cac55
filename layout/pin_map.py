# Prints the pin map of a macro from its LEF abstract: python3 layout/pin_map.py build/layout/lna_macro.lef
import sys


def read_lef(path):
    macro = {"pins": {}}
    pin = None
    layer = None
    for line in open(path):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro["name"] = words[1]
        elif words[0] == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            pin = {"name": words[1], "rects": []}
            macro["pins"][words[1]] = pin
        elif pin and words[0] == "DIRECTION":
            pin["direction"] = words[1].lower()
        elif pin and words[0] == "USE":
            pin["use"] = words[1].lower()
        elif pin and words[0] == "LAYER":
            layer = words[1]
        elif pin and words[0] == "RECT":
            pin["rects"].append((layer, *map(float, words[1:5])))
        elif pin and words[0] == "END" and len(words) > 1 and words[1] == pin["name"]:
            pin = None
    if "size" not in macro or not macro["pins"]:
        raise ValueError(f"{path}: no SIZE or no PIN")
    return macro


# the edge that a pin's shapes touch, and the centre of its shape on that edge
def edge(pin, width, height):
    for layer, x1, y1, x2, y2 in pin["rects"]:
        for name, touches, centre in (("west", x1 <= 0.01, (x1, (y1 + y2) / 2)),
                                      ("east", x2 >= width - 0.01, (x2, (y1 + y2) / 2)),
                                      ("south", y1 <= 0.01, ((x1 + x2) / 2, y1)),
                                      ("north", y2 >= height - 0.01, ((x1 + x2) / 2, y2))):
            if touches:
                return name, centre, layer
    return None, None, None


# A supply ring runs along every edge, so its place is its inset from the edges.
def ring(pin, width, height):
    for layer, x1, y1, x2, y2 in pin["rects"]:
        if x2 - x1 > width / 2 and y1 < height / 2:
            return layer, y1, y2
    return None


def main(path):
    macro = read_lef(path)
    width, height = macro["size"]
    print(f"{macro['name']}: {width:.2f} x {height:.2f} um, {width * height:,.0f} um2")
    print()
    print(".. list-table::\n   :header-rows: 1\n")
    rows = [("Pin", "Direction", "Edge", "Place (um)", "Layer")]
    for name, pin in macro["pins"].items():
        side, centre, layer = edge(pin, width, height)
        found = ring(pin, width, height)
        if found is not None:
            ring_layer, inner, outer = found
            place = f"{inner:.2f} to {outer:.2f} in from each edge"
            if side is not None:
                place += f", and a {layer} tab on the {side} edge at {centre[0]:.2f}, {centre[1]:.2f}"
            rows.append((name, pin.get("direction", ""), "ring", place, ring_layer))
        elif side is not None:
            rows.append((name, pin.get("direction", ""), side, f"{centre[0]:.2f}, {centre[1]:.2f}", layer))
        else:
            raise ValueError(f"pin {name} reaches no edge and is no ring")
    for row in rows:
        print("\n".join(f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(row)))


if __name__ == "__main__":
    main(sys.argv[1])
