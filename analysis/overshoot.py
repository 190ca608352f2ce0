"""The test-mode step at the pads from the first integrator's transfer network, and its overshoot to phase margin map."""

import dataclasses
import math

import numpy as np

from . import MeasurementError, transient

# integration phase of a 2.048 MHz clock, less the non-overlap
WINDOW_S = 240e-9
PAD_F = 10e-12
SWEEP_HZ = np.logspace(1, 10, 721)
MILLER_SCALES = np.exp(np.linspace(math.log(0.2), math.log(4.0), 61))
OUTPUT_OHMS = np.exp(np.linspace(math.log(10.0), math.log(1e5), 41))


class Circuit:
    """Nodal matrices of a small linear network: G v + C dv/dt = injections."""

    def __init__(self):
        self.nodes = {}
        self.capacitors = []
        self.conductances = []
        self.sources = []

    def node(self, name):
        if name is not None and name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return name

    def capacitor(self, first, second, value, one_way=False):
        self.capacitors.append((self.node(first), self.node(second), value, one_way))

    def conductance(self, first, second, value):
        self.conductances.append((self.node(first), self.node(second), value))

    def transconductance(self, into, control, value):
        """A current of value * v(control) into node into."""
        self.sources.append((self.node(into), self.node(control), value))

    def matrices(self, merge=None):
        """G and C over the nodes, with the pairs in merge joined into their first node."""
        merge = merge or {}
        names = [name for name in self.nodes if name not in merge]
        index = {name: number for number, name in enumerate(names)}
        for name, target in merge.items():
            index[name] = index[target]
        size = len(names)
        conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))

        def stamp(matrix, first, second, value, one_way=False):
            pairs = ((first, first, 1), (first, second, -1))
            if not one_way:
                pairs += ((second, second, 1), (second, first, -1))
            for a, b, sign in pairs:
                if a is not None and b is not None:
                    matrix[index[a], index[b]] += sign * value

        for first, second, value, one_way in self.capacitors:
            stamp(capacitance, first, second, value, one_way)
        for first, second, value in self.conductances:
            stamp(conductance, first, second, value)
        for into, control, value in self.sources:
            conductance[index[into], index[control]] -= value
        return conductance, capacitance, index


@dataclasses.dataclass
class TwoPole:
    """The OTA as a voltage amplifier with a dominant and a second pole behind an output resistance.

    Miller compensation holds the output of the real two-stage OTA near a voltage source above its
    dominant pole, so the step on Cs1 feeds through Ci1 into the output resistance rather than into
    the load capacitance alone.
    """
    unity_hz: float
    pole_hz: float
    output_ohm: float
    output_f: float = 1e-13
    gain: float = 7000.0

    def build(self, circuit, inverting, output):
        # unit transconductances on nodes scaled to give the poles
        scale = 1e-3
        circuit.transconductance("a", inverting, scale)
        circuit.conductance("a", None, scale / self.gain)
        circuit.capacitor("a", None, scale / (2 * math.pi * self.unity_hz))
        circuit.transconductance("w", "a", scale)
        circuit.conductance("w", None, scale)
        circuit.capacitor("w", None, scale / (2 * math.pi * self.pole_hz))
        circuit.transconductance(output, "w", -1 / self.output_ohm)
        circuit.conductance(output, None, 1 / self.output_ohm)
        circuit.capacitor(output, None, self.output_f)

    def scaled(self, factor):
        """As if the Miller capacitors were factor times larger: the unity-gain frequency falls by factor."""
        return dataclasses.replace(self, unity_hz=self.unity_hz / factor)


@dataclasses.dataclass
class Network:
    """Half of the first integrator in its transfer phase, with the test buffer and its pad."""
    amplifier: object
    sample_f: float
    integrate_f: float
    parasitic_f: float       # virtual ground to ground
    load_f: float            # output, network side of stb1's break
    switch_ohm: float = 0.0  # in series with Cs1; zero steps Cs1's plate at once
    bottom_f: float = 0.0
    buffer_gain: float = 1.0
    buffer_pole_hz: float = math.inf
    pad_f: float = PAD_F
    feedthrough: bool = True
    step_v: float = 0.1      # on each half's Cs1, half the tester's input

    def circuit(self):
        circuit = Circuit()
        for name in ("g", "o", "y"):
            circuit.node(name)
        if self.switch_ohm > 0:
            circuit.conductance("b", None, 1 / self.switch_ohm)
            circuit.capacitor("b", None, self.bottom_f)
            circuit.capacitor("b", "g", self.sample_f)
        else:
            circuit.capacitor("g", None, self.sample_f)
        circuit.capacitor("g", None, self.parasitic_f)
        # without feedthrough, Ci1 feeds the output back to the virtual ground and draws nothing from it
        circuit.capacitor("g", "y", self.integrate_f, one_way=not self.feedthrough)
        circuit.capacitor("y", None, self.load_f)
        self.amplifier.build(circuit, "g", "o")
        if math.isfinite(self.buffer_pole_hz):
            conductance = 2 * math.pi * self.buffer_pole_hz * self.pad_f
            circuit.transconductance("pad", "y", self.buffer_gain * conductance)
            circuit.conductance("pad", None, conductance)
            circuit.capacitor("pad", None, self.pad_f)
        return circuit

    def scaled(self, factor):
        return dataclasses.replace(self, amplifier=self.amplifier.scaled(factor))


@dataclasses.dataclass
class Response:
    time: np.ndarray
    integrator: np.ndarray
    pad: np.ndarray


def step_response(network, window_s=WINDOW_S, points=4801):
    """Integrator output and pad after the step on Cs1's plate, from rest just before it."""
    circuit = network.circuit()
    conductance, capacitance, index = circuit.matrices(merge={"o": "y"})
    size = len(conductance)
    through_switch, through_capacitor = np.zeros(size), np.zeros(size)
    if network.switch_ohm > 0:
        through_switch[index["b"]] = network.step_v / network.switch_ohm
    else:
        through_capacitor[index["g"]] = network.step_v * network.sample_f
    try:
        inverse = np.linalg.inv(capacitance)
    except np.linalg.LinAlgError:
        raise MeasurementError("a node of the network has no capacitance") from None
    system = -inverse @ conductance

    # The eigenvalues carry an error of about the matrix's norm times the machine epsilon, which
    # would let the charge on the virtual ground leak over the window.
    if np.linalg.norm(system, 2) * np.finfo(float).eps * window_s > 1e-7:
        raise MeasurementError("a node's time constant is too short beside the window to solve by eigenvalues")
    rates, vectors = np.linalg.eig(system)
    if np.max(rates.real) > 1e3:
        raise MeasurementError("the network is unstable: a pole lies in the right half-plane")
    if np.linalg.cond(vectors) > 1e12:
        raise MeasurementError("the network's modes are too close to solve by their eigenvectors")
    jump = np.linalg.solve(vectors, inverse @ through_capacitor)
    drive = np.linalg.solve(vectors, inverse @ through_switch)
    time = np.linspace(0, window_s, points)

    # each mode's response to a step, (exp(rate t) - 1) / rate and t for the charge-holding mode
    exponent = np.outer(time, rates)
    growth = np.where(np.abs(exponent) < 1e-6, time[:, None] * (1 + exponent / 2),
                      np.expm1(exponent) / np.where(rates == 0, 1, rates))
    modal = np.exp(exponent) * jump + growth * drive
    states = modal @ vectors.T
    if np.max(np.abs(states.imag)) > 1e-6 * max(np.max(np.abs(states.real)), 1e-30):
        raise MeasurementError("the step response came out complex")
    states = states.real
    integrator = states[:, index["y"]]
    pad = states[:, index["pad"]] if "pad" in index else network.buffer_gain * integrator
    start = [-window_s / points]
    return Response(np.concatenate([start, time]), np.concatenate([[0.0], integrator]), np.concatenate([[0.0], pad]))


def loop_gain(network, frequency=SWEEP_HZ):
    """Return ratio at the amplifier's output by double injection, as stb1 takes it."""
    circuit = network.circuit()
    conductance, capacitance, index = circuit.matrices()
    size = len(conductance)
    frequency = np.asarray(frequency, dtype=float)
    matrix = np.zeros((len(frequency), size + 1, size + 1), dtype=complex)
    matrix[:, :size, :size] = conductance + 2j * np.pi * frequency[:, None, None] * capacitance

    # a source from the network side (y) to the amplifier's pin (o), its current the last unknown
    network_side, amplifier_side = index["y"], index["o"]
    matrix[:, network_side, size] = 1
    matrix[:, amplifier_side, size] = -1
    matrix[:, size, network_side] = 1
    matrix[:, size, amplifier_side] = -1

    voltage = np.zeros((len(frequency), size + 1), dtype=complex)
    voltage[:, size] = 1
    solved = np.linalg.solve(matrix, voltage[..., None])[..., 0]
    voltage_ratio = -solved[:, amplifier_side] / solved[:, network_side]

    current = np.zeros((len(frequency), size + 1), dtype=complex)
    current[:, network_side] = 1
    solved = np.linalg.solve(matrix, current[..., None])[..., 0]
    into_amplifier = solved[:, size]

    # Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) with Ti = i / (1 - i) multiplied out, because Ti is
    # infinite when the network side draws no current
    rest = 1 - into_amplifier
    return (voltage_ratio * into_amplifier - rest) / ((voltage_ratio + 2) * rest + into_amplifier)


def crossover(frequency, gain):
    """Crossover frequency and phase margin at the 0 dB crossing with the least margin."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if magnitude[0] <= 0 or abs(phase[0]) > 90:
        raise MeasurementError("the loop gain does not start as a negative-feedback loop above 0 dB")
    found = []
    for number in np.nonzero(np.signbit(magnitude[:-1]) != np.signbit(magnitude[1:]))[0]:
        fraction = magnitude[number] / (magnitude[number] - magnitude[number + 1])
        log_f = np.log(frequency[number]) + fraction * np.log(frequency[number + 1] / frequency[number])
        found.append((180 + phase[number] + fraction * (phase[number + 1] - phase[number]), math.exp(log_f)))
    if not found:
        raise MeasurementError("the loop gain never crosses 0 dB in the sweep")
    margin, unity = min(found)
    return unity, margin


def margin(network):
    return crossover(SWEEP_HZ, loop_gain(network))


def overshoots(network, window_s=WINDOW_S):
    """Overshoot at the integrator and at the pad (percent of each one's own step)."""
    response = step_response(network, window_s)
    time = response.time
    return (transient.overshoot_pct(time, response.integrator, time[0], time[-1]),
            transient.overshoot_pct(time, response.pad, time[0], time[-1]))


def match_loop(network, output_ohm, crossover_hz, phase_margin_deg, start, iterations=40):
    """The network with the given output resistance and the unity-gain frequency and second pole that
    put its loop gain's crossover and margin at stb1's, by damped Newton from start (unity, pole)."""
    target = np.array([math.log(crossover_hz), phase_margin_deg])
    variables = np.log(np.asarray(start, dtype=float))

    def figures(point):
        unity, pole = np.exp(point)
        trial = dataclasses.replace(network, amplifier=dataclasses.replace(
            network.amplifier, unity_hz=unity, pole_hz=pole, output_ohm=output_ohm))
        found, phase = margin(trial)
        return np.array([math.log(found), phase]), trial

    values, trial = figures(variables)
    for _ in range(iterations):
        error = values - target
        if abs(error[0]) < 1e-6 and abs(error[1]) < 1e-4:
            return trial
        jacobian = np.empty((2, 2))
        for column in range(2):
            shifted = variables.copy()
            shifted[column] += 1e-4
            jacobian[:, column] = (figures(shifted)[0] - values) / 1e-4
        try:
            step = np.clip(np.linalg.solve(jacobian, -error), -0.3, 0.3)
        except np.linalg.LinAlgError:
            break

        # halve the step until the error falls, because a full step can jump to another 0 dB crossing
        for _ in range(8):
            try:
                candidate, candidate_trial = figures(variables + step)
            except MeasurementError:
                candidate = None
            if candidate is not None and np.linalg.norm((candidate - target) / [1e-2, 1]) < \
                    np.linalg.norm(error / [1e-2, 1]):
                break
            step /= 2
        else:
            break
        variables, values, trial = variables + step, candidate, candidate_trial
    raise MeasurementError(f"no unity-gain frequency and second pole give {crossover_hz / 1e6:.3g} MHz and "
                           f"{phase_margin_deg:.3g} degrees with {output_ohm:.3g} ohm at the output")


def fit(network, crossover_hz, phase_margin_deg, pad_pct, output_ohms=OUTPUT_OHMS):
    """The network with its OTA's unity-gain frequency, second pole and output resistance set so that
    its loop gain crosses where stb1's does, with the same margin, and its pad shows the measured
    overshoot.

    The output resistance is searched on its own, with the loop matched to stb1 at every trial. The
    pad's overshoot first falls and then rises with the output resistance, so an overshoot between
    its least and its value at low resistance is reached twice. We take the higher resistance, where
    the feedthrough through Ci1 sets the overshoot.
    """

    # rows of log resistance, overshoot error and matched network
    def row(point, near):
        guess = (near.amplifier.unity_hz, near.amplifier.pole_hz)
        trial = match_loop(network, math.exp(point), crossover_hz, phase_margin_deg, guess)
        return point, overshoots(trial)[1] - pad_pct, trial

    def brackets(rows):
        return [number for number in range(len(rows) - 1) if rows[number][1] < 0 <= rows[number + 1][1]]

    # coarse scan up the resistances, each trial starting from the last
    scanned, near, misses = [], network, 0
    for output_ohm in output_ohms:
        try:
            scanned.append(row(math.log(output_ohm), near))
        except MeasurementError:
            misses += bool(scanned)
            if misses == 3:
                break
            continue
        near, misses = scanned[-1][2], 0
    if not scanned:
        raise MeasurementError(f"no two-pole OTA gives {crossover_hz / 1e6:.3g} MHz and {phase_margin_deg:.3g} "
                               f"degrees at any output resistance")

    # A target near the least overshoot can lie between the scan's points, so the least is refined
    # by golden section before the fit is refused.
    least = min(range(len(scanned)), key=lambda number: scanned[number][1])
    if not brackets(scanned) and 0 < least < len(scanned) - 1:
        left, bottom, right = scanned[least - 1:least + 2]
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(30):
            inner = row(right[0] - ratio * (right[0] - left[0]), bottom[2])
            outer = row(left[0] + ratio * (right[0] - left[0]), bottom[2])
            left, right = (left, outer) if inner[1] < outer[1] else (inner, right)
            bottom = min(bottom, inner, outer, key=lambda candidate: candidate[1])
            if abs(bottom[1]) < 1e-3:
                return bottom[2]
        scanned = sorted(scanned + [bottom], key=lambda candidate: candidate[0])
    found = brackets(scanned)
    if not found:
        reach = min(candidate[1] for candidate in scanned) + pad_pct
        raise MeasurementError(f"no two-pole OTA gives {crossover_hz / 1e6:.3g} MHz and {phase_margin_deg:.3g} "
                               f"degrees with {pad_pct:.3g}% at the pad; the network reaches {reach:.3g}% at least")

    # regula falsi in log resistance, Illinois variant
    low, high = scanned[found[-1]], scanned[found[-1] + 1]
    kept = None
    for _ in range(60):
        point = high[0] - high[1] * (high[0] - low[0]) / (high[1] - low[1])
        trial = row(point, low[2] if point - low[0] < high[0] - point else high[2])
        if abs(trial[1]) < 1e-3:
            return trial[2]
        if trial[1] < 0:
            low, high = trial, (high[0], high[1] / 2, high[2]) if kept == "high" else high
            kept = "high"
        else:
            low, high = (low[0], low[1] / 2, low[2]) if kept == "low" else low, trial
            kept = "low"
    raise MeasurementError(f"the output resistance for {pad_pct:.3g}% at the pad did not converge")


@dataclasses.dataclass
class Figures:
    """What a corner's network is built and fitted from."""
    crossover_hz: float       # stb1, differential, first integrator
    phase_margin_deg: float
    pad_pct: float            # testmode, the step's own overshoot at the pads
    sample_f: float           # Cs1, Ci1, Cs2 and the feedback factor from the model bench's runs
    integrate_f: float
    next_sample_f: float
    feedback: float
    gain: float
    buffer_gain: float        # fitted to the testmode step's y1 and pads
    buffer_pole_hz: float
    switch_ohm: float         # DAC and top-plate switches in series with Cs1 in ph2


# From runs of 2026-12-26 with OTA1 and the CMFB extracted (capacitance only) and the rest schematic:
# stb1 and testmode at each corner (signoff sim signoff/modulator.toml BENCH --corner C), the pad's
# overshoot read within the transfer, and the capacitors, feedback factor and gain of the model
# bench's block runs (signoff sim signoff/modulator.toml model --corner C).
# The switch resistance is the sum of two small-signal on-resistances from DC runs of the wn=4 wp=8
# lvt transmission gate on the kit's models at each corner (2026-12-26). The test step's DAC switch
# goes to vcm, so it is taken at 0.9 V, and the top-plate switch at vcmi, which is vdd/3.
#   tt       544 ohm at 0.9 V, 276 ohm at 0.60 V
#   ss_cold 1919 ohm at 0.9 V, 321 ohm at 0.57 V
#   ff_hot   332 ohm at 0.9 V, 233 ohm at 0.63 V
CORNERS = {
    "tt": Figures(14.567e6, 61.21, 8.450, 1.99986e-12, 3.99978e-12, 0.49982e-12, 0.60395, 7113,
                  0.8510, 111.0e6, 820.0),
    "ss_cold": Figures(12.533e6, 62.04, 2.026, 2.24326e-12, 4.47872e-12, 0.56402e-12, 0.61867, 6688,
                       0.8472, 107.5e6, 2240.0),
    "ff_hot": Figures(17.142e6, 60.64, 11.198, 1.76920e-12, 3.54469e-12, 0.43951e-12, 0.58707, 3750,
                      0.8331, 121.8e6, 565.0),
}

# The rest of the output's load, which no run gives apart: CMFB sense and refresh capacitors
# (0.2 pF), the buffer's gate and wiring
OTHER_LOAD_F = 0.255e-12
BOTTOM_F = 60e-15


def corner_network(name):
    """The corner's network, its OTA fitted to stb1's crossover and margin and to the testmode pad overshoot."""
    if name not in CORNERS:
        raise MeasurementError(f"no figures for corner {name}")
    figures = CORNERS[name]
    scale = figures.sample_f / 2e-12
    parasitic = figures.integrate_f / figures.feedback - figures.integrate_f - figures.sample_f
    amplifier = TwoPole(2 * figures.crossover_hz, 2.5 * figures.crossover_hz, 500.0, gain=figures.gain)
    network = Network(amplifier,
                      figures.sample_f, figures.integrate_f, parasitic, figures.next_sample_f + OTHER_LOAD_F * scale,
                      switch_ohm=figures.switch_ohm, bottom_f=BOTTOM_F * scale, buffer_gain=figures.buffer_gain,
                      buffer_pole_hz=figures.buffer_pole_hz)
    return fit(network, figures.crossover_hz, figures.phase_margin_deg, figures.pad_pct)


@dataclasses.dataclass
class Table:
    """Phase margin against overshoot at the pad, rows in rising margin."""
    phase_margin_deg: np.ndarray
    pad_pct: np.ndarray
    integrator_pct: np.ndarray
    scale: np.ndarray        # Miller capacitance against the design's
    minimum_rows = 5

    def __post_init__(self):
        columns = [np.asarray(getattr(self, name), dtype=float) for name in
                   ("phase_margin_deg", "pad_pct", "integrator_pct", "scale")]
        self.phase_margin_deg, self.pad_pct, self.integrator_pct, self.scale = columns
        if len({len(column) for column in columns}) != 1:
            raise MeasurementError("the table's columns differ in length")
        if len(self.pad_pct) < self.minimum_rows:
            raise MeasurementError(f"the table has {len(self.pad_pct)} rows, at least {self.minimum_rows} needed")
        if not all(np.all(np.isfinite(column)) for column in columns):
            raise MeasurementError("the table holds a value that is not finite")
        if not (np.all(np.diff(self.phase_margin_deg) > 0) and np.all(np.diff(self.pad_pct) < 0)):
            raise MeasurementError("the pad's overshoot does not fall monotonically as the margin rises")

    def phase_margin(self, pad_pct):
        """Phase margin for an overshoot at the pad (percent)."""
        if not self.pad_pct[-1] <= pad_pct <= self.pad_pct[0]:
            raise MeasurementError(f"{pad_pct:.3g}% lies outside the table's {self.pad_pct[-1]:.3g} to "
                                   f"{self.pad_pct[0]:.3g}%")
        return float(np.interp(pad_pct, self.pad_pct[::-1], self.phase_margin_deg[::-1]))

    def text(self):
        lines = ["miller_scale,phase_margin_deg,pad_overshoot_pct,integrator_overshoot_pct"]
        for row in zip(self.scale, self.phase_margin_deg, self.pad_pct, self.integrator_pct):
            lines.append(",".join(f"{value:.6g}" for value in row))
        return "\n".join(lines) + "\n"

    @classmethod
    def parse(cls, text, where="table"):
        if not text.endswith("\n"):
            raise MeasurementError(f"{where} ends in the middle of a line: truncated")
        lines = text.splitlines()
        if not lines or lines[0] != "miller_scale,phase_margin_deg,pad_overshoot_pct,integrator_overshoot_pct":
            raise MeasurementError(f"{where} lacks the table's header")
        try:
            rows = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
        except ValueError:
            raise MeasurementError(f"{where} holds a field that is not a number") from None
        if rows.ndim != 2 or rows.shape[1] != 4:
            raise MeasurementError(f"{where} has rows of other than four fields")
        return cls(rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 0])


def table(network, scales=MILLER_SCALES, least_pct=0.05):
    """The map over Miller capacitances around the network's own.

    Rows end where the pad stops showing an overshoot, because a flat response has no margin to read.
    """
    rows = []
    for scale in scales:
        trial = network.scaled(scale)
        unity, phase = margin(trial)
        integrator, pad = overshoots(trial)
        rows.append((phase, pad, integrator, scale))
    rows.sort()
    rows = [row for row in rows if row[1] >= least_pct]
    if not rows:
        raise MeasurementError("no Miller capacitance in the sweep gives an overshoot at the pad")
    return Table(*map(np.array, zip(*rows)))


def phase_margin(corner, pad_pct):
    """The map: the first integrator's phase margin at a corner for a pad overshoot (percent) of the test step."""
    return table(corner_network(corner)).phase_margin(pad_pct)


def follow(time, source, tau_s):
    """source through a one-pole low-pass of time constant tau_s, exact for a piecewise-linear source."""
    output = np.empty_like(source)
    output[0] = source[0]
    for index in range(1, len(time)):
        interval = time[index] - time[index - 1]
        decay = math.exp(-interval / tau_s)
        slope_part = (source[index] - source[index - 1]) * tau_s / interval * (1 - decay)
        output[index] = source[index] + (output[index - 1] - source[index - 1]) * decay - slope_part
    return output


def buffer_pole(time, integrator, pad, start, end):
    """Gain and pole of the buffer onto its pad, fitted to the step's integrator and pad waveforms."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 20 or not np.all(np.diff(time[inside]) > 0):
        raise MeasurementError("the window holds too few points of rising time to fit the buffer")
    time = time[inside]
    integrator = np.asarray(integrator, dtype=float)[inside]
    pad = np.asarray(pad, dtype=float)[inside]
    if np.ptp(integrator) == 0:
        raise MeasurementError("the integrator makes no step in the window")

    def residual(tau_s):
        filtered = follow(time, integrator, tau_s)
        basis = np.column_stack([filtered, np.ones_like(filtered)])
        solution, *_ = np.linalg.lstsq(basis, pad, rcond=None)
        return float(np.sum((basis @ solution - pad) ** 2)), solution[0]

    # coarse scan in log time constant, then golden section around the best
    taus = np.logspace(-11, -7, 81)
    errors = [residual(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, len(taus) - 1):
        raise MeasurementError("the buffer's time constant lies outside 10 ps to 100 ns")
    low, high = math.log(taus[best - 1]), math.log(taus[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if residual(math.exp(first))[0] < residual(math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp((low + high) / 2)
    return residual(tau)[1], 1 / (2 * math.pi * tau)


def transfer_overshoot(time, wave, start, stop, settled):
    """Overshoot (percent) of a step that starts at start, peaking before stop, against its value at settled.

    The testmode bench takes the peak over the whole hold, where each later ph2 kicks y1 for a few
    nanoseconds, so a small step's own overshoot is read here within its own ph2.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not time[0] <= start < stop <= settled <= time[-1]:
        raise MeasurementError("the transfer's window lies outside the record")
    initial, final = np.interp(start, time, wave), np.interp(settled, time, wave)
    step = final - initial
    if step == 0:
        raise MeasurementError("the waveform makes no step")
    inside = (time >= start) & (time <= stop)
    beyond = np.max((wave[inside] - final) * np.sign(step))
    return float(max(0.0, beyond) / abs(step) * 100)
