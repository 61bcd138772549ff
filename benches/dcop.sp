* ----------------------------------------------------------------------------
* dcop.sp    Operating point of the mixer, LO at balance
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

* RF idle, LO static at balance
.param lo_static=0
.include static_drive.inc

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

.control
op
let i_gm_ua = 1e6 * @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids]
let i_fold_ua = 1e6 * @n.xdut.xcore.xfold.xmf1.nsg13_lv_pmos[ids]
let i_cascode_ua = 1e6 * @n.xdut.xcore.xfold.xmc1.nsg13_lv_pmos[ids]
let i_trim_ua = 1e6 * @n.xdut.xcore.xfold.xmt1.nsg13_lv_nmos[ids]
let ota_tail_ua = 1e6 * @n.xdut.xcore.xcmfb.xm5.nsg13_lv_pmos[ids]
let gm_ms = 1e3 * @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[gm]
let v_sp = v(xdut.xcore.sp)
let v_na = v(xdut.xcore.na)
let v_if_cm = v(xdut.xcore.cm_sense)
let v_vgm = v(xdut.xcore.vgm)
let v_vlo = v(xdut.xcore.vlo)
let v_vbc = v(xdut.xcore.vbc)
let v_vcmref = v(xdut.xcore.vcmref)
let v_cm_ctl = v(xdut.cm)
let i_vdd_ma = -1e3 * i(vdd)
print i_gm_ua i_fold_ua i_cascode_ua i_trim_ua ota_tail_ua gm_ms
print v_sp v_na v_if_cm v_vgm v_vlo v_vbc v_vcmref v_cm_ctl i_vdd_ma

* fold headroom
* PSP gives a PMOS its Vsd, Vsg and |Vth| as positive vds, vgs and vth; vth
* holds the body and drain bias of the operating point
let vsd_mf = @n.xdut.xcore.xfold.xmf1.nsg13_lv_pmos[vds]
let vsg_mf = @n.xdut.xcore.xfold.xmf1.nsg13_lv_pmos[vgs]
let vth_mf = @n.xdut.xcore.xfold.xmf1.nsg13_lv_pmos[vth]
let veff_mf = vsg_mf - vth_mf
let vdss_mf = @n.xdut.xcore.xfold.xmf1.nsg13_lv_pmos[vdss]
let fold_margin = vsd_mf - veff_mf - 0.1
let vds_m1 = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vds]
print vsd_mf vsg_mf vth_mf veff_mf vdss_mf fold_margin vds_m1
.endc
.end
