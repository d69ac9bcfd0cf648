"""Real-number model parameters and runs"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import time

import numpy as np

from simtrimsram import offset, parts
from simtrimsram.ngspice import Ngspice, NgspiceError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(8)
STROBE_NS = 4.0
CRITICAL_ROW = 15
CRITICAL_COLUMN = 15

# Trim runs at the production conditions, whatever the corner's supply and temperature
TRIM_VDD = 1.2
TRIM_TEMP = 27

# Parameter names in the order of the parameter file, all in SI units
NAMES = (["t_clk_wl_en", "t_wordline", "t_wordline_rise", "i_cell", "c_bl"] + [f"t_replica_{code}" for code in CODES]
         + ["t_sae_width", "t_sense", "v_sense", "tau_sense", "t_q", "sigma_offset"])

# The Q inverter is driven by QB, so the latch has decided when QB crosses mid-rail
LATCH_OUTPUT = "qb"

# Inputs of the sense amplifier runs, BL above BLB, in volts. Reads sense tens to hundreds
# of millivolts. Below about 10 mV the NAND3 stage leaves the decision to the slower path,
# and the delay jumps by more than 300 ps at tt, which one logarithm cannot follow, so the
# law is fitted from 20 mV up.
SENSE_INPUTS = [0.02, 0.04, 0.08, 0.16, 0.32, 0.64]

# Kit mismatch coefficients: threshold in V um and current factor in um, over sqrt(W L)
THRESHOLD = {"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022}
CURRENT_FACTOR = {"sg13_lv_nmos": 0.005, "sg13_lv_pmos": 0.0033}

# Side 1 of each mirrored pair of the amplifier, whose share is sqrt(2) times one device's,
# the shared clock device, and the devices whose current factor counts as well
PAIRED_DEVICES = ["xa1", "xb1", "xpb1", "xpc1", "xpa1", "xqa1", "xqb1", "xqc1", "xma1", "xmb1", "xmc1", "xnr1",
                  "xin1n", "xin1p", "xip1n", "xip1p"]
SHARED_DEVICES = ["xc1"]
CURRENT_FACTOR_DEVICES = ["xa1", "xb1", "xpb1", "xqa1", "xqb1", "xmb1"]

# Each device is moved by three of its sigmas, so that the trip point moves well clear of
# the bisection's resolution.
SHIFT_SIGMAS = 3
SENSITIVITY_STEPS = 7


class ModelError(RuntimeError):
    """The model could not be fitted, built or run."""


# Parameter files

def write_parameters(path, parameters):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    with open(path, "w", encoding="utf-8") as stream:
        for name in NAMES:
            stream.write(f"{name} {parameters[name]:.6e}\n")


def read_parameters(path):
    parameters = {}
    with open(path, encoding="utf-8") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2 or words[0] not in NAMES:
                raise ModelError(f"{path}:{number}: not a parameter line: {line.strip()}")
            parameters[words[0]] = float(words[1])
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    return parameters


# Fit

def fit_bitline(windows, splits):
    """Bitline slope S in V/s and wordline rise in s, from split = S x (window - rise).

    The window runs from the far wordline's 50% point to SAE. The rise is where the line
    crosses zero split: the cell current builds up while the far wordline rises, and the
    row closes a little ahead of SAE.
    """
    windows = np.asarray(windows, dtype=float)
    splits = np.asarray(splits, dtype=float)
    if len(windows) != len(splits) or len(windows) < 2 or np.ptp(windows) <= 0:
        raise ModelError("the slope needs at least two distinct windows with their splits")
    if np.any(windows <= 0):
        raise ModelError("SAE comes before the far wordline in some read, so the window is not positive")
    slope, intercept = np.polyfit(windows, splits, 1)
    if slope <= 0:
        raise ModelError(f"the bitline split falls with the window (slope {slope:.3g} V/s)")
    rise = float(-intercept / slope)
    if not 0 <= rise < float(np.min(windows)):
        raise ModelError(f"the wordline rise of {rise * 1e12:.0f} ps lies outside 0 to the shortest window")
    return float(slope), rise


def fit_sense(inputs, delays):
    """Return (t_sense, v_sense, tau_sense) of delay = t_sense + tau_sense x ln(v_sense / input).

    v_sense is the geometric mean of the inputs, so that t_sense is the delay inside the
    measured range.
    """
    inputs = np.asarray(inputs, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if len(inputs) != len(delays) or len(inputs) < 3:
        raise ModelError("the sense amplifier fit needs at least three inputs with their delays")
    if np.any(inputs <= 0):
        raise ModelError("a sense amplifier input is not positive")
    logs = np.log(inputs)
    if np.ptp(logs) <= 0:
        raise ModelError("the sense amplifier inputs are all the same")
    v_sense = float(np.exp(np.mean(logs)))
    slope, intercept = np.polyfit(np.log(v_sense / inputs), delays, 1)
    if slope <= 0:
        raise ModelError(f"the sense amplifier gets faster at smaller inputs (tau {slope * 1e12:.2f} ps)")
    return float(intercept), v_sense, float(slope)


def offset_sigma(shares):
    """Root-sum-square of each device's share of the input offset, in volts."""
    if not shares:
        raise ModelError("no device share for the offset sigma")
    return math.sqrt(sum(share * share for share in shares))


def fit_parameters(reads, sense, sigma, cell_current):
    """Model parameters from the block runs.

    reads holds for each code the printed figures of the reads run (t_clk_wl_en_N,
    t_wordline_N, t_replica_N, t_sae_width_N and split_N); sense holds the sense
    amplifier's (input, SAE to Q, QB to Q) triples.
    """
    parameters = {}
    for name in ("t_clk_wl_en", "t_wordline", "t_sae_width"):
        values = [reads[f"{name}_{code}"] for code in CODES]
        if min(values) <= 0:
            raise ModelError(f"{name} is not positive in every read: {values}")
        parameters[name] = float(np.mean(values))
    for code in CODES:
        parameters[f"t_replica_{code}"] = reads[f"t_replica_{code}"]

    # Bitline slope from the split at each code, against its own wordline
    windows = [reads[f"t_replica_{code}"] - reads[f"t_wordline_{code}"] for code in CODES]
    splits = [reads[f"split_{code}"] for code in CODES]
    slope, parameters["t_wordline_rise"] = fit_bitline(windows, splits)
    if cell_current <= 0:
        raise ModelError(f"the cell read current is not positive ({cell_current:.3g} A)")
    parameters["i_cell"] = cell_current
    parameters["c_bl"] = cell_current / slope

    # Sense amplifier against its input, and the Q buffer
    if len(sense) < 3:
        raise ModelError(f"the sense amplifier resolved only {len(sense)} inputs")
    # The Q buffer's delay is taken at the largest input, where the latch output is clean.
    t_q = max(sense)[2]
    if t_q <= 0:
        raise ModelError(f"the Q buffer delay is not positive ({t_q * 1e12:.1f} ps)")
    t_sense, v_sense, tau_sense = fit_sense([row[0] for row in sense], [row[1] - t_q for row in sense])
    parameters.update(t_sense=t_sense, v_sense=v_sense, tau_sense=tau_sense, t_q=t_q)
    if sigma <= 0:
        raise ModelError("the offset sigma is not positive")
    parameters["sigma_offset"] = sigma
    return parameters


# Trim table

def table_codes(path=ROOT / "trim" / "codes.spice"):
    """Return the code of each process row of the trim table, in row order."""
    text = pathlib.Path(path).read_text()
    match = re.search(r"^\.param\s+trim_code\s*=\s*\{(.*)\}\s*$", text, re.MULTILINE)
    if not match:
        raise ModelError(f"{path} has no trim_code line")
    rows = dict((int(row), int(code)) for row, code in re.findall(r"trim_row\s*==\s*(\d+)\s*\?\s*(\d+)", match.group(1)))
    last = re.search(r":\s*(\d+)\s*$", match.group(1))
    if not rows or not last:
        raise ModelError(f"{path}: cannot read the codes from {match.group(1)}")
    codes = [rows.get(row, int(last.group(1))) for row in range(max(rows) + 2)]
    if any(not 0 <= code <= 7 for code in codes):
        raise ModelError(f"{path}: a code lies outside 0 to 7: {codes}")
    return codes


def table_text(codes, command):
    """The trim table, one code a process row."""
    choice = " : ".join(f"trim_row == {row} ? {code}" for row, code in enumerate(codes[:-1]))
    return "\n".join([
        f"* Trim codes: generated by {command} from the trim procedure on the model, do not edit",
        "* One code for each process row (trim_row: 0 tt, 1 ss, 2 ff, 3 sf, 4 fs).",
        f".param trim_code = {{{choice} : {codes[-1]}}}",
        "",
        "* code bits for the TRIM pins",
        ".param trim_bit0 = {trim_code - 2*floor(trim_code/2)}",
        ".param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}",
        ".param trim_bit2 = {floor(trim_code/4)}",
        "",
    ])


# Model runs in Icarus

def kit_verilog():
    folder = pathlib.Path(offset.environment("PDK_ROOT", "the kit's cell models are needed")) / offset.KIT / \
        "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in paths:
        if not path.is_file():
            raise ModelError(f"kit cell model {path} is missing")
    return [str(path) for path in paths]


def model_sources():
    return [str(ROOT / "model" / name) for name in ("testbench.sv", "sram16x16_model.sv", "sram_core.sv")] + \
        [str(ROOT / "rtl" / "sequencer.sv")] + kit_verilog()


READ_LINE = re.compile(r"^read address=(\d+) q=([0-9a-fA-FxXzZ]{4}) access_ns=([-+0-9.eE]+) split_mv=([-+0-9.eE]+)\s*$")


class ModelMacro:
    """The macro as the trim procedure sees it, on the real-number model in Icarus."""

    def __init__(self, params_path, seed=1, folder=None):
        self.params_path = os.path.abspath(params_path)
        read_parameters(self.params_path)
        self.seed = int(seed)
        self.folder = folder or tempfile.mkdtemp(prefix="model_")
        os.makedirs(self.folder, exist_ok=True)
        self.binary = os.path.join(self.folder, "model.vvp")
        self.runs = 0

        # Compile once for every run
        result = subprocess.run(["iverilog", "-g2012", "-o", self.binary] + model_sources(),
                                capture_output=True, text=True)
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.strip() and "ifnone with an edge-sensitive path" not in line]
        if result.returncode != 0 or errors:
            raise ModelError("iverilog failed: " + "; ".join(errors[:5] or [f"exit {result.returncode}"]))

    def reads(self, code, operations):
        """Return (address, word, access_ns, split_mv) for each read, in order."""
        if not 0 <= code <= 7:
            raise ModelError(f"trim code {code} outside 0 to 7")
        lines = []
        expected = 0

        # The core's words start at zero; a read line carries the word the row holds, so the
        # testbench can put its complement on D
        stored = [0] * 16
        for operation in operations:
            if operation[0] == "write" and len(operation) == 3:
                _, address, word = operation
                if not 0 <= word < 1 << 16:
                    raise ModelError(f"{word!r} is not a 16-bit word")
                lines.append(f"write {address:x} {word:04x}")
            elif operation[0] == "read" and len(operation) == 2:
                address = operation[1]
                lines.append(f"read {address:x} {stored[address % 16]:04x}")
                expected += 1
            else:
                raise ModelError(f"unknown operation {operation!r}")
            if not 0 <= address < 16:
                raise ModelError(f"address {address} outside 0 to 15")
            if operation[0] == "write":
                stored[address] = word
        self.runs += 1
        vectors = os.path.join(self.folder, f"vectors{self.runs}.txt")
        with open(vectors, "w", encoding="utf-8") as stream:
            stream.write("\n".join(lines) + "\n")

        # Run, then take every read line
        result = subprocess.run(["vvp", "-n", self.binary, f"+params={self.params_path}", f"+seed={self.seed}",
                                 f"+trim={code}", f"+vectors={vectors}"],
                                capture_output=True, text=True, cwd=self.folder)
        output = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"FATAL|ERROR|error", output):
            raise ModelError(f"vvp failed on code {code}: " + " ".join(output.strip().splitlines()[-3:]))
        if "testbench: done" not in output:
            raise ModelError(f"the model run on code {code} stopped before its last cycle")
        reads = []
        for line in output.splitlines():
            match = READ_LINE.match(line.strip())
            if match:
                if re.search(r"[xXzZ]", match.group(2)):
                    raise ModelError(f"read of address {match.group(1)} gave an unknown word {match.group(2)}")
                reads.append((int(match.group(1)), int(match.group(2), 16), float(match.group(3)),
                              float(match.group(4))))
        if len(reads) != expected:
            raise ModelError(f"the model printed {len(reads)} read lines for {expected} reads")
        return reads

    def run(self, code, operations):
        return [word for _, word, _, _ in self.reads(code, operations)]


# Block runs

def reads_deck():
    """Reads of the critical row at codes 0 to 7, with a bitcell on its own for the read current."""
    decks = parts.deck_writer()
    word = decks.checkerboard_word(CRITICAL_ROW)
    cycles = [decks.Cycle("read", CRITICAL_ROW, word, trim=code, pins=decks.complement(word)) for code in CODES]
    column = CRITICAL_COLUMN
    control = []
    for code in CODES:
        start = decks.edge(code)
        control += [
            f"meas tran tclk{code} when v(clk)=$&half rise=1 from={start - 1:.3f}n",
            f"meas tran twlen{code} when v(wl_en)=$&half rise=1 from={start:.3f}n",
            f"meas tran twl{code} when v(wl{CRITICAL_ROW})=$&half rise=1 from={start:.3f}n",
            f"meas tran tsae{code} when v(sae)=$&half rise=1 from={start:.3f}n",
            f"meas tran tsaeoff{code} when v(sae)=$&half fall=1 from={start:.3f}n",
            f"meas tran bl{code} find v(bl{column}) at=$&tsae{code}",
            f"meas tran blb{code} find v(blb{column}) at=$&tsae{code}",
            f"let t_clk_wl_en_{code} = twlen{code} - tclk{code}",
            f"let t_wordline_{code} = twl{code} - twlen{code}",
            f"let t_replica_{code} = tsae{code} - twlen{code}",
            f"let t_sae_width_{code} = tsaeoff{code} - tsae{code}",
            f"let split_{code} = abs(blb{code} - bl{code})",
            f"print t_clk_wl_en_{code} t_wordline_{code} t_replica_{code} t_sae_width_{code} split_{code}",
        ]
    control += [
        f"meas tran cell_current avg i(VICELL) from={decks.edge(0):.3f}n to={decks.edge(0) + 1:.3f}n",
        "let i_cell = abs(cell_current)",
        "print i_cell",
    ]
    saves = ["v(clk)", "v(wl_en)", f"v(wl{CRITICAL_ROW})", "v(sae)", f"v(bl{column})", f"v(blb{column})", "v(vdd)",
             "i(VICELL)"]
    text = decks.deck("model reads at codes 0 to 7, written by simtrimsram.model", cycles, saves, control,
                      reduced=True, stop_ns=decks.edge(len(cycles) - 1) + 8.0)

    # Hold one bitcell's wordline and bitlines at VDD, its stored 0 on the BL side
    cell = ["* read current of one bitcell, wordline and bitlines at VDD",
            "VICELL vdd icell_bl 0",
            "XICELL icell_bl vdd vdd vdd 0 bitcell",
            ".ic v(xicell.q)=0 v(xicell.qb)={vdd}", ""]
    at = text.index(".save ")
    return text[:at] + "\n".join(cell) + text[at:]


def read_deck():
    """One read of the critical row at the table's code, Q starting at the complement."""
    decks = parts.deck_writer()
    word = decks.checkerboard_word(CRITICAL_ROW)
    cycles = [decks.read_against(CRITICAL_ROW, word)]
    column = CRITICAL_COLUMN
    start = decks.edge(0)
    control = [
        f"meas tran tclk when v(clk)=$&half rise=1 from={start - 1:.3f}n",
        f"meas tran tq when v(q{column})=$&half cross=1 from={start:.3f}n to={start + STROBE_NS:.3f}n",
        f"meas tran tsae when v(sae)=$&half rise=1 from={start:.3f}n",
        f"meas tran bl find v(bl{column}) at=$&tsae",
        f"meas tran blb find v(blb{column}) at=$&tsae",
        "let access_ns = (tq - tclk)*1e9",
        "let split_mv = abs(blb - bl)*1e3",
        "print access_ns split_mv",
    ]
    saves = ["v(clk)", f"v(q{column})", "v(sae)", f"v(bl{column})", f"v(blb{column})", "v(vdd)"]
    return decks.deck("model comparison read, written by simtrimsram.model", cycles, saves, control, reduced=True,
                      q_start=decks.complement(word), stop_ns=decks.after_last_strobe(cycles))


def trim_header(header, path, vdd=TRIM_VDD, temp=TRIM_TEMP):
    """Copy signoff's header with the production supply and temperature in place of the corner's."""
    text = pathlib.Path(header).read_text()
    text, temps = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text, flags=re.MULTILINE)
    if temps != 1 or supplies != 1:
        raise ModelError(f"{header} has {temps} .temp and {supplies} vdd lines, not one of each")
    pathlib.Path(path).write_text(text)
    return str(path)


class Runs:
    """Decks of one bench, started side by side, one ngspice thread each."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.cells = sorted(str(path) for path in (ROOT / "build" / "xschem").glob("*.spice"))
        if not self.cells:
            raise ModelError("no leaf cell netlists under build/xschem; run make netlists")
        self.cells.append(parts.kit_cells())
        self.init = offset.find_init()

    def start(self, name, text):
        part = os.path.join(self.folder, name)
        os.makedirs(part, exist_ok=True)
        source = os.path.join(part, "source.sp")
        with open(source, "w", encoding="utf-8") as stream:
            stream.write(text)
        with open(os.path.join(part, "run.sp"), "w", encoding="utf-8") as stream:
            stream.write(parts.assemble(source, str(ROOT), self.header, self.netlist, self.cells))
        parts.write_init(part, self.init)
        log = open(os.path.join(part, "run.log"), "w", encoding="utf-8")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=part, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, SPICE_USERINIT_DIR=part))
        report(f"started {name} in {part}")
        return name, part, log, process, time.time()

    def finish(self, job, figures):
        name, part, log, process, start = job
        code = process.wait()
        log.close()
        if code != 0:
            raise ModelError(f"ngspice exited with {code} on {name}")
        values = parts.read_log(os.path.join(part, "run.log"), figures)
        report(f"{name} done after {(time.time() - start) / 60:.1f} min")
        return values


def report(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


class ShiftedComparator(offset.SpiceComparator):
    """The amplifier with some devices altered after every reset."""

    alters = ()

    def check_mismatch(self):
        for command in self.alters:
            self.ngspice.command(command)


def sense_runs(folder, header, vdd):
    """Delay of the schematic amplifier against its input, and its offset sigma, in one ngspice session.

    Returns ([(input, SAE to Q, QB to Q)], sigma, shares).
    """
    netlist = str(ROOT / "build" / "xschem" / f"{offset.CELL}.spice")
    column = [str(ROOT / "build" / "xschem" / f"{name}.spice") for name in ("precharge", "write_driver")]
    for path in [netlist] + column:
        if not os.path.isfile(path):
            raise ModelError(f"{path} is missing; run make netlists")
    deck = offset.bench_deck(header, netlist, offset.find_kit_cells(netlist), vdd, column)

    # Load Q as in the macro: a kit buffer input and 10 fF
    instance = re.search(r"^XDUT .*$", deck, re.MULTILINE)
    deck = deck[:instance.end()] + f"\nXLQ qload {offset.Q_NODE} vdd vss sg13g2_buf_1\nCLQ {offset.Q_NODE} vss 10f" + \
        deck[instance.end():]
    sense_folder = os.path.join(folder, "sense")
    os.makedirs(sense_folder, exist_ok=True)
    path = os.path.join(sense_folder, "sense.sp")
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(deck)
    devices = device_sizes(netlist, offset.CELL)

    start = time.process_time()
    with open(os.path.join(sense_folder, "ngspice.log"), "w", encoding="utf-8") as log:
        ngspice = Ngspice(log=log)
        ngspice.source_init(offset.find_init())
        ngspice.command("set num_threads=1")
        ngspice.command(f"source {path}")
        comparator = ShiftedComparator(ngspice, vdd, None)

        # Delay against input, the higher bitline held at VDD as in a read
        delays = []
        for value in SENSE_INPUTS:
            ngspice.command(f"alterparam bl_cm={vdd - value / 2!r}")
            row = sense_delay(ngspice, value, vdd)
            if row:
                delays.append(row)
                report(f"sense amplifier: {row[0] * 1e3:.1f} mV reaches Q {row[1] * 1e12:.0f} ps after SAE, "
                       f"{row[2] * 1e12:.0f} ps after QB")
            else:
                report(f"sense amplifier: {value * 1e3:.1f} mV does not resolve within SAE")

        # Offset sensitivity to each device at the read's common mode
        ngspice.command(f"alterparam bl_cm={vdd!r}")
        span = 0.1
        base = trip(comparator, [], -span, span, 10)
        report(f"sense amplifier: trip point {base * 1e3:+.2f} mV without mismatch")
        shares = []
        for name in PAIRED_DEVICES + SHARED_DEVICES + [f"{device}:beta" for device in CURRENT_FACTOR_DEVICES]:
            device, _, kind = name.partition(":")
            if device not in devices:
                raise ModelError(f"{netlist} has no device {device} in {offset.CELL}")
            model, width, length = devices[device]
            area = math.sqrt(width * length)
            if kind:
                sigma = CURRENT_FACTOR[model] / area
                command = f"alter @n.xdut.{device}.n{model}[factuo]={1 + SHIFT_SIGMAS * sigma!r}"
                window = 0.02
            else:
                sigma = THRESHOLD[model] / area
                command = f"alter @n.xdut.{device}.n{model}[delvto]={SHIFT_SIGMAS * sigma!r}"
                window = 2.5 * SHIFT_SIGMAS * sigma
            moved = trip(comparator, [command], base - window, base + window, SENSITIVITY_STEPS)
            share = abs(moved - base) / SHIFT_SIGMAS
            if device not in SHARED_DEVICES:
                share *= math.sqrt(2)
            shares.append((name, share))
            report(f"sense amplifier: {name} {width:g}/{length:g} um, share {share * 1e3:.2f} mV")
        report(f"sense amplifier runs: {comparator.trials} transients in {time.process_time() - start:.0f} s of CPU time")
    return delays, offset_sigma([share for _, share in shares]), shares


def sense_delay(ngspice, value, vdd):
    """Return (input at SAE, SAE to Q, QB to Q) for one input, or None when Q does not change."""
    ngspice.command(f"alterparam trial={value!r}")
    ngspice.command("alterparam start=0")
    ngspice.command("reset")
    ngspice.command("run")
    times = ngspice.vector("time")
    sae = ngspice.vector("sae")
    latch = ngspice.vector(f"xdut.{LATCH_OUTPUT}")
    q = ngspice.vector(offset.Q_NODE)
    bitline = ngspice.vector("bl") - ngspice.vector("blb")
    ngspice.command("destroy all")
    t_sae = crossing(times, sae, vdd / 2, rising=True)
    if t_sae is None:
        raise ModelError("SAE never rises in the sense amplifier run")
    t_q = crossing(times, q, vdd / 2, after=t_sae)
    if t_q is None or q[-1] < vdd / 2:
        return None
    t_latch = last_crossing(times, latch, vdd / 2, before=t_q)
    return float(np.interp(t_sae, times, bitline)), t_q - t_sae, t_q - t_latch


def crossing(times, signal, level, rising=None, after=0.0):
    """First time after 'after' at which signal crosses level, interpolated; None if it never does."""
    above = signal >= level
    for index in range(1, len(times)):
        if times[index] <= after or above[index] == above[index - 1]:
            continue
        if rising is not None and above[index] != rising:
            continue
        fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
        return float(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return None


def last_crossing(times, signal, level, before):
    """Last time before 'before' at which signal crosses level; QB can cross and return before it settles."""
    above = signal >= level
    found = None
    for index in range(1, len(times)):
        if times[index] > before:
            break
        if above[index] != above[index - 1]:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            found = float(times[index - 1] + fraction * (times[index] - times[index - 1]))
    if found is None:
        raise ModelError("Q changes without its latch output crossing mid-rail")
    return found


def trip(comparator, alters, low, high, steps):
    """Trip point of BL - BLB at the sources between low and high, bisected from the opposite start state."""
    comparator.alters = alters

    def decide(value):
        return comparator(value, value <= 0)

    if decide(low) or not decide(high):
        raise ModelError(f"the trip point lies outside {low * 1e3:+.1f} to {high * 1e3:+.1f} mV with {alters}")
    for _ in range(steps):
        middle = 0.5 * (low + high)

        # Stop where Q is still undecided at the sample, since that input lies within a
        # fraction of a millivolt of the trip point.
        try:
            above = decide(middle)
        except offset.OffsetError as error:
            if "undecided" not in str(error):
                raise
            comparator.ngspice.command("destroy all")
            return middle
        if above:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def device_sizes(netlist, cell):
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


def reads_figures():
    return [f"{name}_{code}" for code in CODES for name in
            ("t_clk_wl_en", "t_wordline", "t_replica", "t_sae_width", "split")] + ["i_cell"]


def fit_corner(folder, header, netlist, vdd, compare=False):
    """Block runs at one corner, then the fit; with compare, the transistor read as well."""
    runs = Runs(folder, header, netlist)
    reads_job = runs.start("reads", reads_deck())
    read = None
    if compare:
        read = runs.finish(runs.start("read", read_deck()), ["access_ns", "split_mv"])
        report(f"transistor read: access {read['access_ns']:.3f} ns, split {read['split_mv']:.1f} mV")
    sense, sigma, _ = sense_runs(folder, header, vdd)
    reads = runs.finish(reads_job, reads_figures())
    parameters = fit_parameters(reads, sense, sigma, reads["i_cell"])
    path = os.path.join(folder, "model_params.txt")
    write_parameters(path, parameters)
    report(f"parameters in {path}")
    for name in NAMES:
        report(f"  {name} {parameters[name]:.4e}")
    return path, parameters, read


# Commands

def signoff_inputs():
    folder = offset.environment("SIGNOFF_DIR")
    header = os.path.abspath(offset.environment("SIGNOFF_HEADER"))
    netlist = os.path.abspath(offset.environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise ModelError(f"{path} is missing")
    row = int(offset.environment("SIGNOFF_TRIM_ROW", "the corner needs its trim_row"))
    return folder, header, netlist, row


def compare_command():
    folder, header, netlist, row = signoff_inputs()
    vdd = float(offset.environment("SIGNOFF_VDD"))
    code = table_codes()[row]
    report(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, table code {code}")
    path, _, read = fit_corner(folder, header, netlist, vdd, compare=True)

    # The same read on the model: row 15 over a Q that holds the complement
    decks = parts.deck_writer()
    word = decks.checkerboard_word(CRITICAL_ROW)
    operations = [("write", 0, decks.complement(word)), ("write", CRITICAL_ROW, word), ("read", 0),
                  ("read", CRITICAL_ROW)]
    macro = ModelMacro(path, folder=os.path.join(folder, "icarus"))
    reads = macro.reads(code, operations)
    _, value, access_ns, split_mv = reads[-1]
    if value != word:
        raise ModelError(f"the model read {value:04x} where {word:04x} was written")
    error = 100 * abs(access_ns - read["access_ns"]) / read["access_ns"]
    print(f"access_ns = {access_ns:.4f}")
    print(f"split_mv = {split_mv:.2f}")
    print(f"transistor_access_ns = {read['access_ns']:.4f}")
    print(f"transistor_split_mv = {read['split_mv']:.2f}")
    print(f"access_error_pct = {error:.3f}")


def trim_command():
    folder, header, netlist, row = signoff_inputs()
    try:
        from simtrimsram import trim
    except ImportError as error:
        raise ModelError(f"the trim procedure is not there ({error})") from error
    production = trim_header(header, os.path.join(folder, "header_trim.spice"))
    report(f"process {os.environ.get('SIGNOFF_PROCESS', '?')} at {TRIM_VDD} V and {TRIM_TEMP} C")
    path, _, _ = fit_corner(folder, production, netlist, TRIM_VDD)
    macro = ModelMacro(path, folder=os.path.join(folder, "icarus"))
    code = trim.trim(macro)
    table = table_codes()[row]
    with open(os.path.join(folder, "trim_code.txt"), "w", encoding="utf-8") as stream:
        stream.write(f"{row} {code}\n")
    report(f"trim picks code {code}, the table holds {table} for row {row}")
    print(f"code = {code}")
    print(f"codes_differing = {int(code != table)}")


def table_command(runs, output):
    """Write the trim table from the codes that the trim bench left in each run folder."""
    codes = {}
    for path in sorted(pathlib.Path(runs).rglob("trim_code.txt")):
        row, code = (int(word) for word in path.read_text().split())
        codes[row] = code
        report(f"{path}: row {row} code {code}")
    rows = len(table_codes())
    missing = [row for row in range(rows) if row not in codes]
    if missing:
        raise ModelError(f"no trim code under {runs} for rows {missing}")
    pathlib.Path(output).write_text(table_text([codes[row] for row in range(rows)], "make trim-table"))
    report(f"wrote {output}")


def dies_command(runs, count, first_seed):
    """Run the trim on fixed-seed dies of the model fitted by one trim bench run."""
    from simtrimsram import trim

    paths = sorted(pathlib.Path(runs).rglob("model_params.txt"))
    if len(paths) != 1:
        raise ModelError(f"expected one model_params.txt under {runs}, found {len(paths)}")
    if count < 1:
        raise ModelError(f"die count {count} is not positive")
    report(f"trim on {count} dies of {paths[0]}, seeds {first_seed} to {first_seed + count - 1}")
    first_clean = {}
    for seed in range(first_seed, first_seed + count):
        macro = ModelMacro(paths[0], seed=seed)
        try:
            code = trim.trim(macro, report=lambda line: None)
        except trim.TrimError as error:
            first_clean[seed] = None
            report(f"die {seed}: no trimmed code ({error})")
            continue
        first_clean[seed] = code - trim.GUARD_STEPS
        report(f"die {seed}: first clean code {first_clean[seed]}, trimmed code {code}")

    # Tally the first clean codes
    for code in sorted(set(first_clean.values()), key=lambda value: 99 if value is None else value):
        dies = [seed for seed, value in first_clean.items() if value == code]
        label = "no trimmed code" if code is None else f"first clean code {code}"
        print(f"{label}: {len(dies)} dies ({', '.join(map(str, dies))})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m simtrimsram.model",
                                     description="Fit the real-number model from block runs and run it.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("compare", help="signoff command bench: fit, then the model against one transistor read")
    commands.add_parser("trim", help="signoff command bench: fit at 1.2 V and 27 C, then the trim procedure")
    table = commands.add_parser("table", help="write the trim table from the trim bench's run folders")
    table.add_argument("runs", help="folder holding the trim runs of every process")
    table.add_argument("--output", default=str(ROOT / "trim" / "codes.spice"))
    dies = commands.add_parser("dies", help="trim fixed-seed dies of the model from one trim bench run")
    dies.add_argument("runs", help="run folder of the trim bench at one process")
    dies.add_argument("--count", type=int, default=30, help="number of dies (default 30)")
    dies.add_argument("--first-seed", type=int, default=1, help="seed of the first die (default 1)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "compare":
            compare_command()
        elif arguments.command == "trim":
            trim_command()
        elif arguments.command == "dies":
            dies_command(arguments.runs, arguments.count, arguments.first_seed)
        else:
            table_command(arguments.runs, arguments.output)
    except (ModelError, offset.OffsetError, parts.PartsError, NgspiceError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
