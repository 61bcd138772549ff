* ----------------------------------------------------------------------------
* mixer_bias.spice    Bias from one bench current, gated by EN
* ----------------------------------------------------------------------------
.subckt mixer_bias ibias en rfp rfn vgm vlo vbc vbf vbp vcmref vdd vss

* enable buffer
xmi1 enb en vdd vdd sg13_lv_pmos w=1u l=0.5u
xmi2 enb en vss vss sg13_lv_nmos w=0.5u l=0.5u
xmi3 eni enb vdd vdd sg13_lv_pmos w=1u l=0.5u
xmi4 eni enb vss vss sg13_lv_nmos w=0.5u l=0.5u

* reference diode, stays on the bench current when disabled
* L 2u for mirror accuracy against Vds
xmn0 ibias ibias vss vss sg13_lv_nmos w=8u l=2u

* NMOS sinks, 20 uA each, switched in their drains
xmn1 s1 ibias vss vss sg13_lv_nmos w=8u l=2u
xmn3 s3 ibias vss vss sg13_lv_nmos w=8u l=2u
xms1 vbp eni s1 vss sg13_lv_nmos w=4u l=0.5u
xms3 vbc eni s3 vss sg13_lv_nmos w=8u l=0.5u

* PMOS master, 20 uA, four 8u unit fingers
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=4

* PMOS sources: 60 uA to each replica stack, 20 uA to vcmref
* the stacks run at three times the master, because they slew vgm and vlo with
* their pin coupling capacitors at wake-up
xmp1 vgm vbp vdd vdd sg13_lv_pmos w=96u l=2u ng=12
xmp2 vlo vbp vdd vdd sg13_lv_pmos w=96u l=2u ng=12
xmp3 vcmref vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=4

* vgm: one Gm finger under two switch fingers, both at the core's current density
* the stack holds the replica's Vds equal to that of M1
xmrs vgm vlo xg vss sg13_lv_nmos w=16u l=0.25u ng=2
xmrg xg vgm vss vss sg13_lv_nmos w=4u l=0.56u

* vlo: two switch fingers on 5k, so sp sits near 0.3 V
xmrl vlo vlo yl vss sg13_lv_nmos w=16u l=0.25u ng=2
xrl yl vss vss rppd w=0.5u l=9.6u

* vbf: the fold sources copy a replica of the transconductor that sits on the
* RF pins, so the fold current rises with the real Gm current at wake-up and
* never ahead of it; the switch finger stacked on top matches the Vds of M1
xmrp1 xf rfp vss vss sg13_lv_nmos w=4u l=0.56u
xmrp2 xf rfn vss vss sg13_lv_nmos w=4u l=0.56u
xmrq vbf vlo xf vss sg13_lv_nmos w=32u l=0.25u ng=4
xmrf vbf vbf vdd vdd sg13_lv_pmos w=30u l=1u ng=3

* vbc: one cascode finger under 21k from vdd, so na sits 0.42 V below vdd
xra vdd nc vss rppd w=0.5u l=41.1u
xmrc vbc vbc nc vdd sg13_lv_pmos w=8u l=0.2u

* vcmref: ten RL units at 20 uA give 0.35 V and track the loads
xrc1 vcmref  r1 vss rppd w=2u l=13.3u
xrc2 r1 r2 vss rppd w=2u l=13.3u
xrc3 r2 r3 vss rppd w=2u l=13.3u
xrc4 r3 r4 vss rppd w=2u l=13.3u
xrc5 r4 r5 vss rppd w=2u l=13.3u
xrc6 r5 r6 vss rppd w=2u l=13.3u
xrc7 r6 r7 vss rppd w=2u l=13.3u
xrc8 r7 r8 vss rppd w=2u l=13.3u
xrc9 r8 r9 vss rppd w=2u l=13.3u
xrc10 r9 vss vss rppd w=2u l=13.3u

* power-down switches
* vbc is left to float up through its replica, because a pull-down would draw
* current from vdd through the 21k
* xmd2 must turn the fold sources off before the transconductor current falls,
* within about 5 ns where two mixers share the RF pins. At 8u and minimum L it
* lifts the 5 pF on vbf in about 3 ns, so the IF common mode falls at once.
xmd1 vbp eni vdd vdd sg13_lv_pmos w=2u l=0.5u
xmd2 vbf eni vdd vdd sg13_lv_pmos w=8u l=0.13u
xmd3 vgm enb vss vss sg13_lv_nmos w=2u l=0.5u
xmd4 vlo enb vss vss sg13_lv_nmos w=2u l=0.5u

* decoupling
* vbc needs 2 pF, because the cascode gates otherwise follow the common mode at
* na and add 10 degrees of phase to the CMFB loop
* vgm must not outrun vlo at wake-up: the replica's switch finger sits on vlo,
* so while vlo lags, vgm overshoots and with it the Gm current. In the I/Q pair
* each vgm line charges only half of the shared RF pins, so xmcg takes most of
* the band and xmcl the rest; vlo reaches both LO pins alike, and the smaller
* xmcl left the noise at tt unchanged (8.6998 nV/rtHz)
xmcg vss vgm vss vss sg13_lv_nmos w=10u l=20u
xmcl vss vlo vss vss sg13_lv_nmos w=10u l=6u
xmcc vdd vbc vdd vdd sg13_lv_pmos w=14u l=14u ng=2
xmcf vdd vbf vdd vdd sg13_lv_pmos w=10u l=10u
.ends mixer_bias
