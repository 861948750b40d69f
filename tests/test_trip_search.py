import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "known_trip.sp"
SEARCH = ROOT / "benches" / "trip_search.inc"


def run_case(tmp_path, trip_true, polarity=1, search=None, scale=100, start="0"):
    """Runs the known-trip deck with the search inlined, as signoff inlines $ROOT includes."""
    deck = CASE.read_text()
    deck = deck.replace(".param trip_true=0.37m polarity=1 scale=100",
                        f".param trip_true={trip_true} polarity={polarity} scale={scale}")
    deck = deck.replace("let search_start = 0", f"let search_start = {start}")
    deck = deck.replace(".include $ROOT/benches/trip_search.inc", (search or SEARCH.read_text()))
    (tmp_path / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    found = re.findall(r"^trip_mv = (\S+)$", result.stdout, re.M)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    return (float(found[0]) if found else None), errors


@pytest.mark.parametrize("trip_mv", [0.37, -0.52, 1.2, 0.004])
def test_known_trip_within_10_uv(tmp_path, trip_mv):
    found, errors = run_case(tmp_path, f"{trip_mv}m")
    assert not errors
    assert found == pytest.approx(trip_mv, abs=0.010)


def test_inverted_comparator_does_not_find_the_trip(tmp_path):
    found, _ = run_case(tmp_path, "0.37m", polarity=-1)
    assert found is not None and abs(found - 0.37) > 1.0


def test_missing_output_node_is_an_error(tmp_path):
    found, errors = run_case(tmp_path, "0.37m", search=SEARCH.read_text().replace("v(dout)", "v(dout_missing)"))
    assert errors


@pytest.mark.parametrize("scale", [50, 200])
def test_plate_is_referred_by_the_capacitor_ratio(tmp_path, scale):
    found, errors = run_case(tmp_path, "0.37m", scale=scale)
    assert not errors
    assert found == pytest.approx(0.37, abs=0.010)


def test_missing_plate_is_an_error(tmp_path):
    found, errors = run_case(tmp_path, "0.37m", search=SEARCH.read_text().replace("xinj_p", "xinj_missing"))
    assert errors


def test_search_is_centred_on_its_start(tmp_path):
    # 2.5 mV is beyond the 1.77 mV that the steps add up to, so only a start of 1.6 mV reaches it
    found, errors = run_case(tmp_path, "2.5m", start="1.6m")
    assert not errors
    assert found == pytest.approx(2.5, abs=0.010)
    found, _ = run_case(tmp_path, "2.5m")
    assert found < 1.8
