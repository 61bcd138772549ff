* ----------------------------------------------------------------------------
* iq_short.sp    I/Q pair image rejection at a 10 MHz test IF
* ----------------------------------------------------------------------------
.include ../circuits/mixer_iq.spice

.param vdd=1.2
.param flo=2.400e9 frf=2.410e9
.param alo=0.3 arf=11m

* one 100 ns test-IF period after 30 ns, so LO, RF and IF complete whole
* periods. The operating point holds the Q LO at its peak and the I LO at
* zero, so the two IF common modes settle apart for about 100 ns and a
* 20 MHz window at 20 ns read 0.02 dB of gain imbalance that is not there.
.param tstart=30n tstop=130n

.include iq_supplies.inc
.include iq_drive.inc
.include iq_run.inc
.end
