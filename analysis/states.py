"""The whole loop read period by period: DAC levels against the bit, and states against the difference equations."""

import dataclasses

import numpy as np

from . import MeasurementError

# a select counts as used when it is high for longer than this inside its phase
USED_S = 1e-9


def windows(time, values, level):
    """(rise, fall) of every interval in which a waveform is above a level, both edges inside the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 3 or not np.all(np.diff(time) > 0):
        raise MeasurementError("a waveform needs rising time and one value a point")
    above = values > level
    edges = np.nonzero(above[:-1] != above[1:])[0]
    crossings = time[edges] + (level - values[edges]) / (values[edges + 1] - values[edges]) * (time[edges + 1] - time[edges])
    rises = crossings[~above[edges]]
    falls = crossings[above[edges]]
    if len(falls) and len(rises) and falls[0] < rises[0]:
        falls = falls[1:]
    count = min(len(rises), len(falls))
    return list(zip(rises[:count], falls[:count]))


def time_above(time, values, level, start, end):
    """Time that a waveform spends above a level between start and end, on its own points."""
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    wave = np.interp(grid, time, values) > level
    return float(np.sum(np.diff(grid)[wave[:-1] & wave[1:]]))


def dac_level(time, selects, level, start, end):
    """Level a DAC takes in a phase from its selects {+1: high, -1: low, 0: mid}; None unless exactly one is used."""
    used = [value for value, wave in selects.items() if time_above(time, wave, level, start, end) > USED_S]
    return used[0] if len(used) == 1 else None


@dataclasses.dataclass
class Period:
    sample: tuple     # ph1 window: the first integrator samples, the second integrates
    transfer: tuple   # ph2 window: the first integrator integrates, the second samples
    bit: int          # +1 or -1, from the bitstream during the transfer
    reset: bool       # either integrator held in reset somewhere in the period


def periods(time, waves, supply):
    """Pair each ph1 with the ph2 that follows it, and read the bit and the reset state of the period."""
    half = supply / 2
    samples = windows(time, waves["ph1"], half)
    transfers = windows(time, waves["ph2"], half)
    found = []
    for transfer in transfers:
        before = [window for window in samples if window[1] < transfer[0]]
        if not before:
            continue
        sample = before[-1]
        middle = (transfer[0] + transfer[1]) / 2
        bit = 1 if np.interp(middle, time, waves["bs"]) > half else -1
        span = (sample[0], transfer[1])
        reset = any(time_above(time, waves[name], half, *span) > 0 for name in ("rst1", "rst2"))
        found.append(Period(sample, transfer, bit, reset))
    if len(found) < 3:
        raise MeasurementError(f"the record holds {len(found)} whole periods")
    return found


def dac_mismatches(time, waves, supply, found):
    """Periods in which either DAC takes a level other than the bit, or the bit moves while they use it."""
    half = supply / 2
    first = {1: waves["sel1h"], -1: waves["sel1l"], 0: waves["sel1m"]}
    second = {1: waves["sel2h"], -1: waves["sel2l"]}
    bad = 0
    for this, following in zip(found[:-1], found[1:]):
        if this.reset or following.reset:
            continue
        held = (this.transfer[0], following.sample[1])
        inside = (time > held[0]) & (time < held[1])
        steady = np.all((waves["bs"][inside] > half) == (this.bit > 0))
        first_level = dac_level(time, first, half, *this.transfer)
        second_level = dac_level(time, second, half, *following.sample)
        if not steady or first_level != this.bit or second_level != this.bit:
            bad += 1
    return bad


def state_errors(time, waves, found, reference, a1, a2, b2, guard=1e-9):
    """One-period errors of y1 and y2 against the loop's equations, in volts, and the decisions against y2.

    With the states read at the end of their integrating phases, in period p
        y1[p] = y1[p-1] + a1 (u[p] - v[p])
        y2[p] = y2[p-1] + a2 y1[p-1] - b2 v[p-1]
    where u is the input at the end of ph1, v the bit used in ph2 of period p, and v[p] = sgn y2[p].
    """
    def state(name, instant):
        return np.interp(instant, time, waves[name + "p"]) - np.interp(instant, time, waves[name + "n"])

    y1 = [state("y1", period.transfer[1] - guard) for period in found]
    y2 = [state("y2", period.sample[1] - guard) for period in found]
    u = [state("in", period.sample[1]) for period in found]
    first, second, wrong, checked = [], [], 0, 0
    for p in range(1, len(found)):
        if found[p].reset or found[p - 1].reset:
            continue
        v, v_before = found[p].bit * reference, found[p - 1].bit * reference
        first.append(y1[p] - y1[p - 1] - a1 * (u[p] - v))
        second.append(y2[p] - y2[p - 1] - a2 * y1[p - 1] + b2 * v_before)
        wrong += int(np.sign(y2[p]) != found[p].bit)
        checked += 1
    if not checked:
        raise MeasurementError("no period outside reset to check")
    return np.array(first), np.array(second), wrong, checked


def reset_states(time, waves, supply, found, guard=1e-9):
    """y1 and y2 as each reset leaves them, in volts: y1 before the first ph2 after rst1 falls, y2 before the first ph1 after rst2 falls."""
    ends = []
    for name, reset, start in (("y1", "rst1", lambda period: period.transfer[0]),
                               ("y2", "rst2", lambda period: period.sample[0])):
        values = []
        for _, fall in windows(time, waves[reset], supply / 2):
            following = [start(period) for period in found if start(period) > fall]
            if following:
                instant = following[0] - guard
                values.append(float(np.interp(instant, time, waves[name + "p"]) - np.interp(instant, time, waves[name + "n"])))
        if not values:
            raise MeasurementError(f"no {reset} pulse ends inside the record before a whole period")
        ends.append(values)
    return ends
