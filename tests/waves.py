import numpy as np

CARRIER_HZ = 915e6
PERIOD = 1 / CARRIER_HZ


def uneven_grid(end, points_per_period, seed=1, extra=()):
    """A time grid with steps scattered between 0.2 and 1.8 of the mean, plus given points."""
    rng = np.random.default_rng(seed)
    count = int(round(end / PERIOD * points_per_period))
    steps = rng.uniform(0.2, 1.8, count)
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    grid *= end / grid[-1]
    extra = np.asarray(extra, dtype=float)
    return np.unique(np.concatenate((grid, extra[(extra >= 0) & (extra <= end)])))


def trapezoid_corners(first_rise, rise, width, fall, low, high, period, end):
    """Corner times and values of a periodic trapezoid that starts low.

    The edge starting at first_rise + k * period rises in `rise`, stays high for
    `width` and falls in `fall`.
    """
    times, values = [0.0], [low]
    start = first_rise - period * np.ceil(first_rise / period)
    while start < end + period:
        times += [start, start + rise, start + rise + width, start + rise + width + fall]
        values += [low, high, high, low]
        start += period
    times, values = np.array(times), np.array(values)
    keep = np.concatenate(([True], np.diff(times) > 0))
    return times[keep], values[keep]


def sample(time, corners):
    return np.interp(time, *corners)


def track_and_hold(time, tap, opens):
    """Tap tracked until each opening instant, then held for half a period."""
    held = np.array(tap, dtype=float)
    for start in opens:
        inside = (time >= start) & (time < start + 0.5 * PERIOD)
        held[inside] = np.interp(start, time, tap)
    return held
