# Logic bench runner

import argparse
import os
import sys
from pathlib import Path
from xml.etree import ElementTree

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = Path(__file__).resolve().parent


def kit_cells():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("logic: PDK_ROOT is not set")
    cells = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    sources = [cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
    for source in sources:
        if not source.is_file():
            raise SystemExit(f"logic: {source} is missing")
    return sources


def design_sources(top):
    sources = [ROOT / "rtl/sequencer.sv"]
    if top != "sequencer":
        models = sorted((ROOT / "model").glob("*.sv"))
        if not models:
            raise SystemExit(f"logic: no model sources for {top} under model/")
        sources += models
    return sources + kit_cells()


def count_results(results):
    """Return the names of the tests run and of those that failed."""
    run, failed = [], []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        name = case.get("name")
        run.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    return run, failed


def main():
    parser = argparse.ArgumentParser(description="Run the cocotb bench of the sequencer in Icarus.")
    parser.add_argument("--top", default="sequencer", help="sequencer, or the macro model sram16x16_model")
    parser.add_argument("--out", type=Path, default=None, help="build folder")
    args = parser.parse_args()

    out = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    out = out.resolve() / "icarus"
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.xml"
    results.unlink(missing_ok=True)

    # Compile without specify blocks: Icarus rejects the cells' ifnone paths
    runner = get_runner("icarus")
    print(f"logic: compiling {args.top} in {out}", file=sys.stderr, flush=True)
    try:
        runner.build(
            sources=design_sources(args.top),
            hdl_toplevel=args.top,
            build_dir=out,
            build_args=["-gno-specify"],
            timescale=("1ns", "1ps"),
            always=True,
            log_file=out / "build.log",
        )
    except RuntimeError as error:
        raise SystemExit(f"logic: compilation failed ({error}), see {out / 'build.log'}")

    print(f"logic: running the tests, log in {out / 'test.log'}", file=sys.stderr, flush=True)
    try:
        runner.test(
            test_module="sequencer_bench",
            hdl_toplevel=args.top,
            build_dir=out,
            test_dir=out,
            results_xml=str(results),
            extra_env={"PYTHONPATH": os.pathsep.join([str(BENCH_DIR), os.environ.get("PYTHONPATH", "")])},
            log_file=out / "test.log",
        )
    except RuntimeError as error:
        raise SystemExit(f"logic: the simulation stopped ({error}), see {out / 'test.log'}")

    if not results.is_file():
        raise SystemExit(f"logic: the simulation wrote no {results}")
    run, failed = count_results(results)
    if not run:
        raise SystemExit(f"logic: {results} holds no tests")
    for name in run:
        print(f"logic: {name} {'FAIL' if name in failed else 'pass'}", file=sys.stderr)
    print(f"logic: {len(run)} tests run, {len(failed)} failed", file=sys.stderr)
    print(f"tests_failed = {len(failed)}")


if __name__ == "__main__":
    main()
