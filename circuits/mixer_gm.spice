* ----------------------------------------------------------------------------
* mixer_gm.spice    Pseudo-differential NMOS transconductor
* ----------------------------------------------------------------------------
.subckt mixer_gm rfp rfn sp sn vgm vss_rf vss

* transconductor pair
* sixteen 7u fingers against the one-finger bias replica; WL 63 um2 for flicker
* fingers stay at 10u or less, where the kit's model holds its width scaling
xm1 sp rfp vss_rf vss sg13_lv_nmos w=112u l=0.56u ng=16
xm2 sn rfn vss_rf vss sg13_lv_nmos w=112u l=0.56u ng=16

* pin bias, centre-tapped from vgm
* 5k loads the 100 ohm source by 1 % and settles a 2 pF coupling cap in 13 ns
xr1 vgm rfp vss rppd w=0.5u l=9u
xr2 vgm rfn vss rppd w=0.5u l=9u

* wire loads
xc1 rfp vss cparasitic c=5f
xc2 rfn vss cparasitic c=5f
xc3 sp  vss cparasitic c=5f
xc4 sn  vss cparasitic c=5f
.ends mixer_gm
