import math

import numpy as np


class MeasurementError(ValueError):
    pass


# WINDOW
def window(time, period, cycles):
    """Start and end of the last `cycles` whole periods of the record."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasurementError("record has fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    end = time[-1]
    start = end - cycles * period
    # Allow a rounding error of the simulator's last step against the record start.
    if start < time[0] - 1e-6 * period:
        raise MeasurementError(f"record of {end - time[0]:.4g} s is shorter than "
                               f"{cycles} periods of {period:.4g} s")
    return max(start, time[0]), end


def resample(time, values, period, cycles, points_per_period=1024):
    """Values on a uniform grid over the last whole periods, end point excluded."""
    start, end = window(time, period, cycles)
    count = cycles * points_per_period
    grid = start + (end - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def segment(time, values, start, end):
    """The piecewise-linear waveform cut to [start, end], end points interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time > start) & (time < end)
    cut_time = np.concatenate(([start], time[inside], [end]))
    cut_values = np.concatenate(([np.interp(start, time, values)], values[inside],
                                 [np.interp(end, time, values)]))
    return cut_time, cut_values


# SPECTRUM
def harmonics(time, values, period, cycles, count=3):
    """Amplitudes of harmonics 0 (mean) to `count` over the window."""
    _, samples = resample(time, values, period, cycles)
    spectrum = np.fft.rfft(samples) / samples.size
    bins = cycles * np.arange(count + 1)
    amplitudes = 2 * np.abs(spectrum[bins])
    amplitudes[0] /= 2
    return amplitudes


def load_power(amplitude, resistance):
    return amplitude ** 2 / (2 * resistance)


def dbm(watts):
    if watts <= 0:
        raise MeasurementError(f"power {watts:.4g} W has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


def dbc(amplitude, carrier):
    if carrier <= 0:
        raise MeasurementError("carrier amplitude is zero")
    if amplitude <= 0:
        return -math.inf
    return 20 * math.log10(amplitude / carrier)


# SUPPLY
def supply_power(time, voltage, current, period, cycles):
    """Mean power delivered by a supply over the window.

    ngspice gives a source's current positive into its + terminal, so a supply that
    delivers power has a negative current. A negative result means the current sign
    was swapped and is raised rather than folded by abs().
    """
    start, end = window(time, period, cycles)
    cut_time, cut_voltage = segment(time, voltage, start, end)
    _, cut_current = segment(time, current, start, end)
    power = -np.trapezoid(cut_voltage * cut_current, cut_time) / (end - start)
    if power < 0:
        raise MeasurementError(f"supply absorbs {-power:.4g} W; check the current sign")
    return float(power)


def branch_power(time, current, v_from, v_to, period, cycles):
    """Mean power taken by a branch whose current flows from `v_from` to `v_to`."""
    start, end = window(time, period, cycles)
    cut_time, cut_current = segment(time, current, start, end)
    drop = np.asarray(v_from, dtype=float) - np.asarray(v_to, dtype=float)
    _, cut_drop = segment(time, drop, start, end)
    return float(np.trapezoid(cut_current * cut_drop, cut_time) / (end - start))


def mean(time, values, period, cycles):
    start, end = window(time, period, cycles)
    cut_time, cut_values = segment(time, values, start, end)
    return float(np.trapezoid(cut_values, cut_time) / (end - start))


# THRESHOLD
def constant_current_threshold(gate, drain_current, critical):
    """Gate voltage where the drain current first reaches `critical` along the sweep."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(drain_current, dtype=float)
    order = np.argsort(gate, kind="stable")
    gate, current = gate[order], current[order]
    above = np.nonzero(current >= critical)[0]
    if above.size == 0:
        if np.max(-current) >= critical:
            raise MeasurementError("drain current is negative; check the current sign")
        raise MeasurementError(f"drain current never reaches {critical:.4g} A")
    first = above[0]
    if first == 0:
        raise MeasurementError("drain current is above the critical current at the sweep start")
    low, high = first - 1, first
    # Interpolate the logarithm where both points are positive, since the current is exponential there.
    if current[low] > 0:
        y_low, y_high, y = np.log(current[low]), np.log(current[high]), np.log(critical)
    else:
        y_low, y_high, y = current[low], current[high], critical
    return float(gate[low] + (gate[high] - gate[low]) * (y - y_low) / (y_high - y_low))


# EDGES
def crossings(time, values, level, direction):
    """Interpolated times where the waveform crosses `level`, rising or falling."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before, after = values[:-1], values[1:]
    if direction == "rising":
        hits = np.nonzero((before < level) & (after >= level))[0]
    elif direction == "falling":
        hits = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"direction must be rising or falling, not {direction!r}")
    fraction = (level - before[hits]) / (after[hits] - before[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def window_crossings(time, values, level, direction, period, cycles):
    start, end = window(time, period, cycles)
    found = crossings(time, values, level, direction)
    found = found[(found >= start) & (found < end)]
    if found.size == 0:
        raise MeasurementError(f"no {direction} crossing of {level:.4g} V in the window")
    return found


def turn_on_voltage(time, gate, drain, threshold, period, cycles):
    """Drain voltage at each gate rise through the threshold, and their mean."""
    instants = window_crossings(time, gate, threshold, "rising", period, cycles)
    values = np.interp(instants, time, drain)
    return values, float(np.mean(values))


def fraction_above(time, values, level, start, end):
    """Fraction of [start, end] during which the waveform is above `level`."""
    cut_time, cut_values = segment(time, values, start, end)
    v0, v1 = cut_values[:-1] - level, cut_values[1:] - level
    width = np.diff(cut_time)
    above = np.where((v0 >= 0) & (v1 >= 0), width, 0.0)
    mixed = (v0 >= 0) != (v1 >= 0)
    share = np.where(v0[mixed] >= 0, v0[mixed], v1[mixed]) / np.abs(v1[mixed] - v0[mixed])
    above[mixed] += share * width[mixed]
    return float(np.sum(above) / (end - start))


def duty(time, gate, threshold, period, cycles):
    """Fraction of the window during which the gate is above the threshold."""
    start, end = window(time, period, cycles)
    return fraction_above(time, gate, threshold, start, end)


def transition_time(time, values, low, high, direction, period, cycles):
    """Mean 20 to 80% time of the edges between `low` and `high` in the window."""
    swing = high - low
    if swing <= 0:
        raise MeasurementError("edge high level is not above its low level")
    level20, level50, level80 = low + 0.2 * swing, low + 0.5 * swing, low + 0.8 * swing
    middles = window_crossings(time, values, level50, direction, period, cycles)
    if direction == "rising":
        first_level, last_level = level20, level80
    else:
        first_level, last_level = level80, level20
    first = crossings(time, values, first_level, direction)
    last = crossings(time, values, last_level, direction)
    durations = []
    for index, middle in enumerate(middles):
        earlier = first[first <= middle]
        later = last[last >= middle]
        # An edge still in progress when the record ends is left out.
        if later.size == 0 and index == len(middles) - 1 and earlier.size > 0:
            continue
        if earlier.size == 0 or later.size == 0:
            raise MeasurementError(f"{direction} edge at {middle:.4g} s does not span 20 to 80%")
        durations.append(later[0] - earlier[-1])
    if not durations:
        raise MeasurementError(f"no complete {direction} edge in the window")
    return float(np.mean(durations))


def lead(time, gate, gate_level, strobe, strobe_level, period, cycles):
    """Mean time from each strobe fall to the following gate rise.

    Each gate rise in the window is paired with the nearest strobe fall on either
    side, so a strobe that falls after the gate gives a negative lead instead of one
    close to a whole period.
    """
    rises = window_crossings(time, gate, gate_level, "rising", period, cycles)
    falls = crossings(time, strobe, strobe_level, "falling")
    if falls.size == 0:
        raise MeasurementError(f"strobe never falls through {strobe_level:.4g} V")
    end = float(np.asarray(time, dtype=float)[-1])
    leads = []
    for rise in rises:
        nearest = falls[np.argmin(np.abs(falls - rise))]
        # A strobe that falls after the record ends can't be paired, so that last rise is left out.
        if abs(rise - nearest) > period / 2 and end - rise < period / 2 and nearest < rise:
            continue
        if abs(rise - nearest) > period / 2:
            raise MeasurementError(f"no strobe fall within half a period of the gate rise at {rise:.4g} s")
        leads.append(rise - nearest)
    if not leads:
        raise MeasurementError("no gate rise in the window could be paired with a strobe fall")
    return float(np.mean(leads))


def sample_lead(time, gate, gate_level, strobe, strobe_level, held, tap, hold_delay, period, cycles):
    """Mean time from the effective sampling instant to each gate rise.

    `held` and `tap` are the held and tracked differences of the detector's two sides. A
    hold_delay after each strobe fall the hold is open, and the last instant before it at which
    the tracked difference had the held value is the effective sample. The tracking lag makes
    this a few picoseconds early. A sample before turn-on gives a positive lead.
    """
    time = np.asarray(time, dtype=float)
    tap = np.asarray(tap, dtype=float)
    rises = window_crossings(time, gate, gate_level, "rising", period, cycles)
    falls = crossings(time, strobe, strobe_level, "falling")
    leads = []
    for rise in rises:
        before = falls[(falls > rise - period / 2) & (falls < rise + period / 2)]
        if before.size == 0:
            continue
        hold = before[0] + hold_delay
        if hold > time[-1]:
            continue
        value = np.interp(hold, time, held)
        inside = (time >= hold - period / 2) & (time <= hold)
        # The last pass through the held value before the hold counts, in either direction,
        # because a late sample sees the drain rise again once the switch conducts.
        difference = tap[inside] - value
        found = np.concatenate((crossings(time[inside], difference, 0.0, "falling"),
                                crossings(time[inside], difference, 0.0, "rising")))
        if found.size == 0:
            raise MeasurementError(f"tracked difference never reaches the value held at {hold:.4g} s")
        leads.append(rise - np.max(found))
    if not leads:
        raise MeasurementError("no gate rise in the window has a strobe fall within half a period")
    return float(np.mean(leads))


# WORST CASE
def peak(values):
    return float(np.max(values))


def trough(values):
    return float(np.min(values))


def window_values(time, values, period, cycles):
    start, end = window(time, period, cycles)
    return segment(time, values, start, end)[1]
