<!-- ------------------------------------------------------------------------
     datasheet.md    latitude-mix folded-cascode mixer, preliminary datasheet
     ------------------------------------------------------------------------ -->
# latitude-mix Datasheet (preliminary)

## 1. Description

latitude-mix is a double-balanced active down-conversion mixer for a Bluetooth low-IF
receiver in IHP SG13G2 (sg13_lv devices, rppd resistors). The RF at 2.402 GHz drives a
pseudo-differential NMOS transconductor, an NMOS quad commutates its currents with the
2.400 GHz LO, and the currents fold through common-gate PMOS cascodes into 1.75 kOhm rppd
loads returned to ground. The IF leaves at 2 MHz with a common mode of 0.35 V. A
five-transistor OTA with a PMOS input pair holds that common mode through NMOS trim sinks at
the fold nodes, and one bench current of 20 uA sets every bias, gated by EN. The fold
sources copy a replica of the transconductor that sits on the RF pins, so the fold current
is 1.25 times the real transconductor current at every instant, at wake-up too.

The cell is drawn in Magic and is DRC- and LVS-clean. Every transistor figure below comes
from the extracted layout of mixer_core (Magic, capacitance only), in the runs of
`make review` recorded in doc/review_runs.md, unless a table names the schematic. The IIP3
figures come from `make twotone` on the extracted core, recorded in doc/twotone.md. The
Verilog-A model is not built, so no model figure exists yet, and the specification's IIP3
row, which is judged on the model, is still open.

## 2. Operating Conditions

The cell is specified over the conditions below. The sign-off corners are tt (1.20 V,
27 C), ss_cold and sf_cold (1.08 V, -40 C, worst-case passives) and ff_hot (1.32 V, 85 C,
best-case passives).

| Parameter                         | Value                                        |
|-----------------------------------|----------------------------------------------|
| Supply, VDD                       | 1.08 to 1.32 V                               |
| Temperature                       | -40 to 85 C                                  |
| Bias current into ibias           | 20 uA, from a source of at least 1 MOhm      |
| LO                                | 2.400 GHz, 300 mV differential amplitude, from 50 ohm per side |
| RF                                | 2.402 GHz, from 50 ohm per side              |
| IF load                           | 1 pF on each pin                             |
| Coupling capacitor on a pin       | at most 2 pF, or none                        |

The LO amplitude is that of the source before its 50 ohm resistors. The RF input power is
the differential peak voltage at the pins squared over 100 ohm, so -30 dBm is 10 mV.

## 3. Performance

The table gives the worst figure over the four corners unless a corner is named. The noise
figure is an estimate: ngspice has no periodic noise analysis, so the output noise at 2 MHz
is averaged over 32 static LO states spaced evenly over one period and divided by the
transient conversion gain.

| Parameter                                  | tt    | Worst | Corner   | Limit        | Source, run |
|--------------------------------------------|-------|-------|----------|--------------|-------------|
| Conversion gain, 2 MHz IF, -30 dBm (dB)     | 15.37 | 13.03 | ff_hot   | at least 12  | extracted, make review |
| Input-referred noise, 2 MHz (nV/rtHz)      | 8.70  | 10.52 | ff_hot   | at most 12 (stretch 9) | extracted, make review |
| IIP3, transistors, two tones (dBm)         | 5.52  | 3.16  | sf_cold  | row judged on the model | extracted, make twotone |
| Wake-up from EN (us)                       | 0.275 | 0.297 | ss_cold  | at most 0.5  | extracted, make review |
| IF common-mode peak at wake-up (V)         | 0.430 | 0.462 | sf_cold  | at most 0.55 | extracted, make review |
| IF common-mode dip at wake-up (V)          | 0.304 | 0.301 | ff_hot   | at least 0.2 | extracted, make review |
| CMFB phase margin (deg)                    | 80.3  | 73.1  | sf_cold  | at least 55  | extracted, make review |
| CMFB unity-gain frequency (MHz)            | 9.0   | 12.8  | sf_cold  |              | extracted, make review |
| Supply power (mW)                          | 3.53  | 4.13  | ff_hot   | at most 6, tt | extracted, make review |
| Power-down supply current (uA)             |       | 0.55  | ff_hot only | at most 1 | extracted, make review |
| Offset sigma, 30 samples (mV)              | 7.03  |       | tt only  | stretch, 10  | extracted, make review |
| IIP3, model (dBm)                          | not built |   |          | at least 0   | model |
| Cell size (um)                             | 193 by 135 |  |          |              | layout, signoff run |

The conversion gain of the extracted core lies 0.45 to 0.47 dB below that of the schematic
at every corner, and wake-up and phase margin move by less than 2 ns and 1.1 degrees (the
schematic figures from `signoff sim signoff/mixer.toml conv wake cmfb --schematic`). The
noise stretch row is missed at ff_hot, because the transconductor was narrowed to 64 um for
IIP3 at the cold corners.

## 4. Operating Point

The operating point of one side with the LO at balance is given below, from the dcop
bench of `make review`, which reads device currents and so runs on the schematic. The fold current covers the quad, the
cascode and the trim sink. The trim current is smallest at ss_cold, where it leaves about
24 uA of range below it.

| Quantity                     | tt    | ss_cold | sf_cold | ff_hot |
|------------------------------|-------|---------|---------|--------|
| Gm current (uA)              | 1034  | 957     | 988     | 1097   |
| Gm transconductance (mS)     | 8.0   | 9.0     | 9.3     | 7.1    |
| Fold current (uA)            | 1289  | 1180    | 1234    | 1372   |
| Cascode current (uA)         | 212   | 198     | 205     | 222    |
| Trim current (uA)            | 43    | 24      | 41      | 53     |
| OTA tail current (uA)        | 42    | 38      | 40      | 45     |
| sp (V)                       | 0.32  | 0.31    | 0.32    | 0.32   |
| na (V)                       | 0.82  | 0.73    | 0.70    | 0.93   |
| IF common mode (V)           | 0.37  | 0.38    | 0.39    | 0.36   |
| vgm (V)                      | 0.51  | 0.56    | 0.54    | 0.47   |
| vlo (V)                      | 0.73  | 0.81    | 0.80    | 0.64   |
| cm_ctl (V)                   | 0.38  | 0.41    | 0.42    | 0.34   |

## 5. Typical Curves

The plots are drawn by scripts/plots.py (`make plots`) from the runs of `make review` on the
extracted core.

The IF output at tt with the RF at -30 dBm is a clean 2 MHz tone.

![IF output at tt](plots/conv_if_tt.png)

The output noise depends on the static LO state. Near the steered states the
transconductor and fold sources dominate, and near balance the quad does.

![Output noise by LO state](plots/noise_states.png)

The CMFB loop has a single dominant pole at cm_out. Its phase margin is lowest at sf_cold,
where the OTA's transconductance is highest.

![CMFB loop gain](plots/cmfb_loop.png)

At wake-up the fold current follows the transconductor current, so the IF common mode
rises from ground to at most 0.46 V, and the CMFB then brings it to 0.35 to 0.39 V. It
settles within 0.30 us of EN at every corner.

![Wake-up](plots/wake.png)

## 6. Layout

Cell mixer measures 193 by 135 um. The bias block sits at the lower left, the
transconductor and the quad are stacked on one centre line, the fold block sits above the
quad and the CMFB amplifier beside it. The transconductor pair and the quad are
common-centroid, with dummies and guard rings, and the fold sources, cascodes, trim sinks,
loads and mirrors are interdigitated with dummies at the row ends. Blocks use Metal1 to
Metal3, and the straps between them run on Metal4 and Metal5. The picture is drawn from the
GDS of `make layout` by scripts/layout_plot.py (`make plots`).

![Layout of cell mixer](plots/layout.png)

## 7. Power-Down and Wake-Up

EN low turns every bias branch off. vbp and vbf are pulled to VDD, vgm and vlo to ground,
and cm_out is parked at ground so the trim sinks draw nothing. The bench current keeps
flowing into its reference diode, and it is excluded from the power-down current because it
comes from the bench source, not from VDD. At wake-up the replica stacks slew vgm and vlo
at 60 uA each, with a 2 pF coupling capacitor on every pin allowed for, and the fold current
rises with the real transconductor current, because its replica sits on the RF pins.

## 8. Verification Status

Every transistor row is met on the extracted core at every corner in `signoff run`, and
DRC and LVS pass on mixer_core and mixer. The IIP3 and model-gain rows need the Verilog-A
model, which is listed in signoff/pending together with its planted fault.
