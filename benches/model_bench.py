#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench_figures  # noqa: E402
import chain_bench  # noqa: E402
import model_trip  # noqa: E402
import wur_model  # noqa: E402
from spice_deck import RunError, run_ngspice  # noqa: E402

JOBS = 2
LIMITS = ROOT / "signoff" / "devwakereceiver.limits.toml"

# RUNS
# name: (deck, figures read from its log)
TRIP_FIGURES = ["pin_dbm", "level_mv", "out1_swing_mv", "dout_bit"]
TRIPS = ("trip_high", "trip_low")
RUNS = {
    "trip_high": ("benches/model_trip_high.sp", TRIP_FIGURES),
    "trip_low": ("benches/model_trip_low.sp", TRIP_FIGURES),
    "detector_loaded": ("benches/model_detector.sp", ["level_mv"]),
    "drift": ("benches/drift.sp", ["drift_mv"]),
    "threshold": ("benches/threshold.sp", ["step_mv"]),
    "offset": ("benches/offset.sp", ["residual_mv"]),
    "amplifier": ("benches/amplifier.sp", ["gain", "bw_khz", "stage1_gain"]),
    "noise": ("benches/noise.sp", []),
}
NOISE_POST = ["band_uv", "frozen_uv", "ktc2_uv", "sigma_uv"]

# The model is read at the trip decks' own powers and at the pin code, so the corner's supply is
# the only parameter that the header may set. Any other (emf or code given to signoff) is refused
# rather than let it move one deck and not the model.
HEADER_PARAMETERS = {"vdd"}


# DECKS
def refused_parameters(environment):
    _, names = chain_bench.header_parameters(environment["SIGNOFF_HEADER"])
    return sorted(names - HEADER_PARAMETERS)


def run_deck(name, environment):
    deck, names = RUNS[name]
    folder = chain_bench.write_deck(name, deck, environment)
    seconds = run_ngspice(name, folder)
    if name == "noise":
        return name, noise_post(folder), seconds
    return name, bench_figures.read_figures(folder / "run.log", names), seconds


def noise_post(folder):
    post = dict(os.environ, SIGNOFF_DIR=str(folder))
    with open(folder / "post.log", "w") as log:
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT, env=post,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunError(f"noise.py returned {result.returncode} (see {folder}/post.log)")
    return bench_figures.read_figures(folder / "post.log", NOISE_POST)


def simulate(names, environment):
    """Figures and seconds of each run, two at a time. The first failure stops the decks that have
    not started, since the model needs every block figure."""
    figures, seconds = {}, {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [pool.submit(run_deck, name, environment) for name in names]
        try:
            for job in as_completed(jobs):
                name, values, spent = job.result()
                figures[name], seconds[name] = values, spent
        finally:
            pool.shutdown(cancel_futures=True)
    return figures, seconds


# CORNER
def at_locked_corner(environment):
    """True at a corner of the limits as it stands, False at one of its supply or temperature variants."""
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    corner = corners.get(environment["SIGNOFF_CORNER"])
    if corner is None:
        raise RunError(f"corner {environment['SIGNOFF_CORNER']} is not in {LIMITS.name}")
    return (math.isclose(float(environment["SIGNOFF_VDD"]), corner["vdd"])
            and math.isclose(float(environment["SIGNOFF_TEMP"]), corner["temp"]))


# FIGURES
def report(figures, trips):
    """Prints the model's figures and, with trips, the transistor comparison; returns the exit status."""
    p = bench_figures.parameters(figures)
    one, zero = wur_model.margins_mv(p, wur_model.REFERENCE_DBM, wur_model.BENCH_CODE)
    print(f"step_mv = {p.step_mv:.5g}")
    print(f"settled = {p.settled:.6f}")
    print(f"noise_sigma_uv = {1e3 * p.noise_sigma_mv:.4g}")
    print(f"model_trip_dbm = {wur_model.trip_power_dbm(p):.4f}")
    print(f"one_margin_mv = {one:.4f}")
    print(f"zero_margin_mv = {zero:.4f}")
    status = report_trips(p, figures) if trips else 0

    # STRETCH
    # Searched after the binding figures are out, and a search that fails prints no figure but
    # leaves the exit status alone, so it cannot void them.
    try:
        sensitivity = wur_model.sensitivity_dbm(p)
    except ValueError as error:
        print(f"model_bench.py: no sensitivity figure: {error}", file=sys.stderr)
    else:
        print(f"sensitivity_dbm = {sensitivity:.3f}")
        print(f"sensitivity_code = {wur_model.half_signal_code(p, sensitivity)}")
    return status


def report_trips(p, figures):
    # DETECTOR LEVEL OF THE TRIP RUNS
    # against the detector into the amplifier in hold at the detector bench's step
    high, low = figures["trip_high"], figures["trip_low"]
    print(f"trip_level_mv = {high['level_mv']:.5g}")
    print(f"detector_loaded_level_mv = {p.detector_level_mv:.5g}")
    print(f"trip_level_ratio = {high['level_mv'] / p.detector_level_mv:.4f}")
    print(f"trip_level_low_mv = {low['level_mv']:.5g}")
    print(f"decision_high = {high['dout_bit']:.0f}")
    print(f"decision_low = {low['dout_bit']:.0f}")

    # TRANSISTOR TRIP
    try:
        stage1 = figures["amplifier"]["stage1_gain"]
        margin_high = model_trip.input_margin_mv(high["out1_swing_mv"], stage1)
        margin_low = model_trip.input_margin_mv(low["out1_swing_mv"], stage1)
        transistor = model_trip.square_law_trip_dbm(margin_high, margin_low, high["pin_dbm"], low["pin_dbm"])
    except ValueError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    print(f"margin_high_mv = {margin_high:.5g}")
    print(f"margin_low_mv = {margin_low:.5g}")
    print(f"transistor_trip_dbm = {transistor:.4f}")
    print(f"trip_error_db = {wur_model.trip_power_dbm(p) - transistor:.4f}")
    return 0


# MAIN
def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                "SIGNOFF_TEMP", "PDK_ROOT"):
        if not os.environ.get(key):
            print(f"model_bench.py: {key} is not set; run it as signoff's model bench", file=sys.stderr)
            return 2
    environment = dict(os.environ)
    try:
        refused = refused_parameters(environment)
        # Model agreement is judged at the locked corners only, so the variants (slow at 85 C)
        # skip the two trip runs, which take most of the time.
        trips = at_locked_corner(environment)
    except (RunError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    if refused:
        print(f"model_bench.py: the model bench sets its own input powers and code, so it cannot run "
              f"with {', '.join(refused)} given", file=sys.stderr)
        return 1

    names = [name for name in RUNS if trips or name not in TRIPS]
    try:
        figures, seconds = simulate(names, environment)
    except (RunError, ValueError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name}_seconds = {seconds[name]:.0f}")
    try:
        status = report(figures, trips)
    except ValueError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    if not trips:
        print(f"no trip runs at {environment['SIGNOFF_CORNER']}, {environment['SIGNOFF_VDD']} V, "
              f"{environment['SIGNOFF_TEMP']} C, a variant of a locked corner")
    return status


if __name__ == "__main__":
    sys.exit(main())
