# ==============================================================================
# test_spur.py           reference spurs from control-voltage ripple
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from leajit import spur  # noqa: E402

F_REF   = 50e6
F_VCO   = 800e6
KAPPA   = 0.45
KAPPA_P = 0.009
CYCLES  = 32


def grid(cycles=CYCLES + 4, seed=3, mean_step=25e-12):
    """A non-uniform time grid, as ngspice's step control leaves it."""
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.2, 1.8, int(cycles / F_REF / mean_step))
    return 10e-9 + np.cumsum(steps)


def amplitude_for(dbc, kappa, offset):
    """Peak control amplitude that gives a first sideband of dbc at offset."""
    beta = 2 * 10 ** (dbc / 20)
    return beta * offset / (F_VCO * kappa)


def tone(time, volts, halves, phase=0.0):
    return volts * np.cos(math.pi * halves * F_REF * time + phase)


# ---- known answers ---------------------------------------------------------------

def test_sine_on_vctrl_gives_its_spur():
    time = grid()
    vctrl = 0.9 + tone(time, amplitude_for(-40, KAPPA, F_REF), 2, 0.7)
    vprop = np.full_like(time, 0.85)
    found = spur.spurs(time, vctrl, vprop, F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)
    assert found["ref_spur_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert found["tones"][2] == pytest.approx(-40.0, abs=0.1)
    assert found["half_rate_spur_dbc"] < -100


def test_amplitude_and_phase_of_a_tone():
    time = grid()
    amplitudes, drift, swing = spur.tones(time, 0.5 + tone(time, 1e-3, 2, 0.7), F_REF, CYCLES)
    assert abs(amplitudes[2]) == pytest.approx(1e-3, rel=1e-3)
    assert np.angle(amplitudes[2]) == pytest.approx(0.7, abs=1e-3)
    assert abs(drift) < 1e-3
    assert swing == pytest.approx(2e-3, rel=1e-2)


def test_sine_on_vprop_uses_kappa_p():
    time = grid()
    vprop = 0.85 + tone(time, amplitude_for(-45, KAPPA_P, 2 * F_REF), 4)
    found = spur.spurs(time, np.full_like(time, 0.9), vprop, F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)
    assert found["tones"][4] == pytest.approx(-45.0, abs=0.1)


def test_half_rate_tone_is_reported_apart():
    time = grid()
    vctrl = 0.9 + tone(time, amplitude_for(-30, KAPPA, F_REF / 2), 1) + tone(time, amplitude_for(-50, KAPPA, F_REF), 2)
    found = spur.spurs(time, vctrl, np.full_like(time, 0.85), F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)
    assert found["half_rate_spur_dbc"] == pytest.approx(-30.0, abs=0.1)
    assert found["ref_spur_dbc"] == pytest.approx(-50.0, abs=0.1)


def test_square_wave_at_half_rate():
    # +-a held for a REF cycle each: the f_ref/2 fundamental is 4a/pi, with no f_ref term
    time = grid()
    square = np.where(np.floor(time * F_REF) % 2 == 0, 1e-3, -1e-3)
    amplitudes, _, _ = spur.tones(time, square, F_REF, CYCLES)
    assert abs(amplitudes[1]) == pytest.approx(4e-3 / math.pi, rel=2e-3)
    assert abs(amplitudes[2]) < 2e-6


def test_phases_add_in_step():
    # the VPROP deviation is half the VCTRL one: in step 1.5x, opposite 0.5x
    time = grid()
    a_ctrl = amplitude_for(-40, KAPPA, F_REF)
    a_prop = 0.5 * a_ctrl * KAPPA / KAPPA_P
    vctrl = 0.9 + tone(time, a_ctrl, 2)
    same = spur.spurs(time, vctrl, 0.85 + tone(time, a_prop, 2), F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)
    opposite = spur.spurs(time, vctrl, 0.85 - tone(time, a_prop, 2), F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)
    assert same["ref_spur_dbc"] == pytest.approx(-40 + 20 * math.log10(1.5), abs=0.1)
    assert opposite["ref_spur_dbc"] == pytest.approx(-40 + 20 * math.log10(0.5), abs=0.1)


def test_conservative_sum_ignores_the_phase():
    time = grid()
    a_ctrl = amplitude_for(-40, KAPPA, F_REF)
    a_prop = 0.5 * a_ctrl * KAPPA / KAPPA_P
    opposite = spur.spurs(time, 0.9 + tone(time, a_ctrl, 2), 0.85 - tone(time, a_prop, 2, 0.3),
                          F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES, combine="sum")
    assert opposite["ref_spur_dbc"] == pytest.approx(-40 + 20 * math.log10(1.5), abs=0.1)


def test_quadrature_phases_add_as_a_root_sum():
    time = grid()
    a_ctrl = amplitude_for(-40, KAPPA, F_REF)
    a_prop = a_ctrl * KAPPA / KAPPA_P
    found = spur.spurs(time, 0.9 + tone(time, a_ctrl, 2), 0.85 + tone(time, a_prop, 2, math.pi / 2),
                       F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)
    assert found["ref_spur_dbc"] == pytest.approx(-40 + 20 * math.log10(math.sqrt(2)), abs=0.1)


def test_drift_is_removed():
    time = grid()
    ramp = 1e5 * (time - time[0])
    vctrl = 0.9 + ramp + tone(time, amplitude_for(-40, KAPPA, F_REF), 2)
    found = spur.spurs(time, vctrl, np.full_like(time, 0.85), F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)
    assert found["ref_spur_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert found["ctrl"][1] == pytest.approx(1e5, rel=1e-3)


def test_only_the_window_counts():
    # a large tone that ends before the window is left out
    time = grid()
    stop = time[-1]
    early = np.where(time < stop - CYCLES / F_REF, tone(time, 0.1, 2), 0.0)
    found = spur.spurs(time, 0.9 + early + tone(time, amplitude_for(-50, KAPPA, F_REF), 2),
                       np.full_like(time, 0.85), F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES, stop=stop)
    assert found["ref_spur_dbc"] == pytest.approx(-50.0, abs=0.2)


# ---- worst of unequal tones --------------------------------------------------------

@pytest.mark.parametrize("levels", [(-42.0, -36.0, -48.0), (-36.0, -42.0, -48.0), (-48.0, -42.0, -36.0)])
def test_worst_harmonic_in_every_order(levels):
    time = grid()
    vctrl = 0.9 + sum(tone(time, amplitude_for(level, KAPPA, k * F_REF), 2 * k, 0.4 * k)
                      for k, level in zip((1, 2, 3), levels))
    found = spur.spurs(time, vctrl, np.full_like(time, 0.85), F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)
    assert found["ref_spur_dbc"] == pytest.approx(max(levels), abs=0.1)
    for k, level in zip((1, 2, 3), levels):
        assert found["tones"][2 * k] == pytest.approx(level, abs=0.1)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_worst_over_the_two_inputs_in_both_orders(order):
    # one input carries f_ref, the other 2 f_ref, 6 dB apart
    time = grid()
    parts = [tone(time, amplitude_for(-44, KAPPA, F_REF), 2), tone(time, amplitude_for(-38, KAPPA, 2 * F_REF), 4)]
    vctrl = 0.9 + parts[order[0]]
    vprop = 0.85 + parts[order[1]] * KAPPA / KAPPA_P
    found = spur.spurs(time, vctrl, vprop, F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)
    assert found["ref_spur_dbc"] == pytest.approx(-38.0, abs=0.1)
    assert found["tones"][2] == pytest.approx(-44.0, abs=0.1)


# ---- garbled input -------------------------------------------------------------------

def test_missing_waveform_fails():
    time = grid()
    with pytest.raises(spur.SpurError, match="no VPROP"):
        spur.spurs(time, np.full_like(time, 0.9), None, F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)
    with pytest.raises(spur.SpurError):
        spur.spurs(time, np.array([]), np.full_like(time, 0.85), F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)


def test_too_short_fails():
    time = grid(cycles=CYCLES - 1)
    with pytest.raises(spur.SpurError, match="fewer than"):
        spur.spurs(time, np.full_like(time, 0.9), np.full_like(time, 0.85), F_REF, F_VCO, KAPPA, KAPPA_P, CYCLES)


def test_odd_or_tiny_window_fails():
    time = grid()
    for cycles in (CYCLES - 1, 2, 0, 32.0):
        with pytest.raises(spur.SpurError, match="even number"):
            spur.tones(time, np.zeros_like(time), F_REF, cycles)


def test_window_past_the_data_fails():
    time = grid()
    with pytest.raises(spur.SpurError, match="before the window"):
        spur.tones(time, np.zeros_like(time), F_REF, CYCLES, stop=time[-1] + 1e-9)


def test_time_that_does_not_increase_fails():
    time = grid()
    time[500], time[501] = time[501], time[500]
    with pytest.raises(spur.SpurError, match="does not increase"):
        spur.tones(time, np.zeros_like(time), F_REF, CYCLES)
    repeated = grid()
    repeated[700] = repeated[699]
    with pytest.raises(spur.SpurError, match="does not increase"):
        spur.tones(repeated, np.zeros_like(repeated), F_REF, CYCLES)


def test_not_a_number_fails():
    time = grid()
    value = np.full_like(time, 0.9)
    value[1234] = math.nan
    with pytest.raises(spur.SpurError, match="not finite"):
        spur.tones(time, value, F_REF, CYCLES)
    broken = time.copy()
    broken[10] = math.nan
    with pytest.raises(spur.SpurError):
        spur.tones(broken, np.zeros_like(time), F_REF, CYCLES)
    with pytest.raises(spur.SpurError, match="not finite"):
        spur.sideband_dbc(F_VCO, math.nan, KAPPA_P, 1e-3, 0, F_REF)


def test_lengths_that_differ_fail():
    time = grid()
    with pytest.raises(spur.SpurError, match="one length"):
        spur.tones(time, np.zeros(len(time) - 1), F_REF, CYCLES)


def test_coarse_sampling_fails():
    time = np.arange(0, 40 / F_REF, 1e-9)
    with pytest.raises(spur.SpurError, match="too coarse"):
        spur.tones(time, np.zeros_like(time), F_REF, CYCLES)


def test_bad_settings_fail():
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(-F_VCO, KAPPA, KAPPA_P, 1e-3, 0, F_REF)
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(F_VCO, KAPPA, KAPPA_P, 1e-3, 0, 0)
    with pytest.raises(spur.SpurError, match="unknown combination"):
        spur.sideband_dbc(F_VCO, KAPPA, KAPPA_P, 1e-3, 0, F_REF, combine="rms")
    time = grid()
    with pytest.raises(spur.SpurError):
        spur.tones(time, np.zeros_like(time), 0, CYCLES)
