import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "sequencer"))
import sequence_model as model  # noqa: E402
from scenarios import SCENARIOS  # noqa: E402


def first_cycle(name, code=9):
    return next(cycle for cycle in range(40) if model.outputs(cycle, code)[name])


def test_release_order_from_the_architecture():
    assert {name: first_cycle(name) for name in model.OUTPUTS} == {
        "bias_en": 2, "rst1_n": 10, "rst2_n": 11, "trim": 12, "comp_en": 14, "valid": 14}


def test_outputs_at_known_cycles():
    idle = {"bias_en": 0, "rst1_n": 0, "rst2_n": 0, "trim": 0, "comp_en": 0, "valid": 0}
    assert model.outputs(0, 15) == idle
    assert model.outputs(1, 15) == idle
    assert model.outputs(9, 6) == dict(idle, bias_en=1)
    assert model.outputs(10, 6) == dict(idle, bias_en=1, rst1_n=1)
    assert model.outputs(11, 6) == dict(idle, bias_en=1, rst1_n=1, rst2_n=1)
    assert model.outputs(13, 6) == dict(idle, bias_en=1, rst1_n=1, rst2_n=1, trim=6)
    assert model.outputs(14, 6) == {"bias_en": 1, "rst1_n": 1, "rst2_n": 1, "trim": 6,
                                    "comp_en": 1, "valid": 1}
    assert model.outputs(200, 1)["trim"] == 1


def test_trim_carries_the_code_bit_for_bit():
    for code in range(16):
        assert model.outputs(11, code)["trim"] == 0
        assert model.outputs(12, code)["trim"] == code


@pytest.mark.parametrize("cycle, code", [(0, 16), (0, -1), (-1, 8)])
def test_bad_arguments_are_refused(cycle, code):
    with pytest.raises(ValueError):
        model.outputs(cycle, code)


def test_cycles_counted_from_the_last_rise():
    waveform = model.Waveform([(300, 1), (12400, 0), (12700, 1)])
    assert waveform.cycle(250) == 0
    assert waveform.cycle(750) == 0
    assert waveform.cycle(1250) == 1
    assert waveform.cycle(2250) == 2
    assert waveform.cycle(12350) == 12
    assert waveform.cycle(12450) == 0
    assert waveform.cycle(12750) == 0
    assert waveform.cycle(13250) == 1
    assert waveform.expected(2250, 5)["bias_en"] == 1
    assert waveform.expected(1250, 5)["bias_en"] == 0


def test_short_pulses_leave_the_outputs_low():
    no_edge = model.Waveform([(2200, 1), (2500, 0)])
    one_edge = model.Waveform([(3700, 1), (4300, 0)])
    for time in (2250, 2450, 2550, 5250, 9250):
        assert no_edge.cycle(time) == 0
    assert one_edge.cycle(4250) == 1
    for time in (4350, 5250, 9250):
        assert one_edge.cycle(time) == 0


@pytest.mark.parametrize("changes", [
    [(1000, 1)],                       # on a clock edge
    [(2999.5, 1)],                     # within the guard before an edge
    [(300, 1), (700, 1)],              # no change of level
    [(300, 2)],
    [(-300, 1)],
])
def test_races_and_bad_waveforms_are_refused(changes):
    with pytest.raises(ValueError):
        model.Waveform(changes)


def test_samples_on_a_clock_edge_are_refused():
    with pytest.raises(ValueError):
        model.Waveform([(300, 1)]).cycle(5000)


def test_scenarios_are_valid_and_end_with_en_low():
    names = [scenario.name for scenario in SCENARIOS]
    assert len(names) == len(set(names))
    for scenario in SCENARIOS:
        waveform = model.Waveform(scenario.changes)
        for time in scenario.samples():
            waveform.cycle(time)
        assert scenario.changes[-1][1] == 0
        assert scenario.changes[-1][0] < scenario.cycles * model.PERIOD_NS
        assert max(waveform.cycle(time) for time in scenario.samples()) >= model.VALID_CYCLE
