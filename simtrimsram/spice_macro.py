"""Macro on transistors behind the trim interface"""

import argparse
import glob
import os
import pathlib
import resource
import subprocess
import sys
import time

from simtrimsram import parts, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Bits between these fractions of VDD at the strobe are neither 0 nor 1
HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2


make_decks = parts.deck_writer()


def start_word(address):
    """The word each row holds from the deck's .ic states before any write."""
    return make_decks.checkerboard_word(address)


def cycles_for(code, operations):
    """One clock cycle an operation, every read against the complement of the word the row holds."""
    trim.check_code(code)
    trim.check_operations(operations)
    stored = {address: start_word(address) for address in trim.ADDRESSES}
    cycles, reads = [], []
    for index, operation in enumerate(operations):
        if operation[0] == "write":
            _, address, word = operation
            stored[address] = word
            cycles.append(make_decks.Cycle("write", address, word, trim=code))
        else:
            address = operation[1]
            cycle = make_decks.read_against(address, stored[address])
            cycle.trim = code
            cycles.append(cycle)
            reads.append((index, address, stored[address]))
    return cycles, reads


def strobe_name(read, bit):
    return f"r{read}b{bit}"


def deck_text(code, operations, title):
    """Return the deck and its reads as (cycle index, address, expected word)."""
    cycles, reads = cycles_for(code, operations)
    control = []
    for read, (index, _, _) in enumerate(reads):
        strobe = make_decks.edge(index) + make_decks.STROBE_NS
        control += [f"meas tran {strobe_name(read, bit)} find v(q{bit}) at={strobe:.3f}n"
                    for bit in range(trim.WORD_BITS)]
    saves = [f"v(q{bit})" for bit in range(trim.WORD_BITS)] + ["v(vdd)"]
    stop = make_decks.after_last_strobe(cycles) if reads else None
    return make_decks.deck(title, cycles, saves, control, stop_ns=stop), reads


def decide(volts, vdd):
    """Return the bit a strobed level stands for, or None between the thresholds."""
    if volts > HIGH_FRACTION * vdd:
        return 1
    if volts < LOW_FRACTION * vdd:
        return 0
    return None


def words_from_levels(values, reads):
    """Return the words read and the undecided bits as (read, bit, volts)."""
    vdd = values["vddnow"]
    words, undecided = [], []
    for read, (_, _, expected) in enumerate(reads):
        word = 0
        for bit in range(trim.WORD_BITS):
            volts = values[strobe_name(read, bit)]
            value = decide(volts, vdd)
            if value is None:
                # Count a level between the thresholds as wrong, so it can never pass a read
                value = 1 - ((expected >> bit) & 1)
                undecided.append((read, bit, volts))
            word |= value << bit
        words.append(word)
    return words, undecided


class SpiceMacro:
    """The whole macro as simulated under signoff, one ngspice run a call of run()."""

    def __init__(self, folder, header, netlist, cells, root=None, report=trim.print_progress):
        self.folder = pathlib.Path(folder)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.cells = cells
        self.root = root or os.getcwd()
        self.report = report
        self.runs = 0
        self.cpu_seconds = 0.0
        self.undecided = []

    @classmethod
    def from_signoff(cls, cell_globs, report=trim.print_progress):
        header = parts.environment("SIGNOFF_HEADER")
        netlist = parts.environment("SIGNOFF_NETLIST")
        cells = sorted({os.path.abspath(path) for pattern in cell_globs for path in glob.glob(pattern)})
        if not cells:
            raise parts.PartsError(f"no leaf cell netlist matches {' '.join(cell_globs)}")
        cells.append(parts.kit_cells())
        return cls(parts.environment("SIGNOFF_DIR"), header, netlist, cells, report=report)

    def run(self, code, operations):
        operations = list(operations)
        self.runs += 1
        folder = self.folder / f"run{self.runs}_code{code}"
        folder.mkdir(parents=True, exist_ok=True)
        text, reads = deck_text(code, operations, f"macro run {self.runs} at trim code {code} "
                                                  "(written by simtrimsram/spice_macro.py)")
        deck_path = folder / "deck.sp"
        deck_path.write_text(text)

        # Assemble under the sign-off netlist, one thread a run
        init = parts.signoff_init()
        (folder / "run.sp").write_text(parts.assemble(str(deck_path), self.root, self.header, self.netlist,
                                                      self.cells))
        parts.write_init(str(folder), init)

        # Run and time it
        self.report(f"macro: run {self.runs}, code {code}, {len(operations)} cycles in {folder}")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.time()
        with open(folder / "run.log", "w", encoding="utf-8") as log:
            code_returned = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT,
                                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_seconds += cpu
        self.report(f"macro: run {self.runs} done, {cpu / 60:.1f} CPU-minutes, {(time.time() - start) / 60:.1f} min")
        if code_returned != 0:
            raise parts.PartsError(f"ngspice exited with {code_returned} in {folder}")

        # Turn the strobed Q levels into words
        names = ["vddnow"] + [strobe_name(read, bit) for read in range(len(reads)) for bit in range(trim.WORD_BITS)]
        words, self.undecided = words_from_levels(parts.read_log(str(folder / "run.log"), names), reads)
        return words


# March C-: (direction, operations), where 0 is the background and 1 its inverse
MARCH_C_MINUS = [
    ("up", ["w0"]),
    ("up", ["r0", "w1"]),
    ("up", ["r1", "w0"]),
    ("down", ["r0", "w1"]),
    ("down", ["r1", "w0"]),
    ("up", ["r0"]),
]


def march_background(address):
    """The inverse of the start state, so the first element flips every cell."""
    return trim.inverse(start_word(address))


def march_operations():
    """Return the operations and, for each read, (address, label, expected word)."""
    operations, reads = [], []
    for element, (direction, steps) in enumerate(MARCH_C_MINUS):
        addresses = list(trim.ADDRESSES) if direction == "up" else list(reversed(trim.ADDRESSES))
        for address in addresses:
            for step in steps:
                word = march_background(address)
                if step[1] == "1":
                    word = trim.inverse(word)
                if step[0] == "w":
                    operations.append(("write", address, word))
                else:
                    operations.append(("read", address))
                    reads.append((address, f"M{element} {direction} {step}", word))
    return operations, reads


def run_march(macro, code, out=sys.stdout):
    operations, reads = march_operations()
    words = macro.run(code, operations)
    trim.check_reads(operations, words)
    undecided = {(read, bit): volts for read, bit, volts in macro.undecided}
    right, wrong = 0, 0
    for read, ((address, label, expected), word) in enumerate(zip(reads, words)):
        if word == expected:
            right += 1
            continue
        for bit in range(trim.WORD_BITS):
            if (word ^ expected) >> bit & 1:
                wrong += 1
                level = f"undecided at {undecided[(read, bit)]:.3f} V" if (read, bit) in undecided else \
                    f"read {word >> bit & 1}"
                print(f"wrong bit: word {address}, operation {label}, bit {bit}, {level}", file=out)
    print(f"reads_right = {right}", file=out)
    print(f"reads = {len(reads)}", file=out)
    print(f"wrong_bits = {wrong}", file=out)
    print(f"cpu_minutes = {macro.cpu_seconds / 60:.2f}", file=out)
    return wrong


def run_trim(macro, out=sys.stdout):
    for name, value, wanted in (("SIGNOFF_VDD", os.environ.get("SIGNOFF_VDD"), trim.TRIM_VDD),
                                ("SIGNOFF_TEMP", os.environ.get("SIGNOFF_TEMP"), trim.TRIM_TEMP)):
        if value is None or abs(float(value) - wanted) > 1e-6:
            raise trim.TrimError(f"the trim runs at {trim.TRIM_VDD} V and {trim.TRIM_TEMP} C, "
                                 f"this corner has {name}={value}")
    code = trim.trim(macro, report=macro.report)
    reads = macro.runs * len(trim.pattern_operations()[1])
    print(f"code = {code}", file=out)
    print(f"codes_run = {macro.runs}", file=out)
    print(f"reads = {reads}", file=out)
    print(f"cpu_minutes = {macro.cpu_seconds / 60:.2f}", file=out)
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m simtrimsram.spice_macro",
        description="Run the production trim or March C- on the macro's transistors under signoff.",
    )
    parser.add_argument("procedure", choices=["trim", "march"])
    parser.add_argument("--code", type=int, default=None, help="trim code of the March run")
    parser.add_argument("--cells", nargs="+", required=True, metavar="GLOB",
                        help="leaf cell netlists besides the sign-off netlist")
    arguments = parser.parse_args(argv)
    try:
        macro = SpiceMacro.from_signoff(arguments.cells)
        if arguments.procedure == "trim":
            run_trim(macro)
        else:
            if arguments.code is None:
                parser.error("march needs --code")
            run_march(macro, arguments.code)
    except (parts.PartsError, trim.TrimError, ValueError, OSError) as error:
        print(f"spice_macro: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
