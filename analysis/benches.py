"""Post scripts of the benches: each reads what its deck wrote and prints 'name = value' figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model.loop import A1, A2, B2

from . import MeasurementError, deck, digital, gain, margins, noise, spectrum, states, transient, wrdata

BREAK_FSTOP = 10e9
BAND_LOW, BAND_HIGH = 30.0, 8e3
FEEDBACK_GAIN = 0.5
# a transfer this far from the loop's equation has lost charge; settling and gain errors stay under 5 mV
TRANSFER_FAULT_V = 0.02


def show(name, value):
    print(f"{name} = {value:.6g}")


def corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not set")
    return deck.number(text)


def loop_response(folder, kind, tag):
    """(frequency, T) of one loop from its voltage and current injection files."""
    voltage = wrdata.read(folder / f"{kind}_v_{tag}.txt", minimum_rows=10)
    current = wrdata.read(folder / f"{kind}_i_{tag}.txt", minimum_rows=10)
    frequency = wrdata.column(voltage, "frequency")
    if len(frequency) != len(current["frequency"]) or not np.allclose(frequency, current["frequency"]):
        raise MeasurementError(f"the {kind} {tag} injections were swept over different frequencies")
    return frequency, margins.loop_gain(wrdata.column(voltage, "tv"), wrdata.column(current, "ti"))


def loop_margins(folder, kind, tag):
    return margins.margins(*loop_response(folder, kind, tag), fstop=BREAK_FSTOP)


def stb(folder, deck_path):
    values = deck.params(deck_path)
    tdm, tcm = deck.need(values, "tdm", "tcm")
    found = {}
    for kind in ("dm", "cm"):
        for tag in ("main", "big", "hold"):
            found[kind, tag] = loop_margins(folder, kind, tag)

    for kind in ("dm", "cm"):
        main, big, hold = (found[kind, tag] for tag in ("main", "big", "hold"))
        show(f"pm_{kind}_deg", main.phase_margin_deg)
        show(f"gm_{kind}_db", main.gain_margin_db)
        show(f"fc_{kind}_mhz", main.crossover_hz / 1e6)
        show(f"pm_{kind}_shift_deg", big.phase_margin_deg - main.phase_margin_deg)
        show(f"gm_{kind}_shift_db", big.gain_margin_db - main.gain_margin_db)
        show(f"pm_{kind}_hold_deg", hold.phase_margin_deg)
        show(f"gm_{kind}_hold_db", hold.gain_margin_db)

    log = deck.log_values(folder / "run.log")
    vg_clocked, out_clocked, vg_frozen, out_frozen, saturation, overdrive = deck.need(
        log, "vg_clocked", "out_clocked", "vg_frozen", "out_frozen", "cmc_saturation_mv", "cmc_overdrive_mv",
        where="run.log")
    show("frozen_error_mv", 1e3 * max(abs(vg_frozen - vg_clocked), abs(out_frozen - out_clocked)))
    show("cmc_margin_mv", min(saturation, overdrive))

    # common-mode start-up: periods after the supply ramp until the output midpoint stays
    # within 1 mV of where reset leaves it, for information
    period, nreset, ramp = deck.need(values, "period", "nreset", "tramp")
    time, plus, minus = output_pair(folder / "cm_start.txt")
    middle = (plus + minus) / 2
    ends = np.arange(1, int(nreset) + 1) * period
    ends = ends[ends > time[0]]
    samples = np.interp(ends, time, middle)
    outside = np.nonzero(np.abs(samples - samples[-1]) > 1e-3)[0]
    settled = ends[outside[-1] + 1] if len(outside) else ends[0]
    show("cm_startup_periods", (settled - ramp) / period)

    # overshoot of the closed loop's response to a small step in the break, for information
    time, plus, minus = output_pair(folder / "step.txt")
    for kind, wave, start, end in (("dm", plus - minus, tdm, tcm), ("cm", (plus + minus) / 2, tcm, time[-1])):
        overshoot = transient.overshoot_pct(time, wave, start, end)
        show(f"overshoot_{kind}_pct", overshoot)
        if overshoot > 0:
            show(f"pm_{kind}_from_overshoot_deg", margins.phase_margin_from_overshoot(overshoot / 100))


def output_pair(path):
    """Time and the two outputs of a stage from a wrdata file that holds those two alone."""
    waves = wrdata.read(path)
    names = [name for name in waves if name != "time"]
    if len(names) != 2:
        raise MeasurementError(f"{path.name} must hold the two outputs of the stage")
    return wrdata.column(waves, "time"), waves[names[0]], waves[names[1]]


def period_bits(folder, supply):
    """Bit of each period, read from bs sampled once a period, after its strobe."""
    samples = wrdata.read(folder / "bits.txt")
    return digital.to_bits(wrdata.column(samples, "v(bs)"), supply)


def record(bits, first, count):
    """Bits of periods first to first + count - 1; the sample at index k + 1 holds period k."""
    first, count = int(first), int(count)
    if first + count + 1 > len(bits):
        raise MeasurementError(f"the record needs {first + count + 1} samples and the run gave {len(bits)}")
    return bits[first + 1:first + count + 1]


def dc(folder, deck_path):
    values = deck.params(deck_path)
    nreset, nrecord = deck.need(values, "nreset", "nrecord")
    supply = corner_value("vdd")
    bits = record(period_bits(folder, supply), nreset, nrecord)
    show("density", digital.density(bits))

    period = deck.need(values, "period")[0]
    supplies = wrdata.read(folder / "supplies.txt")
    time = wrdata.column(supplies, "time", "supplies.txt")
    start, end = (nreset + 1) * period, (nreset + nrecord + 1) * period
    currents = [transient.average(time, wrdata.column(supplies, f"{source}#branch", "supplies.txt"), start, end)
                for source in ("vdd", "vrefp", "vrefn", "vcm")]
    volts = [supply, corner_value("vrefp"), corner_value("vrefn"), corner_value("vcm")]
    # ngspice counts a source's current into its positive terminal
    show("power_mw", digital.power_mw([(v, -i) for v, i in zip(volts, currents)]))


def sine(folder, deck_path):
    values = deck.params(deck_path)
    nreset, nsettle, nrecord, tone = deck.need(values, "nreset", "nsettle", "nrecord", "tonebin")
    bits = record(period_bits(folder, corner_value("vdd")), nreset + nsettle, nrecord)
    show("sndr_db", spectrum.sndr_db(spectrum.bits_to_levels(bits), int(tone), 128))


def rising_crossings(time, values, level):
    """Times at which a waveform rises through a level, interpolated."""
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - values[index]) / (values[index + 1] - values[index]) * (time[index + 1] - time[index])


def falling_crossings(time, values, level):
    return rising_crossings(time, -values, -level)


def latch_decisions(time, strobe, q, qb, difference, level, start):
    """Width, latch-set time, held bit and input sign of every strobe that rises after start.

    The latch counts as set at the last crossing of q or qb before the next strobe, because a
    NAND latch whose second output has not followed yet falls back when setb is released.
    """
    rises = rising_crossings(time, strobe, level)
    rises = rises[rises >= start]
    falls = falling_crossings(time, strobe, level)
    edges = np.sort(np.concatenate([rising_crossings(time, q, level), falling_crossings(time, q, level),
                                    rising_crossings(time, qb, level), falling_crossings(time, qb, level)]))
    found = []
    for index, rise in enumerate(rises):
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        ends = falls[(falls > rise) & (falls < end)]
        if not len(ends):
            raise MeasurementError(f"the strobe rising at {1e9 * rise:.2f} ns does not fall before {1e9 * end:.2f} ns")
        moves = edges[(edges > rise) & (edges < end)]
        held_q, held_qb = np.interp(end, time, q), np.interp(end, time, qb)
        bit = 1 if held_q > level > held_qb else 0 if held_qb > level > held_q else None
        sign = np.interp(rise, time, difference)
        if sign == 0:
            raise MeasurementError(f"the input is exactly zero at the strobe rising at {1e9 * rise:.2f} ns")
        found.append({
            "start": rise,
            "width": ends[0] - rise,
            "set": moves[-1] - rise if len(moves) else None,
            "window": end - rise,
            "bit": bit,
            "expected": int(sign > 0),
        })
    return found


def decision_figures(decisions):
    """Worst figures of a list of decisions.

    A latch that never moved counts as wrong, and as set only at the next strobe, so that its
    margin is negative by about a period.
    """
    if not decisions:
        raise MeasurementError("no decisions to judge")
    set_times = [decision["window"] if decision["set"] is None else decision["set"] for decision in decisions]
    widths = [decision["width"] for decision in decisions]
    wrong = [decision["set"] is None or decision["bit"] != decision["expected"] for decision in decisions]
    return {
        "set_margin_ns": 1e9 * min(width - time for width, time in zip(widths, set_times)),
        "decision_ns": 1e9 * max(set_times),
        "strobe_ns": 1e9 * min(widths),
        "wrong_decisions": sum(wrong),
    }


def comparator(folder, deck_path):
    values = deck.params(deck_path)
    period, nwarm, ndecide = deck.need(values, "period", "nwarm", "ndecide")
    level = corner_value("vdd") / 2
    waves = wrdata.read(folder / "decide.txt")
    time = wrdata.column(waves, "time")
    stop = (nwarm + ndecide) * period
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"decide.txt ends at {1e6 * time[-1]:.3f} us, before the run's {1e6 * stop:.3f} us")

    difference = wrdata.column(waves, "v(inp)") - wrdata.column(waves, "v(inn)")
    decisions = latch_decisions(time, wrdata.column(waves, "v(strobe)"), wrdata.column(waves, "v(q)"),
                                wrdata.column(waves, "v(qb)"), difference, level, nwarm * period)
    if len(decisions) != int(ndecide):
        raise MeasurementError(f"{len(decisions)} strobes after the warm-up, {int(ndecide)} expected")
    for name, value in decision_figures(decisions).items():
        show(name, value)

    for number, decision in enumerate(decisions):
        start = decision["start"]
        settled = "never" if decision["set"] is None else f"{1e9 * decision['set']:.3f} ns"
        print(f"decision {number} at {1e9 * start:.2f} ns: input {1e3 * np.interp(start, time, difference):+.3f} mV, "
              f"strobe {1e9 * decision['width']:.3f} ns, latch set {settled}, bit {decision['bit']}", file=sys.stderr)


def settle(folder, deck_path):
    values = deck.params(deck_path)
    period, stretch, band, gain, signal, high, low = deck.need(
        values, "period", "nstretch", "settle_band", "a1", "u", "vrefp", "vrefn")
    supply = corner_value("vdd")
    waves = wrdata.read(folder / "settle.txt")
    time = wrdata.column(waves, "time")
    output = wrdata.column(waves, "v(y1p)") - wrdata.column(waves, "v(y1n)")
    samples = falling_crossings(time, wrdata.column(waves, "v(ph1)"), supply / 2)
    starts = rising_crossings(time, wrdata.column(waves, "v(ph2d)"), supply / 2)
    ends = falling_crossings(time, wrdata.column(waves, "v(ph2)"), supply / 2)
    if len(starts) < 2 or not len(ends):
        raise MeasurementError("settle.txt shows no stretched ph2 after a normal one")

    # the stretched ph2 ends with the record, a tenth of a period after the last multiple
    start = starts[-1]
    end = time[-1] - 0.05 * period
    if end - start < stretch * period:
        raise MeasurementError("the last ph2 is not the stretched one")

    # the step runs from the state at the end of the sampling ph1, before the DAC's kick
    before = [edge for edge in samples if edge < start]
    if not before:
        raise MeasurementError("settle.txt shows no ph1 before the stretched ph2")
    held = np.interp(before[-1], time, output)
    step = np.interp(end, time, output) - held
    expected = gain * (signal - (high - low))
    show("reset_y1_mv", 1e3 * abs(held))
    show("step_v", step)
    show("step_error_pct", 100 * (step / expected - 1))
    show("settle_ns", 1e9 * transient.settle_time(time, output, start, end, band))

    # integration window of the last normal period: ph2d rising to ph2 falling
    normal = [edge for edge in ends if starts[-2] < edge < start]
    if normal:
        show("window_ns", 1e9 * (normal[0] - starts[-2]))


def offset(folder, deck_path):
    values = deck.params(deck_path)
    nreset, ndrift = deck.need(values, "nreset", "ndrift")
    samples = wrdata.read(folder / "drift.txt")
    output = wrdata.column(samples, "v(y1p)") - wrdata.column(samples, "v(y1n)")
    first = int(nreset) + 2
    last = first + int(ndrift)
    if last >= len(output):
        raise MeasurementError(f"drift.txt has {len(output)} samples, {last + 1} needed")
    show("offset_mv", transient.offset_mv(output[first], output[last], ndrift, FEEDBACK_GAIN))

    # OTA1 runs open-loop against the output short in reset, so its offset leaves a residual
    show("reset_y1_mv", 1e3 * output[int(nreset)])


def startup(folder, deck_path):
    values = deck.params(deck_path)
    ramp = corner_value("tramp") if os.environ.get("SIGNOFF_TRAMP") else deck.need(values, "tramp")[0]
    waves = wrdata.read(folder / "startup.txt")
    time = wrdata.column(waves, "time")
    names = [name for name in waves if name != "time"]
    if len(names) != 4:
        raise MeasurementError("startup.txt must hold the ramped and running ib1 and vcmi")
    current, current_running, vcmi, vcmi_running = (waves[name] for name in names)
    settles = [transient.startup_settle(time, current, ramp, current_running[-1]),
               transient.startup_settle(time, vcmi, ramp, vcmi_running[-1])]
    show("ib1_ua", 1e6 * current_running[-1])
    show("vcmi_v", vcmi_running[-1])
    show("settle_us", 1e6 * max(settles))


def testmode(folder, deck_path):
    values = deck.params(deck_path)
    period, nframe, nhold, ramp = deck.need(values, "period", "nframe", "nhold", "tramp")
    supply = corner_value("vdd")
    waves = wrdata.read(folder / "frame.txt")
    time = wrdata.column(waves, "time")

    def wave(name):
        return wrdata.column(waves, f"v({name})")

    # the controller must start each frame where the deck expects it
    starts = rising_crossings(time, wave("xdut.int1_rst"), supply / 2)
    starts = starts[starts > ramp]
    restart, = deck.need(values, "nrestart")
    for when in (nframe * period + period / 10, restart * period + period / 10):
        if not len(starts) or np.min(np.abs(starts - when)) > 5e-9:
            raise MeasurementError(f"no frame starts at {1e6 * when:.3f} us: int1_rst rises at "
                                   f"{', '.join(f'{1e6 * t:.3f}' for t in starts)} us")

    # The peak is sought up to the middle of period 9, because each later ph2 of the hold kicks y1
    # by some tens of millivolts and the recovery from a kick can overshoot more than the step.
    start = (nframe + 8.6) * period
    peak_end = (nframe + 9.5) * period
    end = (nframe + 9 + nhold) * period
    pad = wave("tp") - wave("tn")
    integrator = wave("xdut.y1p") - wave("xdut.y1n")
    show("overshoot_pct", transient.overshoot_pct(time, pad, start, end, peak_end))
    show("overshoot_integrator_pct", transient.overshoot_pct(time, integrator, start, end, peak_end))
    show("step_mv", 1e3 * (np.interp(end, time, integrator) - np.interp(start, time, integrator)))

    # input common mode at the end of the step's ph2 against vcmi
    transfer_end = (nframe + 9) * period
    common = (wave("xdut.vg1p") + wave("xdut.vg1n")) / 2 - wave("xdut.vcmi")
    show("vg_cm_error_mv", 1e3 * np.interp(transfer_end, time, common))

    # every retimed control edge after the supply ramp must fall while the phases it gates are low
    violations = 0
    for control, phases in (("xdut.rst1", ("xdut.ph2", "xdut.ph2d")), ("xdut.hold", ("xdut.ph1", "xdut.ph1d")),
                            ("xdut.xclk.mid", ("xdut.ph2", "xdut.ph2d"))):
        level = wave(control)
        edges = np.concatenate([rising_crossings(time, level, supply / 2), falling_crossings(time, level, supply / 2)])
        edges = edges[edges > ramp]
        for phase in phases:
            violations += int(np.sum(np.interp(edges, time, wave(phase)) > 0.1 * supply))
    show("control_edges_in_phase", violations)


def loop(folder, deck_path):
    supply = corner_value("vdd")
    reference = corner_value("vrefp") - corner_value("vrefn")
    data = wrdata.read(folder / "loop.txt")
    time = wrdata.column(data, "time")
    names = {"bs": "bs", "inp": "inp", "inn": "inn"}
    names.update({name: f"xdut.{name}" for name in ("ph1", "ph2", "rst1", "rst2", "sel1h", "sel1l", "sel1m",
                                                       "sel2h", "sel2l", "y1p", "y1n", "y2p", "y2n")})
    waves = {short: wrdata.column(data, f"v({name})") for short, name in names.items()}

    found = states.periods(time, waves, supply)
    show("dac_mismatches", states.dac_mismatches(time, waves, supply, found))
    first, second, wrong, checked = states.state_errors(time, waves, found, reference, A1, A2, B2)
    show("y1_error_mv", 1e3 * np.max(np.abs(first)))
    show("y2_error_mv", 1e3 * np.max(np.abs(second)))
    show("transfer_faults", int(np.sum((np.abs(first) > TRANSFER_FAULT_V) | (np.abs(second) > TRANSFER_FAULT_V))))
    show("decisions_against_y2", wrong)
    show("periods_checked", checked)
    first_ends, second_ends = states.reset_states(time, waves, supply, found)
    # the last reset is the one from the rst pin alone
    show("reset_y1_mv", 1e3 * abs(first_ends[-1]))
    show("reset_y2_mv", 1e3 * abs(second_ends[-1]))


def noise1(folder, deck_path):
    spectra = noise.read_raw(folder / "spectrum.raw")
    feedback = wrdata.read(folder / "beta.txt", minimum_rows=10)
    total, flicker, rest = noise.referred_noise(spectra, wrdata.column(feedback, "beta"), BAND_LOW, BAND_HIGH)
    show("noise_uv", 1e6 * total)
    show("flicker_uv", 1e6 * flicker)
    show("thermal_uv", 1e6 * rest)
    for name, value in noise.largest_flicker(spectra):
        print(f"output flicker density {value:.3g} V/rtHz at {BAND_LOW:g} Hz from {name}", file=sys.stderr)


def gain1(folder, deck_path):
    values = deck.params(deck_path)
    swing, = deck.need(values, "swing")
    sweep = wrdata.read(folder / "gain.txt", minimum_rows=20)
    target = wrdata.column(sweep, "v-sweep")
    output = wrdata.column(sweep, "v(outp)") - wrdata.column(sweep, "v(outn)")
    difference = wrdata.column(sweep, "v(inp)") - wrdata.column(sweep, "v(inn)")
    if np.max(np.abs(output - target)) > 1e-3:
        raise MeasurementError("the output difference strayed more than 1 mV from the servo's target")
    inside = np.abs(target) <= 2 * swing + 1e-9
    if np.min(target[inside]) > -2 * swing + 1e-6 or np.max(target[inside]) < 2 * swing - 1e-6:
        raise MeasurementError(f"the sweep does not reach an output difference of ±{2 * swing:g} V")
    show("dc_gain_db", gain.decibels(gain.least_gain(output[inside], difference[inside], 0.1)))
    middle = np.argmin(np.abs(target))
    show("input_offset_uv", 1e6 * difference[middle])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["stb", "dc", "sine", "settle", "offset", "startup", "testmode", "noise1",
                                          "loop", "comparator", "gain1"])
    parser.add_argument("deck", help="the bench's deck, for its parameters")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    options = parser.parse_args(argv)
    try:
        globals()[options.bench](Path(options.folder), options.deck)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
