"""Wide-line spacing of the drawn cells: the kit's rules M1.e, M1.f, Mn.e and Mn.f, which ask for
more space beside a line wider than a bound over a parallel run longer than a bound.

The kit's KLayout deck checks these rules as a separation between the metal and its own sized
copy, and with shielding on that finds no pair where the two lines' facing edges are the copy's
own, so two lines 0.2 um apart pass its M1.e. Here each pair of facing edges is measured with
shielding off, and a pair counts when one of its lines is wider than the bound. The bounds and
spaces are the kit's own rule values, which its deck reads from the same file.

Usage: widespace.py CELL.gds [...]; prints one line for each cell and rule and a line for each
place, and exits 1 on any violation or an unreadable file.
"""

import json
import os
import pathlib
import sys

import klayout.db as db

KIT_RULES = (
    pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
)

# rule name, its key in the kit's rule values, GDS layer
RULES = (
    ("M1.e", "M1_e", (8, 0)),
    ("M1.f", "M1_f", (8, 0)),
    ("M2.e", "Mn_e", (10, 0)),
    ("M2.f", "Mn_f", (10, 0)),
    ("M3.e", "Mn_e", (30, 0)),
    ("M3.f", "Mn_f", (30, 0)),
    ("M4.e", "Mn_e", (50, 0)),
    ("M4.f", "Mn_f", (50, 0)),
    ("M5.e", "Mn_e", (67, 0)),
    ("M5.f", "Mn_f", (67, 0)),
)


class SpaceError(RuntimeError):
    pass


def kit_values(path=KIT_RULES):
    """Space, wider-than bound and run bound (um) of each rule key, as the kit's deck reads them."""
    path = pathlib.Path(path)
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SpaceError(f"{path}: no rule values ({error})") from None
    table = {}
    for key in {key for _, key, _ in RULES}:
        try:
            table[key] = tuple(float(values[key + suffix]) for suffix in ("", "_w", "_cr"))
        except (KeyError, TypeError, ValueError):
            raise SpaceError(f"{path}: {key}, {key}_w or {key}_cr missing or not a number") from None
    return table


def top_cell(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpaceError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpaceError(f"{path}: unreadable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SpaceError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def violations(layout, cell, layer, wider, run, space):
    """Centres (um) of the places where a line wider than `wider` lies less than `space` from
    another line over a run longer than `run`."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    dbu = layout.dbu
    units = lambda value: int(round(value / dbu))
    metal = db.Region(cell.begin_shapes_rec(index)).merged()

    # a line is wide where an erosion by half the bound leaves something
    wide = metal.sized(-units(wider / 2)).sized(units(wider / 2))
    if wide.is_empty():
        return []
    pairs = metal.separation_check(
        wide, units(space), False, db.Metrics.Projection, None, units(run) + 1, None, False
    )

    # the wide part's own edges face their line at zero distance
    places = set()
    for pair in pairs.each():
        if pair.distance() == 0:
            continue
        box = pair.bbox().to_dtype(dbu)
        places.add((round(box.center().x, 3), round(box.center().y, 3)))
    return sorted(places)


def check(path, values=None):
    values = values or kit_values()
    layout, cell = top_cell(path)
    found = {}
    for name, key, layer in RULES:
        space, wider, run = values[key]
        found[name] = violations(layout, cell, layer, wider, run, space)
    return cell.name, found


def main(paths):
    if not paths:
        print("usage: widespace.py CELL.gds [...]", file=sys.stderr)
        return 2
    try:
        values = kit_values()
    except SpaceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    status = 0
    for path in paths:
        try:
            name, found = check(path, values)
        except SpaceError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        for rule, places in found.items():
            print(f"{name} {rule} {len(places)}")
            for x, y in places:
                print(f"  {name} {rule} at ({x:.3f}, {y:.3f})")
            if places:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
