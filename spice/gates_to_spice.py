"""Types Yosys' JSON gate netlist of enarep_ctrl out as a SPICE subcircuit of the kit's standard cells."""

import argparse
import json
import pathlib
import re
import sys

SUPPLIES = ("VDD", "VSS")

# Sequential cells and the level each output holds while the cell is reset or its clock gated
HELD_OUTPUTS = {"sg13g2_dfrbpq_1": {"Q": 0}, "sg13g2_dfrbp_1": {"Q": 0, "Q_N": 1},
                "sg13g2_lgcp_1": {"GCLK": 0}}
TIE_CELLS = {0: ("sg13g2_tielo", "L_LO"), 1: ("sg13g2_tiehi", "L_HI")}


def kit_pin_orders(spice_text):
    """Pin order of every .subckt in the kit's cell netlist, continuation lines included."""
    orders = {}
    text = re.sub(r"\n\+", " ", spice_text)
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def port_nodes(name, bits):
    """SPICE node of each bit of a port: the name for one bit, name and index (MSB first) for a bus."""
    if len(bits) == 1:
        return [(bits[0], name)]
    return [(bit, f"{name}{index}") for index, bit in reversed(list(enumerate(bits)))]


def hold_sequential(module):
    """The module in normal mode, where every flop is held in reset and the clock gate is shut.

    Each sequential output becomes a net driven by a tie cell at its held level, and only the cells
    that lead to an output port are kept. Raises ValueError on a sequential cell of unknown kind.
    """
    cells = dict(module["cells"])
    held = {}
    for name, info in list(cells.items()):
        kind = info["type"]
        if kind in HELD_OUTPUTS:
            for pin, level in HELD_OUTPUTS[kind].items():
                for bit in info["connections"].get(pin, []):
                    held[bit] = level
            del cells[name]
        elif any(mark in kind for mark in ("_df", "_sdf", "_dl", "gcp")):
            raise ValueError(f"cell {name} is {kind}, a sequential cell with no held level")

    drivers = {}
    for name, info in cells.items():
        for pin, bits in info["connections"].items():
            if info["port_directions"][pin] == "output":
                for bit in bits:
                    drivers[bit] = name
    wanted = [bit for info in module["ports"].values() if info["direction"] == "output" for bit in info["bits"]]
    kept, used_levels = set(), set()
    while wanted:
        bit = wanted.pop()
        if bit in held:
            used_levels.add(held[bit])
        elif bit in drivers and drivers[bit] not in kept:
            name = drivers[bit]
            kept.add(name)
            info = cells[name]
            wanted += [b for pin, bits in info["connections"].items()
                       if info["port_directions"][pin] == "input" for b in bits]

    tie_bits = {level: f"held{level}" for level in sorted(used_levels)}
    result = {}
    for name in sorted(kept):
        info = cells[name]
        result[name] = dict(info, connections={pin: [tie_bits[held[b]] if b in held else b for b in bits]
                                               for pin, bits in info["connections"].items()})
    for level, bit in tie_bits.items():
        kind, pin = TIE_CELLS[level]
        result[f"tie{level}"] = {"type": kind, "port_directions": {pin: "output"}, "connections": {pin: [bit]}}
    return dict(module, cells=result)


def convert(netlist, top, orders, normal_mode=False):
    """Lines of the subcircuit; raises ValueError on a constant, an unknown cell or a missing pin."""
    module = netlist["modules"].get(top)
    if module is None:
        raise ValueError(f"no module {top} in the netlist")
    name = top
    if normal_mode:
        module = hold_sequential(module)
        name = f"{top}_normal"

    names = {}
    ports = []
    for port, info in module["ports"].items():
        for bit, node in port_nodes(port, info["bits"]):
            if not isinstance(bit, int):
                raise ValueError(f"port {port} is tied to the constant {bit}")
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {node} share one net")
            names[bit] = node
            ports.append(node)

    # Inner nets keep Yosys' visible names; the rest are named by their bit.
    for net, info in module["netnames"].items():
        if info["hide_name"]:
            continue
        for node_bit, node in port_nodes(re.sub(r"[^A-Za-z0-9_]", "_", net), info["bits"]):
            if isinstance(node_bit, int) and node_bit not in names:
                names[node_bit] = f"{node}_net"
    taken = set(names.values())

    def node_of(bit):
        if isinstance(bit, str):
            return bit
        if bit not in names:
            names[bit] = f"n{bit}"
            if names[bit] in taken:
                raise ValueError(f"net name n{bit} is taken")
        return names[bit]

    lines = [f".subckt {name} {' '.join(ports)} {' '.join(SUPPLIES)}"]
    for count, (cell, info) in enumerate(sorted(module["cells"].items())):
        kind = info["type"]
        if kind not in orders:
            raise ValueError(f"cell {cell} is {kind}, which the kit's netlist does not hold")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = info["connections"].get(pin)
            if not bits:
                raise ValueError(f"cell {cell} ({kind}) leaves pin {pin} unconnected")
            if not isinstance(bits[0], int) and not bits[0].startswith("held"):
                raise ValueError(f"cell {cell} ({kind}) ties pin {pin} to the constant {bits[0]}")
            nodes.append(node_of(bits[0]))
        lines.append(f"x{count} {' '.join(nodes)} {kind}")
    lines.append(f".ends {name}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=pathlib.Path)
    parser.add_argument("kit_spice", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--top", default="enarep_ctrl")
    parser.add_argument("--normal-mode", action="store_true",
                        help="flops held in reset and the clock gate shut, as TM low holds them")
    args = parser.parse_args(argv)
    try:
        lines = convert(json.loads(args.json.read_text()), args.top,
                        kit_pin_orders(args.kit_spice.read_text()), args.normal_mode)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    header = [f"* {args.top} as the kit's standard cells, generated by spice/gates_to_spice.py",
              f"* from Yosys' synthesis of rtl/{args.top}.sv (spice/enarep_ctrl_synth.tcl); do not edit"]
    if args.normal_mode:
        header.append("* Normal mode only: every flop is replaced by a tie cell at its reset level.")
    args.output.write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
