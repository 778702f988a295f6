# scout-downmix datasheet

scout-downmix is a two-step downconversion mixer IP in IHP SG13G2 for a 2.4 GHz IEEE 802.15.4 receiver. It takes the LNA's differential RF to quadrature baseband through a 480 MHz IF, with a gain range of N = 4 (high) or N = 1 (low) set by a pin. A degenerated NMOS pair converts the RF voltage to current, an NMOS quad driven at 1.92 GHz moves it to IF, and a PMOS current mirror amplifies the IF current by N. Each IF side has one output finger of four mirror units, which I and Q share through four PMOS switches on a four-phase 25 percent LO2. Bypass units beside each diode carry four fifths of the IF DC, so the DC is not scaled by N and every output sits near 0.45 V in both ranges.

```
 rfp,rfn --[gm]--+--[quad]-- ifp,ifn --[core: diode + 4 bypass units | one finger a side | 8 LO2 switches]-- bbip,bbin,bbqp,bbqn --[load]-- vss
                 |   lo1p,lo1n            vcm, hi                    lo2ip,lo2qn,lo2in,lo2qp (25 percent)
             tail[tank]
 iref --[bias]-- gm gate bias, vcm (filtered common mode of ifp and ifn)
```

The core (mirror, bypass units, range switches, low-range capacitance and LO2 switches) is drawn and extracted. The pair, quad, tank, loads and bias are schematic. The tail tank's coil is an ideal inductor with the series resistance of a Q of 8, and it is placed off the core, because the PDK has no inductor model.

## Ports

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rfp, rfn | input | transconductor gates, biased on chip through 10 kohm; drive them through a coupling capacitor |
| lo1p, lo1n | input | 1.92 GHz, 0 to vdd, 50 ps edges, phases overlapping high by 40 ps |
| lo2ip, lo2qn, lo2in, lo2qp | input | 480 MHz, 0 to vdd, 80 ps edges, each low (its switches on) for one LO1 period in this order |
| hi | input | vdd selects N = 4, 0 selects N = 1 |
| iref | input | 50 uA into the pin |
| bbip, bbin, bbqp, bbqn | output | baseband I and Q, DC about 0.45 V |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| RF source | 50 ohm a side, AC-coupled, 2.4 GHz band |
| LO1 | 1.92 GHz, rail to rail behind 50 ohm |
| LO2 | 480 MHz, four phases of 25 percent behind 50 ohm |
| load | 2 pF and 10 kohm from each output to vss |
| reference | 50 uA into iref |

### LO2 timing

The four LO2 phases are each low for one LO1 period, in the order lo2ip, lo2qn, lo2in, lo2qp, so lo2qp is low in the period before lo2ip and Q leads I by 90 degrees at LO2. Each phase falls 30 ps after an LO1 rising edge and rises 130 ps after the next one, so consecutive phases overlap low by 100 ps at vdd/2. A switch of each finger must be on at every instant, because the finger has no other path for its current. The overlap that counts is the one at the switches' threshold, because a switch whose source sits near 0.7 V conducts only once its gate is under about 0.3 V. The divide-by-four that will drive these pins must keep both switches of a finger past threshold together for at least 48 ps at each handover, which is what the benches' 100 ps gives at its worst corner (ff_cold). The best switch of each finger then stays at least 0.17 V past its threshold (ss_cold).

With this order the wanted tone at 2.41 GHz appears at +10 MHz of I + jQ, with Q lagging I by 90 degrees, and its image at 2.39 GHz at -10 MHz.

## Performance

Transistor figures come from the `signoff run` of `make check` in `.ci/run` on a clean clone of commit 74a74b0 (SIGNOFF OPEN), with the core extracted and the other blocks schematic. Model figures come from the model bench in the same run, which simulates the blocks at each corner and runs the whole circuit once. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C). Rows with mismatch use 30 fixed seeds at tt.

| row | limit | worst figure | corner | source | run | status |
|---|---|---|---|---|---|---|
| function_tt: image rejection at tt, both ranges | at least 20 dB | 80.8 dB | tt, high range | extracted core | tone bench in `make check` | met |
| function: image rejection, both ranges | at least 20 dB | 78.8 dB | ff_cold, high range | extracted core | tone bench in `make check` | met |
| gain: RF pins to differential I, high range | at least 16 dB | 13.1 dB | ss_hot | extracted core | tone bench in `make check` | missed |
| gain_step | 11 to 13 dB | 11.63 dB | ss_cold | extracted core | step bench in `make check` | met |
| offset_i: sigma | at most 8 mV | 2.07 mV | tt, high range | extracted core | tone bench, 30 seeds, in `make check` | met |
| offset_q: sigma | at most 8 mV | 1.79 mV | tt, high range | extracted core | tone bench, 30 seeds, in `make check` | met |
| iq_gain: mean plus or minus 3 sigma | within 0.25 dB | -0.041 dB | tt, low range | extracted core | tone bench, 30 seeds, in `make check` | met |
| iq_phase: mean plus or minus 3 sigma | within 2 degrees | +0.177 degrees | tt, high range | extracted core | tone bench, 30 seeds, in `make check` | met |
| power | at most 9 mW | 5.12 mW | tt, high range | extracted core | tone bench in `make check` | met |
| iip3, high range | at least -10 dBm | -8.7 dBm | ff_cold | model | model bench in `make check` | met |
| model_gain: model minus circuit | within 1 dB | +0.61 dB | ss_hot | model and extracted core | model bench in `make check` | met |
| iip3_stretch | at least -6 dBm | -8.7 dBm | ff_cold | model | model bench in `make check` | missed (stretch) |
| nf_dsb, an estimate from .noise | at most 14 dB | 16.8 dB | ss_hot | model | model bench in `make check` | missed (stretch) |

The gain at the other corners is 15.2 dB (tt), 15.2 dB (ss_cold) and 16.4 dB (ff_cold). The low range gives 3.5 dB (tt), 3.5 dB (ss_cold), 1.0 dB (ss_hot) and 4.5 dB (ff_cold) (`make curves`, step bench, extracted core).

![Gain in both ranges over the corners](gain_corners.png)

### Linearity

The IIP3 is given in dBm available from the 100 ohm differential source, at -40 dBm per tone, for the lower product (2.39 GHz, at -10 MHz of I + jQ) and the upper one (2.45 GHz, at +50 MHz).

| corner | two-tone, transistors (`make twotone`, extracted core) | model | model, referred to the pins | clip, model |
|---|---|---|---|---|
| tt | -8.7 and -8.4 dBm | -7.3 and -6.7 dBm | -8.7 dBm | -19.7 dBm |
| ss_cold | -8.7 and -8.4 dBm | -7.4 and -6.9 dBm | -8.8 dBm | -21.0 dBm |
| ss_hot | -8.6 and -8.5 dBm | -7.3 and -7.0 dBm | -8.7 dBm | -19.0 dBm |
| ff_cold | -9.1 and -8.7 dBm | -8.7 and -8.5 dBm | -10.1 dBm | -20.1 dBm |

The figure referred to the pins is the model's worst IIP3 with the pins' amplitude in place of the source's, as V squared over 800 ohm. The clip is the single-tone input at which a side's IF current reaches the diode's DC, which comes before the pair's own limit and the outputs' headroom at every corner. Keep each tone of a two-tone at least 6 dB under the clip. The model reads 1.3 to 1.7 dB above the transistors at tt, ss_cold and ss_hot, so design with the transistor column.

![Two-tone against input level](twotone_sweep.png)

The plot is `make curves` at tt on the extracted core. The lower product at -50 dBm per tone reads high, because it shares its output frequency with the image of the first tone, which lies about 80 dB under the tone.

### Input, supply and area

| quantity | figure | source and run |
|---|---|---|
| input capacitance | 540 fF a side at 2.41 GHz (534 to 557 fF over the corners) | model bench, AC of the transconductor, schematic |
| pins' loss against the source's open-circuit amplitude | 1.60 dB at tt, 1.60 to 1.65 dB over the corners | tone bench, extracted core |
| supply current | 4.27 mA at 1.2 V (5.12 mW), high range | tone bench at tt, extracted core |
| output DC | 0.417 to 0.457 V over the corners | tone bench, extracted core |
| common-mode ripple at 960 MHz, each output | 46.7 mV at tt, 39.6 mV at ss_cold, 42.0 mV at ss_hot, 50.9 mV at ff_cold; about 2.1 pF more on each output halves it | tone bench, extracted core, 2 pF and 10 kohm loads |
| IF pole, high range | 0.74 GHz at tt, 0.66 GHz at ss_hot | ifpole bench (`signoff sim signoff/downmix.toml ifpole --at hi=1,0`), extracted core |
| core area | 10122 um^2 | drawn core, `signoff run signoff/core.toml` |

The LNA that drives the pins sees the gate capacitance above with 10 kohm of bias resistance in parallel.

![Drawn core](core_layout.png)

## Departures from the specification's wording

- The range is switched on the diode side rather than by switched output fingers. Every output keeps four units in both ranges, which holds the I/Q gain matching in the low range and lets the low range clip later.
- I and Q share one finger a side on a four-phase 25 percent LO2, rather than separate fingers on a 50 percent LO2. This halves the units on each IF node and the DC in each load, which raises the IF pole and lets the load double for the same output DC. The second conversion is 3 dB weaker (sqrt(2)/pi against 2/pi).
- I_IF is about 1.14 mA a side at tt rather than 0.6 mA, and the diode keeps a fifth of it (0.23 mA) rather than 0.15 mA. The pair's own IIP3 needs the current with about 30 ohm of degeneration, and the power stays under its limit.
- The low-range capacitance is a cap_cmim grounded by an NMOS switch rather than a bank of mirror units, because parked mirror units cost 1.7 dB of high-range gain. The gain step follows the capacitor's corner rather than the units'.

## What is not met

- The high-range gain is 13.1 dB at ss_hot against 16 dB (15.2 dB at tt). The sizing that holds the two-tone IIP3 near -9 dBm at every corner leaves this much, after eight sizings recorded in the design notes.
- The core's own row, the finger's current over the IF current at 490 MHz, is 7.0 dB at ss_hot against 8 dB.
- Both stretch rows are missed on the model: IIP3 -8.7 dBm at ff_cold against -6 dBm, and the noise figure 16.8 dB at ss_hot against 14 dB (15.1 dB at tt, 13.4 dB at ff_cold).
- The model's IIP3 lies within 1 dB of the transistor two-tone at ff_cold only, and reads 1.3 to 1.7 dB high at the other corners, because it holds no term for the quad commutating into the live mirror node. Its offset and I/Q phase sigmas count the loads alone and read under the mismatch runs.
- The gain step misses 11 dB at three crossed corners (10.4 dB at ss_cold_bcs), outside the locked corners.

`signoff/pending` lists each of these with its figures, and the design review has the runs behind them.

## Model

`model/mixer.py` computes the figures from block results at one corner. The gain is Gm c_quad |H(f_IF)| c_LO2 over the output admittance, where H is the mirror's current gain and the admittance holds the load, the bench's 10 kohm and 2 pF, and the finger drain's switched capacitance 2 f_LO2 C_X (1 + j). The third-order term adds, as complex Volterra kernels, the pair's gm3 from a DC sweep with an ideal tail, the quad's own IM3, the mirror node's nonlinear current and charge against its roll-off, and the output branch, whose drain charge follows the on output through a cubic. The noise figure folds the blocks' .noise over the odd LO harmonics and is an estimate, because ngspice has no periodic noise analysis. `benches/model_bench.py` makes the block runs through the corner's header and netlist at every corner of `signoff run`.

| corner | Gm | c_quad | mirror at 490 MHz | c_LO2 | C_X handed | model gain | circuit gain |
|---|---|---|---|---|---|---|---|
| tt | 10.7 mS | 0.543 | 7.7 dB | 0.479 | 103 fF | 15.59 dB | 15.18 dB |
| ss_cold | 10.7 mS | 0.536 | 6.9 dB | 0.468 | 55 fF | 15.53 dB | 15.16 dB |
| ss_hot | 9.2 mS | 0.531 | 6.5 dB | 0.479 | 86 fF | 13.72 dB | 13.11 dB |
| ff_cold | 12.2 mS | 0.546 | 8.5 dB | 0.478 | 126 fF | 16.63 dB | 16.40 dB |
