#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import decode  # noqa: E402
import model_bench  # noqa: E402

PACKET = "0101"
PACKET_START_US = 16.0   # designed valid, ten + 14 us

# RUNS
# The chain joins the model bench's table of runs. The detector into the amplifier in hold
# (detector_loaded) runs beside it at the same corner, because benches share no results and
# the chain's detector level is judged against it.
model_bench.RUNS["chain"] = ("benches/chain.sp", {}, ["det_level_mv"])
NAMES = ("chain", "detector_loaded")


def level_ratio(chain_mv, loaded_mv):
    """The chain's detector level over that of the detector into the amplifier in hold."""
    if loaded_mv <= 0 or chain_mv <= 0:
        raise ValueError(f"detector levels of {chain_mv:.4g} mV (chain) and {loaded_mv:.4g} mV "
                         "(detector_loaded) are not both positive")
    return chain_mv / loaded_mv


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(key):
            print(f"chain_bench.py: {key} is not set; run it as signoff's chain bench", file=sys.stderr)
            return 2
    environment = dict(os.environ)
    figures = {}
    with ThreadPoolExecutor(max_workers=len(NAMES)) as pool:
        jobs = [pool.submit(model_bench.run_deck, name, environment) for name in NAMES]
        failed = []
        for job in jobs:
            try:
                name, values, seconds = job.result()
            except (model_bench.RunError, ValueError, OSError) as error:
                failed.append(str(error))
                continue
            figures[name] = values
            print(f"{name}_seconds = {seconds:.0f}")
    for message in failed:
        print(f"chain_bench.py: {message}", file=sys.stderr)
    if failed:
        return 1

    # DECISIONS
    trace = Path(environment["SIGNOFF_DIR"]) / "chain" / "chain.dat"
    status = decode.main(["decode.py", str(trace), PACKET, str(PACKET_START_US)])

    # DETECTOR LEVEL
    chain = figures["chain"]["det_level_mv"]
    loaded = figures["detector_loaded"]["level_mv"]
    try:
        ratio = level_ratio(chain, loaded)
    except ValueError as error:
        print(f"chain_bench.py: {error}", file=sys.stderr)
        return 1
    print(f"det_level_mv = {chain:.5g}")
    print(f"loaded_level_mv = {loaded:.5g}")
    print(f"det_level_ratio = {ratio:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
