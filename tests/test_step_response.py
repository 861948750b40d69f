import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "correlator"))
import record_response  # noqa: E402
from step_response import ROWS, Carrier, ResponseError, StepResponse, decision, read_response  # noqa: E402

RISE_NS = 100           # the known on response crosses zero here
FALL_NS = 500


def ramp(cross_ns, rising):
    """200 mV swing, crossing zero at cross_ns with 1 mV/ns, settled 100 ns either side."""
    time = np.arange(ROWS) * 10.0
    value = np.clip(time - cross_ns, -100, 100)
    return list(value if rising else -value)


@pytest.fixture
def known(tmp_path):
    path = tmp_path / "known.csv"
    record_response.write_csv(path, "known ramps", ramp(RISE_NS, True), ramp(FALL_NS, False))
    return path


# READER
def test_known_file_reads_back(known):
    response = read_response(known)
    assert response.level(1, 0) == -100
    assert response.level(1, 150) == pytest.approx(50)
    assert response.level(0, 455) == pytest.approx(45)
    assert response.level(1, 9000) == 100
    assert response.crossing_ns(1) == pytest.approx(RISE_NS)
    assert response.crossing_ns(0) == pytest.approx(FALL_NS)


def test_swapped_responses_fail(tmp_path):
    path = tmp_path / "swapped.csv"
    record_response.write_csv(path, "swapped", ramp(FALL_NS, False), ramp(RISE_NS, True))
    with pytest.raises(ResponseError):
        read_response(path)


def test_inverted_sign_fails():
    with pytest.raises(ResponseError):
        StepResponse([-value for value in ramp(RISE_NS, True)], [-value for value in ramp(FALL_NS, False)])


@pytest.mark.parametrize("edit", [
    lambda lines: lines[1:],                                   # no comment line
    lambda lines: [lines[0], "us,off_mv,on_mv"] + lines[2:],  # another header
    lambda lines: lines[:-1],                                  # one row short
    lambda lines: lines[:100] + ["0.98,12.0"] + lines[101:],  # two fields
    lambda lines: lines[:100] + ["0.98,x,1.0"] + lines[101:],
    lambda lines: lines[:100] + ["0.985,1.0,1.0"] + lines[101:],
    lambda lines: lines[:100] + ["0.98,nan,1.0"] + lines[101:],
    lambda lines: [],
])
def test_garbled_file_fails(known, edit):
    lines = known.read_text().splitlines()
    known.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ResponseError):
        read_response(known)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ResponseError):
        read_response(tmp_path / "never_written.csv")


# DECISIONS
def test_decisions_follow_the_crossing_times(known):
    response = read_response(known)
    carrier = Carrier([(1300, 1), (5300, 0)])
    # rising edges at 1.3 us (on) and 5.3 us (off); each decision is read at a rising clock edge
    assert [decision(response, carrier, time) for time in (1000, 1350, 1450, 2000)] == [0, 0, 1, 1]
    assert [decision(response, carrier, time) for time in (5300, 5700, 5850, 6000)] == [1, 1, 0, 0]
    assert decision(response, carrier, 50000) == 0


def test_decision_before_any_edge_is_the_settled_level(known):
    response = read_response(known)
    assert decision(response, Carrier([], initial=1), 7000) == 1
    assert decision(response, Carrier([], initial=0), 7000) == 0


def test_bursts_make_their_edges():
    carrier = Carrier.from_bursts([(1000, "0110"), (20000, "1")], bit_ns=4000)
    assert carrier.changes == [(5000, 1), (13000, 0), (20000, 1), (24000, 0)]
    assert carrier.last_change(15000) == (0, 2000)
    assert carrier.last_change(500) == (0, None)
    with pytest.raises(ValueError):
        Carrier.from_bursts([(1000, "0110"), (10000, "1")])
    with pytest.raises(ValueError):
        Carrier.from_bursts([(1000, "012")])


# RECORDS FROM THE RUNS
@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_recorded_response_settles_within_a_clock(corner):
    # the pair rule reads a bit right only if its second decision, 1 us on, has settled
    response = read_response(CASES / f"step_response_{corner}.csv")
    assert 30 < response.crossing_ns(1) < 300
    assert 100 < response.crossing_ns(0) < 900
    assert min(response.on_mv[100:]) > 50 and max(response.off_mv[100:]) < -50


# RECORDER
def trace_file(path, on_us=2.0, off_us=6.0, stop_us=10.5, rises=1):
    time = np.arange(0, stop_us * 1e-6, 10e-9)
    envelope = ((time > on_us * 1e-6 + 1e-9) & (time < off_us * 1e-6 + 1e-9)).astype(float)
    if rises > 1:
        envelope[(time > 8e-6) & (time < 8.5e-6)] = 1.0
    since_on = np.clip(time - on_us * 1e-6, 0, None)
    since_off = np.clip(time - off_us * 1e-6, 0, None)
    difference = -0.1 + 0.2 * (since_on > 0.105e-6) - 0.2 * (since_off > 0.505e-6)
    columns = [time, envelope, envelope, envelope, envelope, 0.5 + difference / 2, 0.5 - difference / 2]
    lines = ["time en valid dout env xrx.amp_p xrx.amp_n"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def test_recorder_measures_each_edge(tmp_path, capsys):
    trace_file(tmp_path / "run.dat")
    status = record_response.main(["record_response.py", str(tmp_path / "run.dat"), str(tmp_path / "out.csv"),
                                   "--corner", "typ", "--netlist", "extracted"])
    assert status == 0
    response = read_response(tmp_path / "out.csv")
    assert response.on_mv[9] == pytest.approx(-100) and response.on_mv[11] == pytest.approx(100)
    assert response.off_mv[49] == pytest.approx(100) and response.off_mv[51] == pytest.approx(-100)
    assert "typ, extracted" in (tmp_path / "out.csv").read_text().splitlines()[0]
    printed = capsys.readouterr().out
    assert printed.split() == ["rise_cross_ns", "=", "100", "fall_cross_ns", "=", "500"]


@pytest.mark.parametrize("settings", [{"stop_us": 9.0}, {"off_us": 5.0}, {"rises": 2}])
def test_recorder_refuses_a_short_or_garbled_run(tmp_path, settings):
    trace_file(tmp_path / "run.dat", **settings)
    status = record_response.main(["record_response.py", str(tmp_path / "run.dat"), str(tmp_path / "out.csv"),
                                   "--corner", "typ", "--netlist", "extracted"])
    assert status == 1
    assert not (tmp_path / "out.csv").exists()


def test_recorder_refuses_a_missing_run(tmp_path):
    status = record_response.main(["record_response.py", str(tmp_path / "none.dat"), str(tmp_path / "out.csv"),
                                   "--corner", "typ", "--netlist", "extracted"])
    assert status == 1
