Design review
=============

The plan was reviewed before any design work, by reading and hand calculation only, and
three more readings followed as the design grew. Every finding below held for the plan as it
stood, and the plan was changed. No limit was eased. The last column says which bench or
run covers each finding today and which are not covered yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain follower shift dV = Vsg_f + (k R_S / R_R) I_R R_R keeps Vsg_f as a free term,
       so a ratio fitted at tt leaves a dead zone of 0.3 to 0.4 V at ss_cold and 0.3 V of
       extra overlap at ff_hot.
     - high
     - A diode-connected copy of the follower sits in the replica stack, so
       I_R R_R = X - Vsg_f, and k R_S = R_R gives dV = X.
     - gm bench at every corner in CI, and the planted R_S slip (k R_S = 8/9 R_R, in the schematic and the layout),
       which the gm row at tt must catch. The ratio sweep at 3.0 V and 3.6 V is in the input
       core's design note (section The R_S/R_R sweep, `make sweep`).
   * - R2
     - With the n diode stacked high above the substrate, body effect made the replica
       under-read X by 0.19 V (ss_cold) to 0.38 V (ff_hot).
     - high
     - Each replica diode sits on its own tail device at its original's current density.
     - gm bench at ss_cold and ff_hot (run in CI).
   * - R3
     - R_S with the p-pair gate forms a pole near 17 to 21 MHz in the p path, the only path
       near VSS, which takes the phase margin at Vcm = 0.1 V below 55 deg.
     - high
     - The shifter pole is kept above 5 x GBW at every corner by the follower current and
       R_S.
     - loop bench, Vcm = 0.1 V included, every corner.
   * - R4
     - An output device sized for quiescent gm is in triode at 0.1 V from a rail under the
       170 uA load, so the output stage gain falls below 1 and GBW collapses there.
     - high
     - Output devices are sized for weak inversion at the full load at 0.1 V with a stage
       gain of at least 10, and compensation is cascoded Miller.
     - loop bench at both ends of the range, follower bench ends.
   * - R5
     - Wake-up items were typical figures. At ss_cold the PD-edge sum reaches 1.85 to
       2.2 us.
     - high
     - Every wake-up item is budgeted at ss_cold, with a start-up boost and slew of at
       least 5 V/us.
     - wakeup bench from the PD edge and the EN edge, inputs at 0.1 V and VDD-0.1 V, every
       corner.
   * - R6
     - The start-up branch keeps drawing VDD/R_st after start, and an injector parked at
       0 V loses about 0.44 us at the enabling edge.
     - medium
     - The branch current is budgeted, opened in power-down, and its injector is held
       ready.
     - startup, powerdown and wakeup benches.
   * - R7
     - With the load returned to VDD/2, the leakage case with OUT near a rail was never
       measured.
     - medium
     - The powerdown bench returns the 10 kohm to 0.1 V and to VDD-0.1 V.
     - powerdown bench.
   * - R8
     - 3.3 V control levels on a 3.6 V supply leave the input inverter's PMOS partly on
       (0.1 to 1.2 uA per pin at ff_hot).
     - medium
     - EN and PD are CMOS levels on the buffer's own supply, and the benches drive them
       from VDD.
     - powerdown bench.
   * - R9
     - The follower cannot reach 0 V or VDD under the 10 kohm load, so an error taken at
       the rails would fail outside the specified range.
     - medium
     - error_mv is taken over 0.1 V to VDD-0.1 V, and the rail points are a separate
       sweep for phase reversal.
     - follower bench.
   * - R10
     - Kind models runs no DRC, LVS or extraction, so the drawn core cannot be signed off
       in the models configuration.
     - medium
     - A second configuration of kind analog for the input core, with its own limits,
       once the core is drawn.
     - signoff/input_core.toml: DRC, LVS, extraction and the core's gm row at every
       corner on the drawn core.

Second review
-------------

A second reading of the plan and the specification found five more cases, again by
reading only. Each held for the plan as it then stood.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the replica fed from its own stack, I_R grows about 2.3 times from 3.0 V to
       3.6 V at ss -40 C while the tails stay fixed, so the replica diodes leave the pairs'
       current density and the shift follows only part of X. The schematic showed 32.3 %
       and 37.6 % gm deviation at ss 3.0 V and ff 3.6 V.
     - high
     - The replica pair and its tails run at fixed, scaled currents, and a buffer puts the
       voltage between the replica diodes onto R_R and the follower copy (10.9 % and
       10.5 % at the same points).
     - gm bench at every corner in CI. The input core's design note holds the sweep at
       3.0 V and 3.6 V at tt, ss_cold and ff_hot process (`make sweep`) and the residual
       tracking error over the five corners at both supplies (`make tracking`).
   * - S2
     - A buffer that never wakes passes the wake-up row, because the load holds OUT at
       VDD/2 and the last sample of the waveform is taken as final.
     - high
     - The final value is taken from an always-enabled copy at the same input and corner,
       and the bench fails unless that value is within 10 mV of IN and OUT enters and stays
       within 1 mV of it.
     - wakeup bench, every corner.
   * - S3
     - No row showed that OUT is high impedance when off. A missing GN clamp would sink
       about 350 uA from the load source while the supply current row passes.
     - high
     - The powerdown bench also measures the current into OUT with the load returned near
       each rail, in power-down and in standby, against the project's own
       output_off_leakage row (1 uA).
     - powerdown bench, every corner.
   * - S4
     - The one-time crossings left out ff at 125 C and 3.0 V, ss_cold with bcs passives and
       ff_hot with wcs passives. At ss -40 C with bcs resistors the replica stack has the
       least room for R_R, and the shifter current can collapse there.
     - medium
     - The follower, gm, startup, wakeup, loop and offset benches run once at those three
       crossings and at ss hot and ff cold, each at 3.0 V and 3.6 V (``make crossings``).
     - covered by ``make crossings`` for those six benches, results in doc/crossings.md.
       Every row that applies there is met but offset_low at ff, 125 C, 3.0 V (listed as
       crossing_offset_ff_hot_low on the pending list). The powerdown and supply benches
       do not run at the crossings.
   * - S5
     - The pin table allowed SENSE at the far end of an ADC's series resistor. With 1 kohm
       and 5 pF there the output pole halves and the phase margin falls to about 47 deg.
     - medium
     - SENSE must be tied directly to OUT, as the README's pin table says. Every bench ties
       it so.
     - loop bench, with SENSE tied to OUT.

Third review
------------

A third reading covered the replica as built, the layout plan and the analog
configuration, again by hand calculation. A short transient then confirmed T2: a 10 ns kick
into VSHIFT rang at about 11 MHz, each half cycle about a quarter of the one before, at tt,
ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - R_S (3 um x 355 um) and R_R (0.5 um x 474 um) differed in width, so their ratio
       moved with the width bias of rppd, which no corner varies. 10 nm of extra width
       moved k R_S/R_R by 1.6 %, about 26 mV of shift at ff_hot.
     - medium
     - R_R is one 0.5 um x 474 um unit and each R_S is eight such units in parallel,
       interleaved around R_R in the layout with a dummy unit at each end. Identical units
       made the ratio exactly 1, which moved gm off its optimum, so MPASS went to 7.85 um
       (k = 8.15) to bring the ratio back to 1.019.
     - gm bench at every corner; LVS of the drawn units in both configurations.
   * - T2
     - The replica buffer (MA1 to MA4 and MAT driving MPASS) is a feedback loop whose
       second pole at REP_B lay near its crossover, with about 40 deg of margin, so every
       enabling edge and supply step rang the shift.
     - high
     - MA1 and MA2 went from 4u/2u to 1u/4u, which lowers their gm and their gate on REP_B
       while MAT keeps its slew current. In the layout the buffer pair sits under R_R and
       MPASS, and REP_B carries 10 fF.
     - replica bench (phase_margin_deg, Tian's double injection at the gate of MPASS) at
       every corner on the extracted core, row replica_phase_margin.
   * - T3
     - Each follower's own n-well adds about 60 fF at FOLLOW_P and FOLLOW_M, which neither
       the schematic nor the extraction carries. At ss, -40 C, 3.0 V with bcs passives the
       margin was expected near 55 deg.
     - medium
     - One well per follower. The loop bench ran on the extracted core with 60 fF added
       (well_cap) at ss_cold and at ss, -40 C, 3.0 V, bcs, and read 58.5 and 52.4 deg. The
       Miller capacitors grew by about 12 % and the bypass capacitors doubled, after which
       the two runs read 61.5 and 55.8 deg.
     - one run outside CI, recorded in doc/crossings.md, with its attempts in
       doc/failures.md.
   * - T4
     - A DC gm sweep on the extracted core reads the schematic's figure by construction,
       and the gm bench held GP and GN with ideal sources in place of the output stage.
     - medium
     - The gm bench runs all five blocks with the follower loop closed at DC. At each
       Vcm the loop is opened for AC only, and gm is the core's output current over the
       pins' difference at 10 kHz, within 0.25 % of its DC value. The same AC run prints
       the deviation of abs(gm) at 5 MHz. The README says that the gm rows are
       low-frequency figures, and that the layout shows in the loop rows and the 5 MHz
       figure.
     - gm bench in both configurations; loop bench on the extracted core.

Fourth review
-------------

The fourth reading covered the trim, a DC path in every mode, the UGF over Vcm and the
plan to draw every block, against the circuit as built. H1 and H2 came from runs on the
drawn core made at the same time, H3 from a later run with three blocks drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A trim figure taken near the loop's crossover (rise time, -3 dB point) sees the p
       path at about 0.8 of its DC gm at 5 MHz, so every die would be sent to the top
       code and end flatter at 5 MHz but worse at DC.
     - high
     - The tester reads the closed-loop bandwidth in a noise gain of 20 (SENSE from OUT
       through 19 kohm over 1 kohm), near 0.35 MHz, where the p path delivers its DC gm.
       A first procedure compared only the two ends (0.3 V from each rail) and made most
       dies worse, because their worst point is at the transitions. The tester now reads
       the bandwidth at levels 0.1 V apart at two codes and picks the flattest predicted
       profile (the trim attempts in the failure record).
     - trim bench (trim_deviation_tt, trim_deviation_ss_cold), which runs the procedure
       from pin figures on four seeds at tt and ss_cold; `make trim` on 30 seeds at five
       corners.
   * - U2
     - A change of IBP alone moves both replica points (MRNS on VBP, MRPS on VBN), so the
       trim only scales the p plateau, while the spread at ss_cold comes mostly from the
       shift's alignment, set by about 6 to 7 mV sigma of replica offset.
     - medium
     - The replica's amplifier pair and MPASS against MSP are enlarged at the same W/L
       (nine and four times the area), which takes their share of the shift's spread
       from about 5.9 to 2.0 mV sigma. The rest of the spread, about 8 mV sigma, is not
       theirs and is not traced yet. The replica loop's margin was measured again.
     - replica bench at every corner (replica_phase_margin); shift bench with 30 seeds
       (benches/design.toml); trim bench at ss_cold.
   * - U3
     - The p path delivers about 0.8 of its DC gm at 5 MHz, so the UGF spreads 16 to
       21 % over Vcm while DC gm spreads 5 to 10 %. The bypass divides against the whole
       SHIFT node (about 0.7 pF), not against the p-pair's gates alone.
     - high
     - The UGF budget is the DC deviation plus the p path's loss, and C_S is sized
       against the whole SHIFT node.
     - not covered yet: the gm bench prints |gm| at 5 MHz and the model bench the UGF
       spread, and no row holds the UGF within 10 % of its mean.
   * - U4
     - A trim bench with two gm sweeps a seed at 30 seeds and five corners would take CI
       to about 70 minutes.
     - medium
     - Four fixed seeds at tt and ss_cold in CI on a 50 mV grid, one ngspice run a seed.
       The DAC's monotonic row reads a DAC-only run of the same script (trim_dac), so
       the planted DAC fault does not rerun the procedure. The seeds at five corners are
       `make trim`, recorded in the trim record.
     - CI wall time.
   * - U5
     - A block's own row that its layout cannot move proves little.
     - medium
     - Each drawn block's configuration takes the row that its parasitics move or that
       shows it still works: phase margin for the summing and output stages and the
       assembly, start-up for the reference, wake-up for the control.
     - signoff/summing.toml and signoff/output_stage.toml (summing_phase_margin and
       output_stage_phase_margin at every corner, with that block extracted); the
       reference, control and assembly limits files gate nothing until each is drawn,
       and each is on the pending list.
   * - H1
     - Held in power-down from time zero, the buffer had no DC operating point at ss_cold,
       because the replica island (REP_B, REP_F, REP_N, REP_P and their tails) had no DC
       path once ACTIVE was low.
     - high
     - Every node has a DC path to a rail in power-down and standby.
     - powerdown bench, whose cases held in power-down and standby from time zero start
       from their DC operating point at every corner.
   * - H2
     - Under mismatch the gm bench's current-step quotient divided by almost zero at the
       sweep's ends, where a seed's offset asks for SENSE beyond a rail, and read up to
       11,995 %.
     - high
     - gm is the small-signal figure at each point's own operating point, and a point
       that cannot give one fails the run. KLU pivots at 1e-2, which converged all 30
       seeds at ss_cold, and the trim deck retries a failed point once at 0.1.
     - gm bench with samples, 30 seeds at tt and ss_cold in the design note; a seeded run
       kept as a test case of the gm post script.
   * - H3
     - At IN = VDD/2 OUT dips over 50 mV as the output stage turns on; the excursion row
       reads rail inputs only.
     - low
     - README and datasheet state the row for inputs near the rails.
     - not covered at mid-rail.
