# Column slice layout

import os
import statistics
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_layers import KitError, kit_layers  # noqa: E402

OUTPUT = os.environ.get("COLSLICE_GDS", "build/layout/colslice.gds")
WORDS = 16

# Device rows: (name, kind, w um, l um, drain, gate, source), or a tie ("ptap", net) or
# ("ntap", net). Devices are placed left to right with the source on the left. NMOS
# bodies go to VSS and PMOS bodies to VDD, as in every schematic of the slice.
BITCELL = [
    ("ptap", "VSS"),
    ("XAXL", "nmos", 0.3, 0.13, "Q", "WL", "BL"),
    ("XPDL", "nmos", 0.6, 0.13, "Q", "QB", "VSS"),
    ("ntap", "VDD"),
    ("XPUL", "pmos", 0.15, 0.2, "Q", "QB", "VDD"),
    ("XPUR", "pmos", 0.15, 0.2, "QB", "Q", "VDD"),
    ("XPDR", "nmos", 0.6, 0.13, "QB", "Q", "VSS"),
    ("XAXR", "nmos", 0.3, 0.13, "BLB", "WL", "QB"),
]

PRECHARGE = [[
    ("ntap", "VDD"),
    ("XPL", "pmos", 1.0, 0.13, "BL", "PRE_N", "VDD"),
    ("XEQ", "pmos", 0.5, 0.13, "BLB", "PRE_N", "BL"),
    ("XPR", "pmos", 1.0, 0.13, "BLB", "PRE_N", "VDD"),
]]

WRITE_DRIVER = [[
    ("ptap", "VSS"),
    ("XNLE", "nmos", 1.5, 0.13, "NL", "WEN", "BL"),
    ("XNL", "nmos", 1.5, 0.13, "NL", "DB", "VSS"),
    ("XIN2", "nmos", 0.3, 0.13, "DB", "D", "VSS"),
    ("XIW2", "nmos", 0.3, 0.13, "WENB", "WEN", "VSS"),
    ("XNR", "nmos", 1.5, 0.13, "NR", "D", "VSS"),
    ("XNRE", "nmos", 1.5, 0.13, "BLB", "WEN", "NR"),
    ("ptap", "VSS"),
], [
    ("ntap", "VDD"),
    ("XPXL", "pmos", 0.5, 0.13, "BL", "BLB", "PL"),
    ("XPEL", "pmos", 0.5, 0.13, "PL", "WENB", "VDD"),
    ("XIN", "pmos", 0.6, 0.13, "DB", "D", "VDD"),
    ("XIW", "pmos", 0.6, 0.13, "WENB", "WEN", "VDD"),
    ("XPER", "pmos", 0.5, 0.13, "PR", "WENB", "VDD"),
    ("XPXR", "pmos", 0.5, 0.13, "BLB", "BL", "PR"),
    ("ntap", "VDD"),
]]

# Sense amplifier, from xschem/sense_amp.sch, in six rows from the bottom. Each row is the
# mirror image of itself about the bitline spines' middle, so the right-hand devices list
# their source first. The input pairs keep one orientation and sit between dummies of their
# own size (D*), which the LVS drops. XB1 and XB2 share one orientation too. The inverters
# after each first-stage node sit at the ends of that stage's own two rows, and the two
# output gates fill the middle rows.
SENSE_AMP = [[
    ("ntap", "VDD"),
    ("XIP1TP", "pmos", 0.9, 0.13, "P1T", "P1B", "VDD"),
    ("XIP1P", "pmos", 0.9, 0.13, "VDD", "P1", "P1B"),
    ("XQC1", "pmos", 2.0, 0.13, "F1", "SAE_N", "VDD"),
    ("XQB1", "pmos", 2.0, 0.13, "E1", "P2", "F1"),
    ("DQA1", "pmos", 2.0, 0.5, "VDD", "VDD", "VDD"),
    ("XQA1", "pmos", 2.0, 0.5, "P1", "BL", "E1"),
    ("XQA2", "pmos", 2.0, 0.5, "P2", "BLB", "E2"),
    ("DQA2", "pmos", 2.0, 0.5, "VDD", "VDD", "VDD"),
    ("XQB2", "pmos", 2.0, 0.13, "F2", "P1", "E2"),
    ("XQC2", "pmos", 2.0, 0.13, "VDD", "SAE_N", "F2"),
    ("XIP2P", "pmos", 0.9, 0.13, "P2B", "P2", "VDD"),
    ("XIP2TP", "pmos", 0.9, 0.13, "VDD", "P2B", "P2T"),
    ("ntap", "VDD"),
], [
    ("ptap", "VSS"),
    ("XIP1TN", "nmos", 0.45, 0.13, "P1T", "P1B", "VSS"),
    ("XIP1N", "nmos", 1.35, 0.13, "VSS", "P1", "P1B"),
    ("XMC1", "nmos", 0.3, 0.13, "P1", "SAE_N", "VSS"),
    ("XMB1", "nmos", 0.3, 1.0, "VSS", "P2", "P1"),
    ("XNR1", "nmos", 0.3, 0.13, "E1", "SAE_N", "VSS"),
    ("DMA1", "nmos", 0.15, 1.0, "VSS", "VSS", "VSS"),
    ("XMA1", "nmos", 0.15, 1.0, "P1", "BL", "VSS"),
    ("XMA2", "nmos", 0.15, 1.0, "P2", "BLB", "VSS"),
    ("DMA2", "nmos", 0.15, 1.0, "VSS", "VSS", "VSS"),
    ("XNR2", "nmos", 0.3, 0.13, "VSS", "SAE_N", "E2"),
    ("XMB2", "nmos", 0.3, 1.0, "P2", "P1", "VSS"),
    ("XMC2", "nmos", 0.3, 0.13, "VSS", "SAE_N", "P2"),
    ("XIP2N", "nmos", 1.35, 0.13, "P2B", "P2", "VSS"),
    ("XIP2TN", "nmos", 0.45, 0.13, "VSS", "P2B", "P2T"),
    ("ptap", "VSS"),
], [
    ("ptap", "VSS"),
    ("XS1B", "nmos", 2.0, 0.13, "S1", "N2T", "VSS"),
    ("XS1A", "nmos", 2.0, 0.13, "QB", "N1B", "S1"),
    ("XS2A", "nmos", 2.0, 0.13, "S2", "P2T", "QB"),
    ("XS2B", "nmos", 2.0, 0.13, "VSS", "P1B", "S2"),
    ("XSQ", "nmos", 0.3, 0.13, "QB", "QL", "VSS"),
    ("ptap", "VSS"),
    ("XON", "nmos", 1.5, 0.13, "Q", "QB", "VSS"),
    ("ptap", "VSS"),
    ("XRQ", "nmos", 0.3, 0.13, "VSS", "QB", "QL"),
    ("XR2B", "nmos", 2.0, 0.13, "R2", "P2B", "VSS"),
    ("XR2A", "nmos", 2.0, 0.13, "QL", "P1T", "R2"),
    ("XR1A", "nmos", 2.0, 0.13, "R1", "N2B", "QL"),
    ("XR1B", "nmos", 2.0, 0.13, "VSS", "N1T", "R1"),
    ("ptap", "VSS"),
], [
    ("ntap", "VDD"),
    ("XT2A", "pmos", 3.0, 0.13, "T1", "P2T", "T2"),
    ("XT1A", "pmos", 3.0, 0.13, "VDD", "N1B", "T1"),
    ("XT1B", "pmos", 3.0, 0.13, "T1", "N2T", "VDD"),
    ("XT2B", "pmos", 3.0, 0.13, "T2", "P1B", "T1"),
    ("XTQ", "pmos", 3.0, 0.13, "QB", "QL", "T2"),
    ("ntap", "VDD"),
    ("XOP", "pmos", 3.0, 0.13, "Q", "QB", "VDD"),
    ("ntap", "VDD"),
    ("XUQ", "pmos", 3.0, 0.13, "U2", "QB", "QL"),
    ("XU2B", "pmos", 3.0, 0.13, "U1", "P2B", "U2"),
    ("XU1B", "pmos", 3.0, 0.13, "VDD", "N1T", "U1"),
    ("XU1A", "pmos", 3.0, 0.13, "U1", "N2B", "VDD"),
    ("XU2A", "pmos", 3.0, 0.13, "U2", "P1T", "U1"),
    ("ntap", "VDD"),
], [
    ("ntap", "VDD"),
    ("XIN1TP", "pmos", 0.9, 0.13, "N1T", "N1B", "VDD"),
    ("XIN1P", "pmos", 2.7, 0.13, "VDD", "N1", "N1B"),
    ("XPC1", "pmos", 0.3, 0.13, "N1", "SAE", "VDD"),
    ("XPB1", "pmos", 2.8, 0.2, "VDD", "N2", "N1"),
    ("DPA1", "pmos", 0.15, 1.0, "VDD", "VDD", "VDD"),
    ("XPA1", "pmos", 0.15, 1.0, "N1", "BL", "VDD"),
    ("XPA2", "pmos", 0.15, 1.0, "N2", "BLB", "VDD"),
    ("DPA2", "pmos", 0.15, 1.0, "VDD", "VDD", "VDD"),
    ("XPB2", "pmos", 2.8, 0.2, "N2", "N1", "VDD"),
    ("XPC2", "pmos", 0.3, 0.13, "VDD", "SAE", "N2"),
    ("XIN2P", "pmos", 2.7, 0.13, "N2B", "N2", "VDD"),
    ("XIN2TP", "pmos", 0.9, 0.13, "VDD", "N2B", "N2T"),
    ("ntap", "VDD"),
], [
    ("ptap", "VSS"),
    ("XIN1TN", "nmos", 0.45, 0.13, "N1T", "N1B", "VSS"),
    ("XIN1N", "nmos", 0.45, 0.13, "VSS", "N1", "N1B"),
    ("XC1", "nmos", 4.0, 0.24, "TAIL", "SAE", "VSS"),
    ("XB1", "nmos", 4.0, 0.4, "B1", "N2", "N1"),
    ("DA1", "nmos", 2.0, 0.6, "VSS", "VSS", "VSS"),
    ("XA1", "nmos", 2.0, 0.6, "B1", "BL", "TAIL"),
    ("XA2", "nmos", 2.0, 0.6, "B2", "BLB", "TAIL"),
    ("DA2", "nmos", 2.0, 0.6, "VSS", "VSS", "VSS"),
    ("XB2", "nmos", 4.0, 0.4, "B2", "N1", "N2"),
    ("XC2", "nmos", 4.0, 0.24, "VSS", "SAE", "TAIL"),
    ("XIN2N", "nmos", 0.45, 0.13, "N2B", "N2", "VSS"),
    ("XIN2TN", "nmos", 0.45, 0.13, "VSS", "N2B", "N2T"),
    ("ptap", "VSS"),
]]

# Nets of the two halves, whose risers and tracks mirror each other
MIRRORED = [("BL", "BLB"), ("xsa_N1", "xsa_N2"), ("xsa_P1", "xsa_P2"), ("xsa_N1B", "xsa_N2B"),
            ("xsa_N1T", "xsa_N2T"), ("xsa_P1B", "xsa_P2B"), ("xsa_P1T", "xsa_P2T"), ("xsa_B1", "xsa_B2"),
            ("xsa_E1", "xsa_E2"), ("xsa_F1", "xsa_F2"), ("xsa_QB", "xsa_QL"),
            ("xsa_T1", "xsa_U1"), ("xsa_T2", "xsa_U2"), ("xsa_S1", "xsa_R1"), ("xsa_S2", "xsa_R2"),
            ("xwd_NL", "xwd_NR"), ("xwd_PL", "xwd_PR")]
MIRROR = dict(MIRRORED) | {b: a for a, b in MIRRORED}

# Periphery blocks from the bottom up: (prefix of inner nets, rows)
PERIPHERY = [("xsa", SENSE_AMP), ("xwd", WRITE_DRIVER), ("xpre", PRECHARGE)]
PORTS = ["SAE", "SAE_N", "Q", "WEN", "D", "PRE_N"]
SUPPLIES = {"VDD": (-3.0, 1.0), "VSS": (-4.6, 1.0)}   # Metal4 spines left of the rows: x, width
SENSE_SUPPLIES = {"VDD": -8.8, "VSS": -10.4}          # the same spines under the sense amplifier
PORT_X = -6.2                                         # first port riser, then one every 0.8 um

# Grid in nm
PITCH = 600           # Metal2 stubs and Metal3 tracks
WIRE = 200            # the narrowest Metal2 to Metal4, which keeps the coupling between tracks low
END = 150             # wire end past a via centre, for the 0.05 um end enclosure
JOG = (-510, -190)    # Metal1 jog below a device, where its source and drain via sits
GATE_RISE = 380       # gate contact centre above the active, clear of the source and drain Metal1
MARGIN = 1000         # row edge to its nearest shape
CELL_MARGIN = 500     # the same in the bitcell, whose height sets the bitline length
RISER_SPACE = 900     # centre to centre of Metal4 risers and spines
SENSE_PITCH = 900     # Metal3 tracks over the sense amplifier, wider to cut the coupling of its inner nets
HIGH_JOG = 1.0        # device width in um from which the source and drain vias sit at the top

# Tie actives (w, l) in nm. These are the smallest that meet the kit's active and pSD
# areas (Act.d, pSD.k) and its nBuLay width (NBL.a), which the ntap1 PCell draws.
TIES = {"ptap": (400, 600), "ntap": (1000, 600)}
GLOBAL = {"BL", "BLB", "VDD", "VSS", *PORTS}


def nm(value):
    return int(round(value * 1000))


class Drawer:
    def __init__(self, layout):
        self.layout = layout
        layers = kit_layers()
        self.index = {name: layout.layer(*layers[name]) for name in layers
                      if name.split(".")[1] in ("drawing", "text")}
        self.pcells = {}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer + ".drawing"]).insert(pya.Box(left, bottom, right, top))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.index[layer + ".text"]).insert(pya.Text(text, pya.Trans(x, y)))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise KitError(f"the kit has no PCell {kind}; is KLAYOUT_PATH set?")
            self.pcells[key] = cell
        return self.pcells[key]

    def device(self, entry):
        return self.pcell(entry[1], w=f"{entry[2]:g}u", l=f"{entry[3]:g}u", ng="1")

    def boxes(self, cell, layer):
        return [shape.box for shape in cell.shapes(self.index[layer + ".drawing"]).each() if shape.is_box()]

    def via1(self, cell, x, y):
        self.square(cell, "Metal1", x, y, 320)
        self.square(cell, "Via1", x, y, 190)

    def stack(self, cell, x, y):
        """Via1 pad up to Metal4, where a spine passes right over a terminal."""
        for metal, via in (("Metal2", "Via2"), ("Metal3", "Via3")):
            self.square(cell, metal, x, y, 400)
            self.square(cell, via, x, y, 190)


class Row:
    """One row of devices in its own cell, with Metal3 tracks above it."""

    def __init__(self, drawer, name, table, scope, centre=None):
        self.drawer, self.cell, self.table = drawer, drawer.layout.create_cell(name), table
        self.terminals = {}    # net: [(x, y)], in the row's own coordinates
        self.place(scope)

        # Put the row's middle on the given x, the bitline spines' middle
        self.shift = 0
        if centre is not None:
            xs = [x for points in self.terminals.values() for x, _ in points]
            self.shift = (centre - (min(xs) + max(xs)) // 2) // 10 * 10

    @staticmethod
    def net(name, scope):
        return name if name in GLOBAL else f"{scope}_{name}"

    def add(self, net, x, y, scope):
        self.terminals.setdefault(self.net(net, scope), []).append((x, y))

    def place(self, scope):
        drawer, cell = self.drawer, self.cell
        cursor, self.top, wells, in_well = 0, 0, [], False
        self.joined, last_drain = set(), None
        for entry in self.table:
            well_entry = entry[0] == "ntap" or entry[1] == "pmos"

            # Join a source to the drain just left of it when both are on one net
            high = entry[0] not in TIES and entry[2] >= HIGH_JOG
            joined = (last_drain is not None and well_entry == in_well and entry[0] not in TIES
                      and not entry[0].startswith("D") and entry[6] == last_drain[0] and high == last_drain[2])
            if joined:
                self.joined.add(self.net(entry[6], scope))

                # Place equal widths 0.7 um apart and fill the pSD gap between them. Unequal
                # widths keep their spacing and get a Metal1 bridge, because their pSD would
                # leave a notch under pSD.b.
                if entry[2] == last_drain[3]:
                    cursor = last_drain[1]
                    if entry[1] == "pmos":
                        select = drawer.device(entry).bbox_per_layer(drawer.index["pSD.drawing"])
                        drawer.box(cell, "pSD", cursor - 350, select.bottom, cursor + 350, select.top)
                else:
                    drawer.box(cell, "Metal1", last_drain[1], last_drain[4][0], last_drain[1] + PITCH, last_drain[4][1])
            last_drain = None

            # Leave room where the row enters or leaves a well
            if well_entry != in_well and cursor:
                cursor += PITCH
            if well_entry and not in_well:
                wells.append([])
            in_well = well_entry

            if entry[0] in TIES:
                kind, net = entry
                width, height = TIES[kind]
                tie = drawer.pcell(f"{kind}1", w=f"{width / 1000:g}u", l=f"{height / 1000:g}u")
                cursor += (width - PITCH // 2) // 2
                cell.insert(pya.CellInstArray(tie.cell_index(), pya.Trans(cursor - width // 2, 0)))
                self.add(net, cursor, height // 2, scope)
                if kind == "ntap":
                    wells[-1] += [cursor - width // 2 - 240, cursor + width // 2 + 240]
                cursor += PITCH + (width - PITCH // 2) // 2
                continue

            device = drawer.device(entry)
            metals = sorted(drawer.boxes(device, "Metal1"), key=lambda box: box.center().x)
            left, right = metals[0], metals[-1]
            poly = drawer.boxes(device, "GatPoly")[0]
            active = device.bbox_per_layer(drawer.index["Activ.drawing"])
            origin = cursor - (left.center().x - 350)
            cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(origin, 0)))

            # Source and drain jogs to their vias, below the device or at the top of a wide one,
            # whose stubs then stay short
            source_x, drain_x = origin + left.center().x, origin + right.center().x
            jog = (active.top - 320, active.top) if high else JOG
            via_y = (jog[0] + jog[1]) // 2
            if not high:
                for strip in (left, right):
                    drawer.box(cell, "Metal1", origin + strip.left, JOG[0], origin + strip.right, strip.bottom + 10)
            drawer.box(cell, "Metal1", source_x - 510, jog[0], source_x + 80, jog[1])
            drawer.box(cell, "Metal1", drain_x - 80, jog[0], drain_x + 510, jog[1])
            if not joined:
                self.add(entry[6], source_x - 350, via_y, scope)

            # Gate contact above the active
            gate_x, gate_y = origin + poly.center().x, active.top + GATE_RISE
            drawer.box(cell, "GatPoly", origin + poly.left, poly.top - 10, origin + poly.right, gate_y)
            drawer.square(cell, "GatPoly", gate_x, gate_y, 300)
            drawer.square(cell, "Cont", gate_x, gate_y, 160)
            self.add(entry[5], gate_x, gate_y, scope)
            self.add(entry[4], drain_x + 350, via_y, scope)
            self.top = max(self.top, gate_y + 160)

            if entry[1] == "pmos":
                wells[-1] += [origin + active.left - 310, origin + active.right + 310]
            cursor = drain_x + 350 + PITCH
            if not entry[0].startswith("D"):
                last_drain = (entry[4], drain_x + 350, high, entry[2], jog)

        # One well over each run of PMOS and ntaps
        tall = max([drawer.device(entry).bbox_per_layer(drawer.index["Activ.drawing"]).top
                    for entry in self.table if entry[1] == "pmos"] + [TIES["ntap"][1]])

        # The kit's deck puts nBuLay under a well 3 um or more across. Such a well reaches
        # 1.3 um past its ntaps, so the ntap's own nBuLay lies inside that and leaves no
        # neck under the 1 um width of NBL.a.
        deep = tall + 620 >= 3000
        for edges in wells:
            grow = 1060 if deep else 0
            drawer.box(cell, "NWell", min(edges) - grow, -1300 if deep else -310, max(edges) + grow, tall + 310)

    def route(self, risers, reach, margin=MARGIN, pitch=PITCH):
        """Stubs and tracks. A net's track runs on to its riser, with a via, or to its x in
        reach, where only a label meets it. A bitline terminal right under its spine gets a
        stack of vias instead. Returns {net: track y}."""
        drawer, cell = self.drawer, self.cell
        risers = {net: x - self.shift for net, x in risers.items()}
        reach = {net: x - self.shift for net, x in reach.items()}
        ends_at = risers | reach
        spans = {}
        for net, points in self.terminals.items():
            stacked = [(x, y) for x, y in points if net in ("BL", "BLB") and risers[net] == x]
            stubs = [point for point in points if point not in stacked]
            xs = [x for x, _ in stubs] + ([ends_at[net]] if net in ends_at and stubs else [])
            if len(xs) < 2 and not stacked:
                if net in self.joined:
                    continue
                raise ValueError(f"{net} has one terminal and nowhere to go in {cell.name}")
            for x, y in points:
                drawer.via1(cell, x, y)
            for x, y in stacked:
                drawer.stack(cell, x, y)
            if len(xs) > 1:
                low, high = min(xs), max(xs)
                spans[net] = (low, max(high, low + 450), stubs)   # Metal3 area (M3.d)

        # Pack the tracks, lowest first, where their spans leave a free pitch. Mirrored
        # nets share a level where they can, so their neighbours match.
        self.tracks, levels = {}, []

        def fits(level, low, high):
            return level >= len(levels) or all(high + PITCH <= start or end + PITCH <= low for start, end in levels[level])

        done = set()
        for net in sorted(spans, key=lambda name: spans[name][0]):
            if net in done:
                continue
            group = [net] + [MIRROR[net]] if MIRROR.get(net) in spans and MIRROR[net] not in done else [net]
            if len(group) == 2 and not (spans[group[0]][1] + PITCH <= spans[group[1]][0]
                                        or spans[group[1]][1] + PITCH <= spans[group[0]][0]):
                group = [net]
            level = 0
            while not all(fits(level, *spans[name][:2]) for name in group):
                level += 1
            while len(levels) <= level:
                levels.append([])
            for name in group:
                low, high, stubs = spans[name]
                levels[level].append((low, high))
                done.add(name)
                y = self.top + 450 + level * pitch
                self.tracks[name] = y
                drawer.box(cell, "Metal3", low - END, y - WIRE // 2, high + END, y + WIRE // 2)
                for x, start in stubs:
                    drawer.box(cell, "Metal2", x - WIRE // 2, start - END, x + WIRE // 2, y + END)
                    drawer.square(cell, "Via2", x, y, 190)
                if name in risers:
                    drawer.square(cell, "Via3", risers[name], y, 190)
        ends = levels
        self.bottom = JOG[0] - margin
        self.height = self.top + 450 + (len(ends) - 1) * pitch + END + margin - self.bottom
        return self.tracks


def riser(drawer, cell, x, low, high, width=WIRE):
    reach = max(END, (900 - (high - low)) // 2)
    drawer.box(cell, "Metal4", x - width // 2, low - reach, x + width // 2, high + reach)


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    drawer = Drawer(layout)
    top = layout.create_cell("colslice")

    # Bitcell, with its bitlines on spines right over the access devices
    bitcell = Row(drawer, "bitcell", BITCELL, "xcell")
    risers = {net: nm(x) for net, (x, _) in SUPPLIES.items()}
    risers |= {"BL": bitcell.terminals["BL"][0][0], "BLB": bitcell.terminals["BLB"][0][0]}
    ports = {port: nm(PORT_X) - index * 800 for index, port in enumerate(PORTS)}
    bitcell.route(risers, {"xcell_WL": nm(PORT_X)}, CELL_MARGIN)

    # Periphery rows, and a riser for every inner net that several rows share
    middle = (risers["BL"] + risers["BLB"]) // 2
    rows = [Row(drawer, f"{prefix}_row{index}", table, prefix, middle)
            for prefix, block in PERIPHERY for index, table in enumerate(block)]
    everywhere, sense = (0, len(rows)), len(SENSE_AMP)
    taken = [(x, (sense, len(rows)) if net in SUPPLIES else everywhere)
             for net, x in list(risers.items()) + list(ports.items())]
    taken += [(nm(x), (0, sense - 1)) for x in SENSE_SUPPLIES.values()]
    shared = {}
    for index, row in enumerate(rows):
        for net in row.terminals:
            shared.setdefault(net, []).append(index)
    inner = {}

    # Risers may share an x where the rows they join do not overlap
    def free(x, span):
        return all(abs(x - other) >= RISER_SPACE or span[1] < low or high < span[0]
                   for other, (low, high) in taken)

    for net, users in sorted(shared.items()):
        if net in GLOBAL or len(users) < 2 or net in inner:
            continue
        span = (min(users), max(users))
        median = int(statistics.median(x + rows[index].shift for index in users for x, _ in rows[index].terminals[net]))
        mirror = MIRROR.get(net) if len(shared.get(MIRROR.get(net), [])) > 1 else None
        if mirror:
            # Both risers at the same distance from the middle
            side = 1 if median >= middle else -1
            distance = max(PITCH, abs(median - middle) // PITCH * PITCH)
            step = 0
            while not (free(middle + side * distance, span) and free(middle - side * distance, span)):
                step += 1
                distance = max(PITCH, distance + PITCH * step * (-1) ** step)
            inner[net], inner[mirror] = middle + side * distance, middle - side * distance
            taken += [(inner[net], span), (inner[mirror], span)]
            continue
        x, step = median // PITCH * PITCH, 0
        while not free(x, span):
            step += 1
            x += PITCH * step * (-1) ** step
        inner[net] = x
        taken.append((x, span))
    lone = {port: x for port, x in ports.items() if len([row for row in rows if port in row.terminals]) < 2}
    moved = {net: nm(x) for net, x in SENSE_SUPPLIES.items()}
    for index, row in enumerate(rows):
        row.route(risers | inner | {port: x for port, x in ports.items() if port not in lone}
                  | (moved if index < sense else {}), lone, pitch=SENSE_PITCH if index < sense else PITCH)

    # Stack the rows, then the array
    y, placed = 0, []
    for row in rows:
        shift = y - row.bottom
        top.insert(pya.CellInstArray(row.cell.cell_index(), pya.Trans(row.shift, shift)))
        placed.append((row, shift))
        y += row.height
    array_bottom = y
    for word in range(WORDS):
        shift = array_bottom - bitcell.bottom + word * bitcell.height
        top.insert(pya.CellInstArray(bitcell.cell.cell_index(), pya.Trans(0, shift)))
        drawer.label(top, "Metal3", f"WL{word}", nm(PORT_X), bitcell.tracks["xcell_WL"] + shift)
    riser(drawer, bitcell.cell, risers["BL"], bitcell.bottom + END, bitcell.bottom + bitcell.height - END)
    riser(drawer, bitcell.cell, risers["BLB"], bitcell.bottom + END, bitcell.bottom + bitcell.height - END)
    for net, (x, width) in SUPPLIES.items():
        riser(drawer, bitcell.cell, nm(x), bitcell.bottom + END, bitcell.bottom + bitcell.height - END, nm(width))

    # Spines through the periphery, and risers between its rows
    for net, x in risers.items():
        if net not in SUPPLIES:
            riser(drawer, top, x, END, array_bottom - END)
            drawer.label(top, "Metal4", net, x, array_bottom // 2)

    # Step the supply spines aside on Metal5 above the sense amplifier, whose rows reach
    # further left than the rest. Over its left end they would load its inner nets.
    sense_top = placed[sense][1] + rows[sense].bottom
    for (net, (x, width)), jog in zip(SUPPLIES.items(), (700, -700)):
        old, new, width, y = nm(x), moved[net], nm(width), sense_top + jog
        riser(drawer, top, old, y - width // 2, array_bottom - END, width)
        riser(drawer, top, new, END, y + width // 2, width)
        drawer.box(top, "Metal5", min(old, new) - width // 2, y - width // 2, max(old, new) + width // 2, y + width // 2)
        for via_x in (old, new):
            for dx in (-250, 250):
                for dy in (-250, 250):
                    drawer.square(top, "Via4", via_x + dx, y + dy, 190)
        drawer.label(top, "Metal4", net, old, (sense_top + array_bottom) // 2)
    for net, x in list(inner.items()) + list(ports.items()):
        levels = [row.tracks[net] + shift for row, shift in placed if net in row.tracks]
        if net not in lone:
            riser(drawer, top, x, min(levels), max(levels))
        if net in ports:
            drawer.label(top, "Metal3", net, x, min(levels))

    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"colslice: wrote {OUTPUT}, {box.width():.2f} x {box.height():.2f} um, "
          f"{len(inner)} risers between periphery rows")


main()
