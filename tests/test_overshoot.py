import dataclasses
import math

import numpy as np
import pytest

from analysis import MeasurementError, margins, overshoot, transient


def ideal(pole_hz, **changes):
    """Two-pole OTA with a stiff output, no load, no feedthrough and no buffer pole."""
    amplifier = overshoot.TwoPole(unity_hz=25e6, pole_hz=pole_hz, output_ohm=1.0)
    settings = dict(sample_f=2e-12, integrate_f=4e-12, parasitic_f=0.6e-12, load_f=0.0, feedthrough=False)
    settings.update(changes)
    return overshoot.Network(amplifier, **settings)


def design():
    amplifier = overshoot.TwoPole(unity_hz=26e6, pole_hz=37e6, output_ohm=730.0)
    return overshoot.Network(amplifier, 2e-12, 4e-12, 0.62e-12, 0.76e-12, switch_ohm=500, bottom_f=60e-15,
                             buffer_gain=0.85, buffer_pole_hz=110e6)


@pytest.mark.parametrize("pole_hz", [12e6, 20e6, 35e6])
def test_without_feedthrough_load_or_buffer_the_two_pole_relation_holds(pole_hz):
    network = ideal(pole_hz)
    _, phase_margin = overshoot.margin(network)
    integrator, pad = overshoot.overshoots(network)
    assert pad == pytest.approx(integrator, abs=1e-9)
    assert margins.phase_margin_from_overshoot(integrator / 100) == pytest.approx(phase_margin, abs=0.1)


def test_loop_gain_without_feedthrough_is_beta_times_the_amplifier():
    network = ideal(20e6)
    frequency = np.logspace(4, 9, 51)
    s = 2j * np.pi * frequency
    amplifier = network.amplifier
    gain = amplifier.gain / ((1 + s * amplifier.gain / (2 * np.pi * amplifier.unity_hz)) *
                             (1 + s / (2 * np.pi * amplifier.pole_hz)))
    # the stiff output's own pole sits far above the sweep
    gain /= 1 + s * amplifier.output_ohm * amplifier.output_f
    beta = 4 / (4 + 2 + 0.6)
    assert np.allclose(overshoot.loop_gain(network, frequency), beta * gain, rtol=1e-6)


def test_a_stiff_output_hides_the_feedthrough():
    network = ideal(20e6, load_f=0.8e-12)
    with_feedthrough = dataclasses.replace(network, feedthrough=True)
    assert overshoot.overshoots(with_feedthrough)[0] == pytest.approx(overshoot.overshoots(network)[0], abs=0.05)
    soft = dataclasses.replace(with_feedthrough, amplifier=dataclasses.replace(network.amplifier, output_ohm=1500.0))
    response = overshoot.step_response(soft)
    assert response.integrator[-1] < 0 < np.max(response.integrator[response.time < 3e-9])


def test_the_buffer_pole_lowers_the_pad_overshoot():
    network = design()
    integrator, pad = overshoot.overshoots(network)
    assert 0 < pad < integrator
    slower = dataclasses.replace(network, buffer_pole_hz=30e6)
    assert overshoot.overshoots(slower)[1] < pad
    unbuffered = dataclasses.replace(network, buffer_pole_hz=math.inf)
    assert overshoot.overshoots(unbuffered)[1] == pytest.approx(integrator, abs=1e-9)


def test_the_step_settles_at_a1_with_a_wrong_way_start():
    response = overshoot.step_response(design())
    final = response.integrator[-1]
    # 0.1 V on each half's Cs1 of 2 pF into 4 pF, less the finite gain
    assert final == pytest.approx(-0.05, rel=2e-3)
    early = response.time < 3e-9
    assert np.max(response.integrator[early]) > 0.01


def test_fit_reaches_its_targets():
    fitted = overshoot.fit(design(), 14.6e6, 61.2, 8.0)
    unity, phase_margin = overshoot.margin(fitted)
    assert unity == pytest.approx(14.6e6, rel=1e-4)
    assert phase_margin == pytest.approx(61.2, abs=0.01)
    assert overshoot.overshoots(fitted)[1] == pytest.approx(8.0, abs=0.01)
    with pytest.raises(MeasurementError):
        overshoot.fit(design(), 14.6e6, 61.2, 0.01)


def known(switch_ohm, output_ohm):
    """design() behind another switch and output resistance, its loop and pad figures, and the same
    network with the start that corner_network gives the fit."""
    network = dataclasses.replace(design(), switch_ohm=switch_ohm)
    network = dataclasses.replace(network, amplifier=dataclasses.replace(network.amplifier, output_ohm=output_ohm))
    unity, phase_margin = overshoot.margin(network)
    pad = overshoot.overshoots(network)[1]
    start = dataclasses.replace(network, amplifier=dataclasses.replace(
        network.amplifier, unity_hz=2 * unity, pole_hz=2.5 * unity, output_ohm=500.0))
    return network, (unity, phase_margin, pad), start


@pytest.mark.parametrize("switch_ohm, output_ohm", [(1500, 1200), (2240, 2000)])
def test_fit_recovers_a_known_amplifier(switch_ohm, output_ohm):
    network, targets, start = known(switch_ohm, output_ohm)
    fitted = overshoot.fit(start, *targets).amplifier
    assert fitted.unity_hz == pytest.approx(network.amplifier.unity_hz, rel=1e-3)
    assert fitted.pole_hz == pytest.approx(network.amplifier.pole_hz, rel=1e-3)
    assert fitted.output_ohm == pytest.approx(output_ohm, rel=1e-3)


def test_fit_reaches_the_least_overshoot_and_takes_the_higher_of_two_resistances():
    # 730 ohm sits at the least overshoot behind 2240 ohm and on the falling side behind 3000 ohm,
    # where about 900 ohm on the rising side gives the same figures
    for switch_ohm, least, most in ((2240, 700, 760), (3000, 850, 950)):
        _, targets, start = known(switch_ohm, 730.0)
        fitted = overshoot.fit(start, *targets)
        unity, phase_margin = overshoot.margin(fitted)
        assert unity == pytest.approx(targets[0], rel=1e-4)
        assert phase_margin == pytest.approx(targets[1], abs=0.01)
        assert overshoot.overshoots(fitted)[1] == pytest.approx(targets[2], abs=0.01)
        assert least < fitted.amplifier.output_ohm < most


def test_the_map_is_monotonic_and_reads_back_its_rows():
    table = overshoot.table(design(), scales=np.linspace(0.5, 2.0, 16))
    assert np.all(np.diff(table.phase_margin_deg) > 0)
    assert np.all(np.diff(table.pad_pct) < 0)
    for phase_margin, pad in zip(table.phase_margin_deg, table.pad_pct):
        assert table.phase_margin(pad) == pytest.approx(phase_margin)
    middle = (table.pad_pct[3] + table.pad_pct[4]) / 2
    assert table.phase_margin_deg[3] < table.phase_margin(middle) < table.phase_margin_deg[4]
    assert overshoot.Table.parse(table.text()).phase_margin(middle) == pytest.approx(table.phase_margin(middle), abs=1e-3)


def test_a_map_outside_its_range_or_out_of_order_is_refused():
    rows = dict(phase_margin_deg=[45, 50, 55, 60, 65], pad_pct=[25, 18, 12, 7, 3], integrator_pct=[26, 19, 13, 8, 4],
                scale=[0.6, 0.7, 0.8, 1.0, 1.2])
    table = overshoot.Table(**rows)
    with pytest.raises(MeasurementError):
        table.phase_margin(30)
    with pytest.raises(MeasurementError):
        table.phase_margin(1)
    with pytest.raises(MeasurementError):
        overshoot.Table(**{**rows, "pad_pct": [25, 18, 19, 7, 3]})
    with pytest.raises(MeasurementError):
        overshoot.Table(**{key: value[:4] for key, value in rows.items()})
    with pytest.raises(MeasurementError):
        overshoot.Table(**{**rows, "scale": rows["scale"][:4]})


def test_a_truncated_map_file_is_refused():
    text = overshoot.Table(phase_margin_deg=[45, 50, 55, 60, 65], pad_pct=[25, 18, 12, 7, 3],
                           integrator_pct=[26, 19, 13, 8, 4], scale=[0.6, 0.7, 0.8, 1.0, 1.2]).text()
    with pytest.raises(MeasurementError):
        overshoot.Table.parse(text[:-5])
    with pytest.raises(MeasurementError):
        overshoot.Table.parse("\n".join(text.splitlines()[:4]) + "\n")
    with pytest.raises(MeasurementError):
        overshoot.Table.parse(text.replace("miller_scale", "scale"))


def test_buffer_pole_from_a_step_and_its_copy():
    time = np.linspace(0, 300e-9, 3001)
    integrator = np.where(time < 20e-9, 0.0, 0.1 * (1 - np.exp(-(time - 20e-9) / 12e-9) * np.cos((time - 20e-9) / 15e-9)))
    pad = 0.85 * overshoot.follow(time, integrator, 1 / (2 * math.pi * 110e6)) + 0.003
    gain, pole = overshoot.buffer_pole(time, integrator, pad, 0, 200e-9)
    assert gain == pytest.approx(0.85, rel=1e-4)
    assert pole == pytest.approx(110e6, rel=1e-3)
    with pytest.raises(MeasurementError):
        overshoot.buffer_pole(time, np.zeros_like(time), pad, 0, 200e-9)


def test_transfer_overshoot_ignores_a_later_kick():
    time = np.linspace(0, 2e-6, 20001)
    wave = np.where(time < 100e-9, 0.0, 0.1 * (1 - np.exp(-(time - 100e-9) / 10e-9) * np.cos((time - 100e-9) / 8e-9)))
    expected = transient.overshoot_pct(time, wave, 90e-9, 1.9e-6)
    kicked = np.where((time > 800e-9) & (time < 805e-9), 0.12, wave)
    assert transient.overshoot_pct(time, kicked, 90e-9, 1.9e-6) == pytest.approx(20, abs=0.01)
    assert overshoot.transfer_overshoot(time, kicked, 90e-9, 400e-9, 1.9e-6) == pytest.approx(expected)
    assert expected > 1
    with pytest.raises(MeasurementError):
        overshoot.transfer_overshoot(time, kicked, 90e-9, 400e-9, 3e-6)


def test_a_corner_map_reads_its_own_runs_back():
    figures = overshoot.CORNERS["tt"]
    assert overshoot.phase_margin("tt", figures.pad_pct) == pytest.approx(figures.phase_margin_deg, abs=0.2)
    with pytest.raises(MeasurementError):
        overshoot.phase_margin("ss_cold", 2.0)
    with pytest.raises(MeasurementError):
        overshoot.phase_margin("typical", 8.0)
