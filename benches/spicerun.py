"""ngspice runs, the trouble lines of their logs, and wrdata tables, for the bench scripts."""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

# KLU warns of a singular matrix on the first Newton try of an operating point that gmin
# stepping then finds, so that warning is left out. An operating point that fails for good
# still prints an error.
TROUBLE = re.compile(r"\berror\b|fatal|timestep too small|aborted|"
                     r"no convergence|not converge|no such (command|vector)|"
                     r"is not a valid .* line, ignored|undefined parameter|unable to open|"
                     r"too (few|many) parameters for subcircuit", re.IGNORECASE)


class SpiceError(Exception):
    pass


# environment

def signoff_environment(error=SpiceError):
    """The run folder, header, cell netlist and supply that signoff gives a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise error(f"{missing.args[0]} is not set")
    except ValueError:
        raise error("SIGNOFF_VDD is not a number")
    if not 1 < supply < 5:
        raise error(f"SIGNOFF_VDD is {supply:g} V")
    return folder, header, cells, supply


# runs

def execute(command, folder, log, errors=None):
    """Exit code of command run in folder, stdout in log and stderr in errors (or in log)."""
    with open(log, "w") as output:
        if errors is None:
            return subprocess.run(command, cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT).returncode
        with open(errors, "w") as diagnostics:
            return subprocess.run(command, cwd=folder, stdout=output,
                                  stderr=diagnostics).returncode


def ngspice(folder, deck, log, errors=None, error=SpiceError):
    try:
        code = execute(["ngspice", "-b", Path(deck).name], folder, log, errors)
    except OSError as failure:
        raise error(f"cannot run ngspice: {failure.strerror}")
    if code != 0:
        where = f"{log}" if errors is None else f"{log} and {errors}"
        raise error(f"ngspice exited with {code}, see {where}")


def trouble_lines(path):
    return [line.strip() for line in Path(path).read_text().splitlines()
            if TROUBLE.search(line)]


def trouble(paths):
    return [f"{Path(path).name}: {line}" for path in paths for line in trouble_lines(path)]


def run(folder, deck, error=SpiceError, tolerate=False):
    """Runs deck in batch. stderr goes to its own file, so that a warning cannot split a
    line that a script reads from the log. With tolerate, the trouble lines are returned
    instead of raised."""
    folder, deck = Path(folder), Path(deck)
    log = folder / f"{deck.stem}.log"
    errors = folder / f"{deck.stem}.err"
    ngspice(folder, deck, log, errors, error)
    found = trouble([log, errors])
    if tolerate:
        return log, found
    if found:
        raise error(f"ngspice reported in {found[0]}")
    return log


# tables

def read_lines(path, error=SpiceError, comments=False):
    """(line number, fields) of every line that is not blank, and not a # comment when
    comments are allowed."""
    try:
        with open(path) as handle:
            return [(number, line.split()) for number, line in enumerate(handle, 1)
                    if line.strip() and not (comments and line.startswith("#"))]
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}")


def parse_row(path, number, fields, error=SpiceError):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise error(f"{path} line {number}: not a number")
    if not all(math.isfinite(value) for value in values):
        raise error(f"{path} line {number}: not finite")
    return values


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def is_header(fields, scales=None):
    if scales is not None:
        return fields[0] in scales
    return not is_number(fields[0])


def read_rows(path, width, error=SpiceError, scales=None, comments=False):
    """Rows of numbers under a wrdata header. The header's first field is the scale's name,
    one of scales if given, and otherwise any word that is not a number."""
    lines = read_lines(path, error, comments)
    if not lines or not is_header(lines[0][1], scales):
        raise error(f"{path} has no wrdata header")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != width:
            raise error(f"{path} line {number}: {len(fields)} fields, expected {width}")
        rows.append(parse_row(path, number, fields, error))
    return rows


def read_table(path, names, complex_values=False, error=SpiceError, scales=None):
    """The scale and each named vector of a table written with wr_singlescale and
    wr_vecnames. A complex vector takes two columns, its real and imaginary parts."""
    width = 1 + len(names) * (2 if complex_values else 1)
    rows = read_rows(path, width, error, scales)
    if len(rows) < 2:
        raise error(f"{path} holds {len(rows)} points")
    table = np.array(rows)
    if complex_values:
        columns = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
                   for index, name in enumerate(names)}
    else:
        columns = {name: table[:, 1 + index] for index, name in enumerate(names)}
    return table[:, 0], columns
