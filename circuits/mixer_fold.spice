* ----------------------------------------------------------------------------
* mixer_fold.spice    Folding sources, PMOS cascodes and IF loads
* ----------------------------------------------------------------------------
.subckt mixer_fold na nb ifp ifn cm_ctl cm_sense vbf vbc vdd vss

* folding sources, 1.24 mA each
* 31 fingers of 10u against the three-finger replica, so the fold current is
* 1.29 times the Gm current; WL 310 um2 for flicker
xmf1 na vbf vdd vdd sg13_lv_pmos w=310u l=1u ng=31
xmf2 nb vbf vdd vdd sg13_lv_pmos w=310u l=1u ng=31

* cascodes, 0.2 mA each
* ten 8u fingers against the one-finger replica, weak inversion for headroom
xmc1 ifp vbc na vdd sg13_lv_pmos w=80u l=0.2u ng=10
xmc2 ifn vbc nb vdd sg13_lv_pmos w=80u l=0.2u ng=10

* trim sinks, 80 uA each
* five times the OTA load device, so cm_ctl sits near the OTA's own diode level
xmt1 na cm_ctl vss vss sg13_lv_nmos w=10u l=1u ng=2
xmt2 nb cm_ctl vss vss sg13_lv_nmos w=10u l=1u ng=2

* loads, 1.75k; the vcmref reference is ten of these in series
xrl1 ifp vss vss rppd w=2u l=13.3u
xrl2 ifn vss vss rppd w=2u l=13.3u

* common-mode sense, 30k each
xrs1 ifp cm_sense vss rppd w=0.5u l=59u
xrs2 ifn cm_sense vss rppd w=0.5u l=59u

.ends mixer_fold
