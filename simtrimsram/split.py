"""Bitline split at sense enable"""

import argparse
import os
import sys

import numpy as np

from simtrimsram import rawfile


class SplitError(ValueError):
    """The split cannot be measured from the waveforms given."""


def rising_crossings(time, signal, threshold):
    """Return the interpolated times at which signal rises through threshold."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise SplitError("time and signal must be vectors of one length")

    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    starts = np.flatnonzero(below & above)

    fraction = (threshold - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def splits_at(time, bitline, bitline_bar, sense_enable, threshold, start=0.0):
    """Return the crossing times of sense enable from start on, and |BL - BLB| at each, in volts."""
    crossings = rising_crossings(time, sense_enable, threshold)
    crossings = crossings[crossings >= start]
    if crossings.size == 0:
        raise SplitError(f"sense enable never rises through {threshold:.3f} V after {start * 1e9:.3f} ns")
    difference = np.asarray(bitline, dtype=float) - np.asarray(bitline_bar, dtype=float)
    return crossings, np.abs(np.interp(crossings, time, difference))


def measure(path, bitline="v(bl)", bitline_bar="v(blb)", sense_enable="v(sae)", vdd=None, start=0.0):
    """Return the worst split in volts and the crossing times, from a raw file."""
    if vdd is None or not vdd > 0:
        raise SplitError(f"supply must be a positive voltage, not {vdd}")
    waves = rawfile.read(path)
    crossings, splits = splits_at(
        waves.time,
        waves.trace(bitline),
        waves.trace(bitline_bar),
        waves.trace(sense_enable),
        vdd / 2,
        start,
    )
    return float(np.min(splits)), crossings, splits


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m simtrimsram.split",
        description="Worst bitline split at the rising crossings of sense enable at VDD/2.",
    )
    parser.add_argument("rawfile", help="ngspice raw file of the critical column")
    parser.add_argument("--bl", default="v(bl)", help="bitline trace (default v(bl))")
    parser.add_argument("--blb", default="v(blb)", help="complementary bitline trace (default v(blb))")
    parser.add_argument("--sae", default="v(sae)", help="sense enable trace (default v(sae))")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--start-ns", type=float, default=0.0,
                        help="ignore crossings before this time, such as the power-up settling (default 0)")
    arguments = parser.parse_args(argv)

    # Take the supply from signoff when it is not given
    vdd = arguments.vdd
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD", "")
        try:
            vdd = float(text)
        except ValueError:
            print("split: give --vdd or set SIGNOFF_VDD", file=sys.stderr)
            return 2

    # Measure and report
    try:
        worst, crossings, splits = measure(arguments.rawfile, arguments.bl, arguments.blb, arguments.sae, vdd,
                                           arguments.start_ns * 1e-9)
    except (rawfile.RawFileError, SplitError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    for time, split in zip(crossings, splits):
        print(f"# sense enable rises at {time * 1e9:.4f} ns with a split of {split * 1e3:.3f} mV")
    print(f"split_mv = {worst * 1e3:.3f}")
    print(f"split_crossings = {crossings.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
