#!/usr/bin/env python3
# Two-tone sweep figures

import os
import sys

import measure

# Levels of benches/sweep.sp, in dB below 1 mW per tone
LEVELS = [50, 45, 40, 35, 30, 25]

USAGE = """usage: sweep.py [RAWFILE ...]
Without files, it reads sweep_50.raw to sweep_25.raw from $SIGNOFF_DIR."""


def level(path):
    figures = measure.twotone_level(path)

    # Refer the wanted tone to the source, because the two-tone vectors hold
    # no RF pin, so the gain includes the input loss
    gain, tone = measure.source_gain(path)
    return measure.finite(path, {
        "p_in_dbm": figures["p_in_dbm"],
        "gain_src_db": gain,
        "tone_dbv": tone,
        "im3_low_dbv": figures["im3_low_dbv"],
        "im3_high_dbv": figures["im3_high_dbv"],
        "iip3_low_dbm": figures["iip3_low_dbm"],
        "iip3_high_dbm": figures["iip3_high_dbm"],
    })


def sweep(*paths):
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
    return measure.measure_and_report("sweep", paths, sweep)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
