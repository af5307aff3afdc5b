#!/usr/bin/env python3
"""Synthetic probe data for tests/test_replica.py, on the replica bench's sweep.

The drive side is a source -A(s) v(load) behind R_O and the load side is R_L to ground, with
A(s) = A0 / ((1 + s/p1) (1 + s/p2)). The loop gain is then T = A R_L / (R_L + R_O), a
two-pole loop with a closed-form margin, while the voltage run alone reads A + R_O/R_L.
"""
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
LOAD_R = 3e3
DRIVE_R = 1e3
POLE_1 = 1e4
DRIVE = "v(xdut.xinput_core.vshift)"
LOAD = "v(xdut.xinput_core.vshift_loop)"
BRANCH = "i(v.xdut.xinput_core.vreplica_probe)"

# name: (A0, second pole); A0 R_L / (R_L + R_O) is the low-frequency loop gain
CASES = {
    "low": (1000 / 0.75, 8e6),
    "high": (1000 / 0.75, 25e6),
    "positive": (-1000 / 0.75, 8e6),
    "weak": (0.9 / 0.75, 8e6),
}


def frequencies():
    return [10 * 10 ** (step / 40) for step in range(321)]


def runs(gain_0, pole_2):
    voltage, current = [], []
    for frequency in frequencies():
        gain = gain_0 / ((1 + 1j * frequency / POLE_1) * (1 + 1j * frequency / pole_2))
        load = 1 / (1 + gain + DRIVE_R / LOAD_R)
        voltage.append((frequency, load - 1, load))
        current.append((frequency, (1 + gain) * LOAD_R / (DRIVE_R + (1 + gain) * LOAD_R)))
    return voltage, current


def number(value):
    return f"{value: .10e}"


STAMP = "# written by make_replica_cases.py in this folder"


def write(path, names, rows):
    lines = [STAMP, " frequency " + " ".join(f"{name} {name}" for name in names)]
    for frequency, *values in rows:
        fields = [number(frequency)]
        for value in values:
            fields += [number(value.real), number(value.imag)]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def main():
    for name, (gain_0, pole_2) in CASES.items():
        voltage, current = runs(gain_0, pole_2)
        write(HERE / f"replica_{name}_voltage.dat", [DRIVE, LOAD], voltage)
        write(HERE / f"replica_{name}_current.dat", [BRANCH], current)

    # damaged copies of the low case
    voltage, current = runs(*CASES["low"])
    rows = [" ".join(number(v) for v in (f, c.real, c.imag)) for f, c in current]
    head = STAMP + "\n frequency " + f"{BRANCH} {BRANCH}"
    nan = list(rows)
    nan[200] = nan[200].split()[0] + " nan " + nan[200].split()[2]
    (HERE / "replica_nan_current.dat").write_text("\n".join([head] + nan) + "\n")
    (HERE / "replica_short_current.dat").write_text("\n".join([head] + rows[:99]) + "\n")
    garbled = list(rows)
    garbled[150] = garbled[150].replace("e", "x", 1)
    (HERE / "replica_garbled_current.dat").write_text("\n".join([head] + garbled) + "\n")
    (HERE / "replica_headless_current.dat").write_text("\n".join([STAMP] + rows) + "\n")
    shifted = [" ".join([number(f * 1.01), number(c.real), number(c.imag)]) for f, c in current]
    (HERE / "replica_shifted_current.dat").write_text("\n".join([head] + shifted) + "\n")


if __name__ == "__main__":
    main()
