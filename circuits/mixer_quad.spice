* ----------------------------------------------------------------------------
* mixer_quad.spice    NMOS switching quad with LO pin bias
* ----------------------------------------------------------------------------
.subckt mixer_quad sp sn lop lon na nb vlo vss

* switches, MS1/MS4 on lop, MS2/MS3 on lon
* sixteen 8u fingers, 32 um2 for offset and flicker
xms1 na lop sp vss sg13_lv_nmos w=128u l=0.25u ng=16
xms2 nb lon sp vss sg13_lv_nmos w=128u l=0.25u ng=16
xms3 na lon sn vss sg13_lv_nmos w=128u l=0.25u ng=16
xms4 nb lop sn vss sg13_lv_nmos w=128u l=0.25u ng=16

* pin bias, centre-tapped from vlo
xr1 vlo lop vss rppd w=0.5u l=9u
xr2 vlo lon vss rppd w=0.5u l=9u

.ends mixer_quad
