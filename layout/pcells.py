# ---------------------------------------------------------------------------
# pcells.py  the kit's PCells, written to one GDS library
# ---------------------------------------------------------------------------
"""Usage: pcells.py OUT.gds NAME=DEVICE[:KEY=VALUE,...] ...

Each NAME becomes a top cell of OUT.gds, drawn by the kit's own PCell.
Values in um are given bare (w=2 l=1.665) and passed on with the unit.
turn=90 turns the cell and puts its lower left corner at the origin, and
flip=1 mirrors it about the x axis.
"""

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LENGTHS = {"w", "l", "ps", "we", "le", "wfeed"}
OWN = {"turn", "flip"}


def parameters(text):
    values = {}
    for pair in filter(None, text.split(",")):
        key, _, value = pair.partition("=")
        if key in OWN:
            continue
        values[key] = f"{value}u" if key in LENGTHS else value
    return values


def parameters_own(text):
    return dict(pair.partition("=")[::2] for pair in filter(None, text.split(",")) if pair.partition("=")[0] in OWN)


def main(arguments):
    if len(arguments) < 2:
        sys.exit(__doc__)
    layout = pya.Layout()
    layout.dbu = 0.001
    for request in arguments[1:]:
        name, _, rest = request.partition("=")
        device, _, text = rest.partition(":")
        variant = layout.create_cell(device, "SG13_dev", parameters(text))
        if variant is None:
            sys.exit(f"the kit has no PCell {device}")
        cell = layout.create_cell(name)
        own = parameters_own(text)
        turn = int(own.get("turn", 0)) // 90
        if own.get("flip") == "1":
            cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(0, True, 0, 0)))
        elif turn:
            # A turned cell starts at its lower left corner.
            box = variant.bbox().transformed(pya.Trans(turn, False, 0, 0))
            cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(turn, False, -box.left, -box.bottom)))
        else:
            cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)

    # Keep only the named cells, flat, so that Magic reads each one whole.
    wanted = {request.partition("=")[0] for request in arguments[1:]}
    for cell in list(layout.each_cell()):
        if cell.name not in wanted:
            layout.delete_cell(cell.cell_index())
    layout.write(arguments[0])


if __name__ == "__main__":
    main(sys.argv[1:])
