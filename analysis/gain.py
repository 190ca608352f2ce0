"""DC gain from a servoed sweep of an amplifier's output difference."""

import numpy as np

from . import MeasurementError


def least_gain(output, difference, span):
    """Smallest secant gain |d output / d input| over output steps of at least span volts.

    output and difference are the output and input differences of one sweep, in sweep order."""
    output = np.asarray(output, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if output.shape != difference.shape or output.ndim != 1:
        raise MeasurementError("output and input differences must be equal-length vectors")
    if len(output) < 2:
        raise MeasurementError("a gain needs at least two points")
    steps = np.diff(output)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("the output difference is not monotonic over the sweep")
    if abs(output[-1] - output[0]) < span:
        raise MeasurementError(f"the sweep covers {abs(output[-1] - output[0]):.3g} V of output, less than {span:g} V")

    gains = []
    start = 0
    for end in range(1, len(output)):
        if abs(output[end] - output[start]) >= span - 1e-12 or end == len(output) - 1:
            step = difference[end] - difference[start]
            if step == 0:
                raise MeasurementError("the input difference did not move over a step of the output")
            gains.append(abs((output[end] - output[start]) / step))
            start = end
    return min(gains)


def decibels(gain):
    return 20 * np.log10(gain)
