* Clutchbuffer enabled quiescent current, output at mid-rail, from a transient
.include spice/clutchbuffer.spice

xdut in out out en pd trim3 trim2 trim1 trim0 vdd 0 clutchbuffer

* supply ramps up with EN high and PD low, so the reference starts as in use
vdd vdd 0 pwl(0 0 1u {vdd})
* trim code 8 (1000), the untrimmed middle code, through 1 kohm each
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
ven en_src 0 pwl(0 0 1u {vdd})
ren en_src en 1k
vpd pd_src 0 0
rpd pd_src pd 1k

vin src 0 {vdd/2}
rin src in 1k
cload out 0 5p
rload out mid 10k
vmid mid 0 {vdd/2}

.save i(vdd) v(out) v(in)

.control
set num_threads=1
tran 5n 20u
meas tran iq avg i(vdd) from=15u to=20u
meas tran vout avg v(out) from=15u to=20u
let iq_ua = -iq * 1e6
let out_error_mv = abs(vout - v(in)[0]) * 1e3
echo "iq_ua = $&iq_ua"
echo "out_error_mv = $&out_error_mv"
.endc
.end
