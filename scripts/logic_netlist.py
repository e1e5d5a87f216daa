#!/usr/bin/env python3
# Apurel logic SPICE writer

import argparse
import json
import re
import sys

POWER_NETS = {"VPWR": "VDDL", "VPB": "VDDL", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_PORTS = ["VDDL", "VSS"]
KIT_PREFIX = "sky130_fd_sc_hd__"

# Routed wire per net
# scripts/wire_fit.py on the 223 nets of the stock flow's route of af8e0af (30 %
# utilisation) gives 0.67 fF plus 0.94 fF per load pin, with a port on the
# block's edge counting as one load.
WIRE_BASE_FF = 0.67
WIRE_PER_LOAD_FF = 0.94


class NetlistError(Exception):
    pass


def log(message):
    print(f"logic_netlist: {message}", flush=True)


def read_kit(path):
    """Return {cell: (pins, lines)} for every .subckt in the kit file."""
    with open(path) as handle:
        raw = handle.read().splitlines()

    # Join continuation lines
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            if current is not None:
                current[2].append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} in {path}")
            current = (words[1], words[2:], [line])
        elif current is not None:
            current[2].append(line)
            if keyword == ".ends":
                cells[current[0]] = (current[1], current[2])
                current = None
    if current is not None:
        raise NetlistError(f"unterminated .subckt {current[0]} in {path}")
    return cells


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).strip("_")


def port_nodes(module):
    """Return the top-level bits in port order as (name, bit, direction)."""
    nodes = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            node = name if len(bits) == 1 else f"{name}{index + port.get('offset', 0)}"
            nodes.append((node, bit, port["direction"]))
    return nodes


def net_names(module, ports):
    """Name every net bit, preferring port names, then public wire names."""
    names = {}
    for node, bit, _ in ports:
        if isinstance(bit, str):
            raise NetlistError(f"port {node} is tied to constant {bit!r}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {node} share one net")
        names[bit] = node

    used = set(names.values()) | set(SUPPLY_PORTS)
    for wire, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(wire if len(bits) == 1 else f"{wire}_{index}")
            candidate = base or f"n{bit}"
            if candidate in used:
                candidate = f"{candidate}_n{bit}"
            names[bit] = candidate
            used.add(candidate)
    return names


def kit_closure(kit, used):
    """Add kit cells that the used cells instantiate themselves."""
    pending = list(used)
    closure = set(used)
    while pending:
        cell = pending.pop()
        for line in kit[cell][1]:
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            target = [word for word in words[1:] if "=" not in word][-1]
            if target.startswith(KIT_PREFIX) and target not in closure:
                if target not in kit:
                    raise NetlistError(f"{cell} calls {target}, which the kit does not define")
                closure.add(target)
                pending.append(target)
    return sorted(closure)


def write_netlist(module, kit, top, output):
    ports = port_nodes(module)
    names = net_names(module, ports)
    driven = set()
    loaded = set()
    loads = {}
    instance_lines = []
    used = set()
    labels = set()
    errors = []

    # Connect every cell by the kit's own pin order
    for index, (instance, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            errors.append(f"cell {kind} ({instance}) is not in the kit SPICE file")
            continue
        pins, _ = kit[kind]
        connections = cell["connections"]
        directions = cell.get("port_directions", {})

        unknown = sorted(set(connections) - set(pins))
        if unknown:
            errors.append(f"{instance} ({kind}) has pins {unknown} that the kit cell lacks")
            continue

        label = spice_name(instance) if not cell.get("hide_name", 0) else f"c{index}"
        if label in labels:
            label = f"{label}_c{index}"
        labels.add(label)
        nodes = []
        for pin in pins:
            if pin in POWER_NETS:
                nodes.append(POWER_NETS[pin])
                continue
            bits = connections.get(pin)
            direction = directions.get(pin)
            if not bits:
                if direction == "output":
                    nodes.append(f"{label}_{pin}_open")
                    continue
                errors.append(f"{instance} ({kind}) leaves input pin {pin} unconnected")
                nodes.append("?")
                continue
            if len(bits) != 1:
                errors.append(f"{instance} ({kind}) pin {pin} has {len(bits)} bits")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                errors.append(f"{instance} ({kind}) pin {pin} is tied to {bit!r}, not to a tie cell")
                nodes.append("?")
                continue
            if direction is None:
                errors.append(f"{instance} ({kind}) pin {pin} has no direction")
            elif direction == "output":
                if bit in driven:
                    errors.append(f"net {names.get(bit, bit)} has more than one driver")
                driven.add(bit)
            else:
                loaded.add(bit)
                loads[bit] = loads.get(bit, 0) + 1
            nodes.append(names.setdefault(bit, f"n{bit}"))

        used.add(kind)
        instance_lines.append(f"X{label} {' '.join(nodes)} {kind}")

    # Check every port and net against the cells
    for node, bit, direction in ports:
        if direction == "input" and bit not in loaded:
            errors.append(f"input port {node} drives no cell")
        if direction == "output" and bit not in driven:
            errors.append(f"output port {node} has no driver")
    input_bits = {bit for _, bit, direction in ports if direction == "input"}
    for bit in sorted(loaded - driven - input_bits):
        errors.append(f"net {names.get(bit, bit)} is read but never driven")

    if errors:
        raise NetlistError("\n  ".join(["netlist check failed:"] + errors))

    # Load every net with its wire
    for _, bit, direction in ports:
        if direction == "output":
            loads[bit] = loads.get(bit, 0) + 1
    wire_lines = []
    for bit, count in sorted(loads.items(), key=lambda item: names[item[0]]):
        capacitance = WIRE_BASE_FF + WIRE_PER_LOAD_FF * count
        wire_lines.append(f"Cwire_{names[bit]} {names[bit]} VSS {capacitance:.2f}f")

    cells = kit_closure(kit, used)
    port_list = [node for node, _, _ in ports] + SUPPLY_PORTS

    with open(output, "w") as handle:
        handle.write("* Apurel logic gate netlist\n")
        handle.write("* Generated by make logic from the Yosys netlist, do not edit\n\n")
        handle.write(f".subckt {top} {' '.join(port_list)}\n")
        for line in instance_lines:
            handle.write(line + "\n")
        handle.write("* routed wire estimates\n")
        for line in wire_lines:
            handle.write(line + "\n")
        handle.write(f".ends {top}\n\n")
        handle.write("* Kit cells\n\n")
        for cell in cells:
            handle.write("\n".join(kit[cell][1]).rstrip() + "\n\n")

    return len(instance_lines), cells, len(wire_lines)


def count_devices(kit, module, cells):
    """Count the kit's MOS devices over every instance, through nested cells."""
    per_cell = {}

    def devices(cell):
        if cell not in per_cell:
            total = 0
            for line in kit[cell][1]:
                words = line.split()
                if not words or not words[0].upper().startswith("X"):
                    continue
                target = [word for word in words[1:] if "=" not in word][-1]
                if target.startswith("sky130_fd_pr__"):
                    total += 1
                elif target in kit:
                    total += devices(target)
            per_cell[cell] = total
        return per_cell[cell]

    return sum(devices(cell["type"]) for cell in module["cells"].values())


def main():
    parser = argparse.ArgumentParser(description="Write the logic as a SPICE netlist of kit cells.")
    parser.add_argument("--json", required=True, help="Yosys write_json netlist")
    parser.add_argument("--kit", required=True, help="sky130_fd_sc_hd.spice of the kit")
    parser.add_argument("--top", default="apurel_logic")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    try:
        # Load the netlist and the kit
        log(f"reading {args.json}")
        with open(args.json) as handle:
            design = json.load(handle)
        if args.top not in design["modules"]:
            raise NetlistError(f"module {args.top} is not in {args.json}")
        module = design["modules"][args.top]

        log(f"reading {args.kit}")
        kit = read_kit(args.kit)
        log(f"kit defines {len(kit)} cells")

        # Write the netlist
        count, cells, wires = write_netlist(module, kit, args.top, args.output)
        devices = count_devices(kit, module, cells)
        log(f"wrote {args.output}")
        log(f"kit cells = {count}")
        log(f"cell types = {len(cells)}")
        log(f"transistors = {devices}")
        log(f"wire estimates = {wires}")
    except (NetlistError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"logic_netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
