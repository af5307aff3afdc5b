#!/usr/bin/env python3
"""Fit of the Verilog-A model to block runs at one corner, and its loop against the transistors'."""
import os
import re
import sys
from pathlib import Path

import numpy as np

import spicerun

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "spice" / "clutchbuffer.spice"
LOOP_DECK = ROOT / "benches" / "loop.sp"
MODEL_NAME = "clutchbuffer_fit"
KNOTS = 16
DC_STEP = 0.05
BLOCK_SWEEP = "dec 20 0.1 300meg"
# The stage and shifter fits stop at 20 MHz, about three times the highest UGF, because
# poles above that only bend the phase past the crossover.
FIT_LIMIT_HZ = 20e6
STAGE_FIT_FROM_HZ = 100
# DC loop gain (about 80 dB) above which the gain table no longer picks knots
GAIN_KNOT_LIMIT = 1e4
# The core's gm drops by about 4 % below 100 Hz through a slow doublet, so the tables take
# gm at 10 kHz, where it holds up to the UGF, and the gain is the DC loop gain divided by it.
# The stage fit starts above that doublet.
GM_FREQUENCY = 10e3
# lowest loop gain at DC that a block run may show (the real one is 42 dB or more)
MINIMUM_LOOP_GAIN = 10
# the tries after a failed or invalid block run: (shift of Vcm in V, solver). KLU solves
# points whose cold operating point Sparse 1.3 loses, and the other way round.
RETRIES = ((0.0, "klu"), (0.005, "sparse"), (-0.005, "klu"))
# KLU's and Sparse 1.3's pivot thresholds in the block runs
PIVOT = {"sparse": "0.1", "klu": "1e-2"}
# the follower THD record: 10 kHz, 2.8 Vpp, 10 periods after one to settle
THD_FREQUENCY = 10e3
THD_AMPLITUDE = 1.4
THD_PERIODS = 10
THD_SAMPLES = 2000
THD_HARMONICS = 10
SCALES = ("frequency", "v-sweep", "time")
POINT = re.compile(r"^point: vcm (\S+) V, dc gain (\S+) dB, ugf (\S+) MHz, margin (\S+) deg$")


class ModelError(Exception):
    pass


def common_mode_points(supply):
    """The Vcm points of benches/loop.sp: 0.1 V steps at each end, 50 mV in between."""
    dense = int(np.floor((supply - 1.4) / 0.05 + 1e-6)) + 1
    points = [0.1 + 0.1 * index for index in range(6)]
    points += [0.7 + 0.05 * index for index in range(dense)]
    points += [supply - 0.6 + 0.1 * index for index in range(6)]
    return points


# block runs

BLOCK_NETLIST = """\
* the top level, with ammeters at the core's drain ports
xcontrol en pd active active_b ref_on ref_on_b vdd 0 control
xreference ref_on ref_on_b trim3 trim2 trim1 trim0 ibn_core ibp_core ibn_sum ibp_sum ib_ab vdd 0 reference
xinput_core in sense dn_p dn_m dp_p dp_m ibn_core ibp_core active active_b vdd 0 input_core
xsumming fold_dn_p fold_dn_m fold_dp_p fold_dp_m gp gn ibn_sum ibp_sum active active_b out_on out_on_b vdd 0 summing
xoutput_stage gp gn out fold_dn_p fold_dp_p ib_ab out_on out_on_b vdd 0 output_stage

vam_dn_p fold_dn_p dn_p 0
vam_dn_m fold_dn_m dn_m 0
vam_dp_p dp_p fold_dp_p 0
vam_dp_m dp_m fold_dp_m 0

* top-level wire loads of spice/clutchbuffer.spice
cw_active active 0 30f
cw_active_b active_b 0 30f
cw_ref_on ref_on 0 10f
cw_ref_on_b ref_on_b 0 10f
cw_trim3 trim3 0 5f
cw_trim2 trim2 0 5f
cw_trim1 trim1 0 5f
cw_trim0 trim0 0 5f
cw_ibn_core ibn_core 0 15f
cw_ibp_core ibp_core 0 15f
cw_ibn_sum ibn_sum 0 20f
cw_ibp_sum ibp_sum 0 20f
cw_ib_ab ib_ab 0 20f
cw_dn_p fold_dn_p 0 18f
cw_dn_m fold_dn_m 0 8f
cw_dp_p fold_dp_p 0 18f
cw_dp_m fold_dp_m 0 8f
cw_gp gp 0 10f
cw_gn gn 0 10f
cw_out_on out_on 0 10f
cw_out_on_b out_on_b 0 10f

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vpd pd_src 0 0
rpd pd_src pd 1k
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* source, and the loop bench's load of 5 pF || 10 kohm to VDD/2
vin in_dc 0 dc {vdd/2}
vin_ac in_src in_dc dc 0 ac 0.5
rin in_src in 1k
cload out 0 5p
rload out mid 10k
vmid mid 0 {vdd/2}

* The inductor closes the follower at DC and opens it above a millihertz, where the
* capacitor drives SENSE in antiphase to IN, so the core sees a pure difference. It
* lands on SENSE itself, as in the gm bench, whose operating points from cold failed
* through the drive's 1 kohm.
lclose out sense 1g
cdrive drive sense_src 1
vdrive drive 0 dc 0 ac 0.5 180
rsense sense_src sense 1k
"""

DC_VECTORS = ("tail_n", "tail_p", "v(out)", "supply_current")
AC_VECTORS = ("vdiff", "in_n", "in_p", "v(out)", "v(in)", "input_current")


def write_block_deck(folder, header, cells, supply, points, name="blocks", sweep=True,
                     solver="sparse"):
    """The DC sweep (when asked) and one AC run for each (index, vcm) in points, on Sparse
    1.3 or KLU."""
    if solver not in PIVOT:
        raise ModelError(f"no solver {solver!r}")
    steps = int(round(supply / DC_STEP))
    lines = [
        "* Clutchbuffer model blocks: core gm and the summing and output stages",
        f".include {header}",
        f".include {cells}",
        "",
        BLOCK_NETLIST,
        ".save v(in) v(sense) v(out) i(vdd) i(vin_ac) i(vam_dn_p) i(vam_dn_m) i(vam_dp_p) i(vam_dp_m)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option numdgt=8 {solver}",
        # The planted R_S slip left the sweep's first operating point without a solution
        # until every node had a shunt. With the three drawn blocks extracted, the slip at
        # ss_cold on KLU (ngspice 45's default) lost the DC sweep's last point (VDD) and
        # eight AC points at a pivot threshold of 1e-2, and twelve AC points at 0.1. On
        # Sparse 1.3 at 0.1 the slip and the good circuit converged every point at the
        # five corners. A point that still fails runs again on KLU at 1e-2, which solved
        # those twelve points 5 mV above in a scratch run.
        f"option rshunt=1e12 pivrel={PIVOT[solver]}",
    ]
    if sweep:
        lines += [
            "",
            "* tail currents, swing and supply current along the closed follower",
            f"dc vin 0 {steps * DC_STEP:.4f} {DC_STEP}",
            "let tail_n = i(vam_dn_p) + i(vam_dn_m)",
            "let tail_p = i(vam_dp_p) + i(vam_dp_m)",
            "let supply_current = -i(vdd)",
            "wrdata dc.dat " + " ".join(DC_VECTORS),
            "destroy all",
        ]
    for index, vcm in points:
        lines += [
            "",
            f"alter vin dc = {vcm:.6f}",
            f"ac {BLOCK_SWEEP}",
            "let vdiff = v(in) - v(sense)",
            "let in_n = i(vam_dn_p) - i(vam_dn_m)",
            "let in_p = i(vam_dp_m) - i(vam_dp_p)",
            "let input_current = -i(vin_ac)",
            f"wrdata block_{index}.dat " + " ".join(AC_VECTORS),
            "destroy all",
        ]
    lines += [".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


MODES_DECK = """\
* Clutchbuffer model blocks: supply current in standby and in power-down
.include {header}
.include {cells}
.include {top_level}

* Both copies start active, then EN falls or PD rises at 5 us, as in the powerdown bench.
.subckt case supply pd en
xdut in out out en pd trim3 trim2 trim1 trim0 supply 0 clutchbuffer
rtrim3 supply trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vin src 0 {{vdd/2}}
rin src in 1k
cload out 0 5p
rload out mid 10k
vmid mid 0 {{vdd/2}}
.ends

ven_off en_off_src 0 pwl(0 0 1u {{vdd}} 5u {{vdd}} 5.005u 0)
ren_off en_off_src en_off 1k
vpd_on pd_on_src 0 pwl(0 0 5u 0 5.005u {{vdd}})
rpd_on pd_on_src pd_on 1k
vpd_off pd_off_src 0 0
rpd_off pd_off_src pd_off 1k
ven_on en_on_src 0 pwl(0 0 1u {{vdd}})
ren_on en_on_src en_on 1k

vdd_standby s1 0 pwl(0 0 1u {{vdd}})
x1 s1 pd_off en_off case
vdd_off s2 0 pwl(0 0 1u {{vdd}})
x2 s2 pd_on en_on case

.save i(vdd_standby) i(vdd_off)

.control
set num_threads=1
tran 10n 40u
meas tran standby avg i(vdd_standby) from=35u to=40u
meas tran off avg i(vdd_off) from=35u to=40u
let standby_current = -standby
let off_current = -off
echo "mode: standby $&standby_current A"
echo "mode: off $&off_current A"
.endc
.end
"""
MODE = re.compile(r"^mode: (standby|off) (\S+) A$")


def mode_currents(log):
    """Supply current in standby and in power-down from the modes deck's log."""
    currents = {}
    for line in Path(log).read_text().splitlines():
        if line.startswith("mode:"):
            match = MODE.match(line.strip())
            if not match:
                raise ModelError(f"{Path(log).name}: unparsed line '{line.strip()}'")
            value = float(match.group(2))
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"{Path(log).name}: bad current '{line.strip()}'")
            currents[match.group(1)] = value
    if set(currents) != {"standby", "off"}:
        raise ModelError(f"{Path(log).name} lacks a mode current")
    return currents


def read_table(path, names, complex_values):
    return spicerun.read_table(path, names, complex_values, ModelError, SCALES)


def block_valid(block):
    """An AC run whose operating point is the closed follower has a large loop gain at its
    lowest frequency. A run that settled elsewhere (the output at a rail) has almost none."""
    _, vectors = block
    return bool(abs(vectors["v(out)"][0] / vectors["vdiff"][0]) >= MINIMUM_LOOP_GAIN)


def block_runs(folder, header, cells, supply, points):
    """Block runs at every point. The AC operating point of each point is solved from cold
    and fails now and then, so a failed or invalid point is run again as RETRIES says.
    Returns the DC sweep, the points as run and their AC tables."""
    for stale in folder.glob("block_*.dat"):
        stale.unlink()
    _, trouble = spicerun.run(folder, write_block_deck(folder, header, cells, supply,
                                                       list(enumerate(points))),
                              ModelError, tolerate=True)
    dc = read_table(folder / "dc.dat", DC_VECTORS, False)
    used = list(points)
    blocks = [None] * len(points)

    def collect():
        for index in range(len(points)):
            path = folder / f"block_{index}.dat"
            if blocks[index] is None and path.exists():
                block = read_table(path, AC_VECTORS, True)
                if block_valid(block):
                    blocks[index] = block
                else:
                    path.unlink()

    collect()
    failed = [index for index, block in enumerate(blocks) if block is None]
    if trouble and not failed:
        raise ModelError(f"ngspice reported in {trouble[0]}")
    for attempt, (nudge, solver) in enumerate(RETRIES):
        if not failed:
            break
        retry = [(index, points[index] + nudge) for index in failed]
        for index, vcm in retry:
            print(f"model: no valid block run at vcm {points[index]:.3f} V, run again at "
                  f"{vcm:.3f} V on {solver}")
            used[index] = vcm
        deck = write_block_deck(folder, header, cells, supply, retry,
                                name=f"blocks_retry{attempt + 1}", sweep=False, solver=solver)
        # ngspice exits with 1 when every analysis of a deck failed; the points that are
        # still missing then go on to the next try, and the last one's misses fail the run
        try:
            spicerun.run(folder, deck, ModelError, tolerate=True)
        except ModelError as failure:
            print(f"model: {failure}")
        collect()
        failed = [index for index, block in enumerate(blocks) if block is None]
    if failed:
        raise ModelError("no valid block run at vcm "
                         + ", ".join(f"{points[index]:.3f}" for index in failed) + " V")
    return dc, used, blocks


# fit

def rational_fit(frequency, response, zeros, poles, iterations=30):
    """Sanathanan-Koerner fit of b0 + b1 s + ... over 1 + a1 s + ..., relative error
    weighted. The iteration can wander before it settles, so the best step is kept."""
    s = 2j * np.pi * np.asarray(frequency)
    response = np.asarray(response)
    weight = 1 / np.abs(response)
    best = (np.inf, None, None)
    for _ in range(iterations):
        columns = [s ** order for order in range(zeros + 1)]
        columns += [-response * s ** order for order in range(1, poles + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = response * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        scale = np.linalg.norm(stacked, axis=0)
        solution = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]),
                                   rcond=None)[0] / scale
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
        error = np.max(np.abs(fitted / response - 1))
        if error < best[0]:
            best = (error, numerator, denominator)
        weight = 1 / np.abs(np.polyval(denominator[::-1], s) * response)
    return best[1], best[2]


def evaluate(frequency, numerator, denominator):
    s = 2j * np.pi * np.asarray(frequency)
    return np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)


def corners_hz(coefficients, what):
    """Corner frequencies of the real roots of c0 + c1 s + ..., positive for left-half-plane roots."""
    roots = np.roots(coefficients[::-1])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots)):
        raise ModelError(f"the {what} came out complex: {roots}")
    return np.sort(-roots.real / (2 * np.pi))


def fit_stages(frequency, transimpedance):
    """Gain, first and second pole, and the zero's time constant (lead, positive for a
    left-half-plane zero) of the summing and output stages."""
    frequency = np.asarray(frequency)
    band = (frequency >= STAGE_FIT_FROM_HZ) & (frequency <= FIT_LIMIT_HZ)
    numerator, denominator = rational_fit(frequency[band], transimpedance[band], 1, 2)
    poles = corners_hz(denominator, "stage poles")
    # The summing node's conductance is near zero once the fold is cascoded well, so the
    # first pole may sit on either side of the axis with a DC gain of either sign. Above
    # it the stage is an integrator, and its constant (gain times pole) must be positive.
    unity = numerator[0] * poles[0]
    if poles[1] <= 0 or unity <= 0:
        raise ModelError(f"a stage pole lies in the right half plane: {poles} Hz")
    error = np.max(np.abs(evaluate(frequency[band], numerator, denominator)
                          / transimpedance[band] - 1))
    return {"gain": numerator[0], "pole1": poles[0], "pole2": poles[1], "unity": unity,
            "lead": numerator[1] / numerator[0], "error": error}


def fit_shifter(frequency, response):
    """Two lead-lag sections of the p path, normalised to its gm at GM_FREQUENCY."""
    frequency = np.asarray(frequency)
    band = (frequency >= GM_FREQUENCY) & (frequency <= FIT_LIMIT_HZ)
    # a real scale keeps the fit's coefficients real
    normalised = response[band] / response[band][0].real
    numerator, denominator = rational_fit(frequency[band], normalised, 2, 2)
    zeros = corners_hz(numerator, "shifter zeros")
    poles = corners_hz(denominator, "shifter poles")
    if np.any(poles <= 0) or np.any(zeros <= 0):
        raise ModelError(f"the shifter fit left the left half plane: poles {poles}, zeros {zeros}")
    error = np.max(np.abs(evaluate(frequency[band], numerator, denominator) / normalised - 1))
    return {"pole1": poles[0], "zero1": zeros[0], "pole2": poles[1], "zero2": zeros[1],
            "error": error}


def choose_knots(positions, tables, count):
    """Indices of count points, the ends first, each next one where linear interpolation
    misses most. Each table comes with the scale in which its misses are compared."""
    positions = np.asarray(positions, dtype=float)
    if len(positions) < count:
        raise ModelError(f"{len(positions)} points cannot give {count} knots")
    if np.any(np.diff(positions) <= 0):
        raise ModelError("the knot positions do not rise")
    for values, scale in tables:
        if len(values) != len(positions) or not scale > 0:
            raise ModelError("a table does not match its positions or has no scale")
    chosen = [0, len(positions) - 1]
    while len(chosen) < count:
        knots = sorted(chosen)
        miss = np.zeros(len(positions))
        for values, scale in tables:
            values = np.asarray(values, dtype=float)
            interpolated = np.interp(positions, positions[knots], values[knots])
            miss = np.maximum(miss, np.abs(interpolated - values) / scale)
        miss[knots] = -1
        chosen.append(int(np.argmax(miss)))
    return sorted(chosen)


def knot_tables(gm_n, gm_p, gain, pole2, miller, lead):
    """The tables that pick the knots, each with its scale: gm as a fraction of the largest
    gm, the gain in log, the pole and the Miller capacitance as fractions of their means,
    and the lead at the second pole. Above GAIN_KNOT_LIMIT the DC gain no longer moves the
    UGF, and its scatter there (the summing node's conductance near zero) would draw knots
    away from the transitions, so it is clipped."""
    gm_scale = np.max(gm_n + gm_p)
    return [(gm_n, gm_scale), (gm_p, gm_scale), (np.log(np.minimum(gain, GAIN_KNOT_LIMIT)), 1.0),
            (pole2, np.mean(pole2)), (miller, np.mean(miller)),
            (lead, 1 / (2 * np.pi * np.mean(pole2)))]


def fit(points, dc, blocks, supply):
    """Model parameters from the DC sweep and the AC runs at each common-mode point."""
    sweep, columns = dc
    gm_n, gm_p, gain, pole2, miller, lead, stage_error = [], [], [], [], [], [], []
    inverted = 0
    for frequency, vectors in blocks:
        difference = vectors["vdiff"]
        index = int(np.argmin(np.abs(frequency - GM_FREQUENCY)))
        gm_n.append((vectors["in_n"][index] / difference[index]).real)
        gm_p.append((vectors["in_p"][index] / difference[index]).real)
        stages = fit_stages(frequency, vectors["v(out)"] / (vectors["in_n"] + vectors["in_p"]))
        if gm_n[-1] + gm_p[-1] <= 0:
            raise ModelError("the input stage has no gm at some point")
        # a summing node with a slightly negative conductance turns the DC loop gain's sign,
        # which the model does not carry: it takes the magnitude and the integrator above
        loop_dc = (vectors["v(out)"][0] / difference[0]).real / (gm_n[-1] + gm_p[-1])
        inverted += loop_dc < 0
        gain.append(abs(loop_dc))
        pole2.append(stages["pole2"])
        miller.append(1 / (2 * np.pi * stages["unity"]))
        lead.append(stages["lead"])
        stage_error.append(stages["error"])
    gm_n, gm_p, gain, pole2 = np.array(gm_n), np.array(gm_p), np.array(gain), np.array(pole2)
    miller, lead = np.array(miller), np.array(lead)
    if np.any(gain <= 0):
        raise ModelError("the DC loop gain is zero at some point")

    # input capacitance of IN at 1 MHz, taken for SENSE as well
    capacitance = []
    for frequency, vectors in blocks:
        index = int(np.argmin(np.abs(frequency - 1e6)))
        admittance = vectors["input_current"][index] / vectors["v(in)"][index]
        capacitance.append(admittance.imag / (2 * np.pi * frequency[index]))
    if min(capacitance) <= 0:
        raise ModelError("the input capacitance of IN is not positive")

    # the p pair alone at the lowest point gives the shifter response
    frequency, vectors = blocks[0]
    if gm_n[0] > 0.01 * gm_p[0]:
        raise ModelError(f"the n pair still has {gm_n[0] * 1e6:.2f} uS at {points[0]:.2f} V")
    shifter = fit_shifter(frequency, vectors["in_p"] / vectors["vdiff"])

    knots = choose_knots(points, knot_tables(gm_n, gm_p, gain, pole2, miller, lead), KNOTS)
    top_n, top_p = int(np.argmax(gm_n)), int(np.argmax(gm_p))
    tail_n = np.interp(points[top_n], sweep, columns["tail_n"])
    tail_p = np.interp(points[top_p], sweep, columns["tail_p"])
    if tail_n <= 0 or tail_p <= 0:
        raise ModelError(f"tail currents {tail_n:.3g} A and {tail_p:.3g} A are not positive")
    output = columns["v(out)"]
    parameters = {f"knot{index + 1}": points[knot] for index, knot in enumerate(knots)}
    for name, values in (("gm_n", gm_n), ("gm_p", gm_p), ("gain", gain), ("pole", pole2),
                         ("lead", lead), ("miller", miller)):
        for index, knot in enumerate(knots):
            parameters[f"{name}{index + 1}"] = values[knot]
    parameters.update({
        "input_cap": float(np.median(capacitance)),
        "shifter_pole1": shifter["pole1"], "shifter_zero1": shifter["zero1"],
        "shifter_pole2": shifter["pole2"], "shifter_zero2": shifter["zero2"],
        "saturation_n": tail_n / gm_n[top_n],
        "saturation_p": tail_p / gm_p[top_p],
        "swing_low": max(output[0] - sweep[0], 0.0),
        "swing_high": max(sweep[-1] - output[-1], 0.0),
        "supply_active": float(np.interp(supply / 2, sweep, columns["supply_current"])),
    })
    quality = {"stage_error": max(stage_error), "shifter_error": shifter["error"],
               "inverted": int(inverted),
               "miller": (min(miller), max(miller))}
    return parameters, quality


def write_model_card(folder, parameters):
    lines = [f".model {MODEL_NAME} clutchbuffer"]
    lines += [f"+ {name}={value:.8g}" for name, value in parameters.items()]
    path = Path(folder) / "model_card.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# loops

def loop_deck(folder, name, title, includes, device):
    """benches/loop.sp with its top-level include and device line replaced."""
    text = LOOP_DECK.read_text()
    lines = text.splitlines()
    replaced = {"include": 0, "device": 0}
    deck = [title] + [f".include {path}" for path in includes]
    for line in lines[1:]:
        if line.strip() == ".include spice/clutchbuffer.spice":
            replaced["include"] += 1
            continue
        if line.startswith("xdut "):
            replaced["device"] += 1
            deck.append(device)
            continue
        if device.startswith("n") and line.startswith("cwell_"):
            continue
        deck.append(line)
    if replaced != {"include": 1, "device": 1}:
        raise ModelError("benches/loop.sp no longer has one top-level include and one xdut line")
    path = Path(folder) / name
    path.write_text("\n".join(deck) + "\n")
    return path


def read_points(log):
    """Vcm, UGF (MHz) and margin (deg) of each 'point:' line of a loop log."""
    points = []
    for line in Path(log).read_text().splitlines():
        if not line.startswith("point:"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise ModelError(f"{Path(log).name}: unparsed line '{line.strip()}'")
        vcm, _, ugf, margin = (float(field) for field in match.groups())
        if not all(np.isfinite([vcm, ugf, margin])) or ugf <= 0:
            raise ModelError(f"{Path(log).name}: bad point '{line.strip()}'")
        points.append((vcm, ugf, margin))
    return points


def compare(model_points, transistor_points):
    """Largest |UGF(model) - UGF(transistors)| / UGF(transistors) in %, and its Vcm."""
    if len(model_points) != len(transistor_points) or len(model_points) < 20:
        raise ModelError(f"{len(model_points)} model points against "
                         f"{len(transistor_points)} transistor points")
    worst = (-1.0, None)
    for (vcm_model, ugf_model, _), (vcm, ugf, _) in zip(model_points, transistor_points):
        if abs(vcm_model - vcm) > 1e-3:
            raise ModelError(f"model point at {vcm_model} V against transistors at {vcm} V")
        error = abs(ugf_model - ugf) / ugf * 100
        if error > worst[0]:
            worst = (error, vcm)
    return worst


def spread(values):
    """(largest - smallest) / mean in %."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or np.any(values <= 0):
        raise ModelError("a spread needs at least two positive values")
    return float((np.max(values) - np.min(values)) / np.mean(values) * 100)


# follower distortion

def write_thd_deck(folder, header, card):
    period = 1 / THD_FREQUENCY
    step = period / THD_SAMPLES
    start = period
    stop = start + THD_PERIODS * period
    lines = [
        "* Clutchbuffer model as a follower: 10 kHz, 2.8 Vpp",
        f".include {header}",
        f".include {card}",
        "",
        f"ndut in out out en pd vdd 0 {MODEL_NAME}",
        "vdd vdd 0 {vdd}",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "vpd pd_src 0 0",
        "rpd pd_src pd 1k",
        f"vin src 0 dc {{vdd/2}} sin({{vdd/2}} {THD_AMPLITUDE} {THD_FREQUENCY:g})",
        "rin src in 1k",
        "cload out 0 5p",
        "rload out mid 10k",
        "vmid mid 0 {vdd/2}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # At 1e-7 the model fitted to the planted R_S slip stopped at 0.5 ns with its time
        # step too small, on stage gains up to 1.9e11 ohm. 1e-6 ran it, and read the same
        # THD on the good circuit at tt to 0.001 dB (-89.887 and -89.886 dB).
        "option reltol=1e-6 abstol=1e-15 vntol=1e-10 numdgt=12",
        f"tran {step:.6g} {stop:.6g} 0 {step / 4:.6g}",
        "linearize v(out)",
        "wrdata thd.dat v(out)",
        ".endc",
        ".end",
    ]
    path = Path(folder) / "thd.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, start, step


def thd_db(samples, periods, harmonics=THD_HARMONICS):
    """THD of a record of exactly `periods` periods, harmonics 2 to `harmonics`."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 4 * periods * harmonics or not np.all(np.isfinite(samples)):
        raise ModelError(f"a THD record of {len(samples)} samples is too short or not finite")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ModelError("the THD record has no fundamental")
    distortion = np.sqrt(sum(spectrum[periods * order] ** 2
                             for order in range(2, harmonics + 1)))
    return 20 * np.log10(distortion / fundamental)


def follower_thd(folder, header, card):
    deck, start, step = write_thd_deck(folder, header, card)
    spicerun.run(folder, deck, ModelError)
    time, columns = read_table(Path(folder) / "thd.dat", ["v(out)"], False)
    count = THD_PERIODS * THD_SAMPLES
    first = int(np.argmin(np.abs(time - start)))
    if abs(time[first] - start) > step / 100 or len(time) < first + count:
        raise ModelError("the THD record does not hold the settled periods on its grid")
    return thd_db(columns["v(out)"][first:first + count], THD_PERIODS)


# bench

def main():
    folder, header, cells, supply = spicerun.signoff_environment(ModelError)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ModelError("SIGNOFF_CORNER is not set")
    points = common_mode_points(supply)

    dc, used, blocks = block_runs(folder, header, cells, supply, points)
    parameters, quality = fit(used, dc, blocks, supply)
    modes = folder / "modes.sp"
    modes.write_text(MODES_DECK.format(header=header, cells=cells, top_level=TOP_LEVEL))
    currents = mode_currents(spicerun.run(folder, modes, ModelError))
    parameters["supply_standby"] = currents["standby"]
    parameters["supply_off"] = currents["off"]
    card = write_model_card(folder, parameters)
    print(f"model: fit at {corner}, stage fit error {quality['stage_error'] * 100:.2f} %, "
          f"shifter fit error {quality['shifter_error'] * 100:.2f} %, Miller capacitance "
          f"{quality['miller'][0] * 1e12:.3f} to {quality['miller'][1] * 1e12:.3f} pF")
    print(f"model: the DC loop gain is inverted at {quality['inverted']} of {len(used)} points")
    print(f"model: shifter poles {parameters['shifter_pole1'] / 1e6:.3f} and "
          f"{parameters['shifter_pole2'] / 1e6:.3f} MHz, zeros "
          f"{parameters['shifter_zero1'] / 1e6:.3f} and {parameters['shifter_zero2'] / 1e6:.3f} MHz")

    model_deck = loop_deck(folder, "model_loop.sp", "* Clutchbuffer model loop gain",
                           [header, card], f"ndut in sense out en pd vdd 0 {MODEL_NAME}")
    model_points = read_points(spicerun.run(folder, model_deck, ModelError))
    transistor_deck = loop_deck(folder, "transistor_loop.sp",
                                "* Clutchbuffer transistor loop gain",
                                [header, cells, TOP_LEVEL],
                                "xdut in sense out en pd trim3 trim2 trim1 trim0 vdd 0 clutchbuffer")
    transistor_points = read_points(spicerun.run(folder, transistor_deck, ModelError))

    for (vcm, ugf_model, margin_model), (_, ugf, margin) in zip(model_points, transistor_points):
        print(f"model: vcm {vcm:.3f} V, ugf {ugf_model:.4f} MHz (model) {ugf:.4f} MHz "
              f"(transistors), margin {margin_model:.2f} deg (model) {margin:.2f} deg (transistors)")
    error, vcm = compare(model_points, transistor_points)
    print(f"model: worst UGF error at vcm {vcm:.3f} V")
    print(f"ugf_error_pct = {error:.4f}")
    print(f"ugf_spread_pct = {spread([point[1] for point in model_points]):.4f}")

    if corner == "tt":
        if abs(supply - 3.3) > 1e-6:
            raise ModelError(f"the THD record needs 3.3 V, the tt corner runs at {supply:g} V")
        print(f"thd_db = {follower_thd(folder, header, card):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
