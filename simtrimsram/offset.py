"""Sense amplifier offset by bisection"""

import argparse
import os
import sys
import time

import numpy as np

from simtrimsram.ngspice import Ngspice, NgspiceError


class OffsetError(RuntimeError):
    """The comparator gave no usable offset."""


class UndecidedTrial(OffsetError):
    """Q was still near mid-rail at the end of a trial: its input lies at the trip point."""

    def __init__(self, message, trial=None):
        super().__init__(message)
        self.trial = trial


# Trial timing in seconds. Each trial starts from a computed operating point with the latch
# set to the start state and every other node precharged, as after the long precharge of a
# macro cycle. The bitlines are released 0.2 ns before SAE, so the comparator's kickback
# acts on floating bitlines, and Q is read 0.8 ns after SAE has fallen.
EDGE = 100e-12
RELEASE = 0.2e-9
SAE_START = 0.4e-9
SAE_WIDTH = 1.2e-9
START_SAMPLE = 0.3e-9
INPUT_SAMPLE = SAE_START
TRIAL_SAMPLE = 2.5e-9
STOP = 2.6e-9

# Hold the time step to 5 ps from just before the release until Q and the latch have sat at a
# rail for 100 ps with SAE low. Steps of 10 and 20 ps moved the trip point by up to 0.07 and
# 0.14 mV, enough to turn a trial lying that close to it. Near the trip point at vcm 0.3 V the
# latch is still resolving 0.6 ns after SAE has fallen, so the end of the window is found by
# polling every 10 time points. Outside the window ngspice's own limit (a fiftieth of the run)
# applies.
MAX_STEP = 5e-12
QUIET_END = 0.15e-9
HOLD_TIME = 100e-12
POLL_POINTS = 10
RAIL = 0.1

# Bitline source: 100 ohm and the release switches settle the column within 0.2 ns
SOURCE_OHMS = 100

# Column load besides the sense amplifier, precharge and write driver: 16 cells (4.2 fF at
# 1.15 V, from a transient of the bitcell schematic) and the bitline wire of the extracted
# slice (26.1 fF on BL and 26.2 fF on BLB)
BITLINE_FF = 30.3

# SAE and SAE_N of the 15 other columns, from the charge into one extracted slice
# (scripts/column_load.py: 12.7 and 15.0 fF)
SAE_LOAD_FF = 191
SAE_N_LOAD_FF = 225

Q_NODE = "q"
LATCH_NODE = "ql"
CELL = "sense_amp"

KIT = "ihp-sg13g2"
KIT_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def level(q, vdd):
    """Return True for a Q above mid-rail and False below; a level near mid-rail is an error.

    A trial within a few millivolts of the trip point leaves the latch still resolving when
    Q is read, as a flip-flop reading Q would find it, so Q is judged against mid-rail.
    """
    if q >= 0.55 * vdd:
        return True
    if q <= 0.45 * vdd:
        return False
    raise OffsetError(f"Q is undecided at {q:.3f} V (VDD {vdd:.3f} V)")


def check_polarity(decide, span):
    """Require Q high at +span and low at -span."""
    if not decide(span):
        raise OffsetError(
            f"Q is 0 with BL - BLB at +{span * 1e3:.1f} mV: the offset is beyond the range, "
            "the output polarity is swapped, or the comparator does not decide"
        )
    if decide(-span):
        raise OffsetError(
            f"Q is 1 with BL - BLB at -{span * 1e3:.1f} mV: the offset is beyond the range, "
            "the output polarity is swapped, or the comparator does not decide"
        )


def bisect(decide, span, steps, report=None):
    """Return the bracket (low, high) of the input BL - BLB at which Q changes."""
    if span <= 0 or steps < 1:
        raise ValueError("span must be positive and steps at least 1")

    low, high = -span, span
    for step in range(steps):
        middle = 0.5 * (low + high)

        # A latch that has not resolved by the end of the trial is balanced at this input,
        # so the input is the trip point to within the band where it hangs.
        try:
            high_q = decide(middle)
        except UndecidedTrial as error:
            if report:
                report(f"step {step + 1} of {steps}: BL - BLB {middle * 1e3:+.4f} mV leaves Q undecided ({error}), "
                       "so the trip point is taken there")
            return middle, middle
        if high_q:
            high = middle
        else:
            low = middle
        if report:
            report(f"step {step + 1} of {steps}: BL - BLB {middle * 1e3:+.4f} mV gives Q {int(high_q)}")

    # A trip point within one step of an end is outside the range in practice
    if low == -span or high == span:
        raise OffsetError(f"the trip point is not inside +-{span * 1e3:.1f} mV, so the bisection is undecided")
    return low, high


def search(trial, span, steps, report=None):
    """Return the offset in volts; trial(input, start) gives Q after the latch was set to start.

    Every trial of the main bisection starts from the state opposite to the one its input asks
    for, so a comparator that does not decide fails the end checks.
    """
    if span <= 0 or steps < 1:
        raise ValueError("span must be positive and steps at least 1")
    results = {}

    def run(value, start):
        if (value, start) not in results:
            results[value, start] = trial(value, start)
        return results[value, start]

    def opposite(value):
        return run(value, value <= 0)

    check_polarity(opposite, span)
    low, high = bisect(opposite, span, steps, report)

    # Repeat both ends of the bracket from the other stored state
    if low < high and all(run(high, start) for start in (False, True)) \
            and not any(run(low, start) for start in (False, True)):
        return 0.5 * (low + high)

    # Search from each stored state and keep the trip point farther from zero, since a read
    # has to overcome it whenever the latch holds that state.
    if report:
        report("Q depends on the state the latch held, so each state is searched on its own")
    trips = []
    for start in (False, True):
        low, high = bisect(lambda value: run(value, start), span, steps, report)
        trips.append(0.5 * (low + high))
        if report:
            report(f"trip point from Q {int(start)}: {trips[-1] * 1e3:+.3f} mV")
    return max(trips, key=abs)


def source_lines():
    """Supplies, bitline sources and the release switches that both trip-point benches share."""
    return f"""* supplies
VDD vdd 0 {{vdd}}
VSS vss 0 0

* bitline sources at the trial input
VBL bl_src 0 {{bl_cm+trial/2}}
VBLB blb_src 0 {{bl_cm-trial/2}}
RBL bl_src bl_drive {SOURCE_OHMS}
RBLB blb_src blb_drive {SOURCE_OHMS}

* release switches, kit devices without mismatch, so that the bench adds no offset of its own
VREL release_src 0 PWL(0 0 {RELEASE!r} 0 {RELEASE + EDGE!r} {{vdd}})
XIREL release_n release_src vdd vss sg13g2_inv_2
XIREL2 release release_n vdd vss sg13g2_inv_2
XSWN1 bl_drive release_n bl vss sg13_lv_nmos w=4u l=0.13u mm_ok=0
XSWP1 bl_drive release bl vdd sg13_lv_pmos w=4u l=0.13u mm_ok=0
XSWN2 blb_drive release_n blb vss sg13_lv_nmos w=4u l=0.13u mm_ok=0
XSWP2 blb_drive release blb vdd sg13_lv_pmos w=4u l=0.13u mm_ok=0
"""


def sense_enable_lines(sae_load_ff=SAE_LOAD_FF, sae_n_load_ff=SAE_N_LOAD_FF):
    """One SAE pulse through drivers as strong as the macro's, with the other columns' load."""
    return f"""* sense enable, one pulse through drivers as strong as the macro's, with the other columns' load
VCLK clk 0 PWL(0 0 {SAE_START!r} 0 {SAE_START + EDGE!r} {{vdd}} {SAE_START + SAE_WIDTH!r} {{vdd}} {SAE_START + SAE_WIDTH + EDGE!r} 0)
XSAE sae clk vdd vss sg13g2_buf_16
XSAEN sae_n clk vdd vss sg13g2_inv_16
XCSAE sae vss cparasitic c={sae_load_ff}f
XCSAEN sae_n vss cparasitic c={sae_n_load_ff}f
"""


def bench_deck(header, netlist, kit_cells, vcm, column, cell=CELL, bitline_ff=BITLINE_FF,
               sae_load_ff=SAE_LOAD_FF, sae_n_load_ff=SAE_N_LOAD_FF):
    """Return the deck text: the amplifier on its column's load, set from sources through switches."""
    includes = [header, netlist] + ([kit_cells] if kit_cells else []) + list(column)
    include_lines = "\n".join(f".include {path}" for path in includes)
    return f"""{cell} offset bench, generated by simtrimsram.offset
{include_lines}
.param bl_cm={vcm!r} trial=0 start=0

{source_lines()}
* column load: precharge off, write driver off, cells and wire
XPRE bl blb vdd vdd precharge
XWD bl blb vss vss vdd vss write_driver
XCBL bl vss cparasitic c={bitline_ff}f
XCBLB blb vss cparasitic c={bitline_ff}f

{sense_enable_lines(sae_load_ff, sae_n_load_ff)}
XDUT bl blb sae sae_n {Q_NODE} vdd vss {cell}

* latch state held from the last read
.ic v(xdut.{LATCH_NODE})={{start*vdd}}

.options method=gear reltol=1e-4
.tran {MAX_STEP!r} {STOP!r}
.end
"""


def read_subcircuits(netlist):
    """Return each subcircuit's instance lines, by lower-case name."""
    subcircuits, current = {}, None
    with open(netlist, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                current = subcircuits.setdefault(words[1].lower(), [])
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None and keyword[0] == "x":
                current.append([word.lower() for word in words if "=" not in word])
    return subcircuits


def mismatch_probe(netlist, cell=CELL):
    """Return the ngspice path of the first kit MOS under the cell, to watch its mismatch draw."""
    subcircuits = read_subcircuits(netlist)

    def search(name, path, depth):
        for words in subcircuits.get(name, []):
            model = words[-1]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                return f"@n.{path}.{words[0]}.n{model}[delvto]"
            if model in subcircuits and depth < 8:
                found = search(model, f"{path}.{words[0]}", depth + 1)
                if found:
                    return found
        return None

    probe = search(cell.lower(), "xdut", 0)
    if probe is None:
        raise OffsetError(f"no sg13_lv MOS instance under {cell} in {netlist}, so the mismatch draw cannot be watched")
    return probe


class SpiceComparator:
    """The cell in one ngspice session, one transient a trial.

    Given circuits, a loaded circuit for each start state, a trial only alters the bitline
    sources, which saves the reset (a parse of the deck and the kit's libraries) that a trial
    takes otherwise.
    """

    def __init__(self, ngspice, vdd, probe, circuits=None, vcm=None):
        self.ngspice = ngspice
        self.vdd = vdd
        self.probe = probe
        self.circuits = circuits
        self.vcm = vcm
        self.trials = 0
        self.mismatch = None
        self.inputs = []
        self.common_modes = []

    def __call__(self, trial, start):
        self.prepare(trial, start)
        self.check_mismatch()

        # Simulate, then read the input as SAE starts and Q before and after the pulse
        self.simulate()
        self.trials += 1
        times = self.ngspice.vector("time")
        q = self.ngspice.vector(Q_NODE)
        if times[-1] < STOP * (1 - 1e-6):
            raise OffsetError(f"the transient stopped at {times[-1]:.3e} s")
        bl = self.ngspice.vector("bl")
        blb = self.ngspice.vector("blb")
        self.inputs.append((trial, float(np.interp(INPUT_SAMPLE, times, bl) - np.interp(INPUT_SAMPLE, times, blb))))
        self.common_modes.append(float(np.interp(INPUT_SAMPLE, times, bl) + np.interp(INPUT_SAMPLE, times, blb)) / 2)
        start_level = float(np.interp(START_SAMPLE, times, q))
        trial_level = float(np.interp(TRIAL_SAMPLE, times, q))
        self.ngspice.command("destroy all")

        start_q = level(start_level, self.vdd)
        if start_q != start:
            raise OffsetError(f"Q is {int(start_q)} before SAE where the latch was set to {int(start)}: "
                              "the operating point did not hold the latch, or the output polarity is swapped")
        try:
            return level(trial_level, self.vdd)
        except OffsetError as error:
            raise UndecidedTrial(str(error), trial) from None

    def prepare(self, trial, start):
        if self.circuits:
            self.ngspice.command(f"setcirc {self.circuits[bool(start)]}")
            self.ngspice.command(f"alter vbl dc = {self.vcm + trial / 2!r}")
            self.ngspice.command(f"alter vblb dc = {self.vcm - trial / 2!r}")
        else:
            self.ngspice.command(f"alterparam trial={trial!r}")
            self.ngspice.command(f"alterparam start={int(start)}")
            self.ngspice.command("reset")

    def simulate(self):
        # ngspice keeps its largest step for a whole run but reads nostepsizelimit again on each
        # resume, so the run is paused where the step limit changes. A stop at a time lands on a
        # breakpoint, so the polls stop after a count of points instead.
        ngspice = self.ngspice

        # Step freely through the operating point before the release
        ngspice.command("set nostepsizelimit")
        ngspice.command(f"stop when time > {QUIET_END!r}")
        ngspice.command("run")
        ngspice.command("delete all")

        # Hold the step through the pulse and until the latch has held Q with SAE low
        ngspice.command("unset nostepsizelimit")
        ngspice.command(f"stop when time > {SAE_START + SAE_WIDTH + EDGE!r}")
        ngspice.command("resume")
        ngspice.command("delete all")
        while not self.finished() and not self.latch_held():
            ngspice.command(f"stop after {len(ngspice.vector('time')) + POLL_POINTS}")
            ngspice.command("resume")
            ngspice.command("delete all")

        # Step freely to the end
        if not self.finished():
            ngspice.command("set nostepsizelimit")
            ngspice.command("resume")
        ngspice.command("unset nostepsizelimit")

    def finished(self):
        return self.ngspice.vector("time")[-1] >= STOP * (1 - 1e-6)

    def latch_held(self):
        """Return True once SAE is low and Q and the latch have sat at a rail for HOLD_TIME."""
        times = self.ngspice.vector("time")
        recent = times >= times[-1] - HOLD_TIME
        low, high = RAIL * self.vdd, (1 - RAIL) * self.vdd
        if np.any(self.ngspice.vector("sae")[recent] > low):
            return False
        for node in (Q_NODE, f"xdut.{LATCH_NODE}"):
            values = self.ngspice.vector(node)[recent]
            if not (np.all(values <= low) or np.all(values >= high)):
                return False
        return True

    def check_mismatch(self):
        # Compare one device's draw in every trial, since a redrawn sample or a circuit with
        # another draw is a new die
        self.ngspice.command(f"let mismatch_probe = {self.probe}")
        value = float(self.ngspice.vector("mismatch_probe")[0])
        if self.mismatch is None:
            self.mismatch = value
        elif value != self.mismatch:
            raise OffsetError("the mismatch sample changed between trials")


def bitline_offset(source_offset, inputs):
    """Map a trip point of the sources onto BL - BLB as the cell saw it when SAE started.

    The release switches inject charge that grows with the bitline level, so the input at the
    cell is a little smaller than the sources' difference. Every trial is linear in the source
    difference, so a straight-line fit over the trials maps one onto the other.
    """
    trials = np.array([trial for trial, _ in inputs], dtype=float)
    seen = np.array([value for _, value in inputs], dtype=float)
    if len(trials) < 2 or np.ptp(trials) <= 0:
        raise OffsetError("too few distinct trials to relate the sources to the bitlines")
    slope, intercept = np.polyfit(trials, seen, 1)
    residual = float(np.max(np.abs(seen - (slope * trials + intercept))))
    if not 0.7 < slope < 1.3:
        raise OffsetError(f"the bitlines follow the sources with a gain of {slope:.3f}, so the bench is broken")
    if residual > 1e-3:
        raise OffsetError(f"the bitlines depart from a straight line by {residual * 1e3:.2f} mV, so the release is not clean")
    return slope * source_offset + intercept, slope, intercept


def environment(name, hint="this bench runs under signoff"):
    value = os.environ.get(name, "")
    if not value:
        raise OffsetError(f"{name} is not set; {hint}")
    return value


def find_init():
    """Return the .spiceinit to send: signoff's, else the kit's own."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and os.path.isfile(os.path.join(folder, ".spiceinit")):
        return os.path.join(folder, ".spiceinit")

    # Point the kit's own file at this kit, whatever PDK says
    os.environ["PDK"] = KIT
    return os.path.join(environment("PDK_ROOT"), KIT, "libs.tech", "ngspice", ".spiceinit")


def find_kit_cells(netlist):
    """Return the kit's cell netlist, or None when the netlist already holds the SAE drivers."""
    with open(netlist, encoding="utf-8", errors="replace") as stream:
        text = stream.read().lower()
    if all(f".subckt {name} " in text for name in ("sg13g2_buf_16", "sg13g2_inv_16", "sg13g2_inv_2")):
        return None
    path = os.path.join(environment("PDK_ROOT"), KIT, KIT_CELLS)
    if not os.path.isfile(path):
        raise OffsetError(f"kit cell netlist {path} is missing")
    return path


def check_cell(netlist, cell):
    with open(netlist, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
                return
    raise OffsetError(f"{netlist} holds no subcircuit {cell}")


def check_column(column):
    if not column:
        raise OffsetError("no column netlist given: the precharge and write driver load the bitlines")
    names = set()
    for path in column:
        if not os.path.isfile(path):
            raise OffsetError(f"column netlist {path} is missing")
        with open(path, encoding="utf-8", errors="replace") as stream:
            for line in stream:
                words = line.split()
                if len(words) > 1 and words[0].lower() == ".subckt":
                    names.add(words[1].lower())
    missing = {"precharge", "write_driver"} - names
    if missing:
        raise OffsetError(f"the column netlists hold no {' or '.join(sorted(missing))}")


def common_mode(vdd, at_vdd):
    """Return the bitline common mode: the row's vcm, or the corner's own VDD."""
    if not at_vdd:
        return float(environment("SIGNOFF_VCM", "the row needs at = {vcm = [...]}"))
    if os.environ.get("SIGNOFF_VCM"):
        raise OffsetError("the row sets vcm, while --vcm-at-vdd takes the common mode from VDD")
    return vdd


def run(span, steps, column, cell=CELL, bitline_ff=BITLINE_FF, sae_load_ff=SAE_LOAD_FF,
        sae_n_load_ff=SAE_N_LOAD_FF, at_vdd=False):
    folder = environment("SIGNOFF_DIR")
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        vcm = common_mode(vdd, at_vdd)
    except ValueError as error:
        raise OffsetError(f"bad supply or common mode: {error}") from error
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise OffsetError(f"{path} is missing")
    check_cell(netlist, cell)
    column = [os.path.abspath(path) for path in column]
    check_column(column)
    probe = mismatch_probe(netlist, cell)
    kit_cells = find_kit_cells(netlist)
    init = find_init()

    # Write the deck into the run folder
    os.chdir(folder)
    with open("offset.sp", "w", encoding="utf-8") as stream:
        stream.write(bench_deck(header, netlist, kit_cells, vcm, column, cell, bitline_ff, sae_load_ff, sae_n_load_ff))

    # Load the circuit once for each start state; ngspice numbers its circuits from the newest
    start = time.process_time()
    with open("ngspice.log", "w", encoding="utf-8") as log:
        ngspice = Ngspice(log=log)
        ngspice.source_init(init)
        ngspice.command("set num_threads=1")
        ngspice.command("source offset.sp")
        ngspice.command("source offset.sp")
        ngspice.command("alterparam start=1")
        ngspice.command("reset")
        comparator = SpiceComparator(ngspice, vdd, probe, {True: 1, False: 2}, vcm)

        def report(text):
            print(text, file=sys.stderr, flush=True)

        report(f"offset at common mode {vcm:.3f} V, VDD {vdd:.3f} V, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
        source_offset = search(comparator, span, steps, report)

    offset, slope, intercept = bitline_offset(source_offset, comparator.inputs)
    report(f"trip point {source_offset * 1e3:+.3f} mV at the sources, {offset * 1e3:+.3f} mV at the bitlines "
           f"(gain {slope:.4f}, shift {intercept * 1e3:+.3f} mV)")
    report(f"bitline common mode as SAE starts: {min(comparator.common_modes):.3f} to {max(comparator.common_modes):.3f} V")
    report(f"{comparator.trials} transients in {time.process_time() - start:.1f} s of CPU time")
    return offset


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m simtrimsram.offset",
        description="Input offset of the column's sense amplifier by bisection, as a signoff command bench.",
    )
    parser.add_argument("--span-mv", type=float, default=100.0, help="bisection range, +- (default 100)")
    parser.add_argument("--steps", type=int, default=10, help="bisection steps (default 10)")
    parser.add_argument("--vcm-at-vdd", action="store_true",
                        help="take the common mode from the corner's VDD instead of the row's vcm")
    parser.add_argument("--cell", default=CELL, help=f"sense amplifier cell (default {CELL})")
    parser.add_argument("--column", nargs="+", default=[], metavar="NETLIST",
                        help="netlists of the precharge and write driver on the bitlines")
    parser.add_argument("--bitline-ff", type=float, default=BITLINE_FF,
                        help=f"cells and wire on each bitline (default {BITLINE_FF})")
    parser.add_argument("--sae-load-ff", type=float, default=SAE_LOAD_FF, help=f"SAE load of the other columns (default {SAE_LOAD_FF})")
    parser.add_argument("--sae-n-load-ff", type=float, default=SAE_N_LOAD_FF, help=f"SAE_N load of the other columns (default {SAE_N_LOAD_FF})")
    arguments = parser.parse_args(argv)
    if min(arguments.sae_load_ff, arguments.sae_n_load_ff, arguments.bitline_ff) < 0:
        parser.error("loads must not be negative")

    try:
        offset = run(arguments.span_mv * 1e-3, arguments.steps, arguments.column,
                     arguments.cell, arguments.bitline_ff, arguments.sae_load_ff, arguments.sae_n_load_ff,
                     arguments.vcm_at_vdd)
    except (OffsetError, NgspiceError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
