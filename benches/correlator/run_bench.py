#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "wur_correlator.sv"
CASES = ROOT / "tests" / "cases"
CORNERS = ("typ", "slow", "fast")
TOP = "wur_correlator"

sys.dont_write_bytecode = True
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402
from correlator_scenarios import NAMES, PHASES_NS  # noqa: E402
from step_response import ResponseError, read_response  # noqa: E402

# every storage cell that Yosys's internal library has
STORAGE = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR)_")


def response_paths(cases=CASES):
    return {corner: Path(cases) / f"step_response_{corner}.csv" for corner in CORNERS}


# READING
def read_results(path, names, corners=CORNERS, phases=PHASES_NS):
    """Failures over every run, from lines 'scenario corner phase cycles mismatches wrong'.

    mismatches counts the cycles whose match differs from the model's, and wrong is 1 where the
    model's outcome is not the one that the scenario intends.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    wanted = {(name, corner, phase) for name in names for corner in corners for phase in phases}
    seen = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6 or not all(field.isdigit() for field in fields[2:]):
            raise BenchError(f"{path}:{number}: cannot read '{line}'")
        key = (fields[0], fields[1], int(fields[2]))
        cycles, mismatches, wrong = (int(field) for field in fields[3:])
        if key not in wanted:
            raise BenchError(f"{path}:{number}: no run {' '.join(fields[:3])} in the bench")
        if key in seen:
            raise BenchError(f"{path}:{number}: run {' '.join(fields[:3])} reported twice")
        if cycles == 0 or mismatches > cycles or wrong > 1:
            raise BenchError(f"{path}:{number}: {mismatches} mismatches and outcome {wrong} in {cycles} cycles")
        seen[key] = mismatches + wrong
    missing = sorted(wanted - set(seen))
    if missing:
        raise BenchError(f"{path}: no result for {len(missing)} runs, the first {' '.join(map(str, missing[0]))}")
    return sum(seen.values())


def read_flops(path, top=TOP):
    """Storage cells of the top module in a Yosys 'stat -json' report."""
    try:
        report = json.loads(Path(path).read_text())
        modules = report["modules"]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: not a Yosys stat report ({error})") from error
    module = modules.get(top, modules.get(f"\\{top}")) if isinstance(modules, dict) else None
    if not isinstance(module, dict) or not isinstance(module.get("num_cells_by_type"), dict):
        raise BenchError(f"{path}: no cell count of {top}")
    flops = sum(count for cell, count in module["num_cells_by_type"].items() if STORAGE.match(cell))
    if flops == 0:
        raise BenchError(f"{path}: {top} has no storage cells")
    return flops


# RUNS
def count_flops(out):
    report = out / "correlator_stat.json"
    report.unlink(missing_ok=True)
    script = f"read_slang {RTL} --top {TOP}; synth -top {TOP} -flatten; tee -q -o {report} stat -json"
    with open(out / "yosys.log", "w") as log:
        done = subprocess.run(["yosys", "-q", "-p", script], stdout=log, stderr=subprocess.STDOUT, cwd=out)
    if done.returncode != 0:
        raise BenchError(f"yosys exited with {done.returncode}, see yosys.log")
    return read_flops(report)


def run_cocotb(out, responses):
    results = out / "correlator_results.txt"
    results.unlink(missing_ok=True)
    paths = ";".join(f"{corner}={path}" for corner, path in responses.items())
    logic_bench.run_cocotb(out, [RTL], TOP, "test_wur_correlator",
                           {"CORRELATOR_RESULTS": str(results), "CORRELATOR_RESPONSES": paths})
    return read_results(results, NAMES)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "correlator").resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp", "yosys"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        responses = response_paths()
        for path in responses.values():
            read_response(path)
        flops = count_flops(out)
        failures = run_cocotb(out, responses)
    except (BenchError, ResponseError) as error:
        print(f"correlator bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"flops = {flops}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
