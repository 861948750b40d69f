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


# CORRELATOR
def known_parameters():
    table, _ = values.read(CASES / "values.csv")
    return {corner: datasheet.corner_parameters(table, corner) for corner in datasheet.CORNERS}


def test_rates_table_of_known_table():
    lines = datasheet.rates_table(known_parameters()).splitlines()
    assert len(lines) == 6 and lines[0].count("|") == 9
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    assert [row[0] for row in rows] == ["0", "1", "2", "3"]
    assert float(rows[0][-1]) == pytest.approx(9.9e-5) and float(rows[3][-1]) == pytest.approx(0.067)
    assert all(cell == "below 1e-15" for row in rows for cell in row[1:4])
    for row in rows:
        powers = [float(cell) for cell in row[4:7]]
        assert all(-50 < power < -42 for power in powers)
    # more tolerance, less power for the same miss
    assert float(rows[3][4]) < float(rows[0][4])


def test_wake_table_names_the_periods_that_never_wake():
    lines = datasheet.wake_table().splitlines()
    assert "| 76 us | 0xA5A0 | 5 | 2.4 | 0% |" in lines
    assert "| 76 us | 0x5A5F | 11 | 5.4 | 0% |" in lines
    assert "| 100 us | 0xA5A0 | never | never | 78% |" in lines


def test_probability_text():
    assert datasheet.probability_text(1e-16) == "below 1e-15"
    assert datasheet.probability_text(0.0123) == "0.012"


def test_address_miss_plot_is_written(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "MISS_POWERS", [-48.0, -46.0, -44.0])
    path = tmp_path / "address_miss.png"
    datasheet.plot_address_miss(known_parameters(), path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_model_table_has_the_zero_margin():
    table = datasheet.model_table(known_parameters())
    row = next(line for line in table.splitlines() if line.startswith("| Margin of a '0'"))
    cells = [cell.strip() for cell in row.strip("|").split("|")][1:]
    p = known_parameters()["typ"]
    assert float(cells[0]) == pytest.approx(p.threshold_trip_mv - (1 - p.settled) * p.detector_level_mv - p.drift_mv,
                                            abs=1e-3)
