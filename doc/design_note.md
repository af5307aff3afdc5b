# Input core design note

The input core is a complementary pair whose p-pair sees the inputs shifted up by dV. The
n-pair (MNP, MNM, 20u/2u) takes IN and SENSE directly and carries its 25 uA tail MTN once
Vcm is high enough for MTN to saturate. The p-pair (MPP, MPM, 42u/1.4u) takes SHIFT_P and
SHIFT_M, which two PMOS followers (MFP, MFM) with R_S in series hold dV above the inputs,
and carries its 25 uA tail MTP while the gates stay low enough for MTP to saturate. Each
pair's tail is a plain current source, so near one rail that pair's tail falls into triode
and the pair turns off. With no shift, both pairs would be on across the middle of the range
and gm would rise there by up to 40 %. The shift slides the p-pair's transition down onto
the n-pair's, so that one pair turns off as the other turns on.

The transitions meet when dV equals X = VDD - Vgs_n - Vsg_p - Vds_tail,n - Vds_tail,p.
X moves one for one with VDD and also with process and temperature, so dV is set by a
replica stack rather than by a fixed current. This is the dc level shifter of
"Constant-gm Rail-to-Rail CMOS Op-Amp Input Stage with Overlapped Transition Regions"
(section III), with the shift current taken from replicas of the pair devices as in
"Bipolar rail-to-rail constant-gm input stage for low voltage applications".

Unless a section says otherwise, the numbers below come from the tracking bench on the
extracted core at tt, 3.3 V, 27 C (`signoff sim benches/tracking.toml tracking --corner
tt`). The bench is the gm bench's closed follower without its AC part, with 10 mV steps,
and it also records the tail currents, the shift and the replica nodes.

## How the shift is set

The replica holds one n-pair device as a diode (MRN) on its own copy of the n tail (MRNT),
and one p-pair device as a diode (MRP) on its own copy of the p tail (MRPT). Each diode is
fed from the opposite kind of mirror, MRNS and MRPS, at 1.9 uA (6/80 of a 25 uA tail),
while its tail copy could sink or source 5 uA (8/40 of a tail). The tail copy is therefore
pushed into triode until it carries only the 1.9 uA, which is 3/8 of its saturated
current. That is the state of a real pair when its tail has fallen to 3/8 of its
plateau, at the same current density in the pair device and in the tail. The voltage
between the two diodes, REP_P - REP_N, is then X as the pairs have it at their 3/8 points.

The buffer (MA1 to MA4, MAT) drives VSHIFT until REP_B equals REP_P, and MPASS sources the
current I_R through R_R into the follower copy MRF, whose gate sits on REP_N. Hence

    I_R R_R = X_R - Vsg_f'

where X_R is the replica's X and Vsg_f' is the Vsg of MRF. MSP and MSM copy MPASS with
k = 128/15.7 = 8.153, so each follower carries k I_R and

    dV = Vsg_f + k R_S I_R = X_R + (rho - 1)(X_R - Vsg_f') + (Vsg_f - Vsg_f')

with rho = k R_S/R_R and the buffer's offset left out. With rho = 1 and matched
followers the free term Vsg_f cancels, and dV = X_R at every supply and corner. A ratio
error leaves (rho - 1) V(R_R), and V(R_R) takes most of the supply's change. It is 0.63 V
at tt, 3.0 V and 1.12 V at tt, 3.6 V, and the rest of the 0.6 V goes into Vsg_f', since
I_R nearly doubles. A ratio that is 1 % off therefore moves the shift by 6 mV at 3.0 V and
by 11 mV at 3.6 V. R_R and every R_S unit are the same 0.5 um x 474 um rppd, with R_S as eight
units in parallel, so rho holds against sheet resistance and width bias alike. The
product's rho is 1.019, set by MPASS at 15.7 um instead of 16 um (see the sweep below).

## What the square law misses

Section II of the same paper builds the stage from gm = sqrt(beta I) and makes gm flat by
keeping sqrt(Isn) + sqrt(Isp) constant, which holds for its 1.2 um devices in strong
inversion. Our pair devices sit at gm/Id of about 10 on their plateau, which is moderate
inversion, and the runs show that the square law is not a good guide there.

| quantity (tt, 3.3 V) | n-pair | p-pair |
|---|---|---|
| gm/Id per device on the plateau | 10.4 /V | 10.0 /V |
| gm/Id at 3/8 of the plateau current | 14.4 /V | 14.0 /V |
| gm/Id at 1/10 of the plateau current | 21.0 /V | 19.5 /V |
| gm/Id from the square law at 3/8 and 1/10 | 17.0 and 32.9 /V | 16.3 and 31.6 /V |
| transition width, 1/10 to 9/10 of the plateau | 451 mV | 322 mV |
| tail Vds at the 3/8 point | 34 mV | 34 mV |

As a tail collapses, the pair device's gm/Id climbs towards its weak-inversion ceiling of
about 1/(n UT) (the n-pair reads 28.3 /V at Vcm = 0.45 V, where its tail carries 0.09 uA),
so gm falls faster than sqrt(I) would let it. At the 3/8 crossing each pair keeps about
0.52 of its plateau gm, not the 0.61 that sqrt(3/8) gives. The square law would put the
crossing at 1.22 times the plateau gm, and a weak-inversion pair at 0.75. The measured sum
at the crossing (0.72 V) is 139.1 uS against a mean of 132.2 uS, 1.05 times. The 3/8 point
that the replica currents set is therefore a moderate-inversion choice. Put the other way,
the square-law estimate gm0 sqrt(I/I0) from the measured tail currents gives a deviation of
19.1 %, where the pairs themselves give 5.5 %, so that estimate must not be used to size
the crossing.

The transitions are also wider than the 0.2 V that the plan assumed. Through most of each
transition the tail is in triode (34 mV across MTN at the 3/8 point), and the transition
follows the tail's triode curve, which is soft. MTP already leaves saturation around
Vcm = 0.45 V, where its Vsd is down to 0.15 V from 0.46 V at 0 V and its current has
fallen by 5 %. At the top, the n tail's output resistance lifts its current by 10 %
between 1.1 V and 3.3 V (24.1 uA to 26.6 uA), which stretches the n transition's upper
end and raises the n plateau's gm from 127.5 uS to 138.2 uS. Over the five corners at
3.0 V and 3.6 V the n transition is 415 to 632 mV wide and the p transition 251 to 460 mV
(table "Shift tracking over corners and supply").

Body effect is small where it matters. In each transition the pair device's source sits
only the tail's Vds away from its body (34 mV), and the replica diodes sit on their own
tail copies at the same Vds, so the replica copies that condition. On the n plateau the
source rises to 2.08 V above the body at Vcm = 3.3 V, and gm/Id falls only from 10.6 to
10.4 there. The followers and MRF have their bodies tied to their sources, so the shift
itself carries no body effect.

The gm deviation at tt comes from three features of about equal size: the bump where the
transitions cross (+5.3 % at 0.72 V), the dip just below it where the p tail has sagged and
the n-pair is barely on (-5.5 % at 0.51 V), and the n plateau's rise towards VDD (+4.5 % at
3.3 V). The shift can trade the first two against each other, but it does nothing for the
third.

## Residual tracking error

We define the tracking error from quantities that the gm bench's own sweep can measure:

| figure | definition |
|---|---|
| n edge | Vcm where the n tail current reaches 3/8 of its largest value in the sweep |
| p edge | p-pair gate voltage (mean of SHIFT_P and SHIFT_M) where the p tail current reaches 3/8 of its largest value |
| X | p edge less n edge |
| error | shift (gate voltage less Vcm) at the n edge, less X |
| replica error | V(REP_P) - V(REP_N) at the n edge, less X |
| shifter error | shift less V(REP_P) - V(REP_N), so error = replica error + shifter error |

A positive error leaves a gap between the transitions and a negative one an overlap. The
3/8 fraction is the replica's own point. At the half-plateau points the error would read
62 to 118 mV, because the n transition is the longer at its top, so that fraction says
little about the replica.

The tracking runs cover the five corners of the sign-off configuration at 3.0 V and 3.6 V
on the extracted core (`make tracking`, which runs `signoff sim benches/tracking.toml
tracking --corner tt,ss_cold,ff_hot,sf,fs --at vdd=3.0,3.6 -j 2`). The table "Shift
tracking over corners and supply" holds every figure, and the main ones are these.

| figure | range over the ten runs | largest magnitude |
|---|---|---|
| X | 1.369 V (ss_cold, 3.0 V) to 2.334 V (ff_hot, 3.6 V) | |
| error | -3.5 mV to +7.4 mV | +7.4 mV at ff_hot, 3.6 V |
| replica error | -13.2 mV to -21.1 mV | -21.1 mV at ff_hot, 3.6 V |
| shifter error | +9.7 mV to +28.4 mV | +28.4 mV at ff_hot, 3.6 V |

So while X moves by 0.97 V, the shift follows it within 10.9 mV from end to end. The
replica reads X 13 to 21 mV short, more so at 3.6 V than at 3.0 V (at tt -13.8 mV and
-19.1 mV). We expect the cause is the pair devices' drain voltage. Their drains sit at the
fold nodes, far from their sources and further at the higher supply, while the replica
diodes run at Vds = Vgs, so output conductance and DIBL lower the pairs' Vgs against the
replica's. The runs do not separate that from the smaller finger widths of the replica
devices (4, 8.4, 4 and 8 um against 5, 10.5, 5 and 10 um).

The shifter error cancels most of it. Its ratio share (rho - 1) V(R_R) is +11.8 mV at tt,
3.0 V and +21.2 mV at tt, 3.6 V, and it grows with the supply as the replica error does.
The followers add 1.8 to 4.5 mV over MRF, since they run at 8.153/8 of its current density,
and the buffer's offset stays within 1.9 mV. The ratio's share now slightly exceeds the
replica's shortfall, so the error is mostly positive, a small gap between the transitions. Because both errors grow with VDD, a ratio
slightly above one cancels the replica error at both supplies, which a fixed offset could
not.

## The R_S/R_R sweep

The sweep varies rho from 0.88 to 1.12 by the R_S units' length, with R_R left at 474 um,
on patched copies of the schematic netlists (`make sweep`, benches/rs_sweep.toml, gm bench
at tt, ss_cold and ff_hot process, each at 3.0 V and 3.6 V). The resistances come from the
rppd model at R_R's operating point, end resistance included. The end resistance is about
140 ohm of a 240.8 kohm unit, so the resistance ratio and the length ratio agree within
0.01 %, and rho reads the same at tt, ss_cold and ff_hot to four digits. The table is "R_S/R_R
sweep" and the picture is below.

![gm deviation against k R_S/R_R at tt, 3.0 V and 3.6 V, gm bench on the schematic](rs_rr_sweep.png)

| corner, VDD | best rho | gm deviation there | at the product's 1.019 |
|---|---|---|---|
| tt, 3.0 V | 1.030 | 5.58 % | 5.69 % |
| tt, 3.6 V | 1.019 | 5.81 % | 5.81 % |
| ss_cold process, 3.0 V | 1.050 | 6.65 % | 9.67 % |
| ss_cold process, 3.6 V | 1.030 | 6.43 % | 8.90 % |
| ff_hot process, 3.0 V | 1.000 | 7.65 % | 8.52 % |
| ff_hot process, 3.6 V | 1.000 | 8.04 % | 9.50 % |

The ss_cold and ff_hot rows keep their own temperature and passives (-40 C with wcs and
125 C with bcs) and take only the supply from the sweep.

At tt the optimum lies at 1.03 for 3.0 V and at the product's 1.019 for 3.6 V. The 3.0 V
curve is flatter in rho because V(R_R) is smaller there. Measured in shift rather than in
ratio, the two supplies' curves rise alike below the optimum, by about 2.1 to 2.5 % of gm
deviation per 10 mV of missing shift, which is close to the slope in figure 7 of the
paper (about 80 % over 0.4 V). Above the optimum they rise more slowly, by about 1.3 % per
10 mV at both supplies. The process corners pull the optimum apart. At ss_cold the
crossing bump sets the deviation (+9.8 % at 0.76 V in the tracking run), so it asks for
more shift, and at ff_hot the dip at 0.37 V sets it (-9.5 % at 3.6 V), so it asks for less.
This spread is a property of the transitions' shape, which changes with gm/Id (7.7 /V at
ff_hot and 12.6 /V at ss_cold on the n plateau). At 3.0 V the best rho moves from 1.00 at
ff_hot to 1.05 at ss_cold, which is 17 mV less and 13 mV more shift than the product gives
there (rho step times V(R_R) of that tracking run). The residual tracking error stays
within 8 mV, so better tracking alone would not flatten gm further.

Of the ratios in the sweep, the product's 1.019 has the smallest worst case over the six
runs (9.67 % at ss_cold process, 3.0 V). At 1.03 tt, 3.0 V and ss_cold improve, but ff_hot,
3.6 V rises to 10.66 %, and at 1.00 ss_cold, 3.6 V reads 14.51 %.

Two of the 102 gm runs gave no value, both at ff_hot process, 3.6 V (rho 0.96 and 1.05). In
each, one of the gm bench's AC operating points, which start cold at every Vcm, ended in
"Transient op failed, timestep too small". The DC part of the bench had converged. The
sweep table marks these cells as failed, and `make sweep` ends with an error because of
them.

The planted R_S slip (eight R_S units become nine, rho = 0.906) lies on the steep side of
every curve, at about 19 to 38 % in the six runs (interpolated between 0.90 and 0.92), well
above the 15 % of the gm row at tt.

## gm under mismatch

The gm bench closes the follower loop at DC through a 1 GH inductor and opens it for AC,
where a 1 F capacitor drives SENSE in antiphase to IN. At every Vcm on a 25 mV grid it
solves that point's own operating point and reads gm as the core's differential output
current over V(IN) - V(SENSE) at 10 kHz, where it lies within 0.25 % of the DC figure. An
earlier form took gm at DC as the quotient of two closed-loop sweeps with a current step
into a fold node. Under mismatch that quotient failed at the ends of the sweep. There the
seed's offset asks for SENSE beyond a rail, the output stops, the pins' difference no
longer moves with the step, and the quotient divided by almost zero (up to 11,995 % on 60
seeded runs). The AC figure needs no such difference, so it holds at 0 V and at VDD. A
point whose operating point fails is an error of the run, never a figure.

Thirty fixed seeds at tt and at ss_cold on the extracted core give these deviations over
the whole range, 0 V to VDD. The ss_cold row comes from `signoff sim
signoff/clutchbuffer.toml gm --corner ss_cold --samples 30 -j 8` with the bench as it
stands, and the tt row from `signoff sim signoff/clutchbuffer.toml gm --corner tt,ss_cold
--samples 30 -j 5` one change earlier, before the pivot threshold below.

| corner | seeds with a figure | deviation at DC | median | mean | deviation of abs(gm) at 5 MHz | circuit without mismatch |
|---|---|---|---|---|---|---|
| tt | 30 of 30 | 5.20 to 10.10 % | 5.91 % | 6.33 % | 15.08 to 19.77 % | 5.38 % |
| ss_cold | 30 of 30 | 6.22 to 15.76 % | 9.11 % | 9.63 % | 10.82 to 16.32 % | 9.36 % |

In the earlier run seeds 5, 6, 11 and 21 at ss_cold gave no figure. In each, one AC run's
operating point failed dynamic gmin stepping, true gmin stepping and source stepping, with
a singular matrix at a device's internal source node, and the run stopped with ngspice's
error. Which point failed depended on the runs before it: in scratch runs seeds 5 and 11
failed at other points when the sweep ran downwards, when a DC sweep or an operating point
led up to each point, or with a higher DC iteration limit (itl1 = 500), and passed when
the loop started two points from the end. A pivot threshold of 1e-2 in place of ngspice's
1e-3 let every one of the 30 seeds converge, and moved the seeds that had converged before
by less than 1e-6 of their gm. Seed 9 at ss_cold, the worst, is kept as a test case of the
bench's post script.

The spread at ss_cold comes mostly from the shift's alignment. Enlarging the replica
buffer and the shifter mirror took about 2 mV sigma off the shift (section "Replica
offset" of the design failures and attempts), but the shift still spreads by 7.9 mV sigma
at ss_cold and 8.3 mV at tt at IN = 0.3 V (shift bench, schematic), and the buffer and
mirror are no longer its main source. At ss_cold the deviation rises by about 2.1 to 2.5 %
per 10 mV of missing shift (see the sweep above), so one sigma of shift is worth about
2 % of deviation there. The per-die trim of the p tail restores the p plateau's height,
which a shift error also moves, and its results are in the trim record.

## Runs behind the figures

| figures | command | corner | view |
|---|---|---|---|
| tt, 3.3 V figures, gm/Id table | `signoff sim benches/tracking.toml tracking --corner tt` | tt | extracted core |
| tracking over corners and supply | `make tracking` | tt, ss_cold, ff_hot, sf, fs at 3.0 V and 3.6 V | extracted core |
| R_S/R_R sweep | `make sweep` | tt, ss_cold and ff_hot process at 3.0 V and 3.6 V | schematic |
| rppd resistances | `signoff sim benches/rs_sweep.toml rppd` from `make sweep` | tt, ss_cold, ff_hot | kit model |
| gm under mismatch | `signoff sim signoff/clutchbuffer.toml gm --corner ss_cold --samples 30 -j 8`, and for tt the same with `--corner tt,ss_cold -j 5` before the pivot threshold | tt, ss_cold, 30 seeds each | extracted core |
| shift spread | `signoff sim benches/design.toml shift --corner tt,ss_cold --samples 30 --schematic` | tt, ss_cold, 30 seeds each | schematic |

Extraction adds only wiring capacitance, so the DC figures of the sweep and of the tracking
runs agree between the two views (V(R_R) at tt, 3.3 V reads 0.8715 V on the schematic and
0.8717 V on the extracted core, `signoff sim benches/tracking.toml tracking --corner tt`
with and without `--schematic`).
