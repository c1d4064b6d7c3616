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
NS = 1e-9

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
                  r_p=10e3, c_p=0.1e-12, i_sc=10e-6, v_sc=V_SC, c_sc=C_SC, sc_mirror=SC_MIRROR, prop_step=1.0)
    return gain.Measured(**(values | changes))


def design_calibration(unit=2 * PS):
    return gain.calibrate(table_steps(unit), 10 * PS, F_LO, F_MID, F_HI, F_MID)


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
    for name in ("rho", "isc", "pump", "kp", "prop", "kappa"):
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


def test_step_through_the_return_scales_the_gain():
    # a ring step 8% above kappa_P I_P R_P's, times the quantisation 0.998754
    cal = design_calibration()
    error, terms = gain.gain_error(cal, measured(cal, prop_step=1.08))
    assert error == pytest.approx(7.865, abs=PCT)
    assert terms["prop"] == pytest.approx(8, abs=1e-9)


def test_terms_reproduce_the_error():
    cal = design_calibration(1.7 * PS)
    meas = measured(cal, i_p=0.97 * gain.code_current(cal.code) * 10.4e-6 / 10e-6, i_sc=10.4e-6, v_sc=0.87,
                    c_sc=1.05e-12, kappa=0.47, kappa_p=0.0097, r_p=10.6e3, c_p=0.11e-12, prop_step=0.93)
    error, terms = gain.gain_error(cal, meas)
    assert product_pct(terms) == pytest.approx(error, abs=1e-9)
    assert terms["pump"] == pytest.approx(-3, abs=1e-9)
    assert terms["isc"] == pytest.approx(100 * (10.4 / (SC_MIRROR * 1.05 * 0.87 * 50) - 1), abs=1e-9)


# ==============================================================================
# The logic's kappa: window counts and the fit's slope at N * f_ref
# ==============================================================================

def curved(u, centre=780e6, slope=0.5, bend=-0.3):
    """A tuning law f = centre * (1 + slope u + bend u^2), u in volts from VMID."""
    return centre * (1 + slope * u + bend * u * u)


def law_points(**law):
    return curved(-0.2, **law), curved(0.0, **law), curved(0.2, **law)


def test_kappa_is_the_slope_at_the_target():
    # 1 + 0.5 u - 0.3 u^2 = 800/780 at u = (0.5 - sqrt(0.219231)) / 0.6 = 0.052965 V, where the
    # slope is 780 MHz * sqrt(0.219231) = 365.212 MHz/V, so kappa = 0.456515 /V. The chord over
    # f(VMID) of the old calibration reads 156 / (0.4 * 780) = 0.5 /V.
    kappa = gain.kappa_fit(*law_points(), 800e6)
    assert kappa == pytest.approx(0.456515, rel=1e-5)
    assert abs(kappa - 0.5) > 0.04


@pytest.mark.parametrize("target, bend, expected", [
    # kappa = sqrt(0.25 + 4 bend (target / 780 MHz - 1)) * 780 / target
    (800e6, -0.3, 0.456515), (760e6, -0.3, 0.543821), (800e6, 0.3, 0.516630), (760e6, 0.3, 0.480542)])
def test_kappa_either_side_of_vmid_and_either_bend(target, bend, expected):
    assert gain.kappa_fit(*law_points(bend=bend), target) == pytest.approx(expected, rel=1e-5)


def test_kappa_over_the_span_the_logic_takes():
    # the fit's slope scales as 1 / span, so a window that is really 0.38 V apart reads low by 0.38 / 0.4
    points = [curved(u * 0.38 / 0.4) for u in (-0.2, 0.0, 0.2)]
    taken = gain.kappa_fit(*points, 800e6)
    assert gain.kappa_fit(*points, 800e6, span=0.38) == pytest.approx(0.456515, rel=1e-5)
    assert taken == pytest.approx(0.456515 * 0.38 / 0.4, rel=1e-5)


def test_kappa_at_the_window_ends():
    low, mid, high = law_points()
    assert gain.kappa_fit(low, mid, high, low) == pytest.approx(780 * 0.62 / 692.64, rel=1e-6)
    assert gain.kappa_fit(low, mid, high, high) == pytest.approx(780 * 0.38 / 848.64, rel=1e-6)
    assert gain.kappa_fit(low, mid, high, high * 1.0001) is None
    assert gain.kappa_fit(low, mid, high, low * 0.9999) is None


def test_window_count():
    # 64 REF cycles are 1.28 us, 1024 CK cycles at 800 MHz
    assert gain.window_count(800e6, 0.0) == 1024
    assert gain.window_count(800e6, 0.999) == 1024
    assert gain.window_count(800.5e6, 0.35) == 1024
    assert gain.window_count(800.5e6, 0.37) == 1025
    assert gain.counted_frequency(800.5e6, 0.37) == pytest.approx(1025 / 1.28e-6)
    assert gain.window_count(400e6, 0.5, cycles=32) == 256


@pytest.mark.parametrize("freq, phase, cycles", [(800e6, 1.0, 64), (800e6, -0.1, 64), (800e6, math.nan, 64),
                                                 (800e6, None, 64), (math.nan, 0.2, 64), (-800e6, 0.2, 64),
                                                 (800e6, 0.2, 0), (800e6, 0.2, 64.0), (800e6, 0.2, True)])
def test_window_count_garbled(freq, phase, cycles):
    with pytest.raises(GainError):
        gain.window_count(freq, phase, cycles)


def test_counted_kappa_stays_near_the_tangent():
    # one CK cycle in 1024 moves f(VMID) by 0.1%, which the fit's bend carries into kappa
    points = law_points()
    counted = [gain.counted_frequency(freq, 0.5) for freq in points]
    assert gain.kappa_fit(*counted, 800e6) == pytest.approx(0.456515, rel=0.01)


def test_parabola_crossing_beyond_the_window():
    # f = 800 MHz * (1 + 0.5 u + 0.2 u^2): 880 MHz at u = (-0.5 + sqrt(0.33)) / 0.4 = 0.186141,
    # 700 MHz at u = (-0.5 + sqrt(0.15)) / 0.4 = -0.281754
    volts = [0.75, 0.85, 0.95]
    freqs = [800e6 * (1 + 0.5 * (v - 0.85) + 0.2 * (v - 0.85) ** 2) for v in volts]
    assert gain.parabola_crossing(volts, freqs, 880e6) is None
    assert gain.parabola_crossing(volts, freqs, 880e6, beyond=True) == pytest.approx(0.85 + 0.186141, abs=1e-6)
    assert gain.parabola_crossing(volts, freqs, 700e6, beyond=True) == pytest.approx(0.85 - 0.281754, abs=1e-6)
    assert gain.parabola_crossing(volts, [800e6 * (1 + 0.5 * (v - 0.85) - 2 * (v - 0.85) ** 2) for v in volts],
                                  900e6, beyond=True) is None


# ==============================================================================
# The ring's step under alternating decisions
# ==============================================================================

def test_alternating_share_of_an_rc():
    # R_P C_P driven by +-I alternating every 20 ns, the mean over each decision from the RC itself
    tau, period = 1e-9, 20e-9
    grid = np.linspace(0, period, 20001)
    level = -math.tanh(period / (2 * tau))
    for _ in range(3):
        wave = 1 + (level - 1) * np.exp(-grid / tau)
        level = -wave[-1]
    mean = np.trapezoid(wave, grid) / period
    assert gain.alternating_share(tau) == pytest.approx(mean, rel=1e-6)
    assert gain.alternating_share(tau) == pytest.approx(0.9, rel=1e-8)
    assert gain.alternating_share(2e-9) == pytest.approx(1 - 0.2 * math.tanh(5), rel=1e-9)


def test_prop_step_ratio():
    # kappa_P 0.01 /V, 2 uA, 10 kohm, tau_P 1 ns: 2e-4 * 0.9 = 180 ppm for alternating decisions
    assert gain.prop_step_ratio(180e-6, 0.01, 2e-6, 10e3, 0.1e-12) == pytest.approx(1.0, rel=1e-6)
    assert gain.prop_step_ratio(360e-6, 0.01, 2e-6, 10e3, 0.1e-12) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(GainError):
        gain.prop_step_ratio(-180e-6, 0.01, 2e-6, 10e3, 0.1e-12)
    with pytest.raises(GainError):
        gain.prop_step_ratio(180e-6, 0.01, 2e-6, 10e3, 2e-12)


def stepped_edges(f_up, f_down, first_up=True, pairs=4, period=20 * NS, start=3 * NS):
    """Rising edges of a ring whose frequency turns at each bound, and the bounds."""
    bounds = start + period * np.arange(2 * pairs + 1)
    middle = (f_up + f_down) / 2
    freqs = [middle] + [(f_up, f_down)[(index + (not first_up)) % 2] for index in range(2 * pairs)] + [middle]
    times = np.concatenate(([0.0], bounds, [bounds[-1] + 5 * NS]))
    phases = np.concatenate(([0.3], 0.3 + np.cumsum(np.diff(times) * freqs)))
    whole = np.arange(1, math.floor(phases[-1]) + 1)
    return np.interp(whole, phases, times), bounds


def test_alternating_step_in_both_orders():
    edges, bounds = stepped_edges(800.16e6, 799.84e6)
    f_up, f_down, step = gain.alternating_step(edges, bounds, True)
    assert (f_up, f_down) == pytest.approx((800.16e6, 799.84e6), rel=1e-9)
    assert step == pytest.approx(200e-6, rel=1e-6)
    edges, bounds = stepped_edges(800.16e6, 799.84e6, first_up=False)
    assert gain.alternating_step(edges, bounds, False)[2] == pytest.approx(200e-6, rel=1e-6)
    assert gain.alternating_step(edges, bounds, True)[2] == pytest.approx(-200e-6, rel=1e-6)


def test_alternating_step_garbled():
    edges, bounds = stepped_edges(800.16e6, 799.84e6)
    with pytest.raises(GainError):
        gain.alternating_step(edges, bounds[:1], True)
    with pytest.raises(GainError):
        gain.alternating_step(edges[edges < bounds[-2]], bounds, True)
    with pytest.raises(GainError):
        gain.alternating_step(edges, bounds[::-1], True)
    with pytest.raises(GainError):
        gain.alternating_step(np.append(edges, math.nan), bounds, True)


def test_switch_times_and_window_currents():
    # +2 uA after each up decision and -1.8 uA after each down, turning 0.3 ns after it
    time = np.linspace(0, 100 * NS, 200001)
    decisions = 5 * NS + 20 * NS * np.arange(4)
    current = np.full_like(time, -1.8e-6)
    for index, when in enumerate(decisions):
        inside = time >= when + 0.3 * NS
        current[inside] = 2e-6 if index % 2 == 0 else -1.8e-6
    turns = gain.switch_times(time, current, decisions, [True, False, True, False], 1 * NS)
    assert turns == pytest.approx(decisions + 0.3 * NS, abs=1e-12)
    flows = gain.window_currents(time, current, turns)
    assert flows == pytest.approx([2e-6, -1.8e-6, 2e-6], rel=1e-3)
    with pytest.raises(GainError, match="does not turn"):
        gain.switch_times(time, current, decisions, [False, True, False, True], 1 * NS)
    with pytest.raises(GainError):
        gain.switch_times(time, current, decisions, [True, False], 1 * NS)
    with pytest.raises(GainError):
        gain.window_currents(time, current, [turns[0], 200 * NS])


def test_settled_currents_leave_out_the_edges():
    # +2 uA up and -1.8 uA down, each turning 0.3 ns after its decision, with a spike of -12 uA
    # between each decision and the turn and a 2 ns capacitive sag after the turn, which the
    # window's mean carries and the settled current does not
    time = np.linspace(0, 100 * NS, 200001)
    decisions = 5 * NS + 20 * NS * np.arange(5)
    bounds = decisions + 0.3 * NS
    current = np.full_like(time, -1.8e-6)
    for index, (low, high) in enumerate(zip(bounds, bounds[1:])):
        inside = (time >= low) & (time < high)
        level = 2e-6 if index % 2 == 0 else -1.8e-6
        since = time[inside] - low
        current[inside] = level * (1 - np.exp(-since / (2 * NS))) + np.where(time[inside] >= high - 0.3 * NS, -12e-6, 0)
    settled = gain.settled_currents(time, current, decisions[1:], 5 * NS)
    assert settled == pytest.approx([2e-6, -1.8e-6, 2e-6, -1.8e-6], rel=1e-3)
    means = gain.window_currents(time, current, bounds)
    assert means[0] == pytest.approx(2e-6 * (1 - 0.1) - 0.18e-6, rel=1e-3)
    assert means[1] == pytest.approx(-1.8e-6 * (1 - 0.1) - 0.18e-6, rel=1e-3)
    # spans that end at the turns take in the next edge's spike
    late = gain.settled_currents(time, current, bounds[1:], 5 * NS)
    assert late[0] == pytest.approx(2e-6 - 12e-6 * 0.3 / 5, rel=1e-2)


def test_settled_currents_garbled():
    time = np.linspace(0, 100 * NS, 20001)
    current = np.ones_like(time) * 1e-6
    ends = 25 * NS + 20 * NS * np.arange(3)
    with pytest.raises(GainError, match="not shorter"):
        gain.settled_currents(time, current, ends, 20 * NS)
    with pytest.raises(GainError, match="beyond"):
        gain.settled_currents(time, current, [3 * NS, 50 * NS], 5 * NS)
    with pytest.raises(GainError, match="beyond"):
        gain.settled_currents(time, current, [50 * NS, 120 * NS], 5 * NS)
    with pytest.raises(GainError):
        gain.settled_currents(time, current, ends[::-1], 5 * NS)
    with pytest.raises(GainError):
        gain.settled_currents(time, current[:-1], ends, 5 * NS)
    with pytest.raises(GainError):
        gain.settled_currents(time, np.append(current[:-1], math.nan), ends, 5 * NS)
    with pytest.raises(GainError):
        gain.settled_currents(time, current, ends, -5 * NS)


def square_wave(tau=None, period=20 * NS, windows=8):
    """+-1 alternating every period with 1 ps edges, up first, and the bounds of the windows after
    the first two; with tau, the wave through that first-order lag."""
    time = np.unique(np.concatenate([np.linspace(0, windows * period, 80001),
                                     period * np.arange(windows + 1), period * np.arange(windows + 1) + 1e-12]))
    wave = np.where((time // period) % 2 == 0, 1.0, -1.0)
    wave[np.isin(time, period * np.arange(windows + 1))] = np.where(np.arange(windows + 1) % 2 == 0, -1.0, 1.0)
    if tau:
        wave = gain.lagged(time, wave, tau)
    return time, wave, period * np.arange(2, windows + 1)


def test_lagged_ramp_and_step():
    time = np.linspace(0, 10 * NS, 10001)
    ramp = gain.lagged(time, 1e8 * time, 0.5 * NS)
    assert ramp[-1] == pytest.approx(1e8 * (10 * NS - 0.5 * NS), rel=1e-6)
    step = gain.lagged(time, np.where(time > 0, 1.0, 0.0), 0.5 * NS)
    assert step[np.searchsorted(time, 0.5 * NS)] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    with pytest.raises(GainError):
        gain.lagged(time, step, 0)
    with pytest.raises(GainError):
        gain.lagged(time[::-1], step, 1 * NS)


def test_window_step_and_the_lag_of_a_square_wave():
    time, wave, bounds = square_wave()
    assert gain.window_step(time, wave, bounds, True) == pytest.approx(1.0, rel=1e-3)
    assert gain.window_step(time, wave, bounds, False) == pytest.approx(-1.0, rel=1e-3)
    # a lag tau takes the alternating step to the share of an R*C of the same tau
    time, slow, bounds = square_wave(0.3 * NS)
    assert gain.window_step(time, slow, bounds, True) == pytest.approx(gain.alternating_share(0.3 * NS), rel=1e-3)
    time, wave, bounds = square_wave()
    for tau in (0.2 * NS, 0.5 * NS):
        found = gain.equivalent_lag(time, wave, bounds, True, gain.alternating_share(tau))
        assert found == pytest.approx(tau, abs=5e-12)
    assert gain.equivalent_lag(time, wave, bounds, True, 1.02) is None
    with pytest.raises(GainError, match="even a lag"):
        gain.equivalent_lag(time, wave, bounds, True, 0.5)
    with pytest.raises(GainError):
        gain.window_step(time, wave, bounds[:1], True)
    with pytest.raises(GainError):
        gain.window_step(time, wave, [0.0, 300 * NS], True)
    with pytest.raises(GainError, match="do not step"):
        gain.equivalent_lag(time, np.ones_like(wave), bounds, True, 0.9)


def test_tone_gives_the_admittance_of_a_capacitor():
    # 1 uA at 160 MHz into 10 kohm and 0.15 pF; the capacitor's current leads its voltage by 90 deg
    freq, r, c = 160e6, 10e3, 0.15e-12
    omega = 2 * math.pi * freq
    time = np.linspace(0, 100 * NS, 400001)
    node = 1 / (1 / r + 1j * omega * c)
    volts = 0.9 + abs(node) * 1e-6 * np.sin(omega * time + np.angle(node))
    drawn = abs(1j * omega * c * node) * 1e-6 * np.sin(omega * time + np.angle(1j * omega * c * node))
    admittance = gain.tone(time, drawn, freq, 20 * NS, 8) / gain.tone(time, volts, freq, 20 * NS, 8)
    assert admittance.imag / omega == pytest.approx(c, rel=1e-4)
    assert abs(admittance.real) < 1e-4 * omega * c
    # a sine of amplitude A and phase 0 reads A / j, so the sign of a lag is kept
    assert gain.tone(time, 3 * np.sin(omega * time), freq, 20 * NS, 8) == pytest.approx(-3j, abs=1e-4)
    assert gain.tone(time, -3 * np.sin(omega * time), freq, 20 * NS, 8) == pytest.approx(3j, abs=1e-4)


def test_tone_garbled():
    time = np.linspace(0, 100 * NS, 4001)
    wave = np.sin(2 * math.pi * 160e6 * time)
    with pytest.raises(GainError, match="beyond"):
        gain.tone(time, wave, 160e6, 90 * NS, 8)
    with pytest.raises(GainError, match="whole number"):
        gain.tone(time, wave, 160e6, 20 * NS, 2.5)
    with pytest.raises(GainError):
        gain.tone(time, wave[:-1], 160e6, 20 * NS, 8)
    with pytest.raises(GainError):
        gain.tone(time, wave, -160e6, 20 * NS, 8)
    with pytest.raises(GainError):
        gain.tone(time[::-1], wave, 160e6, 20 * NS, 8)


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
                                   (-720e6, 800e6, 880e6), (720e6, None, 880e6), (720e6, "800", 880e6)])
def test_bad_window_frequencies_raise(freqs):
    with pytest.raises(GainError):
        gain.kappa_fit(*freqs, 800e6)


@pytest.mark.parametrize("target, span", [(math.nan, 0.4), (-800e6, 0.4), (None, 0.4), (800e6, 0.0), (800e6, -0.4)])
def test_bad_target_or_span_raises(target, span):
    with pytest.raises(GainError):
        gain.kappa_fit(720e6, 800e6, 880e6, target, span=span)


def test_target_outside_the_window_is_no_kappa():
    with pytest.raises(GainError, match="outside the window"):
        gain.calibrate(table_steps(2 * PS), 10 * PS, F_LO, F_MID, F_HI, 881e6)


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
