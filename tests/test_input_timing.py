"""Setup and hold search on a stand-in register"""

import re

import pytest

from simtrimsram import input_timing


def stand_in(points, skew_offset_ps=30.0):
    """A register that takes the new level up to points[(pin, old)] ps after CLK at the pins.

    The pin's buffer lags the clock's by skew_offset_ps, so the source offset and the skew
    at the pins differ, as in the deck.
    """
    def simulate(folder, text, vdd):
        match = re.match(r"\* (\w+) (\d) to (\d) at the test edge ([-+]\d+) ps", text)
        pin, old, offset_ps = match.group(1), int(match.group(2)), int(match.group(4))
        skew = offset_ps + skew_offset_ps
        taken = skew <= points[pin, old]
        level = (1 - old) if taken else old
        return skew, (bool(level),)
    return simulate


def test_capture_point_is_found_within_the_resolution(monkeypatch):
    monkeypatch.setattr(input_timing, "simulate", stand_in({("a0", 0): -120.0}))
    skew = input_timing.capture_point("f", "h", "c", "s", 1.2, "A", 0, lambda text: None)
    assert -120.0 - input_timing.RESOLUTION_PS <= skew <= -120.0


def test_a_missing_spiceinit_fails(monkeypatch):
    points = {("a0", 0): -150.0, ("a0", 1): -90.0, ("d0", 0): 80.0, ("d0", 1): 40.0,
              ("we", 0): -300.0, ("we", 1): -200.0, ("en", 0): -100.0, ("en", 1): -250.0}
    monkeypatch.setattr(input_timing, "simulate", stand_in(points))
    monkeypatch.setattr(input_timing, "kit_cells", lambda: "cells")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "1.2" if name == "SIGNOFF_VDD" else "/tmp")
    monkeypatch.setenv("SPICE_USERINIT_DIR", "/nonexistent")
    with pytest.raises(input_timing.PartsError, match="spiceinit"):
        input_timing.run_corner(lambda text: None)


def test_setup_and_hold_take_the_worse_edge_in_either_order(monkeypatch, tmp_path):
    points = {("a0", 0): -150.0, ("a0", 1): -90.0, ("d0", 0): 80.0, ("d0", 1): 40.0,
              ("we", 0): -300.0, ("we", 1): -200.0, ("en", 0): -100.0, ("en", 1): -250.0}
    monkeypatch.setattr(input_timing, "simulate", stand_in(points))
    monkeypatch.setattr(input_timing, "kit_cells", lambda: "cells")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "sequencer.spice").write_text("")
    (tmp_path / ".spiceinit").write_text("")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    figures = input_timing.run_corner(lambda text: None)
    resolution = input_timing.RESOLUTION_PS
    assert 150 <= figures["a_setup_ps"] <= 150 + resolution
    assert -90 - resolution <= figures["a_hold_ps"] <= -90
    assert -40 <= figures["d_setup_ps"] <= -40 + resolution
    assert 80 - resolution <= figures["d_hold_ps"] <= 80
    assert 250 <= figures["en_setup_ps"] <= 250 + resolution
    assert -100 - resolution <= figures["en_hold_ps"] <= -100


def test_a_register_that_never_changes_fails(monkeypatch):
    monkeypatch.setattr(input_timing, "simulate", lambda folder, text, vdd: (0.0, (False,)))
    with pytest.raises(input_timing.TimingError, match="same levels"):
        input_timing.capture_point("f", "h", "c", "s", 1.2, "A", 0, lambda text: None)


def test_a_third_state_fails(monkeypatch):
    def simulate(folder, text, vdd):
        offset_ps = int(re.search(r"edge ([-+]\d+) ps", text).group(1))
        if offset_ps <= -1000:
            return offset_ps, (True, True)
        if offset_ps >= 1000:
            return offset_ps, (False, False)
        return offset_ps, (True, False)
    monkeypatch.setattr(input_timing, "simulate", simulate)
    with pytest.raises(input_timing.TimingError, match="third state"):
        input_timing.capture_point("f", "h", "c", "s", 1.2, "WE", 0, lambda text: None)


def test_garbled_ngspice_output_fails(monkeypatch, tmp_path):
    class Finished:
        returncode = 0
        stdout = "level0 = 1.2\n"
        stderr = ""
    monkeypatch.setattr(input_timing.subprocess, "run", lambda *args, **kwargs: Finished())
    with pytest.raises(input_timing.TimingError, match="ngspice failed"):
        input_timing.simulate(str(tmp_path), "* deck\n", 1.2)
