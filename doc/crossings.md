# Corner crossings

These are the corners that CI does not run. Each block's shortest bench ran once at each,
with the three drawn blocks (input core, summing stage, output stage) extracted from their
layouts and the reference and control block as schematics, with `make crossings`
(benches/crossings.toml, one `signoff sim` per bench and corner, 35 minutes in all beside
other runs). The gm runs were made again with the same command at every crossing after the
gm bench moved to Sparse 1.3, since KLU lost three operating points at ff_cold_high
(design failures document, operating points from cold with three blocks extracted); the
figures below are from those runs and from `make crossings` for the other benches.
Passives follow the process (wcs with ss, bcs with ff) except in the last two crossings.

| corner | process | VDD | temp | passives |
|---|---|---|---|---|
| ss_hot_low | ss | 3.0 V | 125 C | wcs |
| ss_hot_high | ss | 3.6 V | 125 C | wcs |
| ff_cold_low | ff | 3.0 V | -40 C | bcs |
| ff_cold_high | ff | 3.6 V | -40 C | bcs |
| ff_hot_low | ff | 3.0 V | 125 C | bcs |
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs |
| ff_hot_wcs | ff | 3.6 V | 125 C | wcs |

## Results

Offsets are 3 sigma of 100 seeds, signed as the tool reports the worse side. The loop gain
columns are the own rows loop_gain_rails (Vcm 0.1 V from each rail, at least 60 dB) and
loop_gain_mid (VDD/2, at least 80 dB); the excursion is the own row wake_up_excursion (at
most 50 mV).

| corner | follower error | gm deviation | phase margin | GBW | loop gain, rails / mid | wake-up | excursion | start-up current | offset low / mid / high |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.06 mV | 6.99 % | 65.9 deg | 4.29 MHz | 71.7 / 95.9 dB | 0.98 us | 31.1 mV | 11.0 uA | -6.51 / -5.40 / -5.80 mV |
| ss_hot_high | 0.12 mV | 7.86 % | 67.0 deg | 4.41 MHz | 75.6 / 82.4 dB | 0.96 us | 30.5 mV | 11.3 uA | -7.23 / +5.36 / +5.70 mV |
| ff_cold_low | 0.08 mV | 8.79 % | 59.1 deg | 6.86 MHz | 81.8 / 107.1 dB | 0.88 us | 25.6 mV | 9.9 uA | -6.17 / -5.36 / -5.68 mV |
| ff_cold_high | 0.08 mV | 7.72 % | 60.6 deg | 7.10 MHz | 84.1 / 89.2 dB | 0.90 us | 27.9 mV | 10.1 uA | -6.94 / -5.34 / -5.62 mV |
| ff_hot_low | 0.56 mV | 15.82 % | 58.2 deg | 5.95 MHz | **57.6** / **75.3** dB | 0.75 us | 21.6 mV | 14.6 uA | -7.23 / +5.44 / -5.84 mV |
| ss_cold_bcs | 0.06 mV | 10.83 % | 58.5 deg | 6.59 MHz | 82.3 / 103.7 dB | 0.91 us | 27.7 mV | 10.3 uA | -5.84 / -5.43 / -5.73 mV |
| ff_hot_wcs | 0.49 mV | 9.45 % | 66.7 deg | 4.44 MHz | 70.6 / **77.1** dB | 0.96 us | 20.6 mV | 10.7 uA | -8.04 / +5.33 / +5.79 mV |

Against the specification's rows that apply at every corner (follower_error, gm_deviation,
phase_margin, gain_bandwidth, wake_up, reference_start_up and the three offsets) every
figure is met. offset_low at ff_hot_low, which read +12.06 mV in the first crossing run
and +10.88 mV after the follower resize, now reads -7.23 mV with the fold mended (design
failures document, offset at ff, 125 C, 3.0 V), and the follower error there fell from
2.84 mV to 0.56 mV.

Three figures of the own loop gain rows miss at the crossings: loop_gain_rails at
ff_hot_low (57.6 dB) and loop_gain_mid at ff_hot_low (75.3 dB) and ff_hot_wcs (77.1 dB).
Both rows are met at the five corners that CI runs (65.4 dB and 84.4 dB at ff_hot, the
worst). They stand in signoff/pending as crossing_loop_gain_ff_hot, and no attempt at
them has been made yet.

gm deviation at ff_hot_low rose from 8.38 % in the first crossing run to 15.82 %, which is
still met against the 20 % of gm_deviation. It comes from the top 75 mV of the sweep, where
the reading at 10 kHz falls to 118 uS at Vcm = 2.975 V while |gm| at 5 MHz stays at 147 uS.
The gm bench takes the 10 kHz reading for gm at DC, which held within 0.25 % before the
fold was mended; whether it still holds at this corner near VDD, where the stages' DC
gain is lowest, has not been traced.

The tool also judges the rows that the specification sets at tt alone. Those judgements
do not apply here, and they are left out of the verdict above. For the record,
gm_deviation_stretch (10 % at tt) would read as missed at ss_cold_bcs (10.83 %) and
ff_hot_low, and gm_deviation_tt (15 % at tt) at ff_hot_low. The gain-bandwidth at
ss_hot_low (4.29 MHz) is the closest of these figures to its row.

The supply and powerdown benches do not run at the crossings.

## Follower-well capacitance

Each follower sits in its own n-well, tied to its source, and that well's capacitance to
the substrate (about 60 fF per follower) loads FOLLOW_P and FOLLOW_M. Neither the
schematic nor Magic's extraction carries it. The loop bench takes it as the parameter
well_cap, which CI leaves at 0, and it ran once on the extracted core with 60 fF:

    signoff sim signoff/clutchbuffer.toml loop --corner ss_cold --at well_cap=60f
    signoff sim benches/crossings.toml loop --corner ss_cold_bcs --at well_cap=60f

| corner | phase margin | worst Vcm | GBW |
|---|---|---|---|
| ss_cold (ss, 3.0 V, -40 C, wcs) | 61.46 deg | 0.7 V | 4.56 MHz |
| ss_cold_bcs (ss, 3.0 V, -40 C, bcs) | 55.76 deg | 0.7 V | 6.08 MHz |

Both meet the 55 deg of the phase margin row. The first drawn core read 58.47 and
52.36 deg there, and the bypass capacitors and the Miller capacitors were enlarged until
the second crossing held (design failures document, follower-well capacitance). Those two
runs were made with the input core alone extracted and 60 fF per follower.

After the followers were widened (96u/4u), the wider wells' estimate is 130 fF per
follower. With the three blocks extracted it ran once at the harder crossing:

    signoff sim benches/crossings.toml loop --corner ss_cold_bcs --at well_cap=130f -j 1

It read 57.91 deg at Vcm = 0.8 V (58.45 deg without the well capacitance, in the table
above), with a GBW of 6.51 MHz, so the phase margin row holds there.

