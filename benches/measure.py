#!/usr/bin/env python3
# Mixer bench figures

import os
import re
import sys

import numpy as np
from spicelib import RawRead

# Window, grid and tones
WINDOW = 100e-9
STEP = 1e-12
F_RF = 2.41e9
F_BB = 10e6

# Two-tone plan: tones at 2.41 and 2.43 GHz land at +10 and +30 MHz of
# I + jQ, their IM3 products at 2.39 and 2.45 GHz at -10 and +50 MHz
F_RF2 = 2.43e9
F_BB2 = 30e6
F_IM3_HIGH = 50e6

# Differential source resistance, for the available power
R_SOURCE = 100.0

# Least amplitude of the wanted tone (I + jQ at +10 MHz), and of each source
# tone of a two-tone run. A run under it fails, because figures read from
# noise mean nothing.
FLOOR_V = 1e-3

# iq_phase_deg is wrapped into [PHASE_LOW, PHASE_LOW + 360)
PHASE_LOW = -180.0

# LO2 gates in the order they turn on, and the output that each finger's
# switch on that gate drives
LO2_GATES = ["lo2_ip", "lo2_qn", "lo2_in", "lo2_qp"]
SWITCH_DRAINS = {"f_p": ["bb_ip", "bb_qn", "bb_in", "bb_qp"],
                 "f_n": ["bb_in", "bb_qp", "bb_ip", "bb_qn"]}

TONE_VECTORS = ["src_p", "src_n", "rf_p", "rf_n", "bb_ip", "bb_in", "bb_qp", "bb_qn", "vdd_v", "idd",
                "gd_p", "gd_n", "f_p", "f_n", "vth_sw"] + LO2_GATES
STEP_VECTORS = ["rf_p", "rf_n", "bb_ip", "bb_in"]
STARTUP_VECTORS = ["rf_p", "rf_n", "bb_ip", "bb_in", "bb_qp", "bb_qn"]
TWOTONE_VECTORS = ["src_p", "src_n", "bb_ip", "bb_in", "bb_qp", "bb_qn"]

USAGE = """usage: measure.py tone [RAWFILE]
       measure.py step [RAW_HIGH RAW_LOW]
       measure.py twotone [RAWFILE]
       measure.py twotone_slope [RAW_LOW RAW_HIGH]
       measure.py startup [RAW_OP RAW_RAMP]
Without files, each reads its bench's raw files from $SIGNOFF_DIR."""


def load(path, names):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")

    # Check the title line, because spicelib reads an empty file as one
    # without vectors
    with open(path, "rb") as file:
        head = file.read(12)
    if not (head.startswith(b"Title:") or head.startswith("Title:".encode("utf-16-le"))):
        raise ValueError(f"{path}: empty or not a raw file")

    # Read every trace now, because spicelib otherwise finds a short file only
    # when a wave is first asked for
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
    except Exception as error:
        raise ValueError(f"{path}: unreadable raw file ({error})") from None
    if not raw.get_trace_names():
        raise ValueError(f"{path}: empty or not a raw file")

    traces = trace_names(raw)
    missing = [name for name in ["time"] + names if name not in traces]
    if missing:
        raise ValueError(f"{path}: missing vector {', '.join(missing)}")
    waves = {name: np.real(raw.get_wave(traces[name])) for name in names}
    return np.real(raw.get_wave(traces["time"])), waves


def trace_names(raw):
    """Map NAME, v(NAME) or i(NAME), in any case, to the raw file's own name."""
    traces = {}
    for trace in raw.get_trace_names():
        key = trace.lower()
        if key[:2] in ("v(", "i(") and key.endswith(")"):
            key = key[2:-1]
        traces[key] = trace
    return traces


def resample(path, time, waves):
    """Uniform grid over the last WINDOW of the run, end point left out."""
    if time[-1] - time[0] < WINDOW * (1 - 1e-9):
        raise ValueError(f"{path}: run of {time[-1] - time[0]:.4g} s is shorter than the "
                         f"{WINDOW:g} s window")
    grid = time[-1] - WINDOW + STEP * np.arange(round(WINDOW / STEP))
    return grid, {name: np.interp(grid, time, wave) for name, wave in waves.items()}


def dft(grid, wave, freq):
    """Complex amplitude a with wave = Re(a exp(j 2 pi freq t))."""
    return 2 * np.mean(wave * np.exp(-2j * np.pi * freq * grid))


def db(ratio):
    return 20 * np.log10(ratio)


def finite(path, figures):
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"{path}: not a finite number: {', '.join(bad)}")
    return figures


def tone(path):
    time, raw = load(path, TONE_VECTORS)
    grid, wave = resample(path, time, raw)

    # Differential signals
    source = wave["src_p"] - wave["src_n"]
    rf = wave["rf_p"] - wave["rf_n"]
    i = wave["bb_ip"] - wave["bb_in"]
    q = wave["bb_qp"] - wave["bb_qn"]
    a_source = dft(grid, source, F_RF)
    a_rf = dft(grid, rf, F_RF)
    a_i = dft(grid, i, F_BB)
    a_q = dft(grid, q, F_BB)

    # I + jQ at +10 MHz and at -10 MHz
    wanted = (a_i + 1j * a_q) / 2
    image = (np.conj(a_i) + 1j * np.conj(a_q)) / 2
    if abs(wanted) < FLOOR_V:
        raise ValueError(f"{path}: wanted tone of {abs(wanted) * 1e3:.3g} mV is under the "
                         f"{FLOOR_V * 1e3:g} mV floor")

    # Phase error from Q lagging I by 90 degrees
    phase = np.degrees(np.angle(a_i) - np.angle(a_q)) - 90
    phase = (phase - PHASE_LOW) % 360 + PHASE_LOW

    # Minima on the raw samples inside the window
    late = time >= grid[0]
    vdd = raw["vdd_v"][late]
    fingers = [vdd - raw[name][late] for name in ("f_p", "f_n")]

    # Find the on switch of each finger at every sample, the one with the
    # lowest gate, and its drain's margin to the threshold
    gates = np.array([raw[name][late] for name in LO2_GATES])
    on = np.argmin(gates, axis=0)[np.newaxis]
    gate_on = np.take_along_axis(gates, on, axis=0)[0]
    threshold = np.abs(raw["vth_sw"][late])
    margins = []
    for drains in SWITCH_DRAINS.values():
        drain = np.array([raw[name][late] for name in drains])
        drain_on = np.take_along_axis(drain, on, axis=0)[0]
        margins.append(np.min(threshold - (drain_on - gate_on)))

    gain_i = db(abs(a_i) / abs(a_rf))
    gain_q = db(abs(a_q) / abs(a_rf))
    return finite(path, {
        "gain_db": gain_i,
        "gain_q_db": gain_q,
        "irr_db": db(abs(wanted) / abs(image)),
        "iq_gain_db": gain_i - gain_q,
        "iq_phase_deg": phase,
        "offset_i_mv": np.mean(i) * 1e3,
        "offset_q_mv": np.mean(q) * 1e3,
        "power_mw": np.mean(wave["vdd_v"] * wave["idd"]) * 1e3,
        "out_dc_v": np.mean((wave["bb_ip"] + wave["bb_in"] + wave["bb_qp"] + wave["bb_qn"]) / 4),
        "min_gm_drain_v": min(raw["gd_p"][late].min(), raw["gd_n"][late].min()),
        "min_finger_vsd_v": min(finger.min() for finger in fingers),
        "switch_margin_v": min(margins),
        "input_loss_db": db(abs(a_source) / abs(a_rf)),
    })


def i_gain(path, names):
    """I gain in dB, and the resampled waves."""
    time, raw = load(path, names)
    grid, wave = resample(path, time, raw)
    a_rf = dft(grid, wave["rf_p"] - wave["rf_n"], F_RF)
    a_i = dft(grid, wave["bb_ip"] - wave["bb_in"], F_BB)
    if abs(a_i) < FLOOR_V:
        raise ValueError(f"{path}: I tone of {abs(a_i) * 1e3:.3g} mV is under the "
                         f"{FLOOR_V * 1e3:g} mV floor")
    return db(abs(a_i) / abs(a_rf)), wave


def i_gain_db(path):
    return finite(path, {"gain_db": i_gain(path, STEP_VECTORS)[0]})["gain_db"]


def step(high, low):
    gain_high = i_gain_db(high)
    gain_low = i_gain_db(low)
    return {"gain_high_db": gain_high, "gain_low_db": gain_low, "step_db": gain_high - gain_low}


def complex_baseband(grid, i, q, freq):
    """Amplitude of I + jQ at +freq (negative freq for the other side)."""
    a_i = dft(grid, i, abs(freq))
    a_q = dft(grid, q, abs(freq))
    if freq < 0:
        a_i, a_q = np.conj(a_i), np.conj(a_q)
    return (a_i + 1j * a_q) / 2


def dbm_available(amplitude):
    """Available power of a differential source of open-circuit amplitude."""
    return 10 * np.log10(abs(amplitude) ** 2 / (8 * R_SOURCE) / 1e-3)


def twotone_level(path):
    time, raw = load(path, TWOTONE_VECTORS)
    grid, wave = resample(path, time, raw)

    # Input power of each tone
    source = wave["src_p"] - wave["src_n"]
    a_source = [abs(dft(grid, source, freq)) for freq in (F_RF, F_RF2)]
    if min(a_source) < FLOOR_V:
        raise ValueError(f"{path}: a source tone of {min(a_source) * 1e3:.3g} mV is under the "
                         f"{FLOOR_V * 1e3:g} mV floor")
    p_in = (dbm_available(a_source[0]) + dbm_available(a_source[1])) / 2

    # Tones and products at baseband
    i = wave["bb_ip"] - wave["bb_in"]
    q = wave["bb_qp"] - wave["bb_qn"]
    tone1 = abs(complex_baseband(grid, i, q, F_BB))
    tone2 = abs(complex_baseband(grid, i, q, F_BB2))
    im3_low = abs(complex_baseband(grid, i, q, -F_BB))
    im3_high = abs(complex_baseband(grid, i, q, F_IM3_HIGH))
    if min(tone1, tone2) < FLOOR_V:
        raise ValueError(f"{path}: a wanted tone of {min(tone1, tone2) * 1e3:.3g} mV is under "
                         f"the {FLOOR_V * 1e3:g} mV floor")

    # Refer the upper product through the output pole, fitted to the two tones
    ratio = (tone1 / tone2) ** 2
    if ratio > 1 + 1e-9:
        pole = np.sqrt((F_BB2 ** 2 - ratio * F_BB ** 2) / (ratio - 1))
        tone2_at_im3 = tone2 * np.sqrt((1 + (F_BB2 / pole) ** 2) / (1 + (F_IM3_HIGH / pole) ** 2))
    else:
        tone2_at_im3 = tone2
    return finite(path, {
        "p_in_dbm": p_in,
        "iip3_low_dbm": p_in + db(tone1 / im3_low) / 2,
        "iip3_high_dbm": p_in + db(tone2_at_im3 / im3_high) / 2,
        "im3_low_dbv": db(im3_low),
        "im3_high_dbv": db(im3_high),
    })


def twotone(path):
    """IIP3 of both products at one level, and the worse of the two."""
    figures = twotone_level(path)
    figures["iip3_dbm"] = min(figures["iip3_low_dbm"], figures["iip3_high_dbm"])
    return figures


def twotone_slope(low, high):
    weak = twotone_level(low)
    strong = twotone_level(high)
    step_db = strong["p_in_dbm"] - weak["p_in_dbm"]
    if step_db < 1:
        raise ValueError(f"{high}: input only {step_db:.3g} dB above {low}")
    figures = {}
    for level, values in (("low", weak), ("high", strong)):
        for name, value in values.items():
            figures[f"{name}_{level}"] = value
    figures["slope_low"] = (strong["im3_low_dbv"] - weak["im3_low_dbv"]) / step_db
    figures["slope_high"] = (strong["im3_high_dbv"] - weak["im3_high_dbv"]) / step_db
    return figures


def source_gain(path):
    """Wanted tone of a two-tone run against the source's open-circuit amplitude, and in dBV."""
    time, raw = load(path, TWOTONE_VECTORS)
    grid, wave = resample(path, time, raw)
    source = dft(grid, wave["src_p"] - wave["src_n"], F_RF)
    i = wave["bb_ip"] - wave["bb_in"]
    q = wave["bb_qp"] - wave["bb_qn"]
    tone = abs(complex_baseband(grid, i, q, F_BB))
    return db(tone / abs(source)), db(tone)


def gain_and_dc(path):
    gain, wave = i_gain(path, STARTUP_VECTORS)
    out_dc = np.mean((wave["bb_ip"] + wave["bb_in"] + wave["bb_qp"] + wave["bb_qn"]) / 4)
    return gain, out_dc


def startup(from_op, from_ramp):
    gain_op, dc_op = gain_and_dc(from_op)
    gain_ramp, dc_ramp = gain_and_dc(from_ramp)
    return {"gain_op_db": gain_op, "gain_ramp_db": gain_ramp, "gain_shift_db": gain_ramp - gain_op,
            "out_dc_op_v": dc_op, "out_dc_ramp_v": dc_ramp, "out_dc_shift_mv": (dc_ramp - dc_op) * 1e3}


# A figure as another script prints it, NAME = NUMBER
PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(text):
    """The figures printed in a log, by name."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {float(value):.6f}")


def measure_and_report(tag, paths, bench):
    """Print the figures of bench(*paths), or fail with a message that names the file."""
    print(f"{tag}: {' '.join(paths)}", file=sys.stderr)
    try:
        with np.errstate(all="ignore"):
            figures = finite(" and ".join(paths), bench(*paths))
    except ValueError as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1

    report(figures)
    return 0


BENCHES = {"tone": (tone, ["tone.raw"]), "step": (step, ["step_high.raw", "step_low.raw"]),
           "twotone": (twotone, ["twotone.raw"]),
           "twotone_slope": (twotone_slope, ["twotone_low.raw", "twotone_high.raw"]),
           "startup": (startup, ["startup_op.raw", "startup_ramp.raw"])}


def main(args):
    # Pick the bench and its files
    if not args or args[0] not in BENCHES:
        print(USAGE, file=sys.stderr)
        return 2
    bench, defaults = BENCHES[args[0]]
    paths = args[1:]
    folder = os.environ.get("SIGNOFF_DIR")
    if not paths and folder:
        paths = [os.path.join(folder, name) for name in defaults]
    if len(paths) != len(defaults):
        print(USAGE, file=sys.stderr)
        return 2

    # Measure, then print only when every figure is a number
    return measure_and_report("measure", paths, bench)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
