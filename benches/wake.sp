* ----------------------------------------------------------------------------
* wake.sp    Wake-up from EN with the LO static at balance
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2
.param ccouple=2p

.include supplies.inc

* EN rises at 0.1 us and falls again at 1.5 us, after the final window
ven enx 0 pwl(0 0 0.1u 0 0.101u {vdd} 1.5u {vdd} 1.501u 0)
ren enx en 1k

* RF and LO from buffers at ground through 2 pF a pin, the largest RF coupling
* capacitor, because the pins must charge it. An LO pin allows none, so there
* the 2 pF is only a heavier load on vlo. The capacitors hold the RF pins when
* EN falls, so the IF common-mode peak after the fall reads lower than with the
* pins DC-coupled.
vrfp rfa 0 0
vrfn rfb 0 0
rrfp rfa rfc 50
rrfn rfb rfd 50
ccrp rfc rfp {ccouple}
ccrn rfd rfn {ccouple}
vlop loa 0 0
vlon lob 0 0
rlop loa loc 50
rlon lob lod 50
cclp loc lop {ccouple}
ccln lod lon {ccouple}

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

.control
save v(ifp) v(ifn) i(vrt) v(xdut.cm)
tran 1n 1.6u 0 1n
wrdata wake_tran.txt v(ifp) v(ifn) i(vrt) v(xdut.cm)
.endc
.end
