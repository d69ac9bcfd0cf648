#!/usr/bin/env python3
"""Offset budget of the sense amplifier"""

import argparse
import math
import multiprocessing
import os
import re
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from simtrimsram import offset  # noqa: E402
from simtrimsram.ngspice import Ngspice  # noqa: E402

KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# Kit mismatch coefficients: threshold in V um and current factor in um, over sqrt(W L)
THRESHOLD = {"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022}
CURRENT_FACTOR = {"sg13_lv_nmos": 0.005, "sg13_lv_pmos": 0.0033}

# Side 1 of each mirrored pair; the pair's share is sqrt(2) times one device's
DEVICES = ["xa1", "xb1", "xpb1", "xpc1", "xpa1", "xqa1", "xqb1", "xqc1", "xma1", "xmb1", "xmc1", "xnr1",
           "xin1n", "xin1p", "xip1n", "xip1p"]
COMMON = ["xc1"]
CURRENT_FACTOR_DEVICES = ["xa1", "xb1", "xpb1", "xqa1", "xqb1", "xmb1"]
COMMON_MODES = [0.3, 0.45, 0.6, 0.9, 1.2]


def devices_of(netlist, cell):
    """Return {instance: (model, w_um, l_um)} of the cell's kit devices."""
    found, inside = {}, False
    with open(netlist, encoding="utf-8") as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1].lower() == cell
            elif words[0].lower().startswith(".ends"):
                inside = False
            elif inside and words[0][0] in "xX" and len(words) > 5 and words[5] in THRESHOLD:
                width = float(re.search(r"w=([\d.]+)u", line).group(1))
                length = float(re.search(r"l=([\d.]+)u", line).group(1))
                found[words[0].lower()] = (words[5], width, length)
    return found


class Shifted(offset.SpiceComparator):
    """A comparator whose devices are altered after every reset."""

    alters = ()

    def check_mismatch(self):
        for command in self.alters:
            self.ngspice.command(command)


def trip(ngspice, vdd, alters, span, steps):
    comparator = Shifted(ngspice, vdd, None)
    comparator.alters = alters

    def opposite(value):
        return comparator(value, value <= 0)

    offset.check_polarity(opposite, span)
    low, high = offset.bisect(opposite, span, steps)
    source = 0.5 * (low + high)
    return offset.bitline_offset(source, comparator.inputs)[0]


def budget_at(job):
    vcm, root, netlist, column, span, steps = job
    pdk_root = os.environ["PDK_ROOT"]
    models = os.path.join(pdk_root, KIT_MODELS)
    folder = tempfile.mkdtemp(prefix=f"budget_{vcm}_")
    header = os.path.join(folder, "header.spice")
    with open(header, "w", encoding="utf-8") as stream:
        stream.write(f"* tt without mismatch\n.lib {models}/cornerMOSlv.lib mos_tt\n"
                     f".lib {models}/cornerRES.lib res_typ\n.lib {models}/cornerCAP.lib cap_typ\n"
                     ".temp 27\n.param vdd=1.2\n")
    deck = os.path.join(folder, "offset.sp")
    kit_cells = offset.find_kit_cells(netlist)
    with open(deck, "w", encoding="utf-8") as stream:
        stream.write(offset.bench_deck(header, netlist, kit_cells, vcm, column))
    devices = devices_of(netlist, offset.CELL)

    # Load the deck once, then bisect with one device moved at a time
    os.chdir(folder)
    rows = []
    with open(os.path.join(folder, "ngspice.log"), "w", encoding="utf-8") as log:
        ngspice = Ngspice(log=log)
        ngspice.source_init(offset.find_init())
        ngspice.command("set num_threads=1")
        ngspice.command("source offset.sp")
        base = trip(ngspice, 1.2, [], span, steps)
        print(f"budget: vcm {vcm} V, nominal trip {base * 1e3:+.2f} mV", flush=True)
        for name in DEVICES + COMMON + [f"{name}:beta" for name in CURRENT_FACTOR_DEVICES]:
            device, _, kind = name.partition(":")
            model, width, length = devices[device]
            area = math.sqrt(width * length)
            if kind:
                sigma = CURRENT_FACTOR[model] / area
                command = f"alter @n.xdut.{device}.n{model}[factuo]={1 + 3 * sigma!r}"
            else:
                sigma = THRESHOLD[model] / area
                command = f"alter @n.xdut.{device}.n{model}[delvto]={3 * sigma!r}"
            moved = trip(ngspice, 1.2, [command], span, steps)
            share = abs(moved - base) / 3
            pair = share if device in COMMON else share * math.sqrt(2)
            rows.append((name, model, width, length, sigma, (moved - base) / (3 * sigma), pair))
            print(f"budget: vcm {vcm} V, {name} {width}/{length} um, share of the pair {pair * 1e3:.2f} mV", flush=True)
    return vcm, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/xschem/sense_amp.spice")
    parser.add_argument("--column", nargs="+", default=["build/xschem/precharge.spice", "build/xschem/write_driver.spice"])
    parser.add_argument("--span-mv", type=float, default=60.0)
    parser.add_argument("--steps", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--out", default="build/offset_budget.rst")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("offset_budget: PDK_ROOT is not set")
    root = os.getcwd()
    netlist = os.path.abspath(arguments.netlist)
    column = [os.path.abspath(path) for path in arguments.column]
    offset.check_column(column)
    jobs = [(vcm, root, netlist, column, arguments.span_mv * 1e-3, arguments.steps) for vcm in COMMON_MODES]
    with multiprocessing.Pool(arguments.jobs) as pool:
        results = dict(pool.map(budget_at, jobs))

    # Write the table: each pair's share in mV and the root-sum-square at each common mode
    names = [row[0] for row in results[COMMON_MODES[0]]]
    lines = [f".. Generated by scripts/offset_budget.py from {arguments.netlist}, do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Device (W/L in um)", "     - Sigma"] + [f"     - {vcm} V" for vcm in COMMON_MODES]
    for index, name in enumerate(names):
        _, model, width, length, sigma, _, _ = results[COMMON_MODES[0]][index]
        unit = "%" if name.endswith(":beta") else "mV"
        value = sigma * 100 if unit == "%" else sigma * 1e3
        lines.append(f"   * - {name.replace(':beta', ' current factor')} ({width:g}/{length:g})")
        lines.append(f"     - {value:.2f} {unit}")
        for vcm in COMMON_MODES:
            lines.append(f"     - {results[vcm][index][6] * 1e3:.2f}")
    lines.append("   * - Root-sum-square")
    lines.append("     -")
    for vcm in COMMON_MODES:
        total = math.sqrt(sum(row[6] ** 2 for row in results[vcm]))
        lines.append(f"     - {total * 1e3:.1f}")
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    with open(arguments.out, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines) + "\n")
    print(f"offset_budget: wrote {arguments.out}")


if __name__ == "__main__":
    main()
