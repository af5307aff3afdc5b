* Clutchbuffer follower: DC transfer from 0.1 V to VDD-0.1 V, and the rail points
.include spice/clutchbuffer.spice

xdut in out out en pd trim3 trim2 trim1 trim0 vdd 0 clutchbuffer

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
vin src 0 {vdd/2}
rin src in 1k
cload out 0 5p
rload out mid 10k
vmid mid 0 {vdd/2}

.save v(src) v(out) v(vdd)

.control
set num_threads=1
op
let supply = v(vdd)
let stop = supply - 0.1
set supply = "$&supply"
set stop = "$&stop"

* error over the specified range
dc vin 0.1 $stop 0.025
let error = abs(v(out) - v(src))
let error_mv = maximum(error) * 1e3
let signed_error_mv = (v(out) - v(src)) * 1e3
set wr_singlescale
set wr_vecnames
wrdata follower.dat v(out) signed_error_mv
echo "error_mv = $&error_mv"

* rails, for phase reversal
dc vin 0 $supply 0.025
let slope = deriv(v(out))
let reversal = minimum(slope)
let rail_low_mv = v(out)[0] * 1e3
let rail_high_mv = (v(vdd)[0] - v(out)[length(v(out)) - 1]) * 1e3
echo "rail_low_mv = $&rail_low_mv"
echo "rail_high_mv = $&rail_high_mv"
echo "min_slope = $&reversal"
.endc
.end
