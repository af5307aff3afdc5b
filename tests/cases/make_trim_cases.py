#!/usr/bin/env python3
"""Synthetic trim logs for tests/test_trim.py, in the lines that benches/trim.py's deck echoes."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
STAMP = "* written by make_trim_cases.py in this folder"
NOISE = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
         "trim_flat           =  2.596080e+01",
         "trim_corner         =  3.372154e+05"]


def even(step=0.25e-6):
    return [8e-6 + step * code for code in range(16)]


def changed(currents, changes):
    currents = list(currents)
    for code, value in changes.items():
        currents[code] = value
    return currents


def log(currents, runs=(("first", 8, "337215", "374096"), ("confirm", 11, "360000", "374500")),
        chosen="11", extra=()):
    lines = [STAMP, *NOISE]
    lines += [f"trim: dac code {code} current {current:.6E} A"
              for code, current in enumerate(currents)]
    lines += NOISE
    lines += [f"trim: {tag} code {code}, low {low} Hz, high {high} Hz" for tag, code, low, high in runs]
    if chosen is not None:
        lines.append(f"trim: chosen code {chosen}")
    lines += list(extra)
    return "\n".join(lines) + "\n"


def shifted(currents, first, first_shift, second, second_shift):
    currents = list(currents)
    for code in first:
        currents[code] += first_shift
    for code in second:
        currents[code] += second_shift
    return currents


CASES = {
    # 0.25 uA a code on 10 uA at code 8: every step 2.5 %
    "even": log(even()),
    # a 0.5 % step early (code 3 to 4) and a 4.5 % step late (code 12 to 13), then the reverse
    "low_first": log(shifted(even(), range(0, 4), 0.2e-6, range(13, 16), 0.2e-6)),
    "low_last": log(shifted(even(), range(0, 3), -0.2e-6, range(13, 16), -0.2e-6)),
    # two legs swapped: code 3 (legs 1 and 4 units) above code 4 (2 units)
    "swapped": log([8e-6 + 0.25e-6 * ((code & 1) + 4 * ((code >> 1) & 1) + 2 * ((code >> 2) & 1)
                                      + 8 * ((code >> 3) & 1)) for code in range(16)]),
    "missing_code": log(even()[:15]),
    "repeated_code": log(even(), extra=["trim: dac code 4 current 9.000000E-06 A"]),
    "zero_current": log(changed(even(), {5: 0.0})),
    "garbled": log(even(), extra=["trim: chosen code eleven"]),
    "no_chosen": log(even(), chosen=None),
    "two_chosen": log(even(), extra=["trim: chosen code 12"]),
    "no_confirm": log(even(), runs=(("first", 8, "337215", "374096"),)),
    "bad_bandwidth": log(even(), runs=(("first", 8, "nan", "374096"),
                                       ("confirm", 11, "360000", "374500"))),
    "out_of_range": log(even(), chosen="16"),
}


def sample(code, untrimmed, trimmed, smallest, largest, step=0.25):
    currents = " ".join(f"{8 + step * index:.4f}" for index in range(16))
    return "\n".join([STAMP, "trim: first run at code 8, bandwidth 337.97 kHz at 0.3 V and "
                       "374.80 kHz at VDD-0.3 V", f"trim: DAC currents {currents} uA",
                       f"code = {code}",
                       f"untrimmed_pct = {untrimmed}", f"trimmed_pct = {trimmed}",
                       f"dac_step_min_pct = {smallest}", f"dac_step_max_pct = {largest}"]) + "\n"


# command.log of one seed each, as signoff keeps them
SAMPLES = {
    "good": sample(10, 7.9599, 6.4083, 2.3251, 2.6118),
    "worse": sample(6, 12.5, 9.5, 2.1, 2.9, step=0.35),
    "failed": STAMP + "\ntrim.py: ngspice reported in trim.err: Error: no convergence\n",
    "partial": "\n".join([STAMP, "code = 10", "untrimmed_pct = 7.9"]) + "\n",
    "garbled": "\n".join([STAMP, "code = 10", "untrimmed_pct = seven"]) + "\n",
    "no_currents": "\n".join(line for line in sample(10, 7.9, 6.4, 2.3, 2.6).splitlines()
                             if "DAC currents" not in line) + "\n",
}


if __name__ == "__main__":
    for name, text in CASES.items():
        (HERE / f"trim_{name}.log").write_text(text)
    for name, text in SAMPLES.items():
        (HERE / f"trim_sample_{name}.log").write_text(text)
