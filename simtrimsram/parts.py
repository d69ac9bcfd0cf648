"""Bench decks run side by side"""

import argparse
import glob
import importlib.util
import os
import pathlib
import re
import subprocess
import sys
import time

# An ngspice line that voids a run, as in any other bench
FAILURE = re.compile(r"error|fatal|abort|too small|singular|failed|cannot|can't|not found", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class PartsError(RuntimeError):
    """A part could not be run or read."""


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise PartsError(f"{name} is not set; this bench runs under signoff")
    return value


def subcircuits(path):
    names = set()
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
    return names


def kit_cells():
    path = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise PartsError(f"kit cell netlist {path} is missing")
    return path


def assemble(deck_path, root, header, netlist, cells):
    """The part's deck: signoff's header and cell netlist, the leaf cells, then the deck's body.

    An include of the deck that defines a cell of the netlist is left out, so the netlist's
    view (extracted or schematic) is the one simulated, as for a deck that signoff runs.
    """
    with open(deck_path, encoding="utf-8") as stream:
        lines = stream.read().splitlines()
    if not lines:
        raise PartsError(f"{deck_path} is empty")
    provided = subcircuits(netlist)
    body = []
    for line in lines[1:]:
        line = line.replace("$ROOT", root)
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if not os.path.isfile(words[1]):
                raise PartsError(f"{deck_path} includes {words[1]}, which is missing")
            if subcircuits(words[1]) & provided:
                body.append(f"* {words[1]} comes from the sign-off netlist")
                continue
        body.append(line)
    includes = [header, netlist] + [path for path in cells if not subcircuits(path) & provided]
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + body) + "\n"


def read_log(log_path, figures):
    values = {}
    with open(log_path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            if FAILURE.search(line) and not line.lower().startswith("warning"):
                raise PartsError(f"{log_path}: {line.strip()}")
            match = FIGURE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    missing = [name for name in figures if name not in values]
    if missing:
        raise PartsError(f"{log_path} prints no {', '.join(missing)}")
    return values


def deck_writer():
    """benches/make_decks.py as a module, so that a command builds its decks as the deck benches are built."""
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "make_decks.py"
    spec = importlib.util.spec_from_file_location("make_decks", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def signoff_init():
    """signoff's .spiceinit for this run, which loads the kit's compiled models."""
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if not os.path.isfile(init):
        raise PartsError("SPICE_USERINIT_DIR holds no .spiceinit, so the kit's models would not load")
    return init


def write_init(folder, init):
    """Copy a .spiceinit into a run folder, with one thread a run."""
    with open(init, encoding="utf-8") as stream:
        text = stream.read()
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as stream:
        stream.write(text + "\nset num_threads=1\n")


def run(decks, figures, cell_globs):
    folder = environment("SIGNOFF_DIR")
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))
    root = os.getcwd()
    for path in [header, netlist] + decks:
        if not os.path.isfile(path):
            raise PartsError(f"{path} is missing")
    cells = sorted({os.path.abspath(path) for pattern in cell_globs for path in glob.glob(pattern)})
    if not cells:
        raise PartsError(f"no leaf cell netlist matches {' '.join(cell_globs)}")
    cells.append(kit_cells())
    init = signoff_init()

    # Write each part into its own folder, one thread a run
    jobs = []
    for index, deck in enumerate(decks, 1):
        part = os.path.join(folder, f"part{index}")
        os.makedirs(part, exist_ok=True)
        with open(os.path.join(part, "run.sp"), "w", encoding="utf-8") as stream:
            stream.write(assemble(deck, root, header, netlist, cells))
        write_init(part, init)
        jobs.append((deck, part))

    # Start every part, then wait for all
    start = time.time()
    processes = []
    for deck, part in jobs:
        log = open(os.path.join(part, "run.log"), "w", encoding="utf-8")
        environment_copy = dict(os.environ, SPICE_USERINIT_DIR=part)
        processes.append((deck, part, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=part, stdout=log,
                                                            stderr=subprocess.STDOUT, env=environment_copy)))
        print(f"started {deck} in {part}", file=sys.stderr, flush=True)
    failures = []
    totals = {name: 0.0 for name in figures}
    for deck, part, log, process in processes:
        code = process.wait()
        log.close()
        minutes = (time.time() - start) / 60
        try:
            if code != 0:
                raise PartsError(f"ngspice exited with {code} on {deck}")
            values = read_log(os.path.join(part, "run.log"), figures)
        except PartsError as error:
            failures.append(str(error))
            continue
        for name in figures:
            totals[name] += values[name]
        summary = ", ".join(f"{name} {values[name]:g}" for name in figures)
        print(f"{deck}: {summary} (done after {minutes:.1f} min)", file=sys.stderr, flush=True)
    if failures:
        raise PartsError("; ".join(failures))
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m simtrimsram.parts",
        description="Run bench decks side by side under signoff and print the sum of their figures.",
    )
    parser.add_argument("decks", nargs="+", help="bench decks, each with a title line and $ROOT includes")
    parser.add_argument("--sum", dest="figures", action="append", required=True, metavar="NAME",
                        help="figure that every part prints and whose sum is printed")
    parser.add_argument("--cells", nargs="+", required=True, metavar="GLOB",
                        help="leaf cell netlists besides the sign-off netlist")
    arguments = parser.parse_args(argv)
    try:
        totals = run(arguments.decks, arguments.figures, arguments.cells)
    except (PartsError, OSError) as error:
        print(f"parts: {error}", file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
