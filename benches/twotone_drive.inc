* ----------------------------------------------------------------------------
* twotone_drive.inc    Two RF tones and the LO, 50 ohm per side
* ----------------------------------------------------------------------------

* RF, both tones from one floating source
vrf1 rfa rfm dc 0 sin(0 {arf} {f1})
vrf2 rfm rfb dc 0 sin(0 {arf} {f2})
rrfp rfa rfp 50
rrfn rfb rfn 50

* LO, floating
vlo loa lob dc 0 sin(0 {alo} {flo})
rlop loa lop 50
rlon lob lon 50
