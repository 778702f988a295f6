# Model tests

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import mixer  # noqa: E402

GM = 10e-3
NODE_G = 2e-3
UNITS = 4


def pair(gm3=-0.05):
    return mixer.Pair(gm=GM, gm3=gm3, current=1.2e-3, transfer=1.0, c_in=0.5e-12,
                      noise_source=1e-22, noise_added=1e-22)


def mirror(capacitance=0.0, p2=4e-3, p3=1e-3):
    """A square-law node; with no capacitance its fingers copy the node exactly."""
    freq = np.linspace(0, 3e9, 301)
    admittance = NODE_G + 2j * np.pi * freq * capacitance
    return mixer.Mirror(freq=freq, y_diff=admittance, y_cm=admittance,
                        response=UNITS * NODE_G / admittance,
                        p=(NODE_G, p2, p3), q=(UNITS * NODE_G, UNITS * p2, UNITS * p3),
                        charge=(0.0, 0.0), clip=0.23e-3, noise=1e-21)


def blocks(pair_block=None, mirror_block=None):
    return mixer.Blocks(
        pair=pair_block or pair(), mirror=mirror_block or mirror(),
        switches=mixer.Switches(quad=2 / np.pi, quad_im3=(0j, 0j), lo2=np.sqrt(2) / np.pi,
                                switched=0.0, c_x=0.0, bend=0.0, headroom=0.4),
        load=mixer.Load(resistance=1.1e3, noise=1e-23, sigma=2e-3, current_sigma=1e-6, out_dc=0.45),
        temperature=27.0)


def test_pair_cubic_gives_its_iip3():
    # Take the IIP3 of i = gm v + gm3 v^3 from the textbook, 4/3 |gm / gm3|
    for gm3 in (-0.05, -0.2, 0.1):
        expected = 10 * np.log10(4 / 3 * abs(GM / gm3) / (8 * mixer.R_SOURCE) / 1e-3)
        model = blocks(pair(gm3))
        for upper in (False, True):
            assert mixer.iip3(model, upper=upper) == pytest.approx(expected, abs=0.1)


def test_pins_loss_moves_the_iip3_to_the_source():
    lossy = pair()
    lossy.transfer = 10 ** (-2 / 20)
    assert mixer.iip3(blocks(lossy)) - mixer.iip3(blocks()) == pytest.approx(2.0, abs=1e-6)


def test_mirror_without_roll_off_adds_no_im3():
    kernel = mixer.mirror_im3(mirror(), mixer.F_IF, mixer.F_IF2)
    assert abs(kernel) < 1e-12 * UNITS * NODE_G / NODE_G ** 3


def test_mirror_with_roll_off_adds_im3():
    # Put the pole at 0.74 GHz, as at tt, where f / f_p = 0.66 leaves the
    # kernel about half of N p2^2 / p1^4
    capacitance = NODE_G / (2 * np.pi * 0.74e9)
    kernel = mixer.mirror_im3(mirror(capacitance), mixer.F_IF, mixer.F_IF2)
    scale = UNITS * 4e-3 ** 2 / NODE_G ** 4
    assert 0.2 * scale < abs(kernel) < scale


def test_mirror_im3_follows_the_pair_in_the_sum():
    # A compressive pair and an expansive mirror term must partly cancel
    rolled = mirror(NODE_G / (2 * np.pi * 0.74e9))
    both = mixer.iip3(blocks(pair(-0.05), rolled))
    alone = mixer.iip3(blocks(pair(-0.05), rolled), parts=("mirror",))
    pair_only = mixer.iip3(blocks(pair(-0.05), rolled), parts=("pair",))
    assert both != pytest.approx(alone, abs=0.01)
    assert both != pytest.approx(pair_only, abs=0.01)


def test_missing_block_result_names_it():
    model = blocks()
    model.mirror = None
    with pytest.raises(mixer.ModelError, match="block result missing: mirror"):
        mixer.figures(model)


def test_missing_field_names_it():
    broken = pair()
    broken.gm3 = None
    with pytest.raises(mixer.ModelError, match="pair.gm3"):
        mixer.figures(blocks(broken))


def test_nan_field_names_it():
    broken = mirror()
    broken.clip = float("nan")
    with pytest.raises(mixer.ModelError, match="mirror.clip"):
        mixer.figures(blocks(mirror_block=broken))


def test_ideal_gain_formula():
    # Take Gm (2/pi) N (sqrt(2)/pi) over the load with no switched capacitance
    model = blocks()
    admittance = abs(1 / 1.1e3 + 1 / mixer.R_BENCH + 2j * np.pi * mixer.F_BB * mixer.C_BENCH)
    expected = GM * 2 / np.pi * UNITS * np.sqrt(2) / np.pi / admittance
    assert mixer.gain(model) == pytest.approx(expected, rel=1e-3)


def test_switched_capacitance_is_one_plus_j():
    model = blocks()
    model.switches.switched = 100e-15
    plain = mixer.output_admittance(blocks(), mixer.F_BB)
    added = mixer.output_admittance(model, mixer.F_BB) - plain
    assert added == pytest.approx(2 * mixer.F_LO2 * 100e-15 * (1 + 1j), rel=1e-9)


# A load that takes 1 uA more at the output DC moves it by 1 uA over
# 1/1.1k + 1/10k, and I is the difference of two such outputs.
@pytest.mark.parametrize("current_sigma, offset_mv", [(1e-6, 1.4015), (2e-6, 2.8029)])
def test_offset_from_load_current(current_sigma, offset_mv):
    model = blocks()
    model.load.current_sigma = current_sigma
    assert mixer.mismatch(model)["offset_sigma_mv"] == pytest.approx(offset_mv, abs=1e-3)
