# ==============================================================================
# test_ring_noise.py     bias-line FM noise arithmetic
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from leajit import ring_noise  # noqa: E402

# three lines, the third mirrored into the first by half its step
WEIGHTS = np.array([-600e6, 750e6, -1000e6])
STEPS = np.array([[0.010, 0.0003, 0.0],
                  [0.0, 0.012, 0.0],
                  [0.004, 0.0, 0.008]])


# ---- known answers ---------------------------------------------------------------

def test_sensitivities_undo_the_mirrored_steps():
    shifts = STEPS @ WEIGHTS
    assert ring_noise.sensitivities(shifts, STEPS) == pytest.approx(WEIGHTS, rel=1e-9)


def test_sensitivities_are_not_plain_ratios():
    # dividing each shift by its own step would read the first line 20% off
    shifts = STEPS @ WEIGHTS
    naive = shifts / np.diag(STEPS)
    assert abs(naive[2] / WEIGHTS[2] - 1) > 0.1
    assert ring_noise.sensitivities(shifts, STEPS)[2] == pytest.approx(WEIGHTS[2], rel=1e-9)


def test_sensitivities_follow_the_order_of_the_injections():
    order = [2, 0, 1]
    shifts = STEPS @ WEIGHTS
    found = ring_noise.sensitivities(shifts[order], STEPS[order])
    assert found == pytest.approx(WEIGHTS, rel=1e-9)


def test_phase_noise_of_a_known_density():
    # S_f = 126.2 Hz^2/Hz at 1 MHz is -102 dBc/Hz
    assert ring_noise.fm_to_dbc(math.sqrt(126.2), 1e6) == pytest.approx(-102.0, abs=0.01)
    assert ring_noise.fm_to_dbc(1.0, 1e6) == pytest.approx(-123.01, abs=0.01)


def test_phase_noise_scales_with_density_and_offset():
    base = ring_noise.fm_to_dbc(10.0, 1e6)
    assert ring_noise.fm_to_dbc(20.0, 1e6) - base == pytest.approx(6.02, abs=0.01)
    assert ring_noise.fm_to_dbc(10.0, 2e6) - base == pytest.approx(-6.02, abs=0.01)


def test_linearity_of_a_parabola():
    volts = np.linspace(0.55, 1.15, 61)
    values = volts + 0.25 * (volts - 0.85) ** 2
    # slope 1 + 0.5 (V - 0.85), so 10% at +-0.2 V
    assert ring_noise.linearity(volts, values, 0.85, 0.2) == pytest.approx(0.10, rel=0.02)


def test_linearity_of_a_straight_line_is_zero():
    volts = np.linspace(0.6, 1.1, 26)
    assert ring_noise.linearity(volts, 3 * volts - 1, 0.85, 0.2) == pytest.approx(0.0, abs=1e-9)


def test_linearity_picks_the_worse_side_in_both_orders():
    volts = np.linspace(0.55, 1.15, 61)
    # the slope falls 12% at one end and rises 4% at the other
    slope = np.where(volts < 0.85, 1 + 0.6 * (volts - 0.85), 1 + 0.2 * (volts - 0.85))
    low_worse = np.concatenate([[0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(volts))])
    mirrored = -low_worse[::-1]
    assert ring_noise.linearity(volts, low_worse, 0.85, 0.2) == pytest.approx(0.12, rel=0.05)
    assert ring_noise.linearity(volts, mirrored, 0.85, 0.2) == pytest.approx(0.12, rel=0.05)


# ---- garbled input ---------------------------------------------------------------

def test_injections_that_do_not_tell_the_lines_apart_fail():
    steps = np.array([[0.01, 0.01, 0.0], [0.01, 0.01, 0.0], [0.0, 0.0, 0.01]])
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.sensitivities([1e6, 1e6, 1e6], steps)


@pytest.mark.parametrize("shifts, steps", [
    ([1e6, 2e6], STEPS),
    ([1e6, float("nan"), 3e6], STEPS),
    (["one", 2e6, 3e6], STEPS),
    ([1e6, 2e6, 3e6], STEPS[:2]),
    ([], []),
])
def test_garbled_sensitivity_tables_fail(shifts, steps):
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.sensitivities(shifts, steps)


@pytest.mark.parametrize("spectrum, offset", [(0.0, 1e6), (-3.0, 1e6), (float("nan"), 1e6), (5.0, 0.0)])
def test_garbled_noise_figures_fail(spectrum, offset):
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.fm_to_dbc(spectrum, offset)


def test_garbled_sweeps_fail():
    volts = np.linspace(0.6, 1.1, 26)
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.linearity(volts, volts, 0.85, 0.3)
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.linearity(volts[::-1], volts, 0.85, 0.2)
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.linearity(volts, np.full_like(volts, 0.5), 0.85, 0.2)
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.linearity(volts, volts[:-1], 0.85, 0.2)
