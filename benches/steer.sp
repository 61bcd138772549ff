* ----------------------------------------------------------------------------
* steer.sp    Share of each Gm current in its switch, LO steered
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2
.param alo=0.3

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

* RF idle, LO static at its positive peak
.param lo_static={alo}
.include static_drive.inc

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

* lop high: MS1 carries M1's current, MS4 carries M2's
.control
op
let share_p = @n.xdut.xcore.xquad.xms1.nsg13_lv_nmos[ids] / @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids]
let share_n = @n.xdut.xcore.xquad.xms4.nsg13_lv_nmos[ids] / @n.xdut.xcore.xgm.xm2.nsg13_lv_nmos[ids]
let steer_p_pct = 100 * share_p
let steer_n_pct = 100 * share_n
print steer_p_pct steer_n_pct
.endc
.end
