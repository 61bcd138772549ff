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
* after 50 ns the offset is within 0.04 mV of its mean over 0.1 to 0.2 us
* (8 samples at tt), so 120 LO periods are averaged from there
tran 10p 0.1u 0 10p
let vdiff = v(ifp) - v(ifn)
meas tran vos avg vdiff from=0.05u to=0.1u
let vos_mv = 1e3 * vos
print vos_mv
.endc
.end
