# Latch-up tie distance and wide-metal spacing

import argparse
import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_layers import KitError, kit_layers  # noqa: E402

TIE_REACH_UM = 20.0

# (layers, width above which a line is wide, least parallel run, least space), all in um
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mx.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mx.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


def stop(message):
    """Exit with status 2. KLayout turns a SystemExit that carries text into status 0."""
    print(f"rules: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, top_name):
    if not os.path.isfile(path):
        stop(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        stop(f"{path} can't be read: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            stop(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            stop(f"{path} has {len(tops)} top cells; name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, layers, name):
    number, datatype = layers[f"{name}.drawing"]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merged_semantics = True
    return found.merged()


def tie_distance(layout, top, layers):
    """LU.b: every part of an N+ active outside an NWell lies within 20 um of a substrate tie."""
    dbu = layout.dbu
    active = region(layout, top, layers, "Activ")
    plus = region(layout, top, layers, "pSD")
    well = region(layout, top, layers, "NWell")
    contacts = region(layout, top, layers, "Cont")
    n_active = active - plus - well
    ties = ((active & plus) - well).interacting(contacts)
    print(f"rules: LU.b: {n_active.count()} N+ actives outside NWell, {ties.count()} substrate ties")
    if n_active.is_empty():
        return []
    if ties.is_empty():
        print("rules: LU.b: FAIL, no substrate tie")
        return ["LU.b"]

    def reached(reach_um):
        return n_active - ties.sized(int(round(reach_um / dbu)))

    # Farthest N+ point from a tie, to 0.05 um
    low, high = 0.0, TIE_REACH_UM
    while not reached(high).is_empty() and high < 1000:
        low, high = high, high * 2
    while high - low > 0.05:
        middle = (low + high) / 2
        low, high = (middle, high) if not reached(middle).is_empty() else (low, middle)
    outside = reached(TIE_REACH_UM)
    verdict = "pass" if outside.is_empty() else f"FAIL, {outside.count()} areas beyond it, first at {outside.bbox().to_dtype(dbu).center()}"
    print(f"rules: LU.b: farthest N+ active point {high:.2f} um from a tie (at most {TIE_REACH_UM:g}): {verdict}")
    return [] if outside.is_empty() else ["LU.b"]


def wide_spacing(layout, top, layers, rule, metals, width_um, run_um, space_um):
    """Space beside lines wider than width_um, over a parallel run longer than run_um."""
    dbu = layout.dbu
    failed, nearest = [], None
    for metal in metals:
        shapes = region(layout, top, layers, metal)
        half = int(round(width_um / dbu)) // 2 + 1
        wide = shapes.sized(-half).sized(half) & shapes
        if wide.is_empty():
            continue
        wide_edges = wide.edges() & shapes.edges()

        # Pairs closer than twice the limit, kept when one side is a wide line's edge
        pairs = shapes.space_check(int(round(2 * space_um / dbu)), False, db.Metrics.Projection, None, None, None)
        for pair in pairs.each():
            run = min(pair.first.length(), pair.second.length()) * dbu
            beside = any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second))
            if run <= run_um or not beside:
                continue
            distance = pair.distance() * dbu
            if nearest is None or distance < nearest[0]:
                nearest = (distance, metal)
            if distance < space_um - 1e-6:
                failed.append((metal, distance, pair.bbox().to_dtype(dbu).center()))
    scope = "/".join(metals) if len(metals) < 3 else f"{metals[0]} to {metals[-1]}"
    found = f"nearest {nearest[0]:.3f} um on {nearest[1]}" if nearest else f"nothing within {2 * space_um:g} um"
    verdict = "pass" if not failed else f"FAIL, {len(failed)} spaces, first {failed[0][1]:.3f} um on {failed[0][0]} at {failed[0][2]}"
    print(f"rules: {rule}: {scope}, beside lines wider than {width_um:g} um over runs above {run_um:g} um, "
          f"{found} (at least {space_um:g}): {verdict}")
    return [rule] if failed else []


def arguments():
    """From klayout -b -r rules.py -rd gds=FILE [-rd top=CELL], or from the command line."""
    given = globals()
    if "gds" in given:
        return argparse.Namespace(gds=given["gds"], top=given.get("top"), layers=given.get("layers"))
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    parser.add_argument("--layers", help="the kit's layer properties file (default: from PDK_ROOT)")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        layers = kit_layers(options.layers)
    except KitError as error:
        stop(error)
    layout, top = load(options.gds, options.top)
    print(f"rules: checking {top.name} in {options.gds}")
    failed = tie_distance(layout, top, layers)
    for rule, metals, width, run, space in WIDE_RULES:
        failed += wide_spacing(layout, top, layers, rule, metals, width, run, space)
    if failed:
        print(f"rules: FAIL: {', '.join(failed)}")
        return 1
    print("rules: all rules pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
