#!/usr/bin/env python3
# Model bench of the downconversion mixer

import os
import re
import subprocess
import sys

import numpy as np
from spicelib import RawRead

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import measure  # noqa: E402
from model import mixer  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# IF node guess for the first transconductor run, below vdd
IF_DROP = 0.55

# Small-signal drive of the LO2 runs, and each tone of the quad's two-tone,
# about what the pair gives at -40 dBm per tone
IF_CURRENT = 40e-6
RF_TONES = 80e-6
IF_PRODUCTS = [490e6, 510e6, 470e6, 530e6]

# DC sweep spans for the Taylor fits
PAIR_SPAN = 40e-3
NODE_SPAN = 100e-6

# Units in a finger, each a copy of the diode
FINGER_UNITS = 4

# Capacitance points of the node, output span of the drain fit, and the
# finger current left at the output's headroom
CHARGE_POINTS = 5
OUTPUT_SPAN = 0.15
COMPRESSION = 10 ** (-1 / 20)

# Mismatch samples of the loads
SAMPLES = 30


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def spiceinit(folder, pdk):
    """Load the kit's compiled device models in every run of this folder."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as file:
        file.write("\n".join(lines) + "\n")


def deck_text(name, params):
    """A block deck with the run's header and netlist, and its parameters after the title."""
    with open(os.path.join(DECKS, name)) as file:
        title, body = file.read().split("\n", 1)
    body = body.replace("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
    body = body.replace("$SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"])
    body = body.replace("$BENCHES", os.path.join(ROOT, "benches"))
    lines = [f".param {key} = {value:.9g}" for key, value in params.items()]
    return "\n".join([title] + lines + [body])


def start(folder, name, text):
    """Start ngspice on a deck, with its printout and its messages in separate logs.

    The two streams go to separate files, because a message can land in the
    middle of a printed line when both share one.
    """
    path = os.path.join(folder, name)
    with open(path, "w") as file:
        file.write(text)
    output = open(path + ".log", "w")
    messages = open(path + ".err", "w")
    process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=output, stderr=messages)
    return process, (output, messages), path


def finish(name, job, expected):
    """Wait for a run and return what it printed, failing on any error."""
    process, logs, path = job
    status = process.wait()
    for log_file in logs:
        log_file.close()
    with open(path + ".log", errors="replace") as file:
        printed = file.read()
    with open(path + ".err", errors="replace") as file:
        messages = file.read()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status} (see {path}.log and .err)")
    for line in (printed + "\n" + messages).splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE) or "aborted" in line.lower():
            raise BenchError(f"{name}: {line.strip()} (see {path}.log and .err)")
    values = measure.printed(printed)
    missing = [key for key in expected if key not in values]
    if missing:
        raise BenchError(f"{name}: not printed: {', '.join(missing)} (see {path}.log)")
    return values


def simulate(folder, name, params, expected=()):
    log(f"run {name}")
    return finish(name, start(folder, name, deck_text(name, params)), expected)


def read(folder, name, vectors):
    """Vectors of a raw file, with its scale first."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    raw = RawRead(path, traces_to_read="*", verbose=False)
    traces = measure.trace_names(raw)
    scale = raw.get_trace_names()[0]
    missing = [vector for vector in vectors if vector not in traces]
    if missing:
        raise BenchError(f"{path}: missing vector {', '.join(missing)}")
    return [raw.get_wave(scale)] + [raw.get_wave(traces[vector]) for vector in vectors]


def taylor(x, y, span, degree=6):
    """First three Taylor coefficients of y(x) about x = 0, fitted within +-span."""
    inside = np.abs(x) <= span
    if inside.sum() < degree + 4:
        raise BenchError(f"too few sweep points within {span:g}")
    coefficients = np.polynomial.polynomial.polyfit(x[inside], y[inside], degree)
    return tuple(coefficients[1:4])


def pair_block(folder, vdd, temperature):
    """Transconductor: operating point, input, noise, and gm, gm3 with an ideal tail."""
    values = simulate(folder, "pair.sp", {"vdd": vdd, "vif": vdd - IF_DROP},
                      ["current", "transfer_re", "transfer_im", "c_in", "gm_source", "noise_total"])
    current = values["current"]
    simulate(folder, "pair_dc.sp", {"vdd": vdd, "vif": vdd - IF_DROP, "current": current})
    _, vin, idiff = read(folder, "pair_dc.raw", ["vdiff", "idiff"])
    vin, idiff = np.real(vin), np.real(idiff)
    gm, _, gm3 = taylor(vin, idiff, PAIR_SPAN, degree=7)

    # Split the output noise into the source's part and the rest
    source_now = 4 * mixer.BOLTZMANN * (temperature + 273.15) * mixer.R_SOURCE
    source_ref = 4 * mixer.BOLTZMANN * 290 * mixer.R_SOURCE
    gain_squared = values["gm_source"] ** 2
    return mixer.Pair(
        gm=gm, gm3=gm3, current=current,
        transfer=complex(values["transfer_re"], values["transfer_im"]),
        c_in=values["c_in"],
        noise_source=source_ref * gain_squared,
        noise_added=values["noise_total"] - source_now * gain_squared)


def mirror_block(folder, vdd, current, rhalf, out_dc):
    """Mirror: DC sweep, AC response, finger drain capacitance and noise."""
    points = [f"node_{kind}{index}" for index in range(CHARGE_POINTS) for kind in "vc"]
    values = simulate(folder, "core.sp", {"vdd": vdd, "iif": current, "rhalf": rhalf,
                                          "vtarget": out_dc},
                      ["vif", "vout", "finger_dc", "c_x", "follow_k", "noise_finger"] + points)

    # Fit the node and the finger against the node voltage, with current
    # into the node counted positive as in the AC runs
    _, delta, node, finger = read(folder, "core_dc.raw", ["delta", "node", "finger_p"])
    delta, node, finger = np.real(delta), np.real(node), np.real(finger)
    order = np.argsort(delta)
    delta, node, finger = delta[order], node[order], finger[order]
    rest = np.interp(0, delta, node)
    near = np.abs(delta) <= NODE_SPAN
    x = node[near] - rest
    p = taylor(x, -delta[near], np.inf)
    q = taylor(x, finger[near], np.inf)

    # Take the diode's DC from the finger's, which copies it
    clip = values["finger_dc"] / FINGER_UNITS

    # Fit the node's capacitance, C(v) = C0 + 2 Q2 v + 3 Q3 v^2
    voltage = np.array([values[f"node_v{index}"] for index in range(CHARGE_POINTS)])
    capacitance = np.array([values[f"node_c{index}"] for index in range(CHARGE_POINTS)])
    slope = np.polynomial.polynomial.polyfit(voltage - values["vif"], capacitance, 2)
    charge = (slope[1] / 2, slope[2] / 3)

    # Fit the finger drain against the on output, and find the output's headroom
    _, output, drain, finger = read(folder, "core_out.raw", ["output", "drain", "finger_p"])
    output, drain, finger = np.real(output), np.real(drain), np.real(finger)
    order = np.argsort(output)
    output, drain, finger = output[order], drain[order], finger[order]
    rest = values["vout"]
    follow = taylor(output - rest, drain, OUTPUT_SPAN, degree=5)
    above = (output > rest) & (finger < finger[np.searchsorted(output, rest)] * COMPRESSION)
    if not above.any():
        raise BenchError("core_out.raw: the sweep never takes a dB off the finger")
    headroom = output[above].min() - rest

    freq, node_diff, response = read(folder, "core_diff.raw", ["node", "response"])
    _, node_cm = read(folder, "core_cm.raw", ["node"])
    mirror = mixer.Mirror(freq=np.real(freq), y_diff=1 / node_diff, y_cm=1 / node_cm,
                          response=response, p=p, q=q, charge=charge, clip=clip,
                          noise=values["noise_finger"])
    values["bend"] = follow[2]
    values["headroom"] = headroom
    return mirror, values


def quad_block(folder, vdd, vif):
    """LO1 quad: conversion and own IM3 from two tones into held IF nodes.

    kappa is the IM3 against the IF tones, IM3 = kappa a1^2 conj(a2), for
    the lower and the upper product.
    """
    simulate(folder, "quad.sp", {"vdd": vdd, "vif": vif, "irf": RF_TONES})
    path = os.path.join(folder, "quad.raw")
    time, wave = measure.load(path, ["iif"])
    grid, wave = measure.resample(path, time, wave)
    tone = {freq: measure.dft(grid, wave["iif"], freq) for freq in IF_PRODUCTS}
    conversion = (abs(tone[mixer.F_IF]) + abs(tone[mixer.F_IF2])) / 2 / RF_TONES
    kappa = (tone[2 * mixer.F_IF - mixer.F_IF2] / (tone[mixer.F_IF] ** 2 * np.conj(tone[mixer.F_IF2])),
             tone[2 * mixer.F_IF2 - mixer.F_IF] / (tone[mixer.F_IF2] ** 2 * np.conj(tone[mixer.F_IF])))
    return conversion, kappa


def baseband(folder, name):
    path = os.path.join(folder, name)
    time, wave = measure.load(path, ["i_bb"])
    grid, wave = measure.resample(path, time, wave)
    return abs(measure.dft(grid, wave["i_bb"], mixer.F_BB))


def lo2_block(folder, vdd, current, vout, response, resistance):
    """LO2 pairs: conversion into held outputs, and the capacitance they hand between loads.

    Into the loads, the I output is the held current over
    |G + x + j (B + x)| with x = 2 f_LO2 C, which is solved for C.
    """
    params = {"vdd": vdd, "iif": current, "vout": vout, "iac": IF_CURRENT}
    simulate(folder, "lo2.sp", params)
    held = baseband(folder, "lo2.raw")
    simulate(folder, "lo2_load.sp", params)
    loaded = baseband(folder, "lo2_load.raw")

    conductance = 1 / resistance + 1 / mixer.R_BENCH
    susceptance = 2 * np.pi * mixer.F_BB * mixer.C_BENCH
    magnitude = held / loaded
    total = conductance + susceptance
    root = total ** 2 - 2 * (conductance ** 2 + susceptance ** 2 - magnitude ** 2)
    x = (-total + np.sqrt(root)) / 2
    if not x > 0:
        raise BenchError(f"lo2_load.raw: the loads take {magnitude:.4g} S, no more than "
                         f"without a switched capacitance")
    return held / (abs(response) * IF_CURRENT), x / (2 * mixer.F_LO2)


def output_dc(folder, vdd, current):
    return simulate(folder, "outdc.sp", {"vdd": vdd, "iif": current}, ["out_dc"])["out_dc"]


def load_block(folder, vdd, vout):
    """Loads at the output DC: small-signal resistance, noise, sink gate and current."""
    values = simulate(folder, "load.sp", {"vdd": vdd, "vout": vout},
                      ["resistance", "noise_voltage", "load_current", "sink_gate"])
    values["noise"] = values["noise_voltage"] / values["resistance"] ** 2
    return values


def load_mismatch(folder, vout, sink_gate):
    """Sigmas of the loads over SAMPLES instances, each its own mismatch draw.

    The first operating point has the sinks off, for the rsil's relative
    sigma, and the second has them on at the bias's gate voltage, for the
    sigma of the current that a whole load takes at the output DC.
    """
    header_path = os.path.join(folder, "header_mismatch.spice")
    with open(os.environ["SIGNOFF_HEADER"]) as file:
        header = file.read()
    header, resistors = re.subn(r"(cornerRES\.lib\s+res_\w+)", r"\1_mismatch", header)
    header, transistors = re.subn(r"(cornerMOSlv\.lib\s+mos_\w+)", r"\1_mismatch", header)
    if not (resistors and transistors):
        raise BenchError("no resistor or MOS corner in the header to draw mismatch from")
    with open(header_path, "w") as file:
        file.write(header)

    # One load instance a sample, every output held at the output DC
    lines = ["Model block: load mismatch", f".include {header_path}",
             f".include {os.environ['SIGNOFF_NETLIST']}", "vgate gate 0 0"]
    probes = []
    for sample in range(SAMPLES):
        nodes = [f"s{sample}{output}" for output in ("ip", "in", "qp", "qn")]
        lines.append(f"xload{sample} {' '.join(nodes)} gate 0 load")
        for node in nodes:
            lines.append(f"v{node} {node} 0 {vout:.6g}")
            probes.append(f"v{node}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r_{probe} = {vout:.6g} / i({probe})" for probe in probes]
    lines += [f"print r_{probe}" for probe in probes]
    lines += [f"alter vgate dc = {sink_gate:.6g}", "op"]
    lines += [f"let i_{probe} = -i({probe})" for probe in probes]
    lines += [f"print i_{probe}" for probe in probes]
    lines += [".endc", ".end", ""]
    log("run load_mismatch.sp")
    values = finish("load_mismatch.sp",
                    start(folder, "load_mismatch.sp", "\n".join(lines)),
                    [f"{kind}_{probe}" for probe in probes for kind in "ri"])
    resistances = np.abs(np.array([values[f"r_{probe}"] for probe in probes]))
    currents = np.array([values[f"i_{probe}"] for probe in probes])
    if not np.all(currents > 0):
        raise BenchError("load_mismatch.sp: a load takes no current at the output DC")
    return np.std(resistances / np.mean(resistances), ddof=1), np.std(currents, ddof=1)


def tone_deck(vdd):
    """The tone bench on this run's header and netlist, in the high range."""
    with open(os.path.join(ROOT, "benches", "tone.sp")) as file:
        text = file.read()
    with open(os.path.join(ROOT, "cells", "downmix.sp")) as file:
        top = [line for line in file.read().splitlines() if not line.lower().startswith(".include")]
    includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    text = text.replace(".include ../cells/downmix.sp", "\n".join(includes + top))
    text = re.sub(r"^\.include (\w+\.inc)$",
                  lambda match: f".include {os.path.join(ROOT, 'benches', match.group(1))}", text, flags=re.M)
    if ".include ../" in text or "downmix.sp" in text or "\n.control" not in text:
        raise BenchError("benches/tone.sp: its includes or control block have changed")

    # Restate the corner's supply after the bench's own default
    return text.replace("\n.control", f"\n.param vdd = {vdd}\n.param hi = 1\n.control", 1)


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    temperature = float(env["SIGNOFF_TEMP"])
    spiceinit(folder, env["PDK_ROOT"])

    # Start the whole circuit's tone beside the blocks
    log("run tone.sp, the whole circuit")
    tone_job = start(folder, "tone.sp", tone_deck(vdd))

    # Simulate the blocks, with the loads read at the mixer's output DC
    pair = pair_block(folder, vdd, temperature)
    out_dc = output_dc(folder, vdd, pair.current)
    load = load_block(folder, vdd, out_dc)
    resistance = load["resistance"]
    rhalf = 1 / (1 / resistance + 1 / mixer.R_BENCH) / 2
    mirror, core = mirror_block(folder, vdd, pair.current, rhalf, out_dc)
    quad, quad_im3 = quad_block(folder, vdd, core["vif"])
    lo2, handed = lo2_block(folder, vdd, pair.current, core["vout"],
                            mirror.at(mirror.response, mixer.F_IF), resistance)
    sigma, current_sigma = load_mismatch(folder, core["vout"], load["sink_gate"])
    blocks = mixer.Blocks(
        pair=pair, mirror=mirror,
        switches=mixer.Switches(quad=quad, quad_im3=quad_im3, lo2=lo2, switched=handed,
                                c_x=core["c_x"], bend=core["bend"], headroom=core["headroom"]),
        load=mixer.Load(resistance=resistance, noise=load["noise"], sigma=sigma,
                        current_sigma=current_sigma, out_dc=core["vout"]),
        temperature=temperature)
    figures = mixer.figures(blocks)

    # Compare with the whole circuit
    finish("tone.sp", tone_job, [])
    circuit = measure.tone(os.path.join(folder, "tone.raw"))["gain_db"]
    figures["circuit_gain_db"] = circuit
    figures["gain_error_db"] = figures["gain_db"] - circuit

    # Report the block results beside the figures
    figures.update({
        "pair_gm_ms": pair.gm * 1e3,
        "pair_current_ma": pair.current * 1e3,
        "input_loss_db": -20 * np.log10(abs(pair.transfer)),
        "c_in_ff": pair.c_in * 1e15,
        "quad_conversion": quad,
        "lo2_conversion": lo2,
        "mirror_ratio_db": 20 * np.log10(abs(mirror.at(mirror.response, mixer.F_IF))),
        "mirror_clip_ua": mirror.clip * 1e6,
        "c_x_ff": core["c_x"] * 1e15,
        "c_x_handed_ff": handed * 1e15,
        "finger_follow": core["follow_k"],
        "finger_bend": core["bend"],
        "output_headroom_v": core["headroom"],
        "load_ohm": resistance,
        "load_sigma_pct": sigma * 100,
        "load_current_sigma_ua": current_sigma * 1e6,
        "load_current_ua": load["load_current"] * 1e6,
        "out_dc_v": core["vout"],
    })
    measure.finite("model", figures)
    measure.report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, mixer.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
