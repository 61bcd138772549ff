* ----------------------------------------------------------------------------
* iq_run.inc    I/Q pair transient, shared by the iq and iq_short benches
* ----------------------------------------------------------------------------
.csparam flo={flo}
.csparam frf={frf}
.csparam arf={arf}
.csparam tstart={tstart}
.csparam tstop={tstop}

ven enx 0 {vdd}
ren enx en 1k

xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn en ibias_i ibias_q vdd 0 vss_rf mixer_iq

.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd)
tran 10p $&tstop 0 10p
wrdata iq_tran.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd)

* the post takes its frequencies and window from here
set numdgt=12
print flo frf arf tstart tstop > iq_tones.txt
.endc
