#!/usr/bin/env python3
import argparse
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import bench_figures
import wur_model
import wur_packet

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
# The long configuration includes the models one and adds detector_loaded, which CI runs only inside chain.
CONFIG = "long/devwakereceiver.toml"
LIMITS = ROOT / "signoff" / "devwakereceiver.limits.toml"
BENCHES = ["detector_loaded", "threshold", "amplifier", "noise", "offset", "drift"]
JOBS = 2


def corner_names():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def power(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"PIN '{text}' is not a number of dBm (for example PIN=-44)") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"PIN '{text}' is not a finite number of dBm")
    return value


def address(text):
    try:
        value = int(text, 0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"address '{text}' is not a number (for example 0xA5A0)") from None
    if not 0 <= value < 2 ** wur_packet.BITS:
        raise argparse.ArgumentTypeError(f"address '{text}' does not fit {wur_packet.BITS} bits")
    return value


def period(text):
    value = power(text)
    if value < wur_packet.ADDRESS_US:
        raise argparse.ArgumentTypeError(f"copy period {text} us is shorter than the {wur_packet.ADDRESS_US:g} us address")
    return value


def probability(value):
    return f"below {wur_packet.RESOLVED:.0e}" if value < wur_packet.RESOLVED else f"{value:.3g}"


def from_values(path, corner):
    """Parameters of the corner from a sign-off value table, as the datasheet takes them."""
    import datasheet
    import values
    try:
        table, _ = values.read(path)
        return datasheet.corner_parameters(table, corner)
    except values.ValuesError as error:
        raise ValueError(str(error)) from None


def simulate(corner, out):
    """Fresh runs of the parameter benches at the corner, without mismatch."""
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0",
               "--out", str(out), "-j", str(JOBS)]
    log = out.parent / f"{out.name}.log"
    print(f"running {' '.join(command)} (log in {log.relative_to(ROOT)})", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ValueError(f"signoff sim returned {result.returncode}; see {log}")


def read_runs(runs, corner):
    """Figures of each bench's run at the corner itself, not at its supply or temperature variants."""
    figures = {}
    for bench in BENCHES:
        folder = runs / "spec" / bench / corner
        log = folder / ("post.log" if bench == "noise" else "run.log")
        figures[bench] = bench_figures.read_figures(log, bench_figures.bench_names(bench))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="bit error rate, trip power and packet figures of the model at one input power")
    parser.add_argument("--pin", type=power, required=True, help="input power in dBm, available from 50 ohm")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--code", type=int, default=wur_model.BENCH_CODE, help="threshold code (pin code 8)")
    parser.add_argument("--address", type=address, default=0xA5A0, help="address for the packet figures")
    parser.add_argument("--period", type=period, default=76.0, help="the transmitter's copy period in us")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--runs", type=Path, help="read an earlier signoff sim folder instead of simulating")
    source.add_argument("--values", type=Path, help="take the parameters from a sign-off value table "
                        "(spec/values.csv or doc/values/devwakereceiver.csv), as the datasheet does")
    args = parser.parse_args(argv[1:])
    corners = corner_names()
    if args.corner not in corners:
        parser.error(f"unknown corner '{args.corner}'; use one of: {' '.join(corners)}")
    if not 0 <= args.code < wur_model.CODES:
        parser.error(f"code {args.code} is not one of 0 to {wur_model.CODES - 1}")

    try:
        if args.values:
            p = from_values(args.values, args.corner)
            source = f"the value table {args.values}"
        else:
            runs = args.runs
            if runs is None:
                runs = ROOT / "build" / "signoff" / f"predict-{args.corner}"
                runs.parent.mkdir(parents=True, exist_ok=True)
                simulate(args.corner, runs)
            p = bench_figures.parameters(read_runs(runs, args.corner))
            source = f"the block benches in {runs}"
        ber = wur_model.bit_error_rate(p, args.pin, args.code)
        trip = wur_model.trip_power_dbm(p, args.code)
        bit_one, bit_zero = wur_packet.bit_errors(p, args.pin, args.code)
        misses = wur_packet.misses(p, args.pin, wur_packet.ones_of(args.address), args.code)
        wake = wur_packet.wake_over_phase(args.address, args.period)
    except ValueError as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1

    print(f"model at {args.corner}, from {source} (extracted core, other blocks schematic)")
    print(f"  detector level at -40 dBm  {p.detector_level_mv:.4g} mV")
    print(f"  threshold step             {p.step_mv:.4g} mV")
    print(f"  mean offset                {p.offset_mean_mv:.4g} mV")
    print(f"  drift                      {p.drift_mv:.4g} mV")
    print(f"  gain, bandwidth            {p.gain:.4g}, {p.bandwidth_khz:.4g} kHz (settled {p.settled:.5f})")
    print(f"  noise sigma (estimate)     {1e3 * p.noise_sigma_mv:.4g} uV")
    print(f"pin_dbm = {args.pin:g}")
    print(f"code = {args.code}")
    print(f"level_mv = {wur_model.detector_level_mv(p, args.pin):.4g}")
    print(f"bit_error_rate = {ber:.3g}" + (" (below the range of a double)" if ber == 0 else ""))
    print(f"trip_power_dbm = {trip:.3f}")

    # PACKET
    # the frozen noise is one draw a window; a bit needs both decisions of its pair
    print(f"address 0x{args.address:04X}: {wur_packet.ones_of(args.address)} ones, "
          f"{wur_packet.transitions(args.address)} transitions")
    print(f"bit_error_one = {probability(bit_one)}")
    print(f"bit_error_zero = {probability(bit_zero)}")
    for tol in wur_packet.TOLERANCES:
        print(f"legal_tol{tol} = {int(wur_packet.legal(args.address, tol))}")
        print(f"address_miss_tol{tol} = {probability(misses[tol])}")
        print(f"false_match_tol{tol} = {wur_packet.false_match_per_window(tol):.3g}")
    print(f"copy period {args.period:g} us against {wur_packet.WINDOW_US:g} us windows every "
          f"{wur_packet.WINDOW_PERIOD_US:g} us, over the transmitter's phase")
    print(f"wake_worst_windows = {wake.worst:g}")
    print(f"wake_mean_windows = {wake.mean:.3g}")
    print(f"wake_never_share = {wake.never:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
