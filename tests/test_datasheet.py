import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
import values  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


HEADER = "row,where,value,unit,netlist\n"


# CORNER CELLS
def test_corner_of_splits_condition_and_drops_samples():
    assert values.corner_of("typ") == ("typ", "")
    assert values.corner_of("slow temp=85") == ("slow", "temp=85")
    assert values.corner_of("fast vdd=1.08, 3sigma of 30 samples") == ("fast", "vdd=1.08")
    assert values.corner_of("fast sample 7") == ("fast", "")


# KNOWN TABLE
def test_parameters_of_known_table():
    table, units = values.read(CASES / "values.csv")
    p = datasheet.corner_parameters(table, "typ")
    assert p.detector_level_mv == pytest.approx(7.83)
    assert p.threshold_trip_mv == pytest.approx(1.618)
    assert p.gain == pytest.approx(95.4)
    assert p.bandwidth_khz == pytest.approx(517)
    assert p.offset_mean_mv == pytest.approx(0.008)
    assert p.offset_sigma_mv == pytest.approx(0.182 / 6)
    assert 1e3 * p.noise_sigma_mv == pytest.approx((47.845**2 + 46.859**2 + 9.343**2) ** 0.5)
    assert units["threshold_step"] == "mV"


def test_drift_bound_is_largest_magnitude_in_either_order(tmp_path):
    base = (CASES / "values.csv").read_text()
    lines = [line for line in base.splitlines() if not line.startswith("drift,")]
    for samples in (["-0.02", "0.05"], ["0.05", "-0.02"], ["-0.05", "0.02"]):
        text = "\n".join(lines + [f"drift,fast sample {k + 1},{value},mV,schematic" for k, value in enumerate(samples)])
        table, _ = values.read(write(tmp_path, text + "\n"))
        assert datasheet.corner_parameters(table, "slow").drift_mv == pytest.approx(0.05)


def test_offset_ends_in_either_order():
    table, _ = values.read(CASES / "values.csv")
    fast = datasheet.corner_parameters(table, "fast")
    assert fast.offset_mean_mv == pytest.approx(0.010)
    assert fast.offset_sigma_mv == pytest.approx(0.208 / 6)


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(values.ValuesError):
        values.read(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(values.ValuesError, match="not a number"):
        values.read(write(tmp_path, HEADER + "amp_gain,typ,9x5.4,,schematic\n"))


def test_nan_fails(tmp_path):
    with pytest.raises(values.ValuesError, match="not finite"):
        values.read(write(tmp_path, HEADER + "amp_gain,typ,nan,,schematic\n"))


def test_wrong_columns_fail(tmp_path):
    with pytest.raises(values.ValuesError, match="columns"):
        values.read(write(tmp_path, "row,value\namp_gain,95.4\n"))


def test_short_line_fails(tmp_path):
    with pytest.raises(values.ValuesError, match="number of fields"):
        values.read(write(tmp_path, HEADER + "amp_gain,typ\n"))


def test_missing_parameter_fails(tmp_path):
    text = "".join(line + "\n" for line in (CASES / "values.csv").read_text().splitlines()
                   if not line.startswith("noise_ktc2,"))
    table, _ = values.read(write(tmp_path, text))
    with pytest.raises(values.ValuesError, match="noise_ktc2"):
        datasheet.corner_parameters(table, "typ")


def test_offset_needs_two_ends(tmp_path):
    text = "".join(line + "\n" for line in (CASES / "values.csv").read_text().splitlines()
                   if not (line.startswith("offset_residual,") and "typ" in line and "0.099" in line))
    table, _ = values.read(write(tmp_path, text))
    with pytest.raises(values.ValuesError, match="two ends"):
        datasheet.corner_parameters(table, "typ")


def test_bench_without_netlist_class_fails():
    table, _ = values.read(CASES / "values.csv")
    row = {"name": "amp_gain", "figure": "newbench.gain", "source": "project"}
    with pytest.raises(datasheet.DatasheetError, match="newbench"):
        datasheet.results_table([row], table)


def test_every_bench_of_the_configuration_has_a_netlist_class():
    config = datasheet.load_config(datasheet.CONFIG)
    benches = {row["figure"].split(".")[0] for row in config["spec"]}
    assert benches <= set(datasheet.NETLIST)
