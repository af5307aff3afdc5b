#!/usr/bin/env python3
"""Flatness of the input-stage gm(Vcm) curve that benches/gm.sp writes."""
import math
import os
import sys

DATA_FILE = "gm.dat"
STEP = 0.025


class CurveError(Exception):
    pass


def read_curve(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise CurveError(f"{path} holds {len(lines)} points")

    curve = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2:
            raise CurveError(f"{path} line {number}: expected Vcm and gm, got {len(fields)} fields")
        try:
            vcm, gm = float(fields[0]), float(fields[1])
        except ValueError:
            raise CurveError(f"{path} line {number}: not a number")
        if not (math.isfinite(vcm) and math.isfinite(gm)):
            raise CurveError(f"{path} line {number}: not finite")
        curve.append((vcm, gm))

    if any(later[0] <= earlier[0] for earlier, later in zip(curve, curve[1:])):
        raise CurveError(f"{path}: Vcm does not rise steadily")
    return curve


def check_span(curve, supply):
    # an aborted sweep leaves a short file, so the ends must reach both rails
    low, high = curve[0][0], curve[-1][0]
    if abs(low) > STEP / 2 or abs(high - supply) > STEP / 2:
        raise CurveError(f"sweep covers {low:g} V to {high:g} V, not 0 V to {supply:g} V")


def flatness(curve):
    values = [gm for _, gm in curve]
    mean = sum(values) / len(values)
    if mean <= 0:
        raise CurveError(f"mean gm {mean:g} uS is not positive")
    deviation = max(abs(gm - mean) for gm in values) / mean * 100
    return deviation, mean


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        curve = read_curve(os.path.join(folder, DATA_FILE))
        supply = os.environ.get("SIGNOFF_VDD")
        if supply:
            check_span(curve, float(supply))
        else:
            print("gm.py: SIGNOFF_VDD is not set, so the sweep's span was not checked",
                  file=sys.stderr)
        deviation, mean = flatness(curve)
    except (CurveError, ValueError) as error:
        print(f"gm.py: {error}", file=sys.stderr)
        return 1
    print(f"deviation_pct = {deviation:.4f}")
    print(f"gm_mean_us = {mean:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
