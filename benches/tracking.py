#!/usr/bin/env python3
"""How closely the level shift follows X, from the tail currents and voltages that benches/tracking.sp writes."""
import argparse
import json
import math
import os
import sys
from pathlib import Path

import spicerun

DATA_FILE = "tracking.dat"
RESULT_FILE = "tracking.json"
COLUMNS = ("Vin", "V(IN)", "V(SENSE)", "I tail n", "I tail p", "V p gates", "V followers",
           "V(REP_P)", "V(REP_N)", "V(REP_B)", "V(REP_F)", "V(TAIL_N)", "V(TAIL_P)",
           "Idiff n pushed", "Idiff n pulled", "Idiff p pushed", "Idiff p pulled",
           "Vdiff pushed", "Vdiff pulled")

# The replica devices run at 1.875 uA against 5 uA of their tail copies, which is where a
# pair's tail current has fallen to 3/8 of its plateau, so X is read at that fraction.
REPLICA_FRACTION = 0.375
MIDPOINT = 0.5
WIDTH_LOW, WIDTH_HIGH = 0.1, 0.9

# the ends of the sweep must put the pins' common mode this close to the rails
RAIL_TOLERANCE = 0.005
# a tail current further below zero than this is a broken reading, not leakage
NEGATIVE_CURRENT = -1e-9

CORNER_ORDER = ("tt", "ss_cold", "ff_hot", "sf", "fs")


class TrackingError(Exception):
    pass


class Point:
    def __init__(self, values):
        (self.setting, self.pin_in, self.pin_sense, self.tail_n_current,
         self.tail_p_current, self.gate_p, self.follow, self.rep_p, self.rep_n, self.rep_b,
         self.rep_f, self.tail_n, self.tail_p, self.idiff_n_up, self.idiff_n_down,
         self.idiff_p_up, self.idiff_p_down, self.vdiff_up, self.vdiff_down) = values

    @property
    def common_mode(self):
        return (self.pin_in + self.pin_sense) / 2

    @property
    def shift(self):
        return self.gate_p - self.common_mode

    @property
    def gm_n(self):
        return (self.idiff_n_up - self.idiff_n_down) / (self.vdiff_up - self.vdiff_down)

    @property
    def gm_p(self):
        return (self.idiff_p_up - self.idiff_p_down) / (self.vdiff_up - self.vdiff_down)


# sweep file

def read_sweep(path):
    lines = spicerun.read_lines(path, TrackingError, comments=True)
    if len(lines) < 3:
        raise TrackingError(f"{path} holds {len(lines)} points")

    sweep = []
    for number, fields in lines:
        if len(fields) != len(COLUMNS):
            raise TrackingError(f"{path} line {number}: expected {len(COLUMNS)} fields, "
                                f"got {len(fields)}")
        point = Point(spicerun.parse_row(path, number, fields, TrackingError))
        if point.vdiff_up == point.vdiff_down:
            raise TrackingError(f"{path} line {number}: the current step left the pins' "
                                f"difference unchanged")
        if min(point.tail_n_current, point.tail_p_current) < NEGATIVE_CURRENT:
            raise TrackingError(f"{path} line {number}: a tail current is negative")
        sweep.append(point)

    if any(later.setting <= earlier.setting for earlier, later in zip(sweep, sweep[1:])):
        raise TrackingError(f"{path}: Vin does not rise steadily")
    return sweep


def check_span(sweep, supply):
    low, high = sweep[0].common_mode, sweep[-1].common_mode
    if abs(low) > RAIL_TOLERANCE or abs(high - supply) > RAIL_TOLERANCE:
        raise TrackingError(f"pin common mode covers {low:g} V to {high:g} V, "
                            f"not 0 V to {supply:g} V")


# transition edges

def crossing(values, level, from_top=False):
    """Fractional index where values first reach level, scanning from the start or the end."""
    order = range(len(values) - 1, -1, -1) if from_top else range(len(values))
    previous = None
    for index in order:
        if values[index] >= level:
            if previous is None:
                raise TrackingError("the current is already above the edge level at the "
                                    "end of the sweep, so the transition lies outside it")
            fraction = (level - values[previous]) / (values[index] - values[previous])
            return previous + fraction * (index - previous)
        previous = index
    raise TrackingError("the current never reaches the edge level")


def at(values, position):
    low = min(int(math.floor(position)), len(values) - 2)
    fraction = position - low
    return values[low] + fraction * (values[low + 1] - values[low])


def edges(sweep, fraction):
    """n edge in Vcm, p edge in gate voltage and in Vcm, and the shift at the n edge."""
    common_mode = [point.common_mode for point in sweep]
    tail_n = [point.tail_n_current for point in sweep]
    tail_p = [point.tail_p_current for point in sweep]
    n_position = crossing(tail_n, fraction * max(tail_n))
    p_position = crossing(tail_p, fraction * max(tail_p), from_top=True)
    return {
        "n_position": n_position,
        "p_position": p_position,
        "n_edge": at(common_mode, n_position),
        "p_edge": at(common_mode, p_position),
        "p_edge_gate": at([point.gate_p for point in sweep], p_position),
        "shift": at([point.shift for point in sweep], n_position),
    }


def transition_widths(sweep):
    common_mode = [point.common_mode for point in sweep]
    tail_n = [point.tail_n_current for point in sweep]
    tail_p = [point.tail_p_current for point in sweep]
    n_low = at(common_mode, crossing(tail_n, WIDTH_LOW * max(tail_n)))
    n_high = at(common_mode, crossing(tail_n, WIDTH_HIGH * max(tail_n)))
    p_low = at(common_mode, crossing(tail_p, WIDTH_LOW * max(tail_p), from_top=True))
    p_high = at(common_mode, crossing(tail_p, WIDTH_HIGH * max(tail_p), from_top=True))
    return n_high - n_low, p_low - p_high


# gm

def gm_per_current(sweep, position, pair, fraction=None):
    """gm/Id of one pair device, at a fractional index, or on the plateau for no fraction."""
    currents = [getattr(point, f"tail_{pair}_current") for point in sweep]
    gm = [getattr(point, f"gm_{pair}") for point in sweep]
    if fraction is None:
        index = currents.index(max(currents))
        return gm[index] / (currents[index] / 2)
    return at(gm, position) / (fraction * max(currents) / 2)


def flatness(values):
    mean = sum(values) / len(values)
    if mean <= 0:
        raise TrackingError(f"mean gm {mean:g} S is not positive")
    return max(abs(value - mean) for value in values) / mean * 100


def square_law(sweep):
    """gm of both pairs as the square law scales it from each plateau with the tail current."""
    estimate = []
    plateaus = {}
    for pair in "np":
        currents = [getattr(point, f"tail_{pair}_current") for point in sweep]
        index = currents.index(max(currents))
        plateaus[pair] = (getattr(sweep[index], f"gm_{pair}"), currents[index])
    for point in sweep:
        total = 0
        for pair, (gm, current) in plateaus.items():
            share = max(getattr(point, f"tail_{pair}_current"), 0) / current
            total += gm * math.sqrt(share)
        estimate.append(total)
    return estimate


# figures

def measure(sweep, supply):
    replica = edges(sweep, REPLICA_FRACTION)
    middle = edges(sweep, MIDPOINT)
    n_position = replica["n_position"]

    x = replica["p_edge_gate"] - replica["n_edge"]
    x_replica = at([point.rep_p - point.rep_n for point in sweep], n_position)
    across_rs = at([point.gate_p - point.follow for point in sweep], n_position)
    across_rr = at([point.rep_b - point.rep_f for point in sweep], n_position)
    if across_rr <= 0:
        raise TrackingError(f"R_R carries {across_rr:g} V, so the replica is off")
    follower = at([point.follow - point.common_mode for point in sweep], n_position)
    follower_copy = at([point.rep_f - point.rep_n for point in sweep], n_position)
    buffer_offset = at([point.rep_b - point.rep_p for point in sweep], n_position)
    x_middle = middle["p_edge_gate"] - middle["n_edge"]
    width_n, width_p = transition_widths(sweep)
    total = [point.gm_n + point.gm_p for point in sweep]
    mean = sum(total) / len(total)
    highest = max(range(len(total)), key=lambda index: total[index])
    lowest = min(range(len(total)), key=lambda index: total[index])

    return {
        "n_edge_v": replica["n_edge"],
        "p_edge_v": replica["p_edge"],
        "p_edge_gate_v": replica["p_edge_gate"],
        "x_v": x,
        "shift_v": replica["shift"],
        "x_replica_v": x_replica,
        "error_mv": (replica["shift"] - x) * 1e3,
        "replica_error_mv": (x_replica - x) * 1e3,
        "shifter_error_mv": (replica["shift"] - x_replica) * 1e3,
        "error_mid_mv": (middle["shift"] - x_middle) * 1e3,
        "ratio_effective": across_rs / across_rr,
        "r_r_v": across_rr,
        "follower_mismatch_mv": (follower - follower_copy) * 1e3,
        "buffer_offset_mv": buffer_offset * 1e3,
        "width_n_mv": width_n * 1e3,
        "width_p_mv": width_p * 1e3,
        "tail_n_vds_mv": at([point.tail_n for point in sweep], n_position) * 1e3,
        "tail_p_vsd_mv": (supply - at([point.tail_p for point in sweep],
                                      replica["p_position"])) * 1e3,
        "gmid_n_plateau": gm_per_current(sweep, None, "n"),
        "gmid_p_plateau": gm_per_current(sweep, None, "p"),
        "gmid_n_edge": gm_per_current(sweep, n_position, "n", REPLICA_FRACTION),
        "gmid_p_edge": gm_per_current(sweep, replica["p_position"], "p", REPLICA_FRACTION),
        "gmid_n_low": gm_per_current(sweep, crossing(
            [point.tail_n_current for point in sweep],
            WIDTH_LOW * max(point.tail_n_current for point in sweep)), "n", WIDTH_LOW),
        "gmid_p_low": gm_per_current(sweep, crossing(
            [point.tail_p_current for point in sweep],
            WIDTH_LOW * max(point.tail_p_current for point in sweep), from_top=True),
            "p", WIDTH_LOW),
        "gm_mean_us": sum(total) / len(total) * 1e6,
        "deviation_pct": flatness(total),
        "bump_pct": (total[highest] - mean) / mean * 100,
        "bump_v": sweep[highest].common_mode,
        "dip_pct": (total[lowest] - mean) / mean * 100,
        "dip_v": sweep[lowest].common_mode,
        "squarelaw_deviation_pct": flatness(square_law(sweep)),
    }


def run_post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise TrackingError("SIGNOFF_VDD is not set, so the span cannot be checked")
    sweep = read_sweep(folder / DATA_FILE)
    check_span(sweep, float(supply))
    figures = measure(sweep, float(supply))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    where = {key: os.environ.get(f"SIGNOFF_{key.upper()}", "")
             for key in ("corner", "process", "vdd", "temp")}
    (folder / RESULT_FILE).write_text(json.dumps({"where": where, "figures": figures},
                                                 indent=1) + "\n")


# table over the runs

def read_results(folder, expected):
    paths = sorted(Path(folder).glob(f"spec/tracking/*/{RESULT_FILE}"))
    if len(paths) != expected:
        raise TrackingError(f"{folder} holds {len(paths)} tracking results, "
                            f"expected {expected}")
    results = []
    for path in paths:
        try:
            record = json.loads(path.read_text())
            where = record["where"]
            figures = record["figures"]
            corner, vdd = where["corner"], float(where["vdd"])
            temp = float(where["temp"])
            values = {name: float(figures[name]) for name in TABLE_FIGURES}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise TrackingError(f"{path}: unreadable result ({error})")
        results.append({"corner": corner, "process": where.get("process", ""),
                        "vdd": vdd, "temp": temp, **values})
    rank = {name: index for index, name in enumerate(CORNER_ORDER)}
    results.sort(key=lambda row: (rank.get(row["corner"], len(rank)), row["corner"], row["vdd"]))
    return results


TABLE_FIGURES = ("x_v", "shift_v", "x_replica_v", "error_mv", "replica_error_mv",
                 "shifter_error_mv", "error_mid_mv", "ratio_effective", "n_edge_v", "r_r_v", "follower_mismatch_mv", "buffer_offset_mv",
                 "width_n_mv", "width_p_mv", "tail_n_vds_mv", "tail_p_vsd_mv",
                 "gmid_n_plateau", "gmid_n_edge", "gmid_n_low", "gmid_p_plateau",
                 "gmid_p_edge", "gmid_p_low", "deviation_pct", "squarelaw_deviation_pct",
                 "bump_pct", "bump_v", "dip_pct", "dip_v")


def worst(results, name):
    """The run with the largest magnitude of a figure."""
    if not results:
        raise TrackingError("no results")
    return max(results, key=lambda row: abs(row[name]))


def span(results, name):
    values = [row[name] for row in results]
    return max(values) - min(values)


def where(row):
    return f"{row['corner']}, {row['vdd']:.1f} V"


def report(results, command, view):
    lines = [
        "# Shift tracking over corners and supply",
        "",
        "Generated by `python3 benches/tracking.py report` from the run "
        f"`{command}` ({view}). Do not edit by hand, run `make tracking`.",
        "",
        "X is read where each pair's tail current has fallen to 3/8 of its plateau (the "
        "replica's own point): the n edge in Vcm and the p edge in the p-pair gate voltage. "
        "The error is the shift at the n edge less X, so a positive error leaves a gap "
        "between the transitions. The replica error is the replica's X less the pairs' X, "
        "and the shifter error is the shift less the replica's X.",
        "",
        "| corner | VDD (V) | X (V) | shift (V) | replica X (V) | error (mV) | replica error (mV) "
        "| shifter error (mV) | error at 1/2 (mV) | V(R_S)/V(R_R) | n edge (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in results:
        lines.append(
            f"| {row['corner']} | {row['vdd']:.1f} | {row['x_v']:.4f} | {row['shift_v']:.4f} "
            f"| {row['x_replica_v']:.4f} | {row['error_mv']:+.1f} | {row['replica_error_mv']:+.1f} "
            f"| {row['shifter_error_mv']:+.1f} | {row['error_mid_mv']:+.1f} "
            f"| {row['ratio_effective']:.4f} | {row['n_edge_v']:.3f} |")
    lines += [
        "",
        "The shifter error splits into the ratio's share (V(R_S)/V(R_R) - 1) V(R_R), the "
        "followers' Vsg less that of the follower copy MRF, and the buffer's offset "
        "V(REP_B) - V(REP_P), all read at the n edge.",
        "",
        "| corner | VDD (V) | V(R_R) (V) | ratio's share (mV) | follower mismatch (mV) "
        "| buffer offset (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for row in results:
        lines.append(
            f"| {row['corner']} | {row['vdd']:.1f} | {row['r_r_v']:.4f} "
            f"| {(row['ratio_effective'] - 1) * row['r_r_v'] * 1e3:+.1f} "
            f"| {row['follower_mismatch_mv']:+.1f} | {row['buffer_offset_mv']:+.2f} |")
    lines += [
        "",
        "Transitions and the pair devices' gm/Id (per device, 1/V) on the plateau, at the "
        "3/8 edge and at 1/10 of the plateau current. Widths run from 1/10 to 9/10 of the "
        "plateau in Vcm. The tail's drain-source voltage is read at its pair's 3/8 edge. The "
        "gm deviations are those of the sum of both pairs' gm at DC, and of the square-law "
        "estimate gm0 sqrt(I/I0) for each pair from its plateau. The highest and lowest gm "
        "are given against the mean, with their Vcm.",
        "",
        "| corner | VDD (V) | n width (mV) | p width (mV) | n tail Vds (mV) | p tail Vsd (mV) "
        "| n gm/Id plateau, 3/8, 1/10 | p gm/Id plateau, 3/8, 1/10 | gm deviation (%) "
        "| square-law estimate (%) | highest gm | lowest gm |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in results:
        lines.append(
            f"| {row['corner']} | {row['vdd']:.1f} | {row['width_n_mv']:.0f} "
            f"| {row['width_p_mv']:.0f} | {row['tail_n_vds_mv']:.0f} | {row['tail_p_vsd_mv']:.0f} "
            f"| {row['gmid_n_plateau']:.1f}, {row['gmid_n_edge']:.1f}, {row['gmid_n_low']:.1f} "
            f"| {row['gmid_p_plateau']:.1f}, {row['gmid_p_edge']:.1f}, {row['gmid_p_low']:.1f} "
            f"| {row['deviation_pct']:.2f} | {row['squarelaw_deviation_pct']:.2f} "
            f"| {row['bump_pct']:+.1f} % at {row['bump_v']:.2f} V "
            f"| {row['dip_pct']:+.1f} % at {row['dip_v']:.2f} V |")
    error = worst(results, "error_mv")
    replica_error = worst(results, "replica_error_mv")
    shifter_error = worst(results, "shifter_error_mv")
    lines += [
        "",
        "| figure | largest magnitude | where | spread over the runs |",
        "|---|---|---|---|",
        f"| error | {error['error_mv']:+.1f} mV | {where(error)} "
        f"| {span(results, 'error_mv'):.1f} mV |",
        f"| replica error | {replica_error['replica_error_mv']:+.1f} mV "
        f"| {where(replica_error)} | {span(results, 'replica_error_mv'):.1f} mV |",
        f"| shifter error | {shifter_error['shifter_error_mv']:+.1f} mV "
        f"| {where(shifter_error)} | {span(results, 'shifter_error_mv'):.1f} mV |",
        f"| X | | | {span(results, 'x_v') * 1e3:.0f} mV |",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command")
    table = commands.add_parser("report", help="table of every run in a signoff sim folder")
    table.add_argument("folder")
    table.add_argument("--expect", type=int, required=True, help="number of runs")
    table.add_argument("--run", required=True, help="the command that made the runs")
    table.add_argument("--view", required=True, help="schematic or extracted core")
    arguments = parser.parse_args()
    try:
        if arguments.command == "report":
            print(report(read_results(arguments.folder, arguments.expect), arguments.run,
                         arguments.view), end="")
        else:
            run_post()
    except TrackingError as error:
        print(f"tracking.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
