"""Decks run side by side"""

import pytest

from simtrimsram import parts


@pytest.fixture
def project(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "colslice.spice").write_text(".subckt colslice a b\n.ends\n")
    (tmp_path / "spice" / "decoder.spice").write_text(".subckt decoder a b\n.ends\n")
    (tmp_path / "netlist.spice").write_text("* extracted\n.subckt COLSLICE a b\n.ends\n")
    (tmp_path / "leaf.spice").write_text(".subckt leaf a\n.ends\n")
    (tmp_path / "header.spice").write_text(".temp 27\n")
    deck = tmp_path / "part.sp"
    deck.write_text("part title\n.include $ROOT/spice/colslice.spice\n.include $ROOT/spice/decoder.spice\n.end\n")
    return tmp_path


def test_assemble_takes_the_netlists_view_of_a_cell(project):
    text = parts.assemble(str(project / "part.sp"), str(project), str(project / "header.spice"),
                          str(project / "netlist.spice"), [str(project / "leaf.spice")])
    lines = text.splitlines()
    assert lines[0] == "part title"
    assert f".include {project}/spice/decoder.spice" in lines
    assert f".include {project}/spice/colslice.spice" not in lines
    assert lines[1:4] == [f".include {project}/header.spice", f".include {project}/netlist.spice",
                          f".include {project}/leaf.spice"]


def test_assemble_stops_on_a_missing_include(project):
    (project / "part.sp").write_text("title\n.include $ROOT/spice/nothing.spice\n")
    with pytest.raises(parts.PartsError, match="missing"):
        parts.assemble(str(project / "part.sp"), str(project), str(project / "header.spice"),
                       str(project / "netlist.spice"), [])


def test_read_log_sums_nothing_from_a_failed_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector q3\nbits_correct = 64\n")
    with pytest.raises(parts.PartsError, match="no such vector"):
        parts.read_log(str(log), ["bits_correct"])


def test_read_log_needs_every_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: a note that is not an error\nother = 3\n")
    with pytest.raises(parts.PartsError, match="prints no bits_correct"):
        parts.read_log(str(log), ["bits_correct"])


def test_read_log_reads_the_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("bits_correct = 6.400000e+01\n")
    assert parts.read_log(str(log), ["bits_correct"]) == {"bits_correct": 64.0}


def test_main_outside_signoff_fails_clearly(monkeypatch, capsys, project):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert parts.main(["--sum", "bits_correct", "--cells", "x", "--", str(project / "part.sp")]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_pattern_parts_write_every_word_once_and_pair_every_address_bit():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import make_decks

    words = [word for part in make_decks.PATTERN_PARTS for word in part]
    assert sorted(words) == list(range(16))
    for bit in range(4):
        assert any(word ^ (1 << bit) in part for part in make_decks.PATTERN_PARTS for word in part), bit
