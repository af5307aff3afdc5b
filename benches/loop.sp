* Clutchbuffer loop gain: follower broken between OUT and SENSE by double injection
.include spice/clutchbuffer.spice

xdut in sense out en pd trim3 trim2 trim1 trim0 vdd 0 clutchbuffer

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

* Each follower's own n-well adds about 130 fF at its source that the extraction
* leaves out. CI runs without it, and the crossing run sets well_cap = 130f.
.param well_cap = 0
cwell_p xdut.xinput_core.follow_p 0 {well_cap}
cwell_m xdut.xinput_core.follow_m 0 {well_cap}

* loop break at SENSE, both probes zero at DC so the operating point is the closed loop's
vprobe sense out dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.save v(out) v(sense) vprobe#branch
.csparam supply = {vdd}

.control
set num_threads=1

* Loop state is made before the first analysis, so it lives in the const plot
* and survives the ac plots that each point destroys.
* Vcm grid: 0.1 V steps at each end, 50 mV steps from 0.7 V to VDD-0.7 V.
* Points come from an integer count so that VDD-0.1 V is always the last one.
let dense = floor((supply - 1.4) / 0.05 + 1e-6) + 1
let total = dense + 12
let point = 0
let missing = 0
let pm_min = 1000
let ugf_min = 1e12
let gain_first = 0
let gain_last = 0
let gain_mid = 0
let mid_distance = 1e9
while point < total
  let vcm = 0.1 + 0.1 * point
  if point > 5
    let vcm = 0.7 + 0.05 * (point - 6)
  end
  if point > dense + 5
    let vcm = supply - 0.6 + 0.1 * (point - dense - 6)
  end
  alter vin dc = $&vcm

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 1g
  set voltage_run = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g

  * Tian's loop gain from the two runs
  let tv = -{$voltage_run}.v(out) / {$voltage_run}.v(sense)
  let ti = vprobe#branch / (1 - vprobe#branch)
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = cph(loop_gain) * 180 / pi
  let phase_deg = phase_deg - 360 * floor(phase_deg[0] / 360 + 0.5)

  * first unity-gain crossing, interpolated on log frequency
  let index = vector(length(gain_db))
  let below = gain_db lt 0
  let first = vecmin(below * index + (1 - below) * 1e9)
  if first < 1 or first > 1e8
    let missing = missing + 1
    echo "loop: no unity-gain crossing at vcm $&vcm V"
  else
    let before = first - 1
    let g1 = gain_db[$&before]
    let g2 = gain_db[$&first]
    let fraction = g1 / (g1 - g2)
    let f1 = log10(real(frequency[$&before]))
    let f2 = log10(real(frequency[$&first]))
    let ugf_mhz = 10^(f1 + fraction * (f2 - f1)) / 1e6
    let margin = 180 + phase_deg[$&before] + fraction * (phase_deg[$&first] - phase_deg[$&before])
    let dc_gain = gain_db[0]
    echo "point: vcm $&vcm V, dc gain $&dc_gain dB, ugf $&ugf_mhz MHz, margin $&margin deg"
    if point = 0
      let gain_first = dc_gain
    end
    let gain_last = dc_gain
    if abs(vcm - supply / 2) < mid_distance
      let mid_distance = abs(vcm - supply / 2)
      let gain_mid = dc_gain
    end
    if margin < pm_min
      let pm_min = margin
    end
    if ugf_mhz < ugf_min
      let ugf_min = ugf_mhz
    end
  end
  let point = point + 1

  destroy $voltage_run
  destroy $curplot
end

echo "loop: $&point points"
if missing = 0 and point > 19
  let phase_margin_deg = pm_min
  let gbw_mhz = ugf_min
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "gbw_mhz = $&gbw_mhz"
  let rail_gain_db = gain_first
  if gain_last < gain_first
    let rail_gain_db = gain_last
  end
  let mid_gain_db = gain_mid
  echo "rail_gain_db = $&rail_gain_db"
  echo "mid_gain_db = $&mid_gain_db"
end
.endc
.end
