#!/usr/bin/env python3
"""Phase margin of the replica buffer loop in input_core, by Tian's double injection at VSHIFT."""
import argparse
import cmath
import math
import re
import sys
from pathlib import Path

import spicerun

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "spice" / "clutchbuffer.spice"
CELL = "input_core"
INSTANCE = "xdut.xinput_core"
VOLTAGE_PROBE = "vreplica_probe"
CURRENT_PROBE = "ireplica_probe"
SWEEP = "dec 40 10 1g"
SWEEP_POINTS = 321
MOS_MODEL = re.compile(r"^sg13\w*_[hl]v_[np]mos$", re.IGNORECASE)

# The break moves gates off the drive net onto a new load net, found by net names alone
# because the extracted core is flat and renamed. At VSHIFT only the pass device moves.
BREAKS = {
    # MSP and MSM keep their gates on the driven side, so their load is inside the loop gain
    "vshift": {"drive": "VSHIFT", "gate": "VSHIFT", "channel": "REP_B"},
    "rep_b": {"drive": "REP_B", "gate": "REP_B", "channel": None},
}


class ReplicaError(Exception):
    pass


def common_mode_points(supply):
    # dense near 0.1 V, where the margin is lowest
    low = [0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0]
    middle = [supply / 2 - 0.5, supply / 2, supply / 2 + 0.5]
    high = [supply - 0.7, supply - 0.5, supply - 0.3, supply - 0.1]
    return low + middle + high


# netlist split

def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0]


def parse_mos(line):
    """Instance name and d g s b nodes (upper case) of a MOS line, or None for another line."""
    line = strip_comment(line).strip()
    if not line or line[0] not in "xXmM":
        return None
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    tokens = [token for token in tokens if token.lower() != "params:"]
    settings = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    head = tokens[:settings]
    if len(head) < 2 or not MOS_MODEL.match(head[-1]):
        return None
    nodes = head[1:-1]
    if len(nodes) != 4:
        raise ReplicaError(f"MOS line with {len(nodes)} nodes, not d g s b: {line}")
    return head[0], [node.upper() for node in nodes]


def find_cell(lines, cell):
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ReplicaError(f"the netlist holds {len(starts)} subcircuits named {cell}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[end], re.IGNORECASE):
            return start, end
        if re.match(r"\s*\.subckt\b", lines[end], re.IGNORECASE):
            break
    raise ReplicaError(f"subcircuit {cell} has no .ends")


def split_loop(text, rule, cell=CELL):
    """Netlist with the loop broken at rule's drive net, with the moved and kept devices."""
    drive = rule["drive"]
    load = f"{drive}_LOOP"
    lines = join_continuations(text)
    start, end = find_cell(lines, cell)

    devices = []
    for index in range(start + 1, end):
        found = parse_mos(lines[index])
        if found:
            devices.append((index, *found))
    if not devices:
        raise ReplicaError(f"subcircuit {cell} holds no MOS devices")

    terminals = {node for _, _, nodes in devices for node in nodes}
    words = {token.upper() for line in lines[start:end + 1]
             for token in re.split(r"[\s=()]+", strip_comment(line)) if token}
    for net in {drive, rule["gate"], rule["channel"]} - {None}:
        if net not in terminals:
            raise ReplicaError(f"net {net} is on no MOS in subcircuit {cell}")
    if load in words:
        raise ReplicaError(f"net {load} is already in subcircuit {cell}")

    def far_side(nodes):
        drain, gate, source, _ = nodes
        if gate != rule["gate"]:
            return False
        return rule["channel"] is None or rule["channel"] in (drain, source)

    moved = [(index, name, nodes) for index, name, nodes in devices if far_side(nodes)]
    if not moved:
        raise ReplicaError(f"no MOS in {cell} sits on the far side of a break at {drive}")
    moved_lines = {index for index, _, _ in moved}
    drivers = [name for index, name, nodes in devices
               if index not in moved_lines and drive in (nodes[0], nodes[2])]
    if not drivers:
        raise ReplicaError(f"no MOS channel drives {drive}, so the break is not in a loop")
    kept = [name for index, name, nodes in devices
            if index not in moved_lines and nodes[1] == rule["gate"]]

    edited = list(lines)
    for index, name, nodes in moved:
        tokens = re.sub(r"\s*=\s*", "=", strip_comment(lines[index])).split()
        if tokens[2].upper() != rule["gate"]:
            raise ReplicaError(f"cannot place the gate of {name}")
        tokens[2] = load
        edited[index] = " ".join(tokens)

    # probes
    edited[end:end] = [
        f"{VOLTAGE_PROBE} {load} {drive} dc 0 ac 0",
        f"{CURRENT_PROBE} 0 {load} dc 0 ac 0",
    ]
    return {
        "netlist": "\n".join(edited) + "\n",
        "moved": [name for _, name, _ in moved],
        "kept": kept,
        "drivers": drivers,
        "drive": drive,
        "load": load,
    }


# deck

def write_deck(folder, header, cells, drive, load, points):
    drive_vector = f"v({INSTANCE}.{drive.lower()})"
    load_vector = f"v({INSTANCE}.{load.lower()})"
    branch_vector = f"i(v.{INSTANCE}.{VOLTAGE_PROBE})"
    voltage_probe = f"v.{INSTANCE}.{VOLTAGE_PROBE}"
    current_probe = f"i.{INSTANCE}.{CURRENT_PROBE}"

    deck = [
        f"* Clutchbuffer replica loop: buffer broken at {drive} by double injection",
        f".include {header}",
        f".include {cells}",
        f".include {TOP_LEVEL}",
        "",
        "xdut in out out en pd trim3 trim2 trim1 trim0 vdd 0 clutchbuffer",
        "",
        "vdd vdd 0 {vdd}",
        "rtrim3 vdd trim3 1k",
        "rtrim2 trim2 0 1k",
        "rtrim1 trim1 0 1k",
        "rtrim0 trim0 0 1k",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "vpd pd_src 0 0",
        "rpd pd_src pd 1k",
        "",
        "* source through 1 kohm, SENSE tied to OUT, OUT loaded by 5 pF || 10 kohm to VDD/2",
        "vin src 0 {vdd/2}",
        "rin src in 1k",
        "cload out 0 5p",
        "rload out mid 10k",
        "vmid mid 0 {vdd/2}",
        "",
        f".save {drive_vector} {load_vector} {branch_vector}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, vcm in enumerate(points):
        deck += [
            "",
            f"* vcm {vcm:.4f} V",
            f"alter vin dc = {vcm:.6f}",
            f"alter {voltage_probe} acmag = 1",
            f"alter {current_probe} acmag = 0",
            f"ac {SWEEP}",
            f"wrdata voltage_{index}.dat {drive_vector} {load_vector}",
            f"alter {voltage_probe} acmag = 0",
            f"alter {current_probe} acmag = 1",
            f"ac {SWEEP}",
            f"wrdata current_{index}.dat {branch_vector}",
            "destroy all",
        ]
    deck += [".endc", ".end"]
    path = Path(folder) / "replica.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


# probe data

def read_table(path, columns):
    table = spicerun.read_rows(path, columns, ReplicaError, scales=("frequency",),
                               comments=True)
    if len(table) != SWEEP_POINTS:
        raise ReplicaError(f"{path} holds {len(table)} frequencies, expected {SWEEP_POINTS}")
    return table


def read_point(folder, index):
    voltage = read_table(Path(folder) / f"voltage_{index}.dat", 5)
    current = read_table(Path(folder) / f"current_{index}.dat", 3)
    frequency, drive, load, branch = [], [], [], []
    for first, second in zip(voltage, current):
        if not math.isclose(first[0], second[0], rel_tol=1e-9):
            raise ReplicaError(f"point {index}: the two injections hold different sweeps")
        frequency.append(first[0])
        drive.append(complex(first[1], first[2]))
        load.append(complex(first[3], first[4]))
        branch.append(complex(second[1], second[2]))
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise ReplicaError(f"point {index}: frequency does not rise steadily")
    return frequency, drive, load, branch


# margin arithmetic

def loop_gain(drive, load, branch):
    """Tian's loop gain, positive at low frequency for negative feedback.

    The probe's branch current flows from the load side through the source to the drive
    side, as in the loop bench."""
    gain = []
    for voltage_drive, voltage_load, current in zip(drive, load, branch):
        if voltage_load == 0 or current == 1:
            raise ReplicaError("a probe reading is degenerate")
        voltage_ratio = -voltage_drive / voltage_load
        current_ratio = current / (1 - current)
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise ReplicaError("a probe reading is degenerate")
        gain.append((voltage_ratio * current_ratio - 1) / denominator)
    return gain


def phase_margin(frequency, gain):
    """Smallest margin over every unity crossing, its frequency, and the low-frequency gain."""
    magnitude_db = []
    for value in gain:
        if value == 0:
            raise ReplicaError("loop gain is zero at a frequency")
        magnitude_db.append(20 * math.log10(abs(value)))

    phase = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        phase.append(phase[-1] + step - 360 * round(step / 360))
    if abs(phase[0]) > 90:
        raise ReplicaError(f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
                           "so the loop is not negative feedback there")
    if magnitude_db[0] <= 0:
        raise ReplicaError(f"loop gain is {magnitude_db[0]:.2f} dB at {frequency[0]:g} Hz")
    if magnitude_db[-1] >= 0:
        raise ReplicaError(f"loop gain is still {magnitude_db[-1]:.2f} dB at {frequency[-1]:g} Hz")

    crossings = []
    for index in range(1, len(gain)):
        before, after = magnitude_db[index - 1], magnitude_db[index]
        if (before >= 0) == (after >= 0):
            continue
        fraction = before / (before - after)
        low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
        crossing = 10 ** (low + fraction * (high - low))
        angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
        crossings.append((180 + angle, crossing))
    margin, crossing = min(crossings)
    return margin, crossing, magnitude_db[0]


def worst_point(folder, points):
    if not points:
        raise ReplicaError("no common-mode points")
    results = []
    for index, vcm in enumerate(points):
        frequency, drive, load, branch = read_point(folder, index)
        margin, crossing, dc_gain = phase_margin(frequency, loop_gain(drive, load, branch))
        results.append((margin, crossing, dc_gain, vcm))
    return results, min(results, key=lambda result: result[0])


# run

def run(break_name):
    folder, header, netlist, supply = spicerun.signoff_environment(ReplicaError)

    try:
        text = netlist.read_text()
    except OSError as error:
        raise ReplicaError(f"cannot read {netlist}: {error.strerror}")
    split = split_loop(text, BREAKS[break_name])
    print(f"replica: break at {split['drive']}, gates of {' '.join(split['moved'])} "
          f"moved to {split['load']}; driven by {' '.join(split['drivers'])}; "
          f"gates left on {split['drive']}: {' '.join(split['kept']) or 'none'}")

    cells = folder / "replica_cells.spice"
    cells.write_text(split["netlist"])
    points = common_mode_points(supply)
    for stale in list(folder.glob("voltage_*.dat")) + list(folder.glob("current_*.dat")):
        stale.unlink()
    deck = write_deck(folder, header.resolve(), cells.resolve(), split["drive"], split["load"],
                      points)

    # stderr joins the log, which is read for trouble lines only
    log = folder / "replica.log"
    spicerun.ngspice(folder, deck, log, error=ReplicaError)
    trouble = spicerun.trouble_lines(log)
    if trouble:
        raise ReplicaError(f"ngspice reported: {trouble[0]}")

    results, worst = worst_point(folder, points)
    for margin, crossing, dc_gain, vcm in results:
        print(f"replica: vcm {vcm:.3f} V, dc loop gain {dc_gain:.2f} dB, "
              f"crossover {crossing / 1e6:.3f} MHz, margin {margin:.2f} deg")
    margin, crossing, _, vcm = worst
    print(f"replica: worst at vcm {vcm:.3f} V")
    print(f"phase_margin_deg = {margin:.4f}")
    print(f"crossover_mhz = {crossing / 1e6:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--break", dest="break_name", choices=sorted(BREAKS), default="vshift",
                        help="where to break the loop (rep_b: at the amplifier's gate, "
                             "a cross-check)")
    arguments = parser.parse_args()
    try:
        run(arguments.break_name)
    except ReplicaError as error:
        print(f"replica.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
