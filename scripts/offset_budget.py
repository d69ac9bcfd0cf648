#!/usr/bin/env python3
"""Offset budget of the sense amplifier"""

import argparse
import math
import multiprocessing
import os
import subprocess
import sys
import re
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from simtrimsram import model, offset  # noqa: E402
from simtrimsram.ngspice import Ngspice  # noqa: E402

KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# Kit mismatch coefficients and the amplifier's devices, as the model's fit takes them
THRESHOLD, CURRENT_FACTOR = model.THRESHOLD, model.CURRENT_FACTOR
DEVICES, COMMON = model.PAIRED_DEVICES, model.SHARED_DEVICES
CURRENT_FACTOR_DEVICES = model.CURRENT_FACTOR_DEVICES
COMMON_MODES = [0.3, 0.45, 0.6, 0.9, 1.2]
LATCH_OUTPUT = "qb"


class Unwatched(offset.SpiceComparator):
    """A comparator without mismatch, whose devices the budget moves between trips."""

    def check_mismatch(self):
        pass


def trip(comparator, span, steps):
    comparator.inputs = []

    def opposite(value):
        return comparator(value, value <= 0)

    offset.check_polarity(opposite, span)
    low, high = offset.bisect(opposite, span, steps)
    source = 0.5 * (low + high)
    return offset.bitline_offset(source, comparator.inputs)[0]


def alter_both(ngspice, parameter, value):
    # Move the device in the circuit of each start state
    for circuit in (1, 2):
        ngspice.command(f"setcirc {circuit}")
        ngspice.command(f"alter {parameter}={value!r}")


# Process, supply and temperature of each corner the budget can run at
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
           "ss": ("mos_ss", "res_wcs", "cap_wcs", 1.08, 85),
           "ff": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 85)}


def budget_at(job):
    vcm, corner, names, netlist, column, span, steps = job
    folder = tempfile.mkdtemp(prefix=f"budget_{corner}_{vcm}_")
    vdd = write_deck(folder, corner, netlist, column, vcm)
    devices = model.device_sizes(netlist, offset.CELL)

    # Load one circuit for each start state, then bisect with one device moved at a time
    os.chdir(folder)
    rows = []
    with open(os.path.join(folder, "ngspice.log"), "w", encoding="utf-8") as log:
        ngspice = Ngspice(log=log)
        ngspice.source_init(offset.find_init())
        ngspice.command("set num_threads=1")
        ngspice.command("source offset.sp")
        ngspice.command("source offset.sp")
        ngspice.command("alterparam start=1")
        ngspice.command("reset")
        comparator = Unwatched(ngspice, vdd, None, {True: 1, False: 2}, vcm)
        base = trip(comparator, span, steps)
        print(f"budget: {corner}, vcm {vcm} V, nominal trip {base * 1e3:+.2f} mV", flush=True)
        for name in names:
            device, _, kind = name.partition(":")
            device_model, width, length = devices[device]
            area = math.sqrt(width * length)
            if kind:
                sigma = CURRENT_FACTOR[device_model] / area
                parameter = f"@n.xdut.{device}.n{device_model}[factuo]"
            else:
                sigma = THRESHOLD[device_model] / area
                parameter = f"@n.xdut.{device}.n{device_model}[delvto]"
            ngspice.command(f"let budget_default = {parameter}")
            default = float(ngspice.vector("budget_default")[0])
            shift = default * (1 + 3 * sigma) if kind else default + 3 * sigma
            alter_both(ngspice, parameter, shift)
            moved = trip(comparator, span, steps)
            alter_both(ngspice, parameter, default)
            share = abs(moved - base) / 3
            pair = share if device in COMMON else share * math.sqrt(2)
            rows.append((name, device_model, width, length, sigma, (moved - base) / (3 * sigma), pair))
            print(f"budget: {corner}, vcm {vcm} V, {name} {width}/{length} um, share of the pair {pair * 1e3:.2f} mV",
                  flush=True)
    return vcm, rows


def write_deck(folder, corner, netlist, column, vcm, q_load=False):
    """Write the offset bench deck without mismatch at the corner, optionally with Q loaded as in the macro."""
    mos, res, cap, vdd, temp = CORNERS[corner]
    models = os.path.join(os.environ["PDK_ROOT"], KIT_MODELS)
    header = os.path.join(folder, "header.spice")
    with open(header, "w", encoding="utf-8") as stream:
        stream.write(f"* {corner} without mismatch\n.lib {models}/cornerMOSlv.lib {mos}\n"
                     f".lib {models}/cornerRES.lib {res}\n.lib {models}/cornerCAP.lib {cap}\n"
                     f".temp {temp}\n.param vdd={vdd}\n")
    deck = offset.bench_deck(header, netlist, offset.find_kit_cells(netlist), vcm, column)
    if q_load:
        # Feed the amplifier through an ammeter and load Q with a kit buffer input and 10 fF
        instance = re.search(r"^XDUT .*$", deck, re.MULTILINE)
        amplifier = instance.group(0).replace(" vdd vss ", " vdd_dut vss ")
        deck = (deck[:instance.start()] + f"VMDUT vdd vdd_dut 0\n{amplifier}\n"
                f"XLQ qload {offset.Q_NODE} vdd vss sg13g2_buf_1\nCLQ {offset.Q_NODE} vss 10f" + deck[instance.end():])
    with open(os.path.join(folder, "offset.sp"), "w", encoding="utf-8") as stream:
        stream.write(deck)
    return vdd


def crossing(times, signal, level, after):
    for index in range(1, len(times)):
        if times[index] <= after or (signal[index] >= level) == (signal[index - 1] >= level):
            continue
        fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
        return float(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return None


def delays(corner, netlist, column, splits):
    """Print SAE to QB and QB to Q for each split, with the higher bitline at VDD as in a read."""
    folder = tempfile.mkdtemp(prefix=f"delay_{corner}_")
    vdd = write_deck(folder, corner, netlist, column, CORNERS[corner][3], q_load=True)
    os.chdir(folder)
    rows = []
    with open(os.path.join(folder, "ngspice.log"), "w", encoding="utf-8") as log:
        ngspice = Ngspice(log=log)
        ngspice.source_init(offset.find_init())
        ngspice.command("set num_threads=1")
        ngspice.command("source offset.sp")
        for split in splits:
            for sign in (1, -1):
                # Start from the opposite answer, as a read of the complement leaves the latch
                ngspice.command(f"alterparam bl_cm={vdd - split / 2!r}")
                ngspice.command(f"alterparam trial={sign * split!r}")
                ngspice.command(f"alterparam start={int(sign < 0)}")
                ngspice.command("reset")
                ngspice.command("run")
                times = ngspice.vector("time")
                sae = ngspice.vector("sae")
                latch = ngspice.vector(f"xdut.{LATCH_OUTPUT}")
                q = ngspice.vector(offset.Q_NODE)
                supply = ngspice.vector("vmdut#branch")
                window = times >= offset.RELEASE
                energy = float(np.trapezoid(supply[window], times[window])) * vdd
                seen = float(np.interp(offset.INPUT_SAMPLE, times, ngspice.vector("bl") - ngspice.vector("blb")))
                ngspice.command("destroy all")
                t_sae = crossing(times, sae, vdd / 2, 0.0)
                t_latch = crossing(times, latch, vdd / 2, t_sae)
                t_q = crossing(times, q, vdd / 2, t_sae)
                edge = "rises" if sign > 0 else "falls"
                if t_q is None or t_latch is None or (q[-1] > vdd / 2) != (sign > 0):
                    print(f"delay: {corner}, {seen * 1e3:+.1f} mV at SAE, Q never {edge[:-1]}s", flush=True)
                    rows.append((seen, edge, None, None))
                    continue
                rows.append((seen, edge, t_latch - t_sae, t_q - t_latch, energy))
                print(f"delay: {corner}, {seen * 1e3:+.1f} mV at SAE, Q {edge}: SAE to QB "
                      f"{(t_latch - t_sae) * 1e12:.0f} ps, QB to Q {(t_q - t_latch) * 1e12:.0f} ps, "
                      f"SAE to Q {(t_q - t_sae) * 1e12:.0f} ps, amplifier supply {energy * 1e15:.0f} fJ", flush=True)
    return rows


def loads(corner, netlist, split=0.1):
    """Print the charge into SAE and SAE_N of one amplifier in a read, as capacitance at VDD."""
    folder = tempfile.mkdtemp(prefix=f"loads_{corner}_")
    vdd = write_deck(folder, corner, netlist, [], 0.0)
    header = os.path.join(folder, "header.spice")
    kit_cells = offset.find_kit_cells(netlist)
    includes = "\n".join(f".include {path}" for path in [header, netlist] + ([kit_cells] if kit_cells else []))
    with open(os.path.join(folder, "loads.sp"), "w", encoding="utf-8") as stream:
        stream.write(f"""sense enable load of {offset.CELL}
{includes}
VDD vdd 0 {{vdd}}
VBL bl 0 {{vdd}}
VBLB blb 0 {{vdd - {split!r}}}
VSAE sae 0 PWL(0 0 1n 0 1.05n {{vdd}} 3n {{vdd}} 3.05n 0)
VSAEN sae_n 0 PWL(0 {{vdd}} 1n {{vdd}} 1.05n 0 3n 0 3.05n {{vdd}})
XDUT bl blb sae sae_n q vdd 0 {offset.CELL}
.options method=gear reltol=1e-4
.tran 2p 5n
.end
""")
    os.chdir(folder)
    with open(os.path.join(folder, "ngspice.log"), "w", encoding="utf-8") as log:
        ngspice = Ngspice(log=log)
        ngspice.source_init(offset.find_init())
        ngspice.command("set num_threads=1")
        ngspice.command("source loads.sp")
        ngspice.command("run")
        times = ngspice.vector("time")
        found = {}
        for name, source in (("SAE", "vsae"), ("SAE_N", "vsaen")):
            current = ngspice.vector(f"{source}#branch")

            # Take the charge of the edge that pulls the net to VDD
            start, stop = (0.9e-9, 2.9e-9) if name == "SAE" else (2.9e-9, 4.9e-9)
            window = (times >= start) & (times <= stop)
            charge = -float(np.trapezoid(current[window], times[window]))
            found[name] = charge / vdd
            print(f"loads: {corner}, {name} {charge / vdd * 1e15:.1f} fF a column from its charge at {vdd} V",
                  flush=True)
    return found


def describe_run(argv):
    """Return the command and the commit it ran on, for the table's first line."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"{' '.join(argv)} outside a git tree"
    return f"{' '.join(argv)} on {commit}{' with uncommitted changes' if dirty else ''}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/xschem/sense_amp.spice")
    parser.add_argument("--column", nargs="+", default=["build/xschem/precharge.spice", "build/xschem/write_driver.spice"])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt", help="process, supply and temperature (default tt)")
    parser.add_argument("--vcm", type=float, nargs="+", default=COMMON_MODES, help="common modes in V")
    parser.add_argument("--delay-mv", type=float, nargs="+",
                        help="measure SAE to Q at these splits instead of the budget")
    parser.add_argument("--devices", nargs="+", help="only these devices (NAME or NAME:beta), while sizing")
    parser.add_argument("--loads", action="store_true", help="measure the SAE and SAE_N load instead of the budget")
    parser.add_argument("--span-mv", type=float, default=60.0)
    parser.add_argument("--steps", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/offset_budget.rst")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("offset_budget: PDK_ROOT is not set")
    run = describe_run(["scripts/offset_budget.py"] + sys.argv[1:])
    netlist = os.path.abspath(arguments.netlist)
    column = [os.path.abspath(path) for path in arguments.column]
    offset.check_column(column)
    if arguments.loads:
        print(f"loads: {run}", flush=True)
        loads(arguments.corner, netlist)
        return
    if arguments.delay_mv:
        print(f"delay: {run}", flush=True)
        delays(arguments.corner, netlist, column, [split * 1e-3 for split in arguments.delay_mv])
        return
    common_modes = arguments.vcm
    names = arguments.devices or DEVICES + COMMON + [f"{name}:beta" for name in CURRENT_FACTOR_DEVICES]
    jobs = [(vcm, arguments.corner, names, netlist, column, arguments.span_mv * 1e-3, arguments.steps)
            for vcm in common_modes]
    with multiprocessing.Pool(arguments.jobs, maxtasksperchild=1) as pool:
        results = dict(pool.map(budget_at, jobs))

    # Write the table: each pair's share in mV and the root-sum-square at each common mode
    names = [row[0] for row in results[common_modes[0]]]
    vdd = CORNERS[arguments.corner][3]
    lines = [f".. Generated by {run}, do not edit.", "",
             f"Corner {arguments.corner} at {vdd} V without mismatch, shares of each pair in mV.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Device (W/L in um)", "     - Sigma"] + [f"     - {vcm} V" for vcm in common_modes]
    for index, name in enumerate(names):
        _, _, width, length, sigma, _, _ = results[common_modes[0]][index]
        unit = "%" if name.endswith(":beta") else "mV"
        value = sigma * 100 if unit == "%" else sigma * 1e3
        lines.append(f"   * - {name.replace(':beta', ' current factor')} ({width:g}/{length:g})")
        lines.append(f"     - {value:.2f} {unit}")
        for vcm in common_modes:
            lines.append(f"     - {results[vcm][index][6] * 1e3:.2f}")
    lines.append("   * - Root-sum-square")
    lines.append("     -")
    for vcm in common_modes:
        total = math.sqrt(sum(row[6] ** 2 for row in results[vcm]))
        lines.append(f"     - {total * 1e3:.1f}")
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    with open(arguments.out, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines) + "\n")
    print(f"offset_budget: wrote {arguments.out}")


if __name__ == "__main__":
    main()
