* ----------------------------------------------------------------------------
* cmfb.sp    Common-mode loop gain through a probe at cm_out
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

* RF idle, LO static at balance
.param lo_static=0
.include static_drive.inc

* loop probe, closed at DC
vprobe cm_ctl cm_out dc 0 ac 1

xdut rfp rfn lop lon ifp ifn en ibias cm_out cm_ctl vdd 0 vss_rf mixer_core

.control
ac dec 40 10k 1g
let loop = -v(cm_out) / v(cm_ctl)
let mag = abs(loop)
meas ac ugb when mag=1 fall=1
let ugb_mhz = ugb / 1e6
let phase_deg = 180 * cph(loop) / pi
wrdata cmfb_loop.txt mag phase_deg
meas ac phase_ugb find phase_deg at=ugb
let pm_deg = 180 + phase_ugb
print ugb_mhz pm_deg
let dc_gain_db = db(mag[0])
print dc_gain_db
.endc
.end
