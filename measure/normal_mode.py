"""Proves with Yosys that the normal-mode SPICE gate netlist of enarep_ctrl equals the whole one with TM low."""

import argparse
import pathlib
import re
import subprocess
import sys

from spice.gates_to_spice import kit_pin_orders

SUPPLIES = ("vdd", "vss")
SEQUENTIAL_GROUPS = {"ff", "ff_bank", "latch", "latch_bank", "statetable"}
LIBERTY_ITEM = re.compile(r'(\w+)\s*\(([^(){}]*)\)\s*\{|\}|\bdirection\s*:\s*"?(\w+)"?|\bclock_gating_integrated_cell\b')
PROOF_RESULT = re.compile(r"^SAT proof finished - (no model found: SUCCESS|model found: FAIL)!$", re.MULTILINE)
MARK = "normal-mode proof of output"


class ProofError(Exception):
    pass


# LIBERTY
def liberty_cells(text):
    """Pin directions of every cell, and whether it holds state (flop, latch or clock gate)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    cells = {}
    stack = []
    opened = 0
    for match in LIBERTY_ITEM.finditer(text):
        if match.group(1):
            group, argument = match.group(1), match.group(2).strip().strip('"')
            opened += 1
            stack.append((group, argument))
            if group == "cell":
                cells[argument.lower()] = {"pins": {}, "sequential": False}
            elif group in SEQUENTIAL_GROUPS and len(stack) == 3 and stack[1][0] == "cell":
                cells[stack[1][1].lower()]["sequential"] = True
        elif match.group(0) == "}":
            if not stack:
                raise ProofError("Liberty file closes a group it never opened")
            stack.pop()
        elif match.group(3):
            if len(stack) == 3 and stack[1][0] == "cell" and stack[2][0] == "pin":
                cells[stack[1][1].lower()]["pins"][stack[2][1]] = match.group(3)
        elif len(stack) >= 2 and stack[1][0] == "cell":
            cells[stack[1][1].lower()]["sequential"] = True
    if stack or opened != text.count("{"):
        raise ProofError("Liberty file has groups that could not be read")
    if not cells:
        raise ProofError("Liberty file holds no cell")
    return cells


# SPICE NETLIST
def read_subckt(text, orders, path="netlist"):
    """The one subcircuit of a gate netlist: name, ports and instances, node names lower case as in ngspice.

    Every line must be a comment, the .subckt and .ends lines or a call of a kit cell with its supplies
    on VDD and VSS, so that nothing the simulator would see is left out of the proof.
    """
    orders = {cell.lower(): pins for cell, pins in orders.items()}
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ProofError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))

    name, ports, instances, ended = None, [], [], False
    for number, line in lines:
        fields = line.lower().split()
        where = f"{path}:{number}"
        if fields[0] == ".subckt" and name is None and len(fields) > 2:
            name, ports = fields[1], fields[2:]
        elif fields[0] == ".ends" and name is not None and not ended and fields[1:] in ([], [name]):
            ended = True
        elif fields[0].startswith("x") and name is not None and not ended and len(fields) > 2 and "=" not in line:
            cell, nodes = fields[-1], fields[1:-1]
            if cell not in orders:
                raise ProofError(f"{where}: {cell} is no cell of the kit")
            pins = orders[cell]
            if len(nodes) != len(pins):
                raise ProofError(f"{where}: {cell} has {len(pins)} pins, the line gives {len(nodes)} nodes")
            for pin, node in zip(pins, nodes):
                if (pin.lower() in SUPPLIES or node in SUPPLIES) and pin.lower() != node:
                    raise ProofError(f"{where}: pin {pin} of {cell} on node {node}")
            if any(fields[0] == other for other, _, _ in instances):
                raise ProofError(f"{where}: instance {fields[0]} is named twice")
            instances.append((fields[0], cell, {pin: node for pin, node in zip(pins, nodes)
                                                if pin.lower() not in SUPPLIES}))
        else:
            raise ProofError(f"{where}: line not understood: {line.strip()}")
    if name is None or not ended:
        raise ProofError(f"{path}: no complete .subckt")
    if any(supply not in ports for supply in SUPPLIES) or len(set(ports)) != len(ports):
        raise ProofError(f"{path}: ports of {name} must hold VDD and VSS once and no port twice")
    return {"name": name, "ports": [port for port in ports if port not in SUPPLIES], "instances": instances}


# VERILOG VIEW
def escaped(name):
    return f"\\{name} "


def driven_nets(subckt, cells):
    """Net of every cell output, with the instance and whether that cell holds state."""
    drivers = {}
    for instance, cell, connections in subckt["instances"]:
        if cell not in cells:
            raise ProofError(f"{instance}: the Liberty file has no cell {cell}")
        for pin, node in connections.items():
            direction = cells[cell]["pins"].get(pin)
            if direction is None:
                raise ProofError(f"{instance}: {cell} has no pin {pin} in the Liberty file")
            if direction == "output":
                if node in drivers:
                    raise ProofError(f"net {node} is driven by {drivers[node][0]} and {instance}")
                drivers[node] = (instance, cells[cell]["sequential"])
            elif direction != "input":
                raise ProofError(f"{instance}: pin {pin} of {cell} is {direction}")
    return drivers


def check_loops(subckt, cells):
    """Refuses a loop through cells that hold no state, which would make the proof vacuous."""
    drivers = {}
    inputs = {}
    for instance, cell, connections in subckt["instances"]:
        if cells[cell]["sequential"]:
            continue
        inputs[instance] = [node for pin, node in connections.items() if cells[cell]["pins"][pin] == "input"]
        for pin, node in connections.items():
            if cells[cell]["pins"][pin] == "output":
                drivers[node] = instance
    state = {}

    def visit(instance, path):
        if state.get(instance) == "done":
            return
        if state.get(instance) == "open":
            raise ProofError(f"loop through {' '.join(path)}")
        state[instance] = "open"
        for node in inputs[instance]:
            if node in drivers:
                visit(drivers[node], path + [drivers[node]])
        state[instance] = "done"

    for instance in inputs:
        visit(instance, [instance])


def module_text(subckt, cells, module, outputs):
    """Verilog of one netlist. Each output of a flop or the clock gate becomes a free input named state_NET."""
    drivers = driven_nets(subckt, cells)
    check_loops(subckt, cells)
    for port in subckt["ports"]:
        if port in drivers and port not in outputs:
            raise ProofError(f"{subckt['name']}: input port {port} is driven by {drivers[port][0]}")
    states = sorted(node for node, (_, sequential) in drivers.items() if sequential)
    nets = {node for _, _, connections in subckt["instances"] for node in connections.values()}
    for node in states:
        if f"state_{node}" in nets or f"state_{node}" in subckt["ports"]:
            raise ProofError(f"{subckt['name']}: net name state_{node} is taken")
    ports = subckt["ports"] + [f"state_{node}" for node in states]

    lines = [f"module {escaped(module)}({', '.join(escaped(port) for port in ports)});"]
    for port in ports:
        lines.append(f"  {'output' if port in outputs else 'input'} {escaped(port)};")
    for node in sorted(nets - set(ports)):
        lines.append(f"  wire {escaped(node)};")
    for node in states:
        lines.append(f"  assign {escaped(node)} = {escaped('state_' + node)};")
    for instance, cell, connections in subckt["instances"]:
        if cells[cell]["sequential"]:
            continue
        pins = ", ".join(f".{pin}({escaped(node)})" for pin, node in connections.items())
        lines.append(f"  {cell} {escaped(instance)}({pins});")
    lines.append("endmodule")
    return lines, [f"state_{node}" for node in states]


def proof_text(whole, normal, cells):
    """Verilog of both netlists and the top module proof, whose output differN is 1 where output N differs."""
    if whole["ports"] != normal["ports"]:
        raise ProofError(f"ports differ: {whole['name']} has {' '.join(whole['ports'])}, "
                         f"{normal['name']} has {' '.join(normal['ports'])}")
    if "tm" not in whole["ports"]:
        raise ProofError(f"{whole['name']} has no port tm")
    drivers = driven_nets(whole, cells)
    outputs = [port for port in whole["ports"] if port in drivers]
    inputs = [port for port in whole["ports"] if port not in drivers]
    if not outputs:
        raise ProofError(f"{whole['name']} drives no port")

    whole_lines, whole_states = module_text(whole, cells, "whole", outputs)
    normal_lines, normal_states = module_text(normal, cells, "normal", outputs)
    shared = [port for port in inputs if port != "tm"]
    free = [f"whole_{state}" for state in whole_states] + [f"normal_{state}" for state in normal_states]
    differ = [f"differ{index}" for index in range(len(outputs))]

    top = [f"module proof({', '.join(escaped(port) for port in shared + free + differ)});"]
    top += [f"  input {escaped(port)};" for port in shared + free]
    top += [f"  output {escaped(port)};" for port in differ]
    for prefix, states in (("whole", whole_states), ("normal", normal_states)):
        top += [f"  wire {escaped(prefix + '_' + port)};" for port in outputs]
        pins = [f".{escaped(port)}(1'b0)" if port == "tm" else f".{escaped(port)}({escaped(port)})" for port in inputs]
        pins += [f".{escaped(port)}({escaped(prefix + '_' + port)})" for port in outputs]
        pins += [f".{escaped(state)}({escaped(prefix + '_' + state)})" for state in states]
        top.append(f"  {escaped(prefix)} {escaped(prefix + '_netlist')}({', '.join(pins)});")
    for port, name in zip(outputs, differ):
        top.append(f"  assign {escaped(name)} = {escaped('whole_' + port)} ^ {escaped('normal_' + port)};")
    top.append("endmodule")
    return "\n".join(whole_lines + normal_lines + top) + "\n", outputs, len(whole_states)


# YOSYS
def yosys_script(liberty, verilog, count):
    commands = [f"read_liberty -ignore_miss_func {liberty}", f"read_verilog {verilog}",
                "hierarchy -check -top proof", "flatten", "hierarchy -top proof"]
    for index in range(count):
        commands += [f"log {MARK} {index}", f"sat -prove differ{index} 0 -show-inputs proof"]
    return "\n".join(commands) + "\n"


def read_verdicts(log, count):
    """True for each output proven equal, False for each with a counterexample; anything else fails."""
    parts = re.split(rf"^{re.escape(MARK)} (\d+)$", log, flags=re.MULTILINE)
    if [int(index) for index in parts[1::2]] != list(range(count)):
        raise ProofError(f"Yosys log holds {len(parts) // 2} of {count} proofs")
    verdicts = []
    for index, part in enumerate(parts[2::2]):
        results = PROOF_RESULT.findall(part)
        if len(results) != 1:
            raise ProofError(f"Yosys log gives {len(results)} results for output {index}")
        verdicts.append(results[0].startswith("no model"))
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("whole", type=pathlib.Path, help="SPICE of the whole gate netlist")
    parser.add_argument("normal", type=pathlib.Path, help="SPICE of the normal-mode gate netlist")
    parser.add_argument("--kit-spice", type=pathlib.Path, required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--liberty", type=pathlib.Path, required=True)
    parser.add_argument("--work", type=pathlib.Path, required=True, help="folder for the Verilog view and the log")
    args = parser.parse_args(argv)
    try:
        orders = kit_pin_orders(args.kit_spice.read_text())
        cells = liberty_cells(args.liberty.read_text())
        whole = read_subckt(args.whole.read_text(), orders, args.whole)
        normal = read_subckt(args.normal.read_text(), orders, args.normal)
        verilog, outputs, states = proof_text(whole, normal, cells)

        args.work.mkdir(parents=True, exist_ok=True)
        (args.work / "proof.v").write_text(verilog)
        script = args.work / "proof.ys"
        script.write_text(yosys_script(args.liberty.resolve(), (args.work / "proof.v").resolve(), len(outputs)))
        log = args.work / "proof.log"
        log.unlink(missing_ok=True)
        result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise ProofError(f"Yosys failed, log in {log}: {result.stderr.strip()[-500:]}")
        verdicts = read_verdicts(log.read_text(), len(outputs))
    except (OSError, ProofError) as error:
        print(f"normal-mode proof: {error}", file=sys.stderr)
        return 1

    print(f"normal-mode proof: {len(whole['instances'])} cells with {states} flop and clock-gate outputs free, "
          f"against {len(normal['instances'])} cells, TM low")
    for port, equal in zip(outputs, verdicts):
        if not equal:
            print(f"differing output: {port}")
    print(f"normal_mode_differing_outputs = {verdicts.count(False)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
