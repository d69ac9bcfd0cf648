"""Read SNM measurement"""

import numpy as np
import pytest

from simtrimsram.snm import NoiseMarginError, lobe_margins, read_snm

VDD = 1.2


def steep_inverter(x, threshold, gain=2000.0):
    return np.clip(VDD / 2 - gain * (x - threshold), 0.0, VDD)


def test_ideal_cell_gives_half_supply():
    sweep = np.linspace(0, VDD, 2401)
    curve = steep_inverter(sweep, VDD / 2)
    assert read_snm(sweep, curve, curve) == pytest.approx(VDD / 2, abs=2e-3)


def test_side_not_diagonal():
    # a diagonal taken for the side would read 0.85 V here
    sweep = np.linspace(0, VDD, 2401)
    curve = steep_inverter(sweep, VDD / 2)
    assert read_snm(sweep, curve, curve) < 0.65


@pytest.mark.parametrize("order", ["first", "second"])
def test_smaller_lobe_in_both_orders(order):
    sweep = np.linspace(0, VDD, 2401)
    shifted = steep_inverter(sweep, 0.5)
    centred = steep_inverter(sweep, VDD / 2)
    first, second = (shifted, centred) if order == "first" else (centred, shifted)
    high, low = lobe_margins(sweep, first, second)
    assert min(high, low) == pytest.approx(0.5, abs=3e-3)
    assert max(high, low) == pytest.approx(0.6, abs=3e-3)
    assert read_snm(sweep, first, second) == pytest.approx(0.5, abs=3e-3)


def test_linear_cell_has_no_margin():
    # a unity-gain "inverter" holds no state, so both curves coincide
    sweep = np.linspace(0, VDD, 1201)
    curve = VDD - sweep
    assert read_snm(sweep, curve, curve) == pytest.approx(0.0, abs=1e-6)


def test_mismatched_lengths_fail():
    sweep = np.linspace(0, VDD, 100)
    with pytest.raises(NoiseMarginError):
        read_snm(sweep, sweep[:-1], sweep)


def test_falling_sweep_fails():
    sweep = np.linspace(VDD, 0, 100)
    with pytest.raises(NoiseMarginError):
        read_snm(sweep, sweep, sweep)
