# ==============================================================================
# bands.py               band table arithmetic for the ring
# ==============================================================================
import numpy as np

# Nominal mid level at 1.8 V. Benches pass the bias block's level at the corner.
VMID = 0.85
STEP = 0.05


class BandError(ValueError):
    pass


# ---- checks --------------------------------------------------------------------

def curve(table, band):
    """The (volts, freq) arrays of one band, checked."""
    if band not in table:
        raise BandError(f"band {band} is not in the table")
    try:
        volts, freq = (np.asarray(values, dtype=float) for values in table[band])
    except (TypeError, ValueError):
        raise BandError(f"band {band} is not a pair of number arrays") from None
    if volts.ndim != 1 or volts.shape != freq.shape or len(volts) < 2:
        raise BandError(f"band {band} needs two arrays of one length, at least two points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freq))):
        raise BandError(f"band {band} holds a value that is not finite")
    if not np.all(np.diff(volts) > 0):
        raise BandError(f"band {band}: volts do not increase")
    if not np.all(freq > 0):
        raise BandError(f"band {band}: a frequency is not positive")
    return volts, freq


def ordered(table):
    if not table:
        raise BandError("the band table is empty")
    keys = sorted(table)
    for band in keys:
        curve(table, band)
    return keys


# ---- range ---------------------------------------------------------------------

def f_min(table):
    return min(float(curve(table, band)[1].min()) for band in ordered(table))


def f_max(table):
    return max(float(curve(table, band)[1].max()) for band in ordered(table))


def span(table, band):
    freq = curve(table, band)[1]
    return float(freq.min()), float(freq.max())


def overlaps(table):
    """Overlap of each band with the next, as a share of the narrower span (negative for a gap)."""
    keys = ordered(table)
    if len(keys) < 2:
        raise BandError("overlap needs at least two bands")
    result = {}
    for low, high in zip(keys, keys[1:]):
        if high != low + 1:
            raise BandError(f"bands {low} and {high} are not adjacent")
        low_lo, low_hi = span(table, low)
        high_lo, high_hi = span(table, high)
        narrower = min(low_hi - low_lo, high_hi - high_lo)
        if narrower <= 0:
            raise BandError(f"band {low} or {high} does not tune")
        result[low] = (low_hi - high_lo) / narrower
    return result


def overlap(table):
    """Least adjacent overlap and the lower band of that pair."""
    result = overlaps(table)
    band = min(result, key=result.get)
    return result[band], band


# ---- tuning gain ---------------------------------------------------------------

def frequency_at(table, band, volts):
    grid, freq = curve(table, band)
    if not grid[0] <= volts <= grid[-1]:
        raise BandError(f"{volts} V lies outside band {band}'s sweep {grid[0]} to {grid[-1]} V")
    return float(np.interp(volts, grid, freq))


def kappa(table, band, volts=VMID, step=STEP):
    """K_vco/f in /V at volts, from a difference over +-step, one-sided at the sweep's ends."""
    grid = curve(table, band)[0]
    middle = frequency_at(table, band, volts)
    low, high = max(volts - step, grid[0]), min(volts + step, grid[-1])
    return (frequency_at(table, band, high) - frequency_at(table, band, low)) / (high - low) / middle


# ---- operating point -------------------------------------------------------------

def target(table, freq, vmid=VMID):
    """(band, volts) for freq: the band nearest at vmid, then the voltage on that band."""
    keys = ordered(table)
    band = min(keys, key=lambda key: abs(frequency_at(table, key, vmid) - freq))
    grid, values = curve(table, band)
    if not np.all(np.diff(values) > 0):
        raise BandError(f"band {band}: frequency does not rise with VCTRL")
    if not values[0] <= freq <= values[-1]:
        raise BandError(f"band {band} spans {values[0]:.4g} to {values[-1]:.4g} Hz and misses {freq:.4g} Hz")
    return band, float(np.interp(freq, values, grid))


def solve(table, band, freq):
    """VCTRL at which band reaches freq, from the parabola through the three points nearest to it.

    The points must bracket freq, so the parabola only interpolates. A parabola that is not
    monotonic between the bracketing points is refused.
    """
    grid, values = curve(table, band)
    if len(grid) < 3:
        raise BandError(f"band {band} needs three points to place {freq:.4g} Hz")
    if not np.all(np.diff(values) > 0):
        raise BandError(f"band {band}: frequency does not rise with VCTRL")
    if not values[0] <= freq <= values[-1]:
        raise BandError(f"band {band} spans {values[0]:.4g} to {values[-1]:.4g} Hz and misses {freq:.4g} Hz")
    upper = int(np.clip(np.searchsorted(values, freq), 1, len(grid) - 1))
    nearest = np.argsort(np.abs(grid - 0.5 * (grid[upper - 1] + grid[upper])), kind="stable")[:3]
    picked = np.sort(nearest)
    coeffs = np.polyfit(grid[picked], values[picked], 2)
    low, high = grid[upper - 1], grid[upper]
    if np.polyval(np.polyder(coeffs), [low, high]).min() <= 0:
        raise BandError(f"band {band}: the parabola through {grid[picked]} V does not rise between {low} and {high} V")
    roots = np.roots(coeffs - np.array([0, 0, freq]))
    inside = [float(root.real) for root in roots if abs(root.imag) < 1e-12 and low - 1e-9 <= root.real <= high + 1e-9]
    if len(inside) != 1:
        raise BandError(f"band {band}: no single VCTRL between {low} and {high} V gives {freq:.4g} Hz")
    return inside[0]
