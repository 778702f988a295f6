Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases through it by hand and reported the faults that they could show. A second reading of the plan added one more case, a third round, on the first landing, added findings 16 to 25 and moved the design to shared fingers on a four-phase LO2, and a fourth round, on the drawn core and the model, added findings 26 to 37 and moved the loads to rsil with NMOS sinks. With the whole mixer drawn, findings 9, 24, 27, 28 and 33 were checked again on the extracted blocks. This page keeps each finding with the fix that was taken and the test or run that covers it.

The figures of findings 1 to 15 are those of the first cut (separate I and Q fingers on a 50 percent LO2, I_IF of 0.6 mA), from the schematic in the ``signoff run`` of ``make check`` (SIGNOFF OPEN, 926 s on 8 cores). They stay as the record of the change. The same checks on the shared-finger design with rppd loads are in the table after them. Figures of findings 16 to 25 come from the shared-finger design with rppd loads and its core drawn and extracted (commit 74a74b0), in the runs that each row names, and stay as the record of that round. The fourth round gives the present design's figures.

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure here
   * - 1
     - A common-mode servo for the bypass gates had positive feedback and latched with the outputs at 0 V.
     - serious
     - No servo. The bypass gates sit at vcm, the filtered midpoint of ifp and ifn, so the diode and the three bypass units form one four-unit diode at DC with a single operating point.
     - Output DC of the tone bench at every corner. The start-up run from a supply ramp is not built yet and is on the pending list.
     - out_dc_v 0.520 V (tt), 0.400 V (ss_cold), 0.603 V (ss_hot), 0.432 V (ff_cold), the same within 1 mV in both ranges.
   * - 2
     - With I leading Q at LO2, the wanted tone fell at -10 MHz of I + jQ and the phase error read -180 degrees.
     - serious
     - Q leads I at LO2 by one LO1 period, so the wanted tone is at +10 MHz with Q lagging I by 90 degrees.
     - Measurement tests (a Q-lagging pair is the wanted sideband, a Q-leading pair the image). One tone run at 2.39 GHz at tt, read with the measurement script's own functions.
     - The 2.39 GHz image landed at -10 MHz of I + jQ, with the +10 MHz part 102 dB below it. Image rejection of the 2.41 GHz tone is at least 98.5 dB at every corner in both ranges.
   * - 3
     - The IF pole and the I/Q gain row excluded each other, and the gain failed at typical.
     - serious
     - The range is switched on the diode side, so every output keeps four units in both ranges. The units are 12/0.18 um in four fingers, I_IF stays at 0.6 mA.
     - gain row at every corner, and the 30-sample iq_gain row in both ranges.
     - iq_gain mean plus or minus 3 sigma within -0.059 and +0.054 dB (high range) and -0.064 and +0.061 dB (low range). The gain is 13.3 dB at tt and 10.9 dB at ss_hot, so the gain row is still missed (pending).
   * - 4
     - The IIP3 budget left out the mirror's own third-order term and its clip where the IF current reaches the diode DC.
     - serious
     - The model is to carry the mirror's term and its clip level from the diode DC and the roll-off time constant at each corner.
     - Model bench (iip3 row) and a transistor two-tone make target. Neither is built yet, and both are on the pending list.
     - not run
   * - 5
     - At ss_hot the finger and the LO2 switch were left about 0.30 V for 0.29 to 0.34 V of need.
     - serious
     - No servo error and no switch in series with any finger. The LO2 switch wells are tied to their sources to remove the body effect.
     - min_finger_vsd_v of the tone bench at ss_hot, and the gain and gain_step rows there.
     - min_finger_vsd_v 0.310 V (high range) and 0.314 V (low range) at ss_hot, with the output DC at 0.603 V, against the finger's saturation voltage of 0.26 V (the model's vdss at the operating point). At tt it is 0.460 V.
   * - 6
     - Rail-to-rail LOs crossing at vdd/2 turned both switches of a pair off for about 40 ps, and the transconductor's drain fell into triode at ss_cold.
     - minor
     - LO1 phases overlap high and each LO2 pair overlaps low by 40 ps, in the testbenches and in the port table.
     - min_gm_drain_v of the tone bench at ss_cold.
     - min_gm_drain_v 0.194 V at ss_cold and 0.197 V at ss_hot, 0.337 V at tt and 0.480 V at ff_cold.
   * - 7
     - The I/Q gain budget had no room for the loads or for the spread of a 30-sample sigma.
     - minor
     - The whole path is budgeted at 0.19 dB. The first cut's loads were rsil 1 um wide, the shared-finger design's rppd 4 um wide, and the present loads are rsil of 1/266 um beside NMOS sinks.
     - iq_gain row.
     - 0.064 dB worst of mean plus or minus 3 sigma.
   * - 8
     - The CI time depended on the step size and on a long settle.
     - minor
     - 50 ns settle from the operating point and a 10 ps maximum step. No planted fault is aimed at a sampled row.
     - CI time, printed at the end of ``.ci/run``.
     - One tone run takes 56 s on one thread. ``make check`` took 926 s on 8 cores.
   * - 9
     - A configuration of kind models runs no DRC or LVS.
     - minor
     - The drawn core is to get a configuration of its own, of kind analog.
     - drc, lvs and pex of that configuration. The core is not drawn yet, which the pending list states.
     - not run
   * - 10
     - The gain step fell under 11 dB at ss_hot, because the high range lost more at 490 MHz than the low range.
     - serious
     - In the low range a capacitance is switched onto each IF node, so that its admittance at 490 MHz is four times the high range's. It is a cap_cmim grounded by a 64 um NMOS (39 um square in the first cut, 49 um square since the shared fingers), not a bank of mirror units, for the reason in the departures below. The vcm divider is rppd of 40 kohm a side. The low-range transmission gate misses its budget of Ron times load under 30 ps (about 60 ps at tt and 370 ps at ss_cold).
     - gain_step row at every corner, with the step bench run at ss_hot.
     - step_db 12.10 dB (tt), 12.44 dB (ss_cold), 12.59 dB (ss_hot), 12.33 dB (ff_cold).
   * - 11
     - At I_IF of 0.9 mA the output headroom at ss_hot was not re-derived.
     - serious
     - I_IF stays at 0.6 mA a side, and the LO2 switches are 48/0.13 um with their wells on their sources.
     - min_finger_vsd_v at ss_hot.
     - The finger keeps 0.310 V at its worst instant, 50 mV over its saturation voltage. The on switch drops 86 mV at the operating point at ss_hot, which is over the 30 mV budget, so the margin comes from the lower output DC instead.
   * - 12
     - The low range clips about 8 dB later than the high range, not 12 dB, because the transconductor runs out of current first.
     - minor
     - The model is to take the lesser of the two clip levels.
     - Model bench, not built yet.
     - not run
   * - 13
     - A sign test with a pair in exact quadrature could not show the sign of the phase error.
     - minor
     - The tests use Q lagging I by 88 degrees (reads -2.0) and by 92 degrees (reads +2.0), and pairs leading by 88 and 92 degrees, which read within 5 degrees of 180 in magnitude across the wrap at -180.
     - Measurement tests.
     - 23 of 23 tests passed.
   * - 14
     - Raising I_IF departs from the stated budget of 0.6 mA a side.
     - minor
     - I_IF stays at 0.6 mA, so there is no departure. The supply power at tt is recorded.
     - power row.
     - 4.22 mW at tt in both ranges (limit 9 mW).
   * - 15
     - At ss_hot the output fingers may run out of headroom under a two-tone at -30 dBm per tone while the model's IIP3, which has no output-branch term, still passes.
     - minor
     - The model is to carry the output branch's third-order term and clip level from a sweep of finger, LO2 switch and load at each corner, compared with the transistor two-tone at ss_hot. The model is not built yet, and the case is on the pending list.
     - One tone run at -30 dBm at ss_hot, high range.
     - Gain 10.79 dB against 10.88 dB at -40 dBm, and min_finger_vsd_v 0.295 V. The present gain is 6 dB under the plan's, so the single tone does not compress yet. The two-tone is not run.

The checks of findings 1 to 15 on the shared fingers
----------------------------------------------------

These figures come from the extracted core with the rppd loads in the ``signoff run`` of ``make check`` (SIGNOFF OPEN, in ``.ci/run`` on a clean clone of commit 74a74b0), unless the row names another run. The fourth round below gives the figures with the sinks.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Check
     - Figure here
   * - 1
     - Output DC at every corner, and start-up from a supply ramp (``make startup``)
     - out_dc_v 0.457 V (tt), 0.417 V (ss_cold), 0.452 V (ss_hot), 0.452 V (ff_cold) in the high range, and within 4 mV of that in the low range. ``make startup`` ramps the supply from 0 in 1 us and reads the window 1 us after the ramp: the gain lies within 0.016 dB and the output DC within 2.1 mV of a run from the operating point at every corner (tt 0.015 dB and 2.08 mV, ss_cold 0.014 dB and 2.09 mV, ss_hot 0.007 dB and 1.96 mV, ff_cold 0.014 dB and 2.00 mV).
   * - 2
     - Image rejection at every corner in both ranges
     - At least 78.8 dB (ff_cold, high range), against 98.5 dB on the first cut's schematic. The extracted core's small asymmetries set it now.
   * - 3, 7
     - iq_gain, 30 samples at tt, both ranges
     - Mean plus or minus 3 sigma within -0.041 and +0.033 dB (low range) and -0.038 and +0.031 dB (high range).
   * - 5, 11, 20
     - min_finger_vsd_v and switch_margin_v of the tone bench, high range
     - min_finger_vsd_v 0.427 V (tt), 0.270 V (ss_cold), 0.291 V (ss_hot), 0.567 V (ff_cold). switch_margin_v -0.110 V (tt), +0.033 V (ss_cold), -0.063 V (ss_hot), -0.145 V (ff_cold), so the on switch is in triode at every corner but ss_cold.
   * - 6
     - min_gm_drain_v of the tone bench, high range
     - min_gm_drain_v 0.416 V (tt), 0.255 V (ss_cold), 0.279 V (ss_hot), 0.559 V (ff_cold).
   * - 9
     - drc, lvs and pex of ``signoff/core.toml``
     - DRC 0, LVS matched, and the planted layout fault (the fn finger's switches wired to the fp finger's outputs) caught by LVS. The core's own row (mirror_gain at 490 MHz, at least 8 dB) reads 8.07 dB (tt), 7.05 dB (ss_hot) and 8.69 dB (ff_cold), so it is on the pending list.
   * - 10
     - gain_step at every corner
     - step_db 11.66 dB (tt), 11.63 dB (ss_cold), 12.07 dB (ss_hot), 11.89 dB (ff_cold).
   * - 4, 12, 15
     - The model bench's IIP3 with the mirror's and the output branch's terms, and its clip level, at every corner
     - iip3_dbm -7.3 dBm (tt), -7.4 dBm (ss_cold), -7.3 dBm (ss_hot), -8.7 dBm (ff_cold), with the mirror's term alone at -4.1 to -5.1 dBm and the output branch's at -5.4 to +1.2 dBm. The clip is the diode's DC at every corner, -19.7, -21.0, -19.0 and -20.1 dBm, ahead of the pair's own limit and the outputs' headroom. The model runs the high range only, so the low range's clip, where the pair's limit comes first, is not printed. The model's agreement with the transistors is in its own section below.
   * - 14
     - power at tt
     - 5.12 mW in both ranges (limit 9 mW).

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure here
   * - 16
     - With separate I and Q fingers the high-range gain cannot reach 16 dB, because f_p is the units' fT over the nine unit gates on the IF node.
     - serious
     - One finger of four units a side, shared by I and Q through four PMOS switches on a four-phase 25 percent LO2 (bbip, bbqn, bbin, bbqp in turn). The testbenches drive the four phases, and the port table states them.
     - gain row at every corner, and the tone bench's I/Q rows with the new LO2
     - gain_db 15.18 dB (tt), 15.16 dB (ss_cold), 13.11 dB (ss_hot), 16.40 dB (ff_cold), extracted. Image rejection at least 78.8 dB. The gain row stays on the pending list (see the design notes).
   * - 17
     - The range switches to vcm were too weak to hold the bypass gates at AC ground, so the bypass carried IF in phase with the diode and N fell.
     - serious
     - The vcm switches are 32 um NMOS and 64 um PMOS, 16 times the first cut's. The low-range cap_cmim was retuned to 49 um square.
     - bypass_gate_pct of the ifpole bench at every corner (``signoff sim signoff/downmix.toml ifpole --at hi=1``), and the gain_step row
     - 1.36 percent (tt), 2.08 percent (ss_cold), 1.97 percent (ss_hot), 0.63 percent (ff_cold) on the extracted core, so the 2 percent budget is missed at ss_cold by 0.08 points.
   * - 18
     - The transistor IIP3 of the first cut was already at the limit, and the pair with 5 ohm of degeneration was as bad as the mirror.
     - serious
     - The pair is 288/0.3 um at about 1.14 mA a side with about 30 ohm of rppd degeneration, and the quad 32/0.13 um. The two-tone make target runs at every corner at two levels, and split benches separate the stages.
     - ``make twotone`` (extracted), split_pair and split_back
     - At -40 dBm per tone, lower and upper product: -8.7 and -8.4 dBm (tt), -8.7 and -8.4 dBm (ss_cold), -8.6 and -8.5 dBm (ss_hot), -9.1 and -8.7 dBm (ff_cold), extracted, against -10.0 dBm (tt) and -10.5 dBm (ss_hot) for the first cut in the third round's trials. The pair alone gives -2.5 dBm (tt), -2.3 dBm (ss_cold), -1.6 dBm (ss_hot) and -3.3 dBm (ff_cold). The model's IIP3 and its agreement are in the section on the model below.
   * - 19
     - A smaller diode share buys gain by clipping earlier, which a small-signal IIP3 does not see.
     - serious
     - The model prints its clip level beside its IIP3. The two-tone runs at -45 and -40 dBm per tone.
     - clip_dbm of the model bench at every corner
     - The clip is where a side's IF current reaches the diode's DC (0.23 mA at tt), at -19.7 dBm (tt), -21.0 dBm (ss_cold), -19.0 dBm (ss_hot) and -20.1 dBm (ff_cold). Two tones at -40 dBm each peak like one tone at -34 dBm, 13 dB or more under it. A hand estimate of the previous round put it at -27 dBm, with the IF current reckoned at the full 2/pi and without the mirror's roll-off.
   * - 20
     - The output DC at ss_hot left the finger little room under a two-tone.
     - minor
     - rppd loads of about 1.1 kohm hold the output DC near 0.45 V at every corner, and the LO2 switches are 40 um wide.
     - out_dc_v and min_finger_vsd_v of the tone bench at ss_hot
     - out_dc_v 0.452 V and min_finger_vsd_v 0.291 V at ss_hot (extracted), against 0.603 V and 0.310 V on the first cut.
   * - 21
     - Raising Gm cannot buy gain and IIP3 together, because the mirror's IM3 rises dB for dB with the gain.
     - serious
     - Gain against two-tone IIP3 is recorded for every sizing along the levers (pair current and degeneration, fixed bypass units, LO2 switch width, load) in the design notes. The sizing that holds the IIP3 nearest -9 dBm at every corner with the most gain was kept.
     - ``make twotone`` and the tone bench at every corner, for each sizing
     - See the design notes, section on the high-range gain. The kept sizing gives 13.1 to 16.4 dB with -8.4 to -9.1 dBm.
   * - 22
     - The finger's drain node is a switched capacitor, which adds 2 f_LO2 C_X (1 + j) to the load while the on switch is in triode.
     - serious
     - The tone bench prints the on switch's margin to its threshold. C_X enters the gain budget.
     - switch_margin_v of the tone bench at ss_hot, an AC run of the finger node (schematic), and the extraction
     - C_X is 266 fF (tt) and 262 fF (ss_hot) on the schematic from the devices alone (four 40 um switches and four units), and the extraction adds 70 fF of wiring, against a budget of 50 fF. The model bench reads 327 fF (tt) at the extracted finger node, of which the LO2 pairs hand 103 fF (tt), 55 fF (ss_cold), 86 fF (ss_hot) and 126 fF (ff_cold) from output to output, because the on switch holds the drain near saturation. The budget is missed, because wider switches kept the finger out of triode at the slow corners, which was worth more than the switched capacitance (design notes). switch_margin_v is -0.063 V at ss_hot, so the on switch is in triode there.
   * - 23
     - Two-tone levels of -35 dBm per tone would sit at the clip.
     - minor
     - The two-tone runs at -45 and -40 dBm per tone, and prints the slope of each product between them.
     - slope_low and slope_high of ``make twotone``
     - slope_low 2.6 (tt), 2.8 (ss_cold), 3.3 (ss_hot), 2.6 (ff_cold) and slope_high 2.9, 2.7, 3.2, 3.0. The lower product's slope is disturbed by the image (see the split below).
   * - 24
     - Input loading lifts the IIP3 figure, which is referred to the available power.
     - serious
     - The pair stays at 288 um, and the tone bench prints the input loss.
     - input_loss_db of the tone bench at every corner
     - input_loss_db 1.60 dB (tt), 1.64 dB (ss_cold), 1.60 dB (ss_hot), 1.65 dB (ff_cold), within the 2 dB budget. The model bench's AC run of the transconductor gives 540 fF a side at tt (534 to 557 fF over the corners), and the model's IIP3 referred to the pins is printed beside its IIP3 from the source (iip3_pins_dbm, -8.7 dBm at tt).
   * - 25
     - The back end sets the IM3, and the LO2 switch width trades the slow corners against the fast one.
     - minor
     - The IM3 is split by stage (below) before sizing, and the switch width was swept from 24 to 64 um at three corners (design notes).
     - split_back and split_switch at tt and ss_hot, ``make twotone``
     - See the split below.

Fourth round
------------

The fourth round read the landing with the drawn core and the model, ran a fresh clone as a new user, and tried NMOS sinks beside the loads in scratch copies. Its findings moved the loads to rsil with sinks mirrored from iref and repaired the tail tank, the LO2 handover and the records. The figures here come from ``make check`` in ``.ci/run`` on a clean clone of commit cdc9958 (extracted core, the other blocks schematic; SIGNOFF PASS for the mixer's configuration and SIGNOFF OPEN for the core's), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure here
   * - 26
     - The tail tank was tuned to 2.0 GHz, because the sweep that set its capacitor read the tail node with the pair's low source impedance on it. The pair's common-mode transconductance was 2.83 mS at 2.41 GHz.
     - serious
     - The ifpole bench reads the pair's source currents under a differential and a common-mode drive and with the coil shorted, and the cap_cmim was tuned in the whole circuit for the least worst common-mode transconductance over 2.405 to 2.49 GHz. It is 18.5 um square.
     - The tail_tank row of the project's own (worst common-mode transconductance in the band over its value with the coil shorted, at most 0.5) at every corner, and ``make edges`` at tt
     - tank_ratio 0.053 (tt), 0.078 (ss_cold), 0.083 (ss_hot), 0.067 (ff_cold). gm_cm at 2.41 GHz is 0.85 to 1.15 mS against a gm_diff of 10.0 to 12.7 mS. At the channel edges (``make edges``, tt, on commit b6bc601, whose 49 um low-range capacitor moves the high range by 0.02 dB) the gain is 17.77 dB at 2405 MHz and 17.67 dB at 2480 MHz, with 81.7 and 82.1 dB of image rejection.
   * - 27
     - The LO2 handover broke before it made at the switches' threshold, because the 40 ps overlap was counted at vdd/2.
     - serious
     - The benches overlap the LO2 phases by 80 ps at vdd/2 (lo2_overlap in the LO2 drive file that every bench includes), and the tone bench prints each finger's least overdrive of its best switch and the overlap at the threshold. The port table states the overlap at the threshold.
     - The lo2_handover row of the project's own (at least 50 mV) at every corner in both ranges
     - lo2_overdrive_v 0.176 V (tt), 0.145 V (ss_cold), 0.187 V (ss_hot), 0.162 V (ff_cold), high range. The overlap at the threshold is 28.8, 26.6, 33.4 and 24.8 ps.
   * - 28
     - The outputs carry a 960 MHz common-mode ripple larger than the wanted tone, which no document stated.
     - minor
     - The tone bench prints the ripple of the I and the Q pair's common mode at 960 MHz, and the datasheet states it with the capacitance that would halve it.
     - ripple_960_mv of the tone bench at every corner
     - 45.4 mV (tt), 38.4 mV (ss_cold), 40.8 mV (ss_hot), 49.6 mV (ff_cold), high range. About 2 pF more on each output halves it (23.3 mV against 46.7 mV at tt with the rppd loads, tone bench with 4.1 pF on each output).
   * - 29
     - The gain row was reachable with sinks, and the output branch then set the IM3 where the on LO2 switch was in triode.
     - serious
     - rsil loads of 1/266 um with NMOS sinks of 150/1.5 um mirrored from iref, which carry 53 to 56 percent of each output's DC. The output DC sits under the switches' threshold at every corner. Eight sizings are recorded with gain and two-tone IIP3 at the four corners in the design notes.
     - The gain row, the twotone row of the project's own and the offset rows
     - Gain 17.76 dB (tt), 16.66 dB (ss_cold), 16.61 dB (ss_hot), 17.98 dB (ff_cold). Two-tone IIP3 at -40 dBm per tone, lower and upper product, -8.76 and -8.00 dBm (tt), -7.87 and -7.39 dBm (ss_cold), -8.88 and -7.76 dBm (ss_hot), -8.64 and -8.00 dBm (ff_cold). Offset sigma 2.66 mV (I) and 2.20 mV (Q), high range.
   * - 30
     - The gain step missed 11 dB at crossed corners, because the low-range cap_cmim follows the capacitor corner and not the PMOS one.
     - minor
     - None yet. The cap_cmim was widened from 49 to 50 um to centre the step at the locked corners after the loads and the LO2 overlap changed. A capacitance that tracks the mirror's gate capacitance is left for later work, and the crossed corners are listed as pending.
     - ``make crossed`` (commit b6bc601, with the 49 um low-range capacitor)
     - The step misses 11 dB at ss_cold_bcs (10.30 dB), ss_hot_bcs (10.76 dB) and fs_cold_low (10.80 dB), and the gain misses 16 dB at the same three (15.27, 15.53 and 15.82 dB), where the rsil loads are low and the sinks keep their current. The 50 um capacitor raises the step by 0.14 to 0.21 dB at the locked corners, where it is now 11.79, 11.72, 12.18 and 12.09 dB, so it would still miss 11 dB at those three crossings.
   * - 31
     - The binding IIP3 row is judged on a model that reads above the transistors.
     - serious
     - A row of the project's own holds the transistor two-tone at -40 dBm per tone, the worse of both products, to -10 dBm at every corner in CI.
     - The twotone row
     - -8.76 dBm (tt), -7.87 dBm (ss_cold), -8.88 dBm (ss_hot), -8.64 dBm (ff_cold), against the model's -6.88, -6.46, -6.93 and -6.88 dBm for its worse product. The agreement row stays pending (section on the model below).
   * - 32
     - Records did not match the design: the loads, the low-range capacitor, the pending list, the two-tone table's source, the high-range gain row judged in the low range by ``make``, and the LO2 switch wells that neither netlist holds.
     - minor
     - The loads are rsil again, and findings 7 and 10 above name the first cut's loads and capacitor as such. The pending list holds the IF pole and the bypass gate at both slow corners. The README's two-tone table comes from the two-tone row of the CI run. ``make`` runs each row only in its own range, prints the IF loss as a positive dB and the bypass gate in the high range only, and ends with a count of missed rows. The well capacitance and its cost are in the design notes.
     - A read of the records at the next review
     - The LO2 switch wells add about 35 fF to each finger (31 fF from area and perimeter, 4 fF from the kit model's corner term), which cost 0.063 dB of gain at tt in a scratch run with the rppd loads.
   * - 33
     - The LO2 switch row and the range rows had no dummies, and the mirror's centroid was common in x only.
     - minor
     - Every row has a tied-off dummy at each end. The diode, the fixed bypass unit and one of the switchable bypass units of each side are split into half units, one in each row, so every group's centroid lies at the same point in x and y.
     - The layout plot, ``signoff run signoff/core.toml`` (DRC, LVS) and the 30-seed tone rows
     - DRC 0 and LVS matched. merge_fingers drops 44 dummy fingers (32 before). The core is 10424 um^2 with the 50 um capacitors. I/Q gain within -0.037 and +0.035 dB and I/Q phase within 0.103 degrees at 3 sigma.
   * - 34
     - The output DC band could not hold over the rsil corners, because a sink that tracks the finger's DC keeps rsil's spread.
     - serious
     - The sinks carry a fixed current from iref, and the output DC has a window at each corner between the sinks' floor and the switches' ceiling.
     - out_dc_v of the tone bench, and min_output_v, sink_vdsat_v and sink_margin_v of the two-tone bench, at every corner
     - Output DC 0.327 V (tt), 0.265 V (ss_cold), 0.356 V (ss_hot), 0.285 V (ff_cold). At the two-tone's trough the least output stays over the sinks' saturation voltage by 63, 41, 79 and 35 mV. From a supply ramp (``make startup``, commit c128f32) the output DC comes within 3.1 mV and the gain within 0.028 dB of the run from the operating point at every corner.
   * - 35
     - The band's floor contradicted the switch's margin, because the switch's margin falls one for one as the output DC rises.
     - serious
     - Each corner's ceiling comes from the switch's threshold less the two-tone's peak and the ripple. The two-tone bench prints the switch margin at its own level.
     - switch_margin_v of the two-tone bench at every corner
     - -0.009 V (tt), +0.161 V (ss_cold), +0.007 V (ss_hot), -0.008 V (ff_cold), within the budget of -50 mV.
   * - 36
     - Sinks of little area would spend the offset budget.
     - serious
     - Sinks of 150/1.5 um (225 um^2) at a saturation voltage of 0.13 to 0.18 V, with W/L of 100 for the ff_cold floor.
     - The offset rows at tt. ``make mismatch`` was not run at the other corners with the sinks.
     - Offset sigma 2.66 mV (I) and 2.20 mV (Q) in the high range, 2.49 and 2.10 mV in the low range, within the budget of 4 mV. Sixty sinks at tt carry a current sigma of 1.01 uA, about 1.9 mV of differential offset.
   * - 37
     - The transistor IIP3 budget leaned on the model's error.
     - serious
     - The transistors' budget is -9.0 dBm, and the project's own two-tone row gates at -10 dBm.
     - The twotone row and the model-agreement item of the pending list
     - The worst product is -8.88 dBm (ss_hot), within the budget. The model reads 1.9 to 2.2 dB above the lower product and 0.9 to 1.9 dB above the upper.

The whole mixer drawn
---------------------

Every block but the tail tank is now drawn, each by a short Magic script of its own that shares ``layout/common.tcl`` with the core's, and every row of ``signoff/downmix.toml`` runs on the extracted blocks. The figures here come from ``make check`` in ``.ci/run`` on a clean clone of commit 7c21fa1 with an empty HOME (SIGNOFF PASS for downmix, gm, quad, load and bias, SIGNOFF OPEN for core on its own mirror_gain row; 1344 s and 130 CPU-minutes on 8 cores), unless a row names another run. Drawing the transconductor and the quad cost 0.38 to 0.49 dB of gain against the core alone drawn, which the pending list holds against the 16.5 dB budget (design notes).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 18 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure here
   * - 9
     - Kind models runs no DRC or LVS, so a drawn block in the mixer's configuration would be judged on simulation alone.
     - minor
     - A configuration of kind analog for every drawn block (``signoff/gm.toml``, ``quad.toml``, ``core.toml``, ``load.toml``, ``bias.toml``), each with DRC, LVS, extraction, its LEF abstract and one row on the block alone.
     - The drc, lvs, pex and lef checks and the block rows of those five configurations in CI
     - DRC 0 (antenna and density rules are not run by signoff), LVS matched and LEF checked for all five. Areas 1161 (gm), 301 (quad), 10424 (core), 5272 (load) and 3553 um^2 (bias), 20711 um^2 in all. Rows: pair_gm 9.99 to 12.51 mS (at least 9.3), quad_conversion -3.98 to -4.00 dB (at least -4.9), load_iq -0.020 and +0.017 dB at 3 sigma (within 0.1), bias_supply 117 to 136 uA (at most 200), mirror_gain 7.20 dB at ss_hot (at least 8, pending). The layout fault is caught by the core's LVS.
   * - 24
     - Input loading lifts the IIP3 figure referred to the source.
     - serious
     - The pins stay within 2 dB of the source's open-circuit amplitude at 2.41 GHz, and the datasheet states the input impedance and the IIP3 referred to the pins.
     - input_loss_db of the tone bench at every corner in both ranges, and the interface bench (``signoff sim signoff/downmix.toml interface`` at the four corners, commit 7c21fa1)
     - Input loss 1.82 to 1.90 dB (high range) and 1.64 to 1.70 dB (low range), against 1.60 to 1.65 and 1.41 to 1.46 dB with the pair schematic: the drawn pair's gate wiring and drain capacitance add about 0.25 dB. The input is 0.89 to 0.92 kohm in parallel with 280 to 295 fF across the pins in the high range (datasheet).
   * - 27
     - The LO2 handover broke before it made at the switches' threshold.
     - serious
     - An 80 ps overlap at vdd/2 in the benches, the requirement stated at the threshold, and each finger's least overdrive printed.
     - The lo2_handover row at every corner in both ranges
     - Least overdrive 141 mV (ss_cold, high range) against 50 mV, and 153 to 195 mV in the low range. The overlap at the threshold is 24.5 ps (ff_cold) to 35.1 ps (ss_hot).
   * - 28
     - The outputs carry a 960 MHz common-mode ripple larger than the signal.
     - minor
     - The datasheet states it at every corner with the capacitance that halves it.
     - ripple_960_mv of the tone bench at every corner
     - 44.4 mV (tt), 37.5 mV (ss_cold), 39.8 mV (ss_hot), 48.5 mV (ff_cold), high range, with the drawn loads' wiring, against 38.4 to 49.6 mV with the loads schematic.
   * - 33
     - The core's rows lacked dummies and its centroid was common in x alone.
     - minor
     - Dummies at both ends of every row and resistor array of every drawn block, and common centroids in x and y where the row count allows: the pair in two rows with the sides exchanged, the quad's switches in two rows, the second reversed, the loads in one ten-row array mirrored about its middle with their sinks in one row ordered ip, qp, in, qn, qn, in, qp, ip, the bias's divider and its replica with the copy side by side.
     - The plots in ``doc/`` (``make layout-png``), the mismatch rows on the extracted blocks in CI, and the load_iq row over 30 seeds
     - Offset sigma 2.64 and 2.60 mV (I and Q, high range) and 2.52 and 2.44 mV (low range), I/Q gain within -0.031 and +0.048 dB and I/Q phase within -0.112 and +0.135 degrees at 3 sigma, at tt over 30 seeds. The image rejection, with no mismatch, is 68.2 dB at worst (ss_hot, low range), against 76.2 dB with the core alone drawn: the drawn blocks' small asymmetries set it.

The IM3 split by stage
----------------------

Each figure is the IIP3 in dBm available from the 100 ohm source, at -40 dBm per tone (the lower product, then the upper), except the switches, which are given as their output intercept because ideal finger currents have no input. The pair's figure comes from split_pair, a DC sweep with an ideal tail current, run on commit 74a74b0 (the pair has not changed since). The back end's comes from split_back, with a linear transconductor of the pair's Gm at that corner (11.0 mS at tt, 9.8 mS at ss_hot) and the same I_IF. The switches' come from split_switch, with ideal finger currents of the shipped DC (0.91 mA) into the 40 um switches and the loads with their sinks. split_chain keeps the pair biased and silent beside a linear 10.7 mS. These three ran through ``signoff sim`` on commit b6bc601, whose 49 um low-range capacitor leaves the high range within 0.02 dB. The whole chain is the twotone row of the CI run. Every figure here is on the extracted core, except the pair's, which is schematic.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt
     - ss_hot
   * - Pair alone (split_pair)
     - -2.5 dBm
     - -1.6 dBm
   * - Quad, mirror, switches and loads (split_back)
     - -11.16 and -10.07 dBm (output intercept 7.2 and 9.6 dBV)
     - -11.98 and -10.78 dBm (output intercept 5.9 and 8.8 dBV)
   * - Switches and loads alone (split_switch)
     - output intercept 11.2 and 13.3 dBV
     - output intercept 9.3 and 11.9 dBV
   * - Quad, mirror, switches and loads behind the silent pair (split_chain)
     - -8.71 and -7.09 dBm
     - -9.59 and -7.83 dBm
   * - Whole chain (twotone row)
     - -8.76 and -8.00 dBm
     - -8.88 and -7.76 dBm

The mirror, with the quad before it, still sets the IM3 of the back end. The switches' intercept now lies only 3.4 to 4 dB above the back end's, against about 9 dB with the rppd loads, because the load is 4.4 dB higher and the output branch swings further for the same finger current. At ss_hot the switches and loads alone come within 3.4 dB of the back end, which is why the output DC had to sit under the switches' threshold. The back end alone misses its budget of -7.5 dBm by about 3.5 dB, and the whole chain is about 2.5 to 3 dB better than the back end alone. The pair's third-order term is compressive and partly cancels the mirror's, so the stage figures do not add, and the chain's IIP3 rests on that cancellation at every corner.

The lower product at -10 MHz of I + jQ shares its frequency with the image of the 2.41 GHz tone. With the rppd loads (``make twotone``, commit 74a74b0) the extracted core's image rejection was 79 to 87 dB, so at -45 dBm per tone the image lay within about 5 dB of the lower product and moved its reading by up to about 1 dB, which is why slope_low read 2.6 to 3.3. The upper product has no such neighbour, and its slope read 2.7 to 3.2. ``make twotone`` was not rerun with the sinks, and the CI run's two-tone row runs the -40 dBm level alone.

The model against the transistors
---------------------------------

The model bench (``benches/model_bench.py``, in every ``signoff run`` of ``make check``) simulates the blocks at each corner through the corner's header and netlist, with the core extracted, and runs the whole circuit's tone once. ``model/mixer.py`` turns the block results into figures. Its IIP3 adds as complex Volterra kernels the pair's gm3 from a DC sweep with an ideal tail, the quad's own IM3 from a two-tone into held IF nodes, the mirror node's nonlinear current and charge against its measured admittance, and the output branch, whose handed charge follows the on output through a cubic. The loads are read at the mixer's output DC, which a block run with one LO2 switch of each finger on and two loads on each on output finds, and their small-signal resistance, noise and mismatch include the sinks. The transistor column is the twotone row of the same run, at -40 dBm per tone, lower product then upper. Every figure of this table comes from the ``.ci/run`` on a clean clone of commit cdc9958.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 14 16 14

   * - Corner
     - Two-tone, transistors
     - Model
     - Model minus transistors
     - Model gain and circuit gain
     - Gain error
   * - tt
     - -8.76 and -8.00 dBm
     - -6.88 and -6.09 dBm
     - +1.88 and +1.91 dB
     - 18.20 and 17.76 dB
     - +0.44 dB
   * - ss_cold
     - -7.87 and -7.39 dBm
     - -6.02 and -6.46 dBm
     - +1.85 and +0.93 dB
     - 17.11 and 16.66 dB
     - +0.46 dB
   * - ss_hot
     - -8.88 and -7.76 dBm
     - -6.93 and -6.76 dBm
     - +1.95 and +1.00 dB
     - 17.28 and 16.61 dB
     - +0.67 dB
   * - ff_cold
     - -8.64 and -8.00 dBm
     - -6.42 and -6.88 dBm
     - +2.22 and +1.13 dB
     - 18.20 and 17.98 dB
     - +0.22 dB

The gain agrees within 0.67 dB at every corner, so the model_gain row is met. The IIP3 reads 1.85 to 2.22 dB high on the lower product and 0.93 to 1.91 dB on the upper, further off than with the rppd loads (1.3 to 1.7 dB), so the agreement stays on the pending list. Two terms are missing. The first is the quad commutating into the live mirror node, which delivers less IF current and more IM3 than its held-node run and the IF-driven core predict (design notes, on the mirror's IIP3). The second is new with the sinks: at the two-tone's trough the least output comes within 35 to 79 mV of the sinks' saturation voltage, and the model's output branch, swept with ideal resistors on the outputs, holds no term for it. With the rppd loads the terms were checked one block at a time at tt: the mirror's kernel gave the IM3 of the core alone under IF current tones within 0.2 dB of IIP3 on the lower product, and the mirror and output-branch terms gave the output IM3 within 0.3 dB with the LO2 pairs switching into the loads. These checks were not repeated with the sinks.

The iip3 row is met on the model at every corner (-6.46 to -6.93 dBm), and the transistor two-tone meets the same limit (-7.87 to -8.88 dBm). The stretch row of -6 dBm is missed on both. The noise figure is an estimate from .noise of each block, with white noise folded over the odd LO harmonics and the switches' commutation noise left out: 15.2 dB (tt), 15.0 dB (ss_cold), 16.9 dB (ss_hot) and 13.5 dB (ff_cold), against the stretch row's 14 dB. The model's offset and I/Q sigmas count the loads' and sinks' mismatch alone (a 30-instance draw of the load cell at each corner, the sinks' gate held at the bias's DC). They give an offset sigma of 1.72 to 1.87 mV against 2.66 mV (I) and 2.20 mV (Q) from the 30-seed tone runs at tt, an I/Q gain sigma of 0.006 to 0.007 dB against 0.012 dB, and an I/Q phase sigma of 0.008 to 0.011 degrees against 0.032 degrees, so the switches' and fingers' mismatch, which the model leaves out, sets the rest.

With the core alone drawn, the planted model fault named the pair's sources on the tail, and the model's IIP3 fell to -11.66 to -13.49 dBm; the planted circuit fault, a Q load drawn a tenth of its length, left 11.03 dB of image rejection at tt. With every block drawn, a slip in the schematic alone of a drawn block no longer reaches the simulation and is caught by that block's LVS. The model fault is now both degeneration resistors drawn 100 um wide instead of 10 um in the schematic and the layout alike, whose blocks are drawn and extracted again: the model's IIP3 falls to -11.02 to -12.57 dBm and ``signoff run`` catches it on the iip3 row (CI run of commit 7c21fa1). The circuit fault is now the tank's capacitor drawn ten times its width, a block that stays schematic: the tail_tank row reads 1.06 to 1.07 against 0.5.

Mismatch at every corner
------------------------

``make mismatch`` runs the 30-seed tone bench in both ranges at the four corners on the extracted core. The specification's mismatch rows are judged at tt alone, and every corner held them with wide margins with the rppd loads (commit 74a74b0). ``make mismatch`` was not rerun with the sinks, whose figures at tt are in the fourth round (finding 36).

.. list-table::
   :header-rows: 1

   * - corner
     - offset sigma I / Q, high
     - I/Q gain, mean -3 to +3 sigma, high
     - I/Q phase, high
     - offset sigma I / Q, low
     - I/Q gain, low
     - I/Q phase, low
   * - tt
     - 2.07 / 1.79 mV
     - -0.038 to +0.031 dB
     - -0.16 to +0.18 deg
     - 1.97 / 1.72 mV
     - -0.041 to +0.033 dB
     - -0.12 to +0.14 deg
   * - ss_cold
     - 1.62 / 1.47 mV
     - -0.052 to +0.047 dB
     - -0.03 to +0.04 deg
     - 1.58 / 1.43 mV
     - -0.051 to +0.044 dB
     - -0.04 to +0.06 deg
   * - ss_hot
     - 1.89 / 1.66 mV
     - -0.049 to +0.043 dB
     - -0.07 to +0.09 deg
     - 1.83 / 1.61 mV
     - -0.047 to +0.041 dB
     - -0.08 to +0.09 deg
   * - ff_cold
     - 2.07 / 1.78 mV
     - -0.040 to +0.032 dB
     - -0.24 to +0.26 deg
     - 1.98 / 1.73 mV
     - -0.042 to +0.034 dB
     - -0.17 to +0.19 deg

Crossed corners
---------------

The locked corners pair slow transistors with slow passives and fast with fast. ``make crossed`` runs the tone, step and IF pole benches, high range, on the extracted core, at eight crossings that the supply and temperature ranges allow: fast and hot at low supply, slow and cold at high supply, the passives against the transistors, and the kit's skewed sf and fs processes. These figures come from ``make crossed`` on commit b6bc601, with the 49 um low-range capacitor, whose widening to 50 um raised the step by 0.14 to 0.21 dB at the locked corners. Every block converts at every crossing. The rsil loads follow the resistor corner while the sinks keep their current, so the output DC spreads from 0.19 V (ss_cold_bcs) to 0.42 V (ff_hot_low_wcs). With fast resistors under slow transistors (ss_cold_bcs, ss_hot_bcs, fs_cold_low) the gain misses 16 dB and the step misses 11 dB, which the pending list states. With slow resistors under fast transistors the on switch goes into triode (-0.18 V at ff_hot_low_wcs), and the image rejection falls to 73 dB there. The bypass gates carry 2.29 and 2.10 percent of the IF swing at ss_cold_bcs and ss_hot_bcs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - Gain
     - Step
     - Image rejection
     - Output DC
     - Least finger Vsd
     - Switch margin
     - Bypass gate (percent)
     - IF pole
   * - ff_hot_low
     - ff, 1.08 V, 85 C, passives bcs
     - 16.63 dB
     - 11.42 dB
     - 83 dB
     - 0.321 V
     - 0.434 V
     - -0.071 V
     - 1.03
     - 0.72 GHz
   * - ff_hot_low_wcs
     - ff, 1.08 V, 85 C, passives wcs
     - 16.57 dB
     - 12.25 dB
     - 73 dB
     - 0.425 V
     - 0.411 V
     - -0.176 V
     - 1.03
     - 0.74 GHz
   * - ss_cold_bcs
     - ss, 1.08 V, -20 C, passives bcs
     - 15.27 dB
     - 10.30 dB
     - 85 dB
     - 0.193 V
     - 0.303 V
     - +0.264 V
     - 2.29
     - 0.70 GHz
   * - ss_hot_bcs
     - ss, 1.08 V, 85 C, passives bcs
     - 15.53 dB
     - 10.76 dB
     - 85 dB
     - 0.266 V
     - 0.324 V
     - +0.125 V
     - 2.10
     - 0.64 GHz
   * - ff_cold_wcs
     - ff, 1.32 V, -20 C, passives wcs
     - 18.95 dB
     - 12.72 dB
     - 77 dB
     - 0.386 V
     - 0.603 V
     - -0.083 V
     - 0.63
     - 0.87 GHz
   * - ss_cold_high
     - ss, 1.32 V, -20 C, passives wcs
     - 18.49 dB
     - 11.75 dB
     - 85 dB
     - 0.339 V
     - 0.495 V
     - +0.098 V
     - 1.71
     - 0.77 GHz
   * - sf_hot_low
     - sf, 1.08 V, 85 C, passives typical
     - 17.29 dB
     - 11.93 dB
     - 84 dB
     - 0.350 V
     - 0.403 V
     - -0.070 V
     - 1.75
     - 0.69 GHz
   * - fs_cold_low
     - fs, 1.08 V, -20 C, passives typical
     - 15.81 dB
     - 10.80 dB
     - 87 dB
     - 0.243 V
     - 0.322 V
     - +0.176 V
     - 1.36
     - 0.74 GHz

The main trade
--------------

The first cut's numbers of the trade between the IF pole and the matching (I_IF of 0.59 mA a side, output units of 12/0.18 um, separate I and Q fingers) were an IF pole of 0.47 GHz, 13.3 dB of gain and 12.10 dB of step at tt, and 3-sigma I/Q gain errors within 0.064 dB (tone bench, 30 samples, schematic). The present design's trade is that of gain against the two-tone IIP3. These figures are at tt, high range, on the extracted core, from the ``.ci/run`` on a clean clone of commit cdc9958 unless a row names another run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - IF pole at the diode node
     - 0.73 GHz high range (1.73 dB lost at 490 MHz), 0.42 GHz low range
     - ifpole bench, an AC sweep of the whole circuit with the LOs held in their t = 0 state, RF pins to IF nodes (``signoff sim signoff/downmix.toml ifpole --at hi=1,0``, commit cdc9958)
   * - Mirror current gain at 490 MHz, core alone
     - 8.24 dB (ideal 12.04 dB)
     - core_ac bench of ``signoff/core.toml``
   * - Load and sink
     - rsil of about 1.84 kohm beside a sink of about 252 uA, 1.48 kohm in all at baseband with the sink's output resistance
     - model bench
   * - High-range gain
     - 17.76 dB
     - tone bench
   * - Two-tone IIP3, -40 dBm per tone
     - -8.76 dBm (lower product), -8.00 dBm (upper product)
     - twotone row
   * - Gain step
     - 11.79 dB
     - step bench
   * - I/Q gain mismatch, mean plus or minus 3 sigma
     - -0.036 to +0.033 dB (high), -0.037 to +0.035 dB (low)
     - tone bench, 30 samples

Departures from the specification's wording
-------------------------------------------

The range is switched on the diode side, not by switched output fingers. With switched fingers one finger carries the low-range signal, so the I/Q gain matching of the low range would need units too large for the IF pole, and both ranges would clip at the same input.

I and Q share one finger of four units a side through four PMOS switches on a four-phase 25 percent LO2, rather than having separate fingers on a 50 percent LO2. With separate fingers the gain row could not be reached, because the IF pole is the units' fT over the unit gates on the node (finding 16). Sharing the finger halves the gates on each IF node and the DC in each load, so the load can double for the same output DC. The second conversion is 3 dB weaker (sqrt(2)/pi against 2/pi), which leaves about 3 dB of net gain, and the I/Q gain match depends on the switches and loads alone. The divide-by-four that will drive LO2 makes the four phases directly.

The current scale I_IF is about 1.14 mA a side at tt, not the stated 0.6 mA, and the diode keeps a fifth of it through one fixed bypass unit a side, not 0.15 mA. The pair needs the current, with about 30 ohm of rppd degeneration, for its own IIP3 (-2.5 dBm alone at tt against -8.1 dBm at 0.6 mA and 5 ohm), and the fixed unit holds the mirror's current density. The supply power is 5.30 mW at tt, under the limit of 9 mW.

The plan builds the low-range capacitance from mirror units so that it tracks their gate capacitance. Mirror units parked off in the high range still loaded the IF node and cost 1.7 dB of high-range gain in the first cut, so the capacitance is a cap_cmim. Its tracking is the step bench's to show. It holds the step within 11.72 to 12.18 dB over the four corners, and misses 11 dB at three crossed corners where the capacitor and the PMOS corners part and the rsil loads are low (``make crossed``), which the pending list states.
