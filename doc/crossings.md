# Corner crossings

These are the corners that CI does not run. Each block's shortest bench ran once at each,
with the input core extracted from its layout and the other four blocks as schematics,
with `make crossings` (benches/crossings.toml, one `signoff sim` per bench and corner, 50
minutes in all). The figures below are from that run. Passives follow the process (wcs with ss,
bcs with ff) except in the last two crossings.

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

Offsets are 3 sigma of 100 seeds, signed as the tool reports the worse side.

| corner | follower error | gm deviation | phase margin | GBW | wake-up | start-up current | offset low / mid / high |
|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.30 mV | 7.30 % | 64.6 deg | 4.10 MHz | 0.72 us | 11.0 uA | +7.72 / +5.36 / +6.24 mV |
| ss_hot_high | 0.06 mV | 8.08 % | 66.7 deg | 4.25 MHz | 0.72 us | 11.3 uA | +8.22 / +5.41 / +6.35 mV |
| ff_cold_low | 0.25 mV | 9.58 % | 58.9 deg | 6.46 MHz | 0.69 us | 9.9 uA | -7.44 / -5.31 / +6.08 mV |
| ff_cold_high | 0.20 mV | 8.91 % | 61.0 deg | 6.78 MHz | 0.71 us | 10.1 uA | +8.38 / -5.30 / +6.12 mV |
| ff_hot_low | 2.84 mV | 8.38 % | 59.2 deg | 5.76 MHz | 0.55 us | 14.6 uA | **+12.06** / +5.55 / +6.04 mV |
| ss_cold_bcs | 0.17 mV | 11.35 % | 56.5 deg | 6.14 MHz | 0.68 us | 10.3 uA | +6.82 / -5.35 / +6.17 mV |
| ff_hot_wcs | 0.35 mV | 9.56 % | 67.3 deg | 4.30 MHz | 0.73 us | 10.7 uA | +8.98 / +5.40 / +6.28 mV |

Against the rows that apply at every corner (follower_error, gm_deviation, phase_margin,
gain_bandwidth, wake_up, reference_start_up and the three offsets), every figure is met
but one. offset_low at ff_hot_low is +12.06 mV against 10 mV. It stays open in
signoff/pending as crossing_offset_ff_hot_low, and its cause and three tries are in
doc/failures.md (offset at ff, 125 C, 3.0 V). The follower error of 2.84 mV at that corner
comes from the same cause.

The tool also judges the rows that the specification sets at tt alone. Those judgements
do not apply here, and they are left out of the verdict above. For the record,
gm_deviation_stretch (10 % at tt) would read as missed at ss_cold_bcs (11.35 %). The
gain-bandwidth at ss_hot_low (4.10 MHz) is the closest of these figures to its row.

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
the second crossing held (doc/failures.md, follower-well capacitance).

## After the follower resize

The followers MFP and MFM went from 32u/4u to 96u/4u and MRF from 4u/4u to 12u/4u (doc/failures.md,
shifter pole below its budget). `make crossings` was not run again in full after that.
These runs on the extracted core repeat the figures that were closest to their rows:

    signoff sim benches/crossings.toml offset --corner ff_hot_low -j 2
    signoff sim benches/crossings.toml loop --corner ss_hot_low,ss_cold_bcs -j 2
    signoff sim benches/crossings.toml loop --corner ss_cold_bcs --at well_cap=130f

| figure | corner | before | after |
|---|---|---|---|
| offset_low, 3 sigma of 100 samples | ff_hot_low | +12.06 mV | +10.88 mV (sigma 2.73 mV), still missed |
| offset_mid and offset_high | ff_hot_low | met | +6.53 and +6.06 mV, met |
| gain-bandwidth | ss_hot_low | 4.10 MHz | 4.22 MHz |
| phase margin, no well capacitance | ss_cold_bcs | not run | 60.73 deg |
| phase margin, well capacitance per follower | ss_cold_bcs | 55.76 deg (60 fF) | 60.11 deg (130 fF, the wider wells' estimate) |

The other crossings (the follower, gm, startup and wakeup benches, and the other corners)
keep the figures above from before the resize.
