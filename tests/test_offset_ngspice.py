"""Offset bench tests in ngspice with behavioural comparators"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# A behavioural comparator with 20 fF on each input and one kit device whose mismatch draw
# the bench watches. QL follows the decision while SAE is high and holds it while SAE is low,
# and Q follows QL. The held node keeps the state from before SAE, and shift moves the trip
# point while that state is 1. The state is stored only below 0.3 V on SAE, so that it never
# follows a decision in progress.
COMPARATOR = """.subckt sense_amp BL BLB SAE SAE_N Q VDD VSS
Bdecide decision VSS V = v(VDD) * 0.5 * (1 + tanh(({plus} - {minus} - {trip} - {shift} * u(v(held) - 0.6)) * 1e6))
Strack decision QL {control} VSS track
CQL QL VSS 20f
Ebuffer Q VSS QL VSS 1
Ecopy copy VSS QL VSS 1
Sstate copy held VSS SAE store
Cstate held VSS 20f
.model track sw vt=0.6 vh=0.05 ron=1k roff=1e15
.model store sw vt=-0.3 vh=0.05 ron=1k roff=1e15
CBL BL VSS 20f
CBLB BLB VSS 20f
XPROBE VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
.ends
"""

# Column load: a precharge and a write driver that are off
COLUMN = """.subckt precharge BL BLB PRE_N VDD
XPL BL PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u
XPR BLB PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt write_driver BL BLB WEN D VDD VSS
XNL BL WEN VSS VSS sg13_lv_nmos w=1u l=0.13u
XNR BLB WEN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""


def comparator(trip, swapped=False, control="SAE", shift=0.0):
    plus, minus = ("v(BLB)", "v(BL)") if swapped else ("v(BL)", "v(BLB)")
    return COMPARATOR.format(plus=plus, minus=minus, trip=trip, control=control, shift=shift)


def run_bench(tmp_path, netlist, vcm="0.6", extra=(), vdd="1.2"):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models, capacitors = folder / "cornerMOSlv.lib", folder / "cornerCAP.lib"
    assert models.is_file(), f"{models} is missing"
    assert capacitors.is_file(), f"{capacitors} is missing"

    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {models} mos_tt\n.lib {capacitors} cap_typ\n.option seed=1\n.temp 27\n.param vdd={vdd}\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist)
    column = tmp_path / "column.spice"
    column.write_text(COLUMN)

    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SPICE_USERINIT_DIR", None)
    environment.update(
        SIGNOFF_DIR=str(tmp_path),
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(cells),
        SIGNOFF_VDD=vdd,
        SIGNOFF_VCM=vcm,
        SIGNOFF_SEED="",
    )
    result = subprocess.run(
        [sys.executable, "-m", "simtrimsram.offset", "--column", str(column), *extra],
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
    # The release switches give the bitlines up to 30% more or less than the sources
    assert offset_mv(result) == pytest.approx(trip_mv, abs=1.3 * 100 / 2**10)
    assert "14 transients" in result.stderr
    assert "at the bitlines (gain" in result.stderr
    deck = (tmp_path / "offset.sp").read_text()
    assert f".param bl_cm={float(vcm)!r} " in deck


def test_bench_step_count_sets_resolution(tmp_path):
    result = run_bench(tmp_path, comparator(0.0071), extra=["--steps", "4"])
    assert result.returncode == 0, result.stderr
    assert offset_mv(result) == pytest.approx(7.1, abs=1.3 * 100 / 2**4 / 2)
    assert offset_mv(result) != pytest.approx(7.1, abs=1.3 * 100 / 2**10)
    assert "8 transients" in result.stderr


def test_bench_searches_each_stored_state(tmp_path):
    # The trip point is -2.9 mV from Q 0 and +1.0 mV from Q 1, so -2.9 mV is the worse one
    result = run_bench(tmp_path, comparator(-0.0029, shift=0.0039), "0.3")
    assert result.returncode == 0, result.stderr
    assert "each state is searched" in result.stderr
    assert offset_mv(result) == pytest.approx(-2.9, abs=1.3 * 100 / 2**10)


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
    result = run_bench(tmp_path, comparator(0.005).replace("CQL QL VSS 20f", "CQL QL VSS twenty"))
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert "offset_mv" not in result.stdout


def test_missing_common_mode_fails(tmp_path):
    result = run_bench(tmp_path, comparator(0.005), vcm="")
    assert result.returncode != 0
    assert "SIGNOFF_VCM" in result.stderr


def test_missing_column_fails(tmp_path):
    result = run_bench(tmp_path, comparator(0.005), extra=["--column", str(tmp_path / "nothing.spice")])
    assert result.returncode != 0
    assert "nothing.spice is missing" in result.stderr


def test_common_mode_taken_from_vdd(tmp_path):
    result = run_bench(tmp_path, comparator(0.0047), vcm="", extra=["--vcm-at-vdd"], vdd="1.32")
    assert result.returncode == 0, result.stderr
    assert "offset at common mode 1.320 V, VDD 1.320 V" in result.stderr
    assert offset_mv(result) == pytest.approx(4.7, abs=1.3 * 100 / 2**10)
    assert ".param bl_cm=1.32 " in (tmp_path / "offset.sp").read_text()


def test_common_mode_from_vdd_refuses_a_row_vcm(tmp_path):
    result = run_bench(tmp_path, comparator(0.0047), vcm="0.6", extra=["--vcm-at-vdd"])
    assert result.returncode != 0
    assert "takes the common mode from VDD" in result.stderr
    assert "offset_mv" not in result.stdout
