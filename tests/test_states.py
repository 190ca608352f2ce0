import numpy as np
import pytest

from analysis import MeasurementError, states
from model.loop import A1, A2, B2

SUPPLY = 1.8
PERIOD = 1e-6
REFERENCE = 0.8


def square(time, start, width):
    """Logic level, high from start to start + width in every period."""
    phase = np.mod(time - start, PERIOD)
    return np.where(phase < width, SUPPLY, 0.0)


def loop_record(count=40, swap=None, glitch=None, loss=None, reset=(30, 34), residual=0.0):
    """A clocked record that follows the loop's equations; ph1 in the first half of each period, ph2 in the second.

    swap: period whose first DAC takes the other level; glitch: period whose bit moves before the
    second DAC has used it; loss: period whose y1 transfer loses 0.3 V; reset: periods held in reset,
    which leave y1 at residual.
    """
    time = np.arange(0, count * PERIOD, PERIOD / 200) + PERIOD / 400
    waves = {"ph1": square(time, 0.05 * PERIOD, 0.4 * PERIOD), "ph2": square(time, 0.55 * PERIOD, 0.4 * PERIOD)}
    index = np.floor(time / PERIOD).astype(int)
    into = np.mod(time, PERIOD) / PERIOD
    held = (index >= reset[0]) & (index < reset[1])
    waves["rst1"] = np.where(held, SUPPLY, 0.0)
    waves["rst2"] = waves["rst1"].copy()

    u = 0.3 * np.sin(2 * np.pi * np.arange(count) / 37)
    y1 = np.zeros(count)
    y2 = np.zeros(count)
    bits = -np.ones(count)
    for p in range(1, count):
        if reset[0] <= p < reset[1]:
            y1[p] = residual
            continue
        y2[p] = y2[p - 1] + A2 * y1[p - 1] - B2 * bits[p - 1] * REFERENCE
        bits[p] = 1 if y2[p] >= 0 else -1
        y1[p] = y1[p - 1] + A1 * (u[p] - bits[p] * REFERENCE) - (0.3 if p == loss else 0)

    # states change in their integrating phases and hold in the other
    y1_wave = np.where(into < 0.6, y1[np.maximum(index - 1, 0)], y1[index])
    y2_wave = np.where(into < 0.1, y2[np.maximum(index - 1, 0)], y2[index])
    waves.update(y1p=0.9 + y1_wave / 2, y1n=0.9 - y1_wave / 2, y2p=0.9 + y2_wave / 2, y2n=0.9 - y2_wave / 2)
    waves.update(inp=0.9 + u[index] / 2, inn=0.9 - u[index] / 2)

    # the bit changes after ph1 ends and holds to the next ph1's end
    bit_of_time = np.where(into < 0.5, bits[np.maximum(index - 1, 0)], bits[index])
    if glitch is not None:
        bit_of_time = np.where((index == glitch + 1) & (into > 0.2) & (into < 0.3), -bit_of_time, bit_of_time)
    waves["bs"] = np.where(bit_of_time > 0, SUPPLY, 0.0)
    dac1 = bits[index].copy()
    if swap is not None:
        dac1[index == swap] *= -1
    in_ph2 = waves["ph2"] > 0
    in_ph1 = waves["ph1"] > 0
    waves["sel1h"] = np.where(in_ph2 & (dac1 > 0) & ~held, SUPPLY, 0.0)
    waves["sel1l"] = np.where(in_ph2 & (dac1 < 0) & ~held, SUPPLY, 0.0)
    waves["sel1m"] = np.where(in_ph2 & held, SUPPLY, 0.0)
    waves["sel2h"] = np.where(in_ph1 & (bit_of_time > 0), SUPPLY, 0.0)
    waves["sel2l"] = np.where(in_ph1 & (bit_of_time < 0), SUPPLY, 0.0)
    return time, waves


def test_a_clean_record_has_no_mismatch_and_follows_the_equations():
    time, waves = loop_record()
    found = states.periods(time, waves, SUPPLY)
    assert len(found) == 40
    assert states.dac_mismatches(time, waves, SUPPLY, found) == 0
    first, second, wrong, checked = states.state_errors(time, waves, found, REFERENCE, A1, A2, B2)
    assert np.max(np.abs(first)) < 1e-9 and np.max(np.abs(second)) < 1e-9 and wrong == 0
    # periods 1 to 39, less the four reset periods and the one after them
    assert checked == 39 - 5


def test_a_swapped_dac_and_a_moving_bit_are_each_counted_once():
    time, waves = loop_record(swap=12)
    found = states.periods(time, waves, SUPPLY)
    assert states.dac_mismatches(time, waves, SUPPLY, found) == 1
    time, waves = loop_record(glitch=7)
    found = states.periods(time, waves, SUPPLY)
    assert states.dac_mismatches(time, waves, SUPPLY, found) == 1


def test_lost_charge_shows_as_a_state_error_of_its_size():
    time, waves = loop_record(loss=15)
    found = states.periods(time, waves, SUPPLY)
    first, second, _, _ = states.state_errors(time, waves, found, REFERENCE, A1, A2, B2)
    assert np.max(np.abs(first)) == pytest.approx(0.3, rel=1e-6)
    assert np.sum(np.abs(first) > 0.02) == 1
    # the second integrator takes the lost charge as it is, so its own equation still holds
    assert np.max(np.abs(second)) < 1e-9


def test_a_wrong_reference_scale_shows_as_an_error():
    time, waves = loop_record()
    found = states.periods(time, waves, SUPPLY)
    first, _, _, _ = states.state_errors(time, waves, found, 2 * REFERENCE, A1, A2, B2)
    assert np.max(np.abs(first)) == pytest.approx(A1 * REFERENCE, rel=1e-6)


def test_reset_states_read_what_each_reset_leaves():
    time, waves = loop_record()
    found = states.periods(time, waves, SUPPLY)
    first, second = states.reset_states(time, waves, SUPPLY, found)
    assert len(first) == 1 and abs(first[0]) < 1e-12
    assert len(second) == 1 and abs(second[0]) < 1e-12
    for residual in (0.005, -0.012):
        time, waves = loop_record(residual=residual)
        first, _ = states.reset_states(time, waves, SUPPLY, states.periods(time, waves, SUPPLY))
        assert first[0] == pytest.approx(residual, abs=1e-9)


def test_a_record_without_whole_periods_or_reset_fails():
    time, waves = loop_record(count=2)
    with pytest.raises(MeasurementError):
        states.periods(time, waves, SUPPLY)
    time, waves = loop_record(reset=(100, 101))
    found = states.periods(time, waves, SUPPLY)
    with pytest.raises(MeasurementError):
        states.reset_states(time, waves, SUPPLY, found)
    with pytest.raises(MeasurementError):
        states.windows(time[::-1], waves["ph1"], SUPPLY / 2)
