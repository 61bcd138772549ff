* ----------------------------------------------------------------------------
* wake_iq.sp    Wake-up of the I/Q pair from EN, LO static at balance
* ----------------------------------------------------------------------------
.include ../circuits/mixer_iq.spice

.param vdd=1.2
.param ccouple=2p

.include iq_supplies.inc

* EN rises at 0.1 us and falls again at 1.5 us, after the final window
ven enx 0 pwl(0 0 0.1u 0 0.101u {vdd} 1.5u {vdd} 1.501u 0)
ren enx en 1k

* every RF and LO pin through 2 pF, the largest RF coupling capacitor
vrfp rfa 0 0
vrfn rfb 0 0
rrfp rfa rfc 50
rrfn rfb rfd 50
ccrp rfc rfp {ccouple}
ccrn rfd rfn {ccouple}
vloi loi 0 0
rloip loi loic 50
rloin loi loid 50
cclip loic loip {ccouple}
cclin loid loin {ccouple}
vloq loq 0 0
rloqp loq loqc 50
rloqn loq loqd 50
cclqp loqc loqp {ccouple}
cclqn loqd loqn {ccouple}

xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn en ibias_i ibias_q vdd 0 vss_rf mixer_iq

.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) i(vrt)
tran 1n 1.6u 0 1n
wrdata wake_iq_tran.txt v(ifip) v(ifin) v(ifqp) v(ifqn) i(vrt)
.endc
.end
