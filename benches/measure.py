#!/usr/bin/env python3
# Mixer bench figures

import os
import re
import sys
from itertools import combinations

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

# LO2 of the tone bench, and the outputs' common-mode ripple at twice it
F_LO2 = 480e6
F_RIPPLE = 2 * F_LO2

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
EDGE_VECTORS = ["rf_p", "rf_n", "bb_ip", "bb_in", "bb_qp", "bb_qn", "f_rf", "f_lo1", "f_lo2",
                "window"]
STEP_VECTORS = ["rf_p", "rf_n", "bb_ip", "bb_in"]
STARTUP_VECTORS = ["rf_p", "rf_n", "bb_ip", "bb_in", "bb_qp", "bb_qn"]
LO_PINS = {"lo1": ["i_lo1p", "i_lo1n"], "lo2": ["i_lo2ip", "i_lo2in", "i_lo2qp", "i_lo2qn"]}
TWOTONE_VECTORS = ["src_p", "src_n", "bb_ip", "bb_in", "bb_qp", "bb_qn"]
HEADROOM_VECTORS = LO2_GATES + ["vth_sw", "vdss_sink"]
OUTPUTS = ["bb_ip", "bb_in", "bb_qp", "bb_qn"]
SETTLE_VECTORS = OUTPUTS + ["hi_v", "vdd_v"] + LO_PINS["lo1"] + LO_PINS["lo2"]

# Range settling: the gain must stay within SETTLE_DB of its final value,
# read over the last SETTLE_TAIL of the run. The ripple at 460, 480 and
# 500 MHz (LO2 and the tone's images about it) is taken out by box filters of
# one period of each, and the tone's amplitude is fitted over FIT_WINDOW.
SETTLE_DB = 0.1
SETTLE_TAIL = 20e-9
RIPPLES = [460e6, 480e6, 500e6]
FIT_WINDOW = 20e-9
FIT_STRIDE = 0.5e-9

# The LO drive is read over whole LO2 periods just before the flip
F_LO1 = 1.92e9
DRIVE_WINDOW = 16 / F_LO2

USAGE = """usage: measure.py tone [RAWFILE]
       measure.py edge [RAWFILE]
       measure.py hi_settle [RAWFILE]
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


def resample(path, time, waves, window=WINDOW):
    """Uniform grid over the last window of the run, end point left out."""
    if time[-1] - time[0] < window * (1 - 1e-9):
        raise ValueError(f"{path}: run of {time[-1] - time[0]:.4g} s is shorter than the "
                         f"{window:g} s window")
    grid = time[-1] - window + STEP * np.arange(round(window / STEP))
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


def conversion(path, grid, wave, f_rf, f_bb):
    """Complex amplitudes of the RF pins, I, Q, and the two sidebands of I + jQ."""
    a_rf = dft(grid, wave["rf_p"] - wave["rf_n"], f_rf)
    a_i = dft(grid, wave["bb_ip"] - wave["bb_in"], f_bb)
    a_q = dft(grid, wave["bb_qp"] - wave["bb_qn"], f_bb)

    # I + jQ at +f_bb and at -f_bb
    wanted = (a_i + 1j * a_q) / 2
    image = (np.conj(a_i) + 1j * np.conj(a_q)) / 2
    if abs(wanted) < FLOOR_V:
        raise ValueError(f"{path}: wanted tone of {abs(wanted) * 1e3:.3g} mV is under the "
                         f"{FLOOR_V * 1e3:g} mV floor")
    return a_rf, a_i, a_q, wanted, image


def least_overdrive(drive):
    """Least over time of the best switch's overdrive, from each switch's
    overdrive on the raw samples (one row a switch).

    Every wave is linear between samples, so the best overdrive is convex
    there, and its least can lie where two switches cross between samples.
    """
    least = drive.max(axis=0).min()
    start, end = drive[:, :-1], drive[:, 1:]
    for one, other in combinations(range(len(drive)), 2):
        before = start[one] - start[other]
        after = end[one] - end[other]
        cross = before * after < 0
        if cross.any():
            part = before[cross] / (before[cross] - after[cross])
            at = start[:, cross] + part * (end[:, cross] - start[:, cross])
            least = min(least, at.max(axis=0).min())
    return least


def positive_part(start, end):
    """Where a wave, linear from start to end over a sample step, is positive,
    as the fractions (low, high) of the step; low >= high when nowhere."""
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = np.where(start != end, start / (start - end), 0.0)
    low = np.where(start > 0, 0.0, np.where(end > 0, cross, 1.0))
    high = np.where(end > 0, 1.0, np.where(start > 0, cross, 0.0))
    return low, high


def time_together(time, one, other, begin, finish):
    """Time between begin and finish during which the waves one and other are
    both positive, with both linear between samples."""
    first = max(np.searchsorted(time, begin, side="right") - 1, 0)
    last = min(np.searchsorted(time, finish, side="left"), len(time) - 1)
    span = slice(first, last + 1)
    t = time[span]
    if len(t) < 2:
        return 0.0
    steps = np.diff(t)
    low_one, high_one = positive_part(one[span][:-1], one[span][1:])
    low_other, high_other = positive_part(other[span][:-1], other[span][1:])

    # Clip the first and last steps to the span; a repeated time point is a
    # step of no length
    divisor = np.where(steps > 0, steps, 1.0)
    low_span = np.clip((begin - t[:-1]) / divisor, 0, 1)
    high_span = np.clip((finish - t[:-1]) / divisor, 0, 1)
    low = np.maximum.reduce([low_one, low_other, low_span])
    high = np.minimum.reduce([high_one, high_other, high_span])
    return float(np.sum(np.clip(high - low, 0, None) * steps))


def crossings(time, wave, rising):
    """Times at which wave crosses zero upwards (or downwards), interpolated."""
    below = wave < 0 if rising else wave > 0
    index = np.flatnonzero(below[:-1] & ~below[1:])
    part = wave[index] / (wave[index] - wave[index + 1])
    return time[index] + part * (time[index + 1] - time[index])


def lo2_lows(path, time, vdd, gates):
    """Low intervals of the LO2 gates at vdd/2 as (fall, rise, phase), in time
    order, checked to follow the phase order.

    An interval counts only where its gate is the lowest at its middle, so a
    glitch on a gate that is off is no phase of its own.
    """
    lows = []
    for phase, gate in enumerate(gates):
        level = gate - vdd / 2
        rises = crossings(time, level, rising=True)
        for fall in crossings(time, level, rising=False):
            later = rises[rises > fall]
            if not later.size:
                continue
            middle = (fall + later[0]) / 2
            if np.argmin([np.interp(middle, time, wave) for wave in gates]) == phase:
                lows.append((fall, later[0], phase))
    lows.sort(key=lambda low: low[0] + low[1])
    for (_, _, phase), (fall, _, following) in zip(lows, lows[1:]):
        if following != (phase + 1) % len(gates):
            raise ValueError(f"{path}: LO2 phase {LO2_GATES[following]} follows "
                             f"{LO2_GATES[phase]} at {fall * 1e9:.4g} ns, out of order")
    return lows


def handover_overlap(path, time, lows, drives, begin):
    """Least overlap at threshold over the handovers that fall after begin.

    Each handover is read from the middle of the outgoing phase's low to the
    middle of the incoming one's. Where the two switches are never past
    threshold together, the overlap is the time during which neither is, with
    a negative sign.
    """
    overlaps = []
    for (fall_out, rise_out, outgoing), (fall_in, rise_in, incoming) in zip(lows, lows[1:]):
        if (fall_in + rise_out) / 2 < begin:
            continue
        span = ((fall_out + rise_out) / 2, (fall_in + rise_in) / 2)
        for drive in drives:
            both = time_together(time, drive[outgoing], drive[incoming], *span)
            neither = time_together(time, -drive[outgoing], -drive[incoming], *span)
            overlaps.append(both if both > 0 else -neither)
    if not overlaps:
        raise ValueError(f"{path}: no whole LO2 handover in the window")
    return min(overlaps)


def switch_margin(raw, late):
    """Least margin of the on LO2 switch, |Vth| less its drain-to-gate
    voltage, over the samples in late and both fingers.

    The on switch of a finger is the one with the lowest gate, and its drain
    is the output that it drives.
    """
    gates = np.array([raw[name][late] for name in LO2_GATES])
    on = np.argmin(gates, axis=0)[np.newaxis]
    gate_on = np.take_along_axis(gates, on, axis=0)[0]
    threshold = np.abs(raw["vth_sw"][late])
    margins = []
    for drains in SWITCH_DRAINS.values():
        drain = np.array([raw[name][late] for name in drains])
        drain_on = np.take_along_axis(drain, on, axis=0)[0]
        margins.append(np.min(threshold - (drain_on - gate_on)))
    return min(margins)


def tone(path):
    time, raw = load(path, TONE_VECTORS)
    grid, wave = resample(path, time, raw)

    # Gain and sidebands
    a_source = dft(grid, wave["src_p"] - wave["src_n"], F_RF)
    a_rf, a_i, a_q, wanted, image = conversion(path, grid, wave, F_RF, F_BB)
    i = wave["bb_ip"] - wave["bb_in"]
    q = wave["bb_qp"] - wave["bb_qn"]

    # Phase error from Q lagging I by 90 degrees
    phase = np.degrees(np.angle(a_i) - np.angle(a_q)) - 90
    phase = (phase - PHASE_LOW) % 360 + PHASE_LOW

    # Common-mode ripple of each output pair at twice LO2
    # The I and Q pairs carry it in antiphase, so the mean of all four outputs
    # cancels it and each pair is read on its own.
    common = (wave["bb_ip"] + wave["bb_in"] + wave["bb_qp"] + wave["bb_qn"]) / 4
    ripple = max(abs(dft(grid, (wave[plus] + wave[minus]) / 2, F_RIPPLE))
                 for plus, minus in (("bb_ip", "bb_in"), ("bb_qp", "bb_qn")))

    # Minima on the raw samples inside the window
    late = time >= grid[0]
    vdd = raw["vdd_v"][late]
    fingers = [vdd - raw[name][late] for name in ("f_p", "f_n")]

    # Overdrive of every switch over the whole run, the finger being its
    # source and well
    all_gates = np.array([raw[name] for name in LO2_GATES])
    drives = [raw[name] - all_gates - np.abs(raw["vth_sw"]) for name in ("f_p", "f_n")]
    overdrive = [least_overdrive(drive[:, late]) for drive in drives]

    # Handovers at the switches' threshold
    lows = lo2_lows(path, time, raw["vdd_v"], all_gates)
    overlap = handover_overlap(path, time, lows, drives, grid[0])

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
        "out_dc_v": np.mean(common),
        "min_gm_drain_v": min(raw["gd_p"][late].min(), raw["gd_n"][late].min()),
        "min_finger_vsd_v": min(finger.min() for finger in fingers),
        "switch_margin_v": switch_margin(raw, late),
        "input_loss_db": db(abs(a_source) / abs(a_rf)),
        "lo2_overdrive_p_v": overdrive[0],
        "lo2_overdrive_n_v": overdrive[1],
        "lo2_overdrive_v": min(overdrive),
        "lo2_overlap_th_ps": overlap * 1e12,
        "ripple_960_mv": ripple * 1e3,
    })


def whole_periods(path, window, freqs):
    """Fail unless the window holds a whole number of periods of every tone."""
    for name, freq in freqs.items():
        periods = freq * window
        if freq <= 0 or abs(periods - round(periods)) > 1e-6 * max(periods, 1):
            raise ValueError(f"{path}: the {window * 1e9:.6g} ns window holds "
                             f"{periods:.6g} periods of {name} at {freq / 1e6:.6g} MHz")


def edge(path):
    time, raw = load(path, EDGE_VECTORS)

    # Frequencies and window as the run wrote them
    freqs = {name: float(raw[name][-1]) for name in ("f_rf", "f_lo1", "f_lo2")}
    freqs["f_bb"] = freqs["f_rf"] - freqs["f_lo1"] - freqs["f_lo2"]
    window = float(raw["window"][-1])
    whole_periods(path, window, freqs)
    grid, wave = resample(path, time, raw, window)

    a_rf, a_i, a_q, wanted, image = conversion(path, grid, wave, freqs["f_rf"], freqs["f_bb"])
    return finite(path, {
        "f_rf_mhz": freqs["f_rf"] / 1e6,
        "gain_db": db(abs(a_i) / abs(a_rf)),
        "gain_q_db": db(abs(a_q) / abs(a_rf)),
        "irr_db": db(abs(wanted) / abs(image)),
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
    return twotone_figures(path, time, raw)


def twotone_figures(path, time, raw):
    grid, wave = resample(path, time, {name: raw[name] for name in TWOTONE_VECTORS})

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
    """IIP3 of both products at one level and the worse of the two, then the
    outputs' room under the LO2 switches and over the sinks."""
    time, raw = load(path, TWOTONE_VECTORS + HEADROOM_VECTORS)
    figures = twotone_figures(path, time, raw)
    figures["iip3_dbm"] = min(figures["iip3_low_dbm"], figures["iip3_high_dbm"])

    # Read the extremes on the raw samples inside the window
    late = time >= time[-1] - WINDOW
    least = min(raw[name][late].min() for name in OUTPUTS)
    vdsat = raw["vdss_sink"][late].max()
    figures["switch_margin_v"] = switch_margin(raw, late)
    figures["min_output_v"] = least
    figures["sink_vdsat_v"] = vdsat
    figures["sink_margin_v"] = least - vdsat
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


def box(wave, width):
    """Moving mean over width samples, centred, shorter at the ends."""
    total = np.concatenate([[0], np.cumsum(wave)])
    index = np.arange(len(wave))
    low = np.clip(index - width // 2, 0, len(wave))
    high = np.clip(low + width, 0, len(wave))
    return (total[high] - total[low]) / (high - low)


def tone_amplitude(path, time, raw):
    """Amplitude of the wanted tone of I + jQ against time, fitted with its DC.

    The ripple at 460, 480 and 500 MHz is filtered first. A fit of the tone
    and a constant over each short window then keeps most of a moving DC
    offset out of the amplitude, which a plain |I + jQ| would carry.
    """
    grid = time[0] + STEP * np.arange(int((time[-1] - time[0]) / STEP))
    z = np.interp(grid, time, raw["bb_ip"] - raw["bb_in"]) \
        + 1j * np.interp(grid, time, raw["bb_qp"] - raw["bb_qn"])
    for freq in RIPPLES:
        width = round(1 / freq / STEP)
        z = box(z.real, width) + 1j * box(z.imag, width)
    tone = np.exp(2j * np.pi * F_BB * grid)
    width = round(FIT_WINDOW / STEP)
    stride = round(FIT_STRIDE / STEP)
    centres, amplitudes = [], []
    for start in range(0, len(grid) - width + 1, stride):
        part = slice(start, start + width)
        basis = np.column_stack([tone[part], np.ones(width)])
        fitted = np.linalg.lstsq(basis, z[part], rcond=None)[0]
        centres.append(grid[start + width // 2])
        amplitudes.append(abs(fitted[0]))
    return np.array(centres), np.array(amplitudes)


def hi_settle(path):
    time, raw = load(path, SETTLE_VECTORS)

    # Find the flip of the range pin
    level = raw["hi_v"] - raw["vdd_v"] / 2
    flips = np.concatenate([crossings(time, level, True), crossings(time, level, False)])
    if len(flips) != 1:
        raise ValueError(f"{path}: the range pin flips {len(flips)} times, not once")
    flip = flips[0]
    rises = raw["hi_v"][-1] > raw["vdd_v"][-1] / 2
    if time[-1] - flip < 2 * SETTLE_TAIL + FIT_WINDOW or \
            flip - time[0] < max(DRIVE_WINDOW, SETTLE_TAIL + FIT_WINDOW):
        raise ValueError(f"{path}: the flip at {flip * 1e9:.4g} ns leaves too little run on a side")

    # Compare the envelope with its final and its first value
    centres, amplitude = tone_amplitude(path, time, raw)
    final = np.mean(amplitude[centres >= centres[-1] - SETTLE_TAIL])
    before = np.mean(amplitude[(centres >= flip - SETTLE_TAIL - FIT_WINDOW / 2)
                               & (centres < flip - FIT_WINDOW / 2)])
    if min(final, before) < FLOOR_V:
        raise ValueError(f"{path}: a tone of {min(final, before) * 1e3:.3g} mV is under the "
                         f"{FLOOR_V * 1e3:g} mV floor")
    error = np.abs(db(amplitude / final))
    outside = centres[(centres > flip) & (error > SETTLE_DB)]
    last = outside[-1] if len(outside) else flip
    if last >= centres[-1] - SETTLE_TAIL:
        raise ValueError(f"{path}: the gain is not within {SETTLE_DB} dB of its final value "
                         f"before the last {SETTLE_TAIL * 1e9:g} ns")

    # Charge that each LO pin draws in a period, as a capacitance switched
    # through vdd, and the power that a CMOS driver then takes
    figures = {"hi_settle_ns": (last - flip) * 1e9,
               "hi_rises": float(rises),
               "hi_change_db": db(final / before)}
    drive = flip - DRIVE_WINDOW + STEP * np.arange(round(DRIVE_WINDOW / STEP))
    vdd = np.mean(np.interp(drive, time, raw["vdd_v"]))
    for name, freq in (("lo1", F_LO1), ("lo2", F_LO2)):
        charge = max(np.mean(np.clip(np.interp(drive, time, raw[pin]), 0, None)) / freq
                     for pin in LO_PINS[name])
        figures[f"{name}_cap_ff"] = charge / vdd * 1e15
        figures[f"{name}_drive_uw"] = charge * vdd * freq * 1e6
    return figures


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


BENCHES = {"tone": (tone, ["tone.raw"]), "edge": (edge, ["edge.raw"]),
           "hi_settle": (hi_settle, ["hi_settle.raw"]),
           "step": (step, ["step_high.raw", "step_low.raw"]),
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
