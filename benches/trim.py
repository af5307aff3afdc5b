#!/usr/bin/env python3
"""Production trim of the p tail current on one die, then gm(Vcm) at the chosen code."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gm  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GM_DECK = ROOT / "benches" / "gm.sp"
CODES = 16
UNTRIMMED = 8
# The gm runs here take twice the gm bench's step, to keep four seeds at two corners
# inside the CI budget.
GM_STEP = 0.05
# Tester set-up: SENSE from OUT through 19 k over 1 k (noise gain 20), the divider
# returned to the input's own level. The bandwidth is read at input levels 0.1 V apart,
# from 0.3 V above VSS to 0.3 V below VDD, at code 8 and at the probe code, and once more
# at the chosen code to confirm it.
LEVEL_FROM_RAIL = 0.3
LEVEL_STEP = 0.1
PROBE_CODE = 4
FEEDBACK = "19k"
RETURN = "1k"
OPEN = "1e12"
PROFILE_ANALYSIS = "ac dec 50 10k 3meg"


# At ss_cold about one operating point in a thousand fails every stepping method at KLU's
# pivot threshold of 1e-2 and converges at 0.1. The trim deck retries such a profile point,
# gm point or gm sweep once, and the script accepts the failed try's error lines only when
# each has its retry.
def retry_lines(level, analysis):
    return ["if $unchanged = 0",
            f"  echo \"trim: retry at Vin = $&{level} V\"",
            "  option pivrel=0.1",
            f"  {analysis}",
            "  option pivrel=1e-2",
            "  strcmp unchanged $curplot const",
            "end"]


def sweep_retry(analysis):
    """A DC sweep whose first operating point fails leaves a plot of one point."""
    return ["if length(v(in)) < total",
            "  echo \"trim: retry at Vin = 0 V\"",
            "  destroy $curplot",
            "  option pivrel=0.1",
            f"  {analysis}",
            "  option pivrel=1e-2",
            "end"]



FAILED_TRY = "Error: The operating point could not be simulated successfully."
ABORTED = ("ac simulation(s) aborted", "dc simulation(s) aborted")
RETRY_LINE = re.compile(r"^trim: retry at Vin = (\S+) V$")
PROFILE_LINE = re.compile(r"^trim: profile code (\d+) level (\S+) bandwidth (\S+) Hz$")
CHOSEN_LINE = re.compile(r"^trim: chosen code (\d+)$")
DAC_LINE = re.compile(r"^trim: dac code (\d+) current (\S+) A$")


class TrimError(Exception):
    pass


# deck

def split_gm_deck(text):
    """The gm bench's netlist with the trim sources made alterable and the tester's divider
    added, and its control body, which runs once per code."""
    lines = text.splitlines()
    try:
        start = lines.index(".control")
        end = lines.index(".endc")
    except ValueError:
        raise TrimError("benches/gm.sp has no .control ... .endc block")
    netlist, body = lines[1:start], lines[start + 1:end]

    replaced = {"trim": 0, "reference": 0, "rsense": 0, "step": 0, "wrdata": 0, "retry": 0,
                "sweep": 0}
    out = []
    for line in netlist:
        words = line.split()
        if words[:2] == [".param", "gm_step"]:
            out.append(f".param gm_step = {GM_STEP}")
            replaced["step"] += 1
            continue
        if re.match(r"rtrim[0-3]$", words[0] if words else ""):
            bit = words[0][-1]
            out += [f"vtrim{bit} trim{bit}_src 0 0", f"rtrim{bit} trim{bit}_src trim{bit} 1k"]
            replaced["trim"] += 1
            continue
        if words and words[0] == "xreference":
            # ammeter between the DAC and the core's p bias input
            if words.count("ibp_core") != 1:
                raise TrimError("the gm deck's xreference line has no single ibp_core")
            line = " ".join("ibp_dac" if word == "ibp_core" else word for word in words)
            out += [line, "vam_dac ibp_core ibp_dac 0"]
            replaced["reference"] += 1
            continue
        if words and words[0] == "rsense":
            replaced["rsense"] += 1
        out.append(line)
    out += [
        "",
        "* tester divider from OUT to SENSE, returned to the input's DC level; open here",
        f"rfeed out sense {OPEN}",
        f"rreturn sense in_dc {OPEN}",
        ".save i(vam_dac) v(out)",
    ]
    retried = []
    for line in body:
        if line.startswith("wrdata gm.dat "):
            line = line.replace("wrdata gm.dat ", "wrdata {curve} ")
            replaced["wrdata"] += 1
        retried.append(line)
        if line.strip() == "dc vin 0 $&last $&step":
            retried += sweep_retry(line.strip())
            replaced["sweep"] += 1
        if line.strip() == "strcmp unchanged $curplot const" and len(retried) > 1 and \
                retried[-2].strip().startswith("ac lin"):
            indent = line[:len(line) - len(line.lstrip())]
            retried += [indent + retry for retry in retry_lines("vcm", retried[-2].strip())]
            replaced["retry"] += 1
    body = retried
    if replaced != {"trim": 4, "reference": 1, "rsense": 1, "step": 1, "wrdata": 1, "retry": 1,
                    "sweep": 1}:
        raise TrimError(f"benches/gm.sp no longer has the lines that the trim deck replaces "
                        f"({replaced})")
    return out, body


def set_code(variable):
    """Control lines that drive TRIM[3:0] to the code held in a vector."""
    lines = [f"let trim_bit3 = floor({variable} / 8)",
             f"let trim_bit2 = floor({variable} / 4) - 2 * trim_bit3",
             f"let trim_bit1 = floor({variable} / 2) - 2 * floor({variable} / 4)",
             f"let trim_bit0 = {variable} - 2 * floor({variable} / 2)"]
    for bit in range(4):
        lines += [f"let trim_level = trim_bit{bit} * supply",
                  f"alter vtrim{bit} dc = $&trim_level"]
    return lines


def level_count(supply):
    return int(math.floor((supply - 2 * LEVEL_FROM_RAIL) / LEVEL_STEP + 1e-6)) + 1


def profile(name, count):
    """Control lines that read the -3 dB point at every input level into the vector
    trim_NAME, at the code that the pins hold."""
    return [
        f"let trim_{name} = vector({count}) * 0",
        "let trim_index = 0",
        f"while trim_index < {count}",
        f"  let trim_vin = {LEVEL_FROM_RAIL} + {LEVEL_STEP} * trim_index",
        "  alter vin dc = $&trim_vin",
        "  setplot const",
        f"  {PROFILE_ANALYSIS}",
        "  strcmp unchanged $curplot const",
        *("  " + line for line in retry_lines("trim_vin", PROFILE_ANALYSIS)),
        "  set trim_run = $curplot",
        "  meas ac trim_flat find vdb(out) at=10k",
        "  let trim_target = trim_flat - 3.0103",
        "  meas ac trim_corner when vdb(out)=trim_target fall=1",
        "  setplot const",
        "  let trim_bandwidth = {$trim_run}.trim_corner",
        f"  let trim_{name}[trim_index] = trim_bandwidth",
        "  echo \"trim: profile code $&trim_code level $&trim_vin bandwidth $&trim_bandwidth Hz\"",
        "  destroy $trim_run",
        "  let trim_index = trim_index + 1",
        "end",
    ]


def spread(vector):
    return f"vecmax(abs({vector} - mean({vector}))) / mean({vector})"


def choice(base, probe):
    """Control lines that set trim_code to the code whose predicted profile is flattest.
    Each level's bandwidth is taken as linear in the code, through the two measured codes.
    Codes are tried outwards from code 8, so a tie keeps the code nearer to 8."""
    lines = [f"let trim_slope = (trim_{probe} - trim_{base}) / ({PROBE_CODE} - {UNTRIMMED})",
             "let trim_best = 1e9"]
    for code in sorted(range(CODES), key=lambda code: (abs(code - UNTRIMMED), code)):
        lines += [f"let trim_predicted = trim_{base} + trim_slope * ({code - UNTRIMMED})",
                  f"let trim_spread = {spread('trim_predicted')}",
                  "if trim_spread < trim_best",
                  "  let trim_best = trim_spread",
                  f"  let trim_code = {code}",
                  "end"]
    return lines


def confirmed(base, chosen):
    """Control lines that fall back to code 8 where the confirming profile reads less flat
    than the untrimmed one."""
    return [
        f"let trim_spread_base = {spread('trim_' + base)}",
        f"let trim_spread_chosen = {spread('trim_' + chosen)}",
        "if trim_spread_chosen > trim_spread_base",
        f"  let trim_code = {UNTRIMMED}",
        "end",
    ]


def write_deck(folder, header, cells, supply, procedure=True):
    """The deck of one die: the DAC's currents, then, with the procedure, the tester's
    profiles and the two gm sweeps."""
    netlist, body = split_gm_deck(GM_DECK.read_text())
    count = level_count(supply)
    solver = [line for line in body if line.startswith(("option ", "optran "))]
    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *solver,
        "",
        "* DAC: the p-core current at every code, IN at mid-rail",
        "let trim_half = supply / 2",
        "alter vin dc = $&trim_half",
        "let trim_index = 0",
        f"while trim_index < {CODES}",
        *("  " + line for line in set_code("trim_index")),
        "  op",
        "  set trim_run = $curplot",
        "  setplot const",
        "  let trim_current = {$trim_run}.i(vam_dac)",
        "  echo \"trim: dac code $&trim_index current $&trim_current A\"",
        "  destroy $trim_run",
        "  let trim_index = trim_index + 1",
        "end",
    ]
    if procedure:
        control += procedure_lines(body, count)
    control += [".endc", ".end"]

    title = "the production procedure on one die, then gm(Vcm)" if procedure else \
        "the DAC's current at every code"
    deck = [f"* Clutchbuffer trim: {title}",
            f".include {header}", f".include {cells}", *netlist, "", *control]
    path = Path(folder) / ("trim.sp" if procedure else "trim_dac.sp")
    path.write_text("\n".join(deck) + "\n")
    return path


def procedure_lines(body, count):
    control = [
        "",
        "* tester set-up: divider on, the gm drive off",
        f"alter rsense = {OPEN}",
        f"alter rfeed = {FEEDBACK}",
        f"alter rreturn = {RETURN}",
        "alter vin_ac acmag = 1",
        "alter vdrive acmag = 0",
        "",
        "* bandwidth profile at the middle code and at the probe code",
        f"let trim_code = {UNTRIMMED}",
        *set_code("trim_code"),
        *profile("base", count),
        f"let trim_code = {PROBE_CODE}",
        *set_code("trim_code"),
        *profile("probe", count),
        "",
        "* the code whose predicted profile is flattest, then its own profile",
        *choice("base", "probe"),
        *set_code("trim_code"),
        *profile("chosen", count),
        *confirmed("base", "chosen"),
        "echo \"trim: chosen code $&trim_code\"",
        "let trim_chosen = trim_code",
        "",
        "* back to the gm bench's own set-up",
        "alter rsense = 1k",
        f"alter rfeed = {OPEN}",
        f"alter rreturn = {OPEN}",
        "alter vin_ac acmag = 0.5",
        "alter vdrive acmag = 0.5",
    ]
    for name, code in (("untrimmed", str(UNTRIMMED)), ("trimmed", "trim_chosen")):
        control += ["", f"* gm(Vcm) at the {name} code", f"let trim_code = {code}",
                    *set_code("trim_code")]
        control += [line.replace("{curve}", f"gm_{name}.dat") for line in body]
    return control


# figures

def read_log(log, procedure=True):
    """The DAC's current at every code, the tester's three bandwidth profiles as (code,
    levels, bandwidths), and the code it chose, from the trim lines of the log. Without
    the procedure the log holds the DAC's currents alone."""
    name = Path(log).name
    currents, profiles, chosen = {}, [], None
    for line in Path(log).read_text().splitlines():
        line = line.strip()
        # retries are read by retried_points
        if not line.startswith("trim:") or RETRY_LINE.match(line):
            continue
        for pattern in (DAC_LINE, PROFILE_LINE, CHOSEN_LINE):
            match = pattern.match(line)
            if match:
                break
        else:
            raise TrimError(f"{name}: unparsed line '{line}'")
        try:
            if pattern is DAC_LINE:
                code, current = int(match.group(1)), float(match.group(2))
                if code in currents or not 0 <= code < CODES:
                    raise TrimError(f"{name}: DAC code {code} again or out of range")
                if not math.isfinite(current) or current <= 0:
                    raise TrimError(f"{name}: DAC current '{line}' is not positive")
                currents[code] = current
            elif pattern is PROFILE_LINE:
                code, level = int(match.group(1)), float(match.group(2))
                bandwidth = float(match.group(3))
                if not math.isfinite(bandwidth) or bandwidth <= 0:
                    raise TrimError(f"{name}: bad bandwidth in '{line}'")
                # a profile starts again at its lowest level
                if not profiles or level <= profiles[-1][1][-1]:
                    profiles.append((code, [], []))
                if profiles[-1][0] != code:
                    raise TrimError(f"{name}: code changes inside a profile at '{line}'")
                profiles[-1][1].append(level)
                profiles[-1][2].append(bandwidth)
            else:
                if chosen is not None:
                    raise TrimError(f"{name}: a second chosen code in '{line}'")
                chosen = int(match.group(1))
        except ValueError:
            raise TrimError(f"{name}: unparsed line '{line}'")
    if sorted(currents) != list(range(CODES)):
        raise TrimError(f"{name} holds the DAC current at {len(currents)} of {CODES} codes")
    if not procedure:
        if profiles or chosen is not None:
            raise TrimError(f"{name} holds procedure lines in a DAC run")
        return [currents[code] for code in range(CODES)], [], None
    if len(profiles) != 3 or chosen is None:
        raise TrimError(f"{name} lacks the procedure's three profiles or its chosen code")
    if [profile[0] for profile in profiles[:2]] != [UNTRIMMED, PROBE_CODE]:
        raise TrimError(f"{name}: the first two profiles are not at codes {UNTRIMMED} and "
                        f"{PROBE_CODE}")
    if any(profile[1] != profiles[0][1] for profile in profiles) or len(profiles[0][1]) < 3:
        raise TrimError(f"{name}: the profiles do not share their levels")
    if not 0 <= chosen < CODES or chosen not in (profiles[2][0], UNTRIMMED):
        raise TrimError(f"{name}: chosen code {chosen} is neither the confirmed one nor "
                        f"{UNTRIMMED}")
    return [currents[code] for code in range(CODES)], profiles, chosen


def retried_points(log, found):
    """The input levels whose operating point was retried. The trouble lines may hold only
    the failed tries' two lines, once for each retry."""
    retries = []
    for line in Path(log).read_text().splitlines():
        match = RETRY_LINE.match(line.strip())
        if match:
            try:
                retries.append(float(match.group(1)))
            except ValueError:
                raise TrimError(f"{Path(log).name}: unparsed line '{line.strip()}'")
    lines = [line.split(": ", 1)[1] for line in found]
    unexpected = [line for line in lines if line != FAILED_TRY and line not in ABORTED]
    if unexpected:
        raise TrimError(f"ngspice reported: {unexpected[0]}")
    failed = lines.count(FAILED_TRY)
    aborted = sum(line in ABORTED for line in lines)
    if failed != len(retries) or aborted != len(retries):
        raise TrimError(f"{failed} failed operating points and {aborted} aborted analyses "
                        f"for {len(retries)} retried points")
    return retries


def profile_spread(bandwidths):
    """Largest |bandwidth - mean| / mean of one profile, in %."""
    mean = sum(bandwidths) / len(bandwidths)
    return max(abs(value - mean) for value in bandwidths) / mean * 100


def gain_step(profiles):
    """Bandwidth gained per code at the lowest level, where the p-pair works alone, in %,
    from the profiles at code 8 and at the probe code."""
    base, probe = profiles[0][2][0], profiles[1][2][0]
    return ((base / probe) ** (1 / (UNTRIMMED - PROBE_CODE)) - 1) * 100


def dac_steps(currents):
    """Each code's step in % of the current at the middle code."""
    reference = currents[UNTRIMMED]
    return [(later - earlier) / reference * 100 for earlier, later in zip(currents, currents[1:])]


# records of many seeds

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FIGURES = ("code", "untrimmed_pct", "trimmed_pct", "dac_step_min_pct", "dac_step_max_pct",
           "gain_step_pct")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
SEED = re.compile(r"^\.option\s.*\bseed=(\d+)\b", re.IGNORECASE | re.MULTILINE)


def read_sample(folder):
    """The figures a sample printed, or None with the reason where it printed none."""
    log = Path(folder) / "command.log"
    try:
        text = log.read_text()
    except OSError as error:
        return None, f"no command.log ({error.strerror})"
    figures, currents = {}, None
    for line in text.splitlines():
        if line.startswith("trim: DAC currents "):
            fields = line.split()[3:]
            try:
                currents = [float(field) for field in fields[:-1]]
            except ValueError:
                raise TrimError(f"{log}: unparsed line '{line.strip()}'")
            if len(currents) != CODES or fields[-1] != "uA":
                raise TrimError(f"{log}: unparsed line '{line.strip()}'")
            continue
        match = FIGURE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TrimError(f"{log}: unparsed figure '{line.strip()}'")
    if not figures:
        errors = [line.strip() for line in text.splitlines() if line.startswith("trim.py:")]
        return None, errors[-1] if errors else "no figures and no error"
    if set(figures) != set(FIGURES) or any(not math.isfinite(value) for value in figures.values()):
        raise TrimError(f"{log}: figures {sorted(figures)} are incomplete or not finite")
    if currents is None:
        raise TrimError(f"{log} has figures but no DAC currents")
    figures["currents"] = currents
    return figures, None


def collect(folder):
    """(corner, seed, figures, reason) of every sample folder under a signoff sim run."""
    runs = Path(folder) / "spec" / "trim"
    if not runs.is_dir():
        raise TrimError(f"{runs} does not exist")
    samples = []
    for sample in sorted(runs.iterdir()):
        match = SAMPLE_FOLDER.match(sample.name)
        if not sample.is_dir() or not match:
            continue
        try:
            seed = SEED.search((sample / "header.spice").read_text())
        except OSError:
            seed = None
        seed = int(seed.group(1)) if seed else int(match.group(2))
        figures, reason = read_sample(sample)
        samples.append((match.group(1), seed, figures, reason))
    if not samples:
        raise TrimError(f"{runs} holds no samples")
    return samples


def summary(samples, limit=10.0):
    """Per corner: seeds, failures, worst and mean deviation before and after trim, the
    seeds over the limit, and the DAC's smallest and largest step."""
    table = {}
    for corner, seed, figures, _ in samples:
        entry = table.setdefault(corner, {"seeds": 0, "failed": [], "figures": []})
        entry["seeds"] += 1
        if figures is None:
            entry["failed"].append(seed)
        else:
            entry["figures"].append(figures)
    rows = {}
    for corner, entry in table.items():
        done = entry["figures"]
        row = {"seeds": entry["seeds"], "failed": sorted(entry["failed"])}
        if done:
            for name in ("untrimmed_pct", "trimmed_pct"):
                values = [figures[name] for figures in done]
                row[name] = (max(values), sum(values) / len(values),
                             sum(value > limit for value in values))
            row["dac_step_min_pct"] = min(figures["dac_step_min_pct"] for figures in done)
            row["dac_step_max_pct"] = max(figures["dac_step_max_pct"] for figures in done)
            row["gain_step_pct"] = sum(figures["gain_step_pct"] for figures in done) / len(done)
            row["codes"] = sorted(int(figures["code"]) for figures in done)
            row["currents"] = [sum(figures["currents"][code] for figures in done) / len(done)
                               for code in range(CODES)]
        rows[corner] = row
    return rows


CORNER_ORDER = ("tt", "ss_cold", "ff_hot", "sf", "fs")


def report(samples, command, view):
    rows = summary(samples)
    corners = sorted(rows, key=lambda name: (CORNER_ORDER.index(name)
                                             if name in CORNER_ORDER else len(CORNER_ORDER), name))
    lines = [
        "# Trim over mismatch seeds",
        "",
        "Generated by `python3 benches/trim.py report` from the run "
        f"`{command}` ({view}). Do not edit by hand, run `make trim`.",
        "",
        "Each seed is one die. The production procedure (the datasheet's trim section) chose "
        "its code from bandwidth profiles over the input range at two codes and confirmed it "
        "with a third profile, and gm(Vcm) was then swept "
        f"at code {UNTRIMMED} (untrimmed) and at the chosen code, Vcm 0 V to VDD in "
        f"{GM_STEP * 1e3:.0f} mV steps. Deviations are the gm bench's DC figure, largest "
        "|gm - mean| / mean. The DAC steps are in % of the p-core current at code 8.",
        "",
        "| corner | seeds | failed | worst untrimmed (%) | mean untrimmed (%) | over 10 % untrimmed "
        "| worst trimmed (%) | mean trimmed (%) | over 10 % trimmed | smallest DAC step (%) "
        "| largest DAC step (%) | bandwidth gained a code at 0.3 V (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        row = rows[corner]
        failed = ", ".join(str(seed) for seed in row["failed"]) or "none"
        if "codes" not in row:
            lines.append(f"| {corner} | {row['seeds']} | {failed} | | | | | | | | | |")
            continue
        worst_u, mean_u, over_u = row["untrimmed_pct"]
        worst_t, mean_t, over_t = row["trimmed_pct"]
        lines.append(f"| {corner} | {row['seeds']} | {failed} | {worst_u:.2f} | {mean_u:.2f} "
                     f"| {over_u} | {worst_t:.2f} | {mean_t:.2f} | {over_t} "
                     f"| {row['dac_step_min_pct']:.3f} | {row['dac_step_max_pct']:.3f} "
                     f"| {row['gain_step_pct']:.3f} |")
    lines += ["", "Codes chosen, per corner:", ""]
    for corner in corners:
        codes = rows[corner].get("codes", [])
        counts = ", ".join(f"{code} ({codes.count(code)})" for code in sorted(set(codes)))
        lines.append(f"- {corner}: {counts or 'none'}")
    lines += ["", "## The DAC", "",
              "Mean p-core current of the seeds at each code, and the step to the next code in % "
              "of the current at code 8.", "",
              "| code | " + " | ".join(f"{corner} (uA) | step (%)" for corner in corners) + " |",
              "|---|" + "---|---|" * len(corners)]
    for code in range(CODES):
        cells = []
        for corner in corners:
            currents = rows[corner].get("currents")
            if currents is None:
                cells += ["", ""]
                continue
            step = "" if code == CODES - 1 else \
                f"{(currents[code + 1] - currents[code]) / currents[UNTRIMMED] * 100:.2f}"
            cells += [f"{currents[code]:.3f}", step]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "## Every seed", "",
              "| corner | seed | code | untrimmed (%) | trimmed (%) | smallest DAC step (%) |",
              "|---|---|---|---|---|---|"]
    for corner, seed, figures, reason in sorted(samples, key=lambda sample: (
            corners.index(sample[0]), sample[1])):
        if figures is None:
            reason = reason.replace(f"{ROOT}/", "")
            lines.append(f"| {corner} | {seed} | failed: {reason} | | | |")
        else:
            lines.append(f"| {corner} | {seed} | {int(figures['code'])} "
                         f"| {figures['untrimmed_pct']:.2f} | {figures['trimmed_pct']:.2f} "
                         f"| {figures['dac_step_min_pct']:.3f} |")
    return "\n".join(lines) + "\n"


# bench

def bench(procedure=True):
    folder, header, cells, supply = spicerun.signoff_environment(TrimError)

    for stale in ("gm_untrimmed.dat", "gm_trimmed.dat"):
        (folder / stale).unlink(missing_ok=True)
    deck = write_deck(folder, header, cells, supply, procedure)
    log, found = spicerun.run(folder, deck, TrimError, tolerate=True)
    retries = retried_points(log, found)

    currents, profiles, chosen = read_log(log, procedure)
    steps = dac_steps(currents)
    print("trim: DAC currents " + " ".join(f"{current * 1e6:.4f}" for current in currents)
          + " uA")
    print("trim: DAC steps " + " ".join(f"{step:.3f}" for step in steps) + " %")
    if not procedure:
        print(f"dac_step_min_pct = {min(steps):.4f}")
        print(f"dac_step_max_pct = {max(steps):.4f}")
        return 0

    try:
        untrimmed = gm.dc_flatness(folder / "gm_untrimmed.dat", supply)
        trimmed = gm.dc_flatness(folder / "gm_trimmed.dat", supply)
    except gm.CurveError as error:
        raise TrimError(str(error))
    if retries:
        print(f"trim: operating points retried at a pivot threshold of 0.1 at Vin = "
              + ", ".join(f"{level:g}" for level in retries) + " V")
    for code, levels, bandwidths in profiles:
        print(f"trim: profile at code {code}, {len(levels)} levels from {levels[0]:g} V to "
              f"{levels[-1]:g} V, bandwidth {min(bandwidths) / 1e3:.2f} to "
              f"{max(bandwidths) / 1e3:.2f} kHz, spread {profile_spread(bandwidths):.2f} %")
    print(f"code = {chosen}")
    print(f"untrimmed_pct = {untrimmed[0]:.4f}")
    print(f"trimmed_pct = {trimmed[0]:.4f}")
    print(f"dac_step_min_pct = {min(steps):.4f}")
    print(f"dac_step_max_pct = {max(steps):.4f}")
    print(f"gain_step_pct = {gain_step(profiles):.4f}")
    return 0


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "report":
        if len(sys.argv) != 5:
            raise TrimError("usage: trim.py report FOLDER COMMAND VIEW")
        samples = collect(sys.argv[2])
        sys.stdout.write(report(samples, sys.argv[3], sys.argv[4]))
        failed = [sample for sample in samples if sample[2] is None]
        if failed:
            print(f"trim.py: {len(failed)} of {len(samples)} seeds gave no figures",
                  file=sys.stderr)
            return 1
        return 0
    if len(sys.argv) > 1 and sys.argv[1] == "dac":
        return bench(procedure=False)
    return bench()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        sys.exit(1)
