import sys

import numpy as np

from . import measure
from .bench import PERIOD, main, run_folder, switch_threshold
from .measure import MeasurementError
from .raw import read_plots

CODES = 32
SETTLED_CYCLES = 8


def sign_changes(values):
    signs = np.sign(np.asarray(values, dtype=float))
    signs = signs[signs != 0]
    return int(np.count_nonzero(signs[1:] != signs[:-1]))


def monotonic(values):
    steps = np.diff(np.asarray(values, dtype=float))
    return bool(np.all(steps > 0) or np.all(steps < 0))


def crossing_code(values):
    """Highest code whose turn-on voltage is still below zero, or -1 if none is."""
    below = np.flatnonzero(np.asarray(values, dtype=float) < 0)
    return int(below[-1]) if below.size else -1


def turn_on_by_code():
    plots = read_plots(run_folder() / "sweep.raw")
    if len(plots) != CODES:
        raise MeasurementError(f"sweep.raw holds {len(plots)} runs, expected {CODES}")
    threshold = switch_threshold()
    voltages = []
    for plot in plots:
        vectors = plot.vectors
        for name in ("time", "v(xdut.drain)", "v(xdut.gate)"):
            if name not in vectors:
                raise MeasurementError(f"sweep.raw: no vector {name}")
        _, turn_on = measure.turn_on_voltage(vectors["time"], vectors["v(xdut.gate)"],
                                             vectors["v(xdut.drain)"], threshold, PERIOD,
                                             SETTLED_CYCLES)
        voltages.append(turn_on)
    return voltages


def figures():
    voltages = turn_on_by_code()
    result = {f"von_mv_code{code:02d}": 1e3 * value for code, value in enumerate(voltages)}
    result["monotonic"] = float(monotonic(voltages))
    result["zero_crossings"] = float(sign_changes(voltages))
    result["crossing_code"] = float(crossing_code(voltages))
    return result


if __name__ == "__main__":
    sys.exit(main(figures, "dialtune.sweep"))
