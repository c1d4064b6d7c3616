# ==============================================================================
# test_substitute.py   counts and signs of the locked-start cycles
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import substitute  # noqa: E402
from leajit import waves  # noqa: E402

T = 20e-9
N = 16


def clean_edges(cycles=10, late=20e-12):
    """REF edges, divider edges late by `late`, and N CK edges a divider cycle."""
    ref = 100e-9 + T * np.arange(cycles + 1)
    divided = ref + late
    ck = divided[0] + (T / N) * np.arange(N * cycles + 1) - 1e-12
    return ref, divided, ck


# ---- count errors

def test_count_clean():
    ref, divided, ck = clean_edges()
    assert substitute.count_errors(ref, divided, ck, N, T) == 0


def test_count_missing_divider_edge():
    ref, divided, ck = clean_edges()
    assert substitute.count_errors(ref, np.delete(divided, 4), ck, N, T) == 2


def test_count_extra_divider_edge():
    ref, divided, ck = clean_edges()
    extra = np.sort(np.append(divided, divided[3] + T / 4))
    assert substitute.count_errors(ref, extra, ck, N, T) >= 2


def test_count_wrong_modulus():
    ref, divided, ck = clean_edges()
    fewer = np.delete(ck, np.arange(5, len(ck), N))
    assert substitute.count_errors(ref, divided, fewer, N, T) > 0
    assert substitute.count_errors(ref, divided, ck, N // 2, T) == 10


def test_count_garbled():
    ref, divided, ck = clean_edges()
    with pytest.raises(waves.WaveformError):
        substitute.count_errors(ref, divided * np.nan, ck, N, T)
    with pytest.raises(waves.WaveformError):
        substitute.count_errors(ref[:1], divided, ck, N, T)


# ---- decision signs

def test_signs_right_both_ways():
    phase = np.array([20e-12, -30e-12, 8e-12])
    assert substitute.sign_errors(phase, np.array([1, -1, 1]), 5e-12) == (0, 3)


def test_signs_swapped():
    phase = np.array([20e-12, -30e-12, 8e-12])
    assert substitute.sign_errors(phase, np.array([-1, 1, -1]), 5e-12) == (3, 3)


def test_signs_small_errors_not_judged():
    phase = np.array([2e-12, -30e-12])
    assert substitute.sign_errors(phase, np.array([-1, -1]), 5e-12) == (0, 1)


def test_signs_garbled():
    with pytest.raises(waves.WaveformError):
        substitute.sign_errors(np.array([1e-12]), np.array([0]), 5e-12)
    with pytest.raises(waves.WaveformError):
        substitute.sign_errors(np.array([1e-12, 2e-12]), np.array([1]), 5e-12)


# ---- control-voltage moves

def test_moves():
    moves = np.array([5e-6, -5e-6, 1e-6, -1e-6])
    expected = np.array([1.0, -1.0, -1.0, 0.1])
    assert substitute.move_errors(moves, expected, 0.5) == (1, 3)
    assert substitute.move_errors(-moves, expected, 0.5) == (2, 3)


def test_moves_garbled():
    with pytest.raises(waves.WaveformError):
        substitute.move_errors(np.array([np.inf]), np.array([1.0]), 0.5)


# ---- ring fit

def test_fit_known_answer():
    kappa, kappa_p = 0.5, 0.01
    rows = []
    for vctrl, vprop in [(0.65, 0.85), (0.85, 0.85), (1.05, 0.85), (0.82, 0.85), (0.84, 0.85), (0.86, 0.85),
                         (0.84, 1.05), (0.84, 0.65)]:
        rows.append((vctrl, vprop, 800e6 * (1 + kappa * (vctrl - 0.84) + kappa_p * (vprop - 0.85))))
    fit = substitute.RingFit(rows, 0.84, 0.85, [1] * len(rows))
    assert fit(0.84, 0.85) == pytest.approx(800e6, rel=1e-9)
    assert (fit(0.85, 0.85) - fit(0.83, 0.85)) / 0.02 / 800e6 == pytest.approx(kappa, rel=1e-6)
    assert (fit(0.84, 0.95) - fit(0.84, 0.75)) / 0.2 / 800e6 == pytest.approx(kappa_p, rel=1e-6)
    assert fit.solve(804e6, 0.85) == pytest.approx(0.85, abs=1e-9)


def test_fit_needs_both_spans():
    rows = [(0.84 + 0.001 * index, 0.85, 800e6 + index) for index in range(8)]
    with pytest.raises(substitute.SubstituteError):
        substitute.RingFit(rows, 0.84, 0.85, [1] * len(rows))
