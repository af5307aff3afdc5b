* Clutchbuffer shift: the p-pair's gate over IN at 0.3 V, where the p-pair alone works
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

vin src 0 0.3
rin src in 1k
cload out 0 5p
rload out mid 10k
vmid mid 0 0.3

.control
set num_threads=1
option klu
op

* dV in full, the R_S drop alone, and V(R_R)
let shift_mv = (v(xdut.xinput_core.shift_p) - v(in)) * 1e3
let drop_mv = (v(xdut.xinput_core.shift_p) - v(xdut.xinput_core.follow_p)) * 1e3
let replica_mv = (v(xdut.xinput_core.rep_b) - v(xdut.xinput_core.rep_f)) * 1e3
echo "shift_mv = $&shift_mv"
echo "drop_mv = $&drop_mv"
echo "replica_mv = $&replica_mv"
.endc
.end
