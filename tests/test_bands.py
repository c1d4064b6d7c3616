# ==============================================================================
# test_bands.py          band table arithmetic
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from leajit import bands  # noqa: E402

VOLTS = np.linspace(0.4, 1.3, 19)


def exponential(f_mid, kappa=0.5):
    return VOLTS.copy(), f_mid * np.exp(kappa * (VOLTS - bands.VMID))


def linear(f_lo, f_hi):
    return VOLTS.copy(), np.linspace(f_lo, f_hi, len(VOLTS))


# ---- known answers ---------------------------------------------------------------

def test_kappa_of_an_exponential_curve():
    table = {0: exponential(800e6, 0.5)}
    assert bands.kappa(table, 0) == pytest.approx(0.5, rel=1e-3)
    table = {0: exponential(800e6, 0.25)}
    assert bands.kappa(table, 0, 1.0) == pytest.approx(0.25, rel=1e-3)


def test_kappa_at_the_ends_of_the_sweep():
    table = {0: exponential(800e6, 0.5)}
    assert bands.kappa(table, 0, 1.3) == pytest.approx(0.5, rel=0.02)
    assert bands.kappa(table, 0, 0.4) == pytest.approx(0.5, rel=0.02)


def test_kappa_sign_follows_the_slope():
    volts, freq = linear(500e6, 400e6)
    assert bands.kappa({0: (volts, freq)}, 0) < 0


def test_range_ends():
    table = {0: linear(300e6, 450e6), 1: linear(400e6, 600e6), 2: linear(550e6, 900e6)}
    assert bands.f_min(table) == pytest.approx(300e6)
    assert bands.f_max(table) == pytest.approx(900e6)
    assert bands.frequency_at(table, 1, 0.85) == pytest.approx(500e6)


def test_overlap_share_of_the_narrower_span():
    # spans 150 and 200 MHz, overlap 50 MHz, so a third of the narrower one
    table = {0: linear(300e6, 450e6), 1: linear(400e6, 600e6)}
    value, band = bands.overlap(table)
    assert value == pytest.approx(50 / 150)
    assert band == 0


def test_gap_is_negative():
    table = {0: linear(300e6, 400e6), 1: linear(420e6, 600e6)}
    assert bands.overlap(table)[0] == pytest.approx(-20 / 100)


# ---- worst case in both orders -----------------------------------------------------

def chain(shares, span=100e6, start=300e6):
    """Bands of equal span whose adjacent overlaps are the given shares."""
    table, low = {}, start
    for band in range(len(shares) + 1):
        table[band] = linear(low, low + span)
        if band < len(shares):
            low += span * (1 - shares[band])
    return table


@pytest.mark.parametrize("shares, worst", [((0.1, 0.5), 0), ((0.5, 0.1), 1), ((0.3, -0.2, 0.4), 1)])
def test_least_overlap_found_in_either_order(shares, worst):
    value, band = bands.overlap(chain(shares))
    assert band == worst
    assert value == pytest.approx(min(shares))


def test_target_picks_the_band_nearest_at_vmid():
    table = {band: exponential(f_mid) for band, f_mid in enumerate((600e6, 700e6, 790e6, 900e6))}
    band, volts = bands.target(table, 800e6)
    assert band == 2
    assert volts == pytest.approx(bands.VMID + np.log(800 / 790) / 0.5, abs=2e-3)

    table = {band: exponential(f_mid) for band, f_mid in enumerate((600e6, 810e6, 900e6))}
    band, volts = bands.target(table, 800e6)
    assert band == 1 and volts < bands.VMID


# ---- garbled input -----------------------------------------------------------------

@pytest.mark.parametrize("table", [
    {},
    {0: (VOLTS, np.full(len(VOLTS), np.nan))},
    {0: (VOLTS, np.ones(3))},
    {0: (VOLTS[::-1], np.linspace(1e8, 2e8, len(VOLTS)))},
    {0: (VOLTS, np.zeros(len(VOLTS)))},
    {0: ("abc", "def")},
])
def test_garbled_tables_fail(table):
    with pytest.raises(bands.BandError):
        bands.f_min(table)


def test_missing_or_distant_band_fails():
    table = {0: linear(300e6, 450e6), 2: linear(400e6, 600e6)}
    with pytest.raises(bands.BandError):
        bands.overlap(table)
    with pytest.raises(bands.BandError):
        bands.kappa(table, 1)
    with pytest.raises(bands.BandError):
        bands.kappa(table, 0, 1.35)


def test_unreachable_target_fails():
    table = {0: linear(300e6, 450e6), 1: linear(400e6, 600e6)}
    with pytest.raises(bands.BandError):
        bands.target(table, 800e6)


# ---- operating point from a few points ------------------------------------------------

def test_solve_is_exact_on_a_parabola():
    volts = np.array([0.4, 0.6, 0.85, 1.0, 1.3])
    freq = 500e6 + 400e6 * (volts - 0.4) + 300e6 * (volts - 0.4) ** 2
    # 800 MHz at 0.4 + x with 3x^2 + 4x - 3 = 0
    expected = 0.4 + (-4 + np.sqrt(16 + 36)) / 6
    assert bands.solve({3: (volts, freq)}, 3, 800e6) == pytest.approx(expected, abs=1e-9)


def test_solve_on_an_exponential_band():
    volts = np.array([0.75, 0.80, 0.85])
    freq = 700e6 * np.exp(0.5 * (volts - 0.85))
    assert bands.solve({0: (volts, freq)}, 0, 690e6) == pytest.approx(0.85 + 2 * np.log(690 / 700), abs=1e-5)


def test_solve_uses_the_points_about_the_target():
    # linear below 0.85 V and steeper above, so only the upper points give the answer
    volts = np.array([0.4, 0.6, 0.85, 1.0, 1.3])
    freq = np.where(volts <= 0.85, 400e6 + 200e6 * volts, 570e6 + 600e6 * (volts - 0.85))
    assert bands.solve({0: (volts, freq)}, 0, 840e6) == pytest.approx(0.85 + 270 / 600, abs=1e-6)
    assert bands.solve({0: (volts, freq)}, 0, 500e6) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("volts, freq, target", [
    ((0.4, 1.3), (500e6, 900e6), 800e6),
    ((0.4, 0.85, 1.3), (500e6, 700e6, 900e6), 950e6),
    ((0.4, 0.85, 1.3), (500e6, 700e6, 900e6), 450e6),
    ((0.4, 0.85, 1.3), (500e6, 950e6, 900e6), 800e6),
])
def test_solve_refuses_what_it_cannot_place(volts, freq, target):
    with pytest.raises(bands.BandError):
        bands.solve({0: (np.array(volts), np.array(freq))}, 0, target)
