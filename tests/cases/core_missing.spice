* a netlist without the core (test input)
.subckt mixer_gm rfp rfn sp sn vgm vss_rf vss
X1 sp rfp vss_rf vss sg13_lv_nmos w=4u l=0.56u
.ends mixer_gm
