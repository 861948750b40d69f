import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "correlator"))
import correlator_scenarios as scenarios  # noqa: E402
from correlator_scenarios import NAMES, PHASES_NS, SCENARIOS, Scenario, address, outcome_errors, run_model  # noqa: E402
from step_response import StepResponse  # noqa: E402

# the sequencer's bench has a run_bench module too, so this one is loaded under its own name
SPEC = importlib.util.spec_from_file_location("correlator_run_bench", ROOT / "benches" / "correlator" / "run_bench.py")
run_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_bench)
CORNERS, BenchError, read_flops, read_results = (run_bench.CORNERS, run_bench.BenchError, run_bench.read_flops,
                                                 run_bench.read_results)


def result_lines(change=None):
    lines = [f"{name} {corner} {phase} 103 0 0" for name in NAMES for corner in CORNERS for phase in PHASES_NS]
    if change:
        change(lines)
    return lines


def write(tmp_path, lines):
    path = tmp_path / "results.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# RESULTS
def test_clean_results_have_no_failures(tmp_path):
    assert read_results(write(tmp_path, result_lines()), NAMES) == 0


def test_mismatches_and_wrong_outcomes_are_summed(tmp_path):
    def spoil(lines):
        lines[0] = lines[0].rsplit(" ", 2)[0] + " 4 0"
        lines[-1] = lines[-1].rsplit(" ", 2)[0] + " 0 1"
        lines[400] = lines[400].rsplit(" ", 2)[0] + " 2 1"
    assert read_results(write(tmp_path, result_lines(spoil)), NAMES) == 8


@pytest.mark.parametrize("spoil", [
    lambda lines: lines.pop(),                                           # a run missing
    lambda lines: lines.append(lines[5]),                                # a run twice
    lambda lines: lines.append("silence typ 50 103 0 0"),                # a phase that the bench lacks
    lambda lines: lines.append("silence nominal 0 103 0 0"),             # a corner that the bench lacks
    lambda lines: lines.__setitem__(3, lines[3].replace(" 103 ", " 0 ")),
    lambda lines: lines.__setitem__(3, lines[3].rsplit(" ", 2)[0] + " 104 0"),
    lambda lines: lines.__setitem__(3, lines[3].rsplit(" ", 2)[0] + " 0 2"),
    lambda lines: lines.__setitem__(3, lines[3].rsplit(" ", 2)[0] + " -1 0"),
    lambda lines: lines.__setitem__(3, lines[3] + " 0"),
    lambda lines: lines.__setitem__(3, "garbled"),
    lambda lines: lines.clear(),
])
def test_incomplete_or_garbled_results_fail(tmp_path, spoil):
    with pytest.raises(BenchError):
        read_results(write(tmp_path, result_lines(spoil)), NAMES)


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "never_written.txt", NAMES)


# FLOP COUNT
def stat(tmp_path, modules):
    path = tmp_path / "stat.json"
    path.write_text(json.dumps({"modules": modules}))
    return path


def test_flops_are_the_storage_cells(tmp_path):
    cells = {"$_DFF_NN0_": 62, "$_DFFE_NN0P_": 7, "$_XOR_": 47, "$_NAND_": 80, "$_MUX_": 16}
    assert read_flops(stat(tmp_path, {"\\wur_correlator": {"num_cells_by_type": cells}})) == 69


@pytest.mark.parametrize("modules", [
    {"\\wur_sequencer": {"num_cells_by_type": {"$_DFF_P_": 10}}},
    {"\\wur_correlator": {"num_cells_by_type": {"$_XOR_": 47}}},
    {"\\wur_correlator": {}},
    [],
])
def test_stat_without_the_correlator_flops_fails(tmp_path, modules):
    with pytest.raises(BenchError):
        read_flops(stat(tmp_path, modules))


def test_garbled_or_missing_stat_fails(tmp_path):
    (tmp_path / "stat.json").write_text("{\"modules\": ")
    with pytest.raises(BenchError):
        read_flops(tmp_path / "stat.json")
    with pytest.raises(BenchError):
        read_flops(tmp_path / "none.json")


# SCENARIOS
def settled_fast():
    """A response that has settled by the next 10 ns point, for hand-worked timing."""
    on = [-100.0] + [100.0] * 400
    return StepResponse(on, [-value for value in on])


def test_completion_is_the_second_edge_in_the_last_bit():
    scenario = Scenario("hand", 0x0F0F, 0, [(20, address(0x0F0F))], expect=[0])
    # last bit from 80.3 us: decisions at 81 and 82 us, the second sampled in cycle 82
    assert scenario.completion(0, 300) == 82
    assert scenario.completion(0, 0) == 82


def test_model_matches_one_clock_after_completion_when_settled():
    scenario = Scenario("hand", 0x0F0F, 0, [(20, address(0x0F0F))], expect=[0])
    matches = run_model(scenario, settled_fast(), 300)
    assert matches.index(1) == 83
    assert outcome_errors(scenario, matches, 300) == []


def test_outcome_check_catches_early_late_and_unintended_matches():
    scenario = Scenario("hand", 0x0F0F, 0, [(20, address(0x0F0F))], expect=[0])
    assert outcome_errors(scenario, [0] * 83 + [1] * 20, 300) == []
    assert outcome_errors(scenario, [0] * 84 + [1] * 19, 300) == []
    assert outcome_errors(scenario, [0] * 82 + [1] * 21, 300) != []
    assert outcome_errors(scenario, [0] * 85 + [1] * 18, 300) != []
    assert outcome_errors(scenario, [0] * 103, 300) != []
    silent = Scenario("hand", 0x0F0F, 0)
    assert outcome_errors(silent, [0] * 50 + [1] * 53, 300) != []


def test_inputs_follow_en_seq_and_valid():
    scenario = Scenario("hand", 0x0F0F, 0, wakes=[(1, 40), (45, 100)])
    rows = scenario.inputs(settled_fast(), 0)
    assert [row[2] for row in rows[:2]] == [0, 1]
    assert [row[1] for row in rows[14:16]] == [0, 1]
    assert rows[40][1:] == (0, 0) and rows[58][1:] == (0, 1) and rows[59][1:] == (1, 1)


def test_scenarios_are_distinct_and_end_with_en_seq_low():
    assert len(NAMES) == len(set(NAMES))
    for scenario in SCENARIOS:
        assert scenario.levels(scenario.cycles - 1) == (0, 0)
        for index in scenario.expect:
            done = scenario.completion(index, PHASES_NS[-1])
            assert any(rise + scenarios.VALID_CYCLES < done and done + 2 < fall for rise, fall in scenario.wakes)


def test_every_kind_of_case_is_there():
    expected_match = {scenario.name for scenario in SCENARIOS if scenario.expect}
    assert {f"tol{tol}_errors{tol}" for tol in range(4)} <= expected_match
    assert {f"tol{tol}_errors{tol + 1}" for tol in range(4)}.isdisjoint(expected_match)
    assert {"fill_exact", "en_drop_then_copy"} <= expected_match
    assert {f"illegal_tol{tol}" for tol in range(4)} <= set(NAMES)
    assert scenarios.PHASES_NS == tuple(range(0, 1000, 100))


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert run_bench.main() == 1
    assert "=" not in capsys.readouterr().out
