#!/usr/bin/env python3
# Two-tone figures of the split benches

import os
import sys

import measure


def split(*paths):
    figures = measure.twotone_slope(*paths)
    for name, path in zip(("low", "high"), paths):
        gain, tone = measure.source_gain(path)
        figures[f"gain_src_db_{name}"] = gain
        # Intercept at the output, in dBV of I + jQ
        for product in ("low", "high"):
            im3 = figures[f"im3_{product}_dbv_{name}"]
            figures[f"oip3_{product}_dbv_{name}"] = tone + (tone - im3) / 2
    return figures


def main(args):
    # Read the bench's two levels
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = args or [os.path.join(folder, name) for name in ("twotone_low.raw", "twotone_high.raw")]
    return measure.measure_and_report("split", paths, split)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
