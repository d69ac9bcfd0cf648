"""Setup and hold of the macro's inputs at the sequencer"""

import argparse
import os
import re
import subprocess
import sys

from simtrimsram.parts import PartsError, environment, kit_cells, signoff_init, write_init

EDGE_NS = 0.1
FIRST_EDGE_NS = 10.0
TEST_EDGE_NS = 30.0
SAMPLE_NS = 33.0
SPAN_PS = 2000
RESOLUTION_PS = 2

# Each input with the cycle around it and the registered node that shows what was taken.
# Old and new are the input's level before and after its move; the other inputs hold. WE
# and EN are judged on the cycle toggles, which start the write or the read. The data clock
# gate takes a late WE over a wider window than the write toggle (rtl/sequencer_setup.py
# checks that order), so a marginal WE can load D without a write but never write without D.
INPUTS = {
    "A": {"pin": "a0", "hold": {"en": 1, "we": 0}, "nodes": ["a_q0"]},
    "D": {"pin": "d0", "hold": {"en": 1, "we": 1}, "nodes": ["d_q0"]},
    "WE": {"pin": "we", "hold": {"en": 1}, "nodes": ["xseq.write_toggle"]},
    "EN": {"pin": "en", "hold": {"we": 0}, "nodes": ["xseq.read_toggle"]},
}
PINS = ["en", "we", "a0", "d0"]

# Loads of the sequencer's outputs in the macro: row decoder and sae_gen inputs, and the
# precharge and write driver gates of 16 columns
LOADS_FF = {"pre_n": 90, "wen": 240, "wl_en": 10, "rd": 10}


class TimingError(RuntimeError):
    """An input's capture point could not be found."""


def deck_text(header, cells, sequencer, vdd, pin, old, new, others, offset_ps):
    """The sequencer alone, with one input moving from old to new offset_ps after the test edge's source."""
    move = TEST_EDGE_NS + offset_ps * 1e-3
    lines = [f"* {pin} {old} to {new} at the test edge {offset_ps:+d} ps",
             f".include {header}", f".include {cells}", f".include {sequencer}",
             "VDD vdd 0 {vdd}",
             f"VCLK clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - EDGE_NS / 2:.3f}n {EDGE_NS}n {EDGE_NS}n "
             f"{10 - EDGE_NS:.3f}n 20n)",
             "XBCLK clk clk_src vdd 0 sg13g2_buf_4",
             "VRST rst_src 0 pwl(0 0 5n 0 5.1n {vdd})",
             "XBRST rst_n rst_src vdd 0 sg13g2_buf_1"]
    for name in PINS:
        if name == pin:
            start = move - EDGE_NS / 2
            source = f"pwl(0 {{{old}*vdd}} {start:.4f}n {{{old}*vdd}} {start + EDGE_NS:.4f}n {{{new}*vdd}})"
        else:
            source = f"{{{others[name]}*vdd}}"
        lines += [f"V{name.upper()} {name}_src 0 {source}", f"XB{name.upper()} {name} {name}_src vdd 0 sg13g2_buf_1"]
    data = " ".join(["d0"] * 16)
    lines += [
        "VLOW low 0 0",
        f"XSEQ clk rst_n en we low low low a0 {data} low pre_n wl_en rd wen a_q3 a_q2 a_q1 a_q0 "
        + " ".join(f"d_q{bit}" for bit in range(15, -1, -1)) + " vdd 0 sequencer",
    ]
    lines += [f"C{net.upper()} {net} 0 {load}f" for net, load in LOADS_FF.items()]
    lines += [
        ".option method=gear reltol=1e-3",
        f".tran 0.01n {SAMPLE_NS + 0.5}n 0 0.05n uic",
        ".control",
        "run",
        f"meas tran tclk when v(clk)={vdd / 2} rise=2",
        f"meas tran tpin when v({pin})={vdd / 2} cross=1 from={TEST_EDGE_NS - 3}n",
        "let skew_ps = (tpin - tclk)*1e12",
        "print skew_ps",
    ]
    for index, node in enumerate(INPUTS_NODES[pin]):
        lines += [f"meas tran level{index} find v({node}) at={SAMPLE_NS}n", f"print level{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


INPUTS_NODES = {spec["pin"]: spec["nodes"] for spec in INPUTS.values()}


def simulate(folder, text, vdd):
    path = os.path.join(folder, "timing.sp")
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
    run = subprocess.run(["ngspice", "-b", "timing.sp"], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"^(skew_ps|level\d)\s+=\s+([-+0-9.eE]+)", run.stdout, flags=re.M))
    if run.returncode != 0 or "skew_ps" not in values or not any(key.startswith("level") for key in values):
        raise TimingError(f"ngspice failed on {path}: {run.stdout[-400:]}{run.stderr[-400:]}")
    levels = tuple(float(values[key]) > vdd / 2 for key in sorted(values) if key.startswith("level"))
    return float(values["skew_ps"]), levels


def capture_point(folder, header, cells, sequencer, vdd, name, old, report):
    """Skew of the input's move against CLK, both at the pins, at which the register stops taking the new level."""
    spec = INPUTS[name]
    new = 1 - old
    others = {pin: spec["hold"].get(pin, 0) for pin in PINS}

    def run(offset_ps):
        skew, levels = simulate(folder, deck_text(header, cells, sequencer, vdd, spec["pin"], old, new, others,
                                                  offset_ps), vdd)
        return skew, levels

    # The move well before the edge is taken, the move well after it is not
    early_skew, taken = run(-SPAN_PS)
    late_skew, kept = run(SPAN_PS)
    if taken == kept:
        raise TimingError(f"{name} {old} to {new}: the register shows the same levels for a move at "
                          f"{early_skew:.0f} and at {late_skew:.0f} ps")

    # Bisect the source offset
    early, late = -SPAN_PS, SPAN_PS
    while late - early > RESOLUTION_PS:
        middle = (early + late) // 2
        _, levels = run(middle)
        if levels == taken:
            early = middle
        elif levels == kept:
            late = middle
        else:
            raise TimingError(f"{name} {old} to {new}: a move at {middle:+d} ps leaves the register in a third state")
    skew, _ = run(early)
    report(f"{name} {old} to {new}: taken up to a move {skew:+.0f} ps from CLK at the pins")
    return skew


def run_corner(report):
    folder = environment("SIGNOFF_DIR")
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    vdd = float(environment("SIGNOFF_VDD"))
    sequencer = os.path.abspath("spice/sequencer.spice")
    if not os.path.isfile(sequencer):
        raise TimingError(f"{sequencer} is missing")
    cells = kit_cells()
    write_init(folder, signoff_init())

    figures = {}
    for name in INPUTS:
        points = [capture_point(folder, header, cells, sequencer, vdd, name, old, report) for old in (0, 1)]

        # Both edges take a move up to the earlier capture point, and neither takes one after the later
        figures[f"{name.lower()}_setup_ps"] = -min(points)
        figures[f"{name.lower()}_hold_ps"] = max(points)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m simtrimsram.input_timing", description=__doc__)
    parser.parse_args(argv)

    def report(text):
        print(f"input_timing: {text}", file=sys.stderr, flush=True)

    try:
        figures = run_corner(report)
    except (TimingError, PartsError, OSError, ValueError) as error:
        print(f"input_timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
