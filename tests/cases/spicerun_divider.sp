* Divider of 10 kohm over 20 kohm with 1 nF at its output, for tests/test_spicerun.py
vin in 0 dc 0 ac 1
r1 in out 10k
r2 out 0 20k
c1 out 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

dc vin 0 3 0.5
wrdata sweep.dat v(out) i(vin)

ac lin 3 1k 3k
wrdata response.dat v(out)

* the response again, over a scale of our own
let step = real(frequency) / 1k
setscale step
wrdata scaled.dat v(out)
.endc
.end
