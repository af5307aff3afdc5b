* Clutchbuffer shifter: AC transfer onto the p-pair gates at Vcm = 0.1 V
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

* source and load as in the gm bench, the 10 kohm returned to the input's own level
vin in_dc 0 dc 0.1
vin_ac in_src in_dc dc 0 ac 0.5
rin in_src in 1k
cload out 0 5p
rload out in_dc 10k

* The inductor closes the follower at DC and opens it in the band of interest, where
* the capacitor drives SENSE in antiphase, so both shifters see a differential signal
* and the p-pair's tail stays quiet. It lands on SENSE itself, as in the gm bench,
* whose operating points from cold failed through the drive's 1 kohm.
lclose out sense 1g
cdrive drive sense_src 1
vdrive drive 0 dc 0 ac 0.5 180
rsense sense_src sense 1k

.save v(in) v(sense) v(xdut.xinput_core.shift_p) v(xdut.xinput_core.shift_m)
+ v(xdut.xinput_core.follow_p) v(xdut.xinput_core.follow_m)

.control
set num_threads=1
set wr_singlescale
option numdgt=8
ac dec 40 100k 2g
let gate = v(xdut.xinput_core.shift_p) - v(xdut.xinput_core.shift_m)
let pins = v(in) - v(sense)
let follow = v(xdut.xinput_core.follow_p) - v(xdut.xinput_core.follow_m)
let from_pins = gate / pins
let from_follower = gate / follow
let pins_re = real(from_pins)
let pins_im = imag(from_pins)
let follower_re = real(from_follower)
let follower_im = imag(from_follower)
wrdata shifter.dat pins_re pins_im follower_re follower_im
.endc
.end
