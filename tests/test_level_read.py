import sys
from pathlib import Path

import pytest
from inlined_deck import run_figure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chain_bench  # noqa: E402

CASE = ROOT / "tests" / "cases" / "known_level.sp"
READ = ROOT / "benches" / "level_read.inc"


def run_case(tmp_path, step="7m", ripple="20m", deck=None, read=None):
    """Runs the known-level deck with the reading inlined, as signoff inlines $ROOT includes."""
    text = (deck or CASE.read_text()).replace(".param step=7m ripple=20m", f".param step={step} ripple={ripple}")
    return run_figure(tmp_path, text, "level_read.inc", read or READ.read_text(), "level_mv")


@pytest.mark.parametrize("step, level_mv", [("7m", 7.0), ("3.5m", 3.5), ("-7m", -7.0)])
def test_known_step_under_ripple(tmp_path, step, level_mv):
    assert run_case(tmp_path, step=step) == pytest.approx(level_mv, rel=0.01)


def test_ripple_does_not_move_the_level(tmp_path):
    assert run_case(tmp_path, ripple="0") == pytest.approx(run_case(tmp_path, ripple="50m"), rel=0.01)


def test_swapped_nodes_read_the_opposite_sign(tmp_path):
    deck = CASE.read_text().replace("set level_p = det_p\nset level_n = det_n",
                                    "set level_p = det_n\nset level_n = det_p")
    assert run_case(tmp_path, deck=deck) == pytest.approx(-7.0, rel=0.01)


def test_missing_node_prints_nothing(tmp_path):
    assert run_case(tmp_path, deck=CASE.read_text().replace("set level_n = det_n", "set level_n = det_missing")) is None


def test_run_short_of_the_window_prints_nothing(tmp_path):
    assert run_case(tmp_path, deck=CASE.read_text().replace("tran 1n 3.1u 0 40p", "tran 1n 2.9u 0 40p")) is None


# RATIO OF THE CHAIN BENCH
def test_ratio_is_chain_over_loaded():
    assert chain_bench.level_ratio(7.92, 7.83) == pytest.approx(1.01149, rel=1e-4)
    assert chain_bench.level_ratio(7.83, 7.92) == pytest.approx(0.98864, rel=1e-4)


@pytest.mark.parametrize("chain, loaded", [(7.9, 0.0), (-7.9, 7.8), (7.9, -7.8)])
def test_ratio_refuses_a_level_that_is_not_positive(chain, loaded):
    with pytest.raises(ValueError):
        chain_bench.level_ratio(chain, loaded)


def test_chain_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert chain_bench.main(["chain_bench.py"]) == 2
    assert chain_bench.main(["chain_bench.py", "address"]) == 2
    assert chain_bench.main(["chain_bench.py", "adress"]) == 2
