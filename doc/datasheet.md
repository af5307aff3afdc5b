# Clutchbuffer datasheet

Clutchbuffer is a rail-to-rail input and output unity-gain buffer that drives the sampling
input of an SAR ADC. It is built from sg13_hv devices on IHP SG13G2 and runs from one
supply of 3.0 V to 3.6 V between -40 C and 125 C. The chip powers it only around each
conversion, so it settles from standby or power-down within 2 us and draws well under 1 uA
when powered down.

The input stage holds its transconductance flat from rail to rail, so the follower's
bandwidth and phase margin barely move with the sensor's common mode. An n-pair and a
p-pair share the input, and the p-pair's gates are lifted by two PMOS source followers with
rppd resistors (R_S). A replica of the pair devices sets the follower current, so that the
shift tracks the gap between the two pairs' transition regions over supply, process and
temperature. The two transitions then overlap, and the sum of the two pairs' gm stays
within 10 % of its mean at every corner.

## Pins

| pin | direction | function |
|---|---|---|
| IN | input | non-inverting input |
| SENSE | input | inverting input, tied directly to OUT |
| OUT | output | follower output, high impedance unless active |
| EN | input | enable, CMOS level on VDD, active high |
| PD | input | power-down, CMOS level on VDD, active high, overrides EN |
| VDD, VSS | supply | 3.0 V to 3.6 V |

SENSE must be tied directly to OUT. A resistor between them (for example the ADC's own
input resistor, with SENSE at its far end) adds to the output stage's 1/gm inside the loop
and pulls the output pole down, and no testbench covers that connection.

## Modes

| PD | EN | mode | OUT | supply current, worst corner |
|---|---|---|---|---|
| 1 | x | power-down, every branch and resistor path cut | high impedance | 0.17 uA (ff_hot) |
| 0 | 0 | standby, only the reference runs | high impedance | 32.4 uA (ff_hot) |
| 0 | 1 | active | drives | 344 uA at tt, 540 uA at ff_hot |

The currents are those of the supply and powerdown runs under Supply current below. A
wake-up from standby (EN rising) only has to start the bias lines and the amplifier.
A wake-up from power-down (PD falling with EN high) also starts the reference, and both
settle within the same 2 us.

## Operating conditions

The figures are taken at the five corners of the specification, or at tt and the two
extremes. IN is driven through 1 kohm with real 5 ns edges, and OUT is loaded by 5 pF in
parallel with 10 kohm to VDD/2 unless a figure says otherwise.

| corner | process | VDD | temperature | rppd and MIM |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| ss_cold | ss | 3.0 V | -40 C | wcs |
| ff_hot | ff | 3.6 V | 125 C | bcs |
| sf | sf | 3.3 V | 27 C | typical |
| fs | fs | 3.3 V | 27 C | typical |

The corners that CI does not run (ss at 125 C, ff at -40 C, ff at 125 C and 3.0 V, and
the passives against the transistors) are covered in Corner crossings.

## Results

This table holds every row of the sign-off: the specification's rows and the own row of
signoff/clutchbuffer.toml, and the drawn core's rows of signoff/input_core.toml. All values
are from the CI run recorded in the README (Results), which is `make check` on a clean
clone with each bench at every corner that its row names. The value is the one at the
worst corner. In the view column, "extracted core" means the input core as extracted from
its layout with wiring capacitance and the other four blocks as schematics, which is how
signoff/clutchbuffer.toml simulates the buffer.

| row | figure | limit | value | worst corner | view | run |
|---|---|---|---|---|---|---|
| follower_error_tt | follower error, IN 0.1 V to VDD-0.1 V | at most 5 mV at tt | 0.19 mV, met | tt | extracted core | follower bench |
| follower_error | follower error, IN 0.1 V to VDD-0.1 V | at most 10 mV | 0.78 mV, met | ff_hot | extracted core | follower bench |
| gm_deviation | input gm deviation, Vcm 0 V to VDD | at most 20 % | 9.94 %, met | ss_cold | extracted core | gm bench |
| gm_deviation_tt | input gm deviation at tt | at most 15 % | 5.59 %, met | tt | extracted core | gm bench |
| gm_deviation_stretch | input gm deviation at tt (stretch) | at most 10 % | 5.59 %, met | tt | extracted core | gm bench |
| core_gm_deviation | gm deviation of the drawn core, other blocks as schematics | at most 20 % | 9.94 %, met | ss_cold | extracted core (signoff/input_core.toml) | gm bench |
| phase_margin | follower loop phase margin, Vcm 0.1 V to VDD-0.1 V | at least 55 deg | 61.46 deg, met | ff_hot | extracted core | loop bench |
| gain_bandwidth | loop gain-bandwidth, Vcm 0.1 V to VDD-0.1 V | at least 4 MHz | 4.59 MHz, met | ss_cold | extracted core | loop bench |
| replica_phase_margin | replica buffer loop phase margin | at least 55 deg | 67.18 deg, met | fs | extracted core | replica bench |
| wake_up | settling to 1 mV after EN or PD | at most 2 us | 0.90 us, met | ss_cold | extracted core | wakeup bench |
| supply_current | active quiescent current | at most 400 uA at tt | 344 uA, met | tt | extracted core | supply bench |
| power_down_current | supply current in power-down | at most 1 uA | 0.17 uA, met | ff_hot | extracted core | powerdown bench |
| output_off_leakage | current into OUT in power-down and standby | at most 1 uA | 0.14 uA, met | ff_hot | extracted core | powerdown bench |
| reference_start_up | reference current after a 100 us supply ramp | at least 1 uA | 7.53 uA, met | ss_cold | extracted core | startup bench |
| offset_low | offset at 0.1 V, mean and 3 sigma of 100 seeds | within 10 mV at tt | +7.74 mV, met | tt | extracted core | offset bench |
| offset_mid | offset at VDD/2, mean and 3 sigma of 100 seeds | within 10 mV at tt | -5.30 mV, met | tt | extracted core | offset bench |
| offset_high | offset at VDD-0.1 V, mean and 3 sigma of 100 seeds | within 10 mV at tt | +6.15 mV, met | tt | extracted core | offset bench |
| latch_up_ties | N+ areas farther than 20 um from a substrate tie | 0 | 0, met | layout | drawn GDS (signoff/input_core.toml) | rules bench |
| wide_metal_spacing | spaces below the wide-metal rules | 0 | 0, met | layout | drawn GDS (signoff/input_core.toml) | rules bench |
| DRC and LVS of the input core | kit's KLayout deck, Magic and Netgen | clean, match | clean, 51 devices and 12 ports match | layout | drawn GDS (signoff/input_core.toml) | drc, lvs |
| model_ugf_agreement | model against transistors, UGF over Vcm | at most 10 % | open, the model is not built yet | - | model | model bench, not built |
| follower_thd | THD at 10 kHz, 2.8 Vpp, 3.3 V (stretch) | at most -70 dB at tt | open, the model is not built yet | - | model | model bench, not built |

The gm rows are incremental gm at DC with the follower loop closed. Extraction adds only
capacitance, so they read the same on the schematic and on the extracted core, while the
layout shows in the loop rows and in |gm| at 5 MHz (22 % deviation at ff_hot in the same
run, which no row bounds).

### Open items

Besides the two rows of the model, these items of the pending list bear on the figures
below.

| item | reason |
|---|---|
| offset at ff, 125 C, 3.0 V | At this crossing, which CI does not run, offset_low reads +12.06 mV against 10 mV. Near VSS the fold's MPC1 and MPC2 run in triode and the low-end gain falls, so the follower error there is also 2.84 mV. |
| output-stage gain | Under 170 uA at 0.1 V from a rail the output stage's gain is 3.2 (NMOS) and about 3.7 (PMOS) at ff_hot, against the 10 that the architecture asks for. Every follower row is met with it. |
| shifter pole | The shifter's -3 dB point was 20 to 31 MHz with the former wide R_S, below the 5 x GBW that the architecture asks for, and it has not been measured since R_S became sixteen narrow units with twice the bypass capacitance. The phase margin row is met at every corner on the extracted core. |
| model | The Verilog-A model (gm(Vcm) table, gain, two poles and a zero, swing, slew and the three modes) and the bench that fits it from block runs are not built yet. |

## Figures

The curves below come from `make datasheet`, which runs each bench of benches/datasheet.toml
at one corner at a time (`signoff sim benches/datasheet.toml BENCH --corner CORNER -j 2`)
into build/datasheet/ and then draws the plots with doc/plots.py. Every run simulates the
extracted core as CI does, and the decks are the sign-off benches plus three
that only the datasheet uses (step, noise and psrr). Each plot is read from the data file
that its run wrote, and the figures quoted in the text are those that doc/plots.py prints
for the same runs. The whole set takes about 30 minutes on two cores.

### Input transconductance

![input gm over the common mode](gm.png)

Run: gm bench at tt, ss_cold, ff_hot, sf and fs. View: extracted core.

The left plot is the incremental gm of the input stage at DC with the follower loop closed,
against the common mode of the two pins from 0 V to VDD. The right plot is |gm| at 5 MHz
from the same bench's AC runs, near the loop's unity-gain frequency. The mean gm at DC is
132 uS at tt, 121 uS at ss_cold and 145 uS at ff_hot, and its largest deviation from the
mean is 5.6 % at tt and 9.9 % at ss_cold. The wiggle between 0.5 V and 1.0 V is where the
n-pair takes over from the p-pair. At 5 MHz the low end, where the p-pair works alone,
reads about 20 % below the high end, which fits the pole that R_S and the p-pair's gate
capacitance add to the p path alone.

### Follower error

![follower error over the input range](follower_error.png)

Run: follower bench at tt, ss_cold, ff_hot, sf and fs. View: extracted core.

OUT - IN over IN from 0.1 V to VDD-0.1 V, with the 10 kohm load returned to VDD/2. The
error stays within 0.23 mV at every corner but ff_hot, where it reaches 0.78 mV near
0.3 V. At ff_hot the loop gain falls at the low end (53 dB at Vcm = 0.3 V and 41.8 dB
at 0.1 V, see below), which is the output stage's low gain near the rails listed among
the open items.

### Loop gain and phase margin

![loop UGF and phase margin over Vcm](loop.png)

Run: loop bench at tt, ss_cold, ff_hot, sf and fs, from its 'point:' lines. View: extracted
core.

The loop is broken between OUT and SENSE by double injection, at common-mode points from
0.1 V to VDD-0.1 V, 0.1 V apart near the rails and 50 mV apart from 0.7 V to VDD-0.7 V
(51 points at 3.3 V). The lowest UGF is 4.59 MHz at ss_cold and 5.25 MHz at tt, both at
Vcm = 0.1 V, where the p-pair works alone. The lowest phase margin is 61.5 deg at ff_hot, at Vcm = 0.6 V, in the
hand-over region. The DC loop gain is at least 68.6 dB at every Vcm at the other four
corners. At ff_hot it falls to 41.8 dB at 0.1 V and to 65.2 dB at 3.5 V.

### Wake-up

![wake-up from both edges](wakeup.png)

Run: wakeup bench at tt, ss_cold and ff_hot. View: extracted core.

Each case starts with OUT at high impedance, resting at VDD/2 through the load. Solid lines
start from standby (EN rising, PD low) and dashed lines from power-down (PD falling, EN
high), with IN held at 0.1 V (left) or VDD-0.1 V (right). Just after the edge OUT is pulled
down to between 25 mV (ss_cold) and 170 mV (ff_hot) for 0.25 to 0.8 us, before the loop
takes over. It then overshoots IN by up to 0.28 V at IN = 0.1 V and by up to 90 mV at
VDD-0.1 V. The ADC must therefore not sample before the settling time
below, which is measured from the edge to the last exit from a 1 mV band around the
output of a buffer that has been enabled all along.

| corner | EN edge, 0.1 V | PD edge, 0.1 V | EN edge, VDD-0.1 V | PD edge, VDD-0.1 V |
|---|---|---|---|---|
| tt | 0.67 us | 0.64 us | 0.71 us | 0.68 us |
| ss_cold | 0.90 us | 0.88 us | 0.85 us | 0.83 us |
| ff_hot | 0.47 us | 0.48 us | 0.55 us | 0.52 us |

### Slew rate and large-step settling

![large step, both edges](step.png)

Run: step bench (benches/step.sp) at tt, ss_cold and ff_hot. View: extracted core.

IN steps from 0.1 V to VDD-0.1 V and back through its 1 kohm source, with 5 ns edges and
10 us between them. The slew rate is taken between 20 % and 80 % of the swing, and the
settling time from the source edge to the last exit from 1 mV around the output's own
settled level.

| corner | slew, rising | slew, falling | settling to 1 mV, rising | settling to 1 mV, falling |
|---|---|---|---|---|
| tt | 9.7 V/us | 16.5 V/us | 0.38 us | 0.37 us |
| ss_cold | 6.9 V/us | 11.1 V/us | 0.47 us | 0.69 us |
| ff_hot | 15.4 V/us | 26.7 V/us | 0.29 us | 0.46 us |

### Noise

![input-referred noise density](noise.png)

Run: noise bench (benches/noise.sp) at tt, an ngspice .noise analysis. View: extracted core.

The density is the output noise divided by the gain from the source to OUT, so it includes
the 1 kohm source (4.1 nV/rtHz) and the 10 kohm load. It is plotted up to 10 MHz, since
above the loop's bandwidth an input-referred density loses its meaning. The integrated
figure is the output noise from 10 Hz to 100 MHz, which the ADC samples in full unless its
own input filter cuts it. The bench runs its noise analyses on Sparse 1.3, because KLU
cannot run .noise. It also checks that the kit's rppd resistor makes thermal noise. One
rppd strip of the R_S array's size (0.5 um x 118.5 um) beside the buffer reads 1.00 of the
noise of a plain resistor of the same value at 1 MHz.

| Vcm | 1 kHz | 10 kHz | 100 kHz | 1 MHz | output, 10 Hz to 100 MHz |
|---|---|---|---|---|---|
| 0.1 V | 319 nV/rtHz | 127 nV/rtHz | 98 nV/rtHz | 89 nV/rtHz | 384 uV rms |
| VDD/2 | 183 nV/rtHz | 66 nV/rtHz | 40 nV/rtHz | 36 nV/rtHz | 290 uV rms |
| VDD-0.1 V | 183 nV/rtHz | 66 nV/rtHz | 38 nV/rtHz | 35 nV/rtHz | 233 uV rms |

Flicker noise dominates below about 100 kHz. At 0.1 V the p-pair carries the signal alone,
through its shifters and R_S, and the noise is about 2.5 times that at mid-rail.

### Supply rejection

![PSRR over frequency](psrr.png)

Run: psrr bench (benches/psrr.sp) at tt, ss_cold, ff_hot, sf and fs. View: extracted core.

A 1 V AC signal on VDD, with IN, EN and the load's return on their own quiet sources, and
PSRR = -20 log10 |v(OUT) / v(VDD)|. At low frequency the rejection is weakest where the
loop gain is lowest, at ff_hot near the rails.

| frequency | VDD/2, worst corner | 0.1 V, worst corner | VDD-0.1 V, worst corner |
|---|---|---|---|
| 100 Hz | 82 dB (ff_hot) | 47 dB (ff_hot) | 59 dB (ff_hot) |
| 10 kHz | 61 dB (ss_cold) | 47 dB (ff_hot) | 57 dB (ff_hot) |
| 100 kHz | 41 dB (ss_cold) | 41 dB (ss_cold) | 41 dB (ss_cold) |
| 1 MHz | 21 dB (ss_cold) | 21 dB (ss_cold) | 21 dB (ss_cold) |

### Supply current

Runs: supply bench and powerdown bench at tt, ss_cold, ff_hot, sf and fs. View: extracted
core.

Each current is averaged late in a transient, so that a failed operating point cannot leave
the reference off. The active current has OUT at mid-rail. Power-down is the worst of PD
high with EN high and low, with OUT resting near either rail. Standby is the supply current
with EN low and PD low. The current into OUT is the worst of power-down and standby.

| corner | active | standby | power-down | into OUT, not active |
|---|---|---|---|---|
| tt | 344 uA | 22.1 uA | 0.8 nA | 0.9 nA |
| ss_cold | 220 uA | 16.8 uA | 0.4 nA | 0.8 nA |
| ff_hot | 540 uA | 32.4 uA | 172 nA | 138 nA |
| sf | 352 uA | 22.4 uA | 1.3 nA | 1.4 nA |
| fs | 336 uA | 21.8 uA | 0.6 nA | 1.0 nA |

The specification bounds the active current at tt only (400 uA).

### Input core layout

![input core layout](input_core_layout.png)

View: the drawn GDS, 160 um x 350 um, written by Magic from layout/input_core.tcl (`make
gds`) and drawn by layout/render.py (`make doc/input_core_layout.png`).

From top to bottom the core holds the four bypass capacitors, the rppd array (R_R in the
middle, the eight units of each R_S interleaved around it and a dummy at each end), the
replica buffer, the n-well with the shifter mirror and the p-pair with its tail in two
crossed rows, the two followers each in its own n-well, and the n-pair with its tail in two
crossed rows with the bias and switch row below.
