import math

import numpy as np
import pytest

from analysis import MeasurementError, margins, wrdata

POLE1, POLE2, DELAY, DC_GAIN = 2 * math.pi * 1e3, 2 * math.pi * 40e6, 3e-9, 10 ** (80 / 20)


def two_pole(frequency, dc_gain=DC_GAIN, sign=1):
    s = 2j * math.pi * np.asarray(frequency)
    return sign * dc_gain * np.exp(-s * DELAY) / ((1 + s / POLE1) * (1 + s / POLE2))


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return middle


def exact(dc_gain=DC_GAIN):
    def excess(omega):
        return math.atan(omega / POLE1) + math.atan(omega / POLE2) + omega * DELAY

    def magnitude(omega):
        return dc_gain / math.sqrt((1 + (omega / POLE1) ** 2) * (1 + (omega / POLE2) ** 2))

    crossover = bisect(lambda omega: magnitude(omega) - 1, 1e3, 1e11)
    flip = bisect(lambda omega: excess(omega) - math.pi, 1e3, 1e11)
    return 180 - math.degrees(excess(crossover)), -20 * math.log10(magnitude(flip))


FREQUENCY = np.logspace(1, 10, 721)


def test_two_pole_loop_margins():
    phase_margin, gain_margin = exact()
    found = margins.margins(FREQUENCY, two_pole(FREQUENCY), fstop=1e10)
    assert found.phase_margin_deg == pytest.approx(phase_margin, abs=0.1)
    assert found.gain_margin_db == pytest.approx(gain_margin, abs=0.05)


def test_double_gain_moves_both_margins():
    doubled = margins.margins(FREQUENCY, two_pole(FREQUENCY, 2 * DC_GAIN))
    phase_margin, gain_margin = exact(2 * DC_GAIN)
    assert doubled.gain_margin_db == pytest.approx(gain_margin, abs=0.05)
    assert doubled.gain_margin_db == pytest.approx(exact()[1] - 6.02, abs=0.05)
    assert doubled.phase_margin_deg == pytest.approx(phase_margin, abs=0.1)
    assert doubled.phase_margin_deg < exact()[0] - 5


def test_double_injection_recovers_the_loop():
    loop = two_pole(FREQUENCY)
    for ratio in (0.05, 1.0, 20.0):
        # a Thevenin amplifier output into the network's input impedance, ratio = Zout / Zin
        open_gain = loop * (1 + ratio)
        voltage_ratio = ratio + open_gain
        current_ratio = (open_gain + 1) / ratio
        assert np.allclose(margins.loop_gain(voltage_ratio, current_ratio), loop, rtol=1e-9)
        # either injection alone is wrong where the impedances are comparable
    assert not np.allclose(1.0 + loop * 2, loop, rtol=0.1)


def test_reversed_loop_is_refused():
    with pytest.raises(MeasurementError, match="reversed"):
        margins.margins(FREQUENCY, two_pole(FREQUENCY, sign=-1))


def test_several_crossings_take_the_worst_in_either_order():
    frequency = np.logspace(3, 9, 601)
    log_f = np.log10(frequency)
    # magnitude crosses 0 dB three times, at 1e5, 1e6 and 1e7 Hz
    magnitude_db = -40 * (log_f - 5) * (log_f - 6) * (log_f - 7)
    magnitude_db += 20 * (log_f < 4.5) * (4.5 - log_f)
    for phases in ((-60, -150), (-150, -60)):
        phase = np.interp(log_f, [3, 5.5, 6.5, 9], [0, phases[0], phases[1], -270])
        gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
        found = margins.margins(frequency, gain)
        assert len(found.crossovers_hz) == 3
        worst = min(180 + np.interp(x, log_f, phase) for x in (5, 6, 7))
        assert found.phase_margin_deg == pytest.approx(worst, abs=0.5)


def test_no_phase_crossing_is_undecided():
    frequency = np.logspace(1, 8, 200)
    s = 2j * math.pi * frequency
    with pytest.raises(MeasurementError, match="undecided"):
        margins.margins(frequency, 1e3 / (1 + s / POLE1))


def write_sweep(path, frequency, gain):
    lines = [" frequency       tv              tv"]
    lines += [f" {f:.8e} {g.real:.8e} {g.imag:.8e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_file_round_trip(tmp_path):
    write_sweep(tmp_path / "sweep.txt", FREQUENCY, two_pole(FREQUENCY))
    data = wrdata.read(tmp_path / "sweep.txt")
    found = margins.margins(data["frequency"], data["tv"], fstop=1e10)
    assert found.phase_margin_deg == pytest.approx(exact()[0], abs=0.1)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, FREQUENCY, two_pole(FREQUENCY))
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError):
        data = wrdata.read(path)
        margins.margins(data["frequency"], data["tv"], fstop=1e10)
    # cut at a line boundary, the sweep falls short of its stop frequency
    path.write_text("\n".join(text.splitlines()[:400]) + "\n")
    data = wrdata.read(path)
    with pytest.raises(MeasurementError, match="truncated"):
        margins.margins(data["frequency"], data["tv"], fstop=1e10)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency tv tv\n 1e3 1.0 nonsense\n")
    with pytest.raises(MeasurementError):
        wrdata.read(path)
    with pytest.raises(MeasurementError):
        wrdata.read(tmp_path / "absent.txt")


def test_overshoot_map_round_trip():
    # 55 degrees of a two-pole loop gives about 13.3% in unity feedback
    zeta = 0.5
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert margins.damping_from_overshoot(overshoot) == pytest.approx(zeta, abs=1e-9)
    assert margins.phase_margin_from_overshoot(0.133) == pytest.approx(55, abs=1.0)
    with pytest.raises(MeasurementError):
        margins.phase_margin_from_overshoot(0)
