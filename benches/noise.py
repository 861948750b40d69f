#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

from wrdata import read_columns

BOLTZMANN = 1.380649e-23
SIGNAL_HZ = 125e3          # half the bit rate, where the gains are read
BAND_LOW_HZ = 1e3          # auto-zero removes slower noise; kept low, so the estimate errs high


def read_scalars(path):
    """Reads 'name = value' lines."""
    values = {}
    with open(path) as handle:
        for line in handle:
            if "=" in line:
                name, value = line.split("=", 1)
                values[name.strip()] = float(value)
    return values


def band_rms(freq, density, low=BAND_LOW_HZ, high=None):
    """RMS of a one-sided density in V/rtHz over [low, high], trapezoids in log frequency."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies do not rise")
    high = freq[-1] if high is None else high
    if low < freq[0] or high > freq[-1] or high <= low:
        raise ValueError(f"band {low:g} to {high:g} Hz is not inside the sweep")
    log_f = np.log(freq)
    grid = np.linspace(math.log(low), math.log(high), 4000)
    power = np.interp(grid, log_f, np.log(np.maximum(density, 1e-30) ** 2))
    integrand = np.exp(power) * np.exp(grid)
    return math.sqrt(np.trapezoid(integrand, grid))


def gain_at(freq, gain, at=SIGNAL_HZ):
    """Gain magnitude at one frequency, interpolated in log-log."""
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep")
    if np.any(np.asarray(gain) <= 0):
        raise ValueError("gain is not positive")
    return math.exp(np.interp(math.log(at), np.log(freq), np.log(gain)))


def share(total, quiet):
    """RMS of what the quiet run leaves out, negative when the quiet run is the noisier."""
    difference = total ** 2 - quiet ** 2
    return math.copysign(math.sqrt(abs(difference)), difference)


def reset_ktc(temp_c, c_gate, c_in, gain_before):
    """Differential kT/C of one floating-gate stage, referred to the input ahead of the stage before it.

    A charge error kT/C on each floating gate equals an error of C_gate/C_in times the gate voltage
    at the stage's input, and the two sides are independent."""
    if c_gate <= 0 or c_in <= 0 or gain_before <= 0 or temp_c < -273.15:
        raise ValueError("capacitance, gain and temperature must be physical")
    gate = math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / c_gate)
    return gate * c_gate / c_in / gain_before


def estimate(folder):
    freq, gain_amp, gain_stage1 = read_columns(os.path.join(folder, "noise_gain.dat"),
                                               ["gain_amp", "gain_stage1"])
    amp = gain_at(freq, gain_amp)
    stage1 = gain_at(freq, gain_stage1)

    terms = {}
    for name, file, gain in (("band", "noise_band.dat", amp), ("frozen", "noise_frozen.dat", stage1)):
        f, total, quiet = read_columns(os.path.join(folder, file), ["out_total", "out_quiet"])
        terms[name] = band_rms(f, total) / gain
        terms[name + "_gate"] = share(band_rms(f, total), band_rms(f, quiet)) / gain

    scalars = read_scalars(os.path.join(folder, "noise_scalars.txt"))
    for key in ("temp_c", "c_in2", "c_fg2"):
        if key not in scalars:
            raise ValueError(f"noise_scalars.txt: {key} missing")
    terms["ktc2"] = reset_ktc(scalars["temp_c"], scalars["c_fg2"], scalars["c_in2"], stage1)
    terms["sigma"] = math.sqrt(terms["band"] ** 2 + terms["frozen"] ** 2 + terms["ktc2"] ** 2)
    terms["gain_amp"] = amp
    terms["gain_stage1"] = stage1
    return terms


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    terms = estimate(folder)
    for name in ("band", "frozen", "ktc2", "sigma", "band_gate", "frozen_gate"):
        print(f"{name}_uv = {terms[name] * 1e6:.3f}")
    print(f"noise_gain_amp = {terms['gain_amp']:.3f}")
    print(f"noise_gain_stage1 = {terms['gain_stage1']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
