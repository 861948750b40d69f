import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "known_overshoot.sp"
READ = ROOT / "benches" / "trim_overshoot.inc"


def run_case(tmp_path, params="", read=None):
    """Runs the known-overshoot deck with the reading inlined, as signoff inlines $ROOT includes."""
    deck = CASE.read_text()
    if params:
        deck = deck.replace(".param sign1=1 sign2=-1 peak1=0.5m peak2=3m", f".param {params}")
    deck = deck.replace(".include $ROOT/benches/trim_overshoot.inc", read or READ.read_text())
    (tmp_path / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    figures = re.findall(r"^(trim_step[12]_mv|overshoot[12]_pct) = (\S+)$", result.stdout, re.M)
    return {name: float(value) for name, value in figures}


def test_known_steps_and_peaks(tmp_path):
    figures = run_case(tmp_path)
    assert figures["trim_step1_mv"] == pytest.approx(10, rel=0.01)
    assert figures["trim_step2_mv"] == pytest.approx(-100, rel=0.01)
    assert figures["overshoot1_pct"] == pytest.approx(5, rel=0.05)
    assert figures["overshoot2_pct"] == pytest.approx(3, rel=0.05)


def test_signs_and_shares_swapped(tmp_path):
    # the feedthrough spike is now +2 mV, again against the step, and must not count
    figures = run_case(tmp_path, "sign1=-1 sign2=1 peak1=3m peak2=0.5m")
    assert figures["trim_step1_mv"] == pytest.approx(-10, rel=0.01)
    assert figures["trim_step2_mv"] == pytest.approx(100, rel=0.01)
    assert figures["overshoot1_pct"] == pytest.approx(30, rel=0.05)
    assert figures["overshoot2_pct"] == pytest.approx(0.5, rel=0.05)


def test_missing_output_prints_nothing(tmp_path):
    figures = run_case(tmp_path, read=READ.read_text().replace("v($step2_n)", "v(o2_missing)"))
    assert figures == {}
