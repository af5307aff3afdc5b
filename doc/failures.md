# Design failures and attempts

Each entry gives what failed, its cause and the fix, with the run that showed it. Attempts
at a missed limit are numbered per limit, because three recorded attempts decide whether
a row may stay open at a release.


Each entry names its bench, corner and view. Entries before the core was drawn come from
the schematic (`signoff sim signoff/clutchbuffer.toml BENCH --corner C --schematic` today);
later ones come from the extracted core, which signoff/clutchbuffer.toml simulates by
default.

## Reference

**The first beta-multiplier started without help.** The first sizing came up at every
corner with its start-up branch removed, so the planted cut-branch fault could not be
caught. Longer channels in the core mirror did not change that. The cause was leakage and
the diode's charge at the supply ramp pushing the core out of its zero state. A 0.6 pF
cap_cmim on each of PGATE and NGATE holds the zero state through the ramp, and the branch
is then what starts the core (startup bench, every corner).

**The faulty copy still starts late at ff_hot.** With the branch cut, the ff_hot copy
leaves its zero state by leakage after about 150 to 300 us. The startup bench judges the
current within its own window, so the fault is caught there, but a longer window would
miss it. This is a property of the corner and not a fix.

**Start-up overshoot.** The reference current overshoots by about 46 % at tt during the
supply ramp before it settles at 10.0 uA. It is inside the wake-up budget, and no fix was
made.

**Bias outputs exceed the distribution budget.** Five outputs of 10 uA each make 50 uA
against the 20 uA bias-distribution budget of the architecture. The total active current
is 330.5 uA at tt (supply bench), inside the 400 uA row, so the budget line is left over
and the sizes stand.

## Input core

**The plain replica stack did not track supply.** With the replica fed straight from its
own stack, gm deviation was 32.3 % at ss 3.0 V and 37.6 % at ff 3.6 V. The replica now runs
at a fixed current with a five-transistor buffer onto R_R, which gave 10.9 % and 10.5 % at
the same points (gm bench). Earlier tries are kept here because they failed: ratio 1 at
half the tail current (28.3 %), a ratio of 1.136 that only worked at one supply, and a
current source that left saturation at ff_hot 3.6 V (19.3 %).

**Shifter pole below its budget.** The budget puts the shifter's -3 dB point above
5 x GBW (40 MHz) at every corner. With the former wide R_S it read 20 to 31 MHz, with 9.7
to 11.8 deg of lag at 8 MHz, and R_S and the p-pair area were held for offset (schematic).

After R_S became eight narrow units per side with two 30 um bypass caps each, the shifter
bench (benches/design.toml, `signoff sim benches/design.toml shifter --corner C`,
extracted core, Vcm = 0.1 V) measured the transfer from the pins to SHIFT_P/M.

| attempt | change | -3 dB point, pins to gate | lag at 8 MHz | result |
|---|---|---|---|---|
| 0 | MFP/MFM 32u/4u, MRF 4u/4u | 8.47 MHz (ss_cold) to 11.97 MHz (ff_hot) | 17.5 to 23.0 deg | missed |
| 1 | MFP/MFM 128u/4u, MRF 16u/4u | 13.7 to 19.2 MHz | 9.3 to 11.4 deg | gm bench at ss_cold failed to converge at Vcm = 0.15 V, reverted |
| 2 | MFP/MFM 96u/4u, MRF 12u/4u | 12.46 MHz (ss_cold) to 17.48 MHz (ff_hot) | 10.5 to 13.2 deg | missed, kept |

The transfer from the follower's source to the gate never reaches -3 dB up to 2 GHz. It
settles at 0.84 to 0.87, where the p-pair's gate capacitance divides against the bypass
caps, and lags at most 1.9 deg at 8 MHz. The pole is therefore the follower's own 1/gm_f
(gm/Id of 4.2 for MFP at 32u/4u, about 10 kohm), and larger bypass caps would only lift the
divider. Attempt 2 was kept because it raised the phase margin at ff_hot from 61.46 to
63.98 deg and GBW at ss_cold from 4.59 to 4.73 MHz (loop bench), and the loop at ss, -40 C,
3.0 V with bcs passives and 130 fF per (wider) follower well from 55.76 to 60.11 deg
(`signoff sim benches/crossings.toml loop --corner ss_cold_bcs --at well_cap=130f`). The
supply current at tt rose from 344 to 353 uA, because the wider MRF has a lower Vsg and
I_R rises. The row stays open with 12.46 MHz as its best figure. Reaching 40 MHz would
take a follower gm about three times higher again, at the cost of supply current or of
area on the p-pair's gate node.

**Shifter settling.** The shifter settles in 0.41 to 0.45 us against its 0.3 us
wake-up budget. The wake-up row (2 us) is met, so the budget line is left over.

**Identical resistor units moved the gm optimum.** With R_R and every R_S unit now the
same 0.5 um x 474 um rppd, k R_S/R_R is exactly 1. The former 3 um wide R_S had given
1.019 through the model's 12 nm width bias, and that had been the sweep's optimum. gm
deviation at tt rose from 6.87 % to 10.03 % and at ss_cold from 10.85 % to 12.77 % (gm
bench, schematic), so the 10 % stretch row was missed at tt. Two tries on the schematic at
tt: R_S units at 478 um (8.58 %), and MPASS at 7.85 um instead of 8 um, which makes k 8.15
and the ratio 1.019 again (5.66 %). The second keeps one resistor unit and was taken.

**Narrow R_S units cost phase margin.** Sixteen narrow units carry about three times the
body capacitance of the former two wide R_S, which lowers the shifter pole. On the
schematic the phase margin at tt fell from 63.7 to 61.4 deg and at ss, -40 C, 3.0 V with
bcs passives from 57.8 to 55.1 deg (loop bench). The attempts at that crossing are listed
below under the follower-well capacitance.

**The replica buffer rang.** The replica buffer (MA1 to MA4 and MAT driving MPASS) is a
feedback loop whose second pole sits at REP_B. With MA1 and MA2 at 4u/2u its phase margin
was 41.7 deg at tt, 43.1 at ss_cold and 41.9 at ff_hot (replica bench, schematic). Tries,
each the worst margin over Vcm: 1u/2u gave 64.2 deg at tt, 2u/8u 60.3 deg (the larger gate
on REP_B costs margin even at the same W/L), and 1u/4u 69.3 to 71.0 deg at the five
corners, which was taken. MAT keeps its slew current, and wake-up did not move (0.700 us
at tt, 0.855 us at ss_cold). About 0.26 deg is lost per fF on REP_B.

## Input core layout

**Shifter tracks coupled to each other.** In the first extraction every channel track ran
to Metal4 trunks at the right edge, and SHIFT_P and SHIFT_M ran side by side. Each shifter
node carried 187 fF of wiring, 65 fF of it to the other shifter, and the loop at tt read
58.9 deg and 5.04 MHz against 61.4 deg and 5.63 MHz on the schematic (loop bench,
extracted core). The trunks moved to the left edge, each track now ends at its last via,
and each shifter track sits at a channel edge next to its own follower net. That gave
87 fF per shifter node, 3.7 fF between them, and 60.8 deg and 5.40 MHz.

**REP_B on the shared trunks.** REP_B joined R_R, MPASS and MA1 through the left trunks and
carried 43 fF, which would cost about 11 deg of replica margin. The buffer pair now sits
right under R_R and MPASS on a short trunk of its own, and REP_B carries 10 fF. The replica
margin on the extracted core is 67.6 deg at tt (replica bench).

**DRC of the first draw.** Short-gate fingers (0.4 and 0.45 um) have a gate contact as wide
as their strips, so their Metal2 came 0.105 um from the strips (M2.b). Their via to Metal2
is now lifted on a Metal1 finger. The wide n-well at VDD left P+ areas more than 20 um from
a tie (LU.a), so tie bars now run between its rows, and the n-well's enclosure of its tie
ring went from 0.6 to 0.8 um (NW.e1).

**The gm bench did not converge on the extracted core.** Each of the 133 points ran an
operating point from cold, and with the extracted core and ngspice's default solver one
corner took about 20 minutes, and at tt one point failed outright (gmin and source stepping,
then the transient operating point). The KLU solver alone brought the old bench to about
5 minutes with every point converged. The bench now takes its operating points from DC
sweeps that carry on from point to point, and gm from two such sweeps with a 0.25 uA step
into a fold node, which agrees with the former AC figure within 0.34 % at 129 of 133
points at tt on the schematic (and within 3.3 % at the top rail, where the former 1 kHz
figure had not settled). One corner now takes about 2.5 to 3 minutes.

## Output stage layout

**Phase margin lost to the post-layout model, not to the wires.** The first draw was DRC
and LVS clean (`signoff run signoff/output_stage.toml --only drc,lvs`). With it extracted
and the other blocks as schematics, the loop read 66.24 deg and 5.75 MHz at tt against
67.14 deg and 5.60 MHz on the schematic, and 62.47 against 63.61 deg at ff_hot
(`signoff sim signoff/output_stage.toml loop --corner tt`, and the same with
`--schematic`). The block carries 1.06 pF of wiring, most of it from OUT to the supplies,
with 162 fF on GP and 83 fF on GN. GP and GN see 22 fF and 8 fF to OUT, in proportion to
the finger count of MP and MN, which points to the finger cells rather than the tracks.
ngspice ran the tt deck of that run again with its extracted netlist edited:

| extracted netlist at tt | phase margin | GBW |
|---|---|---|
| as extracted | 66.24 deg | 5.75 MHz |
| every wiring capacitor removed | 66.17 deg | 5.83 MHz |
| schematic devices with the extracted wiring capacitors | 67.16 deg | 5.53 MHz |
| MP and MN drains at the shared-diffusion areas that the model gives 96 and 32 fingers | 66.27 deg | 5.75 MHz |
| every device at pre_layout=1 | 67.05 deg | 5.45 MHz |

Neither the wiring nor the separate drain of each finger on OUT (326 um2 of MP drain
against the model's 182 um2) costs margin. The loss comes with pre_layout=0, which the
extraction sets on every drawn device and which makes the kit's hv models change their
overlap length, charge length and gate fringe term. No change was made for it. The two
Miller caps first sat 3.2 um apart with 0.93 fF between their top plates, and at 7.2 um
the extraction finds no coupling between CASC_P and CASC_N. The whole sign-off run on that
draw reads from 62.47 deg (ff_hot) to 66.62 deg (ss_cold) over the five corners
(`signoff run signoff/output_stage.toml -j 2`).

## Summing stage layout

The summing stage passed DRC and LVS as first drawn (`signoff run signoff/summing.toml
--only drc,lvs`). Its losses were all in phase margin, measured with the loop bench on
the extracted summing stage and the other four blocks as schematics (`signoff sim
signoff/summing.toml loop --corner ff_hot,tt -j 2`). With the summing schematic the same
bench reads 63.61 deg at ff_hot and 67.14 deg at tt (`--schematic`).

**Wiring on the fold and mirror nodes.** In the first draw every finger of a half-row had
the same orientation, so each drain strip of the fold arrays faced a source strip of the
next finger, and MPF and MNF sat at the far ends of the bias rows. The block carried
1545 fF of wiring (DN_P 167 fF, DN_M 183 fF, GP 57 fF, MA 96 fF, MB 277 fF), and ff_hot read
61.06 deg. That ff_hot run was repeated outside signoff (`ngspice -b run.sp` in a copy of
its run folder) with the wiring capacitors of chosen nets deleted from its cells.spice.
Without any wiring it read 63.81 deg, so the single-finger junctions cost nothing
and the whole loss was wiring. Without the capacitors of MA and MB it read 62.91 deg,
without those of DN_M and DP_M 61.92 deg, and without those of DN_P, DP_P, GP and GN
61.97 deg. Neighbouring fingers of the fold arrays are now mirrored, so every drain faces
a drain of its own device and every source a source, and MPF and MNF open the bias rows
beside the trunks.

| attempt | change | wiring | ff_hot | tt | result |
|---|---|---|---|---|---|
| 0 | first draw | 1545 fF | 61.06 deg | 64.68 deg | replaced |
| 1 | mirrored fingers, MPF and MNF beside the trunks | 1413 fF | 61.82 deg | 65.39 deg | kept |
| 2 | as 1, with the cascode pairs meeting at their drains instead of their sources | 1415 fF | 61.44 deg | 64.93 deg | reverted |

Attempt 1 left DN_P at 138 fF, GP at 41 fF and MA at 64 fF. Attempt 2 removed the 20 fF
between DN_P and DN_M but put 25.5 fF between GP and MA, which cost more.

**Gate area counted twice on MB.** MB keeps 258 fF after attempt 1, and about 143 fF of it
is the MN1/MN2 gates themselves. The kit's Magic rules list the FET types under allpoly,
so every gate gets the field-poly capacitance of its area and perimeter on top of the
model's gate capacitance (4.46 fF for a 10 um x 4 um NMOS finger, 1.17 fF for 10 um x
1 um). Without MB's capacitors attempt 1 read 62.72 deg at ff_hot. This is part of the
wiring figure of every drawn block, and the layout cannot remove it.

**Wake-up devices added to the drawn block.** The wake-up sequence added about 30
devices to the summing stage (its hold clamps, the OUT_ON drivers, CFOLD 8 um x 8 um and
CDELAY 5 um x 5 um on cap_cmim). They sit in their own row between the PMOS and NMOS
groups with their own tie rings; the hold clamps sit beside the fold clamps, and CFOLD
and CDELAY beside the trunks they load. `signoff run signoff/summing.toml -j 2` then
read SIGNOFF PASS: 68 devices and 14 ports match, 43,957 um2, 1630 fF of wiring, and
summing_phase_margin from 61.77 deg at ff_hot to 65.74 deg over the five corners (was
61.82 deg at ff_hot before these devices). The schematic loop reads 63.69 to 67.43 deg
with the wake-up devices, so the drawn block costs 1.7 to 1.9 deg.

## Follower-well capacitance at ss, -40 C, 3.0 V, bcs passives

Each follower's own n-well adds about 60 fF at its source that the extraction leaves out.
The loop bench ran on the extracted core with 60 fF added at FOLLOW_P and FOLLOW_M
(`signoff sim benches/crossings.toml loop --corner ss_cold_bcs --at well_cap=60f`), where
the phase margin row asks for 55 deg.

1. As first drawn: 52.36 deg at Vcm = 0.6 V, 6.25 MHz. At ss_cold the same run gave
   58.47 deg and 4.71 MHz.
2. A second 30 um x 30 um bypass capacitor on each shifter (C_S doubled), with MPASS at
   7.85 um: 53.55 deg at 0.7 V, 6.57 MHz. The shifter was not the main loss.
3. Miller capacitors CCP and CCN from 28.3 um to 30 um squares (about 12 % more Cc):
   55.76 deg, 6.08 MHz. At ss_cold the same run gave 61.46 deg and 4.56 MHz, so the GBW row
   keeps 14 % of room. This was taken.

## Summing stage and output stage

**Output-stage gain at 0.1 V from a rail.** A stage gain of at least 10 under 170 uA at
0.1 V from either rail was not reached at ff_hot. The best NMOS sizing gave 4.8 to 9.6 and
the PMOS 7.7. The chosen MN 320u/0.45u gives a gain of 3.2 at ff_hot and MP 960u/0.4u about
3.7. The follower error rows are met (follower bench), so the item is listed open rather
than as a limit.

A later attempt measured the stage with benches/stage.sp (`signoff sim benches/design.toml
stage --corner ff_hot`, extracted core), which gives dV(OUT)/dV(GN or GP) in the closed
follower at 0.1 V from each rail and each output device's own gm/gds.

| attempt | change | NMOS, ff_hot | PMOS, ff_hot | other figures |
|---|---|---|---|---|
| 0 | MN 320u/0.45u, MP 960u/0.4u | 4.01 (own gm/gds 4.29 at 219 uA) | 4.70 (own 3.84 at 330 uA) | |
| 1 | MN 640u, MP 1920u, MNAD1, MNAM and MPAD1 doubled to keep Iq | 5.79 | 6.88 | 9.09 and 10.46 at tt, 11.5 and 14.1 at ss_cold; follower error at ff_hot 2.28 mV (was 0.78), GBW at ss_cold 4.32 MHz, supply 369.9 uA at tt, GBW 3.84 MHz at ss, 125 C, 3.0 V (row 4 MHz missed), offset_low +18.08 mV at ff, 125 C, 3.0 V; reverted |
| 2 | after the fold mend (class-AB pair in weak inversion), MN 480u, MP 1440u, MNAD1, MNAM and MPAD1 at 1.5 times to keep Iq | 4.40 | 5.22 | before it 3.54 and 4.09 at ff_hot on the mended circuit; GBW 4.07 MHz at ss, 125 C, 3.0 V (4.21 MHz without it, row 4 MHz); reverted |

At the top rail MN still carries 155 uA, so MP carries about twice the load, which is why
its own gain is lower than the loop's figure. A device sweep at 170 uA and 0.1 V at ff_hot
gives about 5 for MN and 5.8 for MP at today's sizes. In deep weak inversion the gain
approaches (exp(Vds/UT) - 1)/n, about 12 at 125 C with Vds = 0.1 V, and only tens of times
today's width would bring it near that. We read 10 at ff_hot as out of reach for this
output stage. The follower, GBW and phase margin rows are met without it. Attempt 2 ran
the stage bench at ff_hot and `signoff sim benches/crossings.toml loop --corner ss_hot_low`
on a copy of the circuit with the larger devices. It gained less than a quarter of the way
to 10 and took half of the GBW's room at that crossing, so the first stage carries the loop
gain near the rails instead (the entry on loop gain near the rails at ff_hot).

**DC gain under the architecture's targets.** At ff_hot the DC gain was 67.2 dB mid-rail
and 38.6 and 53.8 dB at 0.1 V from the rails, against 80 and 60 dB targets. MPC2 goes into
triode because GP sits close to VDD at ff_hot. An early follower error of 8.9 mV at ff_hot
was fixed to 1.5 mV by holding the fold drop at about 0.2 V (MPCB). The mend that met the
targets is the next entry.

**Loop gain near the rails at ff_hot.** Before the mend the loop bench read 41.8 dB at
Vcm = 0.1 V, 79.1 dB at 1.8 V and 65.2 dB at 3.5 V at ff_hot on the extracted core, and at
least 68.6 dB at the rails at the other corners. An operating point at ff_hot with IN at
0.1 V showed the cause. The output devices are wide enough to stay in weak inversion at
full load, so at 125 C and ff their gates sit only 0.32 V (GP, while MN sinks 218 uA and
MP falls to 48 uA) and 0.48 V (GN, mid-rail) from their rails. The fold needs about 0.46 V
on each side at that corner, because the beta-multiplier doubles its current between
ss_cold and ff_hot (50 uA in MP2 against 25 uA) and both devices of each side sat in
moderate inversion with Vdsat near 0.23 V. MPC2 ran at Vsd 0.11 V (gm/gds 1.0), MP2 at the
edge of triode, and MNC2 and MN2 at gm/gds of 14 and 25. A device sweep at ff, 125 C and
200 uA showed that longer output devices at the same W/L raise their gate drive by only
40 to 60 mV (NMOS 0.48 to 0.52 V, PMOS 0.44 to 0.49 V from L = 0.4 um to 2 um), so the
headroom had to come from the fold and from the class-AB control.

The attempts ran the loop deck at five Vcm points on copies of the netlists that were not
kept. Each row gives the DC loop gain at 0.1 V, mid-rail and VDD-0.1 V.

| attempt | change | ff_hot | tt | ss_cold | phase margin, ff_hot, at 0.6 V |
|---|---|---|---|---|---|
| 1 | MPC1/MPC2 and MNC1/MNC2 at four times their width (320u/1u, 80u/1u) | 57.2, 80.8, 63.5 dB | 87.5, 115.8, 101.4 dB | 87.4, 104.5, 106.3 dB | |
| 1a | attempt 1 with MNCB 1.8u/2u (VCN 0.11 V lower at ff_hot), MPCB 3.5u, 5u or 7u | 57.9, 90.7, 75.0 dB at 3.5u; a wider MPCB lowered the low end | 79.4, 116.1, 99.6 dB | 81.7, 102.5, 104.8 dB | |
| 2 | attempt 1a with MPAB, MNAB, MPAD2 and MNAD2 at four times their width, so the floating pair runs in weak inversion | 69.0, 85.7, 89.1 dB | 78.3, 104.1, 98.8 dB | 81.6, 103.0, 108.6 dB | 60.0 deg, was 63.8 |
| 3 | attempt 2 with MPC1/MPC2 at twice their width (160u/1u) instead of four times | 65.1, 84.4, 104.0 dB | 78.3, 104.4, 98.1 dB | 81.6, 102.8, 107.8 dB | 63.3 deg |

The floating pair was the larger lever. In strong inversion MPAB's Vsg grows with the
square root of its current, so at the low end, where the n-pair is off and the whole fold
current of 50 uA runs through MPAB, MP fell to a quarter of its quiescent current. In weak
inversion the translinear loop holds the product of the two currents, and MP keeps 87 uA
of 197 uA at ff_hot, which lifts VDD - GP and lets MP2 stay saturated. The PMOS cascodes'
width costs phase margin at ff_hot, because it loads DN_P and GP, so attempt 3 keeps them
at twice their width. Attempt 3 was taken. The loop bench on the extracted core
(`signoff sim signoff/clutchbuffer.toml loop --corner tt,ss_cold,ff_hot,sf,fs -j 2`) reads a
smallest rail gain of 65.0 dB and a smallest mid-rail gain of 84.5 dB, both at ff_hot, phase
margin 63.15 deg (ff_hot) and GBW 4.75 MHz (ss_cold), against 63.82 deg and 4.63 MHz
before. The supply current at tt rose from 361 to 363.5 uA (supply bench). The follower
error at ff_hot is 0.94 mV (follower bench). Both gains are now own rows of the loop bench
(loop_gain_rails and loop_gain_mid). At the crossing ff, 125 C, 3.0 V, which CI does not
run, the same sizes read 57.3 dB at 0.1 V, 75.5 dB mid-rail and 68.4 dB at VDD-0.1 V (scratch
loop deck), against 37.9, 68.2 and 60.8 dB before.

**The summing node's conductance near zero.** With the mend the model bench stopped with
"a stage pole lies in the right half plane" at tt and ff_hot (`signoff sim
signoff/clutchbuffer.toml model --corner tt,ss_cold,ff_hot,sf,fs -j 5 --schematic`), while
ss_cold passed. The loop gain at 0.01 Hz, read from the loop deck on the extracted core,
showed why: at tt it is +8,500 at Vcm = 0.1 V and +92,000 at 3.2 V, but -690,000 at 1.0 V,
-155,000 at 1.65 V and -480,000 at 2.5 V, where it read +115,000 to +173,000 before the
mend. An AC current into GP, GN, DN_P or DP_P of the open loop (the loop deck with OUT
joined to SENSE through 1 GH) moves GP and GN the same way, against the current, by about
8 Mohm. The cascoded fold and the class-AB pair leave the summing node with a net
conductance of about 0.1 uS, and second-order terms inside the class-AB pair and the
output stage set its sign. Doubling the length of either input pair, halving that of the
fold sources, or MPAB and MNAB at 1 um changed it little. With the class-AB pair at its
former width every corner read positive (+426 at 0.1 V at ff_hot, that is 52.6 dB, below
the 60 dB row), with it at twice its width or with only one of its two devices widened the
sign turned at some corners, each on scratch copies of the schematics. The closed loop is
stable, since the stage's pole then lies at 10 to 700 Hz in the right half plane, far
inside a loop gain of 80 dB or more, and the wakeup, step and follower benches settle as
before. Out of the loop (an input beyond the rails) the summing node drifts with that time
constant, about 0.2 ms at ff_hot, until the loop takes over again. The model bench now fits
such a stage with the magnitude of its DC gain and the integrator above the first pole,
which is all that its UGF, margin and THD depend on, and prints the number of inverted
points: 37 of 51 at tt, 50 of 57 at ff_hot and none at ss_cold. The loop bench prints the magnitude of the
gain, as before.

The price is a little output-stage gain at ff_hot: MP's higher minimum current leaves MN
256 uA to sink at 0.1 V, and the stage bench (`signoff sim benches/design.toml stage
--corner ff_hot,tt,ss_cold -j 2`, extracted core) reads 3.54 (NMOS) and 4.09 (PMOS) at
ff_hot, 6.37 and 6.32 at tt and 9.19 and 9.90 at ss_cold, against 4.01 and 4.70 at ff_hot
before.

**GBW at ss_cold.** With Cc = 3 pF, GBW at ss_cold was 4.50 MHz, too close to the 4 MHz
row. Cc was reduced to 2.4 pF, which gave 5.49 MHz (loop bench, ss_cold).

## DC paths in power-down and standby

**No operating point when held in power-down.** The powerdown bench gained three cases
that sit on a steady supply from time zero: PD high with EN high and with EN low, and
standby, each with the load returned to 0.1 V. At ss_cold the deck's operating point
then failed on the extracted core, through gmin stepping, source stepping and the
transient's own operating point, with a singular matrix inside the core
(`signoff sim signoff/clutchbuffer.toml powerdown --corner ss_cold`). With `--schematic`
gmin and source stepping failed too, the rppd R_R reported voltages over its vmax and a
singular matrix at IBN_CORE, and only the transient operating point found a solution.

The cause was two kinds of node. The first has every device on it held off by its gate
once ACTIVE or REF_ON is low, so it keeps no DC path at all:

| block | nodes |
|---|---|
| input core | REP_N, REP_NT, REP_P, REP_PT, REP_B, REP_F, OTA_T, TAIL_N, TAIL_P |
| summing stage | DN_P, DN_M, DP_P, DP_M (shared with the core), MA |
| reference (power-down only) | IBN_CORE, IBN_SUM, IB_AB, IBP_CORE, IBP_SUM, KILL, the DAC legs LEG0 to LEG3 whose switch is open |
| control (power-down with EN low) | STACK |

The second is reached only through a diode-connected device or a follower that carries
no current in these modes: REP_N and REP_P through the replica diodes, OTA_D through MA3,
SHIFT_P/M through R_S and the followers, XP and XN in the summing stage and XB in the
output stage. At ss_cold such a path conducts almost nothing. An operating point of the
schematic with a 1 Tohm shunt on every node put these nodes wherever the shunt pulled
them, 0.03 to 1.1 V away from the transient's solution. A first fix that clamped only the
first kind left the schematic without an operating point at ss_cold (singular matrix at
an R_S unit in the standby case).

Every node of both kinds now has a minimum off clamp to a rail, gated by ACTIVE or
ACTIVE_B in the input core, the summing stage and the output stage, by REF_ON or REF_ON_B
in the reference and by RUN in the control block. Each node goes to the rail that its
neighbours sit on in that mode, so no branch conducts: the n-pair's drains and tail, the
replica's p side, OTA_D, OTA_T, MA, XP and XB to VDD, and the p-pair's drains and tail,
the replica's n side, REP_F (and REP_B through R_R), the followers' sources, XN, the
reference's sink outputs, the DAC legs and KILL to VSS. The core's clamps sit in its bias
and switch rows. The DAC itself is unchanged apart from the leg clamps. The deck's operating
point now converges through dynamic gmin stepping at all five corners on the extracted
core, and the supply current and the current into OUT are those of leakage.

| corner | power-down supply (ivdd_ua) | into OUT (iout_ua) | standby supply, EN low |
|---|---|---|---|
| tt | 0.000245 uA | 0.000195 uA | 22.11 uA |
| ss_cold | 0.0000015 uA | 0.000000021 uA | 16.82 uA |
| ff_hot | 0.173 uA | 0.134 uA | 32.39 uA |
| sf | 0.000829 uA | 0.000696 uA | 22.40 uA |
| fs | 0.0000805 uA | 0.0000437 uA | 21.83 uA |

(`signoff sim signoff/clutchbuffer.toml powerdown --corner tt,ss_cold,ff_hot,sf,fs -j 2`,
extracted core.) The held cases read the same as the ramped ones. At ss_cold the current
into OUT fell from about 0.9 nA to 21 fA, because the fold nodes no longer drift through
the Miller caps during the measurement. Standby at ff_hot stays over the 30 uA target.

**Wake-up slower by the fold clamps.** The wakeup bench read 0.859 us at tt and 1.101 us
at ss_cold with the clamps, against 0.694 and 0.920 us before (extracted core). Runs on the
schematic at ss_cold put the cost on the fold clamps alone: 1.079 us with every clamp,
0.890 us without the four on DN_P, DN_M, DP_P and DP_M, and 0.968 us with the n side
(DN_P, DN_M, TAIL_N) clamped to VSS instead. Before the clamps those nodes started from
wherever leakage had left them. The fold nodes stay at the rails they sit near when
active, and the wake-up row keeps 0.9 us of room.

## Wake-up excursion

The architecture asks that OUT move on wake-up from where the load left it (VDD/2, since
the 10 kohm load returns there and OUT is high impedance when off) toward its final value,
and stay within 50 mV of the span between the two. The wakeup bench prints this as
excursion_mv, the worst of its four cases (EN rising and PD falling, IN at 0.1 V and at
VDD-0.1 V), with the final value from the copy that has been enabled all along.

**OUT first fell to near VSS.** With the first sequence the excursion read 1014 mV at tt,
1054 mV at ss_cold, 913 mV at ff_hot, 999 mV at sf and 1030 mV at fs, always in the cases at
VDD-0.1 V, where OUT fell from VDD/2 to about 0.64 V before it rose. At 0.1 V OUT fell to
about 1 mV, 99 mV under its final value (`signoff sim signoff/clutchbuffer.toml wakeup
--corner tt,ss_cold,ff_hot,sf,fs -j 2`, extracted core, settling 0.907 us at tt and
1.165 us at ss_cold). ACTIVE released every block at once. The class-AB bias (IB_AB into
VABN and VABP) was up within about 30 ns, but the fold's PB line is pulled down from VDD by
the 10 uA of IBP alone across the gates of MP1 and MP2, and it took about 0.4 us at tt, with
VCN, VFN and the fold mirror following it. Until then the fold neither sourced nor sank
current at GP and GN, so the floating pair pulled them together until it cut off
(GP 2.55 V, GN 0.78 V at tt), which left both output devices on. GN moves faster, because
MN's gate carries about a third of MP's capacitance, so MN won and pulled OUT down. The
input pairs, running from ACTIVE into the unbiased fold, also drove DP_P and DP_M up to
about 3 V, which CCN coupled into OUT.

Attempts 1 to 9 ran in scratch copies of the wakeup bench's own deck and cells (ngspice
directly, extracted core, not kept in the project). The scratch figure takes the final
value from the end of the run, within a fraction of a mV of the enabled copy. Figures are
the excursion with IN at 0.1 V and at VDD-0.1 V on the EN edge.

| attempt | change | excursion, 0.1 V / VDD-0.1 V | result |
|---|---|---|---|
| 1 | output stage enabled by a detector on PB (a PMOS copy of MPB against an NMOS copy of MNB) | 168 / 322 mV at tt | the p-pair drove DP_P and DP_M to 3.2 V during the hold, reverted |
| 2 | attempt 1 and the four fold-node clamps held until the detector trips | 95 / 46 mV at tt | OUT rose about 35 mV while held, and both output devices came on at release, reverted |
| 3 | attempt 2 and a slower class-AB turn-on, 1 pF cap_cmim on VABN, 1.7 pF on XA, or 1 pF on each of VABN and VABP | 176 to 184 / 12.5 mV at tt | MPAB, fed last in the stack, came about 0.1 us late, so GN stayed low and DP_P rose 1.2 V, reverted |
| 4 | attempt 2 and switches across DN_P to DN_M and DP_P to DP_M for 0.1 us after release, timed by a source in the deck | 50 / 8 mV at tt | the low case is the drift before release, not pursued |
| 5 | attempt 4 with the switches timed in transistors | 42 / 8 mV at tt, 25 / 14 mV at ss_cold, 72 / 207 mV at ff_hot | at ff_hot OUT drifted up 70 mV before release, and the fold mirror (MB) was still coming down from 2 V when the output stage came on, reverted |
| 6 | attempt 5 and a kick on PB, an NB copy of 16u/0.5u, 16u/1u or 16u/2u until the detector trips | 37 / 184, 699 / 31 and 1422 / 96 mV at tt | released at 0.12 us but with PB, VCN and MB off their values, reverted |
| 7 | no hold, the class-AB bias taken from a mirror of VCN in the summing stage in place of IB_AB | 169 / 510 mV at tt, 220 / 64 mV at ff_hot | the n-pair pulled GP down through MPC2 before the fold was biased, reverted |
| 8 | input core and output stage both enabled by the detector, no kick | 16 / 218 mV at tt, settling 1.47 us | MN came on first with no input stage to steer it, reverted |
| 9 | input core enabled by the detector, with the kick, and the output stage about 0.1 us later | 32.5 / 5.0 mV at tt, 29.9 / 13.3 mV at ss_cold, 23.4 / 14.7 mV at ff_hot | settling 1.15 us at tt and 1.50 us at ss_cold, because the shifter started late, not kept |
| 10 | input core on ACTIVE, fold clamps and the kick until the detector trips, output stage about 0.1 us later through a current into a small cap_cmim | 32.5, 29.2, 19.2, 33.9 and 30.9 mV at tt, ss_cold, ff_hot, sf and fs | met, but the loop bench's operating point failed at Vcm = 0.1 V at tt and sf and at most points at ss_cold, replaced |
| 11 | attempt 10 with the hold nodes charged by the rising edge of ACTIVE, OUT_ON from a NAND of ACTIVE and the inverted ON_EDGE | 29.9, 24.5, 31.2, 29.1 and 29.7 mV at tt, ss_cold, ff_hot, sf and fs | met, but ACTIVE reached the NAND one inverter ahead of ON_EDGE, which left a 0.4 ns pulse on OUT_ON at the edge, replaced |
| 12 | attempt 11 with OUT_ON from a NOR of ACTIVE_B and ON_EDGE | 30.8, 28.6, 25.6, 31.8 and 29.5 mV at tt, ss_cold, ff_hot, sf and fs | met, but the powerdown bench found no operating point at ss_cold, with a singular matrix at ON_EDGE, which at zero supply reached VSS only through a long clamp and a stack of two devices, replaced |
| 13 | ON_DELAY charged by MPPRE during HOLD, with a grounded cap_cmim and a minimum clamp, and OUT_ON a NOR of ACTIVE_B, FOLD_EDGE and ON_DELAY | 30.1, 26.7, 20.8, 31.5 and 28.7 mV at tt, ss_cold, ff_hot, sf and fs | met, but at ff_hot OUT_ON rose to 0.32 V for a few ns at the edge, while ON_DELAY was still charging, replaced |
| 14 | attempt 13 with CFOLD at 8 um x 8 um and the NOR's FOLD_EDGE pull-down at 4u/0.45u | 31.7, 28.4, 21.4, 33.1 and 30.3 mV at tt, ss_cold, ff_hot, sf and fs | met, kept |

Attempts 10 to 14 are `signoff sim signoff/clutchbuffer.toml wakeup --corner
tt,ss_cold,ff_hot,sf,fs -j 2` on the extracted core, and their figures are the worst of all
four cases. In attempt 10 the output stage's enable hung on weak nodes (the detector's
1 uA against 0.6 uA, and a 0.5 uA timer). Gmin stepping pulls such nodes to VSS, so the
output stage switched off along the way to the operating point, and neither gmin nor
source stepping reached the closed loop at the bench's lowest point
(`signoff sim signoff/clutchbuffer.toml loop --corner tt,ss_cold,ff_hot,sf,fs -j 2`).

With attempt 13 the powerdown bench found no operating point at t = 0 at sf, where six of
its buffers sit unpowered with their loads on live returns (`signoff sim
signoff/clutchbuffer.toml powerdown --corner tt,ss_cold,ff_hot,sf,fs -j 2`). Each part of
the sequence alone converged in a scratch copy of that deck, and so did the whole circuit
with one device changed by 5 %, so the deck sat at the edge of convergence. The circuit
without the sequence also needs dynamic gmin stepping there. The bench now allows 500
Newton iterations (itl1, default 100), which changes no solution, and it converges at all
five corners.

**The sequence that was kept.** It lives in the summing stage, and OUT_ON and OUT_ON_B,
two new outputs of that stage, drive the output stage's ACTIVE and ACTIVE_B pins at the top
level. The input core and the rest of the summing stage still start from ACTIVE, so the
shifter starts at the edge as before.

1. The rising edge of ACTIVE charges FOLD_EDGE through CFOLD (8 um x 8 um cap_cmim, about
   95 fF) to about 0.8 VDD.
2. While FOLD_EDGE is high (HOLD), four extra minimum clamps hold DN_P, DN_M, DP_P and
   DP_M at their rails, an NB copy at four times the W/L of MNB (MNKICK, 16u/0.5u)
   pulls PB down, and MPPRE charges ON_DELAY.
3. BIAS_UP rises once PB carries about 60 % of its current (MPUP, a tenth of MPB, against
   MNUP, a sixteenth of MNB) and MNDONE discharges FOLD_EDGE. This ends HOLD about 0.11 us
   after the edge at tt, 0.15 us at ss_cold and 0.08 us at ff_hot.
4. After HOLD a 1.2 uA NB copy (MNONSINK) discharges ON_DELAY (5 um x 5 um cap_cmim), and
   OUT_ON, a NOR of ACTIVE_B, FOLD_EDGE and ON_DELAY, rises about 0.17 us after the edge
   at tt, 0.23 us at ss_cold and 0.12 us at ff_hot. This turns the output stage on while
   the input stage already steers the fold. FOLD_EDGE rises with ACTIVE, ahead of ACTIVE_B
   and of ON_DELAY, so the edge leaves no pulse on OUT_ON.

In every steady state FOLD_EDGE and ON_DELAY sit at VSS, so OUT_ON equals ACTIVE at DC
and the operating point is that of the buffer without the sequence. The loop bench
converges again at every point. Each node has a DC path in every mode, through a long off
clamp on FOLD_EDGE (0.5u/10u, so that it takes little of the edge's charge before ACTIVE_B
falls) and minimum clamps on ON_DELAY and on the kick's middle node. The timings above
come from scratch copies of the wakeup deck that also save these nodes.

What is left of the excursion comes from the release itself. At 0.1 V OUT rises by up to
33 mV when the output stage turns on, because the fold node DP_P steps up through CCN
before MN conducts, and it undershoots 0.1 V by 8 to 18 mV at the end of its slew. At
VDD-0.1 V OUT dips by 11 to 20 mV about 40 ns after the edge, when the input pairs' tails
start under SENSE, and it overshoots by 3 to 16 mV. The settling time moved from 0.907 to
0.962 us at tt and from 1.165 to 1.252 us at ss_cold. When ACTIVE falls, CFOLD should pull
FOLD_EDGE below VSS for a few ns, until the drain junctions on it conduct. No bench runs
that edge. The own row wake_up_excursion bounds the figure at 50 mV.

The loop bench reads the same phase margin and GBW as the circuit without the sequence
(63.14 deg at ff_hot, 4.748 MHz at ss_cold), the follower bench the same error (0.93 mV at
ff_hot), and the supply bench 359.86 uA at tt against 359.07 uA, the detector's 0.6 uA and
leakage. The power-down current at ff_hot is 0.184 uA (`signoff sim
signoff/clutchbuffer.toml BENCH --corner tt,ss_cold,ff_hot,sf,fs -j 2` for each bench).

## Operating points from cold with three blocks extracted

The first `signoff run signoff/clutchbuffer.toml` with the summing and output stages
extracted (and merged, layout/merge_fingers.py) met every row but the gm and model rows:
the gm bench lost its AC point at 0.95 V and every point from 2.2 V up at tt (18 points at
ss_cold), and the model bench's block runs lost every point from 2.2 V up at tt, each with
"The operating point could not be simulated successfully" after gmin and source stepping.
Both benches solve each AC point's operating point from cold, with the follower closed
through a 1 GH inductor from OUT to the drive node, which reaches SENSE through the drive's
1 kohm. Scratch copies of both run folders (ngspice -b, one `op` a
point) showed that the cells are not at fault: the loop bench's deck on the same cells
converged at 2.2, 2.6 and 3.0 V, and either block as a schematic converged. In the gm deck
on KLU, pivrel 0.1, no shunt, gmin 1e-11, itl1 1000 and 100 gmin and source steps did not
help at 2.2 V, while Sparse 1.3 converged at 0.95 and 2.2 V. In the model deck, on
ngspice's default solver (KLU in ngspice 45), a shunt, the reference's nodeset and the
transient fallback made no difference at 2.2, 2.6 and 3.0 V. The inductor landed on SENSE
itself, so that SENSE sits on OUT at DC without the resistor between them, converged at
every point tried in both decks. The resistor carries no DC current,
and at the AC runs' 10 kHz the inductor is 63 Tohm across it, so the reading does not
change. The gm, model and shifter benches now close the loop that way. `signoff sim
signoff/clutchbuffer.toml gm --corner tt` then read 5.39 %, and the model bench at tt
and fs ran whole (UGF agreement 2.12 % and 0.92 %).

That was not the whole of it. `make datasheet` then lost the gm bench's AC points at
2.075 and 3.3 V at sf and at 0.8 and 2.1 V at fs, and `make crossings` those at 0.3 and
0.975 V at ff, -40 C, 3.6 V, each through failed gmin and source stepping on KLU. The same
run folders on Sparse 1.3 converged every point (69 to 82 s a sweep), as the five corners'
sweeps had in the scratch runs above. The gm bench now runs on Sparse 1.3, which the trim
bench takes from it: `signoff sim signoff/clutchbuffer.toml trim --corner ss_cold,tt -j 4`
read the same figures as on KLU (7.87 % at ss_cold and 6.33 % at tt, worst seeds).
KLU was chosen when the extracted core was simulated finger by finger, where Sparse 1.3
stalled; the merged netlists removed that.

The model bench's block runs, on ngspice 45's default solver KLU, then lost the planted
R_S slip's DC sweep at VDD and eight AC points at ss_cold, so its fault run ended in an
error there instead of a miss, and the model fitted to the slip at tt stopped its THD run
at 0.5 ns. The block runs now use Sparse 1.3 at a pivot threshold of 0.1, which converged
every point of the slip and of the good circuit at the five corners, a lost point runs
again on KLU before it is moved, and the THD run uses a relative tolerance of 1e-6
(model note, agreement; `signoff run signoff/clutchbuffer.toml
--only faults -j 3` then read the slip's UGF spread at 28.5 % to 42.8 %).

## gm bench under mismatch

**End points divided by almost zero.** On 60 seeded runs of the extracted core (30 at tt,
30 at ss_cold) the gm bench's current-step quotient read 116 % to 11,995 % on 14 runs, and
5 runs did not converge. At the sweep's ends a seed's offset asks for SENSE beyond a rail,
so the pins' difference stopped moving with the step. The bench now reads gm at 10 kHz
from each point's own AC operating point (the design note's section on gm under
mismatch). A first form of that let a failed operating point fall back on ngspice's
transient op, which cannot close the loop through the 1 GH inductor and left SENSE near
0 V with OUT at VDD and a gm of about 1 uS. A 1 Tohm shunt on every node and the fallback
switched off (`optran 1 1 1 0 1u 0`) turned that into an error of the run, and a nodeset
on the reference's two gates starts each search from its on state. The 30-seed run then
gave a figure for 30 of 30 seeds at tt and 26 of 30 at ss_cold, where seeds 5, 6, 11 and
21 stopped with ngspice's error (`signoff sim signoff/clutchbuffer.toml gm --corner
tt,ss_cold --samples 30 -j 5`). Each had one operating point that failed every stepping
method with a singular matrix at a device's internal node. Scratch runs that swept
downwards, walked to each point by a DC sweep, ran an operating point first or raised itl1
to 500 still failed, at other points. KLU's pivot threshold at 1e-2 in place of 1e-3 made
all 30 seeds at ss_cold converge (`signoff sim signoff/clutchbuffer.toml gm --corner
ss_cold --samples 30 -j 8`).

## Replica offset

**The shift spread under mismatch.** The design review put about 6 to 7 mV sigma of the
shift on the replica buffer's pair (MA1, MA2 at 1u/4u) and on MPASS against MSP. The
shift bench reads dV = V(SHIFT_P) - V(IN) at IN = 0.3 V, where the p-pair works alone
(`signoff sim benches/design.toml shift --corner tt,ss_cold --samples 30 --schematic`).

| sizing | dV sigma, tt | dV sigma, ss_cold | V(R_R) sigma, tt | V(R_R) sigma, ss_cold |
|---|---|---|---|---|
| MA1/MA2 1u/4u, MA3/MA4 4u/2u, MPASS 7.85u/6u, MSP/MSM 64u/6u | 10.0 mV | 9.42 mV | 7.62 mV | 7.17 mV |
| MA1/MA2 3u/12u, MA3/MA4 12u/6u, MPASS 15.7u/12u, MSP/MSM 128u/12u | 8.32 mV | 7.87 mV | 6.58 mV | 6.13 mV |

The buffer's devices have nine times their area and the mirror four times, each at the
same W/L, so k stays 8.153. If the buffer and the mirror are one term that fell by a
factor of about three, the two rows give it 5.9 mV sigma before and 2.0 mV after, which
matches the review's estimate. The other 8 mV of dV's spread is not theirs. In scratch runs
of the same bench on netlist copies that were not kept, four times the buffer's devices
again (m = 4 on MA1 to MA4) read 8.22 mV at tt, and four times the replica diodes, their
tail copies and their feeds (MRN, MRNT, MRP, MRPT, MRNS, MRPS) read 7.45 mV. Where the rest
comes from is not traced yet. Part of it is common to the replica and the real pairs (the
reference's current moves both), and that part does not misalign the transitions.

The buffer's tail MAT went from 3 to 6 units (15 uA), because VSHIFT now carries four times
the mirror's gate and must slew as before. The costs, on the extracted core: the supply
current at tt rose by 7.4 uA to 360.8 uA (supply bench), the replica loop's worst phase
margin over the five corners fell from 70.9 deg to 64.3 deg, both at fs (replica bench), and
wake-up went from 0.859 to 0.909 us at tt and from 1.101 to 1.168 us at ss_cold (wakeup
bench). The input core grew to 67,158 um2 (`signoff run signoff/input_core.toml --only
drc,lvs`, DRC and LVS clean). The mirror's larger drains lowered the shifter's -3 dB point
at Vcm = 0.1 V from 12.46 to 11.12 MHz at ss_cold and from 17.48 to 15.25 MHz at ff_hot
(`signoff sim benches/design.toml shifter --corner ss_cold,ff_hot -j 2`), still met by the
phase margin row (63.8 deg worst), and offset_low at ff, 125 C, 3.0 V moved from +10.88 to
+10.11 mV (`signoff sim benches/crossings.toml offset --corner ff_hot_low -j 4`).

## Trim procedure

Attempts at trim_deviation_ss_cold, with trim_deviation_tt alongside. Each run is `signoff
sim signoff/clutchbuffer.toml trim --corner tt,ss_cold -j 8` on the extracted core, four
seeds a corner.

**Attempt 1, two-point bandwidth ratio.** The tester read the bandwidth in a noise gain of
20 at 0.3 V and at VDD-0.3 V at code 8 and moved the code until their ratio matched the
typical die's 0.929, at 1.49 % of low-end bandwidth a code, with one confirming pair of
runs. At tt the trimmed deviation read 5.53 to 7.51 % against 5.11 to 6.90 % untrimmed,
worse on three of four seeds. At ss_cold it read 6.59 to 11.29 % against 8.57 to 10.82 %,
and seed 1 went from 10.82 % at code 8 to 11.29 % at code 9. The two ends compare only the
plateaus, while a die's worst point sits at the transitions (0.5 V at tt, 0.75 V at
ss_cold), which a change of the p tail moves the other way. Interpolating each seed's
gm(Vcm) between code 8 and its chosen code put the best codes at 1 to 3 at ss_cold (5.6 to
8.9 %) and at 8 to 9 at tt, and the same interpolation on a 0.1 V grid of levels picked
exactly those codes.

**Attempt 2, bandwidth profile.** The tester reads the bandwidth at input levels 0.1 V
apart from 0.3 V to VDD-0.3 V, at code 8 and at code 4, takes each level as linear in the
code, and picks the code whose predicted profile has the smallest spread. A third profile
at that code confirms it, and the die keeps code 8 where that profile reads less flat than
the first. At tt the trimmed deviation read 5.04 to 6.62 % (codes 7 to 9) against 5.11 to
6.90 %. At ss_cold seeds 2, 3 and 4 read 7.08, 5.65 and 6.57 % against 9.24, 8.57 and
9.23 % (codes 3, 2, 2). Seed 1 chose code 3 and then gave no figure, because one operating
point of the gm sweep at that code (Vin = 1.25 V) failed every stepping method, even at the
gm bench's pivot threshold of 1e-2. The trim deck now retries such a point once at a pivot
threshold of 0.1, and the script accepts the failed try only together with its retry.
Seed 1 then read 9.29 % at code 3 against 10.82 % untrimmed, so both trim rows are met
(trim_deviation_tt 6.62 %, trim_deviation_ss_cold 9.29 %).

**Thirty seeds at five corners.** `make trim` ran the procedure of attempt 2 on 30 seeds
at each corner (doc/trim.md). The worst trimmed deviation is 7.61 % at tt, 7.95 % at sf and
7.87 % at fs, against 9.92, 10.53 and 9.92 % untrimmed. Two corners still miss 10 % on two
seeds each:

- ss_cold: 12.02 % on seed 9 (15.49 % untrimmed) and 10.35 % on seed 22 (13.27 %). The
  codes pile up at the low end (code 0 on three seeds, 1 on six), and seed 9 would go lower.
  The DAC's range is centred on tt, while at ss_cold the transitions overlap more and every
  die wants less p-pair gm.
- ff_hot: 10.46 % on seed 8 (7.57 % untrimmed, code 5) and 10.09 % on seed 9 (6.20 %,
  code 4), and seven seeds ended worse than untrimmed, by up to 3.9 %. The profile stops
  0.3 V from each rail, and at ff_hot the dip at 0.37 V and the ends of the range weigh
  more than the profile can see.

Two seeds gave no figure (ss_cold seed 6, fs seed 23). In each, the first operating point
of a gm sweep failed every stepping method. The trim deck now retries such a sweep once at
a pivot threshold of 0.1, as it does for a single point. The 30-seed record predates that
retry and was not run again. Both seeds were rerun alone with it (trim.py in a copy of each
seed's run folder, with signoff's header and netlist of that run). Each retried the first
point of the sweep and one AC point after it, and each then gave a figure: ss_cold seed 6
read 6.24 % at code 4 (7.87 % untrimmed) and fs seed 23 read 6.10 % at code 10 (7.70 %).

## Attempts at offset_low

The offset rows take the mean plus and minus 3 sigma of 100 fixed-seed mismatch samples
(offset bench, tt). The fold mirror MN1/MN2 dominated, because at 0.1 V the p-pair drains
add to its current and its mismatch current is referred to the input through the pair gm.
In strong inversion the mirror's share falls as 1/L at a fixed W/L, and the fold nodes
cannot rise much above 0.3 V because GN sits at only 0.6 V.

| attempt | change | offset_low | offset_mid | offset_high | other figures (tt) |
|---|---|---|---|---|---|
| 0 | MN1/MN2 60u/1u, MP1/MP2 140u/2u | -18.06 mV, missed | 12.68 mV, missed | 10.98 mV, missed | PM 78.8 deg, GBW 6.19 MHz |
| 1 | MN1/MN2 80u/4u | -10.62 mV, missed | -6.93 mV | -6.82 mV | PM 67.8 deg, follower error 1.11 mV |
| 2 | MN1/MN2 100u/5u | -10.09 mV, missed | -6.68 mV | -6.53 mV | PM 61.2 deg, GBW 5.62 MHz |
| 3 | attempt 2 and MP1/MP2 280u/4u | -8.75 mV, met | -6.01 mV | -5.69 mV | PM 61.3 deg, GBW 5.69 MHz, wake-up 0.69 us |
| 4 | MN1/MN2 160u/4u, MP1/MP2 280u/4u | -8.36 mV | -6.10 mV | -5.80 mV | PM 63.7 deg, GBW 6.04 MHz |

Attempt 3 met the three rows at tt and ss_cold, but at ff_hot offset_low was -14.47 mV
(mean -5.1 mV, sigma 3.11 mV). The follower bench at ff_hot showed why, with an error of
5.99 mV between 0.1 V and 0.55 V. At the low end the p-pair adds its current to MN1/MN2,
and at W/L 20 their overdrive reached the 0.25 V left across them, so they sat at the edge
of triode and the low-end gain fell. Attempt 4 raises W/L to 40 at L = 4 um, which keeps
most of the offset gain and moves the mirror pole up again. At ff_hot it gives -9.77 mV
for offset_low (sigma 3.17 mV), met with little room, and phase margins of 63.7 deg
(ss_cold) and 61.3 deg (ff_hot). Attempt 4 stands.

## Offset at ff, 125 C, 3.0 V

This is a crossing corner that CI does not run (`make crossings`, doc/crossings.md). There
offset_low was +12.45 mV against the 10 mV row (offset bench, mean +2.8 mV, sigma 3.22 mV).
The follower bench at the same corner shows the cause: a systematic error of +2.83 mV at
0.1 V that falls to 0.16 mV at 1.5 V. When the output sinks near VSS, MP sits at its
minimum class-AB current in weak inversion with VDD - GP of only 0.29 V. The PMOS side of
the fold (MP1/MP2 under MPC1/MPC2) needs about 0.46 V, so both MPC devices run in triode
(Vds 0.10 V, Vdsat 0.23 V) and the gain at GN falls.

Three tries on the follower bench did not mend it. The sizes of attempt 4 stand.

| try | change | ff 125 C 3.0 V, error at 0.1 V | ff_hot (3.6 V), largest error | note |
|---|---|---|---|---|
| A | MPAB 16u/0.4u and MPAD2 20u/0.4u (twice the width) | -0.31 mV | 2.17 mV, was 0.79 mV | moves the miss to ff_hot |
| B | MPCB 7u or 14u, was 3.5u (VCP nearer VDD) | 1.56 or 0.43 mV | not run | MP1/MP2 fall into triode; mid-rail error 0.46 or 2.61 mV, Iq 451 or 515 uA at that corner |
| C | MP 1440u/0.6u or 1920u/0.8u (less DIBL, same W/L) | 2.51 or 2.43 mV | not run | GP does not move: the class-AB loop sets VDD - GP through MPAD1, MPAD2 and MPAB, and only MP's current falls |

On the extracted core the crossing read +12.06 mV (mean about +3.1 mV, sigma 2.98 mV). A
fourth try targeted mismatch in the class-AB stack instead.

| try | change | offset_low at ff, 125 C, 3.0 V | note |
|---|---|---|---|
| D | MNAD2/MNAB and MPAD2/MPAB at twice W and twice L | +17.05 mV (sigma 3.32 mV, mean about +7 mV) | the mean moved up, reverted |

The command was `signoff sim benches/crossings.toml offset --corner ff_hot_low` on the
extracted core. After the follower resize of the shifter-pole attempts the same run reads
+10.88 mV (sigma 2.73 mV), the best figure so far, and the row stays open with it.

A one-off mismatch split at that corner, not kept in the project, shows how the low gain
spreads. It ran the offset deck on the schematic with seeds 1 to 30 and mm_ok=0 on every
device outside one group: sigma at 0.1 V is 1.43 mV from the
class-AB bias stacks, 1.19 mV from the shifter current sources MSP/MSM, 1.15 mV from
MN1/MN2, 0.91 mV from the p-pair, 0.54 mV from the shifter followers, 0.51 mV from R_S and
0.48 mV from the class-AB pair, against 2.89 mV with every device. The bias stacks count
only because the gain at GN is low there.

The mend that remained was a PMOS fold that fits in about 0.3 V. Lower-Vdsat MP1/MP2 in
weak inversion would need W/L near 700, and their mismatch would then be referred to the
input about 8.6 times at the high end, where offset_high is set. The fold and class-AB
mend of the loop gain near the rails (Summing stage and output stage, loop gain near the
rails at ff_hot) took the other way: the floating class-AB pair in weak inversion keeps
MP's minimum current at about 45 % of its quiescent current, and wider cascodes lower the
fold's own headroom. With it the same run reads offset_low -6.49 mV, offset_mid +5.58 mV
and offset_high -5.97 mV at ff, 125 C, 3.0 V (`signoff sim benches/crossings.toml offset
--corner ff_hot_low -j 4`, extracted core, 100 seeds), and the row is met there. At tt the
offset bench reads -5.65, +5.38 and -5.86 mV (`signoff sim signoff/clutchbuffer.toml offset
supply --corner tt -j 4`).

## Model

**gm below 100 Hz.** The first fit took gm and the gain from the lowest frequency of the
block runs (0.1 Hz). The model's UGF then read up to 5.9 % off at tt (model bench), because
the core's gm falls by about 4 % below 100 Hz through a slow doublet while it stays flat
from 1 kHz to the UGF. The tables now take gm at 10 kHz and the gain as the DC loop gain
over that gm, which gave 1.5 % at tt.

**One Miller capacitance and one zero for every level.** With a single Miller capacitance
and zero, the model missed the UGF at 0.1 V and at VDD-0.1 V (4.3 % and 5.9 % at tt),
because the effective Miller capacitance rises by 5 to 7 % at the rails and the zero moves
from 60 to 580 MHz over the range. Both became tables over V(OUT).

**A model input with no capacitance.** The loop bench's current injection divides between
SENSE and the probe, and with no capacitance at SENSE the probe took all of it, so Tian's
formula divided by zero. The model's inputs carry the gate capacitance of IN taken from the
block runs at 1 MHz (about 0.26 pF at tt).

**The slipped circuit without an operating point.** With the off clamps and the larger
replica, the first CI run of the planted R_S slip through the model ended in an error, not
in a miss: the block runs' DC sweep at tt found no first operating point on the slipped
circuit (gmin stepping, source stepping and the transient operating point all failed), so
dc.dat was never written and the fault check found no row that went from pass to fail. The
block runs' deck now shunts every node with 1 Tohm and lets KLU pivot at 1e-2, as the gm
bench does. The slipped circuit then read a UGF spread of 31.7 to 43.3 % over the five
corners (`signoff sim signoff/clutchbuffer.toml model --corner tt,ss_cold,ff_hot,sf,fs -j 5`
on a patched copy), and the good circuit read the same as before at tt and ff_hot (21.66
and 25.44 %, `signoff sim signoff/clutchbuffer.toml model --corner tt,ff_hot -j 2`).
