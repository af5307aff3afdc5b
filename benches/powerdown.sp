* Clutchbuffer power-down and standby: supply current and output leakage near each rail
.include spice/clutchbuffer.spice

* One copy of the buffer per case, so that one transient serves them all.
* Cases 1 to 6 start active after a supply ramp, then PD rises (or EN falls for standby)
* at 5 us. Held cases 7 to 9 sit on a steady supply in their mode from time zero, so the
* deck's operating point must find the buffer powered down and in standby.
* The 10 kohm load returns to 0.1 V or VDD-0.1 V, so a high-Z OUT rests near a rail.
.subckt case supply pd en return
xdut in out out en pd trim3 trim2 trim1 trim0 supply 0 clutchbuffer
* trim code 8 (1000), the untrimmed middle code, through 1 kohm each
rtrim3 supply trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vin src 0 {vdd/2}
rin src in 1k
cload out 0 5p
rload out return 10k
.ends

.param t_mode=5u
vlow low 0 0.1
vhigh high 0 {vdd-0.1}
ven_on en_on_src 0 pwl(0 0 1u {vdd})
ren_on en_on_src en_on 1k
ven_off en_off_src 0 pwl(0 0 1u {vdd} {t_mode} {vdd} {t_mode+5n} 0)
ren_off en_off_src en_off 1k
vpd_on pd_on_src 0 pwl(0 0 {t_mode} 0 {t_mode+5n} {vdd})
rpd_on pd_on_src pd_on 1k
vpd_off pd_off_src 0 0
rpd_off pd_off_src pd_off 1k
ven_held en_held_src 0 {vdd}
ren_held en_held_src en_held 1k
ven_low en_low_src 0 0
ren_low en_low_src en_low 1k
vpd_held pd_held_src 0 {vdd}
rpd_held pd_held_src pd_held 1k

* power-down with EN high and low
vdd1 s1 0 pwl(0 0 1u {vdd})
vload1 r1 low 0
x1 s1 pd_on en_on r1 case
vdd2 s2 0 pwl(0 0 1u {vdd})
vload2 r2 high 0
x2 s2 pd_on en_on r2 case
vdd3 s3 0 pwl(0 0 1u {vdd})
vload3 r3 low 0
x3 s3 pd_on en_off r3 case
vdd4 s4 0 pwl(0 0 1u {vdd})
vload4 r4 high 0
x4 s4 pd_on en_off r4 case

* standby, output leakage only
vdd5 s5 0 pwl(0 0 1u {vdd})
vload5 r5 low 0
x5 s5 pd_off en_off r5 case
vdd6 s6 0 pwl(0 0 1u {vdd})
vload6 r6 high 0
x6 s6 pd_off en_off r6 case

* held from time zero: power-down with EN high and low, then standby
vdd7 s7 0 {vdd}
vload7 r7 low 0
x7 s7 pd_held en_held r7 case
vdd8 s8 0 {vdd}
vload8 r8 low 0
x8 s8 pd_held en_low r8 case
vdd9 s9 0 {vdd}
vload9 r9 low 0
x9 s9 pd_off en_low r9 case

.save i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6) i(vdd7) i(vdd8) i(vdd9)
.save i(vload1) i(vload2) i(vload3) i(vload4) i(vload5) i(vload6) i(vload7) i(vload8) i(vload9)
.save v(x1.out) v(x2.out) v(x5.out) v(x6.out) v(x7.out) v(x8.out) v(x9.out)

.control
set num_threads=1
* Six of the buffers sit unpowered at t = 0 with their loads on live returns, and that
* operating point can need more than the default 100 Newton iterations at a gmin step.
option itl1=500
tran 10n 40u
let ivdd_ua = 0
let iout_ua = 0
foreach k 1 2 3 4 5 6
  meas tran isupply avg i(vdd$k) from=35u to=40u
  meas tran iload avg i(vload$k) from=35u to=40u
  let supply_ua = -isupply * 1e6
  let load_ua = abs(iload) * 1e6
  echo "case $k: supply $&supply_ua uA, into OUT $&load_ua uA"
  if $k <= 4 & supply_ua > ivdd_ua
    let ivdd_ua = supply_ua
  end
  if load_ua > iout_ua
    let iout_ua = load_ua
  end
end

* the held cases print apart, so that readers of cases 1 to 6 keep their count
foreach k 7 8 9
  meas tran isupply avg i(vdd$k) from=35u to=40u
  meas tran iload avg i(vload$k) from=35u to=40u
  let supply_ua = -isupply * 1e6
  let load_ua = abs(iload) * 1e6
  echo "held case $k: supply $&supply_ua uA, into OUT $&load_ua uA"
  if $k <= 8 & supply_ua > ivdd_ua
    let ivdd_ua = supply_ua
  end
  if load_ua > iout_ua
    let iout_ua = load_ua
  end
end
echo "ivdd_ua = $&ivdd_ua"
echo "iout_ua = $&iout_ua"
.endc
.end
