* ----------------------------------------------------------------------------
* lo_sweep.sp    Conversion gain against LO amplitude
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2
.param flo=2.400e9 frf=2.402e9
.param alo=0.3 arf=11m
.param tstart=0.1u tstop=0.6u

.csparam flo={flo}
.csparam frf={frf}
.csparam arf={arf}
.csparam tstart={tstart}
.csparam tstop={tstop}

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

.include conv_drive.inc

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

.control
* the post takes its frequencies, drive and window from here
set numdgt=12
print flo frf arf tstart tstop > lo_sweep_tones.txt

* differential LO peak at the source
foreach amplitude 0.1 0.15 0.2 0.25 0.3 0.4 0.5
  alterparam alo = $amplitude
  reset
  save v(ifp) v(ifn) v(rfp) v(rfn)
  tran 10p $&tstop 0 10p
  wrdata lo_sweep_$amplitude v(ifp) v(ifn) v(rfp) v(rfn)
end
.endc
.end
