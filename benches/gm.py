#!/usr/bin/env python3
"""Flatness of the input-stage gm(Vcm) curves that benches/gm.sp writes."""
import math
import os
import sys

DATA_FILE = "gm.dat"
COLUMNS = ("Vin", "V(IN)", "V(SENSE)", "Idiff pushed", "Idiff pulled",
           "Vdiff pushed", "Vdiff pulled", "|gm| at 5 MHz")

# the ends of the sweep must put the pins' common mode this close to the rails
RAIL_TOLERANCE = 0.005


class CurveError(Exception):
    pass


class Point:
    def __init__(self, setting, pin_in, pin_sense, idiff_up, idiff_down, vdiff_up,
                 vdiff_down, gm_high):
        self.setting = setting
        self.pin_in = pin_in
        self.pin_sense = pin_sense
        self.idiff_up = idiff_up
        self.idiff_down = idiff_down
        self.vdiff_up = vdiff_up
        self.vdiff_down = vdiff_down
        self.gm_high = gm_high

    @property
    def gm_low(self):
        return (self.idiff_up - self.idiff_down) / (self.vdiff_up - self.vdiff_down) * 1e6

    @property
    def common_mode(self):
        return (self.pin_in + self.pin_sense) / 2

    @property
    def pin_error(self):
        return self.pin_in - self.pin_sense


def read_curve(path):
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1)
                     if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise CurveError(f"{path} holds {len(lines)} points")

    curve = []
    for number, fields in lines:
        if len(fields) != len(COLUMNS):
            raise CurveError(f"{path} line {number}: expected {len(COLUMNS)} fields "
                             f"({', '.join(COLUMNS)}), got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path} line {number}: not finite")
        point = Point(*values)
        if point.vdiff_up == point.vdiff_down:
            raise CurveError(f"{path} line {number}: the current step left the pins' "
                             f"difference unchanged")
        curve.append(point)

    if any(later.setting <= earlier.setting for earlier, later in zip(curve, curve[1:])):
        raise CurveError(f"{path}: Vin does not rise steadily")
    return curve


def check_span(curve, supply):
    # An aborted sweep leaves a short file, and an output that stops short of a rail
    # leaves the pins apart there, so the pins' common mode must reach both rails.
    low, high = curve[0].common_mode, curve[-1].common_mode
    if abs(low) > RAIL_TOLERANCE or abs(high - supply) > RAIL_TOLERANCE:
        raise CurveError(f"pin common mode covers {low:g} V to {high:g} V, "
                         f"not 0 V to {supply:g} V")


def flatness(values, label):
    mean = sum(values) / len(values)
    if mean <= 0:
        raise CurveError(f"mean {label} {mean:g} uS is not positive")
    deviation = max(abs(value - mean) for value in values) / mean * 100
    return deviation, mean


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        supply = os.environ.get("SIGNOFF_VDD")
        if not supply:
            raise CurveError("SIGNOFF_VDD is not set, so the span cannot be checked")
        curve = read_curve(os.path.join(folder, DATA_FILE))
        check_span(curve, float(supply))
        deviation, mean = flatness([point.gm_low for point in curve], "gm at DC")
        deviation_5mhz, mean_5mhz = flatness([point.gm_high for point in curve],
                                             "|gm| at 5 MHz")
        pin_error = max(abs(point.pin_error) for point in curve) * 1e3
    except (CurveError, ValueError) as error:
        print(f"gm.py: {error}", file=sys.stderr)
        return 1
    print(f"deviation_pct = {deviation:.4f}")
    print(f"gm_mean_us = {mean:.4f}")
    print(f"deviation_5mhz_pct = {deviation_5mhz:.4f}")
    print(f"gm_5mhz_mean_us = {mean_5mhz:.4f}")
    print(f"pin_error_mv = {pin_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
