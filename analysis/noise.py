"""In-band noise from ngspice's noise spectra, split into flicker and the rest."""

import re
from pathlib import Path

import numpy as np

from . import MeasurementError

FLICKER = re.compile(r"[._]1overf$")


def read_raw(path):
    """{name: array} of a real ASCII rawfile, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path} ends in the middle of a line: truncated")
    header, _, values = text.partition("Values:")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header)
    if not variables or not points or not values or len(names) != int(variables[1]):
        raise MeasurementError(f"{path} is not a complete ASCII rawfile")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    width = len(names) + 1
    if len(numbers) != width * int(points[1]):
        raise MeasurementError(f"{path} holds {len(numbers)} numbers for {points[1]} points of {len(names)} vectors")
    table = numbers.reshape(int(points[1]), width)[:, 1:]
    return {re.sub(r"^v\((.*)\)$", r"\1", name): table[:, column] for column, name in enumerate(names)}


def integrate(frequency, density_squared, low, high):
    """Integral of a squared density between two frequencies inside the sweep, in V^2.

    The band edges are interpolated on logarithmic axes, so the sweep's own grid need not hit them.
    """
    frequency = np.asarray(frequency, dtype=float)
    density_squared = np.asarray(density_squared, dtype=float)
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise MeasurementError(f"the band {low:g} to {high:g} Hz is not inside the sweep")
    if np.any(density_squared <= 0):
        raise MeasurementError("a noise density is not positive")
    inside = (frequency > low) & (frequency < high)
    edges = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(density_squared)))
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[edges[0]], density_squared[inside], [edges[1]]])
    return float(np.trapezoid(values, grid))


def referred_noise(spectra, feedback, low, high):
    """(total, flicker, rest) in V rms at the amplifier's input: output densities times the feedback factor."""
    frequency = spectra.get("frequency")
    if frequency is None or "onoise_spectrum" not in spectra:
        raise MeasurementError("the noise spectra hold no frequency or onoise_spectrum")
    if len(feedback) != len(frequency):
        raise MeasurementError("the feedback factor and the noise were swept over different frequencies")
    flicker = [values for name, values in spectra.items() if name.startswith("onoise") and FLICKER.search(name)]
    if not flicker:
        raise MeasurementError("no flicker contributions in the noise spectra")
    scale = np.abs(feedback) ** 2
    total = integrate(frequency, spectra["onoise_spectrum"] ** 2 * scale, low, high)
    flicker_total = integrate(frequency, np.sum(np.square(flicker), axis=0) * scale, low, high)
    if flicker_total > total * (1 + 1e-6):
        raise MeasurementError("flicker exceeds the total")
    return np.sqrt(total), np.sqrt(flicker_total), np.sqrt(max(total - flicker_total, 0.0))


def largest_flicker(spectra, count=5):
    """The devices with the most output flicker noise at the lowest frequency."""
    flicker = {name: values[0] for name, values in spectra.items() if name.startswith("onoise") and FLICKER.search(name)}
    return sorted(flicker.items(), key=lambda item: -item[1])[:count]
