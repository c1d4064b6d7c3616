# ==============================================================================
# test_gain.py           tests of the calibrated loop gain arithmetic
# ==============================================================================
import dataclasses
import math

import numpy as np
import pytest

from leajit import design, gain
from leajit.gain import GainError

PS = 1e-12
NA = 1e-9

# ---- a ring at 800 MHz with kappa = 0.5 /V, chord equal to the tangent -------------
F_MID = 800e6
F_LO  = 720e6
F_HI  = 880e6

# ---- the switched-capacitor reference at its design values --------------------------
C_SC      = 1e-12
V_SC      = 0.85
SC_MIRROR = 10e-6 / (C_SC * V_SC * 50e6)

# ---- tolerance on a percentage ------------------------------------------------------
PCT = 0.01


@pytest.fixture(autouse=True)
def two_picosecond_table(monkeypatch):
    """The known answers below are worked with a 2.0 ps table step."""
    monkeypatch.setattr(design, "U_TABLE_PS", 2.0)


def table_steps(unit):
    return [unit * (code + 1) for code in range(32)]


def measured(calibration, **changes):
    """Every block at its design value, the pump at the nominal current of the chosen code."""
    values = dict(sigma=10 * PS, i_p=gain.code_current(calibration.code), kappa=0.5, kappa_p=0.01,
                  r_p=10e3, c_p=0.1e-12, i_sc=10e-6, v_sc=V_SC, c_sc=C_SC, sc_mirror=SC_MIRROR)
    return gain.Measured(**(values | changes))


def design_calibration(unit=2 * PS):
    return gain.calibrate(table_steps(unit), 10 * PS, F_LO, F_MID, F_HI)


def product_pct(terms):
    return 100 * (math.prod(1 + value / 100 for value in terms.values()) - 1)


# ==============================================================================
# Known answers
# ==============================================================================

def test_constants_of_the_design():
    assert design.T_REF == pytest.approx(20e-9)
    assert design.TAU_P == pytest.approx(1e-9)
    assert design.KP_RATIO == pytest.approx(0.02)
    assert gain.code_current((0, 32)) == pytest.approx(320 * NA)
    assert gain.code_current((7, 63)) == pytest.approx(80.64e-6)


def test_table_dtc_leaves_the_quantisation_only():
    # x = 2 ps * 5 / 10 ps = 1 at DT = 4, sigma_table = 10 ps
    # I_P = 1.2e-4 * e^0.5 / (0.5 * 0.02 * 10k * 0.95) = 2082.595 nA, code (2, 52) = 2080 nA
    cal = design_calibration()
    assert cal.dt_code == 4
    assert cal.x == pytest.approx(1.0)
    assert cal.sigma_table == pytest.approx(10 * PS)
    assert cal.kappa_meas == pytest.approx(0.5)
    assert cal.target == pytest.approx(2082.595 * NA, rel=1e-6)
    assert cal.code == (2, 52)
    error, terms = gain.gain_error(cal, measured(cal))
    assert error == pytest.approx(-0.1246, abs=PCT)
    assert terms["code"] == pytest.approx(-0.1246, abs=PCT)
    for name in ("rho", "isc", "pump", "kp", "kappa"):
        assert terms[name] == pytest.approx(0, abs=1e-9), name


def test_dtc_twenty_percent_slow():
    # x = 2.4 ps * 4 / 10 ps = 0.96 at DT = 3 (1.2 at DT = 4), sigma_table = 8 ps / 0.96 = 8.333 ps
    # I_P = 1.2e-4 * 0.8333 * e^0.4608 / 95 = 1668.78 nA, code (2, 42) = 1680 nA
    # error = (1680 / 1668.78) / 1.2 - 1 = -16.106%
    cal = design_calibration(2.4 * PS)
    assert (cal.dt_code, cal.code) == (3, (2, 42))
    assert cal.x == pytest.approx(0.96)
    assert cal.sigma_table == pytest.approx(8.3333 * PS, rel=1e-4)
    assert cal.target == pytest.approx(1668.78 * NA, rel=1e-5)
    error, terms = gain.gain_error(cal, measured(cal))
    assert error == pytest.approx(-16.106, abs=PCT)
    assert terms["rho"] == pytest.approx(-16.667, abs=PCT)
    assert terms["code"] == pytest.approx(0.672, abs=PCT)
    assert product_pct(terms) == pytest.approx(error, abs=1e-9)


def test_pump_at_twice_its_current_doubles_the_gain():
    cal = design_calibration()
    error, terms = gain.gain_error(cal, measured(cal, i_p=2 * gain.code_current(cal.code)))
    assert error == pytest.approx(99.751, abs=PCT)
    assert terms["pump"] == pytest.approx(100, abs=1e-9)


def test_longer_tau_p_lowers_the_gain():
    # (1 - 0.2/20) / (1 - 0.1/20) = 0.947368, times the quantisation 0.998754
    cal = design_calibration()
    error, terms = gain.gain_error(cal, measured(cal, c_p=0.2e-12))
    assert error == pytest.approx(-5.381, abs=PCT)
    assert terms["rho"] == pytest.approx(-5.263, abs=PCT)


def test_tangent_above_chord_raises_the_gain():
    # the code follows the chord, the loop the tangent: 1.1 * 0.998754 - 1
    cal = design_calibration()
    error, terms = gain.gain_error(cal, measured(cal, kappa=0.55, kappa_p=0.011))
    assert error == pytest.approx(9.863, abs=PCT)
    assert terms["kappa"] == pytest.approx(10, abs=1e-9)
    assert terms["kp"] == pytest.approx(0, abs=1e-9)


def test_chord_over_the_logic_span():
    assert gain.kappa_chord(700e6, 800e6, 880e6) == pytest.approx(180 / 320)
    assert gain.kappa_chord(700e6, 800e6, 880e6, span=0.38) == pytest.approx(180 / (0.38 * 800))


def test_terms_reproduce_the_error():
    cal = design_calibration(1.7 * PS)
    meas = measured(cal, i_p=0.97 * gain.code_current(cal.code) * 10.4e-6 / 10e-6, i_sc=10.4e-6, v_sc=0.87,
                    c_sc=1.05e-12, kappa=0.47, kappa_p=0.0097, r_p=10.6e3, c_p=0.11e-12)
    error, terms = gain.gain_error(cal, meas)
    assert product_pct(terms) == pytest.approx(error, abs=1e-9)
    assert terms["pump"] == pytest.approx(-3, abs=1e-9)
    assert terms["isc"] == pytest.approx(100 * (10.4 / (SC_MIRROR * 1.05 * 0.87 * 50) - 1), abs=1e-9)


# ==============================================================================
# Nearest step and nearest code, in both orders
# ==============================================================================

@pytest.mark.parametrize("steps, expected", [([9 * PS, 11.5 * PS], 0), ([11.5 * PS, 9 * PS], 1),
                                             ([8.5 * PS, 10.6 * PS], 1), ([10.6 * PS, 8.5 * PS], 0)])
def test_step_nearest_one(steps, expected):
    code, x, sigma_table = gain.choose_dt(steps, 10 * PS)
    assert code == expected
    assert x == pytest.approx(steps[expected] / (10 * PS))
    assert sigma_table == pytest.approx(gain.table_dt(expected) / x)


def test_step_outside_the_window_is_not_taken():
    assert gain.choose_dt([5.9 * PS, 13.9 * PS], 10 * PS)[0] == 1
    assert gain.choose_dt([13.9 * PS, 5.9 * PS], 10 * PS)[0] == 0
    with pytest.raises(GainError, match="no DT step"):
        gain.choose_dt([5.9 * PS, 14.1 * PS], 10 * PS)


@pytest.mark.parametrize("current, expected", [(2096 * NA, (2, 52)), (2112 * NA, (2, 53)),
                                               (634 * NA, (0, 63)), (637 * NA, (1, 32)),
                                               (316 * NA, (0, 32)), (80.9e-6, (7, 63))])
def test_nearest_code(current, expected):
    assert gain.nearest_code(current) == expected


# ==============================================================================
# Missing or garbled input
# ==============================================================================

@pytest.mark.parametrize("steps", [[], [math.nan, 10 * PS], [-10 * PS, 10 * PS], [0.0], ["ten"], None,
                                   [10 * PS] * 33])
def test_bad_steps_raise(steps):
    with pytest.raises(GainError):
        gain.choose_dt(steps, 10 * PS)


@pytest.mark.parametrize("sigma", [math.nan, 0.0, -10 * PS, None, math.inf])
def test_bad_sigma_raises(sigma):
    with pytest.raises(GainError):
        gain.choose_dt(table_steps(2 * PS), sigma)


@pytest.mark.parametrize("freqs", [(880e6, 800e6, 720e6), (720e6, 720e6, 880e6), (720e6, math.nan, 880e6),
                                   (-720e6, 800e6, 880e6), (720e6, None, 880e6)])
def test_bad_chord_raises(freqs):
    with pytest.raises(GainError):
        gain.kappa_chord(*freqs)


@pytest.mark.parametrize("code", [(8, 40), (-1, 40), (0, 31), (0, 64), (1.0, 40), (True, 40), (3,), None])
def test_code_out_of_range_raises(code):
    with pytest.raises(GainError):
        gain.code_current(code)


@pytest.mark.parametrize("code", [32, -1, 4.0, None])
def test_dt_code_out_of_range_raises(code):
    with pytest.raises(GainError):
        gain.table_dt(code)


@pytest.mark.parametrize("current", [300 * NA, 81.4e-6, math.nan, -2e-6, 0.0])
def test_current_outside_the_codes_raises(current):
    with pytest.raises(GainError):
        gain.nearest_code(current)


@pytest.mark.parametrize("change", [dict(i_p=math.nan), dict(kappa=0.0), dict(c_p=2.5e-12), dict(r_p=-10e3),
                                    dict(i_sc=None), dict(sigma=math.inf), dict(sc_mirror=0.0)])
def test_bad_measurement_raises(change):
    cal = design_calibration()
    with pytest.raises(GainError):
        gain.gain_error(cal, measured(cal, **change))


def test_garbled_calibration_raises():
    cal = design_calibration()
    with pytest.raises(GainError):
        gain.gain_error(dataclasses.replace(cal, code=(2, 70)), measured(cal))
    with pytest.raises(GainError):
        gain.gain_error(dataclasses.replace(cal, dt_true=-cal.dt_true), measured(cal))


# ==============================================================================
# Measures of the bench's runs
# ==============================================================================

NS = 1e-9


def test_dither_steps_from_edges():
    # delays 300 + 1 ps on the first edge, then code c: 300 + dt(c) with DSIGN = 1, 300 - dt(c) without
    ref = 5 * NS + 20 * NS * np.arange(7)
    delays = np.array([301, 302, 298, 304, 296, 306, 294]) * PS
    steps = gain.dither_steps(ref, ref + delays, 3, 20 * NS)
    assert steps == pytest.approx([2 * PS, 4 * PS, 6 * PS], abs=1e-18)
    swapped = np.array([301, 298, 302, 296, 304, 294, 306]) * PS
    assert gain.dither_steps(ref, ref + swapped, 3, 20 * NS) == pytest.approx([-2 * PS, -4 * PS, -6 * PS], abs=1e-18)


def test_dither_steps_need_every_edge():
    ref = 5 * NS + 20 * NS * np.arange(7)
    with pytest.raises(GainError):
        gain.dither_steps(ref[:6], ref[:6] + 300 * PS, 3, 20 * NS)
    with pytest.raises(GainError):
        gain.dither_steps(ref, ref[:5] + 300 * PS, 3, 20 * NS)
    with pytest.raises(GainError):
        gain.dither_steps(ref, np.append(ref[:6] + 300 * PS, math.nan), 3, 20 * NS)
    with pytest.raises(GainError):
        gain.dither_steps([], [], 3, 20 * NS)


def test_parabola_crossing():
    # f = 800 MHz * (1 + 0.5 u + 0.2 u^2) with u = v - 0.85: 830 MHz at u = (-0.5 + sqrt(0.28)) / 0.4
    # = 0.072876 and 760 MHz at u = (-0.5 + sqrt(0.21)) / 0.4 = -0.104356
    volts = [0.65, 0.85, 1.05]
    freqs = [800e6 * (1 + 0.5 * (v - 0.85) + 0.2 * (v - 0.85) ** 2) for v in volts]
    assert gain.parabola_crossing(volts, freqs, 830e6) == pytest.approx(0.85 + 0.072876, abs=1e-6)
    assert gain.parabola_crossing(volts, freqs, 760e6) == pytest.approx(0.85 - 0.104356, abs=1e-6)
    assert gain.parabola_crossing(volts, freqs, 900e6) is None
    assert gain.parabola_crossing(volts, freqs, 700e6) is None


@pytest.mark.parametrize("volts, freqs", [([0.65, 0.85], [700e6, 800e6]), ([0.65, 0.85, 1.05], [880e6, 800e6, 720e6]),
                                          ([0.65, math.nan, 1.05], [700e6, 800e6, 880e6]), (None, [1, 2, 3])])
def test_parabola_crossing_garbled(volts, freqs):
    with pytest.raises(GainError):
        gain.parabola_crossing(volts, freqs, 800e6)


def up_down_current(up, down, period=20 * NS, pairs=4, start=5 * NS):
    time = np.linspace(0, start + 2 * pairs * period + 5 * NS, 40001)
    phase = np.mod(time - start, 2 * period)
    current = np.where(time < start, 0, np.where(phase < period, up, -down))
    rises = start + 2 * period * np.arange(pairs + 1)
    return time, current, rises


def test_charge_per_cycle_in_both_orders():
    time, current, rises = up_down_current(2e-6, 1.8e-6)
    q_up, q_down = gain.charge_per_cycle(time, current, rises, 20 * NS, 4)
    assert q_up == pytest.approx(40e-15, rel=2e-3)
    assert q_down == pytest.approx(-36e-15, rel=2e-3)
    time, current, rises = up_down_current(1.8e-6, 2e-6)
    q_up, q_down = gain.charge_per_cycle(time, current, rises, 20 * NS, 4)
    assert q_up == pytest.approx(36e-15, rel=2e-3)
    assert q_down == pytest.approx(-40e-15, rel=2e-3)


def test_charge_per_cycle_garbled():
    time, current, rises = up_down_current(2e-6, 2e-6)
    with pytest.raises(GainError):
        gain.charge_per_cycle(time, current, rises[:3], 20 * NS, 4)
    with pytest.raises(GainError):
        gain.charge_per_cycle(time, current, rises * 1.5, 20 * NS, 4)
    with pytest.raises(GainError):
        gain.charge_per_cycle(time, np.append(current[:-1], math.nan), rises, 20 * NS, 4)
    with pytest.raises(GainError):
        gain.charge_per_cycle(time[:20000], current[:20000], rises, 20 * NS, 4)
