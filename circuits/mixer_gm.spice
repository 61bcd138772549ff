* ----------------------------------------------------------------------------
* mixer_gm.spice    Pseudo-differential NMOS transconductor
* ----------------------------------------------------------------------------
.subckt mixer_gm rfp rfn sp sn vgm vss_rf vss

* transconductor pair
* sixteen 4u fingers against the one-finger bias replica; WL 36 um2 for flicker
* W is held down for overdrive, because the IF current against the cascode
* current sets the IIP3 at the cold corners
xm1 sp rfp vss_rf vss sg13_lv_nmos w=64u l=0.56u ng=16
xm2 sn rfn vss_rf vss sg13_lv_nmos w=64u l=0.56u ng=16

* pin bias, centre-tapped from vgm
* 5k loads the 100 ohm source by 1 % and settles a 2 pF coupling cap in 13 ns
xr1 vgm rfp vss rppd w=0.5u l=9u
xr2 vgm rfn vss rppd w=0.5u l=9u

.ends mixer_gm
