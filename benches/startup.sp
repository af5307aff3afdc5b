* Clutchbuffer reference start-up from a 100 us supply ramp into its next stage's diodes

xcontrol en pd active active_b ref_on ref_on_b vdd 0 control
xreference ref_on ref_on_b trim3 trim2 trim1 trim0 ibn_core ibp_core ibn_sum ibp_sum ib_ab vdd 0 reference

* supply ramp, then held
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vdd 10
* trim code 8 (1000), the untrimmed middle code, through 1 kohm each
rtrim3 vdd trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* EN follows the supply, PD tied low
ren vdd en 1k
rpd pd 0 1k

* receiving diodes, each a block's bias input
vsense ibn_core ibn_core_load 0
xload_core ibn_core_load ibn_core_load 0 0 sg13_hv_nmos w=16u l=2u ng=4
xload_sum ibn_sum ibn_sum 0 0 sg13_hv_nmos w=16u l=2u ng=4
xload_ab ib_ab ib_ab 0 0 sg13_hv_nmos w=16u l=2u ng=4
xload_pcore ibp_core ibp_core vdd vdd sg13_hv_pmos w=32u l=2u ng=4
xload_psum ibp_sum ibp_sum vdd vdd sg13_hv_pmos w=32u l=2u ng=4

* bias line wiring
cw_ibn_core ibn_core 0 15f
cw_ibp_core ibp_core 0 15f
cw_ibn_sum ibn_sum 0 20f
cw_ibp_sum ibp_sum 0 20f
cw_ib_ab ib_ab 0 20f
cw_ref_on ref_on 0 10f
cw_ref_on_b ref_on_b 0 10f

.save i(vsense) i(vsupply) v(vdd) v(ibn_core) v(ibp_core)

.control
set num_threads=1
tran 20n 150u
meas tran iref avg i(vsense) from=130u to=150u
meas tran isupply avg i(vsupply) from=130u to=150u
let iref_ua = iref * 1e6
let isupply_ua = -isupply * 1e6
echo "iref_ua = $&iref_ua"
echo "isupply_ua = $&isupply_ua"
.endc
.end
