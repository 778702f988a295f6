#!/usr/bin/env python3
# Two-tone figures of the split benches

import os
import sys

import numpy as np

import measure


def level(path):
    time, raw = measure.load(path, measure.TWOTONE_VECTORS)
    grid, wave = measure.resample(path, time, raw)

    # Tone against the source's open-circuit amplitude
    source = measure.dft(grid, wave["src_p"] - wave["src_n"], measure.F_RF)
    i = wave["bb_ip"] - wave["bb_in"]
    q = wave["bb_qp"] - wave["bb_qn"]
    tone = abs(measure.complex_baseband(grid, i, q, measure.F_BB))
    return measure.db(tone / abs(source)), measure.db(tone)


def main(args):
    # Read the bench's two levels
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = args or [os.path.join(folder, name) for name in ("twotone_low.raw", "twotone_high.raw")]
    print(f"split: {' '.join(paths)}", file=sys.stderr)
    try:
        figures = measure.twotone(*paths)
        for name, path in zip(("low", "high"), paths):
            gain, tone = level(path)
            figures[f"gain_src_db_{name}"] = gain
            # Intercept at the output, in dBV of I + jQ
            for product in ("low", "high"):
                im3 = figures[f"im3_{product}_dbv_{name}"]
                figures[f"oip3_{product}_dbv_{name}"] = tone + (tone - im3) / 2
        measure.finite(" and ".join(paths), figures)
    except ValueError as error:
        print(f"split: {error}", file=sys.stderr)
        return 1

    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
