# Datasheet plots
# Generates doc/twotone_sweep.png and doc/gain_corners.png from the sweep
# (tt) and step (four corners) runs of make curves

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "build" / "curves" / "sweep" / "spec"
STEP = ROOT / "build" / "curves" / "step" / "spec"
SWEEP_PNG = ROOT / "doc" / "twotone_sweep.png"
GAIN_PNG = ROOT / "doc" / "gain_corners.png"

# Limits of signoff/downmix.limits.toml
IIP3_MIN_DBM = -10
GAIN_MIN_DB = 16

# Input level at which the extrapolations start, as in make twotone
ANCHOR = "40"

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SIZE = (6.4, 4.2)
DPI = 100

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def read_figures(path):
    """Figures printed as NAME = VALUE by a bench's post script."""
    if not path.is_file():
        fail(f"{path}: no such file, run make curves first")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{path}: not a number in '{line.strip()}'")
    if not figures:
        fail(f"{path}: no figures")
    return figures


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{path}: missing {', '.join(missing)}")


def read_sweep():
    path = SWEEP / "sweep" / "tt" / "post.log"
    print(f"plots: reading {path.relative_to(ROOT)}")
    figures = read_figures(path)
    levels = sorted((key.removeprefix("p_in_dbm_") for key in figures if key.startswith("p_in_dbm_")),
                    key=lambda suffix: figures[f"p_in_dbm_{suffix}"])
    if ANCHOR not in levels:
        fail(f"{path}: no run at -{ANCHOR} dBm")
    names = ["tone_dbv", "im3_low_dbv", "iip3_low_dbm", "iip3_high_dbm"]
    need(figures, [f"{name}_{level}" for level in levels for name in names], path)

    # Refer the upper product to 10 MHz
    # Its IIP3 is read against the 30 MHz tone referred through the output
    # pole, so the product is shifted by the same amount to meet the 1:1 line
    # of the wanted tone at that IIP3.
    def referred(level):
        margin = figures[f"iip3_high_dbm_{level}"] - figures[f"p_in_dbm_{level}"]
        return figures[f"tone_dbv_{level}"] - 2 * margin

    return {
        "p_in": [figures[f"p_in_dbm_{level}"] for level in levels],
        "tone": [figures[f"tone_dbv_{level}"] for level in levels],
        "im3_low": [figures[f"im3_low_dbv_{level}"] for level in levels],
        "im3_high": [referred(level) for level in levels],
        "p0": figures[f"p_in_dbm_{ANCHOR}"],
        "tone0": figures[f"tone_dbv_{ANCHOR}"],
        "iip3": {"low": figures[f"iip3_low_dbm_{ANCHOR}"], "high": figures[f"iip3_high_dbm_{ANCHOR}"]},
    }


def read_gains():
    # Take the corners from the row table of the step run
    path = STEP / "values.csv"
    print(f"plots: reading {path.relative_to(ROOT)}")
    if not path.is_file():
        fail(f"{path}: no such file, run make curves first")
    with path.open(newline="") as file:
        where = {row["where"].split()[0] for row in csv.DictReader(file) if row.get("where")}
    missing = [corner for corner in CORNERS if corner not in where]
    if missing:
        fail(f"{path}: no step run at {', '.join(missing)}")

    # Take both gains from each run's own figures
    # values.csv holds only the gain_step row, so gain_high_db and
    # gain_low_db are read from the post script's log.
    gains = {"high": [], "low": []}
    for corner in CORNERS:
        path = STEP / "step" / corner / "post.log"
        figures = read_figures(path)
        need(figures, ["gain_high_db", "gain_low_db"], path)
        gains["high"].append(figures["gain_high_db"])
        gains["low"].append(figures["gain_low_db"])
    return gains


def draw_sweep(sweep):
    p0 = sweep["p0"]
    tone0 = sweep["tone0"]
    iip3 = sweep["iip3"]
    left = min(sweep["p_in"]) - 2
    right = max(max(iip3.values()), IIP3_MIN_DBM) + 4
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)

    # Extrapolate 1:1 and 3:1 from the anchor level
    axes.plot([left, right], [tone0 + left - p0, tone0 + right - p0], color="tab:blue", linestyle=":",
              linewidth=1, label=f"1:1 and 3:1 from {p0:.0f} dBm")
    for product, color in (("low", "tab:red"), ("high", "tab:orange")):
        meet = iip3[product]
        out = tone0 + meet - p0
        axes.plot([left, right], [out + 3 * (left - meet), out + 3 * (right - meet)], color=color,
                  linestyle=":", linewidth=1)
        axes.plot(meet, out, marker="o", markerfacecolor="none", color=color)
    axes.annotate("IIP3", (max(iip3.values()), tone0 + max(iip3.values()) - p0), xytext=(6, -14),
                  textcoords="offset points", fontsize=8)

    # Measured levels
    axes.plot(sweep["p_in"], sweep["tone"], marker="o", color="tab:blue", label="wanted tone (10 MHz)")
    axes.plot(sweep["p_in"], sweep["im3_low"], marker="s", color="tab:red",
              label=f"lower IM3 (2.39 GHz), IIP3 {iip3['low']:.1f} dBm")
    axes.plot(sweep["p_in"], sweep["im3_high"], marker="^", color="tab:orange",
              label=f"upper IM3 (2.45 GHz, referred to 10 MHz), IIP3 {iip3['high']:.1f} dBm")
    axes.axvline(IIP3_MIN_DBM, color="black", linestyle="--", linewidth=1,
                 label=f"IIP3 limit {IIP3_MIN_DBM} dBm")

    axes.set_xlim(left, right)
    axes.set_ylim(min(sweep["im3_low"] + sweep["im3_high"]) - 10, tone0 + right - p0 + 5)
    axes.set_xlabel("input power per tone (dBm available from 100 ohm)")
    axes.set_ylabel("output, I + jQ (dBV)")
    axes.set_title("Two-tone, high range (make curves, extracted core, tt)", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(SWEEP_PNG, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"plots: wrote {SWEEP_PNG.relative_to(ROOT)}")


def draw_gains(gains):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    width = 0.38
    places = range(len(CORNERS))

    # Bars of both ranges at each corner
    for offset, range_name, color, label in ((-width / 2, "high", "tab:blue", "high range (N = 4)"),
                                             (width / 2, "low", "tab:green", "low range (N = 1)")):
        bars = axes.bar([place + offset for place in places], gains[range_name], width, color=color,
                        label=label)
        axes.bar_label(bars, fmt="%.1f", fontsize=8, padding=2)
    axes.axhline(GAIN_MIN_DB, color="black", linestyle="--", linewidth=1,
                 label=f"high-range limit {GAIN_MIN_DB} dB")

    axes.set_xticks(list(places), CORNERS)
    axes.set_ylim(0, max(gains["high"] + [GAIN_MIN_DB]) + 7)
    axes.set_ylabel("gain, RF pins to differential I (dB)")
    axes.set_title("Conversion gain (make curves, extracted core, step bench)", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(GAIN_PNG, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"plots: wrote {GAIN_PNG.relative_to(ROOT)}")


def main():
    # Read every input before writing either plot
    sweep = read_sweep()
    gains = read_gains()

    draw_sweep(sweep)
    draw_gains(gains)
    return 0


if __name__ == "__main__":
    sys.exit(main())
