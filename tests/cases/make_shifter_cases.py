#!/usr/bin/env python3
"""Synthetic shifter.dat files for tests/test_shifter.py, in the columns that benches/shifter.sp writes."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
STAMP = "# written by make_shifter_cases.py in this folder"


def frequencies(start=1e5, stop=1e9, per_decade=40):
    count = round((len(str(int(stop / start))) - 1) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def pole(corner, gain=1.0):
    return lambda frequency: gain / (1 + 1j * frequency / corner)


def zero(corner, gain=1.0):
    return lambda frequency: gain * (1 + 1j * frequency / corner)


# a pole and a zero 1.25 times above it: the gain steps down to 0.8 and stays there
def divider(corner):
    return lambda frequency: (1 + 1j * frequency / (1.25 * corner)) / (1 + 1j * frequency / corner)


# a pole at 10 MHz through the pins, a divider at 2 MHz from the follower
CASES = {
    "pole": (pole(10e6, 0.9), divider(2e6)),
    "swapped": (divider(2e6), pole(10e6, 0.9)),
    "lead": (zero(10e6), divider(2e6)),
}


def number(value):
    return f"{value: .8e}"


def row(frequency, pins, follower):
    values = (frequency, pins.real, pins.imag, follower.real, follower.imag)
    return " ".join(number(value) for value in values)


def write(name, lines):
    (HERE / f"shifter_{name}.dat").write_text("\n".join([STAMP] + lines) + "\n")


def main():
    for name, (pins, follower) in CASES.items():
        write(name, [row(frequency, pins(frequency), follower(frequency))
                     for frequency in frequencies()])

    pins, follower = CASES["pole"]
    rows = [row(frequency, pins(frequency), follower(frequency)) for frequency in frequencies()]
    write("empty", [])
    write("four_columns", rows[:3] + [" ".join(rows[3].split()[:4])] + rows[4:])
    write("garbled", rows[:3] + [rows[3].replace("e", "x", 2)] + rows[4:])
    write("nan", rows[:3] + [" ".join(rows[3].split()[:4] + ["nan"])] + rows[4:])
    write("repeat", rows[:3] + rows[2:])
    write("short", [row(frequency, pins(frequency), follower(frequency))
                    for frequency in frequencies(stop=1e6)])


if __name__ == "__main__":
    main()
