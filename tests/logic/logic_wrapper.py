#!/usr/bin/env python3
"""Write the logic of a SPICE subcircuit as a Verilog module for the logic benches.

Every instance of a subcircuit that the --cells files define (the kit's cells
and the synthesised sequencer) becomes a Verilog instance with its pins taken
by name. Every other instance is analog and is left out. Nets on the supply
pins are dropped, and an always-on supply that reaches a logic pin becomes a
constant.
"""

import argparse
import re
import sys

SUPPLY_PINS = {"VDD": "1'b1", "VSS": "1'b0"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


def fail(message):
    sys.exit(f"error: {message}")


def spice_lines(path):
    joined = []
    with open(path) as handle:
        for line in handle:
            line = re.split(r"[$;]", line.rstrip("\n"), maxsplit=1)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not joined:
                    fail(f"{path}: continuation line before any statement")
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
    return [line.split() for line in joined]


def read_subckts(path):
    """Pins and instance lines of every subcircuit in a SPICE file."""
    subckts = {}
    current = None
    for fields in spice_lines(path):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            pins = [field for field in fields[2:] if "=" not in field]
            subckts[current] = {"pins": pins, "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            subckts[current]["instances"].append((fields[0], nodes[:-1], nodes[-1].lower()))
    return subckts


def read_modules(path):
    """Ports of every Verilog module in a file, each with its direction and width."""
    with open(path) as handle:
        text = re.sub(r"//[^\n]*|/\*.*?\*/", "", handle.read(), flags=re.S)
    modules = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*(?:#\s*\(.*?\))?\s*\((.*?)\)\s*;(.*?)\bendmodule",
                             text, flags=re.S):
        name, header, body = match.groups()
        order = [port.strip() for port in header.split(",") if port.strip()]
        ports = {}
        for declaration in re.finditer(
                r"\b(input|output|inout)\s+(?:wire\s+|logic\s+|reg\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?([^;]*);",
                body):
            direction, high, low, names = declaration.groups()
            bits = None if high is None else (int(high), int(low))
            for port in names.split(","):
                ports[port.strip()] = (direction, bits)
        if set(order) != set(ports):
            fail(f"{path}: module {name} declares ports {sorted(ports)} for {order}")
        modules[name] = ports
    return modules


def verilog_name(net):
    return net if IDENTIFIER.fullmatch(net) else f"\\{net} "


def connect(module_name, module, spice_pins, nodes, supplies, instance):
    """Named connections of one instance, supply pins dropped."""
    if len(spice_pins) != len(nodes):
        fail(f"{instance} has {len(nodes)} nodes for the {len(spice_pins)} pins of {module_name}")
    bits = {}
    for pin, node in zip(spice_pins, nodes):
        if pin in module:
            bits[(pin, None)] = node
            continue
        bus = re.fullmatch(r"(.*)_(\d+)", pin)
        if bus and bus.group(1) in module and module[bus.group(1)][1] is not None:
            bits[(bus.group(1), int(bus.group(2)))] = node
        elif pin.upper() in SUPPLY_PINS:
            supplies.setdefault(node, set()).add(pin.upper())
        else:
            fail(f"pin {pin} of {instance} is neither a port of module {module_name} nor a supply")

    connections = []
    for port, (direction, width) in module.items():
        if width is None:
            if (port, None) not in bits:
                fail(f"port {port} of {module_name} is not connected in {instance}")
            connections.append((port, direction, [bits[(port, None)]]))
        else:
            high, low = width
            step = -1 if high >= low else 1
            indices = range(high, low + step, step)
            missing = [index for index in indices if (port, index) not in bits]
            if missing:
                fail(f"bits {missing} of port {port} of {module_name} are not connected in {instance}")
            connections.append((port, direction, [bits[(port, index)] for index in indices]))
    return connections


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spice", help="SPICE file holding the top subcircuit")
    parser.add_argument("top", help="top subcircuit")
    parser.add_argument("output", help="Verilog file to write")
    parser.add_argument("--cells", action="append", required=True,
                        help="SPICE file whose subcircuits are logic (kit library, sequencer)")
    parser.add_argument("--verilog", action="append", required=True,
                        help="Verilog file with the modules of those subcircuits")
    parser.add_argument("--view", action="append", required=True,
                        help="MODULE or MODULE:SUBCKT=OTHER, a module to write, with logic "
                             "subcircuits instantiated under another module name")
    args = parser.parse_args()

    top = read_subckts(args.spice).get(args.top.lower())
    if top is None:
        fail(f"no subcircuit {args.top} in {args.spice}")
    cells = {}
    for path in args.cells:
        cells.update(read_subckts(path))
    modules = {}
    for path in args.verilog:
        modules.update(read_modules(path))
    module_names = {name.lower(): name for name in modules}

    # logic instances
    logic = []
    left_out = []
    supplies = {}
    for instance, nodes, subckt in top["instances"]:
        if subckt not in cells:
            left_out.append(f"{instance} ({subckt})")
            continue
        if subckt not in module_names:
            fail(f"subcircuit {subckt} of {instance} has no Verilog module")
        module_name = module_names[subckt]
        connections = connect(module_name, modules[module_name], cells[subckt]["pins"],
                              nodes, supplies, instance)
        logic.append((instance, module_name, connections))

    # supplies and drivers
    top_ports = top["pins"]
    constants = {}
    for net, pins in supplies.items():
        if len(pins) > 1:
            fail(f"net {net} is on both a VDD and a VSS pin")
        if net in top_ports:
            constants[net] = SUPPLY_PINS[pins.pop()]
    drivers = {}
    readers = {}
    for instance, _, connections in logic:
        for port, direction, nets in connections:
            for net in nets:
                if direction == "input":
                    readers.setdefault(net, []).append(instance)
                elif net in drivers:
                    fail(f"net {net} is driven by both {drivers[net]} and {instance}")
                else:
                    drivers[net] = instance
    for net in list(readers) + list(drivers):
        if net in supplies and net not in constants:
            fail(f"net {net} is a switched supply and reaches a logic pin")
    for net in drivers:
        if net in constants:
            fail(f"net {net} is a supply and is driven by {drivers[net]}")
    analog_nets = {node for instance, nodes, subckt in top["instances"]
                   if subckt not in cells for node in nodes}

    # wrapper ports: the top's own logic ports, then the nets that leave for the analog part
    inputs = [net for net in top_ports if net in readers and net not in drivers and net not in constants]
    outputs = [net for net in top_ports if net in drivers]
    outputs += [net for net in drivers if net not in top_ports and net in analog_nets]
    for net in readers:
        if net not in drivers and net not in constants and net not in top_ports:
            fail(f"net {net} is read by the logic but driven outside it")
    wires = [net for net in drivers if net not in outputs]

    text = []
    for view in args.view:
        name, _, renames = view.partition(":")
        rename = dict(item.split("=", 1) for item in renames.split(",") if item)
        ports = inputs + outputs
        text.append(f"module {name} (")
        text.append(",\n".join(f"  {'input ' if net in inputs else 'output'} wire {verilog_name(net)}"
                               for net in ports))
        text.append(");\n")
        for net in wires:
            text.append(f"  wire {verilog_name(net)};")
        text.append("")
        for instance, module_name, connections in logic:
            pins = []
            for port, _, nets in connections:
                signals = [constants.get(net, verilog_name(net)) for net in nets]
                signal = signals[0] if len(signals) == 1 else "{" + ", ".join(signals) + "}"
                pins.append(f".{port}({signal})")
            text.append(f"  {rename.get(module_name, module_name)} {instance} ({', '.join(pins)});")
        text.append("\nendmodule\n")

    with open(args.output, "w") as handle:
        handle.write("\n".join(text))
    print(f"wrote {args.output}: {len(logic)} logic instances; left out as analog: {', '.join(left_out)}")


if __name__ == "__main__":
    main()
