.. ---------------------------------------------------------------------------
.. design_review.rst    Findings against the plan and their tests
.. ---------------------------------------------------------------------------

=============
Design Review
=============

1. Findings
===========

The architecture was reviewed before any design work. The plan was read and concrete cases
were worked through it from the kit's model files, and a second reading added C1 to C3. Every finding below
held for the architecture as first written. The table gives the failing case, its severity, the fix and the test or run that covers it.
Figures quoted here come from the runs named, in the record of ``make review``
(doc/review_runs.md). The dcop, steer and noise_parts benches read device currents and
noise and run on the schematic of mixer_core. Every other bench runs on the extracted
layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - With coupling capacitors on RF and LO, .op sees every quad gate at vlo, so all static
       LO states of the noise estimate are the balance state and DC fits see a flat response.
     - critical
     - RF and LO are DC-coupled. Each pin is biased through a centre-tapped rppd pair from
       vgm or vlo, and the benches drive it from floating differential sources.
     - steer bench at tt and ff_hot: 99.9 % and 99.7 % of each Gm current in one switch
       with the LO static at its peak.
   * - R2
     - Gate bias resistors of several kilohms pass their 2 MHz noise to the output in the
       steered states, giving over 20 nV/rtHz against 12.
     - critical
     - DC coupling as in R1, two LO gate nodes, 5k pin resistors shorted differentially by
       the source, 50 ohm source resistors noiseless in the noise loop of conv.
     - noise_parts bench at tt and ff_hot, by block and per device: the RF pin-bias
       resistors add 1.6 nV/rtHz at the output in the steered state, against a total of
       53, and the LO pin-bias resistors cancel between the two switch pairs.
   * - R3
     - An NMOS-input OTA cannot take a 0.35 V common mode, so its tail collapses to about
       1.5 uA at ss_cold and wake-up exceeds 1 us.
     - critical
     - PMOS input pair in its own well with a PMOS tail from vbp, NMOS mirror load. The
       OTA drives NMOS trim sinks at na and nb.
     - dcop bench prints ota_tail_ua at every corner: 37.9 uA at ss_cold to 44.6 uA at
       ff_hot.
   * - R4
     - Slew rate and loop bandwidth of the CMFB are tied. With a 30 % trim the 0.8 V slew
       from a pulled-up cm_out takes 0.3 to 0.6 us at ss_cold.
     - critical
     - Trim of 24 to 53 uA in 1.2 to 1.4 mA, UGB of 7 to 13 MHz from a PMOS capacitor
       on cm_out. cm_out is parked at vss while disabled, not near its operating level,
       because no bias exists in power-down.
     - wake and cmfb benches at every corner: t_cm_out_us 0.288 and ugb_mhz 9.4 at
       ss_cold, wakeup row.
   * - R5
     - The white-noise budget left out the fold sources and the quad, and the static-LO
       estimate passes Gm flicker noise straight to the output.
     - major
     - Gm WL of 36 um2 (narrowed from 63 um2 for IIP3, D3), fold-source WL of 310 um2, 32
       static states evenly spaced in time.
     - noise_parts bench at tt and ff_hot, by block and per device (steered at tt: 27.3
       nV/rtHz from each of M1 and M2 and 25.4 from each fold source, at the output), noise
       row at every corner: 10.5 nV/rtHz at ff_hot.
   * - R6
     - A Gm replica diode at Vds 0.65 V sets M1 15 to 25 % below its 1 mA at Vds 0.3 V.
     - major
     - Switch replica stacked over the Gm replica, so both run at the same Vds, with the
       switch replica's gate on vlo.
     - conv bench prints i_gm_ma (both sides) at every corner: 1.96 mA at ss_cold to
       2.23 mA at ff_hot.
   * - R7
     - A model with a linear output stage reports only the Gm's IM3 and hides output
       compression near -24 dBm per tone at 1.08 V.
     - major
     - The model's fold node follows the law of a cascode in weak inversion, fitted to a
       two-pin sweep with the LO steered, so each side cuts off as the switch current
       passes the cascode bias, and its current is limited at a fitted knee. The two tones
       run at -30 and -25 dBm, the levels of the transistor two-tone, so that the two can
       be compared level for level, and the slope rows check the 3 to 1 rise there.
     - model_twotone at every corner in ``signoff run``, rows model_im3_slope_1mhz and
       model_im3_slope_8mhz (2.7 to 3.3): slopes 3.00 to 3.12. ``make twotone`` sets the
       model beside the transistors at every corner (doc/twotone.md), where the model reads
       2.4 to 3.8 dB high (M2).
   * - R8
     - The offset budget left out the quad's duty-cycle offset, about 16 mV alone with
       switches of 5.7 um2.
     - minor
     - Switches of 32 um2 with the full 0.3 V LO at the gates.
     - offset bench, 30 samples at tt on the extracted core: sigma 7.0 mV against the
       stretch limit of 10 mV.
   * - R9
     - A first crossing of the wake-up band reads 20 to 40 ns early after overshoot, and a
       failed measure keeps an older value.
     - minor
     - Final value as the mean over 1.3 to 1.5 us, time of the last exit from either band,
       every missing figure fails its run.
     - tests/test_posts.py: known settling, both orders of the two bands, missing file.
   * - C1
     - The layout that ships, cell mixer, adds the wire joining cm_out and cm_ctl, but only
       mixer_core is checked. A short or an open on that wire passes every check.
     - major
     - DRC and LVS must also run on the layout cell mixer against subcircuit mixer in the
       same CI run, with mixer_core kept as the extracted cell for the loop probe.
     - signoff/mixer_core.toml lists mixer_core and mixer: DRC and LVS pass on both in every
       ``signoff run``.
   * - C2
     - A model scaled by the transistor conversion gain that it is then compared with can
       never miss the 0.5 dB row, whatever its block fits say.
     - major
     - The node-S loss must come from a block simulation (an AC run at 2.402 GHz with the LO
       steered), never from the compared transient gain. The bench prints the magnitude of
       the error.
     - scripts/model_fit.py takes every parameter from DC sweeps, AC runs and running-LO
       transients of the extracted core at the bench's corner, never from the compared
       transient. The bench model prints cg_error_db, the magnitude of the difference. With
       the steered node-S loss it read 1.12 dB at tt and 1.26 dB at sf_cold (M1); with the
       running-LO fits it reads 0.060 dB at tt (M5).
   * - C3
     - AC-coupled drivers, which the pins allow, add their coupling capacitors to what the
       pin resistors must charge at wake-up. With 10 pF the charge alone takes about 0.4 us.
     - major
     - The largest coupling capacitor allowed is 2 pF on every RF and LO pin. The wake
       bench drives each pin from ground through 50 ohm and 2 pF, and the replica stacks
       run at 60 uA to slew vgm and vlo with that load.
     - wake bench at every corner: t_wake_us 0.314 at ss_cold (``make review``).

2. Findings on the Layout and Model Plan
=========================================

The plans for drawing the core and for the model were read against the landed netlists,
and the waveforms of the first circuit and a transistor two-tone added D1 to D3. The table
gives each finding with its failing case, severity, fix and the test or run that covers it.
Figures come from `make review` and `make twotone` on the extracted core unless the run
names the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - At every corner the IF common mode rose to 0.8 to 0.95 V for about 60 ns after EN,
       because the fold current came up before the transconductor current.
     - major
     - The vbf diode is fed by two transconductor fingers whose gates sit on the RF pins,
       stacked under a switch finger, so the fold current is 1.25 times the real Gm
       current at every instant.
     - wake bench at every corner, rows wake_cm_peak (at most 0.55 V) and wake_cm_dip (at
       least 0.2 V): peak 0.40 to 0.46 V, dip at least 0.30 V, wake-up 0.31 us at
       ss_cold. tests/test_posts.py holds the peak and dip measures.
   * - D2
     - The cmfb row bench read the OTA tail by a device probe, which extraction renumbers.
     - major
     - Device probes moved to the dcop, steer and noise_parts benches, which `make review`
       runs with ``--schematic``. Row benches read nets and source currents only.
     - every row bench runs on the extracted core in ``signoff run``; dcop prints
       ota_tail_ua on the schematic.
   * - D3
     - The transistor two-tone gave +0.87 dBm at sf_cold and +1.52 dBm at ss_cold against
       the 0 dBm row, before any model error.
     - major
     - Transconductor W from 112 to 64 um, for more overdrive against the same current
       (design notes, section 9).
     - ``make twotone`` at every corner on the extracted core, recorded in
       doc/twotone.md: +5.52 dBm at tt, +3.89 dBm at ss_cold, +3.16 dBm at sf_cold and
       +6.67 dBm at ff_hot.
   * - L1
     - Once the core is drawn every bench simulates the extraction, so a circuit fault in
       circuits/ alone moves nothing.
     - critical
     - fault_circuit is planted in both circuits/mixer_cmfb.spice and
       layout/mixer_cmfb.tcl and rebuilt by ``make layout``. fault_layout is a strap of
       the layout script landing on the wrong pad.
     - [[fault]] entries in signoff/mixer.toml (spec:cmfb_phase_margin) and
       signoff/mixer_core.toml (lvs), run in every ``signoff run``.
   * - L2
     - 49 instances extract as about 390 fingers, which would slow CI about eightfold.
     - critical
     - Fingers stay at 10 um or less, because the kit's model loses its width scaling
       beyond that (design notes, section 8), which leaves 299 transistors (28 of them
       shorted dummies) in the extraction. The conv transient was cut to 0.6 us and the
       offset transient to 0.2 us.
     - CPU times in doc/design_notes.md, section 10; CI time in the closing run.
   * - L3
     - A node-S loss read at the fold node or the IF puts the model 4.6 to 5.7 dB low.
     - critical
     - The model reads the loss at sp and sn from an AC run with the LO steered.
     - node_probe bench on the schematic in ``make review``: v(sp) reads a steered loss of
       0.797 against 0.717 from the current probes (0.9 dB), and with the LO running the
       quad passes 0.506 of the transconductor's RF current to the IF, against 0.41 that
       the steered loss predicts. The error is larger than the 0.5 dB budget, and the
       model_gain_match row fails by it (M1).
   * - L4
     - A fold bias taken from the Gm replica still runs ahead of the pins, which lag vgm by
       up to 92 mV through 5 kOhm and 2 pF.
     - major
     - The fold replica sits on the RF pins themselves (D1).
     - wake bench with 2 pF on every pin, as D1.
   * - L5
     - A command deck that includes circuits/mixer.spice before $SIGNOFF_NETLIST compares
       the model with the schematic.
     - major
     - The model bench includes $SIGNOFF_NETLIST first and fails on schematic instance
       names.
     - every transistor deck of scripts/model_bench.py and scripts/model_fit.py includes
       the header and $SIGNOFF_NETLIST first and joins cm_out to cm_ctl in its own top
       instance of mixer_core. tests/test_model.py runs the bench on a schematic netlist
       and expects it to fail.

3. Budgets
==========

The model's gain budget of 0.5 dB did not hold with the steered fits. The node-S reading at
sp differs from the current probes by 0.9 dB on the schematic, and the running quad loses
1.7 dB less at node S than the probes read with the LO steered, each more than the whole
budget. The bench model measures the sum of every term against the transistor transient: -1.12, -1.17, -1.26 and
-0.96 dB at tt, ss_cold, sf_cold and ff_hot. With the running-LO fits of section 5 it reads
+0.060, +0.065, +0.071 and +0.047 dB in ``signoff run``.

The supply, gain and IF-pole budgets of the plan held. The CPU time of CI was recomputed
from the runs of ``make review`` on the extracted core, which ran twelve jobs on 8 cores:
conv took 8 minutes a corner at tt and the cold corners and 21 minutes at ff_hot, and each
offset sample about 2 minutes. A transistor two-tone takes 20 to 60 minutes a corner on the
extracted core, so it stays in ``make twotone``, outside CI.

4. Review of the Model
======================

The model, its fits and benches were read by one reviewer against the specification and
the plan, with runs of the model bench and of the schematic where a figure was needed. The
table gives each finding with its failing case, severity, fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - M1
     - The model met the gain row only through a term that counted half of the LO pin
       capacitance (375 fF) as not lost at node S. The gate capacitance that node S sees is
       237 fF at tt on the schematic, and half of it leaves errors of -0.50, -0.59 and
       -0.66 dB at tt, ss_cold and sf_cold, so the term was chosen by its agreement with
       the compared transient.
     - critical
     - The term was withdrawn. The node-S loss is the steered reading at sp and sn, and
       the gain row stands unmet in signoff/pending with its best figure of three recorded
       attempts (design notes, section 11).
     - bench model at every corner in ``signoff run``: cg_error_db 0.96 to 1.26 dB.
   * - M2
     - A loss that shrank with the instantaneous switch current applied a phasor magnitude
       to an instantaneous current. An explicit node S with the same conductance law gives
       +13.9 dBm for the node alone against +9.0 dBm, so the term added IM3 that the node
       does not make, and the model's agreement with the transistor two-tone rested on it.
     - major
     - The term was withdrawn. The model IIP3 now reads 2.4 to 3.8 dB above the
       transistors, and the comparison stands unmet in signoff/pending as
       model_iip3_follow.
     - ``make twotone`` at every corner, doc/twotone.md.
   * - M3
     - No row read the node-S check, so an error of 0.9 dB between the reading at sp and the
       current probes passed unseen.
     - major
     - The node-S term is now the reading itself, so its error reaches the gain row, which
       fails by it.
     - model_gain_match in ``signoff run``; node_probe in ``make review``.
   * - M4
     - gm3 came from a cubic over +-10 to +-13 mV, less than the two-tone's 18.7 mV peak per
       pin, and changed sign between corners.
     - minor
     - A quintic over up to +-25 mV, as far as the current change stays within 0.8 of the
       cascode current (16.6 to 24.9 mV), with its residual printed.
     - tests/test_model.py (known quintic); fit_gm_span_mv and fit_gm_rms_ua in every
       model run.


5. Review of the Running-LO Model
=================================

Block runs of the extracted core with the LO running found why the model missed its gain
row, and the revised plan for the model and for CI time was read again by one reviewer. The
findings below close the open parts of M1 to M3. The table gives each with its failing
case, severity, fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - M5
     - The fits read the switching core and the fold with the LO steered. With the fold
       nodes held, the running core gives 4.29 mS at tt against 3.41 mS from the steered
       node-S factor and static steering (+2.0 dB), and a 2 MHz test current at the fold
       nodes with the LO running gives 1371 ohm against 1515 ohm from the steered fold fit
       (-0.9 dB).
     - critical
     - node_loss is fitted from the held-core run against the model's own steering, and
       i_shunt from the running fold run against the steered fold gain. The steered
       readings stay printed as fit_core_steered_ms, fit_fold_steered_ohm,
       fit_node_loss_steered and fit_i_shunt_steered_ua.
     - bench model at every corner in ``signoff run`` (cg_error_db 0.047 to 0.071 dB);
       tests/test_model.py recovers a known core
       current and a known transimpedance from synthetic waveforms within 1 %, with both
       signs of the test current, and fails on a swapped output, a missing test current
       and a missing or garbled table.
   * - T1
     - CI took 35.5 minutes against its 30-minute aim. The extracted transients ran about
       2.7 times longer at ff_hot, and two running runs at full length would add about
       50 minutes.
     - critical
     - The ff_hot cost is the sparse solver's pivot order, chosen at a wild first Newton
       iterate of the operating point (design notes, section 13). noopiter in [spice]
       options removes it (1873 s to 667 s for the 0.6 us transient, same gain to
       0.00001 dB). The running runs use a 20 MHz test IF and a 50 ns window, within
       0.5 % of full runs at 2 MHz. The offset transient is 0.1 us, the bench model compares
       over half an IF period, its transistor conv transient runs beside the fits, and
       model_twotone never runs it.
     - bench model_running at tt and sf_cold (short against full runs, design notes,
       section 13); the CPU and wall time of every bench at every corner in the design
       notes, from a whole run of .ci/run.
   * - Q3
     - The running runs compose exactly into the small-signal conversion gain, so the gain
       row is met whatever the split between node_loss and v_sw, and a wrong split would
       only show away from the nominal LO or in the two-tone.
     - major
     - The datasheet and this review say that the gain row checks the model's composition
       and implementation. The split is checked outside CI by the gain at LO amplitudes of
       240 and 360 mV with the fits taken at 300 mV, and by the two-tone comparison within
       2 dB.
     - bench model_lo in ``make twotone`` at tt and sf_cold: the model reads 0.30 and
       0.18 dB above the transistors at 240 mV and within 0.04 dB at 360 mV
       (doc/twotone.md, section 2); the two-tone comparison in doc/twotone.md, section 1,
       where the model IIP3 lies 0.09 to 1.48 dB below the transistors.

6. Review of the I/Q Pair
=========================

The plan for the I/Q pair (architecture section 10) was read against the landed mixer by two
reviewers in turn, one of them against CI's limits, before the pair was built. The first
reading gave Q1, Q2 and Q4, the second C1, G1, W1 and B1 to B4. The identifiers are those of
that review, so C1 here is not the C1 of section 1. W2 was found while the pair was built.
The table gives each finding with its failing case, severity, fix and the run or test that
covers it. Figures named "extracted" come from the extracted mixer_iq, those named
"schematic" from the schematic pair, in the runs given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Q1
     - With the Q LO 90 degrees behind the I LO, the wanted tone lands at -2 MHz in
       z = I + jQ, so an unsigned IRR would pass a pair whose Q LO pins are swapped and
       whose complex filter then passes the image.
     - major
     - The Q LO runs 90 degrees ahead of the I LO, and the IRR is signed: the part of z at
       +2 MHz over the part at -2 MHz. fault_iq_swap swaps the Q LO pins in
       circuits/mixer_iq.spice and layout/mixer_iq.tcl alike, so LVS still passes.
     - tests/test_iq.py (sidebands in both orders, Q swapped, I and Q exchanged, the image
       tone negative); iq_image at tt reads -66.68 dB (``make iq``, extracted; -64.66 dB
       with the 20 ns settling of revision B);
       fault_iq_swap turns iq_irr_short to -69.16 dB in ``signoff run``.
   * - Q2
     - The extraction holds capacitance only, so a resistance slip in one LO pair
       (1.5 to 0.5 um over 100 um, 11.7 ohm) would cost about 3.4 degrees and an IRR near
       31 dB that no extracted run shows.
     - major
     - One procedure draws both LO pairs, the Q pair as the mirror image of the I pair on
       TopMetal1, 2.2 um wide, with four TopVia1 cuts at each landing. Each line's
       resistance and capacitance is given in the design notes from the kit's figures.
       The layout fault is an LVS slip.
     - design notes, section 15 (1.43 and 0.95 ohm, 12.85 and 7.17 fF on each path, equal
       between I and Q); fault_iq_layout (Q LO lines drawn with the I sign) fails LVS in
       ``signoff run``.
   * - Q4
     - An extracted pair costs about twice a core, and thirty extracted samples would take
       about 300 CPU minutes.
     - major
     - The pair's rows run on the extracted pair at tt in CI and at every corner in
       ``make iq``. The mismatch row runs on the schematic pair at a 20 MHz test IF in
       signoff/mixer_iq_mismatch.toml.
     - ``make iq`` (doc/iq.md); ``signoff run signoff/mixer_iq_mismatch.toml`` (30 samples,
       43.97 dB at worst, schematic).
   * - C1
     - CI's budget is CPU minutes, since CI may run on two cores, and the pair's runs would
       take it past 120 minutes there.
     - critical
     - With the pair in, CI takes no more CPU minutes than before it on the same machine.
       conv reads half an IF period and solves the 17 distinct static LO states of its
       32-state noise mean, and the offset bench averages 40 to 60 ns of a 60 ns run at a
       20 ps step cap, each shown against the longer or finer run first.
     - clean-clone runs of .ci/run on one machine, the last pair made the same day:
       245.1 CPU minutes before the pair and 204.0 with it (earlier 236.6 before, 216.8
       and 239.4 with it, before the 20 ps offset cap; design notes, section 15); conv at
       tt 15.3687 and 15.3690 dB before and after; offset_windows and offset on eight
       samples, 0.032 mV between the windows and 0.068 mV between the caps at most
       (design notes, sections 14 and 15).
   * - G1
     - The gain readers held the RF frequency as a constant. conv_post read the RF at the
       pins at 2.402 GHz whatever the bench drove, so a tone at 2.480 GHz (LO 2.478 GHz)
       printed 50.9 dB of gain at tt without an error.
     - major
     - Every deck prints its frequencies, RF drive and window to a tones file, and every
       reader takes them from there. A reading fails when the RF at the pins is below half
       the source amplitude. The RF is fitted beside the LO and the product at
       2 flo - frf. The block runs of model_fit.py keep their own plan, which writes and
       reads them.
     - tests/test_posts.py, test_mixmeas.py, test_twotone.py, test_model.py and
       test_iq.py read a 2.480 GHz tone with a 2.478 GHz LO from its own tones file and
       fail it against one that says 2.402 GHz, and fail on a missing or garbled tones
       file; conv, model and model_twotone read as before at tt.
   * - B1
     - A fit of z to the +2 and -2 MHz terms alone is exact only over whole IF periods.
       Over half a period 8.5 mV of complex offset against 60 mV of signal reads 20 dB of
       IRR.
     - critical
     - iq_post fits z with both terms, a complex offset and a linear drift.
     - tests/test_iq.py: 10 mV of offset on I and Q leaves the IRR within 0.001 dB, and
       known gain and phase errors give the IRR of section 10.1 of the plan within
       0.01 dB, at 2 MHz and at the 20 MHz test IF with a drift.
   * - B2
     - The swap fault would rerun the 2 MHz transient of the extracted pair, about 14 CPU
       minutes after the clean run's own.
     - major
     - The fault aims at iq_irr_short, a signed run at a 20 MHz test IF over one 50 ns
       period of the extracted pair at tt.
     - iq_short in ``signoff run`` (69.11 dB, extracted); fault_iq_swap caught.
   * - B3
     - A conv run of the extracted pair for its power would add a third transient and 32
       .noise solves.
     - major
     - The iq bench prints the pair's power from the mean supply current over its window.
     - iq_power in ``signoff run`` (7.06 mW at tt, extracted).
   * - B4
     - A fixed CPU budget rests on the faster of two machines, whose runs differ by a
       factor of 1.4.
     - major
     - The budget is relative, both runs made on one machine with nothing else running.
     - as C1.
   * - W1
     - Wake-up is a serial chain. At ss_cold vbp settles 40 ns after EN, vgm and vlo then
       slew for about 100 ns, and the transconductor turns on only 0.13 us after EN.
     - minor
     - None now. The row is met with about 0.19 us to spare (0.314 us at ss_cold after
       the change of W2, which slows vgm on purpose). A later change may speed the bias
       lines at wake-up.
     - wake and wake_iq at every corner in ``signoff run``.
   * - W2
     - In the pair the shared RF pins tie the two vgm lines together. At wake-up the
       transconductor current overshoots its final value by 12 % and the IF common mode
       of both paths peaks at 0.556 V at sf_cold (extracted; 0.548 V schematic), against
       0.46 V for one mixer and the 0.55 V that the single mixer's row holds.
     - major
     - Each vgm line of the pair charges half of the shared RF pins while vlo still
       charges its own LO pins, so vgm ran ahead of vlo, on which its replica's switch
       finger sits, and overshot. The vgm decoupling now takes most of the bias cell's
       decoupling band (xmcg 10/20 um, xmcl 10/6 um, same outline), which brings the
       peak to 0.476 V at sf_cold (design notes, section 15).
     - wake_iq at every corner in ``signoff run`` (iq_wake_cm_peak, 0.476 V at sf_cold,
       extracted); wake of one mixer 0.314 us at most.

7. Review of Revision B
=======================

The landed I/Q pair was run again as CI runs it, on 8 cores and held to two, with held-out
cases beside it (the extracted pair with a quadrature error, with the Q LO 10 % low, with EN
pulsed off and on, and at ff_hot_low; the extracted core at ff_hot_low and ss_hot_low), and
the kit's antenna deck was run on the three drawn cells. That review gave K1, A1, E1, P1 and
C2. A reading of the plan for revision B (architecture section 11) against the whole design
then gave V1 to V5. K1, A1, E1, P1, C2 and V4 are fixed in this revision. V1, V2, V3 and V5
bind the noise step that follows, and the table gives what this revision measured toward
each. Figures named "extracted" come from the extracted mixer_core or mixer_iq in the run
named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - K1
     - The locked corners miss the range's worst case for gain and noise. ff at 1.08 V and
       85 C with bcs passives gives 12.30 dB on the extracted core and 12.29 dB on the
       pair, 0.3 dB above the row, and ss at 1.08 V and 85 C gives 11.31 nV/rtHz.
     - major
     - ff_hot_low is the fifth locked corner of both configurations, so the core's phase
       margin and the pair's rows that run at every corner run there too. ss_hot_low and
       four more crossed corners run conv on the extracted core in ``make crossed``.
     - ``signoff run`` at ff_hot_low (clean clone, extracted): conv 12.30 dB and
       10.73 nV/rtHz, model gain error 0.060 dB, phase margin 87.8 degrees, wake-up
       0.298 us, the pair's wake-up 0.266 us; ``make iq``: the pair 12.29 dB there;
       ``make crossed``: 13.32 dB and 11.31 nV/rtHz at ss_hot_low (doc/crossed.md).
   * - A1
     - en reaches only gates through Metal4 and Metal5. Its cumulative metal-to-gate ratio
       is 228 in mixer_core and mixer and 238 in mixer_iq against 200 without a protection
       diode (Ant.b), and signoff runs no antenna rules.
     - major
     - A dpantenna of 0.78 by 0.78 um from en to vdd beside the enable inverter of the
       CMFB block, in circuits/mixer_cmfb.spice and layout/mixer_cmfb.tcl, so LVS sees it.
       The plan named a dantenna to vss, but its model (0.7 us transit time) stalls the
       wake transient at the en edge in ngspice (design notes, section 16). The kit's
       antenna deck runs in ``make test`` (scripts/antenna_check.py), and signoff/pending
       keeps the 'tool:' row for it.
     - ``make antenna``: no violation in the three cells (en 228.4 and 238.2 against
       20000 with the diode); ``make antenna-fault``: a copy without the diode fails on
       Ant.b of en in all three cells; tests/test_antenna.py with hand-written reports.
   * - E1
     - When EN falls the transconductor current is gone within about 5 ns in the pair,
       while vbf reached vdd 30 to 40 ns later, so the fold current ran on into the loads
       and the pair's IF common mode rose to 0.688 V at ss_cold and sf_cold (extracted).
     - minor
     - The vbf pull-up xmd2 is 8 by 0.13 um instead of 2 by 0.5 um, so it lifts the fold
       gates in about 3 ns. The wake testbenches let EN fall after their final window and
       print the peak after the fall, held to 0.55 V by rows of the project's own.
     - wake_off_cm_peak and iq_off_cm_peak at every corner in ``signoff run``: 0.417 V
       for one mixer and 0.428 V for the pair at worst (sf_cold, extracted), against
       0.447 and 0.688 V before the change (design notes, section 16);
       tests/test_posts.py and tests/test_iq.py read known kicks and fail a run that ends
       before the fall.
   * - P1
     - The datasheet gave no LO amplitude matching for the pair. With the Q LO 10 % low the
       extracted pair reads 33.4 dB at a 20 MHz test IF.
     - minor
     - ``make iq`` runs the short signed run at tt with the Q LO at 0.90, 0.95, 1.00, 1.05
       and 1.10 of 300 mV, and doc/iq.md states the matching that 35 dB asks.
     - ``make iq`` (doc/iq.md, extracted, tt): 33.36, 40.12, 69.12, 41.31 and
       35.86 dB with the Q LO at 0.90 to 1.10, so 35 dB asks a match within 8.4 %;
       tests/test_iq_record.py interpolates known points on both sides.
   * - C2
     - CI took 211.6 CPU minutes, and 103 minutes held to two cores against 120, before the
       fifth corner added about 34 CPU minutes.
     - critical
     - The model fault fails a row of the project's own at ss_cold only, the fits take the
       steering gain at 37 states from one ac run each, conv and the pair's 2 MHz benches
       settle for 20 ns, and the model row compares at a 10 MHz test IF. Each change is
       shown against the figures before it in design notes, section 16.
     - clean-clone .ci/run on one machine the same day: 197.2 CPU minutes for 1c5f2ed,
       and 165.5 and 152.0 in two runs with the fifth corner (83.9 % and 77.1 %) against
       the 80 % asked. Not met with margin, and kept in signoff/pending, with each bench's
       CPU minutes at each corner in design notes, section 16.
   * - V4
     - With ff_hot_low in the lock, crossed.toml would define it a second time, and a
       definition that differs is refused, while both signoff lines of ``make crossed``
       ignored every error.
     - minor
     - crossed.toml and the target's corner list drop ff_hot_low. The target runs
       ``signoff validate`` first and fails on signoff's configuration error (exit 2),
       while a failed run is still recorded.
     - ``signoff validate`` on a copy of crossed.toml whose ff_hot_low differs in vdd
       exits 2 with SIGNOFF ERROR; ``make crossed`` (doc/crossed.md).
   * - V1
     - Scaled devices slow every extracted run, about 290 to 320 CPU minutes for CI at
       k = 1.5 by the reviewer's estimate.
     - critical
     - For the noise step. Routes that add no fingers come first, and the redrawn core's
       extracted conv is timed at tt before the scale is fixed.
     - conv at tt took 6.39 CPU minutes on the extracted core in the clean-clone run,
       whose netlist holds 299 MOS fingers: 1.28 CPU seconds a finger.
   * - V2
     - The noise stretch would be judged at ff_hot_low while ss_hot_low is worse.
     - major
     - For the noise step. ``make crossed`` prints the extracted noise at ss_hot_low
       beside the stretch row, and the documents say the row is judged at the locked
       corners only.
     - ``make crossed``: 11.31 nV/rtHz at ss_hot_low against 10.73 at ff_hot_low, the
       worst locked corner (extracted). README and datasheet say that the stretch row is
       judged at the locked corners.
   * - V3
     - The pair has 3739 um2 below its area row, and a scaled fold would grow it past it.
     - major
     - For the noise step. Larger blocks are floorplanned into the cells' empty regions
       first.
     - Areas unchanged by this revision: 26036 and 56261 um2 (``signoff run
       signoff/mixer_core.toml``), so 3964 and 3739 um2 remain.
   * - V5
     - A quad scaled with the current loads each LO pin with about 560 fF instead of 375,
       about 12 mV less LO at the gates and -0.17 dB of gain.
     - major
     - For the noise step. Its plan states what becomes of the quad and budgets the
       LO-pin loss at ff_hot_low.
     - 12.30 dB at ff_hot_low, 0.30 dB above the row (``signoff run``, extracted). In
       ``make iq`` the Q LO 5 % low costs the Q path 0.16 dB at tt, so the 4 % less LO at
       the gates that V5 estimates would cost about 0.13 dB, near half of that margin.

8. Review of Revision B and the Revision C Plan
===============================================

Revision B was run again as CI runs it, from clean clones held to two cores beside the
commit before it, with held-out cases on the extracted cells, and its records were read
against the datasheet (S1 to S4, U1). A reading of the revision C plan (architecture section
12) against the whole design gave N1 to N5. S1 to S4, U1 and N5 are fixed in this revision.
N1 to N4 bind the noise step that follows, and the table gives what this revision measured
toward each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - The datasheet said that the model's IIP3 lies below the transistor two-tone at
       every corner. At ff_hot_low the model reads 6.58 dBm and the transistors 5.53 dBm.
     - minor
     - The datasheet's sentence follows doc/twotone.md, and says that the model reads
       high at ff_hot_low.
     - ``make twotone`` (doc/twotone.md): the model less the transistor IIP3 is -0.98,
       -1.46, -0.44, -0.08 and +1.05 dB at tt, ss_cold, sf_cold, ff_hot and ff_hot_low
       (extracted core and model).
   * - S2
     - The IF common mode was given as 0.35 V only, while the extracted pair settles at
       0.310 V at ss_cold_bcs and 0.435 V at ff_hot_wcs, because vcmref follows the rppd
       spread to hold the load current.
     - minor
     - The wake testbenches print the settled IF common mode (cm_final_v, and per path for
       the pair). README and datasheet give its range over the locked and crossed corners
       and why it follows the sheet resistance. ``make crossed`` also runs wake_iq on the
       extracted pair at the crossed corners (signoff/crossed/crossed_iq.toml).
     - ``signoff sim`` of wake and wake_iq at the locked corners and ``make crossed``
       (doc/crossed.md): 0.336 to 0.391 V at the locked corners, 0.310 to 0.435 V with the
       crossed ones, extracted; tests/test_posts.py and tests/test_iq.py read known levels
       and pick the path in both orders.
   * - S3
     - The model gain row compares at 10 MHz, and the 2 MHz comparison at 300 mV was
       recorded at tt and sf_cold only.
     - minor
     - ``make twotone`` runs model_lo at the five locked corners, and doc/twotone.md sets
       the 2 MHz difference at 300 mV beside the 10 MHz one of the bench model.
     - ``make twotone``: model less transistors +0.051 to +0.071 dB at 2 MHz and +0.060
       to +0.078 dB at 10 MHz over the five corners (extracted core, model);
       tests/test_twotone.py.
   * - S4
     - The documents allowed 2 pF on LO pins, gave wake-bench common-mode figures and one
       offset draw without conditions, and called ff_hot_low lowest beyond the locked corners.
     - minor
     - README and datasheet state each condition.
     - None, documents only.
   * - U1
     - Revision B's CI took 81.3 % of the CPU minutes of the commit before it, run side by
       side held to two cores, where 80 % was asked.
     - minor
     - The model as one bench (N5). The budget of this revision is 90 % of 02da96b, run
       side by side in the same way.
     - Clean clones of 02da96b and this revision run at once, each held to two cores,
       twice with the cores swapped: 105.0 against 94.2 and 94.7 against 84.6 CPU
       minutes (89.7 % and 89.3 %), with each bench's share in design notes, section 17.
   * - N5
     - Merging the model benches breaks the locked iip3 row, which read
       model_twotone.iip3_dbm.
     - major
     - The lock's iip3 row reads model.iip3_dbm, limit unchanged, and the project's copy
       follows it. The bench model fits once, then runs the gain comparison and the
       two-tone. iip3_ss_cold, both slope rows, fault_circuit_model, ``make twotone`` and
       ``make crossed`` read the one bench.
     - ``signoff run`` (lock check and every model row); the new bench against model and
       model_twotone of 02da96b side by side at tt and ss_cold: all 56 figures equal,
       272.5 and 275.4 CPU seconds against 459.8 and 469.1 (design notes, section 17);
       fault_circuit_model still reads -4.85 dBm at ss_cold.
   * - N1
     - The fold sources may have no headroom for a higher overdrive at 1.08 V.
     - critical
     - For the noise step. The overdrive term counts only where the dcop bench of the
       resized fold meets Vsd(MF) at least Veff(MF) + 0.1 V at ss_cold, ss_hot_low and
       ff_hot_low.
     - ``make noise-budget`` (dcop, schematic): the rule is missed already on today's
       fold, by 29 mV at ss_cold, 82 mV at ss_hot_low and 86 mV at ff_hot_low (Veff(MF)
       0.276, 0.342 and 0.344 V), so the overdrive term counts nothing.
   * - N2
     - The noise budget used the steered split, while conv averages 32 static LO states.
     - major
     - For the noise step. The budget is stated from the period-averaged split at
       ff_hot_low and ss_hot_low with the LO-pin loss counted and 0.3 nV/rtHz of margin.
     - ``make noise-budget`` (noise_period, schematic): fold sources 46.0 and 44.9 %,
       transconductor 32.0 and 34.0 %, quad 16.6 and 16.5 % of the output noise power at
       ff_hot_low and ss_hot_low; flicker 29 % of the fold's share; totals equal conv's
       mean to one part in a million; tests/test_noise_period.py.
   * - N3
     - The gain at ff_hot_low has no source beyond today's, and a scaled quad loses about
       0.21 dB to its LO pins.
     - major
     - For the noise step. The gain at ff_hot_low is held no lower than 12.30 dB, and the
       power-down current is budgeted by device.
     - ``make noise-budget`` (pd_parts, schematic, ff_hot): 0.555 uA, of which the bias
       block draws 59 %, the CMFB 25 % and the fold 16 %; the devices that scale with the
       signal path draw 90.7 nA; tests/test_pd_parts.py.
   * - N4
     - Every extracted bench slows with the finger count, so the step's CPU ledger does not
       close without room made elsewhere.
     - major
     - For the noise step. The model merge and wider DC fingers make room, and the step's
       budget is a ratio to 02da96b run side by side.
     - The extracted conv at tt took 4.17 CPU minutes for 299 MOS fingers, 0.84 CPU
       seconds a finger, in the clean-clone run of this revision held to two cores
       (design notes, section 17), where N4 assumed about 0.44 CPU minutes of CI a finger
       over every extracted bench.
