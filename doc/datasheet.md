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
| TRIM[3:0] | input | static trim code of the p tail current, CMOS levels on VDD, 8 (1000) untrimmed |
| VDD, VSS | supply | 3.0 V to 3.6 V |

SENSE must be tied directly to OUT. A resistor between them (for example the ADC's own
input resistor, with SENSE at its far end) adds to the output stage's 1/gm inside the loop
and pulls the output pole down, and no testbench covers that connection.

## Modes

| PD | EN | mode | OUT | supply current, worst corner |
|---|---|---|---|---|
| 1 | x | power-down, every branch and resistor path cut | high impedance | 0.18 uA (ff_hot) |
| 0 | 0 | standby, only the reference runs | high impedance | 32.4 uA (ff_hot) |
| 0 | 1 | active | drives | 361 uA at tt, 565 uA at ff_hot |

The currents are those of the supply and powerdown runs under Supply current below. A
wake-up from standby (EN rising) only has to start the bias lines and the amplifier.
A wake-up from power-down (PD falling with EN high) also starts the reference, and both
settle within the same 2 us.

## Trim

Mismatch moves the p-pair's gm plateau and the transitions between the two pairs from die
to die, so an untrimmed die's gm deviation spreads from 5.2 to 10.1 % at tt and from 6.2
to 15.8 % at ss_cold over 30 seeds (design note, gm under mismatch). TRIM[3:0] scales the
p-pair's tail current through a 4-bit DAC in the reference, and a production test sets the
code once per die. Code 8 (1000) is the untrimmed buffer, and every other figure in this
datasheet is taken there. The pins drive CMOS inverters and draw no current once settled.
In power-down the DAC carries nothing, because the reference's p core that feeds it is off
(powerdown bench at code 8; the other codes are not run in power-down).

### Test set-up

| item | setting |
|---|---|
| supply and modes | VDD of the test, EN high, PD low |
| IN | tester source through 1 kohm, at the level of the step below, with a small AC signal |
| SENSE | from OUT through 19 kohm, and through 1 kohm to the input's DC level, a noise gain of 20 |
| OUT | 5 pF in parallel with 10 kohm to the input's DC level |
| reading | -3 dB frequency of OUT against the 10 kHz gain, 264 to 388 kHz on the trim bench's seeds |

In a noise gain of 20 the loop's bandwidth is about 1/20 of its unity-gain frequency, and
there the p path still delivers its gm at DC, so the bandwidth at each input level is
proportional to the input stage's gm at that common mode.

### Procedure

1. Set code 8 and read the bandwidth at input levels from 0.3 V to VDD - 0.3 V in 0.1 V
   steps (28 levels at 3.3 V).
2. Set code 4 and read the same levels again.
3. For every code c from 0 to 15, predict each level's bandwidth as
   f8 + (f4 - f8)(c - 8)/(4 - 8), and take the code whose predicted profile has the
   smallest largest deviation from its own mean. Codes are tried outwards from 8, so a tie
   keeps the code nearer to 8.
4. Set that code and read the profile once more. If it is less flat than the profile at
   code 8, the die keeps code 8.

Each step of the code moves the bandwidth at 0.3 V, where the p-pair works alone, by
1.57 % at tt and 1.45 % at ss_cold (trim bench, mean of four seeds).

### Code table

The p-core current at each code, as a mean of the trim bench's four seeds on the extracted
core (`signoff sim signoff/clutchbuffer.toml trim --corner tt,ss_cold -j 8`), and the step
to the next code in % of the current at code 8.

| code | tt (uA) | step (%) | ss_cold (uA) | step (%) |
|---|---|---|---|---|
| 0 | 8.498 | 2.47 | 6.407 | 2.33 |
| 1 | 8.759 | 2.50 | 6.590 | 2.36 |
| 2 | 9.023 | 2.47 | 6.775 | 2.33 |
| 3 | 9.285 | 2.50 | 6.958 | 2.36 |
| 4 | 9.549 | 2.47 | 7.144 | 2.33 |
| 5 | 9.810 | 2.50 | 7.327 | 2.35 |
| 6 | 10.074 | 2.47 | 7.512 | 2.33 |
| 7 | 10.336 | 2.22 | 7.695 | 2.03 |
| 8 | 10.571 | 2.47 | 7.855 | 2.33 |
| 9 | 10.832 | 2.50 | 8.038 | 2.35 |
| 10 | 11.096 | 2.47 | 8.223 | 2.33 |
| 11 | 11.357 | 2.50 | 8.406 | 2.36 |
| 12 | 11.621 | 2.47 | 8.591 | 2.33 |
| 13 | 11.883 | 2.50 | 8.775 | 2.35 |
| 14 | 12.147 | 2.47 | 8.960 | 2.33 |
| 15 | 12.408 | | 9.143 | |

The range is -19.6 % to +17.4 % of the current at code 8 at tt. The smallest step is that
from code 7 to code 8, where the three small legs hand over to the largest, so it carries
their mismatch against it. Over the eight seeds the smallest step is 1.85 % and the
largest 2.59 % (trim_dac bench, `signoff sim signoff/clutchbuffer.toml trim_dac --corner
tt,ss_cold -j 8`).

### Results

The trim bench runs the procedure on four fixed seeds at tt and at ss_cold, with the three
drawn blocks extracted, and then sweeps gm(Vcm) from 0 V to VDD in 50 mV steps at code 8
and at the chosen code (`signoff run signoff/clutchbuffer.toml -j 6`, trim bench).

| corner | seed | code | deviation at code 8 | deviation trimmed |
|---|---|---|---|---|
| tt | 1 | 10 | 7.27 % | 5.49 % |
| tt | 2 | 8 | 6.15 % | 6.15 % |
| tt | 3 | 7 | 4.88 % | 5.28 % |
| tt | 4 | 6 | 6.34 % | 6.33 % |
| ss_cold | 1 | 4 | 7.38 % | 6.13 % |
| ss_cold | 2 | 2 | 7.49 % | 6.40 % |
| ss_cold | 3 | 0 | 9.45 % | 6.25 % |
| ss_cold | 4 | 0 | 10.99 % | 7.87 % |

The worst trimmed die reads 6.33 % at tt and 7.87 % at ss_cold, against the 10 % of the
trim rows. With the input core alone extracted and before the fold was mended, the same
seeds read 6.62 % and 9.29 %, at codes 9, 9, 8, 7 and 3, 3, 2, 2; the mend changed the
untrimmed profiles as well. The bandwidth profile is a close but not exact stand-in for gm,
so a die can end a little worse than untrimmed (tt, seed 3). At ss_cold every die wants a
low code, because the transitions overlap there and less p-pair gm lowers the bump where
both pairs conduct, and two of the four seeds now stop at code 0, the end of the DAC's
range. The record over 30 seeds at the five corners is doc/trim.md (`make trim`), made
before the fold was mended and not run again.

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

This table holds every row of the sign-off: the specification's rows, the own rows of
signoff/clutchbuffer.toml, and the drawn blocks' rows of signoff/input_core.toml,
signoff/summing.toml and signoff/output_stage.toml. The values come from `signoff run` on
each configuration on this state of the design (build/signoff/NAME/report.json;
signoff/clutchbuffer.toml with -j 6, each block's with -j 1), at code 8 except for the trim
rows, with each bench at every corner that its row names, and the value is the one at the
worst corner. In the view column, "three blocks extracted" means the input core, the
summing stage and the output stage as extracted from their layouts with wiring capacitance
and the reference and control block as schematics, which is how signoff/clutchbuffer.toml
simulates the buffer. A block's own configuration extracts that block alone. "Model" rows
come from the Verilog-A model fitted at the same corner to block runs of that circuit.

| row | figure | limit | value | worst corner | view | run |
|---|---|---|---|---|---|---|
| follower_error_tt | follower error, IN 0.1 V to VDD-0.1 V | at most 5 mV at tt | 0.06 mV, met | tt | three blocks extracted | follower bench |
| follower_error | follower error, IN 0.1 V to VDD-0.1 V | at most 10 mV | 0.88 mV, met | ff_hot | three blocks extracted | follower bench |
| gm_deviation | input gm deviation, Vcm 0 V to VDD | at most 20 % | 9.30 %, met | ss_cold | three blocks extracted | gm bench |
| gm_deviation_tt | input gm deviation at tt | at most 15 % | 5.39 %, met | tt | three blocks extracted | gm bench |
| gm_deviation_stretch | input gm deviation at tt (stretch) | at most 10 % | 5.39 %, met | tt | three blocks extracted | gm bench |
| core_gm_deviation | gm deviation of the drawn core, other blocks as schematics | at most 20 % | 9.30 %, met | ss_cold | input core extracted (signoff/input_core.toml) | gm bench |
| phase_margin | follower loop phase margin, Vcm 0.1 V to VDD-0.1 V | at least 55 deg | 60.19 deg, met | ff_hot | three blocks extracted | loop bench |
| gain_bandwidth | loop gain-bandwidth, Vcm 0.1 V to VDD-0.1 V | at least 4 MHz | 4.85 MHz, met | ss_cold | three blocks extracted | loop bench |
| loop_gain_rails (own row) | DC loop gain at Vcm 0.1 V from each rail | at least 60 dB | 65.38 dB, met | ff_hot | three blocks extracted | loop bench |
| loop_gain_mid (own row) | DC loop gain at VDD/2 | at least 80 dB | 84.38 dB, met | ff_hot | three blocks extracted | loop bench |
| summing_phase_margin | follower loop phase margin with the summing stage drawn, other blocks as schematics | at least 55 deg | 61.77 deg, met | ff_hot | summing stage extracted (signoff/summing.toml) | loop bench |
| output_stage_phase_margin | follower loop phase margin with the output stage drawn, other blocks as schematics | at least 55 deg | 62.55 deg, met | ff_hot | output stage extracted (signoff/output_stage.toml) | loop bench |
| replica_phase_margin | replica buffer loop phase margin | at least 55 deg | 64.31 deg, met | fs | three blocks extracted | replica bench |
| wake_up | settling to 1 mV after EN or PD | at most 2 us | 1.24 us, met | ss_cold | three blocks extracted | wakeup bench |
| wake_up_excursion (own row) | OUT outside the span from its level at the edge to its final value, inputs at 0.1 V and VDD-0.1 V | at most 50 mV | 30.37 mV, met; with IN at VDD/2 OUT dips by more than 50 mV, so the row is failing there | sf | three blocks extracted | wakeup bench |
| supply_current | active quiescent current | at most 400 uA at tt | 361 uA, met | tt | three blocks extracted | supply bench |
| power_down_current | supply current in power-down | at most 1 uA | 0.17 uA, met | ff_hot | three blocks extracted | powerdown bench |
| output_off_leakage (own row) | current into OUT in power-down and standby | at most 1 uA | 0.12 uA, met | ff_hot | three blocks extracted | powerdown bench |
| reference_start_up | reference current after a 100 us supply ramp | at least 1 uA | 7.53 uA, met | ss_cold | three blocks extracted | startup bench |
| offset_low | offset at 0.1 V, mean and 3 sigma of 100 seeds | within 10 mV at tt | -6.60 mV, met | tt | three blocks extracted | offset bench |
| offset_mid | offset at VDD/2, mean and 3 sigma of 100 seeds | within 10 mV at tt | -5.35 mV, met | tt | three blocks extracted | offset bench |
| offset_high | offset at VDD-0.1 V, mean and 3 sigma of 100 seeds | within 10 mV at tt | -5.70 mV, met | tt | three blocks extracted | offset bench |
| model_ugf_agreement | largest UGF difference, model against transistors, over Vcm | at most 10 % | 2.96 %, met | sf | model against three blocks extracted | model bench |
| model_ugf_spread (own row) | (largest - smallest UGF) / mean of the model over Vcm | at most 30 % | 24.35 %, met | ff_hot | model | model bench |
| follower_thd | THD at 10 kHz, 2.8 Vpp, 3.3 V (stretch) | at most -70 dB at tt | -89.9 dB, met | tt | model | model bench |
| latch_up_ties (own row) | N+ areas farther than 20 um from a substrate tie | 0 | 0, met | layout | drawn GDS of each block | rules bench |
| wide_metal_spacing (own row) | spaces below the wide-metal rules | 0 | 0, met | layout | drawn GDS of each block | rules bench |
| trim_dac_monotonic (own row) | smallest step of the trim DAC over its 16 codes, four seeds each | at least 1 % | 1.85 %, met | ss_cold | three blocks extracted | trim_dac bench |
| trim_deviation_tt (own row) | gm deviation at the code the trim procedure chose, four seeds | at most 10 % at tt | 6.33 %, met | tt | three blocks extracted | trim bench |
| trim_deviation_ss_cold (own row) | the same at ss_cold, four seeds | at most 10 % at ss_cold | 7.87 %, met | ss_cold | three blocks extracted | trim bench |
| DRC and LVS of the input core | kit's KLayout deck, Magic and Netgen | clean, match | clean, 62 devices and 12 ports match | layout | drawn GDS (signoff/input_core.toml) | drc, lvs |
| DRC and LVS of the summing stage | kit's KLayout deck, Magic and Netgen | clean, match | clean, 68 devices and 14 ports match | layout | drawn GDS (signoff/summing.toml) | drc, lvs |
| DRC and LVS of the output stage | kit's KLayout deck, Magic and Netgen | clean, match | clean, 18 devices and 10 ports match | layout | drawn GDS (signoff/output_stage.toml) | drc, lvs |

The gm rows are the input stage's incremental gm at the closed follower's operating point,
read at 10 kHz with the loop opened for AC, where it lay within 0.25 % of the gm at DC
when the bench was written (design note, measuring gm). Extraction adds only capacitance,
so they read the same on the schematic and on the extracted blocks, while the layout shows
in the loop rows and in |gm| at 5 MHz, which no row bounds.

### Open items

These items of the pending list bear on the figures below. Each has its attempts in the
design failures document.

| item | reason |
|---|---|
| output-stage gain | At 0.1 V from a rail under the load the output stage's gain is 3.54 (NMOS) and 4.09 (PMOS) at ff_hot, against the 10 that the architecture asks for (three attempts). The loop gain rows near the rails (at least 60 dB) and the follower rows are met with it at the five corners. |
| loop gain at the ff, 125 C crossings | At the corner crossings that CI does not run the own loop gain rows read 57.6 dB near the rails and 75.3 dB at mid-rail at ff, 125 C, 3.0 V, and 77.1 dB at mid-rail at ff, 125 C, 3.6 V with wcs passives. No attempt has been made at them yet. |
| shifter pole | The shifter's -3 dB point at Vcm = 0.1 V is 11.1 to 15.2 MHz (12.5 to 17.5 MHz before the larger shifter mirror), below the 5 x GBW (40 MHz) that the architecture asks for. The phase margin row is met at every corner. |
| standby current | The supply current with EN low is 32.4 uA at ff_hot, against the architecture's 30 uA; no row bounds it. |
| trim over 30 seeds | With the input core alone extracted and before the fold was mended, the procedure left two of 30 seeds over 10 % at ss_cold (worst 12.0 %, at code 0, the end of the DAC's range) and two at ff_hot (worst 10.5 %), where seven seeds end worse than untrimmed (doc/trim.md). The trim rows on four seeds are met. |

## Figures

The curves below come from `make datasheet`, which runs each bench of benches/datasheet.toml
at one corner at a time (`signoff sim benches/datasheet.toml BENCH --corner CORNER -j 2`)
into build/datasheet/ and then draws the plots with doc/plots.py. Every run simulates the
three drawn blocks from their extractions and the reference and control block as
schematics, as CI does ("three blocks extracted"), and the decks are the sign-off benches
plus three that only the datasheet uses (step, noise and psrr). The gm runs were made again
with the same command at the five corners after the gm bench moved to Sparse 1.3, since
two of the first set lost an operating point on KLU (design failures document, operating
points from cold with three blocks extracted). Each plot is read from the data file that
its run wrote, and the figures quoted in the text are those that doc/plots.py prints for
the same runs. The whole set takes about 32 minutes on two cores.

### Input transconductance

![input gm over the common mode](gm.png)

Run: gm bench at tt, ss_cold, ff_hot, sf and fs. View: three blocks extracted.

The left plot is the incremental gm of the input stage against the common mode of the two
pins from 0 V to VDD. At each point the follower loop is closed for the operating point and
opened for an AC run, which reads gm at 10 kHz in place of DC. The right plot is |gm| at
5 MHz from the same AC runs, near the loop's unity-gain frequency. The mean gm at DC is
132 uS at tt, 121 uS at ss_cold and 145 uS at ff_hot, and its largest deviation from the
mean is 5.4 % at tt and 9.3 % at ss_cold (9.3 % at ff_hot). The wiggle between 0.5 V and 1.0 V is where the
n-pair takes over from the p-pair. At 5 MHz the low end, where the p-pair works alone,
reads below the high end, and |gm| deviates by 17.9 % from its mean at tt and by 21.8 %
at ff_hot. In the p path alone, the p-pair's gate
capacitance divides against the bypass capacitors across R_S (to about 0.86), and the
followers' own 1/gm_f adds a pole at 11 to 15 MHz (design failures document, shifter
pole).

### Follower error

![follower error over the input range](follower_error.png)

Run: follower bench at tt, ss_cold, ff_hot, sf and fs. View: three blocks extracted.

OUT - IN over IN from 0.1 V to VDD-0.1 V, with the 10 kohm load returned to VDD/2. The
error stays within 0.08 mV at every corner but ff_hot, where it reaches 0.88 mV. At
ff_hot the loop gain is lowest at the low end (65.4 dB at Vcm = 0.1 V, see below), where
the output stage's gain under the load is 3.5, the lowest of the open items.

### Loop gain and phase margin

![loop UGF and phase margin over Vcm](loop.png)

Run: loop bench at tt, ss_cold, ff_hot, sf and fs, from its 'point:' lines. View: three
blocks extracted.

The loop is broken between OUT and SENSE by double injection, at common-mode points from
0.1 V to VDD-0.1 V, 0.1 V apart near the rails and 50 mV apart from 0.7 V to VDD-0.7 V
(51 points at 3.3 V). The lowest UGF is 4.85 MHz at ss_cold and 5.51 MHz at tt, both at
Vcm = 0.1 V, where the p-pair works alone. The lowest phase margin is 60.2 deg at ff_hot,
at Vcm = 0.7 V, in the hand-over region, and 63.7 to 64.1 deg at the other four corners.
The DC loop gain is lowest at Vcm = 0.1 V at every corner: 78.1 dB (fs) to 81.8 dB
(ss_cold) at the other four and 65.4 dB at ff_hot, where it reads 94.4 dB at 3.5 V. The
fold's cascodes now stay in saturation near VSS, which took the 0.1 V figure at ff_hot
from 41.8 dB up (design failures document, summing stage and output stage). With the
summing nodes' own conductance near zero, the stages' DC gain changes sign across the
middle of the range at tt and ff_hot; the follower is stable at every point, and the
loop bench reads the magnitude.

### Wake-up

![wake-up from both edges](wakeup.png)

Run: wakeup bench at tt, ss_cold and ff_hot (plot, `make datasheet`) and at the five
corners (tables, `signoff run signoff/clutchbuffer.toml -j 6`). View: three blocks
extracted.

Each case starts with OUT at high impedance, resting at VDD/2 through the load. Solid lines
start from standby (EN rising, PD low) and dashed lines from power-down (PD falling, EN
high), with IN held at 0.1 V (left) or VDD-0.1 V (right). The input stage and the bias
lines start at the edge, while the summing stage keeps its fold nodes clamped and the
output stage off until its PB line is biased. It turns the output stage on about 0.12 us
(ff_hot) to 0.23 us (ss_cold) after the edge, and OUT then moves from VDD/2 toward IN.
The ADC must not sample before the settling time below, which is measured from the edge
to the last exit from a 1 mV band around the output of a buffer that has been enabled all
along.

| corner | EN edge, 0.1 V | PD edge, 0.1 V | EN edge, VDD-0.1 V | PD edge, VDD-0.1 V |
|---|---|---|---|---|
| tt | 0.95 us | 0.91 us | 0.91 us | 0.87 us |
| ss_cold | 1.24 us | 1.20 us | 1.11 us | 1.07 us |
| ff_hot | 0.67 us | 0.65 us | 0.76 us | 0.73 us |
| sf | 0.94 us | 0.90 us | 0.90 us | 0.86 us |
| fs | 0.96 us | 0.92 us | 0.92 us | 0.88 us |

With IN at 0.1 V or VDD-0.1 V, OUT leaves the span between VDD/2 and its final value on
the way by at most the excursion below, which the own row wake_up_excursion bounds at 50 mV.
With IN near VDD/2, OUT dips by more than 50 mV as the output stage turns on, and then
settles within the specification's 2 us wake-up time. In the run with the input core
alone extracted, with IN at 0.1 V OUT first rose by up to 33 mV when the output stage turned on,
and at the end of its slew it undershot 0.1 V by 8 to 18 mV; with IN at VDD-0.1 V it dipped
by 11 to 20 mV just after the edge, when the input pairs' tails start, and overshot by 3 to
16 mV. Those parts were not read again from the present runs, whose totals are below.

| corner | EN edge, 0.1 V | PD edge, 0.1 V | EN edge, VDD-0.1 V | PD edge, VDD-0.1 V |
|---|---|---|---|---|
| tt | 28.9 mV | 29.2 mV | 11.0 mV | 15.8 mV |
| ss_cold | 26.6 mV | 26.6 mV | 11.9 mV | 14.4 mV |
| ff_hot | 18.6 mV | 17.1 mV | 20.0 mV | 19.6 mV |
| sf | 30.0 mV | 30.4 mV | 9.4 mV | 13.6 mV |
| fs | 27.6 mV | 27.8 mV | 12.8 mV | 18.4 mV |

With the input core alone extracted the same bench read up to 33.1 mV (sf, PD edge,
0.1 V). The hold costs about 0.05 us of
settling at tt and 0.09 us at ss_cold against the sequence without it, which let OUT fall to
near VSS first and left it up to 1054 mV outside the span (design failures document,
wake-up excursion). The off clamps hold the fold nodes at a rail until the edge, and the
larger replica mirror slews VSHIFT from there, which costs about 0.2 us against the
unclamped buffer (design failures document, DC paths in power-down and standby, and replica
offset).

### Slew rate and large-step settling

![large step, both edges](step.png)

Run: step bench (benches/step.sp) at tt, ss_cold and ff_hot. View: three blocks extracted.

IN steps from 0.1 V to VDD-0.1 V and back through its 1 kohm source, with 5 ns edges and
10 us between them. The slew rate is taken between 20 % and 80 % of the swing, and the
settling time from the source edge to the last exit from 1 mV around the output's own
settled level.

| corner | slew, rising | slew, falling | settling to 1 mV, rising | settling to 1 mV, falling |
|---|---|---|---|---|
| tt | 9.8 V/us | 16.7 V/us | 0.38 us | 0.28 us |
| ss_cold | 6.9 V/us | 11.3 V/us | 0.47 us | 0.69 us |
| ff_hot | 15.9 V/us | 26.4 V/us | 0.29 us | 0.39 us |

### Noise

![input-referred noise density](noise.png)

Run: noise bench (benches/noise.sp) at tt, an ngspice .noise analysis. View: three blocks
extracted.

The density is the output noise divided by the gain from the source to OUT, so it includes
the 1 kohm source (4.1 nV/rtHz) and the 10 kohm load. It is plotted up to 10 MHz, since
above the loop's bandwidth an input-referred density loses its meaning. The integrated
figure is the output noise from 10 Hz to 100 MHz, which the ADC samples in full unless its
own input filter cuts it. The bench runs its noise analyses on Sparse 1.3, because KLU
cannot run .noise, with a 1 Tohm shunt on every node for its operating point. It also checks that the kit's rppd resistor makes thermal noise. One
rppd strip of the R_S array's size (0.5 um x 118.5 um) beside the buffer reads 1.00 of the
noise of a plain resistor of the same value at 1 MHz.

| Vcm | 1 kHz | 10 kHz | 100 kHz | 1 MHz | output, 10 Hz to 100 MHz |
|---|---|---|---|---|---|
| 0.1 V | 237 nV/rtHz | 110 nV/rtHz | 92 nV/rtHz | 84 nV/rtHz | 263 uV rms |
| VDD/2 | 183 nV/rtHz | 66 nV/rtHz | 39 nV/rtHz | 36 nV/rtHz | 194 uV rms |
| VDD-0.1 V | 183 nV/rtHz | 65 nV/rtHz | 38 nV/rtHz | 35 nV/rtHz | 174 uV rms |

The densities up to 1 MHz read as in the previous datasheet run, made with the input core
alone extracted and before the fold was mended, but the output noise from 10 Hz to
100 MHz fell from 374, 291 and 233 uV rms. No run has separated where in the band it fell.

Flicker noise dominates below about 100 kHz. At 0.1 V the p-pair carries the signal alone,
through its shifters and R_S, and from 100 kHz up the noise is about 2.3 times that at
mid-rail. At 0.1 V and 1 kHz the previous datasheet run read 315 nV/rtHz, before the
shifter mirror (MSP, MSM) got four times its area. We expect the mirror's flicker noise,
which reaches SHIFT_P and SHIFT_M directly, to be the difference, though no run has
separated it.

### Supply rejection

![PSRR over frequency](psrr.png)

Run: psrr bench (benches/psrr.sp) at tt, ss_cold, ff_hot, sf and fs. View: three blocks
extracted.

A 1 V AC signal on VDD, with IN, EN and the load's return on their own quiet sources, and
PSRR = -20 log10 |v(OUT) / v(VDD)|. At low frequency the rejection is weakest where the
loop gain is lowest, at ff_hot near the rails.

| frequency | VDD/2, worst corner | 0.1 V, worst corner | VDD-0.1 V, worst corner |
|---|---|---|---|
| 100 Hz | 80 dB (ff_hot) | 63 dB (ff_hot) | 60 dB (ff_hot) |
| 10 kHz | 62 dB (ss_cold) | 61 dB (ff_hot) | 58 dB (ff_hot) |
| 100 kHz | 42 dB (ss_cold) | 42 dB (ss_cold) | 41 dB (ss_cold) |
| 1 MHz | 22 dB (ss_cold) | 21 dB (ss_cold) | 21 dB (ss_cold) |

At 0.1 V and ff_hot the rejection at 100 Hz and 10 kHz rose from 47 dB with the fold's
mend, which keeps its cascodes in saturation near VSS.

### Supply current

Runs: supply bench and powerdown bench at tt, ss_cold, ff_hot, sf and fs. View: three
blocks extracted.

Each current is averaged late in a transient, so that a failed operating point cannot leave
the reference off. The active current has OUT at mid-rail. Power-down is the worst of PD
high with EN high and low, with OUT resting near either rail. Standby is the supply current
with EN low and PD low. The current into OUT is the worst of power-down and standby.

| corner | active | standby | power-down | into OUT, not active |
|---|---|---|---|---|
| tt | 361 uA | 22.1 uA | 0.17 nA | 0.11 nA |
| ss_cold | 233 uA | 16.8 uA | 7.0 pA | 73 fA |
| ff_hot | 562 uA | 32.4 uA | 172 nA | 123 nA |
| sf | 368 uA | 22.4 uA | 0.48 nA | 0.32 nA |
| fs | 353 uA | 21.8 uA | 0.08 nA | 0.04 nA |

The power-down cases include three that sit on a steady supply in their mode from time
zero, so the deck's operating point must find the buffer powered down and in standby.

The specification bounds the active current at tt only (400 uA).

### Behavioural model

Run: model bench, `signoff sim signoff/clutchbuffer.toml model --corner
tt,ss_cold,ff_hot,sf,fs -j 5`, the same bench that CI runs. View: the Verilog-A model
(model/clutchbuffer.va) fitted at each corner to block runs of the circuit with three
blocks extracted, against the transistors' own loop run.

| corner | UGF, model against transistors, worst over Vcm | model UGF spread over Vcm |
|---|---|---|
| tt | 2.12 % | 19.5 % |
| ss_cold | 1.19 % | 17.0 % |
| ff_hot | 1.02 % | 24.4 % |
| sf | 2.96 % | 21.0 % |
| fs | 0.92 % | 20.7 % |

With the fold mended the summing nodes' own conductance is near zero, and the stages' DC
loop gain turns sign over part of the range at every corner but ss_cold (the model bench
prints at how many points). The fit takes the gain's magnitude there, which sets the model's
DC gain but not its UGF (design failures document, the summing node's conductance near
zero). The bench also prints the stage fit's worst error over the fitted band at any Vcm:
0.94 % at ff_hot, 2.70 % at fs and 5.41 % at ss_cold, but 100.00 % at tt and sf, where
at some point the fitted response departs from the circuit's in full. That point has not
been traced; the UGF rows above are met with it.

The model carries gm(Vcm) of both pairs as tables, the shifter's response in the p path,
the stages' gain, Miller capacitance, second pole and zero as tables over V(OUT), the
output swing, the slew limit and the three modes with their supply currents. As a
follower at tt (3.3 V) it gives a THD of -89.9 dB for 10 kHz at 2.8 Vpp, from ten periods
after one to settle and harmonics 2 to 10. Its phase margin reads up to 7 deg above the
transistors', its wake-up is instant, and it carries no noise or offset. doc/model.md
describes its equations and fit.

### Layout

![input core layout](input_core_layout.png)
![summing stage layout](summing_layout.png)
![output stage layout](output_stage_layout.png)

View: the drawn GDS of each block, written by Magic from layout/NAME.tcl (`make gds`) and
drawn by layout/render.py (`make doc/NAME_layout.png`). Areas and wiring capacitances
come from `signoff run signoff/NAME.toml` on each block.

| block | size | area | wiring capacitance |
|---|---|---|---|
| input core | 174 um x 386 um | 67,158 um2 | 2713 fF |
| summing stage | 183 um x 240 um | 43,957 um2 | 1630 fF |
| output stage | 88 um x 148 um | 13,101 um2 | 1059 fF |

From top to bottom the core holds the four bypass capacitors, the rppd array (R_R in the
middle, the eight units of each R_S interleaved around it and a dummy at each end), the
replica buffer, the n-well with the shifter mirror and the p-pair with its tail in two
crossed rows, the two followers each in its own n-well, and the n-pair with its tail in two
crossed rows with the bias and switch row below. The summing stage holds its PMOS folding
sources and cascodes in crossed rows of mirrored fingers at the top, the wake-up row with
its two cap_cmim timing capacitors in the middle, and the NMOS cascodes and folding sinks
in crossed rows at the bottom. The output stage holds MP and MN as multi-finger arrays
with their class-AB copies centred in them, the interleaved class-AB stacks, and the two
Miller capacitors on cap_cmim.
