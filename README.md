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
gated by EN.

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

   bias: IBIAS 20 uA -> reference diode -> vgm vlo vbc vbf vbp vcmref, EN -> switches
```

## 1. Results

The table gives each row of the specification at the typical corner and at its worst
corner. Every figure is from the schematic of mixer_core (no layout is drawn yet), in the
runs of `make review`, which doc/review_runs.md records. `make test` runs the same benches
at the same corners and seeds through `signoff run`. The noise figure is an estimate from
.noise at 32 static LO states, since ngspice has no periodic noise analysis.

| Row                             | Limit       | tt     | Worst  | Worst corner | Source           |
|---------------------------------|-------------|--------|--------|--------------|------------------|
| Conversion gain at 2 MHz (dB)   | at least 12 | 17.83  | 15.62  | ff_hot       | schematic        |
| Input-referred noise (nV/rtHz)  | at most 12  | 6.61   | 7.89   | ff_hot       | schematic        |
| IIP3 (dBm)                      | at least 0  | open   | open   |              | model, not built |
| Model gain error (dB)           | at most 0.5 | open   | open   |              | model, not built |
| Wake-up (us)                    | at most 0.5 | 0.205  | 0.212  | ss_cold      | schematic        |
| CMFB phase margin (deg)         | at least 55 | 72.3   | 60.0   | ss_cold      | schematic        |
| Supply power (mW)               | at most 6   | 3.54   |        | tt only      | schematic        |
| Power-down current (uA)         | at most 1   |        | 0.59   | ff_hot only  | schematic        |
| Offset sigma, stretch (mV)      | at most 10  | 8.00   |        | tt, 30 samples | schematic      |
| Noise, stretch (nV/rtHz)        | at most 9   | 6.61   | 7.89   | ff_hot       | schematic        |

The gain, wake-up and CMFB rows ask for the extracted layout, which does not exist yet, so
they are met on the schematic only. signoff/pending lists every row, cell and planted fault
that is not met or not built yet. doc/datasheet.md gives the full characterisation.

## 2. Ports

The mixer cell has the ports below. RF and LO are DC-coupled and biased inside the cell.

| Port   | Direction | Description                                                      |
|--------|-----------|------------------------------------------------------------------|
| rfp, rfn | input   | RF at 2.402 GHz, differential, biased from vgm through 5 kOhm each |
| lop, lon | input   | LO at 2.400 GHz, 300 mV differential amplitude, biased from vlo through 5 kOhm each |
| ifp, ifn | output  | IF at 2 MHz, common mode 0.35 V, 1 pF load per pin               |
| en     | input     | CMOS level, high enables the cell                                |
| ibias  | input     | 20 uA into a diode to vss, kept flowing while disabled           |
| vdd    | supply    | 1.08 to 1.32 V                                                   |
| vss    | supply    | ground and bulk of every NMOS                                    |
| vss_rf | supply    | sources of the transconductor only, bonded apart                 |

RF and LO may come from a floating source, such as a transformer secondary, or from an
AC-coupled driver. A coupling capacitor of at most 2 pF is allowed on each RF and LO pin,
since the pin resistors must charge it at wake-up, and the wake testbench includes it.

The blocks are one subcircuit each in circuits/. mixer_fold carries cm_sense as a port
beyond its first-cut port list, because its sense resistors feed the OTA in mixer_cmfb.

| Subcircuit | Ports                                                         |
|------------|---------------------------------------------------------------|
| mixer_gm   | rfp rfn sp sn vgm vss_rf vss                                  |
| mixer_quad | sp sn lop lon na nb vlo vss                                   |
| mixer_fold | na nb ifp ifn cm_ctl cm_sense vbf vbc vdd vss                 |
| mixer_cmfb | cm_sense vcmref cm_out vbp en vdd vss                         |
| mixer_bias | ibias en vgm vlo vbc vbf vbp vcmref vdd vss                   |
| mixer_core | rfp rfn lop lon ifp ifn en ibias cm_out cm_ctl vdd vss vss_rf |
| mixer      | rfp rfn lop lon ifp ifn en ibias vdd vss vss_rf               |

## 3. Use

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, and the
sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. On a
fresh machine two commands do all the set-up:

```
make sim     # the conversion testbench at the typical corner
make test    # the measurement tests, then signoff run on every configuration
```

Both create a Python environment in build/venv from requirements.txt. `.ci/run` installs
the system packages and then calls `make test`. `make review` repeats the runs behind the
design review and writes doc/review_runs.md, and `make plots` draws the datasheet plots
from them.

## 4. Contents

| Folder    | Contents                                                          |
|-----------|-------------------------------------------------------------------|
| circuits/ | hand-written SPICE, one block a file                              |
| benches/  | ngspice testbenches: conv, wake, cmfb, pd, offset, steer, noise_parts |
| scripts/  | measurement code in Python (sine fit, noise average, settling time) |
| tests/    | tests of the measurement code, inputs in tests/cases/             |
| signoff/  | sign-off configuration, locked limits and the pending list        |
| doc/      | datasheet, design review, design notes and review runs            |
