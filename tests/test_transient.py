import math

import numpy as np
import pytest

from analysis import MeasurementError, transient


def test_settle_time_of_an_exponential():
    tau, step, start = 20e-9, 0.5, 100e-9
    time = np.linspace(0, 2e-6, 200001)
    values = np.where(time < start, 0, step * (1 - np.exp(-(time - start) / tau)))
    expected = tau * math.log(1 / 0.0005)
    assert transient.settle_time(time, values, start, 1.9e-6, 0.0005 * step) == pytest.approx(expected, rel=0.01)
    # a start taken at the wrong edge shows up as a different time
    assert transient.settle_time(time, values, start + 50e-9, 1.9e-6, 0.0005 * step) == pytest.approx(expected - 50e-9, rel=0.02)


def test_settle_time_needs_a_settled_tail():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        transient.settle_time(time, time * 1e4, 0, 1e-6, 1e-4)
    with pytest.raises(MeasurementError):
        transient.settle_time(time, time, 0, 2e-6, 1e-4)


def second_order(zeta, sign=1):
    time = np.linspace(0, 20, 20001)
    omega = math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * time) * (np.cos(omega * time) + zeta / omega * np.sin(omega * time))
    return time, sign * response


def test_overshoot_of_a_second_order_step_either_sign():
    for sign in (1, -1):
        time, values = second_order(0.5, sign)
        expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
        assert transient.overshoot_pct(time, values, 0, 20) == pytest.approx(expected, abs=0.05)
    time = np.linspace(0, 1, 101)
    assert transient.overshoot_pct(time, 1 - np.exp(-10 * time), 0, 1) == 0
    with pytest.raises(MeasurementError):
        transient.overshoot_pct(time, np.zeros(101), 0, 1)


def test_startup_settle_clamps_and_catches_a_dead_reference():
    time = np.linspace(0, 100e-6, 10001)
    ramp_end = 50e-6
    started = 10e-6 * (1 - np.exp(-time / 2e-6))
    assert transient.startup_settle(time, started, ramp_end, 10e-6) == 0
    late = np.where(time < 60e-6, 0.0, 10e-6)
    assert transient.startup_settle(time, late, ramp_end, 10e-6) == pytest.approx(10e-6, abs=0.02e-6)
    # a reference that never starts sits flat at leakage, far from the running value
    dead = np.full_like(time, 1e-12)
    assert transient.startup_settle(time, dead, ramp_end, 10e-6) == pytest.approx(50e-6, abs=0.02e-6)
    with pytest.raises(MeasurementError):
        transient.startup_settle(time, dead, ramp_end, 0)


def test_offset_from_drift():
    assert transient.offset_mv(0.100, 0.116, 16, 0.5) == pytest.approx(2.0)
    assert transient.offset_mv(0.116, 0.100, 16, 0.5) == pytest.approx(-2.0)
    with pytest.raises(MeasurementError):
        transient.offset_mv(0, 1, 0, 0.5)


def test_average_of_a_ramp_and_a_pulse_on_uneven_points():
    time = np.array([0.0, 0.1, 0.35, 0.5, 0.9, 1.0])
    assert transient.average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    # window edges fall between points, so they are interpolated
    assert transient.average(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    pulse = np.array([0.0, 1e-9, 0.5 - 1e-9, 0.5, 1.0])
    level = np.array([1.0, 1.0, 1.0, 0.0, 0.0])
    assert transient.average(pulse, level, 0.0, 1.0) == pytest.approx(0.5, abs=1e-6)


def test_average_refuses_a_window_outside_the_record():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        transient.average(time, time, 0.5, 1.5)
    with pytest.raises(MeasurementError):
        transient.average(time, time, 0.5, 0.5)


def test_overshoot_peak_window_leaves_out_a_later_kick():
    time = np.linspace(0, 10, 10001)
    values = 1 - np.exp(-5 * time)
    values[(time > 6) & (time < 6.2)] += 0.3
    assert transient.overshoot_pct(time, values, 0, 10) == pytest.approx(30, abs=0.1)
    assert transient.overshoot_pct(time, values, 0, 10, peak_end=5) == 0
    with pytest.raises(MeasurementError):
        transient.overshoot_pct(time, values, 0, 10, peak_end=11)
