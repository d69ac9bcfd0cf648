#!/usr/bin/env python3
# Sequencer energy and delays by cell group

import argparse
import os
import re
import subprocess
import sys

OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# Group cells by instance name, the rest by type
NAMED_GROUPS = {
    "Xcontrol_clock_buffer": "control clock buffer",
    "Xdata_clock_buffer": "data clock buffer",
    "Xdata_clock_gate": "data clock gate",
    "Xwrite_request_gate": "data clock gate",
    "Xprecharge_driver": "PRE_N driver",
    "Xwrite_driver": "WEN gate and driver",
    "Xwrite_gate": "WEN gate and driver",
    "Xwordline_gate": "WL_EN gate",
}
GROUP_ORDER = [
    "data flip-flops", "data clock buffer", "data clock gate", "control flip-flops",
    "control clock buffer", "falling-edge clock inverters", "address multiplexers",
    "cycle logic", "PRE_N driver", "WL_EN gate", "WEN gate and driver",
]

# Name the energy deck's cycles: two writes, a read while D moves, a read with D still
WINDOWS_NS = [(10, 30), (30, 50), (50, 70), (70, 90)]
READS = (2, 3)
DELAYS = [
    ("data clock", "xseq.data_clock", "rise", "rise"),
    ("D_Q15", "d_q15", "cross", "rise"),
    ("A_Q0", "a_q0", "cross", "rise"),
    ("RD rise", "rd", "rise", "rise"),
    ("WL_EN rise", "wl_en", "rise", "rise"),
    ("PRE_N rise", "pre_n", "rise", "rise"),
    ("WEN rise", "wen", "rise", "rise"),
    ("WL_EN fall", "wl_en", "fall", "fall"),
    ("WEN fall", "wen", "fall", "fall"),
    ("PRE_N fall", "pre_n", "fall", "fall"),
]


def group_of(fields):
    name, cell = fields[0], fields[-1]
    if name in NAMED_GROUPS:
        return NAMED_GROUPS[name]
    if cell.startswith("sg13g2_dfrbpq"):
        return "data flip-flops" if fields[1].startswith("D_Q") else "control flip-flops"
    if cell == "sg13g2_inv_1" and fields[2] == "control_clock":
        return "falling-edge clock inverters"
    if cell.startswith("sg13g2_mux2"):
        return "address multiplexers"
    return "cycle logic"


def tag(group):
    return re.sub(r"[^a-z0-9]", "", group.lower())


def split_deck(text, fine):
    # Give every group a supply of its own
    start = text.index(".subckt sequencer")
    end = text.index(".ends sequencer")
    lines = text[start:end].splitlines()
    body = [lines[0]]
    groups = []
    for line in lines[1:]:
        fields = line.split()
        group = group_of(fields)
        if group not in groups:
            groups.append(group)
        fields[-3] = "vdd_" + tag(group)
        body.append(" ".join(fields))
    body += [f"VM{tag(group)} VDD vdd_{tag(group)} 0" for group in groups]
    text = text[:start] + "\n".join(body) + "\n" + text[end:]

    # Save the group currents and the outputs
    nodes = {node for _, node, _, _ in DELAYS} | {"clk"}
    saves = " ".join(f"i(v.xseq.vm{tag(group)})" for group in groups)
    saves += " " + " ".join(f"v({node})" for node in sorted(nodes))
    text = text.replace(".save v(vdd) i(VMSEQ)", f".save {saves} v(vdd) i(VMSEQ)")

    # Measure charge a cycle and delays from CLK
    half = "$&half"
    measures = []
    for group in groups:
        for cycle, (start_ns, end_ns) in enumerate(WINDOWS_NS):
            measures.append(f"meas tran q_{tag(group)}_{cycle} integ i(v.xseq.vm{tag(group)}) from={start_ns}n to={end_ns}n")
    for cycle, (start_ns, _) in enumerate(WINDOWS_NS):
        delay = f"td={start_ns - 1}n"
        measures.append(f"meas tran clk_rise_{cycle} when v(clk)={half} rise=1 {delay}")
        measures.append(f"meas tran clk_fall_{cycle} when v(clk)={half} fall=1 {delay}")
        for index, (_, node, edge, _) in enumerate(DELAYS):
            measures.append(f"meas tran t_{index}_{cycle} when v({node})={half} {edge}=1 {delay}")
    text = text.replace("print seq_pj", "\n".join(measures) + "\nprint seq_pj")

    # Tighten the step, for delays to the picosecond
    if fine:
        text = re.sub(r"^\.option method=gear reltol=1e-3", ".option method=gear reltol=1e-4", text, flags=re.M)
        text = re.sub(r"^\.tran (\S+) (\S+) uic", r".tran \1 \2 0 10p uic", text, flags=re.M)
    return text, groups


def read_measures(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def write_spiceinit(folder):
    # Load the kit's compiled models, one thread a run
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        for model in OSDI_MODELS:
            handle.write(f"osdi {kit}/{model}.osdi\n")


def main():
    parser = argparse.ArgumentParser(description="Sequencer energy and delays by cell group")
    parser.add_argument("decks", nargs="+", help="run.sp of the energy bench, as signoff sim wrote it")
    parser.add_argument("--out", default="build/sequencer_energy")
    parser.add_argument("--fine", action="store_true", help="reltol 1e-4 and a 10 ps step")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    write_spiceinit(args.out)

    results = []
    for number, deck in enumerate(args.decks):
        folder = os.path.dirname(os.path.abspath(deck))
        text = open(deck).read()
        text = text.replace(".include cells.spice", f".include {folder}/cells.spice")
        text, groups = split_deck(text, args.fine)
        path = os.path.join(args.out, f"split{number}.sp")
        with open(path, "w") as handle:
            handle.write(text)

        # Run one deck at a time
        print(f"sequencer_energy: running {path} from {deck}", flush=True)
        run = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=args.out,
                             capture_output=True, text=True)
        with open(path[:-3] + ".log", "w") as handle:
            handle.write(run.stdout + run.stderr)
        values = read_measures(run.stdout)
        if run.returncode != 0 or "vddnow" not in values:
            sys.exit(f"sequencer_energy: {path} failed, see {path[:-3]}.log")
        results.append((values, groups))

    # Print a read's energy by group
    print("\nEnergy of a read (fJ), mean of a read while D moves and a read with D still")
    print(f"{'group':32s}" + "".join(f"{'deck ' + str(n):>10s}" for n in range(len(results))))
    totals = [0.0] * len(results)
    for group in GROUP_ORDER:
        row = []
        for number, (values, groups) in enumerate(results):
            charge = [values.get(f"q_{tag(group)}_{cycle}") for cycle in READS]
            if None in charge:
                row.append("-")
                continue
            energy = sum(charge) / len(charge) * values["vddnow"] * 1e15
            totals[number] += energy
            row.append(f"{energy:.1f}")
        print(f"{group:32s}" + "".join(f"{cell:>10s}" for cell in row))
    print(f"{'sum':32s}" + "".join(f"{total:10.1f}" for total in totals))

    # Print the delays from CLK at mid-rail
    print("\nDelay from CLK (ps), cycles write, write, read while D moves, read with D still")
    for index, (label, _, _, reference) in enumerate(DELAYS):
        cells = []
        for values, _ in results:
            for cycle in range(len(WINDOWS_NS)):
                start = values.get(f"clk_{reference}_{cycle}")
                end = values.get(f"t_{index}_{cycle}")
                good = start is not None and end is not None and 0 < end - start < 15e-9
                cells.append(f"{(end - start) * 1e12:8.1f}" if good else f"{'-':>8s}")
            cells.append(" |")
        print(f"{label:12s}" + "".join(cells))


if __name__ == "__main__":
    main()
