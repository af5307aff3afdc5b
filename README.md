# Clutchbuffer

Clutchbuffer is a rail-to-rail input and output unity-gain buffer for the sampling input
of an SAR ADC on IHP SG13G2. It runs from one supply of 3.0 V to 3.6 V, from -40 C to
125 C, and every device is sg13_hv. The chip powers it only around each conversion, so it
wakes from power-down or standby in under 2 us and draws under 1 uA when powered down.

Its input stage keeps gm flat from rail to rail, so the follower's bandwidth and phase
margin do not move with the common mode. A complementary pair is used, and the p-pair's
gates are shifted up by two PMOS source followers with rppd resistors (R_S). The shift must
track X = VDD - Vgs_n - Vsg_p - Vds_tail,n - Vds_tail,p, and a replica stack (tail, p
diode, R_R, follower copy, n diode, tail) sets the follower current so that k R_S = R_R
gives a shift of exactly X. The replica pair runs at fixed, scaled tail currents and a
buffer puts the voltage left between its diodes onto R_R, so only R_R and the follower
copy carry the supply-dependent current. The technique follows "Constant-gm Rail-to-Rail
CMOS Op-Amp Input Stage with Overlapped Transition Regions" (IEEE Journal of Solid-State
Circuits), section II for the overlap of the transition regions and section III for the dc
level shifters. Setting the shift current from replicas of the pair devices is the idea of
"Bipolar rail-to-rail constant-gm input stage for low voltage applications" (Electronics
Letters), carried over to MOS devices.

A Verilog-A model (model/clutchbuffer.va, for OpenVAF) carries the records that are too
long for the transistors, such as the follower's THD. The model bench fits it at every
corner from block runs of the circuit and compares its UGF over Vcm with the transistors'.

## Block diagram

```
            EN  PD
             |  |
        +----v--v----+   ACTIVE, REF_ON
        |  control   |-----------------------------+------------------+
        +------------+                             |                  |
              | REF_ON                             |                  |
        +-----v------+  IBN/IBP_CORE  +------------v---+  DN_P DN_M   +------------+  GP GN  +--------------+
        | reference  |--------------->|   input_core   |------------->|  summing   |-------->| output_stage |--> OUT
        | (beta mult,|  IBN/IBP_SUM   | n-pair, p-pair,|  DP_P DP_M   | folded     |         | class AB,    |
        |  rppd R_B) |--------------->| shifters, R_S, |              | cascode    |         | MP/MN, Cc to |
        |            |  IB_AB ------->| replica, R_R   |              |            |         | DN_P, DP_P   |
        +------------+    (to output) +--^--------^----+              +------------+         +------+-------+
                                         |        |                                                 |
                                         IN     SENSE <---------------- tied to OUT ---------------+
```

The five blocks are xschem schematics in xschem/, edited in xschem itself. Each is drawn
by function, with the supplies at the top and bottom and the reason for every size written
beside its device. `make netlist` writes their netlists to build/xschem/. The top level
spice/clutchbuffer.spice is written by hand with the estimated wire loads between the
blocks.

## Pins and modes

| pin | direction | function |
|---|---|---|
| IN | input | non-inverting input |
| SENSE | input | inverting input, which must be tied directly to OUT |
| OUT | output | follower output, high impedance unless active |
| EN | input | enable, CMOS level on VDD, active high |
| PD | input | power-down, CMOS level on VDD, active high, overrides EN |
| TRIM[3:0] | input | static trim code of the p tail current, CMOS levels on VDD, 8 (1000) untrimmed |
| VDD, VSS | supply | 3.0 V to 3.6 V |

| PD | EN | mode | OUT |
|---|---|---|---|
| 1 | x | power-down, every branch and resistor path cut | high impedance |
| 0 | 0 | standby, only the reference runs | high impedance |
| 0 | 1 | active | drives |

TRIM[3:0] is a static code that the chip sets once per die after a production test. It
scales the p-pair's tail current in 16 nearly equal steps of about 2.4 % of the current at
code 8, which is the untrimmed buffer, so each code moves the p-pair's gm by about 1.6 %.
The code restores gm flatness on a die whose mismatch has moved the p-pair's plateau or
the transitions against the n-pair. The tester's procedure reads the closed-loop
bandwidth in a noise gain of 20 at input levels 0.1 V apart, at code 8 and at code 4,
picks the code whose predicted bandwidth profile is flattest, and confirms it with one
more profile (the datasheet's Trim section). Every figure below is taken at code 8.

SENSE must be tied directly to OUT. A series resistor between OUT and SENSE (for example
at the far end of an ADC's input resistor) adds to 1/gm_out inside the loop and moves the
output pole down, and no bench covers that connection. With 1 kohm and 5 pF the phase
margin would fall below the 55 deg of the specification.

## Layout

Three of the five blocks are drawn: the input core, the summing stage and the output
stage. Each has one short Magic script in layout/ that places single fingers or finger
arrays from the kit's Magic generators and wires them, and all three source the shared
helpers of layout/common.tcl (rows, channels of Metal3 tracks, Metal4 trunks, tie rings,
port labels). `make gds` writes build/gds/NAME.gds for every script (layout/extblock.py then
adds the EXTBlock marker that Magic leaves off rppd in the input core). Each picture below
is drawn from that GDS by layout/render.py (`make doc/NAME_layout.png`). The areas and
wiring capacitances are those that `signoff run signoff/NAME.toml` reports from the drawn
GDS and its extraction.

| block | size | area | wiring capacitance | devices and ports (LVS) |
|---|---|---|---|---|
| input_core | 174 um x 386 um | 67,158 um2 | 2713 fF | 62 devices and 12 ports |
| summing | 183 um x 240 um | 43,957 um2 | 1630 fF | 68 devices and 14 ports |
| output_stage | 88 um x 148 um | 13,101 um2 | 1059 fF | 18 devices and 10 ports |

In every row the gates sit on one channel and the sources and drains on another, each
channel a set of Metal3 tracks, one per net, and Metal4 trunks at the side join the tracks
and carry the port labels. The wiring capacitance includes the field-poly capacitance that
the kit's Magic rules give every gate on top of the model's own gate capacitance (design
failures document, summing stage layout).

### Input core

![input core layout, Magic GDS](doc/input_core_layout.png)

From top to bottom the core holds:

- the four bypass capacitors (two per shifter, top plate on SHIFT_P or SHIFT_M),
- the resistor array: 19 rppd units of 0.5 um x 474 um, each four 118.5 um strips in
  series, with R_R in the middle, the eight units of each R_S interleaved around it and a
  dummy unit at each end,
- the replica buffer pair and its tail, right under R_R and MPASS so that REP_B stays short,
- one n-well at VDD with the shifter mirror (MSP, MSM and MPASS in two crossed rows), the
  p-pair with its tail in two crossed rows (replica MRP and MRPT at the row ends), and the
  bias and buffer loads,
- the two followers and MRF, each in its own n-well tied to its source, with a dummy at
  each end,
- the n-pair with its tail in two crossed rows (replica MRN and MRNT at the row ends), and
  the bias and switch row, each in a substrate tie ring.

The shifter nodes sit at the channel edges beside their own
follower net, since 65 fF between SHIFT_P and SHIFT_M in the first extraction cost 10 % of the
GBW.

The common-centroid pairs and tails use 5, 10.5, 5 and 10 um fingers (MNP/MNM, MPP/MPM,
MTN, MTP), while the replica devices that copy them keep 4, 8.4, 4 and 8 um fingers. The
small systematic error that this adds is part of every gm figure below.

### Summing stage

![summing stage layout, Magic GDS](doc/summing_layout.png)

From top to bottom the summing stage holds one n-well at VDD with the folding sources MP1
and MP2 and the cascodes MPC1 and MPC2, each pair in two crossed rows of mirrored 10 um
fingers with a dummy at each end, then the PMOS bias row; the wake-up row (NMOS in a
substrate ring, PMOS in an n-well ring) with CFOLD and CDELAY on cap_cmim beside its trunks;
then the NMOS bias row and the cascodes MNC1 and MNC2 and folding sinks MN1 and MN2 in
crossed rows. Neighbouring fingers are mirrored, so that each drain faces a drain of its
own device; the first draw, without this, carried 1545 fF of wiring and cost 0.8 deg at
ff_hot (design failures document, summing stage layout). DN_P, DP_P, GP and GN run at the
channel edges beside a rail. The floating sources MPF and MNF open their rows beside the
trunks, so that MA and MB stay short, and the hold clamps sit beside the off clamp of their
fold node.

### Output stage

![output stage layout, Magic GDS](doc/output_stage_layout.png)

The output stage holds MP in three rows of 10 um fingers in one n-well, with its class-AB
copy MPAD1 point-symmetric about the middle finger, and MN in three rows with MNAD1 and
MNAM centred on the middle finger. Each array is closed by dummies, and the PMOS and NMOS
groups each sit in their own tie ring. The class-AB stacks (MPAD2 with MPAB, MNAD2 with MNAB) are interleaved,
and the Miller capacitors on cap_cmim sit beside the n-rows with their bottom plates on OUT
and their top plates leaving at opposite ends, so that CASC_P and CASC_N stay apart. OUT
sits beside its own fingers in every strip channel and GP and GN beside theirs in the gate
channels, so OUT never shares a channel edge with a gate net; the supply and OUT trunks run
on the right, away from the gate trunks on the left.

## Results

The datasheet, doc/datasheet.md, holds every row with its limit, value, worst corner, view
and run, and the curves that a user of the buffer looks for. The short table below gives
the main rows, each with the bench that measured it. The figures come from `signoff run
signoff/clutchbuffer.toml -j 6` on this state of the design, as CI runs it, at code 8
except for the trim rows, each bench at every corner its row names. Corners are those of
the specification: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, wcs passives), ff_hot (ff,
3.6 V, 125 C, bcs passives), sf and fs (3.3 V, 27 C). signoff/clutchbuffer.toml simulates
the input core, the summing stage and the output stage from their extracted layouts
(wiring capacitance) and the reference and control block as schematics, which the view
column calls "three blocks extracted". Records made before the summing and output stages
were drawn (the design note, the R_S/R_R sweep, the shift tracking, the trim over 30 seeds
and the older entries of the design failures document) say "extracted core" for the input
core extracted and the other four blocks as schematics.

| row | limit | value at the worst corner | corner | view | run |
|---|---|---|---|---|---|
| gm_deviation | at most 20 % | 9.30 % | ss_cold | three blocks extracted | gm bench |
| gm_deviation_tt | at most 15 % | 5.39 % | tt | three blocks extracted | gm bench |
| phase_margin | at least 55 deg | 60.19 deg | ff_hot | three blocks extracted | loop bench |
| gain_bandwidth | at least 4 MHz | 4.85 MHz | ss_cold | three blocks extracted | loop bench |
| loop_gain_rails (own row) | at least 60 dB | 65.38 dB | ff_hot | three blocks extracted | loop bench |
| loop_gain_mid (own row) | at least 80 dB | 84.38 dB | ff_hot | three blocks extracted | loop bench |
| follower_error | at most 10 mV | 0.88 mV | ff_hot | three blocks extracted | follower bench |
| wake_up | at most 2 us | 1.24 us | ss_cold | three blocks extracted | wakeup bench |
| wake_up_excursion (own row), inputs at 0.1 V and VDD-0.1 V | at most 50 mV | 30.37 mV; with IN at VDD/2 OUT dips by more than 50 mV, so the row is failing there | sf | three blocks extracted | wakeup bench |
| supply_current | at most 400 uA at tt | 361 uA | tt | three blocks extracted | supply bench |
| power_down_current | at most 1 uA | 0.17 uA | ff_hot | three blocks extracted | powerdown bench |
| offset_low, offset_mid, offset_high | within 10 mV at tt | -6.60, -5.35, -5.70 mV | tt | three blocks extracted | offset bench, 100 seeds |
| model_ugf_agreement | at most 10 % | 2.96 % | sf | model against three blocks extracted | model bench |
| follower_thd (stretch) | at most -70 dB at tt | -89.9 dB | tt | model | model bench |
| trim_deviation_tt (own row) | at most 10 % | 6.33 % | tt, four seeds | three blocks extracted | trim bench |
| trim_deviation_ss_cold (own row) | at most 10 % | 7.87 % | ss_cold, four seeds | three blocks extracted | trim bench |

The three drawn blocks' own configurations read, with that block extracted as Magic writes
it and the others as schematics: core_gm_deviation 9.30 % at ss_cold (signoff/input_core.toml),
summing_phase_margin 61.77 deg at ff_hot (signoff/summing.toml) and
output_stage_phase_margin 62.55 deg at ff_hot (signoff/output_stage.toml), each with DRC
clean, LVS matched and the own rule script at 0.

Every row of the four configurations is met at code 8, and the trim rows on their four
seeds. At the corner crossings that CI does not run (doc/crossings.md) every row of the
specification is met, and three figures of the own loop gain rows miss: loop_gain_rails
57.6 dB and loop_gain_mid 75.3 dB at ff, 125 C, 3.0 V and loop_gain_mid 77.1 dB at ff,
125 C, 3.6 V with wcs passives. They are listed in signoff/pending with the architecture's
targets that are not met (output-stage gain, shifter pole and standby current at ff_hot)
and the trim over 30 seeds, which leaves two seeds over 10 % at ss_cold and two at ff_hot
(doc/trim.md), each with its best figure. The reference, the control block and the
assembly, still to be drawn, are on the same list. Design failures and the attempts at
missed limits are in doc/failures.md, and the review findings with what covers each are in
doc/design_review.rst.

The input core is explained in doc/design_note.md, which also holds the R_S/R_R sweep
(doc/rs_rr_sweep.md), the residual tracking error of the shift (doc/shift_tracking.md) and
gm under mismatch. The sweep and the tracking record were made before the replica buffer
and the shifter mirror were enlarged and were not run again. The trim over 30 seeds at the
five corners is doc/trim.md.
The behavioural model and its fit are described in doc/model.md.

## Running

The tools are ngspice, xschem, Magic, Netgen, OpenVAF (for the Verilog-A model), a Python
with the klayout module (PYTHON_EXE, for the layout scripts and the rule script), Python 3
with pytest and numpy, and `signoff`, the project's sign-off command, which must be
installed. The PDK is read from
PDK_ROOT (default /opt/pdk).

| command | what it does |
|---|---|
| `make follower` | netlists the cells and runs the follower, the main job, at tt |
| `make gds` | draws every block of layout/ into build/gds/NAME.gds |
| `make merged` | extracts each drawn block (`signoff extract`) and merges its parallel fingers (layout/merge_fingers.py) into build/merged/NAME.spice, which signoff/clutchbuffer.toml simulates |
| `make model` | compiles model/clutchbuffer.va into build/model/clutchbuffer.osdi |
| `make check` | the test command: pytest tests, the open items, and `signoff run` on every configuration in signoff/ |
| `make sim BENCH=loop CORNER=ss_cold` | one bench at one corner |
| `make crossings` | the corner crossings outside CI, recorded in doc/crossings.md |
| `make sweep` | the R_S/R_R sweep outside CI on patched schematic netlists, recorded in doc/rs_rr_sweep.md and doc/rs_rr_sweep.png |
| `make tracking` | the shift-tracking runs outside CI on the extracted core, recorded in doc/shift_tracking.md |
| `make datasheet` | the datasheet runs outside CI (benches/datasheet.toml) and the plots in doc/, which need matplotlib |
| `make trim` | the trim procedure outside CI on 30 seeds at the five corners (TRIM_SEEDS sets another count), recorded in doc/trim.md |

There are four configurations. signoff/clutchbuffer.toml holds every row of the buffer
and simulates the three drawn blocks (input core, summing stage, output stage) from their
extractions (wiring capacitance, parasitics "c"), with the reference and the control block
from their schematics. It reads each extraction with its parallel fingers merged into one
device (build/merged/, `make merged`): the netlist is the same circuit, and the loop bench
at tt runs in 46 s instead of 215 s. signoff/input_core.toml, signoff/summing.toml and
signoff/output_stage.toml each sign off one drawn block alone: DRC, LVS, its wiring, the
own rule script (benches/rules.py), which counts LU.b and wide-metal spacing violations on
the GDS, and one row of its own, with that block extracted as Magic writes it and the
others as schematics. For the input core the row is the gm deviation at every corner; for
the summing and output stages it is the follower loop's phase margin at every corner.
The top level (spice/clutchbuffer.spice) keeps its estimated wire loads, since every one
of them is on a net between blocks, which no block's extraction holds. The gm bench (and
the trim bench, which takes its solver from it), the model bench's block runs and the
noise bench use Sparse 1.3; every other bench runs on ngspice 45's default solver, KLU. On
the merged netlists Sparse 1.3 converged points of the gm bench that KLU lost (design
failures document, operating points from cold with three blocks extracted).

Four benches of signoff/clutchbuffer.toml are commands rather than decks (model, replica,
trim and trim_dac), and so is the rule script of signoff/input_core.toml. The first four,
and the tracking and sweep scripts outside CI, run ngspice and read its tables through one
module, benches/spicerun.py. The trim bench runs the production
procedure on four fixed seeds at tt and at ss_cold, one ngspice run a seed, then sweeps
gm(Vcm) at code 8 and at the chosen code. trim_dac runs the same script for the DAC's
current at all 16 codes alone, which is what the DAC's monotonic row and its planted fault
need.

The model bench (benches/model.py) is a command bench of signoff/clutchbuffer.toml. At
each corner it runs the blocks, fits the Verilog-A model to them, and runs the loop bench
on the model and on the transistors, so the model's rows always compare against the
circuit as it is. Its fitted model card is left in the run folder
(build/signoff/clutchbuffer/spec/model/CORNER/model_card.spice).

Four planted faults in tests/faults/ are deliberate test bugs. One cuts the reference's
start-up branch (reference_start_up must fail). One wires the two dummy resistor units in
as a ninth R_S unit on each side, in the schematic and the layout alike, so that k R_S is
8/9 of R_R. It must fail gm_deviation_tt on the transistors and, through the model fitted
to the slipped circuit, the own row model_ugf_spread (the model's UGF spread over Vcm, at
most 30 %, against 24.4 % on the good circuit at ff_hot). One wires the gate of one p-pair
finger to the other shifter in the layout script (LVS of the core must fail). One swaps
the weights of the trim DAC's 2-unit and 4-unit legs, so that the codes fall out of order
(trim_dac_monotonic must fail). `signoff run` applies each to a copy.

.ci/run installs what CI needs and calls `make check`. Only the last line of `signoff
run`, SIGNOFF PASS, means signed off. SIGNOFF OPEN means that every failing item is on the
pending list. `make signoff` runs the four configurations side by side
(signoff/clutchbuffer.toml with -j 6, each drawn block's with -j 1), each into
build/logs/signoff.NAME.log, and prints each log whole once all have ended; the buffer's
configuration takes about 22 minutes of that on 8 cores, and each block's ends within it
(10 to 13 minutes when run beside other work). `signoff run --release` was not run on this
state. The pending list also holds the corner crossings' loop gain figures, the
architecture targets, the trim over 30 seeds and the blocks still to be drawn, which no
check of the four configurations judges.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| model/ | the Verilog-A model |
| layout/ | one Magic script a drawn block (input_core, summing, output_stage) and their shared helpers (common.tcl), the EXTBlock post-step, the finger-merging script and the picture script |
| spice/ | hand-written top level |
| benches/ | ngspice testbenches, the gm, shifter, replica, model, trim, tracking and sweep scripts, the module that runs ngspice and reads its tables for the last five, the own rule script, and the configurations outside CI |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its plots and plot script, design note of the input core, model note, design review, design failures, corner crossings, the R_S/R_R sweep, the shift tracking, the trim record and the layout pictures |
