import os
from dataclasses import dataclass, field
from pathlib import Path

from noolin_lna.spice import MeasurementError, read_lines

KIT_MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


@dataclass
class Subcircuit:
    ports: list
    instances: dict = field(default_factory=dict)   # name: (nets, subcircuit or model)


# netlist text with its .include lines expanded, as ngspice reads it
def read_netlist(path, depth=0):
    if depth > 8:
        raise MeasurementError(f"{path}: includes nested too deep")
    lines = []
    for line in read_lines(path):
        words = line.split(None, 1)
        if words and words[0].lower() == ".include" and len(words) == 2:
            name = Path(os.path.expandvars(words[1].strip().strip("'\"")))
            if not name.is_absolute():
                name = Path(path).parent / name
            lines.append(read_netlist(name, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def parse(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subcircuits, current = {}, None
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            current = Subcircuit([token for token in tokens[2:] if "=" not in token])
            subcircuits[tokens[1]] = current
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            words = [token for token in tokens[1:] if "=" not in token]
            if len(words) < 2:
                raise MeasurementError(f"instance without nets: {line}")
            current.instances[tokens[0]] = (words[:-1], words[-1])
    return subcircuits


# A device of the core is named by its block, its gate net and its two channel nets, all
# as the schematic has them. The drawn core is extracted flat, finger by finger, with its
# inner nets renamed INSTANCE_NET, so there the same device is every finger with those nets.
class Board:
    def __init__(self, simulated_text, schematic_text, placements):
        self.simulated = parse(simulated_text)
        self.schematic = parse(schematic_text)
        self.placements = placements        # board instance: (subcircuit, board nets)

    def block_path(self, block):
        # board instance and the instances below it that lead to the block, in the schematic
        for board_instance, (top, _) in self.placements.items():
            trail = self._find(top, block)
            if trail is not None:
                return board_instance, top, trail
        raise MeasurementError(f"no block {block} on the test board")

    def _find(self, name, block):
        if name == block:
            return []
        circuit = self.schematic.get(name)
        if circuit is None:
            return None
        for instance, (_, child) in circuit.instances.items():
            trail = self._find(child, block)
            if trail is not None:
                return [instance] + trail
        return None

    def flat(self, top):
        circuit = self.simulated.get(top)
        if circuit is None:
            raise MeasurementError(f"simulated netlist has no .subckt {top}")
        return not any(model in self.schematic for _, model in circuit.instances.values())

    # the block's net in the namespace of the subcircuit placed on the board, flat or not
    def top_net(self, block, net):
        _, top, trail = self.block_path(block)
        inner, net = self._climb(top, trail, net)
        if not inner:
            return net
        return "_".join(inner + [net]) if self.flat(top) else ".".join(inner + [net])

    # the same net as the test board's deck names it
    def node(self, block, net):
        board_instance, top, _ = self.block_path(block)
        name = self.top_net(block, net)
        ports = self.schematic[top].ports
        if name in ports:
            return self.placements[board_instance][1][ports.index(name)]
        return f"{board_instance}.{name}"

    # every kit MOS of the block with that gate and channel, as (instance path, model)
    def devices(self, block, gate, channel):
        board_instance, top, trail = self.block_path(block)
        if trail and self.flat(top):
            local = [self.top_net(block, net) for net in (gate, *channel)]
            circuit, prefix = self.simulated[top], board_instance
        else:
            local = [gate, *channel]
            circuit = self.simulated.get(block)
            if circuit is None:
                raise MeasurementError(f"simulated netlist has no .subckt {block}")
            prefix = ".".join([board_instance] + trail)
        found = [(f"{prefix}.{instance}", model) for instance, (nets, model) in circuit.instances.items()
                 if model in KIT_MOS and len(nets) == 4 and nets[1] == local[0]
                 and {nets[0], nets[2]} == set(local[1:])]
        if not found:
            raise MeasurementError(f"no device of {block} with gate {gate} between "
                                   f"{channel[0]} and {channel[1]}")
        return found


    # The schematic device that a finger of the flat core comes from, found by its model
    # family and nets; parallel devices with the same nets are named together.
    def source_name(self, path):
        parts = path.split(".")
        if len(parts) < 2 or parts[0] not in self.placements:
            return path
        top = self.placements[parts[0]][0]
        if not self.flat(top):
            return path
        instance = self.simulated[top].instances.get(parts[1])
        if instance is None:
            return path
        names = self._schematic_keys(top).get(device_key(*instance))
        return f"{parts[0]}.{'+'.join(names)}" if names else path

    def _schematic_keys(self, top):
        keys = {}

        def walk(circuit_name, trail):
            for name, (nets, model) in self.schematic[circuit_name].instances.items():
                if model in self.schematic:
                    walk(model, trail + [name])
                elif model.startswith("sky130_fd_pr__"):
                    flat = [self._flat_net(top, trail, net) for net in nets]
                    keys.setdefault(device_key(flat, model), []).append(".".join(trail + [name]))

        walk(top, [])
        return keys

    def _flat_net(self, top, trail, net):
        # a net of the block at the end of trail, named as the flat top names it
        inner, net = self._climb(top, trail, net)
        return "_".join(inner + [net])

    # a port net is renamed up the trail for as long as it stays a port; the instances
    # left below the highest level that knows the net are returned with its name there
    def _climb(self, top, trail, net):
        levels, circuit = [], self.schematic[top]
        for instance in trail:
            nets, child = circuit.instances[instance]
            levels.append((instance, nets, self.schematic[child]))
            circuit = self.schematic[child]
        while levels and net in levels[-1][2].ports:
            _, nets, child = levels.pop()
            net = nets[child.ports.index(net)]
        return [instance for instance, _, _ in levels], net


def device_key(nets, model):
    family = model
    for prefix in ("sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"):
        if model.startswith(prefix):
            family = prefix
    if model in KIT_MOS and len(nets) == 4:
        return (family, nets[1], frozenset((nets[0], nets[2])))
    return (family, frozenset(nets[:2]))


def mos(path, model):
    # the kit's MOS is a subcircuit around one BSIM4 instance
    return f"@m.{path}.m{model}"
