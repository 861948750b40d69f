#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

from wrdata import read_columns


def read_probe(path):
    """Reads freq, Tv and Ti columns written by ngspice wrdata with a single scale."""
    freq, tv_re, tv_im, ti_re, ti_im = read_columns(path, ["tv_re", "tv_im", "ti_re", "ti_im"])
    return freq, tv_re + 1j * tv_im, ti_re + 1j * ti_im


def loop_gain(tv, ti):
    """Combines the voltage and current injection ratios into the loop gain."""
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freq, gain):
    """Returns (crossover frequency, phase margin in degrees) at the first unity crossing."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("loop gain is not finite")
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain is below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90.0:
        raise ValueError("loop gain at the lowest frequency is not negative feedback")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise ValueError("loop gain never crosses unity")
    k = below[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = (0.0 - y0) / (y1 - y0)
    crossover = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossover, 180.0 + phase_at


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) < 2:
        print("usage: loopgain.py NAME [NAME ...] (reads NAME.dat in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    for name in argv[1:]:
        freq, tv, ti = read_probe(os.path.join(folder, name + ".dat"))
        crossover, margin = phase_margin(freq, loop_gain(tv, ti))
        print(f"{name}_deg = {margin:.3f}")
        print(f"{name}_khz = {crossover / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
