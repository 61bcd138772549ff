* ----------------------------------------------------------------------------
* conv.sp    Conversion gain, supply power and noise estimate
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2
.param flo=2.400e9 frf=2.402e9
.param alo=0.3 arf=11m
.csparam alo={alo}

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

.include conv_drive.inc

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

.control
save v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) i(vrt)
tran 10p 0.6u 0 10p
wrdata conv_tran.txt v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) i(vrt)
set tranplot = $curplot

* .noise needs every node saved again
delete all

* static LO states, evenly spaced in time over one period
let k = 0
while k < 32
  let vk = alo * cos(2 * pi * k / 32)
  set state = "$&k $&vk"
  alter vlos dc = $&vk
  noise v(ifp, ifn) vrf lin 1 2meg 2meg
  echo "$state $&onoise_spectrum" >> conv_noise.txt
  setplot $tranplot
  let k = k + 1
end
.endc
.end
