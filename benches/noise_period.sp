* ----------------------------------------------------------------------------
* noise_period.sp    Output noise by device at the static LO states
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2
.param flo=2.400e9 frf=2.402e9
.param alo=0.3 arf=11m

.csparam flo={flo}
.csparam frf={frf}
.csparam alo={alo}

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

.include conv_drive.inc

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

* the states of conv.sp, each with its devices' output noise
* State 32-k holds the same LO voltage as state k, so the post weights
* states 1 to 15 twice.
.control
let fif = abs(frf - flo)
set home = $curplot
let k = 0
while k <= 16
  let vk = alo * cos(2 * pi * k / 32)
  alter vlos dc = $&vk
  noise v(ifp, ifn) vrf lin 1 $&fif $&fif 1
  print all > noise_state_{$&k}.txt
  destroy all
  setplot $home
  let k = k + 1
end
.endc
.end
