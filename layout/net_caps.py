# Sums the extracted capacitance on each named net: to vss, and in all (every C card on the net).
import sys

path, nets = sys.argv[1], sys.argv[2:]
ground = dict.fromkeys(nets, 0.0)
total = dict.fromkeys(nets, 0.0)
with open(path) as deck:
    for line in deck:
        fields = line.split()
        if len(fields) != 4 or not fields[0].upper().startswith("C"):
            continue
        first, second, value = fields[1], fields[2], float(fields[3])
        for net in nets:
            if net in (first, second):
                total[net] += value
                if {first, second} == {net, "vss"}:
                    ground[net] += value

print(f"{'net':10} {'to vss (fF)':>12} {'total (fF)':>12}")
for net in nets:
    print(f"{net:10} {ground[net] * 1e15:12.1f} {total[net] * 1e15:12.1f}")
