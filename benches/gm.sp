* Clutchbuffer gm: input-stage transconductance over Vcm 0 V to VDD

xcontrol en pd active active_b ref_on ref_on_b vdd 0 control
xreference ref_on ref_on_b ibn_core ibp_core ibn_sum ibp_sum ib_ab vdd 0 reference
xinput_core in sense dn_p dn_m dp_p dp_m ibn_core ibp_core active active_b vdd 0 input_core
xsumming fold_dn_p fold_dn_m fold_dp_p fold_dp_m gp gn ibn_sum ibp_sum active active_b vdd 0 summing

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* the output stage is left out, so its gate levels stand in to keep the summing cascodes saturated
vgp gp 0 {vdd-0.8}
vgn gn 0 0.8

* ammeters between the core and the fold nodes
vam_dn_p fold_dn_p dn_p 0
vam_dn_m fold_dn_m dn_m 0
vam_dp_p dp_p fold_dp_p 0
vam_dp_m dp_m fold_dp_m 0

* common mode with a balanced differential step, each input through 1 kohm
vcm cm 0 0
vdiff diff 0 0
ein in_src cm diff 0 0.5
esense sense_src cm diff 0 -0.5
rin in_src in 1k
rsense sense_src sense 1k

.save i(vam_dn_p) i(vam_dn_m) i(vam_dp_p) i(vam_dp_m) v(vdd)

.control
set num_threads=1
op
let supply = v(vdd)
set stop = "$&supply"

* differential output current at +1 mV and -1 mV
alter vdiff dc = 1m
dc vcm 0 $stop 0.025
let upper = i(vam_dn_p) - i(vam_dn_m) + i(vam_dp_m) - i(vam_dp_p)
set upper_plot = $curplot

alter vdiff dc = -1m
dc vcm 0 $stop 0.025
let lower = i(vam_dn_p) - i(vam_dn_m) + i(vam_dp_m) - i(vam_dp_p)

let gm_us = ({$upper_plot}.upper - lower) / 2m * 1e6
wrdata gm.dat gm_us
.endc
.end
