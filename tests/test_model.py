import dataclasses
import json
import math

import numpy as np
import pytest

from analysis import digital, spectrum
from model import modulator
from model.loop import ideal_bits
from model.modulator import Amplifier, Errors, Modulator, ParameterError, Parameters, settle, sine

NONE = Errors(finite_gain=False, settling=False, clipping=False, ktc=False, ota_noise=False, comparator=False)
LENGTH = 65536
TONE = 67


def amplifier(**changes):
    values = dict(gain=7000.0, gain_levels_v=[0.0, 1.4], gains=[7000.0, 5000.0], swing_v=1.4,
                  crossover_hz=15e6, phase_margin_deg=61.0, feedback=0.6, slew_v_per_s=28e6,
                  noise_hz=[10.0, 1e3, 1e6, 1e9], noise_v2_per_hz=[4e-13, 4e-15, 4e-16, 1e-22])
    values.update(changes)
    return Amplifier(**values)


def parameters(**changes):
    values = dict(corner="tt", temp_c=27.0, vref_v=0.8, settle_s=230e-9, cs1_f=2e-12, ci1_f=4e-12,
                  cs2_f=0.5e-12, cd2_f=0.25e-12, ci2_f=1e-12, a1=0.5, a2=0.5, b2=0.25, offset_v=0.0,
                  hysteresis_v=0.0, ota1=amplifier(), ota2=amplifier(feedback=0.5))
    values.update(changes)
    return Parameters(**values)


def sndr(parameters_, errors, amplitude=0.4, seed=1):
    bits = Modulator(parameters_, errors, seed=seed).run(sine(amplitude, TONE, LENGTH))
    return spectrum.sndr_db(spectrum.bits_to_levels(bits), TONE, 128)


def test_without_errors_the_model_is_the_ideal_loop():
    inputs = sine(0.4, TONE, 4096)
    assert np.array_equal(Modulator(parameters(), NONE).run(inputs), ideal_bits(inputs / 0.8))


def test_ideal_sqnr_and_density():
    # the ideal loop reads 83 to 87 dB at -6 dBFS over tones, and 0.625 at a quarter of full scale
    assert 83.0 < sndr(parameters(), NONE) < 87.0
    density = digital.density(Modulator(parameters(), NONE).run(np.full(512, 0.2)))
    assert abs(density - 0.625) < 0.005


def test_ktc_doubles_when_the_capacitor_halves():
    # capacitors of a few femtofarads, so that kT/C and not quantization sets the floor
    only_ktc = dataclasses.replace(NONE, ktc=True)
    small = parameters(cs1_f=4e-15, ci1_f=8e-15)
    half = parameters(cs1_f=2e-15, ci1_f=4e-15)
    loss = np.median([sndr(small, only_ktc, seed=seed) - sndr(half, only_ktc, seed=seed) for seed in range(1, 6)])
    assert loss == pytest.approx(3.01, abs=0.4)


def test_slew_limit_shows_only_above_its_threshold():
    tau, slew, time = 10e-9, 28e6, 230e-9
    threshold = slew * tau
    below = settle(0.0, 0.9 * threshold, time, slew, tau)
    assert below == pytest.approx(0.9 * threshold * (1 - math.exp(-time / tau)), rel=1e-12)
    # a step ten times the threshold slews for 9 tau and still settles, a step of 40 does not
    assert settle(0.0, 10 * threshold, time, slew, tau) == pytest.approx(10 * threshold, rel=1e-6)
    assert settle(0.0, 40 * threshold, 100e-9, slew, tau) == pytest.approx(slew * 100e-9)
    # in the loop, a slew rate that no step reaches changes no bit
    only_settling = dataclasses.replace(NONE, settling=True)
    fast = parameters(ota1=amplifier(slew_v_per_s=1e12), ota2=amplifier(feedback=0.5, slew_v_per_s=1e12))
    linear = parameters(ota1=amplifier(slew_v_per_s=1e15), ota2=amplifier(feedback=0.5, slew_v_per_s=1e15))
    inputs = sine(0.4, TONE, 4096)
    assert np.array_equal(Modulator(fast, only_settling).run(inputs), Modulator(linear, only_settling).run(inputs))


def test_bandwidth_and_gain_errors_shorten_the_step():
    slow = Modulator(parameters(ota1=amplifier(crossover_hz=2e6)), dataclasses.replace(NONE, settling=True))
    step = slow.first.step(0.0, 0.1, 0.0)
    assert 0 < step < 0.5 * 0.1
    assert step == pytest.approx(0.05 * (1 - math.exp(-2 * math.pi * 2e6 * 230e-9)), rel=1e-9)
    finite = Modulator(parameters(), dataclasses.replace(NONE, finite_gain=True))
    # the step falls short by about 1 / (beta A)
    short = 1 - finite.first.step(0.0, 0.1, 0.0) / 0.05
    assert short == pytest.approx(1 / (0.6 * 7000), rel=0.01)


def test_sampled_noise_keeps_the_integrated_density():
    rng = np.random.default_rng(3)
    frequency = np.logspace(1, 9, 81)
    density = np.full_like(frequency, 1e-16)
    sequence = modulator.sampled_noise(frequency, density, LENGTH, rng)
    assert np.var(sequence) == pytest.approx(1e-16 * 1e9, rel=0.05)


def test_noise_estimate_is_seeded():
    first = Modulator(parameters(), seed=7).run(sine(0.4, TONE, 4096))
    second = Modulator(parameters(), seed=7).run(sine(0.4, TONE, 4096))
    assert np.array_equal(first, second)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters().save(path)
    assert Parameters.load(path) == parameters()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace('"a1"', '"a_one"'),
    lambda text: text.replace('"swing_v": 1.4', '"swing_v": "wide"'),
    lambda text: text.replace('"gain": 7000.0', '"gain": NaN'),
    lambda text: text.replace('"feedback": 0.6', '"feedback": 1.6'),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "parameters.json"
    text = json.dumps(dataclasses.asdict(parameters()))
    garbled = garble(text)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(ParameterError):
        Parameters.load(path)


def write_sweep(folder, gain, swing, turn_back=False):
    """A servoed DC sweep of an OTA with a flat gain that clips at swing (V, differential)."""
    from model import decks
    target = np.linspace(-decks.SPAN, decks.SPAN, 15)
    output = np.clip(target, -swing, swing)
    difference = output / gain + np.where(np.abs(target) > swing, (target - output) / 50, 0)
    if turn_back:
        difference[-1] = -0.03
    rows = ["v-sweep v(outp) v(outn) v(inp) v(inn)"]
    for point, out, inside in zip(target, output, difference):
        rows.append(f"{point:.8e} {0.9 + out / 2:.8e} {0.9 - out / 2:.8e} {0.6 + inside / 2:.8e} {0.6 - inside / 2:.8e}")
    (folder / "gain.txt").write_text("\n".join(rows) + "\n")


def test_gain_table_and_swing_from_the_sweep(tmp_path):
    from model import characterise
    write_sweep(tmp_path, gain=5000, swing=1.1)
    found = characterise.dc_gain(tmp_path)
    assert found["gain"] == pytest.approx(5000, rel=1e-3)
    assert found["swing_v"] == pytest.approx(1.1, abs=0.11)


def test_segments_that_turn_back_past_the_swing_are_left_out(tmp_path):
    from model import characterise
    write_sweep(tmp_path, gain=5000, swing=1.3, turn_back=True)
    found = characterise.dc_gain(tmp_path)
    assert min(found["gains"]) > 0
    assert found["swing_v"] <= 1.2 + 1e-9
    assert found["gain"] == pytest.approx(5000, rel=1e-3)


def test_a_transfer_that_turns_back_about_zero_fails(tmp_path):
    from model import characterise
    write_sweep(tmp_path, gain=5000, swing=1.1)
    lines = (tmp_path / "gain.txt").read_text().splitlines()
    middle = lines[9].split()
    middle[3], middle[4] = middle[4], middle[3]
    lines[9] = " ".join(middle)
    (tmp_path / "gain.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(characterise.MeasurementError, match="not monotonic about zero"):
        characterise.dc_gain(tmp_path)
