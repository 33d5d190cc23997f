* VASHI release bench: 10 mA to the 50 uA minimum load

* ==============================================================================
* release.sp  release from full load to the minimum load
* ==============================================================================

.param ten = 500n
.include ldo_rig.inc

* test load off
vlon lonsrc 0 0
rlon lonsrc load_on 50

* 0.5 mA, 10 mA from 6 us, released to 50 uA at 7.5 us
viset iset 0 pwl(0 0.5m 6u 0.5m 6.01u 10m 7.5u 10m 7.51u 50u)
bload vout 0 i = v(iset) * min(1, max(v(vout), 0) / 0.2)

.control
set num_threads=1
save vout iset xdut.vref_lo xdut.vref_hi
tran 0.5n 11u 0 2n
let vref_lo = v(xdut.vref_lo)
let vref_hi = v(xdut.vref_hi)
let iload   = v(iset)
set wr_singlescale
set wr_vecnames
wrdata release.dat vout vref_lo vref_hi iload
.endc

.end
