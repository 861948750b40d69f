import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import klayout.db as db  # noqa: E402
import wells  # noqa: E402

NWELL = (31, 0)


def cell_with(boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for box in boxes:
        cell.shapes(layout.layer(*NWELL)).insert(db.DBox(*box).to_itype(layout.dbu))
    return layout, cell


# AREA AND PERIMETER
def test_overlapping_wells_of_one_net_merge():
    drawn = [("st1", (0, 0, 10, 5)), ("st1", (20, 5, 8, 0)), ("vdd", (30, 0, 40, 4))]
    layout, cell = cell_with([box for _, box in drawn] + [(31, 3, 41, 5)])
    sizes = wells.well_sizes(layout, cell, NWELL, drawn)
    assert [net for net, _, _ in sizes] == ["st1", "vdd"]
    assert sizes[0][1:] == pytest.approx((100.0, 50.0))
    assert sizes[1][1:] == pytest.approx((51.0, 32.0))


def test_well_on_two_nets_fails():
    drawn = [("st1", (0, 0, 10, 5)), ("st2", (10, 0, 20, 5))]
    layout, cell = cell_with([box for _, box in drawn])
    with pytest.raises(ValueError, match="2 nets"):
        wells.well_sizes(layout, cell, NWELL, drawn)


def test_well_of_no_drawn_net_fails():
    drawn = [("st1", (0, 0, 10, 5))]
    layout, cell = cell_with([(0, 0, 10, 5), (50, 50, 60, 60)])
    with pytest.raises(ValueError, match="0 nets"):
        wells.well_sizes(layout, cell, NWELL, drawn)


def test_cell_without_wells_fails():
    layout, cell = cell_with([])
    with pytest.raises(ValueError):
        wells.well_sizes(layout, cell, NWELL, [])


# SUBCIRCUIT
def test_deck_has_a_diode_for_each_well():
    text = wells.well_deck([("st1", 100.0, 50.0), ("st1", 20.0, 18.0), ("str1", 55.554, 33.04)])
    lines = text.splitlines()
    assert lines[1] == ".subckt wur_fgamp_wells st1 str1 vss"
    assert lines[2:5] == ["xst1_1 st1 vss ddnwpsub ab=100.0000p pb=50.0000u",
                          "xst1_2 st1 vss ddnwpsub ab=20.0000p pb=18.0000u",
                          "xstr1_1 str1 vss ddnwpsub ab=55.5540p pb=33.0400u"]
    assert lines[-1] == ".ends wur_fgamp_wells"


def test_deck_refuses_a_well_on_ground_or_of_no_area():
    with pytest.raises(ValueError):
        wells.well_deck([("vss", 10.0, 14.0)])
    with pytest.raises(ValueError):
        wells.well_deck([("st1", 0.0, 14.0)])


# KIT DIODE
def test_kit_diode_takes_area_and_perimeter_in_metres(tmp_path):
    # 100 um2 and 50 um at zero bias: ddnwpsub's area, sidewall and fixed corner capacitances
    expected = 70.13e-18 * 100 + 471.3008e-18 * 50 + 389.8354e-18 * 14.4
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerDIO.lib"
    deck = "\n".join([
        "well junction estimate",
        f".lib {kit} dio_tt",
        wells.well_deck([("st1", 100.0, 50.0)]),
        "vwell well 0 dc 0 ac 1",
        "xwells well 0 wur_fgamp_wells",
        ".control",
        "ac lin 1 1meg 1meg",
        "let c_well = -imag(i(vwell))/(2*pi*1meg)",
        "echo \"c_well = $&c_well\"",
        ".endc",
        ".end"])
    (tmp_path / "well.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "well.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("c_well =")]
    assert result.returncode == 0 and values, result.stdout + result.stderr
    assert float(values[0]) == pytest.approx(expected, rel=1e-3)
