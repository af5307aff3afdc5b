* Clutchbuffer shift tracking: tail currents, shift and replica voltages, and each pair's gm over Vcm 0 V to VDD

* the gm bench's top level, with ammeters at the core's drain ports
xcontrol en pd active active_b ref_on ref_on_b vdd 0 control
xreference ref_on ref_on_b trim3 trim2 trim1 trim0 ibn_core ibp_core ibn_sum ibp_sum ib_ab vdd 0 reference
xinput_core in sense dn_p dn_m dp_p dp_m ibn_core ibp_core active active_b vdd 0 input_core
xsumming fold_dn_p fold_dn_m fold_dp_p fold_dp_m gp gn ibn_sum ibp_sum active active_b out_on out_on_b vdd 0 summing
xoutput_stage gp gn out fold_dn_p fold_dp_p ib_ab out_on out_on_b vdd 0 output_stage

vam_dn_p fold_dn_p dn_p 0
vam_dn_m fold_dn_m dn_m 0
vam_dp_p dp_p fold_dp_p 0
vam_dp_m dp_m fold_dp_m 0

* top-level wire loads, as in the gm bench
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

* source and load, the 10 kohm returned to the input's DC level as in the gm bench
vin in_dc 0 dc 0
rin in_dc in 1k
cload out 0 5p
rload out in_dc 10k
rsense out sense 1k

* current step into a fold node, as in the gm bench
istep 0 fold_dn_m dc 0

.save v(in) v(sense) i(vam_dn_p) i(vam_dn_m) i(vam_dp_p) i(vam_dp_m)
.save v(xinput_core.shift_p) v(xinput_core.shift_m) v(xinput_core.follow_p) v(xinput_core.follow_m)
.save v(xinput_core.rep_p) v(xinput_core.rep_n) v(xinput_core.rep_b) v(xinput_core.rep_f)
.save v(xinput_core.tail_n) v(xinput_core.tail_p)
.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
option numdgt=8 klu

* 10 mV points from an integer count, so that VDD is the last one
let step = 0.01
let total = floor(supply / step + 1e-6) + 1
let last = (total - 1) * step
let setting = vector(total) * step
let current_step = 0.25e-6

* operating points along one continuation
dc vin 0 $&last $&step
set sweep_run = $curplot
let tail_n_current = i(vam_dn_p) + i(vam_dn_m)
let tail_p_current = i(vam_dp_p) + i(vam_dp_m)
let gate_p = (v(xinput_core.shift_p) + v(xinput_core.shift_m)) / 2
let follow = (v(xinput_core.follow_p) + v(xinput_core.follow_m)) / 2
let rep_p = v(xinput_core.rep_p)
let rep_n = v(xinput_core.rep_n)
let rep_b = v(xinput_core.rep_b)
let rep_f = v(xinput_core.rep_f)
let tail_n = v(xinput_core.tail_n)
let tail_p = v(xinput_core.tail_p)
setplot const
let pin_in = {$sweep_run}.v(in)
let pin_sense = {$sweep_run}.v(sense)
let tail_n_current = {$sweep_run}.tail_n_current
let tail_p_current = {$sweep_run}.tail_p_current
let gate_p = {$sweep_run}.gate_p
let follow = {$sweep_run}.follow
let rep_p = {$sweep_run}.rep_p
let rep_n = {$sweep_run}.rep_n
let rep_b = {$sweep_run}.rep_b
let rep_f = {$sweep_run}.rep_f
let tail_n = {$sweep_run}.tail_n
let tail_p = {$sweep_run}.tail_p
destroy $sweep_run
let swept = length(pin_in)
if swept <> total
  echo tracking.sp: the sweep has $&swept points, not $&total
  quit 1
end

* each pair's gm at DC from one sweep with the current pushed in and one with it pulled out
alter istep dc = $&current_step
dc vin 0 $&last $&step
set sweep_run = $curplot
let idiff_n = i(vam_dn_p) - i(vam_dn_m)
let idiff_p = i(vam_dp_m) - i(vam_dp_p)
let vdiff = v(in) - v(sense)
setplot const
let idiff_n_up = {$sweep_run}.idiff_n
let idiff_p_up = {$sweep_run}.idiff_p
let vdiff_up = {$sweep_run}.vdiff
destroy $sweep_run

let pulled = -current_step
alter istep dc = $&pulled
dc vin 0 $&last $&step
set sweep_run = $curplot
let idiff_n = i(vam_dn_p) - i(vam_dn_m)
let idiff_p = i(vam_dp_m) - i(vam_dp_p)
let vdiff = v(in) - v(sense)
setplot const
let idiff_n_down = {$sweep_run}.idiff_n
let idiff_p_down = {$sweep_run}.idiff_p
let vdiff_down = {$sweep_run}.vdiff
destroy $sweep_run

setscale setting
wrdata tracking.dat pin_in pin_sense tail_n_current tail_p_current gate_p follow rep_p rep_n rep_b rep_f tail_n tail_p idiff_n_up idiff_n_down idiff_p_up idiff_p_down vdiff_up vdiff_down
.endc
.end
