"""Production trim against stub macros"""

import pytest

from simtrimsram import trim

SPLIT_MV = 40.0
STEP_MV = 50.0


class StubMacro:
    """Columns with fixed offsets sensing a split that grows by one step a code.

    A column reads its bit right when the split exceeds its offset in the direction of the
    bit. A weak cell (address, bit, value) reads that value wrong below its own code.
    """

    def __init__(self, offsets_mv=None, weak_cells=None, drop_reads=0):
        self.offsets_mv = offsets_mv or [0.0] * trim.WORD_BITS
        self.weak_cells = weak_cells or {}
        self.drop_reads = drop_reads
        self.memory = {address: 0 for address in trim.ADDRESSES}
        self.codes = []

    def sensed(self, code, address, word):
        split = SPLIT_MV + STEP_MV * code
        result = 0
        for bit, offset in enumerate(self.offsets_mv):
            value = (word >> bit) & 1
            signed = split if value else -split
            sensed = 1 if signed + offset > 0 else 0
            if code < self.weak_cells.get((address, bit, value), 0):
                sensed = 1 - value
            result |= sensed << bit
        return result

    def run(self, code, operations):
        trim.check_code(code)
        trim.check_operations(operations)
        self.codes.append(code)
        words = []
        for operation in operations:
            if operation[0] == "write":
                self.memory[operation[1]] = operation[2]
            else:
                words.append(self.sensed(code, operation[1], self.memory[operation[1]]))
        return words[:len(words) - self.drop_reads]


def offsets_clean_at(code):
    """Offsets whose largest magnitude lies just above the split of the code below."""
    largest = SPLIT_MV + STEP_MV * (code - 1) + STEP_MV / 2 if code else 0.0
    offsets = [5.0 * (bit % 4) - 7.5 for bit in range(trim.WORD_BITS)]
    offsets[11] = -largest
    return offsets


def quiet(line):
    pass


# Step through the codes
def test_returns_first_clean_code_plus_two_guard_steps():
    print("trim: offsets clean from code 3")
    macro = StubMacro(offsets_clean_at(3))
    assert trim.trim(macro, report=quiet) == 5
    assert macro.codes == [0, 1, 2, 3]


def test_die_clean_at_code_zero_returns_two():
    print("trim: die clean at code 0")
    assert trim.trim(StubMacro(), report=quiet) == 2


def test_progress_is_one_line_a_code():
    print("trim: progress lines")
    lines = []
    trim.trim(StubMacro(offsets_clean_at(2)), report=lines.append)
    assert [line.split(":")[1].strip() for line in lines[:3]] == ["code 0", "code 1", "code 2"]
    assert "wrong bits" in lines[0]
    assert lines[2].endswith("checkerboard clean, inverse clean")
    assert lines[-1] == "trim: first clean code 2, trimmed code 4"


def test_positive_offset_needs_the_same_code():
    print("trim: offset of the other sign")
    offsets = [-value for value in offsets_clean_at(4)]
    assert trim.trim(StubMacro(offsets), report=quiet) == 6


# Rejects
def test_die_never_clean_fails_clearly():
    print("trim: die never clean")
    macro = StubMacro([0.0] * 15 + [1000.0])
    with pytest.raises(trim.TrimError, match="no trim code from 0 to 7 reads both patterns clean"):
        trim.trim(macro, report=quiet)
    assert macro.codes == list(range(8))


def test_first_clean_code_six_is_rejected_not_clamped():
    print("trim: first clean code 6")
    with pytest.raises(trim.TrimError, match="first clean code 6 plus 2 guard steps is 8, above the largest code 7"):
        trim.trim(StubMacro(offsets_clean_at(6)), report=quiet)


def test_first_clean_code_five_returns_seven():
    print("trim: first clean code 5")
    assert trim.trim(StubMacro(offsets_clean_at(5)), report=quiet) == 7


def test_code_where_only_the_checkerboard_reads_clean_is_not_taken():
    print("trim: checkerboard clean, inverse wrong")
    address, bit = 6, 9
    inverse_value = (trim.inverse(trim.checkerboard(address)) >> bit) & 1
    macro = StubMacro(weak_cells={(address, bit, inverse_value): 3})
    lines = []
    assert trim.trim(macro, report=lines.append) == 5
    assert "checkerboard clean, inverse 1 wrong bits" in lines[0]


def test_stub_returning_too_few_words_fails():
    print("trim: too few words")
    with pytest.raises(trim.TrimError, match="returned 31 words for 32 reads"):
        trim.trim(StubMacro(drop_reads=1), report=quiet)


def test_word_outside_sixteen_bits_from_the_macro_fails():
    print("trim: word wider than 16 bits")

    class Wide(StubMacro):
        def run(self, code, operations):
            return [0x10000] + super().run(code, operations)[1:]

    with pytest.raises(trim.TrimError, match="not a 16-bit word"):
        trim.trim(Wide(), report=quiet)


# Argument checks
@pytest.mark.parametrize("code", [-1, 8, 2.0, True])
def test_code_outside_the_table_is_refused(code):
    print(f"trim: code {code!r}")
    with pytest.raises(ValueError, match="trim code"):
        trim.check_code(code)


@pytest.mark.parametrize("operation, message", [
    (("write", 3, 0x10000), "not a 16-bit word"),
    (("write", 3, -1), "not a 16-bit word"),
    (("write", 16, 0), "address 16 outside 0..15"),
    (("read", -1), "address -1 outside 0..15"),
    (("read", 2, 0), "a read is"),
    (("write", 2), "a write is"),
    (("erase", 2), "unknown kind"),
    (["read", 2], "is not a tuple"),
])
def test_malformed_operation_is_refused(operation, message):
    print(f"trim: operation {operation!r}")
    with pytest.raises(ValueError, match=message):
        trim.check_operations([("read", 0), operation])


def test_stub_refuses_a_code_outside_the_table():
    print("trim: stub at code 8")
    with pytest.raises(ValueError, match="trim code 8 outside 0..7"):
        StubMacro().run(8, [("read", 0)])


def test_patterns_cover_both_values_of_every_cell():
    print("trim: pattern coverage")
    operations, expected = trim.pattern_operations()
    assert trim.check_operations(operations) == 32
    for address in trim.ADDRESSES:
        assert expected[address] ^ expected[16 + address] == trim.WORD_MASK
    assert trim.checkerboard(0) ^ trim.checkerboard(1) == trim.WORD_MASK
