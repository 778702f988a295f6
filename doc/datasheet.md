# scout-downmix datasheet

scout-downmix is a two-step downconversion mixer IP in IHP SG13G2 for a 2.4 GHz IEEE 802.15.4 receiver. It takes the LNA's differential RF to quadrature baseband through a 480 MHz IF, with a gain range of N = 4 (high) or N = 1 (low) set by a pin. A degenerated NMOS pair converts the RF voltage to current, an NMOS quad driven at 1.92 GHz moves it to IF, and a PMOS current mirror amplifies the IF current by N. Each IF side has one output finger of four mirror units, which I and Q share through four PMOS switches on a four-phase 25 percent LO2. Bypass units beside each diode carry four fifths of the IF DC, so the DC is not scaled by N. Each output has an rsil load to ground and an NMOS sink, mirrored from iref, that carries about half of its DC, so the outputs sit at 0.27 to 0.36 V in both ranges.

```
 rfp,rfn --[gm]--+--[quad]-- ifp,ifn --[core: diode + 4 bypass units | one finger a side | 8 LO2 switches]-- bbip,bbin,bbqp,bbqn --[load: rsil | NMOS sink]-- vss
                 |   lo1p,lo1n            vcm, hi                    lo2ip,lo2qn,lo2in,lo2qp (25 percent)
             tail[tank]
 iref --[bias]-- gm gate bias, sink gate, vcm (filtered common mode of ifp and ifn)
```

Every block but the tail tank (the pair, the quad, the core with the mirror, range switches, low-range capacitance and LO2 switches, the loads and the bias) is drawn and extracted, with a LEF abstract for each. The tail tank stays schematic: its coil is an ideal inductor with the series resistance of a Q of 8, and it is placed off the drawn blocks, because the PDK has no inductor model.

## Ports

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rfp, rfn | input | transconductor gates, biased on chip through 10 kohm; drive them through a coupling capacitor (input impedance under Interface) |
| lo1p, lo1n | input | 1.92 GHz, 0 to vdd, 50 ps edges, phases overlapping high by 40 ps |
| lo2ip, lo2qn, lo2in, lo2qp | input | 480 MHz, 0 to vdd, 80 ps edges, each low (its switches on) for one LO1 period in this order, consecutive phases overlapping at the switches' threshold (LO2 timing) |
| hi | input | vdd selects N = 4, 0 selects N = 1; the gain settles within 0.1 dB in at most 43 ns after a flip |
| iref | input | 50 uA into the pin, which sits at 0.41 to 0.52 V; with no current in it the mixer is off |
| bbip, bbin, bbqp, bbqn | output | baseband I and Q, DC 0.27 to 0.36 V, with a common-mode ripple at 960 MHz (Output) and an output impedance under Interface |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| RF source | 50 ohm a side, AC-coupled, 2.405 to 2.48 GHz channels |
| LO1 | 0.8 times the channel (1.92 GHz in the benches), rail to rail behind 50 ohm |
| LO2 | a quarter of LO1, four phases of 25 percent behind 50 ohm |
| load | 2 pF and 10 kohm from each output to vss |
| reference | 50 uA into iref |

### LO2 timing

The four LO2 phases are each low for one LO1 period, in the order lo2ip, lo2qn, lo2in, lo2qp, so lo2qp is low in the period before lo2ip and Q leads I by 90 degrees at LO2. A switch of each finger must be on at every instant, because the finger has no other path for its current. The overlap that counts is the one at the switches' threshold, because a switch whose source sits near 0.7 V conducts only once its gate is a threshold under that. The divide-by-four that will drive these pins must keep the outgoing and the incoming switch of a finger past their threshold together for at least 25 ps at each handover. In the testbenches each phase falls 30 ps after an LO1 rising edge and rises 110 ps after the next one, an overlap of 80 ps at vdd/2, which gives 24.5 ps at the threshold at ff_cold and 28.4 ps at tt. The best switch of each finger then stays at least 141 mV past its threshold (ss_cold), against 50 mV that the lo2_handover row asks.

With this order the wanted tone at 2.41 GHz appears at +10 MHz of I + jQ, with Q lagging I by 90 degrees, and its image at 2.39 GHz at -10 MHz.

## Performance

Transistor figures come from the `signoff run` of `make check` in `.ci/run` on a clean clone of commit 7c21fa1 (SIGNOFF PASS for the mixer and for the transconductor, quad, loads and bias, SIGNOFF OPEN for the core's own row), with every block but the tank extracted. Model figures come from the model bench in the same run, which simulates the blocks at each corner and runs the whole circuit once. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C). Rows with mismatch use 30 fixed seeds at tt. The twotone, lo2_handover, tail_tank and hi_settle rows are the project's own.

| row | limit | worst figure | corner | source | run | status |
|---|---|---|---|---|---|---|
| function_tt: image rejection at tt, both ranges | at least 20 dB | 71.3 dB | tt, low range | extracted blocks | tone bench in `make check` | met |
| function: image rejection, both ranges | at least 20 dB | 68.2 dB | ss_hot, low range | extracted blocks | tone bench in `make check` | met |
| gain: RF pins to differential I, high range | at least 16 dB | 16.12 dB | ss_hot | extracted blocks | tone bench in `make check` | met |
| gain_step | 11 to 13 dB | 11.45 dB | ss_cold | extracted blocks | step bench in `make check` | met |
| offset_i: sigma | at most 8 mV | 2.64 mV | tt, high range | extracted blocks | tone bench, 30 seeds, in `make check` | met |
| offset_q: sigma | at most 8 mV | 2.60 mV | tt, high range | extracted blocks | tone bench, 30 seeds, in `make check` | met |
| iq_gain: mean plus or minus 3 sigma | within 0.25 dB | +0.048 dB | tt, low range | extracted blocks | tone bench, 30 seeds, in `make check` | met |
| iq_phase: mean plus or minus 3 sigma | within 2 degrees | +0.135 degrees | tt, high range | extracted blocks | tone bench, 30 seeds, in `make check` | met |
| power | at most 9 mW | 5.30 mW | tt, high range | extracted blocks | tone bench in `make check` | met |
| iip3, high range | at least -10 dBm | -6.60 dBm | ss_hot | model | model bench in `make check` | met |
| model_gain: model minus circuit | within 1 dB | +0.67 dB | ss_hot | model and extracted blocks | model bench in `make check` | met |
| twotone: transistor two-tone IIP3, worse product | at least -10 dBm | -7.75 dBm | ff_cold | extracted blocks | two-tone bench in `make check` | met |
| lo2_handover: least overdrive of the best LO2 switch | at least 50 mV | 141 mV | ss_cold | extracted blocks | tone bench in `make check` | met |
| tail_tank: worst gm_cm in the band over gm_cm with the coil shorted | at most 0.5 | 0.080 | ss_hot | extracted blocks | IF pole bench in `make check` | met |
| hi_settle: gain within 0.1 dB after the range pin flips | at most 50 ns | 43.0 ns, low to high | ss_hot | extracted blocks | range flip bench in `make check` | met |
| iip3_stretch | at least -6 dBm | -6.60 dBm | ss_hot | model | model bench in `make check` | missed (stretch) |
| nf_dsb, an estimate from .noise | at most 14 dB | 17.5 dB | ss_hot | model | model bench in `make check` | missed (stretch) |

The high-range gain at the other corners is 17.31 dB (tt), 16.23 dB (ss_cold) and 17.59 dB (ff_cold), and the low range gives 5.81 dB (tt), 4.78 dB (ss_cold), 4.27 dB (ss_hot) and 5.75 dB (ff_cold), from the same run's step bench. The noise-figure estimate is 15.7 dB (tt), 15.5 dB (ss_cold), 17.5 dB (ss_hot) and 14.0 dB (ff_cold).

![Gain in both ranges over the corners](gain_corners.png)

The plot is `make curves` (step bench at the four corners) on commit c128f32, with the core alone drawn and the design of commit cdc9958. It was not redrawn with every block drawn, which lowers the high range by 0.4 to 0.5 dB and the low range by about 0.15 dB.

### Linearity

The IIP3 is given in dBm available from the 100 ohm differential source, at -40 dBm per tone, for the lower product (2.39 GHz, at -10 MHz of I + jQ) and the upper one (2.45 GHz, at +50 MHz).

| corner | two-tone, transistors (twotone row, extracted blocks) | model | model, referred to the pins | clip, model |
|---|---|---|---|---|
| tt | -5.25 and -7.58 dBm | -6.45 and -6.26 dBm | -8.05 dBm | -19.1 dBm |
| ss_cold | -3.32 and -6.89 dBm | -6.03 and -5.97 dBm | -7.68 dBm | -20.4 dBm |
| ss_hot | -4.60 and -7.10 dBm | -6.60 and -6.23 dBm | -8.22 dBm | -18.4 dBm |
| ff_cold | -7.32 and -7.75 dBm | -6.11 and -5.32 dBm | -7.75 dBm | -19.5 dBm |

The figure referred to the pins is the model's worst IIP3 with the pins' amplitude in place of the source's, as V squared over 800 ohm. The clip is the single-tone input at which a side's IF current reaches the diode's DC, which comes before the pair's own limit and the outputs' headroom at every corner. Keep each tone of a two-tone at least 6 dB under the clip. The lower product shares its output frequency with the image of the first tone, which the drawn blocks' 68 to 73 dB of image rejection puts within a few dB of it, so design with the upper product of the transistor column. The model reads 0.87 to 2.43 dB above it.

The output DC is set at each corner between two limits that the two-tone's swing approaches: the on LO2 switch's threshold above it, where the switch would enter triode and the IIP3 fall, and the sinks' saturation voltage below it, where the IIP3 falls by about 2 dB at ff_cold. At -40 dBm per tone the on switch stays within 5 mV of its threshold (tt and ff_cold, against 50 mV allowed) and the least output stays 40 mV (ff_cold) to 83 mV (ss_hot) above the sinks' saturation voltage.

![Two-tone against input level](twotone_sweep.png)

The plot is `make curves` at tt on commit c128f32, with the core alone drawn, with the two tones from -50 to -25 dBm each. It was not redrawn with every block drawn. The lower product at -50 dBm per tone reads high, because it shares its output frequency with the image of the first tone, which lies about 80 dB under the tone.

### Output

| quantity | tt | ss_cold | ss_hot | ff_cold | source and run |
|---|---|---|---|---|---|
| output DC, high range | 0.328 V | 0.266 V | 0.357 V | 0.287 V | tone bench in `make check`, extracted blocks |
| 960 MHz common-mode ripple of each output pair | 44.4 mV | 37.5 mV | 39.8 mV | 48.5 mV | tone bench in `make check`, extracted blocks |
| load resistance at baseband, rsil and sink | 1.48 kohm | 1.43 kohm | 1.94 kohm | 1.12 kohm | model bench in `make check`, extracted load |

The ripple is the finger's current switching between the I and the Q pair at twice LO2. It is common mode, so the differential outputs hold almost none of it, but it spends the next stage's input range. About 2 pF more on each output halves it (46.7 to 23.3 mV at tt with the earlier rppd loads, tone bench with 4.1 pF on each output, for 0.06 dB less gain). The wanted tone at -40 dBm is about 27 mV on each output at tt (54 mV of differential I).

### Channel edges

| channel | gain | image rejection | source and run |
|---|---|---|---|
| 2405 MHz (LO1 1924 MHz, LO2 481 MHz) | 17.77 dB | 81.7 dB | `make edges` at tt, high range, core alone extracted |
| 2480 MHz (LO1 1984 MHz, LO2 496 MHz) | 17.67 dB | 82.1 dB | `make edges` at tt, high range, core alone extracted |

`make edges` ran on commit b6bc601, with the core alone drawn and the 49 um low-range capacitor, which moves the high-range gain by 0.02 dB. It was not rerun with every block drawn, which lowers the gain by 0.44 dB at tt and the image rejection at 2.41 GHz to 71 dB. The tail tank is tuned for the whole band: the pair's common-mode transconductance stays at most 0.081 of its value with the coil shorted from 2.405 to 2.49 GHz at every corner, in both ranges.

### Interface

These are the figures that the LNA, the divide-by-four and the next stage must meet, on the extracted blocks. The input and output impedances, the iref pin and the supply current with iref at zero come from the interface bench at the four corners on commit 7c21fa1 (`signoff sim signoff/downmix.toml interface`, the first step of `make interface`). The input impedance is read with the LOs held, as a parallel R and C across the two pins. The output impedance is read with the LOs running and no RF, from a 10 MHz differential current into bbip and bbin, with the bench's 10 kohm and 2 pF on each output taken out, as a parallel R and C across the I pair. The LO pins' figures, the range flip, the supply current and the handover come from the CI run of the same commit. An LO pin's capacitance is the charge that its source delivers in a period over vdd, so the driver's power is that capacitance times vdd squared times the frequency. The worst pin of each LO is given.

| quantity | tt | ss_cold | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| input, high range | 917 ohm, 285 fF | 887 ohm, 286 fF | 912 ohm, 280 fF | 889 ohm, 295 fF | interface bench |
| input, low range | 1132 ohm, 297 fF | 1083 ohm, 298 fF | 1082 ohm, 294 fF | 1108 ohm, 306 fF | interface bench |
| pins' loss against the source's open-circuit amplitude, high and low range | 1.83 and 1.64 dB | 1.86 and 1.67 dB | 1.82 and 1.64 dB | 1.90 and 1.70 dB | tone bench in `make check` |
| supply current with the tone, high range (power over vdd) | 4.42 mA | 3.97 mA | 4.14 mA | 4.65 mA | tone bench in `make check` |
| output impedance of the I pair at 10 MHz, differential | 2.80 kohm, 111 fF | 2.77 kohm, 112 fF | 3.58 kohm, 112 fF | 2.15 kohm, 111 fF | interface bench |
| lo1p or lo1n, capacitance and driver power | 91 fF, 250 uW | 90 fF, 202 uW | 89 fF, 200 uW | 92 fF, 308 uW | range flip bench in `make check` |
| lo2ip, lo2qn, lo2in or lo2qp, capacitance and driver power | 96 fF, 66 uW | 93 fF, 52 uW | 93 fF, 52 uW | 98 fF, 82 uW | range flip bench in `make check` |
| LO2 overlap at the switches' threshold with the benches' drive | 28.4 ps | 26.3 ps | 33.1 ps | 24.5 ps | tone bench in `make check` |
| iref pin voltage at 50 uA | 0.439 V | 0.519 V | 0.464 V | 0.409 V | interface bench |
| supply current with iref at zero, LOs held | 0.54 uA | 0.01 uA | 1.12 uA | 0.42 uA | interface bench |
| gain settling within 0.1 dB after hi falls (high to low) | 22.5 ns | 21.5 ns | 26.5 ns | 19.0 ns | range flip bench in `make check` |
| gain settling within 0.1 dB after hi rises (low to high) | 34.0 ns | 37.5 ns | 43.0 ns | 29.5 ns | range flip bench in `make check` |

The supply current holds the 50 uA of iref, which the benches feed from the supply. The LNA that drives the pins sees the input above, about 0.57 to 0.59 pF a side in the high range, with the 10 kohm bias resistors in it. The settling time is read from the flip's crossing of vdd/2 to the centre of the last 20 ns window whose tone lies more than 0.1 dB from its final value, so it may read up to 10 ns late. The low-to-high flip is the slower at every corner. What sets the two times was not separated.

### Area

| block | area | run |
|---|---|---|
| gm (pair, degeneration and gate-bias resistors) | 1161 um^2 | LVS of `signoff/gm.toml` in `make check` |
| quad | 301 um^2 | LVS of `signoff/quad.toml` |
| core (mirror, range switches, low-range capacitors, LO2 switches) | 10424 um^2 | LVS of `signoff/core.toml` |
| load (rsil loads and sinks) | 5272 um^2 | LVS of `signoff/load.toml` |
| bias (replica, filters, sinks' mirror, vcm divider) | 3553 um^2 | LVS of `signoff/bias.toml` |
| sum of the drawn blocks | 20711 um^2 | |

The tank's coil and capacitor are not drawn and are not in the sum, and neither is the wiring between the blocks. Each block's LEF abstract is written by `make layout` into `build/lef/` and checked by signoff.

![Transconductor](gm_layout.png)
![Quad](quad_layout.png)
![Core](core_layout.png)
![Loads](load_layout.png)
![Bias](bias_layout.png)

The plots are `make layout-png` (`layout/plot.py`), and each names the commit whose scripts drew it.

## Departures from the specification's wording

- The range is switched on the diode side rather than by switched output fingers. Every output keeps four units in both ranges, which holds the I/Q gain matching in the low range and lets the low range clip later.
- I and Q share one finger a side on a four-phase 25 percent LO2, rather than separate fingers on a 50 percent LO2. This halves the units on each IF node and the DC in each load, which raises the IF pole and lets the load double for the same output DC. The second conversion is 3 dB weaker (sqrt(2)/pi against 2/pi).
- I_IF is about 1.14 mA a side at tt rather than 0.6 mA, and the diode keeps a fifth of it (0.23 mA) rather than 0.15 mA. The pair's own IIP3 needs the current with about 30 ohm of degeneration, and the power stays under its limit.
- The low-range capacitance is a cap_cmim grounded by an NMOS switch rather than a bank of mirror units, because parked mirror units cost 1.7 dB of high-range gain. The gain step follows the capacitor's corner rather than the units'.

## What is not met

- The core's own row, the finger's current over the IF current at 490 MHz, is 7.20 dB at ss_hot against 8 dB.
- Both stretch rows are missed on the model: IIP3 -6.60 dBm at ss_hot against -6 dBm, and the noise figure 17.5 dB at ss_hot against 14 dB (15.7 dB at tt, 14.0 dB at ff_cold).
- The model's IIP3 reads 0.87 to 2.43 dB above the transistor two-tone's upper product, because it holds no term for the quad commutating into the live mirror node or for the sinks' saturation at the two-tone's trough. Its offset and I/Q phase sigmas count the loads and sinks alone and read under the mismatch runs.
- Drawing the transconductor and the quad cost 0.38 to 0.49 dB of gain, so the gain is 16.12 dB at ss_hot and 16.23 dB at ss_cold against a design budget of 16.5 dB (the row of 16 dB holds), and the gain step is 11.45 dB at ss_cold against a budget of 12.0 within 0.5 dB (the row of 11 to 13 dB holds).
- Where fast resistors meet slow transistors (crossed corners outside the locked ones), the gain missed 16 dB (15.27 dB at ss_cold_bcs) and the gain step 11 dB (10.30 dB at ss_cold_bcs) with the core alone drawn.

`signoff/pending` lists each of these with its figures, together with the design budgets that are missed, and the design review has the runs behind them.

## Model

`model/mixer.py` computes the figures from block results at one corner. The gain is Gm c_quad |H(f_IF)| c_LO2 over the output admittance, where H is the mirror's current gain and the admittance holds the load with its sink, the bench's 10 kohm and 2 pF, and the finger drain's switched capacitance 2 f_LO2 C_X (1 + j). The third-order term adds, as complex Volterra kernels, the pair's gm3 from a DC sweep with an ideal tail, the quad's own IM3, the mirror node's nonlinear current and charge against its roll-off, and the output branch, whose drain charge follows the on output through a cubic. The loads are read at the mixer's output DC, and the offset comes from the current that each load, rsil and sink together, takes at that DC over 30 mismatch draws. The noise figure folds the blocks' .noise over the odd LO harmonics and is an estimate, because ngspice has no periodic noise analysis. `benches/model_bench.py` makes the block runs through the corner's header and netlist at every corner of `signoff run`.

| corner | Gm | c_quad | mirror at 490 MHz | c_LO2 | C_X handed | load at baseband | model gain | circuit gain |
|---|---|---|---|---|---|---|---|---|
| tt | 10.7 mS | 0.523 | 7.7 dB | 0.473 | 45 fF | 1.48 kohm | 17.76 dB | 17.31 dB |
| ss_cold | 10.7 mS | 0.517 | 6.9 dB | 0.469 | 30 fF | 1.43 kohm | 16.69 dB | 16.23 dB |
| ss_hot | 9.2 mS | 0.511 | 6.3 dB | 0.486 | 48 fF | 1.94 kohm | 16.79 dB | 16.12 dB |
| ff_cold | 12.2 mS | 0.526 | 8.7 dB | 0.465 | 43 fF | 1.12 kohm | 17.80 dB | 17.59 dB |
