# Puts the buffer's well junctions back into its extraction:
# python3 layout/junctions.py EXTRACTED SCHEMATIC > OUTPUT
import sys


def junction_lines(schematic):
    lines = open(schematic).read().splitlines()
    card = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower().startswith(".param") and "pw2dn" in line:
            card.append(line)
        elif words[0].lower() == ".include" and "pw2dn" in line:
            card.append(line)
        elif words[0].lower().startswith("d") and "pw2dn" in line:
            card.append(line)
    if sum(1 for line in card if line.lower().startswith("d")) == 0:
        raise SystemExit(f"{schematic}: no pw2dn element")
    return card


def main(extracted, schematic):
    card = junction_lines(schematic)
    text = open(extracted).read().splitlines()
    ends = [index for index, line in enumerate(text) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise SystemExit(f"{extracted}: expected one .ends, found {len(ends)}")
    print(f"* {extracted} with the well junctions of {schematic}, written by layout/junctions.py")
    print("\n".join(text[:ends[0]] + ["* WELL JUNCTIONS"] + card + text[ends[0]:]))


if __name__ == "__main__":
    main(*sys.argv[1:])
