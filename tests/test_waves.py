# ==============================================================================
# test_waves.py          tests of waveform reading and timing measurements
# ==============================================================================
import importlib.util
import math

import numpy as np
import pytest

from leajit import waves
from leajit.waves import WaveformError

PS = 1e-12
NS = 1e-9

# ---- known answers of the generated cases ------------------------------------
REF_PERIOD  = 20 * NS
REF_RISES   = 2.05 * NS + REF_PERIOD * np.arange(8)
REF_FALLS   = REF_RISES + 10 * NS
DIV_LATE    = np.array([400, -150, 80, 30, 30, 30, 30, 30]) * PS
DIV_RISES   = REF_RISES + DIV_LATE
DIV_FALLS   = DIV_RISES + 3.1 * NS

SINE_PERIOD = 8 * NS
SINE_START  = 1.3 * NS

# ---- tolerances (s) ----------------------------------------------------------
EXACT          = 1e-18
SINE_AT_MID    = 0.2 * PS
SINE_ABOVE_MID = 2 * PS


@pytest.fixture
def clocks(cases):
    return waves.read_wrdata(cases / "clocks.txt")


@pytest.fixture
def sine(cases):
    return waves.read_wrdata(cases / "sine.txt")


def edges(wave, name, edge="rise", level=0.9):
    return waves.crossings(wave["time"], wave[name], level, edge)


# ==============================================================================
# Case files
# ==============================================================================

def test_cases_match_their_generator(cases, tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", cases / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    for name in module.write_cases(tmp_path):
        assert (tmp_path / name).read_text() == (cases / name).read_text(), name
        assert (cases / name).stat().st_size < 20_000, name


# ==============================================================================
# read_wrdata
# ==============================================================================

def test_read_wrdata_columns(clocks):
    assert list(clocks) == ["time", "v(ref)", "v(div)"]
    assert clocks["time"][0] == 0 and clocks["time"][-1] == pytest.approx(160 * NS, abs=EXACT)
    assert clocks["v(ref)"].max() == 1.8 and clocks["v(ref)"].min() == 0
    assert len(clocks["time"]) == len(clocks["v(ref)"]) == len(clocks["v(div)"])


def test_read_wrdata_lowers_names(tmp_path):
    path = tmp_path / "upper.txt"
    path.write_text(" TIME  V(CK)\n 0 0\n 1e-9 1.8\n 2e-9 0\n")
    wave = waves.read_wrdata(path)
    assert list(wave) == ["time", "v(ck)"]
    assert list(wave["v(ck)"]) == [0, 1.8, 0]


def test_read_wrdata_negative_values(cases):
    supply = waves.read_wrdata(cases / "supply.txt")
    assert supply["i(vdd)"].max() == pytest.approx(-1e-3)
    assert supply["i(vdd)"].min() == pytest.approx(-3e-3)


@pytest.mark.parametrize("name", [
    "absent.txt", "empty.txt", "header_only.txt", "word.txt", "short_row.txt", "missing_column.txt",
    "backwards.txt", "stalled.txt", "nan.txt", "no_singlescale.txt",
])
def test_read_wrdata_refuses_damaged_file(cases, name):
    with pytest.raises(WaveformError):
        waves.read_wrdata(cases / name)


def test_read_wrdata_refuses_numbers_as_names(cases):
    with pytest.raises(WaveformError):
        waves.read_wrdata(cases / "no_vecnames.txt")


def test_check_time():
    assert list(waves.check_time([0, 1, 3])) == [0, 1, 3]
    for time in ([0], [0, 1, 1], [0, 2, 1], [[0, 1], [2, 3]]):
        with pytest.raises(WaveformError):
            waves.check_time(time)


# ==============================================================================
# crossings
# ==============================================================================

def test_crossings_of_pulse_trains(clocks):
    np.testing.assert_allclose(edges(clocks, "v(ref)", "rise"), REF_RISES, rtol=0, atol=EXACT)
    np.testing.assert_allclose(edges(clocks, "v(ref)", "fall"), REF_FALLS, rtol=0, atol=EXACT)
    np.testing.assert_allclose(edges(clocks, "v(div)", "rise"), DIV_RISES, rtol=0, atol=EXACT)
    np.testing.assert_allclose(edges(clocks, "v(div)", "fall"), DIV_FALLS, rtol=0, atol=EXACT)


def test_crossings_interpolate_within_an_edge(clocks):
    # 25% of the 100 ps ramp is reached 25 ps after the ramp starts
    np.testing.assert_allclose(edges(clocks, "v(ref)", "rise", level=0.45), REF_RISES - 25 * PS,
                               rtol=0, atol=EXACT)
    np.testing.assert_allclose(edges(clocks, "v(ref)", "fall", level=0.45), REF_FALLS + 25 * PS,
                               rtol=0, atol=EXACT)


def test_crossings_of_sine_at_mid_level(sine):
    cycles = SINE_START + SINE_PERIOD * np.arange(8)
    np.testing.assert_allclose(edges(sine, "v(ck)", "rise"), cycles, rtol=0, atol=SINE_AT_MID)
    np.testing.assert_allclose(edges(sine, "v(ck)", "fall"), cycles + SINE_PERIOD / 2, rtol=0, atol=SINE_AT_MID)


def test_crossings_of_sine_above_mid_level(sine):
    # 1.35 V is sin = 0.5, crossed at 1/12 and 5/12 of a cycle
    cycles = SINE_START + SINE_PERIOD * np.arange(8)
    np.testing.assert_allclose(edges(sine, "v(ck)", "rise", level=1.35), cycles + SINE_PERIOD / 12,
                               rtol=0, atol=SINE_ABOVE_MID)
    np.testing.assert_allclose(edges(sine, "v(ck)", "fall", level=1.35), cycles + 5 * SINE_PERIOD / 12,
                               rtol=0, atol=SINE_ABOVE_MID)


def test_crossings_none():
    assert len(waves.crossings([0, 1, 2], [0, 0.5, 0], 0.9)) == 0


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, math.nan, 1.8], "rise"),
    ([0, 1, 2], [0, math.inf, 1.8], "fall"),
    ([0, 2, 1], [0, 1.8, 0], "rise"),
    ([0, 1, 2], [0, 1.8, 0], "both"),
    ([0, 1, 2], [0, 1.8, 0], "Rise"),
])
def test_crossings_refuses_bad_input(time, value, edge):
    with pytest.raises(WaveformError):
        waves.crossings(time, value, 0.9, edge)


# ==============================================================================
# frequency
# ==============================================================================

def test_frequency_of_reference(clocks):
    assert waves.frequency(edges(clocks, "v(ref)")) == pytest.approx(50e6, rel=1e-12)


def test_frequency_of_sine(sine):
    assert waves.frequency(edges(sine, "v(ck)")) == pytest.approx(125e6, rel=1e-9)


def test_frequency_window(clocks):
    divided = edges(clocks, "v(div)")
    assert waves.frequency(divided) == pytest.approx(7 / (DIV_RISES[-1] - DIV_RISES[0]), rel=1e-12)
    assert waves.frequency(divided, start=60 * NS) == pytest.approx(50e6, rel=1e-12)
    assert waves.frequency(divided, start=DIV_RISES[3]) == pytest.approx(50e6, rel=1e-12)


def test_frequency_window_picks_its_own_part():
    slow_then_fast = np.concatenate([10.0 * np.arange(6), 50 + 8.0 * np.arange(1, 6)])
    fast_then_slow = np.concatenate([8.0 * np.arange(6), 40 + 10.0 * np.arange(1, 6)])

    assert waves.frequency(slow_then_fast, stop=50) == pytest.approx(1 / 10)
    assert waves.frequency(slow_then_fast, start=50) == pytest.approx(1 / 8)
    assert waves.frequency(fast_then_slow, stop=40) == pytest.approx(1 / 8)
    assert waves.frequency(fast_then_slow, start=40) == pytest.approx(1 / 10)


def test_frequency_needs_three_edges():
    with pytest.raises(WaveformError):
        waves.frequency([0, 1])
    with pytest.raises(WaveformError):
        waves.frequency([0, 1, 2, 3], start=1.5)
    assert waves.frequency([0, 1, 2]) == 1


def test_frequency_refuses_nan_edge():
    with pytest.raises(WaveformError):
        waves.frequency([0, 1, math.nan, 3])


def test_frequency_refuses_reversed_edges():
    with pytest.raises(WaveformError):
        waves.frequency([3, 2, 1, 0])


# ==============================================================================
# phase_errors
# ==============================================================================

def test_phase_errors_of_late_divider(clocks):
    error = waves.phase_errors(edges(clocks, "v(ref)"), edges(clocks, "v(div)"))
    np.testing.assert_allclose(error, DIV_LATE, rtol=0, atol=EXACT)
    assert error[-1] == pytest.approx(+30 * PS, abs=EXACT)
    assert error[1] == pytest.approx(-150 * PS, abs=EXACT)


def test_phase_errors_nearest_edge_after():
    assert waves.phase_errors([100.0], [70.0, 120.0]) == pytest.approx([20.0])


def test_phase_errors_nearest_edge_before():
    assert waves.phase_errors([100.0], [80.0, 130.0]) == pytest.approx([-20.0])


def test_phase_errors_outside_the_divider_edges():
    assert waves.phase_errors([10.0], [40.0, 100.0]) == pytest.approx([30.0])
    assert waves.phase_errors([200.0], [100.0, 170.0]) == pytest.approx([-30.0])
    assert waves.phase_errors([100.0, 200.0], [130.0]) == pytest.approx([30.0, -70.0])


def test_phase_errors_remove_dither():
    reference = 20.0 * NS * np.arange(8)
    dither = np.array([1, -1] * 4) * 9 * PS
    divided = reference + 30 * PS

    error = waves.phase_errors(reference + dither, divided, dither)
    np.testing.assert_allclose(error, 30 * PS, rtol=0, atol=1e-21)

    plain = waves.phase_errors(reference + dither, divided)
    np.testing.assert_allclose(plain, 30 * PS - dither, rtol=0, atol=1e-21)


@pytest.mark.parametrize("reference, divided, dither", [
    ([], [1.0, 2.0], None),
    ([1.0, 2.0], [], None),
    ([1.0, 2.0], [2.0, 1.0], None),
    ([2.0, 1.0], [1.0, 2.0], None),
    ([1.0, 2.0], [1.0, 1.0], None),
    ([1.0, 2.0], [1.0, 2.0], [0.0]),
])
def test_phase_errors_refuses_bad_input(reference, divided, dither):
    with pytest.raises(WaveformError):
        waves.phase_errors(reference, divided, dither)


def test_phase_errors_refuses_nan_edge():
    with pytest.raises(WaveformError):
        waves.phase_errors([1.0, math.nan, 3.0], [1.1, 2.1, 3.1])


# ==============================================================================
# locked_cycles and settling_time
# ==============================================================================

def test_locked_cycles_of_late_divider(clocks):
    error = waves.phase_errors(edges(clocks, "v(ref)"), edges(clocks, "v(div)"))
    assert waves.locked_cycles(error, 50 * PS) == 5
    assert waves.locked_cycles(error, 100 * PS) == 6
    assert waves.locked_cycles(error, 500 * PS) == 8
    assert waves.locked_cycles(error, 20 * PS) == 0


def test_locked_cycles_broken_early_or_late():
    assert waves.locked_cycles([9, 0, 9, 0, 0, 0, 0], 1) == 4
    assert waves.locked_cycles([9, 0, 0, 0, 0, 9, 0], 1) == 1
    assert waves.locked_cycles([0, 0, 0, 0, 0, -9, 0], 1) == 1
    assert waves.locked_cycles([0, 0, 0, 0, 0, 0, -9], 1) == 0


def test_locked_cycles_window_is_inclusive():
    assert waves.locked_cycles([5, -1, 1, -0.5], 1) == 3
    assert waves.locked_cycles([], 1) == 0


def test_locked_cycles_refuses_nan():
    with pytest.raises(WaveformError):
        waves.locked_cycles([0, math.nan, 0], 1)


def test_settling_time_of_late_divider(clocks):
    reference = edges(clocks, "v(ref)")
    error = waves.phase_errors(reference, edges(clocks, "v(div)"))
    assert waves.settling_time(reference, error, 50 * PS) == pytest.approx(REF_RISES[3], abs=EXACT)
    assert waves.settling_time(reference, error, 100 * PS) == pytest.approx(REF_RISES[2], abs=EXACT)
    assert waves.settling_time(reference, error, 500 * PS) == pytest.approx(REF_RISES[0], abs=EXACT)


def test_settling_time_broken_early_or_late():
    times = 10.0 * np.arange(7)
    assert waves.settling_time(times, [9, 0, 9, 0, 0, 0, 0], 1) == 30
    assert waves.settling_time(times, [9, 0, 0, 0, 0, -9, 0], 1) == 60
    assert waves.settling_time(times, [0, -9, 0, 0, 0, 0, 0], 1) == 20


def test_settling_time_never_settled():
    assert math.isnan(waves.settling_time([0, 10, 20], [0, 0, 9], 1))


def test_settling_time_refuses_nan():
    with pytest.raises(WaveformError):
        waves.settling_time([0, 10, 20, 30], [9, math.nan, math.nan, math.nan], 1)


def test_settling_time_refuses_unequal_lengths():
    with pytest.raises(WaveformError):
        waves.settling_time([0, 10, 20, 30], [9, 0], 1)


# ==============================================================================
# detector_error
# ==============================================================================

def test_detector_error_known_answer():
    times = 20.0 * NS * np.arange(6)
    errors = np.array([900, 400, 3, -1, 3, -1]) * PS
    mean, rms = waves.detector_error(times, errors, times[2], 4)
    assert mean == pytest.approx(1 * PS, rel=1e-12)
    assert rms == pytest.approx(math.sqrt(5) * PS, rel=1e-12)


def test_detector_error_of_dithered_edges():
    # divider 4 ps late, dither +-9 ps on REFD: the error reads the 4 ps alone once the dither is out
    reference = 20.0 * NS * np.arange(8)
    dither = np.array([1, -1] * 4) * 9 * PS
    errors = waves.phase_errors(reference + dither, reference + 4 * PS, dither)
    mean, rms = waves.detector_error(reference, errors, 0.0, 8)
    assert mean == pytest.approx(4 * PS, rel=1e-9)
    assert rms == pytest.approx(4 * PS, rel=1e-9)

    early = waves.phase_errors(reference + dither, reference - 4 * PS, dither)
    assert waves.detector_error(reference, early, 0.0, 8)[0] == pytest.approx(-4 * PS, rel=1e-9)


def test_detector_error_rms_is_not_the_spread():
    times = np.arange(4.0)
    mean, rms = waves.detector_error(times, [2, 2, 2, 2], 0.0, 4)
    assert (mean, rms) == (2, 2)
    mean, rms = waves.detector_error(times, [-2, 2, -2, 2], 0.0, 4)
    assert (mean, rms) == (0, 2)


def test_detector_error_counts_from_settling():
    times = np.arange(6.0)
    assert waves.detector_error(times, [50, 50, 1, 1, 1, 1], 2.0, 4) == (1, 1)
    assert waves.detector_error(times, [50, 50, 1, 1, 1, 1], 1.5, 4) == (1, 1)
    with pytest.raises(WaveformError):
        waves.detector_error(times, [50, 50, 1, 1, 1, 1], 2.5, 4)


@pytest.mark.parametrize("times, errors, since", [
    ([0, 1, 2], [0, 1], 0.0),
    ([0, 1, 2], [0, math.nan, 1], 0.0),
    ([0, 1, 2], ["a", 1, 1], 0.0),
    ([[0, 1], [2, 3]], [[0, 1], [2, 3]], 0.0),
    ([0, 1, 2], [0, 1, 1], math.nan),
    ([], [], 0.0),
    ([0, 1, 2], [1, 1, 1], 0.5),
])
def test_detector_error_refuses_bad_input(times, errors, since):
    with pytest.raises(WaveformError):
        waves.detector_error(times, errors, since, 3)


# ==============================================================================
# average_power
# ==============================================================================

def test_average_power_of_pulsed_supply(cases):
    # 1 mA, plus 2 mA for 5 ns of every 20 ns, drawn from 1.8 V
    supply = waves.read_wrdata(cases / "supply.txt")
    time, drawn = supply["time"], -supply["i(vdd)"]
    assert waves.average_power(time, drawn, 1.8) == pytest.approx(2.7e-3, rel=1e-12)
    assert waves.average_power(time, drawn, 1.71) == pytest.approx(2.565e-3, rel=1e-12)

    # the grid is uneven, so a plain mean of the samples would be wrong
    assert np.mean(drawn) != pytest.approx(1.5e-3, rel=1e-3)


def test_average_power_keeps_sign():
    time = np.linspace(0, 1e-6, 11)
    assert waves.average_power(time, np.full(11, 2e-3), 1.8) == pytest.approx(3.6e-3)
    assert waves.average_power(time, np.full(11, -2e-3), 1.8) == pytest.approx(-3.6e-3)


def test_average_power_of_ramp():
    time = np.array([0.0, 1e-9, 4e-9])
    assert waves.average_power(time, [0, 1e-3, 4e-3], 1.0) == pytest.approx(2e-3)


@pytest.mark.parametrize("time, current", [
    ([0, 1, 2], [1, 1]),
    ([0, 2, 1], [1, 1, 1]),
    ([0], [1]),
])
def test_average_power_refuses_bad_input(time, current):
    with pytest.raises(WaveformError):
        waves.average_power(time, current, 1.8)


def test_average_power_refuses_nan():
    with pytest.raises(WaveformError):
        waves.average_power([0, 1, 2], [1e-3, math.nan, 1e-3], 1.8)


# ==============================================================================
# dither_step, correlation and sigma_from_correlation
# ==============================================================================

def test_dither_step_known_answer():
    # 600 ps of delay, +9 ps with the sign high and -9 ps with it low
    high = np.array([False, True] * 4)
    delays = 600 * PS + np.where(high, 9, -9) * PS
    assert waves.dither_step(delays, high) == pytest.approx(9 * PS, rel=1e-9)
    assert waves.dither_step(delays, ~high) == pytest.approx(-9 * PS, rel=1e-9)


def test_dither_step_of_unequal_counts():
    high = np.array([True, False, False, False])
    assert waves.dither_step([20.0, 10.0, 12.0, 14.0], high) == pytest.approx(4.0)


@pytest.mark.parametrize("delays, high", [
    ([1.0, 2.0], [True, True]),
    ([1.0, 2.0], [False, False]),
    ([1.0, 2.0], [True]),
    ([1.0, 2.0], [1, 0]),
    ([1.0, math.nan], [True, False]),
    ([], []),
])
def test_dither_step_refuses_bad_input(delays, high):
    with pytest.raises(WaveformError):
        waves.dither_step(delays, np.asarray(high))


def test_correlation_known_mean():
    signs = [1, -1, 1, -1]
    assert waves.correlation([1, -1, 1, -1], signs) == 1
    assert waves.correlation([-1, 1, -1, 1], signs) == -1
    assert waves.correlation([1, -1, 1, 1], signs) == 0.5
    assert waves.correlation([-1, -1, 1, 1], signs) == 0


@pytest.mark.parametrize("decisions, signs", [
    ([], []),
    ([1, -1], [1]),
    ([1, 0, -1], [1, 1, 1]),
    ([1, 1, 1], [1, 2, 1]),
    ([1, math.nan], [1, 1]),
])
def test_correlation_refuses_bad_input(decisions, signs):
    with pytest.raises(WaveformError):
        waves.correlation(decisions, signs)


@pytest.mark.parametrize("sigma, dither", [(1.5e-12, 2.25e-12), (3e-12, 2.25e-12), (10e-12, 9e-12),
                                           (2e-12, 36e-12 / 16)])
def test_sigma_from_correlation_inverts_model(sigma, dither):
    mean = math.erf(dither / sigma / math.sqrt(2))
    assert waves.sigma_from_correlation(mean, dither) == pytest.approx(sigma, rel=1e-9)


def test_sigma_from_correlation_known_point():
    # 2 Phi(1) - 1 = 0.6827
    assert waves.sigma_from_correlation(0.6826894921370859, 4.5e-12) == pytest.approx(4.5e-12, rel=1e-9)
    assert waves.sigma_from_correlation(0.9544997361036416, 4.5e-12) == pytest.approx(2.25e-12, rel=1e-9)


def test_sigma_from_seeded_decisions():
    # bang-bang decisions on a dithered edge with Gaussian jitter of known sigma
    generator = np.random.default_rng(7)
    sigma, dither = 4e-12, 4.5e-12
    signs = generator.choice([-1, 1], size=40_000)
    decisions = np.where(signs * dither + generator.normal(0, sigma, signs.size) > 0, 1, -1)
    mean = waves.correlation(decisions, signs)
    assert waves.sigma_from_correlation(mean, dither) == pytest.approx(sigma, rel=0.03)


@pytest.mark.parametrize("mean", [0.0, 1.0, -0.4, 1.2, math.nan])
def test_sigma_from_correlation_outside_range(mean):
    assert math.isnan(waves.sigma_from_correlation(mean, 4.5e-12))
