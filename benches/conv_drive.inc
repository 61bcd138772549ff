* ----------------------------------------------------------------------------
* conv_drive.inc    RF and LO of the conversion runs, 50 ohm per side
* ----------------------------------------------------------------------------

* RF, floating, noiseless for the noise estimate
vrf rfa rfb dc 0 ac 1 sin(0 {arf} {frf})
rrfp rfa rfp 50 noisy=0
rrfn rfb rfn 50 noisy=0

* LO, floating; vlos holds the static states of the noise estimate
vlo loa lom dc 0 sin(0 {alo} {flo})
vlos lom lob dc 0
rlop loa lop 50 noisy=0
rlon lob lon 50 noisy=0
