# Corner crossings

These are the corners that CI does not run. Each block's shortest bench ran once at each,
on the schematic, with `make crossings` (benches/crossings.toml, one `signoff sim` per bench
and corner). The figures below are from that run. Passives follow the process (wcs with ss,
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
| ss_hot_low | 0.29 mV | 6.58 % | 65.7 deg | 4.76 MHz | 0.71 us | 11.0 uA | +7.90 / -6.21 / -5.87 mV |
| ss_hot_high | 0.06 mV | 7.18 % | 67.0 deg | 4.86 MHz | 0.68 us | 11.3 uA | -8.66 / -6.16 / -5.78 mV |
| ff_cold_low | 0.25 mV | 10.72 % | 58.8 deg | 7.47 MHz | 0.67 us | 9.9 uA | -7.99 / -6.07 / -5.79 mV |
| ff_cold_high | 0.20 mV | 10.49 % | 60.6 deg | 7.71 MHz | 0.69 us | 10.1 uA | -9.03 / -6.05 / -5.76 mV |
| ff_hot_low | 2.83 mV | 7.59 % | 59.2 deg | 6.70 MHz | 0.53 us | 14.6 uA | **+12.45** / +6.23 / -6.02 mV |
| ss_cold_bcs | 0.17 mV | 12.15 % | 57.8 deg | 7.31 MHz | 0.67 us | 10.3 uA | -7.39 / -6.12 / -5.84 mV |
| ff_hot_wcs | 0.35 mV | 8.49 % | 67.0 deg | 4.88 MHz | 0.73 us | 10.7 uA | -9.53 / +6.09 / -5.69 mV |

Against the rows that apply at every corner (follower_error, gm_deviation, phase_margin,
gain_bandwidth, wake_up, reference_start_up and the three offsets), every figure is met
but one. offset_low at ff_hot_low is +12.45 mV against 10 mV. It stays open in
signoff/pending as crossing_offset_ff_hot_low, and its cause and three tries are in
doc/failures.md (offset at ff, 125 C, 3.0 V). The follower error of 2.83 mV at that corner
comes from the same cause.

The tool also judges the rows that the specification sets at tt alone. Those judgements
do not apply here, and they are left out of the verdict above. For the record,
gm_deviation_stretch (10 % at tt) would read as missed at ff_cold_low, ff_cold_high and
ss_cold_bcs.

The supply and powerdown benches do not run at the crossings. The gm rows and the
gain-bandwidth are specified on the extracted core, which is not drawn yet.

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
