* ----------------------------------------------------------------------------
* offset.sp    Differential IF offset with the LO running
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2
.param flo=2.400e9 alo=0.3

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

* RF idle, LO running
vrf rfa rfb 0
rrfp rfa rfp 50
rrfn rfb rfn 50
vlo loa lob dc 0 sin(0 {alo} {flo})
rlop loa lop 50
rlon lob lon 50

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

.control
save v(ifp) v(ifn)
* 40 to 60 ns reads within 0.032 mV of 50 to 100 ns, sigma 6.604 against 6.602 mV
* (offset_windows at a 10 ps cap, 8 samples, tt), and the 20 ps cap here within
* 0.068 mV of the 10 ps cap, sigma 6.623 mV, for about 40 % less CPU time
tran 20p 60n 0 20p
let vdiff = v(ifp) - v(ifn)
meas tran vos avg vdiff from=40n to=60n
let vos_mv = 1e3 * vos
print vos_mv
.endc
.end
