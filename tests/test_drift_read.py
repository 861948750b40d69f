import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "known_drift.sp"
READ = ROOT / "benches" / "drift_read.inc"
FIGURES = ("trip_start_mv", "trip_end_mv", "drift_mv", "drift_diff_mv", "drift_mid_gain_mv", "drift_gain",
           "drift_gain_start", "drift_gain_end", "out2_cm_end_v", "top_room_end_v")
DEFAULTS = dict(gain_true=90, sag=0, leak=2, scale=100, threshold="1.6m", level=0.3, top=0.6)


def run_case(tmp_path, read=None, deck_edit=None, **params):
    """Runs the known-drift deck with the reading inlined, as signoff inlines $ROOT includes."""
    values = {**DEFAULTS, **params}
    line = ".param " + " ".join(f"{name}={value}" for name, value in values.items())
    deck = re.sub(r"^\.param gain_true=.*$", line, CASE.read_text(), count=1, flags=re.M)
    deck = deck.replace(".include $ROOT/benches/drift_read.inc", read or READ.read_text())
    if deck_edit:
        deck = deck_edit(deck)
    (tmp_path / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    pattern = r"^(%s) = (\S+)$" % "|".join(FIGURES)
    return {name: float(value) for name, value in re.findall(pattern, result.stdout, re.M)}


# The leak is input-referred in V/s from valid on, so 4 V/s moves the threshold by -0.4 mV
# between decisions 100 us apart. Gain and leak come in both orders, so a reading that mixed
# them up would miss.
@pytest.mark.parametrize("leak, gain_true, drift_mv", [(4, 90, -0.4), (-4, 45, 0.4), (2, 45, -0.2),
                                                       (-2, 90, 0.2)])
def test_known_drift(tmp_path, leak, gain_true, drift_mv):
    figures = run_case(tmp_path, leak=leak, gain_true=gain_true)
    assert figures["drift_mv"] == pytest.approx(drift_mv, rel=0.02)
    assert figures["drift_diff_mv"] == pytest.approx(drift_mv, rel=0.02)


def test_gain_is_read_against_the_drift_line(tmp_path):
    # 4 V/s moves the output by 1.8 mV over the pulse's 5 us at a gain of 90, about 10% of the
    # pulse's own 18 mV, which a reading across the edge alone would add
    assert run_case(tmp_path, leak=4, gain_true=90)["drift_gain"] == pytest.approx(90, rel=0.005)
    assert run_case(tmp_path, leak=-4, gain_true=45)["drift_gain"] == pytest.approx(45, rel=0.005)


@pytest.mark.parametrize("sag", [0.05, -0.05])
def test_sagging_gain_is_not_drift(tmp_path, sag):
    # At code 8 the output sits 1.6 mV times the gain from balance, so a gain 5% lower at the end
    # moves it by 7.2 mV. The threshold stays, and so must both readings of it; across the middle
    # pulse's gain alone the move would read about 0.08 mV.
    figures = run_case(tmp_path, leak=0, sag=sag)
    assert abs(figures["drift_mv"]) < 0.008
    assert abs(figures["drift_diff_mv"]) < 0.008
    assert figures["drift_mid_gain_mv"] == pytest.approx(-sag*1.6/(1 - sag*0.4875), rel=0.05)
    assert figures["drift_gain_end"] == pytest.approx(90*(1 - sag*0.8675), rel=0.005)


def test_plate_is_referred_by_the_capacitor_ratio(tmp_path):
    # the same input-referred leak behind a plate of half the ratio must read the same drift
    figures = run_case(tmp_path, leak=4, scale=50)
    assert figures["drift_mv"] == pytest.approx(-0.4, rel=0.02)
    assert figures["drift_gain"] == pytest.approx(90, rel=0.005)


@pytest.mark.parametrize("threshold_mv", [1.6, 1.25, 2.1])
def test_known_threshold_at_both_ends(tmp_path, threshold_mv):
    figures = run_case(tmp_path, leak=0, threshold=f"{threshold_mv}m")
    assert figures["trip_start_mv"] == pytest.approx(threshold_mv, abs=0.005)
    assert figures["trip_end_mv"] == pytest.approx(threshold_mv, abs=0.005)
    assert abs(figures["drift_mv"]) < 0.008


def test_thresholds_follow_the_leak(tmp_path):
    # The searches decide from 17 to 27 us and from 117 to 127 us. A search tracks a moving
    # threshold about 9 us after its preset, so 4 V/s from valid at 16 us gives about 0.036 mV
    # less at the start and 0.436 mV less at the end.
    figures = run_case(tmp_path, leak=4)
    assert figures["trip_start_mv"] == pytest.approx(1.6 - 0.036, abs=0.006)
    assert figures["trip_end_mv"] == pytest.approx(1.6 - 0.436, abs=0.006)


def test_inverted_comparator_prints_no_threshold(tmp_path):
    figures = run_case(tmp_path, leak=0, deck_edit=lambda deck: deck.replace("v(amp_p) > v(amp_n)",
                                                                            "v(amp_p) < v(amp_n)"))
    assert "drift_mv" not in figures
    assert "trip_start_mv" not in figures


def test_stuck_comparator_prints_no_threshold(tmp_path):
    figures = run_case(tmp_path, leak=0, deck_edit=lambda deck: deck.replace("v(amp_p) > v(amp_n)", "0"))
    assert "drift_mv" not in figures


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
    assert "drift_diff_mv" not in figures


def test_missing_decisions_print_nothing(tmp_path):
    figures = run_case(tmp_path, read=READ.read_text().replace("v(dout)", "v(dout_missing)"))
    assert "drift_mv" not in figures


def test_missing_plate_is_an_error(tmp_path):
    figures = run_case(tmp_path, read=READ.read_text().replace("xinj_p", "xinj_missing"))
    assert "drift_mv" not in figures


def test_missing_top_node_prints_nothing(tmp_path):
    figures = run_case(tmp_path, deck_edit=lambda deck: deck.replace("set drift_top = top",
                                                                     "set drift_top = top_missing"))
    assert "top_room_end_v" not in figures
