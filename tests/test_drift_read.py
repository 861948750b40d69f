import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "known_drift.sp"
READ = ROOT / "benches" / "drift_read.inc"
FIGURES = ("drift_mv", "drift_gain", "trip_end_mv", "out2_cm_end_v", "top_room_end_v")
DEFAULTS = dict(tstep="117u", vstep="20m", gain_true=90, leak=2, scale=100, threshold="1.6m", level=0.3, top=0.6)


def run_case(tmp_path, read=None, deck_edit=None, **params):
    """Runs the known-drift deck with the reading inlined, as signoff inlines $ROOT includes."""
    values = {**DEFAULTS, **params}
    line = ".param " + " ".join(f"{name}={value}" for name, value in values.items())
    deck = re.sub(r"^\.param tstep=.*$", line, CASE.read_text(), count=1, flags=re.M)
    deck = deck.replace(".include $ROOT/benches/drift_read.inc", read or READ.read_text())
    if deck_edit:
        deck = deck_edit(deck)
    (tmp_path / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    pattern = r"^(%s) = (\S+)$" % "|".join(FIGURES)
    return {name: float(value) for name, value in re.findall(pattern, result.stdout, re.M)}


@pytest.mark.parametrize("leak, drift_mv", [(2, 0.2), (-2, -0.2), (1, 0.1)])
def test_known_leak(tmp_path, leak, drift_mv):
    # 5 us of the leak ramp falls between the two gain readings, so the gain reads 5% high
    figures = run_case(tmp_path, leak=leak)
    assert figures["drift_mv"] == pytest.approx(drift_mv, rel=0.08)


def test_gain_is_read_from_the_step(tmp_path):
    assert run_case(tmp_path, leak=0, gain_true=45)["drift_gain"] == pytest.approx(45, rel=0.01)
    assert run_case(tmp_path, leak=0, gain_true=90)["drift_gain"] == pytest.approx(90, rel=0.01)


def test_drift_does_not_depend_on_gain(tmp_path):
    low = run_case(tmp_path, gain_true=45)["drift_mv"]
    high = run_case(tmp_path, gain_true=90)["drift_mv"]
    assert low == pytest.approx(high, rel=0.02)


def test_plate_step_is_referred_by_the_capacitor_ratio(tmp_path):
    # the same input-referred leak behind a plate of half the ratio must read the same drift
    assert run_case(tmp_path, scale=50)["drift_mv"] == pytest.approx(0.2, rel=0.08)
    assert run_case(tmp_path, leak=0, scale=50)["drift_gain"] == pytest.approx(90, rel=0.01)


@pytest.mark.parametrize("threshold_mv", [1.6, 1.25, 2.1])
def test_known_threshold_at_the_end(tmp_path, threshold_mv):
    figures = run_case(tmp_path, leak=0, threshold=f"{threshold_mv}m")
    assert figures["trip_end_mv"] == pytest.approx(threshold_mv, abs=0.010)


def test_trip_at_the_end_follows_the_leak(tmp_path):
    # the search decides from 123 to 132 us, so 2 V/s moves the threshold by about 0.232 mV
    figures = run_case(tmp_path, leak=2)
    assert figures["trip_end_mv"] == pytest.approx(1.6 - 0.232, abs=0.012)


def test_inverted_comparator_does_not_find_the_threshold(tmp_path):
    figures = run_case(tmp_path, leak=0, deck_edit=lambda deck: deck.replace("v(amp_p) > v(amp_n)",
                                                                            "v(amp_p) < v(amp_n)"))
    assert abs(figures["trip_end_mv"] - 1.6) > 1.0


@pytest.mark.parametrize("level", [0.25, 0.42])
def test_common_mode_at_the_end(tmp_path, level):
    assert run_case(tmp_path, level=level)["out2_cm_end_v"] == pytest.approx(level, abs=1e-3)


@pytest.mark.parametrize("gain_true, top, room", [(90, 0.6, 0.237), (90, 0.5, 0.137), (-90, 0.6, 0.237)])
def test_top_room_takes_the_higher_output(tmp_path, gain_true, top, room):
    # at the end the differential output is 90 x 1.4 mV of either sign, so the higher output sits 63 mV
    # above the common mode whichever side it is on
    figures = run_case(tmp_path, gain_true=gain_true, top=top)
    assert figures["top_room_end_v"] == pytest.approx(room, abs=2e-3)


def test_missing_valid_prints_nothing(tmp_path):
    figures = run_case(tmp_path, read=READ.read_text().replace("v(valid)", "v(valid_missing)"))
    assert "drift_mv" not in figures


def test_missing_plate_is_an_error(tmp_path):
    figures = run_case(tmp_path, read=READ.read_text().replace("xinj_p", "xinj_missing"))
    assert "drift_mv" not in figures


def test_missing_top_node_prints_nothing(tmp_path):
    figures = run_case(tmp_path, deck_edit=lambda deck: deck.replace("set drift_top = top",
                                                                     "set drift_top = top_missing"))
    assert "top_room_end_v" not in figures
