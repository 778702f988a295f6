# scout-downmix

scout-downmix is a two-step downconversion mixer for a 2.4 GHz IEEE 802.15.4 receiver in IHP SG13G2. It takes the LNA's differential RF to quadrature baseband through a 480 MHz IF. A degenerated NMOS pair converts the RF voltage to current, an NMOS quad driven at 1.92 GHz moves it to IF, and a PMOS current mirror amplifies the IF current by N = 4 (high range) or N = 1 (low range). Each IF side has one output finger of four mirror units, which I and Q share: four PMOS switches on a four-phase 25 percent LO2 at 480 MHz pass its current in turn to bbip, bbqn, bbin and bbqp. Each output has an rsil load to ground and, beside it, an NMOS sink mirrored from iref that carries about half of the output's DC. The mirror takes the place of the usual I-V and V-I pair between the two switching stages, and bypass units beside each diode carry four fifths of the IF DC, so that the DC is not scaled by N. The sinks let the load rise without raising the output DC, so the gain rises without the mirror giving up IIP3.

```
 rfp,rfn --[gm]--+--[quad]-- ifp,ifn --[core: diode + 4 bypass units | one finger a side | 8 LO2 switches]-- bbip,bbin,bbqp,bbqn --[load: rsil | NMOS sink]-- vss
                 |   lo1p,lo1n            vcm, hi                    lo2ip,lo2qn,lo2in,lo2qp (25 percent)                    |
             tail[tank]                                                                                                     |
 iref --[bias]-- gm gate bias, sink gate (vsink) -------------------------------------------------------------------------+, vcm (filtered common mode of ifp and ifn)
```

The circuit is hand-written SPICE on the PDK's sg13_lv devices, one subcircuit a file in `cells/`. Every block is on transistors. Every block but the tail tank (the transconductor, the quad, the core, the loads and the bias) is drawn by a short Magic script of its own in `layout/`, and every row is simulated on the extracted blocks. The tail tank stays schematic: its coil is an ideal inductor with the series resistance of a Q of 8, because the PDK has no inductor model, and it is placed off the drawn blocks.

![Drawn core](doc/core_layout.png)

## Results

Every figure of the first table comes from the `signoff run` of `make check` in `.ci/run` on a clean clone of commit 7c21fa1 (SIGNOFF PASS for the mixer's configuration and for the transconductor's, the quad's, the loads' and the bias's, SIGNOFF OPEN for the core's, whose own row is pending), with every block but the tank extracted. Its source column says whether a figure comes from the transistors or from the Python model, whose parameters the model bench simulates at each corner in the same run. Signoff's own table calls such a figure "on the schematic", because the tank is. A range is selected by the `hi` pin (1: N = 4, 0: N = 1). Rows with samples use 30 fixed mismatch seeds at the typical corner. The last four binding rows are the project's own.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| function_tt: image rejection at tt, both ranges | at least 20 dB | 71.3 dB | tt, low range | extracted blocks | met |
| function: image rejection at every corner, both ranges | at least 20 dB | 68.2 dB | ss_hot, low range | extracted blocks | met |
| gain: conversion gain, RF pins to differential I, high range | at least 16 dB | 16.12 dB (17.31 dB at tt, 16.23 dB at ss_cold, 17.59 dB at ff_cold) | ss_hot | extracted blocks | met |
| gain_step | 11 to 13 dB | 11.45 dB (11.51 dB at tt, 11.85 dB at ss_hot and at ff_cold) | ss_cold | extracted blocks | met |
| offset_i: sigma of the I output offset | at most 8 mV | 2.64 mV | tt, high range | extracted blocks | met |
| offset_q: sigma of the Q output offset | at most 8 mV | 2.60 mV | tt, high range | extracted blocks | met |
| iq_gain: mean plus or minus 3 sigma | within 0.25 dB | +0.048 dB | tt, low range | extracted blocks | met |
| iq_phase: mean plus or minus 3 sigma | within 2 degrees | +0.135 degrees | tt, high range | extracted blocks | met |
| power | at most 9 mW | 5.30 mW | tt, high range | extracted blocks | met |
| iip3 (model) | at least -10 dBm | -6.60 dBm (-6.45 dBm at tt) | ss_hot | model | met |
| model_gain (model against circuit) | within 1 dB | +0.67 dB (+0.21 to +0.46 dB elsewhere) | ss_hot | model and extracted blocks | met |
| twotone: transistor two-tone IIP3, -40 dBm per tone, worse product | at least -10 dBm | -7.75 dBm (-7.58 dBm at tt) | ff_cold | extracted blocks | met |
| lo2_handover: least overdrive of each finger's best LO2 switch | at least 50 mV | 141 mV | ss_cold, high range | extracted blocks | met |
| tail_tank: worst common-mode transconductance in the band over its value with the coil shorted | at most 0.5 | 0.080 | ss_hot | extracted blocks | met |
| hi_settle: time for the gain to settle within 0.1 dB after the range pin flips | at most 50 ns | 43.0 ns (low to high; 26.5 ns high to low) | ss_hot | extracted blocks | met |
| iip3_stretch (model) | at least -6 dBm | -6.60 dBm | ss_hot | model | stretch, missed |
| nf_dsb (estimate from .noise) | at most 14 dB | 17.5 dB (15.7 dB at tt, 14.0 dB at ff_cold) | ss_hot | model | stretch, missed |

Each drawn block has a configuration of its own of kind analog, which the same CI run signs off on the extracted block alone, with its DRC (0 errors), its LVS (matched), its LEF abstract (checked) and one row. The areas are those of the LVS check.

| block | area | own row | limit | figure over tt, ss_cold, ss_hot, ff_cold | status |
|---|---|---|---|---|---|
| gm | 1161 um^2 | pair_gm: the pair's differential transconductance from a DC sweep with an ideal tail | at least 9.3 mS | 11.25, 11.66, 9.99, 12.51 mS | met |
| quad | 301 um^2 | quad_conversion: the IF current at 490 MHz over the RF current, ideal IF sink | at least -4.9 dB | -3.98, -3.98, -4.00, -3.98 dB | met |
| core | 10424 um^2 | mirror_gain: the finger's current over the IF current at 490 MHz | at least 8 dB | 8.24 dB at tt, 7.20 dB at ss_hot, 8.95 dB at ff_cold | pending at ss_hot |
| load | 5272 um^2 | load_iq: I over Q output resistance, mean plus or minus 3 sigma over 30 seeds at tt | within 0.1 dB | -0.020 and +0.017 dB | met |
| bias | 3553 um^2 | bias_supply: the block's supply current with iref at 50 uA | at most 200 uA | 128, 117, 120, 136 uA | met |
| sum | 20711 um^2 | | | | |

The core's configuration runs its three corners (tt, ss_hot, ff_cold), the others all four. Limits that are not met yet, design budgets that are missed, and every part of the specification not built yet are listed in `signoff/pending`, which `make check` prints at its end. Drawing the transconductor and the quad cost 0.38 to 0.49 dB of gain against the core alone drawn (17.76 to 17.31 dB at tt, 16.61 to 16.12 dB at ss_hot), mostly through the capacitance that their strips and straps put on the pair's drain nodes (design notes). The gain row still holds, and the 16.5 dB budget is pending.

The design's main trade is gain against the two-tone IIP3. The same CI run gives these figures on the extracted blocks, high range, from the tone bench and the two-tone row. The IIP3 is in dBm available from the 100 ohm source at -40 dBm per tone, for the lower product (2.39 GHz) and the upper one (2.45 GHz). The switch margin and the sinks' margin are read over the two-tone's window: the on LO2 switch's threshold less its drain-to-gate voltage at the peak, and the least output less the sinks' saturation voltage at the trough.

| corner | gain | two-tone IIP3, lower and upper | output DC | switch margin | least output | sinks' saturation voltage | sinks' margin | input loss |
|---|---|---|---|---|---|---|---|---|
| tt | 17.31 dB | -5.25 and -7.58 dBm | 0.328 V | -0.005 V | 0.223 V | 0.154 V | 68 mV | 1.83 dB |
| ss_cold | 16.23 dB | -3.32 and -6.89 dBm | 0.266 V | +0.165 V | 0.176 V | 0.130 V | 45 mV | 1.86 dB |
| ss_hot | 16.12 dB | -4.60 and -7.10 dBm | 0.357 V | +0.011 V | 0.263 V | 0.180 V | 83 mV | 1.82 dB |
| ff_cold | 17.59 dB | -7.32 and -7.75 dBm | 0.287 V | -0.005 V | 0.175 V | 0.135 V | 40 mV | 1.90 dB |

The output DC sits at each corner in its window, under the switches' threshold and over the sinks' saturation voltage with the two-tone's swing on it. A lower output DC would put the sinks out of saturation at the two-tone's trough, which costs 2 dB of IIP3 at ff_cold, and a higher one puts the on switch into triode (design notes). The lower product shares its output frequency (-10 MHz of I + jQ) with the image of the first tone, and the drawn blocks' 68 to 73 dB of image rejection puts that image within a few dB of the product, so the lower reading is not a measure of the IM3 and the upper product is the one to judge by. The model's IIP3 reads 0.87 to 2.43 dB above the upper product, so its agreement within 1 dB is on the pending list. The interaction of the quad with the live mirror node and the sinks' saturation at the trough are not in the model (design review, section on the model).

The IM3 split by stage, at -40 dBm per tone (lower and upper product), shows that the mirror with the quad sets the back end's IM3, that the switches and loads now lie only 3.4 to 4 dB above it, and that the pair's compressive term partly cancels it in the whole chain. The split benches ran through `signoff sim` on commit b6bc601, with the core alone drawn and the 49 um low-range capacitor, which leaves the high range within 0.02 dB, and were not rerun with every block drawn. The pair's figure is the gm_dc bench of `signoff/gm.toml` on the extracted pair in the CI run of commit 7c21fa1.

| stage | tt | ss_hot | run |
|---|---|---|---|
| pair alone, ideal tail | -2.15 dBm | -1.30 dBm | gm_dc, extracted |
| quad, mirror, switches and loads behind a linear transconductor of the pair's Gm | -11.16 and -10.07 dBm | -11.98 and -10.78 dBm | split_back, extracted |
| switches and loads alone, ideal finger currents | output intercept 11.2 and 13.3 dBV | 9.3 and 11.9 dBV | split_switch, extracted |
| quad, mirror, switches and loads behind the silent pair and a linear 10.7 mS | -8.71 and -7.09 dBm | -9.59 and -7.83 dBm | split_chain, extracted |
| whole chain, core alone drawn | -8.76 and -8.00 dBm | -8.88 and -7.76 dBm | twotone row, commit cdc9958 |
| whole chain, every block drawn | -5.25 and -7.58 dBm | -4.60 and -7.10 dBm | twotone row, commit 7c21fa1 |

The IF pole bench gives these figures on the extracted blocks: the high range from the CI run of commit 7c21fa1, the low range from `signoff sim signoff/downmix.toml ifpole --at hi=0` at the four corners on the same commit. The loss is the gain at 10 MHz less the gain at 490 MHz, RF pins to IF nodes.

| corner | IF pole, high range | lost at 490 MHz, high range | IF pole, low range | lost at 490 MHz, low range | bypass gate swing over IF swing, high range |
|---|---|---|---|---|---|
| tt | 0.67 GHz | 1.94 dB | 0.41 GHz | 3.98 dB | 1.40 percent |
| ss_cold | 0.66 GHz | 1.96 dB | 0.42 GHz | 3.98 dB | 2.14 percent |
| ss_hot | 0.60 GHz | 2.27 dB | 0.35 GHz | 5.12 dB | 2.02 percent |
| ff_cold | 0.77 GHz | 1.63 dB | 0.42 GHz | 3.69 dB | 0.65 percent |

The drawn quad and transconductor lowered the high range's pole by 0.05 to 0.06 GHz (0.73 GHz at tt with the core alone drawn).

The same bench reads the pair's transconductance at 2.41 GHz in the whole circuit, high range, in the CI run of commit 7c21fa1. The tail tank's cap_cmim is 18.5 um square, tuned at tt for the least worst common-mode transconductance (gm_cm) over the band, 2.405 to 2.49 GHz. The tail_tank row holds gm_cm at most half of its value with the coil shorted.

| corner | gm_diff | gm_cm | gm_cm, worst in the band over the coil shorted | gm_cm, coil shorted |
|---|---|---|---|---|
| tt | 11.17 mS | 0.85 mS | 0.054 | 15.88 mS |
| ss_cold | 11.20 mS | 0.96 mS | 0.075 | 15.91 mS |
| ss_hot | 9.85 mS | 0.93 mS | 0.080 | 14.42 mS |
| ff_cold | 12.52 mS | 1.17 mS | 0.069 | 17.29 mS |

The tone bench of the same CI run gives these LO2 handover and ripple figures, high range. The overlap at the threshold is the least time, over every handover, during which both the outgoing and the incoming switch of a finger are past their threshold.

| corner | least overdrive of the best switch | overlap at threshold | 960 MHz ripple of each output pair |
|---|---|---|---|
| tt | 0.172 V | 28.4 ps | 44.4 mV |
| ss_cold | 0.141 V | 26.3 ps | 37.5 mV |
| ss_hot | 0.183 V | 33.1 ps | 39.8 mV |
| ff_cold | 0.158 V | 24.5 ps | 48.5 mV |

The ripple is the finger's current switching between the I and the Q pair at twice LO2, into each output's capacitance. It is common mode and leaves the differential outputs, but the next stage's input must take it. About 2 pF more on each output halves it (46.7 to 23.3 mV at tt with the rppd loads, tone bench with 4.1 pF on each output, for 0.06 dB less gain).

`make edges` gave 17.77 dB of gain and 81.7 dB of image rejection at the 2405 MHz channel edge, and 17.67 dB and 82.1 dB at the 2480 MHz edge (tt, high range, commit b6bc601 with the core alone drawn and the 49 um low-range capacitor). It was not rerun with every block drawn, which lowered the gain by 0.44 dB and the image rejection to 71 dB at 2.41 GHz at tt.

The mismatch rows at tt in the CI run give an offset sigma of 2.64 mV (I) and 2.60 mV (Q) in the high range and 2.52 and 2.44 mV in the low range, against 2.66 and 2.20 mV with the core alone drawn. `make mismatch` runs the same 30 seeds at every corner; with the rppd loads (commit 74a74b0) every corner held the rows with wide margins, and it has not been rerun since. `make startup` ramps the supply from 0 to vdd in 1 us and compares the output DC and gain with a run from the operating point. With the sinks, every corner came within 0.028 dB and 3.1 mV of the run from the operating point (commit c128f32, core alone drawn, high range), so the bias and the sinks' mirror come up to the one operating point from a ramp; it was not rerun with every block drawn. `make crossed` runs the tone, step and IF pole benches at eight crossed corners (commit b6bc601, core alone drawn). Every block converts there. Where fast resistors meet slow transistors, the gain misses 16 dB and the gain step misses 11 dB at three crossings (15.27 dB and 10.30 dB at ss_cold_bcs), which the pending list states. The design review has the whole table.

## Ports

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rfp, rfn | input | transconductor gates, biased on chip; drive them through a coupling capacitor; about 0.9 kohm in parallel with 0.28 pF across the pins at 2.41 GHz (datasheet) |
| lo1p, lo1n | input | 1.92 GHz, 0 to vdd, phases overlapping high by 40 ps; about 90 fF a pin switched through vdd |
| lo2ip, lo2qn, lo2in, lo2qp | input | 480 MHz, 0 to vdd, each low (its switches on) for one LO1 period in this order, so lo2qp is low in the period before lo2ip and Q leads I by 90 degrees; consecutive phases overlap low by at least 25 ps at the switches' threshold (80 ps at vdd/2 in the testbenches); about 90 to 98 fF a pin switched through vdd |
| hi | input | vdd selects N = 4, 0 selects N = 1; the gain settles within 0.1 dB in at most 43 ns after a flip |
| iref | input | 50 uA into the pin, which sits at 0.41 to 0.52 V; with no current in it the mixer is off |
| bbip, bbin, bbqp, bbqn | output | baseband I and Q, DC 0.27 V (ss_cold) to 0.36 V (ss_hot) and 0.33 V at tt, the same in both ranges, with a common-mode ripple of 37 to 49 mV at 960 MHz |

In the testbenches each LO2 phase falls 30 ps after an LO1 rising edge and rises 110 ps after the next one, with 80 ps edges, which gives an overlap of 80 ps at vdd/2 (`lo2_overlap` in `benches/lo2.inc`, which `benches/drive.inc` and the model's LO2 blocks include). The divide-by-four that will drive these pins must keep a switch of each finger at least 50 mV past its threshold at every instant. A PMOS switch whose source sits near 0.7 V conducts only once its gate is a threshold under that, so an overlap counted at vdd/2 says little, and the overlap is stated at the threshold. The 40 ps of the first cut left no switch of a finger on for about 5 ps at each handover, and each extra 20 ps beyond 80 ps costs about 0.05 dB of gain and up to 0.3 dB of two-tone IIP3.

## Using it

You need these tools on the machine:

- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the OSDI models of IHP SG13G2, and the PDK under `$PDK_ROOT/ihp-sg13g2`.
- Magic 8.3 with the PDK's Magic set-up, which draws the blocks and writes their LEF abstracts.
- Python 3.11 or newer with its `venv` module. The Makefile makes `.venv` with numpy, spicelib, pytest and matplotlib when it is missing. The plots of the layout need the `klayout` Python module, which `$PYTHON_EXE` has here.

These commands cover the work:

| command | what it does |
|---|---|
| `make` | draws and extracts the blocks, then simulates the tone bench (each row in the ranges it is defined for), the two-tone bench, the step bench, the IF pole bench in both ranges, the range flip in both directions and the interface bench at the typical corner, without mismatch, prints the figures and ends with a line that counts the missed rows and points to `signoff/pending`. Its exit status is 2 while one of their rows is missed. Results land in `build/sim/`. |
| `make check` | runs the tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` at its end, also when a run fails (it then still fails). Results land in `build/signoff/NAME/` (report.json, spec/table.md and every run's deck and log). |
| `make twotone` | the two-tone at -45 and -40 dBm per tone (the twotone_slope bench), high range, at the four corners, into `build/twotone/`, then the model bench at the same corners, and a table of the model's IIP3 beside the transistors' |
| `make curves` | the two-tone from -50 to -25 dBm per tone, high range, at tt, and the step bench at the four corners, into `build/curves/`, then redraws `doc/twotone_sweep.png` and `doc/gain_corners.png` |
| `make mismatch` | the 30-seed tone bench in both ranges at the four corners, into `build/mismatch/` |
| `make startup` | ramps the supply from 0 in 1 us at the four corners and compares the output DC and gain with a run from the operating point, into `build/startup/` (about 20 minutes a run) |
| `make crossed` | the tone, step and IF pole benches at eight crossed corners (`benches/crossed.toml`), into `build/crossed/` |
| `make edges` | the edge bench at 2405 and 2480 MHz, high range, at tt, into `build/edges/` (about 8 minutes on two threads) |
| `make interface` | the interface bench and the range flip at the four corners, into `build/interface/` and `build/hi_settle/` |
| `make layout`, `make extract` | draw gm, quad, core, load and bias into `build/layout/BLOCK.gds` with their abstracts in `build/lef/BLOCK.lef`, then extract each into `build/extracted/` and merge its fingers |
| `make layout-png` | redraws `doc/BLOCK_layout.png` for every drawn block |

`signoff run` also plants three faults in copies of the project and expects each to be caught: the tail tank's capacitor drawn ten times its width (caught by the tail_tank row, which reads 1.06 to 1.07 against 0.5), both degeneration resistors of the pair drawn 100 um wide instead of 10 um in the schematic and the layout alike, so that the pair runs almost without degeneration (the blocks are drawn and extracted again, and the model's iip3 row reads -11.0 to -12.6 dBm against -10), and the fn finger's switches wired to the fp finger's outputs in the layout (caught by LVS in `signoff/core.toml`). The patches are in `tests/faults/`. A slip in the schematic alone of a drawn block is caught by its LVS, so the one circuit fault in a schematic is planted in the tank, which is not drawn.

`.ci/run` installs the system packages it needs, calls `make check` and prints its wall and CPU time. `.ci/run` on a clean clone of commit 7c21fa1 with an empty HOME took 1344 s of wall time (about 22 minutes) and 130 minutes of CPU time on 8 cores, nearly all of it in `signoff run`, against an aim of about 150 CPU-minutes. The 68 tone runs (30 seeds in each range and the corners) take about 73 of those minutes. Two changes made room for the drawn blocks, which had made each tone run about 30 percent slower: `layout/merge_fingers.py` merges fingers of one size whatever their junctions and drops tied-off resistors, and the single-tone benches run at a relative tolerance of 1e-3 (`benches/tolerance.inc`, which states what it moves). On a machine of 2 cores the run would take an estimated 70 minutes.

## Testbenches

The testbenches are plain ngspice decks in `benches/` that include `cells/downmix.sp`. They share `benches/drive.inc`, which drives each RF pin through 50 ohm and a coupling capacitor with a 2.41 GHz tone at -40 dBm available (and a second tone at 2.43 GHz where a deck sets `arf2`), feeds the LOs as trapezoids behind 50 ohm (50 ps edges at 1.92 GHz, 80 ps at 480 MHz, each LO2 edge after an LO1 rising edge), and loads each output with 2 pF and 10 kohm. Each run settles for 50 ns from the operating point and is measured over the next 100 ns, which holds whole periods of every tone. The edge bench measures over 1 us instead.

| bench | runs | figures |
|---|---|---|
| tone | one range, set by `.param hi` | gain_db, gain_q_db, irr_db, iq_gain_db, iq_phase_deg, offset_i_mv, offset_q_mv, power_mw, out_dc_v, min_gm_drain_v, min_finger_vsd_v, switch_margin_v, input_loss_db, lo2_overdrive_p_v, lo2_overdrive_n_v, lo2_overdrive_v, lo2_overlap_th_ps, ripple_960_mv |
| edge | the tone at one channel edge (`.param channel`, 2405 or 2480 MHz), LO1 at 0.8 times the channel, LO2 a quarter of LO1, RF 10 MHz above the channel, a 1 us window, high range (`make edges`, tt only) | f_rf_mhz, gain_db, gain_q_db, irr_db |
| step | both ranges in one deck | gain_high_db, gain_low_db, step_db |
| twotone | tones at 2.41 and 2.43 GHz at -40 dBm each, high range, and at -45 and then -40 dBm in `twotone_slope` | p_in_dbm, iip3_low_dbm, iip3_high_dbm, im3_low_dbv, im3_high_dbv and iip3_dbm, then over the window switch_margin_v (as in the tone bench), min_output_v (the least of the four outputs), sink_vdsat_v (the saturation voltage of a replica sink, its gate on the sinks' gate and its drain at the mean of the outputs) and sink_margin_v (min_output_v less sink_vdsat_v). `twotone_slope` prints the first five once per level, ending in _low or _high, and slope_low and slope_high |
| ifpole | AC sweeps with the LOs held in their t = 0 state, one range | if_pole_ghz (the -3 dB point of RF pins to IF nodes), if_loss_490_db (the gain at 10 MHz less the gain at 490 MHz, so a loss is positive), bypass_gate_pct (the bypass gates' differential swing over the IF nodes' at 490 MHz, printed in the high range only), gm_diff_ms, gm_cm_ms and gm_cm_band_ms (the pair's transconductances, see below), gm_cm_short_ms (gm_cm_ms with the tank's coil shorted) |
| startup | a run from the operating point, then one whose supply ramps from 0 over 1 us and settles for 1 us more, each with the tone bench's window at its end | gain_op_db, gain_ramp_db, gain_shift_db, out_dc_op_v, out_dc_ramp_v, out_dc_shift_mv |
| split_back | the two-tone with a linear transconductor in place of the pair (`gmx`, `iif`), so that the quad, mirror, switches and loads are the only nonlinear parts | the two-tone figures, plus gain_src_db and the output intercepts oip3_*_dbv |
| split_switch | the two-tone with ideal finger currents into the LO2 switches and loads | as split_back |
| split_chain | the two-tone with the pair biased and silent and a linear transconductance (`gmx`) added at its drains, so that the pair's capacitance stays and its nonlinearity goes | as split_back |
| sweep | the two-tone at -50 to -25 dBm per tone in 5 dB steps, high range (`make curves`) | per level: p_in_dbm, gain_src_db, tone_dbv, the IM3 levels, iip3_low_dbm and iip3_high_dbm, and the slopes |
| model | a command bench (`benches/model_bench.py`): block runs of the pair, quad, core, LO2 pairs and loads through the corner's header and netlist, and the whole circuit's tone once | iip3_dbm (the worse of iip3_low_dbm and iip3_high_dbm), iip3_pins_dbm, the IIP3 of each term alone, clip_dbm, nf_dsb_db (an estimate), gain_db, circuit_gain_db, gain_error_db, offset and I/Q sigmas, and the block results |
| interface | with the LOs held: the iref pin's voltage, the input impedance at 2.41 GHz in both ranges and the supply current with iref at zero; with the LOs running and no RF: a 10 MHz differential current into the I outputs and the supply current (`make interface`) | iref_v, rin_high_ohm, cin_high_ff, rin_low_ohm, cin_low_ff (parallel R and C across the pins), supply_ma, rout_ohm, cout_ff, zout_ohm (the I pair's differential output impedance with the bench's 10 kohm and 2 pF taken out), off_supply_ua |
| hi_settle | the tone bench, with the range pin flipped to the other range 50 ns into the run | hi_settle_ns, hi_rises, hi_change_db, lo1_cap_ff, lo1_drive_uw, lo2_cap_ff, lo2_drive_uw |
| core_ac | the core alone, with bench IF currents and one LO2 switch of each finger held on (signoff/core.toml) | mirror_gain_db, the finger's differential output current over the IF input current at 490 MHz |
| gm_dc | a DC sweep of the pair alone, with an ideal tail current and its drains held at the quad's DC (signoff/gm.toml) | pair_gm_ms, pair_iip3_dbm, pair_id_ma |
| quad_conv | the quad alone, fed 1.2 mA a side and a 2.41 GHz differential current, LO1 switching, the IF nodes held at their DC (signoff/quad.toml) | quad_conv_db, the IF current at 490 MHz over the RF current |
| load_match | the loads alone, each output fed 0.46 mA, the sinks' gate from the bias schematic (signoff/load.toml) | r_ip, r_in, r_qp, r_qn (each output's resistance at 10 MHz with the bench's 10 kohm), load_iq_db, out_dc_v, sink_ma |
| bias_dc | the bias block alone, iref from a source of its own, four copies of a load's sink with their drains at 0.3 V (signoff/bias.toml) | supply_ua, sink_ua, sink_ratio, vbias_v, vsink_v, iref_v, vcm_v |

`benches/measure.py` reads the raw files and prints the figures. The gain is the 10 MHz amplitude of the differential I output over the 2.41 GHz amplitude of the differential voltage at the RF pins. The wanted tone is at +10 MHz of I + jQ, with Q lagging I by 90 degrees. The phase error is the phase of I minus the phase of Q minus 90 degrees, wrapped into [-180, 180). The input loss is the source's open-circuit differential amplitude at 2.41 GHz over the differential amplitude at the RF pins, in dB, so a positive value is a loss.

The switch margin tells you how close the LO2 switches come to triode. At every sample of the window, the switch that is on in each finger is the one with the lowest LO2 gate, and its margin is |Vth| minus its drain-to-gate voltage, the drain being the output it drives. switch_margin_v is the least margin over the window and both fingers. A positive margin means the on switch is saturated, and a negative one means it is in triode. The threshold is read at the operating point from a replica of one switch in the bench, biased like an on switch, because the devices inside an extracted DUT are renumbered. It is written to the raw file as vth_sw, so it follows the corner but not a mismatch sample's switches.

The LO2 handover is judged against the same threshold. The overdrive of a switch is its finger's voltage (its source and well) less its gate voltage less |Vth|, and at every instant the best switch of a finger is the one with the lowest gate. lo2_overdrive_p_v and lo2_overdrive_n_v are the least overdrive of the best switch of fp and fn over the window, with the waves taken as linear between samples, so that a minimum where two gates cross between samples is found too. lo2_overdrive_v is the lesser of the two, and it must be at least 50 mV at every corner. lo2_overlap_th_ps is the least time, over every handover in the window and both fingers, during which the outgoing and the incoming switch are both past threshold. Each handover is read from the middle of the outgoing phase's low to the middle of the incoming one's, and the phases must come in their order. Where the two switches are never past threshold together, the figure is the time during which neither is, with a negative sign. It gives the overlap in the terms that the divider must meet.

ripple_960_mv is the amplitude at 960 MHz (twice LO2) of the common mode of the I outputs, (bbip + bbin) / 2, or of the Q outputs, whichever is larger. Each finger feeds the I pair for two quarters of an LO2 period and the Q pair for the other two, so the two pairs carry the ripple in antiphase, and the mean of all four outputs holds almost none of it (about 0.01 mV).

The IF pole bench reads the pair's transconductance at 2.41 GHz in the whole circuit, from three AC sweeps over the band (2.405 to 2.49 GHz): a differential drive, a common-mode drive, and the common-mode drive with the tank's coil shorted. The pair's current is read at its sources, as the AC drop across each degeneration resistor times the resistors' conductance. The conductance is the pair's whole DC current over the sum of the two resistors' DC drops at the operating point. That current is read in the tank's series resistor, because the tank stays schematic, while the devices of the extracted pair are renumbered and ngspice's `.probe` does not reach devices inside subcircuits. gm_diff_ms is (i_p - i_n) / (v_p - v_n) at the RF pins. gm_cm_ms is the pair's whole common-mode current over the common-mode voltage at the pins, (i_p + i_n) / ((v_p + v_n) / 2), and gm_cm_band_ms is its largest value over the band. The source current is the current that the tail tank must block. It includes the current through the pair's gate-source capacitance, which never reaches the drains. The budget is gm_cm_ms at most half of gm_cm_short_ms.

The edge bench reads the RF, LO1 and LO2 frequencies from its sources' own parameters and writes them to the raw file with the length of the window. The script takes the baseband frequency as RF less LO1 less LO2, and fails unless the window holds a whole number of periods of each of the four. At 2405 MHz, LO2 is 481 MHz, so the window must be 1 us (500 ns would do at 2480 MHz). The gain and image rejection are those of the tone bench at the run's own frequencies.

The range flip is read from the wanted tone's amplitude against time. The script filters the ripple at 460, 480 and 500 MHz (LO2 and the tone's images about it) out of I + jQ with box filters of one period each, then fits the 10 MHz tone and a constant over windows of 20 ns every 0.5 ns, so that a moving DC offset stays out of the amplitude. hi_settle_ns is the time from the pin's crossing of vdd/2 to the centre of the last window whose amplitude lies more than 0.1 dB from its mean over the last 20 ns of the run. The window may put the figure up to 10 ns late, never early. A run whose gain is still moving in those last 20 ns fails. The LO pins' figures come from the 33 ns before the flip: the charge that each pin's source delivers in a period (the positive part of its current), as a capacitance switched through vdd, and as the power that a CMOS driver would take for it. The worst pin of each LO is printed.

The two-tone bench reads an IIP3 from each third-order product. The lower product (2.39 GHz) lands at -10 MHz of I + jQ, the same output frequency as the wanted tone. The upper one (2.45 GHz) lands at +50 MHz and is referred through the output pole, which is fitted to the two tones at +10 and +30 MHz. The slope is the rise of each product in dB over the 5 dB step of the input.

A run whose wanted tone (or a two-tone source tone) is under 1 mV, or whose raw file is missing, empty, short or unreadable, prints no figure and fails. Every such message begins with the file's path.

The tests in `tests/` run small ngspice decks of known signals (`tests/cases/`) through the script: a tone of known gain, phase errors of -2 and +2 degrees and the pair in the other order, an I/Q gain error in both orders, offsets, minima placed on different nodes, a known input loss and gain, switch margins set on different phases and outputs next to bumps that must not count, the step in both orders, a two-tone case behind a 40 MHz pole with its products in both orders, slopes of 3 and 2, a start-up shift of gain and output DC in both orders, the LO2 overdrive and overlap at threshold for overlaps of 50 and 300 ps and a gap of 50 ps with the fingers in both orders, a phase 20 ps late or early, unequal low levels and a missing phase, the ripple with the I and Q pairs in antiphase in both orders and in phase next to a differential and a 480 MHz term that must not count, the edge bench at two frequency plans with the image on either side and windows that hold part of a period, the one-level two-tone with the worse product picked in both orders and its switch margin and least output placed on different outputs in both orders, the range flip for exponential settling of known time constants up and down, with a moving DC offset and LO2 ripple that must leave it within 3 ns, known LO charges per period, a run that has not settled, a pin that flips twice or never, and truncated, missing, empty, short and incomplete raw files. `tests/test_merge_fingers.py` merges a small extracted netlist with equal fingers in both orientations, a finger of other junctions and a tied-off dummy, and feeds it garbled lines.

`tests/test_model.py` checks the model: a pair with a known cubic gives its textbook IIP3 within 0.1 dB in both products and with either sign, the pins' loss moves the IIP3 by its dB, a mirror with no roll-off adds no IM3 while one with a pole at 0.74 GHz does, the pair's and the mirror's terms combine by phase, the gain formula and the switched capacitance's (1 + j), the offset from a known load current sigma, and a missing or non-numeric block result fails with a message that names it.

One case is a listed miss, marked as an expected failure: with Q lagging I by exactly 90 degrees the image is exactly zero, so irr_db is infinite and the script refuses a run that should pass. Its neighbour lags by 89.8 degrees and tests the floor itself.

## Layout

Every block but the tail tank is drawn in Magic from the kit's device generators, each by a short script of its own in `layout/` with every size as a variable at its top. The scripts share `layout/common.tcl`, which generates the devices, places them in rows with their straps, risers and trunks, puts back the EXTBlock layer of the rppd resistors, labels the ports on metal in the top cell and writes the GDS and the LEF abstract.

| block | script | arrangement |
|---|---|---|
| gm | `layout/gm.tcl` | each pair device as four units of six fingers in two rows, the sides exchanged in the second row, so both sides share one centroid in x and y; the degeneration resistors mirrored under the rows with the tail between them; the gate-bias resistors mirrored at the sides |
| quad | `layout/quad.tcl` | each switch as two units of eight fingers in two rows, the second row reversed, so the four switches share one centroid; one channel between the rows holds gdp, ifp, lo1p, vss, lo1n, ifn and gdn, mirrored about its middle, each track drawn over the whole channel |
| core | `layout/core.tcl` | the diode, bypass and finger units of both sides interleaved in two rows, the diode, the fixed bypass unit and one switchable bypass unit of each side split into half units, one in each row, so that every group's centroid lies at the same point in x and y; the eight LO2 switches in one row in phase order, in two wells tied to their fingers; the range rows and the low-range capacitors above |
| load | `layout/load.tcl` | each 266 um rsil as two 133 um segments in one ten-row array, rows 1 to 4 holding bbip, bbqp, bbin and bbqn and rows 8 to 5 the mirror of that, so the four loads share one centroid; each sink as two units of five fingers in one row ordered ip, qp, in, qn, qn, in, qp, ip |
| bias | `layout/bias.tcl` | the replica and its copy side by side, with their source resistors side by side; the 5:7 PMOS pair interleaved in one diffusion; the divider as a dummy, half of xrcp, all of xrcn, the other half of xrcp and a dummy; the two capacitors on top |

Every row of devices and every resistor array has a tied-off dummy at each end. The generators' snake resistors failed DRC (rppd) and LVS (rsil), so long resistors are straight segments in series, which LVS merges into the schematic's one device (design notes). Each block has a configuration of kind analog in `signoff/` (`gm.toml`, `quad.toml`, `core.toml`, `load.toml`, `bias.toml`), which checks its DRC, its LVS, its extraction and its LEF abstract and runs one row on the block alone. `signoff/core.toml` also catches the planted layout fault. The plots in `doc/` (`make layout-png`, `layout/plot.py`) show each block with its outline, its pins and a scale bar, and name the commit whose scripts drew it.

![Transconductor](doc/gm_layout.png)
![Quad](doc/quad_layout.png)
![Loads](doc/load_layout.png)
![Bias](doc/bias_layout.png)

Magic writes each finger of a generated device as a device of its own, which makes a whole-mixer transient about seven times slower. `layout/merge_fingers.py` writes identical fingers on the same nets back as one device with `m` and drops dummies with every terminal on one rail. The results are the blocks' extracted netlists in `signoff/downmix.toml`, and signoff matches each against its schematic and checks its capacitance against its own extraction.

## Departures from the specification's wording

- The range is switched on the diode side rather than by switched output fingers. Every output keeps four units in both ranges, which holds the I/Q gain matching in the low range and lets the low range clip later.
- I_IF is about 1.14 mA a side at typical rather than the stated 0.6 mA, and the diode keeps a fifth of it (0.23 mA) rather than 0.15 mA, through one fixed bypass unit a side with its gate on vcm. The pair's own IIP3 needs the current with about 30 ohm of degeneration (-2.5 dBm alone at tt against -8.1 dBm at 0.6 mA and 5 ohm, split_pair on commit 74a74b0), and the supply power stays under the limit.
- I and Q share one finger a side on a four-phase 25 percent LO2, rather than separate I and Q fingers on a 50 percent LO2. This halves the units on each IF node and the DC in each load, which raises the IF pole and lets the load double for the same output DC. The second conversion is 3 dB weaker (sqrt(2)/pi against 2/pi), which leaves about 3 dB of net gain, and the I/Q gain match depends only on the switches and loads.
- The low-range capacitance that keeps the gain step at 12 dB is a cap_cmim grounded by an NMOS switch, not a bank of mirror units. Mirror units parked off in the high range cost 1.7 dB of high-range gain in the first cut. The step follows the cap_cmim's corners instead of the units' gate capacitance.

The design review in `doc/` keeps every finding on the plan with the test or run that covers it, and the design notes keep each failure met on the way, with the attempts on the gain and the two-tone.
