* ----------------------------------------------------------------------------
* noise_parts.sp    Output noise at 2 MHz by device, steered and balanced
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2
.param alo=0.3
.csparam alo={alo}

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

* RF and LO as in conv, sources noiseless
vrf rfa rfb dc 0 ac 1
rrfp rfa rfp 50 noisy=0
rrfn rfb rfn 50 noisy=0
vlo loa lob dc 0
rlop loa lop 50 noisy=0
rlon lob lon 50 noisy=0

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

.control
alter vlo dc = $&alo
noise v(ifp, ifn) vrf lin 1 2meg 2meg 1
print all > noise_steered.txt
alter vlo dc = 0
noise v(ifp, ifn) vrf lin 1 2meg 2meg 1
print all > noise_balanced.txt
.endc
.end
