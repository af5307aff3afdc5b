#!/usr/bin/env python3
"""R_S/R_R sweep of the input core: patched copies of the schematic netlists through the gm bench."""
import argparse
import json
import re
import sys
from pathlib import Path

import spicerun

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/rs_sweep.toml"
NETLISTS = ROOT / "build" / "xschem"
SWEEP = ROOT / "build" / "rs_sweep"
RESULTS = SWEEP / "results.json"
TABLE = ROOT / "doc" / "rs_rr_sweep.md"
PICTURE = ROOT / "doc" / "rs_rr_sweep.png"
CELLS = ("control", "reference", "input_core", "summing", "output_stage")
CORE = "input_core"

# k R_S/R_R targets, finer around the optimum, and the product's own lengths
TARGETS = (0.88, 0.90, 0.92, 0.94, 0.96, 0.98, 0.99, 1.00, 1.01, 1.03, 1.04, 1.05,
           1.06, 1.08, 1.10, 1.12)
CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLIES = (3.0, 3.6)
JOBS = 2

SHIFTER_NETS = ({"SHIFT_P", "FOLLOW_P"}, {"SHIFT_M", "FOLLOW_M"})
REPLICA_NETS = {"REP_B", "REP_F"}
LENGTH = re.compile(r"(?<=\s)l=(\S+)", re.IGNORECASE)
WIDTH = re.compile(r"(?<=\s)w=(\S+)", re.IGNORECASE)
SCALE = {"": 1.0, "u": 1e-6, "m": 1e-3, "n": 1e-9}


class SweepError(Exception):
    pass


# netlist

def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(u|m|n)?", text.lower())
    if not match:
        raise SweepError(f"cannot read the size {text}")
    value = float(match.group(1))
    return value * SCALE[match.group(2) or ""]


def core_lines(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{CORE}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise SweepError(f"the netlist holds {len(starts)} subcircuits named {CORE}")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[end], re.IGNORECASE):
            return lines, starts[0], end
    raise SweepError(f"subcircuit {CORE} has no .ends")


def resistors(text):
    """rppd instances of the core as (line index, name, two nets, length in m)."""
    lines, start, end = core_lines(text)
    found = []
    for index in range(start + 1, end):
        tokens = lines[index].split()
        if len(tokens) < 5 or tokens[4].lower() != "rppd":
            continue
        length = LENGTH.search(lines[index])
        if not length:
            raise SweepError(f"rppd without a length: {lines[index]}")
        found.append((index, tokens[0], {tokens[1].upper(), tokens[2].upper()},
                      number(length.group(1))))
    return found


def shifter_units(text):
    units = [unit for unit in resistors(text) if unit[2] in SHIFTER_NETS]
    sides = [sum(1 for unit in units if unit[2] == nets) for nets in SHIFTER_NETS]
    if sides[0] == 0 or sides[0] != sides[1]:
        raise SweepError(f"R_S units per side: {sides[0]} and {sides[1]}")
    return units, sides[0]


def replica_resistor(text):
    found = [unit for unit in resistors(text) if unit[2] == REPLICA_NETS]
    if len(found) != 1:
        raise SweepError(f"{len(found)} rppd units between REP_B and REP_F, expected one")
    return found[0]


def mirror_ratio(text):
    """k, the width of MSP over that of MPASS, which share VSHIFT and their length."""
    lines, start, end = core_lines(text)
    widths = {}
    for index in range(start + 1, end):
        tokens = lines[index].split()
        if len(tokens) < 6 or not tokens[5].lower().endswith("_pmos"):
            continue
        drain, gate = tokens[1].upper(), tokens[2].upper()
        if gate == "VSHIFT" and drain in ("SHIFT_P", "REP_B"):
            width, length = WIDTH.search(lines[index]), LENGTH.search(lines[index])
            if not width or not length:
                raise SweepError(f"cannot read the size of {tokens[0]}")
            widths.setdefault(drain, []).append((number(width.group(1)),
                                                 number(length.group(1))))
    if len(widths.get("SHIFT_P", [])) != 1 or len(widths.get("REP_B", [])) != 1:
        raise SweepError("expected one shifter source and one pass device on VSHIFT")
    (shifter, shifter_length), = widths["SHIFT_P"]
    (passing, pass_length), = widths["REP_B"]
    if abs(shifter_length - pass_length) > 1e-12:
        raise SweepError("the shifter source and the pass device differ in length")
    return shifter / passing


def patch(text, length):
    """The netlist with every R_S unit at length (m), R_R and the rest untouched."""
    units, _ = shifter_units(text)
    lines = text.splitlines()
    for index, _, _, _ in units:
        lines[index], count = LENGTH.subn(f"l={length:.6g}", lines[index], count=1)
        if count != 1:
            raise SweepError(f"cannot set the length of {lines[index]}")
    return "\n".join(lines) + "\n"


def plan(text, targets=TARGETS):
    """Unit lengths in um for the targets of k R_S/R_R, by length ratio, with the product's."""
    units, count = shifter_units(text)
    _, _, _, replica_length = replica_resistor(text)
    lengths = {unit[3] for unit in units}
    if len(lengths) != 1:
        raise SweepError("the R_S units differ in length")
    product = lengths.pop()
    nominal = mirror_ratio(text) * product / count / replica_length
    chosen = {round(product * 1e6, 2)}
    chosen |= {round(product * 1e6 * target / nominal, 2) for target in targets}
    return sorted(chosen), round(product * 1e6, 2), count


def variant(length_um):
    return f"l{length_um:.2f}"


def write_variant(length_um, core_text):
    folder = SWEEP / variant(length_um)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        source = (NETLISTS / f"{cell}.spice").read_text()
        if cell == CORE:
            source = patch(core_text, length_um * 1e-6)
        (folder / f"{cell}.spice").write_text(source)


# runs

def signoff(arguments, log):
    return spicerun.execute(["signoff", "sim", CONFIG, *arguments], ROOT, log)


RUN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_(?P<name>vdd|unit_length)_(?P<value>[0-9.]+)u?$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SweepError(f"{path}: {match.group(1)} is not a number")
    return found


def first_error(log):
    try:
        lines = log.read_text().splitlines()
    except OSError:
        return "no simulator log"
    errors = [line.strip() for line in lines if line.lstrip().lower().startswith("error")]
    return errors[0] if errors else "no figures and no error in the simulator log"


def collect(folder, bench, log_name, wanted, failures=None):
    """{(corner, value): figures} for every run folder of one signoff sim call.

    With a failures dict, a run whose simulation failed is entered there with its first
    error instead of stopping the sweep."""
    runs = folder / "spec" / bench
    if not runs.is_dir():
        raise SweepError(f"{runs} is missing, so signoff sim did not run")
    results = {}
    for run in sorted(runs.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if not match:
            raise SweepError(f"cannot read the corner of run folder {run}")
        key = (match.group("corner"), float(match.group("value")))
        if failures is not None and not (run / log_name).exists():
            failures[key] = first_error(run / "run.log")
            continue
        found = figures(run / log_name)
        if wanted not in found:
            raise SweepError(f"{run / log_name} prints no {wanted}")
        results[key] = found
    if not results and not failures:
        raise SweepError(f"{runs} holds no runs")
    return results


def simulate(keep=False):
    core_text = (NETLISTS / f"{CORE}.spice").read_text()
    lengths, product, count = plan(core_text)
    k = mirror_ratio(core_text)
    runs = SWEEP / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    for length in lengths:
        write_variant(length, core_text)

    corners = ",".join(CORNERS)
    unit_lengths = ",".join(f"{length:.2f}u" for length in lengths)
    if not (keep and (runs / "rppd").is_dir()):
        signoff(["rppd", "-D", f"variant={variant(product)}", "--corner", corners,
                 "--at", f"unit_length={unit_lengths}", "-j", str(JOBS), "--out",
                 str(runs / "rppd")], runs / "rppd.log")
    resistance = collect(runs / "rppd", "rppd", "run.log", "r_unit_kohm")

    supplies = ",".join(f"{supply:.1f}" for supply in SUPPLIES)
    points = []
    failed = 0
    for length in lengths:
        name = variant(length)
        if keep and (runs / name / "spec" / "gm").is_dir():
            print(f"rs_sweep: R_S units at {length:.2f} um, runs kept", flush=True)
        else:
            print(f"rs_sweep: R_S units at {length:.2f} um", flush=True)
            signoff(["gm", "-D", f"variant={name}", "--corner", corners, "--at",
                     f"vdd={supplies}", "-j", str(JOBS), "--out", str(runs / name)],
                    runs / f"{name}.log")
        failures = {}
        deviation = collect(runs / name, "gm", "post.log", "deviation_pct", failures)
        point = {"length_um": length, "resistance": {}, "deviation": {}, "gm_mean_us": {},
                 "failed": {}}
        for corner in CORNERS:
            measured = resistance.get((corner, length))
            if not measured:
                raise SweepError(f"no rppd run at {corner} for {length:.2f} um")
            point["resistance"][corner] = {
                "r_s_kohm": measured["r_unit_kohm"] / count,
                "r_r_kohm": measured["r_reference_kohm"],
            }
            for supply in SUPPLIES:
                key = f"{corner} {supply:.1f}"
                found = deviation.get((corner, supply))
                if (corner, supply) in failures:
                    point["deviation"][key] = None
                    point["failed"][key] = failures[(corner, supply)]
                    failed += 1
                    print(f"rs_sweep: no gm run at {corner}, {supply:.1f} V for {name}: "
                          f"{failures[(corner, supply)]}", file=sys.stderr)
                elif not found:
                    raise SweepError(f"no gm run at {corner}, {supply:.1f} V for {name}")
                else:
                    point["deviation"][key] = found["deviation_pct"]
                    point["gm_mean_us"][key] = found["gm_mean_us"]
        points.append(point)

    command = (f"signoff sim {CONFIG} gm -D variant=VARIANT --corner {corners} "
               f"--at vdd={supplies} -j {JOBS}")
    RESULTS.write_text(json.dumps({
        "k": k, "units": count, "product_length_um": product, "command": command,
        "points": points}, indent=1) + "\n")
    return failed


# table and picture

def ratio(point, k, corner="tt"):
    resistance = point["resistance"][corner]
    return k * resistance["r_s_kohm"] / resistance["r_r_kohm"]


def optimum(points, key):
    """The point with the smallest gm deviation at one corner and supply."""
    measured = [point for point in points if point["deviation"][key] is not None]
    if not measured:
        raise SweepError(f"no sweep point holds a gm deviation at {key}")
    return min(measured, key=lambda point: point["deviation"][key])


def read_results(path=RESULTS):
    try:
        record = json.loads(Path(path).read_text())
        k = float(record["k"])
        points = record["points"]
        for point in points:
            for corner in CORNERS:
                ratio(point, k, corner)
                for supply in SUPPLIES:
                    key = f"{corner} {supply:.1f}"
                    if point["deviation"][key] is None:
                        str(point["failed"][key])
                    else:
                        float(point["deviation"][key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SweepError(f"{path}: unreadable sweep results ({error})")
    if len(points) < 3:
        raise SweepError(f"{path} holds {len(points)} sweep points")
    return record


def cell(point, key):
    value = point["deviation"][key]
    return "failed" if value is None else f"{value:.2f}"


def table(record):
    k, count, product = record["k"], record["units"], record["product_length_um"]
    points = sorted(record["points"], key=lambda point: point["length_um"])
    keys = [f"{corner} {supply:.1f}" for corner in CORNERS for supply in SUPPLIES]
    lines = [
        "# R_S/R_R sweep",
        "",
        "Generated by `python3 benches/rs_sweep.py report` from the results of "
        "`make sweep` (benches/rs_sweep.py, which runs "
        f"`{record['command']}` once for each R_S unit length). Do not edit by hand.",
        "",
        "Every run is on the schematic. Each R_S is "
        f"{count} rppd units in parallel and R_R one unit of 474 um, and only the R_S "
        f"units' length is changed, in patched copies of the netlists. k = {k:.4f} is the "
        "width of MSP over that of MPASS. Resistances are those of the rppd model at its "
        "operating point beside R_R (benches/rppd.sp), end resistance included, at tt, "
        "3.3 V, 27 C, and the ratio k R_S/R_R is also given with the resistances at "
        "ss_cold and ff_hot. The gm deviation is the gm bench's deviation_pct. The row "
        "marked with an asterisk holds the product's lengths.",
        "",
        "| R_S unit (um) | L_S/L_R | R_S (kohm) | R_R (kohm) | k R_S/R_R tt | ss_cold | ff_hot | "
        + " | ".join(f"{key.replace(' ', ', ')} V (%)" for key in keys) + " |",
        "|" + "---|" * (7 + len(keys)),
    ]
    for point in points:
        mark = "*" if abs(point["length_um"] - product) < 1e-6 else ""
        resistance = point["resistance"]["tt"]
        lines.append(
            f"| {point['length_um']:.2f}{mark} | {point['length_um'] / 474:.4f} "
            f"| {resistance['r_s_kohm']:.3f} | {resistance['r_r_kohm']:.3f} "
            f"| {ratio(point, k):.4f} | {ratio(point, k, 'ss_cold'):.4f} "
            f"| {ratio(point, k, 'ff_hot'):.4f} | "
            + " | ".join(cell(point, key) for key in keys) + " |")
    lines += [
        "",
        "| corner, VDD | best k R_S/R_R (tt) | gm deviation there (%) | at the product's ratio (%) |",
        "|---|---|---|---|",
    ]
    nominal = next(point for point in points if abs(point["length_um"] - product) < 1e-6)
    for key in keys:
        best = optimum(points, key)
        lines.append(f"| {key.replace(' ', ', ')} V | {ratio(best, k):.4f} "
                     f"| {best['deviation'][key]:.2f} | {cell(nominal, key)} |")
    failures = [(point, key) for point in points for key in keys
                if point["deviation"][key] is None]
    if failures:
        lines += ["", "A cell marked failed holds no value, because the gm bench's simulation "
                  "failed there:", ""]
        lines += [f"- R_S units at {point['length_um']:.2f} um, {key.replace(' ', ', ')} V: "
                  f"{point['failed'][key]}" for point, key in failures]
    return "\n".join(lines) + "\n"


def picture(record, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    k, product = record["k"], record["product_length_um"]
    points = sorted(record["points"], key=lambda point: point["length_um"])
    figure, axes = pyplot.subplots(figsize=(5.2, 3.2), dpi=100)
    for supply, style in zip(SUPPLIES, ("o-", "s--")):
        key = f"tt {supply:.1f}"
        measured = [point for point in points if point["deviation"][key] is not None]
        axes.plot([ratio(point, k) for point in measured],
                  [point["deviation"][key] for point in measured], style, markersize=3,
                  label=f"tt, {supply:.1f} V")
    nominal = next(point for point in points if abs(point["length_um"] - product) < 1e-6)
    axes.axvline(ratio(nominal, k), color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("k R_S / R_R (rppd model, tt)")
    axes.set_ylabel("gm deviation (%)")
    axes.set_title("gm bench on the schematic; dotted: product", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("step", choices=("run", "report"))
    parser.add_argument("--keep", action="store_true",
                        help="reuse the run folders already in build/rs_sweep/runs")
    arguments = parser.parse_args()
    try:
        if arguments.step == "run":
            failed = simulate(arguments.keep)
            if failed:
                print(f"rs_sweep.py: {failed} gm runs failed, see the table", file=sys.stderr)
                return 1
        else:
            record = read_results()
            TABLE.write_text(table(record))
            picture(record, PICTURE)
    except SweepError as error:
        print(f"rs_sweep.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
