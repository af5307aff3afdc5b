# Generates the datasheet's plots in doc/ and its figure summary from the runs of `make datasheet`
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gm as gm_bench  # noqa: E402

FIVE = ("tt", "ss_cold", "ff_hot", "sf", "fs")
EDGES = ("tt", "ss_cold", "ff_hot")

# bench and corners of every datasheet run, in the order make runs them
RUNS = (
    ("follower", FIVE),
    ("supply", FIVE),
    ("powerdown", FIVE),
    ("psrr", FIVE),
    ("noise", ("tt",)),
    ("step", EDGES),
    ("wakeup", EDGES),
    ("loop", FIVE),
    ("gm", FIVE),
)

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red",
           "sf": "tab:green", "fs": "tab:orange"}
VCM_NAMES = {"low": "0.1 V", "middle": "VDD/2", "high": "VDD-0.1 V"}
VCM_STYLES = {"low": ":", "middle": "-", "high": "--"}

# the rppd strip's noise against a plain resistor of its value, at 1 MHz
RPPD_NOISE_RANGE = (0.9, 1.1)


class RunError(Exception):
    pass


def run_folder(root, bench, corner):
    return Path(root) / f"{bench}.{corner}" / "spec" / bench / corner


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise RunError(f"{where}: {text!r} is not finite")
    return value


def read_columns(path, names):
    """A wrdata file with its vector names on the first line, first column rising."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise RunError(f"{path} is empty")
    if lines[0] != list(names):
        raise RunError(f"{path}: columns {' '.join(lines[0])}, expected {' '.join(names)}")
    rows = lines[1:]
    if len(rows) < 2:
        raise RunError(f"{path} holds {len(rows)} points")

    columns = {name: [] for name in names}
    for number_of_line, fields in enumerate(rows, 2):
        where = f"{path} line {number_of_line}"
        if len(fields) != len(names):
            raise RunError(f"{where}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(number(field, where))

    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise RunError(f"{path}: {names[0]} does not rise steadily")
    return columns


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """Figures printed as 'name = value' in a run's log, each once or always alike."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        value = number(match.group(2), f"{path}: {name}")
        if name in found and found[name] != value:
            raise RunError(f"{path}: {name} is printed as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return found


def matched_lines(path, prefix, pattern):
    """Every line that starts with prefix (or one of several) must match pattern in full."""
    matches = []
    for line in read_text(path).splitlines():
        if not line.startswith(prefix):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise RunError(f"{path}: garbled line {line.strip()!r}")
        matches.append(match)
    return matches


LOOP_POINT = re.compile(r"point: vcm (\S+) V, dc gain (\S+) dB, ugf (\S+) MHz, margin (\S+) deg")
LOOP_COUNT = re.compile(r"loop: (\d+) points")


def read_loop_points(path):
    """The loop bench's 'point:' lines, as Vcm, DC gain, UGF and phase margin."""
    text = read_text(path)
    if "no unity-gain crossing" in text:
        raise RunError(f"{path}: a Vcm point has no unity-gain crossing")
    points = [tuple(number(value, f"{path}: {match.group(0)}") for value in match.groups())
              for match in matched_lines(path, "point:", LOOP_POINT)]
    counts = matched_lines(path, "loop:", LOOP_COUNT)
    if len(counts) != 1:
        raise RunError(f"{path}: {len(counts)} 'loop: N points' lines, expected one")
    expected = int(counts[0].group(1))
    if len(points) != expected or expected < 2:
        raise RunError(f"{path}: {len(points)} points, the bench counted {expected}")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise RunError(f"{path}: vcm does not rise steadily")
    return points


WAKE_LINE = re.compile(r"(x\w+\.out): (?:settled (\S+) us after the edge|"
                       r"excursion (\S+) mV, from \S+ V at the edge toward \S+ V)")
# the group of WAKE_LINE that holds each kind of figure, and its name in messages
WAKE_KINDS = {"settled": (2, "settling times"), "excursion": (3, "excursions")}
WAKE_CASES = ("xen_low.out", "xpd_low.out", "xen_high.out", "xpd_high.out")


def read_wake(path, kind):
    """One figure of each wake-up case from the wakeup bench's log: 'settled' (us from the
    edge) or 'excursion' (mV outside the span). A case's line that is neither is garbled."""
    group, title = WAKE_KINDS[kind]
    prefixes = tuple(f"{case}:" for case in WAKE_CASES)
    found = {}
    for match in matched_lines(path, prefixes, WAKE_LINE):
        if match.group(group) is None:
            continue
        case = match.group(1)
        if case in found:
            raise RunError(f"{path}: two {title} for {case}")
        found[case] = number(match.group(group), f"{path}: {case}")
    if sorted(found) != sorted(WAKE_CASES):
        raise RunError(f"{path}: {title} for {', '.join(sorted(found)) or 'no case'}, "
                       f"expected {', '.join(WAKE_CASES)}")
    return found


def read_settling(path):
    """Settling time of each wake-up case, in us from its edge."""
    return read_wake(path, "settled")


def read_excursion(path):
    """How far OUT leaves the span between its level at the edge and its final value, in
    mV, for each wake-up case."""
    return read_wake(path, "excursion")


POWERDOWN_CASE = re.compile(r"case (\d): supply (\S+) uA, into OUT (\S+) uA")


def read_powerdown_cases(path):
    """Supply and OUT currents of the six power-down and standby cases, in uA."""
    found = {}
    for match in matched_lines(path, "case ", POWERDOWN_CASE):
        where = f"{path}: case {match.group(1)}"
        found[int(match.group(1))] = (number(match.group(2), where),
                                      number(match.group(3), where))
    if sorted(found) != list(range(1, 7)):
        raise RunError(f"{path}: cases {sorted(found)}, expected 1 to 6")
    return found


def at_frequency(frequencies, values, frequency):
    """Linear in log frequency between the two grid points around frequency."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise RunError(f"{frequency:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            low, high = frequencies[index - 1], frequencies[index]
            fraction = math.log(frequency / low) / math.log(high / low)
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def largest_error(curve):
    """Largest |OUT - IN| of a follower curve, in mV."""
    return max(abs(value) for value in curve["signed_error_mv"])


def loop_worst(points):
    """Lowest DC gain, UGF and phase margin over the loop bench's Vcm points."""
    return tuple(min(point[column] for point in points) for column in (1, 2, 3))


def worst(by_corner, highest):
    """The corner with the highest (or lowest) value and that value."""
    if not by_corner:
        raise RunError("no values to pick a worst from")
    pick = max if highest else min
    corner = pick(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


# readers, one per datasheet run

FOLLOWER_COLUMNS = ("v-sweep", "v(out)", "signed_error_mv")
WAKE_COLUMNS = ("time",) + tuple(f"v({case})" for case in WAKE_CASES) + (
    "v(xref_low.out)", "v(xref_high.out)")
STEP_COLUMNS = ("time", "v(src)", "v(out)")
NOISE_COLUMNS = ("frequency", "density_low_nv", "density_middle_nv", "density_high_nv",
                 "output_low_nv", "output_middle_nv", "output_high_nv")
PSRR_COLUMNS = ("frequency", "psrr_low_db", "psrr_middle_db", "psrr_high_db")
STEP_FIGURES = ("slew_rise_v_us", "slew_fall_v_us", "settle_rise_us", "settle_fall_us")
NOISE_FIGURES = ("rppd_noise_ratio", "output_uv_low", "output_uv_middle", "output_uv_high")


def follower_curve(root, corner):
    return read_columns(run_folder(root, "follower", corner) / "follower.dat", FOLLOWER_COLUMNS)


def gm_curve(root, corner):
    try:
        return gm_bench.read_curve(run_folder(root, "gm", corner) / gm_bench.DATA_FILE)
    except gm_bench.CurveError as error:
        raise RunError(str(error))


def noise_run(root):
    folder = run_folder(root, "noise", "tt")
    figures = read_figures(folder / "run.log", NOISE_FIGURES)
    ratio = figures["rppd_noise_ratio"]
    if not RPPD_NOISE_RANGE[0] <= ratio <= RPPD_NOISE_RANGE[1]:
        raise RunError(f"{folder}: the rppd strip makes {ratio:g} of its thermal noise, "
                       f"so the noise figures cannot be trusted")
    return read_columns(folder / "noise.dat", NOISE_COLUMNS), figures


# figure summary

def summary(root):
    lines = []

    def worst_line(label, by_corner, unit, highest):
        corner, value = worst(by_corner, highest)
        listed = ", ".join(f"{name} {by_corner[name]:.4g}" for name in by_corner)
        lines.append(f"{label}: worst {value:.4g} {unit} at {corner} ({listed})")

    errors = {corner: largest_error(follower_curve(root, corner)) for corner in FIVE}
    worst_line("follower error, 0.1 V to VDD-0.1 V", errors, "mV", True)

    deviations, means = {}, {}
    for corner in FIVE:
        deviations[corner], means[corner] = gm_bench.flatness(
            [point.gm_low for point in gm_curve(root, corner)], "gm at DC")
    worst_line("gm deviation at DC, 0 V to VDD", deviations, "%", True)
    worst_line("mean gm at DC", means, "uS", False)

    margins, bandwidths, gains = {}, {}, {}
    for corner in FIVE:
        gains[corner], bandwidths[corner], margins[corner] = loop_worst(
            read_loop_points(run_folder(root, "loop", corner) / "run.log"))
    worst_line("loop phase margin over Vcm", margins, "deg", False)
    worst_line("loop UGF over Vcm", bandwidths, "MHz", False)
    worst_line("loop DC gain over Vcm", gains, "dB", False)

    wake_logs = {corner: run_folder(root, "wakeup", corner) / "run.log" for corner in EDGES}
    for reader, name, unit in ((read_settling, "settling", "us"),
                               (read_excursion, "excursion", "mV")):
        figures = {corner: reader(log) for corner, log in wake_logs.items()}
        for case in WAKE_CASES:
            worst_line(f"wake-up {name}, {case}",
                       {corner: figures[corner][case] for corner in EDGES}, unit, True)

    steps = {corner: read_figures(run_folder(root, "step", corner) / "run.log", STEP_FIGURES)
             for corner in EDGES}
    for name in STEP_FIGURES:
        highest = name.startswith("settle")
        worst_line(f"step {name}", {corner: steps[corner][name] for corner in EDGES},
                   "V/us" if not highest else "us", highest)

    density, figures = noise_run(root)
    lines.append(f"noise: rppd strip check {figures['rppd_noise_ratio']:.4g} of 4kTR")
    for case, name in VCM_NAMES.items():
        spots = []
        for frequency in (1e3, 1e4, 1e5, 1e6):
            value = at_frequency(density["frequency"], density[f"density_{case}_nv"], frequency)
            spots.append(f"{frequency:g} Hz {value:.4g}")
        lines.append(f"input noise at {name}, tt, nV/rtHz: {', '.join(spots)}; "
                     f"output {figures[f'output_uv_{case}']:.4g} uV rms, 10 Hz to 100 MHz")

    for frequency in (100.0, 1e4, 1e5, 1e6):
        for case in VCM_NAMES:
            rejection = {}
            for corner in FIVE:
                curve = read_columns(run_folder(root, "psrr", corner) / "psrr.dat", PSRR_COLUMNS)
                rejection[corner] = at_frequency(curve["frequency"], curve[f"psrr_{case}_db"],
                                                 frequency)
            worst_line(f"PSRR at {frequency:g} Hz, {VCM_NAMES[case]}", rejection, "dB", False)

    quiescent = {corner: read_figures(run_folder(root, "supply", corner) / "run.log",
                                      ("iq_ua",))["iq_ua"] for corner in FIVE}
    worst_line("active supply current", quiescent, "uA", True)
    powered_down, standby, leakage = {}, {}, {}
    for corner in FIVE:
        log = run_folder(root, "powerdown", corner) / "run.log"
        figures = read_figures(log, ("ivdd_ua", "iout_ua"))
        powered_down[corner] = figures["ivdd_ua"]
        leakage[corner] = figures["iout_ua"]
        standby[corner] = max(read_powerdown_cases(log)[case][0] for case in (5, 6))
    worst_line("power-down supply current", powered_down, "uA", True)
    worst_line("standby supply current", standby, "uA", True)
    worst_line("current into OUT, power-down and standby", leakage, "uA", True)
    return lines


# plots

# matplotlib is loaded only for drawing, so the readers' tests run without it
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def new_figure(panels=1):
    figure, axes = pyplot().subplots(1, panels, figsize=(4.2 * panels, 3.2), squeeze=False)
    return figure, list(axes[0])


def save(figure, path):
    for axes in figure.axes:
        axes.grid(True, linewidth=0.4, alpha=0.5)
    figure.axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None,
                                          "Description": "generated by doc/plots.py"})
    pyplot().close(figure)


def plot_follower(root, out):
    figure, (axes,) = new_figure()
    for corner in FIVE:
        curve = follower_curve(root, corner)
        axes.plot(curve["v-sweep"], curve["signed_error_mv"], color=COLOURS[corner], label=corner)
    axes.set_xlabel("IN (V)")
    axes.set_ylabel("OUT - IN (mV)")
    axes.set_title("Follower error, three blocks extracted", fontsize=9)
    save(figure, out / "follower_error.png")


def plot_gm(root, out):
    figure, (low, high) = new_figure(2)
    for corner in FIVE:
        curve = gm_curve(root, corner)
        common_mode = [point.common_mode for point in curve]
        low.plot(common_mode, [point.gm_low for point in curve], color=COLOURS[corner], label=corner)
        high.plot(common_mode, [point.gm_high for point in curve], color=COLOURS[corner],
                  label=corner)
    for axes, title in ((low, "Input gm at DC"), (high, "|gm| at 5 MHz")):
        axes.set_xlabel("pin common mode (V)")
        axes.set_ylabel("gm (uS)")
        axes.set_title(f"{title}, three blocks extracted", fontsize=9)
    save(figure, out / "gm.png")


def plot_loop(root, out):
    figure, (bandwidth, margin) = new_figure(2)
    for corner in FIVE:
        points = read_loop_points(run_folder(root, "loop", corner) / "run.log")
        vcm = [point[0] for point in points]
        bandwidth.plot(vcm, [point[2] for point in points], ".-", markersize=3,
                       color=COLOURS[corner], label=corner)
        margin.plot(vcm, [point[3] for point in points], ".-", markersize=3,
                    color=COLOURS[corner], label=corner)
    bandwidth.axhline(4, color="grey", linestyle="--", linewidth=0.8)
    margin.axhline(55, color="grey", linestyle="--", linewidth=0.8)
    bandwidth.set_ylabel("UGF (MHz)")
    margin.set_ylabel("phase margin (deg)")
    for axes in (bandwidth, margin):
        axes.set_xlabel("Vcm (V)")
    bandwidth.set_title("Loop gain UGF, three blocks extracted", fontsize=9)
    margin.set_title("Phase margin, three blocks extracted", fontsize=9)
    save(figure, out / "loop.png")


def plot_wakeup(root, out):
    figure, (low, high) = new_figure(2)
    edge = 5.0
    for corner in EDGES:
        curve = read_columns(run_folder(root, "wakeup", corner) / "wakeup.dat", WAKE_COLUMNS)
        time = [(value * 1e6 - edge) for value in curve["time"]]
        for axes, level in ((low, "low"), (high, "high")):
            for start, style in (("en", "-"), ("pd", "--")):
                axes.plot(time, curve[f"v(x{start}_{level}.out)"], style, color=COLOURS[corner],
                          linewidth=1, label=f"{corner}, {start.upper()} edge")
    for axes, level in ((low, "0.1 V"), (high, "VDD-0.1 V")):
        axes.set_xlim(-0.5, 2.5)
        axes.set_xlabel("time from the edge (us)")
        axes.set_ylabel("OUT (V)")
        axes.set_title(f"Wake-up, IN at {level}, three blocks extracted", fontsize=9)
    save(figure, out / "wakeup.png")


def plot_step(root, out):
    figure, (rise, fall) = new_figure(2)
    for corner in EDGES:
        curve = read_columns(run_folder(root, "step", corner) / "step.dat", STEP_COLUMNS)
        for axes, edge in ((rise, 10.0), (fall, 20.0)):
            time = [value * 1e6 - edge for value in curve["time"]]
            axes.plot(time, curve["v(out)"], color=COLOURS[corner], linewidth=1, label=corner)
            if corner == "tt":
                axes.plot(time, curve["v(src)"], color="grey", linewidth=0.8, linestyle=":",
                          label="source")
    for axes, title in ((rise, "rising"), (fall, "falling")):
        axes.set_xlim(-0.1, 1.0)
        axes.set_xlabel("time from the source edge (us)")
        axes.set_ylabel("OUT (V)")
        axes.set_title(f"0.1 V to VDD-0.1 V step, {title}", fontsize=9)
    save(figure, out / "step.png")


def plot_noise(root, out):
    density, _ = noise_run(root)
    figure, (axes,) = new_figure()
    for case, name in VCM_NAMES.items():
        axes.loglog(density["frequency"], density[f"density_{case}_nv"], VCM_STYLES[case],
                    color="black", linewidth=1, label=f"Vcm {name}")
    source = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3) * 1e9
    axes.axhline(source, color="grey", linestyle="-.", linewidth=0.8, label="1 kohm source")
    axes.set_xlim(10, 1e7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise, .noise at tt", fontsize=9)
    save(figure, out / "noise.png")


def plot_psrr(root, out):
    figure, (axes,) = new_figure()
    for corner in FIVE:
        curve = read_columns(run_folder(root, "psrr", corner) / "psrr.dat", PSRR_COLUMNS)
        axes.semilogx(curve["frequency"], curve["psrr_middle_db"], color=COLOURS[corner],
                      linewidth=1, label=f"{corner}, VDD/2")
        if corner == "tt":
            for case in ("low", "high"):
                axes.semilogx(curve["frequency"], curve[f"psrr_{case}_db"], VCM_STYLES[case],
                              color=COLOURS[corner], linewidth=1,
                              label=f"tt, {VCM_NAMES[case]}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Rejection of VDD, three blocks extracted", fontsize=9)
    save(figure, out / "psrr.png")


PLOTS = (plot_follower, plot_gm, plot_loop, plot_wakeup, plot_step, plot_noise, plot_psrr)


def main(arguments):
    if arguments == ["--runs"]:
        for bench, corners in RUNS:
            for corner in corners:
                print(bench, corner)
        return 0
    if len(arguments) != 2:
        print("usage: plots.py --runs | plots.py RUN_FOLDER PLOT_FOLDER", file=sys.stderr)
        return 2
    root, out = Path(arguments[0]), Path(arguments[1])
    try:
        lines = summary(root)
        for plot in PLOTS:
            plot(root, out)
    except RunError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
