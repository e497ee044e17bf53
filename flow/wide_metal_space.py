"""Spacing beside wide metal in a drawn cell: the kit's rules M1.e, M1.f, Mn.e and Mn.f.

Usage: $PYTHON_EXE flow/wide_metal_space.py GDS [GDS ...]

Each rule sets a larger space between two lines of one metal where at least one of them is wider than a width and
the two run side by side for more than a length. The kit's KLayout deck checks each as a separation between the
metal and the metal's own wide part, with KLayout's default shielding, and each wide line's own edge lies on the
wide part's edge; on dl_core's Metal3 stripes set 0.22 um apart that separation found none of the 24 places that
it finds with shielding off (doc/notes/wide-metal-space.rst). This check makes the same separation with shielding
off, with the values read from the deck's own rule table.

Prints one line for each rule on each cell, with the places it finds (the centre of each pair of facing edges, in
um), and exits 1 if any rule finds a place, or 2 if it can't run (a missing file or rule, or a layout it can't
read).
"""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

RULE_TABLE = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# the metals' drawing layers, as in the deck's layers_def.drc
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}


def rules(table):
    """(name, metal, space, width, run) in um for M1.e, M1.f and Mn.e, Mn.f on Metal2 to Metal5."""
    found = []
    for metal in METALS:
        prefix = "M1" if metal == "Metal1" else "Mn"
        for letter in "ef":
            key = f"{prefix}_{letter}"
            space, width, run = (float(table[key + suffix]) for suffix in ("", "_w", "_cr"))
            found.append((f"M{metal[-1]}.{letter}", metal, space, width, run))
    return found


def places(region, dbu, space, width, run):
    """Centres of the pairs of facing edges closer than space, beside a part wider than width, over more than run."""
    half = round(width / 2 / dbu)
    wide = region.sized(-half).sized(half)
    pairs = region.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                    round(run / dbu) + 1, None, False)
    # a pair of two wide lines is found from each side: keep it once, as the set of its two edges
    found = {frozenset(frozenset((e.p1, e.p2)) for e in (pair.first, pair.second)) for pair in pairs.each()}
    centres = []
    for edges in found:
        points = [point for edge in edges for point in edge]
        centres.append((sum(p.x for p in points) * dbu / 4, sum(p.y for p in points) * dbu / 4))
    return sorted(centres)

def check(path, table):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    total = 0
    for name, metal, space, width, run in rules(table):
        index = layout.find_layer(*METALS[metal])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        found = places(region, layout.dbu, space, width, run)
        total += len(found)
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in found[:5])
        more = f" and {len(found) - 5} more" if len(found) > 5 else ""
        print(f"{top.name} {name}: {len(found)} places with less than {space:g} um beside {metal} wider than "
              f"{width:g} um over more than {run:g} um" + (f": {shown}{more}" if found else ""))
    return total


def main(paths):
    if not paths:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        table = json.loads((Path(os.environ["PDK_ROOT"]) / RULE_TABLE).read_text())["drc_rules"]
        total = 0
        for path in paths:
            if not Path(path).is_file():
                raise FileNotFoundError(f"no layout at {path}")
            total += check(Path(path), table)
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"wide_metal_space: can't check: {error!r}", file=sys.stderr)
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
