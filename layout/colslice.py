# Column slice layout

import os
import re
import statistics
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit_layers import KitError, kit_layers  # noqa: E402

OUTPUT = os.environ.get("COLSLICE_GDS", "build/layout/colslice.gds")
AMPLIFIER_OUTPUT = os.environ.get("SENSE_AMP_GDS", os.path.join(os.path.dirname(OUTPUT) or ".", "sense_amp.gds"))
AMPLIFIER_SCHEMATIC = os.environ.get("SENSE_AMP_SCH", "xschem/sense_amp.sch")
WORDS = 16

# Device rows: (name, kind, w um, l um, drain, gate, source), or a tie ("ptap", net) or
# ("ntap", net). Devices are placed left to right with the source on the left. NMOS
# bodies go to VSS and PMOS bodies to VDD, as in every schematic of the slice.
BITCELL = [
    ("ptap", "VSS"),
    ("XAXL", "nmos", 0.3, 0.13, "Q", "WL", "BL"),
    ("XPDL", "nmos", 0.6, 0.13, "VSS", "QB", "Q"),
    ("XPUL", "pmos", 0.15, 0.2, "VDD", "QB", "Q"),
    ("ntap", "VDD"),
    ("XPUR", "pmos", 0.15, 0.2, "QB", "Q", "VDD"),
    ("XPDR", "nmos", 0.6, 0.13, "QB", "Q", "VSS"),
    ("XAXR", "nmos", 0.3, 0.13, "BLB", "WL", "QB"),
    ("ptap", "VSS"),
]

PRECHARGE = [[
    ("ntap", "VDD"),
    ("XPL", "pmos", 1.0, 0.13, "BL", "PRE_N", "VDD"),
    ("XEQ", "pmos", 0.5, 0.13, "BLB", "PRE_N", "BL"),
    ("XPR", "pmos", 1.0, 0.13, "VDD", "PRE_N", "BLB"),
    ("ntap", "VDD"),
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
    ("XPXL", "pmos", 0.5, 0.13, "PL", "BLB", "BL"),
    ("XPEL", "pmos", 0.5, 0.13, "VDD", "WENB", "PL"),
    ("XIN", "pmos", 0.6, 0.13, "DB", "D", "VDD"),
    ("XIW", "pmos", 0.6, 0.13, "WENB", "WEN", "VDD"),
    ("XPER", "pmos", 0.5, 0.13, "PR", "WENB", "VDD"),
    ("XPXR", "pmos", 0.5, 0.13, "BLB", "BL", "PR"),
    ("ntap", "VDD"),
]]

# Sense amplifier in six rows from the bottom, which face each other in pairs: the NOR3
# stage, the output gates and the NAND3 stage. Entries are (name, kind, drain, gate, source),
# and every size comes from the amplifier's schematic. Each row is the mirror image of
# itself about the bitline spines' middle, so the right-hand devices list their source
# first, the input pairs and XB1 and XB2 included. Each input device and XB1 and XB2 sit
# between dummies of their own size (D*, sized as the device X*1), which the LVS drops. The
# inverters after each first-stage node sit at the ends of that stage's rows, with their
# supply terminals between them. Each output gate lists the inputs from its own side first,
# so the inputs from the far side cross over the shortest way.
SENSE_ORDER = [[
    ("ntap", "VDD"),
    ("XIP1TP", "pmos", "VDD", "P1B", "P1T"),
    ("XIP1P", "pmos", "P1B", "P1", "VDD"),
    ("XQC1", "pmos", "F1", "SAE_N", "VDD"),
    ("XQB1", "pmos", "E1", "P2", "F1"),
    ("DQA1", "pmos", "VDD", "VDD", "VDD"),
    ("XQA1", "pmos", "P1", "BL", "E1"),
    ("DQA3", "pmos", "VDD", "VDD", "VDD"),
    ("XQA2", "pmos", "E2", "BLB", "P2"),
    ("DQA2", "pmos", "VDD", "VDD", "VDD"),
    ("XQB2", "pmos", "F2", "P1", "E2"),
    ("XQC2", "pmos", "VDD", "SAE_N", "F2"),
    ("XIP2P", "pmos", "VDD", "P2", "P2B"),
    ("XIP2TP", "pmos", "P2T", "P2B", "VDD"),
    ("ntap", "VDD"),
], [
    ("ptap", "VSS"),
    ("XIP1TN", "nmos", "VSS", "P1B", "P1T"),
    ("XIP1N", "nmos", "P1B", "P1", "VSS"),
    ("XMC1", "nmos", "P1", "SAE_N", "VSS"),
    ("XMB1", "nmos", "VSS", "P2", "P1"),
    ("XNR1", "nmos", "E1", "SAE_N", "VSS"),
    ("DMA1", "nmos", "VSS", "VSS", "VSS"),
    ("XMA1", "nmos", "P1", "BL", "VSS"),
    ("DMA3", "nmos", "VSS", "VSS", "VSS"),
    ("XMA2", "nmos", "VSS", "BLB", "P2"),
    ("DMA2", "nmos", "VSS", "VSS", "VSS"),
    ("XNR2", "nmos", "VSS", "SAE_N", "E2"),
    ("XMB2", "nmos", "P2", "P1", "VSS"),
    ("XMC2", "nmos", "VSS", "SAE_N", "P2"),
    ("XIP2N", "nmos", "VSS", "P2", "P2B"),
    ("XIP2TN", "nmos", "P2T", "P2B", "VSS"),
    ("ptap", "VSS"),
], [
    ("ptap", "VSS"),
    ("XS2B", "nmos", "S2", "P1B", "VSS"),
    ("XS2A", "nmos", "QB", "P2T", "S2"),
    ("XS1A", "nmos", "S1", "N1B", "QB"),
    ("XS1B", "nmos", "VSS", "N2T", "S1"),
    ("XSQ", "nmos", "QB", "QL", "VSS"),
    ("ptap", "VSS"),
    ("XON", "nmos", "Q", "QB", "VSS"),
    ("ptap", "VSS"),
    ("XRQ", "nmos", "VSS", "QB", "QL"),
    ("XR1B", "nmos", "R1", "N1T", "VSS"),
    ("XR1A", "nmos", "QL", "N2B", "R1"),
    ("XR2A", "nmos", "R2", "P1T", "QL"),
    ("XR2B", "nmos", "VSS", "P2B", "R2"),
    ("ptap", "VSS"),
], [
    ("ntap", "VDD"),
    ("XT2B", "pmos", "T1", "P1B", "T2"),
    ("XT1A", "pmos", "VDD", "N1B", "T1"),
    ("XT1B", "pmos", "T1", "N2T", "VDD"),
    ("XT2A", "pmos", "T2", "P2T", "T1"),
    ("XTQ", "pmos", "QB", "QL", "T2"),
    ("ntap", "VDD"),
    ("XOP", "pmos", "Q", "QB", "VDD"),
    ("ntap", "VDD"),
    ("XUQ", "pmos", "U2", "QB", "QL"),
    ("XU2A", "pmos", "U1", "P1T", "U2"),
    ("XU1B", "pmos", "VDD", "N1T", "U1"),
    ("XU1A", "pmos", "U1", "N2B", "VDD"),
    ("XU2B", "pmos", "U2", "P2B", "U1"),
    ("ntap", "VDD"),
], [
    ("ntap", "VDD"),
    ("XIN1TP", "pmos", "VDD", "N1B", "N1T"),
    ("XIN1P", "pmos", "N1B", "N1", "VDD"),
    ("XPC1", "pmos", "N1", "SAE", "VDD"),
    ("XPB1", "pmos", "VDD", "N2", "N1"),
    ("DPA1", "pmos", "VDD", "VDD", "VDD"),
    ("XPA1", "pmos", "N1", "BL", "VDD"),
    ("DPA3", "pmos", "VDD", "VDD", "VDD"),
    ("XPA2", "pmos", "VDD", "BLB", "N2"),
    ("DPA2", "pmos", "VDD", "VDD", "VDD"),
    ("XPB2", "pmos", "N2", "N1", "VDD"),
    ("XPC2", "pmos", "VDD", "SAE", "N2"),
    ("XIN2P", "pmos", "VDD", "N2", "N2B"),
    ("XIN2TP", "pmos", "N2T", "N2B", "VDD"),
    ("ntap", "VDD"),
], [
    ("ptap", "VSS"),
    ("XIN1TN", "nmos", "VSS", "N1B", "N1T"),
    ("XIN1N", "nmos", "N1B", "N1", "VSS"),
    ("XC1", "nmos", "TAIL", "SAE", "VSS"),
    ("DB1", "nmos", "VSS", "VSS", "VSS"),
    ("XB1", "nmos", "B1", "N2", "N1"),
    ("DA1", "nmos", "VSS", "VSS", "VSS"),
    ("XA1", "nmos", "B1", "BL", "TAIL"),
    ("DA3", "nmos", "VSS", "VSS", "VSS"),
    ("XA2", "nmos", "TAIL", "BLB", "B2"),
    ("DA2", "nmos", "VSS", "VSS", "VSS"),
    ("XB2", "nmos", "N2", "N1", "B2"),
    ("DB2", "nmos", "VSS", "VSS", "VSS"),
    ("XC2", "nmos", "VSS", "SAE", "TAIL"),
    ("XIN2N", "nmos", "VSS", "N2", "N2B"),
    ("XIN2TN", "nmos", "N2T", "N2B", "VSS"),
    ("ptap", "VSS"),
]]


# The tail device is drawn as two halves, one on each side, so that its row stays its own
# mirror image
HALVES = {"XC1", "XC2"}


def schematic_sizes(path):
    """Return {instance: (w um, l um)} of the kit MOS in an xschem schematic."""
    if not os.path.isfile(path):
        raise KitError(f"the amplifier's schematic {path} does not exist")
    sizes = {}
    for line in open(path, encoding="utf-8"):
        if line.startswith("C {sg13g2_pr/sg13_lv_"):
            fields = dict(re.findall(r"(\w+)=(\S+?)(?=[\s}])", line))
            sizes["X" + fields["name"]] = (float(fields["w"].rstrip("u")), float(fields["l"].rstrip("u")))
    return sizes


def sized(order, sizes):
    """The amplifier's rows with each device's width and length, a dummy's from its X*1 device."""
    rows = []
    for row in order:
        rows.append([])
        for entry in row:
            if entry[0] in ("ptap", "ntap"):
                rows[-1].append(entry)
                continue
            source = f"X{entry[0][1:-1]}1" if entry[0].startswith("D") or entry[0] in HALVES else entry[0]
            if source not in sizes:
                raise KitError(f"{source} is not in the amplifier's schematic")
            width, length = sizes[source]
            rows[-1].append((entry[0], entry[1], width / 2 if entry[0] in HALVES else width, length, *entry[2:]))
    missing = set(sizes) - {entry[0] for row in order for entry in row}
    if missing:
        raise KitError(f"the drawing has no place for {', '.join(sorted(missing))}")
    return rows


SENSE_AMP = sized(SENSE_ORDER, schematic_sizes(AMPLIFIER_SCHEMATIC))

# Nets of the two halves, whose risers and tracks mirror each other
MIRRORED = [("BL", "BLB"), ("xsa_N1", "xsa_N2"), ("xsa_P1", "xsa_P2"), ("xsa_N1B", "xsa_N2B"),
            ("xsa_N1T", "xsa_N2T"), ("xsa_P1B", "xsa_P2B"), ("xsa_P1T", "xsa_P2T"), ("xsa_B1", "xsa_B2"),
            ("xsa_E1", "xsa_E2"), ("xsa_F1", "xsa_F2"), ("xsa_QB", "xsa_QL"),
            ("xsa_T1", "xsa_U1"), ("xsa_T2", "xsa_U2"), ("xsa_S1", "xsa_R1"), ("xsa_S2", "xsa_R2"),
            ("xwd_NL", "xwd_NR"), ("xwd_PL", "xwd_PR")]
MIRROR = dict(MIRRORED) | {b: a for a, b in MIRRORED}

# Periphery blocks above the sense amplifier, from the bottom up: (prefix of inner nets, rows)
PERIPHERY = [("xwd", WRITE_DRIVER), ("xpre", PRECHARGE)]
PORTS = ["SAE", "SAE_N", "Q", "WEN", "D", "PRE_N"]
SUPPLIES = {"VDD": (-3.0, 1.0), "VSS": (-4.6, 1.0)}   # Metal4 spines left of the rows: x, width
SENSE_SUPPLIES = {"VDD": -10.4, "VSS": -8.8}          # Metal5 spines over the sense amplifier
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
RAIL = (-1150, -850)  # Metal1 supply rail along the outer edge of a sense amplifier row
CHANNEL_GAP = (290, 450)  # lower and upper row top to the nearest track of their channel
PAD = 380             # Metal2 and Metal3 landing under a Metal4 stub, square for their area
INNER = 660           # device top to the first track over the devices

# Tie actives (w, l) in nm. These are the smallest that meet the kit's active and pSD
# areas (Act.d, pSD.k) and its nBuLay width (NBL.a), which the ntap1 PCell draws.
TIES = {"ptap": (400, 600), "ntap": (1000, 600)}
TWIST = 450           # half the length of the crossover where a twisted pair changes levels
SHIELD = "SHIELD"        # supply track over the bitlines in a channel, on the lower row's dummy gates
GLOBAL = {"BL", "BLB", "VDD", "VSS", SHIELD, *PORTS}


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


def pack(spans, first=()):
    """Levels of the tracks, lowest first, where their spans leave a free pitch. Mirrored nets
    share a level where they can, so their neighbours match. The nets in first are packed
    before the others, in order. Returns {net: level} and the count."""
    levels, assigned = [], {}

    def fits(level, low, high):
        return level >= len(levels) or all(high + PITCH <= start or end + PITCH <= low for start, end in levels[level])

    first = list(first)
    for net in sorted(spans, key=lambda name: (first.index(name) if name in first else len(first), spans[name][0])):
        if net in assigned:
            continue
        group = [net] + [MIRROR[net]] if MIRROR.get(net) in spans and MIRROR[net] not in assigned else [net]
        if len(group) == 2 and not (spans[group[0]][1] + PITCH <= spans[group[1]][0]
                                    or spans[group[1]][1] + PITCH <= spans[group[0]][0]):
            group = [net]
        level = 0
        while not all(fits(level, *spans[name][:2]) for name in group):
            level += 1
        while len(levels) <= level:
            levels.append([])
        for name in group:
            levels[level].append(spans[name][:2])
            assigned[name] = level
    return assigned, len(levels)


def pack_mirrored(spans, first=(), shields=None):
    """Levels of tracks whose spans are mirror images about the middle, so that every level is a
    mirror image too. Mirrored nets share a level where their spans leave a free pitch, and take
    two neighbouring levels where they overlap. The nets in first are packed first, in order.
    With shields, the name of the supply track over the bitlines, that track is widened over
    the pairs that overlap. One net of each such pair goes right above it, and the other on a
    level of its own above all the rest, so that the two never run side by side. Returns
    {net: level} and the count."""
    levels, assigned, first, stacked = [], {}, list(first), set()
    if shields:
        crossing = sorted({tuple(sorted((net, MIRROR[net]))) for net in spans if MIRROR.get(net) in spans
                           and not (spans[net][1] + PITCH <= spans[MIRROR[net]][0]
                                    or spans[MIRROR[net]][1] + PITCH <= spans[net][0])})
        low = min(spans[net][0] for net in [*first, *sum(crossing, ())])
        high = max(spans[net][1] for net in [*first, *sum(crossing, ())])
        spans[shields] = (min(low, spans[shields][0]), max(high, spans[shields][1]))
        first += [pair[0] for pair in crossing]
        stacked = {pair[1] for pair in crossing}

    def fits(level, low, high):
        return level >= len(levels) or all(high + PITCH <= start or end + PITCH <= low for start, end in levels[level])

    for net in sorted(spans, key=lambda name: (first.index(name) if name in first else len(first), spans[name][0], name)):
        if net in assigned or net in stacked:
            continue
        mirror = MIRROR.get(net)
        if mirror in spans and mirror not in assigned and mirror not in stacked:
            (low, high), (other_low, other_high) = spans[net], spans[mirror]
            apart = high + PITCH <= other_low or other_high + PITCH <= low
            units = [[net, mirror]] if apart else [sorted((net, mirror))]
            units = units if apart else [[units[0][0]], [units[0][1]]]
        else:
            units = [[net]]
        level = 0
        while not all(fits(level + step, *spans[name]) for step, unit in enumerate(units) for name in unit):
            level += 1
        while len(levels) < level + len(units):
            levels.append([])
        for step, unit in enumerate(units):
            for name in unit:
                levels[level + step].append(spans[name])
                assigned[name] = level + step
    for net in sorted(stacked):
        assigned[net] = len(levels)
        levels.append([spans[net]])
    return assigned, len(levels)


class NoRoom(ValueError):
    """A crossing found no room over a row's devices."""

    def __init__(self, row):
        super().__init__(f"no room to cross over {row.cell.name}")
        self.row = row


class Row:
    """One row of devices in its own cell, with Metal3 tracks above it. A row with a rail ties
    its taps and supply terminals to a Metal1 rail below the devices instead, and leaves its
    tracks to a Pair."""

    def __init__(self, drawer, name, table, scope, centre=None, rail=None, least_line=0, deep=False):
        self.drawer, self.cell, self.table, self.rail = drawer, drawer.layout.create_cell(name), table, rail
        self.least_line, self.deep = least_line, deep
        self.terminals = {}    # net: [(x, y)], in the row's own coordinates
        self.place(scope)

        # Put the row's middle on the given x, the bitline spines' middle
        self.shift = 0
        if centre is not None:
            xs = [x for points in self.terminals.values() for x, _ in points]
            self.shift = (centre - (min(xs) + max(xs)) // 2) // 5 * 5

    @staticmethod
    def net(name, scope):
        return name if name in GLOBAL else f"{scope}_{name}"

    def add(self, net, x, y, scope):
        self.terminals.setdefault(self.net(net, scope), []).append((x, y))

    def place(self, scope):
        drawer, cell = self.drawer, self.cell
        cursor, self.top, wells, in_well = 0, 0, [], False
        self.joined, last_drain = set(), None
        self.dummy_gates = []

        # A row with a rail lines its devices up at the top, so that every gate and via is near
        # its channel, and has all its source and drain vias at the top
        self.line = max([drawer.device(entry).bbox_per_layer(drawer.index["Activ.drawing"]).top
                         for entry in self.table if entry[0] not in TIES] + [self.least_line])
        for entry in self.table:
            well_entry = entry[0] == "ntap" or entry[1] == "pmos"
            if entry[0] not in TIES:
                device = drawer.device(entry)
                active = device.bbox_per_layer(drawer.index["Activ.drawing"])
                lift = self.line - active.top if self.rail else 0

            # Join a source to the drain just left of it when both are on one net
            high = entry[0] not in TIES and (entry[2] >= HIGH_JOG or self.rail is not None)
            joined = (last_drain is not None and well_entry == in_well and entry[0] not in TIES
                      and not entry[0].startswith("D") and entry[6] == last_drain[0] and high == last_drain[2])
            if joined:
                if entry[6] != self.rail:
                    self.joined.add(self.net(entry[6], scope))

                # Place equal widths 0.7 um apart and fill the pSD gap between them. Unequal
                # widths keep their spacing and get a Metal1 bridge, because their pSD would
                # leave a notch under pSD.b.
                if entry[2] == last_drain[3]:
                    cursor = last_drain[1]
                    if entry[1] == "pmos":
                        select = device.bbox_per_layer(drawer.index["pSD.drawing"]).moved(0, lift)
                        drawer.box(cell, "pSD", cursor - 350, select.bottom, cursor + 350, select.top)
                elif entry[6] != self.rail and not high:
                    drawer.box(cell, "Metal1", last_drain[1], last_drain[4][0], last_drain[1] + PITCH, last_drain[4][1])
                elif entry[6] != self.rail:
                    # Bridge at the shorter device's jog, from strip to strip
                    jog = min(last_drain[4], (active.top + lift - 320, active.top + lift))
                    drawer.box(cell, "Metal1", last_drain[1] - 430, jog[0], cursor + 430, jog[1])

                # A bridged joint takes its via midway between the strips, where the row's
                # mirror image puts it too
                if entry[2] != last_drain[3] and entry[6] != self.rail:
                    points = self.terminals[self.net(entry[6], scope)]
                    points[-1] = ((last_drain[1] + cursor) // 2, points[-1][1])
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
                if self.rail:
                    if net != self.rail:
                        raise ValueError(f"{kind} on {net} in a row with a {self.rail} rail")
                    metal = max(drawer.boxes(tie, "Metal1"), key=lambda box: box.area())
                    drawer.box(cell, "Metal1", cursor - width // 2 + metal.left, RAIL[1] - 10,
                               cursor - width // 2 + metal.right, metal.bottom + 10)
                else:
                    self.add(net, cursor, height // 2, scope)
                if kind == "ntap":
                    wells[-1] += [cursor - width // 2 - 240, cursor + width // 2 + 240]
                cursor += PITCH + (width - PITCH // 2) // 2
                continue

            metals = sorted((box.moved(0, lift) for box in drawer.boxes(device, "Metal1")), key=lambda box: box.center().x)
            left, right = metals[0], metals[-1]
            poly = drawer.boxes(device, "GatPoly")[0].moved(0, lift)
            active = active.moved(0, lift)
            origin = cursor - (left.center().x - 350)
            cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(origin, lift)))

            # Source and drain jogs to their vias, below the device or at the top of a wide one,
            # whose stubs then stay short. A terminal on the rail's supply drops straight to it.
            source_x, drain_x = origin + left.center().x, origin + right.center().x
            tied = [net == self.rail for net in (entry[6], entry[4])]
            jog = (active.top - 320, active.top) if high else JOG
            via_y = (jog[0] + jog[1]) // 2
            for strip, supply in zip((left, right), tied):
                if supply or not high:
                    drawer.box(cell, "Metal1", origin + strip.left, RAIL[1] - 10 if supply else JOG[0],
                               origin + strip.right, strip.bottom + 10)
            if not tied[0]:
                drawer.box(cell, "Metal1", source_x - 510, jog[0], source_x + 80, jog[1])
                if not joined:
                    self.add(entry[6], source_x - 350, via_y, scope)
            if not tied[1]:
                drawer.box(cell, "Metal1", drain_x - 80, jog[0], drain_x + 510, jog[1])

            # Gate contact above the active. A dummy's gate joins both its strips on Metal1, so
            # that it is its own mirror image.
            gate_x, gate_y = origin + poly.center().x, active.top + GATE_RISE
            drawer.box(cell, "GatPoly", origin + poly.left, poly.top - 10, origin + poly.right, gate_y)
            drawer.square(cell, "GatPoly", gate_x, gate_y, 300)
            drawer.square(cell, "Cont", gate_x, gate_y, 160)
            if entry[5] == self.rail:
                strips = (left, right) if entry[0].startswith("D") else (left,)
                if entry[0].startswith("D"):
                    self.dummy_gates.append((gate_x, gate_y))
                drawer.square(cell, "Metal1", gate_x, gate_y, 320)
                for strip in strips:
                    drawer.box(cell, "Metal1", origin + strip.left, strip.top - 10, origin + strip.right, gate_y)
                drawer.box(cell, "Metal1", origin + left.left, gate_y - 160, max(gate_x, origin + strips[-1].right), gate_y + 160)
            else:
                self.add(entry[5], gate_x, gate_y, scope)
            if not tied[1]:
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
        if self.rail and any(entry[1] == "pmos" for entry in self.table):
            tall = self.line

        # The kit's deck puts nBuLay under a well 3 um or more across. Such a well reaches
        # 1.3 um past its ntaps, so the ntap's own nBuLay lies inside that and leaves no
        # neck under the 1 um width of NBL.a.
        deep = tall + 620 >= 3000 or self.deep
        for edges in wells:
            grow = 1060 if deep else 0
            drawer.box(cell, "NWell", min(edges) - grow, -1300 if deep else -310, max(edges) + grow, tall + 310)

        # Rail under the whole row
        if self.rail:
            metal = cell.bbox_per_layer(drawer.index["Metal1.drawing"])
            self.rail_span = (metal.left, metal.right)
            drawer.box(cell, "Metal1", metal.left, RAIL[0], metal.right, RAIL[1])

    def route(self, risers, reach, margin=MARGIN, pitch=PITCH, axis=None):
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

                # Mirror every other track about the bitlines' middle, so that both spines cross it
                if axis is not None and net not in ("BL", "BLB"):
                    middle = axis - self.shift
                    low, high = min(low, 2 * middle - high), max(high, 2 * middle - low)
                spans[net] = (low, max(high, low + 450), stubs)   # Metal3 area (M3.d)

        # Bitline tracks that overlap run the same length between two VSS tracks, so each has the
        # other bitline on one side and VSS on the other
        first = []
        if axis is not None and "BL" in spans and "BLB" in spans \
                and not (spans["BL"][1] + PITCH <= spans["BLB"][0] or spans["BLB"][1] + PITCH <= spans["BL"][0]):
            middle = axis - self.shift
            reach = max(max(abs(spans[net][index] - middle) for index in (0, 1)) for net in ("BL", "BLB"))
            for net in ("BL", "BLB"):
                spans[net] = (middle - reach, middle + reach, spans[net][2])
            for shield in ("VSS", "VSS'"):
                if shield not in spans:
                    spans[shield] = (risers["VSS"], 2 * middle - risers["VSS"], [])
            first = ["VSS", "BL", "BLB", "VSS'"]

        # Tracks, stubs to them, and a via where a riser meets them
        levels, count = pack(spans, first=first)
        self.tracks = {}
        for name, level in levels.items():
            low, high, stubs = spans[name]
            y = self.tracks[name] = self.top + 450 + level * pitch
            drawer.box(cell, "Metal3", low - END, y - WIRE // 2, high + END, y + WIRE // 2)
            for x, start in stubs:
                drawer.box(cell, "Metal2", x - WIRE // 2, start - END, x + WIRE // 2, y + END)
                drawer.square(cell, "Via2", x, y, 190)
            supply = name.rstrip("'")
            if supply in risers:
                drawer.square(cell, "Via3", risers[supply], y, 190)
            if axis is not None and supply in SUPPLIES:
                drawer.square(cell, "Via3", 2 * (axis - self.shift) - risers[supply], y, 190)
        self.bottom = JOG[0] - margin
        self.height = self.top + 450 + (count - 1) * pitch + END + margin - self.bottom
        return self.tracks


class Pair:
    """Two sense amplifier rows that face each other across one channel of Metal3 tracks. The
    lower row reaches the tracks on Metal2 and the flipped upper row on Metal4, so the stubs of
    the two rows never meet. Each row has its supply rail along its outer edge."""

    def __init__(self, drawer, name, lower, upper):
        self.drawer, self.cell, self.lower, self.upper = drawer, drawer.layout.create_cell(name), lower, upper
        self.bottom_rail = (RAIL[0] + RAIL[1]) // 2
        self.points = {}    # net: [(x, y in the row's own coordinates, row)]
        for row in (lower, upper):
            for net, terminals in row.terminals.items():
                self.points.setdefault(net, []).extend((x + row.shift, y, row) for x, y in terminals)
        if "BL" in self.points and len(lower.dummy_gates) > 1:
            self.points[SHIELD] = [(x + lower.shift, y, lower) for x, y in lower.dummy_gates]

    def plan(self, index, spines, links, reach, middle, pitch=SENSE_PITCH):
        """Track levels, with each track running on to its spine, its riser or its x in reach.
        The bitlines take the lowest level, with the shield over them. A net that comes up
        from the pair below at another x crosses over on a track above the lower row's
        devices."""
        for net in [net for net in self.points if net.startswith(SHIELD + ":")]:
            del self.points[net]
        self.middle = middle
        if SHIELD in self.points:
            # The middle dummy's stub would block the crossover of the twisted pairs
            self.points[SHIELD] = [point for point in self.points[SHIELD] if abs(point[0] - middle) > 2 * TWIST]
        self.spines = {net: x for net, x in spines.items() if net in self.points}
        self.risers, crossings = {}, {}
        for net, (below, low_x, high_x) in links.items():
            if net in self.points:
                self.risers[net] = low_x if below == index else high_x
                if below < index and low_x != high_x:
                    crossings[net] = (min(low_x, high_x), max(low_x, high_x))
        ends_at = self.spines | self.risers | {net: x for net, x in reach.items() if net in self.points}
        self.spans = {}
        for net, terminals in self.points.items():
            xs = [x for x, _, _ in terminals] + ([ends_at[net]] if net in ends_at else [])
            if len(xs) < 2:
                if net in self.lower.joined | self.upper.joined:
                    continue
                raise ValueError(f"{net} has one terminal and nowhere to go in {self.cell.name}")
            self.spans[net] = (min(xs), max(max(xs), min(xs) + 450))

        # The shield covers both bitline tracks and everything between them, on the level above
        if SHIELD in self.spans:
            covered = [self.spans[net][index] for net in ("BL", "BLB", SHIELD) for index in (0, 1)]
            self.spans[SHIELD] = (min(covered), max(covered))

        # Every track runs as far as its mirror image, so the two halves carry the same wire
        mirrored = {}
        for net, (low, high) in self.spans.items():
            partner = MIRROR[net] if MIRROR.get(net) in self.spans else net
            mirrored[net] = (min(low, 2 * middle - self.spans[partner][1]), max(high, 2 * middle - self.spans[partner][0]))
        self.spans = mirrored

        # A net of one row alone runs over that row's devices, where its stubs stay short and
        # it takes no level in the channel. The crossings share the lower row's room, which
        # ends 0.54 um above the rail's centre, clear of the vias that take the rail to its spine.
        self.inner, self.crossings = {}, {}
        for row in (self.lower, self.upper):
            local = {net: self.spans[net] for net in self.spans
                     if net not in ends_at and net != SHIELD and all(other is row for _, _, other in self.points[net])}
            room = (row.line - INNER - self.bottom_rail - 540) // pitch + 1
            over = crossings if row is self.lower else {}
            for net, level in pack_mirrored(local | over)[0].items():
                y = row.line - INNER - level * pitch
                if net in over:
                    if level >= room:
                        raise NoRoom(row)
                    self.crossings[net] = (over[net], y)
                elif level < room:
                    self.inner[net] = (row, y)

        channel = {net: span for net, span in self.spans.items() if net not in self.inner}
        first = list(self.spines) + ([SHIELD] if SHIELD in channel else [])
        levels, count = pack_mirrored(channel, first=first, shields=SHIELD if SHIELD in channel else None)
        for net in levels:
            if net.startswith(SHIELD):
                self.spans[net], self.points[net] = channel[net], self.points[SHIELD]

        # A stacked pair swaps its levels at the middle, across the levels between them, so each
        # net spends half its length on either level
        self.twisted = {}
        if SHIELD in channel:
            for net, level in levels.items():
                mirror = MIRROR.get(net)
                if mirror in levels and levels[mirror] >= level + 2:
                    self.twisted[net], self.twisted[mirror] = (level, levels[mirror]), (levels[mirror], level)
        self.tracks = {net: self.lower.top + CHANNEL_GAP[0] + level * pitch for net, level in levels.items()}
        self.twisted = {net: tuple(self.lower.top + CHANNEL_GAP[0] + level * pitch for level in pair)
                        for net, pair in self.twisted.items()}
        self.upper_y = self.lower.top + self.upper.top + sum(CHANNEL_GAP) + (count - 1) * pitch
        self.top_rail = self.upper_y - self.bottom_rail

    def at(self, row, y):
        return y if row is self.lower else self.upper_y - y

    def level(self, net, x):
        """Track y of a net at x, on its own side of a twist"""
        if net in self.twisted:
            return self.twisted[net][0 if x < self.middle else 1]
        return self.tracks[net]

    def stubs(self):
        """Metal4 stubs of the upper row: (net, x, low, high)"""
        return [(net, x, self.level(net, x) - END, self.at(row, y) + END)
                for net, terminals in self.points.items() if net in self.tracks
                for x, y, row in terminals if row is self.upper]

    def twist(self, net):
        """Both halves of a twisted track and its crossover. Each vertical of the crossover runs
        on Metal2 and Metal4 alike, so both nets carry the same wire on each layer. The bridge
        between the verticals is Metal2 for the net that climbs to the right and Metal4 for its
        mirror, and the other layer stops short of the other net's bridge."""
        drawer, cell, middle = self.drawer, self.cell, self.middle
        (low, high), (left, right) = self.spans[net], self.twisted[net]
        drawer.box(cell, "Metal3", low - END, left - WIRE // 2, middle - TWIST + END, left + WIRE // 2)
        drawer.box(cell, "Metal3", middle + TWIST - END, right - WIRE // 2, high + END, right + WIRE // 2)
        bridge, other = ("Metal2", "Metal4") if right > left else ("Metal4", "Metal2")
        between = (left + right) // 2
        for x, y in ((middle - TWIST, left), (middle + TWIST, right)):
            drawer.square(cell, "Via2", x, y, 190)
            drawer.square(cell, "Via3", x, y, 190)
            below = y < between
            drawer.box(cell, bridge, x - WIRE // 2, y - END if below else between - WIRE // 2,
                       x + WIRE // 2, between + WIRE // 2 if below else y + END)
            drawer.box(cell, other, x - WIRE // 2, y - END if below else between + 2 * WIRE,
                       x + WIRE // 2, between - 2 * WIRE if below else y + END)
        drawer.box(cell, bridge, middle - TWIST - WIRE // 2, between - WIRE // 2, middle + TWIST + WIRE // 2, between + WIRE // 2)

    def draw(self):
        drawer, cell, lower, upper = self.drawer, self.cell, self.lower, self.upper
        cell.insert(pya.CellInstArray(lower.cell.cell_index(), pya.Trans(lower.shift, 0)))
        cell.insert(pya.CellInstArray(upper.cell.cell_index(), pya.Trans(0, True, upper.shift, self.upper_y)))

        for net, y in self.tracks.items():
            low, high = self.spans[net]
            if net in self.twisted:
                self.twist(net)
            else:
                drawer.box(cell, "Metal3", low - END, y - WIRE // 2, high + END, y + WIRE // 2)
            for x, own_y, row in self.points[net]:
                y = self.level(net, x)
                if row is lower:
                    drawer.via1(cell, x, own_y)
                    drawer.box(cell, "Metal2", x - WIRE // 2, own_y - END, x + WIRE // 2, y + END)
                    drawer.square(cell, "Via2", x, y, 190)
                    continue

                # Land an upper terminal on Metal4
                terminal = self.at(row, own_y)
                drawer.via1(cell, x, terminal)
                for metal, via in (("Metal2", "Via2"), ("Metal3", "Via3")):
                    drawer.square(cell, metal, x, terminal, PAD)
                    drawer.square(cell, via, x, terminal, 190)
                if net in self.spines:
                    # Reach a bitline gate of the flipped row from its spine on Metal5. A stub
                    # down through the channel would run beside the other input's drain stub,
                    # since the input pair keeps one orientation.
                    drawer.square(cell, "Metal4", x, terminal, PAD)
                    drawer.square(cell, "Via4", x, terminal, 190)
                    spine = self.spines[net]
                    drawer.box(cell, "Metal5", min(x, spine) - END, terminal - WIRE // 2,
                               max(x, spine) + END, terminal + WIRE // 2)
                    continue
                drawer.box(cell, "Metal4", x - WIRE // 2, y - END, x + WIRE // 2, terminal + END)
                drawer.square(cell, "Via3", x, y, 190)
            y = self.tracks[net]
            if net in self.risers:
                drawer.square(cell, "Via3", self.risers[net], y, 190)
            if net in self.spines:
                drawer.square(cell, "Via3", self.spines[net], y, 190)
                drawer.square(cell, "Metal4", self.spines[net], y, 400)
                drawer.square(cell, "Via4", self.spines[net], y, 190)

        # Tracks over the devices, with Metal2 stubs that reach away from the channel
        for net, (row, own_y) in self.inner.items():
            y = self.at(row, own_y)
            low, high = self.spans[net]
            drawer.box(cell, "Metal3", low - END, y - WIRE // 2, high + END, y + WIRE // 2)
            for x, terminal, _ in self.points[net]:
                terminal = self.at(row, terminal)
                drawer.via1(cell, x, terminal)
                drawer.box(cell, "Metal2", x - WIRE // 2, min(y, terminal) - END, x + WIRE // 2, max(y, terminal) + END)
                drawer.square(cell, "Via2", x, y, 190)

        # Crossings, with a via at each end for their risers
        for net, ((low, high), y) in self.crossings.items():
            drawer.box(cell, "Metal3", low - END, y - WIRE // 2, high + END, y + WIRE // 2)
            for x in (low, high):
                drawer.square(cell, "Via3", x, y, 190)

        # Rails on to their Metal5 spines
        for row, y in ((lower, self.bottom_rail), (upper, self.top_rail)):
            spine = nm(SENSE_SUPPLIES[row.rail])
            drawer.box(cell, "Metal1", spine - 250, y + RAIL[0] - self.bottom_rail,
                       row.rail_span[0] + row.shift + 10, y + RAIL[1] - self.bottom_rail)
            drawer.square(cell, "Via1", spine, y, 190)
            for metal, via in (("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4")):
                drawer.square(cell, metal, spine, y, 400)
                drawer.square(cell, via, spine, y, 190)


def link(pairs, spines, ports, middle):
    """Plan every pair's channel, with a riser for each net that two pairs share. The bitlines
    cross the pairs on Metal5. A net rises from the pair below next to its terminals there,
    preferably on one of its own terminals in the flipped row that it passes, so none of that
    row's stubs is in its way. If its terminals in the pair above are elsewhere, it crosses
    over above that pair's lower row and rises again under them. A riser that a stub would
    still meet moves on to its next place. Returns {net: (lower pair index, x, x above)}."""
    choices = {}
    for net in sorted({net for pair in pairs for net in pair.points} - GLOBAL):
        users = [index for index, pair in enumerate(pairs) if net in pair.points]
        if len(users) < 2:
            continue
        if users != [users[0], users[0] + 1]:
            raise ValueError(f"{net} reaches pairs {users}, which are not neighbours")
        below, above = pairs[users[0]], pairs[users[1]]
        mirror = MIRROR.get(net)
        if mirror in choices:
            places = [[2 * middle - x for x in xs] for xs in choices[mirror][1:]]
        else:
            places = []
            for pair, own in ((below, {x for x, _, row in below.points[net] if row is below.upper}), (above, set())):
                median = statistics.median(x for x, _, _ in pair.points[net])
                grid = int(median) // 100 * 100
                places.append(sorted(own | {grid + step * 100 for step in range(-100, 101)},
                                     key=lambda x: (abs(x - median) // PITCH, x not in own, abs(x - median), x)))
        choices[net] = (users[0], *places)

    picked = {net: [0, 0] for net in choices}
    while True:
        links = {}
        for net, (index, low, high) in choices.items():
            low_x, high_x = low[picked[net][0]], high[picked[net][1]]
            links[net] = (index, low_x, low_x if abs(high_x - low_x) < 2 * RISER_SPACE else high_x)
        for index, pair in enumerate(pairs):
            pair.plan(index, spines, links, ports, middle)
        clash = None
        for net, (index, low_x, high_x) in links.items():
            bottom, top = pairs[index].tracks[net] - END, pairs[index + 1].tracks[net] + END
            others = [x for other, (other_index, *xs) in links.items() if other != net and other_index == index for x in xs]
            for end, x in enumerate((low_x, high_x)):
                blocked = [other for other, stub_x, low, high in pairs[index + end].stubs()
                           if (other != net or stub_x != x) and abs(stub_x - x) < 410
                           and (high > bottom - 210 if end == 0 else low < top + 210)]
                if end == 0 and high_x == low_x:
                    blocked += [other for other, stub_x, low, _ in pairs[index + 1].stubs()
                                if (other != net or stub_x != x) and abs(stub_x - x) < 410 and low < top + 210]
                blocked += [other for other, spine_x in spines.items() if abs(spine_x - x) < 510]
                blocked += [other for other in others if abs(other - x) < RISER_SPACE]
                blocked += [supply for supply, spine_x in SENSE_SUPPLIES.items() if abs(nm(spine_x) - x) < 510]
                if blocked:
                    clash = (net, end)
                    break
            if clash:
                break
        if clash is None:
            return links
        for net in (clash[0], MIRROR.get(clash[0])):
            if net in picked:
                picked[net][clash[1]] += 1
                if picked[net][clash[1]] >= len(choices[net][1 + clash[1]]):
                    raise ValueError(f"no riser for {net} clears the stubs around it")


def riser(drawer, cell, x, low, high, width=WIRE):
    reach = max(END, (900 - (high - low)) // 2)
    drawer.box(cell, "Metal4", x - width // 2, low - reach, x + width // 2, high + reach)


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    drawer = Drawer(layout)
    top = layout.create_cell("colslice")
    amplifier = layout.create_cell("sense_amp")

    # Bitcell, with its bitlines on spines right over the access devices
    bitcell = Row(drawer, "bitcell", BITCELL, "xcell")
    risers = {net: nm(x) for net, (x, _) in SUPPLIES.items()}
    risers |= {"BL": bitcell.terminals["BL"][0][0], "BLB": bitcell.terminals["BLB"][0][0]}
    ports = {port: nm(PORT_X) - index * 800 for index, port in enumerate(PORTS)}
    middle = (risers["BL"] + risers["BLB"]) // 2
    bitcell.route(risers, {"xcell_WL": nm(PORT_X)}, CELL_MARGIN, axis=middle)

    # Sense amplifier in three pairs of facing rows, each row on its own supply rail
    # Two well rows on one rail both take the deep well when either needs it, since their
    # wells would otherwise end too close to each other across the rail (NW.b)
    deep = [any(entry[1] == "pmos" for entry in table)
            and max(drawer.device(entry).bbox_per_layer(drawer.index["Activ.drawing"]).top
                    for entry in table if entry[1] == "pmos") + 620 >= 3000 for table in SENSE_AMP]
    for lower in range(1, len(deep) - 1, 2):
        wells = [any(entry[1] == "pmos" for entry in SENSE_AMP[index]) for index in (lower, lower + 1)]
        if all(wells):
            deep[lower] = deep[lower + 1] = deep[lower] or deep[lower + 1]

    # A row of short devices rises one pitch at a time until the crossings over it fit
    lines = [0] * len(SENSE_AMP)
    spines = {net: risers[net] for net in ("BL", "BLB")}
    while True:
        sense = [Row(drawer, f"xsa_row{index}", table, "xsa", middle,
                     rail="VDD" if any(entry[1] == "pmos" for entry in table) else "VSS", least_line=lines[index],
                     deep=deep[index])
                 for index, table in enumerate(SENSE_AMP)]
        pairs = [Pair(drawer, f"xsa_pair{index}", sense[2 * index], sense[2 * index + 1])
                 for index in range(len(sense) // 2)]
        try:
            links = link(pairs, spines, ports, middle)
            break
        except NoRoom as error:
            index = sense.index(error.row)
            if lines[index] > 10 * SENSE_PITCH:
                raise
            lines[index] = max(lines[index], error.row.line) + SENSE_PITCH
            for cell in [row.cell for row in sense] + [pair.cell for pair in pairs]:
                layout.delete_cell(cell.cell_index())
    for pair in pairs:
        pair.draw()

    # Periphery rows above it, and a riser for every inner net that several rows share
    rows = [Row(drawer, f"{prefix}_row{index}", table, prefix, middle)
            for prefix, block in PERIPHERY for index, table in enumerate(block)]
    everywhere = (0, len(rows))
    mirrored = {net: 2 * middle - nm(x) for net, (x, _) in SUPPLIES.items()}
    taken = [(x, everywhere) for x in list(risers.values()) + list(ports.values()) + list(mirrored.values())]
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
        # A riser of one net alone starts at the middle, as far from both spines as it can be
        x, step = middle, 0
        while not free(x, span):
            step += 1
            x += PITCH * step * (-1) ** step
        inner[net] = x
        taken.append((x, span))
    lone = {port: x for port, x in ports.items() if len([row for row in rows if port in row.terminals]) < 2}
    for row in rows:
        row.route(risers | inner | {port: x for port, x in ports.items() if port not in lone}, lone, axis=middle)

    # Stack the pairs on their shared rails, then the rows and the array
    y, offsets = MARGIN - RAIL[0], []
    for index, pair in enumerate(pairs):
        if index:
            y += pairs[index - 1].top_rail - pair.bottom_rail
        amplifier.insert(pya.CellInstArray(pair.cell.cell_index(), pya.Trans(0, y)))
        offsets.append(y)
    sense_top = y + pairs[-1].top_rail + RAIL[1] - pairs[-1].bottom_rail + MARGIN
    for net, (index, low_x, high_x) in links.items():
        low, high = offsets[index] + pairs[index].tracks[net], offsets[index + 1] + pairs[index + 1].tracks[net]
        if net in pairs[index + 1].crossings:
            across = offsets[index + 1] + pairs[index + 1].crossings[net][1]
            riser(drawer, amplifier, low_x, low, across)
            riser(drawer, amplifier, high_x, across, high)
        else:
            riser(drawer, amplifier, low_x, low, high)
    for port, x in ports.items():
        for pair, offset in zip(pairs, offsets):
            if port in pair.tracks:
                for cell in (top, amplifier):
                    drawer.label(cell, "Metal3", port, x, offset + pair.tracks[port])

    y, placed = sense_top, []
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
        for spine in (nm(x), 2 * middle - nm(x)):
            riser(drawer, bitcell.cell, spine, bitcell.bottom + END, bitcell.bottom + bitcell.height - END, nm(width))

    # Bitline spines through the periphery. They cross the sense amplifier on Metal5, clear of
    # the Metal4 stubs of its flipped rows.
    for net, x in spines.items():
        low = min(offset + pair.tracks[net] for pair, offset in zip(pairs, offsets) if net in pair.tracks)
        riser(drawer, top, x, sense_top, array_bottom - END)
        drawer.box(amplifier, "Metal5", x - WIRE // 2, low - 200, x + WIRE // 2, sense_top + 200)
        for metal in ("Metal4", "Metal5"):
            drawer.square(amplifier, metal, x, sense_top, 400)
        drawer.square(amplifier, "Via4", x, sense_top, 190)
        drawer.label(amplifier, "Metal5", net, x, sense_top)
        drawer.label(top, "Metal4", net, x, (sense_top + array_bottom) // 2)

    # The supply spines continue on Metal5 over the sense amplifier, at its left edge, where
    # they cross no stub of its flipped rows. VSS steps across below VDD, so they never meet.
    for (net, (x, width)), jog in zip(SUPPLIES.items(), (2100, 700)):
        old, new, width, y = nm(x), nm(SENSE_SUPPLIES[net]), nm(width), sense_top + jog
        riser(drawer, top, old, y - width // 2, array_bottom - END, width)
        riser(drawer, top, 2 * middle - old, y - width // 2, array_bottom - END, width)
        drawer.box(amplifier, "Metal5", new - width // 2, END, new + width // 2, sense_top)
        drawer.box(top, "Metal5", new - width // 2, sense_top, new + width // 2, y + width // 2)
        drawer.label(amplifier, "Metal5", net, new, sense_top * (2 if net == "VDD" else 1) // 3)
        drawer.box(top, "Metal5", min(old, new) - width // 2, y - width // 2, max(old, new) + width // 2, y + width // 2)
        for dx in (-250, 250):
            for dy in (-250, 250):
                drawer.square(top, "Via4", old + dx, y + dy, 190)
        drawer.label(top, "Metal4", net, old, (sense_top + array_bottom) // 2)
    for net, x in list(inner.items()) + [(port, x) for port, x in ports.items() if port not in lone]:
        levels = [row.tracks[net] + shift for row, shift in placed if net in row.tracks]
        riser(drawer, top, x, min(levels), max(levels))
        if net in ports:
            drawer.label(top, "Metal3", net, x, min(levels))
    for port, x in lone.items():
        for row, shift in placed:
            if port in row.tracks:
                drawer.label(top, "Metal3", port, x, row.tracks[port] + shift)

    top.insert(pya.CellInstArray(amplifier.cell_index(), pya.Trans()))
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)

    # The amplifier alone, exactly as placed, with the bitlines over it up to its top edge
    options = pya.SaveLayoutOptions()
    options.select_cell(amplifier.cell_index())
    layout.write(AMPLIFIER_OUTPUT, options)
    box = top.dbbox()
    print(f"colslice: wrote {OUTPUT} and {AMPLIFIER_OUTPUT}, {box.width():.2f} x {box.height():.2f} um, "
          f"{len(links)} nets rising between sense amplifier pairs, {len(inner)} risers between periphery rows")


main()
