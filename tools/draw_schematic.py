#!/usr/bin/env python3
"""Place a leaf cell's device list (cells/NAME.spice) as an xschem schematic and symbol.

Every device pin gets a net label, so the drawing carries the connectivity by name.
The comment lines above a device are shown beside it."""
import argparse
import re
import sys
from pathlib import Path

KIT = {
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", ["D", "G", "S", "B"], ["w", "l", "ng", "m"]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", ["D", "G", "S", "B"], ["w", "l", "ng", "m"]),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["D", "G", "S", "B"], ["w", "l", "ng", "m"]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["D", "G", "S", "B"], ["w", "l", "ng", "m"]),
    "npn13G2": ("sg13g2_pr/npn13G2.sym", ["C", "B", "E", "S"], ["Nx"]),
    "rppd": ("sg13g2_pr/rppd.sym", ["P", "M"], ["w", "l", "m", "b"]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["c0", "c1"], ["w", "l", "m"]),
}
COLUMNS = 6
PITCH_X = 420
PITCH_Y = 260


def pin_centres(symbol_path):
    centres = {}
    for line in symbol_path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if match:
            x1, y1, x2, y2 = map(float, match.group(1, 2, 3, 4))
            centres[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return centres


def parse(path):
    text = path.read_text()
    lines = text.splitlines()
    header = None
    devices = []
    notes = []
    for line in lines:
        stripped = line.strip()
        if stripped.lower().startswith(".subckt"):
            header = stripped.split()
        elif stripped.startswith("*"):
            notes.append(stripped.lstrip("* ").rstrip())
        elif stripped.lower().startswith(".ends") or not stripped:
            if not stripped:
                continue
        elif stripped[0] in "xX":
            fields = stripped.split()
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            nodes = [field for field in fields[1:] if "=" not in field]
            model = nodes.pop()
            if model not in KIT:
                raise SystemExit(f"{path}: {fields[0]} uses {model}, which is not a kit device")
            devices.append((fields[0], model, nodes, params, notes))
            notes = []
        else:
            raise SystemExit(f"{path}: cannot place line {line!r}")
    if header is None:
        raise SystemExit(f"{path}: no .subckt line")
    return header[1], header[2:], devices


def schematic(name, ports, devices, library):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}, placed by tools/draw_schematic.py from cells/{name}.spice}} -400 -300 0 0 0.4 0.4 {{}}")
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -400 {index * 40} 0 0 {{name=p{index} lab={port}}}")
    label = 0
    for index, (instance, model, nodes, params, notes) in enumerate(devices):
        symbol, pins, keys = KIT[model]
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        attributes = [f"name={instance[1:]}"]
        attributes += [f"{key}={params[key]}" for key in keys if key in params]
        if model == "rppd":
            attributes.append(f"body={nodes[2]}")
        attributes += [f"model={model}", "spiceprefix=X"]
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{' '.join(attributes)}}}")
        centres = pin_centres(library / symbol)
        for pin, node in zip(pins, nodes):
            px, py = centres[pin]
            flip = 1 if px > 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} {{name=l{label} lab={node}}}")
            label += 1
        if notes:
            text = "\n".join(notes).replace("{", "(").replace("}", ")")
            out.append(f"T {{{text}}} {x - 60} {y - 90} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def symbol(name, ports):
    height = 20 * len(ports) + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
           "V {}", "S {}", "E {}",
           f"P 4 5 -100 -20 100 -20 100 {height} -100 {height} -100 -20 {{}}",
           f"T {{@symname}} -60 -40 0 0 0.3 0.3 {{}}",
           "T {@name} -60 -60 0 0 0.2 0.2 {}"]
    for index, port in enumerate(ports):
        y = 20 * index
        out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir=inout sim_pinnumber={index + 1}}}")
        out.append(f"L 7 -120 {y} -100 {y} {{}}")
        out.append(f"T {{{port}}} -95 {y - 6} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+", help="device lists, cells/NAME.spice")
    parser.add_argument("--out", default="xschem")
    parser.add_argument("--library", required=True, help="the kit's xschem symbol folder")
    args = parser.parse_args()
    library = Path(args.library)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        name, ports, devices = parse(Path(cell))
        (out / f"{name}.sch").write_text(schematic(name, ports, devices, library))
        (out / f"{name}.sym").write_text(symbol(name, ports))
    return 0


if __name__ == "__main__":
    sys.exit(main())
