* ----------------------------------------------------------------------------
* iq_image.sp    I/Q pair driven at the image, 2.398 GHz
* ----------------------------------------------------------------------------
.include ../circuits/mixer_iq.spice

.param vdd=1.2
.param flo=2.400e9 frf=2.398e9
.param alo=0.3 arf=11m
.param tstart=0.1u tstop=0.35u

.include iq_supplies.inc
.include iq_drive.inc
.include iq_run.inc
.end
