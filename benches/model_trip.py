import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from wur_model import dbm_to_nw, nw_to_dbm  # noqa: E402

HIGH_DBM = -40.0
LOW_DBM = -46.0


def input_margin_mv(out1_swing_mv, stage1_gain):
    """Input-referred margin at the decision from stage 1's output swing since rst2 fell.

    Stage 1 inverts, so a level above the threshold moves out1p - out1n down."""
    if not (math.isfinite(out1_swing_mv) and math.isfinite(stage1_gain)) or stage1_gain <= 0:
        raise ValueError(f"stage-1 swing {out1_swing_mv!r} mV or gain {stage1_gain!r} is not usable")
    return -out1_swing_mv / stage1_gain


def square_law_trip_dbm(margin_high_mv, margin_low_mv, high_dbm=HIGH_DBM, low_dbm=LOW_DBM):
    """Power at which the margin crosses zero, on a straight line in power through two runs.

    Square law makes the detector level, and so the margin, linear in input power."""
    if not all(math.isfinite(value) for value in (margin_high_mv, margin_low_mv, high_dbm, low_dbm)):
        raise ValueError("a margin or power is not a finite number")
    if high_dbm <= low_dbm:
        raise ValueError(f"the high run ({high_dbm} dBm) must be above the low run ({low_dbm} dBm)")
    high_nw, low_nw = dbm_to_nw(high_dbm), dbm_to_nw(low_dbm)
    slope = (margin_high_mv - margin_low_mv) / (high_nw - low_nw)
    if slope <= 0:
        raise ValueError(f"the margin does not grow with power ({margin_low_mv:.4g} mV at {low_dbm} dBm, "
                         f"{margin_high_mv:.4g} mV at {high_dbm} dBm)")
    trip_nw = high_nw - margin_high_mv / slope
    if trip_nw <= 0:
        raise ValueError(f"the margins put the trip at {trip_nw:.4g} nW")
    return nw_to_dbm(trip_nw)
