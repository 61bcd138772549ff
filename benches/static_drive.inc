* ----------------------------------------------------------------------------
* static_drive.inc    RF idle and LO held static, 50 ohm per side
* ----------------------------------------------------------------------------
vrf rfa rfb 0
rrfp rfa rfp 50
rrfn rfb rfn 50
vlo loa lob {lo_static}
rlop loa lop 50
rlon lob lon 50
