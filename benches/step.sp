* Clutchbuffer large step: slew rate and settling from 0.1 V to VDD-0.1 V and back
.include spice/clutchbuffer.spice

xdut in out out en pd trim3 trim2 trim1 trim0 vdd 0 clutchbuffer

* supply ramps up with EN high and PD low, as in use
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

* 5 ns edges at 10 us and 20 us, each followed by 10 us to settle
.param low = 0.1
.param high = {vdd - 0.1}
vin src 0 pwl(0 {low} 10u {low} 10.005u {high} 20u {high} 20.005u {low})
rin src in 1k
cload out 0 5p
rload out mid 10k
vmid mid 0 {vdd/2}

.save v(src) v(out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 30u 0 2n
wrdata step.dat v(src) v(out)

* The settled levels come from the output itself, late in each plateau, and must lie
* near IN, or a dead output resting at VDD/2 would pass.
meas tran level_low avg v(out) from=9u to=10u
meas tran level_high avg v(out) from=19u to=20u
meas tran level_end avg v(out) from=29u to=30u
meas tran in_low avg v(src) from=9u to=10u
meas tran in_high avg v(src) from=19u to=20u
let miss_low = abs(level_low - in_low) * 1e3
let miss_high = abs(level_high - in_high) * 1e3
let miss_end = abs(level_end - in_low) * 1e3
if miss_low > 10 | miss_high > 10 | miss_end > 10
  echo "step: the output does not reach IN ($&miss_low, $&miss_high, $&miss_end mV away)"
  quit 1
end

* slew between 20 % and 80 % of the swing
let span = level_high - level_low
let rise_20 = level_low + 0.2 * span
let rise_80 = level_low + 0.8 * span
let fall_20 = level_end + 0.8 * span
let fall_80 = level_end + 0.2 * span
meas tran t_rise_20 when v(out)=$&rise_20 rise=1 from=10u to=20u
meas tran t_rise_80 when v(out)=$&rise_80 rise=1 from=10u to=20u
meas tran t_fall_20 when v(out)=$&fall_20 fall=1 from=20u to=30u
meas tran t_fall_80 when v(out)=$&fall_80 fall=1 from=20u to=30u
let slew_rise_v_us = 0.6 * span / (t_rise_80 - t_rise_20) / 1e6
let slew_fall_v_us = 0.6 * span / (t_fall_80 - t_fall_20) / 1e6

* settling to 1 mV of the settled level, from the input edge
let band = 1m
let deviation_rise = abs(v(out) - level_high)
let deviation_fall = abs(v(out) - level_end)
meas tran leave_rise when deviation_rise=$&band cross=last from=10u to=19u
meas tran leave_fall when deviation_fall=$&band cross=last from=20u to=29u
let settle_rise_us = (leave_rise - 10u) * 1e6
let settle_fall_us = (leave_fall - 20u) * 1e6

echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
.endc
.end
