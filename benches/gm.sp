* Clutchbuffer gm: input-stage transconductance in the closed follower over Vcm 0 V to VDD

* the top level, with ammeters at the core's drain ports
xcontrol en pd active active_b ref_on ref_on_b vdd 0 control
xreference ref_on ref_on_b trim3 trim2 trim1 trim0 ibn_core ibp_core ibn_sum ibp_sum ib_ab vdd 0 reference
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

* The inductor closes the follower loop at DC and opens it at 5 MHz, where the
* capacitor drives SENSE in antiphase to IN, so the pins see a pure differential signal.
lclose out sense_src 1g
cdrive drive sense_src 1
vdrive drive 0 dc 0 ac 0.5 180
rsense sense_src sense 1k

* The loop cancels a current pushed into a fold node with a core input difference
* of about step/gm, which gives gm at DC. At the rails the loop has little room one
* way, so the two steps move the pins unequally, and gm is the slope between them.
* The source is off in the AC runs.
istep 0 fold_dn_m dc 0

.save v(in) v(sense) i(vam_dn_p) i(vam_dn_m) i(vam_dp_p) i(vam_dp_m)
.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
* Sparse 1.3 stalls in gmin stepping on the extracted core, several seconds for
* each operating point and some never converge. KLU converges in about a second.
option numdgt=8 klu

* Results are made before the first analysis, so they live in the const plot.
* The points come from an integer count so that VDD is always the last one.
let step = 0.025
let total = floor(supply / step + 1e-6) + 1
let last = (total - 1) * step
let setting = vector(total) * step
let current_step = 0.25e-6
let gm_high = vector(total)

* DC points by continuation along the sweep, so only the first one starts cold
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

* gm at DC from one sweep with the current pushed in and one with it pulled out
alter istep dc = $&current_step
dc vin 0 $&last $&step
set sweep_run = $curplot
let idiff = i(vam_dn_p) - i(vam_dn_m) + i(vam_dp_m) - i(vam_dp_p)
let vdiff = v(in) - v(sense)
setplot const
let idiff_up = {$sweep_run}.idiff
let vdiff_up = {$sweep_run}.vdiff
destroy $sweep_run

let pulled = -current_step
alter istep dc = $&pulled
dc vin 0 $&last $&step
set sweep_run = $curplot
let idiff = i(vam_dn_p) - i(vam_dn_m) + i(vam_dp_m) - i(vam_dp_p)
let vdiff = v(in) - v(sense)
setplot const
let idiff_down = {$sweep_run}.idiff
let vdiff_down = {$sweep_run}.vdiff
destroy $sweep_run
alter istep dc = 0

* |gm| near the unity-gain frequency. Each AC run solves its own operating point
* from cold, about a second each on the extracted core.
let point = 0
while point < total
  let vcm = setting[point]
  alter vin dc = $&vcm
  ac lin 1 5meg 5meg
  set ac_run = $curplot
  let high = mag((i(vam_dn_p) - i(vam_dn_m) + i(vam_dp_m) - i(vam_dp_p)) / (v(in) - v(sense)))
  setplot const
  let gm_high[$&point] = {$ac_run}.high * 1e6
  destroy $ac_run
  let point = point + 1
end

setscale setting
wrdata gm.dat pin_in pin_sense idiff_up idiff_down vdiff_up vdiff_down gm_high
.endc
.end
