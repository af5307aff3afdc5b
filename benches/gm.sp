* Clutchbuffer gm: input-stage transconductance in the closed follower over Vcm 0 V to VDD

* Vcm grid of the sweep and of the AC runs
.param gm_step = 0.025

* the top level, with ammeters at the core's drain ports
xcontrol en pd active active_b ref_on ref_on_b vdd 0 control
xreference ref_on ref_on_b trim3 trim2 trim1 trim0 ibn_core ibp_core ibn_sum ibp_sum ib_ab vdd 0 reference
xinput_core in sense dn_p dn_m dp_p dp_m ibn_core ibp_core active active_b vdd 0 input_core
xsumming fold_dn_p fold_dn_m fold_dp_p fold_dp_m gp gn ibn_sum ibp_sum active active_b out_on out_on_b vdd 0 summing
xoutput_stage gp gn out fold_dn_p fold_dp_p ib_ab out_on out_on_b vdd 0 output_stage

vam_dn_p fold_dn_p dn_p 0
vam_dn_m fold_dn_m dn_m 0
vam_dp_p dp_p fold_dp_p 0
vam_dp_m dp_m fold_dp_m 0

* top-level wire loads, kept equal to spice/clutchbuffer.spice by tests/test_gm.py
cw_active active 0 30f
cw_active_b active_b 0 30f
cw_ref_on ref_on 0 10f
cw_ref_on_b ref_on_b 0 10f
cw_trim3 trim3 0 5f
cw_trim2 trim2 0 5f
cw_trim1 trim1 0 5f
cw_trim0 trim0 0 5f
cw_ibn_core ibn_core 0 15f
cw_ibp_core ibp_core 0 15f
cw_ibn_sum ibn_sum 0 20f
cw_ibp_sum ibp_sum 0 20f
cw_ib_ab ib_ab 0 20f
cw_dn_p fold_dn_p 0 18f
cw_dn_m fold_dn_m 0 8f
cw_dp_p fold_dp_p 0 18f
cw_dp_m fold_dp_m 0 8f
cw_gp gp 0 10f
cw_gn gn 0 10f
cw_out_on out_on 0 10f
cw_out_on_b out_on_b 0 10f

* supply and modes
vdd vdd 0 {vdd}
* trim code 8 (1000), the untrimmed middle code, through 1 kohm each
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
ven en_src 0 {vdd}
ren en_src en 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* source and load
* The 10 kohm returns to the input's own DC level, so it draws no DC current and
* OUT, and SENSE with it, follows IN onto both rails. Returned to VDD/2 it would
* leave the output stage in triode at the ends and the pins apart there. The AC
* drive sits above that node, so the load's return is quiet at AC.
vin in_dc 0 dc 0
vin_ac in_src in_dc dc 0 ac 0.5
rin in_src in 1k
cload out 0 5p
rload out in_dc 10k

* The inductor closes the follower loop at DC and opens it at the AC runs' frequencies,
* where the capacitor drives SENSE in antiphase to IN, so the pins see a pure
* differential signal. The inductor lands on SENSE itself, so at DC SENSE sits on OUT
* without the drive's 1 kohm between them. Through that resistor, with all three gain
* blocks extracted, the operating point from cold failed gmin and source stepping at
* Vcm from 2.2 V up (and at 0.95 V at tt); landed on SENSE every point converges. The
* resistor carries no DC current either way, and at 10 kHz the inductor is 63 Tohm.
lclose out sense 1g
cdrive drive sense_src 1
vdrive drive 0 dc 0 ac 0.5 180
rsense sense_src sense 1k

* The search for each operating point starts from the reference's on state. These
* are hints only, released before the solution converges.
.nodeset v(xreference.ngate)=0.93 v(xreference.pgate)={vdd-1.08}

.save v(in) v(sense) i(vam_dn_p) i(vam_dn_m) i(vam_dp_p) i(vam_dp_m)
.csparam supply = {vdd}
.csparam step = {gm_step}

.control
set num_threads=1
set wr_singlescale
* Sparse 1.3 stalled in gmin stepping on the extracted core while it was simulated
* finger by finger, several seconds for each operating point, and KLU was used. With
* the drawn blocks' fingers merged, KLU lost one to three operating points of the
* sweep at sf, fs and ff, -40 C, 3.6 V, all through failed gmin and source stepping,
* and Sparse 1.3 converged every point at the five corners and those three, in about
* 70 s a sweep.
option numdgt=8 sparse

* Every AC run solves its operating point from cold. Under mismatch about one in
* two thousand of them failed gmin and source stepping, most often with the
* reference's beta multiplier stuck near its zero state, and ngspice then fell back
* on a transient op. That cannot close the loop through the 1 GH inductor, so it
* left SENSE near 0 V with OUT at VDD and a gm of about 1 uS. A 1 Tohm shunt on
* every node covers the extracted core's capacitor-only nets, and the fallback is
* switched off so that a failed operating point is an error, never a false gm.
* At ss_cold about one seed in seven still failed one operating point somewhere along
* the sweep, through a singular matrix at a device's internal node in gmin stepping.
* A pivot threshold of 1e-2 in place of 1e-3 let KLU pivot past it.
option rshunt=1e12 pivrel=1e-2
optran 1 1 1 0 1u 0

* Results are made before the first analysis, so they live in the const plot.
* The points come from an integer count so that VDD is always the last one.
let total = floor(supply / step + 1e-6) + 1
let last = (total - 1) * step
let setting = vector(total) * step
let gm_low = vector(total) * 0
let gm_high = vector(total) * 0

* pins' positions, by continuation along the sweep so only the first point starts cold
dc vin 0 $&last $&step
set sweep_run = $curplot
setplot const
let pin_in = {$sweep_run}.v(in)
let pin_sense = {$sweep_run}.v(sense)
destroy $sweep_run
let swept = length(pin_in)
if swept <> total
  echo gm.sp: the sweep has $&swept points, not $&total
  quit 1
end

* gm at 10 kHz and |gm| at 5 MHz, both from one operating point per Vcm. With the
* loop open below a few kHz, OUT and the Miller nodes fold_dn_p and fold_dp_p swing
* by tens of volts per volt of input, and that swing reaches the core's drain
* currents, so the reading falls by up to 4 %. From 10 kHz up the Miller
* capacitors hold those nodes, and the reading stays within 0.25 % of the closed
* follower's DC gm, so it stands for gm at DC.
* ngspice 45 runs only the start frequency of an 'ac lin 2', so three points are
* run and the middle one is not used. A point whose AC run fails keeps its zeros.
let point = 0
while point < total
  let vcm = setting[point]
  alter vin dc = $&vcm
  setplot const
  ac lin 3 10k 5meg
  strcmp unchanged $curplot const
  if $unchanged = 0
    echo gm.sp: no AC result at Vin = $&vcm V
  else
    set ac_run = $curplot
    let gm = (i(vam_dn_p) - i(vam_dn_m) + i(vam_dp_m) - i(vam_dp_p)) / (v(in) - v(sense))
    let low = real(gm) * 1e6
    let high = mag(gm) * 1e6
    let frequencies = length(frequency)
    if frequencies = 3
      setplot const
      let gm_low[$&point] = {$ac_run}.low[0]
      let gm_high[$&point] = {$ac_run}.high[2]
    else
      echo gm.sp: the AC run at Vin = $&vcm V has $&frequencies points
      setplot const
    end
    destroy $ac_run
  end
  let point = point + 1
end

setscale setting
wrdata gm.dat pin_in pin_sense gm_low gm_high
.endc
.end
