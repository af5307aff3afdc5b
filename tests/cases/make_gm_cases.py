#!/usr/bin/env python3
"""Synthetic gm.dat files for tests/test_gm.py, in the columns that benches/gm.sp writes."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
STAMP = "# written by make_gm_cases.py in this folder"


def flat(count, spacing=0.025):
    return [[index * spacing, index * spacing, index * spacing, 100, 100]
            for index in range(count)]


def changed(points, changes):
    for index, column, value in changes:
        points[index][column] = value
    return points


def quarters():
    return [[value, value, value, 100, 100] for value in (0, 0.825, 1.65, 2.475, 3.3)]


# points as (Vin, V(IN), V(SENSE), gm at 10 kHz, |gm| at 5 MHz)
CASES = {
    # one 130 uS point at 10 kHz, one 50 uS point at 5 MHz, SENSE 2 mV above IN once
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
    # pins 12 mV apart is an offset the loop still holds, 18 mV is a lost output
    "loop_held": changed(flat(11), [(5, 2, 0.113), (6, 2, 0.162)]),
    "loop_lost_low": changed(flat(11), [(5, 2, 0.107)]),
    "loop_lost_high": changed(flat(11), [(6, 2, 0.168)]),
    # an AC run that gave nothing leaves both gm columns at zero
    "missing": changed(flat(5), [(3, 3, 0), (3, 4, 0)]),
    "missing_high": changed(flat(5), [(3, 4, 0)]),
    "negative": changed(flat(5), [(2, 3, -100)]),
    "negative_high": changed(flat(5), [(2, 4, -100)]),
}


def number(value):
    return f"{value: .8e}"


def row(*values):
    return " ".join(number(value) for value in values)


def write(name, lines):
    (HERE / f"gm_{name}.dat").write_text("\n".join([STAMP] + lines) + "\n")


def main():
    for name, points in CASES.items():
        write(name, [row(*point) for point in points])

    # damaged copies of three flat points
    rows = [row(*point) for point in flat(3)]
    write("empty", [])
    write("four_columns", [rows[0], " ".join(rows[1].split()[:4]), rows[2]])
    write("six_columns", [rows[0], rows[1] + " " + number(100), rows[2]])
    write("garbled", [rows[0], rows[1].replace("e", "x", 4), rows[2]])
    write("nan", [rows[0], " ".join(rows[1].split()[:4] + ["nan"]), rows[2]])
    write("infinite", [rows[0], " ".join(rows[1].split()[:3] + ["inf"] + rows[1].split()[4:]),
                       rows[2]])


if __name__ == "__main__":
    main()
