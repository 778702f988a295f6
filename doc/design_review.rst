Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases through it by hand and reported the faults that they could show. A second reading of the plan added one more case. This page keeps each finding with the fix that was taken and the test or run that covers it. Unless a row says otherwise, a figure comes from the schematic in the ``signoff run`` of ``make check`` (SIGNOFF OPEN, 926 s on 8 cores), at the corner that the row names.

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
     - The whole path is budgeted at 0.19 dB, and the loads are rsil 1 um wide.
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
     - In the low range a capacitance is switched onto each IF node, so that its admittance at 490 MHz is four times the high range's. It is a cap_cmim (39 um square) grounded by a 64 um NMOS, not a bank of mirror units, for the reason in the departures below. The vcm divider is rppd of 40 kohm a side. The low-range transmission gate misses its budget of Ron times load under 30 ps (about 60 ps at tt and 370 ps at ss_cold).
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

The main trade
--------------

The first numbers of the trade between the IF pole and the matching, at tt with I_IF = 0.59 mA a side and output units of 12/0.18 um (2.16 um\ :sup:`2` of gate), are these.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - IF pole at the diode node, high range
     - 0.47 GHz (3.2 dB lost at 490 MHz)
     - ifpole bench (``make``), an AC sweep of the whole circuit with the LOs held in their t = 0 state, RF pins to IF nodes
   * - IF pole at the diode node, low range
     - 0.31 GHz
     - ifpole bench
   * - High-range gain
     - 13.3 dB
     - tone bench
   * - Gain step
     - 12.10 dB
     - step bench
   * - I/Q gain mismatch, mean plus or minus 3 sigma
     - -0.059 to +0.054 dB (high), -0.064 to +0.061 dB (low)
     - tone bench, 30 samples
   * - I/Q phase error, mean plus or minus 3 sigma
     - -0.27 to +0.28 degrees (high), -0.23 to +0.24 degrees (low)
     - tone bench, 30 samples
   * - Output offset sigma
     - I 0.94 mV, Q 1.50 mV (high), I 0.93 mV, Q 1.41 mV (low)
     - tone bench, 30 samples

Departures from the specification's wording
-------------------------------------------

The range is switched on the diode side, not by switched output fingers. With switched fingers one finger carries the low-range signal, so the I/Q gain matching of the low range would need units too large for the IF pole, and both ranges would clip at the same input.

The current scale I_IF stays at the stated 0.6 mA a side. Raising it to 0.9 mA, which the plan allows, gained at most 0.25 dB of gain in the runs recorded in the design notes while it raised the supply power by half.

The plan builds the low-range capacitance from mirror units so that it tracks their gate capacitance. Mirror units parked off in the high range still loaded the IF node and cost 1.7 dB of high-range gain, so the capacitance is a cap_cmim. Its tracking is the step bench's to show, and it holds the step within 12.10 to 12.59 dB over the four corners.
