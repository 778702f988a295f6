# Finger merge tests

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"

EXTRACTED = """* core, extracted by Magic
.subckt core a g vdd
X0 a g vdd vdd sg13_lv_pmos ad=0.57p pd=3.38u as=0.76p ps=4.38u w=3u l=0.18u pre_layout=0
X1 vdd g a vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.57p ps=3.38u w=3u l=0.18u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.18u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.18u pre_layout=0
X5 a g vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.18u pre_layout=0
X4 a cb cap_cmim l=39u w=39u
X6 vdd vdd vdd rppd l=20u w=0.5u
X7 a vdd vdd rppd l=20u w=0.5u
Cw0 a g 1.5e-16
.ends
"""


def run(tmp_path, text):
    source = tmp_path / "core.spice"
    target = tmp_path / "merged.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, end="")
    return result, target


def devices(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("XM")]


def test_equal_fingers_merge_in_either_orientation(tmp_path):
    result, target = run(tmp_path, EXTRACTED)
    assert result.returncode == 0
    merged = devices(target)
    assert len(merged) == 2

    # X0 and X1 are one finger shape in both orientations, and X2, an inner
    # finger, has smaller junctions: the three keep the sum of their
    # junctions. X5 is narrower and stays apart.
    group = next(device for device in merged if "m=3" in device)
    assert group[1:6] == ["a", "g", "vdd", "vdd", "sg13_lv_pmos"]
    assert "ad=5.7e-13" in group and "as=6.96667e-13" in group
    assert "pd=3.38e-06" in group and "ps=4.04667e-06" in group
    single = next(device for device in merged if device is not group)
    assert "m=1" in single and "w=2e-06" in single and "as=3.8e-13" in single


def test_dummies_dropped_and_other_lines_kept(tmp_path):
    result, target = run(tmp_path, EXTRACTED)
    text = target.read_text()
    assert "2 tied-off dummies dropped" in result.stdout
    assert "X6 " not in text
    assert "X4 a cb cap_cmim l=39u w=39u" in text and "X7 a vdd vdd rppd l=20u w=0.5u" in text
    assert "Cw0 a g 1.5e-16" in text
    assert text.rstrip().endswith(".ends")


def test_garbled_inputs_fail(tmp_path):
    bad = EXTRACTED.replace("w=3u l=0.18u pre_layout=0\nX2", "w=3u l=0.18u broken\nX2")
    result, _ = run(tmp_path, bad)
    assert result.returncode == 1 and "unparsed parameter" in result.stderr

    result, _ = run(tmp_path, "* nothing here\n")
    assert result.returncode == 1 and "no MOS device" in result.stderr

    result, _ = run(tmp_path, EXTRACTED.replace("X2 a g vdd vdd sg13_lv_pmos", "X2 a g vdd vdd sg13_lv_pmos ng=2"))
    assert result.returncode == 1 and "more than one finger" in result.stderr
