#!/usr/bin/env python3
# Two-tone sweep figures

import os
import sys

import numpy as np

import measure

# Levels of benches/sweep.sp, in dB below 1 mW per tone
LEVELS = [50, 45, 40, 35, 30, 25]

USAGE = """usage: sweep.py [RAWFILE ...]
Without files, it reads sweep_50.raw to sweep_25.raw from $SIGNOFF_DIR."""


def level(path):
    figures = measure.twotone_level(path)

    # Wanted tone against the source's open-circuit amplitude
    # The twotone vectors hold no RF pin, so the gain is referred to the
    # source and includes the input loss.
    time, raw = measure.load(path, measure.TWOTONE_VECTORS)
    grid, wave = measure.resample(path, time, raw)
    source = measure.dft(grid, wave["src_p"] - wave["src_n"], measure.F_RF)
    i = wave["bb_ip"] - wave["bb_in"]
    q = wave["bb_qp"] - wave["bb_qn"]
    tone = abs(measure.complex_baseband(grid, i, q, measure.F_BB))

    return measure.finite(path, {
        "p_in_dbm": figures["p_in_dbm"],
        "gain_src_db": measure.db(tone / abs(source)),
        "tone_dbv": measure.db(tone),
        "im3_low_dbv": figures["im3_low_dbv"],
        "im3_high_dbv": figures["im3_high_dbv"],
        "iip3_low_dbm": figures["iip3_low_dbm"],
        "iip3_high_dbm": figures["iip3_high_dbm"],
    })


def sweep(paths):
    # Measure every level, weakest first
    levels = []
    for path in paths:
        print(f"sweep: {path}", file=sys.stderr)
        levels.append((path, level(path)))
    levels.sort(key=lambda entry: entry[1]["p_in_dbm"])

    # Name each level by its input power, and add the slopes from the level below
    figures = {}
    below = None
    for path, values in levels:
        suffix = f"{-values['p_in_dbm']:.0f}"
        if f"p_in_dbm_{suffix}" in figures:
            raise ValueError(f"{path}: a second run at {values['p_in_dbm']:.3g} dBm")
        for name, value in values.items():
            figures[f"{name}_{suffix}"] = value
        if below is not None:
            step_db = values["p_in_dbm"] - below["p_in_dbm"]
            if step_db < 1:
                raise ValueError(f"{path}: input only {step_db:.3g} dB above the level below")
            for product in ("low", "high"):
                rise = values[f"im3_{product}_dbv"] - below[f"im3_{product}_dbv"]
                figures[f"slope_{product}_{suffix}"] = rise / step_db
        below = values
    return figures


def main(args):
    # Pick the files
    folder = os.environ.get("SIGNOFF_DIR")
    paths = args
    if not paths and folder:
        paths = [os.path.join(folder, f"sweep_{level}.raw") for level in LEVELS]
    if not paths:
        print(USAGE, file=sys.stderr)
        return 2

    # Measure, then print only when every figure is a number
    try:
        with np.errstate(all="ignore"):
            figures = measure.finite(" and ".join(paths), sweep(paths))
    except ValueError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
