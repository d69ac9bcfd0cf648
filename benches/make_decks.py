#!/usr/bin/env python3
"""Macro bench decks"""

import argparse
import pathlib
import re
import sys

PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
EDGE_NS = 0.1
STROBE_NS = 4.0
RESET_RELEASE_NS = 5.0
CRITICAL_COLUMN = 15
DRAWN_SLICE = True

# Column loads of the reduced circuit: charge into one extracted column slice at tt when
# each port swings 0 to 1.2 V, from scripts/column_load.py, times the 15 columns left out.
COLUMN_LOAD_FF = {"WL": 5.48, "PRE_N": 7.75, "WEN": 22.67, "SAE": 12.74, "SAE_N": 15.02}
MISSING_COLUMNS = 15

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["colslice", "row_decoder", "sae_gen", "sequencer", "sram16x16"]
REDUCED_BLOCKS = ["colslice", "row_decoder", "sae_gen", "sequencer"]

# Sparse, and a start from the .ic states (uic). With the extracted slice in place KLU finds
# no operating point of the macro and takes ten times as long over the transient, and
# Sparse spends more than 20 minutes on the operating point.
OPTIONS = ".option method=gear reltol=1e-3"

# The macro decks take vntol at 100 uV and abstol at 1 nA. Run time follows the Newton
# iterations, since every device is evaluated in each, and the defaults (1 uV, 1 pA) took
# 7% more of them for the same figures.
MACRO_OPTIONS = OPTIONS + " vntol=1e-4 abstol=1e-9"

# Steps above 30 ps let the NAND3 stage settle on the wrong side in the macro, so
# every deck that reads forces a time point every 25 ps from the row decode to Q at ss
# (3.4 ns after the edge), and lets ngspice take up to 1 ns steps elsewhere. The window
# ended at 2.6 ns before, 0.2 ns before SAE at ss, which put the split at SAE 9.5 mV and Q
# 12 ps off a 5 ps guide there.
READ_STEP_NS = 0.03
COARSE_STEP_NS = 0.2
QUIET_STEP_NS = 1.0
GUIDE_STEP_NS = 0.025
GUIDE_WINDOW_NS = (0.2, 3.4)

# The reset buffer takes about 0.5 ns to lift RST_N on every flip-flop of the sequencer.
# A 170 ps step through that edge left one mismatch sample at tt with no solution at the
# next step ('timestep too small' at 5.6 ns), so the guide covers it as well.
RESET_GUIDE_NS = 1.5

# Least clock-high and clock-low times that the datasheet states, run at ss and sf by
# make clock-times in the pattern bench with the other phase taking the rest of the period
LEAST_HIGH_NS = 4.0
LEAST_LOW_NS = 4.0


class Cycle:
    """Data is the word written or expected; pins is the word on D, data unless given."""

    def __init__(self, kind, address=0, data=0, trim=None, pins=None):
        if kind not in ("write", "read", "idle"):
            raise ValueError(f"unknown cycle kind {kind!r}")
        if not 0 <= address < 16:
            raise ValueError(f"address {address} outside 0..15")
        pins = data if pins is None else pins
        for word in (data, pins):
            if not 0 <= word < 1 << 16:
                raise ValueError(f"data {word:#x} is not a 16-bit word")
        if kind == "write" and pins != data:
            raise ValueError("a write drives its own data on D")
        self.kind = kind
        self.address = address
        self.data = data
        self.trim = trim
        self.pins = pins


def complement(word):
    return ~word & 0xFFFF


def read_against(address, word):
    """A read of word with its complement on D, so the data pins can never help it."""
    return Cycle("read", address, word, pins=complement(word))


def edge(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def pwl(levels):
    """Levels is a list of (time_ns, volts_expression); ramps take EDGE_NS."""
    points = ["0 0"]
    last = "0"
    for time_ns, level in levels:
        if level == last:
            continue
        points.append(f"{time_ns:.3f}n {{{last}}}")
        points.append(f"{time_ns + EDGE_NS:.3f}n {{{level}}}")
        last = level
    return "pwl(" + " ".join(points) + ")"


def input_levels(cycles, value_of):
    """Inputs change at the falling edge before the cycle that samples them."""
    levels = []
    for index, cycle in enumerate(cycles):
        change = max(edge(index) - PERIOD_NS / 2, 1.0)
        levels.append((change, "vdd" if value_of(cycle) else "0"))
    return levels


def header(title, blocks):
    lines = [title]
    for block in blocks:
        lines.append(f".include $ROOT/spice/{block}.spice")
    lines += [".include $ROOT/trim/codes.spice", ""]
    return lines


def supplies():
    return [
        "* supplies: macro, and drivers with loads",
        "VDD vdd 0 {vdd}",
        "VIO vddio 0 {vdd}",
        "",
    ]


def checkerboard(cell, row, column):
    high = (row + column) % 2
    return f".ic v({cell}.q)={{{high}*vdd}} v({cell}.qb)={{{1 - high}*vdd}}"


def latch_state(true_node, complement_node, high):
    true_level, complement_level = ("{vdd}", "0") if high else ("0", "{vdd}")
    return f".ic v({true_node})={true_level} v({complement_node})={complement_level}"


def slice_net(slice_path, net):
    """An inner net of a column slice, as the simulated view names it.

    Set DRAWN_SLICE when the extracted slice stands in for the schematic: its inner
    nets are flat (xcell0_q), and .ic on a net that does not exist stops the run.
    """
    return f"{slice_path}.{net.replace('.', '_')}" if DRAWN_SLICE else f"{slice_path}.{net}"


def storage_states(prefix, columns, q_start=0):
    """Symmetric latches have a balanced operating point, so hold every cell and Q latch with .ic."""
    lines = [f"* storage nodes start as a checkerboard, Q latches at {q_start:#06x}"]
    for column in columns:
        slice_path = f"{prefix}xcol{column}"
        for row in range(16):
            cell = f"xcell{row}"
            lines.append(latch_state(slice_net(slice_path, f"{cell}.q"), slice_net(slice_path, f"{cell}.qb"),
                                     (row + column) % 2))
        lines.append(latch_state(slice_net(slice_path, "xsa.ql"), slice_net(slice_path, "xsa.qb"),
                                 (q_start >> column) & 1))
    lines.append("* replica bitline precharged, so no sense enable fires at the start")
    lines.append(f".ic v({prefix}xsg.rbl)={{vdd}}")
    lines.append("")
    return lines


def clock_and_reset(cycles_total, high_ns=PERIOD_NS / 2):
    stop = edge(cycles_total) + 1.0
    return [
        "* clock through a kit buffer, 100 ps edges",
        f"VCLK clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - EDGE_NS / 2:.3f}n "
        f"{EDGE_NS}n {EDGE_NS}n {high_ns - EDGE_NS:.3f}n {PERIOD_NS}n)",
        "XBCLK clk clk_src vddio 0 sg13g2_buf_4",
        f"VRST rst_src 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + EDGE_NS}n {{vdd}})",
        "XBRST rst_n rst_src vddio 0 sg13g2_buf_1",
        "",
    ], stop


def driven_inputs(cycles, data_bits=range(16)):
    lines = ["* control, address and data through kit buffers"]

    def add(name, levels):
        lines.append(f"V{name.upper()} {name}_src 0 {pwl(levels)}")
        lines.append(f"XB{name.upper()} {name} {name}_src vddio 0 sg13g2_buf_1")

    add("en", input_levels(cycles, lambda c: c.kind != "idle"))
    add("we", input_levels(cycles, lambda c: c.kind == "write"))
    for bit in range(4):
        add(f"a{bit}", input_levels(cycles, lambda c, b=bit: (c.address >> b) & 1))
    for bit in data_bits:
        add(f"d{bit}", input_levels(cycles, lambda c, b=bit: (c.pins >> b) & 1))
    lines.append("")
    return lines


def trim_inputs(cycles):
    lines = ["* trim pins, from the committed table unless a cycle sets its own code"]
    codes = []
    for cycle in cycles:
        codes.append(cycle.trim if cycle.trim is not None else (codes[-1] if codes else 0))
    for bit in range(3):
        if all(c.trim is None for c in cycles):
            lines.append(f"VTRIM{bit} trim{bit}_src 0 {{trim_bit{bit}*vdd}}")
        else:
            levels = input_levels(range(len(cycles)), lambda index, b=bit: (codes[index] >> b) & 1)
            lines.append(f"VTRIM{bit} trim{bit}_src 0 {pwl(levels)}")
        lines.append(f"XBTRIM{bit} trim{bit} trim{bit}_src vddio 0 sg13g2_buf_1")
    lines.append("")
    return lines


def macro_instance():
    pins = ["clk", "rst_n", "en", "we"]
    pins += [f"a{b}" for b in range(3, -1, -1)]
    pins += [f"d{b}" for b in range(15, -1, -1)]
    pins += ["trim2", "trim1", "trim0"]
    pins += [f"q{b}" for b in range(15, -1, -1)]
    lines = ["* macro, its own supply", "XDUT " + " ".join(pins) + " vdd 0 sram16x16", ""]
    lines += ["* Q loads: a kit buffer input and 10 fF each"]
    for bit in range(16):
        lines.append(f"XLQ{bit} qload{bit} q{bit} vddio 0 sg13g2_buf_1")
        lines.append(f"CLQ{bit} q{bit} 0 10f")
    lines.append("")
    return lines


def column_sequencer():
    """The sequencer with the data flip-flops of the other 15 columns cut down to their clock inputs.

    Their outputs reach nothing in the reduced circuit, yet their 480 devices took a third
    of the run time. Each keeps the two kit inverters at its clock pin (the same sizes), so
    data_clock keeps its load.
    """
    text = (ROOT / "spice" / "sequencer.spice").read_text()
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    lines = ["* sequencer as in spice/sequencer.spice, data flip-flops of the other 15 columns as clock loads"]
    replaced = 0
    for statement in statements:
        fields = statement.split()
        if fields[:2] == [".subckt", "sequencer"]:
            lines.append(" ".join([".subckt", "sequencer_column"] + fields[2:]))
            continue
        if fields[-1:] == [".ends"] or fields[:1] == [".ends"]:
            lines.append(".ends sequencer_column")
            continue
        if not fields or fields[0].startswith("*"):
            continue
        flop = re.fullmatch(r"D_Q(\d+)", fields[1]) if fields[-1] == "sg13g2_dfrbpq_1" else None
        if flop and int(flop.group(1)) != CRITICAL_COLUMN:
            name, clock = fields[0].rstrip("_"), fields[2]
            lines.append(f"{name}_CLKN {name}_clkneg {clock} VDD VSS sg13g2_inv_1")
            lines.append(f"{name}_CLKP {name}_clkpos {name}_clkneg VDD VSS sg13g2_inv_1")
            replaced += 1
            continue
        lines.append(statement)
    if replaced != MISSING_COLUMNS:
        raise RuntimeError(f"column_sequencer: found {replaced} data flip-flops to replace, expected {MISSING_COLUMNS}")
    return lines + [""]


def reduced_instance(sequencer="sequencer"):
    """Critical row and column as transistors, the other 15 columns as loads.

    Where the sequencer keeps only the critical column's data flip-flop, the other data
    pins are tied low, since nothing inside reaches them.
    """
    address = " ".join(f"a{b}" for b in range(3, -1, -1))
    data = " ".join(f"d{b}" if sequencer == "sequencer" or b == CRITICAL_COLUMN else "0" for b in range(15, -1, -1))
    a_q = " ".join(f"a_q{b}" for b in range(3, -1, -1))
    d_q = " ".join(f"d_q{b}" for b in range(15, -1, -1))
    wordlines = " ".join(f"wl{r}" for r in range(16))
    c = CRITICAL_COLUMN
    lines = [
        "* critical column and the shared periphery as transistors",
        f"XSEQ clk rst_n en we {address} {data} sae pre_n wl_en rd wen {a_q} {d_q} vdd 0 {sequencer}",
        f"XDEC {a_q} wl_en pre_n sae_wl dwl_en_n {wordlines} vdd 0 row_decoder",
        "XSG rd pre_n dwl_en_n trim2 trim1 trim0 sae_wl sae sae_n vdd 0 sae_gen",
        f"XCOL{c} {wordlines} pre_n wen d_q{c} sae sae_n q{c} bl{c} blb{c} vdd 0 colslice",
        "",
        "* the other 15 columns as loads",
    ]
    for row in range(16):
        lines.append(f"XCLWL{row} wl{row} 0 cparasitic c={COLUMN_LOAD_FF['WL'] * MISSING_COLUMNS:.2f}f")
    for net, key in [("pre_n", "PRE_N"), ("wen", "WEN"), ("sae", "SAE"), ("sae_n", "SAE_N")]:
        lines.append(f"XCL{key} {net} 0 cparasitic c={COLUMN_LOAD_FF[key] * MISSING_COLUMNS:.1f}f")
    lines += ["", f"* Q load of column {c}",
              f"XLQ{c} qload{c} q{c} vddio 0 sg13g2_buf_1", f"CLQ{c} q{c} 0 10f", ""]
    return lines


def bit_checks(checks, vector, tag="qs"):
    """Each check is (time_ns, bit, expected); counts bits right at their strobe."""
    lines = [f"let {vector} = 0"]
    for index, (time_ns, bit, expected) in enumerate(checks):
        name = f"{tag}{index}"
        lines.append(f"meas tran {name} find v(q{bit}) at={time_ns:.3f}n")
        if expected:
            lines.append(f"if {name} > 0.8*vddnow")
        else:
            lines.append(f"if {name} < 0.2*vddnow")
        lines.append(f"  let {vector} = {vector} + 1")
        lines.append("end")
    return lines


def read_checks(cycles, bits=range(16), start=0):
    checks = []
    for index, cycle in enumerate(cycles, start):
        if cycle.kind == "read":
            for bit in bits:
                checks.append((edge(index) + STROBE_NS, bit, (cycle.data >> bit) & 1))
    return checks


def tran(stop_ns, step_ns):
    """Start from the .ic states (uic), in reset and with the precharge on.

    Every other node starts at zero and settles within the 5 ns of reset. The slice is
    extracted with capacitance only, so .ic reaches each of its nets whole.
    """
    return [MACRO_OPTIONS, f".tran {step_ns}n {stop_ns:.1f}n 0 {QUIET_STEP_NS}n uic", ""]


def after_last_strobe(cycles):
    """Stop time for a deck whose last check is the strobe of its last read, so the rest of that cycle is not run."""
    last = max(index for index, cycle in enumerate(cycles) if cycle.kind == "read")
    return edge(last) + STROBE_NS + 0.5


def step_guide(cycles):
    """A source whose corners fall every 25 ps at the reset release and in each read's sensing window."""
    windows = [(RESET_RELEASE_NS, RESET_RELEASE_NS + RESET_GUIDE_NS)]
    start, stop = GUIDE_WINDOW_NS
    windows += [(edge(index) + start, edge(index) + stop) for index, cycle in enumerate(cycles) if cycle.kind == "read"]
    points = ["0 0"]
    level = 0
    for first, last in windows:
        time_ns = first
        while time_ns < last:
            level = 1 - level
            points.append(f"{time_ns:.3f}n {level}m")
            time_ns += GUIDE_STEP_NS
    lines = ["* time-step guide, not connected to the circuit", "VGUIDE guide 0 pwl("]
    for first in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[first:first + 8]))
    lines.append("+ )")
    lines.append("RGUIDE guide 0 1meg")
    lines.append("")
    return lines


def deck(title, cycles, saves, control, reduced=False, q_start=0, stop_ns=None, whole_sequencer=False,
         clock_high_ns=PERIOD_NS / 2):
    blocks, instance = (REDUCED_BLOCKS, reduced_instance()) if reduced else (BLOCKS, macro_instance())
    prefix, columns = ("", [CRITICAL_COLUMN]) if reduced else ("xdut.", range(16))
    lines = header(title, blocks) + supplies()

    # reduced decks other than energy: data flip-flops of the missing columns as clock loads
    data_bits = range(16)
    if reduced and not whole_sequencer:
        blocks = [block for block in REDUCED_BLOCKS if block != "sequencer"]
        instance = reduced_instance("sequencer_column")
        lines = header(title, blocks) + column_sequencer() + supplies()
        data_bits = [CRITICAL_COLUMN]
    clock, stop = clock_and_reset(len(cycles), clock_high_ns)
    if stop_ns is not None:
        stop = stop_ns
    lines += clock + driven_inputs(cycles, data_bits) + trim_inputs(cycles) + instance
    lines += storage_states(prefix, columns, q_start) + step_guide(cycles)
    lines += [".save " + " ".join(saves)] + tran(stop, COARSE_STEP_NS)
    lines += [".control", "run", "meas tran vddnow find v(vdd) at=2n", "let half = 0.5*vddnow"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def word_code(address):
    """A distinct, address-coded word: address and its complement in alternate nibbles."""
    inverse = ~address & 0xF
    return (address << 12) | (inverse << 8) | (address << 4) | inverse


# The full pattern runs as four decks side by side (simtrimsram.parts), each writing and
# reading four words of the whole macro, since one deck of all 32 cycles runs about 25
# minutes. Every address bit has a pair of words in some part that differ in that bit
# alone, so a row decoder that aliases the two rows loses the word written first.
PATTERN_PARTS = [(0, 1, 2, 4), (8, 9, 10, 12), (3, 7, 11, 15), (5, 6, 13, 14)]


def pattern_full(part):
    if not 0 <= part < len(PATTERN_PARTS):
        raise ValueError(f"pattern_full has parts 0 to {len(PATTERN_PARTS) - 1}, not {part}")
    words = PATTERN_PARTS[part]
    cycles = [Cycle("write", w, word_code(w)) for w in words]
    cycles += [read_against(w, word_code(w)) for w in words]
    control = bit_checks(read_checks(cycles), "bits_correct") + ["print bits_correct"]
    saves = [f"v(q{b})" for b in range(16)] + ["v(vdd)"]
    title = (f"pattern_full part {part + 1} of {len(PATTERN_PARTS)}, words {', '.join(map(str, words))} "
             "(written by benches/make_decks.py)")
    return deck(title, cycles, saves, control, stop_ns=after_last_strobe(cycles))


PATTERN_WORD = 0xA5C3


def pattern(clock_high_ns=PERIOD_NS / 2, name="pattern"):
    if not EDGE_NS < clock_high_ns < PERIOD_NS - EDGE_NS:
        raise ValueError(f"clock high time {clock_high_ns} ns does not fit the {PERIOD_NS} ns period")
    data = PATTERN_WORD
    inverse = ~data & 0xFFFF

    # Two words of opposite data at the two ends of the decoder. The full pattern at tt
    # writes pairs of words that differ in one address bit, so aliasing rows are caught there.
    cycles = [Cycle("write", 0, data), Cycle("write", 15, inverse)]
    cycles += [read_against(0, data), Cycle("write", 1, inverse), read_against(15, inverse)]
    control = bit_checks(read_checks(cycles), "bits_correct") + ["print bits_correct"]

    # rewrite word 15 and read it in the next cycle, D held at the complement
    rewrite = len(cycles)
    cycles += [Cycle("write", 15, data), read_against(15, data)]
    control += bit_checks(read_checks(cycles[rewrite:], start=rewrite), "rewrite_bits_correct", tag="qw")
    control += ["print rewrite_bits_correct"]

    # Q must still hold word 0 at the end of the write that follows its read
    hold_index = 3
    hold_checks = [(edge(hold_index) + PERIOD_NS - 1.0, b, (data >> b) & 1) for b in range(16)]
    control += bit_checks(hold_checks, "q_kept_bits", tag="qh") + ["print q_kept_bits"]

    # the precharge returns only after the wordline and WEN of the first write are low
    fall = edge(0) + clock_high_ns
    control += [
        f"meas tran twl_off when v(xdut.wl0)=$&half fall=1 from={fall - 1:.3f}n",
        f"meas tran twen_off when v(xdut.wen)=$&half fall=1 from={fall - 1:.3f}n",
        f"meas tran tpre_on when v(xdut.pre_n)=$&half fall=1 from={fall - 1:.3f}n",
        "let precharge_gap_ps = (tpre_on - twl_off)*1e12",
        "if twen_off > twl_off",
        "  let precharge_gap_ps = (tpre_on - twen_off)*1e12",
        "end",
        "print precharge_gap_ps",
    ]
    saves = [f"v(q{b})" for b in range(16)] + ["v(vdd)", "v(xdut.wl0)", "v(xdut.wen)", "v(xdut.pre_n)"]
    return deck(f"{name} bench (written by benches/make_decks.py)", cycles, saves, control,
                stop_ns=after_last_strobe(cycles), clock_high_ns=clock_high_ns)


def checkerboard_word(row):
    return sum(((row + column) % 2) << column for column in range(16))


def read():
    """Reads from the start checkerboard, so no write cycle is simulated.

    Writes and the read right after a write are the pattern benches' part. The Q latches
    start opposite to word 15, so every bit moves in the first read.
    """
    c = CRITICAL_COLUMN
    data, inverse = checkerboard_word(15), checkerboard_word(0)
    cycles = [read_against(15, data), read_against(15, data), read_against(0, inverse)]
    access, repeat, back = 0, 1, 2
    t_access = edge(access)
    t_repeat = edge(repeat)
    t_back = edge(back)
    far = "xdut.wl15"
    control = bit_checks(read_checks(cycles), "read_bits_correct") + ["print read_bits_correct"]

    # access time: clock pin to the last Q bit, every bit toggles in this read
    control += [f"meas tran tclk when v(clk)=$&half rise=1 from={t_access - 1:.3f}n"]
    control += ["let access_s = 0"]
    for bit in range(16):
        control += [
            f"meas tran tq{bit} when v(q{bit})=$&half cross=1 from={t_access:.3f}n to={t_access + PERIOD_NS / 2:.3f}n",
            f"if tq{bit} - tclk > access_s",
            f"  let access_s = tq{bit} - tclk",
            "end",
        ]
    control += ["let access_ns = access_s*1e9", "print access_ns"]

    # wordline close against the far wordline
    control += [
        f"meas tran tsae when v(xdut.sae_wl)=$&half rise=1 from={t_access:.3f}n",
        f"meas tran twl_rise when v({far})=$&half rise=1 from={t_access:.3f}n",
        f"meas tran twl_fall when v({far})=$&half fall=1 from={t_access:.3f}n",
        "let sae_to_wl_ps = (twl_fall - tsae)*1e12",
        "let wl_to_sae_ps = (tsae - twl_rise)*1e12",
        "print sae_to_wl_ps wl_to_sae_ps",
        f"meas tran bl_min min v(xdut.bl{c}) from={t_access:.3f}n to={t_access + PERIOD_NS / 2:.3f}n",
        f"meas tran blb_min min v(xdut.blb{c}) from={t_access:.3f}n to={t_access + PERIOD_NS / 2:.3f}n",
        "let min_bitline_v = bl_min",
        "if blb_min < bl_min",
        "  let min_bitline_v = blb_min",
        "end",
        "print min_bitline_v",
    ]

    # bitlines of the critical column at SAE, the read with the highest common mode
    control += ["let sae_cm_v = 0", "let bl_at_sae_v = 0", "let blb_at_sae_v = 0"]
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        control += [
            f"meas tran tsense{index} when v(xdut.sae)=$&half rise=1 from={edge(index):.3f}n",
            f"meas tran blsense{index} find v(xdut.bl{c}) at=$&tsense{index}",
            f"meas tran blbsense{index} find v(xdut.blb{c}) at=$&tsense{index}",
            f"let common_mode = (blsense{index} + blbsense{index})/2",
            "if common_mode > sae_cm_v",
            "  let sae_cm_v = common_mode",
            f"  let bl_at_sae_v = blsense{index}",
            f"  let blb_at_sae_v = blbsense{index}",
            "end",
        ]
    control += ["print sae_cm_v bl_at_sae_v blb_at_sae_v"]

    # read energy of one cycle from the macro supply
    control += [
        f"meas tran charge integ i(VDD) from={t_access:.3f}n to={t_access + PERIOD_NS:.3f}n",
        "let energy_pj = -charge*vddnow*1e12",
        "print energy_pj",
    ]

    # deselected wordline peaks when 0000 and 1111 alternate with opposite data
    control += [
        f"meas tran peak0 max v(xdut.wl0) from={t_access:.3f}n to={t_access + PERIOD_NS:.3f}n",
        f"meas tran peak15 max v(xdut.wl15) from={t_back:.3f}n to={t_back + PERIOD_NS:.3f}n",
        "let wl_glitch_v = peak0",
        "if peak15 > peak0",
        "  let wl_glitch_v = peak15",
        "end",
        "print wl_glitch_v",
    ]

    # same data read twice: no Q bit may cross mid-rail
    control += ["let q_glitches = 0"]
    for bit in range(16):
        expected = (data >> bit) & 1
        kind = "min" if expected else "max"
        test = f"qx{bit} < 0.5*vddnow" if expected else f"qx{bit} > 0.5*vddnow"
        control += [
            f"meas tran qx{bit} {kind} v(q{bit}) from={t_repeat:.3f}n to={t_repeat + PERIOD_NS:.3f}n",
            f"if {test}",
            "  let q_glitches = q_glitches + 1",
            "end",
        ]
    control += ["print q_glitches"]

    # waveforms for the split measurement
    control += [f"write read.raw v(xdut.bl{c}) v(xdut.blb{c}) v(xdut.sae)"]
    saves = [f"v(q{b})" for b in range(16)] + [
        "v(vdd)", "v(clk)", "vdd#branch", "v(xdut.sae)", "v(xdut.sae_wl)", "v(xdut.wl0)", "v(xdut.wl15)",
        f"v(xdut.bl{c})", f"v(xdut.blb{c})",
    ]
    return deck("read bench (written by benches/make_decks.py)", cycles, saves, control,
                q_start=complement(data))


def read_mismatch():
    """Reads of both data from the start checkerboard, so no write cycle is simulated."""
    first, second = checkerboard_word(15), checkerboard_word(0)
    cycles = [read_against(15, first), read_against(15, first), read_against(0, second)]
    repeat = 1

    # Q latches start opposite to the first word, so every bit must move in the first read
    control = bit_checks(read_checks(cycles), "bits_right")
    control += [f"let wrong_bits = {16 * len(cycles)} - bits_right", "print wrong_bits"]

    # same data read twice: no Q bit may cross mid-rail
    control += ["let q_glitches = 0"]
    for bit in range(16):
        expected = (first >> bit) & 1
        kind = "min" if expected else "max"
        test = f"qx{bit} < 0.5*vddnow" if expected else f"qx{bit} > 0.5*vddnow"
        control += [
            f"meas tran qx{bit} {kind} v(q{bit}) from={edge(repeat):.3f}n to={edge(repeat) + PERIOD_NS:.3f}n",
            f"if {test}",
            "  let q_glitches = q_glitches + 1",
            "end",
        ]
    control += ["print q_glitches"]
    saves = [f"v(q{b})" for b in range(16)] + ["v(vdd)"]
    return deck("read_mismatch bench (written by benches/make_decks.py)", cycles, saves, control,
                q_start=complement(first), stop_ns=after_last_strobe(cycles))


def cycles_bench():
    c = CRITICAL_COLUMN

    # write a row and read it back; the data flips every cycle and the row every two
    cycles = []
    for iteration in range(20):
        row = 15 if (iteration // 2) % 2 == 0 else 14
        value = 0xFFFF if iteration % 2 == 0 else 0x0000
        cycles += [Cycle("write", row, value), read_against(row, value)]

    control = ["let reads_correct = 0"]
    for iteration in range(20):
        index = iteration * 2 + 1
        expected = (cycles[index].data >> c) & 1
        name = f"qr{index}"
        control.append(f"meas tran {name} find v(q{c}) at={edge(index) + STROBE_NS:.3f}n")
        test = f"{name} > 0.8*vddnow" if expected else f"{name} < 0.2*vddnow"
        control += [f"if {test}", "  let reads_correct = reads_correct + 1", "end"]
    control += ["print reads_correct"]
    saves = [f"v(q{c})", "v(vdd)"]
    return deck("cycles bench (written by benches/make_decks.py)", cycles, saves, control, reduced=True,
                stop_ns=after_last_strobe(cycles))


def trim_step():
    c = CRITICAL_COLUMN
    cycles = [Cycle("write", 15, 0x0000), Cycle("write", 14, 0xFFFF)]

    # D holds the complement of the stored word, so it cannot help the split
    for code in range(8):
        cycles.append(Cycle("read", 15, 0xFFFF, trim=code))
    cycles[0].trim = 0
    control = []
    for code in range(8):
        index = 2 + code
        control += [
            f"meas tran tsae{code} when v(sae)=$&half rise=1 from={edge(index):.3f}n",
            f"meas tran bl{code} find v(bl{c}) at=$&tsae{code}",
            f"meas tran blb{code} find v(blb{c}) at=$&tsae{code}",
            f"let split{code} = (blb{code} - bl{code})*1e3",
            f"print split{code}",
        ]
    control += ["let min_step_mv = 1e6", "let max_step_mv = -1e6"]
    for code in range(1, 8):
        control += [
            f"let step = split{code} - split{code - 1}",
            "if step < min_step_mv",
            "  let min_step_mv = step",
            "end",
            "if step > max_step_mv",
            "  let max_step_mv = step",
            "end",
        ]
    control += ["print min_step_mv max_step_mv"]
    saves = [f"v(bl{c})", f"v(blb{c})", "v(sae)", "v(vdd)"]
    return deck("trim_step bench (written by benches/make_decks.py)", cycles, saves, control, reduced=True,
                stop_ns=after_last_strobe(cycles))


def wordline():
    """Code 0 and code 2 reads of the far row: wordline rise, row close and split."""
    c = CRITICAL_COLUMN
    cycles = [
        Cycle("write", 15, 0x0000, trim=0),
        Cycle("write", 14, 0xFFFF),
        Cycle("read", 15, 0xFFFF, trim=0),
        Cycle("read", 15, 0xFFFF, trim=2),
    ]
    first, second = 2, 3
    far = f"wl{c}"

    # far wordline at code 0: peak, and its 90% point against SAE_WL
    control = [
        f"meas tran wl_top max v({far}) from={edge(first):.3f}n to={edge(first) + PERIOD_NS / 2:.3f}n",
        "let wl_peak_vdd = wl_top/vddnow",
        "let high = 0.9*vddnow",
        "let low = 0.1*vddnow",
        f"meas tran twl90 when v({far})=$&high rise=1 from={edge(first):.3f}n to={edge(first) + PERIOD_NS / 2:.3f}n",
        f"meas tran tclose when v(sae_wl)=$&half rise=1 from={edge(first):.3f}n",
        "let wl_margin_ps = (tclose - twl90)*1e12",
        "print wl_peak_vdd", "print wl_margin_ps",
    ]

    # SAE and SAE_N start to move only after the far wordline is below 10%
    control += ["let sense_margin_ps = 1e6"]
    for index in (first, second):
        control += [
            f"meas tran twl_low{index} when v({far})=$&low fall=1 from={edge(index):.3f}n",
            f"meas tran tsae_start{index} when v(sae)=$&low rise=1 from={edge(index):.3f}n",
            f"meas tran tsaen_start{index} when v(sae_n)=$&high fall=1 from={edge(index):.3f}n",
            f"let margin = (tsae_start{index} - twl_low{index})*1e12",
            "if margin < sense_margin_ps",
            "  let sense_margin_ps = margin",
            "end",
            f"let margin = (tsaen_start{index} - twl_low{index})*1e12",
            "if margin < sense_margin_ps",
            "  let sense_margin_ps = margin",
            "end",
        ]
    control += ["print sense_margin_ps"]

    # split at SAE for both codes, and the higher bitline there
    for code, index in ((0, first), (2, second)):
        control += [
            f"meas tran tsae{code} when v(sae)=$&half rise=1 from={edge(index):.3f}n",
            f"meas tran bl{code} find v(bl{c}) at=$&tsae{code}",
            f"meas tran blb{code} find v(blb{c}) at=$&tsae{code}",
            f"let code{code}_split_mv = (blb{code} - bl{code})*1e3",
            f"let code{code}_top_v = blb{code}",
            f"print code{code}_split_mv code{code}_top_v",
        ]
    # energy that sae_gen draws in the code 2 read, through its own supply pin
    control += [
        f"meas tran sae_gen_charge integ i(VSG) from={edge(second):.3f}n to={edge(second) + PERIOD_NS:.3f}n",
        "let sae_gen_energy_pj = -sae_gen_charge*vddnow*1e12",
        "print sae_gen_energy_pj",
    ]
    saves = [f"v(bl{c})", f"v(blb{c})", f"v({far})", "v(sae)", "v(sae_n)", "v(sae_wl)", "v(vdd)", "vsg#branch"]
    text = deck("wordline bench (written by benches/make_decks.py)", cycles, saves, control, reduced=True)
    instance = " sae_wl sae sae_n vdd 0 sae_gen\n"
    if text.count(instance) != 1:
        raise RuntimeError("wordline: no single sae_gen instance to give its own supply pin")
    return text.replace(instance, " sae_wl sae sae_n vdd_sg 0 sae_gen\nVSG vdd_sg vdd 0\n")


def standby():
    lines = header("standby bench (written by benches/make_decks.py)", []) + [
        "* 256 bitcells and 16 precharge blocks, idle: wordlines low, precharge on",
        "VDD vdd 0 {vdd}",
        "VPRE pre_n 0 0",
    ]
    for column in range(16):
        lines.append(f"XPRE{column} bl{column} blb{column} pre_n vdd precharge")
        for row in range(16):
            lines.append(f"XCELL{row}_{column} bl{column} blb{column} 0 vdd 0 bitcell")
    lines.append("")
    lines.append("* storage nodes start as a checkerboard")
    for column in range(16):
        for row in range(16):
            lines.append(checkerboard(f"xcell{row}_{column}", row, column))
    lines += [
        "",
        "* Take the idle current from a transient, after the start has settled.",
        OPTIONS,
        ".tran 1n 60n uic",
        ".save vdd#branch",
        ".control",
        "run",
        "meas tran idle avg i(VDD) from=40n to=60n",
        "let current_ua = -idle*1e6",
        "print current_ua",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


LOW_COMMON_MODES = (0.3, 0.45, 0.6)
LOW_CM_SPLIT = 0.075


def lowcm():
    """Slice reads at low common mode through the real PRE_N and SAE sequence."""
    cases = [(vcm, sign) for vcm in LOW_COMMON_MODES for sign in (1, -1)]
    lines = header("lowcm bench (written by benches/make_decks.py)", ["colslice", "sae_gen"]) + [
        "* supplies: macro, and drivers with loads",
        "VDD vdd 0 {vdd}",
        "VIO vddio 0 {vdd}",
        "",
    ]
    lines += [
        "* read enable and precharge return from kit buffers, as the sequencer gives them",
        f"VRD rd_src 0 pwl(0 0 1n 0 {1 + EDGE_NS}n {{vdd}} 5n {{vdd}} {5 + EDGE_NS}n 0)",
        "XBRD rd rd_src vddio 0 sg13g2_buf_1",
        f"VPRE pre_src 0 pwl(0 {{vdd}} 10n {{vdd}} {10 + EDGE_NS}n 0)",
        "XBPRE pre_n pre_src vdd 0 sg13g2_buf_8",
        "XIEN rd dwl_en_n vdd 0 dec_inv",
        "XSG rd pre_n dwl_en_n 0 0 0 sae_wl sae sae_n vdd 0 sae_gen",
        "XCLSAE_WL sae_wl 0 cparasitic c=80f",
        "",
        "* slices and replica, set at the start with the precharge off",
    ]
    zeros = " ".join("0" for _ in range(16))
    ics = []
    for index, (vcm, sign) in enumerate(cases):
        lines.append(f"XCOL{index} {zeros} pre_n 0 0 sae sae_n q{index} bl{index} blb{index} vdd 0 colslice")
        lines.append(f"XLQ{index} qload{index} q{index} vddio 0 sg13g2_buf_1")
        lines.append(f"CLQ{index} q{index} 0 10f")
        high = vcm + sign * LOW_CM_SPLIT / 2
        low = vcm - sign * LOW_CM_SPLIT / 2
        # start each latch on the wrong side, so a stage that does not decide is seen
        start_q = 0 if sign > 0 else 1
        ics.append(f".ic v(bl{index})={high:.4f} v(blb{index})={low:.4f}")
        ics.append(latch_state(slice_net(f"xcol{index}", "xsa.ql"), slice_net(f"xcol{index}", "xsa.qb"), start_q))
    lines += ["", "* the other 10 columns on the enables"]
    for net, key in [("pre_n", "PRE_N"), ("sae", "SAE"), ("sae_n", "SAE_N")]:
        lines.append(f"XCL{key} {net} 0 cparasitic c={COLUMN_LOAD_FF[key] * (16 - len(cases)):.1f}f")
    # The operating point holds these values, so every other node starts settled.
    ics.append(".ic v(xsg.rbl)={vdd}")
    lines += [""] + ics + ["", OPTIONS, f".tran {READ_STEP_NS}n 16n",
                           ".save " + " ".join(f"v(q{i})" for i in range(len(cases))) + " v(vdd)",
                           ".control", "run", "meas tran vddnow find v(vdd) at=2n", "let reads_correct = 0"]
    for index, (vcm, sign) in enumerate(cases):
        expected_high = sign > 0
        for tag, time_ns in (("s", 1 + STROBE_NS), ("e", 15.0)):
            name = f"q{tag}{index}"
            lines.append(f"meas tran {name} find v(q{index}) at={time_ns}n")
        test = " & ".join(f"(q{tag}{index} {'>' if expected_high else '<'} {'0.8' if expected_high else '0.2'}*vddnow)"
                          for tag in ("s", "e"))
        lines += [f"if {test}", "  let reads_correct = reads_correct + 1", "end"]
    lines += ["print reads_correct", ".endc", ".end"]
    return "\n".join(lines) + "\n"


ENERGY_BLOCKS = [("seq", "XSEQ"), ("dec", "XDEC"), ("sg", "XSG"), ("col", f"XCOL{CRITICAL_COLUMN}")]


def energy():
    """Read energy by block: each block of the reduced circuit has its own supply.

    The other 15 columns are loads of the blocks that drive them, and the column's own
    energy is counted 16 times, half for each datum, from the two reads.
    """
    cycles = [
        Cycle("write", 15, 0xFFFF),
        Cycle("write", 14, 0x0000),
        read_against(15, 0xFFFF),
        read_against(14, 0x0000),
    ]
    text = deck("energy bench (written by benches/make_decks.py)", cycles, ["v(vdd)"],
                [], reduced=True, whole_sequencer=True)
    lines = text.split("\n")

    # split the supply into one ammeter a block
    for index, line in enumerate(lines):
        for name, instance in ENERGY_BLOCKS:
            if line.startswith(instance + " "):
                fields = line.split()
                fields[-3] = f"vdd_{name}"
                lines[index] = " ".join(fields)
    ammeters = [f"VM{name.upper()} vdd vdd_{name} 0" for name, _ in ENERGY_BLOCKS]
    at = lines.index("* critical column and the shared periphery as transistors")
    lines[at:at] = ["* one ammeter a block"] + ammeters + [""]

    control = []
    for index in (2, 3):
        first, last = edge(index), edge(index) + PERIOD_NS
        for name, _ in ENERGY_BLOCKS:
            control += [f"meas tran {name}{index} integ i(VM{name.upper()}) from={first:.3f}n to={last:.3f}n"]
    control += [
        "let seq_pj = (seq2 + seq3)/2*vddnow*1e12",
        "let dec_pj = (dec2 + dec3)/2*vddnow*1e12",
        "let sae_gen_pj = (sg2 + sg3)/2*vddnow*1e12",
        "let columns_pj = (col2 + col3)/2*16*vddnow*1e12",
        "let read_pj = seq_pj + dec_pj + sae_gen_pj + columns_pj",
        "print seq_pj dec_pj sae_gen_pj columns_pj read_pj",
    ]
    at = lines.index("let half = 0.5*vddnow") + 1
    lines[at:at] = control
    saves = " ".join(f"i(VM{name.upper()})" for name, _ in ENERGY_BLOCKS)
    lines = [f".save v(vdd) {saves}" if line.startswith(".save ") else line for line in lines]
    return "\n".join(lines)


DECKS = {
    **{f"pattern_full_{part + 1}": lambda part=part: pattern_full(part) for part in range(len(PATTERN_PARTS))},
    "pattern": pattern,
    "read": read,
    "read_mismatch": read_mismatch,
    "cycles": cycles_bench,
    "trim_step": trim_step,
    "wordline": wordline,
    "standby": standby,
    "lowcm": lowcm,
    "energy": energy,
    "pattern_short_high": lambda: pattern(LEAST_HIGH_NS, "pattern_short_high"),
    "pattern_short_low": lambda: pattern(PERIOD_NS - LEAST_LOW_NS, "pattern_short_low"),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(pathlib.Path(__file__).parent))
    parser.add_argument("names", nargs="*", help="decks to write (default: all)")
    args = parser.parse_args()
    names = args.names or list(DECKS)
    for name in names:
        if name not in DECKS:
            sys.exit(f"make_decks.py: no deck named {name!r}; known: {', '.join(DECKS)}")
        path = pathlib.Path(args.out) / f"{name}.sp"
        path.write_text(DECKS[name]())
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
