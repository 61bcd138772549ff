* mixer_core, schematic copy (abridged test input)
.subckt mixer_core rfp rfn lop lon ifp ifn en ibias cm_out cm_ctl vdd vss vss_rf
xgm   rfp rfn sp sn vgm vss_rf vss                          mixer_gm
xquad sp sn lop lon na nb vlo vss                           mixer_quad
.ends mixer_core
