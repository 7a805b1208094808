# ---------------------------------------------------------------------------
# wide_space.py  space beside wide Metal1 to Metal5 lines, both lines wide too
# ---------------------------------------------------------------------------
"""Usage: wide_space.py LAYOUT.gds

Measures the kit's rules M1.e, M1.f, Mn.e and Mn.f on Metal1 to Metal5: the
least space beside a line wider than w, over a parallel run longer than r.
The kit's KLayout deck takes a line's wide part and checks its separation
from the whole metal, which reports a narrow line beside a wide one but, in
every case run through it, no space between two lines that are both wide
(two wide Metal2 lines 0.23 um apart pass it). This check takes the space
between any two edges of the metal where one of them bounds a wide part.
Each rule's values come from the kit's own table. Prints one line a rule
and exits 1 when any space is short.
"""

import json
import os
import sys

import klayout.db as db

TABLE = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                     "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
METALS = [("M1", "Metal1", 8), ("M2", "Metal2", 10), ("M3", "Metal3", 30),
          ("M4", "Metal4", 50), ("M5", "Metal5", 67)]


def rules():
    """(rule name, layer name, GDS layer, space, width, run) from the kit's table."""
    with open(TABLE) as table:
        values = json.load(table)["drc_rules"]
    for short, name, layer in METALS:
        key = "M1" if short == "M1" else "Mn"
        for letter in "ef":
            yield (f"{short}.{letter}", name, layer, float(values[f"{key}_{letter}"]),
                   float(values[f"{key}_{letter}_w"]), float(values[f"{key}_{letter}_cr"]))


def short_spaces(layout, layer, space, width, run):
    """Edge pairs closer than space, over more than run, with one edge on a wide part."""
    dbu = layout.dbu
    index = layout.find_layer(layer, 0)
    if index is None:
        return []
    metal = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    edges = metal.edges()
    pairs = (wide.edges() & edges).separation_check(
        edges, round(space / dbu), False, db.Metrics.Euclidian, None,
        round(run / dbu) + 1, None)
    # two wide lines give each pair twice, once from either side
    unique = {}
    for pair in pairs.each():
        key = tuple(sorted(tuple(sorted(((e.p1.x, e.p1.y), (e.p2.x, e.p2.y))))
                           for e in (pair.first, pair.second)))
        unique[key] = pair
    return sorted((pair.bbox().center().to_dtype(dbu) for pair in unique.values()),
                  key=lambda p: (p.y, p.x))


def main(path):
    layout = db.Layout()
    layout.read(path)
    short = 0
    for rule, name, layer, space, width, run in rules():
        places = short_spaces(layout, layer, space, width, run)
        short += len(places)
        where = ", ".join(f"({p.x:g}, {p.y:g})" for p in places[:3])
        more = f" and {len(places) - 3} more" if len(places) > 3 else ""
        print(f"{rule}: {len(places)} spaces under {space:g} um beside a {name} line wider "
              f"than {width:g} um over more than {run:g} um" + (f", at {where}{more}" if places else ""))
    return 1 if short else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
