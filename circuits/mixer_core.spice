* ----------------------------------------------------------------------------
* mixer_core.spice    Mixer core with the CMFB loop open
* ----------------------------------------------------------------------------
.include mixer_gm.spice
.include mixer_quad.spice
.include mixer_fold.spice
.include mixer_cmfb.spice
.include mixer_bias.spice

.subckt mixer_core rfp rfn lop lon ifp ifn en ibias cm_out cm_ctl vdd vss vss_rf
xgm   rfp rfn sp sn vgm vss_rf vss                          mixer_gm
xquad sp sn lop lon na nb vlo vss                           mixer_quad
xfold na nb ifp ifn cm_ctl cm_sense vbf vbc vdd vss         mixer_fold
xcmfb cm_sense vcmref cm_out vbp en vdd vss                 mixer_cmfb
xbias ibias en rfp rfn vgm vlo vbc vbf vbp vcmref vdd vss   mixer_bias
.ends mixer_core
