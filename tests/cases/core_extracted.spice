* mixer_core, extracted by Magic (abridged test input)
.subckt mixer_core rfp rfn lop lon ifp ifn en ibias cm_out cm_ctl vdd vss vss_rf
X0 na vbf vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X1 sp rfp vss_rf vss sg13_lv_nmos ad=0.9p pd=4.38u as=0.9p ps=4.38u w=4u l=0.56u
.ends mixer_core
