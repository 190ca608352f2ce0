"""Loop gain from Middlebrook's double injection, and its phase and gain margins."""

import dataclasses
import math

import numpy as np

from . import MeasurementError


def loop_gain(voltage_ratio, current_ratio):
    """Combine the voltage and current injection ratios into the return ratio T."""
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1) / (tv + ti + 2)


@dataclasses.dataclass
class Margins:
    phase_margin_deg: float
    gain_margin_db: float
    crossover_hz: float
    phase_crossover_hz: float
    crossovers_hz: list
    phase_crossovers_hz: list


def _interpolate(log_f, values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def margins(frequency, gain, fstop=None):
    """Worst phase margin over every 0 dB crossing and worst gain margin over every -180 degree crossing.

    The gain is the return ratio with the negative-feedback sign taken out, so a sound loop starts
    near 0 degrees. Data that starts near -180 degrees is a reversed loop and is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or len(frequency) != len(gain) or len(frequency) < 10:
        raise MeasurementError("a sweep needs at least 10 points of frequency and gain")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must rise and be positive")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("the loop gain has a zero or a value that is not finite")
    if fstop is not None and frequency[-1] < fstop * (1 - 1e-6):
        raise MeasurementError(f"the sweep stops at {frequency[-1]:.4g} Hz, short of {fstop:.4g} Hz: truncated")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasurementError(f"the loop gain starts at {phase[0]:.0f} degrees: a reversed or positive-feedback loop")
    if magnitude_db[0] <= 0:
        raise MeasurementError("the loop gain is below 0 dB at the lowest frequency")
    log_f = np.log10(frequency)

    unity, phase_margins = [], []
    for index in np.nonzero(np.signbit(magnitude_db[:-1]) != np.signbit(magnitude_db[1:]))[0]:
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        unity.append(10 ** _interpolate(log_f, log_f, index, fraction))
        phase_margins.append(180 + _interpolate(log_f, phase, index, fraction))
    if not unity:
        raise MeasurementError("the loop gain never crosses 0 dB in the sweep")

    # every crossing of -180 degrees, modulo 360
    shifted = (phase + 180) / 360
    turns = np.floor(shifted)
    flip, gain_margins = [], []
    for index in np.nonzero(turns[:-1] != turns[1:])[0]:
        level = max(turns[index], turns[index + 1])
        fraction = (level - shifted[index]) / (shifted[index + 1] - shifted[index])
        flip.append(10 ** _interpolate(log_f, log_f, index, fraction))
        gain_margins.append(-_interpolate(log_f, magnitude_db, index, fraction))
    if not flip:
        raise MeasurementError(f"the phase never reaches -180 degrees up to {frequency[-1]:.4g} Hz, so the gain margin is undecided")

    worst_phase = int(np.argmin(phase_margins))
    worst_gain = int(np.argmin(gain_margins))
    return Margins(phase_margins[worst_phase], gain_margins[worst_gain], unity[worst_phase], flip[worst_gain], unity, flip)


def damping_from_overshoot(overshoot):
    """Damping ratio of a second-order step response with this fractional overshoot."""
    if not 0 < overshoot < 1:
        raise MeasurementError(f"an overshoot of {overshoot:.3g} has no second-order damping ratio")
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def phase_margin_from_overshoot(overshoot):
    """Phase margin of the two-pole loop whose unity-feedback step shows this fractional overshoot."""
    zeta = damping_from_overshoot(overshoot)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
