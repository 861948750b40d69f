import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, f"{bench} has no control block"
    return match.group(0)


def run_case(tmp_path, case, bench, params, edit=None):
    """Runs a known-current deck with the bench's own reading appended."""
    deck = (CASES / case).read_text()
    for name, value in params.items():
        deck, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", deck, count=1)
        assert count == 1, name
    reading = control_block(bench)
    if edit:
        reading = edit(reading)
    deck = deck.replace("\n.end\n", "\n" + reading + "\n\n.end\n")
    (tmp_path / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


# POWER-DOWN READING
def standby(tmp_path, edit=None, **params):
    return run_case(tmp_path, "known_standby.sp", "standby.sp", params, edit)


def test_powerdown_average_and_settled(tmp_path):
    # 1 uA for 10 us and 50 nA for 90 us, plus 10 nA into the reference pin
    figures = standby(tmp_path)
    assert figures["powerdown_na"] == pytest.approx(155, rel=0.02)
    assert figures["settled_na"] == pytest.approx(60, rel=0.02)
    assert figures["awake"] == 1


def test_powerdown_follows_each_current(tmp_path):
    figures = standby(tmp_path, i_off="2u", i_settled="20n", i_pin="100n")
    assert figures["powerdown_na"] == pytest.approx(200 + 18 + 100, rel=0.02)
    assert figures["settled_na"] == pytest.approx(120, rel=0.02)


def test_rail_after_the_fall(tmp_path):
    assert standby(tmp_path)["vdd_seq_1us_mv"] == pytest.approx(20, rel=0.01)


@pytest.mark.parametrize("rst1_off, trim2_off, highest_mv", [(0.01, 0.003, 10), (0.003, 0.01, 10)])
def test_highest_output_after_the_fall(tmp_path, rst1_off, trim2_off, highest_mv):
    # one output of each sequencer view is left high, each in turn the higher
    figures = standby(tmp_path, rst1_off=rst1_off, trim2_off=trim2_off)
    assert figures["outputs_1us_mv"] == pytest.approx(highest_mv, rel=0.01)


def test_missing_output_prints_no_highest(tmp_path):
    def rename(text):
        return re.sub(r"^(foreach output .*) cell_comp_en ", r"\1 cell_missing ", text, flags=re.M)
    figures = standby(tmp_path, edit=rename)
    assert "outputs_1us_mv" not in figures
    assert "powerdown_na" in figures


@pytest.mark.parametrize("valid, cell_valid", [(0, 1.2), (1.2, 0)])
def test_awake_needs_both_sequencers(tmp_path, valid, cell_valid):
    assert standby(tmp_path, awake_level=valid, cell_awake_level=cell_valid)["awake"] == 0


def test_run_that_stopped_early_prints_nothing(tmp_path):
    figures = standby(tmp_path, edit=lambda text: text.replace("tran 100n 120.3u", "tran 100n 60u"))
    for name in ("powerdown_na", "settled_na", "vdd_seq_1us_mv", "outputs_1us_mv"):
        assert name not in figures
    assert figures["awake"] == 0


def test_missing_supply_current_prints_nothing(tmp_path):
    figures = standby(tmp_path, edit=lambda text: text.replace("avg vdd#branch", "avg vmissing#branch"))
    assert "powerdown_na" not in figures
    assert "settled_na" not in figures


# ACTIVE READING
def current(tmp_path, edit=None, **params):
    return run_case(tmp_path, "known_current.sp", "current.sp", params, edit)


def test_active_current_adds_the_sequencer(tmp_path):
    figures = current(tmp_path)
    assert figures["active_ua"] == pytest.approx(9 + 1 + 0.4, rel=0.005)
    assert figures["sequencer_ua"] == pytest.approx(0.4, rel=0.01)


def test_active_current_follows_each_current(tmp_path):
    figures = current(tmp_path, i_macro="4u", i_cells="1.5u", i_pin="2u")
    assert figures["active_ua"] == pytest.approx(4 + 2 + 1.5, rel=0.005)
    assert figures["sequencer_ua"] == pytest.approx(1.5, rel=0.01)


@pytest.mark.parametrize("valid, cell_valid", [(0, 1.2), (1.2, 0)])
def test_active_current_needs_both_sequencers_valid(tmp_path, valid, cell_valid):
    figures = current(tmp_path, valid_level=valid, cell_valid_level=cell_valid)
    assert "active_ua" not in figures


def test_active_run_that_stopped_early_prints_nothing(tmp_path):
    figures = current(tmp_path, edit=lambda text: text.replace("tran 10n 25u 0 1n", "tran 10n 20u 0 1n"))
    assert "active_ua" not in figures


def test_missing_sequencer_current_prints_nothing(tmp_path):
    figures = current(tmp_path, edit=lambda text: text.replace("avg vcells#branch", "avg vmissing#branch"))
    assert "active_ua" not in figures
