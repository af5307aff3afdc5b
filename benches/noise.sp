* Clutchbuffer noise: input-referred noise density of the follower from .noise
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

* source and load, whose own noise is part of every figure
vin src 0 dc {vdd/2} ac 1
rin src in 1k
cload out 0 5p
rload out mid 10k
vmid mid 0 {vdd/2}

* One rppd strip of the R_S array's size beside the buffer, against a plain resistor
* of its own value, shows that the kit's resistor model makes thermal noise at all.
xcheck_rppd check_rppd 0 0 rppd w=0.5u l=118.5u
icheck_rppd 0 check_rppd dc 1u ac 1
rcheck_plain check_plain 0 1k
icheck_plain 0 check_plain dc 1u ac 1

* No .save in this deck. With one, ngspice saves nothing of a noise analysis and
* aborts it with a convergence error.
.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU breaks .noise, so every noise run here uses Sparse 1.3. With the off clamps and
* the larger replica, Sparse found no operating point at tt (singular matrix on the
* extracted core's capacitor-only nets), so every node has a 1 Tohm shunt, as in the
* gm bench.
option sparse
option rshunt=1e12

* the rppd check at 1 MHz, above its flicker corner
op
set op_run = $curplot
setplot const
let unit_ohm = {$op_run}.v(check_rppd) / 1u
alter rcheck_plain = $&unit_ohm
noise v(check_rppd) icheck_rppd dec 1 1meg 10meg
setplot previous
set spectrum = $curplot
setplot const
let rppd_noise = {$spectrum}.onoise_spectrum
noise v(check_plain) icheck_plain dec 1 1meg 10meg
setplot previous
set spectrum = $curplot
setplot const
let plain_noise = {$spectrum}.onoise_spectrum
let rppd_noise_ratio = rppd_noise[0] / plain_noise[0]
echo "rppd unit of $&unit_ohm ohm against a plain resistor of its value"
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* the follower at 0.1 V, VDD/2 and VDD-0.1 V
let low = 0.1
let middle = supply / 2
let high = supply - 0.1
foreach case low middle high
  setplot const
  let level = $case
  alter vin dc = $&level
  noise v(out) vin dec 10 10 100meg
  set total = $curplot
  setplot previous
  set spectrum = $curplot
  setplot const
  let frequency = {$spectrum}.frequency
  let density_{$case}_nv = {$spectrum}.inoise_spectrum * 1e9
  let output_{$case}_nv = {$spectrum}.onoise_spectrum * 1e9
  let total_uv = {$total}.onoise_total * 1e6
  echo "output_uv_$case = $&total_uv"
  destroy $spectrum $total
end

* spot figures at VDD/2
let at_1k = density_middle_nv[20]
let at_100k = density_middle_nv[40]
echo "noise_1k_nv = $&at_1k"
echo "noise_100k_nv = $&at_100k"

setscale frequency
wrdata noise.dat density_low_nv density_middle_nv density_high_nv output_low_nv output_middle_nv output_high_nv
.endc
.end
