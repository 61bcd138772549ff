* ----------------------------------------------------------------------------
* iq_image.sp    I/Q pair driven at the image, 2.398 GHz
* ----------------------------------------------------------------------------
.include ../circuits/mixer_iq.spice

.param vdd=1.2
.param flo=2.400e9 frf=2.398e9
.param alo=0.3 arf=11m
* half an IF period after 20 ns of settling, as in iq.sp
.param tstart=20n tstop=270n

.include iq_supplies.inc
.include iq_drive.inc
.include iq_run.inc
.end
