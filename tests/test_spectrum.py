from pathlib import Path

import numpy as np
import pytest

from analysis import MeasurementError, deck, spectrum
from model.loop import ideal_bits

LENGTH, OSR = 65536, 128


def tone_in_noise(amplitude, sigma, signal_bin=41, seed=7):
    generator = np.random.default_rng(seed)
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / LENGTH + 0.3) + generator.normal(0, sigma, LENGTH)


def readings_at_true_snr(length, signal_bin, true_db, draws, seed=2024):
    # white noise whose in-band share, sigma^2 / OSR, sits true_db below the tone's A^2 / 2
    amplitude = 0.5
    sigma = np.sqrt(OSR * amplitude ** 2 / 2 / 10 ** (true_db / 10))
    generator = np.random.default_rng(seed)
    n = np.arange(length)
    readings = []
    for _ in range(draws):
        tone = amplitude * np.sin(2 * np.pi * signal_bin * n / length + generator.uniform(0, 2 * np.pi))
        readings.append(spectrum.sndr_db(tone + generator.normal(0, sigma, length), signal_bin, OSR))
    return np.array(readings)


# The median of n readings scatters by about 1.25 sd / sqrt(n), 0.08 dB here at 4096 and 0.03 dB at 65536.
# At 4096 the median also sits 0.2 to 0.3 dB high, because the noise of a few bins has a skewed sum.
@pytest.mark.parametrize("length, signal_bin, draws, tolerance", [(4096, 5, 1000, 0.6), (65536, 37, 500, 0.1)])
@pytest.mark.parametrize("true_db", [72.0, 62.5])
def test_median_reads_the_true_snr(length, signal_bin, draws, tolerance, true_db):
    readings = readings_at_true_snr(length, signal_bin, true_db, draws)
    assert np.median(readings) == pytest.approx(true_db, abs=tolerance)


def test_double_amplitude_reads_six_db_more():
    low = spectrum.sndr_db(tone_in_noise(0.25, 1e-3), 41, OSR)
    high = spectrum.sndr_db(tone_in_noise(0.5, 1e-3), 41, OSR)
    assert high - low == pytest.approx(6.02, abs=0.3)


def test_bad_records_fail():
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(np.ones(1000), 5, OSR)
    record = tone_in_noise(0.5, 1e-3)
    record[10] = np.nan
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(record, 41, OSR)
    with pytest.raises(MeasurementError):
        spectrum.sndr_db(tone_in_noise(0.5, 1e-3), 300, OSR)
    with pytest.raises(MeasurementError):
        spectrum.bits_to_levels([0, 1, 0.5])


SINE = deck.params(Path(__file__).resolve().parent.parent / "bench" / "sine.sp")


def sine_bench_stimulus(phase=0.0):
    # the input is sampled as ph1d falls, 0.6 of a period after each period of the record begins
    settle, length, tone = int(SINE["nsettle"]), int(SINE["nrecord"]), SINE["tonebin"]
    amplitude = SINE["amplitude"] / (SINE["vrefp"] - SINE["vrefn"])
    n = np.arange(settle + length)
    return amplitude * np.sin(2 * np.pi * tone * (n + 0.6) / length + phase)


def ideal_sndr(stimulus):
    settle = int(SINE["nsettle"])
    return spectrum.sndr_db(spectrum.bits_to_levels(ideal_bits(stimulus)[settle:]), int(SINE["tonebin"]), OSR)


def test_ideal_loop_on_the_sine_bench_sits_near_the_median():
    # about 84 dB for the ideal loop at -6 dBFS, bin 5 of 4096
    assert ideal_sndr(sine_bench_stimulus()) == pytest.approx(84, abs=2)


def test_ideal_loop_spread_over_start_phases():
    readings = [ideal_sndr(sine_bench_stimulus(phase)) for phase in np.linspace(0, 2 * np.pi, 60, endpoint=False)]
    assert np.median(readings) == pytest.approx(84, abs=1)
    assert min(readings) > 77


def test_ideal_density_at_quarter_scale():
    assert ideal_bits(np.full(512, 0.25)).mean() == pytest.approx(0.625, abs=0.005)
    assert ideal_bits(np.full(512, -0.25)).mean() == pytest.approx(0.375, abs=0.005)
