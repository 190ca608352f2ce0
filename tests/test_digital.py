import numpy as np
import pytest

from analysis import MeasurementError, benches, digital


def test_bits_from_levels():
    assert list(digital.to_bits([0.0, 1.8, 1.7, 0.05], 1.8)) == [0, 1, 1, 0]
    with pytest.raises(MeasurementError):
        digital.to_bits([0.0, 0.9], 1.8)


def test_density_and_record_window():
    bits = np.array([1, 1, 0, 0, 1, 0, 1, 1, 1, 0])
    # index k + 1 holds period k, so periods 2 to 5 are indices 3 to 6
    assert list(benches.record(bits, 2, 4)) == [0, 1, 0, 1]
    assert digital.density(benches.record(bits, 2, 4)) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        benches.record(bits, 6, 4)
    with pytest.raises(MeasurementError):
        digital.density([])


def test_power_counts_each_source():
    assert digital.power_mw([(1.8, 300e-6), (1.3, 2e-6), (0.5, -1e-6)]) == pytest.approx(0.5421)
    assert digital.power_mw([(1.8, 300e-6)]) != pytest.approx(digital.power_mw([(1.8, 600e-6)]))
    with pytest.raises(MeasurementError):
        digital.power_mw([])


def test_sampling_inside_the_record():
    time = np.linspace(0, 1, 11)
    assert digital.sample(time, time * 2, [0.25]) == pytest.approx([0.5])
    with pytest.raises(MeasurementError):
        digital.sample(time, time, [1.5])
