#!/usr/bin/env python3
# Mixer bench figures

import os
import sys

import numpy as np
from spicelib import RawRead

# Window, grid and tones
WINDOW = 100e-9
STEP = 1e-12
F_RF = 2.41e9
F_BB = 10e6

# Least amplitude of the wanted tone (I + jQ at +10 MHz). A run under it
# fails, because gain, image rejection and I/Q figures read from noise mean
# nothing.
FLOOR_V = 1e-3

# iq_phase_deg is wrapped into [PHASE_LOW, PHASE_LOW + 360)
PHASE_LOW = -180.0

TONE_VECTORS = ["rf_p", "rf_n", "bb_ip", "bb_in", "bb_qp", "bb_qn", "vdd_v", "idd",
                "gd_p", "gd_n", "f_p", "f_n"]
STEP_VECTORS = ["rf_p", "rf_n", "bb_ip", "bb_in"]

USAGE = """usage: measure.py tone [RAWFILE]
       measure.py step [RAW_HIGH RAW_LOW]
Without files, tone reads $SIGNOFF_DIR/tone.raw and step reads
$SIGNOFF_DIR/step_high.raw and $SIGNOFF_DIR/step_low.raw."""


def load(path, names):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    # Read every trace now, because spicelib otherwise finds a short file only
    # when a wave is first asked for
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
    except Exception as error:
        raise ValueError(f"{path}: unreadable raw file ({error})") from None

    # Accept NAME, v(NAME) or i(NAME) in any case
    traces = {}
    for trace in raw.get_trace_names():
        key = trace.lower()
        if key[:2] in ("v(", "i(") and key.endswith(")"):
            key = key[2:-1]
        traces[key] = trace

    missing = [name for name in ["time"] + names if name not in traces]
    if missing:
        raise ValueError(f"{path}: missing vector {', '.join(missing)}")
    waves = {name: np.real(raw.get_wave(traces[name])) for name in names}
    return np.real(raw.get_wave(traces["time"])), waves


def resample(time, waves):
    """Uniform grid over the last WINDOW of the run, end point left out."""
    if time[-1] - time[0] < WINDOW * (1 - 1e-9):
        raise ValueError(f"run of {time[-1] - time[0]:.4g} s is shorter than the {WINDOW:g} s window")
    grid = time[-1] - WINDOW + STEP * np.arange(round(WINDOW / STEP))
    return grid, {name: np.interp(grid, time, wave) for name, wave in waves.items()}


def dft(grid, wave, freq):
    """Complex amplitude a with wave = Re(a exp(j 2 pi freq t))."""
    return 2 * np.mean(wave * np.exp(-2j * np.pi * freq * grid))


def db(ratio):
    return 20 * np.log10(ratio)


def tone(path):
    time, raw = load(path, TONE_VECTORS)
    grid, wave = resample(time, raw)

    # Differential signals
    rf = wave["rf_p"] - wave["rf_n"]
    i = wave["bb_ip"] - wave["bb_in"]
    q = wave["bb_qp"] - wave["bb_qn"]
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

    gain_i = db(abs(a_i) / abs(a_rf))
    gain_q = db(abs(a_q) / abs(a_rf))
    return {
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
    }


def i_gain_db(path):
    time, raw = load(path, STEP_VECTORS)
    grid, wave = resample(time, raw)
    a_rf = dft(grid, wave["rf_p"] - wave["rf_n"], F_RF)
    a_i = dft(grid, wave["bb_ip"] - wave["bb_in"], F_BB)
    if abs(a_i) < FLOOR_V:
        raise ValueError(f"{path}: I tone of {abs(a_i) * 1e3:.3g} mV is under the "
                         f"{FLOOR_V * 1e3:g} mV floor")
    return db(abs(a_i) / abs(a_rf))


def step(high, low):
    gain_high = i_gain_db(high)
    gain_low = i_gain_db(low)
    return {"gain_high_db": gain_high, "gain_low_db": gain_low, "step_db": gain_high - gain_low}


BENCHES = {"tone": (tone, ["tone.raw"]), "step": (step, ["step_high.raw", "step_low.raw"])}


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
    print(f"measure: {args[0]} {' '.join(paths)}", file=sys.stderr)
    try:
        with np.errstate(all="ignore"):
            figures = bench(*paths)
        bad = [name for name, value in figures.items() if not np.isfinite(value)]
        if bad:
            raise ValueError(f"not a finite number: {', '.join(bad)}")
    except ValueError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {float(value):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
