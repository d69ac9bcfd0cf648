"""Deck writing of the macro on transistors"""

import io
import re

import pytest

from simtrimsram import spice_macro, trim

make_decks = spice_macro.make_decks


def lines_starting(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


# Cycles from operations
def test_reads_drive_the_complement_of_the_stored_word():
    print("spice_macro: D during reads")
    operations = [("write", 3, 0x1234), ("read", 3), ("read", 4)]
    cycles, reads = spice_macro.cycles_for(5, operations)
    assert [cycle.kind for cycle in cycles] == ["write", "read", "read"]
    assert cycles[1].pins == 0x1234 ^ 0xFFFF
    assert cycles[2].data == make_decks.checkerboard_word(4)
    assert cycles[2].pins == make_decks.checkerboard_word(4) ^ 0xFFFF
    assert all(cycle.trim == 5 for cycle in cycles)
    assert reads == [(1, 3, 0x1234), (2, 4, make_decks.checkerboard_word(4))]


def test_bad_arguments_stop_before_a_deck_is_written():
    print("spice_macro: argument checks")
    with pytest.raises(ValueError, match="trim code 9"):
        spice_macro.deck_text(9, [("read", 0)], "title")
    with pytest.raises(ValueError, match="address 16"):
        spice_macro.deck_text(0, [("read", 16)], "title")
    with pytest.raises(ValueError, match="16-bit word"):
        spice_macro.deck_text(0, [("write", 0, 0x1FFFF)], "title")


# Deck text
def test_deck_strobes_every_bit_of_every_read_at_four_ns():
    print("spice_macro: strobes")
    operations = [("write", 0, 0xFFFF), ("read", 0), ("write", 1, 0), ("read", 1)]
    text, reads = spice_macro.deck_text(2, operations, "trim deck")
    assert text.splitlines()[0] == "trim deck"
    strobes = lines_starting(text, "meas tran r")
    assert len(strobes) == 2 * 16
    assert "meas tran r0b0 find v(q0) at=34.000n" in strobes
    assert "meas tran r1b15 find v(q15) at=74.000n" in strobes
    assert make_decks.STROBE_NS == 4.0


def test_deck_is_the_whole_macro_with_the_code_on_the_trim_pins():
    print("spice_macro: macro and trim pins")
    text, _ = spice_macro.deck_text(5, [("write", 0, 0), ("read", 0)], "title")
    assert ".include $ROOT/spice/sram16x16.spice" in text
    assert lines_starting(text, "XDUT ")
    trim_sources = {line.split()[0]: line for line in lines_starting(text, "VTRIM")}
    assert "{vdd}" in trim_sources["VTRIM0"] and "{vdd}" in trim_sources["VTRIM2"]
    assert "{vdd}" not in trim_sources["VTRIM1"]
    assert re.search(r"\.tran \S+ 34\.5n ", text)


def test_trim_deck_starts_opposite_to_the_pattern():
    print("spice_macro: start state against the checkerboard")
    for address in trim.ADDRESSES:
        assert spice_macro.start_word(address) == trim.inverse(trim.checkerboard(address))


# Levels to words
def test_levels_between_the_thresholds_read_wrong():
    print("spice_macro: undecided bits")
    reads = [(1, 0, 0x0001)]
    values = {"vddnow": 1.2, **{f"r0b{bit}": 0.0 for bit in range(16)}}
    values["r0b0"] = 0.6
    values["r0b3"] = 1.1
    words, undecided = spice_macro.words_from_levels(values, reads)
    assert words == [0x0008]
    assert undecided == [(0, 0, 0.6)]


# March C-
def test_march_has_ten_operations_a_word():
    print("spice_macro: March C- operations")
    operations, reads = spice_macro.march_operations()
    assert len(operations) == 160 and len(reads) == 80
    for address in trim.ADDRESSES:
        assert sum(1 for operation in operations if operation[1] == address) == 10
    first = operations[0]
    assert first == ("write", 0, trim.inverse(spice_macro.start_word(0)))
    down = operations[80:112]
    assert down[0][1] == 15 and down[-1][1] == 0
    assert reads[-1][1] == "M5 up r0"


class FakeMacro:
    """Answers every read right except one bit of one word."""

    def __init__(self, flip=None):
        self.flip = flip
        self.cpu_seconds = 90.0
        self.undecided = []
        self.runs = 0

    def run(self, code, operations):
        self.runs += 1
        memory = {address: spice_macro.start_word(address) for address in trim.ADDRESSES}
        words = []
        for operation in operations:
            if operation[0] == "write":
                memory[operation[1]] = operation[2]
            else:
                words.append(memory[operation[1]])
        if self.flip is not None:
            read, bit = self.flip
            words[read] ^= 1 << bit
        return words


def test_march_prints_right_reads_wrong_bits_and_cpu_time():
    print("spice_macro: March C- report")
    out = io.StringIO()
    assert spice_macro.run_march(FakeMacro(flip=(20, 7)), 2, out) == 1
    text = out.getvalue()
    assert "reads_right = 79" in text
    assert "wrong_bits = 1" in text
    assert "cpu_minutes = 1.50" in text
    assert re.search(r"wrong bit: word \d+, operation M\d \w+ r\d, bit 7, read \d", text)


def test_trim_refuses_another_corner(monkeypatch):
    print("spice_macro: trim at 1.08 V")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(trim.TrimError, match="1.2 V and 27 C"):
        spice_macro.run_trim(FakeMacro())


def test_trim_prints_code_and_reads(monkeypatch):
    print("spice_macro: trim figures")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    out = io.StringIO()
    macro = FakeMacro()
    macro.report = lambda line: None
    assert spice_macro.run_trim(macro, out) == 2
    assert "code = 2" in out.getvalue()
    assert "reads = 32" in out.getvalue()


def test_main_outside_signoff_fails_clearly(monkeypatch, capsys):
    print("spice_macro: outside signoff")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert spice_macro.main(["march", "--code", "2", "--cells", "x"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
