* VASHI model bench: test load current and edges

* ==============================================================================
* test_load.sp  test_load current against output and its switching edges
* ==============================================================================

vsup     vin 0 {vdd}

* DC load on a swept output
vlon_dc  lon_dc 0 {vdd}
xdc      lon_dc out_dc vin 0 test_load
vout_dc  out_dc 0 1.2

* edges into a held 1.2 V output
vlon     lon_src 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0)
rlon     lon_src lon 50
clon     lon 0 20f
xtr      lon out_tr vin 0 test_load
vout_tr  out_tr 0 1.2

.control
set num_threads=1
dc vout_dc 0 1.6 5m
let iload = -i(vout_dc)
set wr_singlescale
set wr_vecnames
wrdata test_load_dc.dat iload
tran 0.05n 220n 0 0.1n
let ilon  = -i(vout_tr)
let lon_v = v(lon)
wrdata test_load_edge.dat ilon lon_v
.endc

.end
