# ==============================================================================
# charge.py              charge per reference cycle of a pump
# ==============================================================================
import math

import numpy as np


class ChargeError(ValueError):
    """A current record or a set of charges that cannot give a charge error."""


def _finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ChargeError(f"{what} holds values that are not numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ChargeError(f"{what} is empty or not a list")
    if not np.all(np.isfinite(array)):
        raise ChargeError(f"{what} holds a value that is not finite")
    return array


def window_charges(time, current, edges):
    """Integral of current over each window between consecutive edges, trapezoidal.

    The ends of a window are interpolated, so a window need not fall on a time point.
    """
    time, current, edges = _finite(time, "time"), _finite(current, "current"), _finite(edges, "edges")
    if time.size != current.size or time.size < 2:
        raise ChargeError("time and current differ in length or hold a single point")
    if np.any(np.diff(time) <= 0):
        raise ChargeError("time does not increase")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ChargeError("the window edges are fewer than two or do not increase")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ChargeError("a window lies outside the record")

    charges = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        points = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(points, time, current)
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))))
    return charges


def cycle_errors(charges, ideal_up, ideal_down):
    """Signed error in % of each cycle of an alternating train that starts with an up cycle.

    Up cycles should deliver +ideal_up and down cycles -ideal_down, both ideals positive. A cycle
    that delivers less than its ideal reads negative.
    """
    charges = _finite(charges, "charges")
    for ideal in (ideal_up, ideal_down):
        if not (isinstance(ideal, (int, float)) and math.isfinite(ideal) and ideal > 0):
            raise ChargeError(f"an ideal charge of {ideal!r} is not a positive number")
    errors = []
    for index, charge in enumerate(charges):
        if index % 2 == 0:
            errors.append(100 * (charge - ideal_up) / ideal_up)
        else:
            errors.append(100 * (-charge - ideal_down) / ideal_down)
    return errors


def signed_worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = _finite(errors, "errors")
    return float(errors[np.argmax(np.abs(errors))])


def start_error(values, settled):
    """Largest |error| in % of each value against its settled twin, which must not be zero."""
    values, settled = _finite(values, "values"), _finite(settled, "settled values")
    if values.size != settled.size:
        raise ChargeError("values and settled values differ in length")
    if np.any(settled == 0):
        raise ChargeError("a settled value is zero")
    return float(np.max(100 * np.abs(values / settled - 1)))
