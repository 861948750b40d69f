import os
import re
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
    # 70.13 aF/um2, 471.3 aF/um and 5.61 fF of corner, at zero bias
    assert lines[2:5] == ["cst1_1 st1 vss 36.1917f",
                          "cst1_2 st1 vss 15.4996f",
                          "cstr1_1 str1 vss 25.0814f"]
    assert lines[-1] == ".ends wur_fgamp_wells"


def test_deck_refuses_a_well_on_ground_or_of_no_area():
    with pytest.raises(ValueError):
        wells.well_deck([("vss", 10.0, 14.0)])
    with pytest.raises(ValueError):
        wells.well_deck([("st1", 0.0, 14.0)])


# KIT DIODE
def well_capacitance(tmp_path, name, body, bias):
    """Small-signal capacitance at 1 MHz of a well of 100 um2 and 50 um at a reverse bias."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerDIO.lib"
    deck = "\n".join([
        "well junction estimate",
        f".lib {kit} dio_tt",
        body,
        f"vwell well 0 dc {bias} ac 1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let c_well = -imag(i(vwell))/(2*pi*1meg)",
        "echo \"c_well = $&c_well\"",
        ".endc",
        ".end"])
    (tmp_path / f"{name}.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("c_well =")]
    assert result.returncode == 0 and values, result.stdout + result.stderr
    return float(values[0])


def test_estimate_at_zero_bias(tmp_path):
    # the area, sidewall and fixed corner capacitances of ddnwpsub's model at zero bias
    expected = 70.13e-18 * 100 + 471.3008e-18 * 50 + 389.8354e-18 * 14.4
    body = wells.well_deck([("st1", 100.0, 50.0)]) + "xwells well 0 wur_fgamp_wells"
    assert well_capacitance(tmp_path, "estimate", body, 0) == pytest.approx(expected, rel=1e-3)


def test_estimate_equals_the_kit_diode_at_zero_bias(tmp_path):
    estimate = wells.well_deck([("st1", 100.0, 50.0)]) + "xwells well 0 wur_fgamp_wells"
    kit = "xkit well 0 ddnwpsub ab=100p pb=50u"
    assert well_capacitance(tmp_path, "estimate", estimate, 0) == pytest.approx(
        well_capacitance(tmp_path, "kit", kit, 0), rel=1e-3)


@pytest.mark.parametrize("bias", [0.3, 0.8])
def test_estimate_bounds_the_kit_diode_under_reverse_bias(tmp_path, bias):
    estimate = wells.well_deck([("st1", 100.0, 50.0)]) + "xwells well 0 wur_fgamp_wells"
    kit = "xkit well 0 ddnwpsub ab=100p pb=50u"
    # above the kit diode's capacitance under reverse bias, and within a factor of 2 of it
    # (1.15 at 0.3 V and 1.33 at 0.8 V)
    reverse = well_capacitance(tmp_path, "kit", kit, bias)
    assert reverse < well_capacitance(tmp_path, "estimate", estimate, bias) < 2 * reverse


# BENCHES
def instances(lines):
    """(name, subcircuit, nodes) of every subcircuit instance among the lines."""
    found = []
    for line in lines:
        fields = [field for field in line.split(";")[0].split() if "=" not in field]
        if len(fields) > 2 and fields[0].lower().startswith("x"):
            found.append((fields[0].lower(), fields[-1].lower(), [node.lower() for node in fields[1:-1]]))
    return found


def core_paths(text):
    """Hierarchical names of every amplifier core that a deck or body instantiates at its top."""
    inner = {"wur_fgamp": [""], "wur_analog": ["xamp"]}
    top, body, name = [], [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name, body = words[1].lower(), []
        elif words[:1] == [".ends"]:
            inner[name] = [".".join(filter(None, (instance, path))) for instance, kind, _ in instances(body)
                           for path in inner.get(kind, [])]
            name = None
        elif name:
            body.append(line)
        else:
            top.append(line)
    return sorted(".".join(filter(None, (instance, path))) for instance, kind, _ in instances(top)
                  for path in inner.get(kind, []))


def test_core_paths_of_a_known_deck():
    deck = "\n".join([".subckt front a b", "xamp a b c wur_fgamp", ".ends front",
                      "xt 1 2 front", "xana 1 2 3 wur_analog", "xcopy 0 0 wur_fgamp w=1u", "xother 1 2 wur_bias"])
    assert core_paths(deck) == ["xana.xamp", "xcopy", "xt.xamp"]


@pytest.mark.parametrize("path", sorted(p for p in (ROOT / "benches").iterdir() if p.suffix in (".sp", ".inc")),
                         ids=lambda p: p.name)
def test_every_core_carries_the_well_estimate_on_its_own_nodes(path):
    text = path.read_text()
    wells_lines = [nodes for _, kind, nodes in instances(text.splitlines()) if kind == wells.SUBCIRCUIT]
    prefixes = sorted({node.rsplit(".", 1)[0] for nodes in wells_lines for node in nodes if "." in node})
    assert prefixes == core_paths(text)
    for nodes in wells_lines:
        tops = nodes[:4]
        assert [node.rsplit(".", 1)[-1].split("_")[0] for node in tops] == ["st1", "st2", "str1", "str2"]
        for node in tops:
            if "." not in node:
                assert len(re.findall(rf"(?<![\w.]){re.escape(node)}(?![\w.])", text.lower())) > 1, node
