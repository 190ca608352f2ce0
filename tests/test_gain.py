import numpy as np
import pytest

from analysis import MeasurementError, benches, gain


def sweep(peak_gain, compression, offset=0.0):
    """Output difference from -0.9 to 0.9 V and the input difference of an amplifier whose gain
    falls with output as peak_gain / (1 + compression * output^2)."""
    output = np.linspace(-0.9, 0.9, 181)
    difference = offset + (output + compression * output ** 3 / 3) / peak_gain
    return output, difference


def test_least_gain_is_at_the_ends_of_the_swing():
    output, difference = sweep(1e4, 1.0)
    # secants over the last 0.1 V of the swing, 0.8 to 0.9 V
    expected = 0.1 / ((0.1 + (0.9 ** 3 - 0.8 ** 3) / 3) / 1e4)
    assert gain.least_gain(output, difference, 0.1) == pytest.approx(expected, rel=1e-6)
    assert gain.decibels(gain.least_gain(output, difference, 0.1)) == pytest.approx(75.27, abs=0.01)


def test_least_gain_in_either_sweep_direction_and_sign():
    output, difference = sweep(2e4, 0.5, offset=30e-6)
    forward = gain.least_gain(output, difference, 0.1)
    assert gain.least_gain(output[::-1], difference[::-1], 0.1) == pytest.approx(forward, rel=1e-3)
    assert gain.least_gain(output, -difference, 0.1) == pytest.approx(forward, rel=1e-9)
    # twice the gain reads twice as high
    output, difference = sweep(4e4, 0.5, offset=30e-6)
    assert gain.least_gain(output, difference, 0.1) == pytest.approx(2 * forward, rel=1e-9)


def test_least_gain_picks_the_weaker_side():
    output = np.linspace(-0.9, 0.9, 181)
    lopsided = np.where(output < 0, output / 1e3, output / 1e4)
    assert gain.least_gain(output, lopsided, 0.1) == pytest.approx(1e3, rel=1e-6)
    assert gain.least_gain(output, -lopsided[::-1] * 1, 0.1) == pytest.approx(1e3, rel=1e-6)


def test_least_gain_refuses_bad_sweeps():
    output, difference = sweep(1e4, 0.0)
    with pytest.raises(MeasurementError):
        gain.least_gain(output[:5], difference[:5], 0.1)
    with pytest.raises(MeasurementError):
        gain.least_gain(output, difference[:-1], 0.1)
    with pytest.raises(MeasurementError):
        gain.least_gain(np.concatenate([output, output[::-1]]), np.concatenate([difference, difference]), 0.1)
    with pytest.raises(MeasurementError):
        gain.least_gain(output, np.zeros_like(output), 0.1)


def write_sweep(path, target, outp, outn, inp, inn):
    lines = [" v-sweep v(outp) v(outn) v(inp) v(inn)"]
    for row in zip(target, outp, outn, inp, inn):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_bench_reads_its_sweep(tmp_path, capsys):
    deck = tmp_path / "gain1.sp"
    deck.write_text("* gain1\n.param swing=0.45\n.end\n")
    output, difference = sweep(1e4, 1.0)
    write_sweep(tmp_path / "gain.txt", output, 0.9 + output / 2, 0.9 - output / 2, 0.6 + difference / 2,
                0.6 - difference / 2)
    assert benches.main(["gain1", str(deck), "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dc_gain_db"]) == pytest.approx(75.27, abs=0.01)
    assert abs(float(printed["input_offset_uv"])) < 1e-3


def test_bench_fails_on_a_short_or_missing_sweep(tmp_path):
    deck = tmp_path / "gain1.sp"
    deck.write_text("* gain1\n.param swing=0.45\n.end\n")
    assert benches.main(["gain1", str(deck), "--folder", str(tmp_path)]) == 1
    output, difference = sweep(1e4, 1.0)
    half = output > -0.5
    write_sweep(tmp_path / "gain.txt", output[half], 0.9 + output[half] / 2, 0.9 - output[half] / 2,
                0.6 + difference[half] / 2, 0.6 - difference[half] / 2)
    assert benches.main(["gain1", str(deck), "--folder", str(tmp_path)]) == 1
