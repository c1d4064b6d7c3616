# ==============================================================================
# spur.py                reference spurs from control-voltage ripple
# ==============================================================================
import math

import numpy as np

# Tones are multiples of f_ref/2: the alternating decisions of a locked bang-bang loop repeat every
# two REF cycles, so the window must hold a whole number of those.
HALVES = (1, 2, 3, 4, 5, 6)
REFERENCE = (2, 4, 6)
HALF_RATE = 1
LEAST_POINTS = 8         # samples in one period of the highest tone, at least


class SpurError(ValueError):
    pass


# ---- checks --------------------------------------------------------------------

def _samples(time, value, what):
    if time is None or value is None:
        raise SpurError(f"no {what} waveform")
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise SpurError(f"{what} holds a value that is not a number") from None
    if time.ndim != 1 or value.shape != time.shape:
        raise SpurError(f"{what}: time and value must be one-dimensional and of one length")
    if len(time) < 2:
        raise SpurError(f"{what} holds fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError(f"{what} holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise SpurError(f"{what}: time does not increase")
    return time, value


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpurError(f"{what} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SpurError(f"{what} must be positive and finite, not {value}")
    return value


# ---- piecewise-linear integrals ---------------------------------------------------

def _clip(time, value, start, stop):
    """Samples inside [start, stop], with both ends interpolated onto the grid."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def _mean(time, value, start, stop):
    t, v = _clip(time, value, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def _fourier(time, value, omega):
    """Integral of value(t) exp(-j omega t) with value linear between samples, exactly."""
    a = -1j * omega
    kernel = np.exp(a * time)
    slope = np.diff(value) / np.diff(time)
    ends = value[-1] * kernel[-1] - value[0] * kernel[0]
    return ends / a - np.sum(slope * np.diff(kernel)) / (a * a)


# ---- tones ---------------------------------------------------------------------

def tones(time, value, f_ref, cycles, stop=None, what="the waveform"):
    """Complex peak amplitudes of value at k f_ref/2 for k in HALVES, over the `cycles` REF cycles
    that end at stop (the last sample if None). value(t) is about Re(a_k exp(j 2 pi k f_ref t / 2)).

    A straight drift (the pump's up and down mismatch, which the loop would take out with its
    decisions) is removed first, its slope taken from the means of the first and last two-cycle
    periods, which a periodic ripple does not move. Returns (amplitudes, drift in V/s, the
    window's peak-to-peak without the drift).
    """
    time, value = _samples(time, value, what)
    f_ref = _positive(f_ref, "f_ref")
    if not isinstance(cycles, (int, np.integer)) or cycles < 4 or cycles % 2:
        raise SpurError(f"the window needs an even number of REF cycles, at least 4, not {cycles!r}")
    stop = time[-1] if stop is None else float(stop)
    if not math.isfinite(stop) or stop > time[-1]:
        raise SpurError(f"{what} ends at {time[-1]:.6e} s, before the window's end {stop:.6e} s")
    period = 1 / f_ref
    start = stop - cycles * period
    if start < time[0]:
        raise SpurError(f"{what} spans {(time[-1] - time[0]) / period:.2f} REF cycles up to the window's end, "
                        f"fewer than the {cycles} asked for")
    t, v = _clip(time, value, start, stop)
    coarsest = np.max(np.diff(t))
    if coarsest > period / (max(HALVES) / 2) / LEAST_POINTS:
        raise SpurError(f"{what} has a {coarsest * 1e12:.0f} ps gap between samples, too coarse for "
                        f"{max(HALVES) / 2:g} f_ref")

    # drift from the first and last two-cycle means
    pair = 2 * period
    first, last = _mean(t, v, start, start + pair), _mean(t, v, stop - pair, stop)
    drift = (last - first) / (stop - start - pair)
    v = v - drift * (t - start)

    amplitudes = {}
    for half in HALVES:
        omega = math.pi * half * f_ref
        amplitudes[half] = 2 * _fourier(t, v, omega) / (stop - start)
    return amplitudes, drift, float(v.max() - v.min())


# ---- FM sidebands ------------------------------------------------------------------

def sideband_dbc(f_vco, kappa, kappa_p, ctrl, prop, offset, combine="phasor"):
    """Level of each first FM sideband, in dBc, for control tones ctrl on VCTRL and prop on VPROP
    (complex peak amplitudes in V at the same offset frequency, from one run).

    beta = f_vco (kappa a_ctrl + kappa_P a_prop) / f_m and the sideband is 20 log10(beta/2).
    combine="phasor" adds the two deviations with their phases, "sum" adds their magnitudes, the
    conservative bound when the phases are not known.
    """
    f_vco = _positive(f_vco, "f_vco")
    offset = _positive(offset, "the offset frequency")
    kappa, kappa_p = (_finite(gain, name) for gain, name in ((kappa, "kappa"), (kappa_p, "kappa_P")))
    ctrl, prop = complex(ctrl), complex(prop)
    if not all(math.isfinite(part) for part in (ctrl.real, ctrl.imag, prop.real, prop.imag)):
        raise SpurError("a control tone is not finite")
    if combine == "phasor":
        deviation = f_vco * abs(kappa * ctrl + kappa_p * prop)
    elif combine == "sum":
        deviation = f_vco * (abs(kappa * ctrl) + abs(kappa_p * prop))
    else:
        raise SpurError(f"unknown combination {combine!r}")
    beta = deviation / offset
    return 20 * math.log10(beta / 2) if beta > 0 else -math.inf


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpurError(f"{what} is not a number") from None
    if not math.isfinite(value):
        raise SpurError(f"{what} is not finite")
    return value


def spurs(time, vctrl, vprop, f_ref, f_vco, kappa, kappa_p, cycles, stop=None, combine="phasor",
          prop_time=None):
    """Spur levels from VCTRL and VPROP over one window. prop_time gives VPROP its own samples.

    Returns a dict: 'tones' maps each k of HALVES to its sideband in dBc at k f_ref/2,
    'ref_spur_dbc' is the worst of f_ref, 2 f_ref and 3 f_ref, 'half_rate_spur_dbc' the f_ref/2
    tone, and 'ctrl'/'prop' hold each waveform's (amplitudes, drift, peak-to-peak).
    """
    ctrl = tones(time, vctrl, f_ref, cycles, stop, "VCTRL")
    prop = tones(time if prop_time is None else prop_time, vprop, f_ref, cycles, stop, "VPROP")
    levels = {half: sideband_dbc(f_vco, kappa, kappa_p, ctrl[0][half], prop[0][half], half * f_ref / 2, combine)
              for half in HALVES}
    return {"tones": levels,
            "ref_spur_dbc": max(levels[half] for half in REFERENCE),
            "half_rate_spur_dbc": levels[HALF_RATE],
            "ctrl": ctrl, "prop": prop}
