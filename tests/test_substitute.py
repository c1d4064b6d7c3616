# ==============================================================================
# test_substitute.py   ring fit of the two-run substitute
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import substitute  # noqa: E402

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
