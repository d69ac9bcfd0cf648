"""Read static noise margin"""

import argparse
import sys

import numpy as np

from simtrimsram import rawfile


class NoiseMarginError(ValueError):
    """The butterfly cannot be measured from the curves given."""


def _rotated(q_node, qb_node):
    u = (np.asarray(q_node, dtype=float) - np.asarray(qb_node, dtype=float)) / np.sqrt(2.0)
    w = (np.asarray(q_node, dtype=float) + np.asarray(qb_node, dtype=float)) / np.sqrt(2.0)
    order = np.argsort(u)
    return u[order], w[order]


def lobe_margins(sweep, qb_of_q, q_of_qb):
    """Return the side of the largest square in each lobe of the butterfly, in volts.

    qb_of_q is QB with Q held at each sweep value, q_of_qb is Q with QB held there.
    The first value is the lobe where Q is high, the second where Q is low.
    """
    sweep = np.asarray(sweep, dtype=float)
    qb_of_q = np.asarray(qb_of_q, dtype=float)
    q_of_qb = np.asarray(q_of_qb, dtype=float)
    if not (sweep.shape == qb_of_q.shape == q_of_qb.shape) or sweep.ndim != 1 or sweep.size < 3:
        raise NoiseMarginError("the sweep and both curves must be vectors of one length, 3 points or more")
    if np.any(np.diff(sweep) <= 0):
        raise NoiseMarginError("the sweep must rise monotonically")

    # rotate both curves by 45 degrees, so each square's diagonal lies along w
    u_first, w_first = _rotated(sweep, qb_of_q)
    u_second, w_second = _rotated(q_of_qb, sweep)
    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if not high > low:
        raise NoiseMarginError("the two curves do not overlap")
    grid = np.linspace(low, high, 4001)
    difference = np.interp(grid, u_first, w_first) - np.interp(grid, u_second, w_second)

    # the lobes lie on either side of the metastable crossing at u = 0
    q_high = difference[grid > 0]
    q_low = difference[grid < 0]
    if q_high.size == 0 or q_low.size == 0:
        raise NoiseMarginError("the butterfly has only one lobe")
    return float(np.max(np.abs(q_high))) / np.sqrt(2.0), float(np.max(np.abs(q_low))) / np.sqrt(2.0)


def read_snm(sweep, qb_of_q, q_of_qb):
    """Return the read static noise margin, the smaller lobe, in volts."""
    return min(lobe_margins(sweep, qb_of_q, q_of_qb))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m simtrimsram.snm",
                                     description="Read SNM from the snm bench's raw file.")
    parser.add_argument("rawfile")
    parser.add_argument("--sweep", default="v(force)")
    parser.add_argument("--qb-of-q", default="v(xleft.qb)")
    parser.add_argument("--q-of-qb", default="v(xright.q)")
    args = parser.parse_args(argv)
    try:
        waves = rawfile.read(args.rawfile)
        high, low = lobe_margins(waves.trace(args.sweep), waves.trace(args.qb_of_q),
                                 waves.trace(args.q_of_qb))
    except (rawfile.RawFileError, NoiseMarginError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"lobe_q_high_mv = {high * 1e3:.2f}")
    print(f"lobe_q_low_mv = {low * 1e3:.2f}")
    print(f"read_snm_mv = {min(high, low) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
