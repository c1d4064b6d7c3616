# ==============================================================================
# waves.py               waveform reading and timing measurements
# ==============================================================================
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# ---- reading -------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"no waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0].split()]
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path} has no header of vector names (write it with wr_vecnames)")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path} names a vector twice")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    waves = dict(zip(names, data.T))
    check_time(waves[names[0]])
    return waves


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def finite(values, what):
    """values as a float array, or WaveformError if any is not finite."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError(f"{what} holds a value that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{what} holds a value that is not finite")
    return values


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise WaveformError("a waveform needs at least two time points")
    if not np.all(np.diff(time) > 0):
        raise WaveformError("time does not increase")
    return time


# ---- edges and frequency ----------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time, value = check_time(time), np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise WaveformError("time and value differ in length")
    if not np.all(np.isfinite(value)):
        raise WaveformError("the waveform holds a value that is not finite")
    if edge not in ("rise", "fall"):
        raise WaveformError(f"unknown edge {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start=None, stop=None):
    """Mean frequency of rising-edge times within [start, stop]."""
    edges = finite(edges, "the edge list")
    if np.any(np.diff(edges) <= 0):
        raise WaveformError("edge times do not increase")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 3:
        raise WaveformError(f"only {len(edges)} edges in the window, too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# ---- loop timing -------------------------------------------------------------------

def phase_errors(reference, divided, dither=None):
    """For each reference edge, the nearest divider edge less the reference edge.

    dither, one value per reference edge, is the delay that the DTC added to that edge; it is
    taken out, so a locked loop reads zero on average. Positive means the divider edge is late.
    """
    reference, divided = finite(reference, "the reference edges"), finite(divided, "the divider edges")
    if len(reference) == 0 or len(divided) == 0:
        raise WaveformError("no reference or no divider edges")
    if np.any(np.diff(divided) <= 0) or np.any(np.diff(reference) <= 0):
        raise WaveformError("edge times do not increase")
    index = np.clip(np.searchsorted(divided, reference), 1, len(divided) - 1)
    before, after = divided[index - 1], divided[index]
    nearest = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    if len(divided) == 1:
        nearest = np.full_like(reference, divided[0])
    error = nearest - reference
    if dither is not None:
        dither = finite(dither, "the dither")
        if dither.shape != reference.shape:
            raise WaveformError("one dither value is needed for each reference edge")
        error = error + dither
    return error


def locked_cycles(errors, window):
    """Cycles at the end of the run, in a row, whose error lies within +-window."""
    errors = np.asarray(errors, float)
    if not np.all(np.isfinite(errors)):
        raise WaveformError("a phase error is not finite")
    count = 0
    for error in errors[::-1]:
        if abs(error) > window:
            break
        count += 1
    return count


def settling_time(times, errors, window):
    """Time of the first edge after which every error stays within +-window, or nan."""
    times, errors = finite(times, "the edge times"), finite(errors, "the phase errors")
    if times.shape != errors.shape or len(times) == 0:
        raise WaveformError("one time is needed for each phase error")
    outside = np.nonzero(np.abs(errors) > window)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] + 1 >= len(times):
        return math.nan
    return float(times[outside[-1] + 1])


def detector_error(times, errors, since, fewest):
    """(mean, rms) of the phase errors of the edges at or after since, of which there must be fewest."""
    times, errors = finite(times, "the edge times"), finite(errors, "the phase errors")
    if times.ndim != 1 or times.shape != errors.shape:
        raise WaveformError("one time is needed for each phase error")
    if not math.isfinite(since):
        raise WaveformError("no settling time to count from")
    kept = errors[times >= since]
    if len(kept) < fewest:
        raise WaveformError(f"{len(kept)} settled phase errors, at least {fewest} are needed")
    return float(np.mean(kept)), float(np.sqrt(np.mean(kept * kept)))


def average_power(time, current, volts):
    """Mean power drawn from a supply of fixed voltage, from its current (positive into the circuit)."""
    time, current = check_time(time), finite(current, "the supply current")
    if current.shape != time.shape:
        raise WaveformError("time and current differ in length")
    return volts * np.trapezoid(current, time) / (time[-1] - time[0])


# ---- dither correlation ------------------------------------------------------------

def dither_step(delays, high):
    """Half the difference of the mean delays with the dither sign high and low."""
    delays = finite(delays, "the delays")
    high = np.asarray(high)
    if delays.ndim != 1 or high.shape != delays.shape or high.dtype != bool:
        raise WaveformError("one sign, True or False, is needed for each delay")
    if high.all() or not high.any():
        raise WaveformError("the delays need both dither signs")
    return float(0.5 * (delays[high].mean() - delays[~high].mean()))


def correlation(decisions, signs):
    """Mean of decision times dither sign, both given as +1 or -1."""
    decisions, signs = np.asarray(decisions), np.asarray(signs)
    if len(decisions) == 0 or decisions.shape != signs.shape:
        raise WaveformError("decisions and signs must be non-empty and of one length")
    for name, values in (("decision", decisions), ("sign", signs)):
        if not np.all(np.isin(values, (-1, 1))):
            raise WaveformError(f"every {name} must be +1 or -1")
    return float(np.mean(decisions * signs))


def sigma_from_correlation(mean, dither):
    """sigma from m = 2 Phi(dither/sigma) - 1, or nan where m is not inside (0, 1)."""
    from statistics import NormalDist

    if not 0 < mean < 1:
        return math.nan
    return dither / NormalDist().inv_cdf((1 + mean) / 2)
