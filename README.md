# scout-downmix

scout-downmix is a two-step downconversion mixer for a 2.4 GHz IEEE 802.15.4 receiver in IHP SG13G2. It takes the LNA's differential RF to quadrature baseband through a 480 MHz IF. A degenerated NMOS pair converts the RF voltage to current, an NMOS quad driven at 1.92 GHz moves it to IF, and a PMOS current mirror amplifies the IF current by N = 4 (high range) or N = 1 (low range) before I and Q PMOS pairs driven at 480 MHz move it to baseband, into rsil loads to ground. The mirror takes the place of the usual I-V and V-I pair between the two switching stages, and bypass units beside each diode carry three quarters of the IF DC, so that the DC is not scaled by N.

```
 rfp,rfn --[gm]--+--[quad]-- ifp,ifn --[core: diode + 3 bypass units | I and Q units | I/Q PMOS pairs]-- bbip,bbin,bbqp,bbqn --[load]-- vss
                 |   lo1p,lo1n            vcm, hi                 lo2ip,lo2in,lo2qp,lo2qn
             tail[tank]
 iref --[bias]-- gm gate bias, vcm (filtered common mode of ifp and ifn)
```

The circuit is hand-written SPICE on the PDK's sg13_lv devices, one subcircuit a file in `cells/`. Every block is on transistors, and the schematics carry estimated wire loads. The tail tank's coil is an ideal inductor with the series resistance of a Q of 8, because the PDK has no inductor model. Nothing is drawn yet.

## Results

Every figure below comes from the schematic, in a run of `make check` (that is, `signoff run signoff/downmix.toml`) on the circuit as committed here. A range is selected by the `hi` pin (1: N = 4, 0: N = 1). Rows with samples use 30 fixed mismatch seeds at the typical corner.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| function_tt: image rejection at tt, both ranges | at least 20 dB | 101.7 dB | tt, high range | schematic | met |
| function: image rejection at every corner, both ranges | at least 20 dB | 98.5 dB | ff_cold, low range | schematic | met |
| gain: conversion gain, RF pins to differential I, high range | at least 16 dB | 10.9 dB (13.3 dB at tt, 12.8 dB at ss_cold, 14.6 dB at ff_cold) | ss_hot | schematic | missed, pending |
| gain_step | 11 to 13 dB | 12.59 dB (12.10 dB at tt) | ss_hot | schematic | met |
| offset_i: sigma of the I output offset | at most 8 mV | 0.94 mV | tt, high range | schematic | met |
| offset_q: sigma of the Q output offset | at most 8 mV | 1.50 mV | tt, high range | schematic | met |
| iq_gain: mean plus or minus 3 sigma | within 0.25 dB | -0.064 dB | tt, low range | schematic | met |
| iq_phase: mean plus or minus 3 sigma | within 2 degrees | 0.28 degrees | tt, high range | schematic | met |
| power | at most 9 mW | 4.22 mW | tt, high range | schematic | met |
| iip3 (model) | at least -10 dBm | not measured | |  | pending, no model yet |
| model_gain (model against circuit) | within 1 dB | not measured | |  | pending, no model yet |
| iip3_stretch (model) | at least -6 dBm | not measured | |  | stretch, no model yet |
| nf_dsb (estimate from .noise) | at most 14 dB | not measured | |  | stretch, no model yet |

Limits that are not met yet, and every part of the specification not built yet, are listed in `signoff/pending`, which `make check` prints at its end.

The first numbers of the design's main trade, from the schematic at the typical corner with I_IF = 0.59 mA per side and output units of 12/0.18 um (2.16 um^2 of gate):

| quantity | value | source |
|---|---|---|
| IF pole at the diode node, high range | 0.47 GHz (3.2 dB lost at 490 MHz) | ifpole bench, in `make` |
| high-range gain | 13.3 dB | tone bench |
| gain step | 12.10 dB | step bench |
| I/Q gain mismatch, mean plus or minus 3 sigma | 0.059 dB (high), 0.064 dB (low) | tone bench, 30 samples |

The same run's tone bench gives these headroom figures on the schematic at every corner, in the high range:

| corner | output DC | least transconductor drain voltage | least finger source-drain voltage |
|---|---|---|---|
| tt | 0.520 V | 0.337 V | 0.460 V |
| ss_cold | 0.400 V | 0.194 V | 0.326 V |
| ss_hot | 0.603 V | 0.197 V | 0.310 V |
| ff_cold | 0.432 V | 0.480 V | 0.610 V |

## Ports

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rfp, rfn | input | transconductor gates, biased on chip; drive them through a coupling capacitor |
| lo1p, lo1n | input | 1.92 GHz, 0 to vdd, phases overlapping high by 40 ps |
| lo2ip, lo2in, lo2qp, lo2qn | input | 480 MHz, 0 to vdd, each pair overlapping low by 40 ps, Q leading I by 90 degrees |
| hi | input | vdd selects N = 4, 0 selects N = 1 |
| iref | input | 50 uA into the pin |
| bbip, bbin, bbqp, bbqn | output | baseband I and Q, DC about 0.5 V at typical |

## Using it

You need these tools on the machine:

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the OSDI models of IHP SG13G2, and the PDK under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with its `venv` module. The Makefile makes `.venv` with numpy, spicelib and pytest when it is missing.

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make` | simulates the tone bench in both ranges, the step bench and the IF pole bench at the typical corner, without mismatch, and prints the figures. It exits non-zero while one of their rows is missed, as the gain row is now. |
| `make check` | runs the measurement tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the system packages it needs, calls `make check` and prints how long it took. One tone run takes 56 s on one thread, and `.ci/run` took 926 s on 8 cores, nearly all of it in `signoff run`.

## Testbenches

The testbenches are plain ngspice decks in `benches/` that include `cells/downmix.sp`. They share `benches/drive.inc`, which drives each RF pin through 50 ohm and a coupling capacitor with a 2.41 GHz tone at -40 dBm available, feeds the LOs as trapezoids behind 50 ohm (50 ps edges at 1.92 GHz, 80 ps at 480 MHz, each LO2 edge after an LO1 rising edge), and loads each output with 2 pF and 10 kohm. Each run settles for 50 ns from the operating point and is measured over the next 100 ns, which holds whole periods of every tone.

| bench | runs | figures |
|---|---|---|
| tone | one range, set by `.param hi` | gain_db, gain_q_db, irr_db, iq_gain_db, iq_phase_deg, offset_i_mv, offset_q_mv, power_mw, out_dc_v, min_gm_drain_v, min_finger_vsd_v, switch_margin_v, input_loss_db |
| step | both ranges in one deck | gain_high_db, gain_low_db, step_db |
| twotone | tones at 2.41 and 2.43 GHz, -45 and then -40 dBm each, high range | p_in_dbm, iip3_low_dbm, iip3_high_dbm, im3_low_dbv, im3_high_dbv (each once per level, ending in _low or _high), slope_low, slope_high |
| ifpole | an AC sweep with the LOs held in their t = 0 state, one range | if_pole_ghz (the -3 dB point of RF pins to IF nodes), if_loss_490_db |

`benches/measure.py` reads the raw files and prints the figures. The gain is the 10 MHz amplitude of the differential I output over the 2.41 GHz amplitude of the differential voltage at the RF pins. The wanted tone is at +10 MHz of I + jQ, with Q lagging I by 90 degrees. The phase error is the phase of I minus the phase of Q minus 90 degrees, wrapped into [-180, 180). The input loss is the source's open-circuit differential amplitude at 2.41 GHz over the differential amplitude at the RF pins, in dB, so a positive value is a loss.

The switch margin tells you how close the LO2 switches come to triode. At every sample of the window, the switch that is on in each finger is the one with the lowest LO2 gate, and its margin is |Vth| minus its drain-to-gate voltage, the drain being the output it drives. switch_margin_v is the least margin over the window and both fingers. A positive margin means the on switch is saturated, and a negative one means it is in triode. The threshold is read at the operating point from a replica of one switch in the bench, biased like an on switch, because the devices inside an extracted DUT are renumbered. It is written to the raw file as vth_sw, so it follows the corner but not a mismatch sample's switches.

The two-tone bench reads an IIP3 from each third-order product. The lower product (2.39 GHz) lands at -10 MHz of I + jQ, the same output frequency as the wanted tone. The upper one (2.45 GHz) lands at +50 MHz and is referred through the output pole, which is fitted to the two tones at +10 and +30 MHz. The slope is the rise of each product in dB over the 5 dB step of the input.

A run whose wanted tone (or a two-tone source tone) is under 1 mV, or whose raw file is missing, empty, short or unreadable, prints no figure and fails. Every such message begins with the file's path.

The tests in `tests/` run small ngspice decks of known signals (`tests/cases/`) through the script: a tone of known gain, phase errors of -2 and +2 degrees and the pair in the other order, an I/Q gain error in both orders, offsets, minima placed on different nodes, a known input loss and gain, switch margins set on different phases and outputs next to bumps that must not count, the step in both orders, a two-tone case behind a 40 MHz pole with its products in both orders, slopes of 3 and 2, and truncated, missing, empty, short and incomplete raw files.

## Departures from the specification's wording

- The range is switched on the diode side rather than by switched output fingers. Every output keeps four units in both ranges, which holds the I/Q gain matching in the low range and lets the low range clip later.
- The low-range capacitance that keeps the gain step at 12 dB is a cap_cmim grounded by an NMOS switch, not a bank of mirror units. Mirror units parked off in the high range cost 1.7 dB of high-range gain. The step follows the cap_cmim's corners instead of the units' gate capacitance, and the step bench holds it within 12.1 to 12.6 dB over the four corners.
- I_IF stays at the stated 0.6 mA a side (0.59 mA at typical), because raising it to 0.9 mA gained at most 0.25 dB.

The design review in `doc/` keeps every finding on the plan with the test or run that covers it, and the design notes keep each failure met on the way, with the attempts on the gain.
