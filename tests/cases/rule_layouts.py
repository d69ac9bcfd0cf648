"""Layouts for the own rule checks"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from kit_layers import kit_layers  # noqa: E402

# The tests import this file for EXPECTED only, so KLayout's module loads on drawing.
db = None

# Case name: rules that must fail in it (none: it must pass)
EXPECTED = {
    "clean": set(),
    "tie_far": {"LU.b"},
    "tie_near": set(),
    "tie_only_well_tap": {"LU.b"},
    "tie_inside_well": {"LU.b"},
    "n_active_in_well": set(),
    "metal1_close": {"M1.e"},
    "metal1_at_limit": set(),
    "metal1_short_run": set(),
    "metal1_run_near_limit": {"M1.e"},
    "metal1_not_wide": set(),
    "metal2_close": {"Mx.e"},
    "metal3_close": {"Mx.e"},
    "metal4_close": {"Mx.e"},
    "metal5_close": {"Mx.e"},
    "metal2_at_limit": set(),
    "metal5_at_limit": set(),
    "metal2_not_wide": set(),
    "metal3_very_wide_close": {"Mx.f"},
    "metal3_very_wide_at_limit": set(),
    "metal3_very_wide_short_run": set(),
    "metal3_almost_very_wide": set(),
    "metal1_very_wide_close": {"Mx.f"},
    "topmetal2_close": {"TM2.bR"},
    "topmetal2_at_limit": set(),
    "topmetal2_short_run": set(),
    "topmetal2_not_wide": set(),
}


class Case:
    def __init__(self, layers):
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, name, left, bottom, right, top):
        index = self.layout.layer(*self.layers[f"{name}.drawing"])
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def n_active(self, x, y, size=1.0):
        self.box("Activ", x, y, x + size, y + size)

    def substrate_tie(self, x, y):
        self.box("Activ", x, y, x + 1.0, y + 1.0)
        self.box("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
        self.box("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def pair(self, metal, width, space, run, neighbour=0.3, x=0.0, y=0.0):
        """A line of the given width, and a narrower one beside it over the given run."""
        length = run + 2.0
        self.box(metal, x, y, x + width, y + length)
        self.box(metal, x + width + space, y + 1.0, x + width + space + neighbour, y + 1.0 + run)


def draw(name, layers):
    case = Case(layers)
    if name == "clean":
        case.n_active(0, 0)
        case.substrate_tie(5, 0)
        case.box("NWell", 30, -2, 40, 8)
        case.n_active(33, 2)
        case.pair("Metal1", 0.5, 0.22, 3.0, y=20)
        for step, metal in enumerate(["Metal2", "Metal3", "Metal4", "Metal5"]):
            case.pair(metal, 0.6, 0.24, 3.0, x=5.0 * step, y=30)
        case.pair("Metal3", 12.0, 0.6, 12.0, neighbour=0.5, y=40)
        case.pair("TopMetal2", 6.0, 5.0, 60.0, neighbour=2.0, y=60)
    elif name == "tie_far":
        case.n_active(0, 0)
        case.substrate_tie(21.0, 0)
    elif name == "tie_near":
        case.n_active(0, 0)
        case.substrate_tie(19.5, 0)
    elif name == "tie_only_well_tap":
        case.n_active(0, 0)
        case.box("NWell", 3, -1, 7, 2)
        case.box("Activ", 4, 0, 5, 1)
        case.box("Cont", 4.42, 0.42, 4.58, 0.58)
    elif name == "tie_inside_well":
        case.n_active(0, 0)
        case.box("NWell", 3, -1, 7, 2)
        case.substrate_tie(4, 0)
    elif name == "n_active_in_well":
        case.substrate_tie(0, 0)
        case.box("NWell", 28, -2, 34, 4)
        case.n_active(30, 0)
    elif name.startswith(("metal", "topmetal")):
        metal, variant = name.split("_", 1)
        metal = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
                 "metal5": "Metal5", "topmetal2": "TopMetal2"}[metal]
        if metal == "TopMetal2":
            width, space, run, neighbour = {"close": (6.0, 4.5, 60.0), "at_limit": (6.0, 5.0, 60.0),
                                            "short_run": (6.0, 4.5, 45.0), "not_wide": (4.5, 4.5, 60.0)}[variant] + (2.0,)
        elif variant.startswith("very_wide") or variant == "almost_very_wide":
            width, space, run, neighbour = {"very_wide_close": (12.0, 0.5, 12.0), "very_wide_at_limit": (12.0, 0.6, 12.0),
                                            "very_wide_short_run": (12.0, 0.5, 9.0),
                                            "almost_very_wide": (9.0, 0.5, 12.0)}[variant] + (0.5,)
        elif metal == "Metal1":
            width, space, run, neighbour = {"close": (0.5, 0.20, 3.0), "at_limit": (0.5, 0.22, 3.0),
                                            "short_run": (0.5, 0.20, 0.9), "run_near_limit": (0.5, 0.20, 1.8),
                                            "not_wide": (0.3, 0.20, 3.0)}[variant] + (0.3,)
        else:
            width, space, run, neighbour = {"close": (0.6, 0.22, 3.0), "at_limit": (0.6, 0.24, 3.0),
                                            "not_wide": (0.39, 0.22, 3.0)}[variant] + (0.3,)
        case.pair(metal, width, space, run, neighbour)
    else:
        raise KeyError(name)
    return case.layout


def write_layouts(folder, layers=None):
    """Write every case as NAME.gds in folder; return {name: path}."""
    global db
    try:
        import klayout.db as db
    except ImportError:
        import pya as db
    layers = layers or kit_layers()
    paths = {}
    for name in EXPECTED:
        path = Path(folder) / f"{name}.gds"
        draw(name, layers).write(str(path))
        paths[name] = path
    return paths


# Run as klayout -b -r rule_layouts.py -rd folder=FOLDER
if __name__ == "__main__":
    for name, path in write_layouts(globals().get("folder", ".")).items():
        print(f"rule_layouts: wrote {path}")
