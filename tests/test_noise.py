import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

KNOWN = ROOT / "tests" / "cases" / "noise_known"
BOLTZMANN = 1.380649e-23


# BAND INTEGRATION
def test_flat_density_integrates_to_root_bandwidth():
    freq = np.logspace(3, 8, 101)
    density = np.full(freq.size, 1e-7)
    assert noise.band_rms(freq, density, 1e3, 1e8) == pytest.approx(1e-7 * math.sqrt(1e8 - 1e3), rel=1e-3)
    assert noise.band_rms(freq, density, 1e4, 1e6) == pytest.approx(1e-7 * math.sqrt(1e6 - 1e4), rel=1e-3)


def test_one_pole_density_gives_its_noise_bandwidth():
    freq = np.logspace(0, 10, 1001)
    pole = 1e5
    density = 1e-6 / np.sqrt(1 + (freq / pole) ** 2)
    expected = 1e-6 * math.sqrt(pole * (math.atan(1e10 / pole) - math.atan(1.0 / pole)))
    assert noise.band_rms(freq, density, 1.0, 1e10) == pytest.approx(expected, rel=5e-3)


def test_band_outside_the_sweep_fails():
    freq = np.logspace(3, 8, 101)
    with pytest.raises(ValueError):
        noise.band_rms(freq, np.ones(freq.size), 100.0)
    with pytest.raises(ValueError):
        noise.band_rms(freq[::-1], np.ones(freq.size))


# GAIN AND KT/C
def test_gain_is_read_at_the_signal_frequency():
    freq = np.logspace(3, 7, 81)
    gain = 100 / np.sqrt(1 + (freq / 125e3) ** 2)
    assert noise.gain_at(freq, gain) == pytest.approx(100 / math.sqrt(2), rel=2e-3)


def test_reset_ktc_known_answer():
    gate = math.sqrt(2 * BOLTZMANN * 300.15 / 0.5e-12)
    assert noise.reset_ktc(27.0, 0.5e-12, 0.45e-12, 10.0) == pytest.approx(gate / 0.45 * 0.5 / 10, rel=1e-9)
    assert noise.reset_ktc(85.0, 0.5e-12, 0.45e-12, 10.0) > noise.reset_ktc(27.0, 0.5e-12, 0.45e-12, 10.0)
    with pytest.raises(ValueError):
        noise.reset_ktc(27.0, 0.0, 0.45e-12, 10.0)


# GATE RESISTORS' SHARE
def test_share_is_the_root_of_the_power_difference():
    assert noise.share(5e-3, 4e-3) == pytest.approx(3e-3, rel=1e-12)
    assert noise.share(4e-3, 5e-3) == pytest.approx(-3e-3, rel=1e-12)
    assert noise.share(4e-3, 4e-3) == 0.0


# WHOLE ESTIMATE
def test_known_case_gives_each_term():
    terms = noise.estimate(str(KNOWN))
    assert terms["band"] == pytest.approx(50e-6, rel=1e-3)
    assert terms["band_gate"] == pytest.approx(math.sqrt(2) * 30e-6, rel=1e-3)
    assert terms["frozen"] == pytest.approx(40e-6, rel=1e-3)
    assert terms["frozen_gate"] < 1e-12
    ktc = math.sqrt(2 * BOLTZMANN * 300.15 / 0.5e-12) * (0.5 / 0.45) / 10
    assert terms["ktc2"] == pytest.approx(ktc, rel=1e-6)
    assert terms["sigma"] == pytest.approx(math.sqrt(50e-6 ** 2 + 40e-6 ** 2 + ktc ** 2), rel=1e-3)


def test_quiet_run_swapped_reads_negative(tmp_path):
    folder = copy_known(tmp_path)
    path = folder / "noise_band.dat"
    path.write_text(path.read_text().replace("out_total out_quiet", "out_quiet out_total"))
    terms = noise.estimate(str(folder))
    assert terms["band_gate"] == pytest.approx(-math.sqrt(2) * 30e-6, rel=1e-3)


def test_main_prints_microvolts(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(KNOWN), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert "band_uv = 50.0" in result.stdout
    assert "frozen_uv = 40.0" in result.stdout
    assert "band_gate_uv = 42.4" in result.stdout


def copy_known(tmp_path):
    for item in KNOWN.iterdir():
        shutil.copy(item, tmp_path / item.name)
    return tmp_path


def test_missing_file_fails(tmp_path):
    folder = copy_known(tmp_path)
    (folder / "noise_frozen.dat").unlink()
    with pytest.raises(FileNotFoundError):
        noise.estimate(str(folder))


def test_garbled_row_fails(tmp_path):
    folder = copy_known(tmp_path)
    path = folder / "noise_band.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        noise.estimate(str(folder))


def test_missing_column_and_scalar_fail(tmp_path):
    folder = copy_known(tmp_path)
    path = folder / "noise_gain.dat"
    path.write_text(path.read_text().replace("gain_stage1", "gain_other"))
    with pytest.raises(ValueError):
        noise.estimate(str(folder))
    folder = copy_known(tmp_path)
    path = folder / "noise_frozen.dat"
    path.write_text(path.read_text().replace("out_quiet", "out_gate"))
    with pytest.raises(ValueError):
        noise.estimate(str(folder))
    folder = copy_known(tmp_path)
    (folder / "noise_scalars.txt").write_text("temp_c = 27\nc_in2 = 4.5E-13\n")
    with pytest.raises(ValueError):
        noise.estimate(str(folder))


def test_not_finite_density_fails(tmp_path):
    folder = copy_known(tmp_path)
    path = folder / "noise_band.dat"
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[1] = "nan"
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        noise.estimate(str(folder))
