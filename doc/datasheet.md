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
the fold nodes, and one bench current of 20 uA sets every bias, gated by EN.

Every figure in this datasheet comes from the schematic of mixer_core with estimated wire
loads, in the runs of `make review` recorded in doc/review_runs.md. No layout has been
drawn, and the Verilog-A model is not built, so no extracted or model figure exists yet.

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

| Parameter                                  | tt    | Worst | Corner   | Limit        |
|--------------------------------------------|-------|-------|----------|--------------|
| Conversion gain, 2 MHz IF, -30 dBm (dB)     | 17.83 | 15.62 | ff_hot   | at least 12  |
| Input-referred noise, 2 MHz (nV/rtHz)      | 6.61  | 7.89  | ff_hot   | at most 12   |
| Wake-up from EN (us)                       | 0.205 | 0.212 | ss_cold  | at most 0.5  |
| CMFB phase margin (deg)                    | 72.3  | 60.0  | ss_cold  | at least 55  |
| CMFB unity-gain frequency (MHz)            | 13.2  | 19.4  | sf_cold  |              |
| Supply power (mW)                          | 3.54  | 4.11  | ff_hot   | at most 6, tt |
| Power-down supply current (uA)             |       | 0.59  | ff_hot only | at most 1 |
| Offset sigma, 30 samples (mV)              | 8.00  |       | tt only  | stretch, 10  |
| IIP3 (dBm)                                 | not built |   |          | at least 0 (model) |

## 4. Operating Point

The operating point of one side with the LO at balance is given below, from the dcop
bench. The fold current covers the quad, the cascode and the trim sink, and the trim sink
stays near 0.1 mA at every corner.

| Quantity                     | tt    | ss_cold | sf_cold | ff_hot |
|------------------------------|-------|---------|---------|--------|
| Gm current (uA)              | 1030  | 952     | 982     | 1096   |
| Gm transconductance (mS)     | 10.1  | 11.4    | 11.7    | 9.1    |
| Fold current (uA)            | 1338  | 1237    | 1288    | 1414   |
| Cascode current (uA)         | 212   | 198     | 204     | 223    |
| Trim current (uA)            | 96    | 87      | 102     | 96     |
| sp (V)                       | 0.32  | 0.31    | 0.32    | 0.32   |
| na (V)                       | 0.82  | 0.74    | 0.71    | 0.94   |
| IF common mode (V)           | 0.37  | 0.38    | 0.39    | 0.36   |
| vlo (V)                      | 0.72  | 0.80    | 0.79    | 0.63   |
| cm_ctl (V)                   | 0.48  | 0.52    | 0.52    | 0.43   |

## 5. Typical Curves

The plots are drawn by scripts/plots.py (`make plots`) from the runs of `make review`.

The IF output at tt with the RF at -30 dBm is a clean 2 MHz tone of about 75 mV peak.

![IF output at tt](plots/conv_if_tt.png)

The output noise depends on the static LO state. Near the steered states the
transconductor and fold sources dominate, and near balance the quad does.

![Output noise by LO state](plots/noise_states.png)

The CMFB loop has a single dominant pole at cm_out. Its phase margin is lowest at the cold
corners, where the OTA's transconductance is highest.

![CMFB loop gain](plots/cmfb_loop.png)

At wake-up the fold current comes up ahead of the transconductor current, so the IF common
mode rises to between 0.8 and 0.95 V for about 60 ns before the Gm current and the CMFB take
over. It settles within 0.22 us of EN at every corner. A following IF filter must tolerate
this excursion, or be enabled after it.

![Wake-up](plots/wake.png)

## 6. Power-Down and Wake-Up

EN low turns every bias branch off. vbp and vbf are pulled to VDD, vgm and vlo to ground,
and cm_out is parked at ground so the trim sinks draw nothing. The bench current keeps
flowing into its reference diode, and it is excluded from the power-down current because it
comes from the bench source, not from VDD. At wake-up the replica stacks slew vgm and vlo
at 60 uA each, with a 2 pF coupling capacitor on every pin allowed for.

## 7. Verification Status

The transistor rows are met on the schematic at every corner. The gain, wake-up and CMFB
rows must be met again on the extracted layout, and the IIP3 and model-gain rows need the
Verilog-A model. These parts and the three planted faults are listed in signoff/pending.
