import math
import re

from wur_model import Parameters

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# BENCH FIGURES OF THE MODEL
# parameter: (bench, figure as printed)
SOURCES = {
    "detector_level_mv": ("detector_loaded", "level_mv"),
    "threshold_trip_mv": ("threshold", "step_mv"),
    "gain": ("amplifier", "gain"),
    "bandwidth_khz": ("amplifier", "bw_khz"),
    "noise_band_uv": ("noise", "band_uv"),
    "noise_frozen_uv": ("noise", "frozen_uv"),
    "noise_ktc2_uv": ("noise", "ktc2_uv"),
    "offset_mean_mv": ("offset", "residual_mv"),
    "drift_mv": ("drift", "drift_mv"),
}


def read_figures(path, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{path}: {name} is not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} = {found[name]} is not finite")
        figures[name] = value
    return figures


def bench_names(bench):
    return [figure for source, figure in SOURCES.values() if source == bench]


def parameters(figures):
    """Parameters from {bench: {figure: value}}."""
    values = {}
    for parameter, (bench, figure) in SOURCES.items():
        if figure not in figures.get(bench, {}):
            raise ValueError(f"{bench}.{figure} is missing")
        values[parameter] = figures[bench][figure]
    return Parameters(**values)
