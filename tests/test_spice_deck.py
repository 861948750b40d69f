import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import bench_figures  # noqa: E402
import spice_deck  # noqa: E402

CASES = ROOT / "tests" / "cases"
CHECKOUT_FILES = ["Makefile", "rtl/wur_sequencer.sv", "rtl/wur_correlator.sv", "rtl/wur_logic.sv",
                  "rtl/wur_logic_cosim.sv", "benches/logic_cosim.inc"]


# DECKS
def test_flatten_reads_project_includes_and_refuses_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".include $ROOT/benches/lmatch.inc\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    lines = spice_deck.flatten(deck, ROOT)
    assert any(line.startswith(".subckt wur_lmatch") for line in lines)
    assert f'sim_args=["{ROOT}/x.vvp"]' in lines[-1]
    deck.write_text(".include $ROOT/ip/wur_fgamp.sp\n")
    with pytest.raises(spice_deck.RunError, match="cell file"):
        spice_deck.flatten(deck, ROOT)


# LOGS
def test_ngspice_failures_void_a_run():
    assert "Timestep too small" in spice_deck.void_reason((CASES / "model" / "trip_short.log").read_text())
    assert spice_deck.void_reason((CASES / "model" / "trip.log").read_text()) is None
    # the trip searches stop and resume, which ngspice reports as an interruption
    assert spice_deck.void_reason("tran simulation interrupted\ndoAnalyses: pause requested\n") is None
    assert spice_deck.void_reason("Error: no such vector out1_diff\n") is not None
    assert spice_deck.void_reason("/tmp/x/wur_logic.vvp: Unable to open input file.\n") is not None


def test_operating_point_warning_does_not_void_a_run():
    log = "Warning: singular matrix:  check node xrx.det_p\n\nNote: Starting dynamic gmin stepping\n"
    assert spice_deck.void_reason(log) is None
    assert spice_deck.void_reason("run simulation(s) aborted\n") is not None


# CHECKOUT PATH
def copy_checkout(folder):
    for name in CHECKOUT_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def make_rtl(folder):
    return subprocess.run(["make", "--no-print-directory", "rtl"], cwd=folder, capture_output=True, text=True,
                          timeout=120)


def run_short_deck(checkout, folder):
    """Runs the short co-simulated deck of the checkout on the kit's typical models in folder."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    title, *lines = spice_deck.flatten(CASES / "cosim_short.sp", checkout)
    spice_deck.check_image_path(lines, checkout)
    header = [f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
              f".include {kit}/{spice_deck.STDCELL.removeprefix('ihp-sg13g2/')}"]
    (folder / "run.sp").write_text("\n".join([title, *header, *lines]) + "\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit}/libs.tech/ngspice/osdi/psp103.osdi\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert spice_deck.void_reason(result.stdout + result.stderr) is None
    return bench_figures.read_figures(folder / "run.log", ["valid_max", "valid_rise"])


def test_sequencer_moves_in_a_lowercase_checkout(tmp_path):
    checkout = copy_checkout(tmp_path / "checkout")
    assert str(checkout) == str(checkout).lower()
    built = make_rtl(checkout)
    assert built.returncode == 0, built.stderr
    figures = run_short_deck(checkout, tmp_path)
    # en rises at 20 ns and the clock's first rising edge is at 25 ns, 20 ns a cycle, so
    # the 14th edge is at 285 ns
    assert figures["valid_max"] > 1.1
    assert figures["valid_rise"] == pytest.approx(285e-9, abs=3e-9)


def test_checkout_with_capitals_stops_before_any_run(tmp_path):
    checkout = copy_checkout(tmp_path / "CapsCheckout")
    built = make_rtl(checkout)
    assert built.returncode != 0
    assert "capital letters" in built.stderr and str(checkout) in built.stderr
    assert not (checkout / "build" / "rtl" / "wur_logic.vvp").exists()
    with pytest.raises(spice_deck.RunError, match="capital letters"):
        run_short_deck(checkout, tmp_path)
    assert not (tmp_path / "run.log").exists()


def test_image_path_check_passes_a_deck_without_cosim():
    spice_deck.check_image_path([".model m d_cosim sim_args=[\"/a/B.vvp\"]"], "/lower/case")
    spice_deck.check_image_path(["vdd vdd 0 1.2"], "/Upper/Case")
    with pytest.raises(spice_deck.RunError):
        spice_deck.check_image_path([".model m d_cosim sim_args=[\"/Upper/Case/b.vvp\"]"], "/Upper/Case")
