* ----------------------------------------------------------------------------
* pd_iq.sp    Supply current of the I/Q pair with EN low
* ----------------------------------------------------------------------------
.include ../circuits/mixer_iq.spice

.param vdd=1.2

.include iq_supplies.inc
ven enx 0 0
ren enx en 1k

* RF and both LO pairs idle
vrf rfa rfb 0
rrfp rfa rfp 50
rrfn rfb rfn 50
vloi loia loib 0
rloip loia loip 50
rloin loib loin 50
vloq loqa loqb 0
rloqp loqa loqp 50
rloqn loqb loqn 50

xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn en ibias_i ibias_q vdd 0 vss_rf mixer_iq

* both bench currents come from their own sources, so vdd carries neither
.control
save i(vdd)
tran 2n 2u 0 2n
meas tran i_vdd avg i(vdd) from=1u to=2u
let i_pd_ua = -1e6 * i_vdd
print i_pd_ua
.endc
.end
