#!/usr/bin/env python3
"""Flatness of the input-stage gm(Vcm) curves that benches/gm.sp writes."""
import math
import os
import sys

DATA_FILE = "gm.dat"
COLUMNS = ("Vin", "V(IN)", "V(SENSE)", "gm at 10 kHz", "|gm| at 5 MHz")

# the ends of the sweep must put the pins' common mode this close to the rails
RAIL_TOLERANCE = 0.005

# The closed follower holds its pins apart by the input offset, which the offset row
# bounds at 10 mV. Pins farther apart mean that the loop has lost the output.
PIN_LIMIT = 0.015


class CurveError(Exception):
    pass


class Point:
    def __init__(self, setting, pin_in, pin_sense, gm_low, gm_high):
        self.setting = setting
        self.pin_in = pin_in
        self.pin_sense = pin_sense
        self.gm_low = gm_low
        self.gm_high = gm_high

    @property
    def common_mode(self):
        return (self.pin_in + self.pin_sense) / 2

    @property
    def pin_error(self):
        return self.pin_in - self.pin_sense


def check_point(point, where):
    # the deck leaves both gm columns at zero where an AC run gave nothing
    if point.gm_low == 0 or point.gm_high == 0:
        raise CurveError(f"{where}: no AC result")
    if point.gm_low < 0:
        raise CurveError(f"{where}: gm at 10 kHz is {point.gm_low:g} uS, not positive")
    if point.gm_high < 0:
        raise CurveError(f"{where}: |gm| at 5 MHz is {point.gm_high:g} uS")
    if abs(point.pin_error) > PIN_LIMIT:
        raise CurveError(f"{where}: the pins are {point.pin_error * 1e3:.3f} mV apart, "
                         f"so the loop has lost the output and gm is not read there")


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
        check_point(point, f"{path} line {number}, Vin = {point.setting:.4f} V")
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


def checked_curve(path, supply):
    curve = read_curve(path)
    check_span(curve, supply)
    return curve


def dc_flatness(path, supply):
    """DC gm deviation in % and mean gm in uS of one curve file."""
    try:
        supply = float(supply)
    except (TypeError, ValueError):
        raise CurveError(f"supply {supply!r} is not a number")
    if not math.isfinite(supply) or supply <= 0:
        raise CurveError(f"supply {supply:g} V is not a positive voltage")
    curve = checked_curve(path, supply)
    return flatness([point.gm_low for point in curve], "gm at 10 kHz")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        supply = os.environ.get("SIGNOFF_VDD")
        if not supply:
            raise CurveError("SIGNOFF_VDD is not set, so the span cannot be checked")
        curve = checked_curve(os.path.join(folder, DATA_FILE), float(supply))
        deviation, mean = flatness([point.gm_low for point in curve], "gm at 10 kHz")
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
