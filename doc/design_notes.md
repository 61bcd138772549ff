<!-- ------------------------------------------------------------------------
     design_notes.md    Design failures met on the way, and their fixes
     ------------------------------------------------------------------------ -->
# Design Notes

Each entry gives what failed, why, and the fix. Figures are from the schematic of mixer_core
in `signoff sim` runs at the corner named.

## 1. Bias

**Every branch off.** The first operating point had all currents near zero. The bench current
entered the ibias port but the reference diode sat on an unconnected internal node. The
diode and its mirrors now sit on ibias itself.

**Trim sinks driven off.** With the bias mirrors at L = 1 um the NMOS sinks ran 7 to 12 %
high and the PMOS sources up to 13 % high, from channel-length modulation between a diode at
0.5 V and outputs at 0.6 to 0.8 V. The Gm current rose to 1.10 mA per side, vcmref to 0.40 V,
and the fold current no longer covered quad, cascode and trim, so the CMFB pulled cm_out to
0.07 V with the trim sinks off and the IF common mode 40 mV low. The mirrors went to
L = 2 um and the fold sources to 68 fingers, which puts the trim near 0.09 mA at tt and
between 0.08 and 0.09 mA at the corners.

## 2. Conversion gain

**13.2 dB at ff_hot.** The first cut gave 15.7 dB at tt and 13.2 dB at ff_hot. The
transconductor ran at gm/Id of 8 (8.5 mS), and the fold sources sat 0.31 V from VDD, close
to triode, so 17 % of the IF current was lost into their output conductance. M1 and M2 went
to W/L = 80/0.4 (9.9 mS at tt) and na to 0.42 V below VDD, which gave 17.4 dB at tt and
15.2 dB at ff_hot.

## 3. Wake-up

**0.41 us at tt.** vgm and vlo were slewed by 30 uA sources into the decoupling, the gate
capacitance and the 2 pF coupling capacitors allowed on each pin, taking about 0.2 us, and
vbf was slewed by 20 uA into the gates of fold sources of 340 um2. The IF common mode
overshot while the fold current came up ahead of the Gm current, and cm_out had to slew
twice. The replica stacks now run at 60 uA, the vbf replica at 40 uA, the fold sources at
L = 0.7 um, and the compensation capacitor is about 7 pF, which gives 0.20 us at tt and
0.21 us at ss_cold.

## 4. CMFB loop

**55 degrees at sf_cold.** After the wake-up changes the phase margin fell to 55.1 degrees
at sf_cold, with the UGB at 20 MHz. A larger compensation capacitor gave 61 degrees. Then
a smaller decoupling capacitor on vbc (0.25 pF) cost 3 degrees, because the cascode gates
followed the common-mode swing at na through their gate-source capacitance and the
cascodes lost current gain above 10 MHz. vbc now carries 2 pF, which gives 61.5 degrees at
sf_cold and 73 degrees at tt. A 80 fF MIM bypass across each sense resistor was tried and
gave 1.4 degrees only, so it was left out.

## 5. Testbenches

**Noise loop without results.** The first conv run aborted every .noise analysis. The RF
source had no AC value, a `.save` line left .noise with nothing to store, and the loop
counter was lost when .noise made its own plot current. The RF source now has `ac 1`, the
deck saves its transient vectors with `save` and deletes them before the loop, and the
state is kept in a shell variable.

## 6. Stretch rows

**Noise 9.19 nV/rtHz at ff_hot and offset sigma 10.15 mV.** Both stretch rows were missed
by a few percent. The per-device noise of the noise_parts bench at ff_hot showed flicker
noise as half of the fold-source noise and two thirds of the transconductor noise at
2 MHz, and at balance the quad's flicker noise led. The offset was led by the quad's
threshold mismatch. The transconductor went to WL = 63 um2 (W/L kept at 200), the fold
sources to 340 um2 and the switches to 32 um2, each replica with them. This first attempt
gave 7.89 nV/rtHz at ff_hot and 8.0 mV sigma at tt, and raised the gain at ff_hot to
15.6 dB. The phase margin at the cold corners fell to 60 degrees, because the trim current
and with it G rose to 0.1 mA.

## 7. Wake-up sequence

**IF common mode excursion at wake-up.** After the stretch-row changes the IF common mode
rises to 0.95 V for about 60 ns at wake-up, against 0.55 V before, because vbf now settles
ahead of vgm and the whole fold current flows into the loads until the transconductor is
on. The wake-up row is met with 0.21 us, so this was left as it is and is stated in the
datasheet. Parking cm_out at vdd instead, so that the trim sinks take the early fold current, was
tried at every corner. The peak only fell to 0.8 V, and in power-down the parking switch
found a path to vss through the OTA pair and its mirror diode, because vcmref and cm_sense
both sit at 0 V there. It was reverted. Holding vbf back until vgm is up would remove the
excursion.

**Fold current keyed to the RF pins.** A fold bias taken from the Gm replica would still run
ahead, because the pins lag vgm through their 5 kOhm resistors and 2 pF coupling
capacitors. The vbf diode is now fed by two Gm fingers whose gates sit on rfp and rfn,
stacked under a switch finger at vlo so that their Vds equals that of M1. The fold current
is therefore 1.25 times the real Gm current at every instant, and the cascodes see only
the cascode and trim share while the CMFB is still parked. The wake bench gives an IF
common-mode peak of 0.40 to 0.46 V, a dip of at least 0.30 V and a wake-up of 0.25 to
0.28 us over the four corners (`signoff sim signoff/mixer.toml wake`, schematic). The trim
current falls to about 45 uA at tt, which lowers the CMFB loop gain and raises its phase
margin to between 74 and 85 degrees.

## 8. Finger width

**Wide fingers leave the model's range.** Cutting the finger count for extraction was
tried first with 40u fold fingers and 14u to 16u NMOS fingers. The fold current fell from
1.3 mA to 0.28 mA at the same gate voltage and the core latched with na at 25 mV. An
operating point of single devices at tt showed why: the kit's PMOS model gives 3.5 uA/um
up to 15u per finger, 3.0 uA/um at 20u and a quarter of that at 40u, and its NMOS current
density rises by about 20 % for each doubling of the finger width above 3.5u. Fingers now
stay at 10u or less, and each replica uses the finger width of the device it mirrors.

## 9. Linearity

**IIP3 of +0.87 dBm at sf_cold.** The transistor two-tone of the first circuit, with tones
of -30 and -25 dBm at the pins, gave +3.22 dBm at tt, +1.52 dBm at ss_cold, +0.87 dBm at
sf_cold and +4.45 dBm at ff_hot (`make twotone`, schematic, transconductor W = 112 um).
A DC sweep of the transconductor alone gave an intercept above +15 dBm at every corner, so
the pair itself was not the limit. Each variant below was run with `signoff sim` on the
schematic at the named corner.

| Variant                                  | Corner  | IIP3 (dBm) | Note                               |
|------------------------------------------|---------|------------|------------------------------------|
| transconductor W 112 um (first circuit)  | sf_cold | 0.87       |                                    |
| transconductor current 1.25 times        | sf_cold | -0.59      | more IF current, worse             |
| quad W doubled                           | sf_cold | 0.97       | switching is not the limit         |
| loads 1.4 kOhm instead of 1.75 kOhm      | ss_cold | 2.30       | against 1.52, for 2 dB less gain   |
| transconductor W 80 um                   | sf_cold | 2.20       |                                    |
| transconductor W 64 um                   | sf_cold | 3.10       | ss_cold 3.75                       |

The IM3 follows the IF signal current against the 0.2 mA cascode bias, so the cold corners,
where the gain is highest, are the worst. The transconductor went to W = 64 um in sixteen
4 um fingers, with its replicas at the same finger width. This costs gain and noise: on the
schematic the gain at ff_hot fell from 15.6 to 13.5 dB and the noise estimate there rose
from 7.9 to 9.9 nV/rtHz, so the noise stretch row of 9 nV/rtHz is no longer met. W = 56 um
and 48 um were also run at ff_hot and gave 12.9 and 12.3 dB, too close to the 12 dB row.

## 10. Layout

**Resistors lost their pSD.** Magic writes no EXTBlock for rppd, and it drops the pSD of a
resistor cell that it has already written once in the same session. Writing the blocks and
then mixer_core in one session gave resistors that the kit's DRC refused. The block scripts
now add EXTBlock (and pSD where needed) from a small GDS cell read back as read-only, and
`make layout` writes each GDS, mixer_core and mixer, in a session of its own.

**Narrow transconductor fingers broke DRC.** At 4 um the source and drain tracks of the
transconductor no longer fitted across the middle of the fingers, and Metal1 spacing and
Via1 enclosure failed. Below 6 um the tracks now narrow to 1.3 and 0.9 um and stack up from
the bottom of the strips.

**CPU time of the extracted core.** With mixer_fold alone extracted (108 devices where the
schematic has 10), the conv bench at tt took 2.4 to 2.9 times as long as on the schematic.
With the whole core extracted, the conv bench (0.6 us transient and 32 noise states) took
6.8 minutes at tt, against about 1.1 minutes on the schematic, on a loaded machine. The conv
transient was cut from 1.1 us to 0.6 us (one IF period after 0.1 us of settling) and the
offset transient from 0.3 us to 0.2 us before the layout was drawn.

**Extracted against schematic.** On the extracted core the conversion gain is 0.45 to
0.47 dB below the schematic at every corner (15.37 against 15.84 dB at tt, 13.03 against
13.50 dB at ff_hot), the wake-up moves by less than 2 ns and the phase margin by less than
1.1 degrees (`make review` against `signoff sim ... --schematic`). No figure moved past the
0.5 dB, 10 ns or 3 degree marks. The largest rises over the schematic's wire-load estimates
are on na and nb (150 fF against 10 fF) and on sp and sn (57 fF against 5 fF), counted from
the capacitors of the extracted netlist. The node-S capacitance takes signal current during
the LO transitions and is the likelier cause of the gain step.

**Trim range at ss_cold.** With the fold current keyed to the RF-pin replica, the trim sinks
run at 24 uA at ss_cold against 43 uA at tt (dcop, schematic), because the replica's
current tracks the transconductor more closely than the fold ratio assumes there. The
offset row and the wake rows hold, but the trim has little range left below its operating
point at that corner.

## 11. Model

The model and its fits are in model/mixer.va and scripts/model_fit.py. Every figure below
is from `signoff sim signoff/mixer.toml model` or `model_twotone` on the extracted core, or
from the node_probe bench on the schematic, at the corner named.

**Gain 1.0 to 1.3 dB low, unmet after three attempts.** With the loss at node S taken as
the ratio of v(sp) at 2.402 GHz to v(sp) at 2 MHz, LO steered (0.750 at tt), the model
gives 14.25 dB at tt against 15.37 dB on the transistors, and errors of -1.17, -1.26 and
-0.96 dB at ss_cold, sf_cold and ff_hot. The node_probe bench shows where the current goes.
With the LO running, the quad passes 0.506 of the transconductor's RF current to the IF,
while at 240 MHz it passes 0.570, which the static steering curve predicts. The running
quad therefore loses only 11 % at node S, against 28 % that the current probes read with
the LO steered (0.717) and 20 % that v(sp) reads (0.797). A grounded capacitor added at sp
and sn (200 and 400 fF) lowers the steered and the running figures in the same proportion,
so a linear node capacitance behaves alike in both, and the difference lies in the
switches' own charge. Three models were run:

| Attempt | Node-S term                                                        | Gain error, worst corner |
|---------|--------------------------------------------------------------------|--------------------------|
| 1       | factor read at sp and sn, LO steered (the model that landed)       | -1.26 dB, sf_cold        |
| 2       | explicit node S, a capacitor against a pair whose conductance follows the LO | -0.85 dB at tt, the only corner run |
| 3       | half of the switches' gate capacitance at node S counted as not lost, with that capacitance measured on the schematic (237 fF at tt) | -0.66 dB, sf_cold (tt, ss_cold and sf_cold run) |

A fourth variant, which took the LO pin capacitance (375 fF) for the gate capacitance,
came within 0.38 dB, but the LO pin figure is not the capacitance at node S, and the
variant was chosen by its agreement with the transient that it is compared with, so it was
withdrawn. The row model_gain_match stayed in signoff/pending with its best figure until the
running-LO fits of section 13 closed it.

**Switching voltage of 183 mV.** A tanh fitted to the static steering curve over +-0.6 V
followed neither the steep middle nor the flat top, and a fit over the LO swing alone gave
256 mV and a fold gain above 1. The switching voltage now makes the fundamental of the
steering over the LO swing equal to that of the samples, with the full-steering gain taken
at the LO's peak. The fold gain then comes out at 0.99 before its shunt, which is the share
of the switch current that reaches the fold node.

**IIP3 from the wrong stage.** With the cascode cut off by a rounded clip and a linear fold,
the model gave +3.5 dBm at tt and a slope of 3.35 against +5.5 dBm and 3.03 on the
transistors. A DC sweep of the pins with the LO steered gave an intercept of about +5 dBm,
while the transconductor alone gave +20 dBm, so the fold, not the pair, bends the signal.
The fold node now follows the law of a cascode in weak inversion with a shunt at the fold
node, i + i_shunt ln(i / i_cascode) = i_cascode - fold_gain i_switch. Its fit to the fold
sweep gives i_shunt = 16.5 uA at tt, which predicts a small-signal fold gain of 0.928
against 0.923 measured. The cascode cuts off as the switch current passes its bias (R7).

**IIP3 2.4 to 3.8 dB above the transistors.** The model gives +8.39, +6.29, +6.93 and
+9.81 dBm against +5.52, +3.89, +3.16 and +6.67 dBm on the transistors (tt, ss_cold,
sf_cold, ff_hot), so it misses a mechanism. Part of it is the node-S shortfall above: the
running quad sends 1.18 times the current that the model sends into the fold, whose bend
grows as the square of that current, and this accounts for about 1.5 dB. The rest is
distortion at the RF in the quad or at node S, which neither a DC sweep nor a steered AC
run shows. A loss that shrank with the instantaneous switch current closed the gap, but it
applied a phasor magnitude to an instantaneous current, which an explicit node S does not
reproduce, so it was withdrawn. The comparison stayed open in signoff/pending until the
running-LO fits of section 13.

**A node-S ripple current gave -2.2 dBm.** Charging the whole node-S capacitance with the
static rise of sp as the LO steers drives about 0.85 mA at 4.8 GHz into the fold nodes and
nearly cuts the cascodes off every cycle. Most of that capacitance is gate capacitance whose
charge the LO supplies, so the ripple term was dropped.

**Fits past the cascode cut-off.** In the copy with a planted fault the cascodes run at a
fraction of their current, and a one-pin sweep of +-30 % of the transconductor current ran
past the cut-off, where M1's drain falls and its current bends. The transconductor fit now
keeps the current change within 0.8 of the cascode current, over at most +-25 mV, and a
quintic there gives gm1 to gm3 with the fit's residual printed.

**Planted fault too weak.** The first model fault, a vcmref unit wired to the vgm stack,
halved the cascode current and brought the model IIP3 to +0.48 dBm at ss_cold, which does
not fail the row. The fault that landed gives the vcmref unit to the master diode, so
vcmref falls to a third, and the model IIP3 falls to -2.20 dBm at ss_cold and -1.75 dBm at
sf_cold.

## 12. Crossed corners

`make crossed` ran the short benches once at six corners that the locked ones do not cross
(doc/crossed.md). Every transistor row held. The lowest conversion gain was 12.84 dB at
ff_hot_low (ff, 85 C, 1.08 V) on the schematic, where the extracted core would be about
0.46 dB lower, near 12.4 dB, so that corner has the least margin of any. The model's IM3
slope rows missed at ss_hot_low (3.52 and 3.36). There the model's products at -30 dBm
are -115 dBV, 87 dB below the fundamentals and 11 dB above the floor, and the rise between
the two levels is not that of a cubic, probably because the transconductor's gm3 and the
fold's bend nearly cancel. The model IIP3 there is +13.5 dBm from the low level and
+12.7 dBm from the high level, far from its limit, and nothing was changed for it. These
model figures predate the running-LO fits of section 13.

`make crossed` was run again after the decoupling change of section 15, with the model of
section 13. The transistor rows still hold: the lowest gain is 12.84 dB at ff_hot_low on
the schematic, the slowest wake-up 0.352 us at ss_cold_bcs (0.335 us before the change),
the highest common-mode peak 0.509 V at ff_hot_wcs and the lowest dip 0.300 V at fs_cold.
The model now meets its IM3 slope rows at all six corners (3.04 to 3.14 dB/dB), and its
lowest IIP3 is +1.57 dBm at ss_cold_bcs, against +2.41 dBm at the locked ss_cold.

## 13. Model with the LO running

Figures in this section are from `signoff sim signoff/mixer.toml` runs on the extracted
core at the corner named, of the bench named (model, model_twotone, model_running or
model_lo), except where a deck run by hand on the same netlist is named.

**Gain 1.0 to 1.3 dB low, closed.** The steered fits of section 11 read the switching core
and the fold in states that the running mixer never holds. Two block runs with the LO
running now set the model. The first holds na and nb at their operating voltage by sources
and reads the IF current between the holds over the differential RF voltage at the pins.
The second drives a differential test current of 20 uA per fold node, RF idle, and reads
the IF transimpedance with the output pole of the fitted output network taken out. The
model takes node_loss from the first, against its own steering fit, and i_shunt from the
second, against its steered fold gain. The table gives the fits with the steered readings
beside them, from model_twotone in the whole run of .ci/run described under CI time below.

| Corner  | Core, running (mS) | Core, steered (mS) | Fold, running (ohm) | Fold, steered (ohm) | node_loss (steered) | i_shunt, uA (steered) |
|---------|--------------------|--------------------|---------------------|---------------------|---------------------|-----------------------|
| tt      | 4.310              | 3.407              | 1371.3              | 1514.6              | 0.949 (0.750)       | 40.6 (16.5)           |
| ss_cold | 5.038              | 3.997              | 1518.7              | 1660.3              | 0.945 (0.750)       | 31.4 (12.7)           |
| sf_cold | 5.184              | 4.035              | 1515.8              | 1671.6              | 0.950 (0.740)       | 34.9 (12.3)           |
| ff_hot  | 3.671              | 3.001              | 1228.9              | 1337.9              | 0.941 (0.769)       | 39.1 (17.8)           |

The running core passes 1.7 to 2.1 dB more than the steered reading and the running fold
0.7 to 0.9 dB less. With these two terms the gain error of the bench model fell from 1.12,
1.17, 1.26 and 0.96 dB to 0.060, 0.065, 0.070 and 0.047 dB at tt, ss_cold, sf_cold and
ff_hot in that run. The first running runs, at a 10 MHz test IF, had given 0.037 dB at tt
and 0.027 dB at ff_hot (bench model). Because the two runs compose into the
small-signal conversion gain, the row now checks the composition and the implementation of
the model. The split between node_loss and v_sw is checked by the gain at other LO
amplitudes and by the two-tone, below.

**Short running runs.** The running runs use the RF at 2.420 GHz and a 20 MHz test
current, with 20 ns to settle and one 50 ns period of the test IF as the window, so every
tone in the window (LO, RF, their sum and the IF) completes whole periods. The window fits a
linear drift besides the sine. The bench model_running runs the short runs beside full runs
at the conv bench's 2 MHz (RF at 2.402 GHz, 0.1 us settling, 0.5 us window). It ran at tt
and sf_cold once with a first short plan at 10 MHz (2.410 GHz, 30 ns settling, 100 ns
window) and once with the 20 MHz plan that the fits now use. The full runs gave the same
figures both times.

| Corner  | Core, 20 MHz (mS) | Core, 10 MHz (mS) | Core, full (mS) | Fold, 20 MHz (ohm) | Fold, 10 MHz (ohm) | Fold, full (ohm) |
|---------|-------------------|-------------------|-----------------|--------------------|--------------------|------------------|
| tt      | 4.3100 (+0.50 %)  | 4.2973 (+0.21 %)  | 4.2884          | 1371.3 (-0.04 %)   | 1371.6 (-0.02 %)   | 1371.9           |
| sf_cold | 5.1837 (+0.50 %)  | 5.1698 (+0.23 %)  | 5.1578          | 1515.8 (+0.04 %)   | 1515.3 (+0.01 %)   | 1515.2           |

The 20 MHz runs put the model 0.04 dB high against full runs, which is well inside the gain
row, and they halve the cost of the running runs, which set the length of every corner's
fits. A deck run by hand at tt with a 300 ns record at 10 MHz showed settling times from 10
to 200 ns moving the core by less than 0.2 % and the fold by less than 0.03 %.

**A 1 mOhm hold slowed the solver.** With the fold nodes held through 1 mOhm, a 20 ns deck
of the core run by hand at tt took 86 s, 51 s of it in LU factorisation, against 28 s and
3.2 s with 10 or 100 mOhm. The hold is 10 mOhm, which moves na by less than 1 uV at the IF.

**Extracted runs three times slower at ff_hot.** A 40 ns conversion transient of the
extracted core, run by hand, took 123 s at ff_hot against 43 s at tt, with the same 4008
time points and 13,000 Newton iterations. Model evaluation took the same time at both corners. The LU
factorisation took 13 times as long, because the factored matrix held 29,477 entries
against about 9,300 at tt. The sparse solver fixes its pivot order during the operating
point, and at ff with 85 C and bcs resistors the first direct Newton attempt passes an
iterate where six r3_cmc bias resistors see more than 9.9e9 V (their vmax warning), so the
order is chosen on those values. Removing the two shorted dummies with large source areas
or flushing denormals changed nothing. The cause therefore lies in the simulator's
operating-point start, not in the circuit or the kit's models, and no corner was changed.
The option noopiter starts every operating point with gmin stepping and avoids the iterate.

| Run at ff_hot (0.6 us conversion transient) | Time (s) | Conversion gain (dB) |
|---------------------------------------------|----------|----------------------|
| default start                               | 1873     | 13.02970             |
| noopiter                                    | 667      | 13.02970             |
| KLU solver                                  | 667      | 13.02970             |

KLU gives the same speed, but it breaks .noise, which the conv bench needs, so noopiter is
set in [spice] options of both configurations. The bench model at ff_hot then gave
13.0297 dB on the transistors, as before.

**IIP3 within 2 dB.** The larger core current and the larger fold shunt both lower the
model's intercept. The model now reads 4.51, 2.41, 2.74 and 6.58 dBm at tt, ss_cold,
sf_cold and ff_hot (model_twotone in the run of .ci/run below), against 5.52, 3.89, 3.16
and 6.67 dBm on the transistors, so it follows them within 1.5 dB and sits below them at
every corner. The IIP3 row is still met with 2.4 dB to spare. doc/twotone.md holds the
record. The planted model fault, fitted on its faulty core with the running runs too, now
gives -4.86 dBm at ss_cold against -2.20 dBm before (fault_circuit_model in the same run).

**Gain away from the fitted LO amplitude.** With the fits taken at 300 mV, the model reads
0.30 dB above the transistors at 240 mV and 0.01 dB below at 360 mV at tt, and 0.18 dB and
0.04 dB above at sf_cold (model_lo in `make twotone`, doc/twotone.md). The transistors lose 0.86 dB from 300
to 240 mV at tt, the model 0.62 dB, so the fitted steering is somewhat sharper than the
running quad's. No row reads this, and the model was left as it is.

**CI over its 30-minute aim.** The first whole run of .ci/run with the running fits took
55.6 minutes and 355 CPU minutes, with eight offset samples and two bias decks of a study
run beside it. Thirty offset samples of 0.2 us took 4.3 to 4.9 CPU minutes each (about
135 in all). The model benches, whose fits ran up to four ngspice processes each, held the
load near 20 on 8 cores, and the CPU minutes of each run rose with it (14.5 for the conv
transient at ff_hot, which took 11 on a quieter machine). Eight offset samples at
tt, run by `signoff sim ... offset --samples 8` with a copy of the deck that printed the
mean over other windows, gave the same offset within 0.04 mV over 0.05 to 0.1 us as over
0.1 to 0.2 us, and the same sigma (5.79 mV). The offset transient is now 0.1 us with its
mean from 50 ns, and each corner's fits run two processes at most (the steered runs beside
the running ones), with the transistor conv transient of the bench model as a third. The
bench model now compares model and transistors over half an IF period (0.1 to 0.35 us).
Read again from the 0.6 us tables of that first run, the shorter window moved the
transistor gain by 0.0007 dB at most and the gain error by 0.0031 dB at most, at every
corner.

**CI time.** .ci/run on a clean clone of the commit that set the 20 MHz running runs, with
an empty HOME and nothing else running, took 30 min 7 s and 206 CPU minutes on 8 cores and
ended with SIGNOFF PASS on both configurations. Of that, 2.5 minutes went to the set-up,
the layout, the model and the 126 tests before the first simulation. The table gives each
bench's wall and CPU minutes at each corner, read from /proc for every ngspice process of
that run every 2 s, so a run shorter than 2 s does not show. The offset bench's figure
covers its 30 samples, the bench model includes its fits and both conv transients, and the
cmfb runs took under 0.1 minute each.

| Bench, wall / CPU (min)               | tt          | ss_cold     | sf_cold     | ff_hot      | CPU, all corners (min) |
|---------------------------------------|-------------|-------------|-------------|-------------|------------------------|
| conv                                  | 15.7 / 12.1 | 16.1 / 12.5 | 16.0 / 12.3 | 15.3 / 11.9 | 48.7                   |
| model_twotone                         | 4.4 / 5.7   | 4.3 / 5.6   | 4.4 / 5.0   | 3.9 / 4.7   | 21.0                   |
| model                                 | 9.3 / 12.2  | 9.5 / 12.4  | 9.4 / 11.6  | 9.1 / 11.1  | 47.2                   |
| wake                                  | 0.2 / 0.2   | 0.3 / 0.3   | 0.2 / 0.2   | 0.2 / 0.3   | 1.0                    |
| pd                                    |             |             |             | 0.1 / 0.1   | 0.1                    |
| offset, 30 samples                    | 9.7 / 59.5  |             |             |             | 59.5                   |
| model_twotone, fault_circuit_model    | 3.1 / 5.1   | 3.3 / 6.3   | 3.2 / 6.2   | 2.8 / 4.6   | 22.1                   |

The ff_hot runs now cost the same as the others. The conv transient still takes about 12
CPU minutes at each corner, and the thirty offset samples are the largest single item. The
wall time stands at the 30-minute aim, with nothing to spare.

## 14. Bench Frequencies and CI Time of conv and offset

**Readers held the RF frequency as a constant.** conv_post read the RF at the pins at
2.402 GHz whatever the bench drove, so a run at 2.480 GHz (LO 2.478 GHz) printed 50.9 dB of
gain. Every deck whose waveforms a reader fits now prints its LO and RF frequencies, its RF
source amplitude and, where the reader needs it, its window to a tones file beside the
table (`.csparam`, `set numdgt=12`, `print ... > NAME_tones.txt`), and the reader takes
them from there, with the IF at |frf - flo|. A missing tones file, a line that is not
name = value, a missing name or a value that is not positive fails the run, and so does an
RF at the pins below half the source amplitude. The table lists the tones files.

| Bench               | Tones file                                                    | Values                   |
|---------------------|---------------------------------------------------------------|--------------------------|
| conv                | conv_tones.txt                                                | flo frf arf tstart tstop |
| lo_sweep            | lo_sweep_tones.txt, one for the seven runs                    | flo frf arf tstart tstop |
| node_probe          | node_probe_tones.txt                                          | flo frf arf tstart tstop |
| twotone             | twotone_low_tones.txt, twotone_high_tones.txt                 | flo f1 f2 arf            |
| model, model_lo     | conv_transistor_tones.txt, conv_model_tones.txt (and _240mv)  | flo frf arf tstart tstop |
| model_twotone       | model_twotone_low_tones.txt, model_twotone_high_tones.txt     | flo f1 f2 arf            |
| iq, iq_short, iq_image, iq_period | iq_tones.txt                                    | flo frf arf tstart tstop |

The running-LO block runs of model_fit.py are unchanged, because the script writes and
reads their tables from one plan that holds their frequencies.

**RF at the pins over half a beat period.** The RF pins carry the RF (10.406 mV at tt,
extracted), a product at 2 flo - frf (2.398 GHz, 9.5 uV) and less than 0.5 uV at the LO.
Over half the 2 MHz beat the product is not orthogonal to the LO term, so a fit of the RF
and the LO alone read the RF 0.03 % high (10.409 mV), which is 0.0024 dB of gain. The one
reader, mixmeas.rf_at_pins, fits the product too and reads 10.4058 mV over either half of
the 0.5 us window, as over the whole window.

**Conversion over half an IF period.** The conv transient now settles for 0.1 us and reads
0.1 to 0.35 us, as the bench model does. State 32 - k of the noise estimate holds the same
static LO voltage as state k, so states 0 to 16 are solved and all 32 lines are written,
which leaves the 32-state mean unchanged. The table compares the bench before and after on
the extracted core at tt (`signoff sim signoff/mixer.toml conv --corner tt` under
`/usr/bin/time -v`, on a machine shared with other runs at a load of 6 to 9 on 8 cores).

| conv at tt, extracted                  | cg_db   | power_mw | vn_nv  | CPU (min) |
|----------------------------------------|---------|----------|--------|-----------|
| 0.6 us transient, 32 .noise solves     | 15.3687 | 3.5317   | 8.7001 | 14.3      |
| 0.35 us transient, 17 .noise solves    | 15.3690 | 3.5316   | 8.6998 | 7.7       |

**Offset over 40 to 60 ns.** The review bench offset_windows runs the offset deck for 0.1 us
and prints the mean over several windows. Eight samples at tt (`signoff sim
signoff/mixer.toml offset_windows --samples 8`, extracted) gave the offsets in the table
(mV). The last column is the offset bench itself with its new 60 ns transient.

| Sample | 50 to 100 ns | 30 to 50 ns | 40 to 60 ns | offset, 60 ns run |
|--------|--------------|-------------|-------------|-------------------|
| 1      | -0.152       | -0.132      | -0.142      | -0.142            |
| 2      | 4.482        | 4.476       | 4.480       | 4.480             |
| 3      | -5.304       | -5.357      | -5.335      | -5.335            |
| 4      | -4.001       | -3.983      | -3.990      | -3.990            |
| 5      | -7.769       | -7.827      | -7.798      | -7.798            |
| 6      | -1.087       | -1.071      | -1.082      | -1.082            |
| 7      | 2.506        | 2.495       | 2.499       | 2.499             |
| 8      | -13.367      | -13.366     | -13.368     | -13.368           |
| sigma  | 5.788        | 5.797       | 5.793       | 5.793             |

Every window from 20 to 40 ns onwards stays within 0.1 mV of 50 to 100 ns on every sample.
The window 40 to 60 ns (48 LO periods) is the shortest of the grid whose sigma prints the
same as the longer window's, with 0.031 mV at most between them on any sample. The offset
still moves by a few tens of microvolts after 50 ns, so the windows agree to that level and
no better.

**One sample is refused.** `signoff sim --samples 1` is refused (it takes 0, or 2
and more), so the paired timing of the two offset decks used two samples each.

## 15. I/Q Pair

Figures in this section come from `signoff sim` or `signoff run` on the extracted mixer_iq
(signoff/mixer_core.toml) or on the schematic pair (signoff/mixer_iq_mismatch.toml, or
`--schematic`), as each paragraph names.

**Layout.** mixer_iq places xi above the RF axis and xq below it, flipped, and
layout/mixer_iq.tcl draws every wire for the I half and its mirror image for the Q half, so
both LO pairs come from one procedure. Apart from the pin labels, each drawn layer of the
GDS equals its mirror image about the axis (a KLayout XOR of the built GDS). Both LO pairs
enter at the right edge, each at its own quad's height, so neither crosses the other cell
or any IF or RF wire. The LO lines run on TopMetal1 (18 mOhm/sq against 88 for Metal5),
2.2 um wide, and each drops onto the mixer's Metal5 port through four TopVia1 cuts. The
table gives each line from its pin to the port. R follows the centre line with the one bend
counted as 0.56 square, from the SG13G2 Process Specification, sections 2.13 (TopMetal1,
18 mOhm/sq, 15 to 21) and 2.14 (TopVia1, 2.2 ohm a cut, 1 to 4). C is the capacitance on the
pin's net in the extracted mixer_iq less that on the port's net in the extracted mixer
(`signoff extract signoff/mixer_core.toml mixer mixer_iq`, Magic, C only).

| Line | Layer     | Width (um) | Length (um)        | Vias      | R (ohm)              | C, line (fF) | C, whole net (fF) |
|------|-----------|------------|--------------------|-----------|----------------------|--------------|-------------------|
| loip | TopMetal1 | 2.2        | 109.1, one bend    | 4 TopVia1 | 1.43 (0.88 + 0.55)   | 12.85        | 50.28             |
| loqp | TopMetal1 | 2.2        | 109.1, one bend    | 4 TopVia1 | 1.43 (0.88 + 0.55)   | 12.85        | 50.28             |
| loin | TopMetal1 | 2.2        | 48.2               | 4 TopVia1 | 0.95 (0.39 + 0.55)   | 7.17         | 44.14             |
| loqn | TopMetal1 | 2.2        | 48.2               | 4 TopVia1 | 0.95 (0.39 + 0.55)   | 7.17         | 44.14             |

The I and Q lines are equal to the last digit of the extraction. Within each pair lop has
0.48 ohm and 5.7 fF more than lon, which is the same in both paths and so leaves the image
rejection alone. Over the kit's range the lines span 0.99 to 2.03 ohm and 0.58 to 1.46 ohm.

**Supplies of the pair.** Fed from the I rail through a Metal4 strap, the Q cell (2.9 mA)
would have sat about 35 mV low, so vdd is fed at the axis on a TopMetal2 strap, about 1 mV
to each half. The vss rails were first joined at one end only, which sent the Q current
along 190 um of rail, and are now joined at both. vss_rf on Metal5 alone would have put
about 1.5 ohm of common source resistance under both transconductors, so it runs on Metal5
and TopMetal1 together (about 0.3 ohm).

**Quadrature LO start.** With the I LO starting at zero and the Q LO at its peak, the
operating point holds one quad at balance and the other fully steered, so the two IF common
modes settle apart for about 100 ns. A first short run at a 20 MHz test IF (20 to 70 ns)
read Q 0.021 dB above I on average against a whole 2 MHz period, and an IRR 2 to 7 dB off,
on six mismatch samples of the schematic pair. A 10 MHz plan (30 to 130 ns) halved the
error at 26.0 CPU minutes for thirty samples against 16.5. The two LO sources now start
45 degrees either side of zero, still 90 degrees apart, so both quads leave the operating
point equally steered. The table compares the 20 MHz short run with the iq bench (2 MHz,
0.1 to 0.35 us) and with a whole 2 MHz period (iq_period, 0.1 to 0.6 us) on the same six
samples (`signoff sim signoff/mixer_iq_mismatch.toml iq_short iq iq_period --samples 6`,
schematic). Gain and phase are given as short run / whole period, and the last column is
the I gain of the short run less that of the whole period.

| Sample | IRR short (dB) | IRR half period (dB) | IRR whole period (dB) | Gain imbalance (dB) | Phase error (deg) | I gain, short less whole (dB) |
|--------|----------------|----------------------|-----------------------|---------------------|-------------------|-------------------------------|
| 1      | 58.88          | 61.23                | 62.58                 | +0.0036 / +0.0040   | -0.128 / -0.081   | -0.198                        |
| 2      | 50.85          | 52.28                | 51.79                 | -0.0353 / -0.0345   | -0.232 / -0.188   | -0.199                        |
| 3      | 49.17          | 48.93                | 48.70                 | -0.0563 / -0.0570   | -0.145 / -0.189   | -0.198                        |
| 4      | 53.84          | 54.22                | 54.78                 | +0.0324 / +0.0307   | +0.092 / +0.053   | -0.200                        |
| 5      | 54.12          | 56.88                | 56.50                 | +0.0050 / +0.0034   | +0.223 / +0.170   | -0.199                        |
| 6      | 55.78          | 58.07                | 59.20                 | +0.0047 / +0.0066   | -0.184 / -0.118   | -0.197                        |

The short run now reads the gain imbalance within 0.002 dB of the whole period, and the
phase error within 0.066 degree. Near 50 to 60 dB that moves the rejection by up to
3.7 dB, and at 30 dB by less than 0.1 dB. The I gain of each sample sits 0.2 dB lower at
20 MHz, the IF pole's share, and alike in every sample, so every bench carries the same
mismatch draw for a given seed.

**Thirty samples.** `signoff run signoff/mixer_iq_mismatch.toml -j 3` ended in SIGNOFF PASS
in 14.3 CPU minutes (schematic pair, 20 MHz test IF, tt). The table summarises the thirty
samples.

| Figure                        | Minimum | Mean    | Sigma  | Maximum |
|-------------------------------|---------|---------|--------|---------|
| Image rejection (dB)          | 43.97   | 53.28   | 5.32   | 65.10   |
| Gain imbalance, Q over I (dB) | -0.0610 | +0.0100 | 0.0446 | +0.1038 |
| Phase error (deg)             | -0.3783 | +0.0120 | 0.1653 | +0.2388 |

The gain sigma is 0.51 %, about half of the budget of the plan, and gain imbalance sets the
worst samples (10, 23 and 11, at 43.97, 44.48 and 45.93 dB). The table lists every sample.

| Sample | IRR (dB) | Gain (dB) | Phase (deg) | Sample | IRR (dB) | Gain (dB) | Phase (deg) |
|--------|----------|-----------|-------------|--------|----------|-----------|-------------|
| 1      | 58.88    | +0.0036   | -0.1282     | 16     | 54.63    | +0.0221   | -0.1550     |
| 2      | 50.85    | -0.0353   | -0.2319     | 17     | 49.04    | +0.0586   | +0.1208     |
| 3      | 49.17    | -0.0563   | -0.1455     | 18     | 50.35    | -0.0471   | +0.1567     |
| 4      | 53.84    | +0.0324   | +0.0916     | 19     | 53.35    | +0.0038   | -0.2450     |
| 5      | 54.12    | +0.0050   | +0.2229     | 20     | 54.02    | +0.0287   | -0.1271     |
| 6      | 55.78    | +0.0047   | -0.1836     | 21     | 47.41    | +0.0662   | +0.2187     |
| 7      | 50.97    | -0.0476   | -0.0799     | 22     | 47.89    | -0.0402   | -0.3783     |
| 8      | 60.73    | +0.0127   | +0.0638     | 23     | 44.48    | +0.0989   | +0.2079     |
| 9      | 54.53    | +0.0320   | -0.0394     | 24     | 48.73    | +0.0628   | -0.0674     |
| 10     | 43.97    | +0.1038   | +0.2388     | 25     | 53.04    | -0.0312   | +0.1516     |
| 11     | 45.93    | +0.0848   | +0.1499     | 26     | 58.88    | +0.0026   | +0.1292     |
| 12     | 63.66    | -0.0022   | -0.0738     | 27     | 49.06    | -0.0610   | -0.0376     |
| 13     | 59.36    | +0.0044   | +0.1198     | 28     | 52.93    | -0.0392   | -0.0006     |
| 14     | 65.10    | +0.0008   | -0.0635     | 29     | 58.51    | +0.0029   | +0.1347     |
| 15     | 53.82    | +0.0012   | +0.2334     | 30     | 55.42    | +0.0270   | +0.0777     |

**The pair at every corner.** doc/iq.md holds the iq bench on the extracted pair at the
four corners and the image tone at tt. Its runs are the two `signoff sim` commands of
`make iq`, started side by side by hand, and the record was written by
scripts/iq_record.py as the target writes it. The paths give 13.01 to 17.82 dB and the
image rejection 68.80 to 71.75 dB, and the image tone reads -66.68 dB. After the
decoupling change `make iq` was run again as the target runs it (36 minutes, 92 CPU
minutes): the gains, balance and power print the same, and the image rejection reads
68.83 to 71.76 dB, the image tone again -66.68 dB.

**The 10 ps step cap.** Every transient here caps the step at 10 ps, and the extracted
pair's iq_short run then takes exactly 7008 points in 4.4 CPU minutes. With the cap at
20 ps ngspice takes 3547 points in 2.35 minutes, but the RF at the pins reads 0.07 dB lower
and the IF output 0.12 dB lower (tt, extracted). The cap was kept, so every bench of the
pair integrates as the single mixer's conversion benches do (the offset bench alone now
takes 20 ps, see below).

**Wake-up of the pair overshoots.** On the extracted pair the IF common mode of both paths
peaks at 0.458, 0.520, 0.556 and 0.417 V at tt, ss_cold, sf_cold and ff_hot (wake_iq),
against 0.430 to 0.462 V for one mixer, so the pair misses the 0.55 V of the single
mixer's own row at sf_cold by 6 mV. The schematic pair peaks at 0.548 V there. The shared
RF pins tie the two vgm lines together, the transconductor current rises sooner and
overshoots its final value by 12 % (2.21 against 1.98 mA a side at 0.23 us), and the fold
current, keyed to the same pins, carries the common mode up before the CMFB catches it.
One mixer with 0.5 or 1 pF of coupling, whose pins charge faster than the pair's, peaks at
only 0.449 and 0.452 V at sf_cold, so pin speed alone is not the cause. The pair adds no
device, so the fix lies in the mixer cell's wake-up chain (design review, W1 and W2).
Wake-up time itself was 0.197 to 0.228 us, within its 0.5 us row.

**vgm ahead of vlo.** The bias lines of the schematic pair at sf_cold (a copy of the
wake_iq deck saving them) showed the cause. Each vgm line of the pair charges half of the
shared RF pins' coupling, while each vlo line still charges the whole of its own LO pins,
so vgm runs ahead: 0.478 against 0.329 V for one mixer 80 ns after EN, while vlo stands at
0.329 and 0.314 V. The vgm replica's switch finger has its gate on vlo, so while vlo lags the
replica needs a higher vgm to pass its 60 uA. vgm peaked at 0.613 V against its final
0.537 V, the RF pins followed to 0.604 V, and the transconductor current overshot. In the
test with 0.5 or 1 pF of coupling the LO pins charged faster too, which is why that mixer
did not overshoot. The decoupling of vgm (xmcg) was raised against that of vlo (xmcl) in
the same band of the bias cell. The table gives the peak of the schematic pair at sf_cold
and the slowest wake-up of one schematic mixer (ss_cold, the last exit of its IF common
mode from the 10 mV band), from copies of the wake_iq and wake decks at the four corners
with the sizes edited:

| xmcg W/L (um) | xmcl W/L (um) | Pair peak, sf_cold (V) | One mixer, wake-up (us) |
|---------------|---------------|------------------------|-------------------------|
| 10/10         | 10/10         | 0.548                  | 0.296                   |
| 20/10         | 10/10         | 0.487                  | 0.308                   |
| 40/10         | 10/10         | 0.459                  | 0.331                   |
| 10/17         | 10/9          | 0.496                  | 0.306                   |
| 10/20         | 10/6          | 0.471                  | 0.311                   |
| 10/22         | 10/4          | 0.462                  | 0.315                   |

xmcg went to 10/20 and xmcl to 10/6 (10/22 and 10/4 gave 9 mV more for a third less
vlo decoupling), which fill the band from the old xmcg to the tie drop
at its right edge, so the cell keeps its outline (`make layout`; `signoff run
signoff/mixer_core.toml --only drc,lvs,pex`: DRC, LVS and extraction pass on all three
cells). On the extracted pair (`signoff sim signoff/mixer_core.toml wake_iq`, four
corners) the peak is now 0.434, 0.444, 0.476 and 0.406 V at tt, ss_cold, sf_cold and
ff_hot, the dip at least 0.300 V, the wake-up 0.228 to 0.254 us and the transconductor
overshoot 4.7 % at most (ss_cold). One extracted mixer (`signoff sim signoff/mixer.toml
wake`) peaks at 0.401 to 0.458 V and wakes in 0.277 to 0.314 us, against 0.264 to
0.297 us before. The steady state is unchanged: conv at tt on the extracted core gives
15.3690 dB and 8.6998 nV/rtHz before and after, so the smaller xmcl adds no noise.

**Offset at a 20 ps step cap.** The offset bench reads a DC mean, where the step cap of
the other transients matters less than for an IF amplitude. After the decoupling change every
mismatch sample of the extracted core gives a new offset, most likely because the
extraction numbers the devices anew and each draw lands on another device (the schematic
pair, whose device order did not change, gives the same worst sample as before, 43.97 dB
at sample 10), so
the windows were checked again on the new set. Eight samples at tt, extracted
(`signoff sim signoff/mixer.toml offset_windows --samples 8`, and `offset --samples 8` with
the cap at 10 ps and at 20 ps), give these offsets (mV):

| Sample | 50 to 100 ns, 10 ps | 40 to 60 ns, 10 ps | offset, 20 ps | 20 ps less 10 ps |
|--------|---------------------|--------------------|---------------|------------------|
| 1      | 2.658               | 2.668              | 2.679         | +0.011           |
| 2      | 0.850               | 0.849              | 0.868         | +0.019           |
| 3      | -2.616              | -2.648             | -2.658        | -0.009           |
| 4      | -7.185              | -7.172             | -7.195        | -0.023           |
| 5      | -11.537             | -11.560            | -11.573       | -0.013           |
| 6      | -6.496              | -6.485             | -6.531        | -0.046           |
| 7      | 6.171               | 6.163              | 6.155         | -0.008           |
| 8      | -11.700             | -11.703            | -11.771       | -0.068           |
| sigma  | 6.602               | 6.604              | 6.623         |                  |

The 40 to 60 ns window still reads within 0.032 mV of 50 to 100 ns. The 20 ps cap moves
each sample by 0.068 mV at most and the sigma by 0.3 %, against a stretch row of 10 mV,
and the eight runs took 380 CPU seconds against 667 at 10 ps (43 % less). The offset bench
now caps its step at 20 ps; offset_windows stays at 10 ps as the reference.

**CI time with the pair.** Two clean clones were run as CI runs them (`time bash .ci/run`
with an empty HOME, CI=true and no standard input) on one 8-core machine with nothing else
running: the commit before the pair and the commit that added it with the single mixer's
shorter conv and offset runs. The first took 236.6 CPU minutes (user and system) and
38.4 minutes, the second 216.8 CPU minutes and 50.9 minutes. A last run of the same
benches (the commit that gave the iq bench 60 minutes) took 239.4 CPU minutes and
53.9 minutes, so the pair's CI stands within the spread between runs of the same benches
(about 10 %), 19.8 CPU minutes under today's in one run and 2.8 over it in the other. At that point one run of the single mixer's CI had been made, so its own spread was not known. The table gives each bench's CPU minutes at each
corner in the second run, read from /proc for every simulator process every 2 s, so a run
shorter than 2 s does not show. The offset and mismatch figures cover all 30 samples, the
bench model includes its fits and both conversion transients, and the fault rows are the
reruns that each planted fault makes.

| Bench, CPU (min)                        | tt    | ss_cold | sf_cold | ff_hot | All corners |
|-----------------------------------------|-------|---------|---------|--------|-------------|
| conv                                    | 7.45  | 7.55    | 7.27    | 7.21   | 29.5        |
| model                                   | 12.79 | 13.27   | 12.12   | 11.40  | 49.6        |
| model_twotone                           | 6.03  | 6.05    | 5.21    | 5.07   | 22.4        |
| wake                                    | 0.22  | 0.20    | 0.18    | 0.17   | 0.8         |
| pd                                      |       |         |         | 0.13   | 0.1         |
| offset, 30 samples                      | 37.55 |         |         |        | 37.6        |
| model_twotone, fault_circuit_model      |       |         |         |        | 20.4        |
| iq, extracted pair                      | 18.20 |         |         |        | 18.2        |
| iq_short, extracted pair                | 3.44  |         |         |        | 3.4         |
| iq_short, fault_iq_swap                 | 4.41  |         |         |        | 4.4         |
| wake_iq, extracted pair                 | 0.62  | 0.59    | 0.56    | 0.59   | 2.4         |
| pd_iq, extracted pair                   |       |         |         | 0.32   | 0.3         |
| iq_short, schematic pair, 30 samples    | 16.95 |         |         |        | 17.0        |

The cmfb runs of both configurations and of fault_circuit took under 0.05 minute each. The
rest, about 13 minutes, went to the tests, the layout, the model and signoff's own work,
DRC, LVS and extraction among them. Against section 13 the conv bench fell from about 12 to
7.4 CPU minutes a corner and the offset bench from 59.5 to 37.6, which pays for the pair's
46 minutes. The configurations ran one after the other, so the wall time was 50.9
minutes, with the 18-minute iq run of the extracted pair after the whole of
signoff/mixer.toml.

**CI time after the decoupling change.** With the session's work on the circuit and the
offset bench done, both runs were made again the same way on one 8-core machine, nothing
else running, the commit before the pair first: dc86c75 took 245.1 CPU minutes (243.3 user
and 1.8 system) and 36.4 minutes, 126 passed and SIGNOFF PASS on both configurations; the
commit with the pair, the decoupling change and the 20 ps offset cap (89580de) took
204.0 CPU minutes (202.2 and 1.8) and 47.5 minutes, 204 passed and SIGNOFF PASS on all
three configurations. The pair's CI is 41.1 CPU minutes (17 %) below that of the single
mixer alone, beyond the 10 % spread seen between runs of the same benches (236.6 and
245.1 CPU minutes for dc86c75 on two days). Each bench's CPU minutes in the second run,
read from /proc as above:

| Bench, CPU (min)                        | tt    | ss_cold | sf_cold | ff_hot | All corners | dc86c75 |
|-----------------------------------------|-------|---------|---------|--------|-------------|---------|
| conv                                    | 8.12  | 8.43    | 8.18    | 7.97   | 32.7        | 58.4    |
| model                                   | 14.12 | 14.65   | 13.50   | 13.13  | 55.4        | 55.9    |
| model_twotone                           | 5.93  | 5.94    | 5.15    | 5.18   | 22.2        | 26.2    |
| wake                                    | 0.28  | 0.28    | 0.25    | 0.21   | 1.0         | 1.1     |
| pd                                      |       |         |         | 0.16   | 0.2         | 0.2     |
| offset, 30 samples, 20 ps cap           | 19.80 |         |         |        | 19.8        | 70.7    |
| model_twotone, fault_circuit_model      |       |         |         |        | 22.1        | 25.2    |
| iq, extracted pair                      | 16.74 |         |         |        | 16.7        |         |
| iq_short, extracted pair                | 3.32  |         |         |        | 3.3         |         |
| iq_short, fault_iq_swap                 | 3.62  |         |         |        | 3.6         |         |
| wake_iq, extracted pair                 | 0.55  | 0.61    | 0.58    | 0.55   | 2.3         |         |
| pd_iq, extracted pair                   |       |         |         | 0.36   | 0.4         |         |
| iq_short, schematic pair, 30 samples    | 13.08 |         |         |        | 13.1        |         |

The offset cap saves about 18 CPU minutes against the run of bb2d44b (37.6), and the pair's
benches take 39.4. The wall time, 47.5 minutes, stays above the 30-minute aim, because the
17-minute iq run of the extracted pair starts after the whole of signoff/mixer.toml.

**Configurations side by side cost CPU time.** To bring the wall time toward 30 minutes,
`make signoff` once ran the three configurations side by side. A clean clone of that
commit, run the same way, took 39.9 minutes but 263.6 CPU minutes, because about twenty
simulator processes then shared eight cores and each ran slower, and the iq run of the
extracted pair passed signoff's 30-minute limit, so the run failed. The configurations run
one after the other again, the iq bench may take 60 minutes (`minutes = 60`), and the wall
time stays above its 30-minute aim.

## 16. Revision B

Figures in this section come from `signoff sim` on the extracted core (signoff/mixer.toml)
or on the extracted pair (signoff/mixer_core.toml) at the corner named. Where a figure was
read again from a run's own tables over another window, or from a deck run by hand on the
run's netlist, the paragraph says so. CPU times are user and system seconds of the whole
`signoff sim` command under `/usr/bin/time`, which counts the simulators it waits for, with
the files before and after the change run side by side on the shared 8-core machine.

**EN antenna.** signoff runs the kit's DRC deck without its antenna rules, so nothing judged
en until the kit's antenna deck (antenna rules only) was run on the drawn cells. en reaches
only gates, those of the enable inverters of the bias and CMFB blocks (1.5 um2 in all), and
it runs between the blocks on the Metal4 and Metal5 straps of the core. Without a
protection diode on the net its cumulative metal-to-gate ratio may be at most 200 (Ant.b),
and with one it may be 20000 (Ant.e). A dpantenna of 0.78 by 0.78 um (0.61 um2, the Ant.g
minimum being 0.16) is placed in the CMFB block to the right of the enable inverter, with
its anode on en and its own well tied to the vdd feed, and it is entered as xdant in
circuits/mixer_cmfb.spice. The diode is reverse-biased while en is at or below vdd, and it
fits in the empty corner of the block, so the areas stay at 26036 and 56261 um2. signoff's
extraction writes it as `X94 en vdd dpantenna l=0.78u w=0.78u`, and its LVS matches it
against the circuit file (`signoff run signoff/mixer_core.toml --only drc,lvs,pex`, DRC,
LVS and extraction pass on mixer_core, mixer and mixer_iq).

The table gives scripts/antenna_check.py on the built GDS. The cells before the diode were
built in the copy of `make antenna-fault`, whose patch takes the diode out and leaves the
cells as they were drawn before it, and the cells after it come from `make antenna`.

| Cell       | Before: items | Before: worst Ant.b ratio | After: items | After: en ratio, limit |
|------------|---------------|---------------------------|--------------|------------------------|
| mixer_core | 6             | 228.4 at Metal5           | 0            | 228.4 / 20000          |
| mixer      | 6             | 228.4 at Metal5           | 0            | 228.4 / 20000          |
| mixer_iq   | 12            | 238.2 at Metal5           | 0            | 238.2 / 20000          |

Every item before the diode lies on en, two gate regions each at Metal5, TopMetal1 and
TopMetal2 (four in the pair). A passing net is not listed, so the ratio after the diode was
read once from the kit's antenna.drc run directly with Ant.e set to 0 in a copy of its rule
table, so that every net with a diode was listed, and the en items were picked out by their
net.

**A dantenna stalls the wake testbench.** The first diode was the kit's dantenna to vss, as
planned. It passed DRC, LVS and the antenna deck, but the extracted wake testbench at tt was
stopped after 20 CPU minutes without an answer (0.3 minutes without the diode), and the
schematic wake at tt (`--schematic`) after 12, while sf_cold and ss_cold finished in about
20 s. The schematic deck of that run, given to ngspice alone with a limit of 15 to 60 s
where it needs 3 s, stalls just after en reaches vdd. The dantenna's area diode (darea)
stalls alone, and it runs when any one of its transit time (0.7 us), series resistance or
soft breakdown (bv, nbv) is taken out. The size only moves the stall: 0.45 to 0.85 um stall
at 27 C and 1.2 V, 0.9 to 3 um run there, and 2 um stalls again at 85 C and 1.2 V. A
dpantenna, whose model has a transit time of 1 ps, ran the same deck at 0.78 and 1 um in
seven combinations of -40, 27 and 85 C with 1.08, 1.2 and 1.32 V. The dpantenna to vdd is
used instead, and it meets Ant.e in the same way.

The rows that the diode could move were run with `signoff sim` on the extracted cells, the
single mixer's from signoff/mixer.toml and the pair's from signoff/mixer_core.toml, once with
the diode and once in the copy of `make antenna-fault` without it. The table gives the worst
corner of each.

| Row                        | Bench, corners                 | Limit           | Without the diode    | With the diode       |
|----------------------------|--------------------------------|-----------------|----------------------|----------------------|
| CMFB phase margin          | cmfb, tt, sf_cold, ss_cold     | at least 55 deg | 72.93 at sf_cold     | 72.93 at sf_cold     |
| Wake-up                    | wake, all five                 | at most 0.5 us  | 0.3137 at ss_cold    | 0.3136 at ss_cold    |
| IF common-mode peak, wake  | wake, all five                 | at most 0.55 V  | 0.4579 at sf_cold    | 0.4579 at sf_cold    |
| Power-down current         | pd, ff_hot                     | at most 1 uA    | 0.5511695            | 0.5511737            |
| Pair wake-up               | wake_iq, all five              | at most 0.5 us  | 0.2658 at ff_hot_low | 0.2658 at ff_hot_low |
| Pair IF common-mode peak   | wake_iq, all five              | at most 0.55 V  | 0.4764 at sf_cold    | 0.4764 at sf_cold    |
| Pair power-down current    | pd_iq, ff_hot                  | at most 2 uA    | 1.102339             | 1.102348             |

With en high the diode sits at zero bias. In power-down en is low and vdd reverse-biases the
diode, which adds 4 pA to the power-down current at ff_hot (9 pA for the pair's two). The
planted CMFB fault (tests/cases/fault_circuit.patch, its layout hunks moved by five lines)
still turns the phase margin to 26.98 deg at sf_cold (`make layout` and `signoff sim
signoff/mixer.toml cmfb --corner sf_cold` in a patched copy).

**Power-down edge.** When EN falls, the IF common mode of the extracted pair rose to 0.688 V
at ss_cold and sf_cold and to 0.603 V at tt for about 6 ns, against the 0.55 V that the IF
filter's input is held to at wake-up. One extracted mixer reached 0.447 V. enb pulls vgm and
vlo most of the way down within 4 ns, so the transconductor and the quad stop, but the
2u/0.5u pull-up on vbf took 30 to 40 ns to lift the fold gates (about 5 pF with xmcf), and
meanwhile the fold sources pushed their whole current through the cascodes into the loads.

Copies of the wake decks that save the bias lines (extracted, ss_cold) show why the pair
kicks harder. Each shared RF pin discharges through the pin resistors of both mixers into
both vgm pull-downs, so 8 ns after the fall the pins stand at 0.356 V against 0.430 V in one
mixer, and 2.7 % of the transconductor current is left against 16 %. vbf had risen only
from 0.374 to 0.496 V in both. The pull-up therefore has to beat the pair's faster fall,
about 5 ns, and not the single mixer's.

xmd2 went to 8u at minimum length on the same eni gate, in the slot of the old device in the
PMOS band, so the cell keeps its outline and areas (26036 and 56261 um2). `make layout` and
`signoff run signoff/mixer_core.toml --only drc,lvs,pex` pass on all three cells. vbf now
reaches 0.94 V 6 ns after the fall, and the common mode falls at once apart from a bump of
about 40 mV in the first 3 ns, while enb leads eni by one inverter. Because the fold sources
now stop first, the falling quad gates pull the floating na and nb down to 0.21 V below
ground (pair, ss_cold), too little to forward-bias the quad drains.

The table gives each figure before and after the change, from `signoff sim
signoff/mixer.toml wake` (one extracted mixer) and `signoff sim signoff/mixer_core.toml
wake_iq` (extracted pair) at the five corners, both with EN falling at 1.5 us, before on
5fdcac8 and after on c8b632b. The wake-up figures are read before the fall, and each path
of the pair gives the same peak after it to 0.1 mV.

| Figure, before / after               | tt              | ss_cold         | sf_cold         | ff_hot          | ff_hot_low      |
|--------------------------------------|-----------------|-----------------|-----------------|-----------------|-----------------|
| Mixer, wake-up (us)                  | 0.2877 / 0.2878 | 0.3137 / 0.3137 | 0.2766 / 0.2771 | 0.2793 / 0.2801 | 0.2981 / 0.2980 |
| Mixer, peak at wake-up (V)           | 0.4275 / 0.4275 | 0.4209 / 0.4209 | 0.4579 / 0.4579 | 0.4008 / 0.4007 | 0.3679 / 0.3678 |
| Mixer, dip at wake-up (V)            | 0.3025 / 0.3033 | 0.3071 / 0.3069 | 0.3112 / 0.3052 | 0.3027 / 0.3012 | 0.3008 / 0.3003 |
| Mixer, peak after EN falls (V)       | 0.4162 / 0.3952 | 0.4470 / 0.4071 | 0.4439 / 0.4175 | 0.3865 / 0.3730 | 0.3709 / 0.3520 |
| Pair, wake-up (us)                   | 0.2491 / 0.2492 | 0.2535 / 0.2538 | 0.2275 / 0.2275 | 0.2475 / 0.2476 | 0.2658 / 0.2658 |
| Pair, peak at wake-up (V)            | 0.4338 / 0.4338 | 0.4436 / 0.4435 | 0.4764 / 0.4764 | 0.4064 / 0.4063 | 0.3713 / 0.3711 |
| Pair, dip at wake-up (V)             | 0.3131 / 0.3007 | 0.3008 / 0.3061 | 0.3120 / 0.3120 | 0.3004 / 0.3010 | 0.3035 / 0.3033 |
| Pair, peak after EN falls (V)        | 0.6030 / 0.4037 | 0.6882 / 0.4204 | 0.6876 / 0.4275 | 0.4850 / 0.3784 | 0.5179 / 0.3587 |

The rows wake_off_cm_peak (signoff/mixer.toml) and iq_off_cm_peak (signoff/mixer_core.toml)
hold the peak after the fall to 0.55 V at every corner. The worst is now 0.428 V, in the pair
at sf_cold. The wake-up moves by 0.8 ns at most and the dip by 12 mV at most (the pair at
tt), against rows of 0.5 us and 0.2 V.

The steady state did not move. The table gives the figures before the change, from
section 15 and the datasheet, against single runs after it (`signoff sim` of conv at tt, pd
at ff_hot and cmfb at sf_cold in signoff/mixer.toml, and pd_iq at ff_hot and cmfb at sf_cold
in signoff/mixer_core.toml, all extracted).

| Figure                                   | Before  | After   | Limit       |
|------------------------------------------|---------|---------|-------------|
| Conversion gain, tt (dB)                 | 15.3690 | 15.3690 | at least 12 |
| Noise at 2 MHz, tt (nV/rtHz)             | 8.6998  | 8.6998  | at most 12  |
| Power-down current, mixer, ff_hot (uA)   | 0.55    | 0.551   | at most 1   |
| Power-down current, pair, ff_hot (uA)    | 1.10    | 1.102   | at most 2   |
| CMFB phase margin, sf_cold (deg)         | 72.9    | 72.93   | at least 55 |

The longer wake runs cost little. One extracted mixer at tt now takes 1742 time points
against 1567 when the deck stopped at 1.5 us (11 % more).

**CPU time.** A clean clone of 1c5f2ed, the commit before the fifth corner, took
197.2 CPU minutes (195.5 user, 1.7 system) and 52.5 minutes under `time bash .ci/run` on this
machine, with an empty HOME, CI=true and no standard input, and 204 passed and SIGNOFF PASS
on all three configurations. The clone stood beside a copy of shared/ whose lock held that
commit's own limits, since against the lock with ff_hot_low its first configuration fails
the lock check and the others never run (a first attempt beside the new lock was stopped
for that reason). The antenna work's runs, up to two simulator processes, shared the
machine with that run for most of its length, so the figure may read a little high; the
revision B review measured 211.6 CPU minutes for the same commit on its machine. With ff_hot_low in both configurations CI must take at most 80 % of that
(157.8 CPU minutes), and 70 % (138.0) is the aim. At the cost per corner of the last CI
(section 15) the fifth corner adds about 33 CPU minutes, so today's benches at five corners
would take about 230. Four changes make room, each shown against today's figures below.
None removes a corner or a sample that a row names, and every conversion transient keeps
its 10 ps step cap. The table gives the CPU time of each change in runs side by side (the
model's transistor conversion decks were run by hand on the netlist of the bench model at
ss_cold).

| Change                                   | Run, corner                       | Before (s) | After (s) |
|------------------------------------------|-----------------------------------|------------|-----------|
| Model fault aimed at iip3_ss_cold        | faulty copy's model_twotone       | 5 runs     | 1 run     |
| 37 steering states, one ac run each      | model_twotone, tt                 | 343.5      | 244.1     |
| 37 steering states, one ac run each      | model_twotone, ff_hot_low         | 268.8      | 247.4     |
| 20 ns of settling before each window     | conv, ff_hot_low                  | 404.7      | 297.8     |
| 20 ns of settling before each window     | iq, tt, extracted pair            | 1066.9     | 850.8     |
| Model gain row at a 10 MHz test IF       | model's transistor deck, ss_cold  | 420.0      | 82.6      |

**Predicted CI.** The per-bench CPU minutes of the last CI (section 15) were scaled to
today's 197.2, given a fifth corner at their mean cost per corner, and cut by the measured
ratios above. The fits save most where the bias deck's operating points are slow (0.71 of
today's CPU time at tt, 0.92 at ff_hot_low), so sf_cold and ff_hot were taken at 0.80, and
ss_cold at the ratio of tt, whose bias deck took as long in the locked run. The table gives
the result, made before the clean-clone run below.

| Bench, CPU (min)                     | Today, five corners | After |
|--------------------------------------|---------------------|-------|
| conv                                 | 39.5                | 29.1  |
| model                                | 66.9                | 28.8  |
| model_twotone                        | 26.8                | 21.3  |
| model_twotone, fault_circuit_model   | 26.7                | 3.8   |
| iq, extracted pair                   | 16.1                | 12.9  |
| every other bench, tests and layout  | 54.0                | 54.0  |
| Total                                | 230.0               | 149.7 |

At 149.7 CPU minutes CI would take 76 % of 1c5f2ed's (75 % to 77 % with the fits of
sf_cold and ff_hot at 0.71 or 0.92). That meets the 80 % bar by about 8 CPU minutes, which
is less than the 10 to 20 % spread between runs of one commit, and misses the 70 % aim by
about 12. The offset and mismatch benches (32 CPU minutes) were not changed.

**Measured CI.** The final commit of this revision was run the same way on a clean clone
beside shared/, with nothing else running: 165.5 CPU minutes (164.0 user, 1.5 system) and
42.9 minutes, 247 passed, and SIGNOFF PASS on signoff/mixer.toml (15 of 15 rows, faults
2 of 2), signoff/mixer_core.toml (14 of 14 rows; DRC, LVS and extraction on three cells;
faults 3 of 3) and signoff/mixer_iq_mismatch.toml. That is 83.9 % of 197.2, so the 80 %
budget (157.8) is missed by 7.7 CPU minutes, and the prediction above was 16 CPU minutes
low. The table gives each bench's CPU minutes in both runs, read from /proc for every
simulator and script process every 2 s, so a process shorter than 2 s does not show. The
reading of 1c5f2ed started 12 minutes into its run, so the fit decks that ended before then
are missing from its model and model_twotone figures (marked partial), and its
ff_hot_low column is empty because that commit did not run the corner.

| Bench, CPU (min)                        | tt    | ss_cold | sf_cold | ff_hot | ff_hot_low | All corners | 1c5f2ed |
|-----------------------------------------|-------|---------|---------|--------|------------|-------------|---------|
| conv                                    | 6.39  | 6.55    | 6.64    | 6.01   | 6.13       | 31.7        | 30.2    |
| model                                   | 6.30  | 6.41    | 6.14    | 5.74   | 5.59       | 30.2        | partial |
| model_twotone                           | 4.36  | 4.48    | 4.46    | 4.24   | 3.91       | 21.5        | partial |
| wake                                    | 0.36  | 0.39    | 0.37    | 0.35   | 0.33       | 1.8         | 1.1     |
| pd                                      |       |         |         | 0.17   |            | 0.2         | 0.2     |
| offset, 30 samples                      | 23.15 |         |         |        |            | 23.2        | 21.4    |
| model_twotone, fault_circuit_model      |       | 3.52    |         |        |            | 3.5         | 21.5    |
| iq, extracted pair                      | 13.74 |         |         |        |            | 13.7        | 18.6    |
| iq_short, extracted pair                | 3.70  |         |         |        |            | 3.7         | 3.6     |
| iq_short, fault_iq_swap                 | 3.62  |         |         |        |            | 3.6         | 3.4     |
| wake_iq, extracted pair                 | 0.79  | 0.75    | 0.76    | 0.76   | 0.63       | 3.7         | 2.5     |
| pd_iq, extracted pair                   |       |         |         | 0.36   |            | 0.4         | 0.4     |
| iq_short, schematic pair, 30 samples    | 15.88 |         |         |        |            | 15.9        | 11.2    |
| tests and scripts in the project's root |       |         |         |        |            | 4.3         | partial |

The cmfb runs took under 0.05 minute each. The reading holds 157.7 of the 165.5 CPU
minutes, and the rest went to processes shorter than 2 s and to signoff's own work. The
changes saved what they were shown to save: the model bench fell from 13.1 to 14.7 CPU
minutes a corner (section 15) to 5.6 to 6.4, the model fault's rerun from 21.5 to 3.5, conv from 7.6 to 6.3
a corner with a fifth corner added, and iq from 18.6 to 13.7. Three benches that did not
change took more than in the run of 1c5f2ed: the offset bench 8 % more, the schematic
pair's thirty samples 42 % more (140 s against 105 s of wall time), and the wake runs, whose
decks are 11 % longer, 15 to 40 % more. Two samples of the schematic pair with and without
the en diode (`signoff sim signoff/mixer_iq_mismatch.toml iq_short --samples 2`, side by
side) took 75.6 and 74.6 CPU seconds, so the diode is not the cause. The same decks take
more CPU time when more processes share the cores, and the two runs differ in what ran
beside those benches. A second clean clone of the same code (the commits after it change
documents only) took 152.0 CPU minutes (150.6 user, 1.4 system) and 41.7 minutes, 248
passed and SIGNOFF PASS on all three configurations, with the image-tone run of `make iq`
beside it for its first 15 minutes. That is 77.1 % of 197.2. The budget is met in one run
and missed in the other, so it is not met with margin, and it stays open in
signoff/pending. The next room lies in the
offset bench (23 CPU minutes, a DC mean over 20 ns of a 60 ns run at a 20 ps step cap) and
in the fits, which still run twice at every corner (model and model_twotone, about
3.5 CPU minutes each).

**Fifth corner.** ff_hot_low joins signoff/mixer_core.toml as it joined the lock, and it
left signoff/crossed/crossed.toml and the corner list of `make crossed` in the same change.
Every row holds there in the run above: the extracted core converts at 12.30 dB (0.30 dB
above the row), its noise estimate is 10.73 nV/rtHz, the model follows the transistors
within 0.060 dB and gives +6.58 dBm of IIP3, the CMFB phase margin is 87.8 degrees, one
mixer wakes in 0.298 us and the pair in 0.266 us. The offset sigma reads 4.89 mV over the
same thirty seeds where it read 6.94 mV before. No bench of the offset changed, and the
extraction now holds the en diode and the larger vbf pull-up, so the devices are numbered
anew and each seed's draw most likely lands on other devices, as in section 15.

**Records at five corners.** doc/iq.md, doc/crossed.md and doc/twotone.md were written by
their record scripts from the commands of `make iq`, `make crossed` and `make twotone`,
started side by side by hand on the final circuit after the clean-clone run above, except
the transistor two-tone. That run (`signoff sim signoff/mixer.toml twotone` at the five
corners, extracted, 56 minutes on 5 cores) was made on the core before the en diode and the
larger vbf pull-up, to save the hour it takes. Neither device conducts with EN high, and
the extracted conv at tt reads 15.3682 dB over its 20 ns window both on the core of
1c5f2ed (its tables read again, below) and on the final core (the clean-clone run). With 21 simulator
processes sharing 8 cores the image-tone run iq_image passed signoff's default limit of
30 minutes and was recorded as failed. It now has the 60 minutes of the iq bench, whose
deck it shares but for the RF tone, and it was run again alone. It reads -64.66 dB with
the 20 ns settling, against -66.68 dB before, so the sign convention holds. The model follows the
transistor IIP3 within 1.46 dB below (ss_cold) to 1.05 dB above (ff_hot_low), within the
2 dB that it must, and ff_hot_low is the one corner where the model reads high.

**Model fault at ss_cold.** A fault reruns its row at every corner of the row, so
fault_circuit_model reran the model two-tone and its fits at every corner (22.1 CPU minutes
at four corners in the last CI), although the planted mirror slip is caught at ss_cold,
where the model IIP3 has the least margin. The fault now fails the project's own row
iip3_ss_cold (model_twotone.iip3_dbm, at least 0 dBm, ss_cold only), and the locked row
iip3 still judges every corner of the clean copy. In a copy with
tests/cases/fault_circuit_model.patch applied (`make layout model`, then `signoff sim
signoff/mixer.toml model_twotone --corner ss_cold`) the model IIP3 reads -4.85 dBm with the
new fits, against -4.86 dBm before, so the fault is still caught.

**Steering states.** The bias deck read the small-signal IF gain at 73 static LO states,
10 mV apart, each with an explicit operating point and then an ac run, which solves its
own operating point again from the start (with noopiter, by gmin stepping). It now takes
the pin voltages of every state from one DC sweep of the LO source and runs one ac
analysis for each of 37 states, 20 mV apart over the same +-0.36 V. With 73 states and
one ac run each, fit_steer.txt read the same gains to the last printed digit, and the
sweep's pin voltages agreed with the operating points to 2e-14 V (tt). The table gives the
fitted parameters that move with the coarser grid, and the model figures, from
model_twotone at tt and ff_hot_low (before and after, side by side) and at ss_cold (the
locked run of 1c5f2ed against model and model_twotone after). Every other parameter prints
the same.

| Corner     | Fit          | v_sw (mV) | node_loss | fold_gain | i_shunt (uA) | round_knee (uA) | IIP3 (dBm) | Slopes (dB/dB) |
|------------|--------------|-----------|-----------|-----------|--------------|-----------------|------------|----------------|
| tt         | 73 states    | 138.163   | 0.949132  | 0.994622  | 40.5723      | 24.5311         | 4.5151     | 3.0544, 3.0351 |
| tt         | 37 states    | 138.289   | 0.949356  | 0.994274  | 40.4834      | 24.4548         | 4.5398     | 3.0569, 3.0399 |
| ss_cold    | 73 states    | 116.865   | 0.945463  | 0.994219  | 31.4156      | 21.2141         | 2.4141     | 3.0717, 3.0744 |
| ss_cold    | 37 states    | 117.093   | 0.945807  | 0.994098  | 31.3889      | 21.1702         | 2.4294     | 3.0831, 3.0735 |
| ff_hot_low | 73 states    | 156.259   | 0.943103  | 0.914113  | 33.9825      | 32.3625         | 6.5720     | 3.0882, 3.1045 |
| ff_hot_low | 37 states    | 156.267   | 0.943119  | 0.913369  | 33.7855      | 32.2388         | 6.5845     | 3.0879, 3.1058 |

v_sw moves by 0.2 % at most, the fold's shunt and knee rounding by 0.6 %, and the model IIP3
by 0.025 dB. The model's conversion gain moves by 0.0001 dB at most (tt, ss_cold and
ff_hot_low, read with the 2 MHz model deck). A grid of 30 mV moved v_sw by 0.5 % and one of
40 mV by 1 % (ss_cold, fits repeated on the tables of the locked run), so 20 mV was kept.

**Settling before the window.** The conversion and pair benches settled for 0.1 us before
their half IF period. The IF common mode itself settles far more slowly than the
differential output. Read from conv_tran.txt of the locked run of 1c5f2ed and of the conv run below at
ff_hot_low (mean over each 2.5 ns), it stands below its final value by the amounts in the
table.

| Corner     | 20 ns (mV) | 50 ns (mV) | 100 ns (mV) | 140 ns (mV) |
|------------|------------|------------|-------------|-------------|
| tt         | 5.4        | 2.8        | 0.14        | 0.01        |
| ss_cold    | 7.2        | 4.9        | 0.96        | 0.28        |
| ff_hot     | 6.7        | 3.3        | 0.29        | 0.01        |
| ff_hot_low | 8.7        | 5.0        | 0.95        | 0.22        |

The figures do not follow it, because they are differential or means over the window. The
0.35 us tables of each corner were read again over half an IF period starting from 10 to
100 ns. From 10 ns on, the gain moved by 0.002 dB at most, the power by 0.05 % and the noise
estimate by 0.002 nV/rtHz at all five corners (conv). The pair's path gains moved by
0.004 dB at most from 20 ns on, but by 0.014 dB from 10 ns (ss_cold). The pair's image
rejection, which at over 70 dB resolves a gain imbalance of a few thousandths of a dB,
moves by a few dB with any start (66.1 dB from 10 ns, 75.0 from 20 ns, 77.5 from 30 ns and
71.0 from 100 ns at tt), and it falls below 70 dB only from 10 ns. conv.sp, iq.sp and the
model's 2 MHz decks now settle for 20 ns, as iq_short and the running-LO fits do, and
iq_period follows iq. The table compares the runs of both settlings.

| Run                                  | Settling | Gain (dB)          | Power (mW) | Noise (nV/rtHz) | Imbalance (dB) | Phase (deg) | IRR (dB) |
|--------------------------------------|----------|--------------------|------------|-----------------|----------------|-------------|----------|
| conv, ff_hot_low                     | 0.1 us   | 12.3037            | 3.1648     | 10.7340         |                |             |          |
| conv, ff_hot_low                     | 20 ns    | 12.3029            | 3.1656     | 10.7349         |                |             |          |
| conv, tt (tables read again)         | 0.1 us   | 15.3690            | 3.5316     | 8.6998          |                |             |          |
| conv, tt (tables read again)         | 20 ns    | 15.3682            | 3.5321     | 8.7007          |                |             |          |
| conv, ss_cold (tables read again)    | 0.1 us   | 17.6116            | 2.9068     | 7.0056          |                |             |          |
| conv, ss_cold (tables read again)    | 20 ns    | 17.6100            | 2.9074     | 7.0069          |                |             |          |
| iq, tt                               | 0.1 us   | 15.3562, 15.3602   | 7.0623     |                 | 0.0040         | 0.0188      | 71.01    |
| iq, tt                               | 20 ns    | 15.3564, 15.3584   | 7.0621     |                 | 0.0021         | 0.0148      | 75.12    |
| iq, ss_cold (tables read again)      | 0.1 us   | 17.5989, 17.6030   | 5.8121     |                 | 0.0041         | 0.0116      | 71.76    |
| iq, ss_cold (tables read again)      | 20 ns    | 17.5990, 17.6015   | 5.8115     |                 | 0.0026         | 0.0141      | 74.35    |

**Model gain row at a 10 MHz test IF.** The bench model ran the transistor conversion
transient of the extracted core that the bench conv also runs, 0.35 us at a 10 ps cap,
because benches share no results. The row now compares model and extracted core over a
conversion at a 10 MHz test IF (RF at 2.410 GHz), half an IF period after 20 ns of settling
as in conv.sp, which is a fifth of the transient. It is still a conversion transient of the
extracted core at the row's corner, driven and read as conv.sp is, and the model is
driven and read the same way. The running-LO fits use 20 MHz, so the row does not compare
at the fits' own frequency. The table gives the gain error at 2 MHz before the change (the
first four corners from the locked run of 1c5f2ed, ff_hot_low from the conv and
model_twotone runs above with the model's deck run by hand), at 2 MHz with the new
settling and fits (the transistor tables read again, the model's deck run by hand) and at
10 MHz from the bench model after the change, at every corner.

| Corner     | 2 MHz, 0.1 us, 73 states (dB) | 2 MHz, 20 ns, 37 states (dB) | 10 MHz, 37 states (dB) | Transistors at 10 MHz (dB) |
|------------|-------------------------------|------------------------------|------------------------|----------------------------|
| tt         | 0.0601                        | 0.0638                       | 0.0712                 | 15.3038                    |
| ss_cold    | 0.0652                        | 0.0660                       | 0.0779                 | 17.5339                    |
| sf_cold    | 0.0706                        | 0.0709                       | 0.0773                 | 17.7627                    |
| ff_hot     | 0.0468                        | 0.0541                       | 0.0609                 | 12.9725                    |
| ff_hot_low | 0.0423                        | 0.0510                       | 0.0599                 | 12.2425                    |

The 10 MHz comparison reads 0.007 to 0.018 dB more error than the 2 MHz one before the
change, so it is not the easier test, and the row's limit of 0.5 dB keeps a margin of more
than 0.42 dB. The
2 MHz comparison at other LO amplitudes stays in the review bench model_lo (`make
twotone`). Within the 10 MHz window the transistor gain moved by 0.0007 dB and the model
gain by 0.004 dB for settling from 10 to 20 ns (tt, decks run by hand). A whole period
at a 20 MHz test IF costs the same and gave 0.0691 dB at tt, but 20 MHz is the fits' own
test frequency, so 10 MHz was taken.

**Tried and dropped.** Ten nanoseconds of settling in the running-LO block runs, read from
the same 70 ns tables, moved the running core by -0.58 % (tt), and half a test-IF period as
their window moved it by +0.93 %, so both runs keep 20 ns and a whole 50 ns period. The bias
deck's two ac runs at 2 MHz and at the RF, merged into one two-point linear sweep, gave a
single point, because ngspice steps a linear sweep of two points by zero, so they stay
separate.

## 17. Revision C: One Model Bench and the Figures for the Noise Step

CPU times in this section are user and system seconds under `/usr/bin/time` of the whole
`signoff sim` command, which counts the simulators that it waits for. Figures are from the
extracted core unless a paragraph names the schematic.

**Model as one bench.** The fits ran twice at every corner, once in the bench model for the
gain row and once in model_twotone for the IIP3 and slope rows, because signoff gives a
bench no way to use another bench's results. The bench model now fits once, with the
10 MHz transistor conversion beside the fits, and then runs the model's conversion and its
two-tone side by side on the same card. It prints the fitted parameters, cg_error_db,
iip3_dbm and both slopes. The lock's iip3 row reads model.iip3_dbm from this revision on
with its limit unchanged, and iip3_ss_cold, model_im3_slope_1mhz and model_im3_slope_8mhz
follow it. The old pair of benches (02da96b, in a worktree of its own) and the new bench ran
side by side on the shared machine, each command alone at one corner. Every one of the 56
figures that the new bench prints, the fitted parameters included, equals the figure of
the same name printed by model or model_twotone to the last digit, at both corners. The
table gives the CPU time.

| Corner  | model, 02da96b (s) | model_twotone, 02da96b (s) | Both (s) | model, one bench (s) | Saved |
|---------|--------------------|----------------------------|----------|----------------------|-------|
| tt      | 266.3              | 193.5                      | 459.8    | 272.5                | 41 %  |
| ss_cold | 267.6              | 201.4                      | 469.1    | 275.4                | 41 %  |

The planted fault fault_circuit_model now reruns the whole bench at ss_cold instead of the
two-tone bench alone. In a copy with its patch applied (`make layout model`, then
`signoff sim signoff/mixer.toml model --corner ss_cold`) the model IIP3 reads -4.85 dBm, as
before the merge, and the run took 217.9 CPU seconds on a lightly loaded machine.

**IF common mode.** The wake testbenches now print the settled IF common mode (cm_final_v,
and cm_final_i_v and cm_final_q_v for the pair), the mean over 1.3 to 1.5 us, the window
that the settling times take their final value from, ending as EN falls. The table gives it
on the extracted cells from `signoff sim signoff/mixer.toml wake` and `signoff sim
signoff/mixer_core.toml wake_iq` at the locked corners, and from the same benches in
signoff/crossed/crossed.toml and crossed_iq.toml at the crossed ones. The mixer and both
paths of the pair agree to 0.01 mV at every corner, because each mixer closes its own loop
on its own vcmref.

| Corner       | Process | VDD (V) | Temperature (C) | Passives | IF common mode (V) |
|--------------|---------|---------|-----------------|----------|--------------------|
| tt           | tt      | 1.20    | 27              | typical  | 0.3723             |
| ss_cold      | ss      | 1.08    | -40             | wcs      | 0.3785             |
| sf_cold      | sf      | 1.08    | -40             | wcs      | 0.3910             |
| ff_hot       | ff      | 1.32    | 85              | bcs      | 0.3554             |
| ff_hot_low   | ff      | 1.08    | 85              | bcs      | 0.3360             |
| ss_hot_low   | ss      | 1.08    | 85              | wcs      | 0.3862             |
| ff_cold_high | ff      | 1.32    | -40             | bcs      | 0.3580             |
| fs_cold      | fs      | 1.08    | -40             | wcs      | 0.3928             |
| ss_cold_bcs  | ss      | 1.08    | -40             | bcs      | 0.3101             |
| ff_hot_wcs   | ff      | 1.32    | 85              | wcs      | 0.4348             |

vcmref is the 20 uA copy of the bench current in ten rppd units of the RL geometry, and the
OTA holds the IF pins at vcmref. Each load then carries ten times 20 uA whatever the sheet
resistance, so the current that the fold must deliver does not move with the rppd spread,
and the level itself does. Corners that differ in their passives alone lie 69 mV apart at
ss, -40 C and 1.08 V and 80 mV apart at ff, 85 C and 1.32 V, while the supply alone moves
the level by 19 mV (ff_hot against ff_hot_low). About 48 mV between ff_cold_high and
ss_cold_bcs, at equal passives and temperature, was not split further. At ff_hot_wcs the
pair's wake-up peak reaches 0.520 V, 30 mV inside the 0.55 V kept for the IF filter.

**Fold headroom.** The dcop bench (LO at balance, RF idle, schematic, `make noise-budget`)
now prints the operating point of the fold source MF1 from its own PSP vectors. vds, vgs
and vth are Vsd, Vsg and |Vth| of the PMOS, with the body and drain bias of the operating
point in vth, and Veff(MF) is vgs - vth. PSP's saturation voltage vdss is printed beside it.

| Corner     | na (V) | Vsd(MF) (V) | Veff(MF) (V) | Vdss(MF) (V) | Vsd - Veff - 0.1 (V) | sp = Vds(M1) (V) |
|------------|--------|-------------|--------------|--------------|----------------------|------------------|
| tt         | 0.8155 | 0.3845      | 0.3219       | 0.2804       | -0.037               | 0.3217           |
| ss_cold    | 0.7333 | 0.3467      | 0.2756       | 0.2350       | -0.029               | 0.3132           |
| ss_hot_low | 0.7196 | 0.3604      | 0.3423       | 0.3054       | -0.082               | 0.3272           |
| ff_hot_low | 0.7223 | 0.3577      | 0.3438       | 0.3067       | -0.086               | 0.2956           |

The rule Vsd(MF) at least Veff(MF) + 0.1 V is missed at every corner of today's design, by
29 mV at ss_cold and by 82 and 86 mV at the hot, low-supply corners. Against PSP's own
saturation voltage the fold sources keep 104 and 112 mV at tt and ss_cold but only 55 and
51 mV at ss_hot_low and ff_hot_low. At the same current the overdrive rises from 0.276 V at
ss_cold to 0.342 V at ss_hot_low while na stays near 0.72 V, so a higher fold overdrive has
no room at 1.08 V and the overdrive term of the noise budget counts nothing. M1's source
is on vss_rf at 0 V, so Vds(M1) equals sp.

**Output noise over the LO period.** The review bench noise_period uses the drive of
conv.sp and solves its 17 distinct static LO states (state k holds 0.3 V cos(2 pi k / 32))
with each device's output noise at 2 MHz. States 17 to 31 repeat states 15 to 1, so the post
weights states 1 to 15 twice and forms the 32-state mean of the noise power of every block.
The flicker part of a block is the share of its averaged power that comes from its devices'
flicker generators. The table gives the output density at the IF pins (schematic,
`make noise-budget`).

| Block                      | ff_hot_low (nV/rtHz) | Share (%) | Flicker (%) | ss_hot_low (nV/rtHz) | Share (%) | Flicker (%) |
|----------------------------|----------------------|-----------|-------------|----------------------|-----------|-------------|
| Fold sources (MF1, MF2)    | 29.78                | 46.0      | 28.9        | 35.01                | 44.9      | 29.4        |
| Transconductor (M1, M2)    | 24.83                | 32.0      | 63.0        | 30.47                | 34.0      | 65.2        |
| Quad (MS1 to MS4)          | 17.88                | 16.6      | 47.6        | 21.22                | 16.5      | 50.3        |
| Loads (RL1, RL2)           | 7.37                 | 2.8       | 0           | 8.08                 | 2.4       | 0           |
| Cascodes (MC1, MC2)        | 5.67                 | 1.7       | 66.9        | 6.86                 | 1.7       | 68.7        |
| Trim sinks (MT1, MT2)      | 3.53                 | 0.6       |             | 2.61                 | 0.3       |             |
| Sense resistors (RS1, RS2) | 1.77                 | 0.2       |             | 1.94                 | 0.1       |             |
| Total                      | 43.885               | 100       | 42.6        | 52.232               | 100       | 44.9        |

The totals equal the rms over the 32 rows of conv_noise.txt from conv runs of the same
command to one part in a million. Referred to the input, conv reads 10.01 and
10.45 nV/rtHz on the schematic at gains of 12.84 and 13.98 dB, against 10.73 and
11.31 nV/rtHz on the extracted core. At ff_hot_low the extracted gain of 12.30 dB accounts
for 0.54 dB of that 0.60 dB, so the split carries over to the extracted core. The fold
sources carry 45 to 46 % of the averaged noise power, more than the 41 % estimated in the
plan, the transconductor 32 to 34 % and the quad 17 %. Flicker is 29 % of the fold's noise,
so more fold area at today's overdrive can remove at most about 13 % of the total power
(0.6 dB).

**Power-down current by device.** The review bench pd_parts repeats the transient of pd.sp
with EN low and takes the current that each of the 22 devices with a terminal on vdd draws,
from its own terminal currents, as the mean over 1 to 2 us (schematic, ff_hot). The devices
add up to 0.55487 uA, equal to pd's i_pd_ua of the same run to one part in ten million. The
table gives the devices above 1 % of the total.

| Device     | Role                                     | Current (nA) | Share (%) |
|------------|------------------------------------------|--------------|-----------|
| xbias.xra  | 21 kOhm from vdd to the vbc replica      | 167.8        | 30.2      |
| xcmfb.xmcc | compensation MOS capacitor, gate leakage | 122.7        | 22.1      |
| xbias.xmd1 | vbp pull-up, on                          | 68.4         | 12.3      |
| xbias.xmd2 | vbf pull-up, on                          | 52.2         | 9.4       |
| xfold.xmf1 | fold source, off                         | 44.0         | 7.9       |
| xfold.xmf2 | fold source, off                         | 44.0         | 7.9       |
| xbias.xmi1 | enable buffer, on                        | 18.6         | 3.4       |
| xcmfb.xmi1 | enable buffer, on                        | 10.1         | 1.8       |
| xbias.xmp1 | vgm stack source, off                    | 8.1          | 1.5       |
| xbias.xmp2 | vlo stack source, off                    | 8.1          | 1.5       |
| xcmfb.xm5  | OTA tail, off                            | 5.3          | 1.0       |

Half of the current passes through the three NMOS switches that gate the bias lines while
they are off, each from a line that its pull-up holds near vdd. In a copy of the pd_parts
deck run by hand with their drain currents saved, xms3 (vbc) carried 166.4 nA of xra's
167.8 nA, xms1 (vbp) 66.2 nA of xmd1's 68.4 nA and xmrq (the replica's switch finger on
vbf) 47.8 nA of xmd2's 52.2 nA. The fold sources and the cascode wells, the only devices
here that scale with the signal current, draw 90.7 nA, so a scale of 1.5 on the signal path
alone adds about 45 nA. The 0.83 uA of the plan holds only where the bias and CMFB devices
scale too, and longer or stacked switches on vbc and vbp would remove most of the largest
items.

**Records with the one bench.** `make twotone` and `make crossed` were run as one command,
`make -j3 twotone crossed`, on the code of this revision, so both halves of `make twotone`
and `make crossed` ran side by side (48 minutes on 8 cores, 318 CPU minutes). doc/twotone.md
and doc/crossed.md were written by their record scripts from those runs, and no corner
failed. The transistor two-tone now runs on the final core, with the en diode and the
larger vbf pull-up, and every figure of its table reads as in revision B to the second
decimal. model_lo ran at every locked corner, and the model less the transistors at 2 MHz
and 300 mV is +0.051 to +0.071 dB, against +0.060 to +0.078 dB at the 10 MHz of the gain
row. At 240 mV the model reads 0.45 and 0.46 dB high at ff_hot_low and ff_hot, against
0.16 to 0.31 dB at the other corners, so the model's split between node loss and steering
is least accurate at the hot corners, where v_sw is largest. The crossed corners keep every
row, the lowest model IIP3 being +1.57 dBm at ss_cold_bcs.

**CPU time of CI.** Clean clones of 02da96b (revision B) and of this revision ran `.ci/run`
at once on this machine, each held to two cores (`taskset -c 0,1` and `taskset -c 2,3`),
with an empty HOME, CI=true and no standard input, and nothing else running. The pair was
run twice, first with 2c10617, then with eb5da4f (the same code, with documents and the
pending list changed) and the cores of the two clones swapped. 02da96b stood
beside a copy of shared/ whose lock held its own limits. Both exited 0 with 248 and 282
tests passed and SIGNOFF PASS on all three configurations.

| Pair | Clone, cores         | User (s) | System (s) | CPU (min) | Wall (min) | Share of 02da96b |
|------|----------------------|----------|------------|-----------|------------|------------------|
| 1    | 02da96b, cores 0 1   | 6257.6   | 43.4       | 105.0     | 58.2       |                  |
| 1    | 2c10617, cores 2 3   | 5614.3   | 37.4       | 94.2      | 52.5       | 89.7 %           |
| 2    | 02da96b, cores 2 3   | 5644.7   | 37.3       | 94.7      | 52.8       |                  |
| 2    | eb5da4f, cores 0 1   | 5040.0   | 34.4       | 84.6      | 47.3       | 89.3 %           |

This revision takes 89.7 % and 89.3 % of the CPU minutes of revision B, within the 90 %
asked in both pairs, by 0.3 and 0.6 CPU minutes. The same commit ran 10 % faster in the
second pair, so only runs made side by side compare. The table gives each bench's CPU
minutes in the first pair, read from /proc every 2 s for every process under each run, so a
process shorter than 2 s does not show. The reading holds 90.9 of the 94.2 CPU minutes and
101.5 of the 105.0.

| Bench, CPU (min)                          | tt    | ss_cold | sf_cold | ff_hot | ff_hot_low | All   | 02da96b |
|-------------------------------------------|-------|---------|---------|--------|------------|-------|---------|
| conv                                      | 4.17  | 4.23    | 4.19    | 4.20   | 3.83       | 20.62 | 20.38   |
| model                                     | 3.66  | 4.13    | 4.00    | 4.27   | 3.35       | 19.40 | 19.90   |
| model_twotone                             |       |         |         |        |            |       | 13.41   |
| model, fault_circuit_model                |       | 4.00    |         |        |            | 4.00  | 2.37    |
| wake                                      | 0.19  | 0.20    | 0.23    | 0.22   | 0.21       | 1.05  | 1.04    |
| offset, 30 samples                        | 16.12 |         |         |        |            | 16.12 | 14.60   |
| iq, extracted pair                        | 9.02  |         |         |        |            | 9.02  | 8.97    |
| iq_short, extracted pair                  | 2.48  |         |         |        |            | 2.48  | 2.45    |
| iq_short, fault_iq_swap                   | 2.30  |         |         |        |            | 2.30  | 2.32    |
| wake_iq, extracted pair                   | 0.40  | 0.43    | 0.43    | 0.42   | 0.44       | 2.13  | 2.20    |
| iq_short, schematic pair, 30 samples      | 8.50  |         |         |        |            | 8.50  | 8.74    |
| pd, pd_iq and cmfb with its fault         |       |         |         |        |            | 0.64  | 0.56    |
| tests, layout, antenna check, DRC and LVS |       |         |         |        |            | 4.68  | 4.60    |

The merge removed 13.41 CPU minutes of model_twotone and added 1.63 to the model fault's
rerun, a net 11.8 against the 10.8 measured in all. The offset bench took 1.5 CPU minutes
more than in the run of 02da96b with the same deck and the same samples. In the second
pair the same reading gave 12.98 against 12.91 CPU minutes for the offset bench, and
11.80 for model_twotone and 2.55 for its fault against 3.60 for the one bench's fault, a
net saving of 10.8 against the 10.1 measured in all. The extracted conv at tt took 4.17 CPU
minutes for the 299 MOS fingers of the extracted core, 0.84 CPU seconds a finger held to
two cores (1.28 on 8 busy cores in revision B, and 0.75 in a run beside other work on this
machine, `signoff sim signoff/mixer.toml conv --corner tt`), so a figure per finger
compares only between runs made the same way.

## 18. Noise Budget of the Scaled Signal Path

The budget below is worked from the figures of section 17 before any size of the noise
step is fixed. It starts from the extracted noise of revision B (10.73 nV/rtHz at
ff_hot_low and 11.31 at ss_hot_low, `signoff run` and `make crossed`) and the
period-averaged split of the output noise power on the schematic, which section 17 shows to
carry over to the extracted core.

**Current scale.** The transconductor, quad, fold sources, cascodes and trim sinks carry k
times their current at the same overdrive and length, so W and gm scale by k, and RL is
scaled by 1/k to hold the IF common mode and the gain. A device's channel noise current
then grows by k in power, thermal and flicker alike (flicker goes as gm^2 / (W L)), while
RL^2 falls by k^2, so every such term of the input-referred noise power falls by k. The
loads' own noise (4kT RL) falls by k too. The sense resistors stay at 30 kOhm, so their
small term falls by k^2. A scaled quad loads each LO pin with about 580 fF instead of 385,
which costs about 0.21 dB of gain at ff_hot_low, and RS held while RL falls gives back about
0.16 dB (architecture, section 12.2). The budget counts the whole 0.21 dB as lost and takes
the 0.16 dB as margin.

**Fold area.** The fold sources' flicker is 28.9 % of their noise at ff_hot_low and 29.4 % at
ss_hot_low, 13.3 % and 13.2 % of the total power. Doubling their area at the same W/L and
current (W and L each by 1.41) halves that part. The overdrive of the fold is not raised,
because its headroom rule is missed already (section 17), so no overdrive term is counted.

The table gives the input-referred noise that follows, in nV/rtHz on the extracted basis.

| Step                                     | ff_hot_low | ss_hot_low |
|------------------------------------------|------------|------------|
| Revision B                               | 10.73      | 11.31      |
| k = 1.5                                  | 8.76       | 9.23       |
| k = 1.5 with the LO-pin loss of 0.21 dB  | 8.97       | 9.46       |
| and the fold area doubled                | 8.67       | 9.14       |
| Target                                   | 8.7        | 9.5 aimed  |

k = 1.5 with the fold area doubled meets 8.7 at ff_hot_low by 0.03 nV/rtHz, plus the
0.16 dB that the held sense resistors return (about 0.16 nV/rtHz), so the margin of
0.3 nV/rtHz below the stretch of 9 holds. ff_hot and the cold corners, whose noise was 10.52
and below, stay under that. The transconductor's flicker (63 % of its noise, 20 % of the
total) is the next route if the extracted core reads high, by a longer transconductor at
the same W/L, which costs RF pin capacitance.

**What the scale costs.** At tt the fold carries 2.578 mA of the 2.937 mA drawn from vdd
(dcop, schematic). With the fold scaled by 1.5 and the rest held, the supply current is
4.23 mA, 5.07 mW at 1.2 V, and 5.14 mW if the replica stacks scale too, against 5.5 mW
(pair 11). At ff_hot the devices that scale with the signal path (fold sources and cascode
wells) draw 90.7 nA of the 0.555 uA of power-down current, so k = 1.5 gives about
0.60 uA, against 0.9 uA. Doubling the fold's area at the same W/L leaves its subthreshold
leakage as it is and grows its junction leakage with the width (1.41 times), so it adds at
most 55 nA more, about 0.66 uA at most.

**Schematic trial.** The budget was tried on the schematic in a scratch copy, not in the
project's circuit files, which stay as in revision B. The transconductor (96u, 24
fingers), quad (192u, 24 fingers), cascodes (120u) and trim sinks (15u) were scaled by 1.5,
the loads to l = 8.87u, the fold sources to 658u at l = 1.414u with their replica xmrf at
the same length, and vcmref to 15 units of the new load. The table compares `signoff sim
--schematic` runs of the unchanged and the scaled circuit (conv, cmfb, wake and pd in
signoff/mixer.toml, ss_hot_low in signoff/crossed/crossed.toml).

| Figure, schematic                      | Corner     | Unchanged | Scaled | Change   |
|----------------------------------------|------------|-----------|--------|----------|
| Noise (nV/rtHz)                        | ff_hot_low | 10.014    | 8.068  | -1.88 dB |
| Noise (nV/rtHz)                        | ss_hot_low | 10.450    | 8.409  | -1.89 dB |
| Conversion gain (dB)                   | ff_hot_low | 12.835    | 12.987 | +0.15    |
| Supply power (mW)                      | tt         | 3.527     | 5.082  | +1.56    |
| CMFB phase margin (deg)                | sf_cold    | 74.06     | 76.06  | +2.0     |
| Wake-up (us)                           | ss_cold    | 0.3121    | 0.3783 | +0.066   |
| IF common-mode peak after EN falls (V) | sf_cold    | 0.4113    | 0.4443 | +0.033   |
| Power-down current (uA)                | ff_hot     | 0.5549    | 0.6110 | +0.056   |

The noise falls by 1.88 to 1.92 dB against the 1.85 dB of the budget, which, applied to the
extracted figures, gives about 8.65 nV/rtHz at ff_hot_low and 9.10 at ss_hot_low. The gain
rises where the budget expected it to fall slightly, partly because 15 short rppd units come
to 1.010 times 10 long ones (their end resistance does not scale), so the loads and vcmref
read about 1 % high. The larger transconductor lowers the RF at the pins by 0.29 to
0.33 dB, which gain and noise do not show, since both are referred to the pins. Wake-up at
ss_cold, 0.378 us, misses the 0.35 us target, because the replica currents and the
decoupling were not scaled. The fold headroom moves by less than 1.1 mV. The scaled
schematic has 357 fingers by its ng against 271 (the extracted core adds 28 to today's).
