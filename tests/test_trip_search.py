import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "known_trip.sp"
SEARCH = ROOT / "benches" / "trip_search.inc"


def run_case(tmp_path, trip_true, polarity=1, search=None):
    """Runs the known-trip deck with the search inlined, as signoff inlines $ROOT includes."""
    deck = CASE.read_text()
    deck = deck.replace(".param trip_true=0.37m polarity=1", f".param trip_true={trip_true} polarity={polarity}")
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
