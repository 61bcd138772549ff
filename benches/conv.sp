* ----------------------------------------------------------------------------
* conv.sp    Conversion gain, supply power and noise estimate
* ----------------------------------------------------------------------------
.include ../circuits/mixer.spice

.param vdd=1.2
.param flo=2.400e9 frf=2.402e9
.param alo=0.3 arf=11m

* half an IF period after 20 ns of settling
.param tstart=20n tstop=270n

.csparam flo={flo}
.csparam frf={frf}
.csparam alo={alo}
.csparam arf={arf}
.csparam tstart={tstart}
.csparam tstop={tstop}

.include supplies.inc
ven enx 0 {vdd}
ren enx en 1k

.include conv_drive.inc

xdut rfp rfn lop lon ifp ifn en ibias vdd 0 vss_rf mixer

.control
save v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) i(vrt)
tran 10p $&tstop 0 10p
wrdata conv_tran.txt v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) i(vrt)

* the post takes its frequencies, drive and window from here
set numdgt=12
print flo frf arf tstart tstop > conv_tones.txt
set tranplot = $curplot
let fif = abs(frf - flo)

* .noise needs every node saved again
delete all

* static LO states, evenly spaced in time over one period
* State 32-k holds the same LO voltage as state k, so states 0 to 16 are
* solved and the others copied, which leaves the 32-state mean unchanged.
let density = vector(17)
let k = 0
while k <= 16
  let vk = alo * cos(2 * pi * k / 32)
  alter vlos dc = $&vk
  noise v(ifp, ifn) vrf lin 1 $&fif $&fif
  set solved = "$&onoise_spectrum"
  setplot $tranplot
  let density[k] = $solved
  let k = k + 1
end

let k = 0
while k < 32
  let state = k
  if k > 16
    let state = 32 - k
  end
  let vk = alo * cos(2 * pi * k / 32)
  let dk = density[state]
  echo "$&k $&vk $&dk" >> conv_noise.txt
  let k = k + 1
end
.endc
.end
