#!/usr/bin/env python3
"""Synthetic gm.dat files for tests/test_gm.py, in the columns that benches/gm.sp writes."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
STAMP = "# written by make_gm_cases.py in this folder"

# The pins' difference moves unequally in the two sweeps and both carry the same offset
# current, so a reading of one sweep alone misses gm by about 20 uS.
VDIFF_PUSHED = -1.9e-3
VDIFF_PULLED = 2.1e-3
OFFSET_CURRENT = 4e-8


def flat(count, spacing=0.025):
    return [[index * spacing, index * spacing, index * spacing, 100, 100]
            for index in range(count)]


def changed(points, changes):
    for index, column, value in changes:
        points[index][column] = value
    return points


def quarters():
    return [[value, value, value, 100, 100] for value in (0, 0.825, 1.65, 2.475, 3.3)]


# points as (Vin, V(IN), V(SENSE), gm at DC, |gm| at 5 MHz)
CASES = {
    # one 130 uS point at DC, one 50 uS point at 5 MHz, SENSE 2 mV above IN once
    "bump": changed(flat(10), [(2, 4, 50), (3, 2, 0.077), (5, 3, 130)]),
    "low_first": changed(flat(11), [(0, 3, 70), (0, 4, 90), (1, 2, 0.021), (9, 2, 0.226),
                                    (10, 3, 115), (10, 4, 130)]),
    "low_last": changed(flat(11), [(0, 3, 115), (0, 4, 130), (1, 2, 0.026), (9, 2, 0.229),
                                   (10, 3, 70), (10, 4, 90)]),
    "high_first": changed(flat(11), [(0, 3, 130), (0, 4, 115), (10, 3, 90), (10, 4, 70)]),
    "high_last": changed(flat(11), [(0, 3, 90), (0, 4, 70), (10, 3, 130), (10, 4, 115)]),
    "span": changed(quarters(), [(0, 2, 0.008), (4, 2, 3.292)]),
    "short": quarters()[:4],
    "apart_low": changed(quarters(), [(0, 2, 0.012)]),
    "apart_high": changed(quarters(), [(4, 2, 3.288)]),
    "repeat": flat(2) + flat(3)[1:],
    "negative": changed(flat(3), [(index, 3, -100) for index in range(3)]),
}


def number(value):
    return f"{value: .8e}"


def row(setting, pin_in, pin_sense, gm_low, gm_high):
    pushed = OFFSET_CURRENT + gm_low * 1e-6 * VDIFF_PUSHED
    pulled = OFFSET_CURRENT + gm_low * 1e-6 * VDIFF_PULLED
    values = (setting, pin_in, pin_sense, pushed, pulled, VDIFF_PUSHED, VDIFF_PULLED, gm_high)
    return " ".join(number(value) for value in values)


def write(name, lines):
    (HERE / f"gm_{name}.dat").write_text("\n".join([STAMP] + lines) + "\n")


def main():
    for name, points in CASES.items():
        write(name, [row(*point) for point in points])

    # damaged copies of three flat points
    rows = [row(*point) for point in flat(3)]
    write("empty", [])
    write("seven_columns", [rows[0], " ".join(rows[1].split()[:7]), rows[2]])
    write("garbled", [rows[0], rows[1].replace("e", "x", 4), rows[2]])
    write("nan", [rows[0], " ".join(rows[1].split()[:7] + ["nan"]), rows[2]])
    unmoved = rows[1].split()
    unmoved[6] = unmoved[5]
    write("unmoved", [rows[0], " ".join(unmoved), rows[2]])


if __name__ == "__main__":
    main()
