#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sch_draft.py  lays out a first xschem leaf from a draft
# ---------------------------------------------------------------------------
"""Draw an xschem schematic from a draft subcircuit.

The draft is SPICE with one device a line and its reason after a semicolon.
A line '* pins: in a b; out y; inout vcc gnd' gives the pin directions, and
a line '* title: ...' the description in the drawing's banner.
Devices are placed on a grid in their draft order, each with a net label on
every pin and its reason beside it. The schematic is the source afterwards,
and is edited in xschem.

An instance of another leaf uses that leaf's symbol, NAME.sym beside the
output. A symbol for the drawn leaf is written beside it too, with inputs on
the left and the other pins on the right, in port order.

usage: sch_draft.py DRAFT.spice OUT.sch
"""

import os

import re
import sys

# symbol, pin offsets (x, y) in netlist order, default attributes
SYMBOLS = {
    "npn13G2": ("sg13g2_pr/npn13G2.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)], "spiceprefix=X"),
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)], "spiceprefix=X"),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)], "spiceprefix=X"),
    "rppd": ("sg13g2_pr/rppd.sym", [(0, -30), (0, 30)], "spiceprefix=X"),
    "rsil": ("sg13g2_pr/rsil.sym", [(0, -30), (0, 30)], "spiceprefix=X"),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [(0, -30), (0, 30)], "spiceprefix=X"),
    "ind": ("ind.sym", [(0, -30), (0, 30)], ""),
    "res": ("res.sym", [(0, -30), (0, 30)], ""),
}
PINS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
COLUMN, ROW, PER_ROW = 360, 200, 6


def parse(path):
    name, ports, directions, devices = None, [], {}, []
    global TITLE
    for raw in open(path):
        if raw.lstrip().startswith("*") and "title:" in raw:
            TITLE = raw.split("title:", 1)[1].strip()
            continue
        line, _, reason = raw.partition(";")
        line, reason = line.strip(), reason.strip()
        if "pins:" in raw and raw.lstrip().startswith("*"):
            for group in raw.split("pins:", 1)[1].split(";"):
                words = group.split()
                for port in words[1:]:
                    directions[port] = words[0]
            continue
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            break
        else:
            devices.append((words, reason))
    missing = [port for port in ports if port not in directions]
    if name is None or missing:
        sys.exit(f"{path}: needs .subckt and a direction for {missing}")
    return name, ports, directions, devices


FOLDER = "."
TITLE = ""


def leaf_symbol(name):
    """Pin offsets of another leaf's symbol, in the order of its pin boxes."""
    path = os.path.join(FOLDER, f"{name}.sym")
    if not os.path.exists(path):
        sys.exit(f"no symbol {path}")
    offsets = []
    for line in open(path):
        if match := re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) ", line):
            x1, y1, x2, y2 = map(float, match.groups())
            offsets.append((round((x1 + x2) / 2), round((y1 + y2) / 2)))
    return f"{name}.sym", offsets, ""


def symbol_text(ports, directions):
    """A box with inputs on the left and the other pins on the right."""
    left = [port for port in ports if directions[port] == "in"]
    right = [port for port in ports if directions[port] != "in"]
    half = 20 * max(len(left), len(right)) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             'G {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"B 4 -100 {-half} 100 {half} {{}}",
             f"T {{@symname}} -60 {-half - 30} 0 0 0.3 0.3 {{}}", f"T {{@name}} -60 {half + 5} 0 0 0.2 0.2 {{}}"]
    rows = {port: (-120, 40 * index - half + 40) for index, port in enumerate(left)}
    rows |= {port: (120, 40 * index - half + 40) for index, port in enumerate(right)}
    for port in ports:
        x, y = rows[port]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={directions[port]}}}")
        lines.append(f"L 4 {x} {y} {x + 20 if x < 0 else x - 20} {y} {{}}")
        lines.append(f"T {{{port}}} {x + 25 if x < 0 else x - 25} {y - 6} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def instance(words, x, y, label_count):
    """The lines that place one device with its labels."""
    first = words[0]
    letter = first[0].upper()
    lines = []
    if letter == "K":
        attributes = f"name={first} L1={words[1]} L2={words[2]} K={words[3]}"
        return [f"C {{k.sym}} {x} {y} 0 0 {{{attributes}}}"], label_count
    if letter == "X":
        plain = [word for word in words[1:] if "=" not in word]
        nodes, model = plain[:-1], plain[-1]
        params = " ".join(word for word in words[1:] if "=" in word)
        symbol, offsets, extra = SYMBOLS.get(model) or leaf_symbol(model)
        if model in ("rppd", "rsil"):
            nodes, body = nodes[:2], nodes[2]
            params = f"model={model} body={body} {params}"
        elif model in SYMBOLS:
            params = f"model={model} {params}"
        name = first[1:] if model in SYMBOLS else first
        attributes = f"name={name} {params} {extra}".strip()
    elif letter in "LR":
        nodes, value = words[1:3], words[3]
        symbol, offsets, _ = SYMBOLS["ind" if letter == "L" else "res"]
        attributes = f"name={first} value={value} m=1"
    else:
        sys.exit(f"no symbol for {first}")
    if len(nodes) != len(offsets):
        sys.exit(f"{first}: {len(nodes)} nodes for {len(offsets)} pins")
    lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
    for (dx, dy), node in zip(offsets, nodes):
        label_count += 1
        flip = 1 if dx >= 0 else 0
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label_count} sig_type=std_logic lab={node}}}")
    return lines, label_count


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    global FOLDER
    FOLDER = os.path.dirname(os.path.abspath(sys.argv[2]))
    name, ports, directions, devices = parse(sys.argv[1])
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    rule = "-" * 67
    out.append(f"T {{{rule}\n{name}.sch  {TITLE}\n{rule}}} -200 -420 0 0 0.4 0.4 {{}}")

    # pins, in port order
    for index, port in enumerate(ports):
        out.append(f"C {{{PINS[directions[port]]}}} -200 {index * 40 - 200} 0 0 {{name=p{index + 1} lab={port}}}")

    # devices on a grid
    labels = 0
    for index, (words, reason) in enumerate(devices):
        x, y = 100 + (index % PER_ROW) * COLUMN, (index // PER_ROW) * ROW - 200
        lines, labels = instance(words, x, y, labels)
        out += lines
        if reason:
            out.append(f"T {{{reason}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(out) + "\n")
    with open(os.path.splitext(sys.argv[2])[0] + ".sym", "w") as handle:
        handle.write(symbol_text(ports, directions))


if __name__ == "__main__":
    main()
