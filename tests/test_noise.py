import math

import numpy as np
import pytest

from analysis import MeasurementError, noise

WHITE, CORNER = 10e-9, 1e3   # V/rtHz and the flicker corner


def spectra(frequency):
    flicker = WHITE * np.sqrt(CORNER / frequency)
    return {"frequency": frequency, "onoise_spectrum": np.sqrt(WHITE ** 2 + flicker ** 2),
            "onoise.m.x1.m1.1overf": flicker, "onoise.m.x1.m1.id": np.full_like(frequency, WHITE)}


def test_white_and_flicker_integrals():
    frequency = np.logspace(1, 5, 801)
    total, flicker, rest = noise.referred_noise(spectra(frequency), np.ones(len(frequency)), 30, 8e3)
    assert flicker == pytest.approx(WHITE * math.sqrt(CORNER * math.log(8e3 / 30)), rel=1e-3)
    assert rest == pytest.approx(WHITE * math.sqrt(8e3 - 30), rel=1e-3)
    assert total ** 2 == pytest.approx(flicker ** 2 + rest ** 2, rel=1e-9)


def test_feedback_factor_scales_the_input_noise():
    frequency = np.logspace(1, 5, 801)
    unity = noise.referred_noise(spectra(frequency), np.ones(len(frequency)), 30, 8e3)
    half = noise.referred_noise(spectra(frequency), np.full(len(frequency), 0.5), 30, 8e3)
    assert half[1] == pytest.approx(unity[1] / 2, rel=1e-9)


def test_band_outside_the_sweep_fails():
    frequency = np.logspace(2, 5, 301)
    with pytest.raises(MeasurementError):
        noise.referred_noise(spectra(frequency), np.ones(len(frequency)), 30, 8e3)
    with pytest.raises(MeasurementError):
        noise.referred_noise(spectra(frequency), np.ones(10), 300, 8e3)


def raw_text(names, rows):
    header = [f"Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = []
    for point, row in enumerate(rows):
        values.append(f" {point}\t{row[0]:.6e}")
        values += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(header + ["Values:"] + values) + "\n"


def test_rawfile_round_trip_and_truncation(tmp_path):
    path = tmp_path / "spectrum.raw"
    path.write_text(raw_text(["frequency", "onoise_spectrum"], [[10, 1e-6], [100, 2e-7], [1000, 1e-7]]))
    data = noise.read_raw(path)
    assert list(data["frequency"]) == [10, 100, 1000]
    assert data["onoise_spectrum"][1] == pytest.approx(2e-7)
    whole = path.read_text()
    for cut in (whole[:-5], whole[:-20]):
        path.write_text(cut)
        with pytest.raises(MeasurementError):
            noise.read_raw(path)
    with pytest.raises(MeasurementError):
        noise.read_raw(tmp_path / "absent.raw")
