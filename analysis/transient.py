"""Settling, overshoot, start-up and drift measured on transient waveforms."""

import numpy as np

from . import MeasurementError


def _window(time, values, start, end):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 3 or not np.all(np.diff(time) > 0):
        raise MeasurementError("a waveform needs rising time and one value a point")
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasurementError(f"the window {start:.4g} to {end:.4g} s lies outside the record")
    inside = (time >= start) & (time <= end)
    return time[inside], values[inside]


def settle_time(time, values, start, end, tolerance):
    """Time from start until the waveform last leaves a band of +-tolerance around its value at end."""
    time, values = _window(time, values, start, end)
    final = values[-1]
    tail = time >= end - 0.1 * (end - start)
    if np.ptp(values[tail]) > tolerance:
        raise MeasurementError("the waveform still moves by more than the tolerance in the last tenth of the window")
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    # interpolate the exit from the band between the last point outside and the next
    low, high = values[last] - final, values[last + 1] - final
    edge = np.sign(low) * tolerance
    fraction = (low - edge) / (low - high) if low != high else 0.0
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def overshoot_pct(time, values, start, end, peak_end=None):
    """Overshoot of a step that starts at start and has settled by end, in percent of the step.

    With peak_end the peak is sought only up to it, so that later disturbances of the held value
    do not count as the step's overshoot.
    """
    time, values = _window(time, values, start, end)
    initial, final = values[0], values[-1]
    step = final - initial
    if step == 0:
        raise MeasurementError("the waveform makes no step")
    if peak_end is not None:
        if not start < peak_end <= end:
            raise MeasurementError("the peak's window does not lie inside the step's")
        values = values[time <= peak_end]
    beyond = np.max((values - final) * np.sign(step))
    return float(max(0.0, beyond) / abs(step) * 100)


def startup_settle(time, values, ramp_end, running, band=0.02):
    """max(0, last time outside +-band of the running value, less the ramp's end).

    The running value is solved apart from the ramped circuit, so a reference that stays off
    stays outside the band to the end of the record.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if running == 0:
        raise MeasurementError("the running value is zero, so a band around it means nothing")
    if len(time) < 3 or not np.all(np.diff(time) > 0) or ramp_end > time[-1]:
        raise MeasurementError("the record must rise in time and reach past the ramp")
    outside = np.nonzero(np.abs(values - running) > band * abs(running))[0]
    if len(outside) == 0:
        return 0.0
    return float(max(0.0, time[outside[-1]] - ramp_end))


def offset_mv(first, last, periods, gain):
    """Input-referred offset from the integrator's drift between two samples periods apart."""
    if periods <= 0 or gain <= 0:
        raise MeasurementError("the drift needs a positive number of periods and a positive gain")
    return float((last - first) / (periods * gain) * 1e3)


def average(time, values, start, end):
    """Time average of a waveform from start to end on its own points, with the window's edges interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise MeasurementError("a waveform needs rising time and one value a point")
    # the run's last point is its stop time, which the deck's expression may miss by rounding
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] or end > time[-1] + slack or end <= start:
        raise MeasurementError(f"the window {start:.4g} to {end:.4g} s lies outside the record")
    end = min(end, time[-1])
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    wave = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (wave[1:] + wave[:-1]) / 2) / (end - start))
