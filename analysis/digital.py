"""Bits read from an analog waveform, bit density and supply power."""

import numpy as np

from . import MeasurementError


def sample(time, values, instants):
    """Values at the given instants, which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise MeasurementError("the record's time must rise")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("a sampling instant lies outside the record")
    return np.interp(instants, time, values)


def to_bits(levels, supply, margin=0.2):
    """0/1 from logic levels; a level within margin*supply of mid-rail is undecided and refused."""
    levels = np.asarray(levels, dtype=float)
    fraction = levels / supply
    if np.any((fraction > 0.5 - margin) & (fraction < 0.5 + margin)):
        raise MeasurementError("a bit was sampled between the logic levels")
    return (fraction >= 0.5).astype(int)


def density(bits):
    bits = np.asarray(bits)
    if len(bits) == 0:
        raise MeasurementError("no bits to average")
    return float(np.mean(bits))


def power_mw(sources):
    """Power delivered by (volts, amps) pairs, with each current counted out of its source's positive terminal."""
    if not sources:
        raise MeasurementError("no supply or reference was measured")
    return 1e3 * sum(volts * amps for volts, amps in sources)
