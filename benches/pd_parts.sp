* ----------------------------------------------------------------------------
* pd_parts.sp    Power-down current from vdd by device
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2

.include supplies.inc
ven enx 0 0
ren enx en 1k

* RF and LO idle
.param lo_static=0
.include static_drive.inc

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

* every device with a terminal on vdd, as pd.sp runs them
.control
save i(vdd)
save @n.xdut.xcore.xfold.xmf1.nsg13_lv_pmos[ise] @n.xdut.xcore.xfold.xmf1.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xfold.xmf2.nsg13_lv_pmos[ise] @n.xdut.xcore.xfold.xmf2.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xfold.xmc1.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xfold.xmc2.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xcmfb.xm5.nsg13_lv_pmos[ise] @n.xdut.xcore.xcmfb.xm5.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xcmfb.xmcc.nsg13_lv_pmos[ige]
save @n.xdut.xcore.xcmfb.xmi1.nsg13_lv_pmos[ise] @n.xdut.xcore.xcmfb.xmi1.nsg13_lv_pmos[ibe]
save @d.xdut.xcore.xcmfb.xdant.d1[id] @d.xdut.xcore.xcmfb.xdant.d2[id] @d.xdut.xcore.xcmfb.xdant.d3[id]
save @n.xdut.xcore.xbias.xmi1.nsg13_lv_pmos[ise] @n.xdut.xcore.xbias.xmi1.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xbias.xmi3.nsg13_lv_pmos[ise] @n.xdut.xcore.xbias.xmi3.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xbias.xmp0.nsg13_lv_pmos[ise] @n.xdut.xcore.xbias.xmp0.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xbias.xmp1.nsg13_lv_pmos[ise] @n.xdut.xcore.xbias.xmp1.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[ise] @n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xbias.xmp3.nsg13_lv_pmos[ise] @n.xdut.xcore.xbias.xmp3.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xbias.xmrf.nsg13_lv_pmos[ise] @n.xdut.xcore.xbias.xmrf.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xbias.xmrc.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xbias.xra.nr1[ibody]
save @n.xdut.xcore.xbias.xmd1.nsg13_lv_pmos[ise] @n.xdut.xcore.xbias.xmd1.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xbias.xmd2.nsg13_lv_pmos[ise] @n.xdut.xcore.xbias.xmd2.nsg13_lv_pmos[ibe]
save @n.xdut.xcore.xbias.xmcc.nsg13_lv_pmos[ige]
save @n.xdut.xcore.xbias.xmcf.nsg13_lv_pmos[ige]
tran 2n 2u 0 2n

* current drawn from vdd
* PSP gives a PMOS its terminal currents with the signs of an NMOS, so the
* current into a source or well on vdd is the negated ise or ibe. Where
* drain, source and well all sit on vdd, the gate current ige is what vdd
* supplies.
let total = -i(vdd)
let fold_xmf1 = -(@n.xdut.xcore.xfold.xmf1.nsg13_lv_pmos[ise] + @n.xdut.xcore.xfold.xmf1.nsg13_lv_pmos[ibe])
let fold_xmf2 = -(@n.xdut.xcore.xfold.xmf2.nsg13_lv_pmos[ise] + @n.xdut.xcore.xfold.xmf2.nsg13_lv_pmos[ibe])
let fold_xmc1 = -(@n.xdut.xcore.xfold.xmc1.nsg13_lv_pmos[ibe])
let fold_xmc2 = -(@n.xdut.xcore.xfold.xmc2.nsg13_lv_pmos[ibe])
let cmfb_xm5 = -(@n.xdut.xcore.xcmfb.xm5.nsg13_lv_pmos[ise] + @n.xdut.xcore.xcmfb.xm5.nsg13_lv_pmos[ibe])
let cmfb_xmcc = @n.xdut.xcore.xcmfb.xmcc.nsg13_lv_pmos[ige]
let cmfb_xmi1 = -(@n.xdut.xcore.xcmfb.xmi1.nsg13_lv_pmos[ise] + @n.xdut.xcore.xcmfb.xmi1.nsg13_lv_pmos[ibe])
let cmfb_xdant = -(@d.xdut.xcore.xcmfb.xdant.d1[id] + @d.xdut.xcore.xcmfb.xdant.d2[id] + @d.xdut.xcore.xcmfb.xdant.d3[id])
let bias_xmi1 = -(@n.xdut.xcore.xbias.xmi1.nsg13_lv_pmos[ise] + @n.xdut.xcore.xbias.xmi1.nsg13_lv_pmos[ibe])
let bias_xmi3 = -(@n.xdut.xcore.xbias.xmi3.nsg13_lv_pmos[ise] + @n.xdut.xcore.xbias.xmi3.nsg13_lv_pmos[ibe])
let bias_xmp0 = -(@n.xdut.xcore.xbias.xmp0.nsg13_lv_pmos[ise] + @n.xdut.xcore.xbias.xmp0.nsg13_lv_pmos[ibe])
let bias_xmp1 = -(@n.xdut.xcore.xbias.xmp1.nsg13_lv_pmos[ise] + @n.xdut.xcore.xbias.xmp1.nsg13_lv_pmos[ibe])
let bias_xmp2 = -(@n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[ise] + @n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[ibe])
let bias_xmp3 = -(@n.xdut.xcore.xbias.xmp3.nsg13_lv_pmos[ise] + @n.xdut.xcore.xbias.xmp3.nsg13_lv_pmos[ibe])
let bias_xmrf = -(@n.xdut.xcore.xbias.xmrf.nsg13_lv_pmos[ise] + @n.xdut.xcore.xbias.xmrf.nsg13_lv_pmos[ibe])
let bias_xmrc = -(@n.xdut.xcore.xbias.xmrc.nsg13_lv_pmos[ibe])
let bias_xra = -(@n.xdut.xcore.xbias.xra.nr1[ibody])
let bias_xmd1 = -(@n.xdut.xcore.xbias.xmd1.nsg13_lv_pmos[ise] + @n.xdut.xcore.xbias.xmd1.nsg13_lv_pmos[ibe])
let bias_xmd2 = -(@n.xdut.xcore.xbias.xmd2.nsg13_lv_pmos[ise] + @n.xdut.xcore.xbias.xmd2.nsg13_lv_pmos[ibe])
let bias_xmcc = @n.xdut.xcore.xbias.xmcc.nsg13_lv_pmos[ige]
let bias_xmcf = @n.xdut.xcore.xbias.xmcf.nsg13_lv_pmos[ige]

set wr_singlescale
set wr_vecnames
wrdata pd_parts.txt total fold_xmf1 fold_xmf2 fold_xmc1 fold_xmc2 cmfb_xm5 cmfb_xmcc cmfb_xmi1 cmfb_xdant bias_xmi1 bias_xmi3 bias_xmp0 bias_xmp1 bias_xmp2 bias_xmp3 bias_xmrf bias_xmrc bias_xra bias_xmd1 bias_xmd2 bias_xmcc bias_xmcf
.endc
.end
