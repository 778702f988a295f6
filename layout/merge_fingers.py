#!/usr/bin/env python3
# Parallel finger merge of an extracted netlist
"""usage: merge_fingers.py EXTRACTED MERGED"""

# Magic writes every finger as a device of its own, which makes a whole-mixer
# transient about seven times slower. Fingers of equal W and L on the same
# four nets are written back as one device with m, which the model scales
# exactly, and the kit's mismatch model divides its threshold spread by the
# square root of m. A finger at a row's end has larger junctions than an
# inner one, so each merged device takes the mean of its fingers' junction
# areas and perimeters, which keeps their sum and so the junction
# capacitance, which is linear in both. Merging them with ng instead changed
# the IF node's capacitance by about 9 percent, because the model's
# multi-finger geometry is not that of separate fingers. A dummy transistor
# or resistor with every terminal on one rail conducts nothing and is
# dropped, which saves its model's evaluation at every time point.

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rsil", "rppd", "rhigh")
SIZE = ("w", "l")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    """Lines with their + continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, params) or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        key, _, text = field.partition("=")
        if not text:
            raise ValueError(f"unparsed parameter {field!r} in: {line}")
        params[key.lower()] = text
    return fields[0], *fields[1:6], params


def tied_resistor(line):
    """Whether the line is a resistor with both ends and its body on one net."""
    fields = line.split()
    return (len(fields) >= 5 and fields[0][0] in "xX" and fields[4].lower() in RESISTOR_MODELS
            and fields[1] == fields[2] == fields[3])


def merge(text):
    out = []
    groups = {}
    dropped = 0
    for line in joined_lines(text):
        if tied_resistor(line):
            dropped += 1
            continue
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        if drain == gate == source == bulk:
            dropped += 1
            continue

        # Put the pair in a fixed order, since the device is symmetric
        if drain > source:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                params[first], params[second] = params.get(second, "0"), params.get(first, "0")
        if int(value(params.get("m", "1"))) != 1 or int(value(params.get("ng", "1"))) != 1:
            raise ValueError(f"{name}: a device of more than one finger is not merged")
        size = tuple(f"{value(params.get(field, '0')):.6g}" for field in SIZE)
        junctions = [value(params.get(field, "0")) for field in JUNCTIONS]
        key = (drain, gate, source, bulk, model, params.get("pre_layout"), size)
        groups.setdefault(key, []).append(junctions)

    # Write each group as one device with m and its fingers' mean junctions
    devices = []
    for index, (key, fingers) in enumerate(groups.items()):
        drain, gate, source, bulk, model, pre_layout, size = key
        means = [sum(finger[k] for finger in fingers) / len(fingers) for k in range(len(JUNCTIONS))]
        sizes = " ".join([f"{field}={text}" for field, text in zip(SIZE, size)]
                         + [f"{field}={mean:.6g}" for field, mean in zip(JUNCTIONS, means)])
        text = f"XM{index} {drain} {gate} {source} {bulk} {model} {sizes} m={len(fingers)}"
        if pre_layout is not None:
            text += f" pre_layout={pre_layout}"
        devices.append(text)
    end = next(i for i in range(len(out) - 1, -1, -1) if out[i].strip().lower().startswith(".ends"))
    fingers = sum(len(members) for members in groups.values())
    print(f"merge_fingers: {fingers} fingers into {len(devices)} devices, {dropped} tied-off dummies dropped")
    return "\n".join(out[:end] + devices + out[end:]) + "\n"


def main(args):
    if len(args) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = args
    try:
        with open(source) as handle:
            text = handle.read()
        if not any(parse_mos(line) for line in joined_lines(text)):
            raise ValueError("no MOS device found")
        merged = merge(text)
    except (OSError, ValueError, StopIteration) as error:
        print(f"merge_fingers: {source}: {error or 'no .ends line'}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
