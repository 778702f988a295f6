# scout-downmix datasheet

scout-downmix is a two-step downconversion mixer IP in IHP SG13G2 for a 2.4 GHz IEEE 802.15.4 receiver. It takes the LNA's differential RF to quadrature baseband through a 480 MHz IF, with a gain range of N = 4 (high) or N = 1 (low) set by a pin. A degenerated NMOS pair converts the RF voltage to current, an NMOS quad driven at 1.92 GHz moves it to IF, and a PMOS current mirror amplifies the IF current by N. Each IF side has one output finger of four mirror units, which I and Q share through four PMOS switches on a four-phase 25 percent LO2. Bypass units beside each diode carry four fifths of the IF DC, so the DC is not scaled by N. Each output has an rsil load to ground and an NMOS sink, mirrored from iref, that carries about half of its DC, so the outputs sit at 0.27 to 0.36 V in both ranges.

```
 rfp,rfn --[gm]--+--[quad]-- ifp,ifn --[core: diode + 4 bypass units | one finger a side | 8 LO2 switches]-- bbip,bbin,bbqp,bbqn --[load: rsil | NMOS sink]-- vss
                 |   lo1p,lo1n            vcm, hi                    lo2ip,lo2qn,lo2in,lo2qp (25 percent)
             tail[tank]
 iref --[bias]-- gm gate bias, sink gate, vcm (filtered common mode of ifp and ifn)
```

The core (mirror, bypass units, range switches, low-range capacitance and LO2 switches) is drawn and extracted. The pair, quad, tank, loads and bias are schematic. The tail tank's coil is an ideal inductor with the series resistance of a Q of 8, and it is placed off the core, because the PDK has no inductor model.

## Ports

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rfp, rfn | input | transconductor gates, biased on chip through 10 kohm; drive them through a coupling capacitor |
| lo1p, lo1n | input | 1.92 GHz, 0 to vdd, 50 ps edges, phases overlapping high by 40 ps |
| lo2ip, lo2qn, lo2in, lo2qp | input | 480 MHz, 0 to vdd, 80 ps edges, each low (its switches on) for one LO1 period in this order, consecutive phases overlapping at the switches' threshold (LO2 timing) |
| hi | input | vdd selects N = 4, 0 selects N = 1 |
| iref | input | 50 uA into the pin |
| bbip, bbin, bbqp, bbqn | output | baseband I and Q, DC 0.27 to 0.36 V, with a common-mode ripple at 960 MHz (Output) |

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

The four LO2 phases are each low for one LO1 period, in the order lo2ip, lo2qn, lo2in, lo2qp, so lo2qp is low in the period before lo2ip and Q leads I by 90 degrees at LO2. A switch of each finger must be on at every instant, because the finger has no other path for its current. The overlap that counts is the one at the switches' threshold, because a switch whose source sits near 0.7 V conducts only once its gate is a threshold under that. The divide-by-four that will drive these pins must keep the outgoing and the incoming switch of a finger past their threshold together for at least 25 ps at each handover. In the testbenches each phase falls 30 ps after an LO1 rising edge and rises 110 ps after the next one, an overlap of 80 ps at vdd/2, which gives 24.8 ps at the threshold at ff_cold and 28.8 ps at tt. The best switch of each finger then stays at least 145 mV past its threshold (ss_cold), against 50 mV that the lo2_handover row asks.

With this order the wanted tone at 2.41 GHz appears at +10 MHz of I + jQ, with Q lagging I by 90 degrees, and its image at 2.39 GHz at -10 MHz.

## Performance

Transistor figures come from the `signoff run` of `make check` in `.ci/run` on a clean clone of commit cdc9958 (SIGNOFF PASS for the mixer, SIGNOFF OPEN for the core's own row), with the core extracted and the other blocks schematic. Model figures come from the model bench in the same run, which simulates the blocks at each corner and runs the whole circuit once. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C). Rows with mismatch use 30 fixed seeds at tt. The twotone, lo2_handover and tail_tank rows are the project's own.

| row | limit | worst figure | corner | source | run | status |
|---|---|---|---|---|---|---|
| function_tt: image rejection at tt, both ranges | at least 20 dB | 76.2 dB | tt, low range | extracted core | tone bench in `make check` | met |
| function: image rejection, both ranges | at least 20 dB | 76.2 dB | tt, low range | extracted core | tone bench in `make check` | met |
| gain: RF pins to differential I, high range | at least 16 dB | 16.61 dB | ss_hot | extracted core | tone bench in `make check` | met |
| gain_step | 11 to 13 dB | 11.72 dB | ss_cold | extracted core | step bench in `make check` | met |
| offset_i: sigma | at most 8 mV | 2.66 mV | tt, high range | extracted core | tone bench, 30 seeds, in `make check` | met |
| offset_q: sigma | at most 8 mV | 2.20 mV | tt, high range | extracted core | tone bench, 30 seeds, in `make check` | met |
| iq_gain: mean plus or minus 3 sigma | within 0.25 dB | -0.037 dB | tt, low range | extracted core | tone bench, 30 seeds, in `make check` | met |
| iq_phase: mean plus or minus 3 sigma | within 2 degrees | +0.103 degrees | tt, high range | extracted core | tone bench, 30 seeds, in `make check` | met |
| power | at most 9 mW | 5.30 mW | tt, high range | extracted core | tone bench in `make check` | met |
| iip3, high range | at least -10 dBm | -6.93 dBm | ss_hot | model | model bench in `make check` | met |
| model_gain: model minus circuit | within 1 dB | +0.67 dB | ss_hot | model and extracted core | model bench in `make check` | met |
| twotone: transistor two-tone IIP3, worse product | at least -10 dBm | -8.88 dBm | ss_hot | extracted core | two-tone bench in `make check` | met |
| lo2_handover: least overdrive of the best LO2 switch | at least 50 mV | 145 mV | ss_cold | extracted core | tone bench in `make check` | met |
| tail_tank: worst gm_cm in the band over gm_cm with the coil shorted | at most 0.5 | 0.083 | ss_hot | extracted core | IF pole bench in `make check` | met |
| iip3_stretch | at least -6 dBm | -6.93 dBm | ss_hot | model | model bench in `make check` | missed (stretch) |
| nf_dsb, an estimate from .noise | at most 14 dB | 16.9 dB | ss_hot | model | model bench in `make check` | missed (stretch) |

The high-range gain at the other corners is 17.76 dB (tt), 16.66 dB (ss_cold) and 17.98 dB (ff_cold), and the low range gives 5.97 dB (tt), 4.93 dB (ss_cold), 4.43 dB (ss_hot) and 5.89 dB (ff_cold), from the same run's step bench. The noise-figure estimate is 15.2 dB (tt), 15.0 dB (ss_cold), 16.9 dB (ss_hot) and 13.5 dB (ff_cold), with the sinks in the loads.

![Gain in both ranges over the corners](gain_corners.png)

The plot is `make curves` (step bench at the four corners, extracted core) on commit c128f32, whose design is that of commit cdc9958.

### Linearity

The IIP3 is given in dBm available from the 100 ohm differential source, at -40 dBm per tone, for the lower product (2.39 GHz, at -10 MHz of I + jQ) and the upper one (2.45 GHz, at +50 MHz).

| corner | two-tone, transistors (twotone row, extracted core) | model | model, referred to the pins | clip, model |
|---|---|---|---|---|
| tt | -8.76 and -8.00 dBm | -6.88 and -6.09 dBm | -8.25 dBm | -19.6 dBm |
| ss_cold | -7.87 and -7.39 dBm | -6.02 and -6.46 dBm | -7.87 dBm | -20.9 dBm |
| ss_hot | -8.88 and -7.76 dBm | -6.93 and -6.76 dBm | -8.31 dBm | -19.0 dBm |
| ff_cold | -8.64 and -8.00 dBm | -6.42 and -6.88 dBm | -8.28 dBm | -20.0 dBm |

The figure referred to the pins is the model's worst IIP3 with the pins' amplitude in place of the source's, as V squared over 800 ohm. The clip is the single-tone input at which a side's IF current reaches the diode's DC, which comes before the pair's own limit and the outputs' headroom at every corner. Keep each tone of a two-tone at least 6 dB under the clip. The model reads 0.9 to 2.2 dB above the transistors, so design with the transistor column.

The output DC is set at each corner between two limits that the two-tone's swing approaches: the on LO2 switch's threshold above it, where the switch would enter triode and the IIP3 fall, and the sinks' saturation voltage below it, where the IIP3 falls by about 2 dB at ff_cold. At -40 dBm per tone the on switch stays within 9 mV of its threshold (tt and ff_cold, against 50 mV allowed) and the least output stays 35 mV (ff_cold) to 79 mV (ss_hot) above the sinks' saturation voltage.

![Two-tone against input level](twotone_sweep.png)

The plot is `make curves` at tt on the extracted core, on commit c128f32, with the two tones from -50 to -25 dBm each. The lower product at -50 dBm per tone reads high, because it shares its output frequency with the image of the first tone, which lies about 80 dB under the tone.

### Output

| quantity | tt | ss_cold | ss_hot | ff_cold | source and run |
|---|---|---|---|---|---|
| output DC, high range | 0.327 V | 0.265 V | 0.356 V | 0.285 V | tone bench in `make check`, extracted core |
| 960 MHz common-mode ripple of each output pair | 45.4 mV | 38.4 mV | 40.8 mV | 49.6 mV | tone bench in `make check`, extracted core |
| load resistance at baseband, rsil and sink | 1.48 kohm | 1.43 kohm | 1.94 kohm | 1.12 kohm | model bench in `make check`, schematic load |

The ripple is the finger's current switching between the I and the Q pair at twice LO2. It is common mode, so the differential outputs hold almost none of it, but it spends the next stage's input range. About 2 pF more on each output halves it (46.7 to 23.3 mV at tt with the earlier rppd loads, tone bench with 4.1 pF on each output, for 0.06 dB less gain). The wanted tone at -40 dBm is about 29 mV on each output at tt (58 mV of differential I).

### Channel edges

| channel | gain | image rejection | source and run |
|---|---|---|---|
| 2405 MHz (LO1 1924 MHz, LO2 481 MHz) | 17.77 dB | 81.7 dB | `make edges` at tt, high range, extracted core |
| 2480 MHz (LO1 1984 MHz, LO2 496 MHz) | 17.67 dB | 82.1 dB | `make edges` at tt, high range, extracted core |

`make edges` ran on commit b6bc601, with the 49 um low-range capacitor, which moves the high-range gain by 0.02 dB. The tail tank is tuned for the whole band: the pair's common-mode transconductance stays at most 0.083 of its value with the coil shorted from 2.405 to 2.49 GHz at every corner.

### Input, supply and area

| quantity | figure | source and run |
|---|---|---|
| input capacitance | 540 fF a side at 2.41 GHz (534 to 557 fF over the corners) | model bench in `make check`, AC of the transconductor, schematic |
| pins' loss against the source's open-circuit amplitude | 1.60 dB at tt, 1.60 to 1.65 dB over the corners | tone bench in `make check`, extracted core |
| supply current | 4.41 mA at 1.2 V (5.30 mW), high range | tone bench at tt in `make check`, extracted core |
| IF pole, high range | 0.73 GHz at tt, 0.65 GHz at ss_hot | ifpole bench (`signoff sim signoff/downmix.toml ifpole --at hi=1,0`, commit cdc9958), extracted core |
| core area | 10424 um^2 | drawn core, `signoff run signoff/core.toml` in `make check` |

The LNA that drives the pins sees the gate capacitance above with 10 kohm of bias resistance in parallel. Only the core is drawn, so the area is the core's alone.

![Drawn core](core_layout.png)

## Departures from the specification's wording

- The range is switched on the diode side rather than by switched output fingers. Every output keeps four units in both ranges, which holds the I/Q gain matching in the low range and lets the low range clip later.
- I and Q share one finger a side on a four-phase 25 percent LO2, rather than separate fingers on a 50 percent LO2. This halves the units on each IF node and the DC in each load, which raises the IF pole and lets the load double for the same output DC. The second conversion is 3 dB weaker (sqrt(2)/pi against 2/pi).
- I_IF is about 1.14 mA a side at tt rather than 0.6 mA, and the diode keeps a fifth of it (0.23 mA) rather than 0.15 mA. The pair's own IIP3 needs the current with about 30 ohm of degeneration, and the power stays under its limit.
- The low-range capacitance is a cap_cmim grounded by an NMOS switch rather than a bank of mirror units, because parked mirror units cost 1.7 dB of high-range gain. The gain step follows the capacitor's corner rather than the units'.

## What is not met

- The core's own row, the finger's current over the IF current at 490 MHz, is 7.20 dB at ss_hot against 8 dB.
- Both stretch rows are missed on the model: IIP3 -6.93 dBm at ss_hot against -6 dBm, and the noise figure 16.9 dB at ss_hot against 14 dB (15.2 dB at tt, 13.5 dB at ff_cold).
- The model's IIP3 reads 0.9 to 2.2 dB above the transistor two-tone, because it holds no term for the quad commutating into the live mirror node or for the sinks' saturation at the two-tone's trough. Its offset and I/Q phase sigmas count the loads and sinks alone and read under the mismatch runs.
- Where fast resistors meet slow transistors (crossed corners outside the locked ones), the gain misses 16 dB (15.27 dB at ss_cold_bcs) and the gain step misses 11 dB (10.30 dB at ss_cold_bcs).

`signoff/pending` lists each of these with its figures, together with the design budgets that are missed, and the design review has the runs behind them.

## Model

`model/mixer.py` computes the figures from block results at one corner. The gain is Gm c_quad |H(f_IF)| c_LO2 over the output admittance, where H is the mirror's current gain and the admittance holds the load with its sink, the bench's 10 kohm and 2 pF, and the finger drain's switched capacitance 2 f_LO2 C_X (1 + j). The third-order term adds, as complex Volterra kernels, the pair's gm3 from a DC sweep with an ideal tail, the quad's own IM3, the mirror node's nonlinear current and charge against its roll-off, and the output branch, whose drain charge follows the on output through a cubic. The loads are read at the mixer's output DC, and the offset comes from the current that each load, rsil and sink together, takes at that DC over 30 mismatch draws. The noise figure folds the blocks' .noise over the odd LO harmonics and is an estimate, because ngspice has no periodic noise analysis. `benches/model_bench.py` makes the block runs through the corner's header and netlist at every corner of `signoff run`.

| corner | Gm | c_quad | mirror at 490 MHz | c_LO2 | C_X handed | load at baseband | model gain | circuit gain |
|---|---|---|---|---|---|---|---|---|
| tt | 10.7 mS | 0.543 | 7.9 dB | 0.473 | 48 fF | 1.48 kohm | 18.20 dB | 17.76 dB |
| ss_cold | 10.7 mS | 0.536 | 7.0 dB | 0.469 | 32 fF | 1.43 kohm | 17.11 dB | 16.66 dB |
| ss_hot | 9.2 mS | 0.531 | 6.5 dB | 0.486 | 50 fF | 1.94 kohm | 17.28 dB | 16.61 dB |
| ff_cold | 12.2 mS | 0.546 | 8.8 dB | 0.465 | 45 fF | 1.12 kohm | 18.20 dB | 17.98 dB |
