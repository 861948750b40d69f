#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench_figures  # noqa: E402
import decode  # noqa: E402
from spice_deck import STDCELL, RunError, check_image_path, flatten, run_ngspice  # noqa: E402

PACKET = "0101"
PACKET_START_US = 16.0   # designed valid, ten + 14 us
ADDRESS = "1000000000000010"
ADDRESS_START_US = 16.37

# RUNS
# The detector into the amplifier in hold (detector_loaded) runs beside the chain at the same
# corner, because benches share no results and the chain's detector level is judged against it.
# name: (deck, figures read from its log)
RUNS = {
    "chain": ("benches/chain.sp", ["det_level_mv"]),
    "detector_loaded": ("benches/model_detector.sp", ["level_mv"]),
}
ADDRESS_RUNS = {
    "chain_address": ("benches/chain_address.sp", ["det_level_mv"]),
}

PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


# HEADER
def header_parameters(path):
    """The header's .param lines and the names that they set."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"header {path}: {error.strerror}") from error
    return parse_header(text, path)


def parse_header(text, path):
    """As header_parameters, from the header's text; the header must set vdd."""
    lines, names = [], set()
    for line in text.splitlines():
        match = PARAM.match(line)
        if not match:
            continue
        body = match.group(1).strip()
        found = ASSIGNMENT.findall(body)
        if not found or ASSIGNMENT.sub("", body).strip():
            raise RunError(f"header {path}: cannot read '{line.strip()}'")
        lines.append(line.strip())
        names.update(name.lower() for name, _ in found)
    if "vdd" not in names:
        raise RunError(f"header {path}: no .param sets vdd")
    return lines, names


def named_in(lines, names):
    """The names that the deck's own lines use."""
    text = "\n".join(line for line in lines if not line.lstrip().startswith("*")).lower()
    return {name for name in names if re.search(rf"\b{re.escape(name)}\b", text)}


# DECKS
def write_deck(name, deck, environment):
    """Writes the deck into its own folder, which it returns.

    ngspice takes the last .param of a name for every line that uses it, so the header's
    .param lines are repeated after the deck's own and a parameter given to signoff stands.
    """
    folder = Path(environment["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    parameters, _ = header_parameters(environment["SIGNOFF_HEADER"])
    title, *lines = flatten(ROOT / deck, ROOT)
    check_image_path(lines, ROOT)
    end = next((index for index, line in enumerate(lines) if END.match(line)), len(lines))
    stdcell = Path(environment["PDK_ROOT"]) / STDCELL
    text = ([title,
             f".include {environment['SIGNOFF_HEADER']}",
             f".include {environment['SIGNOFF_NETLIST']}",
             f".include {stdcell}"]
            + lines[:end] + ["* HEADER PARAMETERS", *parameters] + (lines[end:] or [".end"]))
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    return folder


def run_deck(name, deck, figures, environment):
    folder = write_deck(name, deck, environment)
    seconds = run_ngspice(name, folder)
    return name, bench_figures.read_figures(folder / "run.log", figures), seconds


def unset_parameters(environment, runs=RUNS):
    """The header's parameters that no deck of the bench uses, which a run would silently ignore."""
    _, names = header_parameters(environment["SIGNOFF_HEADER"])
    used = set()
    for deck, _ in runs.values():
        used |= named_in(flatten(ROOT / deck, ROOT)[1:], names)
    return sorted(names - used)


def level_ratio(chain_mv, loaded_mv):
    """The chain's detector level over that of the detector into the amplifier in hold."""
    if loaded_mv <= 0 or chain_mv <= 0:
        raise ValueError(f"detector levels of {chain_mv:.4g} mV (chain) and {loaded_mv:.4g} mV "
                         "(detector_loaded) are not both positive")
    return chain_mv / loaded_mv


# ADDRESS
def address_figures(trace_path):
    """Decodes the address run and prints its bit errors, wake-up and the rises of match."""
    status = decode.main(["decode.py", str(trace_path), ADDRESS, str(ADDRESS_START_US)])
    try:
        trace = decode.read_trace(trace_path, ("en", "clk", "valid", "dout", "match"))
        _, t_valid, _ = decode.decisions(trace)
        if t_valid is None:
            raise decode.DecodeError("valid never rises")
        rises = decode.rising_edges(trace["time"], trace["match"], float(np.max(trace["en"])) / 2)
    except decode.DecodeError as error:
        print(f"chain_bench.py: {error}", file=sys.stderr)
        return 1
    print(f"match_rises = {rises.size}")
    if rises.size:
        print(f"match_after_valid_us = {(rises[0] - t_valid) * 1e6:.3f}")
    return status


# MAIN
def main(argv):
    if argv[1:] not in ([], ["address"]):
        print("usage: chain_bench.py [address]", file=sys.stderr)
        return 2
    address = argv[1:] == ["address"]
    runs = ADDRESS_RUNS if address else RUNS
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(key):
            print(f"chain_bench.py: {key} is not set; run it as signoff's chain bench", file=sys.stderr)
            return 2
    environment = dict(os.environ)
    try:
        unused = unset_parameters(environment, runs)
    except (RunError, OSError) as error:
        print(f"chain_bench.py: {error}", file=sys.stderr)
        return 1
    if unused:
        print(f"chain_bench.py: no deck of the chain bench uses the parameter {', '.join(unused)}",
              file=sys.stderr)
        return 1

    figures, failed = {}, []
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = [pool.submit(run_deck, name, deck, names, environment) for name, (deck, names) in runs.items()]
        for job in jobs:
            try:
                name, values, seconds = job.result()
            except (RunError, ValueError, OSError) as error:
                failed.append(str(error))
                continue
            figures[name] = values
            print(f"{name}_seconds = {seconds:.0f}")
    for message in failed:
        print(f"chain_bench.py: {message}", file=sys.stderr)
    if failed:
        return 1

    if address:
        print(f"det_level_mv = {figures['chain_address']['det_level_mv']:.5g}")
        return address_figures(Path(environment["SIGNOFF_DIR"]) / "chain_address" / "chain.dat")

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
    sys.exit(main(sys.argv))
