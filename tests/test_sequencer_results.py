import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "sequencer"))
import run_bench  # noqa: E402
from run_bench import BenchError, read_reset, read_results  # noqa: E402
from scenarios import NAMES  # noqa: E402


# SCENARIO RESULTS
def test_clean_run_has_no_failures():
    assert read_results(CASES / "sequencer_results_pass.txt", NAMES) == 0


def test_valid_a_cycle_early_is_counted():
    # valid and comp_en wrong at both samples of cycle 13 in each of the 16 wake-ups that reach it
    assert read_results(CASES / "sequencer_results_valid_early.txt", NAMES) == 64


def test_failures_are_summed(tmp_path):
    path = tmp_path / "results.txt"
    lines = [f"{name} 300 0" for name in NAMES]
    lines[0] = f"{NAMES[0]} 300 7"
    lines[-1] = f"{NAMES[-1]} 300 2"
    path.write_text("\n".join(lines) + "\n")
    assert read_results(path, NAMES) == 9


@pytest.mark.parametrize("case", [
    "sequencer_results_truncated.txt",     # simulation stopped after nine scenarios
    "sequencer_results_garbled.txt",
    "sequencer_results_missing.txt",       # never written
])
def test_incomplete_results_fail(case):
    with pytest.raises(BenchError):
        read_results(CASES / case, NAMES)


@pytest.mark.parametrize("lines", [
    [],
    [f"{name} 300 0" for name in NAMES] + [f"{NAMES[3]} 300 0"],
    [f"{name} 300 0" for name in NAMES] + ["wake_code_16 300 0"],
    [f"{name} 0 0" for name in NAMES],
    [f"{name} 300 301" for name in NAMES],
    [f"{name} 300 -1" for name in NAMES],
])
def test_inconsistent_results_fail(tmp_path, lines):
    path = tmp_path / "results.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        read_results(path, NAMES)


# RESET TEST
def test_clean_reset_has_no_unknown_outputs():
    assert read_reset((CASES / "sequencer_reset_pass.log").read_text()) == 0


def test_unreset_flop_is_counted():
    # valid and comp_en unknown at the eleven checks before the first wake-up
    assert read_reset((CASES / "sequencer_reset_unknown.log").read_text()) == 22


def test_stopped_reset_test_fails():
    with pytest.raises(BenchError):
        read_reset((CASES / "sequencer_reset_stopped.log").read_text())


@pytest.mark.parametrize("text", [
    "",
    "reset_checks = 17\n",
    "unknown_outputs = 0\n",
    "reset_checks = 0\nunknown_outputs = 0\n",
    "reset_checks = 17\nunknown_outputs = x\n",
    "reset_checks = 17\nunknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_garbled_reset_log_fails(text):
    with pytest.raises(BenchError):
        read_reset(text)


# COMMAND
def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert run_bench.main() == 1
    assert "=" not in capsys.readouterr().out
