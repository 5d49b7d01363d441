import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize

CARRIER_HZ = 915e6
CODE_BITS = 5
SAMPLES = 4096  # points of the settled period used for the figures


class ModelError(ValueError):
    pass


# OUTPUT CAPACITANCE
@dataclass(frozen=True)
class Capacitance:
    """C(v) = junction / (1 + v / potential) ** grading + fixed, held constant below `floor`."""
    junction: float
    potential: float
    grading: float
    fixed: float
    floor: float = 0.0

    def __call__(self, voltage):
        v = max(voltage, self.floor)
        return self.junction / (1 + v / self.potential) ** self.grading + self.fixed


def linear_capacitance(farads):
    return Capacitance(junction=0.0, potential=1.0, grading=0.5, fixed=farads)


def junction_curve(voltage, junction, potential, grading, fixed):
    return junction / (1 + np.asarray(voltage) / potential) ** grading + fixed


def fit_capacitance(voltage, capacitance, tolerance=0.01):
    """Least-squares fit of the junction curve; raises when it does not converge or fit."""
    voltage = np.asarray(voltage, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if voltage.size < 8 or voltage.size != capacitance.size:
        raise ModelError("a capacitance fit needs at least 8 matching points")
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise ModelError("capacitance data hold zero, negative or non-finite values")
    floor = float(np.min(voltage))
    smallest = float(np.min(capacitance))
    start = (max(capacitance[np.argmin(np.abs(voltage))] - 0.5 * smallest, 1e-18), 0.7, 0.5, 0.5 * smallest)
    # The potential stays above the lowest fitted level, so the curve has no pole in range.
    lower = (0.0, max(0.05, -floor + 0.05), 0.01, 0.0)
    upper = (10 * np.max(capacitance), 20.0, 3.0, 2 * np.max(capacitance))
    start = tuple(min(max(value, low * 1.01 + 1e-30), high * 0.99) for value, low, high in zip(start, lower, upper))
    scale = np.mean(capacitance)
    try:
        found, _ = optimize.curve_fit(
            lambda v, j, p, g, f: junction_curve(v, j * scale, p, g, f * scale) / scale,
            voltage, capacitance / scale, p0=(start[0] / scale, start[1], start[2], start[3] / scale),
            bounds=((lower[0], lower[1], lower[2], lower[3]),
                    (upper[0] / scale, upper[1], upper[2], upper[3] / scale)), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"capacitance fit does not converge: {error}") from None
    curve = Capacitance(found[0] * scale, found[1], found[2], found[3] * scale, floor)
    error = np.sqrt(np.mean((junction_curve(voltage, curve.junction, curve.potential, curve.grading,
                                            curve.fixed) - capacitance) ** 2)) / scale
    if error > tolerance:
        raise ModelError(f"capacitance fit leaves {100 * error:.2g}% rms error")
    return curve


# SWITCH CHANNEL
@dataclass(frozen=True)
class Channel:
    """Square-law channel with mobility degradation, symmetric in drain and source."""
    gain: float         # A/V2
    threshold: float    # V
    degradation: float  # 1/V

    def current(self, gate, drain):
        if drain < 0:
            return -self.current(gate - drain, -drain)
        overdrive = gate - self.threshold
        if overdrive <= 0:
            return 0.0
        gain = self.gain / (1 + self.degradation * overdrive)
        if drain < overdrive:
            return gain * (overdrive - drain / 2) * drain
        return gain * overdrive ** 2 / 2

    def resistance(self, gate):
        overdrive = gate - self.threshold
        if overdrive <= 0:
            return math.inf
        return (1 + self.degradation * overdrive) / (self.gain * overdrive)


def ideal_channel(resistance, swing):
    """A channel that conducts from half the gate swing and has `resistance` at full swing."""
    return Channel(gain=1 / (resistance * swing / 2), threshold=swing / 2, degradation=0.0)


def fit_channel(gate, current, drain, swing, tolerance=0.03):
    """Channel fitted to a gate sweep at a fixed drain, over the points above 2% of the current at `swing`."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.size < 8 or gate.size != current.size or not np.all(np.isfinite(current)):
        raise ModelError("a channel fit needs at least 8 finite points")
    inside = gate <= swing + 1e-9
    if not np.any(inside) or gate[inside].max() < swing - 0.05:
        raise ModelError(f"the gate sweep does not reach {swing:.3g} V")
    full = np.interp(swing, gate, current)
    if full <= 0:
        raise ModelError("the channel carries no current at full gate drive; check the current sign")
    chosen = inside & (current > 0.02 * full)
    if np.count_nonzero(chosen) < 8:
        raise ModelError("fewer than 8 sweep points above the channel's threshold")

    def model(g, gain, threshold, degradation):
        channel = Channel(gain, threshold, degradation)
        return np.array([channel.current(value, drain) for value in g]) / full

    start = (full / (drain * (swing / 2)), swing / 3, 0.1)
    try:
        found, _ = optimize.curve_fit(model, gate[chosen], current[chosen] / full, p0=start,
                                      bounds=((0, 0, 0), (np.inf, swing, 5)), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"channel fit does not converge: {error}") from None
    error = np.sqrt(np.mean((model(gate[chosen], *found) - current[chosen] / full) ** 2))
    if error > tolerance:
        raise ModelError(f"channel fit leaves {100 * error:.2g}% rms error")
    return Channel(*map(float, found))


@dataclass(frozen=True)
class Switch:
    channel: Channel
    output: Capacitance   # Coss, drain to source and gate, gate at ground
    feedback: Capacitance  # Cgd, the part of Coss that the gate edge drives


# GATE
@dataclass(frozen=True)
class Gate:
    """Trapezoid from 0 V to `swing`, rising from t = 0, full ramps of `rise` and `fall`."""
    swing: float
    rise: float
    fall: float
    high: float

    @classmethod
    def from_edges(cls, swing, rise_20_80, fall_20_80, duty_half, period):
        """Ramps through the 20 and 80% points, spaced so that the 50% crossings give `duty_half`."""
        rise, fall = rise_20_80 / 0.6, fall_20_80 / 0.6
        high = duty_half * period - (rise + fall) / 2
        if high <= 0 or rise + high + fall >= period:
            raise ModelError("gate edges and duty leave no trapezoid within the period")
        return cls(swing, rise, fall, high)

    def voltage(self, time):
        """Gate voltage and its slope."""
        if time < self.rise:
            return self.swing * time / self.rise, self.swing / self.rise
        time -= self.rise
        if time < self.high:
            return self.swing, 0.0
        time -= self.high
        if time < self.fall:
            return self.swing * (1 - time / self.fall), -self.swing / self.fall
        return 0.0, 0.0

    def segments(self, period):
        corners = [0.0, self.rise, self.rise + self.high, self.rise + self.high + self.fall, period]
        return [(begin, end) for begin, end in zip(corners, corners[1:]) if end > begin]

    def crossing(self, level):
        """Time at which the rising ramp passes `level`."""
        return self.rise * min(max(level / self.swing, 0.0), 1.0)


# LOAD NETWORK
@dataclass(frozen=True)
class Network:
    """Choke, series branch and L-section into the load, each inductor with its series resistance."""
    choke: float
    choke_resistance: float
    series: float
    series_resistance: float  # inductor and Cs losses
    series_capacitance: float
    output_capacitance: float  # Cp, may be 0
    output_resistance: float   # series resistance of Cp
    load: float = 50.0


# BANK AND DRAIN LOADS
@dataclass(frozen=True)
class Bank:
    """Admittances at the carrier: code 0, and what each bit adds (LSB first)."""
    base: complex
    bits: tuple

    def admittance(self, code):
        if not 0 <= code < 2 ** len(self.bits):
            raise ModelError(f"code {code} is outside the bank")
        return self.base + sum(step for bit, step in enumerate(self.bits) if code >> bit & 1)

    def series_equivalent(self, code, frequency):
        """Series resistance and capacitance with the code's admittance."""
        return series_rc(self.admittance(code), frequency)


def series_rc(admittance, frequency):
    """Series resistance and capacitance with the same admittance at `frequency`."""
    impedance = 1 / admittance
    return impedance.real, -1 / (2 * math.pi * frequency * impedance.imag)


def fixed_bank(capacitance, frequency=CARRIER_HZ):
    return Bank(base=2j * math.pi * frequency * capacitance, bits=(0,) * CODE_BITS)


@dataclass(frozen=True)
class Detector:
    trip: float   # drain level at which the decision flips, V
    noise: float  # input-referred rms noise at the drain, V


@dataclass(frozen=True)
class Amplifier:
    vdd: float
    network: Network
    switch: Switch
    gate: Gate
    bank: Bank
    shunt_capacitance: float  # detector and wiring at the drain
    shunt_conductance: float  # detector divider to ground
    detector: Detector = Detector(0.0, 0.0)
    turn_on_level: float = None  # gate level that defines turn-on; the channel threshold if None
    frequency: float = CARRIER_HZ

    @property
    def period(self):
        return 1 / self.frequency


# STATE EQUATIONS
# x = [choke current, drain, bank capacitor, series current, Cs voltage, Cp voltage]
def derivatives(amplifier, bank_resistance, bank_capacitance, time, x):
    network, switch = amplifier.network, amplifier.switch
    choke_current, drain, bank, series_current, series_voltage, _ = x
    gate, gate_slope = amplifier.gate.voltage(time % amplifier.period)

    # rfout node: the load and Cp with its series resistance
    output = output_voltage(network, x)
    if network.output_capacitance > 0:
        output_slope = (series_current - output / network.load) / network.output_capacitance
    else:
        output_slope = 0.0

    # A bank without loss is part of the drain capacitance.
    if bank_resistance > 0:
        bank_current, lossless = (drain - bank) / bank_resistance, 0.0
    else:
        bank_current, lossless = 0.0, bank_capacitance
    channel = switch.channel.current(gate, drain)
    node = (choke_current - series_current - channel - bank_current - amplifier.shunt_conductance * drain
            + switch.feedback(drain) * gate_slope)
    drain_slope = node / (switch.output(drain) + amplifier.shunt_capacitance + lossless)
    return [
        (amplifier.vdd - network.choke_resistance * choke_current - drain) / network.choke,
        drain_slope,
        bank_current / bank_capacitance if bank_resistance > 0 else drain_slope,
        (drain - network.series_resistance * series_current - series_voltage - output) / network.series,
        series_current / network.series_capacitance,
        output_slope,
    ]


def output_voltage(network, states):
    series_current, output_cap = states[3], states[5]
    if network.output_capacitance > 0:
        return (output_cap + network.output_resistance * series_current) / (1 + network.output_resistance / network.load)
    return network.load * series_current


class Trajectory:
    """States over one period, from the dense output of each piece."""

    def __init__(self, pieces):
        self.pieces = pieces

    def __call__(self, time):
        time = np.atleast_1d(np.asarray(time, dtype=float))
        states = np.empty((len(self.pieces[0][2](self.pieces[0][0])), time.size))
        for begin, end, solution in self.pieces:
            inside = (time >= begin) & (time <= end)
            if np.any(inside):
                states[:, inside] = solution(time[inside])
        return states[:, 0] if states.shape[1] == 1 else states


@dataclass(frozen=True)
class SteadyState:
    code: int
    time: np.ndarray
    states: np.ndarray
    pout: float          # W in the fundamental
    pdc: float           # W from vdd
    turn_on: float       # drain at the gate's rise through the threshold, V
    peak: float          # V
    second_harmonic: float  # dBc

    @property
    def efficiency(self):
        return self.pout / self.pdc

    @property
    def pout_dbm(self):
        return 10 * math.log10(self.pout / 1e-3)


class Solver:
    """Periodic steady state by Newton shooting on the period map, integrated with LSODA."""

    def __init__(self, amplifier, tolerance=1e-6, iterations=15):
        self.amplifier = amplifier
        self.tolerance = tolerance
        self.iterations = iterations
        vdd = amplifier.vdd
        current = vdd / amplifier.network.load
        self.scale = np.array([current, vdd, vdd, current, vdd, vdd])
        self.cache = {}
        self.last = None
        self.jacobian = None

    def period_map(self, code, start, dense=False):
        """State after one period from `start`, and with `dense` the trajectory over it.

        The period is integrated piece by piece between the corners of the gate, because
        the integrator can step over a short edge when it starts from rest."""
        resistance, capacitance = self.amplifier.bank.series_equivalent(code, self.amplifier.frequency)
        if resistance < -1e-9 or capacitance <= 0:
            raise ModelError(f"bank at code {code} is not a capacitor with loss")
        resistance = max(resistance, 0.0)
        x, pieces = np.array(start, dtype=float), []
        for begin, end in self.amplifier.gate.segments(self.amplifier.period):
            result = integrate.solve_ivp(
                lambda t, y: derivatives(self.amplifier, resistance, capacitance, t, y),
                (begin, end), x, method="LSODA", rtol=1e-8, atol=1e-10 * self.scale,
                max_step=self.amplifier.period / 16, dense_output=dense)
            if not result.success:
                raise ModelError(f"integration failed at code {code}: {result.message}")
            x = result.y[:, -1]
            pieces.append((begin, end, result.sol))
        return x, (Trajectory(pieces) if dense else None)

    def active(self, code):
        """States that the period map moves on its own. A bank without loss follows the drain."""
        resistance, _ = self.amplifier.bank.series_equivalent(code, self.amplifier.frequency)
        return np.array([True, True, resistance > 0, True, True, self.amplifier.network.output_capacitance > 0])

    def shoot(self, code, start):
        """Newton on x = P(x). The sensitivity of the previous code is kept while it still
        shrinks the residual tenfold, since neighbouring codes move it little."""
        active = self.active(code)
        x = np.array(start, dtype=float)
        if self.jacobian is None or self.jacobian.shape[0] != np.count_nonzero(active):
            x = self.period_map(code, x)[0]
            x = self.period_map(code, x)[0]
            self.jacobian = None
        previous = math.inf
        for _ in range(self.iterations):
            end = self.period_map(code, x)[0]
            residual = ((end - x) / self.scale)[active]
            size = np.max(np.abs(residual))
            if size < self.tolerance:
                return end
            if self.jacobian is None or size > previous / 10:
                self.jacobian = self.sensitivity(code, x, end, active)
            previous = size
            x[active] -= np.linalg.solve(self.jacobian, residual) * self.scale[active]
            if not active[2]:
                x[2] = x[1]
        raise ModelError(f"periodic steady state at code {code} does not converge")

    def sensitivity(self, code, x, end, active):
        """(d end / d start - 1) over the active states in scaled units, by forward differences."""
        columns = np.flatnonzero(active)
        jacobian = np.empty((columns.size, columns.size))
        for index, column in enumerate(columns):
            step = 1e-4 * self.scale[column]
            moved = x.copy()
            moved[column] += step
            if column == 1 and not active[2]:
                moved[2] = moved[1]
            change = (self.period_map(code, moved)[0] - end) / step * self.scale[column] / self.scale
            jacobian[:, index] = change[active]
        return jacobian - np.eye(columns.size)

    def start(self):
        vdd = self.amplifier.vdd
        return self.last if self.last is not None else np.array([0.0, vdd, vdd, 0.0, vdd, 0.0])

    def steady_state(self, code):
        if code in self.cache:
            return self.cache[code]
        x = self.shoot(code, self.start())
        self.last = x
        _, trajectory = self.period_map(code, x, dense=True)
        amplifier = self.amplifier
        period = amplifier.period
        time = period * np.arange(SAMPLES) / SAMPLES
        states = trajectory(time)
        output = output_voltage(amplifier.network, states)
        phase = np.exp(-2j * np.pi * time / period)
        first = 2 * abs(np.mean(output * phase))
        second = 2 * abs(np.mean(output * phase ** 2))
        pout = first ** 2 / (2 * amplifier.network.load)
        pdc = amplifier.vdd * float(np.mean(states[0]))
        if pdc <= 0:
            raise ModelError(f"the supply delivers no power at code {code}")
        level = amplifier.turn_on_level
        if level is None:
            level = amplifier.switch.channel.threshold
        turn_on = float(trajectory(amplifier.gate.crossing(level))[1])
        state = SteadyState(code, time, states, pout, pdc, turn_on, float(np.max(states[1])),
                            20 * math.log10(max(second, 1e-30) / first))
        self.cache[code] = state
        return state


# CALIBRATION
def search(decide, bits=CODE_BITS):
    """Successive approximation, MSB first. decide(code) is 1 when the code has too much shunt C."""
    trial = 1 << (bits - 1)
    code = trial
    while trial:
        if decide(code):
            code &= ~trial
        trial >>= 1
        code |= trial
    return code


def calibrate(amplifier, rng, solver=None):
    """Code that the loop reaches on the model's own turn-on voltage, and its steady state."""
    solver = solver or Solver(amplifier)
    detector = amplifier.detector

    def decide(code):
        sampled = solver.steady_state(code).turn_on + detector.noise * rng.standard_normal()
        return sampled > detector.trip

    code = search(decide)
    return solver.steady_state(code)
