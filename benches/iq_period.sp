* ----------------------------------------------------------------------------
* iq_period.sp    I/Q pair at 2 MHz IF over a whole IF period
* ----------------------------------------------------------------------------
.include ../circuits/mixer_iq.spice

.param vdd=1.2
.param flo=2.400e9 frf=2.402e9
.param alo=0.3 arf=11m

* review run: one whole IF period after 20 ns of settling, as in iq.sp
.param tstart=20n tstop=520n

.include iq_supplies.inc
.include iq_drive.inc
.include iq_run.inc
.end
