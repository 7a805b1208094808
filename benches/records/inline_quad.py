# ---------------------------------------------------------------------------
# inline_quad.py  output core netlist with its quad flattened in
# ---------------------------------------------------------------------------
"""Write the output core's netlist with the output_quad instance inlined.

Usage: python3 inline_quad.py CORE [QUAD] > OUT

The quad's nets become INSTANCE_NET (xquad_cbp), as in the core's
extraction, so the benches' probes find them when the core is simulated
from its schematic. QUAD, when given, holds the output_quad to inline in
place of the one in CORE, with its parameters and helper subcircuits.
"""

import re
import sys

QUAD = "output_quad"


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.rstrip())
    return lines


def split(lines):
    """Top-level lines, and each subcircuit as (name, ports, body)."""
    top, parts, inside = [], {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = (words[1], words[2:], [])
            parts[words[1].lower()] = inside
        elif words and words[0].lower() == ".ends" and inside:
            inside = None
        elif inside:
            inside[2].append(line)
        else:
            top.append(line)
    return top, parts


def inline(instance, ports, body):
    """The quad's body, renamed for the instance line given."""
    words = instance.split()
    prefix, nodes = words[0], words[1:-1]
    if len(nodes) != len(ports):
        sys.exit(f"inline_quad: {words[0]} has {len(nodes)} nodes, {QUAD} has {len(ports)} ports")
    actual = dict(zip((port.lower() for port in ports), nodes))

    def element(name):
        return name[0] + prefix[1:] + "_" + name[1:]

    def net(name):
        return actual.get(name.lower(), name if name == "0" else f"{prefix.lower()}_{name}")

    lines = []
    for line in body:
        text = line.split(" $ ")[0].split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        words = re.findall(r"(?:\{[^}]*\}|\S)+", text)
        letter = words[0][0].lower()
        if letter in "rlc":
            renamed = [element(words[0]), net(words[1]), net(words[2]), *words[3:]]
        elif letter == "k":
            renamed = [element(words[0]), element(words[1]), element(words[2]), *words[3:]]
        elif letter == "x":
            last = max(index for index, word in enumerate(words) if "=" not in word)
            renamed = [element(words[0]), *map(net, words[1:last]), *words[last:]]
        else:
            sys.exit(f"inline_quad: cannot rename '{text}'")
        lines.append(" ".join(renamed))
    return lines


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit(__doc__)
    core_top, core_parts = split(logical_lines(arguments[0]))
    quad_top, quad_parts = (core_top, core_parts) if len(arguments) == 1 else split(logical_lines(arguments[1]))
    if QUAD not in quad_parts or QUAD not in core_parts:
        sys.exit(f"inline_quad: no .subckt {QUAD}")
    _, ports, body = quad_parts[QUAD]

    out = [f"* output core, {QUAD} inlined from {arguments[-1]}"]
    if len(arguments) == 2:
        out += [line for line in quad_top if line.strip() and not line.startswith("*")]
        for key, (name, helper_ports, helper_body) in quad_parts.items():
            if key != QUAD:
                out += [" ".join([".subckt", name, *helper_ports]), *helper_body, ".ends", ""]
    for key, (name, core_ports, core_body) in core_parts.items():
        if key == QUAD:
            continue
        out.append(" ".join([".subckt", name, *core_ports]))
        for line in core_body:
            words = line.split()
            out += inline(line, ports, body) if words and words[-1].lower() == QUAD else [line]
        out += [".ends", ""]
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1:])
