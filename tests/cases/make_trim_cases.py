#!/usr/bin/env python3
"""Synthetic trim logs for tests/test_trim.py, in the lines that benches/trim.py's deck echoes."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
STAMP = "* written by make_trim_cases.py in this folder"
NOISE = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
         "trim_flat           =  2.596080e+01",
         "trim_corner         =  3.372154e+05"]
LEVELS = ("0.3", "0.4", "0.5")
# bandwidths at code 8, at the probe code 4 and at the chosen code 6, one per level
PROFILES = ((8, ("337215", "380000", "374096")), (4, ("331000", "350000", "373000")),
            (6, ("334100", "365000", "373500")))


def even(step=0.25e-6):
    return [8e-6 + step * code for code in range(16)]


def changed(currents, changes):
    currents = list(currents)
    for code, value in changes.items():
        currents[code] = value
    return currents


def log(currents, profiles=PROFILES, levels=(LEVELS, LEVELS, LEVELS), chosen="6", extra=()):
    lines = [STAMP, *NOISE]
    lines += [f"trim: dac code {code} current {current:.6E} A"
              for code, current in enumerate(currents)]
    for (code, bandwidths), profile_levels in zip(profiles, levels):
        lines += NOISE
        lines += [f"trim: profile code {code} level {level} bandwidth {bandwidth} Hz"
                  for level, bandwidth in zip(profile_levels, bandwidths)]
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
    "no_confirm": log(even(), profiles=PROFILES[:2]),
    "bad_bandwidth": log(even(), profiles=((8, ("337215", "nan", "374096")), *PROFILES[1:])),
    "out_of_range": log(even(), chosen="16"),
    # the confirming profile read worse, so the procedure fell back to code 8
    "fallback": log(even(), chosen="8"),
    "not_confirmed": log(even(), chosen="5"),
    "code_inside": log(even()).replace("trim: profile code 4 level 0.4",
                                       "trim: profile code 5 level 0.4"),
    "levels_differ": log(even(), levels=(LEVELS, ("0.3", "0.45", "0.5"), LEVELS)),
    "wrong_order": log(even(), profiles=(PROFILES[1], PROFILES[0], PROFILES[2])),
    # the DAC bench's log: the currents alone
    "dac": log(even(), profiles=(), chosen=None),
    # a gm point whose operating point was retried, once and twice, and a garbled retry
    "retry_once": log(even(), extra=["trim: retry at Vin = 1.25 V"]),
    "retry_twice": log(even(), extra=["trim: retry at Vin = 1.25 V",
                                      "trim: retry at Vin = 2.95 V"]),
    "retry_garbled": log(even(), extra=["trim: retry at Vin = high V"]),
}


def sample(code, untrimmed, trimmed, smallest, largest, step=0.25, gain=1.5):
    currents = " ".join(f"{8 + step * index:.4f}" for index in range(16))
    return "\n".join([STAMP, "trim: profile at code 8, 28 levels from 0.3 V to 3 V, "
                       "bandwidth 331.43 to 384.54 kHz, spread 8.12 %", f"trim: DAC currents {currents} uA",
                       f"code = {code}",
                       f"untrimmed_pct = {untrimmed}", f"trimmed_pct = {trimmed}",
                       f"dac_step_min_pct = {smallest}", f"dac_step_max_pct = {largest}",
                       f"gain_step_pct = {gain}"]) + "\n"


# command.log of one seed each, as signoff keeps them
SAMPLES = {
    "good": sample(10, 7.9599, 6.4083, 2.3251, 2.6118, gain=1.7),
    "worse": sample(6, 12.5, 9.5, 2.1, 2.9, step=0.35, gain=1.3),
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
