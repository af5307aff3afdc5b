* Clutchbuffer output stage: gain from each output gate to OUT at 0.1 V from a rail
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

* source and load of the follower bench, so the 10 kohm draws (VDD/2 - 0.1 V)/10 kohm
vin src 0 {vdd/2}
rin src in 1k
cload out 0 5p
rload out mid 10k
vmid mid 0 {vdd/2}

.save v(out) v(xdut.gn) v(xdut.gp) i(vmid)
.csparam supply = {vdd}

.control
set num_threads=1

* The loop holds OUT on IN, so a 10 mV step of the input moves the driving gate by
* the step over the stage gain. The other gate moves too, through the class-AB loop,
* and the figure is the gain of the stage as it sits in the follower.
let low_start = 0.095
let low_stop = 0.105
let high_start = supply - 0.105
let high_stop = supply - 0.095
let gain_n = 0
let gain_p = 0
let load_n_ua = 0
let load_p_ua = 0

dc vin $&low_start $&low_stop 0.01
set sweep_run = $curplot
setplot const
let gain_n = -({$sweep_run}.v(out)[1] - {$sweep_run}.v(out)[0]) / ({$sweep_run}.v(xdut.gn)[1] - {$sweep_run}.v(xdut.gn)[0])
let load_n_ua = abs({$sweep_run}.i(vmid)[0]) * 1e6
destroy $sweep_run

dc vin $&high_start $&high_stop 0.01
set sweep_run = $curplot
setplot const
let gain_p = -({$sweep_run}.v(out)[1] - {$sweep_run}.v(out)[0]) / ({$sweep_run}.v(xdut.gp)[1] - {$sweep_run}.v(xdut.gp)[0])
let load_p_ua = abs({$sweep_run}.i(vmid)[1]) * 1e6
destroy $sweep_run

* the output devices' own gm/gds at the same two points
let intrinsic_n = 0
let intrinsic_p = 0
let current_n_ua = 0
let current_p_ua = 0
let quiet_p_ua = 0
let quiet_n_ua = 0

alter vin dc = 0.1
op
set op_run = $curplot
setplot const
let intrinsic_n = {$op_run}.@n.xdut.xoutput_stage.xmn.nsg13_hv_nmos[gm] / {$op_run}.@n.xdut.xoutput_stage.xmn.nsg13_hv_nmos[gds]
let current_n_ua = {$op_run}.@n.xdut.xoutput_stage.xmn.nsg13_hv_nmos[ids] * 1e6
let quiet_p_ua = {$op_run}.@n.xdut.xoutput_stage.xmp.nsg13_hv_pmos[ids] * 1e6
destroy $op_run

let supply_point = supply - 0.1
alter vin dc = $&supply_point
op
set op_run = $curplot
setplot const
let intrinsic_p = {$op_run}.@n.xdut.xoutput_stage.xmp.nsg13_hv_pmos[gm] / {$op_run}.@n.xdut.xoutput_stage.xmp.nsg13_hv_pmos[gds]
let current_p_ua = {$op_run}.@n.xdut.xoutput_stage.xmp.nsg13_hv_pmos[ids] * 1e6
let quiet_n_ua = {$op_run}.@n.xdut.xoutput_stage.xmn.nsg13_hv_nmos[ids] * 1e6
destroy $op_run

echo "intrinsic_n = $&intrinsic_n"
echo "current_n_ua = $&current_n_ua"
echo "quiet_p_ua = $&quiet_p_ua"
echo "intrinsic_p = $&intrinsic_p"
echo "current_p_ua = $&current_p_ua"
echo "quiet_n_ua = $&quiet_n_ua"
echo "gain_n = $&gain_n"
echo "load_n_ua = $&load_n_ua"
echo "gain_p = $&gain_p"
echo "load_p_ua = $&load_p_ua"
.endc
.end
