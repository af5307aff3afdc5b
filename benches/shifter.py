#!/usr/bin/env python3
"""Bandwidth and lag of the shifter transfers that benches/shifter.sp writes."""
import cmath
import math
import os
import sys

DATA_FILE = "shifter.dat"
COLUMNS = ("frequency", "pins re", "pins im", "follower re", "follower im")
LAG_FREQUENCY = 8e6
GM_FREQUENCY = 5e6


class TransferError(Exception):
    pass


def read_transfers(path):
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1)
                     if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise TransferError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise TransferError(f"{path} holds {len(lines)} points")

    frequencies, pins, follower = [], [], []
    for number, fields in lines:
        if len(fields) != len(COLUMNS):
            raise TransferError(f"{path} line {number}: expected {len(COLUMNS)} fields "
                                f"({', '.join(COLUMNS)}), got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TransferError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise TransferError(f"{path} line {number}: not finite")
        frequencies.append(values[0])
        pins.append(complex(values[1], values[2]))
        follower.append(complex(values[3], values[4]))

    if frequencies[0] <= 0 or any(later <= earlier for earlier, later
                                  in zip(frequencies, frequencies[1:])):
        raise TransferError(f"{path}: the frequency does not rise steadily from above 0")
    if frequencies[0] > GM_FREQUENCY / 10 or frequencies[-1] < LAG_FREQUENCY:
        raise TransferError(f"{path}: the sweep {frequencies[0]:g} Hz to "
                            f"{frequencies[-1]:g} Hz misses the band of interest")
    return frequencies, pins, follower


def unwrapped_phase(transfer):
    phases = [math.degrees(cmath.phase(value)) for value in transfer]
    for index in range(1, len(phases)):
        phases[index] -= 360 * round((phases[index] - phases[index - 1]) / 360)
    return phases


def at_frequency(frequencies, values, target):
    # linear in log frequency between the two points around the target
    for index in range(1, len(frequencies)):
        if frequencies[index] >= target:
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            share = (math.log(target) - low) / (high - low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise TransferError(f"the sweep ends below {target:g} Hz")


def corner_frequency(frequencies, magnitudes):
    # first fall through -3 dB of the low-frequency gain, or None
    level = magnitudes[0] / math.sqrt(2)
    for index in range(1, len(frequencies)):
        if magnitudes[index] < level:
            low, high = magnitudes[index - 1], magnitudes[index]
            share = (low - level) / (low - high)
            start, stop = math.log(frequencies[index - 1]), math.log(frequencies[index])
            return math.exp(start + share * (stop - start))
    return None


def figures(frequencies, transfer, label):
    magnitudes = [abs(value) for value in transfer]
    if magnitudes[0] <= 0:
        raise TransferError(f"the {label} transfer is zero at {frequencies[0]:g} Hz")
    phases = unwrapped_phase(transfer)
    lag = phases[0] - at_frequency(frequencies, phases, LAG_FREQUENCY)
    ratio = at_frequency(frequencies, magnitudes, GM_FREQUENCY) / magnitudes[0]
    corner = corner_frequency(frequencies, magnitudes)
    lines = [f"lag_8mhz_{label}_deg = {lag:.4f}", f"ratio_5mhz_{label} = {ratio:.5f}",
             f"floor_{label} = {min(magnitudes) / magnitudes[0]:.5f}"]
    if corner is not None:
        lines.append(f"f3db_{label}_mhz = {corner / 1e6:.4f}")
    else:
        print(f"shifter.py: the {label} transfer stays above -3 dB up to "
              f"{frequencies[-1]:g} Hz", file=sys.stderr)
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        frequencies, pins, follower = read_transfers(os.path.join(folder, DATA_FILE))
        lines = figures(frequencies, pins, "pins") + figures(frequencies, follower,
                                                             "follower")
    except TransferError as error:
        print(f"shifter.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
