#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench_figures  # noqa: E402
import model_trip  # noqa: E402
import wur_model  # noqa: E402
from spice_deck import STDCELL, RunError, check_image_path, flatten, run_ngspice  # noqa: E402

JOBS = 2
LIMITS = ROOT / "signoff" / "devwakereceiver.limits.toml"

# RUNS
# name: (deck, deck parameters, figures read from its log)
TRIP_FIGURES = ["level_mv", "out1_swing_mv", "dout_bit"]
RUNS = {
    "trip_high": ("benches/model_trip.sp", {"emf": wur_model.emf_volts(model_trip.HIGH_DBM)}, TRIP_FIGURES),
    "trip_low": ("benches/model_trip.sp", {"emf": wur_model.emf_volts(model_trip.LOW_DBM)}, TRIP_FIGURES),
    "detector_loaded": ("benches/model_detector.sp", {}, ["level_mv"]),
    "drift": ("benches/drift.sp", {}, ["drift_mv"]),
    "threshold": ("benches/threshold.sp", {}, ["step_mv"]),
    "offset": ("benches/offset.sp", {}, ["residual_mv"]),
    "amplifier": ("benches/amplifier.sp", {}, ["gain", "bw_khz", "stage1_gain"]),
    "noise": ("benches/noise.sp", {}, []),
}
NOISE_POST = ["band_uv", "frozen_uv", "ktc2_uv", "sigma_uv"]


# DECKS
def set_parameters(lines, values):
    """Sets deck parameters on the deck's own .param lines; each one must be found exactly once."""
    done = set()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".param"):
            continue
        for name, value in values.items():
            pattern = re.compile(rf"(\s{name}\s*=\s*)\S+")
            if pattern.search(line):
                if name in done:
                    raise RunError(f"parameter {name} is set twice")
                line = pattern.sub(lambda m: m.group(1) + f"{value:.6g}", line)
                done.add(name)
        lines[index] = line
    missing = set(values) - done
    if missing:
        raise RunError(f"no .param line sets {', '.join(sorted(missing))}")
    return lines


def write_deck(name, deck, values, environment):
    folder = Path(environment["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    title, *lines = flatten(ROOT / deck, ROOT)
    check_image_path(lines, ROOT)
    lines = set_parameters(lines, values)
    stdcell = Path(environment["PDK_ROOT"]) / STDCELL
    text = [title,
            f".include {environment['SIGNOFF_HEADER']}",
            f".include {environment['SIGNOFF_NETLIST']}",
            f".include {stdcell}"] + lines
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    return folder


def run_deck(name, environment):
    deck, values, names = RUNS[name]
    folder = write_deck(name, deck, values, environment)
    seconds = run_ngspice(name, folder)
    figures = bench_figures.read_figures(folder / "run.log", names)
    if name == "noise":
        figures = noise_post(folder)
    return name, figures, seconds


def noise_post(folder):
    post = dict(os.environ, SIGNOFF_DIR=str(folder))
    with open(folder / "post.log", "w") as log:
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT, env=post,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunError(f"noise.py returned {result.returncode} (see {folder}/post.log)")
    return bench_figures.read_figures(folder / "post.log", NOISE_POST)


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


# MAIN
def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                "SIGNOFF_TEMP", "PDK_ROOT"):
        if not os.environ.get(key):
            print(f"model_bench.py: {key} is not set; run it as signoff's model bench", file=sys.stderr)
            return 2
    environment = dict(os.environ)
    figures, seconds = {}, {}
    pool = ThreadPoolExecutor(max_workers=JOBS)
    try:
        # Model agreement is judged at the locked corners only, so the variants (slow at 85 C for
        # the sensitivity) skip the two trip runs, which take most of the time.
        trips = at_locked_corner(environment)
        names = [name for name in RUNS if trips or name not in ("trip_high", "trip_low")]
        jobs = [pool.submit(run_deck, name, environment) for name in names]
        for job in as_completed(jobs):
            name, values, spent = job.result()
            figures[name], seconds[name] = values, spent
        p = bench_figures.parameters(figures)
        model = wur_model.trip_power_dbm(p)
        sensitivity = wur_model.sensitivity_dbm(p)
    except (RunError, ValueError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    finally:
        # a failed run stops the decks that have not started; those running finish
        pool.shutdown(cancel_futures=True)
    for name in names:
        print(f"{name}_seconds = {seconds[name]:.0f}")

    # MODEL
    print(f"step_mv = {p.step_mv:.5g}")
    print(f"settled = {p.settled:.6f}")
    print(f"noise_sigma_uv = {1e3 * p.noise_sigma_mv:.4g}")
    print(f"model_trip_dbm = {model:.4f}")
    print(f"sensitivity_dbm = {sensitivity:.3f}")
    print(f"sensitivity_code = {wur_model.half_signal_code(p, sensitivity)}")
    if "trip_high" not in figures:
        print(f"no trip runs at {environment['SIGNOFF_CORNER']}, {environment['SIGNOFF_VDD']} V, "
              f"{environment['SIGNOFF_TEMP']} C, a variant of a locked corner")
        return 0

    # DETECTOR LEVEL OF THE TRIP RUNS
    # against the detector into the amplifier in hold at the detector bench's step
    high, low = figures["trip_high"], figures["trip_low"]
    print(f"trip_level_mv = {high['level_mv']:.5g}")
    print(f"detector_loaded_level_mv = {p.detector_level_mv:.5g}")
    print(f"trip_level_ratio = {high['level_mv'] / p.detector_level_mv:.4f}")
    print(f"trip_level_low_mv = {low['level_mv']:.5g}")

    # TRANSISTOR TRIP
    try:
        stage1 = figures["amplifier"]["stage1_gain"]
        margin_high = model_trip.input_margin_mv(high["out1_swing_mv"], stage1)
        margin_low = model_trip.input_margin_mv(low["out1_swing_mv"], stage1)
        transistor = model_trip.square_law_trip_dbm(margin_high, margin_low)
    except ValueError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    print(f"margin_high_mv = {margin_high:.5g}")
    print(f"margin_low_mv = {margin_low:.5g}")
    print(f"decision_high = {high['dout_bit']:.0f}")
    print(f"decision_low = {low['dout_bit']:.0f}")
    print(f"transistor_trip_dbm = {transistor:.4f}")
    print(f"trip_error_db = {model - transistor:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
