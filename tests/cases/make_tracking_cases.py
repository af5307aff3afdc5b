#!/usr/bin/env python3
"""Synthetic tracking.dat files for tests/test_tracking.py, in the columns that benches/tracking.sp writes."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
STAMP = "# written by make_tracking_cases.py in this folder"

SUPPLY = 1.0
STEP = 0.01
PLATEAU = 20e-6
SHIFT = 0.5
GM_PER_CURRENT_N = 10.0
GM_PER_CURRENT_P = 12.0
VDIFF_PUSHED = -1.2e-3
VDIFF_PULLED = 0.8e-3


def ramp(value, start, stop):
    """0 below start, PLATEAU above stop, linear between."""
    if value <= start:
        return 0.0
    if value >= stop:
        return PLATEAU
    return PLATEAU * (value - start) / (stop - start)


# The n tail rises from 0.5 V to 0.7 V and the p tail falls from 0.5 V to 0.2 V, so the
# 3/8 edges are 0.575 V and 0.3875 V in Vcm, X is 0.3125 V, and the shift of 0.5 V leaves
# an error of +187.5 mV. The replica reads X as 0.35 V.
def point(value, tail_n=None, tail_p=None):
    current_n = ramp(value, 0.5, 0.7) if tail_n is None else tail_n
    current_p = PLATEAU - ramp(value, 0.2, 0.5) if tail_p is None else tail_p
    gm_n = GM_PER_CURRENT_N * current_n / 2
    gm_p = GM_PER_CURRENT_P * current_p / 2
    gate = value + SHIFT
    return [value, value, value, current_n, current_p, gate, gate - 0.2,
            0.9, 0.55, 0.8, 0.55, 0.1 * value, SUPPLY - 0.05,
            gm_n * VDIFF_PUSHED, gm_n * VDIFF_PULLED, gm_p * VDIFF_PUSHED, gm_p * VDIFF_PULLED,
            VDIFF_PUSHED, VDIFF_PULLED]


def settings():
    count = round(SUPPLY / STEP) + 1
    return [index * STEP for index in range(count)]


def ramps():
    return [point(value) for value in settings()]


def changed(points, index, column, value):
    points[index][column] = value
    return points


CASES = {
    "ramps": ramps(),
    # the n tail already on at 0 V, so its transition lies outside the sweep
    "n_outside": [point(value, tail_n=PLATEAU) for value in settings()],
    "short_row": ramps()[:40] + [ramps()[40][:18]] + ramps()[41:],
    "nan": changed(ramps(), 30, 4, float("nan")),
    "negative": changed(ramps(), 10, 3, -2e-6),
    "unmoved": changed(ramps(), 5, 18, VDIFF_PUSHED),
    "span": ramps()[:-5],
}


def write(name, points):
    lines = [STAMP]
    for values in points:
        lines.append(" ".join("nan" if value != value else f"{value:.9e}" for value in values))
    (HERE / f"tracking_{name}.dat").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    for name, points in CASES.items():
        write(name, points)
