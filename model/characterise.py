"""The model's parameters at one corner, from block simulations in ngspice."""

import os
import subprocess
from pathlib import Path

import numpy as np

from analysis import MeasurementError, margins, noise, wrdata
from analysis.benches import falling_crossings, rising_crossings

from . import decks
from .modulator import Amplifier, Parameters

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
# the gain table's edge: the swing is where the gain has fallen 20 dB from its value at zero
SWING_DROP = 0.1
BLOCK_MINUTES = 10


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: the model runs as a signoff command bench")
    return value


def simulate(folder, name, text, minutes=BLOCK_MINUTES):
    """Run one deck in a folder of its own; ngspice's log is kept beside it."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice on {name} ran past {minutes} minutes") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice on {name} failed: {(errors or ['exit ' + str(result.returncode)])[0]}")
    return folder


def capacitors(folder):
    table = wrdata.read(folder / "caps.txt", minimum_rows=1)
    frequency = wrdata.column(table, "frequency", "caps.txt")[0]
    values = {}
    for name, _, _ in decks.capacitors():
        current = table.get(f"i(v{name})")
        if current is None:
            raise MeasurementError(f"caps.txt has no current for {name}")
        values[name] = abs(float(np.imag(current[0]))) / (2 * np.pi * frequency)
    return values


def loop(folder, stage):
    """Crossover, phase margin, feedback factor, slew rate and noise of one frozen integrator."""
    voltage = wrdata.read(folder / "loop_v.txt", minimum_rows=10)
    current = wrdata.read(folder / "loop_i.txt", minimum_rows=10)
    frequency = wrdata.column(voltage, "frequency", "loop_v.txt")
    gain = margins.loop_gain(wrdata.column(voltage, "tv", "loop_v.txt"), wrdata.column(current, "ti", "loop_i.txt"))
    found = margins.margins(frequency, gain, fstop=10e9)

    feedback = wrdata.read(folder / "beta.txt", minimum_rows=10)
    beta = np.abs(wrdata.column(feedback, "beta", "beta.txt"))
    spectra = noise.read_raw(folder / "noise.raw")
    noise_hz = spectra.get("frequency")
    if noise_hz is None or "onoise_spectrum" not in spectra or len(noise_hz) != len(beta):
        raise MeasurementError(f"integrator {stage}: the noise and the feedback factor do not match")
    density = spectra["onoise_spectrum"] ** 2 * beta ** 2
    low = np.argmin(np.abs(noise_hz - 10e3))

    # slew rate between 30% and 70% of the step, where a slewing output is straight; the break's
    # step first kicks the output through the Miller capacitors, so the last crossings count
    wave = wrdata.read(folder / "slew.txt", minimum_rows=50)
    time = wrdata.column(wave, "time", "slew.txt")
    output = wrdata.column(wave, f"v(y{stage}p)", "slew.txt") - wrdata.column(wave, f"v(y{stage}n)", "slew.txt")
    output = output - output[0]
    final = output[-1]
    if abs(final) < 0.5:
        raise MeasurementError(f"integrator {stage}: the slew step moved the output by {final:.3f} V only")
    fraction = output / final
    early = rising_crossings(time, fraction, 0.3)
    late = rising_crossings(time, fraction, 0.7)
    if not len(early) or not len(late) or late[-1] <= early[-1]:
        raise MeasurementError(f"integrator {stage}: the slew step never crossed 30% and 70%")
    slew = 0.4 * abs(final) / (late[-1] - early[-1])
    return dict(crossover_hz=found.crossover_hz, phase_margin_deg=found.phase_margin_deg,
                feedback=float(beta[low]), slew_v_per_s=float(slew),
                noise_hz=[float(f) for f in noise_hz], noise_v2_per_hz=[float(s) for s in density])


def dc_gain(folder):
    """Gain table against output difference, from the servoed DC sweep."""
    sweep = wrdata.read(folder / "gain.txt", minimum_rows=5)
    output = wrdata.column(sweep, "v(outp)", "gain.txt") - wrdata.column(sweep, "v(outn)", "gain.txt")
    difference = wrdata.column(sweep, "v(inp)", "gain.txt") - wrdata.column(sweep, "v(inn)", "gain.txt")
    target = wrdata.column(sweep, "v-sweep", "gain.txt")
    if abs(target[0] + decks.SPAN) > 1e-6 or abs(target[-1] - decks.SPAN) > 1e-6:
        raise MeasurementError(f"the gain sweep does not run from -{decks.SPAN} to {decks.SPAN} V")
    # the secant gain of each segment, at its midpoint's distance from zero
    middle = (output[1:] + output[:-1]) / 2
    secant = np.diff(output) / np.diff(difference)

    # Past the swing the servo can drive the OTA's input the other way, so the sweep's end
    # segments turn back. They lie outside the swing and are left out of the table.
    positive = secant > 0
    near = np.sort(np.argsort(np.abs(middle))[:2])
    if not positive[near].all():
        raise MeasurementError("the DC transfer is not monotonic about zero")
    low, high = near
    while low > 0 and positive[low - 1]:
        low -= 1
    while high < len(secant) - 1 and positive[high + 1]:
        high += 1
    middle, secant = middle[low:high + 1], secant[low:high + 1]
    ends = np.abs(output[[low, high + 1]])

    order = np.argsort(np.abs(middle))
    levels, gains = np.abs(middle)[order], secant[order]
    # the two segments next to zero straddle it symmetrically
    at_zero = float(np.mean(gains[:2]))
    inside = gains >= SWING_DROP * at_zero
    swing = float(np.min(ends)) if inside.all() else float(min(np.min(ends), levels[~inside][0]))
    levels = np.concatenate([[0.0], levels])
    gains = np.concatenate([[at_zero], gains])
    return dict(gain=at_zero, gain_levels_v=[float(x) for x in levels], gains=[float(x) for x in gains],
                swing_v=swing)


def comparator(folder, supply):
    """Offset and hysteresis from the staircase's trip points, and the time left for settling."""
    waves = wrdata.read(folder / "comparator.txt", minimum_rows=100)
    time = wrdata.column(waves, "time", "comparator.txt")
    level = supply / 2
    strobes = rising_crossings(time, wrdata.column(waves, "v(strobe)", "comparator.txt"), level)
    levels = decks.staircase()
    if len(strobes) < len(levels):
        raise MeasurementError(f"{len(strobes)} strobes for {len(levels)} input levels")
    q = wrdata.column(waves, "v(q)", "comparator.txt")
    qb = wrdata.column(waves, "v(qb)", "comparator.txt")
    bits = []
    for index in range(len(levels)):
        end = strobes[index + 1] if index + 1 < len(strobes) else time[-1]
        held_q, held_qb = np.interp(end - 1e-9, time, q), np.interp(end - 1e-9, time, qb)
        if not (held_q > level > held_qb or held_qb > level > held_q):
            raise MeasurementError(f"the bit latch holds no level after strobe {index}")
        bits.append(held_q > level)

    half = 2 + decks.STAIR_LEVELS
    climbing, falling = list(zip(levels[:half], bits[:half])), list(zip(levels[half:], bits[half:]))
    up = [volts for volts, bit in climbing[2:] if bit]
    down = [volts for volts, bit in falling if not bit]
    if not up or not down or climbing[1][1] or falling[0][1] is False:
        raise MeasurementError("the comparator's trip points lie outside the staircase")
    if any(not bit for volts, bit in climbing if volts > up[0]) or any(bit for volts, bit in falling if volts < down[0]):
        raise MeasurementError("the comparator decided against the staircase past its trip point")
    # each trip point lies within one stair of the first level that tripped
    rise, fall = up[0] - decks.STAIR_MV * 5e-4, down[0] + decks.STAIR_MV * 5e-4
    return dict(offset_v=(rise + fall) / 2, hysteresis_v=max(rise - fall, 0.0))


def phase_width(folder, supply):
    """Shortest high time of ph1 and ph2 in the comparator's run: what an integrator has to settle."""
    waves = wrdata.read(folder / "comparator.txt", minimum_rows=100)
    time = wrdata.column(waves, "time", "comparator.txt")
    widths = []
    for name in ("v(ph1)", "v(ph2)"):
        wave = wrdata.column(waves, name, "comparator.txt")
        rises, falls = rising_crossings(time, wave, supply / 2), falling_crossings(time, wave, supply / 2)
        for rise in rises[1:-1]:
            after = falls[falls > rise]
            if len(after):
                widths.append(after[0] - rise)
    if len(widths) < 4:
        raise MeasurementError("too few phases in the comparator's run to time them")
    return float(min(widths))


def characterise(folder):
    """Run every block simulation of the corner and return its Parameters."""
    folder = Path(folder)
    supply = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    vref = float(environment("SIGNOFF_VREFP")) - float(environment("SIGNOFF_VREFN"))
    environment("SIGNOFF_HEADER")
    environment("SIGNOFF_NETLIST")

    caps = capacitors(simulate(folder, "caps", decks.caps_deck()))
    amplifiers = {}
    for stage, cell in ((1, "ota1"), (2, "ota2")):
        found = loop(simulate(folder, f"loop{stage}", decks.loop_deck(stage)), stage)
        found.update(dc_gain(simulate(folder, f"gain{stage}", decks.gain_deck(cell))))
        amplifiers[cell] = Amplifier(**found)
    comparator_folder = simulate(folder, "comparator", decks.comparator_deck())
    decisions = comparator(comparator_folder, supply)

    def pair(name, stage):
        return caps[f"{name}p_{stage}"], caps[f"{name}n_{stage}"]

    def ratio(top, bottom, stage):
        (tp, tn), (bp, bn) = pair(top, stage), pair(bottom, stage)
        return (tp / bp + tn / bn) / 2

    parameters = Parameters(
        corner=environment("SIGNOFF_CORNER"), temp_c=temperature, vref_v=vref,
        settle_s=phase_width(comparator_folder, supply),
        cs1_f=float(np.mean(pair("cs1", 1))), ci1_f=float(np.mean(pair("ci1", 1))),
        cs2_f=float(np.mean(pair("cs2", 2))), cd2_f=float(np.mean(pair("cd2", 2))),
        ci2_f=float(np.mean(pair("ci2", 2))),
        a1=ratio("cs1", "ci1", 1), a2=ratio("cs2", "ci2", 2), b2=ratio("cd2", "ci2", 2),
        ota1=amplifiers["ota1"], ota2=amplifiers["ota2"], **decisions)
    parameters.check()
    return parameters
