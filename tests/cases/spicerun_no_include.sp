* Divider whose include file is missing, for tests/test_spicerun.py
.include spicerun_nowhere.spice
vin in 0 dc 3
r1 in out 10k
r2 out 0 20k
.end
