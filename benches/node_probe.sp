* ----------------------------------------------------------------------------
* node_probe.sp    Node-S loss at sp against current probes
* ----------------------------------------------------------------------------
.include ../circuits/mixer_core.spice

.param vdd=1.2
.param flo=2.400e9 frf=2.402e9 alo=0.3 arf=11m
.param tstart=0.1u tstop=0.6u

.csparam flo={flo}
.csparam frf={frf}
.csparam arf={arf}
.csparam tstart={tstart}
.csparam tstop={tstop}

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

* mixer_core with 0 V probes at the transconductor and quad drains
.subckt mixer_probed rfp rfn lop lon ifp ifn en ibias vdd vss vss_rf
xgm   rfp rfn gp gn vgm vss_rf vss                          mixer_gm
vgp gp sp 0
vgn gn sn 0
xquad sp sn lop lon qa qb vlo vss                           mixer_quad
vqa qa na 0
vqb qb nb 0
xfold na nb ifp ifn cm cm_sense vbf vbc vdd vss             mixer_fold
xcmfb cm_sense vcmref cm vbp en vdd vss                     mixer_cmfb
xbias ibias en rfp rfn vgm vlo vbc vbf vbp vcmref vdd vss   mixer_bias
.ends mixer_probed

* RF with an AC part; the LO's DC value holds it steered for the AC runs
vrf rfa rfb dc 0 ac 1 sin(0 {arf} {frf})
rrfp rfa rfp 50
rrfn rfb rfn 50
vlo loa lob dc {alo} sin(0 {alo} {flo})
rlop loa lop 50
rlon lob lon 50

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer_probed

.control
* the post takes its frequencies, drive and window from here
set numdgt=12
print flo frf arf tstart tstop > node_probe_tones.txt
let fif = abs(frf - flo)

* node-S loss as the model fits read it, at sp, and by the probes
ac lin 1 $&fif $&fif
let sp_if = abs(v(xdut.sp) / v(rfp, rfn))
let quad_if = abs((i(v.xdut.vqa) - i(v.xdut.vqb)) / (i(v.xdut.vgp) - i(v.xdut.vgn)))
set low = "$&sp_if $&quad_if"
ac lin 1 $&frf $&frf
let sp_rf = abs(v(xdut.sp) / v(rfp, rfn))
let quad_rf = abs((i(v.xdut.vqa) - i(v.xdut.vqb)) / (i(v.xdut.vgp) - i(v.xdut.vgn)))
echo "$low $&sp_rf $&quad_rf" > node_probe_ac.txt

* LO running: the quad's IF current against the transconductor's RF current
save v(rfp) v(rfn) i(v.xdut.vgp) i(v.xdut.vgn) i(v.xdut.vqa) i(v.xdut.vqb)
tran 10p $&tstop 0 10p
wrdata node_probe_tran.txt v(rfp) v(rfn) i(v.xdut.vgp) i(v.xdut.vgn) i(v.xdut.vqa) i(v.xdut.vqb)
.endc
.end
