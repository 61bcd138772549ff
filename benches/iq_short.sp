* ----------------------------------------------------------------------------
* iq_short.sp    I/Q pair image rejection at a 20 MHz test IF
* ----------------------------------------------------------------------------
.include ../circuits/mixer_iq.spice

.param vdd=1.2
.param flo=2.400e9 frf=2.420e9
.param alo=0.3 arf=11m

* one 50 ns test-IF period after 20 ns, so LO, RF and IF complete whole periods
.param tstart=20n tstop=70n

.include iq_supplies.inc
.include iq_drive.inc
.include iq_run.inc
.end
