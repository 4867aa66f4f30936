#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of kit cells.

Yosys write_spice lists cell pins in its own order. Here every instance
line follows the pin order of the kit's own .subckt line instead.
"""

import argparse
import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


def read_kit_pins(path):
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def port_bits(port_name, port):
    bits = port["bits"]
    offset = port.get("offset", 0)
    if len(bits) == 1:
        return [(port_name, bits[0])]
    indices = [offset + i for i in range(len(bits))]
    if port.get("upto", 0):
        indices.reverse()
    named = [(f"{port_name}_{index}", bit) for index, bit in zip(indices, bits)]
    return sorted(named, key=lambda item: -int(item[0].rsplit("_", 1)[1]))


def wrap(fields, width=78):
    lines = []
    line = ""
    for field in fields:
        if line and len(line) + 1 + len(field) > width:
            lines.append(line)
            line = "+ " + field
        else:
            line = f"{line} {field}" if line else field
    lines.append(line)
    return "\n".join(lines)


def convert(netlist, kit_pins, top):
    module = netlist["modules"].get(top)
    if module is None:
        raise SystemExit(f"error: module {top} not in the JSON netlist")

    # port nets
    net_names = {}
    subckt_ports = list(SUPPLIES)
    for port_name, port in module["ports"].items():
        if port_name in SUPPLIES:
            raise SystemExit(f"error: port {port_name} clashes with a supply name")
        for name, bit in port_bits(spice_name(port_name), port):
            if not isinstance(bit, int):
                raise SystemExit(f"error: port bit {name} is the constant {bit}")
            if bit in net_names:
                raise SystemExit(f"error: ports {net_names[bit]} and {name} share one net")
            net_names[bit] = name
            subckt_ports.append(name)

    # internal nets
    used = set(net_names.values()) | set(SUPPLIES)
    for wire_name, wire in module["netnames"].items():
        if wire.get("hide_name", 0):
            continue
        bits = wire["bits"]
        offset = wire.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in net_names:
                continue
            name = spice_name(wire_name)
            if len(bits) > 1:
                name = f"{name}_{offset + index}"
            if name in used:
                continue
            net_names[bit] = name
            used.add(name)

    def net(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"error: constant {bit!r} on a cell pin, a tie cell is missing")
        if bit not in net_names:
            name = f"n{bit}"
            while name in used:
                name += "_"
            net_names[bit] = name
            used.add(name)
        return net_names[bit]

    # instances
    instances = []
    instance_names = set()
    for cell_name, cell in module["cells"].items():
        cell_type = cell["type"]
        if cell_type not in kit_pins:
            raise SystemExit(f"error: cell {cell_name} of type {cell_type} is not a kit subcircuit")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        extra = set(connections) - set(kit_pins[cell_type])
        if extra:
            raise SystemExit(f"error: {cell_type} has no pin {', '.join(sorted(extra))}")

        instance = "X" + spice_name(cell_name)
        while instance in instance_names:
            instance += "_"
        instance_names.add(instance)

        nets = []
        for pin in kit_pins[cell_type]:
            if pin in SUPPLIES:
                nets.append(pin)
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise SystemExit(f"error: {cell_name}.{pin} has {len(bits)} bits")
                nets.append(net(bits[0]))
            elif directions.get(pin) == "output":
                nets.append(f"nc_{instance}_{pin}")
            else:
                raise SystemExit(f"error: input {pin} of {cell_name} ({cell_type}) is not connected")
        instances.append(wrap([instance] + nets + [cell_type]))

    lines = [
        f"* {top} gate netlist on sg13g2_stdcell",
        "",
        wrap([".subckt", top] + subckt_ports),
        *instances,
        f".ends {top}",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json_netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="wake_seq")
    args = parser.parse_args()

    with open(args.json_netlist) as handle:
        netlist = json.load(handle)
    kit_pins = read_kit_pins(args.kit_spice)
    if not kit_pins:
        sys.exit(f"error: no .subckt found in {args.kit_spice}")

    text = convert(netlist, kit_pins, args.top)
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
