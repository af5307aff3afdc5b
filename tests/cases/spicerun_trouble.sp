* Divider that asks for a vector it does not have, for tests/test_spicerun.py
vin in 0 dc 3
r1 in out 10k
r2 out 0 20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata point.dat v(out)
wrdata missing.dat v(nowhere)
.endc
.end
