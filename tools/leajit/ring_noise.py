# ==============================================================================
# ring_noise.py          bias-line FM noise arithmetic for the ring
# ==============================================================================
import math

import numpy as np


class NoiseError(ValueError):
    pass


def _array(values, what, ndim):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{what} holds a value that is not a number") from None
    if values.ndim != ndim:
        raise NoiseError(f"{what} needs {ndim} dimension(s), not {values.ndim}")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{what} is empty or holds a value that is not finite")
    return values


# ---- line sensitivities --------------------------------------------------------

def sensitivities(shifts, steps, worst_condition=1e3):
    """df/dV of each line in Hz/V, from one injection per line.

    shifts[k] is the frequency change in Hz that injection k made, and steps[k][i] the change of
    line i's voltage in V that it made. An injection into one line also moves the lines mirrored
    from it, so the partial derivatives come from solving steps @ w = shifts, not from dividing.
    """
    shifts = _array(shifts, "frequency shifts", 1)
    steps = _array(steps, "line steps", 2)
    if steps.shape != (len(shifts), len(shifts)):
        raise NoiseError(f"{len(shifts)} injections need a {len(shifts)} x {len(shifts)} table of line steps, not {steps.shape}")
    if np.linalg.cond(steps) > worst_condition:
        raise NoiseError("the injections do not move the lines apart enough to tell them from each other")
    return np.linalg.solve(steps, shifts)


# ---- phase noise ---------------------------------------------------------------

def fm_to_dbc(spectrum, offset):
    """L(offset) in dBc/Hz from a one-sided frequency noise density in Hz/sqrt(Hz).

    L = S_f / (2 fm^2), valid where the phase deviation is small, as it is at 1 MHz here.
    """
    spectrum, offset = float(spectrum), float(offset)
    if not (math.isfinite(spectrum) and spectrum > 0):
        raise NoiseError(f"frequency noise density {spectrum} is not a positive number")
    if not (math.isfinite(offset) and offset > 0):
        raise NoiseError(f"offset {offset} Hz is not a positive number")
    return 10 * math.log10(spectrum ** 2 / (2 * offset ** 2))


# ---- linearity -----------------------------------------------------------------

def linearity(volts, values, centre, span):
    """Worst deviation of the slope d(values)/d(volts) within centre +- span from its slope at
    centre, as a share of that slope."""
    volts = _array(volts, "sweep voltages", 1)
    values = _array(values, "swept values", 1)
    if volts.shape != values.shape or len(volts) < 3:
        raise NoiseError("the sweep needs two arrays of one length, at least three points")
    if not np.all(np.diff(volts) > 0):
        raise NoiseError("sweep voltages do not increase")
    if not (volts[0] <= centre - span and centre + span <= volts[-1]):
        raise NoiseError(f"the sweep {volts[0]} to {volts[-1]} V does not cover {centre} +- {span} V")
    slope = np.gradient(values, volts)
    middle = float(np.interp(centre, volts, slope))
    scale = np.ptp(values) / np.ptp(volts)
    if scale == 0 or abs(middle) < 1e-6 * scale:
        raise NoiseError("the slope at the centre is zero")
    inside = (volts >= centre - span - 1e-12) & (volts <= centre + span + 1e-12)
    return float(np.max(np.abs(slope[inside] / middle - 1)))
