* Clutchbuffer rppd units: resistance of one R_S unit of the swept length and of one R_R unit

* R_R's terminals hang from VDD through the replica p diode (2.53 V and 1.82 V at tt,
* 3.3 V in the tracking bench), with the body at VSS
vhigh high 0 {vdd - 0.77}
vlow low 0 {vdd - 1.48}
vunit high unit_top 0
vreference high reference_top 0
xunit unit_top low 0 rppd w=0.5e-6 l={unit_length} b=0
xreference reference_top low 0 rppd w=0.5e-6 l=474e-6 b=0

.control
set num_threads=1
op
let r_unit = (v(high) - v(low)) / i(vunit)
let r_reference = (v(high) - v(low)) / i(vreference)
let r_unit_kohm = r_unit / 1e3
let r_reference_kohm = r_reference / 1e3
print r_unit_kohm r_reference_kohm
.endc
.end
