import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loopgain  # noqa: E402

CASES = ROOT / "tests" / "cases"


def two_pole(freq, a0, f1, f2):
    s = 1j * freq
    return a0 / ((1 + s / f1) * (1 + s / f2))


def expected_margin(a0, f1, f2):
    freq = np.logspace(0, 9, 400001)
    gain = two_pole(freq, a0, f1, f2)
    k = np.argmin(np.abs(np.abs(gain) - 1))
    return freq[k], 180 + np.degrees(np.angle(gain[k]))


def run_known_loop(tmp_path, rd):
    deck = (CASES / "known_loop.sp").read_text().replace(".param a0=1000 f1=10k f2=3meg rd=1",
                                                        f".param a0=1000 f1=10k f2=3meg rd={rd}")
    (tmp_path / "known_loop.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return loopgain.read_probe(tmp_path / "known.dat")


def test_margin_of_known_loop(tmp_path):
    freq, tv, ti = run_known_loop(tmp_path, 1)
    crossover, margin = loopgain.phase_margin(freq, loopgain.loop_gain(tv, ti))
    f_expected, pm_expected = expected_margin(1000, 1e4, 3e6)
    assert margin == pytest.approx(pm_expected, abs=0.3)
    assert crossover == pytest.approx(f_expected, rel=0.01)


def test_loaded_driver_moves_the_second_pole(tmp_path):
    # 1 kohm of driver resistance doubles the resistance in front of c2, halving the second pole
    freq, tv, ti = run_known_loop(tmp_path, 1000)
    _, margin = loopgain.phase_margin(freq, loopgain.loop_gain(tv, ti))
    _, pm_expected = expected_margin(1000, 1e4, 1.5e6)
    assert margin == pytest.approx(pm_expected, abs=0.3)


def test_voltage_injection_alone_misses_loading(tmp_path):
    freq, tv, ti = run_known_loop(tmp_path, 1000)
    _, margin_tv = loopgain.phase_margin(freq, tv)
    _, margin = loopgain.phase_margin(freq, loopgain.loop_gain(tv, ti))
    assert abs(margin_tv - margin) > 3


def test_positive_feedback_is_refused():
    freq = np.logspace(3, 8, 200)
    with pytest.raises(ValueError):
        loopgain.phase_margin(freq, -two_pole(freq, 100, 1e4, 1e6))


def test_gain_below_unity_is_refused():
    freq = np.logspace(3, 8, 200)
    with pytest.raises(ValueError):
        loopgain.phase_margin(freq, two_pole(freq, 0.5, 1e4, 1e6))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        loopgain.read_probe(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency tv_re tv_im ti_re ti_im\n 1e3 1 0 2\n")
    with pytest.raises(ValueError):
        loopgain.read_probe(garbled)
    wrong = tmp_path / "wrong.dat"
    wrong.write_text(" frequency a b\n 1e3 1 0\n 1e4 1 0\n")
    with pytest.raises(ValueError):
        loopgain.read_probe(wrong)


def test_command_prints_margin(tmp_path, monkeypatch, capsys):
    freq, tv, ti = run_known_loop(tmp_path, 1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["loopgain.py", "known"]) == 0
    out = capsys.readouterr().out
    margin = float(out.split("known_deg = ")[1].split()[0])
    assert margin == pytest.approx(expected_margin(1000, 1e4, 3e6)[1], abs=0.3)
    assert math.isfinite(margin)
