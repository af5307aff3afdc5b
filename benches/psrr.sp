* Clutchbuffer supply rejection: AC on VDD, follower held at 0.1 V, VDD/2 and VDD-0.1 V
.include spice/clutchbuffer.spice

xdut in out out en pd trim3 trim2 trim1 trim0 vdd 0 clutchbuffer

* EN and the load's return have their own quiet sources, so only VDD carries the AC
vdd vdd 0 dc {vdd} ac 1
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

.save v(out)
.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* PSRR in dB is the supply's AC over the output's, so a rising curve is better
let low = 0.1
let middle = supply / 2
let high = supply - 0.1
foreach case low middle high
  setplot const
  let level = $case
  alter vin dc = $&level
  ac dec 20 10 100meg
  set response = $curplot
  setplot const
  let frequency = real({$response}.frequency)
  let psrr_{$case}_db = -db({$response}.v(out))
  destroy $response
end

* spot figures at VDD/2, from the grid's own points
let at_100 = psrr_middle_db[20]
let at_100k = psrr_middle_db[80]
let at_1meg = psrr_middle_db[100]
echo "psrr_100_db = $&at_100"
echo "psrr_100k_db = $&at_100k"
echo "psrr_1meg_db = $&at_1meg"

setscale frequency
wrdata psrr.dat psrr_low_db psrr_middle_db psrr_high_db
.endc
.end
