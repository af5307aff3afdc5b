# Clutchbuffer behavioural model

model/clutchbuffer.va is a Verilog-A model of the whole buffer for OpenVAF. It has the pins
of the transistor-level cell (IN, SENSE, OUT, EN, PD, VDD, VSS) and is meant for system
simulations that are too long for the transistors, such as an ADC front end over many
conversions or a long THD record. `make model` compiles it to build/model/clutchbuffer.osdi,
which ngspice loads with `pre_osdi` (or signoff through `osdi` in [spice]).

## Equations

The model is a small-signal amplifier with the large-signal limits that matter for a
follower. Every voltage inside it is taken from VSS.

| part | equation |
|---|---|
| modes | active = s(V(EN) - VDD/2) s(VDD/2 - V(PD)), with s(x) = (1 + tanh(x / 50 mV)) / 2 |
| input pairs | i = gm_n(Vcm) vd + gm_p(Vcm) H_s(s) vd, with vd = V(IN) - V(SENSE) and Vcm their mean |
| shifter | H_s(s) = (1 + s/wz1)(1 + s/wz2) / ((1 + s/wp1)(1 + s/wp2)) on the p path only |
| slew | i_lim = I_max tanh(i / I_max), I_max = V_sat,n gm_n + V_sat,p gm_p |
| first stage | V1 = i_lim R0(Vout) / (1 + s R0(Vout) C_M(Vout)) |
| second stage | V2 = V1 (1 + s tau_z(Vout)) / (1 + s/w2(Vout)) |
| output | V2 clipped softly to [swing_low, VDD - swing_high], driven through 10 ohm when active |
| off state | OUT sees only 1 pS when not active |
| supply | I(VDD) = I_off + (I_standby - I_off) powered + (I_active - I_standby) active, plus the current sourced into OUT |

gm_n, gm_p, R0, w2, tau_z and C_M are tables on 16 knots, linear between them and flat
outside. OpenVAF has neither parameter arrays nor $table_model, so each table is a list of
parameters and the lookup is a sum of ramps. The gm tables are indexed by the input common
mode and the stage tables by V(OUT), which is the same voltage in a follower.

## Trim

The model has no TRIM pins. The code is the parameter trim_code (0 to 15, 8 untrimmed),
which scales the p-pair's table by

    gm_p -> gm_p (1 + trim_gain_step (trim_code - 8))

so code 8 gives the fitted curves unchanged and the n-pair never moves. trim_gain_step is
0.0157, the bandwidth that the trim bench's tester reads gained per code at IN = 0.3 V,
where the p-pair works alone, between its profiles at codes 4 and 8 (mean of four seeds at
tt on the extracted core, `signoff sim signoff/clutchbuffer.toml trim --corner tt,ss_cold`).
At ss_cold the same figure is 1.45 %. The bench measures codes 4 and 8 only, so the law at
the other codes is a straight-line extension. The DAC's current steps are nearly equal
(2.1 to 2.6 % of the current at code 8), and the p-pair's gm grows more slowly than its
tail current, so the straight line is the simplest law that matches the bench near code 8.
A model card for a trimmed die sets trim_code to the die's code.

## Fit

benches/model.py is the command bench `model` of signoff/clutchbuffer.toml. At each corner
it runs the blocks through signoff's header and netlist, so the input core is the extracted
layout and the other blocks are their schematics:

1. The whole buffer with ammeters between the input core and the summing stage, the
   follower loop closed at DC through a 1 GH inductor and opened above it. One AC run at
   each Vcm point of the loop bench gives the n- and p-pair currents, vd and V(OUT).
2. A DC sweep of the same circuit gives the tail currents, the output swing (IN at 0 V and
   at VDD) and the active supply current.
3. A 40 us transient of two copies gives the standby and power-down supply currents, as in
   the powerdown bench.

The fit takes gm at 10 kHz, because the core's gm falls by about 4 % below 100 Hz through a
slow doublet and stays flat from 1 kHz up to the UGF. R0 is the DC loop gain divided by that
gm. The transimpedance V(OUT)/i from 100 Hz to 20 MHz is fitted with one zero and two poles
(Sanathanan-Koerner iteration), which gives C_M, w2 and tau_z. The shifter response is the
p-pair current at the lowest point (p-pair alone) over its value at 10 kHz, fitted with two
zeros and two poles from 10 kHz to 20 MHz. The knots are chosen greedily: the two ends, then
each next point where linear interpolation misses most, in units of the largest gm, of the
gain's logarithm, of the pole and Miller capacitance, and of the second pole's time constant
for tau_z.

The bench then runs benches/loop.sp twice at the same corner, once with the fitted model
and once with the transistors, and prints the largest UGF difference over Vcm
(model.ugf_error_pct), the model's UGF spread over Vcm (model.ugf_spread_pct) and, at tt,
the follower THD of the model (model.thd_db). The THD record is ten periods of 10 kHz at
2.8 Vpp around VDD/2 after one period to settle, sampled at 20 MHz, with harmonics 2 to 10
taken from numpy's FFT. The defaults in the Verilog-A file are the tt fit.

## Agreement

These figures come from the model bench as CI runs it (`signoff sim
signoff/clutchbuffer.toml model --corner tt,ss_cold,ff_hot,sf,fs -j 5`, the same bench and
view as the datasheet's model table), the model against the transistors with the three
drawn blocks extracted.

| corner | UGF error, worst over Vcm | UGF spread, model | UGF spread, transistors | lowest margin, model | lowest margin, transistors |
|---|---|---|---|---|---|
| tt | 2.12 % | 19.5 % | 19.3 % | 69.6 deg | 63.9 deg |
| ss_cold | 1.19 % | 17.0 % | 15.9 % | 69.4 deg | 64.1 deg |
| ff_hot | 1.02 % | 24.4 % | 24.9 % | 67.1 deg | 60.2 deg |
| sf | 2.96 % | 21.0 % | 17.5 % | 69.9 deg | 63.9 deg |
| fs | 0.92 % | 20.7 % | 21.2 % | 69.4 deg | 63.7 deg |

The follower THD of the model at tt is -89.9 dB. With the R_S slip of
tests/faults/shifter_ratio_slip.patch the model fitted to the slipped circuit reads a UGF
spread of 37.8 % (tt), 28.5 % (ss_cold), 42.8 % (ff_hot), 37.8 % (sf) and 38.8 % (fs),
which fails the own row model_ugf_spread (at most 30 %) at every corner but ss_cold (the
fault run of `signoff run signoff/clutchbuffer.toml --only faults -j 3`, three blocks
extracted). With the input core alone extracted it read 31.7 % at ss_cold. The
block runs' deck shunts every node with 1 Tohm. Without that, the slipped circuit's DC
sweep at tt found no first operating point and the fault run ended in an error instead of
a miss.

In the slipped circuit at sf and ss_cold one AC operating point of the block runs settled
away from the follower, and the bench ran that point again 5 mV away, as it does for any
block run that fails or shows a loop gain under 20 dB.

With the three drawn blocks extracted, the slipped circuit at ss_cold, on ngspice 45's
default solver KLU, lost the DC sweep's last point and eight AC points at a pivot threshold
of 1e-2, and twelve AC points at 0.1, at Vcm and 5 mV above alike, so the fault run ended in
an error at ss_cold. On Sparse 1.3 at 0.1 every point of the slipped and of the good
circuit converged at the five corners. The block runs now use Sparse 1.3, and a point that
still fails runs again on KLU at 1e-2 (which solved those twelve points 5 mV above in a
scratch run) before it is moved 5 mV either way (RETRIES in benches/model.py).
At tt the slipped circuit's model also stopped the THD run at 0.5 ns with its time step
too small at a relative tolerance of 1e-7; the THD run now uses 1e-6, which reads the good
circuit's THD at tt within 0.001 dB of the former setting.

## Limits of the model

- The model's phase margin reads 0.1 to 7 deg above the transistors' at every point, most
  around Vcm = 0.7 V. There both pairs conduct and the
  loop bench's injection at SENSE moves the common mode, which the model's differential
  input stage does not carry. Use the transistors for the margin.
- The stage tables hold for the bench load of 5 pF || 10 kohm to VDD/2. The second pole
  and the gain move with another load, so refit with that load in the block runs.
- Wake-up is instant in the model. The bias start-up and settling of the transistors
  (1.17 us at ss_cold, wakeup bench) are not modelled.
- Noise, offset and mismatch are not modelled.
