# ==============================================================================
# gain.py                calibrated loop gain and its error terms
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

from . import design

# REF cycles in each of the logic's kappa windows
WINDOW_CYCLES = 64


class GainError(ValueError):
    pass


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise GainError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise GainError(f"{what} must be a positive finite number, not {value!r}")
    return value


# ---- dither step -----------------------------------------------------------------

def table_dt(code):
    """The calibration table's dt for a DT code, in seconds."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in design.DT_CODES:
        raise GainError(f"DT code {code!r} is outside 0 to {design.DT_CODES[-1]}")
    return design.U_TABLE_PS * 1e-12 * (code + 1)


def choose_dt(dt_true, sigma):
    """(DT, x, sigma_table) as the calibration settles.

    dt_true holds the DTC's true dt for DT = 0, 1, ... The correlation gives the true x = dt/sigma,
    and the logic keeps the step whose x is nearest 1 inside the window, the lower step on a tie.
    It divides its table dt by that x, so sigma_table carries the DTC's corner factor.
    """
    sigma = _positive(sigma, "sigma")
    try:
        steps = list(dt_true)
    except TypeError:
        raise GainError("dt_true must be a sequence of dt values") from None
    if not steps:
        raise GainError("no dt values")
    if len(steps) > len(design.DT_CODES):
        raise GainError(f"{len(steps)} dt values, more than the {len(design.DT_CODES)} DT codes")
    steps = [_positive(dt, f"dt at DT = {code}") for code, dt in enumerate(steps)]

    best = None
    for code, dt in enumerate(steps):
        x = dt / sigma
        if design.X_MIN <= x <= design.X_MAX and (best is None or abs(x - 1) < abs(best[1] - 1)):
            best = (code, x)
    if best is None:
        raise GainError(f"no DT step gives x inside {design.X_MIN} to {design.X_MAX} at sigma = {sigma * 1e12:.3g} ps")
    code, x = best
    return code, x, table_dt(code) / x


# ---- oscillator gain ---------------------------------------------------------------

def window_count(freq, phase, cycles=WINDOW_CYCLES):
    """CK rising edges in a window of REF cycles, as the divider's count and position give them.

    phase is the fraction of a CK cycle gone by at the window's opening REF edge. A steady ring at
    freq then has its edges at (k - phase) / freq, and the window holds those in (0, cycles * T_REF].
    """
    freq = _positive(freq, "the frequency")
    try:
        phase = float(phase)
    except (TypeError, ValueError):
        raise GainError(f"the phase is not a number: {phase!r}") from None
    if not 0 <= phase < 1:
        raise GainError(f"the phase {phase!r} is not a fraction of a CK cycle in [0, 1)")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
        raise GainError(f"a window is a whole number of REF cycles, not {cycles!r}")
    return math.floor(phase + freq * cycles * design.T_REF)


def counted_frequency(freq, phase, cycles=WINDOW_CYCLES):
    """The frequency that the logic reads from one window's count."""
    return window_count(freq, phase, cycles) / (cycles * design.T_REF)


def kappa_fit(f_lo, f_mid, f_hi, target, span=design.KAPPA_SPAN):
    """kappa at the target as the logic takes it, or None when the target lies outside f_lo to f_hi.

    The logic places f_lo, f_mid and f_hi at -span/2, 0 and +span/2, fits the parabola through them,
    finds where it reaches the target and divides the slope there by the target.
    """
    f_lo, f_mid, f_hi = (_positive(value, name) for value, name in ((f_lo, "f(VLO)"), (f_mid, "f(VMID)"), (f_hi, "f(VHI)")))
    target, span = _positive(target, "the target frequency"), _positive(span, "span")
    if not f_lo < f_mid < f_hi:
        raise GainError(f"frequencies {f_lo:.6g}, {f_mid:.6g}, {f_hi:.6g} Hz do not rise from VLO to VHI")
    if not f_lo <= target <= f_hi:
        return None

    half = span / 2
    slope = (f_hi - f_lo) / (2 * half)
    bend = (f_hi + f_lo - 2 * f_mid) / (2 * half * half)
    square = slope * slope + 4 * bend * (target - f_mid)
    if square <= 0:
        raise GainError("the fit does not rise where it reaches the target")
    root = math.sqrt(square)
    where = 2 * (target - f_mid) / (slope + root)
    if abs(where) > half * (1 + 1e-9):
        raise GainError(f"the fit reaches the target at {where:+.4f} V from VMID, outside the window")
    return root / target


# ---- pump code ----------------------------------------------------------------------

def pump_target(sigma_table, x, kappa_meas):
    """I_P that the calibration asks for, from the design's R_P, tau_P and kappa_P/kappa."""
    sigma_table = _positive(sigma_table, "sigma_table")
    x = _positive(x, "x")
    kappa_meas = _positive(kappa_meas, "kappa_meas")
    path = kappa_meas * design.KP_RATIO * design.R_P * (1 - design.TAU_P / design.T_REF)
    return design.G_DESIGN * (sigma_table / design.SIGMA_REF) * math.exp(x * x / 2) / path


def code_current(code):
    """Nominal I_P of a code (range, mantissa)."""
    try:
        rng, mantissa = code
    except (TypeError, ValueError):
        raise GainError(f"a pump code is a pair (range, mantissa), not {code!r}") from None
    for value, allowed, name in ((rng, design.RANGES, "range"), (mantissa, design.MANTISSAS, "mantissa")):
        if isinstance(value, bool) or not isinstance(value, int) or value not in allowed:
            raise GainError(f"pump {name} {value!r} is outside {allowed[0]} to {allowed[-1]}")
    return design.I_UNIT_NA * 1e-9 * mantissa * 2 ** rng


def nearest_code(current):
    """The code whose nominal I_P is nearest the current as a ratio, the lower on a tie.

    A current more than half a step beyond either end code is out of the code range.
    """
    current = _positive(current, "pump current")
    codes = [(rng, mantissa) for rng in design.RANGES for mantissa in design.MANTISSAS]
    lowest, highest = code_current(codes[0]), code_current(codes[-1])
    low_step = 1 / design.MANTISSAS[0]
    high_step = 1 / design.MANTISSAS[-1]
    if current < lowest * (1 - low_step / 2) or current > highest * (1 + high_step / 2):
        raise GainError(f"{current * 1e9:.4g} nA is outside the code range {lowest * 1e9:.4g} to {highest * 1e9:.4g} nA")
    return min(codes, key=lambda code: (abs(math.log(code_current(code) / current)), code_current(code)))


# ---- calibration and the true gain ---------------------------------------------------

@dataclass
class Calibration:
    dt_code: int
    x: float
    sigma_table: float
    dt_true: float
    kappa_meas: float
    target: float
    code: tuple


def calibrate(dt_true, sigma, f_lo, f_mid, f_hi, target):
    """The DT step, kappa and pump code that the calibration settles on at the true sigma.

    f_lo, f_mid and f_hi are the frequencies that the windows' counts give, and target is N * f_REF.
    """
    dt_code, x, sigma_table = choose_dt(dt_true, sigma)
    kappa_meas = kappa_fit(f_lo, f_mid, f_hi, target)
    if kappa_meas is None:
        raise GainError(f"{target / 1e6:.3f} MHz lies outside the window, {f_lo / 1e6:.3f} to {f_hi / 1e6:.3f} MHz")
    current = pump_target(sigma_table, x, kappa_meas)
    return Calibration(dt_code, x, sigma_table, float(dt_true[dt_code]), kappa_meas, current, nearest_code(current))


def true_gain(kappa_p, i_p, r_p, c_p):
    """G = kappa_P * I_P * R_P * (1 - tau_P / T_REF) from measured values."""
    kappa_p, i_p = _positive(kappa_p, "kappa_P"), _positive(i_p, "I_P")
    r_p, c_p = _positive(r_p, "R_P"), _positive(c_p, "C_P")
    if r_p * c_p >= design.T_REF:
        raise GainError(f"tau_P = {r_p * c_p * 1e9:.3g} ns is not shorter than the REF cycle")
    return kappa_p * i_p * r_p * (1 - r_p * c_p / design.T_REF)


@dataclass
class Measured:
    """The blocks' true values at one corner (SI units; kappa and kappa_p are tangents in /V)."""
    sigma: float
    i_p: float
    kappa: float
    kappa_p: float
    r_p: float
    c_p: float           # the whole proportional node, the pump's output and the ring's input included
    i_sc: float          # current of the ISC line's diode
    v_sc: float
    c_sc: float
    sc_mirror: float     # ISC line current over C_SC * V_SC * f_REF, by design
    prop_step: float     # the ring's step through the real pump and return over kappa_P * I_P * R_P's


def gain_error(calibration, measured):
    """(gain_error_pct, terms in percent) of the calibrated loop against the design.

    The loop's gain is G * exp(-x^2/2) / sigma against G_DESIGN / SIGMA_REF, with G the ring's
    proportional step per decision. The terms multiply (as 1 + term/100) to the same ratio:
      rho    the pump's ideal I_SC * R_P against the dither's true step, both taken against the
             design, so the R and C corners cancel and V_SC against the DTC's non-R*C part remains
      isc    the ISC line against C_SC * V_SC * f_REF times the bias's mirror ratio
      pump   the pump's settled proportional current against the code's share of the ISC line
      kp     kappa_P / kappa against KP_RATIO
      prop   the ring's step through the real pump and R_P return against kappa_P * I_P * R_P's
      kappa  the tangent kappa against the logic's measurement
      code   the chosen code against the calibration's target
    """
    cal, meas = calibration, measured
    sigma = _positive(meas.sigma, "sigma")
    kappa = _positive(meas.kappa, "kappa")
    i_sc, v_sc = _positive(meas.i_sc, "I_SC"), _positive(meas.v_sc, "V_SC")
    c_sc, mirror = _positive(meas.c_sc, "C_SC"), _positive(meas.sc_mirror, "the mirror ratio")
    prop = _positive(meas.prop_step, "the proportional step ratio")
    g_true = true_gain(meas.kappa_p, meas.i_p, meas.r_p, meas.c_p) * prop
    x = _positive(cal.x, "x")
    ratio = g_true * math.exp(-x * x / 2) / sigma / (design.G_DESIGN / design.SIGMA_REF)

    nominal = code_current(cal.code)
    ideal_sc = mirror * c_sc * v_sc * design.F_REF
    filter_true = meas.r_p * (1 - meas.r_p * meas.c_p / design.T_REF)
    filter_design = design.R_P * (1 - design.TAU_P / design.T_REF)
    factors = {
        "rho": ideal_sc / design.I_SC_LINE * filter_true / filter_design * table_dt(cal.dt_code) / _positive(cal.dt_true, "dt_true"),
        "isc": i_sc / ideal_sc,
        "pump": meas.i_p / (nominal * i_sc / design.I_SC_LINE),
        "kp": meas.kappa_p / (kappa * design.KP_RATIO),
        "prop": prop,
        "kappa": kappa / _positive(cal.kappa_meas, "kappa_meas"),
        "code": nominal / _positive(cal.target, "the target current"),
    }
    return 100 * (ratio - 1), {name: 100 * (factor - 1) for name, factor in factors.items()}


# ---- proportional step under alternating decisions ---------------------------------

def alternating_share(tau_p):
    """Mean of VPROP - VMID over one decision, in units of I_P * R_P, for R_P and C_P on a stiff
    return with the decisions alternating every REF cycle: 1 - (2 tau_P / T_REF) tanh(T_REF / 2 tau_P).

    One decision after a run of its own kind gives 1 - tau_P / T_REF, the G of the design, so an
    alternating run loses tau_P / T_REF more.
    """
    tau_p = _positive(tau_p, "tau_P")
    if tau_p >= design.T_REF:
        raise GainError(f"tau_P = {tau_p * 1e9:.3g} ns is not shorter than the REF cycle")
    return 1 - 2 * tau_p / design.T_REF * math.tanh(design.T_REF / (2 * tau_p))


def prop_step_ratio(step, kappa_p, i_p, r_p, c_p):
    """The measured alternating step (f_up - f_down) / (f_up + f_down) against
    kappa_P * I_P * R_P * alternating_share(tau_P), which is kappa_P * I_P * R_P * (1 - tau_P / T_REF)
    taken to alternating decisions."""
    step = _positive(step, "the alternating step")
    kappa_p, i_p, r_p = _positive(kappa_p, "kappa_P"), _positive(i_p, "I_P"), _positive(r_p, "R_P")
    c_p = _positive(c_p, "C_P")
    return step / (kappa_p * i_p * r_p * alternating_share(r_p * c_p))


def lagged(time, values, tau):
    """values through a first-order lag of time constant tau, starting settled at the first value,
    exact for values linear between the time points."""
    time, values = _series(time, "time"), _series(values, "the values")
    tau = _positive(tau, "the lag")
    if time.shape != values.shape or np.any(np.diff(time) <= 0):
        raise GainError("time must rise and match the values")
    decay = np.exp(-np.diff(time) / tau)
    slope = np.diff(values) / np.diff(time)
    out = np.empty_like(values)
    out[0] = values[0]
    for index in range(len(decay)):
        # the lag of a ramp trails it by tau once settled
        start = out[index] - values[index] + tau * slope[index]
        out[index + 1] = values[index + 1] - tau * slope[index] + start * decay[index]
    return out


def window_step(time, values, bounds, first_up):
    """Half the difference of the mean of values over up and down windows between bounds, from
    whole pairs."""
    time, values = _series(time, "time"), _series(values, "the values")
    bounds = _series(bounds, "the window bounds")
    if time.shape != values.shape or np.any(np.diff(time) <= 0) or np.any(np.diff(bounds) <= 0):
        raise GainError("time must rise and match the values, and the bounds must rise")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise GainError("the windows reach beyond the record")
    means = np.array([_integral(time, values, low, high) / (high - low) for low, high in zip(bounds, bounds[1:])])
    pairs = len(means) // 2
    if pairs < 1:
        raise GainError("no whole pair of up and down windows")
    means = means[:2 * pairs]
    up, down = (means[0::2], means[1::2]) if first_up else (means[1::2], means[0::2])
    return (float(np.mean(up)) - float(np.mean(down))) / 2


def equivalent_lag(time, values, bounds, first_up, share, longest=5e-9):
    """The first-order lag that takes the alternating window step of values down to share of its
    own, by bisection to 1 ps; None when share is 1 or more, which no lag gives."""
    share = _positive(share, "the share")
    longest = _positive(longest, "the longest lag")
    if share >= 1:
        return None
    own = window_step(time, values, bounds, first_up)
    if own == 0:
        raise GainError("the values do not step between the windows")

    def left(tau):
        return window_step(time, lagged(time, values, tau), bounds, first_up) / own

    if left(longest) > share:
        raise GainError(f"even a lag of {longest * 1e9:.3g} ns leaves more than {share:.4f} of the step")
    low, high = 0.0, longest
    while high - low > 1e-12:
        middle = (low + high) / 2
        low, high = (middle, high) if left(middle) > share else (low, middle)
    return (low + high) / 2


def window_frequencies(edges, bounds):
    """Mean frequency between each pair of neighbouring bounds, from the CK phase that the rising
    edges give.

    The phase at a bound is carried on from the last edge before it at the period that ends with
    that edge, because the ring's frequency turns only after the pump's current does. Interpolating
    between the edges either side of a bound mixes the two frequencies and reads the step a few
    percent low.
    """
    edges, bounds = _series(edges, "the CK edges"), _series(bounds, "the window bounds")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(bounds) <= 0):
        raise GainError("edge times and window bounds must rise")
    if len(bounds) < 2:
        raise GainError("a window needs two bounds")
    last = np.searchsorted(edges, bounds, side="right") - 1
    if last[0] < 1 or bounds[-1] > edges[-1]:
        raise GainError("the windows reach beyond the CK edges")
    phase = last + (bounds - edges[last]) / (edges[last] - edges[last - 1])
    return np.diff(phase) / np.diff(bounds)


def alternating_step(edges, bounds, first_up):
    """(f_up, f_down, step) over alternating windows between bounds, the first an up window when
    first_up. step is (f_up - f_down) / (f_up + f_down), from whole pairs only."""
    freqs = window_frequencies(edges, bounds)
    pairs = len(freqs) // 2
    if pairs < 1:
        raise GainError("no whole pair of up and down windows")
    freqs = freqs[:2 * pairs]
    up, down = (freqs[0::2], freqs[1::2]) if first_up else (freqs[1::2], freqs[0::2])
    f_up, f_down = float(np.mean(up)), float(np.mean(down))
    return f_up, f_down, (f_up - f_down) / (f_up + f_down)


def switch_times(time, current, decisions, rising, reach):
    """The first zero crossing of the pump's current after each decision edge, within reach, in the
    direction of that edge: upwards after an up decision (rising True), downwards after a down."""
    time, current = _series(time, "time"), _series(current, "the current")
    decisions = _series(decisions, "the decision edges")
    reach = _positive(reach, "the reach")
    if time.shape != current.shape or np.any(np.diff(time) <= 0):
        raise GainError("time must rise and match the current")
    try:
        rising = [bool(flag) for flag in rising]
    except TypeError:
        raise GainError("rising must hold one flag a decision edge") from None
    if len(rising) != len(decisions):
        raise GainError("rising must hold one flag a decision edge")
    above = current > 0
    found = []
    for edge, up in zip(decisions, rising):
        start = np.searchsorted(time, edge)
        stop = np.searchsorted(time, edge + reach)
        if stop >= len(time):
            raise GainError(f"the record ends before the current switches after {edge * 1e9:.3f} ns")
        turn = (~above[start:stop] & above[start + 1:stop + 1]) if up else (above[start:stop] & ~above[start + 1:stop + 1])
        hits = np.nonzero(turn)[0]
        if not len(hits):
            raise GainError(f"the pump's current does not turn {'up' if up else 'down'} within "
                            f"{reach * 1e9:.3g} ns of the decision at {edge * 1e9:.3f} ns")
        index = start + hits[0]
        t0, t1, i0, i1 = time[index], time[index + 1], current[index], current[index + 1]
        found.append(float(t0 - i0 * (t1 - t0) / (i1 - i0)))
    return np.array(found)


def settled_currents(time, current, ends, span):
    """Mean current over the span before each of ends, where the node has settled and the pump's
    own capacitance no longer draws on its current. Each window should end at the next decision,
    before the steering edge's charge."""
    time, current = _series(time, "time"), _series(current, "the current")
    ends = _series(ends, "the window ends")
    span = _positive(span, "the settled span")
    if time.shape != current.shape or np.any(np.diff(time) <= 0) or np.any(np.diff(ends) <= 0):
        raise GainError("time must rise and match the current, and the ends must rise")
    if ends[0] - span < time[0] or ends[-1] > time[-1]:
        raise GainError("the settled spans reach beyond the record")
    if len(ends) > 1 and span >= np.min(np.diff(ends)):
        raise GainError(f"the settled span of {span * 1e9:.3g} ns is not shorter than every window")
    return np.array([_integral(time, current, end - span, end) / span for end in ends])


def tone(time, values, freq, start, cycles):
    """Complex amplitude at freq of values over whole cycles from start: a sine of amplitude A and
    phase p, A sin(2 pi f t + p), gives A exp(j p) / j, so that a current I(w) into a voltage V(w)
    gives the admittance I(w) / V(w)."""
    time, values = _series(time, "time"), _series(values, "the values")
    freq, start = _positive(freq, "the frequency"), float(start)
    if time.shape != values.shape or np.any(np.diff(time) <= 0):
        raise GainError("time must rise and match the values")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
        raise GainError(f"a whole number of cycles is needed, not {cycles!r}")
    stop = start + cycles / freq
    if start < time[0] or stop > time[-1]:
        raise GainError(f"{cycles} cycles from {start * 1e9:.3f} ns reach beyond the record")
    grid = np.linspace(start, stop, 64 * cycles + 1)
    wave = np.interp(grid, time, values) * np.exp(-2j * np.pi * freq * grid)
    return complex(2 * np.trapezoid(wave, grid) / (stop - start))


def window_currents(time, current, bounds):
    """Mean current between each pair of neighbouring bounds."""
    time, current = _series(time, "time"), _series(current, "the current")
    bounds = _series(bounds, "the window bounds")
    if time.shape != current.shape or np.any(np.diff(time) <= 0) or np.any(np.diff(bounds) <= 0):
        raise GainError("time must rise and match the current, and the bounds must rise")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise GainError("the windows reach beyond the record")
    return np.array([_integral(time, current, low, high) / (high - low) for low, high in zip(bounds, bounds[1:])])


# ---- measures of the gain bench's runs ---------------------------------------------------

def _series(values, what):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise GainError(f"{what} holds a value that is not a number") from None
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise GainError(f"{what} must be a non-empty row of finite numbers")
    return values


def dither_steps(ref, refd, codes, period):
    """dt of DT = 0 .. codes-1 from REF and REFD rising edges, code c on edges 2c+1 (DSIGN = 1)
    and 2c+2 (DSIGN = 0), each REF edge paired with the first REFD edge after it."""
    ref, refd = _series(ref, "the REF edges"), _series(refd, "the REFD edges")
    period = _positive(period, "period")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(refd) <= 0):
        raise GainError("edge times do not increase")
    edges = 2 * codes + 1
    if len(ref) < edges:
        raise GainError(f"{len(ref)} REF edges, {edges} needed")
    delays = []
    for edge in ref[:edges]:
        later = refd[refd > edge]
        if not len(later) or later[0] - edge > period / 2:
            raise GainError(f"no REFD edge within half a cycle of the REF edge at {edge * 1e9:.3f} ns")
        delays.append(later[0] - edge)
    return [float(delays[2 * code + 1] - delays[2 * code + 2]) / 2 for code in range(codes)]


def parabola_crossing(volts, freqs, target, beyond=False):
    """The voltage at which the parabola through three (volts, freq) points reaches target.

    A target outside the end frequencies gives None, or with beyond the rising root nearest the
    middle point, and None when the parabola has none.
    """
    volts, freqs = _series(volts, "the voltages"), _series(freqs, "the frequencies")
    if volts.shape != (3,) or freqs.shape != (3,):
        raise GainError("three voltages and three frequencies are needed")
    if not (np.all(np.diff(volts) > 0) and np.all(np.diff(freqs) > 0)):
        raise GainError("voltages and frequencies must both rise")
    target = _positive(target, "the target frequency")
    fit = np.polyfit(volts, freqs - target, 2)
    if not freqs[0] <= target <= freqs[2]:
        if not beyond:
            return None
        slope = np.polyder(fit)
        roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9 and np.polyval(slope, root.real) > 0]
        return float(min(roots, key=lambda root: abs(root - volts[1]))) if roots else None
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9 and volts[0] <= root.real <= volts[2]]
    return float(roots[0]) if len(roots) == 1 else float(np.interp(target, freqs, volts))


def _integral(time, values, low, high):
    grid = np.concatenate(([low], time[(time > low) & (time < high)], [high]))
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def charge_per_cycle(time, current, rises, period, pairs):
    """(q_up, q_down): mean charge of the up and down cycles over pairs alternating pairs, each
    pair starting at one of rises (the up decision's edges) and split one period later."""
    time, current = _series(time, "time"), _series(current, "the current")
    rises = _series(rises, "the up edges")
    period = _positive(period, "period")
    if time.shape != current.shape or np.any(np.diff(time) <= 0):
        raise GainError("time must rise and match the current")
    if len(rises) < pairs + 1:
        raise GainError(f"{len(rises)} up edges, {pairs + 1} needed")
    if rises[pairs] > time[-1]:
        raise GainError("the record ends before the last pair")
    charges = []
    for start, end in zip(rises[:pairs], rises[1:pairs + 1]):
        if not 1.9 * period < end - start < 2.1 * period:
            raise GainError(f"up edges {(end - start) * 1e9:.3f} ns apart, not two periods")
        middle = start + period
        charges.append((_integral(time, current, start, middle), _integral(time, current, middle, end)))
    q_up, q_down = np.mean(charges, axis=0)
    return float(q_up), float(q_down)
