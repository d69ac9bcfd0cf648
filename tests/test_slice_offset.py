"""Slice trip point tests"""

import pytest

from simtrimsram import slice_offset
from simtrimsram.offset import OffsetError

FLAT = """* colslice, extracted by Magic
.subckt colslice WL0 BL BLB VDD VSS
X0 xcell0_q WL0 BL VSS sg13_lv_nmos w=0.3u l=0.13u
X1 xsa_ql xsa_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends colslice
"""

NESTED = """.subckt colslice WL0 BL BLB VDD VSS
XCELL0 BL BLB WL0 VDD VSS bitcell
XSA BL BLB VDD VSS sense_amp
.ends colslice
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


# Known answers
def test_parse_reads_the_one_trip_point():
    assert slice_offset.parse_trip("slice trip point at 0.3 V\ntrip_mv = -7.811\n") == pytest.approx(-7.811)


def test_figure_names():
    assert slice_offset.figure_name(0.3) == "trip_0p3_mv"
    assert slice_offset.figure_name(1.2) == "trip_1p2_mv"
    assert slice_offset.figure_name(0.45) == "trip_0p45_mv"


def test_latch_node_of_an_extraction_is_flat(tmp_path):
    latch, cell = slice_offset.latch_node(write(tmp_path, FLAT))
    assert latch == "xdut.xsa_ql"
    assert cell.format(word=3) == "xdut.xcell3_q"


def test_latch_node_of_the_schematic_is_nested(tmp_path):
    latch, cell = slice_offset.latch_node(write(tmp_path, NESTED))
    assert latch == "xdut.xsa.ql"
    assert cell.format(word=3) == "xdut.xcell3.q"


def test_deck_sets_every_cell_and_the_latch(tmp_path):
    deck = slice_offset.bench_deck("header.spice", "cells.spice", None, 0.6, "xdut.xsa_ql", "xdut.xcell{word}_q")
    assert ".ic v(xdut.xsa_ql)={start*vdd}" in deck
    assert ".ic v(xdut.xcell0_q)={0*vdd}" in deck
    assert ".ic v(xdut.xcell15_q)={1*vdd}" in deck
    assert " ".join(["vss"] * 16) + " vdd vss vss sae sae_n q bl blb vdd vss colslice" in deck


# The worst trip point, in both orders
@pytest.mark.parametrize("trips", [{0.3: 4.0, 0.6: -6.5, 1.2: 1.0}, {1.2: 1.0, 0.6: -6.5, 0.3: 4.0}])
def test_worst_is_the_farthest_from_zero_in_either_order(trips):
    assert slice_offset.worst(trips) == (0.6, -6.5)


@pytest.mark.parametrize("trips", [{0.3: 3.0, 0.9: -3.0}, {0.9: -3.0, 0.3: 3.0}])
def test_worst_of_a_tie_keeps_the_first(trips):
    vcm, trip = slice_offset.worst(trips)
    assert abs(trip) == 3.0
    assert vcm == next(iter(trips))


# Garbled or missing input
@pytest.mark.parametrize("text", ["", "trip_mv = \n", "trip_mv = fast\n", "trip_mv = nan\n",
                                  "trip_mv = 1.0\ntrip_mv = 2.0\n", "offset_mv = 1.0\n"])
def test_a_garbled_worker_answer_fails(text):
    with pytest.raises(OffsetError):
        slice_offset.parse_trip(text)


def test_no_trip_points_fail():
    with pytest.raises(OffsetError):
        slice_offset.worst({})


def test_a_netlist_without_the_slice_fails(tmp_path):
    with pytest.raises(OffsetError):
        slice_offset.latch_node(write(tmp_path, ".subckt other A B\n.ends other\n"))


def test_a_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert slice_offset.main(["--common-modes", "0.3"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
