#!/usr/bin/env python3
# WE setup of the write toggle against the data clock gate

import argparse
import os
import re
import subprocess
import sys

from sequencer_energy import write_spiceinit

EARLY_PS, LATE_PS = -400, 200


def deck_text(header, cells, sequencer, vdd, offset_ps, edge):
    # Drive one sequencer, with WE moving offset_ps from the CLK source's mid-rail
    start = 10.0 + offset_ps * 1e-3 - 0.05
    levels = (0, vdd) if edge == "rise" else (vdd, 0)
    lines = [f"* WE {edge} at CLK{offset_ps:+d} ps"] + header
    lines += [f".include {cells}", sequencer]
    lines += [
        f"VDD vdd 0 {vdd}",
        f"VCLK clk_src 0 pulse(0 {vdd} 9.950n 0.1n 0.1n 9.900n 20.0n)",
        "XBCLK clk clk_src vdd 0 sg13g2_buf_4",
        f"VRST rst_src 0 pwl(0 0 5.0n 0 5.1n {vdd})",
        "XBRST rst_n rst_src vdd 0 sg13g2_buf_1",
        f"VWE we_src 0 pwl(0 {levels[0]} {start:.3f}n {levels[0]} {start + 0.1:.3f}n {levels[1]})",
        "XBWE we we_src vdd 0 sg13g2_buf_1",
        f"VEN en 0 {vdd}",
        f"VD d 0 {vdd}",
        "VLOW low 0 0",
        "XSEQ clk rst_n en we low low low low " + " ".join(["d"] * 16)
        + " low pre_n wl_en rd wen a_q3 a_q2 a_q1 a_q0 "
        + " ".join(f"d_q{bit}" for bit in range(15, -1, -1)) + " vdd 0 sequencer",
        "CPRE pre_n 0 90f",
        "CWEN wen 0 240f",
        ".save v(d_q0) v(xseq.write_toggle)",
        ".option method=gear reltol=1e-3",
        ".tran 0.1n 14n uic",
        ".control",
        "run",
        "meas tran data find v(d_q0) at=13n",
        "meas tran toggle find v(xseq.write_toggle) at=13n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Latest WE edge that each path still takes as a write")
    parser.add_argument("deck", help="a run.sp that signoff sim wrote at the corner, for its kit lines and cells")
    parser.add_argument("--sequencer", default="spice/sequencer.spice")
    parser.add_argument("--out", default="build/sequencer_setup")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    write_spiceinit(args.out)

    # Take the kit lines, corner and cells from the signoff deck
    source = open(args.deck).read().splitlines()
    header = [line for line in source if line.startswith((".lib", ".temp", ".option seed"))]
    vdd = float(next(re.match(r"\.param vdd=(\S+)", line).group(1)
                     for line in source if line.startswith(".param vdd=")))
    cells = os.path.join(os.path.dirname(os.path.abspath(args.deck)), "cells.spice")
    sequencer = open(args.sequencer).read()
    path = os.path.join(args.out, "setup.sp")

    def takes_write(offset_ps, edge):
        with open(path, "w") as handle:
            handle.write(deck_text(header, cells, sequencer, vdd, offset_ps, edge))
        run = subprocess.run(["ngspice", "-b", "setup.sp"], cwd=args.out, capture_output=True, text=True)
        values = dict(re.findall(r"^(data|toggle)\s+=\s+([-+0-9.eE]+)", run.stdout, flags=re.M))
        if run.returncode != 0 or len(values) != 2:
            sys.exit(f"sequencer_setup: ngspice failed at WE {edge} {offset_ps:+d} ps")
        result = {name: float(value) > vdd / 2 for name, value in values.items()}
        print(f"sequencer_setup: WE {edge} at CLK{offset_ps:+d} ps: data loaded {result['data']}, "
              f"write toggled {result['toggle']}", flush=True)
        return result

    # Bisect each path to 2 ps
    limits = {}
    for edge in ("rise", "fall"):
        for name in ("toggle", "data"):
            writes, misses = (EARLY_PS, LATE_PS) if edge == "rise" else (LATE_PS, EARLY_PS)
            if not takes_write(writes, edge)[name] or takes_write(misses, edge)[name]:
                sys.exit(f"sequencer_setup: WE {edge} is outside {EARLY_PS} to {LATE_PS} ps for {name}")
            while abs(writes - misses) > 2:
                middle = (writes + misses) // 2
                if takes_write(middle, edge)[name]:
                    writes = middle
                else:
                    misses = middle
            limits[edge, name] = writes

    # Check that no write misses its data
    print("\nWE edge (ps from CLK) that each path still takes as a write")
    print(f"{'WE':6s}{'write toggle':>14s}{'data gate':>12s}")
    failed = False
    for edge in ("rise", "fall"):
        toggle, data = limits[edge, "toggle"], limits[edge, "data"]
        print(f"{edge:6s}{toggle:14d}{data:12d}")
        failed |= data < toggle if edge == "rise" else data > toggle
    if failed:
        sys.exit("sequencer_setup: a WE edge exists that writes without loading D")
    print("sequencer_setup: every WE edge that starts a write also loads D")


if __name__ == "__main__":
    main()
