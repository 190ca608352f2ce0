"""Behavioural model of the modulator: the loop's difference equations with the circuit's errors and noise.

Every voltage is differential. Parameters arrive by name from the corner's block simulations
(model.characterise); their units are in their names.
"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 2.048e6
OVERSAMPLING = 128


class ParameterError(Exception):
    """A parameter file that is missing, incomplete or not a number where one is needed."""


@dataclasses.dataclass
class Amplifier:
    gain: float               # DC gain at zero output (V/V)
    gain_levels_v: list       # output differences of the gain table
    gains: list               # DC gain at each level (V/V)
    swing_v: float            # largest output difference held within 20 dB of the gain at zero
    crossover_hz: float       # loop-gain crossover in the integration phase, every load
    phase_margin_deg: float
    feedback: float           # output to virtual ground, at low frequency
    slew_v_per_s: float
    noise_hz: list            # frequencies of the input-referred density
    noise_v2_per_hz: list     # OTA noise at the virtual ground, .noise times the feedback factor squared


@dataclasses.dataclass
class Parameters:
    corner: str
    temp_c: float
    vref_v: float             # vrefp - vrefn, the DAC's differential level
    settle_s: float           # integration phase available for settling
    cs1_f: float
    ci1_f: float
    cs2_f: float
    cd2_f: float
    ci2_f: float
    a1: float                 # Cs1 / Ci1 with the halves' mismatch
    a2: float                 # Cs2 / Ci2
    b2: float                 # Cd2 / Ci2
    offset_v: float           # comparator threshold
    hysteresis_v: float       # comparator threshold moves by half of this against the last decision
    ota1: Amplifier
    ota2: Amplifier

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not JSON: {error}") from None
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, where="parameters"):
        def build(kind, values, name):
            if not isinstance(values, dict):
                raise ParameterError(f"{where}: {name} is not a table")
            fields = {field.name: field for field in dataclasses.fields(kind)}
            missing = set(fields) - set(values)
            extra = set(values) - set(fields)
            if missing or extra:
                raise ParameterError(f"{where}: {name} lacks {sorted(missing)} or has unknown {sorted(extra)}")
            built = {}
            for key, value in values.items():
                if key in ("ota1", "ota2"):
                    built[key] = build(Amplifier, value, key)
                elif key == "corner":
                    built[key] = str(value)
                elif isinstance(value, list):
                    if not value or not all(_finite(item) for item in value):
                        raise ParameterError(f"{where}: {name}.{key} is not a list of numbers")
                    built[key] = [float(item) for item in value]
                elif _finite(value):
                    built[key] = float(value)
                else:
                    raise ParameterError(f"{where}: {name}.{key} = {value!r} is not a finite number")
            return kind(**built)

        parameters = build(cls, data, "parameters")
        parameters.check(where)
        return parameters

    def check(self, where="parameters"):
        positive = ["vref_v", "settle_s", "cs1_f", "ci1_f", "cs2_f", "cd2_f", "ci2_f", "a1", "a2", "b2"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParameterError(f"{where}: {name} must be positive")
        if self.hysteresis_v < 0:
            raise ParameterError(f"{where}: hysteresis_v must not be negative")
        for name in ("ota1", "ota2"):
            amplifier = getattr(self, name)
            for field in ("gain", "swing_v", "crossover_hz", "slew_v_per_s"):
                if getattr(amplifier, field) <= 0:
                    raise ParameterError(f"{where}: {name}.{field} must be positive")
            if not 0 < amplifier.feedback < 1:
                raise ParameterError(f"{where}: {name}.feedback must lie between 0 and 1")
            if len(amplifier.gain_levels_v) != len(amplifier.gains) or len(amplifier.noise_hz) != len(
                    amplifier.noise_v2_per_hz):
                raise ParameterError(f"{where}: {name} has tables of unequal length")
            if min(amplifier.noise_v2_per_hz) <= 0 or min(amplifier.gains) <= 0:
                raise ParameterError(f"{where}: {name} has a gain or a noise density that is not positive")


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclasses.dataclass
class Errors:
    """Which of the model's error terms are on; the known-answer tests turn them on one at a time."""
    finite_gain: bool = True
    settling: bool = True
    clipping: bool = True
    ktc: bool = True
    ota_noise: bool = True
    comparator: bool = True


def sampled_noise(frequency, density, length, rng, clock_hz=CLOCK_HZ):
    """A sequence whose spectrum is a one-sided density (V^2/Hz) folded into the first Nyquist zone.

    The density is sampled at the end of each integration phase, so everything above half the
    clock aliases into the band; outside the table it is extended on log-log lines.
    """
    frequency = np.asarray(frequency, dtype=float)
    log_f, log_s = np.log(frequency), np.log(np.asarray(density, dtype=float))

    def at(f):
        f = np.maximum(f, 1e-3)
        low_slope = (log_s[1] - log_s[0]) / (log_f[1] - log_f[0])
        high_slope = (log_s[-1] - log_s[-2]) / (log_f[-1] - log_f[-2])
        x = np.log(f)
        inside = np.interp(x, log_f, log_s)
        below = log_s[0] + low_slope * (x - log_f[0])
        above = log_s[-1] + min(high_slope, -2.0) * (x - log_f[-1])
        return np.exp(np.where(x < log_f[0], below, np.where(x > log_f[-1], above, inside)))

    bins = np.arange(1, length // 2 + 1) * clock_hz / length
    folded = np.zeros_like(bins)
    for k in range(int(frequency[-1] // clock_hz) + 2):
        folded += at(k * clock_hz + bins) + at((k + 1) * clock_hz - bins)

    # each bin's power is density times bin width, split between the two halves of the spectrum
    width = clock_hz / length
    spectrum = np.zeros(length // 2 + 1, dtype=complex)
    magnitude = np.sqrt(folded * width / 2) * length
    spectrum[1:] = magnitude * (rng.standard_normal(len(bins)) + 1j * rng.standard_normal(len(bins))) / math.sqrt(2)
    spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, length)


def settle(start, target, time_s, slew_v_per_s, tau_s):
    """Output after time_s of a step from start to target: slewing first, then one time constant.

    The slope of the linear response at its start is step / tau; above the slew rate the output
    slews until the remaining step is slew_v_per_s * tau, and then settles exponentially.
    """
    step = target - start
    size = abs(step)
    if size <= slew_v_per_s * tau_s:
        return target - step * math.exp(-time_s / tau_s)
    slewing = (size - slew_v_per_s * tau_s) / slew_v_per_s
    sign = 1.0 if step > 0 else -1.0
    if slewing >= time_s:
        return start + sign * slew_v_per_s * time_s
    return target - sign * slew_v_per_s * tau_s * math.exp(-(time_s - slewing) / tau_s)


class Integrator:
    """One switched-capacitor integrator: charge conservation with finite gain, then settling.

    Capacitors are in units of the integrating capacitor. connected is the switched capacitance on
    the virtual ground while it integrates, and the rest of the virtual ground's load comes from
    the measured feedback factor, Ci / (Ci + connected + Cp).
    """

    def __init__(self, amplifier, sample, dac, connected, errors, settle_s):
        self.amplifier = amplifier
        self.sample = sample
        self.dac = dac
        self.connected = connected
        self.parasitic = 1 / amplifier.feedback - 1 - connected
        if self.parasitic < -0.05 * connected:
            raise ParameterError(f"a feedback factor of {amplifier.feedback:.3f} leaves no room for the "
                                 f"switched capacitance ({connected:.3f} Ci)")
        self.parasitic = max(self.parasitic, 0.0)
        self.errors = errors
        self.settle_s = settle_s
        self.tau_s = 1 / (2 * math.pi * amplifier.crossover_hz)
        self.levels = np.asarray(amplifier.gain_levels_v)
        self.gains = np.asarray(amplifier.gains)

    def gain_at(self, output):
        if not self.errors.finite_gain:
            return math.inf
        return float(np.interp(abs(output), self.levels, self.gains))

    def step(self, state, sampled, dac):
        """New state for one transfer of sampled (on the sampling capacitor) less dac into state."""
        gain = self.gain_at(state)
        loss = 1 / gain
        # Ci (v - y) + (connected + Cp) v conserves charge, with v = -y / A at the virtual ground
        target = (state * (1 + (1 + self.parasitic) * loss) + self.sample * sampled - self.dac * dac) / (
            1 + (1 + self.connected + self.parasitic) * loss)
        if self.errors.settling:
            target = settle(state, target, self.settle_s, self.amplifier.slew_v_per_s, self.tau_s)
        if self.errors.clipping:
            limit = self.amplifier.swing_v
            target = min(max(target, -limit), limit)
        return target


class Modulator:
    """The CIFB loop with NTF (1 - z^-1)^2 as the circuit builds it."""

    def __init__(self, parameters, errors=None, seed=1):
        self.parameters = parameters
        self.errors = errors or Errors()
        self.seed = seed
        p = parameters
        # the first DAC shares Cs1 with the input; the second has Cd2 of its own
        self.first = Integrator(p.ota1, p.a1, p.a1, p.cs1_f / p.ci1_f, self.errors, p.settle_s)
        self.second = Integrator(p.ota2, p.a2, p.b2, (p.cs2_f + p.cd2_f) / p.ci2_f, self.errors, p.settle_s)

    def noise(self, length):
        """Input-referred noise of each integrator's transfer (V), one sample a period."""
        p, rng = self.parameters, np.random.default_rng(self.seed)
        kelvin = p.temp_c + 273.15
        first, second = np.zeros(length), np.zeros(length)
        dac = np.zeros(length)
        if self.errors.ktc:
            # kT/C on each half in each phase: 2 kT/C differential, twice a period
            first += rng.standard_normal(length) * math.sqrt(4 * BOLTZMANN * kelvin / p.cs1_f)
            second += rng.standard_normal(length) * math.sqrt(4 * BOLTZMANN * kelvin / p.cs2_f)
            dac += rng.standard_normal(length) * math.sqrt(4 * BOLTZMANN * kelvin / p.cd2_f)
        if self.errors.ota_noise:
            # .noise estimate: ngspice has no periodic noise analysis
            first += sampled_noise(p.ota1.noise_hz, p.ota1.noise_v2_per_hz, length, rng)
            second += sampled_noise(p.ota2.noise_hz, p.ota2.noise_v2_per_hz, length, rng)
        return first, second, dac

    def run(self, inputs, states=None):
        """Bits (0/1) for differential inputs (V), one a period, from reset."""
        p = self.parameters
        inputs = np.asarray(inputs, dtype=float)
        first_noise, second_noise, dac_noise = self.noise(len(inputs))
        offset = p.offset_v if self.errors.comparator else 0.0
        hysteresis = p.hysteresis_v if self.errors.comparator else 0.0
        y1 = y2 = 0.0
        last = -1.0
        bits = np.empty(len(inputs), dtype=int)
        for n, u in enumerate(inputs):
            # first integrator: input and DAC on Cs1
            y1 = self.first.step(y1, u + first_noise[n], last * p.vref_v)

            # second integrator: y1 on Cs2, DAC on Cd2
            y2 = self.second.step(y2, y1 + second_noise[n], last * p.vref_v + dac_noise[n])

            # comparator, its threshold pushed away from the last decision
            last = 1.0 if y2 > offset - hysteresis / 2 * last else -1.0
            bits[n] = last > 0
            if states is not None:
                states.append((y1, y2))
        return bits


def sine(amplitude_v, signal_bin, length, phase=0.0):
    return amplitude_v * np.sin(2 * np.pi * signal_bin * np.arange(length) / length + phase)
