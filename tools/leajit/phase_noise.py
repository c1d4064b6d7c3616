# ==============================================================================
# phase_noise.py         impulse sensitivity and phase-noise arithmetic
# ==============================================================================
import math
from pathlib import Path

import numpy as np

TWO_PI = 2 * math.pi
LEAST_KICKS = 20
WIDEST_GAP = TWO_PI / 8      # largest phase step between neighbouring kicks
SAME_PHASE = 1e-9            # rad, two kicks closer than this sit at one phase


class BudgetError(ValueError):
    pass


def _array(values, what, ndim=1):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{what} holds a value that is not a number") from None
    if values.ndim != ndim:
        raise BudgetError(f"{what} needs {ndim} dimension(s), not {values.ndim}")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BudgetError(f"{what} is empty or holds a value that is not finite")
    return values


# ---- phase shifts from edge times ------------------------------------------------

def kick_shift(edges, kick, settle=3, count=4, worst_residual=None):
    """Time shift of the edges after a kick, (shift, period) in s.

    The last `count` edges before the kick and `count` edges starting `settle` edges after it are
    fitted with one period and two offsets, so a constant period on both sides is assumed. A shift
    below zero means the edges came earlier, a phase advance.
    """
    edges = _array(edges, "edge times")
    if not np.all(np.diff(edges) > 0):
        raise BudgetError("edge times do not increase")
    first_after = int(np.searchsorted(edges, kick))
    before = np.arange(first_after - count, first_after)
    after = np.arange(first_after + settle, first_after + settle + count)
    if before[0] < 0 or after[-1] >= len(edges):
        raise BudgetError(f"a kick at {kick:.4e} s needs {count} edges before it and {settle + count} after it")
    index = np.concatenate((before, after)).astype(float)
    late = np.concatenate((np.zeros(count), np.ones(count)))
    design = np.column_stack((np.ones_like(index), index, late))
    solution, *_ = np.linalg.lstsq(design, edges[index.astype(int)], rcond=None)
    _, period, shift = solution
    if period <= 0:
        raise BudgetError("the fitted period is not positive")
    if worst_residual is not None:
        residual = edges[index.astype(int)] - design @ solution
        if np.max(np.abs(residual)) > worst_residual:
            raise BudgetError(f"the edges about the kick at {kick:.4e} s stray {np.max(np.abs(residual)):.3e} s "
                              "from one period, so the ring is not settled")
    return float(shift), float(period)


def rising_edges(time, values, low, high, share=0.25):
    """Rising crossings of the mid level, each after the wave has been below low + share * swing.

    A kick near a falling node's mid level can lift it back over the mid level for a moment, and
    that crossing is no rising edge, so it is dropped.
    """
    time, values = _array(time, "time"), _array(values, "waveform")
    if time.shape != values.shape or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise BudgetError("the waveform needs rising times and one value each")
    if not high > low:
        raise BudgetError("the waveform's high level is not above its low level")
    middle, floor = (low + high) / 2, low + share * (high - low)
    index = np.nonzero((values[:-1] < middle) & (values[1:] >= middle))[0]
    below = np.concatenate(([0], np.cumsum(values < floor)))
    kept, last = [], 0
    for at in index:
        if below[at + 1] - below[last] > 0:
            kept.append(at)
            last = at + 1
    kept = np.array(kept, dtype=int)
    t0, t1, v0, v1 = time[kept], time[kept + 1], values[kept], values[kept + 1]
    return t0 + (middle - v0) * (t1 - t0) / (v1 - v0)


def phase_of(when, edges):
    """Phase in rad, 0 to 2 pi, of a time after the last of a node's rising edges before it."""
    edges = _array(edges, "edge times")
    index = int(np.searchsorted(edges, when, side="right")) - 1
    if index < 0 or index + 1 >= len(edges):
        raise BudgetError(f"{when:.4e} s does not lie between two edges")
    start, stop = edges[index], edges[index + 1]
    return TWO_PI * (when - start) / (stop - start)


# ---- impulse sensitivity function ---------------------------------------------------

def isf(phases, values, least=LEAST_KICKS, widest=WIDEST_GAP):
    """(phases, values) of an impulse sensitivity function over one period, sorted and checked.

    Phases lie from 0 to 2 pi. A kick at 2 pi is the kick at 0 again, and kicks at one phase
    must agree, since the function is periodic.
    """
    phases, values = _array(phases, "ISF phases"), _array(values, "ISF values")
    if phases.shape != values.shape:
        raise BudgetError("ISF phases and values differ in length")
    if np.any(phases < 0) or np.any(phases > TWO_PI):
        raise BudgetError("an ISF phase lies outside one period (0 to 2 pi)")
    wrapped = np.where(phases >= TWO_PI - SAME_PHASE, phases - TWO_PI, phases)
    wrapped = np.where(np.abs(wrapped) < SAME_PHASE, 0.0, wrapped)
    order = np.argsort(wrapped, kind="stable")
    wrapped, values = wrapped[order], values[order]
    scale = max(float(np.max(np.abs(values))), 1e-30)
    same = np.diff(wrapped) < SAME_PHASE
    if np.any(same):
        if np.any(np.abs(np.diff(values)[same]) > 1e-6 * scale):
            raise BudgetError("two kicks at one phase disagree, so the ISF is not periodic")
        keep = np.concatenate(([True], ~same))
        wrapped, values = wrapped[keep], values[keep]
    if len(wrapped) < least:
        raise BudgetError(f"the ISF has {len(wrapped)} distinct kicks, fewer than {least}")
    gaps = np.diff(np.concatenate((wrapped, [wrapped[0] + TWO_PI])))
    if gaps.max() > widest:
        raise BudgetError(f"the kicks leave a gap of {gaps.max():.3f} rad in the period")
    return wrapped, values


def isf_at(function, phases):
    """The ISF at any phases, linear between kicks and wrapped at the period."""
    grid, values = function
    phases = np.mod(_array(np.atleast_1d(phases), "phases"), TWO_PI)
    closed = np.concatenate(([grid[-1] - TWO_PI], grid, [grid[0] + TWO_PI]))
    around = np.concatenate(([values[-1]], values, [values[0]]))
    return np.interp(phases, closed, around)


def _segments(function):
    grid, values = function
    closed = np.concatenate((grid, [grid[0] + TWO_PI]))
    ends = np.concatenate((values, [values[0]]))
    return np.diff(closed), ends[:-1], ends[1:]


def gamma_dc(function):
    """Mean of the ISF over the period, exact for the piecewise-linear function."""
    width, left, right = _segments(function)
    return float(np.sum(width * (left + right) / 2) / TWO_PI)


def gamma_rms(function):
    """RMS of the ISF over the period, exact for the piecewise-linear function."""
    width, left, right = _segments(function)
    return float(math.sqrt(np.sum(width * (left ** 2 + left * right + right ** 2) / 3) / TWO_PI))


# ---- cyclostationary sources ----------------------------------------------------------

def _frozen(isf_values, densities):
    isf_values = _array(isf_values, "ISF at the frozen points")
    densities = _array(densities, "noise densities at the frozen points")
    if isf_values.shape != densities.shape:
        raise BudgetError("ISF values and noise densities differ in number of frozen points")
    if np.any(densities < 0):
        raise BudgetError("a noise density is negative")
    return isf_values, densities


def white_effective(isf_values, densities):
    """Gamma_eff,rms^2 times the source's peak density, in A^2/Hz.

    The points must be equally spaced over one period. The source's density at each point is
    its peak density times alpha^2, so mean(Gamma^2 S) is Gamma_eff,rms^2 i_n^2/df (Hajimiri and
    Lee, A general theory of phase noise in electrical oscillators, section on cyclostationary noise
    sources).
    """
    isf_values, densities = _frozen(isf_values, densities)
    return float(np.mean(isf_values ** 2 * densities))


def flicker_effective(isf_values, densities):
    """Gamma_eff,dc^2 times the source's density at the offset, in A^2/Hz.

    A slow source is modulated by the cycle as alpha(x) = sqrt(S(x)/S_peak), so only the mean of
    Gamma times alpha carries it to the carrier (same paper, sections on cyclostationary noise sources
    and on the upconversion of 1/f noise). The sign of each
    point comes from its ISF value, since a source's current into its node keeps one sign.
    """
    isf_values, densities = _frozen(isf_values, densities)
    return float(np.mean(isf_values * np.sqrt(densities)) ** 2)


# ---- device noise from ngspice ----------------------------------------------------------

# BSIM4's generators, and the suffixes of the kit resistors' two
MOS_GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
RESISTOR_GENERATORS = {"thermal", "1overf"}


def read_noise(path):
    """Columns of a wrdata file of a noise1 plot, by lower-case name.

    'wrdata all' writes the frequency scale twice, so a name may repeat only with equal columns.
    """
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"no noise file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BudgetError(f"{path} holds no noise points")
    names = [name.lower() for name in lines[0].split()]
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BudgetError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BudgetError(f"{path}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise BudgetError(f"{path} holds a value that is not finite")
    columns = {}
    for name, column in zip(names, rows.T):
        if name in columns and not np.array_equal(columns[name], column):
            raise BudgetError(f"{path} names {name} twice with different values")
        columns[name] = column
    if "frequency" not in columns:
        raise BudgetError(f"{path} has no frequency column")
    return columns


def noise_sources(columns):
    """{(element, 'white' or 'flicker'): density^2 in (unit)^2/Hz} from the columns of a noise1 plot.

    An element is its instance path (m.xring.xinna.msky130_fd_pr__nfet_01v8). Its 1overf generator
    is flicker and every other generator is white. An element's total is used only where no
    generator of its own is listed.
    """
    elements = {}
    for name, values in columns.items():
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum":
            continue
        body = name[len("onoise."):]
        parts = body.split(".")
        if len(parts) < 3:
            raise BudgetError(f"noise vector {name} names no element path")
        generator, element = None, body
        if parts[-1] in MOS_GENERATORS:
            generator, element = parts[-1], ".".join(parts[:-1])
        else:
            stem, _, suffix = parts[-1].rpartition("_")
            if suffix in RESISTOR_GENERATORS and stem:
                generator, element = suffix, ".".join(parts[:-1] + [stem])
        values = np.asarray(values, dtype=float)
        if np.any(values < 0) or not np.all(np.isfinite(values)):
            raise BudgetError(f"noise vector {name} holds a negative or non-finite density")
        elements.setdefault(element, {})[generator] = values ** 2
    if not elements:
        raise BudgetError("the noise plot lists no device's noise (run noise with points per summary)")
    result = {}
    for element, found in elements.items():
        own = {key: value for key, value in found.items() if key is not None} or {"thermal": found[None]}
        for generator, value in own.items():
            key = (element, "flicker" if generator == "1overf" else "white")
            result[key] = result.get(key, 0) + value
    return result


def owner(element, depth):
    """The instance that owns a noise element, `depth` levels of subcircuit down (xring.xinna is 2)."""
    parts = element.split(".")
    if len(parts) < depth + 2:
        raise BudgetError(f"noise element {element} lies less than {depth} levels down")
    return ".".join(parts[1:depth + 1])


# ---- single-sideband phase noise -------------------------------------------------------

def ssb(effective, q_max, offset):
    """L(offset) as a ratio, from Gamma^2 i_n^2/df in A^2/Hz.

    L = Gamma^2 (i_n^2/df) / (2 q_max^2 dw^2) with dw = 2 pi offset (Hajimiri and Lee, A general
    theory of phase noise in electrical oscillators, section on phase-noise sidebands), valid where
    the phase deviation is small.
    """
    effective, q_max = float(effective), float(q_max)
    offset = _array(np.atleast_1d(offset), "offsets")
    if not (math.isfinite(effective) and effective >= 0):
        raise BudgetError(f"effective density {effective} is not a number at or above zero")
    if not (math.isfinite(q_max) and q_max > 0):
        raise BudgetError(f"q_max {q_max} is not a positive number")
    if np.any(offset <= 0):
        raise BudgetError("an offset is not positive")
    result = effective / (2 * q_max ** 2 * (TWO_PI * offset) ** 2)
    return result if result.size > 1 else float(result[0])


def stage_ssb(per_charge, densities, offsets, kind):
    """L(f) of one stage source at each offset, as ratios.

    per_charge is the ISF over q_max (rad/C) at the frozen points, and densities[point, offset]
    the source's current density into its node in A^2/Hz. q_max then drops out of L.
    """
    densities = _array(densities, "noise densities", ndim=2)
    offsets = _array(offsets, "offsets")
    if densities.shape[1] != len(offsets):
        raise BudgetError("the densities need one column for each offset")
    pick = {"white": white_effective, "flicker": flicker_effective}
    if kind not in pick:
        raise BudgetError(f"unknown kind of source {kind!r}")
    return np.array([ssb(pick[kind](per_charge, densities[:, column]), 1.0, offset)
                     for column, offset in enumerate(offsets)])


def add(parts, key, values):
    """parts[key] += values, for sums of L(f) over sources."""
    values = _array(np.atleast_1d(values), f"L(f) of {key}")
    if key in parts and np.shape(parts[key]) != values.shape:
        raise BudgetError(f"L(f) of {key} does not match the offsets already summed")
    parts[key] = parts[key] + values if key in parts else values.copy()
    return parts


def fm_ssb(frequency_density, offset):
    """L(offset) as a ratio from a one-sided frequency noise S_f in Hz^2/Hz: S_f / (2 fm^2)."""
    density = _array(np.atleast_1d(frequency_density), "frequency noise")
    offset = _array(np.atleast_1d(offset), "offsets")
    if np.any(density < 0) or np.any(offset <= 0):
        raise BudgetError("a frequency noise is negative or an offset is not positive")
    result = density / (2 * offset ** 2)
    return result if result.size > 1 else float(result[0])


def dbc(ratio):
    ratio = float(ratio)
    if not (math.isfinite(ratio) and ratio > 0):
        raise BudgetError(f"phase noise {ratio} is not a positive number")
    return 10 * math.log10(ratio)


# ---- corner, shares and worst -------------------------------------------------------------

def corner(offsets, white, flicker):
    """Offset in Hz where the flicker part of L(f) meets the white part, log-log interpolated.

    The flicker part must lie above the white part at the lowest offset and below it at the
    highest, so the crossing is found and never extrapolated.
    """
    offsets, white, flicker = (_array(values, what) for values, what in
                               ((offsets, "offsets"), (white, "white part"), (flicker, "flicker part")))
    if not (offsets.shape == white.shape == flicker.shape) or len(offsets) < 2:
        raise BudgetError("the corner needs offsets and both parts, of one length, at least two points")
    if not np.all(np.diff(offsets) > 0) or offsets[0] <= 0:
        raise BudgetError("offsets do not rise from above zero")
    if np.any(white <= 0) or np.any(flicker <= 0):
        raise BudgetError("a part of L(f) is not positive")
    ratio = np.log(flicker / white)
    if ratio[0] <= 0:
        raise BudgetError(f"flicker lies below white already at {offsets[0]:.4g} Hz, so the corner is lower")
    if ratio[-1] >= 0:
        raise BudgetError(f"flicker still lies above white at {offsets[-1]:.4g} Hz, so the corner is higher")
    upper = int(np.argmax(ratio < 0))
    low, high = np.log(offsets[upper - 1]), np.log(offsets[upper])
    share = ratio[upper - 1] / (ratio[upper - 1] - ratio[upper])
    return float(math.exp(low + share * (high - low)))


def shares(parts):
    """Each part's share of the total, for a dict of parts in one linear unit."""
    if not parts:
        raise BudgetError("no parts to share out")
    values = {name: float(value) for name, value in parts.items()}
    if any(not math.isfinite(value) or value < 0 for value in values.values()):
        raise BudgetError("a part is negative or not a number")
    total = sum(values.values())
    if total <= 0:
        raise BudgetError("the parts add up to zero")
    return {name: value / total for name, value in values.items()}


def worst(figures):
    """(key, value) of the highest phase noise in a dict of figures in dBc/Hz."""
    if not figures:
        raise BudgetError("no figures to pick the worst from")
    values = {}
    for key, value in figures.items():
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise BudgetError(f"figure {key} is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"figure {key} is not finite")
        values[key] = value
    key = max(values, key=values.get)
    return key, values[key]
