#!/usr/bin/env python3
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import chain_bench  # noqa: E402
from spice_deck import RunError  # noqa: E402

# RUNS
# The receiver runs with the d_cosim sequencer, and the 295 kit cells of the logic run on the
# switched rail in a deck of their own, started awake from .ic. Carried through the receiver's
# whole wake-up they took more than 20 minutes at typ in current and 15 minutes in standby.
# bench: {run: (deck, figures read from its log)}
BENCHES = {
    "current": {
        "analog": ("benches/current.sp", ["analog_ua"]),
        "logic": ("benches/logicrail.sp", ["logic_ua"]),
    },
    "standby": {
        "analog": ("benches/standby.sp", ["analog_na", "analog_settled_na", "awake", "outputs_1us_mv",
                                          "vdd_seq_1us_mv"]),
        "logic": ("benches/standby_logic.sp", ["logic_na", "logic_settled_na", "awake", "outputs_1us_mv",
                                               "vdd_seq_1us_mv"]),
    },
}


def current_sum(first, second, name):
    """The sum of two currents, each of which must be positive."""
    for value in (first, second):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: {value:.4g} is not a positive current")
    return first + second


def current_figures(runs):
    analog, logic = runs["analog"], runs["logic"]
    return {
        "analog_ua": analog["analog_ua"],
        "logic_ua": logic["logic_ua"],
        "active_ua": current_sum(analog["analog_ua"], logic["logic_ua"], "active_ua"),
    }


def standby_figures(runs):
    analog, logic = runs["analog"], runs["logic"]
    return {
        "analog_na": analog["analog_na"],
        "logic_na": logic["logic_na"],
        "powerdown_na": current_sum(analog["analog_na"], logic["logic_na"], "powerdown_na"),
        "settled_na": current_sum(analog["analog_settled_na"], logic["logic_settled_na"], "settled_na"),
        "awake": min(analog["awake"], logic["awake"]),
        "outputs_1us_mv": max(analog["outputs_1us_mv"], logic["outputs_1us_mv"]),
        "vdd_seq_1us_mv": max(analog["vdd_seq_1us_mv"], logic["vdd_seq_1us_mv"]),
    }


COMBINE = {"current": current_figures, "standby": standby_figures}


# MAIN
def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: split_bench.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    runs = BENCHES[bench]
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(key):
            print(f"split_bench.py: {key} is not set; run it as signoff's {bench} bench", file=sys.stderr)
            return 2
    environment = dict(os.environ)
    try:
        unused = chain_bench.unset_parameters(environment, runs)
    except (RunError, OSError) as error:
        print(f"split_bench.py: {error}", file=sys.stderr)
        return 1
    if unused:
        print(f"split_bench.py: no deck of the {bench} bench uses the parameter {', '.join(unused)}",
              file=sys.stderr)
        return 1

    figures, failed = {}, []
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {name: pool.submit(chain_bench.run_deck, f"{bench}_{name}", deck, names, environment)
                for name, (deck, names) in runs.items()}
        for name, job in jobs.items():
            try:
                _, values, seconds = job.result()
            except (RunError, ValueError, OSError) as error:
                failed.append(str(error))
                continue
            figures[name] = values
            print(f"{name}_seconds = {seconds:.0f}")
    for message in failed:
        print(f"split_bench.py: {message}", file=sys.stderr)
    if failed:
        return 1

    try:
        combined = COMBINE[bench](figures)
    except ValueError as error:
        print(f"split_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in combined.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
