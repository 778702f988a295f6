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
DECK = ROOT / "tests" / "cases" / "tone.sp"

# Differential RF amplitude of the deck (rf_amp_p + rf_amp_n)
RF_AMP = 0.04

FIGURE_LINE = re.compile(r"^\w+ = \S+$")


def make_raw(folder, name, drop=(), **params):
    """Run the known-signal deck with some .param values changed."""
    text = DECK.read_text()
    for key, value in params.items():
        text, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value:.12g}", text, flags=re.M)
        assert count == 1, f"no .param {key} in {DECK.name}"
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


def assert_fails(*args, env=None, code=1):
    result = measure(*args, env=env)
    assert result.returncode == code
    assert result.stdout == ""
    assert result.stderr.strip()


def amp(gain_db):
    return RF_AMP * 10 ** (gain_db / 20)


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return make_raw(tmp_path_factory.mktemp("good"), "good")


# Gain and image rejection

def test_gain_of_known_tone(good):
    values = figures("tone", good)
    assert set(values) == {"gain_db", "gain_q_db", "irr_db", "iq_gain_db", "iq_phase_deg",
                           "offset_i_mv", "offset_q_mv", "power_mw", "out_dc_v",
                           "min_gm_drain_v", "min_finger_vsd_v"}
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
    ((0.45, 0.6), (0.5, 0.3, 0.3, 0.3)),
    ((0.6, 0.45), (0.3, 0.3, 0.3, 0.5)),
    ((0.6, 0.45), (0.3, 0.5, 0.3, 0.3)),
    ((0.45, 0.6), (0.3, 0.3, 0.5, 0.3)),
])
def test_headroom_minima(tmp_path, drains, fingers):
    names = ["f_ip_dc", "f_in_dc", "f_qp_dc", "f_qn_dc"]
    raw = make_raw(tmp_path, "minima", gd_p_dc=drains[0], gd_n_dc=drains[1],
                   **dict(zip(names, fingers)))
    values = figures("tone", raw)
    assert values["min_gm_drain_v"] == pytest.approx(min(drains) - 0.1, abs=1e-3)
    assert values["min_finger_vsd_v"] == pytest.approx(1.2 - max(fingers) - 0.05, abs=1e-3)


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


# Default files from SIGNOFF_DIR

def test_signoff_dir(tmp_path, good, step_pair):
    shutil.copy(good, tmp_path / "tone.raw")
    for raw in step_pair:
        shutil.copy(raw, tmp_path / raw.name)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures("tone", env=env) == figures("tone", good)
    assert figures("step", env=env)["step_db"] == pytest.approx(12.0, abs=0.05)


def test_usage():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(env=env, code=2)
    assert_fails("noise", env=env, code=2)
    assert_fails("tone", env=env, code=2)
    assert_fails("step", "only_one.raw", env=env, code=2)


# Checks that cannot run

def test_truncated_file(tmp_path, good):
    data = good.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) // 2])
    assert_fails("tone", cut)
    assert_fails("step", cut, good)


def test_missing_file(tmp_path, good):
    assert_fails("tone", tmp_path / "absent.raw")
    assert_fails("step", good, tmp_path / "absent.raw")


def test_missing_vector(tmp_path):
    assert_fails("tone", make_raw(tmp_path, "no_finger", drop=["f_qn"]))


def test_short_run(tmp_path):
    assert_fails("tone", make_raw(tmp_path, "short", tstop=80e-9))


def test_no_rf(tmp_path):
    assert_fails("tone", make_raw(tmp_path, "no_rf", rf_amp_p=0, rf_amp_n=0))


@pytest.mark.parametrize("level, passes", [(0.5e-3, False), (2e-3, True)])
def test_wanted_floor(tmp_path, level, passes):
    raw = make_raw(tmp_path, "weak", i_amp=level, q_amp=level)
    if passes:
        assert figures("tone", raw)["irr_db"] > 40
    else:
        assert_fails("tone", raw)
