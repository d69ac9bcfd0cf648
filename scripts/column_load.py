#!/usr/bin/env python3
"""Column slice port loads"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

PORTS = ["WL0", "WL1", "WL2", "WL3", "WL4", "WL5", "WL6", "WL7", "WL8", "WL9", "WL10",
         "WL11", "WL12", "WL13", "WL14", "WL15", "PRE_N", "WEN", "D", "SAE", "SAE_N",
         "Q", "BL", "BLB", "VDD", "VSS"]
DRIVEN = ["WL0", "PRE_N", "WEN", "SAE", "SAE_N"]

# Levels of the other ports: a read with the precharge off and the amplifier reset
REST = {"PRE_N": "vdd", "SAE_N": "vdd", "VDD": "vdd", "Q": "q", "BL": "bl", "BLB": "blb", "D": "0"}


def deck(port, header, netlists, vdd):
    nodes = []
    for name in PORTS:
        if name == port:
            nodes.append("port")
        else:
            nodes.append(REST.get(name, "0"))
    includes = "\n".join(f".include {path}" for path in netlists)
    return f"""load of {port}
{header}
{includes}
.param vdd={vdd}
VDD vdd 0 {{vdd}}
VP port 0 pwl(0 0 1n 0 1.1n {{vdd}})
XDUT {' '.join(nodes)} colslice
.option method=gear reltol=1e-4
.tran 5p 3n
.control
run
meas tran charge integ i(VP) from=0.9n to=3n
let load_ff = -charge/{vdd}*1e15
print load_ff
.endc
.end
"""


def read_capacitors(path):
    """Return {(net, net): farads} of an extracted netlist, both nets in lower case"""
    pairs = {}
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            words = line.split()
            if len(words) != 4 or words[0][0] not in "Cc":
                continue
            try:
                value = float(words[3].rstrip("fF")) * (1e-15 if words[3][-1] in "fF" else 1.0)
            except ValueError:
                sys.exit(f"column_load: {path} has a capacitor with no value: {line.strip()}")
            key = tuple(sorted((words[1].lower(), words[2].lower())))
            pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        sys.exit(f"column_load: {path} holds no capacitors")
    return pairs


def couplings(path, nets, count):
    """Print each net's wire capacitance and its largest couplings"""
    pairs = read_capacitors(path)
    for net in nets:
        own = {(b if a == net.lower() else a): value for (a, b), value in pairs.items() if net.lower() in (a, b)}
        if not own:
            sys.exit(f"column_load: {net} has no capacitance in {path}")
        print(f"{net}: {sum(own.values()) * 1e15:.2f} fF")
        for other, value in sorted(own.items(), key=lambda item: -item[1])[:count]:
            print(f"  {other:14s} {value * 1e15:6.3f} fF")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="colslice and the cells it needs")
    parser.add_argument("--models", default="tt", help="kit MOS corner")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--couplings", nargs="+", metavar="NET",
                        help="print these nets' wire capacitance and largest couplings from the first netlist instead")
    parser.add_argument("--count", type=int, default=12, help="couplings to print a net (default 12)")
    args = parser.parse_args()
    if args.couplings:
        couplings(args.netlists[0], args.couplings, args.count)
        return

    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = kit / "ihp-sg13g2/libs.tech/ngspice/models"
    osdi = kit / "ihp-sg13g2/libs.tech/ngspice/osdi"
    for path in [models, osdi, *map(pathlib.Path, args.netlists)]:
        if not path.exists():
            sys.exit(f"column_load: {path} does not exist")
    header = "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{args.models}",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerRES.lib res_typ",
    ])
    netlists = [str(pathlib.Path(path).resolve()) for path in args.netlists]

    # Measure each driven port's charge from 0 to VDD
    with tempfile.TemporaryDirectory() as folder:
        init = pathlib.Path(folder) / ".spiceinit"
        init.write_text("".join(f"osdi {osdi}/{name}.osdi\n"
                                for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
        for port in DRIVEN:
            path = pathlib.Path(folder) / f"{port}.sp"
            path.write_text(deck(port, header, netlists, args.vdd))
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                    capture_output=True, text=True)
            found = re.search(r"^load_ff\s*=\s*(\S+)", result.stdout, re.M)
            if result.returncode != 0 or not found:
                sys.exit(f"column_load: no load for {port}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
            print(f"{port:6s} {float(found.group(1)):7.2f} fF", flush=True)


if __name__ == "__main__":
    main()
