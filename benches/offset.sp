* Clutchbuffer input offset of the follower at 0.1 V, VDD/2 and VDD-0.1 V
.include spice/clutchbuffer.spice

* one copy per input level, each with its own mismatch draw
.subckt case supply level
xdut in out out en 0 trim3 trim2 trim1 trim0 supply 0 clutchbuffer
* trim code 8 (1000), the untrimmed middle code, through 1 kohm each
rtrim3 supply trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
ren supply en 1k
rin level in 1k
cload out 0 5p
rload out mid 10k
vmid mid 0 {vdd/2}
.ends

vdd vdd 0 {vdd}
vlow low 0 0.1
vmid_in mid_in 0 {vdd/2}
vhigh high 0 {vdd-0.1}

xlow vdd low case
xmid vdd mid_in case
xhigh vdd high case

.save v(low) v(mid_in) v(high) v(xlow.out) v(xmid.out) v(xhigh.out)

.control
set num_threads=1
op
let vos_low_mv = (v(xlow.out) - v(low)) * 1e3
let vos_mid_mv = (v(xmid.out) - v(mid_in)) * 1e3
let vos_high_mv = (v(xhigh.out) - v(high)) * 1e3
echo "vos_low_mv = $&vos_low_mv"
echo "vos_mid_mv = $&vos_mid_mv"
echo "vos_high_mv = $&vos_high_mv"
.endc
.end
