* ----------------------------------------------------------------------------
* twotone.sp    Two-tone third-order intercept at two RF levels
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2
.param flo=2.400e9 f1=2.402e9 f2=2.405e9
.param alo=0.3
* -30 and -25 dBm per tone at the pins, as at -24 and -19 dBm a fifth-order part bends the slope to 3.3
.param arf=11m

.csparam flo={flo}
.csparam f1={f1}
.csparam f2={f2}
.csparam arf={arf}

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

.include twotone_drive.inc

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

.control
* the post takes its frequencies and drive from each run's tones file
set numdgt=12

* 0.1 us to settle, then a 1 us window on a 1 MHz grid
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 10p 1.1u 0 10p
wrdata twotone_low.txt v(rfp) v(rfn) v(ifp) v(ifn)
print flo f1 f2 arf > twotone_low_tones.txt

* 5 dB up
alterparam arf = 19.6m
reset
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 10p 1.1u 0 10p
wrdata twotone_high.txt v(rfp) v(rfn) v(ifp) v(ifn)
print flo f1 f2 arf > twotone_high_tones.txt
.endc
.end
