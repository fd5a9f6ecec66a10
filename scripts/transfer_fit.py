#!/usr/bin/env python3
"""Gain and linearity of the transfer bench: a least-squares line through OUT against the drop.

Reads the lines 'drop_K = number' and 'out_K = number' (K = 0, 1, ...) that the transfer
deck's measures print into run.log, and prints:
  gain       slope of OUT against the cell's drop (V/V)
  inl_pct    largest |residue| from the best-fit line, in % of the fitted output span
             over 0 to 50 mV (full scale = gain * 50 mV)
  out_zero_v OUT at the smallest drop, out_fs_v OUT at the largest drop (as measured)
Any missing, repeated or unparsed value, fewer than three points, or a flat input is an
error (exit 1): a measurement that can't be made is never a pass.
"""

import math
import os
import re
import sys

FULL_SCALE_DROP = 0.050  # V at the input: the specification's 0 to 50 mV


def read_points(text):
    """{K: (drop, out)} from the log text; raises ValueError on anything missing or garbled."""
    found = {"drop": {}, "out": {}}
    for line in text.splitlines():
        match = re.match(r"\s*(drop|out)_(\d+)\s*=\s*(\S+)", line)
        if not match:
            continue
        kind, index, word = match[1], int(match[2]), match[3]
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{kind}_{index} is not a number: {word!r}")
        if not math.isfinite(value):
            raise ValueError(f"{kind}_{index} is not finite")
        if index in found[kind]:
            raise ValueError(f"{kind}_{index} is printed twice")
        found[kind][index] = value
    if set(found["drop"]) != set(found["out"]):
        raise ValueError(f"drops {sorted(found['drop'])} and outputs {sorted(found['out'])} do not pair up")
    if len(found["drop"]) < 3:
        raise ValueError(f"only {len(found['drop'])} points; a line needs at least 3")
    return {index: (found["drop"][index], found["out"][index]) for index in sorted(found["drop"])}


def fit(points):
    """(gain, intercept, inl_pct) of the least-squares line through the (drop, out) points."""
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    n = len(xs)
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx <= 0:
        raise ValueError("every drop is the same: no slope can be fitted")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / sxx
    intercept = mean_y - gain * mean_x
    span = abs(gain) * FULL_SCALE_DROP
    if span == 0:
        raise ValueError("the fitted output span is zero")
    worst = max(abs(y - (intercept + gain * x)) for x, y in points)
    return gain, intercept, 100.0 * worst / span


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as stream:
            points = read_points(stream.read())
        gain, _, inl = fit(list(points.values()))
    except (OSError, ValueError) as error:
        print(f"transfer_fit: error: {error}", file=sys.stderr)
        return 1
    ordered = sorted(points.values())
    print(f"gain = {gain:.6g}")
    print(f"inl_pct = {inl:.6g}")
    print(f"out_zero_v = {ordered[0][1]:.6g}")
    print(f"out_fs_v = {ordered[-1][1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
