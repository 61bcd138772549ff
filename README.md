<!-- ------------------------------------------------------------------------
     README.md    Folded-cascode down-conversion mixer on IHP SG13G2
     ------------------------------------------------------------------------ -->
# latitude-mix: Folded-Cascode Down-Conversion Mixer

latitude-mix is a double-balanced active down-conversion mixer for the low-IF receiver of a
Bluetooth radio, in the sg13_lv devices of IHP SG13G2 at 1.2 V. A pseudo-differential NMOS
transconductor converts the RF at 2.402 GHz into current, an NMOS quad driven by the
2.400 GHz LO commutates it, and the commutated currents fold through common-gate PMOS
cascodes into rppd loads returned to ground. Because the load drop no longer sits on top of
the transconductor and the quad, the cell works from 1.08 V. The IF leaves at 2 MHz on a
differential pair loaded by 1 pF per pin. A five-transistor OTA holds the IF common mode
through NMOS trim sinks at the fold nodes, and one bench current biases the whole cell,
gated by EN. The fold sources copy a replica of the transconductor whose gates sit on the RF
pins, so the fold current follows the real Gm current at wake-up. The whole cell is drawn in
Magic from the kit's device generators, and every bench simulates the extracted core.

The I/Q pair, cell mixer_iq, is what the low-IF receiver instantiates: two mixer cells on
one pair of RF pins, driven by a quadrature LO, so that the complex IF filter can pass the
wanted channel at +2 MHz and reject its image at -2 MHz. It adds no device of its own.

```
                 +----------- xi: mixer -----------+
   loip, loin ---+ lop,lon                 ifp,ifn +--- ifip, ifin   (I)
                 |         ibias                   |
   ibias_i ------+---------'                       |
                 +------+--------------------------+
   rfp, rfn ------------+  shared RF pins, en, vdd, vss, vss_rf
                 +------+--------------------------+
   ibias_q ------+---------.                       |
                 |         ibias                   |
   loqp, loqn ---+ lop,lon                 ifp,ifn +--- ifqp, ifqn   (Q, LO 90 deg ahead)
                 +----------- xq: mixer -----------+
```

```
            VDD                                      VDD
             |                                        |
          MF1,MF2 (vbf) fold sources             OTA (PMOS pair, vbp tail)
             |                                     cm_sense <-> vcmref
   na,nb ----+---- MC1,MC2 (vbc) ---- ifp,ifn ----+---- RL1,RL2 ---- VSS
     |       |                                    +---- RS1,RS2 ---- cm_sense
     |     MT1,MT2 (cm_ctl) trim sinks                   cm_out === cm_ctl
     |
   quad MS1..MS4, gates lop/lon (vlo through rppd)
     |
   sp,sn
     |
   Gm M1,M2, gates rfp/rfn (vgm through rppd), sources on VSS_RF

   bias: IBIAS 20 uA -> reference diode -> vgm vlo vbc vbp vcmref, EN -> switches
         replica on rfp/rfn under a switch finger -> vbf
```

## 1. Results

The table gives each row of the specification at the typical corner and at its worst
corner of the five locked corners (tt, ss_cold, sf_cold, ff_hot and ff_hot_low). The
transistor figures come from the extracted layout of mixer_core (Magic, C only), in the
clean-clone run of `make test` (`signoff run signoff/mixer.toml`) for this revision. The
IIP3 and model-gain rows are judged on the Verilog-A model, which the bench model fits once
on the extracted core at each corner in the same run, before it runs the gain comparison and
the two-tone on those fits. The model-gain row
compares model and extracted core at a 10 MHz test IF. The transistor two-tone of
`make twotone` (doc/twotone.md) is the comparison the model must follow within 2 dB. The
noise figure is an estimate from .noise at 32 static LO states, since ngspice has no
periodic noise analysis.

| Row                              | Limit        | tt         | Worst  | Worst corner   | Source    | Run          |
|----------------------------------|--------------|------------|--------|----------------|-----------|--------------|
| Conversion gain at 2 MHz (dB)    | at least 12  | 15.37      | 12.30  | ff_hot_low     | extracted | signoff run  |
| Input-referred noise (nV/rtHz)   | at most 12   | 8.70       | 10.73  | ff_hot_low     | extracted | signoff run  |
| IIP3, model (dBm)                | at least 0   | 4.54       | 2.43   | ss_cold        | model     | signoff run  |
| Model gain error, 10 MHz (dB)    | at most 0.5  | 0.071      | 0.078  | ss_cold        | model and extracted | signoff run |
| IM3 slope, model (dB/dB)         | 2.7 to 3.3   | 3.06, 3.04 | 3.10   | ff_hot_low     | model     | signoff run  |
| IIP3, transistors (dBm)          | none, model row | 5.52    | 3.16   | sf_cold        | extracted | make twotone |
| Wake-up (us)                     | at most 0.5  | 0.288      | 0.314  | ss_cold        | extracted | signoff run  |
| IF common-mode peak at wake (V)  | at most 0.55 | 0.428      | 0.458  | sf_cold        | extracted | signoff run  |
| IF common-mode dip at wake (V)   | at least 0.2 | 0.302      | 0.301  | ff_hot, ff_hot_low | extracted | signoff run |
| IF common-mode peak after EN falls (V) | at most 0.55 | 0.395 | 0.417 | sf_cold      | extracted | signoff run  |
| CMFB phase margin (deg)          | at least 55  | 80.2       | 72.9   | sf_cold        | extracted | signoff run  |
| Supply power (mW)                | at most 6    | 3.53       |        | tt only        | extracted | signoff run  |
| Power-down current (uA)          | at most 1    |            | 0.55   | ff_hot only    | extracted | signoff run  |
| Offset sigma, stretch (mV)       | at most 10   | 4.89       |        | tt, one draw of 30 samples | extracted | signoff run  |
| Noise, stretch (nV/rtHz)         | at most 9    | 8.70       | 10.73  | ff_hot_low, missed | extracted | signoff run |

The offset sigma is one draw of 30 samples. The sigma moves by about a third between draws
of seeds, and other draws read higher, within the stretch row (6.94 mV with the same seeds
on the extracted core before revision B, doc/design_notes.md, section 16). The IF
common-mode figures at wake-up and after EN falls hold for the connection of the wake
testbenches, 2 pF on every RF and LO pin and EN edges of 1 ns (doc/datasheet.md,
section 4).

The I/Q pair has rows of the project's own, held in signoff/mixer_core.toml on the
extracted mixer_iq and, for mismatch, in signoff/mixer_iq_mismatch.toml on the schematic
pair. The table gives them at tt and at their worst corner.

| Row of the pair                      | Limit        | tt        | Worst | Worst corner    | Source    | Run                  |
|--------------------------------------|--------------|-----------|-------|-----------------|-----------|----------------------|
| Conversion gain of each path (dB)    | at least 12  | 15.36     | 12.29 | ff_hot_low      | extracted | signoff run, make iq |
| Image rejection, no mismatch (dB)    | at least 35  | 75.02     | 72.41 | ff_hot_low      | extracted | signoff run, make iq |
| Image rejection, 20 MHz test IF (dB) | at least 35  | 69.12     |       | tt only         | extracted | signoff run          |
| Image rejection, 30 samples (dB)     | at least 30  |           | 43.97 | tt, sample 10   | schematic | signoff run          |
| Supply power of the pair (mW)        | at most 12   | 7.06      |       | tt only         | extracted | signoff run          |
| Wake-up of the pair (us)             | at most 0.5  | 0.250     | 0.266 | ff_hot_low      | extracted | signoff run          |
| IF common-mode peak at wake (V)      | at most 0.55 | 0.434     | 0.476 | sf_cold         | extracted | signoff run          |
| IF common-mode dip at wake (V)       | at least 0.2 | 0.305     | 0.303 | ff_hot_low      | extracted | signoff run          |
| IF common-mode peak after EN falls (V) | at most 0.55 | 0.404   | 0.428 | sf_cold         | extracted | signoff run          |
| Power-down current of the pair (uA)  | at most 2    |           | 1.10  | ff_hot only     | extracted | signoff run          |

Every row of the pair is met. When EN falls, the pair's IF common mode stood at 0.69 V for
about 6 ns at ss_cold and sf_cold until the vbf pull-up of the bias cell was made to turn
the fold sources off ahead of the transconductor (doc/design_notes.md, section 16).
doc/iq.md records `make iq`, with the pair's image rejection against the Q LO's amplitude.
35 dB asks the Q LO within 8.4 % of the I LO's amplitude (extracted, tt), and
doc/datasheet.md, section 10, describes the pair.

The model's switching core and fold shunt are fitted from block runs of the extracted core
with the LO running (doc/datasheet.md, section 6), so its gain follows the transistors
within 0.078 dB at every corner at the 10 MHz test IF of the row, and its IIP3 lies
between 1.46 dB below and 1.05 dB above the transistor two-tone (doc/twotone.md). Because
those runs compose into the small-signal gain, the gain row checks how the model composes
them, while the gain at LO amplitudes of 240 and 360 mV and the two-tone, both in
`make twotone`, check how it splits them. The wake-up and power-down common-mode rows, the
model fault's IIP3 row at ss_cold and the two IM3 slope rows are the project's own, held in
signoff/mixer.toml. The noise stretch row is missed at ff_hot_low and ff_hot, and it is
judged at the locked corners only. At ss_hot_low, outside them, `make crossed` gives
11.31 nV/rtHz on the extracted core (doc/crossed.md). signoff/pending
lists every row, cell and planted fault that is not met or not built yet. It holds two
rows: signoff runs no antenna rules, so the kit's antenna deck stands in for them in
`make test`, and the noise stretch is missed. Held to two cores beside the revision B commit,
CI took 89.7 % and 89.3 % of its CPU minutes in two pairs of runs, within the 90 % asked
(doc/design_notes.md, section 17). doc/datasheet.md gives the full
characterisation, with the model's parameters at each corner.

## 2. Ports

The mixer cell has the ports below. RF and LO are DC-coupled and biased inside the cell.

| Port   | Direction | Description                                                      |
|--------|-----------|------------------------------------------------------------------|
| rfp, rfn | input   | RF at 2.402 GHz, differential, biased from vgm through 5 kOhm each |
| lop, lon | input   | LO at 2.400 GHz, 300 mV differential amplitude, biased from vlo through 5 kOhm each |
| ifp, ifn | output  | IF at 2 MHz, common mode 0.310 to 0.435 V, 1 pF load per pin     |
| en     | input     | CMOS level, high enables the cell                                |
| ibias  | input     | 20 uA into a diode to vss, kept flowing while disabled           |
| vdd    | supply    | 1.08 to 1.32 V                                                   |
| vss    | supply    | ground and bulk of every NMOS                                    |
| vss_rf | supply    | sources of the transconductor only, bonded apart                 |

The IF common mode is set inside the cell. vcmref is the drop of a 20 uA bias current in
ten rppd units of the load's own size (RL), and the CMFB holds the IF pins at vcmref. The
load current that the fold must supply is therefore ten times the bias current whatever the
sheet resistance, and only the level moves with the sheet resistance. On the extracted
cells it settles at 0.372 V at tt, 0.336 to 0.391 V over the locked corners and 0.310 to
0.435 V with the crossed corners, lowest at ss_cold_bcs and highest at ff_hot_wcs. These
are means over the last 0.2 us before EN falls, from `signoff sim signoff/mixer.toml wake`
and `signoff sim signoff/mixer_core.toml wake_iq` at the five locked corners and the same
benches in signoff/crossed/crossed.toml and signoff/crossed/crossed_iq.toml at the five
crossed corners. The mixer and both paths of the pair agree within 0.01 mV at every corner
(doc/datasheet.md, section 3).

RF may come from a floating source, such as a transformer secondary, or from an
AC-coupled driver through at most 2 pF on each RF pin, since the pin resistors must charge
it at wake-up. The LO must be DC-coupled from a floating source. A coupling capacitor on an
LO pin divides the LO against the quad's gate capacitance, and with 2 pF or less the
conversion gain falls below 12 dB at ff_hot_low (extracted, in runs that no testbench of
the project makes).

The blocks are one subcircuit each in circuits/. mixer_fold carries cm_sense as a port
beyond its first-cut port list, because its sense resistors feed the OTA in mixer_cmfb, and
mixer_bias carries rfp and rfn, because the replica that sets the fold current sits on the
RF pins.

| Subcircuit | Ports                                                         |
|------------|---------------------------------------------------------------|
| mixer_gm   | rfp rfn sp sn vgm vss_rf vss                                  |
| mixer_quad | sp sn lop lon na nb vlo vss                                   |
| mixer_fold | na nb ifp ifn cm_ctl cm_sense vbf vbc vdd vss                 |
| mixer_cmfb | cm_sense vcmref cm_out vbp en vdd vss                         |
| mixer_bias | ibias en rfp rfn vgm vlo vbc vbf vbp vcmref vdd vss           |
| mixer_core | rfp rfn lop lon ifp ifn en ibias cm_out cm_ctl vdd vss vss_rf |
| mixer      | rfp rfn lop lon ifp ifn en ibias vdd vss vss_rf               |

The I/Q pair, mixer_iq, has the ports below. The RF pins, EN and the supplies are shared by
both mixers, and each path keeps its own LO pair, IF pair and bench current.

| Port             | Direction | Description                                                 |
|------------------|-----------|-------------------------------------------------------------|
| rfp, rfn         | input     | RF at 2.402 GHz, shared, about 2.5 kOhm and 0.74 pF per pin to the bias |
| loip, loin       | input     | I LO at 2.400 GHz, 300 mV differential amplitude            |
| loqp, loqn       | input     | Q LO, 90 degrees ahead of the I LO                          |
| ifip, ifin       | output    | I path IF, common mode 0.310 to 0.435 V, 1 pF load per pin  |
| ifqp, ifqn       | output    | Q path IF, common mode 0.310 to 0.435 V, 1 pF load per pin  |
| en               | input     | CMOS level, high enables both mixers                        |
| ibias_i, ibias_q | input     | 20 uA each, one per mixer                                   |
| vdd, vss, vss_rf | supply    | shared by both mixers                                       |

| Subcircuit | Ports                                                                        |
|------------|------------------------------------------------------------------------------|
| mixer_iq   | rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn en ibias_i ibias_q vdd vss vss_rf |
## 3. Layout

Cell mixer measures 193 by 135 um (26036 um2, from `signoff run signoff/mixer_core.toml`).
Each block is a Magic Tcl script in layout/, drawn from the kit's device generators, and
mixer_core places the five blocks and joins them on Metal4 and Metal5. signoff/mixer_core.toml
runs DRC and LVS on both mixer_core and mixer, and its planted layout fault must fail LVS.
The picture is drawn from the built GDS by scripts/layout_plot.py (`make plots`).

![Layout of cell mixer](doc/plots/layout.png)

Cell mixer_iq places two mixer cells mirrored about the RF axis, I above and Q below, and
measures 204 by 275 um (56261 um2, at most 60000). One procedure of layout/mixer_iq.tcl
draws both LO pairs, the Q pair as the mirror image of the I pair, so the two are equal in
width, layer, length, vias and neighbours. signoff/mixer_core.toml runs DRC and LVS on all
three cells, and the pair's planted layout fault, its Q LO lines drawn with the I sign,
must fail LVS.

![Layout of the I/Q pair](doc/plots/layout_iq.png)

## 4. Use

The project needs ngspice, Magic, OpenVAF, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with venv, and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS
is signed off. On a fresh machine two commands do all the set-up:

```
make sim     # the conversion testbench at the typical corner, on the extracted core
make test    # the measurement tests, the antenna check, then signoff run on every configuration
```

Both create a Python environment in build/venv from requirements.txt, draw the layout into
build/layout (`make layout`) and compile the model into build/model (`make model`).
signoff runs no antenna rules, so `make test` runs the kit's antenna deck on mixer_core, mixer
and mixer_iq after the layout is built (`make antenna`, scripts/antenna_check.py, with the
kit's Python in `$PYTHON_EXE`), and `make antenna-fault` checks that the deck reports en once
its protection diode is taken out of a copy of the project.
`.ci/run` installs the system packages and then calls `make test`. `make review` repeats the
runs behind the design review and writes doc/review_runs.md, `make -j2 twotone` runs the
transistor two-tone and the bench model at every corner and the model against the
transistors at LO amplitudes of 240, 300 and 360 mV at every corner, and writes
doc/twotone.md, `make noise-budget` runs the schematic figures that the noise step is
budgeted from (doc/design_notes.md, section 17), and
`make iq` runs the iq testbench on the extracted pair at every corner, the image tone at tt
and the short run at tt with the Q LO at 0.90 to 1.10 of the I LO's amplitude, and writes
doc/iq.md. `make crossed` runs conv, wake, cmfb, pd and model on the extracted core and
wake_iq on the extracted pair at five corners that cross the extremes (ss_hot_low among
them, where the noise is worst) and writes doc/crossed.md, and `make plots` draws the
datasheet plots from those runs. The transistor two-tone, the pair's corners and the
crossed corners take too long for CI, and each of these targets records a failed run too.

## 5. Contents

| Folder    | Contents                                                          |
|-----------|-------------------------------------------------------------------|
| circuits/ | hand-written SPICE, one block a file                              |
| benches/  | ngspice testbenches: conv, wake, cmfb, pd, offset, twotone, steer, noise_parts, noise_period, pd_parts, dcop, lo_sweep, node_probe, offset_windows, and the pair's iq, iq_short, iq_image, iq_period, wake_iq, pd_iq |
| model/    | Verilog-A model of the mixer                                      |
| scripts/  | measurement code in Python (sine fit, noise average, settling time, two-tone intercept, the pair's signed image rejection), the model fits and the model benches |
| layout/   | Magic Tcl, one script a cell, and the shared drawing steps         |
| tests/    | tests of the measurement and fit code, inputs and planted faults in tests/cases/ |
| signoff/  | sign-off configurations (mixer, mixer_core with the pair, the pair's mismatch), locked limits and the pending list |
| doc/      | datasheet, design review, design notes and review runs            |
