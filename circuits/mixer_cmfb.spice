* ----------------------------------------------------------------------------
* mixer_cmfb.spice    Five-transistor common-mode OTA
* ----------------------------------------------------------------------------
.subckt mixer_cmfb cm_sense vcmref cm_out vbp en vdd vss

* tail, 40 uA from vbp
xm5 tail vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=8

* PMOS input pair in its own well, weak inversion for a 0.35 V input at 1.08 V
xm1 dl cm_sense tail tail sg13_lv_pmos w=20u l=0.5u ng=4
xm2 cm_out vcmref tail tail sg13_lv_pmos w=20u l=0.5u ng=4

* NMOS mirror, one fifth of the trim sinks
xm3 dl dl vss vss sg13_lv_nmos w=2u l=1u ng=1
xm4 cm_out dl vss vss sg13_lv_nmos w=2u l=1u ng=1

* compensation, MOS capacitor on cm_out
* PMOS to vdd, inverted at the 0.5 V operating level where an NMOS would sit near threshold
xmcc vdd cm_out vdd vdd sg13_lv_pmos w=30u l=10u ng=3

* parking while disabled
* cm_out is held at vss, so the trim sinks draw nothing in power-down
xmi1 enb en vdd vdd sg13_lv_pmos w=1u l=0.5u
xmi2 enb en vss vss sg13_lv_nmos w=0.5u l=0.5u
xmp cm_out enb vss vss sg13_lv_nmos w=1u l=0.5u

* antenna protection of en, which reaches only gates through Metal4 and Metal5
* 0.78 by 0.78 um, the model's own size, above the 0.16 um2 minimum of Ant.g
* reverse-biased to vdd, because a dantenna to vss (0.7 us transit time in its
* model) stalls ngspice's transient at the en edge
xdant en vdd dpantenna w=0.78u l=0.78u
.ends mixer_cmfb
