#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "wur_sequencer.sv"
LOGIC_RTL = [RTL, ROOT / "rtl" / "wur_correlator.sv", ROOT / "rtl" / "wur_logic.sv"]
RESET_TB = HERE / "wur_sequencer_reset_tb.sv"

sys.dont_write_bytecode = True
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402
from scenarios import NAMES  # noqa: E402

RESET_LINE = re.compile(r"^(reset_checks|unknown_outputs) = (-?\d+)$")


# READING
def read_results(path, names):
    """Failed checks over all scenarios, from lines 'scenario checks failures'."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    seen = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or not fields[1].isdigit() or not fields[2].isdigit():
            raise BenchError(f"{path}:{number}: cannot read '{line}'")
        name, checks, failures = fields[0], int(fields[1]), int(fields[2])
        if name not in names:
            raise BenchError(f"{path}:{number}: unknown scenario {name}")
        if name in seen:
            raise BenchError(f"{path}:{number}: scenario {name} reported twice")
        if checks == 0 or failures > checks:
            raise BenchError(f"{path}:{number}: {failures} failures in {checks} checks")
        seen[name] = failures
    missing = [name for name in names if name not in seen]
    if missing:
        raise BenchError(f"{path}: no result for {', '.join(missing)}")
    return sum(seen.values())


def read_reset(text):
    """Unknown output bits from the reset test's log."""
    found = {}
    for line in text.splitlines():
        match = RESET_LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise BenchError(f"reset test printed {match.group(1)} twice")
            found[match.group(1)] = int(match.group(2))
    for name in ("reset_checks", "unknown_outputs"):
        if name not in found:
            raise BenchError(f"reset test printed no {name}")
    if found["reset_checks"] <= 0 or found["unknown_outputs"] < 0:
        raise BenchError(f"reset test: {found['unknown_outputs']} unknown in "
                         f"{found['reset_checks']} checks")
    return found["unknown_outputs"]


# RUNS
def run_reset(out):
    image = out / "reset_tb.vvp"
    log = out / "reset_tb.log"
    with open(log, "w") as handle:
        for command in (["iverilog", "-g2012", "-Wall", "-s", "wur_sequencer_reset_tb",
                         "-o", str(image), *map(str, LOGIC_RTL), str(RESET_TB)],
                        ["vvp", "-n", str(image)]):
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=out)
            if done.returncode != 0:
                raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return read_reset(log.read_text())


def run_cocotb(out):
    results = out / "sequence_results.txt"
    results.unlink(missing_ok=True)
    logic_bench.run_cocotb(out, [RTL], "wur_sequencer", "test_wur_sequencer", {"SEQUENCER_RESULTS": str(results)})
    return read_results(results, NAMES)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer").resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        unknown = run_reset(out)
        failures = run_cocotb(out)
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
