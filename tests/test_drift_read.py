import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "known_drift.sp"
READ = ROOT / "benches" / "drift_read.inc"


def run_case(tmp_path, leak, gain=90, read=None, scale=100):
    """Runs the known-drift deck with the reading inlined, as signoff inlines $ROOT includes."""
    deck = CASE.read_text().replace(".param tstep=117u vstep=20m gain_true=90 leak=2 scale=100",
                                    f".param tstep=117u vstep=20m gain_true={gain} leak={leak} scale={scale}")
    deck = deck.replace(".include $ROOT/benches/drift_read.inc", read or READ.read_text())
    (tmp_path / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = dict(re.findall(r"^(drift_mv|drift_gain) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("leak, drift_mv", [(2, 0.2), (-2, -0.2), (1, 0.1)])
def test_known_leak(tmp_path, leak, drift_mv):
    # 5 us of the leak ramp falls between the two gain readings, so the gain reads 5% high
    figures = run_case(tmp_path, leak)
    assert figures["drift_mv"] == pytest.approx(drift_mv, rel=0.08)


def test_gain_is_read_from_the_step(tmp_path):
    low = run_case(tmp_path, 0, gain=45)
    high = run_case(tmp_path, 0, gain=90)
    assert low["drift_gain"] == pytest.approx(45, rel=0.01)
    assert high["drift_gain"] == pytest.approx(90, rel=0.01)


def test_drift_does_not_depend_on_gain(tmp_path):
    assert run_case(tmp_path, 2, gain=45)["drift_mv"] == pytest.approx(run_case(tmp_path, 2, gain=90)["drift_mv"],
                                                                       rel=0.02)


def test_missing_valid_prints_nothing(tmp_path):
    figures = run_case(tmp_path, 2, read=READ.read_text().replace("v(valid)", "v(valid_missing)"))
    assert "drift_mv" not in figures


def test_plate_step_is_referred_by_the_capacitor_ratio(tmp_path):
    # the same input-referred leak behind a plate of half the ratio must read the same drift
    assert run_case(tmp_path, 2, scale=50)["drift_mv"] == pytest.approx(0.2, rel=0.08)
    assert run_case(tmp_path, 0, scale=50)["drift_gain"] == pytest.approx(90, rel=0.01)


def test_missing_plate_is_an_error(tmp_path):
    figures = run_case(tmp_path, 2, read=READ.read_text().replace("xinj_p", "xinj_missing"))
    assert "drift_mv" not in figures
