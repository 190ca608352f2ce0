"""SNDR of a bitstream or a sampled signal from one periodic-Hann spectrum."""

import numpy as np

from . import MeasurementError


def hann(length):
    """Periodic Hann window, so a tone on an exact bin stays in three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def sndr_db(samples, signal_bin, oversampling, guard=2):
    """In-band SNDR: the tone's bins against the noise of the whole band, bins 1 to the band edge."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    band = length // (2 * oversampling)
    if length < 256 or length & (length - 1):
        raise MeasurementError(f"{length} samples: a power of two of at least 256 is needed")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("a sample is not finite")
    if not (guard < signal_bin - guard and signal_bin + guard < band):
        raise MeasurementError(f"the tone in bin {signal_bin} does not sit inside the band of {band} bins with its guard")

    power = np.abs(np.fft.rfft((samples - samples.mean()) * hann(length))) ** 2
    tone = np.arange(signal_bin - guard, signal_bin + guard + 1)
    measured = np.setdiff1d(np.arange(guard, band + 1), tone)

    # The band is bins 1 to band, which hold exactly 1/OSR of white noise's power (bin 0 would be one too many).
    # Bins under the tone and below the guard take their neighbours' level, because a bin-count scaling
    # would overstate shaped noise, which falls steeply towards DC.
    hidden = np.setdiff1d(np.arange(1, band + 1), measured)
    signal = power[tone].sum()
    rest = power[measured].sum() + np.interp(hidden, measured, power[measured]).sum()
    if rest <= 0 or signal <= 0:
        raise MeasurementError("the spectrum has no noise or no tone in band")
    return 10 * np.log10(signal / rest)


def bits_to_levels(bits):
    """Map a 0/1 bitstream to the DAC levels -1/+1, refusing anything else."""
    bits = np.asarray(bits, dtype=float)
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("a bitstream holds only 0 and 1")
    return 2 * bits - 1
