import sys

import numpy as np

from .bench import PERIOD, load, main
from .measure import MeasurementError, fraction_above

VECTORS = ("time", "v(out)", "v(vdrv)")
FINAL_CYCLES = 8
BAND = 0.01  # duty fraction
SETTLED_CYCLES = 16
RAMP_END_FRACTION = 0.999


def ramp_end(time, supply):
    """First instant at which the supply reaches its final value."""
    final = supply[-1]
    if final <= 0:
        raise MeasurementError(f"supply ends at {final:.4g} V")
    reached = np.nonzero(supply >= RAMP_END_FRACTION * final)[0]
    return float(time[reached[0]])


def cycle_duties(time, values, level, start, period):
    """Duty of each whole period from `start` to the end of the record."""
    count = int(np.floor((time[-1] - start) / period * (1 + 1e-9)))
    starts = start + period * np.arange(count)
    return starts, np.array([fraction_above(time, values, level, s, s + period) for s in starts])


def settling_time(starts, duties, start):
    """Time from `start` to the first period after which every duty stays in band."""
    if duties.size < SETTLED_CYCLES + FINAL_CYCLES:
        raise MeasurementError(f"record holds {duties.size} periods after the ramp, "
                               f"fewer than {SETTLED_CYCLES + FINAL_CYCLES}")
    final = float(np.mean(duties[-FINAL_CYCLES:]))
    outside = np.nonzero(np.abs(duties - final) > BAND)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if duties.size - first < SETTLED_CYCLES:
        raise MeasurementError(f"duty is still outside {100 * BAND:.3g} points of its final "
                               f"{100 * final:.4g}% {duties.size - first} periods before the end")
    return float(starts[first] - start), final


def figures():
    vectors = load("startup.raw", VECTORS)
    time, out, supply = vectors["time"], vectors["v(out)"], vectors["v(vdrv)"]
    start = ramp_end(time, supply)
    starts, duties = cycle_duties(time, out - 0.5 * supply, 0.0, start, PERIOD)
    settle, final = settling_time(starts, duties, start)
    return {"settle_ns": 1e9 * settle, "final_duty_pct": 100 * final}


if __name__ == "__main__":
    sys.exit(main(figures, "dialtune.startup"))
