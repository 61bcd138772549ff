* ----------------------------------------------------------------------------
* pd.sp    Supply current with EN low
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2

.include supplies.inc
ven enx 0 0
ren enx en 1k

* RF and LO idle
.param lo_static=0
.include static_drive.inc

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

* ibias is fed from its own source, so vdd carries no bench bias
.control
save i(vdd)
tran 2n 2u 0 2n
meas tran i_vdd avg i(vdd) from=1u to=2u
let i_pd_ua = -1e6 * i_vdd
print i_pd_ua
.endc
.end
