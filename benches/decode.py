#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

SAMPLE_DELAY = 0.45e-6   # dout is read this long after each rising clock edge
SETTLE_AFTER_EDGE = 0.75e-6
SETTLE_BEFORE_EDGE = 0.25e-6


class DecodeError(Exception):
    pass


def read_trace(path, names=("en", "clk", "valid", "dout")):
    """Reads a wrdata file with one time scale and the named columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DecodeError(f"{path}: {error.strerror}") from error
    if not header or header[0] != "time":
        raise DecodeError(f"{path}: no 'time' header")
    for name in names:
        if name not in header:
            raise DecodeError(f"{path}: column {name} missing")
    if len(rows) < 2:
        raise DecodeError(f"{path}: fewer than two rows")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError as error:
        raise DecodeError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise DecodeError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise DecodeError(f"{path}: time is not increasing or a value is not finite")
    return {name: data[:, header.index(name)] for name in header}


def rising_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def decisions(trace):
    """Returns (t_en, t_valid, list of (edge time, value or None)) read from the trace."""
    time = trace["time"]
    high = float(np.max(trace["en"]))
    if high <= 0.5:
        raise DecodeError("en never rises")
    half = high / 2
    en_edges = rising_edges(time, trace["en"], half)
    if en_edges.size == 0:
        raise DecodeError("en never rises")
    t_en = en_edges[0]
    valid_edges = rising_edges(time, trace["valid"], half)
    if valid_edges.size == 0:
        return t_en, None, []
    t_valid = valid_edges[0]
    result = []
    for edge in rising_edges(time, trace["clk"], half):
        sample = edge + SAMPLE_DELAY
        if edge <= t_valid or sample > time[-1]:
            continue
        level = float(np.interp(sample, time, trace["dout"]))
        if level > 0.9 * high:
            result.append((edge, 1))
        elif level < 0.1 * high:
            result.append((edge, 0))
        else:
            result.append((edge, None))
    return t_en, t_valid, result


def expected_bit(t, bits, start, bit_time):
    if t < start:
        return 0
    index = int(math.floor((t - start) / bit_time))
    return int(bits[index]) if index < len(bits) else None


def bit_errors(made, bits, start, bit_time):
    """Counts bits whose decision nearest the bit centre is wrong or missing."""
    errors = 0
    for index, bit in enumerate(bits):
        centre = start + (index + 0.5) * bit_time
        near = [(abs(edge - centre), value) for edge, value in made if abs(edge - centre) <= 0.5e-6]
        if not near or min(near)[1] != int(bit):
            errors += 1
    return errors


def wakeup(t_en, made, bits, start, bit_time):
    """Time from en to the first judged decision after which every judged decision is right."""
    judged = []
    for edge, value in made:
        into = (edge - start) % bit_time if edge >= start else bit_time / 2
        if edge >= start + len(bits) * bit_time:
            continue
        if into < SETTLE_AFTER_EDGE or into > bit_time - SETTLE_BEFORE_EDGE:
            continue
        judged.append((edge, value == expected_bit(edge, bits, start, bit_time)))
    first = None
    for edge, right in judged:
        if not right:
            first = None
        elif first is None:
            first = edge
    if first is None:
        raise DecodeError("no decision after which every decision is right")
    return first - t_en


def main(argv):
    parser = argparse.ArgumentParser(description="bit errors and wake-up time of a chain run")
    parser.add_argument("trace", help="wrdata file with en, clk, valid and dout")
    parser.add_argument("bits", help="sent bits, first first, e.g. 0101")
    parser.add_argument("start_us", type=float, help="start of the first bit")
    parser.add_argument("--bit-us", type=float, default=4.0)
    args = parser.parse_args(argv[1:])
    if not args.bits or set(args.bits) - {"0", "1"}:
        parser.error("bits must be a string of 0 and 1")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.trace)
    start, bit_time = args.start_us * 1e-6, args.bit_us * 1e-6
    try:
        t_en, t_valid, made = decisions(read_trace(path))
        if t_valid is None:
            print(f"bit_errors = {len(args.bits)}")
            raise DecodeError("valid never rises")
        print(f"bit_errors = {bit_errors(made, args.bits, start, bit_time)}")
        print(f"wakeup_us = {wakeup(t_en, made, args.bits, start, bit_time) * 1e6:.3f}")
    except DecodeError as error:
        print(f"decode.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
