#!/usr/bin/env python3
# Two-tone against the model

import os
import sys

import measure

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
AGREEMENT_DB = 1.0

# Transistor two-tone at -40 dBm per tone, and the model's figures
TWOTONE = {"lower": "iip3_low_dbm_high", "upper": "iip3_high_dbm_high"}
MODEL = {"lower": "iip3_low_dbm", "upper": "iip3_high_dbm"}

USAGE = "usage: compare_twotone.py TWOTONE_SPEC_DIR MODEL_SPEC_DIR"


def figures(path, names):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, errors="replace") as file:
        values = measure.printed(file.read())
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: not printed: {', '.join(missing)}")
    return {name: values[name] for name in names}


def main(args):
    if len(args) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    twotone_dir, model_dir = args

    # Read each corner's pair of runs
    rows = []
    try:
        for corner in CORNERS:
            print(f"compare_twotone: {corner}", file=sys.stderr)
            transistors = figures(os.path.join(twotone_dir, "twotone_slope", corner, "post.log"),
                                  TWOTONE.values())
            model = figures(os.path.join(model_dir, "model", corner, "command.log"), MODEL.values())
            rows.append((corner, transistors, model))
    except ValueError as error:
        print(f"compare_twotone: {error}", file=sys.stderr)
        return 1

    # Print the table, the model's figure minus the transistors'
    print("corner    product  two-tone  model     model minus two-tone")
    outside = 0
    for corner, transistors, model in rows:
        for product in ("lower", "upper"):
            measured = transistors[TWOTONE[product]]
            modelled = model[MODEL[product]]
            difference = modelled - measured
            mark = "" if abs(difference) <= AGREEMENT_DB else "  outside 1 dB"
            outside += bool(mark)
            print(f"{corner:9s} {product:8s} {measured:8.2f}  {modelled:8.2f}  "
                  f"{difference:+6.2f} dB{mark}")
    print(f"{outside} of {2 * len(rows)} products outside {AGREEMENT_DB:g} dB "
          f"(listed as model-agreement in signoff/pending while any is)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
