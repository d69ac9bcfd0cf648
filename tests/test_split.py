"""Bitline split tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from simtrimsram import split
from simtrimsram.split import SplitError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


def run_split(*arguments, vdd_env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_VDD", None)
    if vdd_env is not None:
        environment["SIGNOFF_VDD"] = vdd_env
    return subprocess.run(
        [sys.executable, "-m", "simtrimsram.split", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env=environment,
    )


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def test_rising_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    signal = np.array([0.0, 0.2, 1.0, 1.0, 0.0, 1.0])
    crossings = split.rising_crossings(time, signal, 0.6)
    assert crossings == pytest.approx([1.5, 4.6], abs=1e-12)


def test_falling_edges_are_not_crossings():
    time = np.arange(4.0)
    assert split.rising_crossings(time, np.array([1.0, 1.0, 0.0, 0.0]), 0.5).size == 0


def test_start_above_threshold_is_no_crossing():
    time = np.arange(3.0)
    assert split.rising_crossings(time, np.array([1.0, 1.0, 1.0]), 0.5).size == 0


@pytest.mark.parametrize(
    "name, first, second",
    [("split_bl_first.raw", 90.0, 120.0), ("split_blb_first.raw", 120.0, 90.0)],
)
def test_worst_split_from_case(raw_cases, name, first, second):
    worst, crossings, splits = split.measure(raw_cases / name, vdd=1.2)
    assert crossings * 1e9 == pytest.approx([2.05, 6.05], abs=1e-6)
    assert splits * 1e3 == pytest.approx([first, second], abs=1e-6)
    assert worst * 1e3 == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("order", [(0.030, 0.075), (0.075, 0.030)])
def test_worst_is_least_in_either_order(tmp_path, order):
    path = tmp_path / "order.raw"
    columns = make_cases.split_case((order[0], "blb"), (order[1], "bl"))
    make_cases.write_raw(path, "order", ["time", "v(bl)", "v(blb)", "v(sae)"], columns, binary=True)
    worst, _, splits = split.measure(path, vdd=1.2)
    assert splits * 1e3 == pytest.approx([order[0] * 1e3, order[1] * 1e3], abs=1e-6)
    assert worst * 1e3 == pytest.approx(30.0, abs=1e-6)


def test_command_prints_worst_and_count(raw_cases):
    result = run_split(raw_cases / "split_bl_first.raw", "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["split_mv"] == pytest.approx(90.0, abs=1e-3)
    assert values["split_crossings"] == 2


def test_command_takes_supply_from_signoff(raw_cases):
    result = run_split(raw_cases / "split_blb_first.raw", vdd_env="1.2")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["split_mv"] == pytest.approx(90.0, abs=1e-3)


def test_command_takes_node_names(tmp_path):
    path = tmp_path / "renamed.raw"
    columns = make_cases.split_case((0.090, "bl"), (0.120, "blb"))
    names = ["time", "v(xcol.bl)", "v(xcol.blb)", "v(xsae.out)"]
    make_cases.write_raw(path, "renamed", names, columns, binary=False)
    result = run_split(path, "--vdd", "1.2", "--bl", "v(xcol.bl)", "--blb", "v(xcol.blb)", "--sae", "v(xsae.out)")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["split_mv"] == pytest.approx(90.0, abs=1e-3)


def test_no_sae_crossing_fails(tmp_path):
    path = tmp_path / "quiet.raw"
    time, bitline, bitline_bar, _ = make_cases.split_case((0.090, "bl"), (0.120, "blb"))
    make_cases.write_raw(path, "quiet", ["time", "v(bl)", "v(blb)", "v(sae)"], [time, bitline, bitline_bar, 0 * time], True)
    result = run_split(path, "--vdd", "1.2")
    assert result.returncode != 0
    assert "never rises" in result.stderr
    assert "split_mv" not in result.stdout


def test_sae_below_half_supply_fails(raw_cases):
    with pytest.raises(SplitError, match="never rises"):
        split.measure(raw_cases / "split_bl_first.raw", vdd=2.5)


def test_missing_node_fails(raw_cases):
    result = run_split(raw_cases / "split_bl_first.raw", "--vdd", "1.2", "--sae", "v(sense)")
    assert result.returncode != 0
    assert "no trace v(sense)" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_split(tmp_path / "absent.raw", "--vdd", "1.2")
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


def test_truncated_file_fails(raw_cases, tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes((raw_cases / "split_blb_first.raw").read_bytes()[:5000])
    result = run_split(path, "--vdd", "1.2")
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_missing_supply_fails(raw_cases):
    result = run_split(raw_cases / "split_bl_first.raw")
    assert result.returncode != 0
    assert "--vdd" in result.stderr


def test_crossings_before_start_are_left_out():
    # a power-up pulse at 1 ns with 10 mV, then reads at 11 ns (80 mV) and 21 ns (120 mV)
    time = np.linspace(0, 30e-9, 30001)
    sense_enable = np.zeros_like(time)
    for rise in (1e-9, 11e-9, 21e-9):
        sense_enable[(time >= rise) & (time < rise + 1e-9)] = 1.2
    bitline = np.full_like(time, 1.2)
    bitline_bar = np.full_like(time, 1.2)
    for rise, split_v in ((1e-9, 0.010), (11e-9, 0.080), (21e-9, 0.120)):
        window = (time >= rise - 0.5e-9) & (time < rise + 1e-9)
        bitline_bar[window] = 1.2 - split_v
    crossings, splits = split.splits_at(time, bitline, bitline_bar, sense_enable, 0.6, start=10e-9)
    assert crossings.size == 2
    assert np.min(splits) == pytest.approx(0.080, abs=1e-4)
    crossings, splits = split.splits_at(time, bitline, bitline_bar, sense_enable, 0.6)
    assert np.min(splits) == pytest.approx(0.010, abs=1e-4)


def test_no_crossing_after_start_fails():
    time = np.linspace(0, 10e-9, 1001)
    sense_enable = np.where((time > 1e-9) & (time < 2e-9), 1.2, 0.0)
    flat = np.full_like(time, 1.2)
    with pytest.raises(SplitError):
        split.splits_at(time, flat, flat, sense_enable, 0.6, start=5e-9)
