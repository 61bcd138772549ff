* ----------------------------------------------------------------------------
* offset_windows.sp    Offset bench means over shorter windows, review
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2
.param flo=2.400e9 alo=0.3

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

* RF idle, LO running, as in offset.sp
vrf rfa rfb 0
rrfp rfa rfp 50
rrfn rfb rfn 50
vlo loa lob dc 0 sin(0 {alo} {flo})
rlop loa lop 50
rlon lob lon 50

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

.control
save v(ifp) v(ifn)
tran 10p 0.1u 0 10p
let vdiff = v(ifp) - v(ifn)

* vos_FROM_TO_mv is the mean over FROM to TO ns, and every edge falls on a
* whole LO period (12 periods in 5 ns)
meas tran vos_20_40 avg vdiff from=20n to=40n
meas tran vos_20_50 avg vdiff from=20n to=50n
meas tran vos_25_50 avg vdiff from=25n to=50n
meas tran vos_30_50 avg vdiff from=30n to=50n
meas tran vos_20_60 avg vdiff from=20n to=60n
meas tran vos_30_60 avg vdiff from=30n to=60n
meas tran vos_40_60 avg vdiff from=40n to=60n
meas tran vos_30_70 avg vdiff from=30n to=70n
meas tran vos_35_70 avg vdiff from=35n to=70n
meas tran vos_40_70 avg vdiff from=40n to=70n
meas tran vos_40_80 avg vdiff from=40n to=80n
meas tran vos_50_80 avg vdiff from=50n to=80n
meas tran vos_50_100 avg vdiff from=50n to=100n

let vos_20_40_mv = 1e3 * vos_20_40
let vos_20_50_mv = 1e3 * vos_20_50
let vos_25_50_mv = 1e3 * vos_25_50
let vos_30_50_mv = 1e3 * vos_30_50
let vos_20_60_mv = 1e3 * vos_20_60
let vos_30_60_mv = 1e3 * vos_30_60
let vos_40_60_mv = 1e3 * vos_40_60
let vos_30_70_mv = 1e3 * vos_30_70
let vos_35_70_mv = 1e3 * vos_35_70
let vos_40_70_mv = 1e3 * vos_40_70
let vos_40_80_mv = 1e3 * vos_40_80
let vos_50_80_mv = 1e3 * vos_50_80
let vos_50_100_mv = 1e3 * vos_50_100
print vos_20_40_mv vos_20_50_mv vos_25_50_mv vos_30_50_mv vos_20_60_mv vos_30_60_mv vos_40_60_mv vos_30_70_mv vos_35_70_mv vos_40_70_mv vos_40_80_mv vos_50_80_mv vos_50_100_mv
.endc
.end
