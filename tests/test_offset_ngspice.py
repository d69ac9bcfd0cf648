"""Offset bench tests in ngspice with behavioural comparators"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Q follows the decision while SAE is high and holds it while SAE is low. The held node keeps
# the state from before SAE, and shift moves the trip point while that state is 1. The state
# is stored only below 0.3 V on SAE, so that it never follows a decision in progress.
COMPARATOR = """.subckt sense_amp BL BLB SAE SAE_N Q VDD VSS
Bdecide decision VSS V = v(VDD) * 0.5 * (1 + tanh(({plus} - {minus} - {trip} - {shift} * u(v(held) - 0.6)) * 1e6))
Strack decision Q {control} VSS track
Chold Q VSS 20f
Ecopy copy VSS Q VSS 1
Sstate copy held VSS SAE store
Cstate held VSS 20f
.model track sw vt=0.6 vh=0.05 ron=1k roff=1e15
.model store sw vt=-0.3 vh=0.05 ron=1k roff=1e15
.ends
"""


def comparator(trip, swapped=False, control="SAE", shift=0.0):
    plus, minus = ("v(BLB)", "v(BL)") if swapped else ("v(BL)", "v(BLB)")
    return COMPARATOR.format(plus=plus, minus=minus, trip=trip, control=control, shift=shift)


def run_bench(tmp_path, netlist, vcm="0.6", extra=()):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    assert models.is_file(), f"{models} is missing"

    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {models} mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist)

    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SPICE_USERINIT_DIR", None)
    environment.update(
        SIGNOFF_DIR=str(tmp_path),
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(cells),
        SIGNOFF_VDD="1.2",
        SIGNOFF_VCM=vcm,
        SIGNOFF_SEED="",
    )
    result = subprocess.run(
        [sys.executable, "-m", "simtrimsram.offset", *extra],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env=environment,
        timeout=600,
    )
    print(result.stderr)
    return result


def offset_mv(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("offset_mv = ")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split(" = ")[1])


@pytest.mark.parametrize("trip_mv, vcm", [(7.1, "0.6"), (-12.3, "0.3"), (3.3, "1.2")])
def test_bench_finds_known_offset(tmp_path, trip_mv, vcm):
    result = run_bench(tmp_path, comparator(trip_mv * 1e-3), vcm)
    assert result.returncode == 0, result.stderr
    assert offset_mv(result) == pytest.approx(trip_mv, abs=100 / 2**10)
    assert "14 transients" in result.stderr
    deck = (tmp_path / "offset.sp").read_text()
    assert f".param bl_cm={float(vcm)!r} " in deck


def test_bench_step_count_sets_resolution(tmp_path):
    result = run_bench(tmp_path, comparator(0.0071), extra=["--steps", "4"])
    assert result.returncode == 0, result.stderr
    assert offset_mv(result) == pytest.approx(6.25, abs=1e-6)
    assert "8 transients" in result.stderr


def test_bench_searches_each_stored_state(tmp_path):
    # The trip point is -2.9 mV from Q 0 and +1.0 mV from Q 1, so -2.9 mV is the worse one
    result = run_bench(tmp_path, comparator(-0.0029, shift=0.0039), "0.3")
    assert result.returncode == 0, result.stderr
    assert "each state is searched" in result.stderr
    assert offset_mv(result) == pytest.approx(-2.9, abs=100 / 2**10)


def test_swapped_comparator_fails(tmp_path):
    result = run_bench(tmp_path, comparator(0.005, swapped=True))
    assert result.returncode != 0
    assert "polarity is swapped" in result.stderr
    assert "offset_mv" not in result.stdout


def test_comparator_that_never_decides_fails(tmp_path):
    result = run_bench(tmp_path, comparator(0.005, control="VSS"))
    assert result.returncode != 0
    assert "does not decide" in result.stderr
    assert "offset_mv" not in result.stdout


def test_ngspice_error_fails(tmp_path):
    result = run_bench(tmp_path, comparator(0.005).replace("Chold Q VSS 20f", "Chold Q VSS twenty"))
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert "offset_mv" not in result.stdout


def test_missing_common_mode_fails(tmp_path):
    result = run_bench(tmp_path, comparator(0.005), vcm="")
    assert result.returncode != 0
    assert "SIGNOFF_VCM" in result.stderr
