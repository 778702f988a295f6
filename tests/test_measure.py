# Measurement script tests

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
TONE_DECK = ROOT / "tests" / "cases" / "tone.sp"
TWOTONE_DECK = ROOT / "tests" / "cases" / "twotone.sp"
EDGE_DECK = ROOT / "tests" / "cases" / "edge.sp"
SETTLE_DECK = ROOT / "tests" / "cases" / "hi_settle.sp"

# Differential RF amplitude of the tone deck (rf_amp_p + rf_amp_n)
RF_AMP = 0.04

# Two-tone deck: output pole, and tones ahead of it
POLE = 40e6
TONE_OUT = 0.2

FIGURE_LINE = re.compile(r"^\w+ = \S+$")


def make_raw(folder, name, drop=(), deck=TONE_DECK, **params):
    """Run a known-signal deck with some .param values changed."""
    text = deck.read_text()
    for key, value in params.items():
        text, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value:.12g}", text, flags=re.M)
        assert count == 1, f"no .param {key} in {deck.name}"
    for vector in drop:
        text, count = re.subn(rf"^(write .*) {vector}\b", r"\1", text, flags=re.M)
        assert count == 1, f"no vector {vector} on the write line"

    # Every run writes out.raw, which is renamed before the next run
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"ngspice {deck.name}", params, f"drop={list(drop)}" if drop else "")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    raw = folder / "out.raw"
    assert result.returncode == 0 and raw.exists(), result.stdout + result.stderr
    return raw.rename(folder / f"{name}.raw")


def measure(*args, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                            text=True, timeout=120, env=env)
    print("measure.py", *args, f"-> exit {result.returncode}")
    print(result.stderr, end="")
    return result


def figures(*args, env=None):
    result = measure(*args, env=env)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines), result.stdout
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values[name] = float(value)
    print(values)
    return values


def assert_fails(*args, env=None, code=1, culprit=None):
    """Expect no figures, and a message that names the culprit file (by
    default the first one given)."""
    result = measure(*args, env=env)
    assert result.returncode == code
    assert result.stdout == ""
    assert result.stderr.strip()
    if code == 1:
        culprit = culprit or args[1]
        assert result.stderr.splitlines()[-1].startswith(f"measure: {culprit}: "), result.stderr
    return result.stderr.splitlines()[-1]


def amp(gain_db):
    return RF_AMP * 10 ** (gain_db / 20)


def source_amp(p_dbm):
    """Open-circuit differential amplitude of a 100 ohm source."""
    return math.sqrt(800 * 1e-3 * 10 ** (p_dbm / 10))


def pole_gain(freq):
    return 1 / math.sqrt(1 + (freq / POLE) ** 2)


def twotone_params(p_in, iip3_low, iip3_high):
    """Deck values for tones of p_in dBm each and products of the given IIP3,
    with TONE_OUT ahead of the pole at -40 dBm and a slope of 3."""
    tone = TONE_OUT * 10 ** ((p_in + 40) / 20)
    return dict(src_amp1=source_amp(p_in), src_amp2=source_amp(p_in), tone1=tone, tone2=tone,
                im3_low=tone / 10 ** ((iip3_low - p_in) / 10),
                im3_high=tone / 10 ** ((iip3_high - p_in) / 10), pole=POLE)


def make_twotone(folder, name, **params):
    return make_raw(folder, name, deck=TWOTONE_DECK, **params)


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return make_raw(tmp_path_factory.mktemp("good"), "good")


# Gain and image rejection

def test_gain_of_known_tone(good):
    values = figures("tone", good)
    assert set(values) == {"gain_db", "gain_q_db", "irr_db", "iq_gain_db", "iq_phase_deg",
                           "offset_i_mv", "offset_q_mv", "power_mw", "out_dc_v",
                           "min_gm_drain_v", "min_finger_vsd_v", "switch_margin_v",
                           "input_loss_db", "lo2_overdrive_p_v", "lo2_overdrive_n_v",
                           "lo2_overdrive_v", "lo2_overlap_th_ps", "ripple_960_mv"}
    assert values["gain_db"] == pytest.approx(20 * math.log10(7.0), abs=0.05)
    assert values["gain_q_db"] == pytest.approx(20 * math.log10(7.0), abs=0.05)
    assert values["irr_db"] > 40
    assert values["iq_phase_deg"] == pytest.approx(0.0, abs=0.05)


# An exactly reversed pair has no wanted tone at all and fails the floor, so
# the image side is read with Q leading by 88 and 92 degrees.
@pytest.mark.parametrize("lead, error", [(88, -178.0), (92, 178.0)])
def test_reversed_pair_is_image(tmp_path, lead, error):
    values = figures("tone", make_raw(tmp_path, f"lead{lead}", q_phase=lead))
    assert abs(abs(values["iq_phase_deg"]) - 180) < 5
    assert values["iq_phase_deg"] == pytest.approx(error, abs=0.05)
    assert values["irr_db"] < 0


def test_exactly_reversed_pair_fails(tmp_path):
    assert_fails("tone", make_raw(tmp_path, "lead90", q_phase=90))


# I/Q phase and gain

@pytest.mark.parametrize("lag, error", [(88, -2.0), (92, 2.0)])
def test_phase_error(tmp_path, lag, error):
    values = figures("tone", make_raw(tmp_path, f"lag{lag}", i_phase=30, q_phase=30 - lag))
    assert values["iq_phase_deg"] == pytest.approx(error, abs=0.05)


@pytest.mark.parametrize("i_db, q_db, mismatch", [(16.9, 16.6, 0.3), (16.6, 16.9, -0.3)])
def test_iq_gain(tmp_path, i_db, q_db, mismatch):
    values = figures("tone", make_raw(tmp_path, "mismatch", i_amp=amp(i_db), q_amp=amp(q_db)))
    assert values["iq_gain_db"] == pytest.approx(mismatch, abs=0.02)


# DC figures

def test_offsets_power_and_common_mode(tmp_path):
    raw = make_raw(tmp_path, "dc", i_offset=3e-3, q_offset=-5e-3, supply=1.3, current=4.5e-3,
                   i_cm=0.55, q_cm=0.75)
    values = figures("tone", raw)
    assert values["offset_i_mv"] == pytest.approx(3.0, abs=0.05)
    assert values["offset_q_mv"] == pytest.approx(-5.0, abs=0.05)
    assert values["power_mw"] == pytest.approx(1.3 * 4.5, rel=1e-4)
    assert values["out_dc_v"] == pytest.approx(0.65, abs=1e-4)


# The least value sits on a different vector in each case.
@pytest.mark.parametrize("drains, fingers", [
    ((0.45, 0.6), (0.5, 0.3)),
    ((0.6, 0.45), (0.3, 0.5)),
    ((0.6, 0.45), (0.5, 0.3)),
    ((0.45, 0.6), (0.3, 0.5)),
])
def test_headroom_minima(tmp_path, drains, fingers):
    raw = make_raw(tmp_path, "minima", gd_p_dc=drains[0], gd_n_dc=drains[1],
                   f_p_dc=fingers[0], f_n_dc=fingers[1])
    values = figures("tone", raw)
    assert values["min_gm_drain_v"] == pytest.approx(min(drains) - 0.1, abs=1e-3)
    assert values["min_finger_vsd_v"] == pytest.approx(1.2 - max(fingers) - 0.05, abs=1e-3)


# Input loss

# The source and the pins have unequal halves, and the second case has gain.
@pytest.mark.parametrize("source, loss", [((0.04, 0.02), 20 * math.log10(1.5)),
                                          ((0.02, 0.012), 20 * math.log10(0.8))])
def test_input_loss(tmp_path, source, loss):
    raw = make_raw(tmp_path, "loss", src_amp_p=source[0], src_amp_n=source[1])
    assert figures("tone", raw)["input_loss_db"] == pytest.approx(loss, abs=0.01)


# LO2 switch margin

# Each gate of the deck is low for 5 ns of a 20 ns period, lo2ip from 80 ns,
# then lo2qn, lo2in and lo2qp, each with its own low level. The outputs sit at
# unequal levels (bbip 0.52, bbin 0.48, bbqp 0.47, bbqn 0.53 V), so without a
# bump the least margin is 0.43 + 0.02 - 0.52 = -0.07 V (lo2ip on, bbip).
MARGIN_BASE = dict(i_amp=2e-3, q_amp=2e-3, i_cm=0.5, i_offset=0.04, q_cm=0.5, q_offset=-0.06,
                   lo2_ip_low=0.02, lo2_qn_low=0.04, lo2_in_low=0.06, lo2_qp_low=0.08, vth=0.43)


# A 0.3 V bump sets the least margin on one switch, and a 1 V bump on an
# output whose switches are off must not count, though one of their gates
# dips to 0.5 V at that instant.
@pytest.mark.parametrize("name, params, margin", [
    # fp through lo2qp to bbqp, with a trap on bbin while lo2qn is on
    ("fp_qp", dict(bump_qp=0.3, bump_qp_at=96e-9, bump_in=1.0, bump_in_at=86e-9,
                   dip_in=-0.7, dip_in_at=85.5e-9), 0.43 + 0.08 - 0.77),
    # fn through lo2ip to bbin, with a trap on bbqp while lo2in is on
    ("fn_ip", dict(bump_in=0.3, bump_in_at=81e-9, bump_qp=1.0, bump_qp_at=91e-9,
                   dip_qp=-0.7, dip_qp_at=90.5e-9), 0.43 + 0.02 - 0.78),
    ("no_bump", {}, 0.43 + 0.02 - 0.52),
])
def test_switch_margin(tmp_path, name, params, margin):
    values = figures("tone", make_raw(tmp_path, name, **MARGIN_BASE, **params))
    assert values["switch_margin_v"] == pytest.approx(margin, abs=2e-3)


def test_switch_margin_threshold(tmp_path):
    raw = make_raw(tmp_path, "vth", **dict(MARGIN_BASE, vth=-0.33))
    assert figures("tone", raw)["switch_margin_v"] == pytest.approx(0.33 + 0.02 - 0.52, abs=2e-3)


# LO2 handover

# The fingers hold still in the window and every gate swings from 1.2 V to
# 0 V with 100 ps edges. Where the phases overlap by o at 0.6 V, the
# outgoing and incoming gates cross at 0.6 (1 - o / 100 ps) V, and a finger
# at f with a 0.43 V threshold has its switches past threshold while their
# gate is under f - 0.43 V.
HANDOVER_BASE = dict(f_swing=0, vth=0.43, lo2_edge=0.1e-9)


def best_gate_peak(overlap):
    return 0.6 * (1 - overlap / 0.1e-9)


def overlap_at_threshold(overlap, finger):
    """Signed time both switches spend past threshold, in ps."""
    return (overlap - 0.1e-9 * (1 - 2 * (finger - 0.43) / 1.2)) * 1e12


# Overlaps of 50 ps and a gap of 50 ps at 0.6 V, and one of 300 ps that
# holds every gate at 0 V through the handover, each with the fingers in
# both orders
@pytest.mark.parametrize("overlap", [50e-12, -50e-12, 300e-12])
@pytest.mark.parametrize("fingers", [(0.9, 0.8), (0.8, 0.9)])
def test_lo2_handover(tmp_path, overlap, fingers):
    raw = make_raw(tmp_path, "handover", **HANDOVER_BASE, lo2_overlap=overlap,
                   f_p_dc=fingers[0], f_n_dc=fingers[1])
    values = figures("tone", raw)
    peak = max(best_gate_peak(overlap), 0)
    assert values["lo2_overdrive_p_v"] == pytest.approx(fingers[0] - peak - 0.43, abs=2e-3)
    assert values["lo2_overdrive_n_v"] == pytest.approx(fingers[1] - peak - 0.43, abs=2e-3)
    assert values["lo2_overdrive_v"] == pytest.approx(min(fingers) - peak - 0.43, abs=2e-3)
    expected = overlap_at_threshold(overlap, min(fingers))
    assert values["lo2_overlap_th_ps"] == pytest.approx(expected, abs=0.2)


# lo2in falls and rises 20 ps late, early or not at all: the least overlap
# is 20 ps short of the others in either direction.
@pytest.mark.parametrize("late", [20e-12, -20e-12])
def test_lo2_late_phase(tmp_path, late):
    raw = make_raw(tmp_path, "late", **HANDOVER_BASE, lo2_overlap=50e-12, lo2_in_late=late,
                   f_p_dc=0.9, f_n_dc=0.9)
    values = figures("tone", raw)
    assert values["lo2_overlap_th_ps"] == pytest.approx(
        overlap_at_threshold(30e-12, 0.9), abs=0.2)
    assert values["lo2_overdrive_v"] == pytest.approx(0.9 - best_gate_peak(30e-12) - 0.43,
                                                      abs=2e-3)


# Each phase has its own low level, and the highest one sets the overdrive
def test_lo2_overdrive_low_levels(tmp_path):
    raw = make_raw(tmp_path, "levels", **HANDOVER_BASE, lo2_overlap=300e-12, f_p_dc=0.9,
                   f_n_dc=0.85, lo2_ip_low=0.02, lo2_qn_low=0.07, lo2_in_low=0.04,
                   lo2_qp_low=0.03)
    values = figures("tone", raw)
    assert values["lo2_overdrive_p_v"] == pytest.approx(0.9 - 0.07 - 0.43, abs=2e-3)
    assert values["lo2_overdrive_n_v"] == pytest.approx(0.85 - 0.07 - 0.43, abs=2e-3)


def test_lo2_missing_phase(tmp_path):
    raw = make_raw(tmp_path, "no_in", **HANDOVER_BASE, lo2_in_low=1.2)
    assert "out of order" in assert_fails("tone", raw)
    assert_fails("tone", make_raw(tmp_path, "no_qn", drop=["lo2_qn"]))


# Output ripple

# The I and Q pairs carry the ripple in antiphase, as the mixer does, so the
# mean of the four outputs holds none of it. A differential 960 MHz term and
# a 480 MHz common mode must not count.
@pytest.mark.parametrize("ripple_i, ripple_q", [(0.010, 0.004), (0.004, 0.010)])
def test_ripple(tmp_path, ripple_i, ripple_q):
    raw = make_raw(tmp_path, "ripple", ripple_i=ripple_i, ripple_q=ripple_q,
                   ripple_i_diff=0.02, ripple_480=0.05)
    assert figures("tone", raw)["ripple_960_mv"] == pytest.approx(10.0, abs=0.01)


def test_ripple_in_phase(tmp_path):
    raw = make_raw(tmp_path, "ripple", ripple_i=0.006, ripple_q=0.006, ripple_q_phase=0)
    values = figures("tone", raw)
    assert values["ripple_960_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures("tone", make_raw(tmp_path, "no_ripple"))["ripple_960_mv"] < 0.01


# Channel edges

def make_edge(folder, name, **params):
    return make_raw(folder, name, deck=EDGE_DECK, **params)


# A Q lag of 88 degrees puts the image cot(1 degree) under the wanted tone,
# and a lead of 88 degrees puts it above. The second plan has its own LOs and
# a 10 MHz baseband.
EDGE_PLANS = [dict(f_rf=2.415e9, f_lo1=1.92e9, f_lo2=480e6),
              dict(f_rf=2.49e9, f_lo1=1.98e9, f_lo2=500e6)]


@pytest.mark.parametrize("plan", EDGE_PLANS)
@pytest.mark.parametrize("q_phase, irr", [(-88, 1), (88, -1)])
def test_edge(tmp_path, plan, q_phase, irr):
    raw = make_edge(tmp_path, "edge", **plan, i_amp=0.2, q_amp=0.1, rf_amp=0.02,
                    q_phase=q_phase)
    values = figures("edge", raw)
    assert set(values) == {"f_rf_mhz", "gain_db", "gain_q_db", "irr_db"}
    assert values["f_rf_mhz"] == pytest.approx(plan["f_rf"] / 1e6, abs=1e-3)
    assert values["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert values["gain_q_db"] == pytest.approx(20 * math.log10(5), abs=0.02)

    # Image rejection of a gain ratio g and a phase error of 2 degrees
    wanted = abs(1 + 0.5 * complex(math.cos(math.radians(2)), math.sin(math.radians(2))))
    image = abs(1 - 0.5 * complex(math.cos(math.radians(2)), math.sin(math.radians(2))))
    assert values["irr_db"] == pytest.approx(irr * 20 * math.log10(wanted / image), abs=0.02)


def test_edge_quadrature(tmp_path):
    raw = make_edge(tmp_path, "edge", q_phase=-88)
    expected = 20 * math.log10(1 / math.tan(math.radians(1)))
    assert figures("edge", raw)["irr_db"] == pytest.approx(expected, abs=0.05)


# The window must hold whole periods of every tone: 150 ns holds 2.25 of
# the 15 MHz baseband, and 200 ns holds 96.5 of an LO2 at 482.5 MHz.
@pytest.mark.parametrize("name, params", [
    ("window", dict(window=150e-9)),
    ("lo2", dict(f_lo2=482.5e6)),
])
def test_edge_partial_periods(tmp_path, name, params):
    message = assert_fails("edge", make_edge(tmp_path, name, **params))
    assert "periods of" in message


def test_edge_broken_runs(tmp_path):
    assert "shorter than" in assert_fails("edge", make_edge(tmp_path, "short", tstop=150e-9))
    assert_fails("edge", make_edge(tmp_path, "no_lo2", drop=["f_lo2"]))
    assert_fails("edge", make_edge(tmp_path, "no_window", drop=["window"]))
    assert "floor" in assert_fails("edge", make_edge(tmp_path, "silent", i_amp=0, q_amp=0))


# Gain step

@pytest.fixture(scope="module")
def step_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step")
    high = make_raw(folder, "step_high", i_amp=amp(17.0), q_amp=amp(17.0))
    low = make_raw(folder, "step_low", i_amp=amp(5.0), q_amp=amp(5.0))
    return high, low


def test_step(step_pair):
    high, low = step_pair
    values = figures("step", high, low)
    assert values["gain_high_db"] == pytest.approx(17.0, abs=0.05)
    assert values["gain_low_db"] == pytest.approx(5.0, abs=0.05)
    assert values["step_db"] == pytest.approx(12.0, abs=0.05)
    assert figures("step", low, high)["step_db"] == pytest.approx(-12.0, abs=0.05)


# Range flip

def make_settle(folder, name, drop=(), **params):
    return make_raw(folder, name, drop=drop, deck=SETTLE_DECK, **params)


def settle_time(before, after, tau):
    """Time after the flip until an exponential from before to after stays
    within 0.1 dB of after."""
    edge = 10 ** (0.1 / 20) - 1 if before > after else 1 - 10 ** (-0.1 / 20)
    return tau * math.log(abs(before - after) / after / edge)


# The amplitude is fitted over 20 ns windows, so the figure may read up to
# half a window late, never early.
@pytest.mark.parametrize("before, after, tau", [(0.2, 0.05, 5e-9), (0.05, 0.2, 5e-9),
                                                (0.2, 0.05, 10e-9)])
def test_hi_settle(tmp_path, before, after, tau):
    rises = int(after > before)
    raw = make_settle(tmp_path, "flip", amp_before=before, amp_after=after, tau=tau, rises=rises)
    values = figures("hi_settle", raw)
    expected = settle_time(before, after, tau) * 1e9
    assert expected <= values["hi_settle_ns"] <= expected + 10
    assert values["hi_rises"] == rises
    assert values["hi_change_db"] == pytest.approx(20 * math.log10(after / before), abs=0.02)


# 120 fC and 60 fC a period at 1.2 V, drawn by a CMOS driver at 1.92 GHz and
# 480 MHz; the charge given back does not count
def test_lo_drive(tmp_path):
    values = figures("hi_settle", make_settle(tmp_path, "drive"))
    assert values["lo1_cap_ff"] == pytest.approx(100, rel=0.01)
    assert values["lo2_cap_ff"] == pytest.approx(50, rel=0.01)
    assert values["lo1_drive_uw"] == pytest.approx(120e-15 * 1.2 * 1.92e9 * 1e6, rel=0.01)
    assert values["lo2_drive_uw"] == pytest.approx(60e-15 * 1.2 * 0.48e9 * 1e6, rel=0.01)


# A DC offset of 2 mV on I, decaying with 40 ns, would hold the plain
# envelope of I + jQ 0.1 dB off for about 50 ns. Fitted with a constant, it
# moves the figure by a few ns. LO2 ripple must leave it alone.
def test_hi_settle_offset_and_ripple(tmp_path):
    clean = figures("hi_settle", make_settle(tmp_path, "clean"))["hi_settle_ns"]
    offset = figures("hi_settle", make_settle(tmp_path, "offset", dc_step=2e-3))["hi_settle_ns"]
    ripple = figures("hi_settle", make_settle(tmp_path, "ripple", ripple=20e-3))["hi_settle_ns"]
    assert offset == pytest.approx(clean, abs=3)
    assert ripple == pytest.approx(clean, abs=1)


def test_hi_settle_broken_runs(tmp_path):
    slow = make_settle(tmp_path, "slow", tau=30e-9)
    assert "is not within 0.1 dB" in assert_fails("hi_settle", slow)
    twice = make_settle(tmp_path, "twice", second_flip=200e-9)
    assert "flips 2 times" in assert_fails("hi_settle", twice)
    never = make_settle(tmp_path, "never", flip=400e-9)
    assert "flips 0 times" in assert_fails("hi_settle", never)
    missing = make_settle(tmp_path, "missing", drop=["i_lo2qn"])
    assert "missing vector i_lo2qn" in assert_fails("hi_settle", missing)
    data = make_settle(tmp_path, "whole").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) // 2])
    assert_fails("hi_settle", cut)


# Start-up against the operating point

# The second run has 0.5 dB more I gain and its outputs sit 10 mV higher on
# the I side, so the mean of the four outputs moves 5 mV.
@pytest.mark.parametrize("order, sign", [("op first", 1), ("ramp first", -1)])
def test_startup_shift(tmp_path, order, sign):
    settled = make_raw(tmp_path, "settled")
    shifted = make_raw(tmp_path, "shifted", i_amp=0.28 * 10 ** (0.5 / 20), i_cm=0.61)
    pair = (settled, shifted) if sign > 0 else (shifted, settled)
    values = figures("startup", *pair)
    assert values["gain_shift_db"] == pytest.approx(0.5 * sign, abs=0.01)
    assert values["out_dc_shift_mv"] == pytest.approx(5.0 * sign, abs=0.05)
    assert values["gain_op_db"] == pytest.approx(20 * math.log10(7.0) + (0.5 if sign < 0 else 0), abs=0.05)


def test_startup_missing_run(tmp_path, good):
    missing = tmp_path / "startup_ramp.raw"
    assert_fails("startup", good, missing, culprit=missing)


# Two-tone IIP3

@pytest.fixture(scope="module")
def twotone_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twotone")
    low = make_twotone(folder, "twotone_low", **twotone_params(-45, -10, -4))
    high = make_twotone(folder, "twotone_high", **twotone_params(-40, -10, -4))
    return low, high


# The upper product is read 1.07 dB high unless it is referred through the
# 40 MHz pole, and the second case exchanges the two products.
@pytest.mark.parametrize("iip3_low, iip3_high", [(-10.0, -4.0), (-4.0, -10.0)])
def test_twotone_iip3(tmp_path, iip3_low, iip3_high):
    low = make_twotone(tmp_path, "low", **twotone_params(-45, iip3_low, iip3_high))
    high = make_twotone(tmp_path, "high", **twotone_params(-40, iip3_low, iip3_high))
    values = figures("twotone_slope", low, high)
    for level, p_in in (("low", -45), ("high", -40)):
        params = twotone_params(p_in, iip3_low, iip3_high)
        assert values[f"p_in_dbm_{level}"] == pytest.approx(p_in, abs=0.01)
        assert values[f"iip3_low_dbm_{level}"] == pytest.approx(iip3_low, abs=0.1)
        assert values[f"iip3_high_dbm_{level}"] == pytest.approx(iip3_high, abs=0.1)
        im3_low = 20 * math.log10(params["im3_low"] * pole_gain(10e6))
        im3_high = 20 * math.log10(params["im3_high"] * pole_gain(50e6))
        assert values[f"im3_low_dbv_{level}"] == pytest.approx(im3_low, abs=0.01)
        assert values[f"im3_high_dbv_{level}"] == pytest.approx(im3_high, abs=0.01)
    assert values["slope_low"] == pytest.approx(3.0, abs=0.01)
    assert values["slope_high"] == pytest.approx(3.0, abs=0.01)


# One level, as the two-tone row runs it: the worse product is the row's
# figure, whichever of the two it is
@pytest.mark.parametrize("iip3_low, iip3_high", [(-10.0, -4.0), (-4.0, -10.0)])
def test_twotone_one_level(tmp_path, iip3_low, iip3_high):
    values = figures("twotone", make_twotone(tmp_path, "twotone", **twotone_params(-40, iip3_low, iip3_high)))
    assert values["p_in_dbm"] == pytest.approx(-40, abs=0.01)
    assert values["iip3_low_dbm"] == pytest.approx(iip3_low, abs=0.1)
    assert values["iip3_high_dbm"] == pytest.approx(iip3_high, abs=0.1)
    assert values["iip3_dbm"] == pytest.approx(-10.0, abs=0.1)


# The lower product rises 15 dB and the upper 10 dB over the 5 dB step.
def test_twotone_slope(tmp_path):
    params = twotone_params(-40, -10, -4)
    low = dict(params, src_amp1=source_amp(-45), src_amp2=source_amp(-45),
               tone1=params["tone1"] * 10 ** (-5 / 20), tone2=params["tone2"] * 10 ** (-5 / 20),
               im3_low=params["im3_low"] * 10 ** (-15 / 20),
               im3_high=params["im3_high"] * 10 ** (-10 / 20))
    values = figures("twotone_slope", make_twotone(tmp_path, "low", **low),
                     make_twotone(tmp_path, "high", **params))
    assert values["slope_low"] == pytest.approx(3.0, abs=0.01)
    assert values["slope_high"] == pytest.approx(2.0, abs=0.01)
    assert values["iip3_high_dbm_low"] == pytest.approx(-4 - 2.5, abs=0.1)


# Room under the LO2 switches and over the sinks

# The deck's LO2 gates follow the tone deck's (lo2ip low from 0 ns, then
# lo2qn, lo2in and lo2qp, each 5 ns), each with its own low level. Tones of
# 3 mV move each output by less than 3 mV. One output pair sits high and the
# other low, so the least switch margin and the least output lie on different
# outputs. A rise of the saturation voltage and a dip on bbip come before the
# window and must not count.
HEADROOM_BASE = dict(tone1=3e-3, tone2=3e-3, lo2_ip_low=0.02, lo2_qn_low=0.04, lo2_in_low=0.06,
                     lo2_qp_low=0.08, vth=-0.4, vdsat=0.12, vdsat_early=0.5, dip_early=0.3)


@pytest.mark.parametrize("name, params, margin, least", [
    # bbip 0.55 through lo2ip on fp, least output bbqn 0.43
    ("margin_ip", dict(i_cm=0.5, i_offset=0.1, q_cm=0.45, q_offset=0.04), 0.4 + 0.02 - 0.55, 0.43),
    # bbqn 0.55 through lo2qn on fp, least output bbip 0.43
    ("margin_qn", dict(i_cm=0.45, i_offset=-0.04, q_cm=0.5, q_offset=-0.1), 0.4 + 0.04 - 0.55, 0.43),
])
def test_twotone_headroom(tmp_path, name, params, margin, least):
    raw = make_twotone(tmp_path, name, **HEADROOM_BASE, **params)
    values = figures("twotone", raw)
    assert set(values) == {"p_in_dbm", "iip3_low_dbm", "iip3_high_dbm", "im3_low_dbv",
                           "im3_high_dbv", "iip3_dbm", "switch_margin_v", "min_output_v",
                           "sink_vdsat_v", "sink_margin_v"}
    assert values["switch_margin_v"] == pytest.approx(margin, abs=4e-3)
    assert values["min_output_v"] == pytest.approx(least, abs=4e-3)
    assert values["sink_vdsat_v"] == pytest.approx(0.12, abs=1e-6)
    assert values["sink_margin_v"] == pytest.approx(least - 0.12, abs=4e-3)
    assert values["sink_margin_v"] == pytest.approx(values["min_output_v"] - 0.12, abs=1e-5)


# Only the one-level bench needs the replicas and the LO2 gates, so the slope
# and split benches still read a file without them.
@pytest.mark.parametrize("name, vectors", [
    ("no_vdss", ["vdss_sink"]),
    ("no_vth", ["vth_sw"]),
    ("no_gate", ["lo2_qp"]),
    ("bare", ["lo2_ip", "lo2_qn", "lo2_in", "lo2_qp", "vth_sw", "vdss_sink"]),
])
def test_twotone_missing_vector(tmp_path, twotone_pair, name, vectors):
    raw = make_twotone(tmp_path, name, drop=vectors, **twotone_params(-40, -10, -4))
    message = assert_fails("twotone", raw)
    assert message == f"measure: {raw}: missing vector {', '.join(vectors)}"
    values = figures("twotone_slope", twotone_pair[0], raw)
    assert values["slope_low"] == pytest.approx(3.0, abs=0.01)


# The second tone is left out of the source, the outputs, or both.
@pytest.mark.parametrize("name, params", [
    ("no_tone2", dict(src_amp2=0, tone2=0)),
    ("no_output_tone2", dict(tone2=0)),
    ("no_source_tone2", dict(src_amp2=0)),
])
def test_twotone_without_second_tone(tmp_path, twotone_pair, name, params):
    low, _ = twotone_pair
    high = make_twotone(tmp_path, name, **dict(twotone_params(-40, -10, -4), **params))
    message = assert_fails("twotone_slope", low, high, culprit=high)
    assert "under the 1 mV floor" in message


def test_twotone_same_level(twotone_pair):
    low, high = twotone_pair
    assert "above" in assert_fails("twotone_slope", high, high)
    assert "above" in assert_fails("twotone_slope", high, low, culprit=low)


# Default files from SIGNOFF_DIR

def test_signoff_dir(tmp_path, good, step_pair, twotone_pair):
    shutil.copy(good, tmp_path / "tone.raw")
    for raw in step_pair + twotone_pair:
        shutil.copy(raw, tmp_path / raw.name)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures("tone", env=env) == figures("tone", good)
    assert figures("step", env=env)["step_db"] == pytest.approx(12.0, abs=0.05)
    assert figures("twotone_slope", env=env) == figures("twotone_slope", *twotone_pair)
    shutil.copy(twotone_pair[1], tmp_path / "twotone.raw")
    assert figures("twotone", env=env) == figures("twotone", twotone_pair[1])


def test_usage():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(env=env, code=2)
    assert_fails("noise", env=env, code=2)
    assert_fails("tone", env=env, code=2)
    assert_fails("step", "only_one.raw", env=env, code=2)
    assert_fails("twotone_slope", "only_one.raw", env=env, code=2)
    assert_fails("twotone", "one.raw", "two.raw", env=env, code=2)
    assert_fails("edge", "one.raw", "two.raw", env=env, code=2)


# Checks that cannot run

def test_truncated_file(tmp_path, good, twotone_pair):
    data = good.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) // 2])
    assert_fails("tone", cut)
    assert_fails("step", cut, good)
    assert_fails("twotone_slope", twotone_pair[0], cut, culprit=cut)
    assert_fails("twotone", cut)


def test_missing_file(tmp_path, good, twotone_pair):
    absent = tmp_path / "absent.raw"
    assert_fails("tone", absent)
    assert_fails("step", good, absent, culprit=absent)
    assert_fails("twotone_slope", absent, twotone_pair[1])
    assert_fails("twotone", absent)


# A deck is text without a title line, and an empty file has no title at all.
def test_empty_or_not_raw(tmp_path, good, twotone_pair):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    deck = tmp_path / "deck.raw"
    deck.write_text(TONE_DECK.read_text())
    for path in (empty, deck):
        expected = f"measure: {path}: empty or not a raw file"
        assert assert_fails("tone", path) == expected
        assert assert_fails("step", good, path, culprit=path) == expected
        assert assert_fails("twotone_slope", path, twotone_pair[1]) == expected


def test_missing_vector(tmp_path):
    assert_fails("tone", make_raw(tmp_path, "no_finger", drop=["f_n"]))
    assert_fails("tone", make_raw(tmp_path, "no_threshold", drop=["vth_sw"]))


def test_short_run(tmp_path):
    assert "shorter than" in assert_fails("tone", make_raw(tmp_path, "short", tstop=80e-9))
    short = make_twotone(tmp_path, "twotone_short", tstop=80e-9)
    assert "shorter than" in assert_fails("twotone_slope", short, short)


def test_no_rf(tmp_path):
    message = assert_fails("tone", make_raw(tmp_path, "no_rf", rf_amp_p=0, rf_amp_n=0))
    assert "not a finite number: gain_db, gain_q_db" in message


@pytest.mark.parametrize("level, passes", [(0.5e-3, False), (2e-3, True)])
def test_wanted_floor(tmp_path, level, passes):
    raw = make_raw(tmp_path, "weak", i_amp=level, q_amp=level, q_phase=-89.8)
    if passes:
        assert figures("tone", raw)["irr_db"] > 40
    else:
        assert_fails("tone", raw)


# Listed miss: with Q lagging by exactly 90 degrees the image is exactly zero,
# so irr_db is infinite and the script refuses a run that should pass. The
# case above lags by 89.8 degrees to test the floor itself.
@pytest.mark.xfail(strict=True, reason="an exact quadrature pair reads as an infinite image "
                   "rejection, which the script refuses")
def test_wanted_floor_exact_quadrature(tmp_path):
    raw = make_raw(tmp_path, "exact", i_amp=2e-3, q_amp=2e-3)
    assert figures("tone", raw)["irr_db"] > 40
