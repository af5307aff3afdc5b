* Clutchbuffer gm: input-stage transconductance in the closed follower over Vcm 0 V to VDD

* the top level, with ammeters at the core's drain ports
xcontrol en pd active active_b ref_on ref_on_b vdd 0 control
xreference ref_on ref_on_b ibn_core ibp_core ibn_sum ibp_sum ib_ab vdd 0 reference
xinput_core in sense dn_p dn_m dp_p dp_m ibn_core ibp_core active active_b vdd 0 input_core
xsumming fold_dn_p fold_dn_m fold_dp_p fold_dp_m gp gn ibn_sum ibp_sum active active_b vdd 0 summing
xoutput_stage gp gn out fold_dn_p fold_dp_p ib_ab active active_b vdd 0 output_stage

vam_dn_p fold_dn_p dn_p 0
vam_dn_m fold_dn_m dn_m 0
vam_dp_p dp_p fold_dp_p 0
vam_dp_m dp_m fold_dp_m 0

* top-level wire loads, kept equal to spice/clutchbuffer.spice by tests/test_gm.py
cw_active active 0 30f
cw_active_b active_b 0 30f
cw_ref_on ref_on 0 10f
cw_ref_on_b ref_on_b 0 10f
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

* supply and modes
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* source and load
* The 10 kohm returns to the input's own level at every point, so it draws no DC
* current and OUT, and SENSE with it, follows IN onto both rails. Returned to VDD/2
* it would leave the output stage in triode at the ends and the pins apart there.
vin in_src 0 dc 0 ac 0.5
rin in_src in 1k
cload out 0 5p
rload out load_return 10k
vload load_return 0 0

* The inductor closes the follower loop at DC and opens it from 1 kHz up, where the
* capacitor drives SENSE in antiphase to IN, so the pins see a pure differential signal.
lclose out sense_src 1g
cdrive drive sense_src 1
vdrive drive 0 dc 0 ac 0.5 180
rsense sense_src sense 1k

.save v(in) v(sense) i(vam_dn_p) i(vam_dn_m) i(vam_dp_p) i(vam_dp_m)
.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
option numdgt=8

* Results are made before the first analysis, so they live in the const plot.
* The points come from an integer count so that VDD is always the last one.
let step = 0.025
let total = floor(supply / step + 1e-6) + 1
let setting = vector(total) * step
let pin_in = vector(total)
let pin_sense = vector(total)
let gm_low = vector(total)
let gm_high = vector(total)
let point = 0
while point < total
  let vcm = setting[point]
  alter vin dc = $&vcm
  alter vload dc = $&vcm

  op
  set op_run = $curplot
  setplot const
  let pin_in[$&point] = {$op_run}.v(in)
  let pin_sense[$&point] = {$op_run}.v(sense)
  destroy $op_run

  * ngspice gives a single point for lin 2, so the middle one of three goes unused
  ac lin 3 1k 5meg
  set ac_run = $curplot
  let idiff = i(vam_dn_p) - i(vam_dn_m) + i(vam_dp_m) - i(vam_dp_p)
  let gm = idiff / (v(in) - v(sense)) * 1e6
  let low = real(gm[0])
  let high = mag(gm[2])
  setplot const
  let gm_low[$&point] = {$ac_run}.low
  let gm_high[$&point] = {$ac_run}.high
  destroy $ac_run

  let point = point + 1
end

setscale setting
wrdata gm.dat pin_in pin_sense gm_low gm_high
.endc
.end
