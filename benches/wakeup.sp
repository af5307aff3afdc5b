* Clutchbuffer wake-up from standby (EN edge) and from power-down (PD edge)
.include spice/clutchbuffer.spice

* The final value of each case is taken from a follower that has been enabled
* all along, at the same input, and that value must sit near IN. A buffer that never
* wakes would otherwise rest at VDD/2 and pass a settling test against its own end.
.subckt case supply pd en level
xdut in out out en pd trim3 trim2 trim1 trim0 supply 0 clutchbuffer
* trim code 8 (1000), the untrimmed middle code, through 1 kohm each
rtrim3 supply trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rin level in 1k
cload out 0 5p
rload out mid 10k
vmid mid 0 {vdd/2}
.ends

.param t_edge=5u
* the edge time reaches the control block from the same parameter
.csparam t_edge = {t_edge}
vdd vdd 0 pwl(0 0 1u {vdd})
vlow low 0 0.1
vhigh high 0 {vdd-0.1}

* mode drives
ven_on en_on_src 0 pwl(0 0 1u {vdd})
ren_on en_on_src en_on 1k
ven_edge en_edge_src 0 pwl(0 0 {t_edge} 0 {t_edge+5n} {vdd})
ren_edge en_edge_src en_edge 1k
vpd_off pd_off_src 0 0
rpd_off pd_off_src pd_off 1k
vpd_edge pd_edge_src 0 pwl(0 0 1u {vdd} {t_edge} {vdd} {t_edge+5n} 0)
rpd_edge pd_edge_src pd_edge 1k

* EN edge from standby
xen_low vdd pd_off en_edge low case
xen_high vdd pd_off en_edge high case

* PD edge from power-down
xpd_low vdd pd_edge en_on low case
xpd_high vdd pd_edge en_on high case

* enabled all along, for the final values
xref_low vdd pd_off en_on low case
xref_high vdd pd_off en_on high case

.save v(low) v(high) v(xen_low.out) v(xen_high.out) v(xpd_low.out) v(xpd_high.out)
.save v(xref_low.out) v(xref_high.out)

.control
set num_threads=1
tran 5n 12u 0 5n
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(xen_low.out) v(xpd_low.out) v(xen_high.out) v(xpd_high.out) v(xref_low.out) v(xref_high.out)
let band = 1m
meas tran final_low avg v(xref_low.out) from=11u to=12u
meas tran final_high avg v(xref_high.out) from=11u to=12u
meas tran in_low avg v(low) from=11u to=12u
meas tran in_high avg v(high) from=11u to=12u
let offset_low_mv = abs(final_low - in_low) * 1e3
let offset_high_mv = abs(final_high - in_high) * 1e3
echo "enabled follower at 0.1 V: $&offset_low_mv mV from IN"
echo "enabled follower at VDD-0.1 V: $&offset_high_mv mV from IN"

let worst = 0
let woke = 1
if offset_low_mv > 10 | offset_high_mv > 10
  echo "wakeup: the enabled follower does not follow IN, so there is no final value"
  let woke = 0
end
let has_final = woke

* the first two cases sit at 0.1 V, the last two at VDD-0.1 V
let count = 0
foreach case xen_low.out xpd_low.out xen_high.out xpd_high.out
  let count = count + 1
  let final = final_low
  if count > 2
    let final = final_high
  end
  let deviation = abs(v($case) - final)
  let deviation_end = deviation[length(deviation) - 1]
  if deviation_end >= band
    echo "wakeup: $case is still outside 1 mV of the final value at the end"
    let woke = 0
  else
    meas tran leave when deviation=$&band cross=last
    let settle = (leave - t_edge) * 1e6
    echo "$case: settled $&settle us after the edge"
    if settle > worst
      let worst = settle
    end
  end
end

if woke = 1
  echo "settle_us = $&worst"
end

* excursion: how far OUT leaves the span between its value at the edge and its final
* value, from the edge to the end of the run
let after = time ge t_edge
let worst_excursion = 0
let measured = 0
let count = 0
foreach case xen_low.out xpd_low.out xen_high.out xpd_high.out
  let count = count + 1
  let final = final_low
  if count > 2
    let final = final_high
  end

  * a failed measure keeps the old value, so start from one that no run can give
  let start = -1e9
  meas tran start find v($case) at=$&t_edge
  if start < -1
    echo "wakeup: no value of $case at the edge"
  else
    let span_low = start
    let span_high = final
    if final < start
      let span_low = final
      let span_high = start
    end
    let below = vecmax((span_low - v($case)) * after)
    let above = vecmax((v($case) - span_high) * after)
    let excursion = below * 1e3
    if above > below
      let excursion = above * 1e3
    end
    echo "$case: excursion $&excursion mV, from $&start V at the edge toward $&final V"
    let measured = measured + 1
    if excursion > worst_excursion
      let worst_excursion = excursion
    end
  end
end

if has_final = 1 & measured = 4
  echo "excursion_mv = $&worst_excursion"
end
.endc
.end
