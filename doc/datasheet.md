<!-- ------------------------------------------------------------------------
     datasheet.md    latitude-mix folded-cascode mixer, datasheet
     ------------------------------------------------------------------------ -->
# latitude-mix Datasheet

## 1. Description

latitude-mix is a double-balanced active down-conversion mixer for a Bluetooth low-IF
receiver in IHP SG13G2 (sg13_lv devices, rppd resistors). The RF at 2.402 GHz drives a
pseudo-differential NMOS transconductor, an NMOS quad commutates its currents with the
2.400 GHz LO, and the currents fold through common-gate PMOS cascodes into 1.75 kOhm rppd
loads returned to ground. The IF leaves at 2 MHz with a common mode of 0.31 to 0.44 V,
which follows the sheet resistance of the loads (section 3). A five-transistor OTA with a
PMOS input pair holds that common mode through NMOS trim sinks at the fold nodes, and one
bench current of 20 uA sets every bias, gated by EN. The fold sources copy a replica of the
transconductor that sits on the RF pins, so the fold current is 1.25 times the real
transconductor current at every instant, at wake-up too.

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
```

The cell is drawn in Magic and is DRC- and LVS-clean. Every transistor figure below comes
from the extracted layout of mixer_core (Magic, capacitance only), in the clean-clone run
of `make test` (`signoff run`) for this revision, unless a table names another run or the
schematic. The transistor two-tone comes from `make twotone` on the extracted core,
recorded in doc/twotone.md. The model figures come from the Verilog-A model in model/mixer.va, whose
parameters the bench model fits once on the extracted core at each corner in
`signoff run signoff/mixer.toml`, before it runs the gain comparison and the two-tone.

## 2. Pins

The cell mixer has the pins below. RF and LO are DC-coupled and biased inside the cell.

| Pin      | Direction | Description                                                      |
|----------|-----------|------------------------------------------------------------------|
| rfp, rfn | input     | RF at 2.402 GHz, differential, biased from vgm through 5 kOhm each |
| lop, lon | input     | LO at 2.400 GHz, differential, biased from vlo through 5 kOhm each |
| ifp, ifn | output    | IF at 2 MHz, common mode 0.310 to 0.435 V (section 3)            |
| en       | input     | CMOS level, high enables the cell, antenna diode to vdd inside   |
| ibias    | input     | 20 uA into a diode to vss, kept flowing while disabled           |
| vdd      | supply    | 1.08 to 1.32 V                                                   |
| vss      | supply    | ground and bulk of every NMOS                                    |
| vss_rf   | supply    | sources of the transconductor only, bonded apart                 |

## 3. Operating Conditions

The cell is specified over the conditions below. The sign-off corners are tt (1.20 V,
27 C), ss_cold and sf_cold (1.08 V, -40 C, worst-case passives), ff_hot (1.32 V, 85 C,
best-case passives) and ff_hot_low (ff, 1.08 V, 85 C, best-case passives), where the fast
transistors lose transconductance hot and the fold loses headroom at the low supply, so the
gain is lowest there of the locked corners, whose passives follow the transistors. With bcs
passives against slow or typical transistors at 85 C and 1.08 V, which no locked corner
crosses, the gain falls below 12 dB (extracted, in runs that no testbench of the project
makes). Five more corners that cross the extremes are run outside CI by `make crossed`
(doc/crossed.md).

| Parameter                         | Value                                        |
|-----------------------------------|----------------------------------------------|
| Supply, VDD                       | 1.08 to 1.32 V                               |
| Temperature                       | -40 to 85 C                                  |
| Bias current into ibias           | 20 uA, from a source of at least 1 MOhm      |
| LO                                | 2.400 GHz, 300 mV differential amplitude, from 50 ohm per side |
| RF                                | 2.402 GHz, from 50 ohm per side              |
| IF load                           | 1 pF on each pin                             |
| Coupling capacitor on an RF pin   | at most 2 pF, or none                        |
| Coupling capacitor on an LO pin   | none (DC-coupled)                            |
| IF common mode, set by the cell   | 0.310 to 0.435 V, settled, extracted (below) |

The LO amplitude is that of the source before its 50 ohm resistors. The RF input power is
the differential peak voltage at the pins squared over 100 ohm, so -30 dBm is 10 mV.

The IF common mode is set inside the cell, and a following IF filter must accept its whole
range. vcmref is the drop of a 20 uA bias current in ten rppd units of the load's own size
(RL), and the CMFB holds the IF pins at vcmref. The load current that the fold must supply
is therefore ten times the bias current whatever the sheet resistance, so the fold current
holds, while the level itself moves with the sheet resistance.

The table gives the settled IF common mode at each corner on the extracted cells, as the
mean over the last 0.2 us before EN falls in the wake testbenches. The mixer comes from
`signoff sim signoff/mixer.toml wake` at the locked corners and
`signoff sim signoff/crossed/crossed.toml wake` at the crossed ones, and the pair from
`signoff sim signoff/mixer_core.toml wake_iq` and
`signoff sim signoff/crossed/crossed_iq.toml wake_iq` at the same corners. The mixer and
both paths of the pair agree within 0.01 mV at every corner.

| Corner       | Process | VDD (V) | Temperature (C) | Passives | IF common mode (V) |
|--------------|---------|---------|-----------------|----------|--------------------|
| tt           | tt      | 1.20    | 27              | typical  | 0.372              |
| ss_cold      | ss      | 1.08    | -40             | wcs      | 0.379              |
| sf_cold      | sf      | 1.08    | -40             | wcs      | 0.391              |
| ff_hot       | ff      | 1.32    | 85              | bcs      | 0.355              |
| ff_hot_low   | ff      | 1.08    | 85              | bcs      | 0.336              |
| ss_hot_low   | ss      | 1.08    | 85              | wcs      | 0.386              |
| ff_cold_high | ff      | 1.32    | -40             | bcs      | 0.358              |
| fs_cold      | fs      | 1.08    | -40             | wcs      | 0.393              |
| ss_cold_bcs  | ss      | 1.08    | -40             | bcs      | 0.310              |
| ff_hot_wcs   | ff      | 1.32    | 85              | wcs      | 0.435              |

The passives set most of the spread. Corners that differ in the passives only lie 69 mV
apart at ss, -40 C and 1.08 V (ss_cold against ss_cold_bcs) and 80 mV apart at ff, 85 C and
1.32 V (ff_hot_wcs against ff_hot), while the supply moves the level by 19 mV (ff_hot
against ff_hot_low). The level is highest at ff_hot_wcs, where the pair's wake-up peak
reaches 0.520 V, 30 mV inside the 0.55 V that the wake-up rows keep for the IF filter
(`signoff sim signoff/crossed/crossed_iq.toml wake_iq`, extracted).

## 4. Performance

The table gives each row of the specification at tt and at its worst corner of the five.
The noise figure is an estimate: ngspice has no periodic noise analysis, so the output
noise at 2 MHz is averaged over 32 static LO states spaced evenly over one period and
divided by the transient conversion gain. Every figure except the transistor two-tone comes
from the clean-clone run of `make test` (`signoff run`) for this revision, which fits the
model on the extracted core at each corner before it runs.

| Parameter                                  | tt    | Worst | Corner   | Limit        | Source, run |
|--------------------------------------------|-------|-------|----------|--------------|-------------|
| Conversion gain, 2 MHz IF, -30 dBm (dB)     | 15.37 | 12.30 | ff_hot_low | at least 12 | extracted, signoff run |
| Input-referred noise, 2 MHz (nV/rtHz)      | 8.70  | 10.73 | ff_hot_low | at most 12 (stretch 9) | extracted, signoff run |
| IIP3, model (dBm)                          | 4.54  | 2.43  | ss_cold  | at least 0   | model, signoff run |
| Model gain less transistor gain, 10 MHz test IF (dB) | +0.071 | +0.078 | ss_cold | magnitude at most 0.5 | model and extracted, signoff run |
| IM3 slope, model (dB/dB)                   | 3.06  | 3.10  | ff_hot_low | 2.7 to 3.3 | model, signoff run |
| IIP3, transistors (dBm)                    | 5.52  | 3.16  | sf_cold  | none, the row is the model's | extracted, make twotone |
| Wake-up from EN (us)                       | 0.288 | 0.314 | ss_cold  | at most 0.5  | extracted, signoff run |
| IF common-mode peak at wake-up (V)         | 0.428 | 0.458 | sf_cold  | at most 0.55 | extracted, signoff run |
| IF common-mode dip at wake-up (V)          | 0.302 | 0.301 | ff_hot, ff_hot_low | at least 0.2 | extracted, signoff run |
| IF common-mode peak after EN falls (V)     | 0.395 | 0.417 | sf_cold  | at most 0.55 | extracted, signoff run |
| CMFB phase margin (deg)                    | 80.2  | 72.9  | sf_cold  | at least 55  | extracted, signoff run |
| Supply power (mW)                          | 3.53  |       | tt only  | at most 6    | extracted, signoff run |
| Power-down supply current (uA)             |       | 0.55  | ff_hot only | at most 1 | extracted, signoff run |
| Offset sigma, 30 samples (mV)              | 4.89  |       | tt only  | stretch, 10  | extracted, signoff run |
| Cell size (um)                             | 193 by 135 |  |          |              | layout, signoff run |

The offset sigma is one draw of 30 samples. The sigma moves by about a third between draws
of seeds, and other draws read higher, within the stretch row (6.94 mV with the same seeds
on the extracted core before revision B, design notes, section 16).

The IF common-mode figures at wake-up and after EN falls come from the wake testbenches,
with 2 pF on every RF and LO pin and EN edges of 1 ns. With the pins DC-coupled, the peak
after EN falls reaches 0.55 V at ss_cold, and EN edges slower than a few nanoseconds lift
it above 0.55 V (extracted, in runs that no testbench of the project makes).

The table gives the transistor rows at every corner from the same run.

| Parameter                       | tt    | ss_cold | sf_cold | ff_hot | ff_hot_low |
|---------------------------------|-------|---------|---------|--------|------------|
| Conversion gain (dB)            | 15.37 | 17.61   | 17.83   | 13.03  | 12.30      |
| Input-referred noise (nV/rtHz)  | 8.70  | 7.01    | 6.92    | 10.52  | 10.73      |
| IIP3, model (dBm)               | 4.54  | 2.43    | 2.72    | 6.59   | 6.58       |
| Model gain error, 10 MHz (dB)   | 0.071 | 0.078   | 0.077   | 0.061  | 0.060      |
| Wake-up (us)                    | 0.288 | 0.314   | 0.277   | 0.280  | 0.298      |
| CMFB phase margin (deg)         | 80.2  | 79.7    | 72.9    | 84.6   | 87.8       |

The conversion gain is lowest of the five locked corners at ff_hot_low, where the fast
transistors lose transconductance at 85 C and the fold loses headroom at 1.08 V, with
0.30 dB to spare. The noise stretch row is missed at ff_hot and ff_hot_low, because the
transconductor was narrowed to 64 um for IIP3 at the cold corners, and it is judged at the
locked corners only (ss_hot_low, outside them, is given in doc/crossed.md). The model's
IIP3 lies 0.08 to 1.46 dB below the transistor two-tone at tt, ss_cold, sf_cold and ff_hot,
and 1.05 dB above it at ff_hot_low (6.58 against 5.53 dBm), within the 2 dB that it must
follow at every corner (`make twotone`, model against extracted core, doc/twotone.md). The
model row thus reads high at ff_hot_low, and the transistor IIP3 meets 0 dBm at every
corner on its own. Before revision B the extracted core's gain lay 0.47 to 0.50 dB below
that of the schematic at the four corners then locked
(`signoff sim signoff/mixer.toml conv --schematic` against `make review`); that comparison
was not run again.

## 5. Operating Point

The operating point of one side with the LO at balance is given below, from the dcop
bench of `make review`, which reads device currents and so runs on the schematic. It was
run before revision B, at the four corners then locked, and was not run again. Revision B
changed only the power-down pull-up of vbf and added the en diode, neither of which
conducts with EN high. The fold current covers the quad, the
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

## 6. Model

model/mixer.va is a continuous-time Verilog-A model for OpenVAF, compiled by `make model`.
Each transconductor side is a cubic in its own pin voltage, and its RF current passes node
S with the share node_loss. Each switch pair splits its current as tanh(v_lo / v_sw). Each
fold node solves i + i_shunt ln(i / i_cascode) = i_cascode - fold_gain i_switch, the law of
a cascode in weak inversion against the fold node's conductance, so the cascode cuts off as
the switch current passes its bias, and it has a pole at f_fold. The cascode current is
limited at i_knee, and it flows into r_load, c_out and a sense resistor r_sense to a common
node on each side. The pins carry their bias resistors and capacitances.

Every parameter is fitted at each corner, in the same run, on the extracted core of that
corner (scripts/model_fit.py). The loop is closed for the bias deck and held open at its
operating point for the sweeps. The switching core and the fold show their real transfer
only while the quad commutates, so node_loss and i_shunt come from two block runs with the
LO running at 300 mV through 50 ohm per side. Those runs use the RF at 2.420 GHz and a
20 MHz test current, over 20 ns of settling and one 50 ns period of the test IF.

| Parameter     | Fitted from                                                                 |
|---------------|-----------------------------------------------------------------------------|
| v_rf, v_lo    | operating point, LO steered                                                 |
| r_rf, c_rf, r_lo, c_lo | pin admittance at 2 MHz and at 2.402 or 2.400 GHz                  |
| gm1, gm2, gm3 | one-pin DC sweep of the transconductor current, quintic within 0.8 of the cascode current |
| v_sw          | small-signal IF gain at 37 static LO states, 20 mV apart, fundamental over the LO swing |
| node_loss     | running core: IF current between na and nb, held at their operating voltage, over the differential RF voltage at the pins, divided by gm1 and half the fundamental of tanh(v_lo / v_sw) |
| i_cascode, fold_gain, i_knee, round_knee | two-pin DC sweep with the LO steered, and the steered small-signal gain |
| i_shunt       | running fold: IF transimpedance for 20 uA per fold node, RF idle, with the output pole taken out, matched by the fold's small-signal share |
| f_fold        | v(na) over v(sp), 2 MHz to 5 GHz, LO steered                                |
| r_load, r_sense, c_out | differential output impedance to 1 GHz and the common-mode resistance |

The fitted values are given below for each corner, from the bench model in the runs of
`make twotone` for this revision, which print the same fits as `signoff run`.

| Parameter          | tt     | ss_cold | sf_cold | ff_hot | ff_hot_low |
|--------------------|--------|---------|---------|--------|------------|
| v_rf (V)           | 0.510  | 0.559   | 0.537   | 0.466  | 0.459      |
| r_rf (kOhm)        | 4.71   | 5.13    | 5.13    | 4.29   | 4.29       |
| c_rf (fF)          | 368    | 365     | 369     | 377    | 376        |
| v_lo (V)           | 0.737  | 0.816   | 0.805   | 0.647  | 0.625      |
| c_lo (fF)          | 375    | 372     | 376     | 379    | 385        |
| gm1 (mS)           | 8.05   | 9.10    | 9.36    | 7.15   | 6.91       |
| gm2 (mA/V2)        | 16.3   | 22.6    | 23.4    | 11.6   | 11.2       |
| gm3 (mA/V3)        | -2.7   | -2.4    | 1.4     | -7.0   | -11.6      |
| node_loss          | 0.949  | 0.946   | 0.951   | 0.941  | 0.943      |
| v_sw (mV)          | 138    | 117     | 120     | 155    | 156        |
| i_cascode (uA)     | 213    | 188     | 207     | 223    | 208        |
| fold_gain          | 0.994  | 0.994   | 0.994   | 0.965  | 0.913      |
| i_shunt (uA)       | 40.5   | 31.4    | 34.8    | 38.9   | 33.8       |
| f_fold (MHz)       | 1010   | 1024    | 1057    | 973    | 940        |
| i_knee (uA)        | 510    | 441     | 455     | 569    | 485        |
| r_load (kOhm)      | 1.73   | 1.88    | 1.87    | 1.57   | 1.57       |
| r_sense (kOhm)     | 33.0   | 34.8    | 35.7    | 30.0   | 30.1       |
| c_out (fF)         | 110    | 114     | 116     | 105    | 111        |

The running runs and the steered readings are printed side by side in every model run.
The table gives them for each corner.

| Figure                                   | tt     | ss_cold | sf_cold | ff_hot | ff_hot_low |
|------------------------------------------|--------|---------|---------|--------|------------|
| Core transconductance, running (mS)      | 4.310  | 5.038   | 5.184   | 3.671  | 3.544      |
| Same, steered node S and steering (mS)   | 3.406  | 3.996   | 4.033   | 3.001  | 2.737      |
| Fold transimpedance, running (ohm)       | 1371.3 | 1518.7  | 1515.8  | 1229.0 | 1170.7     |
| Same, steered fold fit (ohm)             | 1514.2 | 1660.2  | 1671.5  | 1337.2 | 1305.4     |
| node_loss read at sp and sn, steered     | 0.750  | 0.750   | 0.740   | 0.769  | 0.728      |
| i_shunt from the steered fold sweep (uA) | 16.5   | 12.7    | 12.3    | 17.8   | 8.8        |

The bench model compares the model's conversion gain with a conversion transient of the
extracted core at every corner. Both run at a 10 MHz test IF (RF at 2.410 GHz), driven and
read as the conv bench does, over half an IF period after 20 ns, so the transistor run is a
fifth of the 2 MHz one. The 10 MHz comparison reads 0.006 to 0.012 dB more error than the
2 MHz one with the same fits at the five corners (design notes, section 16), and the 2 MHz
comparison at LO amplitudes of 240, 300 and 360 mV is recorded at every locked corner by
`make twotone`. The same bench then runs the two-tone on the same fits, with the tones of
the transistor two-tone (-30 and -25 dBm per tone at the pins).

Note that the two running runs compose exactly into the small-signal conversion gain. The
gain row therefore checks how the model composes and implements them, not how it splits
the core's transfer between node_loss and v_sw. That split is checked outside CI in
`make twotone`, by the gain at LO amplitudes of 240 and 360 mV with the fits taken at
300 mV, and by the two-tone comparison within 2 dB (doc/twotone.md).

## 7. Typical Curves

The plots are drawn by scripts/plots.py (`make plots`) from the runs of `make review` and
`make twotone` made before revision B, at the four corners then locked. Each names its
source.

The gain rises with the LO amplitude until the quad switches fully, and at the specified
300 mV it lies 0.6 dB below its value at 400 mV (`make review`, lo_sweep, schematic at tt).

![Conversion gain against LO amplitude](plots/gain_lo.png)

With two tones at -30 dBm each, the third-order products at 1 and 8 MHz lie about 70 dB
below the fundamentals at tt. The lower panel extrapolates the fundamental and the 1 MHz
product from the two levels to the intercept, for the extracted core and for the model
(`make twotone` at tt).

![Two-tone output and intercept](plots/twotone_tt.png)

The IF output at tt with the RF at -30 dBm is a clean 2 MHz tone (`make review`, conv,
extracted).

![IF output at tt](plots/conv_if_tt.png)

The output noise depends on the static LO state. Near the steered states the
transconductor and fold sources dominate, and near balance the quad does (`make review`,
conv, extracted).

![Output noise by LO state](plots/noise_states.png)

The CMFB loop has a single dominant pole at cm_out. Its phase margin is lowest at sf_cold,
where the OTA's transconductance is highest (`make review`, cmfb, extracted).

![CMFB loop gain](plots/cmfb_loop.png)

At wake-up the fold current follows the transconductor current, so the IF common mode
rises from ground to at most 0.46 V, and the CMFB then brings it to 0.35 to 0.39 V. It
settles within 0.32 us of EN at every corner (`make review`, wake, extracted).

![Wake-up](plots/wake.png)

## 8. Layout

Cell mixer measures 193 by 135 um. The bias block sits at the lower left, the
transconductor and the quad are stacked on one centre line, the fold block sits above the
quad and the CMFB amplifier beside it. The transconductor pair and the quad are
common-centroid, with dummies and guard rings, and the fold sources, cascodes, trim sinks,
loads and mirrors are interdigitated with dummies at the row ends. Blocks use Metal1 to
Metal3, and the straps between them run on Metal4 and Metal5. en reaches only gates, so a
dpantenna of 0.61 um2 to vdd sits beside its inverter in the CMFB block, and the kit's antenna
deck finds no violation in mixer_core, mixer or mixer_iq (`make antenna`). The picture is
drawn from the GDS of `make layout` by scripts/layout_plot.py (`make plots`).

![Layout of cell mixer](plots/layout.png)

## 9. Power-Down and Wake-Up

EN low turns every bias branch off. vbp and vbf are pulled to VDD, vgm and vlo to ground,
and cm_out is parked at ground so the trim sinks draw nothing. The bench current keeps
flowing into its reference diode, and it is excluded from the power-down current because it
comes from the bench source, not from VDD. At wake-up the replica stacks slew vgm and vlo
at 60 uA each, with a 2 pF coupling capacitor on every RF pin allowed for, and the fold
current rises with the real transconductor current, because its replica sits on the RF
pins. vgm carries the larger decoupling (xmcg 200 um2 against 60 um2 on vlo), so it does
not run ahead of vlo, on which its replica's switch finger sits, even where two mixers
share the RF pins and each vgm line charges only half of them (design notes, section 15).

When EN falls, the fold sources must stop no later than the transconductor, or their
current runs on into the loads and lifts the IF common mode. enb pulls vgm and vlo down
within a few nanoseconds, and in the pair the shared RF pins discharge through both
mixers, so the transconductor current is nearly gone 5 ns after the fall. The pull-up of
vbf (xmd2, 8 by 0.13 um on eni) lifts the fold gates and their decoupling, about 5 pF, in
about 3 ns, so the IF common mode falls at once. The wake testbenches let EN fall again
after their final window, and with 2 pF on every RF and LO pin and an EN edge of 1 ns they
hold the highest IF common mode after the fall to 0.55 V, the input range that the wake-up
rows keep for the IF filter. With the pins DC-coupled or with slower EN edges the peak is
higher (section 4). Before the change the pair reached 0.69 V there for about 6 ns (design
notes, section 16).

## 10. I/Q Pair

Cell mixer_iq holds two mixer cells, xi and xq, on one pair of RF pins. The Q LO runs
90 degrees ahead of the I LO, so the wanted tone above the LO leaves as z = I + jQ at
+2 MHz and its image below the LO at -2 MHz, where the complex IF filter rejects it. The
pair shares EN and the supplies, keeps a bench current, an LO pair and an IF pair for each
path, and adds no device of its own.

The pair has the pins below.

| Pin              | Direction | Description                                                          |
|------------------|-----------|----------------------------------------------------------------------|
| rfp, rfn         | input     | RF at 2.402 GHz, shared, biased from both vgm lines through 5 kOhm each |
| loip, loin       | input     | I LO at 2.400 GHz, 300 mV differential amplitude                     |
| loqp, loqn       | input     | Q LO, 90 degrees ahead of the I LO, 300 mV                           |
| ifip, ifin       | output    | I path IF at 2 MHz, common mode 0.310 to 0.435 V (section 3)         |
| ifqp, ifqn       | output    | Q path IF at 2 MHz, common mode 0.310 to 0.435 V (section 3)         |
| en               | input     | CMOS level, high enables both mixers                                 |
| ibias_i, ibias_q | input     | 20 uA each into its mixer's reference diode                          |
| vdd, vss, vss_rf | supply    | shared, as for one mixer                                             |

Each RF pin carries two transconductor gates and two bias resistors, about 0.74 pF and
2.5 kOhm to the mean of the two vgm lines. The testbenches drive the RF and each LO from a
floating source with 50 ohm per side and load every IF pin with 1 pF. Both LO sources start
45 degrees either side of zero, so both quads leave the operating point equally steered.
The image rejection is the part of z at +2 MHz over the part at -2 MHz, fitted with a
complex offset and a linear drift over half an IF period after 20 ns, and it is negative
where the image is the larger. The phase error is the Q path's lag behind the I path less
90 degrees, and the gain imbalance is the Q path's gain less the I path's.

The table gives the pair's figures on the extracted mixer_iq. The gain, balance, image
rejection and power at every corner come from `make iq` (doc/iq.md), and every other figure
from the clean-clone run of `signoff run signoff/mixer_core.toml`, whose iq bench at tt
reads the same gains, balance, image rejection and power. The mismatch column comes from
`signoff run signoff/mixer_iq_mismatch.toml` on the schematic pair without wire loads, at a
20 MHz test IF, as the worst of 30 samples.

| Figure                            | Limit                          | tt     | ss_cold | sf_cold | ff_hot | ff_hot_low | 30 samples, tt       |
|-----------------------------------|--------------------------------|--------|---------|---------|--------|------------|----------------------|
| Conversion gain, I path (dB)      | at least 12                    | 15.36  | 17.60   | 17.82   | 13.01  | 12.29      |                      |
| Conversion gain, Q path (dB)      | at least 12                    | 15.36  | 17.60   | 17.82   | 13.02  | 12.29      |                      |
| Gain imbalance, Q less I (dB)     |                                | +0.002 | +0.003  | -0.001  | +0.003 | +0.003     | +0.104 (sigma 0.045) |
| Phase error (deg)                 |                                | +0.015 | +0.014  | +0.006  | +0.017 | +0.019     | -0.378 (sigma 0.165) |
| Image rejection (dB)              | at least 35, 30 under mismatch | 75.02  | 74.27   | 80.39   | 73.37  | 72.41      | 43.97                |
| Supply power (mW)                 | at most 12 at tt               | 7.06   | 5.81    | 6.08    | 8.26   | 6.33       |                      |
| Wake-up (us)                      | at most 0.5                    | 0.250  | 0.254   | 0.228   | 0.248  | 0.266      |                      |
| IF common-mode peak at wake (V)   | at most 0.55                   | 0.434  | 0.444   | 0.476   | 0.406  | 0.371      |                      |
| IF common-mode dip at wake (V)    | at least 0.2                   | 0.305  | 0.304   | 0.312   | 0.304  | 0.303      |                      |
| IF common-mode peak after EN falls (V) | at most 0.55              | 0.404  | 0.420   | 0.428   | 0.378  | 0.359      |                      |
| Power-down current (uA)           | at most 2 at ff_hot            |        |         |         | 1.10   |            |                      |

The pair's IF common-mode figures at wake-up and after EN falls come from its wake
testbench, with 2 pF on every RF and LO pin and EN edges of 1 ns, and hold for that
connection only, as for one mixer (section 4).

Without mismatch the paths agree within 0.003 dB and 0.02 degree at every corner, which
sets the image rejection at 72 to 80 dB, far above its 35 dB row. At that level the figure
resolves imbalances of a few thousandths of a dB and moves by a few dB with the window
(design notes, section 16). Under mismatch the gain sigma between the paths is 0.51 % and
gain imbalance sets the worst samples. With the image tone at 2.398 GHz (bench iq_image,
extracted, tt) the rejection reads -64.66 dB, which confirms the sign convention.

The image rejection rests on the two LO amplitudes matching. The table gives the short
signed run at tt on the extracted pair with the Q LO set against the I LO's 300 mV, from
`make iq` (doc/iq.md).

| Q LO (mV)                     | 270    | 285    | 300    | 315    | 330    |
|-------------------------------|--------|--------|--------|--------|--------|
| Gain imbalance, Q less I (dB) | -0.352 | -0.158 | +0.003 | +0.138 | +0.252 |
| Phase error (deg)             | +0.822 | +0.434 | +0.035 | -0.376 | -0.799 |
| Image rejection (dB)          | 33.36  | 40.12  | 69.12  | 41.31  | 35.86  |

The gain rises more steeply with the LO below 300 mV than above it (section 7), so a low
Q LO unbalances the paths more than a high one and the image grows faster on that side. Interpolated on the image's amplitude, the rejection falls to 35 dB
with the Q LO 8.4 % below the I LO and stays above it with the Q LO 10 % above, so 35 dB
asks the two LO amplitudes to match within 8 %, before any mismatch of the pair.

Cell mixer_iq measures 204.2 by 275.5 um (56261 um2), with the two mixer cells mirrored
about the horizontal axis, I above and Q below. The RF pair enters on the axis and splits
into equal branches. Both LO pairs enter at the right edge on TopMetal1, each at its own
quad's height, drawn by one procedure as mirror images, so they are equal in width, layer,
length, vias and neighbours (1.43 and 0.95 ohm, 12.85 and 7.17 fF for lop and lon of each
path, design notes section 15). The IF pins leave at the outer edges, and vdd is fed at
the axis on TopMetal2.

![Layout of the I/Q pair](plots/layout_iq.png)

## 11. Verification Status

`signoff run` judges every row at the five locked corners, on the extracted core for the
transistor rows and on the model fitted at that corner for the model rows, and DRC, LVS and
extraction pass on mixer_core, mixer and mixer_iq. In the clean-clone run of `make test`
for this revision every configuration ends in SIGNOFF PASS: signoff/mixer.toml with 15 of
15 rows and 2 of 2 faults, signoff/mixer_core.toml with 14 of 14 rows and 3 of 3 faults,
and signoff/mixer_iq_mismatch.toml. The noise stretch row is missed at ff_hot and
ff_hot_low and gates nothing.

Six planted faults must be caught in every run. A CMFB compensation capacitor at a tenth
turns the phase margin to 26.98 degrees at sf_cold. A vcmref mirror unit given to the master
diode turns the model IIP3 to -4.85 dBm at ss_cold, with the model fitted on the faulty
core, and fails the project's own row at that corner. A strap of the layout on the wrong
pad fails LVS. Q LO lines of the pair drawn with the I sign fail LVS, and the Q LO pins
swapped in both the pair's netlist and its layout turn the signed image rejection of the
short run to -69.16 dB. signoff runs no antenna rules, so `make test` runs the kit's
antenna deck on the three cells, and a copy without the en diode must fail it on an Ant.b
violation of en in each of them.

signoff/pending holds two rows of the project's own. The first says that signoff runs no
antenna rules and which check stands in. The second says that the noise stretch row is
missed at ff_hot and ff_hot_low. Held to two cores beside the revision B commit on the same
machine, CI took 94.2 and 84.6 CPU minutes in two pairs of runs, 89.7 % and 89.3 % of that
commit's, within the 90 % asked
(design notes, section 17).
